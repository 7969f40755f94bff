# ----------------------------------------------------------------------------
# corners.py    corners and kit of the locked limits
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "illstep.limits.toml"


def load(path=LIMITS):
    """Corners of a limits file, by name, for the one kit that Illstep is built on."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such limits file")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not readable as TOML ({error})") from None
    kit = limits.get("kit")
    if kit != KIT:
        raise ValueError(f"{path}: kit {kit!r} is not supported; Illstep is built on {KIT}")
    corners = {entry["name"]: entry for entry in limits.get("corner", [])}
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners


def corner(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise ValueError(f"unknown corner {name!r}; the corners are {', '.join(corners)}")
    return corners[name]
