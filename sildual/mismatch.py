import os
import sys
from pathlib import Path

import numpy as np

from sildual import comparators, measure, offsets, phasetrim, spice

SEEDS = tuple(range(1, 9))
CLOCK_SEEDS = tuple(range(1, 9))
CROSS_SEEDS = (1,)
CHECK_SEED = 1
VOTES = 127
FORCED = 0.050
COLD = -20
HOT = 105
CLOCK_PERIOD = 250e-12
# the forwarded clock's fundamental after the channel: the 180 mV outer level less 2 dB at 4 GHz
CLOCK_AMPLITUDE = 0.143
CLOCK_CYCLES = 6
# The direct check searches 8 mV either side of the table's trip point, to the same last step as 4 mV in 8
# cycles: with the fourfold preamp the tables and the check differ by more than 4 mV at fast.
CHECK_SPAN = 0.008
CHECK_CYCLES = 9


def environment():
    env = dict(os.environ)
    comparators.environment_check(env)
    return env


def target(name, entry, reference):
    """Input (mV) at which a comparator is trimmed: zero at reference code 0, the ladder's +-Vref at code 16."""
    if not reference:
        return 0.0
    return {"s": 0.0, "u": 1.0, "l": -1.0}[name[0]] * entry["reference_mv"]


def trim(table_mv, target_mv):
    """The code that the successive approximation finds on a comparator's trip table, and its flag."""
    return comparators.sar(lambda code: int(table_mv[code + 63] < target_mv), VOTES)


def trimmed(tables):
    """Code, flag and offset after trim (mV) of every comparator at reference codes 0 and 16."""
    found = {}
    for key, entry in tables.items():
        for reference, column in ((0, "trip_ref0_mv"), (comparators.REFERENCE_CODE, "trip_ref16_mv")):
            if key[1][0] == "s" and reference:
                continue
            goal = target(key[1], entry, reference)
            code, flagged = trim(entry[column], goal)
            found[key + (reference,)] = (code, flagged, entry[column][code + 63] - goal)
    return found


def step_and_range(entry):
    """Largest step between neighbouring codes and the smaller side of the range, mV, over both references."""
    step, span = 0.0, np.inf
    for column in ("trip_ref0_mv", "trip_ref16_mv"):
        trip = np.asarray(entry[column])
        if trip.shape != (127,) or not np.all(np.isfinite(trip)):
            raise measure.MeasureError(f"mismatch: a trip table of {len(trip)} codes, expected 127")
        step = max(step, float(np.max(np.abs(np.diff(trip)))))
        span = min(span, trip[126] - trip[63], trip[63] - trip[0])
    return step, float(span)


def figures(tables):
    """The bench's figures from the trip tables of its seeds."""
    raw = [entry["trip_ref0_mv"][63] for entry in tables.values()]
    if len(raw) < 2:
        raise measure.MeasureError("mismatch: fewer than two comparators")
    found = trimmed(tables)
    steps, spans = zip(*(step_and_range(entry) for entry in tables.values()))
    return {"raw_offset_sigma_mv": float(np.std(raw, ddof=1)),
            "offset_after_trim_mv": max(abs(offset) for _, _, offset in found.values()),
            "trim_step_mv": max(steps),
            "trim_range_mv": min(spans),
            "flagged_comparators": sum(flagged for _, flagged, _ in found.values())}, found


def cross_temperature(cold, hot):
    """Worst offset at reference code 0 when a comparator is trimmed at one extreme and used at the other."""
    worst = 0.0
    for trim_at, use_at in ((cold, hot), (hot, cold)):
        for key, entry in trim_at.items():
            code, _ = trim(entry["trip_ref0_mv"], 0.0)
            worst = max(worst, abs(use_at[key]["trip_ref0_mv"][code + 63]))
    return worst


def forced_pair():
    """Seed 1 with 50 mV more threshold on one input device of each comparator, on either side by phase."""
    extra = {}
    for name in offsets.COMPARATORS:
        extra[name, "xpre.nsa" if name.endswith("0") else "xpre.nsb"] = FORCED
    return comparators.Pair(1, label="forced", extra=extra)


