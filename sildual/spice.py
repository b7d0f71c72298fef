import os
import subprocess
import tempfile
import threading
from pathlib import Path

from sildual import measure

# ngspice runs of one bench at once; its threads wait here for a turn
SOLVERS = threading.BoundedSemaphore(3)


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
    with SOLVERS:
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
