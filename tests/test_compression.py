# ----------------------------------------------------------------------------
# test_compression.py    compression post script on known tones
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT

F0 = 12e9
LEVELS = np.arange(-20.0, 5.0)
STEP = 2e-12


def schedule(held=(), lead=24, hold=204):
    periods = np.where(np.isin(LEVELS, held), hold, 6)
    periods[0] = lead
    return LEVELS, np.sqrt(0.4 * 10 ** (LEVELS / 10)), np.cumsum(periods) / F0, periods


def gain_db(pin_dbm, p1db, sign):
    """10 dB, departing 0.4 dB per dB above 2.5 dB below p1db."""
    return 10 + sign * 0.4 * np.clip(pin_dbm - (p1db - 2.5), 0, None)


def write_run(folder, codes, p1db=-7.5, sign=-1, held=(), drift_db=0.0, points=None):
    pin, emf, end, periods = schedule(held)
    for code in codes:
        (folder / f"compression_levels_{code}").write_text(
            " pin_dbm emf_v end_s periods\n"
            + "".join(f" {p:.1f} {e:.10e} {t:.10e} {n:.1f}\n" for p, e, t, n in zip(pin, emf, end, periods)))
    t = np.arange(0, end[-1] + STEP / 2, STEP)
    level = np.minimum(np.searchsorted(end, t, side="left"), len(end) - 1)
    start = np.concatenate(([0.0], end[:-1]))[level]
    amp = emf[level]
    # a held level creeps by drift_db after its usual 6 periods
    creep = np.where((periods[level] > 6) & (level > 0), drift_db * np.clip((t - start) * F0 - 6, 0, None)
                     / np.maximum(periods[level] - 6, 1), 0)
    for code in codes:
        point, way = (points or {}).get(code, (p1db, sign))
        gain = 10 ** ((gain_db(pin[level], point, way) + creep) / 20)
        out = 0.5 * gain * amp * np.sin(2 * np.pi * F0 * t + 0.3)
        rows = [f" {a:.12e} {b:.12e} {c:.12e} 1.0" for a, b, c in zip(t, out, amp)]
        (folder / f"compression_{code}").write_text(" time v(rfout) v(amp) v(xdut.tail)\n" + "\n".join(rows) + "\n")


def run(folder, code=None, extra=None, arguments=()):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": os.environ["PATH"], **(extra or {})}
    if code is not None:
        environment["SIGNOFF_CODE"] = code
    result = subprocess.run([sys.executable, "benches/compression.py", *arguments], cwd=ROOT, capture_output=True,
                            text=True, env=environment)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


@pytest.mark.parametrize("sign", [-1, 1])
def test_known_point_compressing_or_expanding(tmp_path, sign):
    write_run(tmp_path, [0, 16, 31], p1db=-7.5, sign=sign)
    code, figures, message = run(tmp_path)
    assert code == 0, message
    assert figures["ip1db_dbm"] == pytest.approx(-7.5, abs=0.01)
    assert figures["ip1db_code16_dbm"] == pytest.approx(-7.5, abs=0.01)


@pytest.mark.parametrize("lowest", [0, 31])
def test_lowest_code_sets_the_figure(tmp_path, lowest):
    points = {0: (-3.2, -1), 16: (-1.0, -1), 31: (-6.4, 1)}
    points[lowest] = (-11.6, points[lowest][1])
    write_run(tmp_path, [0, 16, 31], points=points)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["ip1db_dbm"] == pytest.approx(-11.6, abs=0.01)
    assert figures["ip1db_code16_dbm"] == pytest.approx(-1.0, abs=0.01)
    assert figures[f"ip1db_code{31 - lowest:02d}_dbm"] == pytest.approx(-3.2 if lowest == 31 else -6.4, abs=0.01)


def test_one_code_from_the_sweep(tmp_path):
    write_run(tmp_path, [5], p1db=-9.0)
    code, figures, message = run(tmp_path, code="5.0")
    assert code == 0, message
    assert figures == pytest.approx({"ip1db_dbm": -9.0, "ip1db_code05_dbm": -9.0}, abs=0.01)


def test_held_level_drift(tmp_path):
    write_run(tmp_path, [31], held=[-9, -8, -7], drift_db=0.05)
    code, figures, message = run(tmp_path, code="31")
    assert code == 0, message
    assert figures["held_drift_code31_db"] == pytest.approx(0.05, abs=0.003)


def test_missing_code_fails(tmp_path):
    write_run(tmp_path, [0, 31])
    code, _, message = run(tmp_path)
    assert code != 0 and "_16: no such data file" in message


def test_point_outside_its_held_levels_fails(tmp_path):
    write_run(tmp_path, [31], p1db=-7.5, held=[-12, -11, -10])
    code, _, message = run(tmp_path, code="31")
    assert code != 0 and "outside its held levels -12 to -10 dBm" in message


def test_source_off_its_schedule_fails(tmp_path):
    write_run(tmp_path, [0, 16, 31])
    table = (tmp_path / "compression_levels_16").read_text().splitlines()
    table[5] = table[5].replace(table[5].split()[1], "9.9e-02")
    (tmp_path / "compression_levels_16").write_text("\n".join(table) + "\n")
    code, _, message = run(tmp_path)
    assert code != 0 and "does not give its available power" in message


