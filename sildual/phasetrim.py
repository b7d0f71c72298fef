import math
import os
import re
import sys
from pathlib import Path

from sildual import measure, model, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/clktrim.sp"
TABLE = "clktrim_table.txt"
CODES = 64
REST = model.rest_code(ROOT / "rtl/sildual_pkg.sv")
FIGURES = ("step_ps", "range_low_ps", "range_high_ps", "range_ps", "monotonic_ok", "rest_delay_ps")


def read_table(path):
    """The 64 delays of a clktrim run, ps, less the delay at the rest code."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: trim table missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) != CODES:
        raise measure.MeasureError(f"{path}: {len(rows)} rows, expected {CODES}")
    delays = []
    for code, row in enumerate(rows):
        if len(row) != 2:
            raise measure.MeasureError(f"{path}, row {code + 1}: {len(row)} fields, expected code and delay")
        try:
            index, delay = float(row[0]), float(row[1])
        except ValueError:
            raise measure.MeasureError(f"{path}, row {code + 1}: {' '.join(row)!r} is not two numbers") from None
        if index != code:
            raise measure.MeasureError(f"{path}, row {code + 1}: code {index:g}, expected {code}")
        if not math.isfinite(delay) or delay <= 0:
            raise measure.MeasureError(f"{path}, code {code}: delay {row[1]} ps is not a positive number")
        delays.append(delay)
    for code in range(1, CODES):
        if delays[code] <= delays[code - 1]:
            raise measure.MeasureError(f"{path}: delay falls from code {code - 1} ({delays[code - 1]:.3f} ps) "
                                       f"to code {code} ({delays[code]:.3f} ps)")
    return [delay - delays[REST] for delay in delays]


def code_ports(code, high, low="0"):
    """Levels of clktrim's p0..p5 for a code, p0 the least significant."""
    if not 0 <= code < CODES:
        raise measure.MeasureError(f"phase trim: code {code} is not one of 0 to {CODES - 1}")
    return [high if (code >> bit) & 1 else low for bit in range(6)]


def deck_text(env):
    """The clktrim bench on the corner's header and cells, as signoff runs it."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in env or not Path(env[name]).is_file():
            raise measure.MeasureError(f"phase trim: {name} missing")
    title, body = DECK.read_text().split("\n", 1)
    return "\n".join([title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", body])


def table(env, folder):
    """Runs the clktrim bench at the corner of env in folder and returns the receive clock path's delay at
    each code less its delay at the rest code, ps, code 0 first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / TABLE).unlink(missing_ok=True)
    spice.run(deck_text(env), folder, "clktrim")
    return read_table(folder / TABLE)


def figures(log):
    """The figures that the deck printed, each exactly once."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise measure.MeasureError(f"clktrim printed {len(values)} values of {name}, expected one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise measure.MeasureError(f"clktrim printed {name} = {values[0]!r}") from None
        if not math.isfinite(found[name]):
            raise measure.MeasureError(f"clktrim printed {name} = {values[0]}, not a finite number")
    return found


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise measure.MeasureError("phase trim: SIGNOFF_DIR missing")
        log, _ = spice.run(deck_text(os.environ), Path(os.environ["SIGNOFF_DIR"]), "clktrim")
        found = figures(log)
    except measure.MeasureError as error:
        print(f"clktrim: {error.args[0]}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
