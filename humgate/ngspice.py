"""ngspice shared-library session"""

import ctypes
import ctypes.util
import os
import re

LIBRARY_PATHS = ("/usr/local/lib/libngspice.so", "libngspice.so.0", "libngspice.so")

# Lines that void a run, as the command-line ngspice would report them
ERROR_PATTERN = re.compile(
    r"(^|\s)(error|fatal)\b|singular matrix|timestep too small|no convergence"
    r"|could not find a valid modelname|unknown subckt|unknown model",
    re.IGNORECASE,
)

# Messages that carry the word but are harmless
BENIGN_PATTERN = re.compile(r"tolerance|no error|errors? in option", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def user_init_lines():
    """The .spiceinit that signoff gives its own ngspice runs, which the shared library does not read."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        raise SimulationError("SPICE_USERINIT_DIR is not set, so the simulator settings are unknown")
    path = os.path.join(folder, ".spiceinit")
    with open(path) as handle:
        return [line.strip() for line in handle if line.strip() and not line.startswith("*")]


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def load_library():
    for path in LIBRARY_PATHS:
        try:
            return ctypes.CDLL(path)
        except OSError:
            continue
    found = ctypes.util.find_library("ngspice")
    if found:
        return ctypes.CDLL(found)
    raise SimulationError("libngspice not found")


class Session:
    """One ngspice instance in this process, so a mismatch sample lives as long as the session."""

    def __init__(self, log_path=None, init_lines=()):
        self.library = load_library()
        self.lines = []
        self.exited = False
        self.log = open(log_path, "w") if log_path else None

        # Keep the callbacks referenced for the life of the session
        self._callbacks = (
            SEND_CHAR(self._on_char),
            SEND_STAT(lambda text, ident, user: 0),
            CONTROLLED_EXIT(self._on_exit),
            SEND_DATA(lambda data, count, ident, user: 0),
            SEND_INIT(lambda data, ident, user: 0),
            BG_RUNNING(lambda running, ident, user: 0),
        )
        self.library.ngSpice_Init(*self._callbacks, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.command("set num_threads=1")
        for line in init_lines:
            self.command(line)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        new = self.lines[start:]
        if status != 0 or self.exited:
            raise SimulationError(f"ngspice refused '{text}': {' | '.join(new[-5:])}")
        return new

    def checked(self, text):
        """Run a command and fail on any error line that it printed."""
        new = self.command(text)
        errors = [line for line in new if ERROR_PATTERN.search(line) and not BENIGN_PATTERN.search(line)]
        if errors:
            raise SimulationError(f"'{text}': {errors[0]}")
        return new

    def load(self, deck_path):
        self.checked(f"source {os.path.abspath(deck_path)}")

    def run(self):
        self.checked("run")

    def alter(self, **parameters):
        for name, value in parameters.items():
            self.checked(f"alterparam {name}={value:.6g}")
        self.checked("reset")

    def set_temperature(self, celsius):
        self.checked(f"option temp={celsius:g}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        length = info.contents.length
        return [info.contents.real[index] for index in range(length)]

    def close(self):
        if self.log:
            self.log.close()
