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


def spinit():
    return _existing(root() / "libs.tech/ngspice/spinit")


def initialisation():
    """The commands of the kit's ngspice initialisation, which every run sends before it reads a deck.

    Its compatibility mode decides how a device's width picks a model bin, and at the ss and ff
    sections the default mode binds the hd pMOS (W 1 um, on a bin edge) to the wrong bin."""
    source = spinit()
    commands = [line.strip() for line in source.read_text().splitlines()
                if line.strip() and not line.lstrip().startswith("*")]
    for command in commands:
        if command.split()[0] not in ("set", "unset", "option"):
            raise KitError(f"{source}: a line that is not a set, unset or option command: {command!r}")
    if not any(command.replace(" ", "").startswith("setngbehavior=") for command in commands):
        raise KitError(f"{source} sets no ngbehavior, the compatibility mode that the kit's models need")
    return commands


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
