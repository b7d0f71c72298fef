import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sildual import measure, offsets, spice

REFERENCE_CODE = 16
CLOCK_PERIOD = 250e-12
FIRST_EDGE = 100e-12
EDGE = 15e-12
# the search moves the input a little after each decision, early enough for the preamp to settle before the
# next edge of that phase and late enough for a slow latch near balance to have resolved
WINDOW_START = 120e-12
WINDOW = 40e-12
RATIO = 1.9
LATCH_SPAN = 0.06
LATCH_CYCLES = 10
# the servo's output is bounded so that Newton's first steps cannot drive the inputs beyond the supplies
SERVO_GAIN = 3e3
SERVO_LIMIT = 0.4
# differential half-circuit output resistance of the preamp, 1.24 to 1.38 kohm over the three corners, scaled
# with the preamp from the eightfold design's measured 3.1 to 3.45 kohm, not measured again
PREAMP_OUTPUT = "1.3k"
PHASE = {"s0": 0, "u0": 0, "l0": 0, "s1": 1, "u1": 1, "l1": 1}
BIAS_SINK = {"s0": 0, "u0": 1, "l0": 2, "s1": 3, "u1": 4, "l1": 5}


class Pair:
    """One pair's six comparators, its bias and its reference ladder, as the receiver wires them."""

    def __init__(self, seed, label=None, extra=None):
        self.seed = seed
        self.label = label or f"p{seed}"
        self.shifts = {name: offsets.shifts(seed, name) for name in offsets.COMPARATORS}
        for (name, path), volts in (extra or {}).items():
            if path not in self.shifts[name]:
                raise offsets.CircuitError(f"{name} has no device {path}")
            self.shifts[name][path] += volts

    def instance(self, name):
        return f"x{name}{self.label}"


