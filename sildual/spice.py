import fcntl
import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

from sildual import measure

INCLUDE = re.compile(r"(?im)^(\s*\.(?:include|inc|lib)\s+)(\S+)")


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


def _files(folder):
    return {path.name: path.stat().st_mtime_ns for path in Path(folder).iterdir() if path.is_file()}


def _ngspice(path):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return done.returncode, done.stdout + done.stderr, cpu


def run(text, folder, name, share=True):
    """Runs a deck in folder as name.sp and returns its log and CPU seconds.

    Benches of one signoff run at one corner solve some decks alike (the model's preparation in the model and
    lane benches, the comparators' states in the mismatch bench). With share, a deck's log and output files
    are kept in the run's store under the deck's key, and a later run of the same key takes them from there.
    The first to come holds a lock while it simulates, so a second waits rather than solving it again. A failed
    run is never kept. Raises measure.MeasureError(message, cpu) where ngspice fails.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    if not share:
        return _checked(path, name)

    store = store_of(folder)
    store.mkdir(parents=True, exist_ok=True)
    digest = key(text, folder)
    entry = store / digest
    with open(store / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "run.json").exists():
            return _restore(entry, folder, name)
        before = _files(folder)
        log, cpu = _checked(path, name)
        after = _files(folder)
        outputs = [file for file, stamp in after.items()
                   if before.get(file) != stamp and file not in (path.name, f"{name}.log")]
        _keep(entry, folder, outputs, log, cpu)
        return log, cpu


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
