import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sildual import comparators, decision, measure, model, phasetrim, pulses, train

SEEDS = list(range(1, 9))
BER = 1e-12
REFERENCE_CODE = 16
SEARCH = Path(__file__).resolve().parent.parent / "rtl" / "phase_search.sv"
# sampling instants of the training case's cursor grid, from the magnitude eye's centre
OFFSETS_PS = list(range(-160, 161, 2))
REST_CODE = phasetrim.REST
TRIM_CODES = 64
LOSSES = ("main", "pre", "post", "crosstalk", "offset", "latch", "noise")


def phase_instants(centre, duty_s=0.0):
    """Phase 0 samples on ck rising and phase 1 on ckb rising, half the duty error either side."""
    return [centre - 0.5 * duty_s, centre + 0.5 * duty_s]


def cursor_set(c):
    return {"first": int(c["first"]),
            "a": [round(1e3 * v, 4) for v in c["a"]],
            "b": [round(1e3 * v, 4) for v in c["a_outer"] - c["a"]],
            "x": [round(1e3 * v, 4) for v in c["x"]]}


def checked_trim(trim_ps):
    """The trim's delays less its delay at the rest code, one a code, rising with the code."""
    try:
        trim = np.asarray(trim_ps, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError("the trim table holds values that are not numbers") from None
    if trim.shape != (TRIM_CODES,) or not np.all(np.isfinite(trim)):
        raise measure.MeasureError(f"the trim table does not hold one finite delay for each of {TRIM_CODES} codes")
    if trim[REST_CODE] != 0 or not np.all(np.diff(trim) > 0):
        raise measure.MeasureError("the trim table is not zero at the rest code or does not rise with the code")
    return trim


def training_case(corner, found, tables, noise_v, centre, trim_ps, skew_ps=0.0):
    """The case that the logic trains on: cursors in mV of the product's linear form, A and A*B, on a grid of
    sampling instants about the magnitude eye's centre, the receive clock's trim, and the comparators of eight
    pairs. Every cursor set of the grid has one reach, so that the grid can be interpolated."""
    trim = checked_trim(trim_ps)
    offsets = [1e-12 * offset for offset in OFFSETS_PS]
    reach = (model.span(found, centre + offsets[-1])[0], model.span(found, centre + offsets[0])[1])
    grid = []
    for offset in offsets:
        grid.append([cursor_set(model.cursors(found, instant, reach)) for instant in phase_instants(centre + offset)])
    middle = grid[OFFSETS_PS.index(0)]
    pairs = [{"seed": seed, "phases": middle, "skew_ps": float(skew_ps), "comparators": tables[seed]}
             for seed in sorted(tables)]
    sampling = {"offsets_ps": OFFSETS_PS, "phases": grid, "trim_ps": [round(float(v), 4) for v in trim],
                "mid_code": REST_CODE}
    return {"generated_by": "sildual/modelbench.py, run by the model bench with SILDUAL_TRAINING_CASE set", "corner": corner, "ui_ps": round(model.UI * 1e12),
            "noise_mv": round(1e3 * noise_v, 4), "sampling": sampling, "pairs": pairs}


def thresholds(tables, result):
    """Trip points (V) of every comparator at the codes that the logic found."""
    code = result.get("ref_code", REFERENCE_CODE)
    return {name: model.threshold(tables[name], name, result["trims"][name], code) for name in tables}


def cal_word_clocks(training):
    """Word clocks from reset to mission; a run in which a pair never got there reports the clocks it
    was given, so it cannot pass."""
    words = training.get("word_clocks")
    return train.LIMIT_WORDS if words is None else words


def thresholds_by_pair(tables, training):
    return {seed: thresholds(tables[seed], result) for seed, result in zip(sorted(tables), training["pairs"])}


def margins(found, instants_by_pair, levels_by_pair, noise_v, jitter_s, shrink=None):
    """Half-eye margin of each comparator at its own threshold and its own pair's sampling instants, and its
    margin at the error rate, with the noise of its own kind of comparator. shrink gives, for each decision, what
    the latch loses against the line on the upper eye's bottom and the lower eye's top (decision.eyes)."""
    rows = []
    for seed, trips in levels_by_pair.items():
        for phase, instant in enumerate(instants_by_pair[seed]):
            for decision in ("sign", "d1", "d2"):
                name = model.comparator_of(decision, phase)
                lost = (shrink or {}).get(decision, (0.0, 0.0))
                bottom, top = model.narrowed(model.eye_bounds(found, instant, decision), lost)
                half = model.half_eye_margin(found, instant, decision, trips[name], lost)
                slope = max(abs(model.slope(found, decision, instant, side)) for side in ("upper", "lower"))
                sigma = model.total_sigma(noise_v[decision], jitter_s, slope)
                rows.append({"seed": seed, "comparator": name, "decision": decision, "instant": instant,
                             "half_eye": half, "centre": 0.5 * (bottom + top), "threshold": trips[name],
                             "shrink": lost, "sigma": sigma, "slope": slope,
                             "margin": model.margin_at_ber(half, sigma, BER)})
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
        "decision": 0.5 * (row["shrink"][0] - row["shrink"][1]),
        "threshold": -abs(row["threshold"] - row["centre"]),
        "noise": -q * row["sigma"],
    }


