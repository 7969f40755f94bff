# ----------------------------------------------------------------------------
# datasheet.py    the macro's datasheet from recorded runs
# ----------------------------------------------------------------------------

import argparse
import csv
import importlib.util
import itertools
import math
import os
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from illstep import corners, measure, sweeps
from illstep.results import margin, pending_reason, read_pending

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "illstep"
CORNERS = ("tt", "slow_cold", "fast_hot")
STATES = measure.STATES
STEP_DB = measure.STEP_DB
BAND_GHZ = (10.0, 15.0)
ERROR_FREQS_GHZ = (10.0, 12.0, 15.0)
WAKE_CODES = (0, 31)
GAIN_WINDOW_DB = 0.2
PHASE_WINDOW_DEG = 2.0

# figures of the model report's summary.csv that stand beside a row
MODEL_FIGURES = {
    "ref_gain":            "model_ref_gain_db",
    "rms_phase_error":     "model_rms_phase_error_deg",
    "rms_amplitude_error": "model_rms_amplitude_error_db",
    "noise_figure":        "model_nf_db",
    "model_agreement":     "phase_agreement_deg",
    "function_typical":    "model_steps_ok",
    "function":            "model_steps_ok",
}
SMALLEST_STEP = "smallest_step_db"
MISMATCH_FIGURES = ("mismatch_samples", "mismatch_amplitude_mean_db", "mismatch_amplitude_p90_db",
                    "mismatch_amplitude_over_limit_pct", "mismatch_phase_max_deg")

# plots, 600 px wide
PLOT_DPI = 100
PLOT_WIDTH_IN = 6.0
PLOTS = {
    "s21":         "datasheet_s21.png",
    "errors":      "datasheet_errors.png",
    "noise":       "datasheet_noise.png",
    "compression": "datasheet_compression.png",
    "wakeup":      "datasheet_wakeup.png",
}
PLOT_LIMIT_BYTES = 100_000


# ----------------------------------------------------------------------------
# Tables on disk
# ----------------------------------------------------------------------------

def read_csv(path, columns, what, may_be_empty=()):
    """Rows of a CSV file as dicts, with every named column filled in every row."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing ({what})")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = set(columns) | set(may_be_empty)
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise ValueError(f"{path}: the header must hold {', '.join(sorted(wanted))} ({what})")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: no rows under the header ({what})")
    for line, row in enumerate(rows, 2):
        if None in row or any(value is None for value in row.values()):
            raise ValueError(f"{path}, line {line}: the number of fields does not match the header")
        if any(not row[name].strip() for name in columns):
            raise ValueError(f"{path}, line {line}: an empty field")
    return rows


def number(text, path, line, name):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}, line {line}: {name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}, line {line}: {name} is not finite")
    return value


def numeric(path, columns, what):
    """A CSV table of numbers, as one array per column."""
    rows = read_csv(path, columns, what)
    return {name: np.array([number(row[name], path, line, name) for line, row in enumerate(rows, 2)])
            for name in columns}


# ----------------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------------

@dataclass
class Figure:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]


def read_values(path):
    """Figures and run name of a committed copy of a sign-off run's spec/values.csv."""
    rows = read_csv(path, ("row", "where", "value", "netlist", "run"), "a sign-off run's values.csv with its run",
                    may_be_empty=("unit",))
    figures = [Figure(row["row"], row["where"].strip(), number(row["value"], path, line, "value"),
                      row["unit"].strip(), row["netlist"])
               for line, row in enumerate(rows, 2)]
    runs = sorted({row["run"].strip() for row in rows})
    if len(runs) != 1:
        raise ValueError(f"{path}: the figures must come from one run, found {', '.join(runs)}")
    return figures, runs[0]


def worst(figures, row, corner=None):
    """The row's figure nearest its limit, at one corner or over all, or None when there is none."""
    found = [figure for figure in figures
             if figure.row == row["name"] and (corner is None or figure.corner == corner)]
    if not found:
        return None
    return min(found, key=lambda figure: margin(figure.value, row))


def samples(figures, name):
    """A mismatch row's figure of each seed, by seed number."""
    found = {}
    for figure in figures:
        match = re.fullmatch(r"tt sample (\d+)", figure.where)
        if figure.row == name and match:
            found[int(match[1])] = figure.value
    return found


# ----------------------------------------------------------------------------
# Sweep records
# ----------------------------------------------------------------------------

HEADER = re.compile(r"(?P<target>.+?), (?P<when>\d{4}-\d\d-\d\d \d\d:\d\d UTC), commit (?P<commit>[^,\s]+), ")


@dataclass
class Record:
    path: Path
    target: str
    commit: str
    figures: dict = field(default_factory=dict)

    @property
    def run(self):
        return f"{self.target}, commit {self.commit}"

    def benches(self):
        return {bench for bench, _ in self.figures}


def read_record(path):
    """Header and post blocks of a record of illstep.sweeps, the blocks keyed by bench and run."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing (a record of a long sweep)")
    lines = path.read_text(errors="replace").splitlines()
    header = HEADER.match(lines[0]) if lines else None
    if not header:
        raise ValueError(f"{path}: the first line is not a sweep record's header")
    figures = sweeps.record_figures(path)
    if not figures:
        raise ValueError(f"{path}: no post blocks with figures")
    for (bench, where), block in figures.items():
        for name, value in block.items():
            if not math.isfinite(value):
                raise ValueError(f"{path}: {name} of {bench} {where} is not finite")
    return Record(path, header["target"], header["commit"], figures)


def where_keys(corner, at):
    """signoff's names for the runs of a row with its at conditions, such as tt_temp_85."""
    if not at:
        return [corner]
    names = sorted(at)
    choices = [value if isinstance(value, list) else [value] for value in (at[name] for name in names)]
    return ["_".join([corner] + [f"{name}_{value}" for name, value in zip(names, chosen)])
            for chosen in itertools.product(*choices)]


