# ----------------------------------------------------------------------------
# test_wakeup.py    wake-up figures from made-up records
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT

F0 = 12e9
RELEASE = 41e-9
FINAL = {"v(xdut.bq1)": 0.88, "v(xdut.vref)": 2.45, "v(xdut.vb2b)": 2.44, "v(xdut.vb2)": 1.73,
         "v(xdut.vb3)": 1.80, "v(xdut.tap)": 2.43, "v(xdut.vc3)": 2.07}


def write(path, t, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + [columns[name] for name in columns])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def final_record(path):
    t = np.linspace(0, 12e-9, 12 * 12 * 40 + 1)
    columns = {"v(rfout)": 0.1 * np.cos(2 * np.pi * F0 * t)}
    columns.update({net: np.full(len(t), value) for net, value in FINAL.items()})
    write(path, t, columns)


def wake_record(path, tau, offsets, fc_end=15e-9, hold_end=22e-9, dv_bump=0.0):
    """Tone gain rising with tau after release; each bias node off by its offset (V) at release, decaying with 10 ns."""
    t = np.linspace(35e-9, 141e-9, 106 * 12 * 40 + 1)
    x = np.clip(t - RELEASE, 0, None)
    columns = {"v(rfout)": 0.1 * (1 - np.exp(-x / tau)) * np.cos(2 * np.pi * F0 * t)}
    for net, value in FINAL.items():
        columns[net] = value + offsets.get(net, 0.0) * np.exp(-x / 10e-9)
    bump = dv_bump * np.exp(-((t - RELEASE - 40e-9) / 3e-9) ** 2)
    columns["v(xdut.vb3)"] = columns["v(xdut.vb3)"] + bump
    columns["v(xdut.xwake.fc)"] = np.where((t > RELEASE + 1e-9) & (t < RELEASE + fc_end), 2.5, 0.0)
    if hold_end is None:
        ramp = np.zeros(len(t))
    else:
        ramp = np.clip((t - RELEASE - fc_end) / (hold_end - fc_end) * 0.9, 0, 1) * 2.4
    columns["v(xdut.xwake.ramp3)"] = np.where(t < RELEASE + 1e-9, 2.4, ramp)
    write(path, t, columns)