def losses(found, row):
    """What one comparator's half eye loses to each cause on the side of the eye that sets it, from the settled
    half-level down to its margin at the error rate, each positive where it takes away: the settled half-level
    less every loss is the row's margin. A symbol's settled level is the dc level with every cursor of a run of
    that symbol, so the main cursor falls short of it by what the run's other cursors add. The worst symbols are
    those whose main levels lie nearest the threshold, and the offset is the threshold's distance, toward that
    side, from the middle of their settled levels."""
    c = model.cursors(found, row["instant"])
    upper, lower = model.DECISIONS[row["decision"]]
    first = c["first"]
    main = model.main_levels(c)
    cursor = np.array([model.contributions(c, j) for j in range(len(c["a"]))]).reshape(-1, 4)
    settled = dict(zip(model.SYMBOLS, c["dc"] + cursor.sum(axis=0)))
    high, low = min(upper, key=main.get), max(lower, key=main.get)
    middle = 0.5 * (settled[high] + settled[low])
    bottom, top = model.narrowed(model.eye_bounds(found, row["instant"], row["decision"]), row["shrink"])
    threshold = row["threshold"]
    pre, post = cursor[:first], cursor[first + 1:]
    if bottom - threshold <= threshold - top:
        symbol, side = high, "upper"
        table = {"main": settled[high] - main[high], "pre": -float(pre.min(axis=1).sum()),
                 "post": -float(post.min(axis=1).sum()), "offset": threshold - middle,
                 "latch": -min(0.0, row["shrink"][0])}
    else:
        symbol, side = low, "lower"
        table = {"main": main[low] - settled[low], "pre": float(pre.max(axis=1).sum()),
                 "post": float(post.max(axis=1).sum()), "offset": middle - threshold,
                 "latch": max(0.0, row["shrink"][1])}
    return {"settled_half": 0.5 * (settled[high] - settled[low]), "side": side, "symbol": symbol, **table,
            "crosstalk": float(np.sum(np.abs(c["x"]))), "noise": model.q_factor(BER) * row["sigma"]}


def phase_code(result):
    code = result.get("phase_code")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < TRIM_CODES:
        raise measure.MeasureError(f"training returned phase code {code!r}, not a whole number from 0 to {TRIM_CODES - 1}")
    return code


def search_thresholds(tables, result, step):
    """Trip points (V) of both sign comparators with their calibrated codes stepped up and down, as the phase
    search sets them, held at the trim's ends as the logic holds them."""
    return [model.threshold(tables[name], name, max(-63, min(63, result["trims"][name] + sign * step)))
            for name in ("s0", "s1") for sign in (1, -1)]


def trained_sampling(found, tables, training, centre, trim_ps, skew_ps, step):
    """Each pair's sampling instants at the phase code that the logic kept, and the model's search beside it.
    skew_ps is the pairs' sampling instant at the rest code less the magnitude eye's centre."""
    trim = 1e-12 * checked_trim(trim_ps)
    sweep = centre + 1e-12 * skew_ps + trim
    seeds = sorted(tables)
    results = dict(zip(seeds, training["pairs"]))
    codes = {seed: phase_code(results[seed]) for seed in seeds}
    levels = {seed: search_thresholds(tables[seed], results[seed], step) for seed in seeds}
    return {
        "centre": centre, "trim": trim, "skew": 1e-12 * skew_ps, "codes": codes, "thresholds": levels,
        "instants": {seed: phase_instants(sweep[codes[seed]]) for seed in seeds},
        "flags": {seed: bool(results[seed].get("flags", {}).get("phase")) for seed in seeds},
        "predicted": {seed: model.phase_search(found, sweep, levels[seed]) for seed in seeds},
        "slack": min(model.sweep_slack(found, sweep, levels[seed]) for seed in seeds),
    }


