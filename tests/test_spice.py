import os
import subprocess
import sys
import threading
import time

import pytest

from sildual import measure, spice


DECK = "* states\nR1 a 0 1k\nwrdata out.txt v(a)\n.end\n"


def fake_ngspice(calls, code=0, log="done\n"):
    def ngspice(path):
        calls.append(path)
        (path.parent / "out.txt").write_text(f"from {path.parent.name}\n")
        return code, log, 3.0
    return ngspice


def test_each_run_solves_its_own_deck(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice(calls))
    for bench in ("model", "lane"):
        folder = tmp_path / bench
        folder.mkdir()
        assert spice.run(DECK, folder, "states") == ("done\n", 3.0)
        assert (folder / "states.sp").read_text() == DECK
        assert (folder / "out.txt").read_text() == f"from {bench}\n"
        assert (folder / "states.log").read_text() == "done\n\ncpu seconds 3.0\n"
    assert calls == [tmp_path / "model" / "states.sp", tmp_path / "lane" / "states.sp"]
    assert not list(tmp_path.rglob("*store*"))


def test_a_failed_run_raises_with_its_cpu(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice([], code=1))
    with pytest.raises(measure.MeasureError) as error:
        spice.run(DECK, tmp_path, "states")
    assert error.value.args[1] == 3.0
    assert "ngspice exited 1 on states" in error.value.args[0]


def test_an_error_in_the_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice([], log="Error: no such vector v(x)\n"))
    with pytest.raises(measure.MeasureError) as error:
        spice.run(DECK, tmp_path, "states")
    assert error.value.args[0].startswith("states: ") and error.value.args[1] == 3.0


def test_no_more_than_three_runs_at_once(tmp_path, monkeypatch):
    lock = threading.Lock()
    running, most = [0], [0]

    def ngspice(path):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.1)
        with lock:
            running[0] -= 1
        return 0, "done\n", 1.0
    monkeypatch.setattr(spice, "_ngspice", ngspice)
    threads = [threading.Thread(target=spice.run, args=(DECK, tmp_path, f"run{k}")) for k in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(5)
    assert most[0] == 3 and running[0] == 0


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


def test_a_machine_slot_is_held_by_one_process_at_a_time(tmp_path):
    # a second process asks for the one slot that this one holds, and gets it only once it is let go
    code = ("import sys, time\nfrom pathlib import Path\nfrom sildual import spice\n"
            f"with spice.machine_slot(1, Path({str(tmp_path)!r})) as k:\n    print(k, time.time())\n")
    with spice.machine_slot(1, tmp_path) as slot:
        other = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True,
                                 cwd=os.path.dirname(os.path.dirname(spice.__file__)))
        time.sleep(0.5)
        released = time.time()
    out, _ = other.communicate(timeout=10)
    taken, at = out.split()
    assert (slot, int(taken)) == (0, 0) and float(at) >= released


def test_slots_beyond_the_first_are_taken_while_it_is_held(tmp_path):
    with spice.machine_slot(2, tmp_path) as first:
        with spice.machine_slot(2, tmp_path) as second:
            assert (first, second) == (0, 1)


def test_a_waiter_takes_a_freed_slot_before_its_holder_asks_again(tmp_path):
    # the other process queues while this one holds the only slot; asking again at once after letting it go,
    # this process gets it only after the other has had its turn
    code = ("import time\nfrom pathlib import Path\nfrom sildual import spice\n"
            f"with spice.machine_slot(1, Path({str(tmp_path)!r})):\n    print(time.time())\n    time.sleep(0.5)\n")
    with spice.machine_slot(1, tmp_path):
        other = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True,
                                 cwd=os.path.dirname(os.path.dirname(spice.__file__)))
        time.sleep(0.5)
    with spice.machine_slot(1, tmp_path):
        mine = time.time()
    out, _ = other.communicate(timeout=10)
    assert float(out) < mine - 0.3
