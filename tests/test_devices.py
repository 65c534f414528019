import re

import pytest

from icon_drift import devices, kit, netlists
from icon_drift.devices import DeviceError
from icon_drift.netlists import NetlistError

MODEL_CARDS = 48
DELVTO_TERM = {kit.NFET: "+drift_dvthn}", kit.PFET: "-drift_dvthp}"}


@pytest.fixture(scope="module")
def model_text():
    return kit.fet_models().read_text()


@pytest.fixture(scope="module")
def device_text(model_text):
    return devices.drift_devices(model_text)


@pytest.fixture(scope="module")
def cell_text():
    return kit.cell_spice().read_text()


def kit_block(model_text, device):
    lines = model_text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", device])
    end = next(i for i in range(start, len(lines)) if lines[i].split()[:2] == [".ends", device])
    return lines[start:end + 1]


def wrapper_names(text):
    return re.findall(r"^\.subckt\s+(\S+)\s.*?^\.ends\s+(\S+)\s*$", text, re.M | re.S)


def live(lines):
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def test_wrappers_renamed(device_text):
    found = wrapper_names(device_text)
    expected = [device + devices.DRIFT_SUFFIX for device in (kit.NFET, kit.PFET)]
    assert [name for name, _ in found] == expected
    assert [end for _, end in found] == expected


@pytest.mark.parametrize("device", [kit.NFET, kit.PFET])
def test_delvto_and_xl(model_text, device):
    lines = devices.wrapper_text(model_text, device).splitlines()
    delvto = [line for line in live(lines) if "delvto" in line]
    assert len(delvto) == 1
    assert delvto[0].replace(" ", "").endswith(DELVTO_TERM[device])
    other = DELVTO_TERM[kit.PFET if device == kit.NFET else kit.NFET].strip("+-}")
    assert other not in "\n".join(lines)

    cards = "\n".join(lines).split("\n.model ")[1:]
    assert len(cards) == MODEL_CARDS
    for card in cards:
        assert len(re.findall(r"\bxl\s*=", card)) == 1, card.split("\n", 1)[0]
        assert card.count("xl = {0+drift_dl}") == 1, card.split("\n", 1)[0]


def test_wrapper_header_has_no_shift_default(device_text):
    # a subcircuit parameter of the same name would shadow the corner's global
    for name in devices.PARAMETERS:
        assert not re.search(rf"\b{name}\s*=", device_text), name


@pytest.mark.parametrize("cell", ["inv_1", "nand3_1"])
def test_signoff_netlist_has_no_param(device_text, cell_text, cell):
    # design review C1
    text = netlists.signoff_netlist(cell, device_text, cell_text)
    assert not [line for line in text.splitlines() if line.lstrip().lower().startswith(".param")]
    netlists.check_no_defaults(text, cell)


@pytest.mark.parametrize("line", [".param drift_dl=0", "  .PARAM drift_dvthp = 0"])
def test_check_no_defaults_rejects(line):
    text = f"* deck\n{line}\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    with pytest.raises(NetlistError, match="line 2"):
        netlists.check_no_defaults(text, "inv_1")


def test_no_such_subckt(model_text):
    text = "\n".join(kit_block(model_text, kit.NFET))
    with pytest.raises(DeviceError, match=re.escape(kit.PFET)):
        devices.wrapper_text(text, kit.PFET)


def test_no_ends(model_text):
    text = "\n".join(kit_block(model_text, kit.NFET)[:-1])
    with pytest.raises(DeviceError, match="no .ends"):
        devices.wrapper_text(text, kit.NFET)


def test_card_without_xl(model_text):
    lines = kit_block(model_text, kit.NFET)
    index = next(i for i, line in enumerate(lines) if re.search(r"\bxl\s*=", line))
    lines[index] = re.sub(r"\bxl\s*=\s*\S+", "", lines[index])
    with pytest.raises(DeviceError, match="xl"):
        devices.wrapper_text("\n".join(lines), kit.NFET)


def test_no_delvto(model_text):
    lines = [line for line in kit_block(model_text, kit.PFET) if "delvto" not in line]
    with pytest.raises(DeviceError, match="delvto"):
        devices.wrapper_text("\n".join(lines), kit.PFET)


def test_nand3_on_drift_devices(cell_text):
    kit_cell = netlists.kit_subckt("nand3_1", cell_text)
    drift = netlists.drift_subckt("nand3_1", spice_text=cell_text)
    assert netlists.ports(drift) == netlists.ports(kit_cell) == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    models = [line.split()[5] for line in drift.splitlines() if line.startswith("X")]
    assert len(models) == 6
    assert set(models) == {kit.NFET + devices.DRIFT_SUFFIX, kit.PFET + devices.DRIFT_SUFFIX}
    renamed = netlists.drift_subckt("nand3_1", rename="nand3_drift", spice_text=cell_text)
    assert renamed.split()[:2] == [".subckt", "nand3_drift"]


def test_missing_cell(cell_text):
    with pytest.raises(NetlistError, match="nosuchcell"):
        netlists.drift_subckt("nosuchcell", spice_text=cell_text)


def test_foreign_device():
    text = (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
            "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u\n"
            "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
            ".ends\n")
    with pytest.raises(NetlistError, match="nfet_01v8_lvt"):
        netlists.drift_subckt("inv_1", spice_text=text)


@pytest.mark.parametrize("device", [kit.NFET, kit.PFET])
def test_delvto_takes_the_shifted_length(model_text, device):
    # design review H3
    # a bare l, not part of a name, a number or a call
    length = re.compile(r"(?<![\w.])l(?![\w.(])")
    kit_line = next(line for line in live(kit_block(model_text, device)) if "delvto" in line)
    line = next(line for line in live(devices.wrapper_text(model_text, device).splitlines()) if "delvto" in line)
    assert len(length.findall(kit_line)) > 0
    assert not length.search(line.replace(devices.SHIFTED_LENGTH, ""))
    assert line.count(devices.SHIFTED_LENGTH) == len(length.findall(kit_line))
