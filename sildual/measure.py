import math
import os
import re

import numpy as np


class MeasureError(Exception):
    pass


# log checks

# a run can abort and still exit with code 0, so the log decides. The model
# warnings of the ASAP7 cards are normal and are not matched.
_LOG_FAILURES = [
    (re.compile(r"simulation\(s\) aborted"), "simulation aborted"),
    (re.compile(r"timestep too small", re.IGNORECASE), "time step too small"),
    (re.compile(r"iteration limit"), "iteration limit reached"),
    (re.compile(r"unable to open", re.IGNORECASE), "file could not be opened"),
    (re.compile(r"could not find include file", re.IGNORECASE), "include file missing"),
    (re.compile(r"no such file or directory", re.IGNORECASE), "file could not be written or read"),
    (re.compile(r"no such vector", re.IGNORECASE), "vector missing"),
    (re.compile(r"no simulations run", re.IGNORECASE), "no simulation ran"),
    (re.compile(r"\bError\b"), "error reported"),
    (re.compile(r"\bERROR\b"), "error reported"),
    (re.compile(r"^\s*error:", re.IGNORECASE | re.MULTILINE), "error reported"),
    (re.compile(r"\bfatal\b", re.IGNORECASE), "fatal error"),
]

_LOG_SUMMARY = re.compile(r"^Total (analysis|elapsed) time", re.MULTILINE)


def check_log(text: str, require_summary: bool = False) -> None:
    # ngspice prints the analysis time summary only for analyses run from the
    # netlist in batch mode, never from a .control section, so it is required
    # only on request.
    if text is None or not text.strip():
        raise MeasureError("ngspice log is empty: the simulator did not run or its output was lost")

    found = []
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        for pattern, reason in _LOG_FAILURES:
            if pattern.search(line):
                found.append(f"line {number}: {reason}: {line.strip()}")
                break
    if found:
        shown = "; ".join(found[:5])
        more = f" (and {len(found) - 5} more)" if len(found) > 5 else ""
        raise MeasureError(f"ngspice run failed: {shown}{more}")

    if require_summary and not _LOG_SUMMARY.search(text):
        raise MeasureError("ngspice log has no 'Total analysis time' summary: the run did not finish")


# waveform files

def _parse_float(field, path, line_number):
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{path}, line {line_number}: field {field!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}, line {line_number}: field {field!r} is not finite")
    return value


