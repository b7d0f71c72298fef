import argparse
import csv
import fcntl
import os
import sys
import threading
import tomllib
from pathlib import Path

from sildual.crossings import ROOT, corner_config, figures_line, read_results, row_lines, run_problems, simulate, write_table

CONFIG = "signoff/sildual.toml"
RESULTS = ROOT / "doc" / "wire_loads.csv"
CORNERS = ["typical", "slow", "fast"]
CWIRE = 0.3e-15
FIELDS = ["corner", "bench", "item", "value", "status", "run"]

# the magnitude comparators first, then the clock path, the other block benches, and the model and lane
FIRST = ["preamp", "comparator", "mismatch", "clocks", "clkdiv2", "clktrim"]
LAST = ["model", "lane"]

# the long benches of one corner, run side by side in one signoff call
TOGETHER = ["mismatch", "model", "lane"]


def read_config(path=ROOT / CONFIG):
    """Benches, rows and corners of a configuration and the files it includes, in the order written."""
    data = tomllib.loads(Path(path).read_text())
    benches, rows, corners = [], [], []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        more = read_config(ROOT / included)
        benches, rows, corners = benches + more[0], rows + more[1], corners + more[2]
    return benches + data.get("bench", []), rows + data.get("spec", []), corners + data.get("corner", [])


# signoff takes cwire in --at only from a deck that names it, and most benches leave it to their cells, so each
# corner with its wire loads doubled is a corner of its own in a configuration that includes the project's
def doubled(corner):
    return f"{corner}_doubled"


def wire_config(folder, corners):
    doubled_corners = [(doubled(c["name"]), c["process"], c["vdd"], c["temp"], c["params"] | {"cwire": CWIRE})
                       for c in corners]
    return corner_config(folder / "wireloads.toml", doubled_corners)


def sweep_benches(benches):
    """Names of the benches that have corners, in the sweep's order."""
    names = [bench["name"] for bench in benches if "no_corners" not in bench]
    rest = [name for name in names if name not in FIRST + LAST]
    return [name for name in FIRST if name in names] + rest + [name for name in LAST if name in names]


def calls(benches, corners):
    """Signoff calls of the sweep, each (corner, benches). The long benches of one corner go in one call, in
    the place of the first of them."""
    result = []
    for bench in benches:
        for corner in corners:
            if bench not in TOGETHER:
                result.append((corner, [bench]))
            elif not any(corner == c and bench in group for c, group in result):
                result.append((corner, [name for name in benches if name in TOGETHER]))
    return result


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
    # the call's own CPU time; some benches print a cpu_s figure of their own
    records = [[corner, "+".join(benches), "call_cpu_s", f"{cpu:.0f}", f"exit {code}", shown]]
    bad = False
    for bench in benches:
        figures = figures_line(output, bench, doubled(corner))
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


def run_call(config, corner, benches, out, cores, slots, row_bench):
    folder = out / corner / "+".join(benches)
    command = ["signoff", "sim", str(config), *benches, "--corner", doubled(corner), "--out", str(folder)]
    if cores > 1:
        command += ["-j", str(cores)]
    shown = f"signoff sim wireloads.toml {' '.join(benches)} --corner {doubled(corner)}"
    shown += f" -j {cores}" if cores > 1 else ""

    # a call of several benches hands back a core as each bench but the last ends
    held = [cores]
    lock = threading.Lock()

    def on_line(line):
        if any(line.startswith(f"{bench} {doubled(corner)}:") for bench in benches):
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
                           r[2] not in ("call_cpu_s", "run")), FIELDS)


def update_results(path, records, names, order):
    """Replaces the records of the (corner, bench) names in the results file. The file is read again under a lock,
    so that two sweeps over different benches or corners can share it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    folder = os.open(path.parent, os.O_RDONLY)
    try:
        fcntl.flock(folder, fcntl.LOCK_EX)
        kept = [r for r in read_results(path) if (r[0], r[1]) not in names]
        write_results(path, kept + records, order)
    finally:
        os.close(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="every bench with cwire doubled, at the three corners")
    parser.add_argument("--benches", help="a part of the sweep, with commas between names")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "wireloads")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--results", type=Path, default=RESULTS)
    args = parser.parse_args(argv)

    config_benches, config_rows, config_corners = read_config()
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
    out.mkdir(parents=True, exist_ok=True)
    config = wire_config(out, [c for c in config_corners if c["name"] in CORNERS])

    # results are rewritten after every call, so a stopped sweep keeps what it finished
    planned = calls([name for name in order if name in chosen], corners)
    slots = Slots(args.jobs)
    lock = threading.Lock()
    fresh, failed = [], []

    def work(corner, benches, cores):
        try:
            records, bad = run_call(config, corner, benches, out, cores, slots, row_bench)
        except Exception as error:
            records, bad = [[corner, "+".join(benches), "call_cpu_s", "", f"did not run: {error}", ""]], True
        with lock:
            names = {(corner, name) for name in benches + ["+".join(benches)]}
            update_results(args.results, records, names, order)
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

    # --corner judges a row at every corner given, so a row held at other corners alone is no miss here
    held = {row["name"]: row.get("corners", CORNERS) for row in config_rows}
    missed = [f"{r[1]} at {r[0]}: {r[2]}, {r[4]}" for r in fresh
              if r[2].startswith("row ") and not r[4].startswith("met") and r[0] in held.get(r[2][4:], CORNERS)]
    cpu = sum(float(r[3]) for r in fresh if r[2] == "call_cpu_s" and r[3])
    print(f"{len(planned)} calls, {cpu:.0f} CPU s; results in {args.results}")
    for line in failed:
        print(f"run failed: {line}")
    for line in missed:
        print(f"row not met: {line}")
    return 1 if failed or missed or len(threads) != len(planned) else 0


if __name__ == "__main__":
    sys.exit(main())
