import argparse
import csv
import sys
import threading
import tomllib
from pathlib import Path

from sildual.crossings import ROOT, figures_line, read_results, row_lines, run_problems, simulate, write_table

CONFIG = "signoff/sildual.toml"
RESULTS = ROOT / "doc" / "wire_loads.csv"
CORNERS = ["typical", "slow", "fast"]
CWIRE = "0.3e-15"
FIELDS = ["corner", "bench", "item", "value", "status", "run"]

# the magnitude comparators first, then the clock path, the other block benches, and the model and lane
FIRST = ["preamp", "comparator", "mismatch", "clocks", "clkdiv2", "clktrim"]
LAST = ["model", "lane"]

# these share a store of solved decks when they run in one signoff call with one output folder
SHARED = ["mismatch", "model", "lane"]


def read_config(path=ROOT / CONFIG):
    """Benches and rows of a configuration and the files it includes, in the order written."""
    data = tomllib.loads(Path(path).read_text())
    benches, rows = [], []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        more_benches, more_rows = read_config(ROOT / included)
        benches += more_benches
        rows += more_rows
    return benches + data.get("bench", []), rows + data.get("spec", [])


def sweep_benches(benches):
    """Names of the benches that have corners, in the sweep's order."""
    names = [bench["name"] for bench in benches if "no_corners" not in bench]
    rest = [name for name in names if name not in FIRST + LAST]
    return [name for name in FIRST if name in names] + rest + [name for name in LAST if name in names]


def calls(benches, corners):
    """Signoff calls of the sweep, each (corner, benches). The shared benches of one corner go in one call, in
    the place of the first of them."""
    result = []
    for bench in benches:
        for corner in corners:
            if bench not in SHARED:
                result.append((corner, [bench]))
            elif not any(corner == c and bench in group for c, group in result):
                result.append((corner, [name for name in benches if name in SHARED]))
    return result


def label(corner):
    return f"{corner} cwire={float(CWIRE):g}"


def read_values(folder):
    """Row values that signoff left in a run's spec/values.csv, {(row, where): value}."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ValueError(f"no {path}")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        return {(line["row"], line["where"]): line["value"] for line in reader}


def where_of(verdict):
    """The corner and settings at the end of signoff's verdict on a row, or None."""
    head, sep, where = verdict.rpartition(" at ")
    return where if sep and head else None


def records_of(corner, benches, output, code, cpu, folder, shown, row_bench):
    """CSV records of one signoff call, and whether it failed to run."""
    rows = row_lines(output)
    try:
        values = read_values(folder)
    except ValueError as error:
        values, missing = {}, str(error)
    else:
        missing = ""
    records = [[corner, "+".join(benches), "cpu_s", f"{cpu:.0f}", f"exit {code}", shown]]
    bad = False
    for bench in benches:
        figures = figures_line(output, bench, label(corner))
        mine = [(row, verdict) for row, verdict in rows if row_bench.get(row) == bench]
        # a failed exit is the call's, so it is weighed against every row of the call
        problems = run_problems(output, figures, rows, code)
        if mine and missing:
            problems.append(missing)
        bad = bad or bool(problems)
        records.append([corner, bench, "run", "", "; ".join(problems) or f"exit {code}", shown])
        records += [[corner, bench, name, value, "", shown] for name, value in figures or []]
        for row, verdict in mine:
            value = values.get((row, where_of(verdict)), "")
            records.append([corner, bench, f"row {row}", value, verdict, shown])
    strays = [row for row, _ in rows if row_bench.get(row) not in benches]
    if strays:
        records[0][4] += "; rows of no bench in the call: " + ", ".join(strays)
        bad = True
    return records, bad


class Slots:
    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    def take_first(self, counts):
        """Takes the cores of the first entry of counts that fits in the free ones, when one does, and returns
        its index."""
        with self.condition:
            self.condition.wait_for(lambda: any(count <= self.free for count in counts))
            index = next(k for k, count in enumerate(counts) if count <= self.free)
            self.free -= counts[index]
            return index

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()


