import math
import re
from pathlib import Path
from statistics import NormalDist

import numpy as np

UI = 125e-12
SYMBOLS = (3, 1, -1, -3)
# symbols above and below each threshold; D1 separates +3 from the rest and D2 the rest from -3
DECISIONS = {"sign": ((3, 1), (-1, -3)), "d1": ((3,), (1, -1, -3)), "d2": ((3, 1, -1), (-3,))}
MAGNITUDE = ("d1", "d2")
WAVES = ("a", "a_outer", "b_high", "b_low", "x")


class ModelError(Exception):
    pass


# pulse data

def check_pulses(pulses):
    if not isinstance(pulses, dict):
        raise ModelError("pulse data is not a mapping")
    missing = [key for key in ("step_s", "start_s", "dc_v", *WAVES) if key not in pulses]
    if missing:
        raise ModelError(f"pulse data lacks {', '.join(missing)}")
    step, start = pulses["step_s"], pulses["start_s"]
    if not (isinstance(step, (int, float)) and math.isfinite(step) and step > 0):
        raise ModelError(f"pulse time step {step!r} is not a positive number")
    if not (isinstance(start, (int, float)) and math.isfinite(start)):
        raise ModelError(f"pulse start {start!r} is not a number")
    if not (isinstance(pulses["dc_v"], (int, float)) and math.isfinite(pulses["dc_v"])):
        raise ModelError(f"dc level {pulses['dc_v']!r} is not a number")
    lengths = set()
    for name in WAVES:
        try:
            wave = np.asarray(pulses[name], dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"pulse {name} holds values that are not numbers") from None
        if wave.ndim != 1 or wave.size < 4 * UI / step:
            raise ModelError(f"pulse {name} is not a waveform of at least four unit intervals")
        if not np.all(np.isfinite(wave)):
            raise ModelError(f"pulse {name} holds values that are not finite")
        lengths.add(wave.size)
    if len(lengths) != 1:
        raise ModelError(f"pulses differ in length ({sorted(lengths)} points)")
    for name in ("a", "a_outer", "b_high", "b_low"):
        wave = np.asarray(pulses[name], dtype=float)
        if wave.max() <= -wave.min():
            raise ModelError(f"pulse {name} peaks negative: a swapped sign in its data")
    return pulses


def waveform(pulses, name, times):
    """A pulse at any time; it is zero before its window, by causality, and is cut off after it."""
    wave = np.asarray(pulses[name], dtype=float)
    grid = pulses["start_s"] + pulses["step_s"] * np.arange(wave.size)
    return np.interp(np.asarray(times, dtype=float), grid, wave, left=0.0, right=0.0)


def span(pulses, instant):
    """Cursors before and after the main one that fall inside the pulse window at this instant."""
    wave = np.asarray(pulses["a"])
    end = pulses["start_s"] + pulses["step_s"] * (wave.size - 1)
    pre = max(0, int(math.floor((instant - pulses["start_s"]) / UI + 1e-9)))
    post = max(0, int(math.floor((end - instant) / UI + 1e-9)))
    return pre, post


def cursors(pulses, instant, reach=None):
    """UI-spaced samples of each pulse with the main cursor at index first. reach, the cursors before and after
    the main one, defaults to those inside the pulse window; a wider reach adds zeros."""
    check_pulses(pulses)
    pre, post = span(pulses, instant) if reach is None else reach
    times = instant + UI * np.arange(-pre, post + 1)
    found = {name: waveform(pulses, name, times) for name in WAVES}
    return found | {"first": pre, "dc": float(pulses["dc_v"])}


# superposition of one pulse a symbol

def contributions(c, j):
    """What a symbol adds at cursor j, for +3, +1, -1 and -3. The outer symbols take the pulse of an A flip
    at the outer level, because the bridge switching the full current is slower than its inner flip and
    the B pulse alone misses that. The B pulses at +1 and at -1 give the outer levels their asymmetry."""
    skew = 0.5 * (c["b_high"][j] - c["b_low"][j])
    return np.array([c["a_outer"][j] + skew, c["a"][j], -c["a"][j], -c["a_outer"][j] + skew])


def main_levels(c):
    return dict(zip(SYMBOLS, c["dc"] + contributions(c, c["first"])))


