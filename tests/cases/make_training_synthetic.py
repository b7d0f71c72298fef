import json
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sildual import model

VREF_MV = 120.0
UI_PS = 125
# pulse of each phase every quarter unit interval from one and a quarter before the main cursor, as a
# fraction of the step
KNOT_PS = UI_PS / 4
PULSE = ([0.0, 0.005, 0.02, 0.05, 0.36, 0.78, 0.85, 0.80, 0.45, 0.12, 0.05, 0.035, 0.025, 0.02, 0.015, 0.01, 0.005,
          0.0025, 0.0],
         [0.0, 0.006, 0.025, 0.06, 0.38, 0.77, 0.83, 0.79, 0.47, 0.13, 0.06, 0.04, 0.03, 0.02, 0.015, 0.01, 0.005,
          0.0025, 0.0])
FIRST_KNOT = 6
# the magnitude trims' steps at reference code 16 on positive codes, against those on negative codes
POSITIVE_SCALE_U = 0.75
POSITIVE_SCALE_L = 1.375
CROSSTALK_MV = ([0.4, 1.5, 0.8], [0.5, 1.4, 0.7])
OFFSETS_PS = list(range(-160, 161, 2))
TRIM_PS_PER_CODE = 2.4


def pulse(knots, t_ps):
    """Cubic through the knots with Catmull-Rom slopes, zero outside them."""
    x = t_ps / KNOT_PS + FIRST_KNOT
    k = int(x // 1)
    if k < 0 or k >= len(knots) - 1:
        return 0.0
    u = x - k
    at = lambda i: knots[i] if 0 <= i < len(knots) else 0.0
    m0 = 0.5 * (at(k + 1) - at(k - 1))
    m1 = 0.5 * (at(k + 2) - at(k))
    return ((2 * u ** 3 - 3 * u ** 2 + 1) * at(k) + (u ** 3 - 2 * u ** 2 + u) * m0
            + (-2 * u ** 3 + 3 * u ** 2) * at(k + 1) + (u ** 3 - u ** 2) * m1)


def cursors(knots, crosstalk, offset_ps):
    """One precursor and two postcursors of the A and A*B steps at a sampling offset."""
    h = [pulse(knots, offset_ps + UI_PS * j) for j in range(-1, 3)]
    return {"first": 1, "a": [round(60.0 * v, 3) for v in h], "b": [round(120.0 * v, 3) for v in h],
            "x": list(crosstalk)}


def sampling():
    phases = [[cursors(knots, crosstalk, offset) for knots, crosstalk in zip(PULSE, CROSSTALK_MV)]
              for offset in OFFSETS_PS]
    rest = model.rest_code(ROOT / "rtl/sildual_pkg.sv")
    trim = [round(TRIM_PS_PER_CODE * (code - rest), 3) for code in range(64)]
    return {"offsets_ps": OFFSETS_PS, "phases": phases, "trim_ps": trim, "mid_code": rest}


def trip_table(rng, centre_mv, positive_scale=1.0):
    step = rng.uniform(1.1, 1.3)
    bow = rng.uniform(-0.002, 0.002)
    return [round(centre_mv + step * c * (positive_scale if c > 0 else 1.0) + bow * (c * c - 63 * 63 / 3), 4)
            for c in range(-63, 64)]


def comparators(rng):
    result = {}
    for phase in (0, 1):
        offset = rng.gauss(0.0, 11.0)
        table = trip_table(rng, offset)
        result[f"s{phase}"] = {"trip_ref0_mv": table, "trip_ref16_mv": table}
    for name, sign, positive_scale in (("u", 1, POSITIVE_SCALE_U), ("l", -1, POSITIVE_SCALE_L)):
        for phase in (0, 1):
            offset = rng.gauss(0.0, 11.0)
            gain = rng.gauss(0.0, 0.03)
            state = rng.getstate()
            ref0 = trip_table(rng, offset)
            rng.setstate(state)
            ref16 = trip_table(rng, offset + sign * VREF_MV * (1 + gain), positive_scale)
            result[f"{name}{phase}"] = {"trip_ref0_mv": ref0, "trip_ref16_mv": ref16}
    return result


def case(seed=2026):
    """Eight pairs with made-up cursors and comparators, all drawn from one fixed seed.

    The cursors spread the 60 and 120 mV steps of A and B over one precursor and two postcursors, a little
    differently in the two phases, and follow a made-up pulse over the sampling offset. Each comparator has a
    raw offset of 11 mV sigma and a trim step near 1.2 mV with a small bow. Each magnitude comparator has a
    reference gain mismatch of 3 % sigma and, at reference code 16, the unequal steps on positive and negative
    codes of the degenerated trim DAC.
    """
    rng = random.Random(seed)
    pairs = []
    for p in range(8):
        pairs.append({"seed": p + 1, "skew_ps": 0.0, "comparators": comparators(rng)})
    return {"generated_by": "tests/cases/make_training_synthetic.py", "corner": "synthetic", "ui_ps": UI_PS,
            "noise_mv": 1.0, "sampling": sampling(), "pairs": pairs}


def main():
    path = Path(__file__).with_name("training_synthetic.json")
    text = json.dumps(case(), indent=1) + "\n"
    path.write_text(text)


if __name__ == "__main__":
    main()
