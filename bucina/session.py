# ------------------------------------------------------------------------------
# session.py  One loaded circuit in shared ngspice
# ------------------------------------------------------------------------------
import ctypes
import os
import re
from pathlib import Path

import numpy as np

from bucina.ngspice import ERROR, OSDI, SimulationError

LIBRARY = os.environ.get("BUCINA_LIBNGSPICE", "libngspice.so.0")


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(ctypes.c_double)),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGRUN = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """A circuit held in memory, so that a trim search pays the model load once."""

    _library = None

    def __init__(self, deck, log_path):
        self.log_path = Path(log_path)
        self.lines = []
        self._exited = False
        Session._owner = self
        if Session._library is None:
            Session._library = ctypes.CDLL(LIBRARY)
            self._callbacks = (_PRINT(self._print), _STATUS(lambda *args: 0),
                               _EXIT(self._exit), _DATA(lambda *args: 0),
                               _INIT(lambda *args: 0), _BGRUN(lambda *args: 0))
            Session._keep = self._callbacks
            Session._library.ngSpice_Init(*self._callbacks, None)
        self.library = Session._library
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        for command in ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]:
            self.command(command)
        for path in sorted(OSDI.glob("*.osdi")):
            self.command(f"osdi {path}")
        self._load(deck)

    # ------------------------------------------------------------------------------
    # Callbacks
    # ------------------------------------------------------------------------------
    @staticmethod
    def _print(text, identifier, user):
        owner = Session._owner
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        owner.lines.append(line)
        return 0

    @staticmethod
    def _exit(status, unload, quit_, identifier, user):
        Session._owner._exited = True
        return 0

    # ------------------------------------------------------------------------------
    # Commands
    # ------------------------------------------------------------------------------
    def _load(self, deck):
        lines = [line for line in deck.split("\n")]
        array = (ctypes.c_char_p * (len(lines) + 1))()
        for index, line in enumerate(lines):
            array[index] = line.encode()
        array[len(lines)] = None
        start = len(self.lines)
        self.library.ngSpice_Circ(array)
        self._check(start, "loading the circuit")

    def command(self, text):
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        self._check(start, text)

    def _check(self, start, what):
        self.log_path.write_text("\n".join(self.lines) + "\n")
        fresh = "\n".join(self.lines[start:])
        found = ERROR.search(fresh)
        if found or self._exited:
            where = found.group(0).strip() if found else "ngspice exited"
            raise SimulationError(f"ngspice failed at '{what}': {where} (log {self.log_path})")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name} in plot {self.library.ngSpice_CurPlot().decode()}")
        info = info.contents
        if info.length <= 0:
            raise SimulationError(f"vector {name} is empty")
        if info.real:
            return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
        pairs = np.ctypeslib.as_array(info.complex, shape=(info.length, 2)).copy()
        return pairs[:, 0] + 1j * pairs[:, 1]

    def names(self):
        """Names of the vectors in the current plot."""
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        plot = self.library.ngSpice_CurPlot()
        array = self.library.ngSpice_AllVecs(plot)
        found = []
        index = 0
        while array[index]:
            found.append(array[index].decode())
            index += 1
        return found

    def analyse(self, command, names):
        """Run one analysis, take the named vectors, and free its plot."""
        self.command(command)
        vectors = {name: self.vector(name) for name in names}
        self.command("destroy all")
        return vectors

    def destroy(self):
        self.command("remcirc")
