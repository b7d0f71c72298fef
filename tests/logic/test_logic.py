import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from sildual import logic, train

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import lane_model  # noqa: E402
from bench import word_end_ps, word_start_ps  # noqa: E402
import make_training_synthetic  # noqa: E402

CASE = ROOT / "tests" / "cases" / "training_synthetic.json"
PASSED = '<testsuites><testsuite name="all"><testcase name="a" /><testcase name="b" /></testsuite></testsuites>'
FAILED = ('<testsuites><testsuite name="all"><testcase name="a"><failure message="x" /></testcase>'
          '<testcase name="b" /><testcase name="c"><error message="y" /></testcase></testsuite></testsuites>')


def test_committed_case_is_what_its_generator_writes():
    committed = json.loads(CASE.read_text())
    assert committed == json.loads(json.dumps(make_training_synthetic.case()))
    assert len(committed["pairs"]) == 8
    for pair in committed["pairs"]:
        for tables in pair["comparators"].values():
            assert len(tables["trip_ref0_mv"]) == 127 and len(tables["trip_ref16_mv"]) == 127


def test_failed_tests_reads_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(PASSED)
    assert train.failed_tests(path) == []
    path.write_text(FAILED)
    assert train.failed_tests(path) == ["a", "c"]


@pytest.mark.parametrize("text", [None, "", "<testsuites><testsuite", "<testsuites></testsuites>"])
def test_failed_tests_refuses_missing_or_garbled_results(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(train.TrainingError):
        train.failed_tests(path)


def test_parse_reset_output():
    assert logic.parse_reset_output("unknown_outputs = 3\nreset_test.sv:97: $finish called at 1 (1ps)\n") == 3
    assert logic.parse_reset_output("unknown_outputs = 0\n$finish called\n") == 0


@pytest.mark.parametrize("text", ["", "$finish called\n", "unknown_outputs = x\n$finish called\n",
                                  "unknown_outputs = 1\n", "unknown_outputs = 1\nunknown_outputs = 2\n$finish called\n"])
def test_parse_reset_output_refuses_garbled_output(text):
    with pytest.raises(logic.LogicBenchError):
        logic.parse_reset_output(text)


@pytest.mark.parametrize("text", [None, "{", '{"word_clocks": 1, "pairs": []}', '{"pairs": [], "trace": []}'])
def test_read_result_refuses_missing_or_garbled_result(tmp_path, text):
    path = tmp_path / "training_result.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(train.TrainingError):
        train.read_result(path)


def test_logic_bench_exits_nonzero_without_the_simulator(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    run = subprocess.run([sys.executable, "-m", "sildual.logic"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "failures =" not in run.stdout


def test_logic_bench_exits_nonzero_without_its_case(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    run = subprocess.run([sys.executable, "-m", "sildual.logic", "--case", str(tmp_path / "none.json")],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "failures =" not in run.stdout


def groups_of(bits, step_ps=100):
    """Four bits a group, bit 0 first, the groups at step_ps, 2 * step_ps, ..."""
    return [((g + 1) * step_ps, sum(bit << k for k, bit in enumerate(bits[4 * g:4 * g + 4])))
            for g in range(len(bits) // 4)]


def word_bits(word):
    return [(word >> k) & 1 for k in range(16)]


def test_word_times_take_the_first_and_last_bit_of_the_right_copy():
    # 0xbb44 from bit 4 (group 2) to bit 19 (group 5), and again from bit 40 (group 11) to bit 55 (group 14)
    groups = groups_of([0] * 4 + word_bits(0xBB44) + [1] * 20 + word_bits(0xBB44) + [0] * 8)
    assert word_start_ps(groups, 0xBB44, 0) == 200
    assert word_start_ps(groups, 0xBB44, 200) == 1100
    assert word_end_ps(groups, 0xBB44, 10000) == 1400
    assert word_end_ps(groups, 0xBB44, 1399) == 500


def test_word_times_keep_the_bit_order():
    groups = groups_of([0] * 8 + word_bits(0x0001) + [0] * 8)
    assert word_start_ps(groups, 0x0001, 0) == 300
    with pytest.raises(ValueError):
        word_start_ps(groups, 0x8000, 0)
    with pytest.raises(ValueError):
        word_end_ps(groups, 0x8000, 10000)


@pytest.mark.parametrize("groups", [[(100, 16), (200, 0), (300, 0), (400, 0)],
                                    [(100, 0), (100, 0), (300, 0), (400, 0)],
                                    [(100, 0), (200, 0), (300, 0)]])
def test_word_times_refuse_garbled_or_short_records(groups):
    with pytest.raises(ValueError):
        word_start_ps(groups, 0x0000, 0)
    with pytest.raises(ValueError):
        word_end_ps(groups, 0x0000, 10000)


def grid(points, trim_ps=None):
    """A sampling grid of one cursor set a point, the same for both phases."""
    return {"offsets_ps": [offset for offset, _ in points], "phases": [[phase, phase] for _, phase in points],
            "trim_ps": trim_ps or [2.0 * (code - 32) for code in range(64)], "mid_code": 32}


def test_line_voltage_follows_the_cursors():
    phase = {"first": 1, "a": [5.0, 50.0, 10.0], "b": [10.0, 100.0, 20.0], "x": [0.0, 2.0]}
    entry = {"skew_ps": 0.0, "comparators": {name: {"trip_ref0_mv": [0.0] * 127} for name in lane_model.COMPARATORS}}
    pair = lane_model.Pair(entry, 0, lane_model.Sampling(grid([(-10.0, phase), (10.0, phase)])))
    for a_bit, b_bit in ((1, 1), (0, 0), (1, 0)):
        pair.send(a_bit, b_bit, True)
    # symbol 1 (A = -1, B = 0) with symbol 2 (+1, 0) ahead and symbol 0 (+1, +1) behind
    expected = 5.0 * 1 + 50.0 * -1 + 10.0 * 1 + 20.0 * 1 + 2.0 * pair.g[1]
    assert pair.voltage(1) == pytest.approx(expected)
    assert lane_model.trim_code(0x45) == 5 and lane_model.trim_code(0x05) == -5


def test_sampling_interpolates_between_points_and_holds_the_ends():
    early = {"first": 1, "a": [10.0, 40.0], "b": [0.0, 80.0]}
    late = {"first": 2, "a": [0.0, 30.0, 20.0], "b": [0.0, 60.0, 40.0], "x": [1.0]}
    sampling = lane_model.Sampling(grid([(-4.0, early), (4.0, late)]))
    # the main cursors line up although the later point starts a cursor earlier
    quarter = sampling.cursors(-2.0)[1]
    main = quarter["first"]
    assert main == 2
    assert quarter["a"][main] == pytest.approx(0.75 * 40.0 + 0.25 * 20.0)
    assert quarter["a"][main - 1] == pytest.approx(0.75 * 10.0 + 0.25 * 30.0)
    assert quarter["b"][main] == pytest.approx(0.75 * 80.0 + 0.25 * 40.0)
    assert quarter["x"][0] == pytest.approx(0.25 * 1.0)
    assert sampling.cursors(-50.0)[0]["a"][main] == pytest.approx(40.0)
    assert sampling.cursors(50.0)[0]["a"][main] == pytest.approx(20.0)


def test_pair_samples_at_skew_and_trim():
    early = {"first": 0, "a": [40.0]}
    late = {"first": 0, "a": [20.0]}
    entry = {"skew_ps": -6.0, "comparators": {name: {"trip_ref0_mv": [0.0] * 127} for name in lane_model.COMPARATORS}}
    pair = lane_model.Pair(entry, 0, lane_model.Sampling(grid([(-10.0, early), (10.0, late)])))
    assert pair.instant_ps(32) == -6.0 and pair.instant_ps(40) == 10.0
    pair.at_code(36)
    # 2 ps at code 36 is 60 % of the way from the early point
    assert pair.phases[0]["a"][0] == pytest.approx(0.4 * 40.0 + 0.6 * 20.0)
    pair.at_code(32)
    assert pair.phases[1]["a"][0] == pytest.approx(0.8 * 40.0 + 0.2 * 20.0)


@pytest.mark.parametrize("change", ["missing", "one point", "falling", "one phase", "short trim", "trim off mid"])
def test_sampling_refuses_a_missing_or_garbled_grid(change):
    phase = {"first": 0, "a": [40.0]}
    sampling = grid([(-10.0, phase), (10.0, phase)])
    if change == "missing":
        del sampling["phases"]
    elif change == "one point":
        sampling = grid([(0.0, phase)])
    elif change == "falling":
        sampling["offsets_ps"] = [10.0, -10.0]
    elif change == "one phase":
        sampling["phases"][1] = [phase]
    elif change == "short trim":
        sampling["trim_ps"] = sampling["trim_ps"][:63]
    else:
        sampling["trim_ps"][32] = 1.0
    with pytest.raises(ValueError):
        lane_model.Sampling(sampling)


def test_lane_refuses_a_case_without_a_sampling_grid():
    case = json.loads(CASE.read_text())
    del case["sampling"]
    with pytest.raises(ValueError):
        lane_model.Lane(case)


def test_train_on_the_synthetic_case(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = train.train(json.loads(CASE.read_text()), Path("training"))
    assert result["word_clocks"] is not None and 256 < result["word_clocks"] <= 4096
    assert len(result["pairs"]) == 8
    for pair in result["pairs"]:
        assert not pair["flags"]["fail"] and not pair["flags"]["phase"] and pair["ref_code"] == 16
        assert 0 <= pair["phase_code"] <= 63
        assert set(pair["trims"]) == set(train.COMPARATORS)
        assert all(-63 <= code <= 63 for code in pair["trims"].values())
    assert result["trace"][-1]["pairs"][0]["reference"] == 16
    assert (tmp_path / "training" / "training_result.json").is_file()


# rx_top is synthesised with two pairs to keep the test short (eight take about a minute of cpu);
# every module that it instantiates is synthesised on its own
@pytest.mark.parametrize("top, parameters", [
    ("prbs_generator", ""), ("prbs_checker", ""), ("tx16to4", ""), ("rx4to16", ""), ("offset_cal", ""),
    ("phase_search", ""), ("ref_search", ""), ("sequencer", ""), ("regs", ""), ("clock_monitor", ""), ("die_clocks", ""), ("tx_top", ""),
    ("rx_pair", ""),
    ("rx_top", "-G PAIRS=2"),
])
def test_rtl_synthesises(tmp_path, top, parameters):
    sources = " ".join(str(path) for path in train.sources()[:-1])
    script = f"read_slang {sources} --top {top} {parameters}; synth -top {top}; stat"
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path,
                         env=dict(os.environ, TMPDIR="/tmp"))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
