"""ngspice runs of the command benches."""
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from oveflux.kit import SPICEINIT  # noqa: F401  (the benches write it beside each deck)


# Every run ends at its own stop time, so this guard only catches a hung process. It lies beyond
# every bench's time limit in the sign-off configuration, because a loaded CI machine stretches
# the wall time of a run several times over.
HANG_GUARD_S = 6 * 3600


class SpiceError(RuntimeError):
    """A run that failed, timed out, or printed what cannot be read."""


def run_deck(args, allow=()):
    """Run one deck; return its log, wall seconds and CPU seconds (user + system, the kernel's
    own count for this child)."""
    path, timeout = args
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice is not on PATH")
    t0 = time.monotonic()
    log_path = path.parent / "run.log"
    with open(log_path, "w") as log_file:
        proc = subprocess.Popen([exe, "-b", path.name], cwd=path.parent, stdout=log_file,
                                stderr=subprocess.STDOUT)
        # wait4 rather than wait: it returns this child's own resource use
        while True:
            pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - t0 > timeout:
                proc.kill()
                os.wait4(proc.pid, 0)
                raise SpiceError(f"{path.parent.name}: ngspice ran past {timeout} s")
            time.sleep(0.2)
    proc.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text()
    if proc.returncode != 0:
        raise SpiceError(f"{path.parent.name}: ngspice exited {proc.returncode}:\n{log[-1500:]}")
    # a failed measure that the bench expects (allow: patterns) is no error
    errors = [ln for ln in log.splitlines() if re.match(r"\s*error", ln, re.I)
              and not any(re.search(a, ln) for a in allow)]
    if errors:
        raise SpiceError(f"{path.parent.name}: ngspice error: {errors[0]}")
    return log, time.monotonic() - t0, usage.ru_utime + usage.ru_stime


