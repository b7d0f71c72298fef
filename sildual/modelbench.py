import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from sildual import comparators, measure, model, pulses, train

SEEDS = list(range(1, 9))
BER = 1e-12
# the specification's allowance for the sampling instant about the eye centre, taken whole in the timing budget
SAMPLING_ALLOWANCE_UI = 0.15
REFERENCE_CODE = 16


def phase_instants(centre, duty_s=0.0):
    """Phase 0 samples on ck rising and phase 1 on ckb rising, half the duty error either side."""
    return [centre - 0.5 * duty_s, centre + 0.5 * duty_s]


def training_case(corner, found, tables, noise_v, instants):
    """The case that the logic trains on: cursors in mV of the product's linear form, A and A*B, and the
    comparators of eight pairs."""
    phases = []
    for instant in instants:
        c = model.cursors(found, instant)
        phases.append({"first": int(c["first"]),
                       "a": [round(1e3 * v, 4) for v in c["a"]],
                       "b": [round(1e3 * v, 4) for v in c["a_outer"] - c["a"]],
                       "x": [round(1e3 * v, 4) for v in c["x"]]})
    pairs = [{"seed": seed, "phases": phases, "comparators": tables[seed]} for seed in sorted(tables)]
    return {"generated_by": "sildual/modelbench.py, run by the model bench with SILDUAL_TRAINING_CASE set", "corner": corner, "ui_ps": round(model.UI * 1e12),
            "noise_mv": round(1e3 * noise_v, 4), "pairs": pairs}


def thresholds(tables, result):
    """Trip points (V) of every comparator at the codes that the logic found."""
    code = result.get("ref_code", REFERENCE_CODE)
    return {name: model.threshold(tables[name], name, result["trims"][name], code) for name in tables}


def cal_word_clocks(training):
    """Word clocks from reset to mission; a run in which a pair never got there reports the clocks it
    was given, so it cannot pass."""
    words = training.get("word_clocks")
    return train.LIMIT_WORDS if words is None else words


def margins(found, instants, levels_by_pair, noise_v, jitter_s):
    """Half-eye margin of each comparator at its own threshold, and its margin at the error rate, with the
    noise of its own kind of comparator."""
    rows = []
    for seed, trips in levels_by_pair.items():
        for phase, instant in enumerate(instants):
            for decision in ("sign", "d1", "d2"):
                name = model.comparator_of(decision, phase)
                bottom, top = model.eye_bounds(found, instant, decision)
                half = model.half_eye_margin(found, instant, decision, trips[name])
                slope = max(abs(model.slope(found, decision, instant, side)) for side in ("upper", "lower"))
                sigma = model.total_sigma(noise_v[decision], jitter_s, slope)
                rows.append({"seed": seed, "comparator": name, "decision": decision, "half_eye": half,
                             "centre": 0.5 * (bottom + top), "threshold": trips[name], "sigma": sigma,
                             "slope": slope, "margin": model.margin_at_ber(half, sigma, BER)})
    return rows


def voltage_budget(found, instant, decision, row):
    """From the open half-eye of the main levels to the margin at the error rate, for one comparator."""
    c = model.cursors(found, instant)
    upper, lower = model.DECISIONS[decision]
    levels = model.main_levels(c)
    low, high = model.distortion(c)
    crosstalk = float(np.sum(np.abs(c["x"])))
    q = model.q_factor(BER)
    return {
        "levels": 0.5 * (min(levels[s] for s in upper) - max(levels[s] for s in lower)),
        "isi": -0.5 * ((high - crosstalk) - (low + crosstalk)),
        "crosstalk": -crosstalk,
        "threshold": -abs(row["threshold"] - row["centre"]),
        "noise": -q * row["sigma"],
    }


