import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
MODULES = ["sildual_pkg", "clock_monitor", "die_clocks", "prbs_generator", "prbs_checker", "tx16to4", "rx4to16",
           "offset_cal", "phase_search", "ref_search", "sequencer", "regs", "tx_top", "rx_pair", "rx_top"]
COMPARATORS = ("s0", "s1", "u0", "u1", "l0", "l1")
LIMIT_WORDS = 6000
# the behavioural lane's noise draw, fixed for the benches
NOISE_SEED = 7
TRACE_WORDS = 4
POLL_WORDS = 16


class TrainingError(RuntimeError):
    pass


def sources():
    files = [RTL / f"{name}.sv" for name in MODULES] + [BENCH / "lane_bench.sv"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise TrainingError(f"missing sources: {', '.join(missing)}")
    return files


def build(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="lane_bench", build_dir=folder, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], log_file=Path(folder) / "build.log")
    return runner


def run_tests(runner, module, build_folder, folder, results_xml, log_file, testcase=None, extra_env=None):
    """Runs cocotb tests with the project and the bench on the simulator's Python path."""
    saved = list(sys.path)
    sys.path[:0] = [str(ROOT), str(BENCH)]
    try:
        runner.test(test_module=module, testcase=testcase, hdl_toplevel="lane_bench", build_dir=build_folder,
                    test_dir=folder, results_xml=str(results_xml), extra_env=extra_env or {}, log_file=log_file)
    finally:
        sys.path[:] = saved


def failed_tests(results_xml):
    """Names of the failed test cases in a cocotb results file, which must exist and list at least one case."""
    path = Path(results_xml)
    if not path.is_file():
        raise TrainingError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise TrainingError(f"results file {path} is garbled: {error}") from error
    cases = list(tree.getroot().iter("testcase"))
    if not cases:
        raise TrainingError(f"results file {path} lists no test case")
    return [case.get("name") for case in cases
            if case.find("failure") is not None or case.find("error") is not None]


def read_result(path):
    path = Path(path)
    if not path.is_file():
        raise TrainingError(f"the training run wrote no {path.name}")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TrainingError(f"{path} is garbled: {error}") from error
    for key in ("word_clocks", "pairs", "trace"):
        if key not in result:
            raise TrainingError(f"{path} has no {key}")
    if len(result["pairs"]) != 8:
        raise TrainingError(f"{path} holds {len(result['pairs'])} pairs, not 8")
    return result


def train(case: dict, folder: Path, seed: int = NOISE_SEED) -> dict:
    """Runs the RTL of eight pairs on a training case, from reset to mission, in Icarus around the lane model,
    whose comparator noise is drawn from seed."""
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise TrainingError(f"noise seed {seed!r} is not a whole number")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case_path = folder / "training_case.json"
    result_path = folder / "training_result.json"
    results_xml = folder / "training_results.xml"
    for stale in (result_path, results_xml):
        stale.unlink(missing_ok=True)
    case_path.write_text(json.dumps(case))

    build_folder = folder / "logic_build"
    runner = build(build_folder)
    run_tests(runner, "sildual.train", build_folder, folder, results_xml, testcase="training_run",
              extra_env={"SILDUAL_CASE": str(case_path), "SILDUAL_RESULT": str(result_path),
                         "SILDUAL_NOISE_SEED": str(seed)},
              log_file=folder / "training.log")
    failed = failed_tests(results_xml)
    if failed:
        raise TrainingError(f"training run failed: {', '.join(failed)}; see {folder / 'training.log'}")
    return read_result(result_path)


@cocotb.test()
async def training_run(dut):
    import bench as logic_bench

    case = logic_bench.load_case(os.environ["SILDUAL_CASE"])
    bench = logic_bench.Bench(dut, case, seed=int(os.environ["SILDUAL_NOISE_SEED"]))
    await bench.start()
    cocotb.start_soon(bench.release_tx())
    await bench.release_rx()

    trace = []
    cocotb.start_soon(bench.monitor())
    cocotb.start_soon(bench.tracer(trace, TRACE_WORDS))
    await bench.train(limit_words=LIMIT_WORDS, poll_words=POLL_WORDS)
    status = await bench.status()
    pairs = []
    for p in range(8):
        fields = await bench.pair_status(p)
        pairs.append({
            "trims": await bench.trims(p),
            "ref_code": fields["reference"],
            "phase_code": fields["phase_code"],
            "flags": {"fail": bool(fields["fail"]), "phase": bool(fields["phase_flag"]),
                      "timed_out": bool(fields["timed_out"]),
                      "retried": bool(fields["retried"]), "search_valid": bool(fields["search_valid"]),
                      "calibration": {name: bool((fields["cal_flags"] >> c) & 1) for c, name in enumerate(COMPARATORS)}},
            "state": fields["state"],
        })
    words = bench.mission_words() if status["mission"] == 0xFF else None
    result = {"word_clocks": words, "pairs": pairs, "trace": trace, "violations": bench.violations,
              "noise_seed": int(os.environ["SILDUAL_NOISE_SEED"])}
    Path(os.environ["SILDUAL_RESULT"]).write_text(json.dumps(result))
