import fcntl
import os
import subprocess
import sys
import threading
import time

import pytest

from sildual import measure, spice


def deck(folder, cells="R1 a 0 1k\n"):
    (folder / "cells.spice").write_text(f"* The cells of bench {folder.name}\n{cells}")
    return f"* states\n.include {folder / 'cells.spice'}\nwrdata out.txt v(a)\n.end\n"


def fake_ngspice(calls, code=0, log="done\n"):
    def ngspice(path):
        calls.append(path)
        (path.parent / "out.txt").write_text(f"from {path.parent.name}\n")
        return code, log, 3.0
    return ngspice


@pytest.fixture
def runs(tmp_path):
    folders = []
    for bench in ("model", "lane"):
        folder = tmp_path / "out" / "spec" / bench / "typical"
        folder.mkdir(parents=True)
        folders.append(folder)
    return folders


def test_key_follows_included_content_not_its_path_or_comments(runs):
    model, lane = runs
    assert spice.key(deck(model), model) == spice.key(deck(lane), lane)
    assert spice.key(deck(model), model) != spice.key(deck(lane, "R1 a 0 2k\n"), lane)


def test_store_sits_beside_spec(runs, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(runs[0]))
    assert spice.store_of(runs[0]) == runs[0].parents[2].resolve() / "spice_store"


def test_a_second_bench_takes_the_first_ones_run(runs, monkeypatch):
    model, lane = runs
    calls = []
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice(calls))
    monkeypatch.setenv("SIGNOFF_DIR", str(model))
    assert spice.run(deck(model), model, "states") == ("done\n", 3.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(lane))
    log, cpu = spice.run(deck(lane), lane, "states")
    assert (log, cpu, len(calls)) == ("done\n", 0.0, 1)
    assert (lane / "out.txt").read_text() == "from typical\n"
    assert "taken from the store" in (lane / "states.log").read_text()


def test_a_changed_circuit_is_solved_again(runs, monkeypatch):
    model, lane = runs
    calls = []
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice(calls))
    monkeypatch.setenv("SIGNOFF_DIR", str(model))
    spice.run(deck(model), model, "states")
    monkeypatch.setenv("SIGNOFF_DIR", str(lane))
    spice.run(deck(lane, "R1 a 0 2k\n"), lane, "states")
    assert len(calls) == 2


def test_a_failed_run_is_not_kept(runs, monkeypatch):
    model, _ = runs
    calls = []
    monkeypatch.setenv("SIGNOFF_DIR", str(model))
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice(calls, code=1))
    with pytest.raises(measure.MeasureError) as error:
        spice.run(deck(model), model, "states")
    assert error.value.args[1] == 3.0
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice(calls))
    spice.run(deck(model), model, "states")
    assert len(calls) == 2


def test_an_error_in_the_log_fails_and_is_not_kept(runs, monkeypatch):
    model, _ = runs
    calls = []
    monkeypatch.setenv("SIGNOFF_DIR", str(model))
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice(calls, log="Error: no such vector v(x)\n"))
    with pytest.raises(measure.MeasureError):
        spice.run(deck(model), model, "states")
    assert not list(spice.store_of(model).glob("*/run.json"))


def test_only_the_files_that_the_deck_writes_are_kept(runs, monkeypatch):
    model, lane = runs
    calls = []

    def ngspice(path):
        calls.append(path)
        (path.parent / "out.txt").write_text("mine\n")
        # another thread's deck in the same folder, finishing meanwhile
        (path.parent / "other.txt").write_text("not mine\n")
        return 0, "done\n", 1.0
    monkeypatch.setattr(spice, "_ngspice", ngspice)
    monkeypatch.setenv("SIGNOFF_DIR", str(model))
    spice.run(deck(model), model, "states")
    monkeypatch.setenv("SIGNOFF_DIR", str(lane))
    spice.run(deck(lane), lane, "states")
    assert (lane / "out.txt").read_text() == "mine\n"
    assert not (lane / "other.txt").exists()


def test_a_run_waiting_for_another_benches_deck_holds_no_turn(runs, monkeypatch):
    model, lane = runs
    calls = []
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice(calls))
    monkeypatch.setenv("SIGNOFF_DIR", str(model))
    text = deck(model)
    store = spice.store_of(model)
    store.mkdir(parents=True)
    with open(store / f"{spice.key(text, model)}.lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        waiting = threading.Thread(target=spice.run, args=(text, model, "states"))
        waiting.start()
        time.sleep(0.3)
        free = [spice.SOLVERS.acquire(blocking=False) for _ in range(3)]
        for taken in free:
            if taken:
                spice.SOLVERS.release()
        assert free == [True, True, True] and waiting.is_alive() and not calls
    waiting.join(5)
    assert not waiting.is_alive() and len(calls) == 1


def test_cpu_is_the_runs_own_with_other_children_beside_it(tmp_path, monkeypatch):
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {}: pass\n"
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!{sys.executable}\n" + busy.format(1.0) + "print('done')\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    other = threading.Thread(target=subprocess.run, args=([sys.executable, "-c", busy.format(0.5)],))
    other.start()
    code, log, cpu = spice._ngspice(tmp_path / "deck.sp")
    other.join()
    assert (code, log.strip()) == (0, "done")
    # the other child ends first, and a count of every child's time would hold its 0.5 s too
    assert 0.9 < cpu < 1.3
