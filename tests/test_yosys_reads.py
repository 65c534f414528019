import os
import re
import shutil
import subprocess

import pytest

from icon_drift import cli

SHIFT = "dvthp=45mV,dvthn=-35mV,dl=7nm"


def yosys_read(path, folder):
    found = shutil.which("yosys")
    if found is None:
        pytest.fail("yosys is not installed")
    done = subprocess.run([found, "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR=str(folder)))
    return done.returncode, done.stdout + done.stderr


@pytest.fixture
def written(tmp_path):
    target = tmp_path / "die.lib"
    assert cli.main(["liberty", "--shift", SHIFT, "-o", str(target)]) == 0
    return target


def test_yosys_reads_a_written_liberty_without_warning(written, tmp_path):
    code, output = yosys_read(written, tmp_path)
    assert code == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    cells = re.findall(r"^\s*cell\s*\(", written.read_text(), re.M)
    assert cells and f"Imported {len(cells)} cell types" in output, output


def test_a_truncated_liberty_fails_the_read(written, tmp_path):
    broken = tmp_path / "broken.lib"
    text = written.read_text()
    broken.write_text(text[:len(text) // 2])
    code, output = yosys_read(broken, tmp_path)
    assert code != 0 and "ERROR" in output, output
