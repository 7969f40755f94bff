# ----------------------------------------------------------------------------
# parallel.py    whole-macro deck split over code lists
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

CELLS = ("illstep_bias", "illstep_dac", "illstep_cbias", "illstep_wake")


def _strip_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def macro_deck(template, codes, header, netlist, root):
    """A plain deck of the whole macro over codes, from a bench deck and signoff's header.

    The header carries the corner's models, options and seed, and netlist the
    configured netlist of the core. The other leaf cells are their xschem
    netlists, copied into the deck so that a rebuild during the run cannot
    reach it, and the macro and the bench references are the project's own.
    """
    root = Path(root)
    lines = template.splitlines()
    if not lines or not re.search(r"^foreach code [0-9 ]+$", template, re.M):
        raise ValueError("the bench deck has no title or no 'foreach code' line")
    parts = [lines[0], f".include {header}", f".include {netlist}"]
    for cell in CELLS:
        path = root / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise ValueError(f"{path}: no netlist of {cell}; run make netlists")
        parts.append(path.read_text())
    for name in ("passives.spice", "emitter_traces.spice"):
        parts.append(f".include {root / 'spice' / name}")
    parts.append(_strip_includes((root / "spice" / "illstep.spice").read_text()))
    parts.append(f".include {root / 'benches' / 'refs.spice'}")
    body = _strip_includes("\n".join(lines[1:]))
    body = re.sub(r"^foreach code [0-9 ]+$", "foreach code " + " ".join(map(str, codes)), body, flags=re.M)
    parts.append(body)
    return "\n".join(parts) + "\n"


def set_params(template, values):
    """The deck with the value of each named `.param NAME = VALUE` line replaced."""
    for name, value in values.items():
        pattern = rf"^(\.param\s+{re.escape(name)}\s*=\s*)\S+[ \t]*$"
        template, count = re.subn(pattern, lambda match: match[1] + str(value), template, flags=re.M | re.I)
        if count != 1:
            raise ValueError(f"the bench deck has {count} lines '.param {name} = ...', not one")
    return template


def failure_reason(folder):
    """The first line of a part's ngspice log that says why it stopped."""
    log = Path(folder) / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    for pattern in ("too small", "transient stopped", "convergence", "aborted", "error"):
        for line in text.splitlines():
            if pattern in line.lower():
                return line.strip()
    return "no reason in its log"


def _start(folder, text):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=os.environ.copy())
    return log, process


def _found(folder, pattern):
    return any(re.fullmatch(pattern, path.name) for path in folder.iterdir())


def run(decks, run_dir, patterns, workers, options=("",)):
    """Run every deck in its own folder, workers at a time, one ngspice thread each.

    Each deck holds one code in its own process. A deck that fails is run
    again with the next line of options, added after its title, until the
    lines run out. Files whose names match patterns are copied back into
    run_dir. Returns the list of (folder, exit code, options used).
    """
    run_dir = Path(run_dir)
    pending = [(index, text, 0) for index, text in enumerate(decks)]
    running, results = [], []
    while pending or running:
        while pending and len(running) < workers:
            index, text, attempt = pending.pop(0)
            lines = text.split("\n", 1)
            deck = lines[0] + "\n" + options[attempt] + "\n" + lines[1]
            folder = run_dir / f"part{index}"
            running.append((index, text, attempt, folder) + _start(folder, deck))
        finished = []
        for job in running:
            index, text, attempt, folder, log, process = job
            if process.poll() is None:
                continue
            finished.append(job)
            status = process.returncode
            # ngspice exits 0 when an analysis fails to converge, so missing results count as a failure
            if status == 0 and not all(_found(folder, pattern) for pattern in patterns):
                status = 1
            if status != 0 and attempt + 1 < len(options):
                pending.insert(0, (index, text, attempt + 1))
            else:
                results.append((folder, status, options[attempt]))
        for job in finished:
            running.remove(job)
            job[4].close()
        if not finished:
            time.sleep(0.5)
    for folder, code, _ in results:
        if code == 0:
            for path in folder.iterdir():
                if any(re.fullmatch(pattern, path.name) for pattern in patterns):
                    shutil.copy(path, run_dir / path.name)
    return results
