# ----------------------------------------------------------------------------
# test_mismatch_terms.py    device-group mismatch split
# ----------------------------------------------------------------------------

import math

import pytest

from illstep import mismatch_terms as terms


def log(values):
    return "\n".join(f"term code {code} {name} {value}" for (code, name), value in values.items())


NOMINAL = {(0, "gain_db"): 10.0, (16, "gain_db"): 2.0, (31, "gain_db"): -5.5,
           (0, "dv_mv"): -137.0, (16, "dv_mv"): 9.5, (31, "dv_mv"): 48.0}


# ----------------------------------------------------------------------------
# Muting
# ----------------------------------------------------------------------------

def test_mute_switches_off_only_rejected_kit_devices():
    text = "\n".join([
        "XQ2[0] C2 B2 E2 GND npn13G2 Nx=1",
        "XQ3[0] C3 B3 E3 GND npn13G2 Nx=1",
        "X1 a n1 gnd rppd_unit",
        "XR3 B3 VB3 GND rppd w=2e-6 l=7.45e-6 m=1 b=0",
    ])
    lines = terms.mute(text, lambda name: name.startswith("XQ3")).splitlines()
    assert lines[0].endswith("mm_ok=0")
    assert "mm_ok" not in lines[1]
    assert "mm_ok" not in lines[2]
    assert lines[3].endswith("mm_ok=0")


def test_groups_pick_their_instances():
    keep = terms.keeper(["pair"], "illstep_core")
    assert keep("XQ2[5]") and keep("XR3")
    assert not keep("XQ1[0]") and not keep("XCX")
    assert not terms.keeper(["pair"], "illstep_dac")("XQ3F[0]")


def test_unknown_group_fails():
    with pytest.raises(ValueError, match="unknown device groups"):
        terms.deck(1, ["nokit_group"])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_departures_known_answer():
    run = dict(NOMINAL)
    run[(16, "gain_db")] = 2.3
    run[(31, "gain_db")] = -5.0
    run[(31, "dv_mv")] = 47.5
    found = terms.departures(run, NOMINAL)
    assert found["e16_db"] == pytest.approx(0.3)
    assert found["e31_db"] == pytest.approx(0.5)
    assert found["ref_db"] == pytest.approx(0.0)
    assert found["dv31_mv"] == pytest.approx(-0.5)


def test_reference_shift_cancels_in_relative_errors():
    run = {key: value + (0.4 if key[1] == "gain_db" else 0.0) for key, value in NOMINAL.items()}
    found = terms.departures(run, NOMINAL)
    assert found["ref_db"] == pytest.approx(0.4)
    assert found["e16_db"] == pytest.approx(0.0)
    assert found["e31_db"] == pytest.approx(0.0)


def test_rms_known_answer():
    assert terms.rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    with pytest.raises(ValueError):
        terms.rms([])


def test_parse_reads_every_code():
    assert terms.parse(log(NOMINAL)) == NOMINAL


def test_parse_fails_on_missing_or_garbled_lines():
    values = dict(NOMINAL)
    del values[(31, "dv_mv")]
    with pytest.raises(ValueError, match="dv_mv for code 31"):
        terms.parse(log(values))
    garbled = log(NOMINAL).replace("term code 16 gain_db 2.0", "term code 16 gain_db nan?")
    with pytest.raises(ValueError, match="gain_db for code 16"):
        terms.parse(garbled)


# ----------------------------------------------------------------------------
# Replica offset
# ----------------------------------------------------------------------------

def test_dc_split_is_half_at_zero_and_falls_with_dv():
    assert math.isclose(terms.dc_split_db(0.0, 1.0), 20 * math.log10(0.5))
    assert math.isclose(terms.dc_split_db(0.0, 2.0), 20 * math.log10(1 / 3))
    assert terms.dc_split_db(50.0, 2.0) < terms.dc_split_db(40.0, 2.0)


def test_sensitivity_per_mv():
    low = dict(NOMINAL)
    low.update({(0, "dvi_mv"): -136.0, (16, "dvi_mv"): 4.0, (31, "dvi_mv"): 40.0})
    high = dict(low)
    high[(0, "gain_db")] += 0.02
    high[(31, "gain_db")] += 0.07
    high[(31, "dvi_mv")] -= 0.1
    found = terms.sensitivity(low, high, 0.5, 2.0)
    assert math.isclose(found["ref_db"], 0.02)
    assert math.isclose(found["e31_db"], 0.05)
    assert math.isclose(found["dvi31_mv"], -0.1)
    assert found["e31_dc_db"] > 0


def test_sensitivity_without_internal_dv_fails():
    with pytest.raises(ValueError, match="no dvi_mv"):
        terms.sensitivity(NOMINAL, NOMINAL, 0.5, 2.0)


def test_offset_deck_needs_one_replica(tmp_path):
    for cell in terms.CELLS:
        (tmp_path / "build" / "xschem").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "xschem" / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    for name in ("spice/passives.spice", "spice/emitter_traces.spice", "spice/illstep.spice", "benches/refs.spice"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("* empty\n")
    with pytest.raises(ValueError, match="0 replica lines"):
        terms.offset_deck(0.5, tmp_path)
    bias = tmp_path / "build" / "xschem" / "illstep_bias.spice"
    bias.write_text(".subckt illstep_bias a\nXQR CR BR ER GND npn13G2 Nx=1\n.ends\n")
    text = terms.offset_deck(0.5, tmp_path)
    assert "VQROFS qr_offset ER dc 0.5m" in text
    assert "XQR CR BR qr_offset GND npn13G2 Nx=1" in text


def test_pair_ratio_counts_the_instances(tmp_path):
    core = tmp_path / "build" / "xschem" / "illstep_core.spice"
    core.parent.mkdir(parents=True)
    core.write_text("".join(f"XQ2[{i}] OUT B2 E2 GND npn13G2 Nx=1\n" for i in range(2))
                    + "".join(f"XQ3[{i}] C3 B3 E3 GND npn13G2 Nx=1\n" for i in range(4)))
    assert terms.pair_ratio(tmp_path) == 2.0
    core.write_text("XR2 VB2 B2 GND rppd\n")
    with pytest.raises(ValueError, match="no Q2 or Q3"):
        terms.pair_ratio(tmp_path)
