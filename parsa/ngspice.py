"""An ngspice session through libngspice, for runs that stop, alter and resume one transient."""

import ctypes
import ctypes.util
import os


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)

# kit device models come as OSDI libraries, which the shared library loads like the kit's .spiceinit does
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit(folder):
    """Write the start-up file that the kit's decks expect beside them."""
    osdi_dir = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(osdi_dir, name)
        if not os.path.exists(path):
            raise SimulationError(f"kit model library missing: {path}")
        lines.append(f"osdi {path}")
    # sessions of one bench start side by side in one folder, so none may read a half-written file
    path = os.path.join(folder, ".spiceinit")
    partial = f"{path}.{os.getpid()}"
    with open(partial, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, path)


class Session:
    """One ngspice instance. Only one can live in a process, because libngspice is not reentrant."""

    _library = None

    def __init__(self, folder, log):
        self.folder = folder
        self.log = log
        self.lines = []
        self.exited = None
        if Session._library is None:
            name = ctypes.util.find_library("ngspice") or "libngspice.so"
            Session._library = ctypes.CDLL(name)
            Session._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            Session._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
            Session._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library = Session._library
        self._callbacks = (_SendChar(self._char), _SendStat(self._stat), _ControlledExit(self._exit))
        spiceinit(folder)
        previous = os.getcwd()
        os.chdir(folder)
        try:
            self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        finally:
            os.chdir(previous)

    def _char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _stat(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        mark = len(self.lines)
        if self.library.ngSpice_Command(text.encode()) != 0 or self.exited is not None:
            raise SimulationError(f"ngspice refused '{text}'")
        errors = [line for line in self.lines[mark:] if "error" in line.lower() and "reference value" not in line.lower()]
        fatal = [line for line in errors if "timestep too small" in line.lower() or "singular" in line.lower()
                 or "no such" in line.lower() or "unknown" in line.lower() or "failed" in line.lower()]
        if fatal:
            raise SimulationError(f"'{text}': {fatal[0].strip()}")
        return self.lines[mark:]

    def command_lines(self, text):
        """Run a command from the session's folder and return what it printed."""
        previous = os.getcwd()
        os.chdir(self.folder)
        try:
            return self.command(text)
        finally:
            os.chdir(previous)

    def load(self, deck):
        self.command_lines(f"source {deck}")

    def _info(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.real or pointer.contents.length < 1:
            raise SimulationError(f"no vector {name}, or it is empty")
        return pointer.contents

    def vector(self, name):
        info = self._info(name)
        return info.real[info.length - 1]

    def vectors(self, name):
        info = self._info(name)
        return [info.real[index] for index in range(info.length)]

    def time(self):
        return self.vector("time")

    def advance(self, until, first=False):
        """Run the transient up to time `until`, stopping there."""
        self.command("delete all")
        self.command(f"stop when time >= {until:.6e}")
        self.command("run" if first else "resume")
        reached = self.time()
        if reached < until * (1 - 1e-6):
            raise SimulationError(f"transient ended at {reached:.4e} s before {until:.4e} s")
        return reached
