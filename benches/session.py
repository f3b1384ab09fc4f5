"""One ngspice kept open through its shared library, so that every analysis simulates the same die."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

ERROR = re.compile(r"^(std(out|err)\s+)?\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted")

PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class SpiceError(RuntimeError):
    """ngspice reported an error or stopped."""


def errors(lines):
    """The lines of ngspice's output that void a run."""
    return [line for line in lines if ERROR.search(line)]


class Session:
    def __init__(self, log_path, library=None):
        path = library or ctypes.util.find_library("ngspice")
        if not path:
            raise SpiceError("libngspice was not found")
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = None
        # keep the callbacks referenced, or ctypes frees them under ngspice
        self._print, self._status, self._exit = PRINT(self._on_print), STATUS(lambda *_: 0), EXIT(self._on_exit)
        self.library = ctypes.CDLL(path)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        if self.library.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None):
            raise SpiceError("libngspice did not start")

        # The shared library skips the start-up file that signoff names in SPICE_USERINIT_DIR
        # (one thread, HSPICE compatibility, ten digits), so its lines are sent here.
        start = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
        settings = start.read_text().splitlines() if "SPICE_USERINIT_DIR" in os.environ and start.is_file() else []
        for line in settings + ["set num_threads=1"]:
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    def _on_print(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    def command(self, line):
        """Runs one control command and raises if ngspice complains."""
        first = len(self.lines)
        self.log.write(f">>> {line}\n")
        failed = self.library.ngSpice_Command(line.encode())
        self.log.flush()
        found = errors(self.lines[first:])
        if failed or found or self.exited is not None:
            reason = found[0] if found else f"exit {self.exited}" if self.exited is not None else "command refused"
            raise SpiceError(f"'{line}': {reason}")
        return self.lines[first:]

    def close(self):
        self.log.close()
