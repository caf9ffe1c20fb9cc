"""ngspice runs of the command benches."""
import contextlib
import fcntl
import os
import re
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from oveflux.kit import SPICEINIT  # noqa: F401  (the benches write it beside each deck)


# Every run ends at its own stop time, so this guard only catches a hung process. It lies beyond
# every bench's time limit in the sign-off configuration, because a loaded CI machine stretches
# the wall time of a run several times over.
HANG_GUARD_S = 6 * 3600


class SpiceError(RuntimeError):
    """A run that failed, timed out, or printed what cannot be read."""


# One ngspice a core on the whole machine, across every bench that signoff starts at once. With
# six conv benches of six runs each on 8 cores, a run took about 1.5 times the CPU that it takes
# with one run a core (400 s against 265 s for +0.05 FS at tt), so the cap saves CPU, not only wall
# time.
SLOT_DIR = Path(tempfile.gettempdir()) / f"oveflux-ngspice-{os.getuid()}"


def machine_cores():
    """Cores that this process may run on."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


@contextlib.contextmanager
def core_slot(slots=None, folder=SLOT_DIR, poll=0.5):
    """Hold one of `slots` lock files (default: one a core) for the life of a run."""
    slots = machine_cores() if slots is None else slots
    if not isinstance(slots, int) or isinstance(slots, bool) or slots < 1:
        raise ValueError(f"slots must be a whole number of at least 1, not {slots!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for k in range(slots):
            handle = open(folder / f"slot{k}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            # the kernel frees the lock if this process dies
            try:
                yield k
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(poll)


def run_deck(args, allow=()):
    """Run one deck; return its log, wall seconds and CPU seconds (user + system, the kernel's
    own count for this child)."""
    path, timeout = args
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice is not on PATH")
    log_path = path.parent / "run.log"
    with core_slot(), open(log_path, "w") as log_file:
        t0 = time.monotonic()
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