def read_wave(path, names: list[str], t_end: float | None = None) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    # wrdata output written with wr_singlescale and wr_vecnames, so one header
    # line of names and then one row a time point. Names compare without case,
    # as in ngspice.
    path = os.fspath(path)
    if not names:
        raise MeasureError("read_wave needs at least one vector name")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: waveform file missing")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: waveform file is empty")

    header_number, header = lines[0]
    try:
        [float(field) for field in header]
        numeric_header = True
    except ValueError:
        numeric_header = False
    if numeric_header:
        raise MeasureError(f"{path}: no header line of vector names (write it with 'set wr_vecnames')")
    if len(header) > 2 and any(field.lower() == "time" for field in header[1:]):
        raise MeasureError(f"{path}: one time column a vector (write it with 'set wr_singlescale')")
    if header[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, expected 'time'")
    wanted = [name.lower() for name in names]
    if [field.lower() for field in header[1:]] != wanted:
        raise MeasureError(f"{path}: columns {header[1:]} differ from the expected {list(names)}")

    width = len(header)
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != width:
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields, expected {width} (short or garbled row)")
        rows.append([_parse_float(field, path, number) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: time does not increase at data row {index + 1} (t = {time[index]:.6g} s)")
    if t_end is not None and time[-1] < t_end * (1 - 1e-6):
        raise MeasureError(f"{path}: run ends at {time[-1]:.6g} s, before the expected {t_end:.6g} s (truncated)")

    return time, {name: data[:, column + 1].copy() for column, name in enumerate(names)}


# patterns and symbols

def prbs7(n: int, seed: int = 0x7F) -> np.ndarray:
    # x^7 + x^6 + 1. The register holds the last seven bits sent with the
    # newest in bit 0, so b[k] = b[k-7] xor b[k-6]. The seed is the seven bits
    # before the first, its bit 6 the earliest.
    if n < 0:
        raise MeasureError(f"prbs7 length {n} is negative")
    if not 0 < seed < 128:
        raise MeasureError(f"prbs7 seed {seed:#x} must be a nonzero 7-bit value")
    state = seed
    bits = np.empty(n, dtype=np.uint8)
    for k in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[k] = bit
    return bits


def _bits(values, label):
    array = np.asarray(values)
    if array.ndim != 1:
        raise MeasureError(f"{label} must be one-dimensional")
    if array.size and not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{label} holds values other than 0 and 1")
    return array.astype(np.uint8)


def symbols(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    # Gray code: a sets the sign, b the outer level
    a = _bits(a, "a")
    b = _bits(b, "b")
    if a.shape != b.shape:
        raise MeasureError(f"a has {a.size} bits and b has {b.size}")
    sign = 2 * a.astype(np.int8) - 1
    return sign * (1 + 2 * b.astype(np.int8))


# bit alignment

def _lag_errors(sent, received, lag):
    count = min(received.size - lag, sent.size)
    if count <= 0:
        return 0, 0
    return int(np.count_nonzero(received[lag:lag + count] != sent[:count])), count


def _check_align_args(max_lag, min_compare):
    if max_lag < 0:
        raise MeasureError(f"max_lag {max_lag} is negative")
    if min_compare < 1:
        raise MeasureError(f"min_compare {min_compare} must be at least 1")


def align(sent: np.ndarray, received: np.ndarray, max_lag: int, min_compare: int) -> tuple[int, int, int]:
    # at lag L, received[k] is compared with sent[k - L] wherever both exist,
    # so L is the latency in symbols. Only lags comparing at least min_compare
    # bits take part. The fewest errors wins, and the smallest lag on a tie.
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    _check_align_args(max_lag, min_compare)
    best = None
    for lag in range(max_lag + 1):
        errors, compared = _lag_errors(sent, received, lag)
        if compared < min_compare:
            continue
        if best is None or errors < best[1]:
            best = (lag, errors, compared)
    if best is None:
        raise MeasureError(f"fewer than {min_compare} bits to compare at every lag 0..{max_lag} "
                           f"({sent.size} sent, {received.size} received)")
    return best


def align_pair(sent_a, sent_b, received_a, received_b, max_lag: int, min_compare: int) -> tuple[int, int, int, int]:
    # one lag for both bits, chosen on the sum of their errors
    sent_a = _bits(sent_a, "sent_a")
    sent_b = _bits(sent_b, "sent_b")
    received_a = _bits(received_a, "received_a")
    received_b = _bits(received_b, "received_b")
    if sent_a.size != sent_b.size:
        raise MeasureError(f"sent_a has {sent_a.size} bits and sent_b has {sent_b.size}")
    if received_a.size != received_b.size:
        raise MeasureError(f"received_a has {received_a.size} bits and received_b has {received_b.size}")
    _check_align_args(max_lag, min_compare)
    best = None
    for lag in range(max_lag + 1):
        errors_a, compared = _lag_errors(sent_a, received_a, lag)
        errors_b, _ = _lag_errors(sent_b, received_b, lag)
        if compared < min_compare:
            continue
        if best is None or errors_a + errors_b < best[1] + best[2]:
            best = (lag, errors_a, errors_b, compared)
    if best is None:
        raise MeasureError(f"fewer than {min_compare} symbols to compare at every lag 0..{max_lag} "
                           f"({sent_a.size} sent, {received_a.size} received)")
    return best


# sampling and eyes

def _wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value arrays differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a waveform holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def sample(t: np.ndarray, v: np.ndarray, instants: np.ndarray) -> np.ndarray:
    t, v = _wave(t, v)
    instants = np.asarray(instants, dtype=float)
    outside = (instants < t[0]) | (instants > t[-1])
    if np.any(outside):
        first = instants[outside].flat[0]
        raise MeasureError(f"sampling instant {first:.6g} s lies outside the waveform "
                           f"({t[0]:.6g} to {t[-1]:.6g} s)")
    return np.interp(instants, t, v)


_LEVELS = (3, 1, -1, -3)
EYES = ("sign", "d1", "d2")


def eye_heights(v_samples: np.ndarray, levels: np.ndarray) -> dict:
    v_samples = np.asarray(v_samples, dtype=float)
    levels = np.asarray(levels)
    if v_samples.shape != levels.shape:
        raise MeasureError(f"{v_samples.size} samples but {levels.size} levels")
    if not np.all(np.isin(levels, _LEVELS)):
        raise MeasureError("levels hold values other than +3, +1, -1, -3")
    missing = [level for level in _LEVELS if not np.any(levels == level)]
    if missing:
        raise MeasureError(f"no sample of level {', '.join(f'{level:+d}' for level in missing)}")
    return {
        "sign": v_samples[levels > 0].min() - v_samples[levels < 0].max(),
        "d1": v_samples[levels == 3].min() - v_samples[levels <= 1].max(),
        "d2": v_samples[levels >= -1].min() - v_samples[levels == -3].max(),
    }


def _scan_offsets(ui, step):
    # the grid always holds tau = 0
    lowest = math.ceil(-0.5 * ui / step - 1e-9)
    highest = math.ceil(0.5 * ui / step - 1e-9) - 1
    return step * np.arange(lowest, highest + 1)


def _open_window(taus, heights, ui):
    peak = int(np.argmax(heights))
    if heights[peak] <= 0:
        return {"tau_lo": math.nan, "tau_hi": math.nan, "width_ui": 0.0, "centre_ui": math.nan, "clipped": False}

    low = peak
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    high = peak
    while high < heights.size - 1 and heights[high + 1] > 0:
        high += 1

    clipped = False
    if low > 0:
        h_in, h_out = heights[low], heights[low - 1]
        tau_lo = taus[low] - (taus[low] - taus[low - 1]) * h_in / (h_in - h_out)
    else:
        tau_lo = taus[0]
        clipped = True
    if high < heights.size - 1:
        h_in, h_out = heights[high], heights[high + 1]
        tau_hi = taus[high] + (taus[high + 1] - taus[high]) * h_in / (h_in - h_out)
    else:
        tau_hi = taus[-1]
        clipped = True

    return {
        "tau_lo": float(tau_lo),
        "tau_hi": float(tau_hi),
        "width_ui": float((tau_hi - tau_lo) / ui),
        "centre_ui": float(0.5 * (tau_lo + tau_hi) / ui),
        "clipped": clipped,
    }


def eye_scan(t, v, first_instant, ui, levels, n_symbols, phases=2, step=None) -> dict:
    # symbol k is sampled at first_instant + k*ui + tau and carries levels[k],
    # and phase p holds the symbols with k % phases == p. A window that reaches
    # the end of the scan is marked clipped, its width then a lower bound.
    if phases < 1:
        raise MeasureError(f"phases {phases} must be at least 1")
    levels = np.asarray(levels)
    if n_symbols < 1 or levels.size < n_symbols:
        raise MeasureError(f"{n_symbols} symbols requested, {levels.size} levels given")
    taus, grid = eye_samples(t, v, first_instant, ui, n_symbols, step)
    return eye_of_samples(taus, grid, levels[:n_symbols], np.arange(n_symbols) % phases, phases, ui)


def eye_samples(t, v, first_instant, ui, n_symbols, step=None):
    # the line at first_instant + k*ui + tau, one row a tau and one column
    # a symbol, for scans of several runs taken together
    t, v = _wave(t, v)
    if ui <= 0:
        raise MeasureError(f"unit interval {ui} must be positive")
    step = ui / 64 if step is None else step
    if not 0 < step <= ui / 2:
        raise MeasureError(f"scan step {step} must lie in (0, ui/2]")
    if n_symbols < 1:
        raise MeasureError(f"{n_symbols} symbols requested")
    taus = _scan_offsets(ui, step)
    centres = first_instant + np.arange(n_symbols) * ui
    return taus, sample(t, v, centres[np.newaxis, :] + taus[:, np.newaxis])


def eye_of_samples(taus, grid, levels, phase, phases, ui) -> dict:
    # eye_scan's result from sampled columns, each with its level and phase
    grid = np.asarray(grid, dtype=float)
    levels = np.asarray(levels)
    phase = np.asarray(phase)
    if grid.ndim != 2 or grid.shape[0] != len(taus) or not grid.shape[1] == levels.size == phase.size:
        raise MeasureError(f"{grid.shape} samples for {len(taus)} offsets, {levels.size} levels and "
                           f"{phase.size} phases")
    zero = int(np.argmin(np.abs(taus)))
    result = {"tau": taus, "phases": []}
    for p in range(phases):
        chosen = phase == p
        if not np.any(chosen):
            raise MeasureError(f"no symbol falls in phase {p} of {phases}")
        heights = {name: np.empty(len(taus)) for name in EYES}
        for row in range(len(taus)):
            try:
                found = eye_heights(grid[row, chosen], levels[chosen])
            except MeasureError as error:
                raise MeasureError(f"phase {p}: {error}") from None
            for name in EYES:
                heights[name][row] = found[name]
        result["phases"].append({
            "heights_at_zero": {name: float(heights[name][zero]) for name in EYES},
            "heights": heights,
            "windows": {name: _open_window(taus, heights[name], ui) for name in EYES},
        })
    return result


def lane_eye(t, v, first_instant, ui, levels, n_symbols) -> dict:
    return lane_eye_of(eye_scan(t, v, first_instant, ui, levels, n_symbols, phases=2))


def lane_eye_of(scan) -> dict:
    # the sampling offset is tau = 0 less the centre of a magnitude window,
    # taking the largest in size over d1, d2 and both phases. It is NaN when
    # any magnitude window is shut, so the figure cannot pass.
    phases = scan["phases"]
    magnitude = [(phase, name) for phase in range(len(phases)) for name in ("d1", "d2")]

    offsets = [-phases[phase]["windows"][name]["centre_ui"] for phase, name in magnitude]
    if any(math.isnan(offset) for offset in offsets):
        sampling_offset = math.nan
    else:
        sampling_offset = max(offsets, key=abs)

    return {
        "sign_eye": min(phase["heights_at_zero"]["sign"] for phase in phases),
        "mag_eye": min(phases[phase]["heights_at_zero"][name] for phase, name in magnitude),
        "mag_eye_width_ui": min(phases[phase]["windows"][name]["width_ui"] for phase, name in magnitude),
        "sampling_offset_ui": sampling_offset,
    }


# timing

def crossings(t, v, level, edge: str) -> np.ndarray:
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}: use 'rise' or 'fall'")
    t, v = _wave(t, v)
    before, after = v[:-1], v[1:]
    if edge == "rise":
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - v[found]) / (v[found + 1] - v[found])
    return t[found] + fraction * (t[found + 1] - t[found])


def delay_by_xcorr(t, x, y, max_delay, step) -> float:
    # normalised correlation at whole steps, with the peak refined by a
    # parabola through its neighbours
    t, x = _wave(t, x)
    _, y = _wave(t, y)
    if step <= 0:
        raise MeasureError(f"step {step} must be positive")
    if max_delay < 0:
        raise MeasureError(f"max_delay {max_delay} is negative")
    grid = np.arange(t[0], t[-1] + 0.5 * step, step)
    grid = grid[grid <= t[-1]]
    lags = int(math.floor(max_delay / step + 1e-9))
    if grid.size - lags < 4:
        raise MeasureError(f"waveform of {t[-1] - t[0]:.6g} s too short for a delay up to {max_delay:.6g} s")
    xs = np.interp(grid, t, x)
    ys = np.interp(grid, t, y)

    scores = np.empty(lags + 1)
    for lag in range(lags + 1):
        left = xs[:xs.size - lag]
        right = ys[lag:]
        left = left - left.mean()
        right = right - right.mean()
        norm = math.sqrt(float(np.dot(left, left)) * float(np.dot(right, right)))
        if norm == 0:
            raise MeasureError(f"a waveform is constant over the window at delay {lag * step:.6g} s")
        scores[lag] = float(np.dot(left, right)) / norm

    best = int(np.argmax(scores))
    shift = 0.0
    if 0 < best < lags:
        below, centre, above = scores[best - 1], scores[best], scores[best + 1]
        curve = below - 2 * centre + above
        if curve < 0:
            shift = 0.5 * (below - above) / curve
    return float(min(max((best + shift) * step, 0.0), max_delay))


# energy

def _integral(t, v, t0, t1) -> float:
    """Trapezoidal integral of v from t0 to t1, with both ends interpolated between time points."""
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def energy_per_bit(t, powers: dict[str, np.ndarray], t0, t1, bits) -> float:
    # each power is supply voltage times the current drawn. ngspice reports a
    # source's current as negative while it delivers, so a total that is not
    # positive means a sign slip.
    t = np.asarray(t, dtype=float)
    if not powers:
        raise MeasureError("no supply powers given")
    if bits <= 0:
        raise MeasureError(f"bit count {bits} must be positive")
    if t1 <= t0:
        raise MeasureError(f"window end {t1:.6g} s is not after its start {t0:.6g} s")
    if t.size < 2 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0:.6g} to {t1:.6g} s lies outside the waveform")

    total = np.zeros_like(t)
    for power in powers.values():
        _, power = _wave(t, power)
        total = total + power

    energy = _integral(t, total, t0, t1)
    if energy <= 0:
        raise MeasureError(f"energy over the window is {energy:.6g} J, not positive: check the current signs")
    return energy / bits


def mean_over_periods(t, v, clock, level, start, periods) -> tuple[float, float, float]:
    """Mean of v from the first rise of clock through level at or after start to the rise that many periods
    later, with the window's edges taken between time points; the mean and both edges."""
    t, v = _wave(t, v)
    _, clock = _wave(t, clock)
    if periods < 1:
        raise MeasureError(f"period count {periods} must be at least 1")
    rises = crossings(t, clock, level, "rise")
    rises = rises[rises >= start]
    if rises.size < periods + 1:
        raise MeasureError(f"{rises.size} rises of the clock through {level:.6g} after {start:.6g} s, "
                           f"{periods + 1} needed for {periods} whole periods")
    t0, t1 = float(rises[0]), float(rises[periods])
    return _integral(t, v, t0, t1) / (t1 - t0), t0, t1


def print_figures(values):
    """A command bench's figures, one "name = value" line each, as signoff reads them."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def echoed(log, names, source, error=MeasureError, positive=False):
    """Values that a deck echoed once each as 'name = value'; a missing, repeated, garbled or non-finite one
    fails, and with positive so does one at or below zero."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise error(f"{source} printed {len(values)} values of {name}, expected one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise error(f"{source} printed {name} = {values[0]!r}") from None
        if not math.isfinite(found[name]) or (positive and found[name] <= 0):
            raise error(f"{source} printed {name} = {values[0]}" + (", not a positive number" if positive else ""))
    return found
