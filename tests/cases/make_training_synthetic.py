import json
import random
from pathlib import Path

VREF_MV = 120.0
PULSE = ([0.03, 0.85, 0.09, 0.03], [0.04, 0.83, 0.10, 0.03])
CROSSTALK_MV = ([0.4, 1.5, 0.8], [0.5, 1.4, 0.7])


def trip_table(rng, centre_mv):
    step = rng.uniform(1.1, 1.3)
    bow = rng.uniform(-0.002, 0.002)
    return [round(centre_mv + step * c + bow * (c * c - 63 * 63 / 3), 4) for c in range(-63, 64)]


def comparators(rng):
    result = {}
    for phase in (0, 1):
        offset = rng.gauss(0.0, 11.0)
        table = trip_table(rng, offset)
        result[f"s{phase}"] = {"trip_ref0_mv": table, "trip_ref16_mv": table}
    for name, sign in (("u", 1), ("l", -1)):
        for phase in (0, 1):
            offset = rng.gauss(0.0, 11.0)
            gain = rng.gauss(0.0, 0.03)
            state = rng.getstate()
            ref0 = trip_table(rng, offset)
            rng.setstate(state)
            ref16 = trip_table(rng, offset + sign * VREF_MV * (1 + gain))
            result[f"{name}{phase}"] = {"trip_ref0_mv": ref0, "trip_ref16_mv": ref16}
    return result


def case(seed=2026):
    """Eight pairs with made-up cursors and comparators, all drawn from one fixed seed.

    The cursors spread the 60 and 120 mV steps of A and B over one precursor and two postcursors, a little
    differently in the two phases. Each comparator has a raw offset of 11 mV sigma and a trim step near
    1.2 mV with a small bow, and each magnitude comparator a reference gain mismatch of 3 % sigma.
    """
    rng = random.Random(seed)
    pairs = []
    for p in range(8):
        phases = [{"first": 1,
                   "a": [round(60.0 * h, 3) for h in pulse],
                   "b": [round(120.0 * h, 3) for h in pulse],
                   "x": list(crosstalk)} for pulse, crosstalk in zip(PULSE, CROSSTALK_MV)]
        pairs.append({"seed": p + 1, "phases": phases, "comparators": comparators(rng)})
    return {"generated_by": "tests/cases/make_training_synthetic.py", "corner": "synthetic", "ui_ps": 125, "noise_mv": 1.0, "pairs": pairs}


def main():
    path = Path(__file__).with_name("training_synthetic.json")
    text = json.dumps(case(), indent=1) + "\n"
    path.write_text(text)


if __name__ == "__main__":
    main()
