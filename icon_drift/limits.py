import tomllib
from pathlib import Path

from . import units

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "icon_drift.limits.toml"


class UsageError(RuntimeError):
    pass


def corners(limits=LIMITS, process=None):
    """The locked corners' shifts, by name, only those of one process section where it is given."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UsageError(f"cannot read the locked limits {limits}: {error}") from None
    found = {}
    for corner in data.get("corner", []):
        if process is None or corner.get("process") == process:
            found[corner["name"]] = units.from_corner(corner.get("params", {}))
    if not found:
        raise UsageError(f"{limits} defines no corner" + (f" of process {process}" if process else ""))
    return found


class Transcript:
    """Lines printed as they come and kept for a bench's report."""

    def __init__(self):
        self.lines = []

    def __call__(self, line):
        self.lines.append(line)
        print(line, flush=True)
