import argparse
import csv
import hashlib
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sildual import train

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sildual.toml"
RECORD = ROOT / "doc" / "training_seeds.csv"
CORNERS = ("typical", "slow", "fast")
NOISE_SEEDS = tuple(range(1, 9))
FLAGS = ("fail", "phase", "timed_out", "retried", "calibration")
FIELDS = ["corner", "noise_seed", "word_clocks", "status", *(f"{flag}_pairs" for flag in FLAGS),
          "phase_codes", "case"]


class SeedError(RuntimeError):
    pass


def case_files(given, corners=CORNERS):
    """The case of each corner from a folder holding training_CORNER.json, or from one file a corner."""
    paths = [Path(path) for path in given]
    if len(paths) == 1 and paths[0].is_dir():
        paths = [paths[0] / f"training_{corner}.json" for corner in corners]
    if len(paths) != len(corners):
        raise SeedError(f"give a folder of cases or {len(corners)} case files, not {len(paths)} paths")
    cases = {}
    for path in paths:
        corner = read_case(path)["corner"]
        if corner not in corners or corner in cases:
            raise SeedError(f"{path} is the case of {corner!r}, not one of the corners still wanted")
        cases[corner] = path
    return cases


def read_case(path):
    path = Path(path)
    if not path.is_file():
        raise SeedError(f"no case {path}")
    try:
        case = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SeedError(f"{path} is garbled: {error}") from None
    if not isinstance(case, dict) or "corner" not in case or len(case.get("pairs", [])) != 8:
        raise SeedError(f"{path} is no training case of eight pairs with its corner")
    return case


def model_cases(folder, corners=CORNERS):
    """Each corner's case, written by a model bench run at that corner, one at a time. A failed run leaves
    its corner out, with the reason on stderr."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = {}
    for corner in corners:
        path = (folder / f"training_{corner}.json").resolve()
        path.unlink(missing_ok=True)
        command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", f"build/signoff/model-{corner}"]
        done = subprocess.run(command, cwd=ROOT, env=os.environ | {"SILDUAL_TRAINING_CASE": str(path)},
                              capture_output=True, text=True)
        (folder / f"model-{corner}.log").write_text(done.stdout + done.stderr)
        if path.is_file():
            cases[corner] = path
        else:
            print(f"seeds: the model bench at {corner} wrote no case (exit {done.returncode})", file=sys.stderr)
    return cases


def pairs_with(pairs, flag):
    """Pairs, by index, that carry a flag; the calibration flag is kept for each comparator."""
    found = []
    for index, pair in enumerate(pairs):
        value = pair["flags"][flag]
        if isinstance(value, dict):
            value = any(value.values())
        if not isinstance(value, bool):
            raise SeedError(f"pair {index} gives flag {flag} as {value!r}")
        if value:
            found.append(index)
    return found


def record(corner, seed, result, case):
    """One row of the record from a finished training result."""
    try:
        pairs = result["pairs"]
        words = result["word_clocks"]
        if len(pairs) != 8:
            raise SeedError(f"the result holds {len(pairs)} pairs, not 8")
        flagged = {flag: pairs_with(pairs, flag) for flag in FLAGS}
        codes = [pair["phase_code"] for pair in pairs]
    except (KeyError, TypeError) as error:
        raise SeedError(f"a training result without {error}") from None
    if words is not None and (isinstance(words, bool) or not isinstance(words, (int, float)) or words <= 0):
        raise SeedError(f"a training result gives word clocks {words!r}")
    if any(isinstance(code, bool) or not isinstance(code, int) for code in codes):
        raise SeedError(f"a training result gives phase codes {codes!r}")
    if flagged["fail"]:
        status = "pairs failed"
    elif words is None:
        status = f"not in mission after {train.LIMIT_WORDS} word clocks"
    else:
        status = "mission"
    return {"corner": corner, "noise_seed": seed, "word_clocks": "" if words is None else f"{words:g}",
            "status": status, **{f"{flag}_pairs": " ".join(map(str, flagged[flag])) for flag in FLAGS},
            "phase_codes": " ".join(map(str, codes)), "case": case}


def failed(corner, seed, reason, case):
    return {"corner": corner, "noise_seed": seed, "word_clocks": "", "status": f"no result: {reason}",
            **{f"{flag}_pairs": "" for flag in FLAGS}, "phase_codes": "", "case": case}


def case_label(path):
    """The case file's name and the start of its digest, which ties a row to the case it trained on."""
    path = Path(path)
    return f"{path.name} {hashlib.sha256(path.read_bytes()).hexdigest()[:12]}"


def one_training(corner, seed, path, folder):
    label = case_label(path)
    try:
        result = train.train(read_case(path), folder, seed=seed)
        return record(corner, seed, result, label)
    except (train.TrainingError, SeedError) as error:
        return failed(corner, seed, str(error).split(";")[0], label)


def write_record(path, rows, cases_from):
    rows = sorted(rows, key=lambda row: (CORNERS.index(row["corner"]), int(row["noise_seed"])))
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by sildual/seeds.py (make seeds), failures included; do not edit; "
                     f"cases from {cases_from}\n")
        writer = csv.DictWriter(handle, FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sildual.seeds")
    parser.add_argument("cases", nargs="*", help="a folder of training_CORNER.json or a case file a corner; "
                        "without them the model bench runs at each corner")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--run", default="", help="how the cases were made, for the record's first line")
    parser.add_argument("--out", default=str(RECORD))
    parser.add_argument("--work", default=str(ROOT / "build" / "seeds"))
    args = parser.parse_args(argv)
    work = Path(args.work)
    try:
        if args.cases:
            cases = case_files(args.cases)
            made = args.run or "the given case files"
        else:
            cases = model_cases(work)
            made = args.run or f"model bench runs of make seeds on {time.strftime('%Y-%m-%d')}"
    except SeedError as error:
        print(f"seeds: {error}", file=sys.stderr)
        return 1
    rows = [failed(corner, seed, "the model bench wrote no case", "") for corner in CORNERS if corner not in cases
            for seed in NOISE_SEEDS]
    jobs = [(corner, seed, path, work / f"{corner}-{seed}") for corner, path in cases.items() for seed in NOISE_SEEDS]
    if jobs:
        with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            rows += list(pool.map(one_training, *zip(*jobs)))
    write_record(args.out, rows, made)
    for row in rows:
        print(f"seeds: {row['corner']} seed {row['noise_seed']}: {row['word_clocks'] or '-'} word clocks, "
              f"{row['status']}, flagged {row['fail_pairs'] or 'none'}")
    # a flagged pair is a result to record; a run without a result is not
    return 1 if any(row["status"].startswith("no result") for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