def environment_check(env):
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in need if not env.get(name)]
    if missing:
        raise measure.MeasureError(f"comparators: {', '.join(missing)} not set; run it through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise measure.MeasureError(f"comparators: {env[name]} missing")


def temperature_of(header):
    found = re.findall(r"(?im)^\.temp\s+(\S+)", Path(header).read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"comparators: {header} has {len(found)} .temp lines, expected one")
    return float(found[0])


def header_at(env, folder, temperature):
    """A copy of the corner's header at another temperature."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    changed, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temperature:g}", text)
    if count != 1:
        raise measure.MeasureError(f"comparators: {env['SIGNOFF_HEADER']} has {count} .temp lines, expected one")
    path = Path(folder) / f"header_{temperature:g}.spice"
    path.write_text(changed)
    return path


def results(log, tag, keys):
    """Values echoed as 'tag key value', one for each key and no other."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 3:
            raise measure.MeasureError(f"comparators: garbled result line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise measure.MeasureError(f"comparators: result {line!r} is not a number") from None
        if not np.isfinite(value) or words[1] in found:
            raise measure.MeasureError(f"comparators: result {line!r} is not finite or repeats")
        found[words[1]] = value
    missing = [key for key in keys if key not in found]
    if missing or len(found) != len(keys):
        raise measure.MeasureError(f"comparators: {tag} results missing for {missing[:4]} or unexpected")
    return found


def pair_lines(pair, reference, vdd_node):
    """Bias and reference ladder of one pair; the ladder's code is 0 or 16."""
    p = pair.label
    high = vdd_node if reference else "0"
    return [f"Iref{p} vdd iref{p} 20u",
            f"Xbias{p} vdd 0 iref{p} " + " ".join(f"ib{p}_{k}" for k in range(8)) + " bias",
            f"Xref{p} vdd 0 vcm ib{p}_7 0 0 0 0 {high} vrefp{p} vrefn{p} refladder"]


def reference_nets(pair, name):
    p = pair.label
    return {"s": "vcm vcm", "u": f"vrefp{p} vrefn{p}", "l": f"vrefn{p} vrefp{p}"}[name[0]]


def trim_nets(code, high):
    magnitude = abs(int(code))
    if magnitude > 63:
        raise ValueError(f"trim code {code} out of range")
    bits = [high if magnitude >> bit & 1 else "0" for bit in range(6)]
    return bits + [high if code > 0 else "0"]


def pulses(start, count):
    times, values = [0.0], ["0"]
    for n in range(count):
        rise = start + n * CLOCK_PERIOD
        fall = rise + CLOCK_PERIOD / 2
        times += [rise, rise + EDGE, fall, fall + EDGE]
        values += ["0", "{vdd}", "{vdd}", "0"]
    return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in zip(times, values)) + ")"


def clock_lines(pair, cycles):
    """Each phase's clock from the bench through two kit inverters, low until its first edge."""
    lines = []
    for phase in (0, 1):
        start = FIRST_EDGE + phase * CLOCK_PERIOD / 2
        p = pair.label
        lines += [f"Vck{phase}{p} cks{phase}{p} 0 {pulses(start, cycles + 1)}",
                  f"Xck{phase}a{p} 0 vddck cks{phase}{p} ckn{phase}{p} INVx2_ASAP7_75t_R",
                  f"Xck{phase}b{p} 0 vddck ckn{phase}{p} ck{phase}{p} INVx4_ASAP7_75t_R"]
    return lines


def search_control(keys, starts, first_step, cycles, vdd):
    """A successive approximation run by ngspice between stops of one transient.

    After each decision the input of that comparator moves by a step against the decision, the steps falling
    by RATIO a cycle, which leaves some redundancy against a decision taken before the input had settled.
    """
    lines = [f"alter Vd{x} dc = {starts[x]:.6e}" for x, _ in keys]
    lines += [f"let vd{x} = {starts[x]:.6e}" for x, _ in keys]
    stop = FIRST_EDGE + (cycles + 0.25) * CLOCK_PERIOD
    for n in range(cycles):
        size = first_step / RATIO**n
        for phase in (0, 1):
            at = FIRST_EDGE + n * CLOCK_PERIOD + phase * CLOCK_PERIOD / 2 + WINDOW_START
            lines += ["delete all", f"stop when time > {at:.6e}"]
            lines.append(f"tran 1p {stop:.6e} 0 2p" if n == 0 and phase == 0 else "resume")
            lines.append("let last = length(time) - 1")
            for x, key_phase in keys:
                if key_phase != phase:
                    continue
                lines += [f"if v(q{x})[last] gt {vdd / 2:.6g}", f"  let vd{x} = vd{x} - {size:.6e}", "else",
                          f"  let vd{x} = vd{x} + {size:.6e}", "end", f"alter Vd{x} dc = $&vd{x}"]
    lines += ["delete all", "resume"]
    lines += [f"echo found {x} $&vd{x}" for x, _ in keys]
    return lines


def latch_deck(header, netlist, pairs, vdd, cycles, first_step):
    """The latches alone, each fed like its preamp feeds it, searched for the input that balances them.

    The inputs sit at the output common mode of a preamp without mismatch, through the preamp's output
    resistance.
    """
    lines = ["* latch thresholds", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vclock vddck 0 {vdd}", "Vcm vcm 0 {0.4*vdd}", "Inominal ibnominal 0 20u",
             "Xnominal vdd 0 vcm vcm vcm vcm 0 vcm nominalp nominaln ibnominal 0 0 0 0 0 0 0 preamp",
             "Bcommon common 0 V = (v(nominalp) + v(nominaln))/2"]
    keys = []
    for pair in pairs:
        lines += clock_lines(pair, cycles)
        for name in offsets.COMPARATORS:
            x = pair.instance(name)
            keys.append((x, PHASE[name]))
            lines += [f"Vd{x} d{x} 0 dc 0",
                      f"Ep{x} sp{x} common d{x} 0 0.5",
                      f"En{x} sn{x} common d{x} 0 -0.5",
                      f"Rp{x} sp{x} inp{x} {PREAMP_OUTPUT}",
                      f"Rn{x} sn{x} inn{x} {PREAMP_OUTPUT}",
                      f"{x} vdd 0 inp{x} inn{x} ck{PHASE[name]}{pair.label} q{x} qb{x} latch"]
    lines += [".options klu", ".control"]
    for pair in pairs:
        for name in offsets.COMPARATORS:
            lines += offsets.format_lines({path[len("xlatch."):]: volts for path, volts in pair.shifts[name].items()
                                           if path.startswith("xlatch.")}, pair.instance(name))
    lines += search_control(keys, {x: 0.0 for x, _ in keys}, first_step, cycles, vdd)
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def comparator_deck(header, netlist, pairs, vdd, cycles, first_step, reference, codes, starts):
    """Whole comparators with their bias and ladder as the receiver wires them, searched for their trip points."""
    lines = ["* comparator trip points", f".include {header}", f".include {netlist}",
             f".include {offsets.CIRCUITS / 'comparator.sp'}",
             "Vdd vdd 0 {vdd}", "Vhigh high 0 {vdd}", "Vclock vddck 0 {vdd}", "Vcm vcm 0 {0.4*vdd}",
             "Vzero zero 0 0"]
    keys = []
    for pair in pairs:
        lines += pair_lines(pair, reference, "high") + clock_lines(pair, cycles)
        for name in offsets.COMPARATORS:
            x = pair.instance(name)
            keys.append((x, PHASE[name]))
            trims = " ".join(trim_nets(codes[pair.label, name], "high"))
            lines += [f"Vd{x} d{x} 0 dc 0",
                      f"Ep{x} sp{x} vcm d{x} 0 0.5",
                      f"En{x} sn{x} vcm d{x} 0 -0.5",
                      f"Rp{x} sp{x} p{x} 50",
                      f"Rn{x} sn{x} n{x} 50",
                      f"{x} vdd 0 p{x} n{x} {reference_nets(pair, name)} zero vcm ck{PHASE[name]}{pair.label} "
                      f"ib{pair.label}_{BIAS_SINK[name]} {trims} q{x} qb{x} comparator"]
    lines += [".options klu", ".control"]
    for pair in pairs:
        for name in offsets.COMPARATORS:
            lines += offsets.format_lines(pair.shifts[name], pair.instance(name))
    lines += search_control(keys, {pair.instance(n): starts[pair.label, n] for pair in pairs
                                   for n in offsets.COMPARATORS}, first_step, cycles, vdd)
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def search(deck_for, env, folder, name, pairs, span, cycles, starts=None):
    """Balance points (V) found by a deck of deck_for(first_step), each within starts +- span.

    A point found at the edge of its span is refused.
    """
    first_step = span * (RATIO - 1) / RATIO
    log, cpu = spice.run(deck_for(first_step), folder, name)
    keys = [pair.instance(n) for pair in pairs for n in offsets.COMPARATORS]
    values = results(log, "found", keys)
    last_step = first_step / RATIO**(cycles - 1)
    found = {}
    for pair in pairs:
        for n in offsets.COMPARATORS:
            value = values[pair.instance(n)]
            centre = starts[pair.label, n] if starts else 0.0
            if abs(value - centre) > span - 2 * last_step:
                raise measure.MeasureError(f"comparators: {pair.label} {n} balances at {1e3 * value:.1f} mV, "
                                           f"at the edge of its search around {1e3 * centre:.1f} mV")
            found[pair.label, n] = value
    return found, cpu


STATE_CODES = (0, 63, -63)
UNITS = ("nu0", "nu1", "nu2", "nv1", "nv2", "nv3", "nv4", "nv5", "nv6", "nv7")


def units_on(code):
    magnitude = abs(code)
    count = magnitude >> 3
    return [magnitude >> bit & 1 for bit in range(3)] + [int(k < count) for k in range(7)]


def state_copies(pair):
    """(pair, comparator, reference code, trim code, instance) of every preamp copy of a pair's states."""
    return [(pair, name, reference, code, f"x{name}r{reference}c{'m' if code < 0 else ''}{abs(code)}")
            for name in offsets.COMPARATORS for reference in ((0,) if name[0] == "s" else (0, REFERENCE_CODE))
            for code in STATE_CODES]


def owner(node, names):
    """The copy among names that a node belongs to, or None for a node that they share."""
    for x in names:
        if re.search(rf"{x}(\.|$)", node):
            return x
    return None


def state_deck(header, netlist, pair, latch, start=None, only=None):
    """A pair's preamps at codes 0, +63 and -63 (and at reference code 16 for u and l) solved in one operating point.

    A servo on each copy's input holds the preamp's output at its latch's threshold, so the input is the whole
    comparator's trip point at that code. The copies at full scale also give the current of every trim unit.
    Node names carry no pair label, so that a solution at another temperature can start the operating point
    through nodesets. With only (a copy's instance), the deck holds that copy and the reference ladders.
    """
    lines = ["* comparator trim states", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vhigh high 0 {vdd}", "Vcm vcm 0 {0.4*vdd}", "Vzero zero 0 0"]
    every = state_copies(pair)
    copies = [copy for copy in every if only in (None, copy[4])]
    for reference in (0, REFERENCE_CODE):
        lines += [f"Iladderr{reference} ladderr{reference} 0 20u",
                  f"Xrefr{reference} vdd 0 vcm ladderr{reference} 0 0 0 0 {'high' if reference else '0'} "
                  f"vrefpr{reference} vrefnr{reference} refladder"]
    for pair, name, reference, code, x in copies:
        refs = {"s": "vcm vcm", "u": f"vrefpr{reference} vrefnr{reference}",
                "l": f"vrefnr{reference} vrefpr{reference}"}[name[0]]
        trims = " ".join(trim_nets(code, "high"))
        lines += [f"Bs{x} d{x} 0 V = {SERVO_LIMIT}*tanh({SERVO_GAIN / SERVO_LIMIT:g}*("
                  f"{latch[pair.label, name]:.6e} - v(op{x}) + v(on{x})))",
                  f"Ep{x} p{x} vcm d{x} 0 0.5",
                  f"En{x} n{x} vcm d{x} 0 -0.5",
                  f"Ib{x} ib{x} 0 20u",
                  f"{x} vdd 0 p{x} n{x} {refs} zero vcm op{x} on{x} ib{x} {trims} preamp"]
    names = [copy[4] for copy in every]
    # a servo's output is set by its source, and KLU cannot take a nodeset there
    servo = {f"d{x}" for x in names}
    lines += [f".nodeset v({node})={volts:.10e}" for node, volts in (start or {}).items()
              if node not in servo and owner(node, names) in (None, only)]
    # KLU loses some single copies at -20 C that the default sparse solver finds in seconds, and some of those
    # need more than the default 100 Newton iterations (ss at -20 C with the wire loads doubled)
    lines += ([".options klu"] if only is None else [".options itl1=1000"]) + [".control"]
    for pair, name, reference, code, x in copies:
        lines += offsets.format_lines({path[len("xpre."):]: volts for path, volts in pair.shifts[name].items()
                                       if path.startswith("xpre.")}, x)
    lines.append("op")
    lines += [f"let ladder = v(vrefpr{REFERENCE_CODE}) - v(vrefnr{REFERENCE_CODE})", "echo ladder ladder $&ladder"]
    for pair, name, reference, code, x in copies:
        lines.append(f"echo state {x} $&v(d{x})")
        if code:
            lines += [f"echo unit {x}.{unit} $&@n.{x}.{unit}[ids]" for unit in UNITS]
    lines += ["print all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


FIXED_NODES = {"vdd", "high", "vcm", "zero", "ladder"}


def solution(log):
    """Node voltages of an operating point printed by 'print all', for the nodesets of a later deck."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or "#" in words[0] or words[0] in FIXED_NODES:
            continue
        try:
            found[words[0]] = float(words[2])
        except ValueError:
            continue
    return found


def results_of(log, tag):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 3:
            raise measure.MeasureError(f"comparators: garbled result line {line!r}")
        try:
            found[words[1]] = float(words[2])
        except ValueError:
            raise measure.MeasureError(f"comparators: result {line!r} is not a number") from None
    return found


def table(trip_zero, trip_full, currents_full, sign):
    """Trip points (V) at codes of one sign from the trips at 0 and at full scale and the units' currents.

    The trip point moves with the trim current, which is the sum of the units that a code turns on, so each
    code takes its share of the full-scale move by its units' measured currents.
    """
    currents = np.array(currents_full)
    total = currents.sum()
    if not np.all(currents > 0) or total <= 0:
        raise measure.MeasureError(f"comparators: a trim unit carries no current ({currents})")
    return [trip_zero + (trip_full - trip_zero) * float(np.dot(units_on(sign * m), currents)) / total
            for m in range(64)]


WARM = 25


def operating_point(deck_for, names, header, warm, folder, name, start=None, direct=True):
    """A pair's states; deck_for(header, start, only) gives a deck, names are the copies' instances.

    The whole pair is solved from nothing under KLU. Where gmin stepping fails (at -20 C), the pair is solved so
    at WARM degrees (header warm) for a start. From a start, a solution at another temperature, each copy is
    solved in a deck of its own with the default sparse solver, from the start's nodesets and else from
    nothing, because KLU and nodesets on the whole pair both fail at -20 C. Without direct, the whole pair is
    not tried at header. Returns the log, the CPU seconds and whether the pair was split.
    """
    cpu = 0.0

    def attempt(text, label):
        nonlocal cpu
        try:
            log, spent = spice.run(text, folder, label)
        except measure.MeasureError as error:
            cpu += error.args[1] if len(error.args) > 1 else 0.0
            return None, str(error.args[0])
        cpu += spent
        return log, ""

    if not start:
        failure = "operating point"
        if direct:
            log, failure = attempt(deck_for(header, None, None), name)
            if log is not None:
                return log, cpu, False
        if "operating point" not in failure:
            raise measure.MeasureError(failure, cpu)
        log, failure = attempt(deck_for(warm, None, None), f"{name}_warm")
        if log is not None:
            start = solution(log)
    logs = []
    for x in names:
        log, failure = attempt(deck_for(header, start, x), f"{name}_{x}_nodesets") if start else (None, "")
        if log is None:
            log, again = attempt(deck_for(header, None, x), f"{name}_{x}")
            if log is None:
                raise measure.MeasureError("; ".join(reason for reason in (failure, again) if reason), cpu)
        logs.append(log)
    return "\n".join(logs), cpu, True


def latch_shifts(pair):
    return tuple((name, path, volts) for name in offsets.COMPARATORS
                 for path, volts in sorted(pair.shifts[name].items()) if path.startswith("xlatch."))


def trip_tables(env, folder, pairs, header=None, starts=None):
    """Trip points of every comparator of the pairs over all trim codes, mV, at reference codes 0 and 16.

    A transient search of the latches gives each latch's threshold at its input. One operating point then
    holds each preamp's output at that threshold at codes 0, +63 and -63, which gives the whole comparator's
    trip point there and the current of each trim unit, and the codes between take their share by current.

    Returns the tables, the CPU seconds and each pair's states solution (node: volts) by label. Given in
    starts, a pair's solution at another temperature starts its operating point from nodesets.
    """
    header = header or env["SIGNOFF_HEADER"]
    vdd = float(env["SIGNOFF_VDD"])
    # a pair whose latches carry the same shifts as an earlier pair's (a forced offset in a preamp) shares them
    distinct = {}
    for pair in pairs:
        distinct.setdefault(latch_shifts(pair), pair)
    searched = list(distinct.values())
    latch, cpu = search(lambda step: latch_deck(header, env["SIGNOFF_NETLIST"], searched, vdd, LATCH_CYCLES, step),
                        env, folder, "latches", searched, LATCH_SPAN, LATCH_CYCLES)
    latch = {(pair.label, name): latch[distinct[latch_shifts(pair)].label, name]
             for pair in pairs for name in offsets.COMPARATORS}
    # One operating point a pair, because gmin stepping takes many more iterations on one large deck. Another
    # seed's solution is no start: its servos sit millivolts apart and saturate, and gmin stepping runs anyway.
    # below WARM the whole pair is not tried from nothing: at -20 C that failed after 708 CPU s at fast
    warm = header_at(env, folder, WARM)
    direct = temperature_of(header) >= WARM

    # the pairs side by side, each trying the whole pair first above WARM whatever another pair needed
    def solve(pair):
        deck_for = lambda at, start, only: state_deck(at, env["SIGNOFF_NETLIST"], pair, latch, start, only)
        return operating_point(deck_for, [x for *_, x in state_copies(pair)], header, warm, folder,
                               f"states_{pair.label}", (starts or {}).get(pair.label), direct)

    with ThreadPoolExecutor(max_workers=len(pairs)) as pool:
        solved = list(pool.map(solve, pairs))

    states, currents, ladders, copies, solutions = {}, {}, {}, [], {}
    for pair, (log, spent, _) in zip(pairs, solved):
        pair_copies = state_copies(pair)
        cpu += spent
        solutions[pair.label] = solution(log)
        copies += pair_copies
        states |= {(pair.label, x): value for x, value in results_of(log, "state").items()}
        currents |= {(pair.label, x): value for x, value in results_of(log, "unit").items()}
        ladders |= {pair.label: value for value in results_of(log, "ladder").values()}
    trips = {}
    for pair, name, reference, code, x in copies:
        if (pair.label, x) not in states:
            raise measure.MeasureError(f"comparators: no trip point for {x} of {pair.label}")
        if abs(states[pair.label, x]) > 0.98 * SERVO_LIMIT:
            raise measure.MeasureError(f"comparators: {x} of {pair.label} has no trip point within the servo's range")
        trips[pair.label, name, reference, code] = states[pair.label, x]
        if code:
            unit = [currents.get((pair.label, f"{x}.{u}")) for u in UNITS]
            if None in unit:
                raise measure.MeasureError(f"comparators: unit currents of {x} of {pair.label} missing")
            trips[pair.label, name, reference, code, "units"] = [abs(value) for value in unit]
    tables = {}
    for pair in pairs:
        for name in offsets.COMPARATORS:
            if pair.label not in ladders:
                raise measure.MeasureError(f"comparators: no reference of {pair.label} at code {REFERENCE_CODE}")
            entry = {"latch_mv": 1e3 * latch[pair.label, name], "reference_mv": 1e3 * ladders[pair.label]}
            for reference, key in ((0, "trip_ref0_mv"), (REFERENCE_CODE, "trip_ref16_mv")):
                if name[0] == "s" and reference:
                    entry[key] = entry["trip_ref0_mv"]
                    continue
                at = lambda code: trips[pair.label, name, reference, code]
                low = table(at(0), at(-63), trips[pair.label, name, reference, -63, "units"], -1)
                high = table(at(0), at(63), trips[pair.label, name, reference, 63, "units"], 1)
                entry[key] = [1e3 * value for value in low[:0:-1] + high]
            tables[pair.label, name] = entry
    return tables, cpu, solutions


def characterise(env, seeds, folder):
    environment_check(env)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pairs = [Pair(seed) for seed in seeds]
    tables, _, _ = trip_tables(env, folder, pairs)
    return {pair.seed: {n: {key: tables[pair.label, n][key] for key in ("trip_ref0_mv", "trip_ref16_mv")}
                        for n in offsets.COMPARATORS} for pair in pairs}


def sar(decide, votes):
    """The offset calibration's successive approximation, as the logic runs it, on decide(code) -> 0 or 1.

    Returns the code and whether the comparator was left at full scale with one-sided decisions.
    """
    if votes < 1:
        raise ValueError("at least one vote")

    def majority(code):
        ones = 0
        for _ in range(votes):
            decision = decide(code)
            if decision not in (0, 1):
                raise ValueError(f"decision {decision!r} is not 0 or 1")
            ones += decision
        return int(2 * ones > votes)

    first = majority(0)
    sign = 1 if first else -1
    magnitude = 0
    for bit in range(5, -1, -1):
        trial = magnitude | 1 << bit
        if majority(sign * trial) == first:
            magnitude = trial
    return sign * magnitude, magnitude == 63