def test_short_record_fails(tmp_path):
    write_run(tmp_path, [0, 16, 31])
    lines = (tmp_path / "compression_16").read_text().splitlines()
    (tmp_path / "compression_16").write_text("\n".join(lines[:-200]) + "\n")
    code, _, message = run(tmp_path)
    assert code != 0 and "before the last level ends" in message


def test_no_departure_fails(tmp_path):
    write_run(tmp_path, [0, 16, 31], p1db=10.0)
    code, _, message = run(tmp_path)
    assert code != 0 and "never departs" in message


def test_garbled_sweep_parameter_fails(tmp_path):
    code, _, message = run(tmp_path, code="31", extra={"SIGNOFF_HOLD_FROM": "-9.5"}, arguments=["--run"])
    assert code != 0 and "SIGNOFF_HOLD_FROM is -9.5, not a whole number" in message


def test_run_without_signoff_header_fails(tmp_path):
    code, _, message = run(tmp_path, code="31", arguments=["--run"])
    assert code != 0 and "cannot build the decks" in message and "SIGNOFF_HEADER" in message
    assert not list(tmp_path.iterdir())


# ----------------------------------------------------------------------------
# Runs of the deck, with a stand-in for ngspice
# ----------------------------------------------------------------------------

# Copies the tables of its code from TABLES, or writes none where FAILING
# names the code: with KLU (the line after the title), or on both solvers
# with "always"
NGSPICE = """#!{python}
import os, re, shutil, sys
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
code = re.search(r"^foreach code ([0-9]+)$", deck, re.M)[1]
failing = os.environ["FAILING"].split()
rerun = "klu" not in deck.splitlines()[1]
if code in failing and ("always" in failing or not rerun):
    sys.exit(0)
for name in (f"compression_{{code}}", f"compression_levels_{{code}}"):
    shutil.copy(Path(os.environ["TABLES"]) / name, name)
"""


def project(tmp_path, failing=""):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "build" / "xschem").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "illstep").symlink_to(ROOT / "illstep")
    for name in ("compression.sp", "compression.py"):
        (root / "benches" / name).write_text((ROOT / "benches" / name).read_text())
    for cell in ("illstep_bias", "illstep_dac", "illstep_cbias", "illstep_wake"):
        (root / "build" / "xschem" / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    (root / "spice" / "illstep.spice").write_text(".subckt illstep a\n.ends\n")
    tables = tmp_path / "tables"
    tables.mkdir()
    write_run(tables, [0, 16, 31], points={0: (-3.2, -1), 16: (2.0, 1), 31: (-8.6, -1)})
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(NGSPICE.format(python=sys.executable))
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "run").mkdir()
    environment = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": "/h/header.spice",
                   "SIGNOFF_NETLIST": "/h/core.spice", "TABLES": str(tables), "FAILING": failing,
                   "PATH": f"{tools}:{os.environ['PATH']}"}
    return root, environment


def run_deck(root, environment):
    result = subprocess.run([sys.executable, "benches/compression.py", "--run"], cwd=root, capture_output=True,
                            text=True, env=environment)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stdout + result.stderr


def test_each_code_in_its_own_process(tmp_path):
    root, environment = project(tmp_path)
    code, figures, output = run_deck(root, environment)
    assert code == 0, output
    assert figures["ip1db_dbm"] == pytest.approx(-8.6, abs=0.01)
    assert figures["ip1db_code16_dbm"] == pytest.approx(2.0, abs=0.01)
    decks = [Path(environment["SIGNOFF_DIR"], f"part{index}", "run.sp").read_text() for index in range(3)]
    for deck, swept in zip(decks, (0, 16, 31)):
        assert f"foreach code {swept}" in deck.splitlines() and ".include /h/header.spice" in deck
    assert "rerun" not in output


def test_failed_code_is_rerun_once_and_says_so(tmp_path):
    root, environment = project(tmp_path, failing="16")
    code, figures, output = run_deck(root, environment)
    assert code == 0, output
    assert figures["ip1db_code16_dbm"] == pytest.approx(2.0, abs=0.01)
    assert "code 16 failed with KLU and was rerun with the default sparse solver" in output
    assert "code 0 failed" not in output and "code 31 failed" not in output


def test_code_failing_twice_fails(tmp_path):
    root, environment = project(tmp_path, failing="31 always")
    code, figures, output = run_deck(root, environment)
    assert code != 0 and "failed twice for code 31" in output and not figures


def test_sweep_sets_code_and_held_levels(tmp_path):
    root, environment = project(tmp_path)
    environment.update(SIGNOFF_CODE="31.0", SIGNOFF_LEAD_PERIODS="204", SIGNOFF_HOLD_FROM="-11",
                       SIGNOFF_HOLD_TO="-7.0")
    code, figures, output = run_deck(root, environment)
    assert code == 0, output
    assert set(figures) == {"ip1db_dbm", "ip1db_code31_dbm"}
    deck = Path(environment["SIGNOFF_DIR"], "part0", "run.sp").read_text().splitlines()
    assert "foreach code 31" in deck and ".param lead_periods = 204" in deck
    assert ".param hold_from    = -11" in deck and ".param hold_to      = -7" in deck
    assert not Path(environment["SIGNOFF_DIR"], "part1").exists()