def clock_deck(env, seeds):
    """Clock receivers of the seeds: termination, preamp with its reference on vcm and trim at zero, clkbuf and
    the phase trim at its rest code."""
    lines = ["* clock receiver duty", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             "Vdd vdd 0 {vdd}", "Vlatch vddlatch 0 {vdd}", "Vlatchin latchin 0 {0.4*vdd}"]
    half = CLOCK_AMPLITUDE / 2
    for seed in seeds:
        s = f"k{seed}"
        lines += [f"Vp{s} sp{s} 0 SIN({{0.4*vdd}} {half:.6g} 4e9 0 0 0)",
                  f"Vn{s} sn{s} 0 SIN({{0.4*vdd}} {half:.6g} 4e9 0 0 180)",
                  f"Rp{s} sp{s} p{s} 50",
                  f"Rn{s} sn{s} n{s} 50",
                  f"Xterm{s} p{s} n{s} vcm{s} 0 termination",
                  f"Ib{s} ib{s} 0 20u",
                  f"Xpre{s} vdd 0 p{s} n{s} vcm{s} vcm{s} 0 vcm{s} ckp{s} ckn{s} ib{s} 0 0 0 0 0 0 0 preamp",
                  f"Xbuf{s} vdd 0 ckp{s} ckn{s} cki{s} ckib{s} clkbuf",
                  f"Xtrim{s} vdd 0 cki{s} ckib{s} ck{s} ckb{s} {' '.join(phasetrim.code_ports(phasetrim.REST, 'vdd'))} "
                  "clktrim"]
        for k in range(3):
            lines += [f"Xload{s}a{k} vddlatch 0 latchin latchin ck{s} qa{s}{k} qba{s}{k} latch",
                      f"Xload{s}b{k} vddlatch 0 latchin latchin ckb{s} qb{s}{k} qbb{s}{k} latch"]
    stop = CLOCK_CYCLES * CLOCK_PERIOD
    # clkbuf's keepers leave no unique dc solution, so the operating point comes from a short transient with the
    # sources held, and 1 aF on every node carries its first step at the fast corner as in the lane
    lines += [".options klu cshunt=1e-18", ".control", "optran 0 0 0 2p 2n 0"]
    for seed in seeds:
        lines += offsets.alter_lines(seed, offsets.CLOCK, f"xprek{seed}")
    lines += [f"tran 1p {stop:.6e} 0 2p", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata clock.txt " + " ".join(f"v(ckk{seed})" for seed in seeds), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def duty_errors(t, waves, vdd, settle):
    """Each wave's sampling-edge displacement, ps: half the high time's departure from half a period."""
    errors = []
    for wave in waves:
        rises = measure.crossings(t, wave, vdd / 2, "rise")
        falls = measure.crossings(t, wave, vdd / 2, "fall")
        rises = rises[rises > settle]
        if len(rises) < 2:
            raise measure.MeasureError("mismatch: the clock receiver's output does not toggle")
        highs = [falls[(falls > a) & (falls < b)] - a for a, b in zip(rises[:-1], rises[1:])]
        if any(len(high) != 1 for high in highs):
            raise measure.MeasureError("mismatch: the clock receiver's output has runts")
        periods = np.diff(rises)
        high = np.mean([h[0] for h in highs])
        errors.append(1e12 * (high - np.mean(periods) / 2) / 2)
    return errors


def clock_duty(env, folder, seeds):
    deck, stop = clock_deck(env, seeds)
    _, cpu = spice.run(deck, folder, "clock")
    names = [f"v(ckk{seed})" for seed in seeds]
    t, waves = measure.read_wave(Path(folder) / "clock.txt", names, stop)
    return duty_errors(t, [waves[name] for name in names], float(env["SIGNOFF_VDD"]), 3 * CLOCK_PERIOD), cpu


def direct_check(env, folder, pair, tables, found):
    """Largest difference (mV) between a table's trip point at the trimmed code and a direct transient search."""
    worst, cpu = 0.0, 0.0
    vdd = float(env["SIGNOFF_VDD"])
    for reference, column in ((0, "trip_ref0_mv"), (comparators.REFERENCE_CODE, "trip_ref16_mv")):
        codes = {(pair.label, n): found[pair.label, n, 0 if n[0] == "s" else reference][0]
                 for n in offsets.COMPARATORS}
        starts = {key: 1e-3 * tables[key][column][codes[key] + 63] for key in codes}
        direct, spent = comparators.search(
            lambda step: comparators.comparator_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], [pair], vdd,
                                                     CHECK_CYCLES, step, reference, codes, starts),
            env, folder, f"check{reference}", [pair], CHECK_SPAN, CHECK_CYCLES, starts)
        cpu += spent
        worst = max(worst, max(1e3 * abs(direct[key] - starts[key]) for key in codes))
    return worst, cpu


def run(env):
    folder = Path(env["SIGNOFF_DIR"])
    results, cpu = {}, 0.0

    # seeds at the corner, with the forced case beside them for its start at the extremes
    pairs = [comparators.Pair(seed) for seed in SEEDS]
    forced = forced_pair()
    (folder / "seeds").mkdir(exist_ok=True)
    tables, spent, solutions = comparators.trip_tables(env, folder / "seeds", pairs + [forced])
    cpu += spent
    values, found = figures({key: entry for key, entry in tables.items() if key[0] != forced.label})
    results |= values

    # direct transient check of one pair at its trimmed codes
    (folder / "check").mkdir(exist_ok=True)
    check_pair = next(pair for pair in pairs if pair.seed == CHECK_SEED)
    results["table_check_mv"], spent = direct_check(env, folder / "check", check_pair, tables, found)
    cpu += spent

    # trimmed at one temperature extreme, used at the other
    extremes = {}
    for temperature in (COLD, HOT):
        place = folder / f"temperature{temperature:g}"
        place.mkdir(exist_ok=True)
        header = comparators.header_at(env, place, temperature)
        cases = [pair for pair in pairs if pair.seed in CROSS_SEEDS] + [forced]
        extremes[temperature], spent, _ = comparators.trip_tables(env, place, cases, header=str(header),
                                                                  starts=solutions)
        cpu += spent
    results["cross_temperature_offset_mv"] = cross_temperature(extremes[COLD], extremes[HOT])
    results["forced_offset_mv"] = max(abs(extremes[COLD]["forced", n]["trip_ref0_mv"][63])
                                      for n in offsets.COMPARATORS)

    # clock receiver
    (folder / "clock").mkdir(exist_ok=True)
    errors, spent = clock_duty(env, folder / "clock", CLOCK_SEEDS)
    cpu += spent
    results["clock_duty_error_ps"] = max(abs(error) for error in errors)
    results["clock_duty_sigma_ps"] = float(np.std(errors, ddof=1))
    results["cpu_s"] = cpu
    return results


def main():
    try:
        results = run(environment())
    except (measure.MeasureError, offsets.CircuitError) as error:
        print(f"mismatch: {error.args[0]}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