def figures(found, noise, tables, training, instants):
    centre = float(np.mean(instants))
    by_pair = {}
    for seed, result in zip(sorted(tables), training["pairs"]):
        by_pair[seed] = thresholds(tables[seed], result)
    noise_by_decision = {"sign": noise["noise_sign_v"], "d1": noise["noise_magnitude_v"], "d2": noise["noise_magnitude_v"]}
    rows = margins(found, instants, by_pair, noise_by_decision, noise["jitter_s"])
    magnitude = [row for row in rows if row["decision"] != "sign"]
    worst = min(magnitude, key=lambda row: row["margin"])
    worst_sign = min((row for row in rows if row["decision"] == "sign"), key=lambda row: row["margin"])
    budget = voltage_budget(found, instants[int(worst["comparator"][1])], worst["decision"], worst)

    heights = {decision: min(model.eye_height(found, instant, decision) for instant in instants)
               for decision in ("sign", "d1", "d2")}
    widths = {decision: model.eye_width(found, decision) for decision in ("sign", "d1", "d2")}
    q = model.q_factor(BER)
    jitter_ui = noise["jitter_s"] / model.UI
    timing = 0.5 * min(widths["d1"], widths["d2"]) - q * jitter_ui - SAMPLING_ALLOWANCE_UI
    offsets = [abs(model.trip(tables[seed][name]["trip_ref0_mv"], result["trims"][name]))
               for seed, result in zip(sorted(tables), training["pairs"]) for name in ("s0", "s1")]

    return {
        "cal_word_clocks": cal_word_clocks(training),
        "mag_margin_1e12_mv": 1e3 * worst["margin"],
        "sign_margin_1e12_mv": 1e3 * worst_sign["margin"],
        "noise_mv": 1e3 * noise["noise_v"],
        "noise_sign_mv": 1e3 * noise["noise_sign_v"],
        "noise_magnitude_mv": 1e3 * noise["noise_magnitude_v"],
        "jitter_ps_rms": 1e12 * noise["jitter_s"],
        "model_sign_eye_mv": 1e3 * heights["sign"],
        "model_mag_eye_mv": 1e3 * min(heights["d1"], heights["d2"]),
        "model_d1_eye_mv": 1e3 * heights["d1"],
        "model_d2_eye_mv": 1e3 * heights["d2"],
        "model_mag_eye_width_ui": min(widths["d1"], widths["d2"]),
        "model_sign_eye_width_ui": widths["sign"],
        "model_instant_ps": 1e12 * centre,
        "budget_levels_mv": 1e3 * budget["levels"],
        "budget_isi_mv": 1e3 * budget["isi"],
        "budget_crosstalk_mv": 1e3 * budget["crosstalk"],
        "budget_threshold_mv": 1e3 * budget["threshold"],
        "budget_noise_jitter_mv": 1e3 * budget["noise"],
        "budget_worst_seed": worst["seed"],
        "sign_offset_after_trim_mv": max(offsets),
        "timing_margin_ui": timing,
        "timing_jitter_ui": q * jitter_ui,
        "pulse_tail_mv": 1e3 * found["tail_v"],
        "level_p3_mv": 1e3 * found["levels_v"]["+3"],
        "level_p1_mv": 1e3 * found["levels_v"]["+1"],
        "level_m1_mv": 1e3 * found["levels_v"]["-1"],
    }


def prepare(env, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = env.get("corner") or env.get("SIGNOFF_CORNER", "?")
    env = dict(env) | {"corner": corner}

    found = pulses.transient(env, folder) | {"corner": corner}
    noise = pulses.noise_and_jitter(env, folder, found)
    found = found | noise
    (folder / "pulses.json").write_text(json.dumps(found))
    tables = comparators.characterise(env, SEEDS, folder / "comparators")
    missing = [seed for seed in SEEDS if seed not in tables]
    if missing:
        raise measure.MeasureError(f"model: no comparators for seeds {missing}")

    # No duty error of the clock receiver reaches the model yet, so both phases sample at the eye centre and
    # the timing budget leaves the duty error out.
    instants = phase_instants(model.magnitude_centre(found))
    case = training_case(corner, found, tables, noise["noise_v"], instants)
    training = train.train(case, folder / "training")
    if len(training.get("pairs", [])) != len(SEEDS):
        raise measure.MeasureError(f"model: training returned {len(training.get('pairs', []))} pairs, not {len(SEEDS)}")
    return {"case": case, "training": training, "pulses": found, "instants": instants,
            "figures": figures(found, noise, tables, training, instants)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sildual.modelbench")
    parser.add_argument("--case", default=os.environ.get("SILDUAL_TRAINING_CASE", ""), help="write the training case to this path")
    args = parser.parse_args(argv)
    try:
        env = pulses.corner_from_env()
        done = prepare(env, Path(env["SIGNOFF_DIR"]))
    except (measure.MeasureError, model.ModelError, train.TrainingError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if args.case:
        Path(args.case).write_text(json.dumps(done["case"], indent=1) + "\n")
    found = done["pulses"]
    print(f"model: figures from the schematic's pulse responses at {env['corner']}; comparator noise "
          f"{1e3 * found['noise_sign_v']:.3f} mV rms (sign) and {1e3 * found['noise_magnitude_v']:.3f} mV rms "
          f"(magnitude), preamp output from {found['noise_band_hz'][0]:.0e} to {found['noise_band_hz'][1]:.0e} Hz "
          f"over its gain, with the termination, line, bias and reference in and the latch out; clock jitter "
          f"{1e12 * found['jitter_s']:.3f} ps rms from the termination, clock preamp and clkbuf's input stage; "
          f"the margin at {BER:.0e} is an estimate from these and proves no error rate")
    for decision in ("sign", "d1", "d2"):
        for side in ("upper", "lower"):
            pattern, _ = model.worst_pattern(found, done["instants"][0], decision, side)
            print(f"model: worst {side} side of {decision}, earliest symbol first: {' '.join(f'{s:+d}' for s in pattern)}")
    for name, value in done["figures"].items():
        print(f"{name} = {value:.6g}")
    cpu = found["cpu_s"] + found["noise_cpu_s"]
    print(f"pulses_cpu_s = {cpu:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
