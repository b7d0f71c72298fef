import math
from pathlib import Path

import numpy as np

from sildual import measure, model, spice

ROOT = Path(__file__).resolve().parent.parent
UI = model.UI
# one line and one comparator a pattern: each decision's worst pattern from above and from below
PATTERNS = [(decision, side) for decision in ("sign", "d1", "d2") for side in ("upper", "lower")]
NAMES = [f"{decision}_{side}" for decision, side in PATTERNS]
REFERENCES = {"sign": ("vcm", "vcm"), "d1": ("vrefp", "vrefn"), "d2": ("vrefn", "vrefp")}
# the channel seen from the pads, 50 ohm a side about the line's common mode
SOURCE_OHMS = 50.0
# The deck starts this long before the decided symbol's instant, from the operating point of the line there,
# which carries every earlier symbol's pulse. The preamp forgets its state within a few UI, so the longer lead
# of the whole pattern changed the eyes by under 0.1 mV at slow and took about three times the CPU time.
HISTORY = 4 * UI
STEP = 2e-12
EDGE = 15e-12
# the latch resolves and its outputs settle within this after its clock edge at the slow corner
RESOLVE = 120e-12
# the preamp's delay is its phase at this frequency, about the middle of the symbols' spectrum
DELAY_HZ = 2e9
GAIN_HZ = 1e6
# the latch clock's edge must land this close to the instant asked
EDGE_TOLERANCE = 1.5e-12


class DecisionError(measure.MeasureError):
    pass


def line_wave(pulses, pattern, aggressor, instant, start, times):
    """The line (V) that the pattern gives, symbol n launched at start + n UI, by superposition of the pulses as
    the model adds them, the aggressor's too. The pattern's decided symbol is the one at index post of its
    span, which meets its sampling instant at start + post UI + instant."""
    pulses = model.check_pulses(pulses)
    pattern = np.asarray(pattern)
    if pattern.ndim != 1 or not np.all(np.isin(pattern, model.SYMBOLS)):
        raise DecisionError("a pattern holds symbols other than +3, +1, -1, -3")
    if aggressor is not None and len(aggressor) != len(pattern):
        raise DecisionError("the aggressor's pattern differs in length from the victim's")
    times = np.asarray(times, dtype=float)
    v = np.full(times.size, float(pulses["dc_v"]))
    for n, symbol in enumerate(pattern):
        local = times - (start + n * UI)
        outer = model.waveform(pulses, "a_outer", local)
        inner = model.waveform(pulses, "a", local)
        skew = 0.5 * (model.waveform(pulses, "b_high", local) - model.waveform(pulses, "b_low", local))
        v += {3: outer + skew, 1: inner, -1: -inner, -3: -outer + skew}[int(symbol)]
        if aggressor is not None:
            v += aggressor[n] * model.waveform(pulses, "x", local)
    return v


def decided_index(pulses, instant):
    """Index of the decided symbol in a worst pattern: the number of cursors after the main one."""
    return model.span(pulses, instant)[1]


def worst_patterns(pulses, instant):
    """Each decision's worst pattern from above and below, earliest symbol first, with the aggressor's, and the
    line that the model gives at the decided symbol."""
    found = {}
    for (decision, side), name in zip(PATTERNS, NAMES):
        pattern, aggressor = model.worst_pattern(pulses, instant, decision, side)
        ks, v = model.line_on_pattern(pulses, instant, pattern, aggressor)
        found[name] = {"pattern": pattern, "aggressor": aggressor, "line": float(v[list(ks).index(decided_index(pulses, instant))])}
    return found


