"""One ngspice session in this process, through the shared library."""

import ctypes
import ctypes.util
import os
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice writes these on stdout or stderr when a result is worthless
_FATAL = ("error", "fatal", "timestep too small", "simulation(s) aborted", "singular matrix", "no such vector")


class Session:
    """Commands run synchronously; every line ngspice prints is kept and echoed to log."""

    def __init__(self, log=None):
        path = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.library = ctypes.CDLL(path)
        self.lines = []
        self.log = log
        self.exited = False
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda *args: 0), _EXIT(self._exit),
                           _DATA(lambda *args: 0), _INIT_DATA(lambda *args: 0), _RUNNING(lambda *args: 0))
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        if self.library.ngSpice_Init(*self._callbacks, None) != 0:
            raise SimulationError("ngspice shared library did not start")

    def _print(self, text, identity, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            line = line.removeprefix(prefix)
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _exit(self, status, unload, quit_request, identity, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one command; raise when ngspice reports an error while it runs."""
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        bad = [line for line in printed if line.strip().lower().startswith(_FATAL) or "error" in line.lower() and "error(s)" not in line.lower()]
        if bad or self.exited:
            raise SimulationError(f"ngspice failed on '{text}': {bad[0] if bad else 'it exited'}")
        return printed

    def plot(self):
        return self.library.ngSpice_CurPlot().decode()

    def vector(self, name):
        """A vector of the current plot as a numpy array (complex where ngspice holds it so)."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name} in plot {self.plot()}")
        info = info.contents
        if info.length <= 0:
            raise SimulationError(f"vector {name} is empty")
        if info.real:
            return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
        data = np.ctypeslib.as_array(info.complex, shape=(info.length,)).copy()
        return data["real"] + 1j * data["imag"] if data.dtype.names else data[..., 0] + 1j * data[..., 1]


def open_session(folder):
    """A session that logs to ngspice.log in the run folder, on one thread, with the settings of every bench."""
    session = Session(open(Path(folder) / "ngspice.log", "w"))
    for line in ("set num_threads=1", "set ngbehavior=hsa", "set norefvalue"):
        session.command(line)
    return session


def environment_ready():
    return os.environ.get("SPICE_USERINIT_DIR") is not None