def distortion(c):
    """Lowest and highest sum that the other symbols and the aggressor can add."""
    others = np.array([contributions(c, j) for j in range(len(c["a"])) if j != c["first"]]).reshape(-1, 4)
    crosstalk = float(np.sum(np.abs(c["x"])))
    return float(others.min(axis=1).sum()) - crosstalk, float(others.max(axis=1).sum()) + crosstalk


def eye_bounds(pulses, instant, decision):
    """Worst case of the symbols above and below a decision: (bottom of the upper, top of the lower)."""
    c = cursors(pulses, instant)
    upper, lower = DECISIONS[decision]
    levels = main_levels(c)
    low, high = distortion(c)
    return min(levels[s] for s in upper) + low, max(levels[s] for s in lower) + high


def eye_height(pulses, instant, decision):
    bottom, top = eye_bounds(pulses, instant, decision)
    return bottom - top


def narrowed(bounds, lost):
    """The smaller of the line's eye and the latch's: the upper eye's bottom and the lower eye's top moved in by
    what the latch loses against the line on each side, never out."""
    bottom, top = bounds
    return bottom + min(0.0, lost[0]), top + max(0.0, lost[1])


def half_eye_margin(pulses, instant, decision, threshold, lost=(0.0, 0.0)):
    bottom, top = narrowed(eye_bounds(pulses, instant, decision), lost)
    return min(bottom - threshold, threshold - top)


def worst_pattern(pulses, instant, decision, side):
    """The symbols, earliest first, and the aggressor's, that reach one side of the eye."""
    c = cursors(pulses, instant)
    upper, lower = DECISIONS[decision]
    levels = main_levels(c)
    pick = np.argmin if side == "upper" else np.argmax
    sign = -1 if side == "upper" else 1
    pattern, aggressor = [], []
    for j in range(len(c["a"])):
        if j == c["first"]:
            allowed = upper if side == "upper" else lower
            pattern.append((min if side == "upper" else max)(allowed, key=lambda symbol: levels[symbol]))
        else:
            pattern.append(SYMBOLS[int(pick(contributions(c, j)))])
        aggressor.append(sign * (1 if c["x"][j] >= 0 else -1))
    # the latest symbol meets the earliest cursor
    return pattern[::-1], aggressor[::-1]


def line_on_pattern(pulses, instant, symbols, aggressor=None):
    """Line voltage at each symbol that has its whole history in the pattern."""
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or not np.all(np.isin(symbols, SYMBOLS)):
        raise ModelError("a pattern holds symbols other than +3, +1, -1, -3")
    c = cursors(pulses, instant)
    pre, post = span(pulses, instant)
    if symbols.size < pre + post + 1:
        raise ModelError(f"a pattern of {symbols.size} symbols is shorter than the {pre + post + 1} it needs")
    g = np.zeros(symbols.size) if aggressor is None else np.asarray(aggressor, dtype=float)
    if g.shape != symbols.shape:
        raise ModelError("the aggressor's pattern differs in length from the victim's")
    index = np.searchsorted(-np.array(SYMBOLS), -symbols)
    # symbol k meets cursor j of the symbol sent j - first before it
    ks = np.arange(post, symbols.size - pre)
    v = np.full(ks.size, c["dc"])
    for j in range(len(c["a"])):
        source = ks - (j - c["first"])
        v += contributions(c, j)[index[source]] + c["x"][j] * g[source]
    return ks, v


def crosstalk(pulses, edges, times):
    """What an aggressor adds to the line at each time. edges holds the middle of each aggressor edge and its
    change in volts. Each change is answered by the step that the one-UI pulse x builds, in units of the swing
    that x was measured at."""
    check_pulses(pulses)
    swing = pulses.get("aggressor_swing_v")
    if not (isinstance(swing, (int, float)) and math.isfinite(swing) and swing > 0):
        raise ModelError(f"aggressor swing {swing!r} is not a positive number")
    times = np.asarray(times, dtype=float)
    edges = np.asarray(edges, dtype=float).reshape(-1, 2)
    v = np.zeros(times.size)
    for middle, change in edges:
        since = times - middle
        # a step is the pulse of every UI from the edge on, and each pulse is zero outside its window
        count = max(0, int(math.ceil((since.max() - pulses["start_s"]) / UI)) + 1)
        step = sum((waveform(pulses, "x", since - n * UI) for n in range(count)), np.zeros(times.size))
        v += change / swing * step
    return v


