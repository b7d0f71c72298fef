import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sildual import lane, measure, model, modelbench, spice
from sildual.transmitter import UI, WORD, first_ck2_rise

ROOT = Path(__file__).resolve().parent.parent
# The sampling-phase code is held this many codes inside each end of the sweep, which covers the clock
# receiver's duty error (1.9 ps between its edges at fast, worst seed of the mismatch bench) with a code to
# spare.
INSIDE = 2
LAST_CODE = 63
REFERENCE_CODE = 16
ENDS = {"early": INSIDE, "late": LAST_CODE - INSIDE}
# Each deck steps its sign comparators one way, then flips both trims' sign bits between two stretches of
# symbols, so that one deck holds both sweeps of both phases.
PAIRINGS = ({"s0": +1, "s1": -1}, {"s0": -1, "s1": +1})
LEAD = 32
STRETCH = 32
GAP = 16
# first symbol of each stretch; the flip lies in the gap's middle
STARTS = (LEAD, LEAD + STRETCH + GAP)
TOTAL = LEAD + 2 * STRETCH + GAP
# Symbol 0 meets the sampling instant about 0.7 ns after the first data word's middle (0.66 and 0.76 ns at the
# two ends, fast). The flip must land 0.25 ns after the last sample of the first stretch and 0.5 ns before the
# first of the second, where the trim current has settled.
LATENCY = 0.7e-9
BEFORE, AFTER = 0.25e-9, 0.5e-9
SIGN_BIT = 6


def largest_step(path=modelbench.SEARCH):
    """The phase search's largest sign step in trim codes, as its RTL declares it."""
    found = model.search_parameters(path, ("SIGN_STEP", "STEP_LEVELS"))
    return model.sign_step(found["SIGN_STEP"], found["STEP_LEVELS"] - 1)


def trims(pairing, step):
    """Trim codes of the six comparators: the sign comparators stepped by step either way about a calibrated
    code of zero, the magnitude comparators at zero."""
    codes = {name: 0 for name in ("s0", "u0", "l0", "s1", "u1", "l1")}
    for name, sign in pairing.items():
        codes[name] = max(-LAST_CODE, min(LAST_CODE, sign * step))
    return codes


def port_index(name, bit):
    """Place of a comparator's trim bit among rx_ports' levels: cal, o0, o1, r0..r4 and p0..p5 come first, then
    seven bits of each comparator in the order s0, u0, l0, s1, u1, l1."""
    order = ("s0", "u0", "l0", "s1", "u1", "l1")
    return 3 + 5 + 6 + 7 * order.index(name) + bit


