# ----------------------------------------------------------------------------
# mismatch_terms.py    gain-law mismatch split by device group
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("illstep_core", "illstep_bias", "illstep_dac", "illstep_cbias", "illstep_wake")
CODES = (0, 16, 31)
KIT_DEVICES = ("npn13G2", "rppd", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim")

# Device groups as (cell, instance-name pattern). "references" are the
# testbench's IREF and IPTAT resistors, "macro" the passives of the top level.
GROUPS = {
    "pair":           [("illstep_core", r"XQ2|XQ3|XR2|XR3")],
    "input":          [("illstep_core", r"XQ1")],
    "core_caps":      [("illstep_core", r"XC")],
    "bias_replica":   [("illstep_bias", r"XQR")],
    "follower_sinks": [("illstep_bias", r"XMN2|XMN3|XMNR|XMNQB")],
    "bias_other":     [("illstep_bias", r"X(?!MN2|MN3|MNR|MNQB|QR)")],
    "vb2_follower":   [("illstep_cbias", r"XQ2F")],
    "cascode_bias":   [("illstep_cbias", r"X(?!Q2F)")],
    "vb3_follower":   [("illstep_dac", r"XQ3F")],
    "hinge_replica":  [("illstep_dac", r"XQB")],
    "iptat_mirror":   [("illstep_dac", r"XQIN|XQOUT|XREIN|XREOUT|XQH|XRBL|XRDROP")],
    "string":         [("illstep_dac", r"XR(?!O_|EIN|EOUT|BL|DROP)")],
    "ro":             [("illstep_dac", r"XRO_")],
    "dac_other":      [("illstep_dac", r"XM|XC")],
    "wake":           [("illstep_wake", r"X")],
    "references":     [("references", r"X")],
    "macro":          [("macro", r"X")],
}

HEADER = """* mismatch terms, seed {seed}
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.lib {models}/cornerMOShv.lib mos_tt_mismatch
.lib {models}/cornerRES.lib res_typ_mismatch
.lib {models}/cornerCAP.lib cap_typ_mismatch
.lib {models}/cornerHBT.lib hbt_typ_mismatch
.lib {models}/cornerDIO.lib dio_tt
.option seed={seed} method=gear reltol=1e-4 rshunt=1e12
.temp 27
.param vdd=2.5
"""

BENCH = """
.param b4 = 0 b3 = 0 b2 = 0 b1 = 0 b0 = 0
Vcc     vcc   0     {vdd}
Xiref   iref  0     bench_iref
Xiptat  iptat 0     bench_iptat
Vpd     pd    0     0
Vg4     g4    0     {vdd*b4}
Vg3     g3    0     {vdd*b3}
Vg2     g2    0     {vdd*b2}
Vg1     g1    0     {vdd*b1}
Vg0     g0    0     {vdd*b0}
Vs      src   0     dc 0 ac 1
Rs      src   rfin  50
Rl      rfout 0     50
Xdut rfin rfout vcc 0 pd g4 g3 g2 g1 g0 iref iptat illstep
.options keepopinfo

.control
set num_threads=1
foreach code CODES
  setplot const
  let c = $code
  let bit4 = floor(c/16)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  ac lin 1 12e9 12e9
  let gain = db(2*v(rfout))
  echo "term code $code gain_db $&gain"
  setplot previous
  let dv = 1000*(v(xdut.vb3) - v(xdut.vb2))
  echo "term code $code dv_mv $&dv"
  let dvi = 1000*(v(xdut.xcore.b3) - v(xdut.xcore.b2))
  echo "term code $code dvi_mv $&dvi"
  destroy all
end
.endc
.end
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def mute(text, keep):
    """Switch the kit's mismatch off (mm_ok=0) on every kit device that keep() rejects.

    The kit draws nothing for a device with mm_ok=0, so the draws of the
    others move along: a group's samples are its own, not a share of a
    sample of the whole circuit. A muted rppd sits one sigma high, at the
    mean of the kit's rppd draws, while a muted HBT or MOSFET is nominal.
    """
    lines = []
    for line in text.splitlines():
        words = line.split()
        device = len(words) > 1 and words[0][:1] in "Xx" and any(word in KIT_DEVICES for word in words[1:])
        if device and not keep(words[0]):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines)


def keeper(groups, cell):
    patterns = [pattern for group in groups for owner, pattern in GROUPS[group] if owner == cell]
    return lambda name: any(re.match(pattern, name) for pattern in patterns)


def strip_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def deck(seed, groups, root=ROOT, codes=CODES):
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        raise ValueError(f"unknown device groups: {', '.join(unknown)}")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    parts = [HEADER.format(seed=seed, models=models)]
    for cell in CELLS:
        path = root / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise ValueError(f"{path}: no netlist of {cell}; run make netlists")
        parts.append(mute(path.read_text(), keeper(groups, cell)))
    for name in ("passives.spice", "emitter_traces.spice"):
        parts.append((root / "spice" / name).read_text())
    parts.append(mute(strip_includes((root / "spice" / "illstep.spice").read_text()), keeper(groups, "macro")))
    parts.append(mute((root / "benches" / "refs.spice").read_text(), keeper(groups, "references")))
    parts.append(BENCH.replace("CODES", " ".join(map(str, codes))))
    return "\n".join(parts) + "\n"


REPLICA = re.compile(r"^(XQR\S*) (\S+) (\S+) (\S+) (\S+) npn13G2\b", re.MULTILINE)


def offset_deck(offset_mv, root=ROOT):
    """The nominal macro with a source of offset_mv in series with the replica QR's emitter.

    A positive offset asks QR for that much more base voltage, which the
    replica loop passes to Q1's base: the same as QR drawn with a smaller
    area, without the draw's other effects.
    """
    text = deck(1, [], root)
    found = REPLICA.findall(text)
    if len(found) != 1:
        raise ValueError(f"the bias cell holds {len(found)} replica lines XQR, not one")
    name, collector, base, emitter, bulk = found[0]
    source = f"VQROFS qr_offset {emitter} dc {offset_mv}m"
    return REPLICA.sub(f"{source}\n{name} {collector} {base} qr_offset {bulk} npn13G2", text)


VT_MV = 25.85  # kT/q at 27 C


def pair_ratio(root=ROOT):
    """Q3's instance count over Q2's, from the core's netlist."""
    path = root / "build" / "xschem" / "illstep_core.spice"
    if not path.is_file():
        raise ValueError(f"{path}: no netlist of illstep_core; run make netlists")
    text = path.read_text()
    q2 = len(re.findall(r"^XQ2\[\d+\] ", text, re.MULTILINE))
    q3 = len(re.findall(r"^XQ3\[\d+\] ", text, re.MULTILINE))
    if not q2 or not q3:
        raise ValueError(f"{path}: no Q2 or Q3 instances")
    return q3 / q2


def dc_split_db(dvi_mv, ratio):
    """Q2's DC share of the tail, I2 / (I2 + I3) = 1 / (1 + (A3 / A2) exp(dVi / VT)), in dB."""
    return 20 * math.log10(1 / (1 + ratio * math.exp(dvi_mv / VT_MV)))


def sensitivity(low, high, step_mv, ratio):
    """Change per mV of replica offset, from runs at -step_mv and +step_mv."""
    def relative(run, code):
        return run[(code, "gain_db")] - run[(0, "gain_db")]
    span = 2 * step_mv
    missing = [code for code in (0, 16, 31) for run in (low, high) if (code, "dvi_mv") not in run]
    if missing:
        raise ValueError(f"the run printed no dvi_mv for code {missing[0]}")
    return {
        "ref_db": (high[(0, "gain_db")] - low[(0, "gain_db")]) / span,
        "e16_db": (relative(high, 16) - relative(low, 16)) / span,
        "e31_db": (relative(high, 31) - relative(low, 31)) / span,
        "dv31_mv": (high[(31, "dv_mv")] - low[(31, "dv_mv")]) / span,
        "dvi31_mv": (high[(31, "dvi_mv")] - low[(31, "dvi_mv")]) / span,
        "e31_dc_db": ((dc_split_db(high[(31, "dvi_mv")], ratio) - dc_split_db(high[(0, "dvi_mv")], ratio))
                      - (dc_split_db(low[(31, "dvi_mv")], ratio) - dc_split_db(low[(0, "dvi_mv")], ratio))) / span,
    }


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def parse(log):
    """{(code, name): value} from the echo lines of one run."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"term code (\d+) (gain_db|dv_mv|dvi_mv) ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", line.strip())
        if match:
            found[(int(match.group(1)), match.group(2))] = float(match.group(3))
    missing = [(code, name) for code in CODES for name in ("gain_db", "dv_mv") if (code, name) not in found]
    if missing:
        raise ValueError(f"the run printed no {missing[0][1]} for code {missing[0][0]}")
    return found


def departures(run, nominal):
    """Errors of codes 16 and 31 relative to code 0, reference gain and dV shifts, against nominal."""
    def relative(values, code):
        return values[(code, "gain_db")] - values[(0, "gain_db")]
    return {
        "e16_db": relative(run, 16) - relative(nominal, 16),
        "e31_db": relative(run, 31) - relative(nominal, 31),
        "ref_db": run[(0, "gain_db")] - nominal[(0, "gain_db")],
        "dv16_mv": run[(16, "dv_mv")] - nominal[(16, "dv_mv")],
        "dv31_mv": run[(31, "dv_mv")] - nominal[(31, "dv_mv")],
    }


def rms(values):
    if not values:
        raise ValueError("no samples")
    return math.sqrt(sum(value * value for value in values) / len(values))


def summary(samples):
    """rms over the seeds of every departure, for each group."""
    table = {}
    for group, runs in samples.items():
        table[group] = {key: rms([run[key] for run in runs]) for key in runs[0]}
    return table


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, text):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          errors="replace")
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exited {done.returncode}")
    return parse(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--seeds", type=int, default=8, help="samples of each group, seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("--root", default=str(ROOT), help="project tree whose netlists are simulated")
    parser.add_argument("--replica-offset", type=float, metavar="MV",
                        help="instead of the groups, the law's change per mV of offset in QR's base-emitter voltage")
    args = parser.parse_args(argv)
    groups = args.groups.split(",")
    folder = Path(args.folder)
    if args.replica_offset:
        step = args.replica_offset
        with ThreadPoolExecutor(2) as pool:
            low, high = pool.map(lambda offset: simulate(folder / f"offset_{offset:+g}", offset_deck(offset, Path(args.root))),
                                 (-step, step))
        found = sensitivity(low, high, step, pair_ratio(Path(args.root)))
        print(f"change per mV of replica offset, from -{step:g} and +{step:g} mV, tt, schematic core")
        print(f"reference gain {found['ref_db']:+.4f} dB, code 16 relative {found['e16_db']:+.4f} dB, "
              f"code 31 relative {found['e31_db']:+.4f} dB")
        print(f"code 31: dV at the followers {found['dv31_mv']:+.4f} mV, dV at the pair's bases "
              f"{found['dvi31_mv']:+.4f} mV, DC split's share of the relative gain {found['e31_dc_db']:+.4f} dB")
        return 0

    jobs = [("nominal", 1, [])] + [(group, seed, [group]) for group in groups for seed in range(1, args.seeds + 1)]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: simulate(folder / f"{job[0]}_{job[1]}", deck(job[1], job[2], Path(args.root))), jobs))

    nominal = results[0]
    samples = {}
    for (group, _, _), run in zip(jobs[1:], results[1:]):
        samples.setdefault(group, []).append(departures(run, nominal))

    print(f"nominal at 12 GHz: code 0 {nominal[(0, 'gain_db')]:.3f} dB, dV of codes 16 and 31 "
          f"{nominal[(16, 'dv_mv')]:.2f} and {nominal[(31, 'dv_mv')]:.2f} mV")
    print(f"rms over seeds 1 to {args.seeds}, mismatch on one group at a time, tt, schematic core")
    print(f"{'group':16s} {'e16 dB':>8s} {'e31 dB':>8s} {'ref dB':>8s} {'dV16 mV':>8s} {'dV31 mV':>8s}")
    for group, row in summary(samples).items():
        print(f"{group:16s} {row['e16_db']:8.3f} {row['e31_db']:8.3f} {row['ref_db']:8.3f} "
              f"{row['dv16_mv']:8.2f} {row['dv31_mv']:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
