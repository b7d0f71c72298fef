import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sildual.toml"
RESULTS = ROOT / "doc" / "crossings.csv"
BENCHES = ["driver", "clocks", "clkdiv2", "serialiser", "refladder", "preamp", "comparator", "deserialiser"]

# process, vdd, temperature and passives of each crossing; cwire stays at its estimate
CROSSINGS = {
    "slow_cold": ("ss", 0.665, -20, 0.85, 1.15),
    "fast_hot_low": ("ff", 0.665, 105, 1.15, 0.85),
    "slow_fast_passives": ("ss", 0.665, 105, 1.15, 0.85),
    "fast_slow_passives": ("ff", 0.735, -20, 0.85, 1.15),
}
CWIRE = 0.15e-15
FIELDS = ["crossing", "bench", "item", "value", "status", "run"]


# signoff takes rscale and cscale in --at only from a deck that names them, and here only the cells do.
# Each crossing is therefore a corner of its own, in a configuration that includes the project's.
def corner_config(path, corners):
    """Writes a configuration that includes the project's and adds corners, each (name, process, vdd, temp,
    params)."""
    lines = [f'include = "{CONFIG}"']
    for name, process, vdd, temp, params in corners:
        settings = ", ".join(f"{key} = {value}" for key, value in params.items())
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f"params = {{ {settings} }}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def crossing_config(folder):
    corners = [(name, process, vdd, temp, {"rscale": rscale, "cscale": cscale, "cwire": CWIRE})
               for name, (process, vdd, temp, rscale, cscale) in CROSSINGS.items()]
    return corner_config(folder / "crossings.toml", corners)


# signoff's summary line of the run, "bench crossing: name=value, ..."; None when it printed no figures
def figures_line(output, bench, crossing):
    prefix = f"{bench} {crossing}:"
    for line in output.splitlines():
        if line.startswith(prefix):
            pairs = [item.strip() for item in line[len(prefix):].split(",")]
            matches = [re.fullmatch(r"(\w+)=([-+0-9.eE]+|nan|inf)", pair) for pair in pairs]
            if not all(matches):
                return None
            return [match.groups() for match in matches]
    return None


def row_lines(output):
    rows = []
    for line in output.splitlines():
        match = re.match(r"row (\w+), (.*)$", line)
        if match:
            rows.append(match.groups())
    return rows


# the command's output, exit code and CPU seconds with its children's; each line goes to on_line as it comes
def simulate(command, log, on_line=None, env=None):
    process = subprocess.Popen(command, cwd=ROOT, env=os.environ | (env or {}), stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        lines.append(line)
        if on_line:
            on_line(line)
    _, status, usage = os.wait4(process.pid, 0)
    output = "".join(lines)
    log.write_text(output)
    return output, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


# what is wrong with one bench's run: no figures, or a failed exit with every row met
def run_problems(output, figures, rows, code):
    unmet = [row for row, verdict in rows if not verdict.startswith("met")]
    problems = []
    if not figures:
        problems.append("no figures: " + " / ".join(output.strip().splitlines()[-3:]))
    if code != 0 and not unmet:
        problems.append(f"exit {code} with every row met")
    return problems


def run(config, bench, crossing, out, env=None):
    folder = out / f"{bench}-{crossing}"
    command = ["signoff", "sim", str(config), bench, "--corner", crossing, "--out", str(folder)]
    settings = "".join(f"{name}={value} " for name, value in (env or {}).items())
    shown = f"{settings}signoff sim {Path(config).name if Path(config).is_absolute() else config} {bench} --corner {crossing}"
    output, code, cpu = simulate(command, out / f"{bench}-{crossing}.log", env=env)

    figures = figures_line(output, bench, crossing)
    rows = row_lines(output)
    problems = run_problems(output, figures, rows, code)
    records = [[crossing, bench, "cpu_s", f"{cpu:.0f}", "; ".join(problems) or f"exit {code}", shown]]
    for name, value in figures or []:
        records.append([crossing, bench, name, value, "", shown])
    for row, verdict in rows:
        records.append([crossing, bench, f"row {row}", "", verdict, shown])
    return records, bool(problems)


def read_results(path):
    if not path.is_file():
        return []
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return [row for row in csv.reader(lines)][1:]


def write_table(path, records, note, order, fields=FIELDS):
    records.sort(key=order)
    with path.open("w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(fields)
        writer.writerows(records)


def write_results(path, records):
    order = {name: k for k, name in enumerate(CROSSINGS)}
    benches = {name: k for k, name in enumerate(BENCHES)}
    write_table(path, records, "generated by sildual/crossings.py (make crossings), failures included; do not edit",
                lambda r: (order.get(r[0], 99), benches.get(r[1], 99), r[1], r[2] != "cpu_s"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--results", type=Path, default=RESULTS)
    args = parser.parse_args(argv)

    benches = [name for name in args.benches.split(",") if name]
    crossings = [name for name in args.crossings.split(",") if name]
    unknown = [name for name in crossings if name not in CROSSINGS]
    if unknown or not crossings:
        parser.error(f"unknown or no crossings: {', '.join(unknown)}")
    if not benches:
        parser.error("no benches")
    args.out.mkdir(parents=True, exist_ok=True)
    config = crossing_config(args.out.resolve())

    # results are rewritten after every run, so a stopped sweep keeps what it finished
    jobs = [(bench, crossing) for crossing in crossings for bench in benches]
    kept = read_results(args.results)
    done = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, config, bench, crossing, args.out.resolve()) for bench, crossing in jobs]
        for future in as_completed(futures):
            records, bad = future.result()
            done.append((records[0][1], records[0][0], bad))
            kept = [r for r in kept if (r[0], r[1]) != (records[0][0], records[0][1])] + records
            write_results(args.results, kept)

    fresh = [r for r in kept if (r[1], r[0]) in set(jobs)]

    failed = [f"{bench} at {crossing}" for bench, crossing, bad in done if bad]
    missed = [f"{r[1]} at {r[0]}: {r[2]}, {r[4]}" for r in fresh
              if r[2].startswith("row ") and not r[4].startswith("met")]
    cpu = sum(float(r[3]) for r in fresh if r[2] == "cpu_s")
    print(f"{len(jobs)} runs, {cpu:.0f} CPU s; results in {args.results}")
    for line in failed:
        print(f"run failed: {line}")
    for line in missed:
        print(f"row not met: {line}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