# scans over the sampling instant

def scan(pulses, decision, instants):
    return np.array([eye_height(pulses, t, decision) for t in instants])


def open_window(instants, heights):
    """Edges of the open stretch around the tallest point, by linear interpolation of the height."""
    instants = np.asarray(instants, dtype=float)
    heights = np.asarray(heights, dtype=float)
    peak = int(np.argmax(heights))
    if heights[peak] <= 0:
        return math.nan, math.nan
    low, high = peak, peak
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    while high < heights.size - 1 and heights[high + 1] > 0:
        high += 1
    if low == 0 or high == heights.size - 1:
        raise ModelError("the eye stays open to the end of the scan, so its width is unknown")
    left = instants[low] - (instants[low] - instants[low - 1]) * heights[low] / (heights[low] - heights[low - 1])
    right = instants[high] + (instants[high + 1] - instants[high]) * heights[high] / (heights[high] - heights[high + 1])
    return float(left), float(right)


def scan_instants(pulses, points=121):
    """One UI either side of the A pulse's peak."""
    wave = np.asarray(pulses["a"], dtype=float)
    peak = pulses["start_s"] + pulses["step_s"] * int(np.argmax(wave))
    return peak + UI * np.linspace(-1, 1, points)


def magnitude_centre(pulses, points=121):
    """Centre of the narrower magnitude window, the instant that the eye heights are taken at."""
    instants = scan_instants(pulses, points)
    windows = [open_window(instants, scan(pulses, name, instants)) for name in MAGNITUDE]
    if any(math.isnan(edge) for window in windows for edge in window):
        raise ModelError("a magnitude eye is shut at every instant")
    left, right = min(windows, key=lambda w: w[1] - w[0])
    return 0.5 * (left + right)


def eye_width(pulses, decision, points=121):
    instants = scan_instants(pulses, points)
    left, right = open_window(instants, scan(pulses, decision, instants))
    return 0.0 if math.isnan(left) else (right - left) / UI


def slope(pulses, decision, instant, side, delta=1e-12):
    """Rate at which one bound of the eye moves with the instant."""
    index = 0 if side == "upper" else 1
    later = eye_bounds(pulses, instant + delta, decision)[index]
    earlier = eye_bounds(pulses, instant - delta, decision)[index]
    return (later - earlier) / (2 * delta)


# phase search of the receive clock's trim

def sign_bounds(pulses, instants):
    """Bottom of the upper sign eye and top of the lower one at each instant, worst pattern with crosstalk."""
    return np.array([eye_bounds(pulses, t, "sign") for t in instants], dtype=float).reshape(-1, 2)


def clean_stretch(instants, bounds, threshold):
    """Edges of the stretch of a sweep where a sign decision at this threshold stays right, the upper eye's bottom
    above it and the lower eye's top below it, and whether the stretch reaches an end of the sweep. Of several
    stretches the one holding the largest margin is taken, the one nearer the middle of the sweep if two tie.
    Edges fall between points by linear interpolation of the margin; a shut eye gives nan edges."""
    instants = np.asarray(instants, dtype=float)
    margin = np.minimum(bounds[:, 0] - threshold, threshold - bounds[:, 1])
    open_points = np.flatnonzero(margin > 0)
    if open_points.size == 0:
        return math.nan, math.nan, False
    runs = np.split(open_points, np.flatnonzero(np.diff(open_points) > 1) + 1)
    middle = 0.5 * (instants.size - 1)
    # ties within a microvolt are the same eye one UI apart
    best = max(runs, key=lambda run: (round(float(margin[run].max()), 6), -abs(0.5 * (run[0] + run[-1]) - middle)))
    low, high = int(best[0]), int(best[-1])
    left, right = instants[low], instants[high]
    if low > 0:
        left -= (instants[low] - instants[low - 1]) * margin[low] / (margin[low] - margin[low - 1])
    if high < instants.size - 1:
        right += (instants[high + 1] - instants[high]) * margin[high] / (margin[high] - margin[high + 1])
    return float(left), float(right), low == 0 or high == instants.size - 1


