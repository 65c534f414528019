import pytest

from icon_drift.testbench import Bench


@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    """The one libngspice session of the test process, with both sample cells."""
    return Bench(["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1"], tmp_path_factory.mktemp("worker-0")).open()
