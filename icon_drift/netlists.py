import re
from pathlib import Path

from . import devices, kit


class NetlistError(RuntimeError):
    pass


_DEVICE = re.compile(r"\b(" + re.escape(kit.NFET) + "|" + re.escape(kit.PFET) + r")\b")


def kit_subckt(cell, spice_text=None):
    """The kit's subcircuit of one cell, as text."""
    name = kit.full_name(cell)
    if spice_text is None:
        spice_text = kit.cell_spice().read_text()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", spice_text, re.M | re.S)
    if not match:
        raise NetlistError(f"kit SPICE has no subcircuit {name}")
    return match.group(0)


def ports(subckt_text):
    return subckt_text.split("\n", 1)[0].split()[2:]


def drift_subckt(cell, rename=None, spice_text=None):
    """The cell on drift devices, under the kit's name unless rename is given."""
    text = kit_subckt(cell, spice_text)
    found = set(match.group(1) for match in _DEVICE.finditer(text))
    others = [line.split()[-3] for line in text.splitlines()[1:-1]
              if line.startswith("X") and not _DEVICE.search(line)]
    if others:
        raise NetlistError(f"{cell}: devices {others} have no drift wrapper")
    if not found:
        raise NetlistError(f"{cell}: no transistors found")
    text = _DEVICE.sub(lambda m: m.group(1) + devices.DRIFT_SUFFIX, text)
    if rename:
        name = kit.full_name(cell)
        text = text.replace(f".subckt {name} ", f".subckt {rename} ", 1)
    return text + "\n"


def signoff_netlist(cell, device_text, spice_text=None):
    """What sign-off includes for a cell: both drift devices, then the cell.

    The three shift parameters are left undefined on purpose, because a
    default here would override the corner's own values."""
    name = kit.full_name(cell)
    return (f"* {name} on drift devices, written by icon-drift netlists\n"
            + device_text + drift_subckt(cell, spice_text=spice_text))


def write_signoff_netlists(cells, corners, build):
    """build/{corner}/{cell}.sp for every corner, whose own parameters give the shift."""
    device_text = devices.drift_devices()
    spice_text = kit.cell_spice().read_text()
    written = []
    for cell in cells:
        text = signoff_netlist(cell, device_text, spice_text)
        check_no_defaults(text, cell)
        for corner in corners:
            path = Path(build) / corner / f"{kit.full_name(cell)}.sp"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            written.append(path)
    return written


def check_no_defaults(text, where):
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().lower().startswith(".param"):
            raise NetlistError(f"{where}: line {number} defines a parameter: {line.strip()}")
