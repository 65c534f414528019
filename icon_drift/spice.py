import ctypes
import ctypes.util
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import kit


class SpiceError(RuntimeError):
    pass


class MeasureError(SpiceError):
    """A measure that failed, did not settle or is not a finite number."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    found = os.environ.get("ICON_DRIFT_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not found:
        raise SpiceError("libngspice not found; install ngspice's shared library")
    return found


def version_in(lines):
    """The version from ngspice's banner line '** ngspice-45 : ...'."""
    for line in lines:
        found = re.search(r"\*\* ngspice-([0-9][^\s:]*)", line)
        if found:
            return found[1]
    raise SpiceError("no ngspice version line in: " + " | ".join(list(lines)[:6]))


def mapped_library(maps="/proc/self/maps"):
    """The libngspice file that the loader mapped into this process."""
    for line in Path(maps).read_text().splitlines():
        fields = line.split(None, 5)
        if len(fields) == 6 and Path(fields[5]).name.startswith("libngspice"):
            return fields[5]
    raise SpiceError("no libngspice is mapped into this process")


def program_version(program="ngspice"):
    """The version of the ngspice program on PATH, which sign-off runs."""
    found = shutil.which(program)
    if found is None:
        raise SpiceError(f"{program} is not on PATH")
    run = subprocess.run([found, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        raise SpiceError(f"{found} --version failed: {run.stderr.strip()[-300:]}")
    return found, version_in(run.stdout.splitlines())


class Session:
    """The libngspice session of this process, which holds at most one."""

    _taken = False

    def __init__(self, folder):
        if Session._taken:
            raise SpiceError("this process already holds a libngspice session")
        Session._taken = True
        os.environ["OMP_NUM_THREADS"] = "1"
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.output = []
        self.errors = []
        self._exited = False
        self._lib = ctypes.CDLL(library_path())
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p

        # keep the callbacks referenced, or ctypes frees them under ngspice
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(0),
            _SEND_INIT(0),
            _BG_RUNNING(0),
        )
        cwd = os.getcwd()
        os.chdir(self.folder)
        try:
            self._lib.ngSpice_Init(*self._callbacks, None)
        finally:
            os.chdir(cwd)
        for line in kit.initialisation():
            self.command(line)
        self.command("set num_threads=1")
        self.loaded = False

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.output.append(line)
        if len(self.output) > 2000:
            del self.output[:1000]
        lowered = line.lower()
        if lowered.startswith("stderr error") or "stderr fatal" in lowered:
            self.errors.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        return 0

    def command(self, text):
        if self._exited:
            raise SpiceError("ngspice has exited; the session is lost")
        self.errors.clear()
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0 or self._exited:
            raise SpiceError(f"ngspice command failed: {text}: {' '.join(self.errors[-3:])}")
        return list(self.errors)

    def load(self, lines):
        """Load a deck given as lines, reading the models once."""
        lines = list(lines)
        if not lines[-1].strip().lower().startswith(".end"):
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        self.errors.clear()
        cwd = os.getcwd()
        os.chdir(self.folder)
        try:
            status = self._lib.ngSpice_Circ(array)
        finally:
            os.chdir(cwd)
        if status != 0 or self._exited or self.errors:
            raise SpiceError("deck did not load: " + " ".join(self.errors[-5:]))
        self.loaded = True

    def alter(self, parameters):
        """Set global parameters and re-evaluate the stored deck."""
        for name, value in parameters.items():
            if not math.isfinite(float(value)):
                raise SpiceError(f"parameter {name} is not finite: {value}")
            self.command(f"alterparam {name} = {float(value)!r}")
        self.command("reset")
        if self.errors:
            raise SpiceError("reset failed: " + " ".join(self.errors[-3:]))

    def set(self, device, parameter, value):
        """Change one parameter of one instance with alter, which needs no reset.

        A list is written as ngspice's vector, as a PWL source takes its corners."""
        values = list(value) if isinstance(value, (list, tuple)) else [value]
        for number in values:
            if not math.isfinite(float(number)):
                raise SpiceError(f"{device} {parameter} is not finite: {value}")
        text = " ".join(repr(float(number)) for number in values)
        if isinstance(value, (list, tuple)):
            text = f"[ {text} ]"
        problems = self.command(f"alter @{device}[{parameter}] = {text}")
        if problems:
            raise SpiceError(f"alter of {device} {parameter} failed: " + " ".join(problems[-3:]))

    def tran(self, step, stop, max_step):
        self.command("destroy all")
        self.command(f"tran {step:.12e} {stop:.12e} 0 {max_step:.12e}")
        if self.errors:
            raise SpiceError("transient failed: " + " ".join(self.errors[-3:]))

    def op(self):
        self.command("destroy all")
        self.command("op")
        if self.errors:
            raise SpiceError("operating point failed: " + " ".join(self.errors[-3:]))

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name} in plot {self._lib.ngSpice_CurPlot().decode()}")
        data = info.contents
        if data.v_length <= 0 or not data.v_realdata:
            raise SpiceError(f"vector {name} is empty")
        return np.ctypeslib.as_array(data.v_realdata, shape=(data.v_length,)).copy()

    def value(self, name):
        return float(self.vector(name)[0])

    def version(self):
        self.output.clear()
        self.command("version -s")
        return version_in(self.output)


def main(argv=None):
    """Load libngspice as the engine does, print its version and file, and fail
    where it differs from the ngspice program that sign-off runs."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python -m icon_drift.spice", file=sys.stderr)
        return 2
    try:
        with tempfile.TemporaryDirectory() as folder:
            library = Session(folder).version()
            path = mapped_library()
        program, version = program_version()
    except (SpiceError, OSError) as error:
        print(f"libngspice check failed: {error}", file=sys.stderr)
        return 1
    print(f"libngspice {library} loaded from {path}, looked up as {library_path()}")
    print(f"ngspice {version} at {program}")
    if library != version:
        print(f"libngspice {library} differs from the ngspice {version} that sign-off runs", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