def run_call(corner, benches, out, cores, slots, row_bench):
    folder = out / corner / "+".join(benches)
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--at", f"cwire={CWIRE}", "--out", str(folder)]
    if cores > 1:
        command += ["-j", str(cores)]
    shown = " ".join(word for word in command if word not in ("--out", str(folder)))

    # a call of several benches hands back a core as each bench but the last ends
    held = [cores]
    lock = threading.Lock()

    def on_line(line):
        if any(line.startswith(f"{bench} {label(corner)}:") for bench in benches):
            with lock:
                if held[0] > 1:
                    held[0] -= 1
                    slots.give(1)

    try:
        folder.parent.mkdir(parents=True, exist_ok=True)
        output, code, cpu = simulate(command, out / corner / f"{'+'.join(benches)}.log", on_line)
    finally:
        slots.give(held[0])
    return records_of(corner, benches, output, code, cpu, folder, shown, row_bench)


def write_results(path, records, benches):
    order = {name: k for k, name in enumerate(CORNERS)}
    places = {name: k for k, name in enumerate(benches)}
    write_table(path, records, "generated by sildual/wireloads.py (make wireloads), failures included; do not edit",
                lambda r: (order.get(r[0], 99), places.get(r[1].split("+")[0], 99), r[1],
                           r[2] not in ("cpu_s", "run")), FIELDS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="every bench with cwire doubled, at the three corners")
    parser.add_argument("--benches", help="a part of the sweep, with commas between names")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "wireloads")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--results", type=Path, default=RESULTS)
    args = parser.parse_args(argv)

    config_benches, config_rows = read_config()
    order = sweep_benches(config_benches)
    chosen = order if args.benches is None else [name for name in args.benches.split(",") if name]
    corners = [name for name in args.corners.split(",") if name]
    unknown = [name for name in chosen if name not in order] + [name for name in corners if name not in CORNERS]
    if unknown or not chosen or not corners:
        parser.error(f"unknown or no benches or corners: {', '.join(unknown)}")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    row_bench = {row["name"]: row["figure"].split(".")[0] for row in config_rows}
    out = args.out.resolve()

    # results are rewritten after every call, so a stopped sweep keeps what it finished
    planned = calls([name for name in order if name in chosen], corners)
    kept = read_results(args.results)
    slots = Slots(args.jobs)
    lock = threading.Lock()
    fresh, failed = [], []

    def work(corner, benches, cores):
        nonlocal kept
        try:
            records, bad = run_call(corner, benches, out, cores, slots, row_bench)
        except Exception as error:
            records, bad = [[corner, "+".join(benches), "cpu_s", "", f"did not run: {error}", ""]], True
        with lock:
            names = {(corner, name) for name in benches + ["+".join(benches)]}
            kept = [r for r in kept if (r[0], r[1]) not in names] + records
            write_results(args.results, kept, order)
            fresh.extend(records)
            if bad:
                failed.append(f"{'+'.join(benches)} at {corner}")

    # a call that needs more cores than are free lets the later ones that fit go first
    threads, waiting = [], list(planned)
    while waiting:
        needs = [min(len(benches), args.jobs) for _, benches in waiting]
        index = slots.take_first(needs)
        corner, benches = waiting.pop(index)
        thread = threading.Thread(target=work, args=(corner, benches, needs[index]))
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()

    missed = [f"{r[1]} at {r[0]}: {r[2]}, {r[4]}" for r in fresh
              if r[2].startswith("row ") and not r[4].startswith("met")]
    cpu = sum(float(r[3]) for r in fresh if r[2] == "cpu_s")
    print(f"{len(planned)} calls, {cpu:.0f} CPU s; results in {args.results}")
    for line in failed:
        print(f"run failed: {line}")
    for line in missed:
        print(f"row not met: {line}")
    return 1 if failed or missed or len(threads) != len(planned) else 0


if __name__ == "__main__":
    sys.exit(main())
