import ctypes
import math
import os
import re
import tempfile

LIBRARY = "/usr/local/lib/libngspice.so"
# On the whole netlist at slow_cold (-40 C), reltol 1e-3 and 1e-4 gave vref 48 nV apart, far below
# the 85.8 uV tap step, and the op failed at 1e-5, and at 1e-6 with vntol 1e-9.
SESSION_OPTIONS = "reltol=1e-4"
R0_BITS = 8
TAP_BITS = 11
OUTPUT_NODE = "vref"
SUPPLY_SOURCE = "vsup"

# A DC operating point that needed the transient fallback is no DC solution,
# and ngspice reports it only as a note, so every one of these fails the point.
FAILURE = re.compile(r"^\s*error|aborted|transient op started|timestep too small|simulation\(s\) interrupted",
                     re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p),
                ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)


# LIBRARY STATE

class _Library:
    """libngspice holds one simulator per process, so every session shares this one."""

    def __init__(self, path, init_dir):
        self.path = path
        self.init_dir = init_dir
        self.output = []
        self.log = None
        self.exited = None
        self.handle = ctypes.CDLL(path)
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Command.restype = ctypes.c_int
        self.handle.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.handle.ngSpice_Circ.restype = ctypes.c_int
        self.handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.handle.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.callbacks = (_SendChar(self._receive), _SendStat(lambda text, ident, user: 0),
                          _ControlledExit(self._exit))

        # libngspice reads .spiceinit from the working folder (else from the
        # home folder) and ignores SPICE_USERINIT_DIR, and ngSpice_nospiceinit
        # crashes in ngspice-45. Initialise inside the wanted folder instead,
        # or inside an empty one when no folder is given.
        here = os.getcwd()
        with tempfile.TemporaryDirectory(prefix="lawseg_ngspice_") as empty:
            os.chdir(init_dir or empty)
            try:
                status = self.handle.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                                                  None, None, None, None)
            finally:
                os.chdir(here)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")
        init_text = "".join(self.output)
        if FAILURE.search(init_text):
            raise SimulationError(f"reading {os.path.join(init_dir, '.spiceinit')} failed:\n{init_text}")

    def _receive(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.output.append(line + "\n")
        if self.log is not None:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one command and return what it printed, failing on any error it reports."""
        self.output.clear()
        if self.log is not None:
            self.log.write(f"> {text}\n")
        status = self.handle.ngSpice_Command(text.encode())
        printed = "".join(self.output)
        if self.exited is not None:
            raise SimulationError(f"ngspice stopped with status {self.exited} on '{text}':\n{printed}")
        if status != 0 or FAILURE.search(printed):
            raise SimulationError(f"ngspice failed on '{text}':\n{printed}")
        return printed

    def vector(self, name):
        info = self.handle.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length < 1 or not info.contents.v_realdata:
            return None
        return info.contents.v_realdata[0]


_library = None


def _open_library(path, init_dir):
    global _library
    if _library is None:
        if not os.path.exists(path):
            raise SimulationError(f"no ngspice library at {path}")
        _library = _Library(path, init_dir)
    elif _library.path != path or _library.init_dir != init_dir:
        raise SimulationError(f"libngspice was started from {_library.init_dir or 'no init folder'} "
                              f"and can't be started again from {init_dir or 'no init folder'} in one process")
    return _library


# SESSION

class NgspiceSession:
    """One circuit in libngspice, held for a whole trim run so that its mismatch draw stays the same."""

    def __init__(self, deck, logic_high, supply=None, options=SESSION_OPTIONS, init_dir=None, seed=None,
                 log_path=None, library=LIBRARY):
        if init_dir is None:
            init_dir = os.environ.get("SPICE_USERINIT_DIR") or None
        if init_dir is not None:
            init_dir = os.path.abspath(init_dir)
            if not os.path.isfile(os.path.join(init_dir, ".spiceinit")):
                raise SimulationError(f"no .spiceinit in {init_dir}")
        self.logic_high = float(logic_high)
        self.points = 0
        self.temp_c = None
        self.bits = {}
        self.supply = None
        self.library = _open_library(library, init_dir)
        self.log = open(log_path, "a") if log_path else None
        self.library.log = self.log

        self.library.command("set num_threads=1")
        if seed is not None:
            self.library.command(f"set rndseed={int(seed)}")

        lines = deck.splitlines()
        while lines and not lines[-1].strip():
            lines.pop()
        if lines and lines[-1].strip().lower() == ".end":
            lines.pop()
        if options:
            lines.append(f".options {options}")
        lines.append(".end")
        self.library.output.clear()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.library.handle.ngSpice_Circ(array)
        printed = "".join(self.library.output)
        if status != 0 or FAILURE.search(printed) or self.library.exited is not None:
            raise SimulationError(f"ngspice could not load the deck:\n{printed}")

        if supply is not None:
            self.set_supply(supply)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self.library is not None:
            try:
                self.library.command("destroy all")
                self.library.command("remcirc")
            finally:
                self.library.log = None
                if self.log is not None:
                    self.log.close()
                self.library = None

    def command(self, text):
        return self.library.command(text)

    def set_temperature(self, temp_c):
        if self.temp_c != temp_c:
            self.library.command(f"option temp={float(temp_c)!r}")
            self.temp_c = temp_c

    def set_supply(self, volts):
        if self.supply != volts:
            self.library.command(f"alter {SUPPLY_SOURCE} dc = {float(volts)!r}")
            self.supply = volts

    def set_code(self, r0_code, tap_code):
        if not 0 <= r0_code < 2 ** R0_BITS or not 0 <= tap_code < 2 ** TAP_BITS:
            raise ValueError(f"code pair ({r0_code}, {tap_code}) is outside the trim ranges")
        wanted = {f"vr0_{bit}": (r0_code >> bit) & 1 for bit in range(R0_BITS)}
        wanted.update({f"vtap_{bit}": (tap_code >> bit) & 1 for bit in range(TAP_BITS)})
        for source, level in wanted.items():
            if self.bits.get(source) != level:
                self.library.command(f"alter {source} dc = {self.logic_high * level!r}")
                self.bits[source] = level

    def operating_point(self):
        # Drop the previous plot first, so that a failed point can't leave its value behind.
        self.library.command("destroy all")
        self.points += 1
        self.library.command("op")
        volts = self.library.vector(OUTPUT_NODE)
        if volts is None or not math.isfinite(volts):
            raise SimulationError(f"the operating point gave no value of v({OUTPUT_NODE})")
        return volts

    def vref(self, r0_code, tap_code, temp_c):
        self.set_temperature(temp_c)
        self.set_code(r0_code, tap_code)
        return self.operating_point()
