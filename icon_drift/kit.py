import os
from pathlib import Path

CELL_PREFIX = "sky130_fd_sc_hd__"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


class KitError(RuntimeError):
    pass


def root():
    folder = os.environ.get("PDK_ROOT", "").strip()
    if not folder:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the sky130A kit")
    base = Path(folder) / "sky130A"
    if not (base / "libs.tech").is_dir():
        raise KitError(f"no sky130A kit under {base}; set PDK_ROOT")
    return base


def _existing(path):
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def model_library():
    return _existing(root() / "libs.tech/combined/sky130.lib.spice")


def fet_models():
    return _existing(root() / "libs.tech/combined/continuous/models_fet.spice")


def cell_spice():
    return _existing(root() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def liberty(conditions="tt_025C_1v80"):
    return _existing(root() / f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{conditions}.lib")


def lef():
    return _existing(root() / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")


def full_name(cell):
    return cell if cell.startswith(CELL_PREFIX) else CELL_PREFIX + cell


def section(name="tt"):
    """The lines of one section of the combined model library, with absolute includes.

    Including the section's files directly loads in well under a second, where
    a .lib statement on the whole library takes about 13 s in ngspice 45."""
    library = model_library()
    lines = library.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".lib", name])
        end = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == [".endl"])
    except StopIteration:
        raise KitError(f"{library} has no section {name}") from None
    out = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words[:1] == [".include"]:
            target = library.parent / words[1].strip("\"'")
            out.append(f'.include "{_existing(target)}"')
        elif words and not line.startswith("*"):
            out.append(line)
    return out
