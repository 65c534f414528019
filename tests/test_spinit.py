import multiprocessing
import os

import pytest

from icon_drift import kit, second
from icon_drift.bases import BASES
from icon_drift.limits import corners
from icon_drift.testbench import Bench, Point

INV = "sky130_fd_sc_hd__inv_1"

# inv_1's worst rising point of the ff_drift Liberty, where the kit's mode gives 1534.3 ps and
# ngspice's default mode 1665.3 ps
POINT = Point(INV, "A", (), 142.5e-12, 199.1e-15)


def _ff_pulse(folder):
    bench = Bench([INV], folder, **BASES["ff"].engine_options())
    ff_drift = corners(BASES["ff"].limits)["ff_drift"]
    assert ff_drift.reported().tolist() == [-22.0, 42.0, -5.0]
    return bench.pulse(POINT, ff_drift, 1 / 64, "negative_unate")


def test_engine_runs_in_the_kits_mode(tmp_path):
    context = multiprocessing.get_context("spawn")
    os.environ["OMP_NUM_THREADS"] = "1"
    with context.Pool(1) as pool:
        found = pool.apply(_ff_pulse, (str(tmp_path),))
    assert found["rise"]["delay"] == pytest.approx(1534.3e-12, abs=2e-12)


def test_batch_decks_start_in_the_kits_mode(tmp_path):
    deck = "* mode\nV1 a 0 1\nR1 a 0 1k\n.op\n.control\nrun\necho mode $ngbehavior\n.endc\n.end\n"
    output, _ = second.batch(deck, tmp_path / "mode.sp", "ngspice", "mode deck")
    assert "mode hsa" in output
    assert (tmp_path / ".spiceinit").read_text().splitlines() == kit.initialisation()


def test_initialisation_is_the_kits_spinit():
    commands = kit.initialisation()
    assert "set ngbehavior=hsa" in commands
    assert all(not line.startswith("*") for line in commands)


def _kit_with_spinit(tmp_path, monkeypatch, text):
    folder = tmp_path / "sky130A" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "spinit").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_missing_spinit_fails(tmp_path, monkeypatch):
    _kit_with_spinit(tmp_path, monkeypatch, None)
    with pytest.raises(kit.KitError, match="spinit"):
        kit.initialisation()


def test_spinit_without_a_mode_fails(tmp_path, monkeypatch):
    _kit_with_spinit(tmp_path, monkeypatch, "* no mode\nset ng_nomodcheck\n")
    with pytest.raises(kit.KitError, match="ngbehavior"):
        kit.initialisation()


def test_garbled_spinit_fails(tmp_path, monkeypatch):
    _kit_with_spinit(tmp_path, monkeypatch, "set ngbehavior=hsa\nsource elsewhere.sp\n")
    with pytest.raises(kit.KitError, match="not a set"):
        kit.initialisation()
