import re

from . import kit

DRIFT_SUFFIX = "_drift"
PARAMETERS = ("drift_dvthp", "drift_dvthn", "drift_dl")

# pMOS: BSIM4 adds delvto to a negative vth0, so a larger magnitude takes a negative delvto
_DELVTO_TERM = {kit.NFET: "+drift_dvthn", kit.PFET: "-drift_dvthp"}

_DELVTO = re.compile(r"^(\+\s*delvto\s*=\s*)\{(.*)\}\s*$")
_XL = re.compile(r"\bxl\s*=\s*([-+0-9.eE]+)")
_LENGTH = re.compile(r"(?<![\w.])l(?![\w.(])")

# The kit scales its threshold offsets with the drawn length, in micrometres by its
# `.option scale=1.0u`. The offset takes the shifted length, as a gate drawn dL shorter
# would, so that xl and a drawn length agree on every section (design review H3).
SHIFTED_LENGTH = "(l+drift_dl*1e6)"


class DeviceError(RuntimeError):
    pass


def wrapper_text(model_text, device):
    """The kit wrapper of one device, renamed and taking the three shifts."""
    lines = model_text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", device]), None)
    if start is None:
        raise DeviceError(f"kit model file has no subcircuit {device}")
    end = next((i for i in range(start, len(lines))
                if lines[i].split()[:2] == [".ends", device]), None)
    if end is None:
        raise DeviceError(f"subcircuit {device} has no .ends")

    body = _params_into_header(lines[start:end + 1])
    body[0] = body[0].replace(device, device + DRIFT_SUFFIX, 1)
    body[-1] = f".ends {device}{DRIFT_SUFFIX}"
    delvto_count = xl_count = 0
    for index, line in enumerate(body):
        match = _DELVTO.match(line)
        if match:
            offset = _LENGTH.sub(SHIFTED_LENGTH, match.group(2))
            body[index] = f"{match.group(1)}{{{offset}{_DELVTO_TERM[device]}}}"
            delvto_count += 1
            continue
        if _XL.search(line):
            body[index], found = _XL.subn(lambda m: f"xl = {{{m.group(1)}+drift_dl}}", line)
            xl_count += found
    if delvto_count != 1:
        raise DeviceError(f"{device}: expected one delvto line, found {delvto_count}")
    models = sum(1 for line in body if line.startswith(".model"))
    if models == 0 or xl_count != models:
        raise DeviceError(f"{device}: {models} model cards but {xl_count} xl terms")
    return "\n".join(body) + "\n"


def _params_into_header(body):
    """Move the wrapper's local .param block onto its .subckt line.

    The values and expressions are unchanged; the drift netlists then hold
    no .param line at all, which keeps any default away from a corner's
    own shift parameters."""
    header = [body[0]]
    rest = []
    index = 1
    while index < len(body):
        line = body[index]
        if line.lower().startswith(".param"):
            header.append("+ " + line[len(".param"):].strip())
            index += 1
            while index < len(body) and body[index].startswith("+"):
                header.append(body[index])
                index += 1
            continue
        if line.startswith("+") and len(rest) == 0:
            header.append(line)
        else:
            rest.append(line)
        index += 1
    return [" ".join(part.lstrip("+ ").strip() if n else part.strip()
                     for n, part in enumerate(header) if part.strip("+ "))] + rest


def drift_devices(model_text=None):
    """Both drift wrappers, as one block of SPICE text."""
    if model_text is None:
        model_text = kit.fet_models().read_text()
    return "".join(wrapper_text(model_text, device) for device in (kit.NFET, kit.PFET))