def rising_sweep(sweep):
    sweep = np.asarray(sweep, dtype=float)
    if sweep.ndim != 1 or sweep.size < 2 or not np.all(np.isfinite(sweep)):
        raise ModelError("a trim sweep must hold a finite instant for each of at least two codes")
    if not np.all(np.diff(sweep) > 0):
        raise ModelError("the sampling instant of a trim sweep does not rise with the code")
    return sweep


def phase_search(pulses, sweep, thresholds):
    """The search as its equations. sweep holds the sampling instant at each trim code. At each sign threshold
    (each phase's comparator stepped above and below zero) the clean stretch is found, the kept instant is the
    mean of their centres, and the kept code is the one whose instant lies nearest it. The pair is flagged when
    a stretch reaches an end of the sweep or is shut."""
    sweep = rising_sweep(sweep)
    bounds = sign_bounds(pulses, sweep)
    windows = [clean_stretch(sweep, bounds, threshold) for threshold in thresholds]
    if not windows:
        raise ModelError("a phase search needs at least one threshold")
    shut = any(math.isnan(left) for left, _, _ in windows)
    centres = [0.5 * (left + right) for left, right, _ in windows]
    kept = math.nan if shut else float(np.mean(centres))
    return {"windows": windows, "centres": centres, "kept": kept,
            "code": None if shut else int(np.argmin(np.abs(sweep - kept))),
            "flag": shut or any(end for _, _, end in windows)}


def sweep_slack(pulses, sweep, thresholds, reach=0.5 * UI):
    """How far the clean stretches stay inside the sweep, the least of them, negative by the distance that one
    runs past an end. The sweep goes on past its ends for reach at its end steps, so that a stretch which meets an
    end still finds its own edge there; nan when a stretch is shut."""
    sweep = rising_sweep(sweep)
    below = sweep[0] - (sweep[1] - sweep[0]) * np.arange(int(math.ceil(reach / (sweep[1] - sweep[0]))), 0, -1)
    above = sweep[-1] + (sweep[-1] - sweep[-2]) * np.arange(1, int(math.ceil(reach / (sweep[-1] - sweep[-2]))) + 1)
    wide = np.concatenate([below, sweep, above])
    bounds = sign_bounds(pulses, wide)
    slack = math.inf
    for threshold in thresholds:
        left, right, _ = clean_stretch(wide, bounds, threshold)
        if math.isnan(left):
            return math.nan
        slack = min(slack, left - sweep[0], sweep[-1] - right)
    return float(slack)


def search_parameters(path, names=("SIGN_STEP", "CLEAN_BAR")):
    """Whole-number parameters of the phase search as its RTL declares them, each once on a
    `parameter int NAME = value` line."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no {path} to read the phase search's parameters from")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    found = {}
    for name in names:
        values = re.findall(rf"\bparameter\b[^;=]*?\b{name}\s*=\s*([^,;)\n]*)", text)
        if len(values) != 1:
            raise ModelError(f"{path.name} declares {name} {len(values)} times, not once")
        if not re.fullmatch(r"\d+", values[0].strip()):
            raise ModelError(f"{path.name} gives {name} as {values[0].strip()!r}, not a whole number")
        found[name] = int(values[0])
    return found


def rest_code(path):
    """The sampling-phase code at which the trim rests and clkrep's copy holds it, as the RTL's package
    declares it once on a `localparam logic [5:0] PHASE_REST = 6'dN;` line."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no {path} to read the trim's rest code from")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    values = re.findall(r"\blocalparam\s+logic\s*\[5:0\]\s*PHASE_REST\s*=\s*6'd(\d+)\s*;", text)
    if len(values) != 1 or len(re.findall(r"\bPHASE_REST\b", text)) != 1:
        raise ModelError(f"{path.name} does not declare PHASE_REST once as a 6-bit decimal code")
    code = int(values[0])
    if not 0 < code < 63:
        raise ModelError(f"{path.name} gives PHASE_REST as {code}, not a code inside the sweep")
    return code


def sign_step(base, level):
    """The phase search's sign step in trim codes at a step level counted from 0, as rtl/phase_search.sv
    takes it."""
    if level < 0:
        raise ModelError(f"step level {level} is negative")
    return base * (level + 1)


