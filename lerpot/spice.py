import ctypes
import ctypes.util
import math
import os
import re


class SpiceError(RuntimeError):
    pass


def joined(lines):
    """Netlist lines with each continuation line folded into the line it continues."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


# Lines that void a run
_FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|ngspice exited", re.I)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p),
                ("type", ctypes.c_int),
                ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)),
                ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library():
    path = os.environ.get("LERPOT_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    for candidate in (path, "/usr/local/lib/libngspice.so", "libngspice.so.0"):
        if not candidate:
            continue
        try:
            return ctypes.CDLL(candidate)
        except OSError:
            continue
    raise SpiceError("libngspice not found")


class Session:
    """A netlist loaded once; analyses and alters run on it in turn."""

    _instance = None

    def __init__(self, deck_text, log_path=None):
        if Session._instance is not None:
            raise SpiceError("one ngspice session a process")
        Session._instance = self
        self.log = []
        self._log_file = open(log_path, "w") if log_path else None
        self._lib = _library()
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *args: 0), _EXIT(self._exit),
                           _DATA(lambda *args: 0), _INIT_DATA(lambda *args: 0),
                           _RUNNING(lambda *args: 0))
        self._lib.ngSpice_Init(*self._callbacks, None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.command("set num_threads=1")
        self._start_up()
        lines = [line.encode() for line in deck_text.split("\n")] + [None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        self._mark = len(self.log)
        if self._lib.ngSpice_Circ(array) != 0:
            raise SpiceError("the netlist did not load")
        self._check("loading the netlist")

    def _start_up(self):
        # The shared library skips the start-up file that the sign-off writes (OSDI models), so
        # its lines are sent one by one.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            return
        with open(os.path.join(folder, ".spiceinit")) as start_up:
            for line in start_up:
                line = line.strip()
                if line and not line.startswith("*"):
                    self.command(line)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.append(line)
        if self._log_file:
            self._log_file.write(line + "\n")
            self._log_file.flush()
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.log.append(f"ngspice exited with status {status}")
        return 0

    def _check(self, what):
        new = self.log[self._mark:]
        for line in new:
            if _FATAL.search(line):
                raise SpiceError(f"{what}: {line.strip()}")

    def command(self, text):
        self._mark = len(self.log)
        if self._lib.ngSpice_Command(text.encode()) != 0:
            raise SpiceError(f"command failed: {text}")
        self._check(text)

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SpiceError(f"no vector {name}")
        values = [info.contents.real[i] for i in range(info.contents.length)]
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"vector {name} is not finite")
        return values

    def names(self):
        """Every vector of the current plot."""
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        vectors = self._lib.ngSpice_AllVecs(self._lib.ngSpice_CurPlot())
        names, index = [], 0
        while vectors and vectors[index]:
            names.append(vectors[index].decode())
            index += 1
        return names

    def value(self, name):
        return self.vector(name)[-1]

    def close(self):
        if self._log_file:
            self._log_file.close()
