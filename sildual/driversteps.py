import os
import sys
from pathlib import Path

import numpy as np

from . import clockdriver, measure

WAVES = ["rx"]
UI = 125e-12

# schedule of benches/driver.sp: B steps under A high, then an A flip at each level
OUTER_ON = 1e-9
INNER_ON = 15e-9
INNER_FLIP = 29e-9
OUTER_FLIP = 33e-9
RUN_END = 39e-9

# settled levels over the last nanosecond before the next step, 112 UI after it
SETTLED_SPAN = 1e-9
FIRST_SYMBOL = 2
LAST_SYMBOL = 64
REPORTED = (2, 4, 8, 24, 64)

# a flip's wave from its A edge over 12 UI, against its levels over the last
# 0.2 ns before it and before the next edge 2 ns later
FLIP_SPAN = 12 * UI
LEVEL_SPAN = 0.2e-9
SYMBOL = 2e-9


def window_mean(t, v, start, stop):
    """Mean of v from start to stop, with the window's ends taken between time points."""
    t, v = measure._wave(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the waveform")
    return measure._integral(t, v, start, stop) / (stop - start)


def step_crossing(t, v, start, before, after):
    """First instant after start at which v passes halfway from the level before a step to the level
    after it, in the step's direction."""
    edge = "rise" if after > before else "fall"
    found = measure.crossings(t, v, (before + after) / 2, edge)
    found = found[found > start]
    if found.size == 0:
        raise measure.MeasureError(f"no {edge} through {(before + after) / 2:.6g} after {start:.6g} s")
    return float(found[0])


def settle_errors(t, v, crossing, settled, first=FIRST_SYMBOL, last=LAST_SYMBOL):
    """The wave less its settled level at whole UIs from first to last after the step's crossing, by UI."""
    symbols = np.arange(first, last + 1)
    return dict(zip(symbols.tolist(), measure.sample(t, v, crossing + symbols * UI) - settled))


def step_settling(t, v, step, end):
    """Settling after a step at the instant step whose run ends at end: errors by UI and the settled level."""
    before = window_mean(t, v, step - LEVEL_SPAN, step)
    settled = window_mean(t, v, end - SETTLED_SPAN, end)
    if abs(settled - before) < 1e-3:
        raise measure.MeasureError(f"the step at {step:.6g} s moves the line by {1e3 * (settled - before):.3g} mV")
    crossing = step_crossing(t, v, step, before, settled)
    return settle_errors(t, v, crossing, settled), settled


def flip_peak(t, v, edge):
    """Instant, in UI after the A edge at edge, at which the pulse of one UI built from the flip's
    normalised step, s(t) less s(t - UI), peaks."""
    before = window_mean(t, v, edge - LEVEL_SPAN, edge)
    after = window_mean(t, v, edge + SYMBOL - LEVEL_SPAN, edge + SYMBOL)
    if abs(after - before) < 1e-3:
        raise measure.MeasureError(f"the flip at {edge:.6g} s moves the line by {1e3 * (after - before):.3g} mV")
    grid = edge + np.arange(0, FLIP_SPAN, 1e-12)
    step = (measure.sample(t, v, grid) - before) / (after - before)
    shift = round(UI / 1e-12)
    pulse = step[shift:] - step[:-shift]
    return (int(np.argmax(pulse)) + shift) * 1e-12 / UI


def figures(t, rx):
    outer, _ = step_settling(t, rx, OUTER_ON, INNER_ON)
    inner, _ = step_settling(t, rx, INNER_ON, INNER_FLIP)
    found = {f"settle_{symbol}ui_mv": 1e3 * outer[symbol] for symbol in REPORTED}
    found["settle_sum_mv"] = 1e3 * sum(abs(error) for error in outer.values())
    found["inner_settle_sum_mv"] = 1e3 * sum(abs(error) for error in inner.values())
    found["flip_peak_inner_ui"] = flip_peak(t, rx, INNER_FLIP)
    found["flip_peak_outer_ui"] = flip_peak(t, rx, OUTER_FLIP)
    found["flip_peak_skew_ui"] = found["flip_peak_inner_ui"] - found["flip_peak_outer_ui"]
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        t, waves = measure.read_wave(folder / "driver_steps.txt", WAVES, RUN_END)
        found = figures(t, waves["rx"])
    except (KeyError, ValueError, measure.MeasureError) as error:
        print(f"driversteps: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return clockdriver.main()


if __name__ == "__main__":
    sys.exit(main())