def record_figure(record, row, corner="tt"):
    """(value, None) of a row in a record at a corner, or (None, reason) when the run did not make it."""
    bench, name = row["figure"].split(".", 1)
    if row.get("samples"):
        return None, f"{record.target} runs no mismatch seeds"
    if bench not in record.benches():
        return None, f"{record.target} runs no {bench} testbench"
    values = []
    for where in where_keys(corner, row.get("at")):
        block = record.figures.get((bench, where))
        if block is None or name not in block:
            raise ValueError(f"{record.path}: no {name} in the post block of {bench} {where}")
        values.append(block[name])
    return min(values, key=lambda value: margin(value, row)), None


def compression(record, corner):
    """Input P1dB (dBm) of every code at a corner, from a record of per-code compression runs."""
    try:
        found = sweeps.compression_points(record.figures, corner)
    except ValueError as error:
        raise ValueError(f"{record.path}: {error}") from None
    if sorted(found) != list(range(STATES)):
        raise ValueError(f"{record.path}: compression at {corner} covers {len(found)} of the {STATES} codes")
    return np.array([found[code] for code in range(STATES)])


# ----------------------------------------------------------------------------
# Open items and pins
# ----------------------------------------------------------------------------

def read_pins(path):
    """(pin, kind, description) of the pin table in the README's section 2."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing (the README, for its pin table)")
    section = re.search(r"^## 2\. Pins\n(.*?)(?=^## )", path.read_text(), re.MULTILINE | re.DOTALL)
    if not section:
        raise ValueError(f"{path}: no section '## 2. Pins'")
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in section[1].splitlines() if line.startswith("|")]
    if len(rows) < 3 or rows[0] != ["Pin", "Kind", "Description"] or any(len(row) != 3 for row in rows[2:]):
        raise ValueError(f"{path}: the pin table must have the columns Pin, Kind and Description")
    return [tuple(row) for row in rows[2:]]


# ----------------------------------------------------------------------------
# Model outputs
# ----------------------------------------------------------------------------

@dataclass
class States:
    freq_ghz: np.ndarray
    gain_db: np.ndarray        # codes by frequencies, transistors
    phase_deg: np.ndarray
    model_gain_db: np.ndarray
    model_phase_deg: np.ndarray

    def at(self, freq_ghz):
        index = np.nonzero(np.isclose(self.freq_ghz, freq_ghz, atol=1e-3))[0]
        if len(index) != 1:
            raise ValueError(f"states hold no point at {freq_ghz} GHz")
        return int(index[0])


def wrapped(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def phase_error(phase_deg):
    """Each state's phase less the reference state's, per frequency."""
    return wrapped(phase_deg - phase_deg[0])


def amplitude_error(gain_db):
    """Each state's gain less the reference gain less 0.5 dB per code, per frequency."""
    codes = np.arange(len(gain_db))[:, None]
    return gain_db - gain_db[0] + STEP_DB * codes


def read_states(path):
    columns = ("code", "freq_ghz", "gain_db", "phase_deg", "model_gain_db", "model_phase_deg")
    table = numeric(path, columns, "states.csv of the model testbench")
    codes = table["code"].astype(int)
    if sorted(set(codes)) != list(range(STATES)) or np.any(codes != table["code"]):
        raise ValueError(f"{path}: codes must be 0 to {STATES - 1}")
    order = np.lexsort((table["freq_ghz"], codes))
    freq = table["freq_ghz"][order].reshape(STATES, -1) if len(codes) % STATES == 0 else None
    if freq is None or np.any(freq != freq[0]):
        raise ValueError(f"{path}: every code must have the same frequencies")
    arrays = {name: table[name][order].reshape(STATES, -1) for name in columns[2:]}
    states = States(freq[0], **arrays)
    for freq_ghz in ERROR_FREQS_GHZ:
        try:
            states.at(freq_ghz)
        except ValueError:
            raise ValueError(f"{path}: no point at {freq_ghz} GHz") from None
    return states


def read_noise_band(path):
    table = numeric(path, ("freq_ghz", "nf_db"), "noise_band.csv of the noise testbench")
    freq = table["freq_ghz"]
    if np.any(np.diff(freq) <= 0) or freq[0] > BAND_GHZ[0] + 1e-6 or freq[-1] < BAND_GHZ[1] - 1e-6:
        raise ValueError(f"{path}: frequencies must rise over {BAND_GHZ[0]:g} to {BAND_GHZ[1]:g} GHz")
    return table


def read_noise_budget(path):
    rows = read_csv(path, ("group", "noise_factor_share"), "noise_budget.csv of the model testbench")
    budget = {row["group"]: number(row["noise_factor_share"], path, line, "noise_factor_share")
              for line, row in enumerate(rows, 2)}
    if len(budget) != len(rows) or any(share < 0 for share in budget.values()):
        raise ValueError(f"{path}: groups must be distinct and their shares not negative")
    return budget


