import json

import pytest

from icon_drift import bases, grids, kitlib, limits, testbench, train, units
from icon_drift.characterize import Engine, FamilyError
from icon_drift.libfile import LibertyError
from icon_drift.limits import UsageError


def test_each_base_reads_its_own_kit_liberty():
    for name, base in bases.BASES.items():
        header = kitlib.read_header(base.liberty()).check(base)
        assert header.default_operating_conditions == base.conditions
        assert (header.nom_voltage, header.nom_temperature) == (base.supply, base.temperature)


@pytest.mark.parametrize("liberty, base", [("tt", "ss"), ("ss", "ff"), ("ff", "tt")])
def test_a_header_of_another_base_is_refused(liberty, base):
    header = kitlib.read_header(bases.BASES[liberty].liberty())
    with pytest.raises(LibertyError, match="nom_voltage"):
        header.check(bases.BASES[base])


def test_an_unknown_base_is_refused():
    with pytest.raises(UsageError, match="no base corner 'sf'"):
        bases.base("sf")


def test_the_corners_of_a_base_are_those_of_its_process():
    ssff = bases.BASES["ss"].limits
    assert sorted(limits.corners(ssff, "ss")) == ["ss", "ss_drift"]
    assert sorted(limits.corners(ssff, "ff")) == ["ff", "ff_drift"]
    assert sorted(limits.corners(bases.BASES["tt"].limits, "tt")) == ["drift_a", "drift_b", "tt"]
    assert limits.corners(ssff, "ff")["ff_drift"].reported().tolist() == pytest.approx([-22.0, 42.0, -5.0])
    with pytest.raises(UsageError, match="no corner of process tt"):
        limits.corners(ssff, "tt")


def test_a_grid_is_kept_apart_by_base(tmp_path, monkeypatch):
    monkeypatch.setattr(grids, "GRIDS", tmp_path)
    ss = bases.BASES["ss"]
    grids.save("inv_1", [1e-11, 5e-9], [5e-16, 2e-13], [], "icon-drift refine-grid --base ss inv_1", 7, ss)
    assert (tmp_path / "ss" / "sky130_fd_sc_hd__inv_1.json").is_file()
    slews, _ = grids.load("inv_1", ss)
    assert slews[-1] == pytest.approx(5e-9)
    with pytest.raises(grids.GridError, match="at base tt"):
        grids.load("inv_1")
    # a file moved into another base's folder is refused by its record
    (tmp_path / "sky130_fd_sc_hd__inv_1.json").write_text((tmp_path / "ss" / "sky130_fd_sc_hd__inv_1.json").read_text())
    with pytest.raises(grids.GridError, match="grid of base 'ss', not tt"):
        grids.load("inv_1")


class Conditions:
    def __init__(self, temperature, supply):
        self.temperature, self.supply = temperature, supply


@pytest.mark.parametrize("temperature, supply", [(25.0, 1.6), (100.0, 1.8), (-40.0, 1.95)])
def test_an_engine_at_other_conditions_is_refused(temperature, supply):
    with pytest.raises(FamilyError, match="base ss is at 100 C and 1.6 V"):
        train.check_base(Conditions(temperature, supply), bases.BASES["ss"])


def test_a_committed_surrogate_of_another_base_is_refused():
    ss = bases.BASES["ss"]
    train.check_base(Conditions(100.0, 1.6), ss, {"base": "ss"})
    for committed in ({}, {"base": "ff"}):
        with pytest.raises(FamilyError, match="not ss"):
            train.check_base(Conditions(100.0, 1.6), ss, committed)


def test_a_new_store_records_its_base():
    meta = train.new_store("icon-drift library --base ff", [], base=bases.BASES["ff"]).meta
    assert (meta["base"], meta["vdd"], meta["temperature"]) == ("ff", 1.95, -40.0)
    assert json.loads(json.dumps(meta))["base"] == "ff"


@pytest.fixture(scope="module")
def slow_ss_point():
    """The slowest rising output seen at the slowest ss die, on the fastest slew and the largest load."""
    from icon_drift.testbench import Point
    record = json.loads(grids.path("o22ai_1", bases.BASES["ss"]).read_text())
    state = (("A2", 0), ("B1", 1), ("B2", 0))
    return Point("sky130_fd_sc_hd__o22ai_1", "A1", state, record["index_1_ns"][0] * 1e-9,
                 record["index_2_pf"][-1] * 1e-12)


@pytest.mark.parametrize("settle_ohms, settles", [(None, True), (testbench.SETTLE_OHMS, False)])
def test_the_ss_window_settles_the_slowest_die(tmp_path, slow_ss_point, settle_ohms, settles):
    # design review H2: the tt window stops before the o22ai_1 output reaches its rail at ss
    base = bases.BASES["ss"]
    runs = [("point", slow_ss_point, units.from_reported((65.0, 65.0, 12.0)))]
    options = {**base.engine_options(), "settle_ohms": settle_ohms or base.settle_ohms}
    with Engine([slow_ss_point.cell], tmp_path, 1, **options) as engine:
        results, error = engine.pulses("negative_unate", runs, 1 / 16)
    if settles:
        assert error is None, error
        assert results["point"]["cell_rise"] > 0
    else:
        assert results is None
        assert "has not settled" in error


def test_an_engine_at_a_base_takes_its_section_conditions_and_window():
    assert bases.BASES["tt"].engine_options() == {}
    options = bases.BASES["ss"].engine_options()
    assert (options["temperature"], options["supply"], options["settle_ohms"]) == (100.0, 1.6, 108e3)
    assert any("parameters_fet_ss" in line or "/ss" in line for line in options["models"])
