import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sildual.toml"
OUTPUT = ROOT / "doc" / "datasheet_results.rst"
ENERGY_OUTPUT = ROOT / "doc" / "datasheet_energy.rst"
README = ROOT / "README.md"

COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlist"}
BEGIN = "<!-- begin of the results that doc/datasheet.py writes -->"
END = "<!-- end of the results that doc/datasheet.py writes -->"

# table of each bench, in the order of the datasheet
GROUPS = [
    ("lane", "Lane, transistors"),
    ("model", "Model and training"),
    ("mismatch", "Comparator mismatch"),
    ("blocks", "Blocks"),
    ("logic", "Logic"),
    ("flow", "Routed logic"),
]

# short names of the figures; a figure missing here is shown by its row's description
FIGURES = {
    "lane.errors": "bit errors, A and B",
    "lane.symbols": "PRBS7 compared",
    "lane.sign_eye_mv": "sign eye height",
    "lane.mag_eye_mv": "magnitude eye height",
    "lane.mag_eye_width_ui": "magnitude eye width at zero height",
    "lane.sampling_offset_ui": "sampling instant from the magnitude eye's centre",
    "lane.energy_pj_per_bit": "energy, one pair with its own clock pair, both dies",
    "lane.model_agreement_pct": "model's magnitude eye against the transistors'",
    "model.cal_word_clocks": "training time of eight pairs, from reset to mission",
    "model.mag_margin_1e12_mv": "magnitude margin at 1e-12, estimate",
    "model.noise_mv": "comparator noise, worst, input-referred, latch included",
    "mismatch.raw_offset_sigma_mv": "raw offset sigma",
    "mismatch.offset_after_trim_mv": "worst offset after trim",
    "mismatch.trim_step_mv": "largest trim step",
    "mismatch.trim_range_mv": "trim range, smaller side",
    "mismatch.cross_temperature_offset_mv": "offset trimmed at one temperature extreme, used at the other",
    "driver.level_ratio": "driver, inner-to-outer level ratio at the far end",
    "driver.en_low_mv": "driver, line with en low",
    "driver.settle_sum_mv": "driver, outer level's error after a B step, summed from 2 to 64 UI",
    "preamp.gain": "preamp, gain",
    "preamp.gm_ratio": "preamp, gm at ±180 mV over gm at zero",
    "preamp.tail_v": "preamp, tail voltage at the highest common mode",
    "preamp.recovery_ps": "preamp, recovery of D1 from a −3 to a +3, to half its settled output",
    "comparator.decisions_ok": "comparator, decisions at 4 GHz all right",
    "clocks.delay_match_ps": "clkrep less clkbuf delay, trims at their rest code",
    "clktrim.step_ps": "sampling-phase trim, largest step",
    "clktrim.range_ps": "sampling-phase trim, smaller half range",
    "clktrim.monotonic_ok": "sampling-phase trim, delay rises with every code",
    "refladder.vref_c0_mv": "reference at code 0",
    "serialiser.ser_ok": "serialiser, order of the serial stream",
    "serialiser.eye_width_ui": "serialiser, narrowest symbol at its output",
    "clkdiv2.div_ok": "divider, divides and resets cleanly",
    "deserialiser.des_ok": "deserialiser, order and decode",
    "deserialiser.mode_ok": "deserialiser, D1 and D2 modes",
    "logic.failures": "failed checks of the logic bench",
    "logic.unknown_outputs": "outputs unknown after reset",
    "flow.setup_slack_ps": "worst setup slack, slow and fast with 5 % derate",
    "flow.hold_slack_ps": "worst hold slack, slow and fast with 5 % derate",
    "flow.route_violations": "violations after detailed routing",
    "phaseends.wrong_min": "phase search ends, fewest wrong sign decisions at the largest step",
}
ORDER = {figure: rank for rank, figure in enumerate(FIGURES)}