def read_summary(path):
    """The model report's figures by corner and name, as (value, unit, source)."""
    rows = read_csv(path, ("corner", "figure", "value", "source"), "the model report's summary.csv",
                    may_be_empty=("unit",))
    summary = {(row["corner"], row["figure"]): (number(row["value"], path, line, "value"), row["unit"], row["source"])
               for line, row in enumerate(rows, 2)}
    if len(summary) != len(rows):
        raise ValueError(f"{path}: a figure is given twice at one corner")
    return summary


def read_dynamic_range(folder):
    """Every state's dynamic range at each corner, from the report's dynamic_range_CORNER.csv files."""
    columns = ("corner", "code", "nf_db", "ip1db_dbm", "noise_floor_dbm", "dynamic_range_db")
    table = {}
    for corner in CORNERS:
        path = Path(folder) / f"dynamic_range_{corner}.csv"
        for line, row in enumerate(read_csv(path, columns, "the model report's dynamic range"), 2):
            code = number(row["code"], path, line, "code")
            if row["corner"] != corner or code != int(code) or (corner, int(code)) in table:
                raise ValueError(f"{path}, line {line}: not a single code of {corner}")
            table[(corner, int(code))] = {name: number(row[name], path, line, name) for name in columns[2:]}
        if any((corner, code) not in table for code in range(STATES)):
            raise ValueError(f"{path}: some of the {STATES} codes are missing")
    return table


def read_mismatch(path):
    """Sigma of dV (mV) of each code across mismatch, the model's and the transistor seeds'."""
    table = numeric(path, ("code", "dv_sigma_model_mv", "dv_sigma_seeds_mv"), "the model report's mismatch.csv")
    if sorted(table["code"]) != list(range(STATES)):
        raise ValueError(f"{path}: codes must be 0 to {STATES - 1}, each once")
    order = np.argsort(table["code"])
    return table["dv_sigma_model_mv"][order], table["dv_sigma_seeds_mv"][order]


# ----------------------------------------------------------------------------
# Wake-up waveforms
# ----------------------------------------------------------------------------