# noise and error rate

def q_factor(ber):
    if not 0 < ber < 0.5:
        raise ModelError(f"error rate {ber} lies outside (0, 0.5)")
    return NormalDist().inv_cdf(1 - ber)


def total_sigma(noise_v, jitter_s, slope_v_per_s):
    if noise_v < 0 or jitter_s < 0:
        raise ModelError("noise and jitter must not be negative")
    return math.hypot(noise_v, slope_v_per_s * jitter_s)


def margin_at_ber(half_eye, sigma, ber):
    return half_eye - q_factor(ber) * sigma


# thresholds of trimmed comparators

def trip(table, code):
    if not -63 <= code <= 63:
        raise ModelError(f"trim code {code} lies outside -63..63")
    if len(table) != 127:
        raise ModelError(f"a trip table holds {len(table)} codes, not 127")
    value = table[code + 63]
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise ModelError(f"trip point of code {code} is {value!r}")
    return float(value)


def threshold(tables, comparator, code, reference_code=16):
    """Trip point in volts; the ladder is linear, so a reference code other than 16 scales the
    reference's share."""
    zero = trip(tables["trip_ref0_mv"], code)
    if comparator.startswith("s"):
        return 1e-3 * zero
    loaded = trip(tables["trip_ref16_mv"], code)
    return 1e-3 * (zero + (loaded - zero) * reference_code / 16)


def comparator_of(decision, phase):
    return {"sign": "s", "d1": "u", "d2": "l"}[decision] + str(phase)


# the eye that the transistor lane is compared with

def mag_eye_on_pattern(pulses, sent_a, sent_b, instant_s, phases=2, start=None, count=None, crosstalk_v=None,
                       only=None):
    """The model's magnitude eye height (volts, before comparator offset) on a finite pattern, the worse of
    D1 and D2 in the worst phase. instant_s is the sampling instant from the centre of the model's magnitude
    eye. The symbols judged are count from start, or else all that have their whole history in the
    pattern, and symbol start + k falls in phase k % phases; only, where given, keeps those of them whose
    indices it holds. crosstalk_v, one value a symbol, is what an aggressor adds at each."""
    sent_a, sent_b = np.asarray(sent_a), np.asarray(sent_b)
    if sent_a.shape != sent_b.shape or sent_a.ndim != 1:
        raise ModelError("sent_a and sent_b must be bit sequences of one length")
    if not (np.all(np.isin(sent_a, (0, 1))) and np.all(np.isin(sent_b, (0, 1)))):
        raise ModelError("sent bits hold values other than 0 and 1")
    symbols = (2 * sent_a.astype(int) - 1) * (1 + 2 * sent_b.astype(int))
    ks, v = line_on_pattern(pulses, magnitude_centre(pulses) + instant_s, symbols)
    if crosstalk_v is not None:
        crosstalk_v = np.asarray(crosstalk_v, dtype=float)
        if crosstalk_v.shape != symbols.shape or not np.all(np.isfinite(crosstalk_v)):
            raise ModelError("crosstalk must be one finite value for each symbol of the pattern")
        v = v + crosstalk_v[ks]
    if start is None:
        start, count = int(ks[0]), int(ks.size)
    if count is None or count < 1 or start < ks[0] or start + count > ks[-1] + 1:
        raise ModelError(f"symbols {start} to {start + (count or 0) - 1} are not all judged: the pattern gives "
                         f"the line from symbol {ks[0]} to {ks[-1]}")
    chosen = (ks >= start) & (ks < start + count)
    if only is not None:
        chosen &= np.isin(ks, np.asarray(only, dtype=int))
    ks, v = ks[chosen], v[chosen]
    heights = []
    for phase in range(phases):
        in_phase = (ks - start) % phases == phase
        for decision in MAGNITUDE:
            upper, lower = DECISIONS[decision]
            above = v[in_phase & np.isin(symbols[ks], upper)]
            below = v[in_phase & np.isin(symbols[ks], lower)]
            if above.size == 0 or below.size == 0:
                raise ModelError(f"phase {phase} of the pattern has no symbol on one side of {decision}")
            heights.append(above.min() - below.max())
    return float(min(heights))
