# ----------------------------------------------------------------------------
# test_parallel.py    whole-macro decks split over codes
# ----------------------------------------------------------------------------

import pytest

from conftest import ROOT
from illstep import parallel

TEMPLATE = """Test bench
.include ../spice/illstep.spice
.include refs.spice
Vcc vcc 0 {vdd}
.control
foreach code 0 1 2 3
  echo $code
end
.endc
.end
"""


def project(tmp_path):
    for cell in parallel.CELLS:
        (tmp_path / "build" / "xschem").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "xschem" / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "illstep.spice").write_text(".include passives.spice\n.subckt illstep a\n.ends\n")
    return tmp_path


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_macro_deck_holds_one_code_and_every_netlist(tmp_path):
    root = project(tmp_path)
    deck = parallel.macro_deck(TEMPLATE, [5], "/h/header.spice", "/h/core.spice", root)
    lines = deck.splitlines()
    assert lines[0] == "Test bench"
    assert lines[1:3] == [".include /h/header.spice", ".include /h/core.spice"]
    assert "foreach code 5" in lines and "foreach code 0 1 2 3" not in deck
    for cell in parallel.CELLS:
        assert f".subckt {cell} a" in lines
        assert f".include {root / 'build' / 'xschem' / (cell + '.spice')}" not in lines
    assert ".include ../spice/illstep.spice" not in deck and ".include passives.spice" not in deck
    assert ".subckt illstep a" in lines


def test_macro_deck_without_code_loop_fails(tmp_path):
    with pytest.raises(ValueError, match="foreach code"):
        parallel.macro_deck("Title\n.end\n", [0], "h", "n", project(tmp_path))


def test_macro_deck_without_cell_netlist_fails(tmp_path):
    root = project(tmp_path)
    (root / "build" / "xschem" / "illstep_dac.spice").unlink()
    with pytest.raises(ValueError, match="illstep_dac"):
        parallel.macro_deck(TEMPLATE, [0], "h", "n", root)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

DIVIDER = """Divider {k}
V1 a 0 {volts}
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
wrdata dv_{k} half
.endc
.end
"""


def test_run_copies_results_and_reports_failures(tmp_path):
    decks = [DIVIDER.format(k=0, volts=2), DIVIDER.format(k=1, volts=4), "Broken\nX1 a b nosuchcell\n.op\n.end\n"]
    results = {folder: code for folder, code, _ in parallel.run(decks, tmp_path, [r"dv_\d+"], workers=2)}
    assert results[tmp_path / "part0"] == 0 and results[tmp_path / "part1"] == 0
    assert results[tmp_path / "part2"] != 0
    values = [float((tmp_path / f"dv_{k}").read_text().split()[-1]) for k in (0, 1)]
    assert values == pytest.approx([1.0, 2.0])


MISSING = """Missing {k}
V1 a 0 1
X1 a 0 load
.control
op
let one = v(a)
wrdata dv_{k} one
.endc
.end
"""

SILENT = """Silent {k}
V1 a 0 1
R1 a 0 1k
.control
echo no analysis
.endc
.end
"""


def test_run_retries_a_failed_deck_with_the_next_options(tmp_path):
    second = ".subckt load a b\nR1 a b 1k\n.ends"
    results = parallel.run([MISSING.format(k=0)], tmp_path, [r"dv_\d+"], workers=1,
                           options=("* first try", second))
    assert results == [(tmp_path / "part0", 0, second)]
    assert (tmp_path / "dv_0").is_file()
    assert second in (tmp_path / "part0" / "run.sp").read_text()


def test_run_without_results_fails_after_the_last_options(tmp_path):
    results = parallel.run([SILENT.format(k=0)], tmp_path, [r"dv_\d+"], workers=1,
                           options=("", "* second try"))
    assert results == [(tmp_path / "part0", 1, "* second try")]
    assert not (tmp_path / "dv_0").exists()


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

PARAMETERS = """Test bench
.param lead_periods = 48
.param hold_from    = 99
.param hold = 1
.control
.endc
"""


def test_set_params_replaces_only_the_named_lines():
    deck = parallel.set_params(PARAMETERS, {"lead_periods": 204, "hold_from": "-9"})
    assert ".param lead_periods = 204" in deck.splitlines()
    assert ".param hold_from    = -9" in deck.splitlines()
    assert ".param hold = 1" in deck.splitlines()


def test_set_params_without_the_line_fails():
    with pytest.raises(ValueError, match="hold_to"):
        parallel.set_params(PARAMETERS, {"hold_to": 0})


def test_set_params_with_two_lines_fails():
    with pytest.raises(ValueError, match="2 lines"):
        parallel.set_params(PARAMETERS + ".param hold = 2\n", {"hold": 3})


def test_failure_reason_names_the_stop(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: x\ndoAnalyses: TRAN:  Timestep too small; time = 1.7e-08\n")
    assert parallel.failure_reason(tmp_path).startswith("doAnalyses: TRAN:  Timestep too small")
    assert parallel.failure_reason(tmp_path / "missing") == "no reason in its log"