def phase_figures(sampling):
    """Phase codes, the residual that training leaves (signed, the worst pair by size), the trim's step and
    smaller half range, and the slack of the search against the sweep's ends."""
    centre, trim, codes = sampling["centre"], sampling["trim"], sampling["codes"]
    residuals = {seed: instants[0] - centre for seed, instants in sampling["instants"].items()}
    worst = max(residuals, key=lambda seed: abs(residuals[seed]))
    predicted = sampling["predicted"][worst]["code"]
    return {
        "phase_code_min": min(codes.values()),
        "phase_code_max": max(codes.values()),
        "phase_residual_ui": residuals[worst] / model.UI,
        "phase_worst_seed": worst,
        "model_phase_code": math.nan if predicted is None else predicted,
        "rtl_phase_code": codes[worst],
        "trim_step_ps": 1e12 * float(np.max(np.diff(trim))),
        "trim_range_ps": 1e12 * min(trim[REST_CODE] - trim[0], trim[-1] - trim[REST_CODE]),
        "phase_range_slack_ps": 1e12 * sampling["slack"],
    }


def timing_budget(widths, jitter_s, residual_ui, step_ps):
    """Half the narrower magnitude eye, less the jitter at the error rate and what training leaves of the
    sampling instant, its residual and half a trim step."""
    jitter = model.q_factor(BER) * jitter_s / model.UI
    training = abs(residual_ui) + 0.5e-12 * step_ps / model.UI
    return {"timing_margin_ui": 0.5 * min(widths["d1"], widths["d2"]) - jitter - training,
            "timing_jitter_ui": jitter, "timing_training_ui": training}


def noise_of(noise):
    return {"sign": noise["noise_sign_v"], "d1": noise["noise_magnitude_v"], "d2": noise["noise_magnitude_v"]}


def decision_point(found, noise, tables, training, sampling):
    """The sampling instant and reference code of the pair whose magnitude margin on the line is the least,
    where the decision eye is taken."""
    rows = margins(found, sampling["instants"], thresholds_by_pair(tables, training), noise_of(noise), noise["jitter_s"])
    worst = min((row for row in rows if row["decision"] != "sign"), key=lambda row: row["margin"])
    result = dict(zip(sorted(tables), training["pairs"]))[worst["seed"]]
    return worst["seed"], worst["instant"], result.get("ref_code", REFERENCE_CODE)


def decision_figures(decided, centre):
    eyes = decided["eyes"]
    signal = decided["signal"]["comparators"]
    return {
        "decision_instant_ps": 1e12 * (decided["instant"] - centre),
        **{f"{kind}_{name}_eye_mv": 1e3 * eyes[name][f"{kind}_eye"] for name in ("sign", "d1", "d2")
           for kind in ("line", "decision")},
        "decision_preamp_delay_ps": 1e12 * max(c["preamp_delay"] for c in signal),
        "decision_preamp_gain": min(c["gain"] for c in signal),
        "decision_cpu_s": decided["cpu_s"],
    }