# figures that the benches print beside their rows, read from each run's log
PRINTED = {
    "model": [
        ("noise_sign_mv", "comparator noise, sign decision, input-referred (mV rms)", "schematic, .noise"),
        ("noise_magnitude_mv", "comparator noise, magnitude decisions, input-referred (mV rms)", "schematic, .noise"),
        ("jitter_ps_rms", "clock jitter (ps rms)", "schematic, .noise"),
        ("mag_margin_1e12_mv", "magnitude margin at 1e-12, estimate (mV)"),
        ("sign_margin_1e12_mv", "sign margin at 1e-12, estimate (mV)"),
        ("model_sign_eye_mv", "sign eye, worst case (mV)"),
        ("model_mag_eye_mv", "magnitude eye, worst case (mV)"),
        ("model_mag_eye_width_ui", "magnitude eye width at zero height (UI)"),
        ("line_sign_eye_mv", "sign eye on the line at the decision eye's instant (mV)"),
        ("decision_sign_eye_mv", "sign eye as the latch sees it (mV)", "model's patterns into schematic comparators"),
        ("line_d1_eye_mv", "D1 eye on the line at the decision eye's instant (mV)"),
        ("decision_d1_eye_mv", "D1 eye as the latch sees it (mV)", "model's patterns into schematic comparators"),
        ("line_d2_eye_mv", "D2 eye on the line at the decision eye's instant (mV)"),
        ("decision_d2_eye_mv", "D2 eye as the latch sees it (mV)", "model's patterns into schematic comparators"),
        ("pulse_spacing_ui", "pulse deck's spacing between events (UI)"),
        ("pulse_window_ui", "pulse window after the launch (UI)"),
        ("pulse_remaining_mv", "largest estimated remainder past the window (mV)"),
        ("pulse_peak_inner_ui", "inner A pulse's peak after its launch (UI)"),
        ("pulse_peak_outer_ui", "outer A pulse's peak after its launch (UI)"),
        ("settled_half_mv", "worst magnitude decision, settled half-level (mV)"),
        ("loss_main_mv", "worst magnitude decision, main cursor's shortfall (mV)"),
        ("loss_pre_mv", "worst magnitude decision, pre-cursors (mV)"),
        ("loss_post_mv", "worst magnitude decision, post-cursors (mV)"),
        ("loss_crosstalk_mv", "worst magnitude decision, crosstalk (mV)"),
        ("loss_offset_mv", "worst magnitude decision, threshold off the settled middle (mV)"),
        ("loss_latch_mv", "worst magnitude decision, latch against the line (mV)"),
        ("loss_noise_mv", "worst magnitude decision, noise and jitter at 7.03 sigma (mV)"),
    ],
    "lane": [
        ("model_mag_eye_mv", "magnitude eye on the lane's symbols, model (mV)", "model on schematic pulses"),
        ("lane_mag_eye_on_model_symbols_mv", "magnitude eye on the same symbols, transistors (mV)"),
        ("cpu_s", "transistor lane, ngspice CPU time (s)"),
    ],
    "mismatch": [
        ("clock_duty_error_ps", "clock receiver's duty error, worst seed (ps)"),
    ],
    "driver": [
        ("lvl_p3_mv", "level +3 at the far end (mV)"),
        ("lvl_p1_mv", "level +1 at the far end (mV)"),
        ("lvl_m1_mv", "level −1 at the far end (mV)"),
        ("lvl_m3_mv", "level −3 at the far end (mV)"),
        ("cm_v", "common mode at the termination (V)"),
        ("idd_ma", "supply current (mA)"),
        ("tx_cm_share", "centre node over vdd"),
        ("settle_2ui_mv", "outer level's error 2 UI after a B step (mV)"),
        ("settle_8ui_mv", "outer level's error 8 UI after a B step (mV)"),
        ("inner_settle_sum_mv", "inner level's error after the step back, summed from 2 to 64 UI (mV)"),
        ("flip_peak_skew_ui", "inner A flip's pulse peak less the outer one's (UI)"),
        ("clock_idd_ma", "supply current on the clock pattern, the clock pair's own cell with A at 4 GHz (mA)"),
    ],
    "preamp": [
        ("bw_ghz", "bandwidth (GHz)"),
        ("idd_ua", "supply current (µA)"),
        ("trim_step_mv", "trim step, no mismatch (mV)"),
        ("trim_range_mv", "trim range, no mismatch (mV)"),
    ],
    "comparator": [
        ("tcq_2mv_ps", "clock to q, 2 mV in (ps)"),
        ("e_fj", "energy a decision, preamp and latch (fJ)"),
    ],
    "clocks": [
        ("clkbuf_delay_ps", "clkbuf delay, trim at its rest code (ps)"),
        ("clkrep_delay_ps", "clkrep delay, trim at its rest code (ps)"),
        ("duty_pct", "ck duty (%)"),
    ],
    "clktrim": [
        ("range_low_ps", "half range below the rest code (ps)"),
        ("range_high_ps", "half range above the rest code (ps)"),
        ("rest_delay_ps", "receive clock path delay at the rest code (ps)"),
    ],
    "refladder": [
        ("vref_c16_mv", "reference at code 16 (mV)"),
        ("vref_c31_mv", "reference at code 31 (mV)"),
    ],
    "serialiser": [
        ("tck_out_ps", "ck4 to out (ps)"),
        ("setup_ps", "setup of its capture latch before ck2 falls (ps)"),
    ],
    "clkdiv2": [
        ("tcq_ps", "clock to q (ps)"),
    ],
    "deserialiser": [
        ("ck2q_max_ps", "ck2 to output, max (ps)"),
        ("setup_ps", "margin before the logic's capture (ps)"),
        ("hold_ps", "margin after the logic's capture (ps)"),
    ],
    "flow": [
        ("tx_cells", "transmitter logic, cells"),
        ("tx_area_um2", "transmitter logic, cell area (µm²)"),
        ("rx_pair_cells", "receiver's pair block, cells (placed eight times)"),
        ("rx_pair_area_um2", "receiver's pair block, cell area (µm²)"),
        ("rx_cells", "receiver logic, cells, outside its pair blocks"),
        ("rx_area_um2", "receiver logic, cell area (µm²), outside its pair blocks"),
    ],
}
PRINTED_SOURCES = {"model": "model on schematic pulses", "flow": "routed logic, OpenROAD flow"}
PRINTED_TITLE = "Figures printed beside the rows"
PRINTED_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# energy of eight pairs that share one clock pair: each input's bench, printed figure, line and basis
PAIRS = 8
PAIR_RATE = 16e9
ENERGY_INPUTS = [
    ("lane", "energy_pj_per_bit", "one pair with its own clock pair, E1 (pJ/bit)", "measured, lane bench, both dies"),
    ("driver", "clock_idd_ma", "clock driver (mA)", "measured, driver bench on the clock pattern"),
    ("serialiser", "idd_ua", "clock serialiser (µA)", "estimate, serialiser bench on PRBS7"),
    ("preamp", "idd_ua", "clock preamp (µA)", "estimate, preamp bench with one latch load"),
]
ENERGY_TITLE = "energy a bit, measured for one pair, estimated for eight"


