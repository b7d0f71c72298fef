import fcntl
import os
import subprocess
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from sildual import measure

# ngspice runs of one bench at once; its threads wait here for a turn
SOLVERS = threading.BoundedSemaphore(3)
# Every bench's runs also take one of a core's slots on the machine, held by a lock on a file, so that the
# benches of a CI run side by side don't time-slice their runs: at a load of 20 to 30 on 8 cores a run took
# about half again the CPU time that it took alone. A waiter first queues on the door's lock, so that a bench
# whose run has just ended takes no freed slot ahead of the benches already waiting.
SLOTS = Path(tempfile.gettempdir()) / "sildual-ngspice-slots"
POLL_S = 0.05


@contextmanager
def machine_slot(count=None, folder=SLOTS):
    """Holds one of count slots of the machine (one a core by default), waiting while all are taken."""
    count = count or os.cpu_count() or 1
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "door", "a") as door:
        fcntl.flock(door, fcntl.LOCK_EX)
        try:
            handle, slot = _free_slot(folder, count)
        finally:
            fcntl.flock(door, fcntl.LOCK_UN)
    try:
        yield slot
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def _free_slot(folder, count):
    while True:
        for k in range(count):
            handle = open(folder / f"slot{k}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle, k
        time.sleep(POLL_S)


def _ngspice(path):
    # the run's own rusage, because other threads of the bench run ngspice beside it
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        log = out.read().decode(errors="replace") + err.read().decode(errors="replace")
    return process.returncode, log, usage.ru_utime + usage.ru_stime


def run(text, folder, name):
    """Runs a deck in folder as name.sp and returns its log and CPU seconds. Raises
    measure.MeasureError(message, cpu) where ngspice fails."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    with SOLVERS, machine_slot():
        return _checked(path, name)


def _checked(path, name):
    code, log, cpu = _ngspice(path)
    (path.parent / f"{name}.log").write_text(log + f"\ncpu seconds {cpu:.1f}\n")
    if code != 0:
        raise measure.MeasureError(f"ngspice exited {code} on {name}; see {path.parent / (name + '.log')}", cpu)
    try:
        measure.check_log(log)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: {error.args[0]}", cpu) from None
    return log, cpu
