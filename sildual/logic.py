import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from sildual import train

ROOT = train.ROOT
BENCH = train.BENCH
RESET_TEST = BENCH / "reset_test.sv"
CASE = ROOT / "tests" / "cases" / "training_typical.json"


class LogicBenchError(RuntimeError):
    pass


def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def cocotb_failures(folder, case=CASE, testcase=None):
    """Runs the cocotb cases of the logic bench; returns the names of the failed cases and the number run."""
    if not Path(case).is_file():
        raise LogicBenchError(f"no training case {case}")
    build_folder = folder / "cocotb_build"
    results_xml = folder / "cocotb_results.xml"
    results_xml.unlink(missing_ok=True)
    runner = train.build(build_folder)
    train.run_tests(runner, "lane_cases", build_folder, folder, results_xml, testcase=testcase,
                    extra_env={"SILDUAL_CASE": str(Path(case).resolve())}, log_file=folder / "cocotb.log")
    failed = train.failed_tests(results_xml)
    return failed, len(re.findall(r"<testcase\b", results_xml.read_text()))


def parse_reset_output(text):
    """unknown_outputs from the reset test's output, which must finish and print it exactly once."""
    values = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicBenchError(f"reset test printed unknown_outputs {len(values)} times")
    if "$finish called" not in text:
        raise LogicBenchError("reset test did not finish")
    return int(values[0])


def reset_unknowns(folder):
    image = folder / "reset_test.vvp"
    image.unlink(missing_ok=True)
    sources = [str(path) for path in train.sources()[:-1]] + [str(RESET_TEST)]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test", *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0 or not image.is_file():
        raise LogicBenchError(f"iverilog failed on the reset test:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicBenchError(f"vvp exited with {run.returncode} on the reset test")
    return parse_reset_output(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sildual.logic")
    parser.add_argument("--case", type=Path, default=Path(os.environ.get("SILDUAL_CASE", CASE)))
    parser.add_argument("--testcase", help="run only the cocotb cases of this name")
    arguments = parser.parse_args(argv)
    folder = work_folder()
    try:
        failed, run = cocotb_failures(folder, arguments.case, arguments.testcase)
        unknown = reset_unknowns(folder)
    except (Exception, SystemExit) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1
    for name in failed:
        print(f"missed: {name}")
    print(f"cases = {run}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
