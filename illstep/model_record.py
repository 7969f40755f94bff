# ----------------------------------------------------------------------------
# model_record.py    make model: every state, noise, range, mismatch
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from illstep import corners, measure, model, steering, sweeps

ROOT = Path(__file__).resolve().parents[1]
BAND_HZ = (10e9, 15e9)
SWEEP_STEP_HZ = 10e6
LIMIT_DEG = 1.5
SAMPLES = 2000
SEED = 1
NOISE_FLOOR_DBM_HZ = -174.0


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def runs(folder, bench="model"):
    """Every corner's run folder of bench under a signoff --out folder, the locked corners first."""
    found = {path.name: path for path in Path(folder).glob(f"spec/{bench}/*") if path.is_dir()}
    if not found:
        raise ValueError(f"{folder}: no runs of the {bench} testbench")
    order = list(corners.load())
    return dict(sorted(found.items(), key=lambda item: (order.index(item[0]) if item[0] in order else len(order),
                                                        item[0])))


def bench_figures(folder):
    """Figures that a deck's post script or a command printed in one run folder."""
    for name in sweeps.FIGURE_LOGS:
        if (Path(folder) / name).is_file():
            return sweeps.log_figures(Path(folder) / name)
    raise ValueError(f"{folder}: no figures")


def compression(records, corner):
    """Input P1dB (dBm) of every code at a corner from the compression blocks of the records."""
    found = {}
    for path in records:
        found.update(sweeps.compression_points(sweeps.record_figures(path), corner))
    return found


def seeds(record, corner="tt"):
    """The figures of every mismatch sample of the sparam testbench in a record."""
    found = [figures for (bench, where), figures in sweeps.record_figures(record).items()
             if bench == "sparam" and re.fullmatch(rf"{corner}_sample_\d+", where)]
    if not found:
        raise ValueError(f"{record}: no mismatch samples of sparam at {corner}")
    return found


def instances(netlist, name):
    text = Path(netlist).read_text()
    return len(re.findall(rf"^{name}(?:\[\d+\])?\s", text, re.M | re.I))


def design(core_netlist, xschem=ROOT / "build" / "xschem"):
    """Instance counts and resistor sizes of the groups whose mismatch moves the law."""
    core = model.read_core(core_netlist)
    counts = {"q1": len(core.arrays["q1"]), "q2": len(core.arrays["q2"]), "q3": len(core.arrays["q3"]),
              "qr": instances(xschem / "illstep_bias.spice", "XQR"),
              "vb2_follower": instances(xschem / "illstep_cbias.spice", "XQ2F"),
              "vb3_follower": instances(xschem / "illstep_dac.spice", "XQ3F"),
              "mirror_in": instances(xschem / "illstep_dac.spice", "XQIN"),
              "mirror_out": instances(xschem / "illstep_dac.spice", "XQOUT"),
              # testbench references, from benches/refs.spice
              "iref_units": 37, "iptat_units": 3}
    if 0 in counts.values():
        missing = [name for name, count in counts.items() if count == 0]
        raise ValueError(f"no instances of {', '.join(missing)} in the netlists")

    text = Path(core_netlist).read_text()
    sizes = {}
    for name, net in (("r3", "b3"), ("r2", "b2")):
        match = re.search(rf"^X\S+\s+\S+\s+{net}\s.*rppd.*$", text, re.M | re.I)
        if not match:
            raise ValueError(f"{core_netlist}: no rppd on {net}")
        line = match[0].lower()
        width = re.search(r"\bw=([0-9.e+-]+)(u?)", line)
        length = re.search(r"\bl=([0-9.e+-]+)(u?)", line)
        sizes[name] = tuple(float(m[1]) * (1 if m[2] else 1e6) for m in (width, length))
    sizes.update(iref_unit=(1, 1), iptat_unit=(1, 1), string_unit=(1, 1), mirror_in=(2, 28), mirror_out=(2, 28))
    return counts, sizes


# ----------------------------------------------------------------------------
# Figures of one corner
# ----------------------------------------------------------------------------