def reference_ports(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
        raise DecisionError(f"reference code {code!r} is not a whole number from 0 to 31")
    return ["vdd" if (int(code) >> bit) & 1 else "0" for bit in range(5)]


def clock_pwl(decide, vdd, stop):
    """The latch clock at its phase's rate, 2 UI, high for 1 UI, its last rising edge (middle) at decide,
    as a B-source expression of the time less the delay on node dly (ps as volts)."""
    rises = [decide - 2 * k * UI for k in range(int(decide / (2 * UI)), -1, -1)]
    rises = [t for t in rises if t - EDGE / 2 > 0]
    times, values = [0.0], [0.0]
    for rise in rises:
        for middle, level in ((rise, vdd), (rise + UI, 0.0)):
            times += [middle - EDGE / 2, middle + EDGE / 2]
            values += [values[-1], level]
    times.append(stop + 1e-9)
    values.append(values[-1])
    points = ", ".join(f"{t:.6e},{v:.6g}" for t, v in zip(times, values))
    return f"pwl(time - 1e-12*v(dly_{{k}}), {points})"


def layout(pulses, instant):
    """Times of the deck: every pattern is decided at HISTORY, its first symbol launched at start (before the
    deck's time 0 where the pattern is longer)."""
    start = HISTORY - decided_index(pulses, instant) * UI - instant
    return {"start": start, "decide": HISTORY, "stop": HISTORY + RESOLVE + 60e-12}


def deck(env, files, pulses, instant, reference_code, save):
    """One line a pattern, driven from a source of 50 ohm a side into pads and termination, into a comparator
    of the pattern's decision with the reference ladder at the trained code and its trim at zero. An operating
    point with each line at its comparator's threshold gives the preamp's gain from the pads and its delay from
    the source; each latch clock then takes its comparator's delay, so that its last edge meets the decided
    symbol at the instant."""
    vdd = float(env["SIGNOFF_VDD"])
    times = layout(pulses, instant)
    found = worst_patterns(pulses, instant)
    grid = np.arange(0.0, times["stop"] + STEP / 2, STEP)
    lines = [f"* sildual decision eye at {env.get('corner', '?')}", f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".include {path}" for path in files]
    lines += ["Vdd vdd 0 {vdd}", "Iref vdd iref 20u", f"Vcm cm 0 {0.4 * vdd:.6g}",
              "Xbias vdd 0 iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias",
              f"Xref vdd 0 vcm ib7 {' '.join(reference_ports(reference_code))} vrefp vrefn refladder"]
    clock = clock_pwl(times["decide"], vdd, times["stop"])
    starts = []
    for k, name in enumerate(NAMES):
        decision = name.split("_")[0]
        wave = line_wave(pulses, found[name]["pattern"], found[name]["aggressor"], instant, times["start"], grid)
        starts.append(float(wave[0]))
        points = ", ".join(f"{t:.6e},{v:.6e}" for t, v in zip(grid, wave))
        refp, refn = REFERENCES[decision]
        # The line is a B-source's pwl, which sets no breakpoints: a PWL source's breakpoint every 2 ps halved the
        # time step. Vd in series carries the threshold for the operating point and the ac stimulus. The source's
        # open-circuit swing makes the pads carry the line whatever the termination's spread.
        lines += [f"Bw_{k} w_{k} 0 V = pwl(time, {points}, 1,{wave[-1]:.6e})", f"Vd_{k} d_{k} w_{k} dc 0 ac 1",
                  f"Ep_{k} sp_{k} cm d_{k} 0 {{0.5*(1+{SOURCE_OHMS:g}/(50*rscale))}}",
                  f"En_{k} sn_{k} cm d_{k} 0 {{-0.5*(1+{SOURCE_OHMS:g}/(50*rscale))}}",
                  f"Rsp_{k} sp_{k} p_{k} {SOURCE_OHMS:g}", f"Rsn_{k} sn_{k} n_{k} {SOURCE_OHMS:g}",
                  f"Xpp_{k} p_{k} 0 pad", f"Xpn_{k} n_{k} 0 pad", f"Xterm_{k} p_{k} n_{k} vcm 0 termination",
                  f"Vdly_{k} dly_{k} 0 dc 0",
                  f"Bck_{k} ck_{k} 0 V = {clock.replace('{k}', str(k))}",
                  f"Xc_{k} vdd 0 p_{k} n_{k} {refp} {refn} 0 vcm ck_{k} ib{k} 0 0 0 0 0 0 0 q_{k} qb_{k} comparator"]
    # the latches in reset hold either state, and the slow corner's operating point needed source stepping without
    # a hint
    lines.append(".nodeset " + " ".join(f"v(q_{k})={vdd:.6g} v(qb_{k})=0" for k in range(len(NAMES))))
    control = [".options klu", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               "op", "let reference = v(vrefp) - v(vrefn)", "echo \"reference = $&reference\"",
               "let negative = -reference"]
    for k, name in enumerate(NAMES):
        # the line at the threshold, less where the pattern's line starts
        level = {"sign": "0", "d1": "reference", "d2": "negative"}[name.split("_")[0]]
        control += [f"let level_{k} = {level} - {starts[k]:.9e}", f"alter Vd_{k} dc = $&level_{k}"]
    control.append("op")
    for k in range(len(NAMES)):
        control += [f"let out_{k} = v(xc_{k}.prep) - v(xc_{k}.pren)", f"let line_{k} = v(p_{k}) - v(n_{k})",
                    f"echo \"out_{k} = $&out_{k}\"", f"echo \"line_{k} = $&line_{k}\""]
    control.append(f"ac lin 1 {GAIN_HZ:.6g} {GAIN_HZ:.6g}")
    for k in range(len(NAMES)):
        control += [f"let gain_{k} = mag(v(xc_{k}.prep) - v(xc_{k}.pren)) / mag(v(p_{k}) - v(n_{k}))",
                    f"echo \"gain_{k} = $&gain_{k}\""]
    control.append(f"ac lin 1 {DELAY_HZ:.6g} {DELAY_HZ:.6g}")
    radians = 2 * math.pi * DELAY_HZ
    for k in range(len(NAMES)):
        out = f"ph(v(xc_{k}.prep) - v(xc_{k}.pren))"
        control += [f"let delay_{k} = (ph(v(sp_{k}) - v(sn_{k})) - {out}) / {radians:.9e}",
                    f"let preamp_{k} = (ph(v(p_{k}) - v(n_{k})) - {out}) / {radians:.9e}",
                    f"let dps_{k} = 1e12 * delay_{k}",
                    f"echo \"delay_{k} = $&delay_{k}\"", f"echo \"preamp_{k} = $&preamp_{k}\"",
                    f"alter Vdly_{k} dc = $&dps_{k}", f"alter Vd_{k} dc = 0"]
    control += [f"tran 1p {times['stop']:.6e} 0 1p"]
    saved = []
    for k in range(len(NAMES)):
        control.append(f"let out_{k} = v(xc_{k}.prep) - v(xc_{k}.pren)")
        saved += [f"out_{k}", f"v(ck_{k})", f"v(q_{k})"]
    control += [f"wrdata {save} {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", found, times


def wave_names():
    return [name for k in range(len(NAMES)) for name in (f"out_{k}", f"v(ck_{k})", f"v(q_{k})")]


def echoed(log, names):
    return measure.echoed(log, names, "the decision deck", DecisionError)


def small_signal(log):
    """Each comparator's threshold (V at the pads where its preamp's output would be zero), its preamp's gain
    from the pads and its delay from the source, from the deck's operating point and ac lines."""
    names = ["reference"] + [f"{kind}_{k}" for k in range(len(NAMES))
                             for kind in ("out", "line", "gain", "delay", "preamp")]
    found = echoed(log, names)
    comparators = []
    for k in range(len(NAMES)):
        gain, delay = found[f"gain_{k}"], found[f"delay_{k}"]
        if not 0.3 < gain < 30:
            raise DecisionError(f"comparator {k} shows a preamp gain of {gain:.3g}")
        if not 0 < delay < UI:
            raise DecisionError(f"comparator {k} shows a delay of {1e12 * delay:.3g} ps")
        comparators.append({"threshold": found[f"line_{k}"] - found[f"out_{k}"] / gain, "gain": gain,
                            "delay": delay, "preamp_delay": found[f"preamp_{k}"]})
    return {"reference": found["reference"], "comparators": comparators}


def at_edges(t, waves, decide, vdd, resolve=RESOLVE):
    """Each comparator's preamp output at its latch clock's last rising edge and its latch's decision after it.
    The edge must land within EDGE_TOLERANCE of decide plus the comparator's delay, given as decide[k]."""
    found = []
    for k in range(len(NAMES)):
        rises = measure.crossings(t, waves[f"v(ck_{k})"], vdd / 2, "rise")
        if rises.size == 0:
            raise DecisionError(f"latch clock {k} never rises")
        edge = float(rises[-1])
        if abs(edge - decide[k]) > EDGE_TOLERANCE:
            raise DecisionError(f"latch clock {k} rises at {1e12 * edge:.2f} ps, not at {1e12 * decide[k]:.2f} ps")
        if edge + resolve > t[-1]:
            raise DecisionError(f"the deck stops before latch {k} has resolved")
        out = float(measure.sample(t, waves[f"out_{k}"], np.array([edge]))[0])
        q = float(measure.sample(t, waves[f"v(q_{k})"], np.array([edge + resolve]))[0])
        found.append({"edge": edge, "out": out, "q": int(q > vdd / 2)})
    return found


def eyes(found, signal, sampled):
    """The decision eye as the latch sees it: each pattern's preamp output at the edge referred back to the pads
    by the preamp's gain, about its comparator's threshold, beside the line that the model gives. Each decision
    has its bounds (bottom of the upper eye, top of the lower) both ways and the heights."""
    result = {}
    for decision in ("sign", "d1", "d2"):
        k_up, k_low = NAMES.index(f"{decision}_upper"), NAMES.index(f"{decision}_lower")
        bounds = []
        for k in (k_up, k_low):
            c = signal["comparators"][k]
            bounds.append(c["threshold"] + sampled[k]["out"] / c["gain"])
        line = (found[f"{decision}_upper"]["line"], found[f"{decision}_lower"]["line"])
        result[decision] = {"line": line, "decision": tuple(bounds), "line_eye": line[0] - line[1],
                            "decision_eye": bounds[0] - bounds[1],
                            # what the latch loses against the line on each side, none where it sees more
                            "shrink": (min(0.0, bounds[0] - line[0]), max(0.0, bounds[1] - line[1])),
                            "threshold": signal["comparators"][k_up]["threshold"],
                            "latch": (sampled[k_up]["q"], sampled[k_low]["q"])}
    return result


def run(env, folder, pulses, instant, reference_code):
    """The decision eye at one sampling instant, from one deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = [Path(env["SIGNOFF_NETLIST"]), ROOT / "circuits/comparator.sp"]
    text, found, times = deck(env, files, pulses, instant, reference_code, "decision.txt")
    log, cpu = spice.run(text, folder, "decision")
    signal = small_signal(log)
    t, waves = measure.read_wave(folder / "decision.txt", wave_names(), times["stop"])
    decide = [times["decide"] + c["delay"] for c in signal["comparators"]]
    sampled = at_edges(t, waves, decide, float(env["SIGNOFF_VDD"]))
    return {"instant": instant, "eyes": eyes(found, signal, sampled), "signal": signal, "cpu_s": cpu,
            "patterns": found}