def flip_time(first):
    """When the sign bits flip: the sampling instant of the gap's middle symbol, by the nominal latency."""
    return first + WORD / 2 + LATENCY + (STARTS[1] - GAP // 2) * UI


def ports_and_sources(step, code, vdd, first):
    """The receiver's ports with both sign comparators' sign bits on nodes of their own, and the sources that
    hold the first pairing's levels on them and flip them to the second's."""
    first_codes, second_codes = trims(PAIRINGS[0], step), trims(PAIRINGS[1], step)
    for name in ("s0", "s1"):
        if abs(first_codes[name]) != abs(second_codes[name]):
            raise measure.MeasureError(f"phaseends: {name} changes size between its stretches")
    ports = lane.rx_ports(first_codes, REFERENCE_CODE, code)
    moment = flip_time(first)
    sources = []
    for name in ("s0", "s1"):
        node = f"sign_{name}"
        ports[port_index(name, SIGN_BIT)] = node
        before, after = (vdd if codes[name] > 0 else 0.0 for codes in (first_codes, second_codes))
        wave = lane.pwl([0.0, moment, moment + 15e-12], [before, before, after])
        sources.append(f"B{node} {node} 0 V={wave}")
    return ports, sources


def check_flip(eye, moment):
    """The flip must fall between the stretches, where neither's decisions see it."""
    instant = lambda index: eye["instant"] + (index - eye["lag"]) * UI
    last, next_first = instant(STARTS[0] + STRETCH - 1), instant(STARTS[1])
    if not last + BEFORE <= moment <= next_first - AFTER:
        raise measure.MeasureError(f"phaseends: the trims flip at {1e9 * moment:.3f} ns, outside the gap from "
                                   f"{1e9 * (last + BEFORE):.3f} to {1e9 * (next_first - AFTER):.3f} ns")


def wrong_by_phase(sent, received, lag, begin, end):
    """Wrong decisions and decisions of each phase on sent symbols begin to end at lag L (received[k] against
    sent[k - L]). The deserialiser's outputs qa0 and qa2 come from phase 0 (s0) and qa1 and qa3 from phase 1
    (s1), so a received bit's phase is its index's parity."""
    sent = np.asarray(sent)
    received = np.asarray(received)
    begin, end = max(begin, 0), min(end, sent.size, received.size - lag)
    if lag < 0 or end <= begin:
        raise measure.MeasureError(f"no decisions of symbols {begin} to {end} to compare at lag {lag}")
    index = np.arange(begin, end)
    wrong = received[index + lag] != sent[index]
    phase = (index + lag) % 2
    return {p: (int(np.count_nonzero(wrong[phase == p])), int(np.count_nonzero(phase == p))) for p in (0, 1)}


def figures(results, step, decisions):
    """Each end's wrong decisions of each sign comparator stepped up and down, and the fewest of them."""
    values = {"largest_step_codes": step, "inside_codes": INSIDE}
    for (end, pairing), found in results.items():
        for phase, name in enumerate(("s0", "s1")):
            wrong, decided = found[phase]
            if decided < decisions:
                raise measure.MeasureError(f"phaseends: only {decided} decisions of {name} at the {end} end")
            way = "up" if PAIRINGS[pairing][name] > 0 else "down"
            values[f"{end}_{name}_{way}_wrong"] = wrong
    wrong = [value for name, value in values.items() if name.endswith("_wrong")]
    if len(wrong) != 2 * len(ENDS) * len(PAIRINGS):
        raise measure.MeasureError(f"phaseends: {len(wrong)} cases, not {2 * len(ENDS) * len(PAIRINGS)}")
    return values | {"wrong_min": min(wrong)}


def run():
    env = lane.corner_from_env()
    folder = Path(env["SIGNOFF_DIR"])
    files = [env["SIGNOFF_NETLIST"], ROOT / "circuits/comparator.sp", ROOT / "circuits/tx.sp",
             ROOT / "circuits/rx.sp", ROOT / "channel/channel.sp"]
    vdd = float(env["SIGNOFF_VDD"])
    step = largest_step()
    first = first_ck2_rise()
    prbs = measure.prbs7(TOTAL + 64 + 7)
    sent_a, sent_b = prbs[64:64 + TOTAL], prbs[:TOTAL]
    agg = lane.aggressor(TOTAL + 40, lane.AGGRESSOR_SEED, vdd)
    t_stop = first + WORD / 2 + TOTAL * UI + lane.TAIL

    def solve(end):
        ports, sources = ports_and_sources(step, ENDS[end], vdd, first)
        deck = lane.deck_text(env, files, sent_a, sent_b, first, agg, t_stop, f"{end}.txt", ports, [],
                              extra=sources)
        _, cpu = spice.run(deck, folder, end)
        found = lane.analyse(folder, end, vdd, sent_a, sent_b, first, t_stop, TOTAL - LEAD)
        check_flip(found["eye"], flip_time(first))
        lag, _, _ = measure.align(sent_a, found["received"]["a"], max_lag=TOTAL, min_compare=TOTAL - LEAD)
        return {(end, k): wrong_by_phase(sent_a, found["received"]["a"], lag, start, start + STRETCH)
                for k, start in enumerate(STARTS)}, cpu

    with ThreadPoolExecutor(max_workers=len(ENDS)) as pool:
        solved = list(pool.map(solve, ENDS))
    results = figures({case: found for cases, _ in solved for case, found in cases.items()}, step, STRETCH // 2)
    print(f"phaseends: sign comparators stepped {step} trim codes either way about zero (the phase search's "
          f"largest step), no mismatch, reference code {REFERENCE_CODE}, sampling-phase code held at "
          f"{ENDS['early']} and {ENDS['late']}, {STRETCH} symbols of PRBS7 compared at each step (schematic)")
    return results | {"cpu_s": sum(cpu for _, cpu in solved)}


def main():
    try:
        results = run()
    except (measure.MeasureError, model.ModelError) as error:
        print(f"phaseends: {error}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