def monotonic(gain_db):
    """Smallest code step over the frequencies, and where it falls."""
    steps = gain_db[:-1] - gain_db[1:]
    code, index = np.unravel_index(np.argmin(steps), steps.shape)
    return float(steps[code, index]), int(code), int(index)


def dynamic_range(nf_db, p1db_dbm, band_hz=BAND_HZ):
    """Input 1 dB compression point less the input noise floor over the band (dB)."""
    floor = NOISE_FLOOR_DBM_HZ + nf_db + 10 * math.log10(band_hz[1] - band_hz[0])
    return floor, p1db_dbm - floor


def corner_record(name, folder, noise_folder, p1db, out):
    freq, transistors, states, corner = model.read_run(folder)
    predicted = np.array([model.s21(state, freq) for state in states])
    phase_t, amplitude_t = measure.error_curves(freq, transistors)
    phase_m, amplitude_m = measure.error_curves(freq, predicted)
    agreement = float(np.max(np.abs(phase_m - phase_t)))

    fine = np.arange(BAND_HZ[0], BAND_HZ[1] + SWEEP_STEP_HZ / 2, SWEEP_STEP_HZ)
    sweep = np.array([model.s21(state, fine) for state in states])
    gain_sweep = 20 * np.log10(np.abs(sweep))
    with open(out / f"sweep_{name}.csv", "w") as table:
        table.write("code,freq_ghz,gain_db,phase_deg\n")
        for code in range(model.STATES):
            for index, f in enumerate(fine):
                table.write(f"{code},{f / 1e9:.3f},{gain_sweep[code, index]:.4f},"
                            f"{np.degrees(np.angle(sweep[code, index])):.3f}\n")

    i12 = int(np.argmin(np.abs(freq - 12e9)))
    nf, shares = model.noise_budget(states[0], freq[i12:i12 + 1])
    nf_states = np.array([float(model.noise_budget(state, freq[i12:i12 + 1])[0][0]) for state in states])
    bench_nf = bench_figures(noise_folder)["nf_db"] if noise_folder else None

    lines = [f"model at {name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)",
             f"  phase agreement {agreement:.3f} deg (limit {LIMIT_DEG}), rms amplitude error curves within "
             f"{np.max(np.abs(amplitude_m - amplitude_t)):.3f} dB",
             f"  rms phase error: transistors {phase_t.max():.3f} deg, model {phase_m.max():.3f} deg; "
             f"rms amplitude error: transistors {amplitude_t.max():.3f} dB, model {amplitude_m.max():.3f} dB",
             f"  reference gain (lowest in band): transistors {20 * np.log10(np.abs(transistors[0])).min():.3f} dB, "
             f"model {gain_sweep[0].min():.3f} dB"]

    for label, keep in (("without the extracted capacitors", lambda wire: False),
                        ("with only the extracted capacitors at OUT", lambda wire: "out" in wire[:2])):
        bare = np.array([model.s21(replace(state, wires=[w for w in state.wires if keep(w)]), freq)
                         for state in states])
        phase_b, amplitude_b = measure.error_curves(freq, bare)
        lines.append(f"  model {label}: reference gain {20 * np.log10(np.abs(bare[0])).min():.3f} dB, "
                     f"rms phase error {phase_b.max():.3f} deg, rms amplitude error {amplitude_b.max():.3f} dB")

    step, code, index = monotonic(20 * np.log10(np.abs(transistors)))
    step_m, code_m, index_m = monotonic(gain_sweep)
    lines.append(f"  gain steps: transistors {'monotonic' if step > 0 else 'NOT monotonic'}, smallest "
                 f"{step:.3f} dB (code {code} to {code + 1}, {freq[index] / 1e9:.1f} GHz); model over "
                 f"{len(fine)} frequencies {'monotonic' if step_m > 0 else 'NOT monotonic'}, smallest "
                 f"{step_m:.3f} dB (code {code_m} to {code_m + 1}, {fine[index_m] / 1e9:.2f} GHz)")

    if bench_nf is None:
        lines.append(f"  noise figure at 12 GHz, code 0: model {float(nf[0]):.3f} dB, noise testbench not run")
    else:
        lines.append(f"  noise figure at 12 GHz, code 0: model {float(nf[0]):.3f} dB, noise testbench "
                     f"{bench_nf:.3f} dB")
    lines.append("  noise budget (model, code 0, 12 GHz), share of the noise factor less one:")
    total = sum(float(value[0]) for value in shares.values())
    for group, value in sorted(shares.items(), key=lambda item: -float(item[1][0])):
        if float(value[0]) >= 0.005 * total:
            lines.append(f"    {group:<30} {float(value[0]):7.4f}  {100 * float(value[0]) / total:5.1f} %")
    lines.append(f"  noise figure of every state (model, 12 GHz): {nf_states.min():.3f} to {nf_states.max():.3f} dB "
                 f"(code {int(np.argmin(nf_states))} to code {int(np.argmax(nf_states))})")

    with open(out / f"dynamic_range_{name}.csv", "w") as table:
        table.write("corner,code,nf_db,ip1db_dbm,noise_floor_dbm,dynamic_range_db\n")
        if p1db:
            ranges = []
            for code in range(model.STATES):
                if code not in p1db:
                    raise ValueError(f"no compression point of code {code} at {name} in the records")
                floor, span = dynamic_range(nf_states[code], p1db[code])
                ranges.append(span)
                table.write(f"{name},{code},{nf_states[code]:.3f},{p1db[code]:.3f},{floor:.3f},{span:.3f}\n")
            lines.append(f"  dynamic range, input P1dB (transistors) less the input noise floor over 10 to 15 GHz "
                         f"(model): {min(ranges):.2f} dB (code {int(np.argmin(ranges))}) to {max(ranges):.2f} dB")
        else:
            lines.append("  dynamic range: no compression record of every code at this corner, not computed")

    summary = [(name, "phase_agreement_deg", agreement, "deg", "model against transistors"),
               (name, "model_rms_phase_error_deg", phase_m.max(), "deg", "model"),
               (name, "model_rms_amplitude_error_db", amplitude_m.max(), "dB", "model"),
               (name, "rms_phase_error_deg", phase_t.max(), "deg", "transistors"),
               (name, "rms_amplitude_error_db", amplitude_t.max(), "dB", "transistors"),
               (name, "model_ref_gain_db", gain_sweep[0].min(), "dB", "model"),
               (name, "model_nf_db", float(nf[0]), "dB", "model"),
               (name, "smallest_step_db", step_m, "dB", "model"),
               (name, "model_steps_ok", measure.steps_ok(20 * np.log10(np.abs(predicted[:, i12]))), "steps", "model")]
    if bench_nf is not None:
        summary.append((name, "nf_db", bench_nf, "dB", "noise testbench"))
    return lines, summary, (freq, predicted, states)