def figures(found, noise, tables, training, sampling, decided=None):
    by_pair = thresholds_by_pair(tables, training)
    shrink = {name: eye["shrink"] for name, eye in decided["eyes"].items()} if decided else None
    rows = margins(found, sampling["instants"], by_pair, noise_of(noise), noise["jitter_s"], shrink)
    magnitude = [row for row in rows if row["decision"] != "sign"]
    worst = min(magnitude, key=lambda row: row["margin"])
    worst_sign = min((row for row in rows if row["decision"] == "sign"), key=lambda row: row["margin"])
    budget = voltage_budget(found, worst["instant"], worst["decision"], worst)
    lost = losses(found, worst)

    instants = [instant for pair in sampling["instants"].values() for instant in pair]
    heights = {decision: min(model.eye_height(found, instant, decision) for instant in instants)
               for decision in ("sign", "d1", "d2")}
    widths = {decision: model.eye_width(found, decision) for decision in ("sign", "d1", "d2")}
    phase = phase_figures(sampling)
    timing = timing_budget(widths, noise["jitter_s"], phase["phase_residual_ui"], phase["trim_step_ps"])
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
        "model_instant_ps": 1e12 * sampling["centre"],
        "budget_levels_mv": 1e3 * budget["levels"],
        "budget_isi_mv": 1e3 * budget["isi"],
        "budget_crosstalk_mv": 1e3 * budget["crosstalk"],
        "budget_decision_mv": 1e3 * budget["decision"],
        "budget_threshold_mv": 1e3 * budget["threshold"],
        "budget_noise_jitter_mv": 1e3 * budget["noise"],
        "budget_worst_seed": worst["seed"],
        "settled_half_mv": 1e3 * lost["settled_half"],
        **{f"loss_{name}_mv": 1e3 * lost[name] for name in LOSSES},
        "sign_offset_after_trim_mv": max(offsets),
        **timing,
        **phase,
        "pulse_tail_mv": 1e3 * found["tail_v"],
        "pulse_spacing_ui": found["spacing_ui"],
        "pulse_window_ui": found["window_ui"],
        "pulse_remaining_mv": 1e3 * found["remaining_v"],
        "pulse_peak_inner_ui": found["peak_inner_s"] / model.UI,
        "pulse_peak_outer_ui": found["peak_outer_s"] / model.UI,
        "pulse_peak_difference_ui": (found["peak_outer_s"] - found["peak_inner_s"]) / model.UI,
        "level_p3_mv": 1e3 * found["levels_v"]["+3"],
        "level_p1_mv": 1e3 * found["levels_v"]["+1"],
        "level_m1_mv": 1e3 * found["levels_v"]["-1"],
        **(decision_figures(decided, sampling["centre"]) if decided else {}),
    }