def wakeup_bench():
    """benches/wakeup.py as a module, for its tone, release time and record tables."""
    path = ROOT / "benches" / "wakeup.py"
    if not path.is_file():
        raise ValueError(f"{path}: missing (the wakeup testbench)")
    spec = importlib.util.spec_from_file_location("wakeup_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def log_figures(path):
    figures = sweeps.log_figures(path)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite")
    return figures


def read_wakeup(folder, corner="tt"):
    """Envelope of each code after PD release, checked against the testbench's own wake-up time."""
    run = Path(folder) / "spec" / "wakeup" / corner
    if not run.is_dir():
        raise ValueError(f"{run}: missing (a wakeup run at {corner})")
    bench = wakeup_bench()
    printed = log_figures(run / "command.log")
    curves = {}
    for code in WAKE_CODES:
        name = f"settle_code{code:02d}_ns"
        if name not in printed:
            raise ValueError(f"{run / 'command.log'}: no {name}")
        final_run, wake = bench.table(run, "final", code), bench.table(run, "wake", code)
        final = measure.tone_phasor(final_run["time"], bench.column(final_run, "rfout"), bench.TONE_HZ,
                                    *bench.FINAL_WINDOW)
        rfout = bench.column(wake, "rfout")
        after, gain, phase = measure.envelope(wake["time"], rfout, bench.TONE_HZ, bench.T_RELEASE, final)
        settle_ns = measure.settle_time(wake["time"], rfout, bench.TONE_HZ, bench.T_RELEASE, final) * 1e9
        if abs(settle_ns - printed[name]) > 0.01:
            raise ValueError(f"{run}: the envelope settles at {settle_ns:.4f} ns, the testbench printed "
                             f"{printed[name]:.4f} ns for code {code}")
        curves[code] = (after * 1e9, gain, phase, printed[name])
    return curves


# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

def layout_size(path):
    """Width and height (um) of the top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing (the drawn core, from make layout)")
    try:
        import klayout.db
    except ImportError:
        raise ValueError("the klayout module is needed to measure the drawn core") from None
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
        box = layout.top_cell().dbbox()
    except RuntimeError as error:
        raise ValueError(f"{path}: not readable as GDS ({error})") from None
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{path}: the top cell is empty")
    return box.width(), box.height()


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@dataclass
class Paths:
    limits: Path = ROOT / "signoff" / "illstep.limits.toml"
    values: Path = ROOT / "runs" / "signoff_values.csv"
    schematic: Path = ROOT / "runs" / "schematic.txt"
    typical: Path = ROOT / "runs" / "typical.txt"
    corners: Path = ROOT / "runs" / "corners.txt"
    model: Path = ROOT / "build" / "model"
    model_record: Path = ROOT / "runs" / "model.txt"
    wakeup: Path = ROOT / "build" / "wakeup"
    pending: Path = ROOT / "signoff" / "pending"
    readme: Path = ROOT / "README.md"
    layout: Path = ROOT / "build" / "layout" / "illstep_core.gds"
    core_image: Path = ROOT / "doc" / "core_layout.png"


@dataclass
class Data:
    rows: list
    corners: dict
    figures: list
    signoff_run: str
    schematic: Record
    typical: Record
    extremes: Record
    states: States
    noise_band: dict
    noise_budget: dict
    summary: dict
    dynamic_range: dict
    mismatch: tuple
    wake: dict
    pending: list
    pins: list
    core_size: tuple
    core_image: Path
    model_run: str
    wakeup_run: str
    layout_run: str


def read_limits(path):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: not a readable limits file ({error})") from None
    rows = limits.get("spec", [])
    if not rows or any("name" not in row or "figure" not in row for row in rows):
        raise ValueError(f"{path}: no rows with a name and a figure")
    found = corners.load(path)
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise ValueError(f"{path}: no corner {', '.join(missing)}")
    return rows, found


def load(paths, wakeup_run, layout_run):
    """Every input of the datasheet, read and checked before anything is written."""
    rows, corner_table = read_limits(paths.limits)
    figures, signoff_run = read_values(paths.values)
    model = Path(paths.model)
    summary = read_summary(model / "report" / "summary.csv")
    wanted = [("tt", MODEL_FIGURES[row["name"]]) for row in rows if row["name"] in MODEL_FIGURES]
    wanted += [("tt", name) for name in MISMATCH_FIGURES]
    for corner, name in wanted + [(corner, SMALLEST_STEP) for corner in CORNERS]:
        if (corner, name) not in summary:
            raise ValueError(f"{model / 'report' / 'summary.csv'}: no {name} at {corner}")
    if not Path(paths.core_image).is_file():
        raise ValueError(f"{paths.core_image}: missing (the drawn core's picture)")

    return Data(
        rows=rows, corners=corner_table, figures=figures, signoff_run=signoff_run,
        schematic=read_record(paths.schematic), typical=read_record(paths.typical),
        extremes=read_record(paths.corners),
        states=read_states(model / "corners" / "spec" / "model" / "tt" / "states.csv"),
        noise_band={corner: read_noise_band(model / "corners" / "spec" / "noise" / corner / "noise_band.csv")
                    for corner in CORNERS},
        noise_budget={corner: read_noise_budget(model / "corners" / "spec" / "model" / corner / "noise_budget.csv")
                      for corner in CORNERS},
        summary=summary, dynamic_range=read_dynamic_range(model / "report"),
        mismatch=read_mismatch(model / "report" / "mismatch.csv"),
        wake=read_wakeup(paths.wakeup), pending=read_pending(paths.pending), pins=read_pins(paths.readme),
        core_size=layout_size(paths.layout), core_image=Path(paths.core_image),
        model_run=read_record(paths.model_record).run, wakeup_run=wakeup_run, layout_run=layout_run)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def figure(rows=1, height_in=3.6):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcdefaults()
    fig, axes = plt.subplots(rows, 1, figsize=(PLOT_WIDTH_IN, height_in), sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, color="0.85", linewidth=0.6)
    return fig, axes[:, 0]


def save(fig, path):
    import io

    import matplotlib.pyplot as plt
    from PIL import Image

    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=PLOT_DPI)
    plt.close(fig)

    # A 256-colour palette makes the plots about four times smaller, with no
    # loss that shows at this resolution.
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    if Path(path).stat().st_size > PLOT_LIMIT_BYTES:
        raise ValueError(f"{path}: the plot is larger than {PLOT_LIMIT_BYTES // 1000} kB")


def plot_s21(states, path):
    import matplotlib.cm as cm
    from matplotlib.colors import Normalize

    fig, (axis,) = figure(height_in=3.8)
    norm = Normalize(0, STATES - 1)
    for code in range(STATES):
        axis.plot(states.freq_ghz, states.gain_db[code], color=cm.viridis(norm(code)), linewidth=1.0)
    bar = fig.colorbar(cm.ScalarMappable(norm=norm, cmap="viridis"), ax=axis, pad=0.02)
    bar.set_label("code")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_xlim(*BAND_GHZ)
    save(fig, path)


def plot_errors(states, path):
    fig, (phase_axis, amplitude_axis) = figure(2, height_in=5.0)
    codes = np.arange(STATES)
    phase_t, phase_m = phase_error(states.phase_deg), phase_error(states.model_phase_deg)
    amplitude_t, amplitude_m = amplitude_error(states.gain_db), amplitude_error(states.model_gain_db)
    for color, freq_ghz in zip(("C0", "C1", "C2"), ERROR_FREQS_GHZ):
        index = states.at(freq_ghz)
        phase_axis.plot(codes, phase_t[:, index], color=color, label=f"{freq_ghz:g} GHz, transistors")
        phase_axis.plot(codes, phase_m[:, index], "o", color=color, markersize=3, label=f"{freq_ghz:g} GHz, model")
        amplitude_axis.plot(codes, amplitude_t[:, index], color=color)
        amplitude_axis.plot(codes, amplitude_m[:, index], "o", color=color, markersize=3)
    phase_axis.set_ylabel("phase error (deg)")
    amplitude_axis.set_ylabel("amplitude error (dB)")
    amplitude_axis.set_xlabel("code")
    amplitude_axis.set_xlim(0, STATES - 1)
    phase_axis.legend(fontsize=7, ncol=3, loc="best")
    save(fig, path)


def plot_noise(noise_band, limit_db, path):
    fig, (axis,) = figure()
    for corner in CORNERS:
        axis.plot(noise_band[corner]["freq_ghz"], noise_band[corner]["nf_db"], label=corner)
    axis.plot([12.0], [limit_db], "kv", label=f"limit at 12 GHz ({limit_db:g} dB)")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_xlim(*BAND_GHZ)
    axis.legend(fontsize=8)
    save(fig, path)


def plot_compression(points, limit_dbm, path):
    fig, (axis,) = figure()
    codes = np.arange(STATES)
    for corner in CORNERS:
        axis.plot(codes, points[corner], "o-", markersize=3, label=corner)
    axis.axhline(limit_dbm, color="k", linestyle="--", linewidth=0.8, label=f"limit ({limit_dbm:g} dBm)")
    axis.set_xlabel("code")
    axis.set_ylabel("input P1dB (dBm)")
    axis.set_xlim(0, STATES - 1)
    axis.legend(fontsize=8)
    save(fig, path)


def plot_wakeup(curves, path):
    fig, (gain_axis, phase_axis) = figure(2, height_in=5.0)
    for color, (code, (after_ns, gain, phase, settle_ns)) in zip(("C0", "C3"), sorted(curves.items())):
        label = f"code {code}, settled {settle_ns:.1f} ns"
        gain_axis.plot(after_ns, gain, color=color, linewidth=1.0, label=label)
        phase_axis.plot(after_ns, phase, color=color, linewidth=1.0)
        for axis in (gain_axis, phase_axis):
            axis.axvline(settle_ns, color=color, linestyle=":", linewidth=0.8)
    for axis, window, span in ((gain_axis, GAIN_WINDOW_DB, 1.0), (phase_axis, PHASE_WINDOW_DEG, 10.0)):
        axis.axhspan(-window, window, color="0.9", zorder=0)
        axis.axhline(window, color="k", linestyle="--", linewidth=0.6)
        axis.axhline(-window, color="k", linestyle="--", linewidth=0.6)
        axis.set_ylim(-span, span)
    gain_axis.set_ylabel("gain from final (dB)")
    phase_axis.set_ylabel("phase from final (deg)")
    phase_axis.set_xlabel("time after PD release (ns)")
    phase_axis.set_xlim(0, max(curve[0][-1] for curve in curves.values()))
    gain_axis.legend(fontsize=8, loc="upper right")
    save(fig, path)


def compression_points(data):
    points = {"tt": compression(data.typical, "tt")}
    points.update({corner: compression(data.extremes, corner) for corner in CORNERS[1:]})
    return points


def plots(data, points, folder):
    rows = {row["name"]: row for row in data.rows}
    plot_s21(data.states, folder / PLOTS["s21"])
    plot_errors(data.states, folder / PLOTS["errors"])
    plot_noise(data.noise_band, rows["noise_figure"]["max"], folder / PLOTS["noise"])
    plot_compression(points, rows["input_p1db"]["min"], folder / PLOTS["compression"])
    plot_wakeup(data.wake, folder / PLOTS["wakeup"])


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

TEXT_WIDTH = 76


def show(value):
    return f"{value:.4g}"


def signed(value):
    return "0" if value == 0 else f"{value:+.3g}"


def limit_text(row):
    parts = [f"at least {row['min']:g}"] if "min" in row else []
    parts += [f"at most {row['max']:g}"] if "max" in row else []
    return " and ".join(parts)


def row_label(row):
    return f"{row['name']} (stretch)" if row.get("stretch") else row["name"]


def definition(row, rows):
    """The row's own words, or for a mismatch row those of the nominal row with the same figure."""
    if "about" in row:
        return row["about"]
    nominal = next((other for other in rows if other["figure"] == row["figure"] and "about" in other
                    and not other.get("samples")), None)
    if nominal is None:
        raise ValueError(f"row {row['name']} has no words in the limits file")
    if row.get("samples"):
        return f"{nominal['about']}, worst of {row['samples']} fixed mismatch seeds at tt"
    return nominal["about"]


def paragraph(*sentences):
    import textwrap

    return textwrap.fill(" ".join(sentences), TEXT_WIDTH).splitlines() + [""]


def heading(title, mark="="):
    return [title, mark * len(title), ""]


def list_table(header, rows, widths=None):
    for row in rows:
        if len(row) != len(header):
            raise ValueError(f"table row {row} does not match its header {header}")
        if any(not str(cell).strip() for cell in row):
            raise ValueError(f"table row {row} has a blank cell")
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        cells = [str(cell) for cell in row]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def image(path, caption, width="100%"):
    import textwrap

    caption = textwrap.fill(caption, TEXT_WIDTH, initial_indent="   ", subsequent_indent="   ")
    return [f".. figure:: {path}", f"   :width: {width}", ""] + caption.splitlines() + [""]


def not_measured(items, row):
    reason = pending_reason(items, row["name"])
    if not reason:
        raise ValueError(f"row {row['name']} has no sign-off figure and no reason on the pending list")
    return f"not measured ({reason.rstrip('.')})"


def characteristics(data):
    """Rows of the electrical characteristics: figures at tt from each run, the worst corner and its margin."""
    table = []
    for row in data.rows:
        name = row["name"]
        typical, found = worst(data.figures, row, "tt"), worst(data.figures, row)
        if found is None:
            extracted, worst_text, where, distance = not_measured(data.pending, row), *["not measured"] * 3
        else:
            extracted = show(typical.value) if typical else "not measured at tt"
            worst_text, where = show(found.value), found.where
            value = margin(found.value, row)
            distance = signed(value) + ("" if value >= 0 else " (missed)")

        value, why = record_figure(data.schematic, row)
        schematic = show(value) if why is None else f"not run ({why})"
        model = show(data.summary[("tt", MODEL_FIGURES[name])][0]) if name in MODEL_FIGURES else "not modelled"
        table.append([row_label(row), limit_text(row), row.get("unit") or "none", extracted, schematic, model,
                      worst_text, where, distance])
    return table


def document(data, image_folder, points):
    """The datasheet as reStructuredText, with the core picture referred to from image_folder."""
    rows = {row["name"]: row for row in data.rows}
    tt = data.corners["tt"]
    vdd = [corner["vdd"] for corner in data.corners.values()]
    temp = [corner["temp"] for corner in data.corners.values()]
    title = "Illstep 10 to 15 GHz low-noise VGA"

    lines = [
        "..  --------------------------------------------------------------------------",
        "..  datasheet.rst    Illstep datasheet, generated",
        "..  --------------------------------------------------------------------------",
        "..  Generated by make datasheet (python -m illstep.datasheet) from the recorded",
        "..  runs. Do not edit it by hand, because the next build overwrites it.",
        "",
        "=" * len(title), title, "=" * len(title), "",
    ]

    # description
    lines += heading("1. Description")
    lines += paragraph(
        "Illstep is a low-noise variable gain amplifier for the receive channel of an X/Ku-band",
        "phased-array chip, delivered as a hard macro on IHP SG13G2 for 10 to 15 GHz. A static",
        "5-bit code on G[4:0] selects one of 32 gain states spaced by 0.5 dB, and code 0 is the",
        "reference state with the highest gain. The input transistor Q1 drives a cascode Q2, and",
        "a steering transistor Q3 beside the cascode diverts part of Q1's signal current to a",
        "decoupled node below VCC. Q1's current stays nearly the same in every state, and so",
        "does the input match. The noise figure rises as the gain falls, from",
        f"{show(data.dynamic_range[('tt', 0)]['nf_db'])} dB in code 0 to",
        f"{show(data.dynamic_range[('tt', STATES - 1)]['nf_db'])} dB in code {STATES - 1} in the model at tt",
        f"({data.model_run}), and section 6 gives it for every state.")
    lines += paragraph(
        "Q3's base is fed through a 1 kOhm rppd resistor and is not bypassed. This open-base",
        "phase compensation keeps Q3's share of the signal nearly independent of the",
        "emitter-trace inductance, and the insertion phase of every state stays close to that of",
        "the reference state (K. Altintas, \"Bidirectional transceiver module for 8-28 GHz phased",
        "array applications and a novel method to reduce amplitude and phase errors in variable",
        "gain amplifiers\", M.Sc. thesis, Sabanci University, 2022, section 2.2). The steering",
        "voltage comes from a graded rppd string fed by the PTAT current, and a beta replica",
        "follows the base-current term of Q3's feed over the HBT corners. When PD is asserted",
        "the macro draws almost no current, and on release a fast-charge path brings the bias",
        "and decoupling nodes back within the wake-up time. The core is drawn in Magic, and the",
        "sign-off testbenches simulate it extracted.")

    # pins
    lines += heading("2. Pins")
    lines += paragraph("The macro's pins are listed in the following table.")
    lines += list_table(["Pin", "Kind", "Description"], [list(pin) for pin in data.pins], [12, 16, 60])

    # operating conditions
    lines += heading("3. Operating conditions")
    lines += paragraph("The macro is specified for the conditions below, with a 50 Ohm source and load.")
    lines += list_table(
        ["Parameter", "Min", "Typ", "Max", "Unit"],
        [["supply VCC", f"{min(vdd):g}", f"{tt['vdd']:g}", f"{max(vdd):g}", "V"],
         ["temperature", f"{min(temp):g}", f"{tt['temp']:g}", f"{max(temp):g}", "C"],
         ["frequency", f"{BAND_GHZ[0]:g}", "12", f"{BAND_GHZ[1]:g}", "GHz"]],
        [30, 12, 12, 12, 10])
    lines += paragraph(
        "Every row is judged at the three corners of the specification, listed below. The",
        "resistor, capacitor and HBT columns name the kit's corner cards, and typical means the",
        "kit's nominal models.")
    lines += list_table(
        ["Corner", "Process", "VCC (V)", "Temperature (C)", "Resistors", "Capacitors", "HBT"],
        [[name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", corner.get("res", "typical"),
          corner.get("cap", "typical"), corner.get("hbt", "typical")]
         for name, corner in ((name, data.corners[name]) for name in CORNERS)])

    # electrical characteristics
    lines += heading("4. Electrical characteristics")
    lines += paragraph("The rows of the specification are defined as follows. A stretch row is reported,",
                       "but it gates nothing.")
    lines += list_table(["Row", "Definition", "Limit", "Unit"],
                        [[row_label(row), definition(row, data.rows), limit_text(row), row.get("unit") or "none"]
                         for row in data.rows], [22, 54, 14, 10])
    lines += paragraph(
        f"The figures of each row are given in the next table. The extracted column comes from",
        f"the sign-off run ({data.signoff_run}), in which the core is drawn and extracted with",
        f"capacitance only, beside the schematic netlists of the other four cells. The schematic",
        f"column comes from a run on the schematic netlists of all five cells",
        f"({data.schematic.run}), and the model column from the model testbench",
        f"({data.model_run}). These three columns are at tt. Worst is the extracted figure",
        f"nearest its limit over the corners, and margin is its distance inside the limit,",
        f"negative where the row is missed. For the mismatch rows, tt and worst give the worst of",
        f"the fixed seeds at tt.")
    if any(figure.netlist == "schematic" for figure in data.figures):
        lines += paragraph(
            "Note that signoff labels the figures of its deck testbenches (noise, supply and",
            "bias_loop) as schematic, although these testbenches simulate the extracted core too.",
            "The finding stands among the open items.")
    lines += list_table(
        ["Row", "Limit", "Unit", f"Extracted, tt ({data.signoff_run})", f"Schematic, tt ({data.schematic.run})",
         f"Model, tt ({data.model_run})", f"Worst ({data.signoff_run})", "Corner", "Margin"],
        characteristics(data))

    # typical performance
    lines += heading("5. Typical performance")
    lines += paragraph(
        "The curves below are those of the transistor-level macro with the drawn and extracted",
        "core. The first two come from the model testbench at tt, which runs the S-parameter",
        "deck of every state and builds the model from the same operating points, and the noise",
        "figure comes from the noise testbench of the same run.")
    lines += image(PLOTS["s21"], f"S21 of the 32 gain states at tt ({data.model_run}).")
    lines += image(PLOTS["errors"],
                   f"Phase error (each state's phase less the reference state's, top) and amplitude error "
                   f"(gain less the reference gain less 0.5 dB per code, bottom) at 10, 12 and 15 GHz and "
                   f"tt. Lines are transistors and markers the model ({data.model_run}).")
    lines += image(PLOTS["noise"],
                   f"Reference-state noise figure over the band at the three corners, from .noise "
                   f"({data.model_run}). The limit holds at 12 GHz.")
    lines += image(PLOTS["compression"],
                   f"Input 1 dB compression point at 12 GHz against code, at tt ({data.typical.run}) and "
                   f"at slow_cold and fast_hot ({data.extremes.run}).")
    lines += paragraph(
        f"The lowest compression point of the 32 codes at each corner is given below, with the",
        f"smallest gain step between neighbouring codes over 10 to 15 GHz, which the model",
        f"gives on a 10 MHz grid ({data.model_run}). A positive smallest step means that the gain",
        f"falls at every code step over the whole band.")
    lines += list_table(
        ["Corner", "Lowest input P1dB (dBm)", "Code", "Run", "Smallest gain step, model (dB)"],
        [[corner, show(points[corner].min()), str(int(points[corner].argmin())),
          data.typical.run if corner == "tt" else data.extremes.run, show(data.summary[(corner, SMALLEST_STEP)][0])]
         for corner in CORNERS])

    # noise and dynamic range
    lines += heading("6. Noise budget and dynamic range")
    groups = []
    for corner in CORNERS:
        groups += [group for group in data.noise_budget[corner] if group not in groups]
    lines += paragraph(
        f"The model's noise budget of the reference state at 12 GHz is given below",
        f"({data.model_run}). Each share is a group's output noise as a fraction of the",
        f"source's, and the shares add up to the noise factor less one. A group that the model",
        f"does not list at a corner is marked as not listed.")
    budget = [[group] + [show(data.noise_budget[corner][group]) if group in data.noise_budget[corner]
                         else "not listed" for corner in CORNERS] for group in groups]
    budget.append(["noise figure from the shares (dB)"]
                  + [show(10 * math.log10(1 + sum(data.noise_budget[corner].values()))) for corner in CORNERS])
    lines += list_table(["Group"] + list(CORNERS), budget)
    lines += paragraph(
        f"The dynamic range of each state is given below ({data.model_run}). The noise floor is",
        f"the input-referred noise over 10 to 15 GHz with the model's noise figure of the state,",
        f"and the dynamic range is the transistors' input P1dB at 12 GHz less that floor.")
    dynamic = data.dynamic_range
    lines += list_table(
        ["Code", "NF, tt (dB)", "Input P1dB, tt (dBm)", "Noise floor, tt (dBm)"]
        + [f"Dynamic range, {corner} (dB)" for corner in CORNERS],
        [[str(code)] + [show(dynamic[("tt", code)][name]) for name in ("nf_db", "ip1db_dbm", "noise_floor_dbm")]
         + [show(dynamic[(corner, code)]["dynamic_range_db"]) for corner in CORNERS] for code in range(STATES)])

    # mismatch
    lines += heading("7. Mismatch")
    phase_row, amplitude_row = rows["rms_phase_error_mismatch"], rows["rms_amplitude_error_mismatch"]
    phase_seeds = samples(data.figures, phase_row["name"])
    amplitude_seeds = samples(data.figures, amplitude_row["name"])
    seeds = sorted(set(phase_seeds) | set(amplitude_seeds))
    if seeds:
        lines += paragraph(
            f"The sign-off run ({data.signoff_run}) draws the kit's mismatch with {len(seeds)} fixed",
            f"seeds at tt. The rms errors of each seed are given below, against",
            f"{limit_text(phase_row)} {phase_row['unit']} and {limit_text(amplitude_row)} {amplitude_row['unit']}.")
        lines += list_table(
            ["Seed", f"Rms phase error ({phase_row['unit']})", f"Rms amplitude error ({amplitude_row['unit']})"],
            [[str(seed), show(phase_seeds[seed]) if seed in phase_seeds else not_measured(data.pending, phase_row),
              show(amplitude_seeds[seed]) if seed in amplitude_seeds else not_measured(data.pending, amplitude_row)]
             for seed in seeds])
    else:
        lines += paragraph(f"The mismatch seeds have no figure: {not_measured(data.pending, phase_row)}.")
    model_sigma, seed_sigma = data.mismatch
    spread = {name: data.summary[("tt", name)][0] for name in MISMATCH_FIGURES}
    lines += paragraph(
        f"The model draws {spread['mismatch_samples']:.0f} samples from the kit's mismatch statistics at tt",
        f"({data.model_run}). Their rms amplitude error averages",
        f"{show(spread['mismatch_amplitude_mean_db'])} dB, 90 % of them lie below",
        f"{show(spread['mismatch_amplitude_p90_db'])} dB, and {show(spread['mismatch_amplitude_over_limit_pct'])} %",
        f"of them miss {limit_text(amplitude_row)} dB. Their rms phase error reaches",
        f"{show(spread['mismatch_phase_max_deg'])} deg at most.")
    lines += paragraph(
        f"The model draws its own samples from the kit's mismatch statistics at tt. The spread of",
        f"the steering voltage dV = VB3 - VB2 of each code is given below, beside that of the",
        f"transistor seeds of {data.extremes.run} ({data.model_run}).")
    lines += list_table(["Code", "Sigma of dV, model (mV)", "Sigma of dV, transistor seeds (mV)"],
                        [[str(code), show(model_sigma[code]), show(seed_sigma[code])] for code in range(STATES)])

    # wake-up
    lines += heading("8. Wake-up")
    wake_row = rows["wakeup_time"]
    lines += paragraph(
        f"The wake-up time runs from PD release until the output's gain stays within",
        f"{GAIN_WINDOW_DB:g} dB and its phase within {PHASE_WINDOW_DEG:g} deg of their final values under a",
        f"12 GHz tone, worst of codes 0 and 31. The sign-off run ({data.signoff_run}) gives the",
        f"figures below.")
    wake_rows = []
    for corner in CORNERS:
        found = worst(data.figures, wake_row, corner)
        if found is None:
            wake_rows.append([corner, not_measured(data.pending, wake_row), limit_text(wake_row), "not measured"])
        else:
            wake_rows.append([corner, show(found.value), limit_text(wake_row), signed(margin(found.value, wake_row))])
    lines += list_table(["Corner", "Wake-up time (ns)", "Limit (ns)", "Margin (ns)"], wake_rows)
    settle = " and ".join(f"{data.wake[code][3]:.2f} ns at code {code}" for code in sorted(data.wake))
    lines += image(PLOTS["wakeup"],
                   f"Gain and phase of the 12 GHz output relative to their final values after PD release at "
                   f"tt, read over a sliding one-period window, with the {GAIN_WINDOW_DB:g} dB and "
                   f"{PHASE_WINDOW_DEG:g} deg window ({data.wakeup_run}). The output settles after {settle}.")

    # drawn core
    lines += heading("9. Drawn core")
    width, height = data.core_size
    lines += paragraph(
        f"The core (illstep_core) holds the input transistor, the steering pair, the open-base",
        f"resistors and the cascode-base decoupling. The matching inductors and capacitors are",
        f"placed in the macro outside it. The drawn cell measures {width:.1f} by {height:.1f} um",
        f"({data.layout_run}). Its floorplan, emitter paths and extraction are described in",
        f"\"Illstep steering core: drawn layout\".")
    lines += image(os.path.relpath(data.core_image, image_folder),
                   "illstep_core as drawn, Q1 at the bottom, C2 at the top left and CX at the top right.",
                   width="60%")

    # open items
    lines += heading("10. Open items")
    lines += paragraph(
        f"The {len(data.pending)} items below stood on the pending list when the datasheet was",
        f"built. Each one is open, and a row that it names is not signed off.")
    lines += list_table(["Item", "Reason"], [[item.key, item.reason] for item in data.pending], [26, 74])
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    defaults = Paths()
    parser = argparse.ArgumentParser(prog="python -m illstep.datasheet", description="build the Illstep datasheet")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst",
                        help="the .rst to write; the plots go beside it")
    for name in vars(defaults):
        parser.add_argument(f"--{name.replace('_', '-')}", type=Path, default=getattr(defaults, name))
    parser.add_argument("--wakeup-record", type=Path, help="the record of the run that made the wakeup folder")
    parser.add_argument("--wakeup-run", default="signoff sim wakeup --corner tt",
                        help="what made the wakeup folder, where no record names it")
    args = parser.parse_args(argv)

    # The wake-up run and the GDS are made by this tree's make, so where no
    # record names them they are given the commit of the tree.
    commit = sweeps.commit()
    paths = Paths(**{name: getattr(args, name) for name in vars(defaults)})
    folder = args.out.parent
    staging = folder / ".datasheet.partial"
    try:
        wakeup_run = f"{args.wakeup_run}, commit {commit}"
        if args.wakeup_record:
            wakeup_run = read_record(args.wakeup_record).run
        data = load(paths, wakeup_run, f"make layout, commit {commit}")
        points = compression_points(data)
        text = document(data, folder, points)
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir(parents=True)
        plots(data, points, staging)
    except ValueError as error:
        shutil.rmtree(staging, ignore_errors=True)
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # The plots and the text are moved in only once all of them are made, so a
    # failed build leaves the previous datasheet whole.
    (staging / args.out.name).write_text(text)
    for name in list(PLOTS.values()) + [args.out.name]:
        (staging / name).replace(folder / name)
    staging.rmdir()
    print(f"datasheet: wrote {args.out} and {len(PLOTS)} plots beside it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