# ----------------------------------------------------------------------------
# Errors across parts
# ----------------------------------------------------------------------------

def mismatch_record(freq, predicted, states, values, core_netlist, seed_figures, out):
    counts, sizes = design(core_netlist)
    dv_mv = np.array([state.dv for state in states]) * 1e3
    line = steering.calibrated_line()
    depth = steering.positions(dv_mv, line)
    p = model.parts(states, depth, line.low * 1e-3, counts, sizes, values)

    phase, amplitude, dv = model.mismatch(freq, predicted, p, SAMPLES, SEED)
    seed_amplitude = np.array([figures["rms_amplitude_error_db"] for figures in seed_figures])
    seed_phase = np.array([figures["rms_phase_error_deg"] for figures in seed_figures])
    lines = [f"errors across parts at tt: model, {SAMPLES} samples drawn from the kit's mismatch statistics "
             f"(seed {SEED}), against the {len(seed_figures)} transistor seeds of the recorded mismatch run",
             f"  rms amplitude error: model mean {amplitude.mean():.3f} dB, sigma {amplitude.std():.3f} dB, "
             f"90 % below {np.percentile(amplitude, 90):.3f} dB, {100 * np.mean(amplitude > 0.4):.1f} % over 0.4 dB; "
             f"seeds {seed_amplitude.min():.3f} to {seed_amplitude.max():.3f} dB, mean {seed_amplitude.mean():.3f} dB, "
             f"{int(np.sum(seed_amplitude > 0.4))} of {len(seed_amplitude)} over 0.4 dB",
             f"  rms phase error: model mean {phase.mean():.3f} deg, highest {phase.max():.3f} deg; "
             f"seeds {seed_phase.min():.3f} to {seed_phase.max():.3f} deg",
             "  sigma of dV (VB3 - VB2) by code, model against seeds (mV):"]
    with open(out / "mismatch.csv", "w") as table:
        table.write("code,dv_sigma_model_mv,dv_sigma_seeds_mv\n")
        for code in range(model.STATES):
            seeds_dv = np.array([figures[f"dv_code{code:02d}_mv"] for figures in seed_figures])
            table.write(f"{code},{dv[:, code].std() * 1e3:.3f},{seeds_dv.std(ddof=1):.3f}\n")
            if code % 4 == 0 or code == model.STATES - 1:
                lines.append(f"    code {code:2d}  {dv[:, code].std() * 1e3:6.3f}  {seeds_dv.std(ddof=1):6.3f}")

    lines.append("  code 31's gain relative to code 0 at 12 GHz, rms departure by device group (model):")
    i12 = int(np.argmin(np.abs(freq - 12e9)))
    nominal = 20 * np.log10(abs(predicted[-1, i12] / predicted[0, i12]))
    for group in model.GROUPS:
        pair, _ = model.draw(p, 400, SEED, (group,))
        departures = []
        for shift in pair:
            moved = model.shifted(predicted[:, i12:i12 + 1], p.dvi, shift)
            departures.append(20 * np.log10(abs(moved[-1, 0] / moved[0, 0])) - nominal)
        lines.append(f"    {group:<12} {np.sqrt(np.mean(np.square(departures))):.3f} dB")
    summary = [("tt", "mismatch_amplitude_mean_db", amplitude.mean(), "dB", "model"),
               ("tt", "mismatch_amplitude_p90_db", np.percentile(amplitude, 90), "dB", "model"),
               ("tt", "mismatch_amplitude_over_limit_pct", 100 * np.mean(amplitude > 0.4), "%", "model"),
               ("tt", "mismatch_phase_max_deg", phase.max(), "deg", "model"),
               ("tt", "mismatch_samples", SAMPLES, "samples", "model")]
    return lines, summary


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m illstep.model_record",
                                     description="the model of every state at each corner, as make model records it")
    parser.add_argument("folders", nargs="+", help="signoff --out folders with runs of the model and noise testbenches")
    parser.add_argument("--out", required=True, help="folder for the tables")
    parser.add_argument("--compression", nargs="*", default=[], help="records with every code's compression point")
    parser.add_argument("--seeds", help="record with the mismatch samples of the sparam testbench at tt")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    lines, summary, failed = [], [], []
    for folder in args.folders:
        try:
            corners = runs(folder)
        except ValueError as error:
            lines.append(f"{error}")
            failed.append(folder)
            continue
        noise = {path.name: path for path in sorted(Path(folder).glob("spec/noise/*")) if path.is_dir()}
        for name, run in corners.items():
            try:
                p1db = compression(args.compression, name)
                text, rows, nominal = corner_record(name, run, noise.get(name), p1db, out)
                lines += text + [""]
                summary += rows
                if name == "tt" and args.seeds:
                    values = model.read_probes(run / "op_0")
                    text, rows = mismatch_record(*nominal, values, run / "core.spice", seeds(args.seeds), out)
                    lines += text + [""]
                    summary += rows
            except ValueError as error:
                lines += [f"model at {name}: FAILED, {error}", ""]
                failed.append(name)

    with open(out / "summary.csv", "w") as table:
        table.write("corner,figure,value,unit,source\n")
        for name, figure, value, unit, source in summary:
            table.write(f"{name},{figure},{value:.4f},{unit},{source}\n")
    print("\n".join(lines).rstrip())
    if failed:
        print(f"model_record: no model figures for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