class DatasheetError(Exception):
    pass


def config_parts(path=CONFIG):
    """A signoff configuration and the files it includes, each read."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration at {path}")
    parts, pending = [], [path]
    while pending:
        part = tomllib.loads(pending.pop(0).read_text())
        if "include" in part:
            included = [part["include"]] if isinstance(part["include"], str) else part["include"]
            pending += [ROOT / name for name in included]
        parts.append(part)
    return parts


def read_config(path=CONFIG):
    """Corners, rows and benches of a signoff configuration and the files it includes."""
    corners, rows, benches = [], [], []
    for part in config_parts(path):
        corners += [corner["name"] for corner in part.get("corner", [])]
        rows += part.get("spec", [])
        benches += part.get("bench", [])
    if not corners or not rows:
        raise DatasheetError(f"{path} names no corner or no row")
    return corners, rows, benches


def supplies(path=CONFIG):
    """{corner: supply in volts} of a signoff configuration."""
    found = {corner["name"]: float(corner["vdd"]) for part in config_parts(path) for corner in part.get("corner", [])
             if "vdd" in corner}
    if not found:
        raise DatasheetError(f"{path} gives no corner a supply")
    return found


def values_path(run):
    run = Path(run)
    if run.is_dir():
        for path in (run / "spec" / "values.csv", run / "values.csv"):
            if path.is_file():
                return path
        raise DatasheetError(f"no spec/values.csv in the run folder {run}")
    if not run.is_file():
        raise DatasheetError(f"no values file at {run}")
    return run


def read_values(run, rows, corners):
    """{(row, where): (value, netlist)} from a run's values.csv, every line checked."""
    path = values_path(run)
    known = {row["name"]: row for row in rows}
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise DatasheetError(f"{path}: the first line is {header}, not the columns {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, start=2):
            where = f"{path}, line {number}"
            if len(fields) != len(COLUMNS):
                raise DatasheetError(f"{where}: {len(fields)} fields, not {len(COLUMNS)}")
            name, place, text, unit, netlist = (field.strip() for field in fields)
            if name not in known:
                raise DatasheetError(f"{where}: row {name!r} is not in the configuration")
            if not place or place.split()[0] not in corners:
                raise DatasheetError(f"{where}: {place!r} starts with no corner of {', '.join(corners)}")
            if not text:
                raise DatasheetError(f"{where}: row {name} at {place} has no figure")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{where}: figure {text!r} of row {name} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{where}: figure {text!r} of row {name} is not finite")
            if unit != known[name].get("unit", ""):
                raise DatasheetError(f"{where}: unit {unit!r} of row {name}, the configuration says "
                                     f"{known[name].get('unit', '')!r}")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{where}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
            if (name, place) in values:
                raise DatasheetError(f"{where}: row {name} at {place} a second time")
            values[(name, place)] = (value, netlist)
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def group_of(figure, benches):
    bench = figure.split(".")[0]
    if bench in ("lane", "model", "mismatch", "logic", "flow"):
        return bench
    if bench in benches and "no_corners" not in benches[bench]:
        return "blocks"
    return bench


def source(figure, netlist):
    """What a figure comes from: the model, the RTL, the routed logic or a netlist."""
    bench = figure.split(".")[0]
    if figure == "lane.model_agreement_pct":
        return f"model against {NETLISTS[netlist]}"
    if bench == "model":
        return f"model on {NETLISTS[netlist]} pulses"
    if bench == "logic":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed logic, OpenROAD flow"
    return NETLISTS[netlist]


def shown(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(row, corners, with_corners=True):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"≥ {row['min']:g}{unit}"
    elif "max" in row:
        text = f"≤ {row['max']:g}{unit}"
    else:
        text = "none"
    held = row.get("corners", corners)
    if with_corners and list(held) != list(corners):
        text += f" at {', '.join(held)}"
    return text + (", stretch" if row.get("stretch") else "")


def limits_of(members, corners, with_corners):
    """The limits of the rows on one figure, leaving out a row held at fewer corners than an equal one."""
    texts = [limit_text(row, corners, with_corners) for row in members]
    everywhere = {limit_text(row, corners, False) for row in members if "corners" not in row}
    kept = [text for row, text in zip(members, texts)
            if "corners" not in row or limit_text(row, corners, False) not in everywhere]
    return "; ".join(dict.fromkeys(kept))


def settings_text(row):
    return " ".join(f"{name}={value:g}" if isinstance(value, (int, float)) else f"{name}={value}"
                    for name, value in sorted(row.get("at", {}).items()))


def lines_of(rows, values, corners, benches, failed=()):
    """Table lines of each group: label, limits, source and a cell a corner, rows on one figure merged."""
    by_bench = {bench["name"]: bench for bench in benches}
    merged = {}
    for row in rows:
        key = (row["figure"], settings_text(row))
        merged.setdefault(key, []).append(row)
    groups = {name: [] for name, _ in GROUPS}
    for (figure, settings), members in merged.items():
        names = {row["name"] for row in members}
        held = {corner for row in members for corner in row.get("corners", corners)}
        found = {}
        for (name, place), (value, netlist) in values.items():
            if name in names:
                found.setdefault(place, set()).add((value, netlist))
        cells, sources = [], set()
        for corner in corners:
            here = sorted(place for place in found if place.split()[0] == corner)
            parts = []
            for place in here:
                if len(found[place]) > 1:
                    raise DatasheetError(f"rows {', '.join(sorted(names))} disagree at {place}: "
                                         f"{sorted(value for value, _ in found[place])}")
                (value, netlist), = found[place]
                sources.add(source(figure, netlist))
                extra = " ".join(place.split()[1:])
                parts.append(shown(value) + (f" ({extra})" if extra and extra != settings and len(here) > 1 else ""))
            if parts:
                cells.append("; ".join(parts))
            else:
                cells.append(("no figure" if names & set(failed) else "not run") if corner in held else "no row")
        label = FIGURES.get(figure, members[0].get("about", figure))
        if settings:
            label += f", at {settings.replace(' ', ', ')}"
        if members[0].get("unit"):
            label += f" ({members[0]['unit']})"
        group = group_of(figure, by_bench)
        if not sources and group in ("logic", "flow"):
            sources.add(source(figure, "schematic"))
        limits = limits_of(members, corners, not one_corner(group))
        rank = (ORDER.get(figure, len(ORDER)), figure, settings)
        groups.setdefault(group, []).append((rank, [label, limits, ", ".join(sorted(sources)) or "not run", *cells]))
    return {name: [cells for _, cells in sorted(lines)] for name, lines in groups.items()}


def printed_of(path):
    """{name: value} of the "name = value" lines of a bench's log."""
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {match.group(1)} is {match.group(2)!r}, not a number") from None
    return figures


def run_folder(run):
    run = Path(run)
    return run / "spec" if (run / "spec").is_dir() else run.parent if run.is_file() else run


def bench_figures(folder, bench, settings, corner):
    """The figures of one bench at one corner from its logs, a deck's post script included, or None where the
    run has no log of it."""
    logs = ["command.log"] if "command" in settings else ["run.log"] + (["post.log"] if "post" in settings else [])
    paths = [folder / bench / corner / log for log in logs]
    if not paths[0].is_file():
        return None
    figures = {}
    for path in paths:
        if path.is_file():
            figures |= printed_of(path)
    return figures


def missing_cell(figures, name, where, bench, failed_benches):
    """The cell of a figure that a bench's logs lack: "not run" without logs, "no figure" if the bench failed,
    and otherwise an error; None where the figure is there."""
    if figures is None:
        return "not run"
    if name in figures:
        return None
    if bench not in failed_benches:
        raise DatasheetError(f"{where} prints no {name}")
    return "no figure"


def printed_lines(run, corners, benches, failed_benches=()):
    """Lines of the printed figures: "not run" where the bench's log is absent, and an error where the log is
    there without the figure."""
    folder = run_folder(run)
    by_bench = {bench["name"]: bench for bench in benches}
    lines = []
    for bench, names in PRINTED.items():
        places = ["typical"] if "no_corners" in by_bench.get(bench, {}) else corners
        read = {corner: bench_figures(folder, bench, by_bench.get(bench, {}), corner) for corner in places}
        for name, label, *own in names:
            cells = []
            for corner in places:
                missing = missing_cell(read[corner], name, folder / bench / corner, bench, failed_benches)
                cells.append(missing or shown(read[corner][name]))
            if len(places) == 1:
                cells = [cells[0]] + ["no corner"] * (len(corners) - 1)
            lines.append([f"{bench}, {label}", own[0] if own else PRINTED_SOURCES.get(bench, "schematic"), *cells])
    return lines


def energy_lines(run, corners, benches, volts, failed_benches=()):
    """The energy table's lines: its inputs from the bench logs, then Pclock, the clock pair's share of a pair's
    energy and the energy a bit of eight pairs sharing one clock pair, each with its basis and a cell a corner."""
    folder = run_folder(run)
    by_bench = {bench["name"]: bench for bench in benches}
    inputs, lines = {}, []
    for bench, name, label, basis in ENERGY_INPUTS:
        cells = []
        for corner in corners:
            figures = bench_figures(folder, bench, by_bench.get(bench, {}), corner)
            missing = missing_cell(figures, name, folder / bench / corner, bench, failed_benches)
            if missing:
                cells.append(missing)
            else:
                if not math.isfinite(figures[name]) or figures[name] <= 0:
                    raise DatasheetError(f"{folder / bench / corner} prints {name} = {figures[name]}, not a positive number")
                inputs[(bench, corner)] = figures[name]
                cells.append(f"{figures[name]:.3f}" if bench in ("lane", "driver") else f"{figures[name]:.1f}")
        lines.append([label, basis, *cells])

    pclock, share, eight = [], [], []
    for corner in corners:
        if not all((bench, corner) in inputs for bench in ("driver", "serialiser", "preamp")):
            pclock.append("incomplete")
            share.append("incomplete")
            eight.append("incomplete")
            continue
        if corner not in volts:
            raise DatasheetError(f"the configuration gives the {corner} corner no supply")
        driver, serialiser, preamp = (inputs[(bench, corner)] for bench in ("driver", "serialiser", "preamp"))
        power = volts[corner] * (driver * 1e-3 + (serialiser + preamp) * 1e-6)
        part = power / PAIR_RATE * 1e12
        pclock.append(f"{power * 1e3:.3f}")
        share.append(f"{part:.3f}")
        single = inputs.get(("lane", corner))
        eight.append("incomplete" if single is None else f"{single - (PAIRS - 1) / PAIRS * part:.3f}")
    lines.append(["Pclock, the three clock blocks at the corner's supply (mW)", "estimate", *pclock])
    lines.append(["clock pair's share of E1, Pclock over 16 Gb/s (pJ/bit)", "estimate", *share])
    lines.append(["eight pairs sharing one clock pair, E8 (pJ/bit)", "estimate", *eight])
    return lines


def energy_text(lines, corners, run_name, source_name):
    headers = ["Figure", "Basis"] + [corner.capitalize() for corner in corners]
    text = [f".. generated by doc/datasheet.py from {source_name} ({run_name}); do not edit", "",
            f"The figures below come from the bench logs of {run_name}. \"not run\" marks a figure that the run "
            "did not measure, \"no figure\" one whose bench ended without it, and \"incomplete\" a result that "
            "lacks one of them.", ""]
    table = rst_table(headers, lines)
    table[0] = f".. list-table:: {ENERGY_TITLE}"
    return "\n".join(text + table) + "\n"


def one_corner(bench_group):
    return bench_group in ("logic", "flow")


def rst_table(headers, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [headers] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text


def markdown_table(headers, lines):
    text = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    text += ["| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |" for cells in lines]
    return text


def tables(groups, corners, table, heading):
    """Every group's table with its heading, in the datasheet's order."""
    titles = dict(GROUPS)
    text = []
    for name in list(titles) + [name for name in groups if name not in titles]:
        lines = groups.get(name, [])
        if not lines:
            continue
        if one_corner(name):
            headers = ["Figure", "Limit", "Source", "Value"]
            lines = [cells[:3] + [cells[3 + corners.index("typical") if "typical" in corners else 3]] for cells in lines]
        else:
            headers = ["Figure", "Limit", "Source"] + [corner.capitalize() for corner in corners]
        for cells in lines:
            if any(not str(cell).strip() for cell in cells):
                raise DatasheetError(f"a blank cell in the line of {cells[0]}")
        text += heading(titles.get(name, name)) + table(headers, lines) + [""]
    return text


def intro(run_name, corners):
    return (f"Every figure below is a row of the specification from the spec/values.csv of {run_name}, "
            f"at the {', '.join(corners[:-1])} and {corners[-1]} corners. The Source column says whether "
            "it comes from the schematic, an extracted layout, the model (the peak-distortion model fed by "
            "transistor benches at the same corner), the RTL in Icarus or the routed logic of the OpenROAD flow. "
            "No layout of the analog blocks is extracted. The logic's rows have no transistor corner. "
            "\"not run\" marks a row that the run did not measure, \"no figure\" one whose run ended without a "
            "figure, and \"no row\" a corner at which the specification holds no row of that figure.")


def printed_table(printed, corners, table, heading):
    if not printed:
        return []
    headers = ["Figure", "Source"] + [corner.capitalize() for corner in corners]
    note = ("From the same run's bench logs: figures without a row of their own. The logic's flow has no "
            "transistor corner, so its figures stand in the typical column.")
    return heading(PRINTED_TITLE) + [note, ""] + table(headers, printed) + [""]


def rst_text(groups, corners, run_name, source_name, printed=()):
    def heading(title):
        return [title, "~" * len(title), ""]

    text = [f".. generated by doc/datasheet.py from {source_name} ({run_name}); do not edit", "",
            intro(run_name, corners), ""]
    text += tables(groups, corners, rst_table, heading) + printed_table(printed, corners, rst_table, heading)
    return "\n".join(text).rstrip() + "\n"


def markdown_text(groups, corners, run_name, printed=()):
    def heading(title):
        return [f"#### {title}", ""]

    text = [BEGIN, "", "Generated by `doc/datasheet.py` (`make datasheet`); do not edit.", "",
            intro(run_name, corners), ""]
    text += tables(groups, corners, markdown_table, heading) + printed_table(printed, corners, markdown_table, heading)
    return "\n".join(text).rstrip() + "\n\n" + END


def replace_between(text, block, where):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise DatasheetError(f"{where} must hold the marker lines {BEGIN} and {END} once each")
    start, stop = text.index(BEGIN), text.index(END)
    if stop < start:
        raise DatasheetError(f"{where}: the end marker comes before the begin marker")
    return text[:start] + block + text[stop + len(END):]


def failed_rows(run):
    """Rows whose runs gave no figure, from the run's report.json where it has one (a signoff run's folder)."""
    run = Path(run)
    report = run / "report.json" if run.is_dir() else None
    if not report or not report.is_file():
        return set()
    try:
        items = json.loads(report.read_text())["checks"]["spec"]["items"]
        return {item["name"] for item in items if item["status"] == "error"}
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report} holds no spec check's items: {error!r}") from None


def write(run, run_name, output=OUTPUT, readme=README, config=CONFIG, energy=ENERGY_OUTPUT):
    if not run_name.strip():
        raise DatasheetError("the run needs a name, for example \"clean-clone CI run of commit abc1234\"")
    corners, rows, benches = read_config(config)
    values = read_values(run, rows, corners)
    failed = failed_rows(run)
    groups = lines_of(rows, values, corners, benches, failed)
    benches_failed = {row["figure"].split(".")[0] for row in rows if row["name"] in failed}
    printed = printed_lines(run, corners, benches, benches_failed)
    path = values_path(run)
    try:
        source_name = str(path.resolve().relative_to(ROOT))
    except ValueError:
        source_name = path.name if path.parent.name != "spec" else f"{path.parent.parent.name}/spec/{path.name}"
    rst = rst_text(groups, corners, run_name, source_name, printed)
    energy_rst = energy_text(energy_lines(run, corners, benches, supplies(config), benches_failed),
                             corners, run_name, source_name)
    readme_text = None
    if readme:
        readme_text = replace_between(Path(readme).read_text(), markdown_text(groups, corners, run_name, printed), readme)
    Path(output).write_text(rst)
    Path(energy).write_text(energy_rst)
    if readme:
        Path(readme).write_text(readme_text)
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's and the README's results tables from one signoff run")
    parser.add_argument("run", type=Path, help="a signoff run's output folder, or its spec/values.csv")
    parser.add_argument("--run-name", required=True, help="how the run was made, for example "
                        "\"clean-clone CI run of commit abc1234\"")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--energy", type=Path, default=ENERGY_OUTPUT)
    parser.add_argument("--readme", type=Path, default=README)
    parser.add_argument("--no-readme", action="store_true")
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)
    try:
        write(args.run, args.run_name, args.output, None if args.no_readme else args.readme, args.config, args.energy)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