def prepare(env, folder, skew_ps=0.0):
    """Pulses, comparators, the trim table and the training at the corner of env. skew_ps is every pair's
    sampling instant at the rest code less the magnitude eye's centre: zero for matched dies, and minus the crossed
    skew (transmit data clock path less receive clock path) for dies at opposite corners."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = env.get("corner") or env.get("SIGNOFF_CORNER", "?")
    env = dict(env) | {"corner": corner}
    search = model.search_parameters(SEARCH)

    # The decks run side by side, as many at once as spice.SOLVERS allows. The clock deck alone waits, for
    # the pulses that make its forwarded clock.
    (folder / "clktrim").mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=4) as pool:
        responses = pool.submit(pulses.transient, env, folder)
        comparator_noise = pool.submit(pulses.noise, env, folder)
        characterised = pool.submit(comparators.characterise, env, SEEDS, folder / "comparators")
        trim = pool.submit(phasetrim.table, env, folder / "clktrim")
        found = responses.result() | {"corner": corner}
        noise = pulses.jitter(env, folder, found, comparator_noise.result())
        tables = characterised.result()
        trim_ps = trim.result()
    found = found | noise
    (folder / "pulses.json").write_text(json.dumps(found))
    missing = [seed for seed in SEEDS if seed not in tables]
    if missing:
        raise measure.MeasureError(f"model: no comparators for seeds {missing}")

    # No duty error of the clock receiver reaches the model yet, so both phases sample at one instant and the
    # timing budget leaves the duty error out.
    centre = model.magnitude_centre(found)
    case = training_case(corner, found, tables, noise["noise_v"], centre, trim_ps, skew_ps)
    training = train.train(case, folder / "training")
    if len(training.get("pairs", [])) != len(SEEDS):
        raise measure.MeasureError(f"model: training returned {len(training.get('pairs', []))} pairs, not {len(SEEDS)}")
    sampling = trained_sampling(found, tables, training, centre, trim_ps, skew_ps, search["SIGN_STEP"])
    # the decision eye needs the kept instant, so its deck follows the training
    seed, instant, code = decision_point(found, noise, tables, training, sampling)
    decided = decision.run(env, folder / "decision", found, instant, code) | {"seed": seed, "reference_code": code}
    return {"case": case, "training": training, "pulses": found, "search": search, "sampling": sampling,
            "decided": decided, "figures": figures(found, noise, tables, training, sampling, decided)}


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
          f"over its gain, with the termination, line, bias and reference in, and the latch's own noise in: "
          f"{1e3 * found['latch_noise_v']:.3f} mV rms at its input, from a .noise of its input stage over the noise "
          f"bandwidth of its {1e12 * found['latch_window_s']:.1f} ps integration, {1e3 * found['latch_sign_v']:.3f} "
          f"and {1e3 * found['latch_magnitude_v']:.3f} mV referred through the preamps' gains; clock jitter "
          f"{1e12 * found['jitter_s']:.3f} ps rms from the termination, clock preamp and clkbuf's input stage; "
          f"the margin at {BER:.0e} is an estimate from these and proves no error rate")
    sampling = done["sampling"]
    steps = [0.5 * (levels[k] - levels[k + 1]) for levels in sampling["thresholds"].values() for k in (0, 2)]
    print(f"model: phase search with the sign trims stepped {done['search']['SIGN_STEP']} codes either side "
          f"({1e3 * min(steps):.1f} to {1e3 * max(steps):.1f} mV) and a clean bar of {done['search']['CLEAN_BAR']} "
          f"(rtl/phase_search.sv); the model's windows are those of the worst pattern with crosstalk and no noise")
    for seed, code in sampling["codes"].items():
        predicted = sampling["predicted"][seed]
        model_code = "no code" if predicted["code"] is None else predicted["code"]
        print(f"model: seed {seed} phase code {code} (flag {int(sampling['flags'][seed])}) from the logic, "
              f"{model_code} (flag {int(predicted['flag'])}) from the model, sampling "
              f"{1e12 * (sampling['instants'][seed][0] - sampling['centre']):+.1f} ps from the magnitude eye's centre")
    instant = sampling["instants"][done["figures"]["budget_worst_seed"]][0]
    for decision in ("sign", "d1", "d2"):
        for side in ("upper", "lower"):
            pattern, _ = model.worst_pattern(found, instant, decision, side)
            print(f"model: worst {side} side of {decision}, earliest symbol first: {' '.join(f'{s:+d}' for s in pattern)}")
    decided = done["decided"]
    print(f"model: decision eye at {1e12 * (decided['instant'] - sampling['centre']):+.1f} ps from the magnitude "
          f"eye's centre (seed {decided['seed']}, reference code {decided['reference_code']}), each worst pattern "
          f"played into a comparator without mismatch whose latch clock follows its preamp's delay; the line eye "
          f"against the preamp's output at the edge over its gain:")
    for name, eye in decided["eyes"].items():
        lost = 1e3 * (eye["shrink"][1] - eye["shrink"][0])
        print(f"model: {name} eye {1e3 * eye['line_eye']:.1f} mV on the line, {1e3 * eye['decision_eye']:.1f} mV "
              f"as the latch sees it (upper {1e3 * eye['line'][0]:+.1f} and {1e3 * eye['decision'][0]:+.1f} mV, "
              f"lower {1e3 * eye['line'][1]:+.1f} and {1e3 * eye['decision'][1]:+.1f} mV), the margins take "
              f"{lost:.1f} mV off; at its untrimmed threshold of {1e3 * eye['threshold']:+.1f} mV the latch decided "
              f"{eye['latch'][0]} on the upper pattern and {eye['latch'][1]} on the lower")
    shown = done["figures"]
    print(f"model: from the deck of events {found['spacing_ui']} UI apart, pulses run {found['window_ui']} UI after "
          f"their launch, where the estimated sum of what is left "
          f"of pulse {found['remaining_pulse']}, the largest, is {1e3 * found['remaining_v']:.3f} mV; the inner and "
          f"outer A pulses peak {shown['pulse_peak_inner_ui']:.3f} and {shown['pulse_peak_outer_ui']:.3f} UI after "
          f"their launch")
    taken = ", ".join(f"{name} {shown[f'loss_{name}_mv']:.3f}" for name in LOSSES)
    print(f"model: the worst magnitude comparator's settled half-level of {shown['settled_half_mv']:.3f} mV less its "
          f"losses ({taken} mV) leaves its margin at 1e-12 of {shown['mag_margin_1e12_mv']:.3f} mV")
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    cpu = found["cpu_s"] + found["noise_cpu_s"]
    print(f"pulses_cpu_s = {cpu:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