def run(folder):
    result = subprocess.run([sys.executable, "benches/wakeup.py"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def make_run(folder, tau00=2e-9, tau31=8e-9, offsets31=None, dv_bump=0.0, hold_end=22e-9):
    for code in ("00", "31"):
        final_record(folder / f"wakeup_final{code}.txt")
    wake_record(folder / "wakeup_wake00.txt", tau00, {})
    wake_record(folder / "wakeup_wake31.txt", tau31, offsets31 or {}, dv_bump=dv_bump, hold_end=hold_end)


def test_departures_known_answer(tmp_path):
    # at 30 ns the offsets have decayed by exp(-3)
    make_run(tmp_path, offsets31={"v(xdut.vb3)": -0.020, "v(xdut.vb2)": 0.004, "v(xdut.vc3)": 0.1,
                                  "v(xdut.vb2b)": -0.010})
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    decay = np.exp(-3.0)
    assert figures["departure_code31_vb3_mv"] == pytest.approx(-20 * decay, abs=0.02)
    assert figures["departure_code31_vb2b_mv"] == pytest.approx(-10 * decay, abs=0.02)
    assert figures["departure_code31_vb2_mv"] == pytest.approx(4 * decay, abs=0.02)
    assert figures["departure_code31_dv_mv"] == pytest.approx(-24 * decay, abs=0.03)
    assert figures["departure_code31_vc3_mv"] == pytest.approx(100 * decay, abs=0.1)
    assert figures["departure_code00_tap_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["fast_charge_code31_ns"] == pytest.approx(15, abs=0.05)


def test_hold_end_and_its_departure(tmp_path):
    # the gate ramp passes 90 % of its final level at the hold end given; dV is then off by -24 mV * exp(-2.6)
    make_run(tmp_path, offsets31={"v(xdut.vb3)": -0.020, "v(xdut.vb2)": 0.004}, hold_end=26e-9)
    _, figures = run(tmp_path)
    assert figures["hold_end_code31_ns"] == pytest.approx(26, abs=0.05)
    assert figures["hold_end_code00_ns"] == pytest.approx(22, abs=0.05)
    assert figures["dv_hold_end_code31_mv"] == pytest.approx(-24 * np.exp(-2.6), abs=0.1)
    assert figures["dv_after_hold_code31_mv"] == pytest.approx(-24 * np.exp(-2.6), abs=0.1)


def test_dv_after_fast_charge_keeps_its_sign(tmp_path):
    make_run(tmp_path, dv_bump=-0.0015)
    _, figures = run(tmp_path)
    assert figures["dv_after_fc_code31_mv"] == pytest.approx(-1.5, abs=0.05)
    make_run(tmp_path, dv_bump=0.0008)
    _, figures = run(tmp_path)
    assert figures["dv_after_fc_code31_mv"] == pytest.approx(0.8, abs=0.05)


@pytest.mark.parametrize("tau00, tau31, slower", [(2e-9, 8e-9, 31), (8e-9, 2e-9, 0)])
def test_settle_is_the_worse_code(tmp_path, tau00, tau31, slower):
    make_run(tmp_path, tau00=tau00, tau31=tau31)
    _, figures = run(tmp_path)
    assert figures["settle_ns"] == pytest.approx(figures[f"settle_code{slower:02d}_ns"])
    assert figures["settle_code00_ns"] != pytest.approx(figures["settle_code31_ns"], abs=1)


def test_missing_node_fails(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "wakeup_wake31.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    drop = header.index("v(xdut.tap)")
    path.write_text("\n".join(" " + " ".join(w for k, w in enumerate(line.split()) if k != drop) for line in lines))
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "v(xdut.tap) is missing" in result.stderr


def test_hold_that_never_ends_fails(tmp_path):
    make_run(tmp_path, hold_end=None)
    result, figures = run(tmp_path)
    assert result.returncode != 0 and not figures
    assert "hold does not end" in result.stderr


def test_missing_hold_ramp_fails(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "wakeup_wake00.txt"
    lines = path.read_text().splitlines()
    drop = lines[0].split().index("v(xdut.xwake.ramp3)")
    path.write_text("\n".join(" " + " ".join(w for k, w in enumerate(line.split()) if k != drop) for line in lines))
    result, figures = run(tmp_path)
    assert result.returncode != 0 and not figures
    assert "v(xdut.xwake.ramp3) is missing" in result.stderr


def test_missing_record_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "wakeup_final00.txt").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0 and not figures


def test_record_cut_short_fails(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "wakeup_wake31.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-400]) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0 and not figures
    assert "wakeup_wake31.txt stops at" in result.stderr


# ----------------------------------------------------------------------------
# Runs of the deck, with a stand-in for ngspice
# ----------------------------------------------------------------------------

# Notes its process and run time, then copies the tables of its code that
# TABLES holds. A code named in FAILING gets a timestep failure and no
# tables, and one in SHORT gets a wake table cut off at 80 ns.
NGSPICE = """#!{python}
import os, re, sys, time
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
code = int(re.search(r"^foreach code ([0-9]+)$", deck, re.M)[1])
start = time.time()
time.sleep(1.0)
Path("process.txt").write_text(f"{{os.getpid()}} {{start}} {{time.time()}}")
if str(code) in os.environ["FAILING"].split():
    print("doAnalyses: TRAN:  Timestep too small; time = 4.3e-08, timestep = 1.25e-21")
    print(f"code {{code}}: the wake transient stopped at 4.3e-08 s")
    sys.exit(0)
for kind in ("final", "wake"):
    name = f"wakeup_{{kind}}{{code:02d}}.txt"
    source = Path(os.environ["TABLES"]) / name
    if not source.is_file():
        continue
    lines = source.read_text().splitlines()
    if kind == "wake" and str(code) in os.environ["SHORT"].split():
        lines = [line for line in lines if not line.split()[0][0].isdigit() or float(line.split()[0]) < 80e-9]
    Path(name).write_text("\\n".join(lines) + "\\n")
"""


def project(tmp_path, failing="", short=""):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "build" / "xschem").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "illstep").symlink_to(ROOT / "illstep")
    for name in ("wakeup.sp", "wakeup.py"):
        (root / "benches" / name).write_text((ROOT / "benches" / name).read_text())
    for cell in ("illstep_bias", "illstep_dac", "illstep_cbias", "illstep_wake"):
        (root / "build" / "xschem" / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    (root / "spice" / "illstep.spice").write_text(".subckt illstep a\n.ends\n")
    tables = tmp_path / "tables"
    tables.mkdir()
    make_run(tables, tau00=2e-9, tau31=8e-9, offsets31={"v(xdut.vb3)": -0.020})
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(NGSPICE.format(python=sys.executable))
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "run").mkdir()
    environment = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": "/h/header.spice",
                   "SIGNOFF_NETLIST": "/h/core.spice", "TABLES": str(tables), "FAILING": failing, "SHORT": short,
                   "PATH": f"{tools}:/usr/bin:/bin"}
    return root, environment


def run_deck(root, environment):
    result = subprocess.run([sys.executable, "benches/wakeup.py", "--run"], cwd=root, capture_output=True, text=True,
                            env=environment)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stdout + result.stderr


def test_codes_run_as_two_processes_at_once(tmp_path):
    root, environment = project(tmp_path)
    code, figures, output = run_deck(root, environment)
    assert code == 0, output
    _, alone = run(tmp_path / "tables")
    assert figures == alone and figures["settle_ns"] == figures["settle_code31_ns"]
    assert "code 0 ran in" in output and "code 31 ran in" in output

    # one deck and one process for each code, running together
    parts = [Path(environment["SIGNOFF_DIR"], f"part{index}") for index in range(2)]
    for part, swept in zip(parts, (0, 31)):
        deck = (part / "run.sp").read_text().splitlines()
        assert f"foreach code {swept}" in deck and ".include /h/header.spice" in deck
    (first, start0, end0), (second, start1, end1) = (
        [float(word) for word in (part / "process.txt").read_text().split()] for part in parts)
    assert first != second and start0 < end1 and start1 < end0
    assert not Path(environment["SIGNOFF_DIR"], "part2").exists()


def test_failing_code_fails_with_its_reason(tmp_path):
    root, environment = project(tmp_path, failing="31")
    code, figures, output = run_deck(root, environment)
    assert code != 0 and not figures
    assert "ngspice failed for code 31 (doAnalyses: TRAN:  Timestep too small" in output
    assert "code 0 (" not in output


def test_missing_table_fails(tmp_path):
    root, environment = project(tmp_path)
    (tmp_path / "tables" / "wakeup_wake00.txt").unlink()
    code, figures, output = run_deck(root, environment)
    assert code != 0 and not figures and "ngspice failed for code 0" in output


def test_table_cut_short_fails(tmp_path):
    root, environment = project(tmp_path, short="0")
    code, figures, output = run_deck(root, environment)
    assert code != 0 and not figures
    assert "wakeup_wake00.txt stops at 8e-08 s, before the run's end at 1.41e-07 s" in output


def test_code_the_gate_pins_cannot_take_fails(tmp_path):
    root, environment = project(tmp_path)
    deck = root / "benches" / "wakeup.sp"
    deck.write_text(deck.read_text().replace("foreach code 0 31", "foreach code 0 16 31"))
    code, figures, output = run_deck(root, environment)
    assert code != 0 and not figures and "take only codes 0 and 31" in output
    assert not list(Path(environment["SIGNOFF_DIR"]).iterdir())


def test_run_without_signoff_header_fails(tmp_path):
    root, environment = project(tmp_path)
    del environment["SIGNOFF_HEADER"]
    code, figures, output = run_deck(root, environment)
    assert code != 0 and "cannot build the decks: SIGNOFF_HEADER is not set" in output
    assert not list(Path(environment["SIGNOFF_DIR"]).iterdir())
