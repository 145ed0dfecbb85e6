"""In-process ngspice through its shared library, for benches that talk to a paused transient."""
import ctypes
import ctypes.util
import os

import numpy as np


class SpiceError(RuntimeError):
    pass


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
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library_path():
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    for candidate in (path, "/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
        if candidate and os.path.exists(candidate):
            return candidate
    raise SpiceError("libngspice not found; set NGSPICE_LIBRARY")


class Ngspice:
    """One ngspice per process: the shared library keeps a single circuit state."""

    def __init__(self, log_path=None):
        self.lib = ctypes.CDLL(_library_path())
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines = []
        self.errors = []
        self.exited = False
        self.log = open(log_path, "w") if log_path else None

        # keep the callbacks referenced for the library's lifetime
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat),
                           _EXIT(self._on_exit), _BG_RUNNING(self._on_bg))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                              None, None, self._callbacks[3], None)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            self.errors.append(line)
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def _on_bg(self, running, ident, user):
        return 0

    def command(self, text):
        self.errors.clear()
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SpiceError(f"ngspice refused '{text}'")
        if self.errors or self.exited:
            raise SpiceError(f"'{text}': " + "; ".join(self.errors))

    def load(self, deck_text):
        lines = [line for line in deck_text.splitlines()] + [".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        self.errors.clear()
        self.lib.ngSpice_Circ(array)
        if self.errors or self.exited:
            raise SpiceError("netlist: " + "; ".join(self.errors))

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise SpiceError(f"no vector {name}")
        length = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

    def value_at(self, name, time):
        t = self.vector("time")
        v = self.vector(name)
        if len(t) == 0 or time < t[0] or time > t[-1]:
            raise SpiceError(f"{name} has no sample at {time:.4g} s")
        return float(np.interp(time, t, v))
