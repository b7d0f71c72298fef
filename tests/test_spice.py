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
