#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    model against transistors, every gain state
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from illstep import measure, model, parallel  # noqa: E402

PARTS = 4
OPTIONS = ("", ".options noopiter")
PER_PRINT = 24


def fail(message):
    print(f"model.py: {message}", file=sys.stderr)
    sys.exit(1)


def probe_lines(core):
    """print lines that write every operating-point value of a code to op_<code>."""
    names = model.probes(core)
    lines = []
    for start in range(0, len(names), PER_PRINT):
        redirect = ">" if start == 0 else ">>"
        lines.append(f"  print {' '.join(names[start:start + PER_PRINT])} {redirect} op_$code")
    return "\n".join(lines)


def deck_template(core):
    """The S-parameter deck with the operating-point prints after each code's AC analysis."""
    text = Path("benches/sparam.sp").read_text()
    anchor = "  wrdata sparam_$code s21 s11\n"
    if text.count(anchor) != 1:
        raise ValueError("benches/sparam.sp has no single 'wrdata sparam_$code' line")
    return text.replace(anchor, anchor + probe_lines(core) + "\n")


run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))

# ----------------------------------------------------------------------------
# Transistors: every code's S21 and operating point
# ----------------------------------------------------------------------------

try:
    netlist = os.environ["SIGNOFF_NETLIST"]
    plain = run_dir / "core.spice"
    plain.write_text(model.sanitized(Path(netlist).read_text()))
    core = model.read_core(plain)
except (KeyError, ValueError, OSError) as error:
    fail(f"cannot read the core: {error}")

if "--run" in sys.argv:
    try:
        template = deck_template(core)
        decks = [parallel.macro_deck(template, [code], os.environ["SIGNOFF_HEADER"], plain, os.getcwd())
                 for code in range(model.STATES)]
    except (KeyError, ValueError) as error:
        fail(f"cannot build the decks: {error}")
    results = parallel.run(decks, run_dir, [r"sparam_\d+", r"dv_\d+", r"op_\d+"], PARTS, options=OPTIONS)
    failed = [str(folder) for folder, code, _ in results if code]
    if failed:
        fail(f"ngspice failed in {', '.join(failed)}")

# ----------------------------------------------------------------------------
# Model of every state from the same operating points
# ----------------------------------------------------------------------------

try:
    model.write_corner(run_dir / "corner.txt", os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                       os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"])
    freq, transistors, states, corner = model.read_run(run_dir)
    predicted = np.array([model.s21(state, freq) for state in states])
    phase_t, amplitude_t = measure.error_curves(freq, transistors)
    phase_m, amplitude_m = measure.error_curves(freq, predicted)
    i12 = int(np.argmin(np.abs(freq - 12e9)))
    nf_db, shares = model.noise_budget(states[0], freq[i12:i12 + 1])
except (KeyError, ValueError) as error:
    fail(str(error))

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

gain_m = 20 * np.log10(np.abs(predicted))
print(f"transistors: whole macro on the sparam deck, core as {model.netlist_label(netlist)}")
print(f"phase_agreement_deg = {np.max(np.abs(phase_m - phase_t)):.3f}")
print(f"amplitude_agreement_db = {np.max(np.abs(amplitude_m - amplitude_t)):.3f}")
print(f"model_rms_phase_error_deg = {phase_m.max():.3f}")
print(f"model_rms_amplitude_error_db = {amplitude_m.max():.3f}")
print(f"transistor_rms_phase_error_deg = {phase_t.max():.3f}")
print(f"transistor_rms_amplitude_error_db = {amplitude_t.max():.3f}")
print(f"transistor_ref_gain_db = {20 * np.log10(np.abs(transistors[0])).min():.3f}")
print(f"model_ref_gain_db = {gain_m[0].min():.3f}")
print(f"model_steps_ok = {measure.steps_ok(gain_m[:, i12])}")
print(f"model_nf_db = {float(nf_db[0]):.3f}")

with open(run_dir / "states.csv", "w") as table:
    table.write("code,freq_ghz,gain_db,phase_deg,model_gain_db,model_phase_deg\n")
    for code in range(model.STATES):
        for index, f in enumerate(freq):
            t, m = transistors[code, index], predicted[code, index]
            table.write(f"{code},{f / 1e9:.2f},{20 * np.log10(abs(t)):.4f},{np.degrees(np.angle(t)):.3f},"
                        f"{20 * np.log10(abs(m)):.4f},{np.degrees(np.angle(m)):.3f}\n")

with open(run_dir / "noise_budget.csv", "w") as table:
    table.write("group,noise_factor_share\n")
    for group, share in sorted(shares.items(), key=lambda item: -float(item[1][0])):
        table.write(f"{group},{float(share[0]):.5f}\n")
