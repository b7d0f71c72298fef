import importlib.util
import pathlib

import pytest

from sildual import wireloads
from sildual.crossings import figures_line, write_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
ROW_BENCH = {"preamp_gain": "preamp", "preamp_tail": "preamp", "offset_after_trim": "mismatch",
             "prbs": "lane", "cal_time": "model"}

OUTPUT = """\
preamp slow_doubled: gain=2.0975, tail_v=0.12931, trim_step_mv=1.164
row preamp_tail, met on the schematic: 0.129314 V (at least 0.1) at slow_doubled
row preamp_gain, missed on the schematic: 1.93 (at least 2, at most 3) at slow_doubled
Not a sign-off. Schematic of preamp, latch; runs in build/wireloads/slow/preamp/spec
"""


def values_folder(tmp_path, text):
    (tmp_path / "spec").mkdir(parents=True)
    (tmp_path / "spec" / "values.csv").write_text(text)
    return tmp_path


def generator():
    spec = importlib.util.spec_from_file_location("wire_loads_doc", ROOT / "doc" / "wire_loads.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_summary_line_with_the_doubled_load():
    assert figures_line(OUTPUT, "preamp", wireloads.doubled("slow")) == [
        ("gain", "2.0975"), ("tail_v", "0.12931"), ("trim_step_mv", "1.164")]
    assert figures_line(OUTPUT, "preamp", "slow") is None
    assert figures_line("preamp slow_doubled: gain=2.1, tail_v=low\n", "preamp", "slow_doubled") is None


def test_doubled_corners_change_the_wire_load_alone(tmp_path):
    corners = [{"name": "slow", "process": "ss", "vdd": 0.665, "temp": 105,
                "params": {"rscale": 0.85, "cscale": 1.15, "cwire": 0.15e-15}}]
    text = wireloads.wire_config(tmp_path, corners).read_text()
    assert text.splitlines()[0] == 'include = "signoff/sildual.toml"'
    assert 'name = "slow_doubled"\nprocess = "ss"\nvdd = 0.665\ntemp = 105\n' in text
    assert "params = { rscale = 0.85, cscale = 1.15, cwire = 3e-16 }" in text


def test_records_take_each_value_and_verdict(tmp_path):
    folder = values_folder(tmp_path, "row,where,value,unit,netlist\n"
                                     "preamp_tail,slow_doubled,0.129314,V,schematic\n"
                                     "preamp_gain,slow_doubled,1.93,,schematic\n")
    records, bad = wireloads.records_of("slow", ["preamp"], OUTPUT, 1, 137.4, folder, "signoff sim x", ROW_BENCH)
    assert not bad
    assert records[0] == ["slow", "preamp", "call_cpu_s", "137", "exit 1", "signoff sim x"]
    assert ["slow", "preamp", "gain", "2.0975", "", "signoff sim x"] in records
    rows = {r[2]: (r[3], r[4].split()[0]) for r in records if r[2].startswith("row ")}
    assert rows == {"row preamp_tail": ("0.129314", "met"), "row preamp_gain": ("1.93", "missed")}


def test_a_run_with_no_figures_fails(tmp_path):
    records, bad = wireloads.records_of("typical", ["preamp"], "Traceback: boom\n", 1, 3.0, tmp_path,
                                        "signoff sim x", ROW_BENCH)
    assert bad
    assert records[1][2] == "run" and records[1][4].startswith("no figures")


def test_rows_without_values_fail(tmp_path):
    records, bad = wireloads.records_of("slow", ["preamp"], OUTPUT, 1, 137.0, tmp_path, "signoff sim x",
                                        ROW_BENCH)
    assert bad
    assert "values.csv" in records[1][4]


def test_garbled_values_fail(tmp_path):
    folder = values_folder(tmp_path, "name;figure\npreamp_gain;2\n")
    with pytest.raises(ValueError, match="no row, where and value"):
        wireloads.read_values(folder)


def test_rows_go_to_their_own_bench_in_a_shared_call(tmp_path):
    output = ("mismatch typical_doubled: offset_after_trim_mv=1.5\n"
              "row offset_after_trim, met on the schematic: 1.5 mV (at most 10) at typical_doubled\n"
              "model typical_doubled: cal_word_clocks=2137\n"
              "row cal_time, met on the schematic: 2137 word clocks (at most 4096) at typical_doubled\n"
              "row prbs, failed: the lane bench printed no figures at typical_doubled\n")
    folder = values_folder(tmp_path, "row,where,value,unit,netlist\n"
                                     "offset_after_trim,typical_doubled,1.5,mV,schematic\n"
                                     "cal_time,typical_doubled,2137,word clocks,schematic\n")
    records, bad = wireloads.records_of("typical", ["mismatch", "model", "lane"], output, 1, 900.0, folder,
                                        "signoff sim x", ROW_BENCH)
    assert bad
    assert records[0][1] == "mismatch+model+lane"
    bench_of = {r[2]: r[1] for r in records if r[2].startswith("row ")}
    assert bench_of == {"row offset_after_trim": "mismatch", "row cal_time": "model", "row prbs": "lane"}
    runs = {r[1]: r[4] for r in records if r[2] == "run"}
    assert runs["mismatch"] == "exit 1" and runs["lane"].startswith("no figures")


def test_shared_benches_run_in_one_call_in_the_place_of_the_first():
    order = ["preamp", "mismatch", "clocks", "model", "lane"]
    assert wireloads.calls(order, ["typical", "slow"]) == [
        ("typical", ["preamp"]), ("slow", ["preamp"]),
        ("typical", ["mismatch", "model", "lane"]), ("slow", ["mismatch", "model", "lane"]),
        ("typical", ["clocks"]), ("slow", ["clocks"])]
    assert wireloads.calls(["lane", "clocks"], ["fast"]) == [("fast", ["lane"]), ("fast", ["clocks"])]


def test_sweep_order_leaves_out_benches_without_corners():
    benches = [{"name": "lane"}, {"name": "driver"}, {"name": "logic", "no_corners": "no transistors"},
               {"name": "clocks"}, {"name": "preamp"}]
    assert wireloads.sweep_benches(benches) == ["preamp", "clocks", "driver", "lane"]


def test_document_rows_from_both_loads(tmp_path):
    doc = generator()
    results = tmp_path / "wire_loads.csv"
    write_table(results, [
        ["slow", "driver", "call_cpu_s", "300", "exit 0", "signoff sim d"],
        ["slow", "driver", "row level_ratio", "0.36", "met on the schematic: 0.36 at slow_doubled",
         "signoff sim d"]], "test", lambda r: r)
    folder = values_folder(tmp_path / "ci", "row,where,value,unit,netlist\n"
                                            "level_ratio,slow,0.34,,schematic\nlevel_ratio,typical,0.338,,schematic\n")
    output = tmp_path / "wire_loads.rst"
    doc.write(results, [folder], "the test run", output)
    text = output.read_text()
    assert text.startswith(".. generated by doc/wire_loads.py")
    cells = text.split("   * - level_ratio\n     - slow\n")[1].split("   * -")[0]
    assert "     - 0.34\n     - 0.36\n     - +0.02 (+5.9 %)\n     - met" in cells
    typical = text.split("   * - level_ratio\n     - typical\n")[1].split("   * -")[0]
    assert "not run yet" in typical
    assert "   * - logic_bench\n" in text


def test_document_keeps_its_written_section(tmp_path):
    doc = generator()
    results = tmp_path / "wire_loads.csv"
    write_table(results, [["fast", "clocks", "call_cpu_s", "150", "exit 0", "signoff sim c"]], "test", lambda r: r)
    folder = values_folder(tmp_path / "ci", "row,where,value,unit,netlist\n")
    output = tmp_path / "wire_loads.rst"
    output.write_text(f"old table\n\n{doc.KEPT}\n{'-' * len(doc.KEPT)}\n\nThe clocks moved most.\n")
    doc.write(results, [folder], "the test run", output)
    assert output.read_text().endswith(f"{doc.KEPT}\n{'-' * len(doc.KEPT)}\n\nThe clocks moved most.\n")
    assert "old table" not in output.read_text()


def test_document_needs_its_inputs(tmp_path):
    doc = generator()
    with pytest.raises(ValueError, match="no results"):
        doc.write(tmp_path / "missing.csv", [tmp_path], "the test run", tmp_path / "out.rst")
    results = tmp_path / "wire_loads.csv"
    write_table(results, [["fast", "clocks", "call_cpu_s", "150", "exit 0", "signoff sim c"]], "test", lambda r: r)
    with pytest.raises(ValueError, match="values.csv"):
        doc.write(results, [tmp_path / "nowhere"], "the test run", tmp_path / "out.rst")


def test_results_keep_the_other_runs(tmp_path):
    results = tmp_path / "wire_loads.csv"
    order = ["preamp", "mismatch", "model", "lane"]
    first = [["slow", "preamp", "call_cpu_s", "112", "exit 0", "a"], ["slow", "preamp", "row preamp_gain", "2.1", "met", "a"]]
    wireloads.update_results(results, first, {("slow", "preamp")}, order)
    shared = [["typical", "mismatch+model+lane", "call_cpu_s", "3000", "exit 0", "b"],
              ["typical", "lane", "row prbs", "0", "met", "b"]]
    wireloads.update_results(results, shared, {("typical", "mismatch"), ("typical", "lane"),
                                               ("typical", "mismatch+model+lane")}, order)
    again = [["slow", "preamp", "call_cpu_s", "120", "exit 1", "c"]]
    wireloads.update_results(results, again, {("slow", "preamp")}, order)
    kept = wireloads.read_results(results)
    assert results.read_text().splitlines()[1] == "corner,bench,item,value,status,run"
    assert kept == shared + again
