import os
import sys
from pathlib import Path

from . import measure

WAVES = ["i(vclk)", "v(ac)"]

# The driver bench starts the clock pattern at 16 ns. Four periods of settling
# leave the figure a few tenths of a percent from its final value.
SETTLED = 17e-9
PERIODS = 8


def supply_current(t, branch, a, vdd):
    """Mean current that the clock driver's supply delivers over whole clock periods, from ngspice's branch current,
    which is negative while a source delivers."""
    mean, _, _ = measure.mean_over_periods(t, -branch, a, vdd / 2, SETTLED, PERIODS)
    if mean <= 0:
        raise measure.MeasureError(f"the supply takes {mean:.6g} A on the clock pattern, so the sign of i(vclk) slipped")
    return mean


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        t, waves = measure.read_wave(folder / "clock_pattern.txt", WAVES, SETTLED)
        current = supply_current(t, waves["i(vclk)"], waves["v(ac)"], vdd)
    except (KeyError, ValueError, measure.MeasureError) as error:
        print(f"clockdriver: {error}", file=sys.stderr)
        return 1
    print(f"clock_idd_ma = {1000 * current:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
