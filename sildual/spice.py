import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

from sildual import measure

INCLUDE = re.compile(r"(?im)^(\s*\.(?:include|inc|lib)\s+)(\S+)")
WRITTEN = re.compile(r"(?im)^\s*(?:wrdata|write)\s+(\S+)")
# ngspice runs of one bench at once; its threads wait here for a turn
SOLVERS = threading.BoundedSemaphore(3)


def _content(path):
    """A file's text without its comment lines, which name the bench that wrote it."""
    lines = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


def key(text, folder):
    """The deck with each included file replaced by a digest of its content, so that two run folders that
    simulate the same circuit on the same cells and corner give the same key."""
    def digest(match):
        path = Path(match.group(2).strip("'\""))
        path = path if path.is_absolute() else Path(folder) / path
        return match.group(1) + hashlib.sha256(_content(path).encode()).hexdigest()
    return hashlib.sha256(INCLUDE.sub(digest, text).encode()).hexdigest()


def store_of(folder):
    """The store that the benches of one signoff run share: beside spec/ in the run's output folder, so that
    every signoff run starts without one. A folder outside that layout keeps a store of its own."""
    run = Path(os.environ.get("SIGNOFF_DIR", folder)).resolve()
    if len(run.parents) > 2 and run.parents[1].name == "spec":
        return run.parents[2] / "spice_store"
    return Path(folder).resolve() / "spice_store"


def _files(folder, names):
    stamps = {}
    for name in names:
        path = Path(folder) / name
        if path.is_file():
            stamps[name] = path.stat().st_mtime_ns
    return stamps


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


def run(text, folder, name, share=True):
    """Runs a deck in folder as name.sp and returns its log and CPU seconds.

    Benches of one signoff run at one corner solve some decks alike (the model's preparation in the model and
    lane benches, the comparators' states in the mismatch bench). With share, a deck's log and the files that
    it writes with wrdata or write are kept in the run's store under the deck's key, and a later run of the
    same key takes them from there. The first to come holds a lock while it simulates, so a second waits
    rather than solving it again. A failed run is never kept. Raises measure.MeasureError(message, cpu) where
    ngspice fails.

    A thread holds one of SOLVERS only while its own ngspice runs. It takes the deck's lock only once it has a
    turn, and gives the turn back while it waits for another bench's run of the deck, so that the bench's
    other threads solve the decks that nobody has taken yet.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    if not share:
        with SOLVERS:
            return _checked(path, name)

    store = store_of(folder)
    store.mkdir(parents=True, exist_ok=True)
    digest = key(text, folder)
    entry = store / digest
    written = set(WRITTEN.findall(text))
    with open(store / f"{digest}.lock", "w") as lock:
        if (entry / "run.json").exists():
            fcntl.flock(lock, fcntl.LOCK_EX)
            turn = False
        else:
            turn = _turn(lock)
        try:
            if (entry / "run.json").exists():
                return _restore(entry, folder, name)
            if not turn:
                SOLVERS.acquire()
                turn = True
            before = _files(folder, written)
            log, cpu = _checked(path, name)
            after = _files(folder, written)
        finally:
            if turn:
                SOLVERS.release()
        outputs = sorted(file for file, stamp in after.items() if before.get(file) != stamp)
        _keep(entry, folder, outputs, log, cpu)
        return log, cpu


def _turn(lock):
    """Takes a turn and the deck's lock, or, where another run holds the lock, waits for it without a turn.
    Returns whether the turn is held."""
    SOLVERS.acquire()
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        return True
    except BlockingIOError:
        SOLVERS.release()
    except BaseException:
        SOLVERS.release()
        raise
    fcntl.flock(lock, fcntl.LOCK_EX)
    return False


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


def _keep(entry, folder, outputs, log, cpu):
    staging = entry.with_name(entry.name + ".part")
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir()
    for file in outputs:
        shutil.copy2(folder / file, staging / file)
    (staging / "log").write_text(log)
    (staging / "run.json").write_text(json.dumps({"outputs": outputs, "cpu": cpu, "folder": str(folder)}))
    staging.rename(entry)


def _restore(entry, folder, name):
    """A kept run's log and outputs, at no CPU; the log says where it was solved."""
    kept = json.loads((entry / "run.json").read_text())
    for file in kept["outputs"]:
        shutil.copy2(entry / file, Path(folder) / file)
    log = (entry / "log").read_text()
    note = f"taken from the store {entry.name[:12]}, solved in {kept['folder']} in {kept['cpu']:.1f} CPU s"
    (Path(folder) / f"{name}.log").write_text(log + f"\ncpu seconds {kept['cpu']:.1f}\n{note}\n")
    return log, 0.0
