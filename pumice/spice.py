import ctypes
import os
import re

import numpy as np

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so.0"

SETTINGS = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set ngbehavior=hsa",
    "set norefvalue",
    "set numdgt=10",
)

# ngspice reports most failures only as text and still returns 0, so the captured output is scanned
FAILURE = re.compile(r"\berror\b|aborted|timestep too small|no such command|not available", re.IGNORECASE)
LOAD_FAILURE = re.compile(r"\berror\b|not a valid .* line|can't find model|unknown subckt", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# LIBRARY INTERFACE

class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),  # pairs of real and imaginary parts
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)

_libraries: dict[str, ctypes.CDLL] = {}


def _library(path: str) -> ctypes.CDLL:
    if path in _libraries:
        return _libraries[path]
    if not os.path.isfile(path):
        raise SimulationError(f"ngspice shared library {path} does not exist (set NGSPICE_LIBRARY)")
    try:
        library = ctypes.CDLL(path)
    except OSError as error:
        raise SimulationError(f"ngspice shared library {path} cannot be loaded: {error}") from None

    library.ngSpice_Init.argtypes = [
        _SendChar, _SendStat, _ControlledExit, _SendData, _SendInitData, ctypes.c_void_p, ctypes.c_void_p]
    library.ngSpice_Init.restype = ctypes.c_int
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.restype = ctypes.c_int
    library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    library.ngSpice_Circ.restype = ctypes.c_int
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    _libraries[path] = library
    return library


# SESSION

class Session:
    """The ngspice shared library holds one simulator per process, so only one Session may be open at a time."""

    _open = False
    _exited = False

    def __init__(self):
        if Session._exited:
            raise SimulationError("ngspice has exited in this process and cannot be started again")
        if Session._open:
            raise SimulationError("an ngspice session is already open in this process")
        self.library = _library(os.environ.get("NGSPICE_LIBRARY", DEFAULT_LIBRARY))
        self.output: list[str] = []
        self.status = ""
        self.exited = False
        self.closed = False
        self.loaded = False

        # Callbacks stay referenced by the instance because ngspice keeps only their addresses.
        self._callbacks = (
            _SendChar(self._on_text),
            _SendStat(self._on_status),
            _ControlledExit(self._on_exit),
            _SendData(self._on_data),
            _SendInitData(self._on_init_data),
        )
        if self.library.ngSpice_Init(*self._callbacks, None, None) != 0:
            raise SimulationError("ngSpice_Init failed:\n" + "\n".join(self.output))
        Session._open = True

        try:
            for setting in SETTINGS:
                self.command(setting)
        except SimulationError:
            self.close()
            raise

    # callbacks from ngspice
    def _on_text(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _on_status(self, text, ident, user):
        self.status = text.decode(errors="replace")
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        # Raising inside a callback would be lost in ctypes, so the exit is raised by the caller.
        self.exited = True
        Session._exited = True
        self.output.append(f"ngspice exit: status {status}, {'quit' if quit else 'error'}")
        return 0

    def _on_data(self, values, count, ident, user):
        return 0

    def _on_init_data(self, info, ident, user):
        return 0

    # helpers
    def _check_usable(self):
        if self.closed:
            raise SimulationError("the ngspice session is closed")
        if self.exited:
            raise SimulationError("ngspice has exited:\n" + "\n".join(self.output[-20:]))

    def _remove_circuit(self):
        # Keep exactly one circuit loaded, because ngspice-45 corrupts its heap on 'quit' with several.
        if self.loaded:
            self.library.ngSpice_Command(b"remcirc")
            self.loaded = False

    def _failures(self, start: int, pattern: re.Pattern) -> list[str]:
        return [line for line in self.output[start:] if pattern.search(line)]

    def _raise_on_failure(self, what: str, start: int, returned: int, pattern: re.Pattern = FAILURE):
        failures = self._failures(start, pattern)
        if self.exited or returned != 0 or failures:
            log = "\n".join(self.output[start:])
            reason = "ngspice exited" if self.exited else f"returned {returned}" if returned else failures[0]
            raise SimulationError(f"{what} failed ({reason}):\n{log}")

    # public interface
    def load(self, lines: list[str]):
        self._check_usable()
        if isinstance(lines, str):
            raise TypeError("load takes a list of netlist lines, not one string")
        lines = [part for line in lines for part in str(line).splitlines()]
        if not lines:
            raise SimulationError("the netlist is empty")
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        encoded = [line.encode() for line in lines]
        array = (ctypes.c_char_p * (len(encoded) + 1))(*encoded, None)
        self._remove_circuit()
        start = len(self.output)
        self.loaded = True
        returned = self.library.ngSpice_Circ(array)
        self._raise_on_failure(f"loading netlist '{lines[0]}'", start, returned, LOAD_FAILURE)

    def command(self, text: str):
        self._check_usable()
        start = len(self.output)
        returned = self.library.ngSpice_Command(text.encode())
        self._raise_on_failure(f"command '{text}'", start, returned)

    def run(self, analysis_command: str):
        self.command(analysis_command)

    def vector(self, name: str) -> np.ndarray:
        """A copy of the vector, real or complex as ngspice holds it."""
        self._check_usable()
        start = len(self.output)
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"vector {name} does not exist:\n" + "\n".join(self.output[start:]))
        info = info.contents
        length = info.v_length
        if length <= 0:
            raise SimulationError(f"vector {name} is empty")
        if info.v_realdata:
            return np.ctypeslib.as_array(info.v_realdata, shape=(length,)).copy()
        if info.v_compdata:
            pairs = np.ctypeslib.as_array(info.v_compdata, shape=(length, 2))
            return pairs[:, 0] + 1j * pairs[:, 1]
        raise SimulationError(f"vector {name} holds no data")

    def close(self):
        if self.closed:
            return
        if not self.exited:
            self._remove_circuit()
            self.library.ngSpice_Command(b"destroy all")
        self.closed = True
        Session._open = False

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
