import json
import math

import numpy as np
import pytest

from sildual import model, pulses

UI = model.UI
STEP = 1e-12


def flat_pulse(values, pre=1, post=10):
    """A waveform that holds each value for 20 ps around its UI-spaced instant, so that the cursors at
    instant 0 are the values themselves."""
    grid = -pre * UI + STEP * np.arange(int((pre + post) * UI / STEP) + 1)
    levels = np.zeros(pre + post + 1)
    levels[:len(values)] = values
    knots = UI * np.arange(-pre, post + 1)
    wave = np.zeros(grid.size)
    for k, t in enumerate(knots):
        near = np.abs(grid - t) <= 10e-12
        wave[near] = levels[k]
    # straight lines between the flat stretches
    held = np.zeros(grid.size, dtype=bool)
    for t in knots:
        held |= np.abs(grid - t) <= 10e-12
    wave[~held] = np.interp(grid[~held], grid[held], wave[held])
    return wave.tolist()


def pulse_set(a, b_high, b_low, x, dc=0.0, a_outer=None):
    """Pulses of a linear driver unless a_outer is given: an A flip at the outer level then moves both
    currents, a + (b_high + b_low) / 2."""
    if a_outer is None:
        length = max(len(a), len(b_high), len(b_low))
        padded = [np.pad(np.asarray(w, dtype=float), (0, length - len(w))) for w in (a, b_high, b_low)]
        a_outer = (padded[0] + 0.5 * (padded[1] + padded[2])).tolist()
    return {"step_s": STEP, "start_s": -UI, "dc_v": dc, "a": flat_pulse(a), "a_outer": flat_pulse(a_outer),
            "b_high": flat_pulse(b_high), "b_low": flat_pulse(b_low), "x": flat_pulse(x)}


def mv(values):
    return [1e-3 * v for v in values]


KNOWN = pulse_set(a=mv([0, 60, 6, -3]), b_high=mv([0, 120, 12, 0]), b_low=mv([0, 120, 12, 0]), x=mv([0, 2, 1, 0]))


def test_cursors_are_the_samples_at_the_instant():
    c = model.cursors(KNOWN, 0.0)
    assert c["first"] == 1
    assert np.allclose(c["a"][:4], mv([0, 60, 6, -3]), atol=1e-9)
    assert np.allclose(c["x"][:4], mv([0, 2, 1, 0]), atol=1e-9)


def test_main_levels():
    c = model.cursors(pulse_set(mv([0, 60]), mv([0, 130]), mv([0, 110]), mv([0]), dc=1e-3), 0.0)
    assert model.main_levels(c) == pytest.approx({3: 0.191, 1: 0.061, -1: -0.059, -3: -0.169}, abs=1e-9)


def test_known_eyes():
    # mains of +-180 and +-60 mV, 18 + 3 mV of distortion and 3 mV of crosstalk a side
    for decision in ("sign", "d1", "d2"):
        assert model.eye_height(KNOWN, 0.0, decision) == pytest.approx(72e-3, abs=1e-9)
    assert model.eye_bounds(KNOWN, 0.0, "d1") == pytest.approx((156e-3, 84e-3), abs=1e-9)
    assert model.eye_bounds(KNOWN, 0.0, "d2") == pytest.approx((-84e-3, -156e-3), abs=1e-9)


def test_b_cursor_sign_counts():
    # a post cursor of B against one of A of opposite sign: +-6 mV, not +-18
    p = pulse_set(mv([0, 60, 6]), mv([0, 120, -12]), mv([0, 120, -12]), mv([0]))
    assert model.eye_height(p, 0.0, "d1") == pytest.approx(108e-3, abs=1e-9)
    assert model.eye_height(p, 0.0, "sign") == pytest.approx(108e-3, abs=1e-9)


def test_dc_level_moves_bounds_not_heights():
    p = pulse_set(mv([0, 60]), mv([0, 120]), mv([0, 120]), mv([0]), dc=5e-3)
    assert model.eye_bounds(p, 0.0, "sign") == pytest.approx((65e-3, -55e-3), abs=1e-9)
    assert model.eye_height(p, 0.0, "sign") == pytest.approx(120e-3, abs=1e-9)


@pytest.mark.parametrize("b_high, b_low, d1, d2", [(100, 120, 52, 72), (120, 100, 72, 52)])
def test_magnitude_eyes_apart_in_both_orders(b_high, b_low, d1, d2):
    p = pulse_set(mv([0, 60, 6, -3]), mv([0, b_high, 12]), mv([0, b_low, 12]), mv([0, 2, 1]))
    assert model.eye_height(p, 0.0, "d1") == pytest.approx(d1 * 1e-3, abs=1e-9)
    assert model.eye_height(p, 0.0, "d2") == pytest.approx(d2 * 1e-3, abs=1e-9)


def test_slow_outer_flip_closes_the_magnitude_eyes():
    # an outer flip that reaches 168 mV in its UI and leaves 30 behind, against 180 and 18 for a linear driver
    p = pulse_set(mv([0, 60, 6]), mv([0, 120, 12]), mv([0, 120, 12]), mv([0]), a_outer=mv([0, 168, 30]))
    linear = pulse_set(mv([0, 60, 6]), mv([0, 120, 12]), mv([0, 120, 12]), mv([0]))
    assert model.eye_bounds(linear, 0.0, "d1") == pytest.approx((162e-3, 78e-3), abs=1e-9)
    assert model.eye_bounds(p, 0.0, "d1") == pytest.approx((138e-3, 90e-3), abs=1e-9)
    assert model.eye_bounds(p, 0.0, "d2") == pytest.approx((-90e-3, -138e-3), abs=1e-9)
    assert model.eye_height(p, 0.0, "sign") == pytest.approx(60e-3, abs=1e-9)


def brute_bounds(p, decision):
    upper, lower = model.DECISIONS[decision]
    pre, post = model.span(p, 0.0)
    length = pre + post + 1
    patterns = np.array(np.meshgrid(*[model.SYMBOLS] * length)).reshape(length, -1).T
    bottom, top = math.inf, -math.inf
    for pattern in patterns:
        _, v = model.line_on_pattern(p, 0.0, pattern)
        if pattern[post] in upper:
            bottom = min(bottom, v[0])
        else:
            top = max(top, v[0])
    return bottom, top


def test_bounds_equal_a_search_of_every_pattern():
    short = dict(pre=1, post=3)
    p = {"step_s": STEP, "start_s": -UI, "dc_v": 2e-3,
         "a": flat_pulse(mv([-2, 60, 6, -3]), **short), "a_outer": flat_pulse(mv([-5, 170, 25, -7]), **short),
         "b_high": flat_pulse(mv([0, 125, 10, 2]), **short), "b_low": flat_pulse(mv([0, 115, 14, -2]), **short),
         "x": flat_pulse(mv([0.5, 2, -1, 0]), **short)}
    for decision in ("sign", "d1", "d2"):
        bottom, top = brute_bounds(p, decision)
        crosstalk = 3.5e-3
        assert model.eye_bounds(p, 0.0, decision) == pytest.approx((bottom - crosstalk, top + crosstalk), abs=1e-9)


@pytest.mark.parametrize("threshold, margin", [(110, 26), (130, 26), (100, 16), (140, 16)])
def test_half_eye_margin_takes_the_nearer_side(threshold, margin):
    assert model.half_eye_margin(KNOWN, 0.0, "d1", threshold * 1e-3) == pytest.approx(margin * 1e-3, abs=1e-9)


def test_worst_pattern_reaches_the_bound():
    p = pulse_set(mv([0, 60, 6, -3]), mv([0, 120, 12]), mv([0, 100, 10]), mv([0, 2, 1]), a_outer=mv([0, 170, 25, -2]))
    for decision in ("sign", "d1", "d2"):
        bottom, top = model.eye_bounds(p, 0.0, decision)
        for side, expected in (("upper", bottom), ("lower", top)):
            pattern, aggressor = model.worst_pattern(p, 0.0, decision, side)
            _, v = model.line_on_pattern(p, 0.0, pattern, aggressor)
            assert v[-1] == pytest.approx(expected, abs=1e-9)


def test_worst_patterns_differ_for_d1_and_d2():
    d1, _ = model.worst_pattern(KNOWN, 0.0, "d1", "upper")
    d2, _ = model.worst_pattern(KNOWN, 0.0, "d2", "lower")
    main = len(d1) - 2
    assert d1[main] == 3 and d2[main] == -3
    assert d1 != d2


def test_line_on_pattern_known_values():
    p = pulse_set(mv([0, 60, 6]), mv([0, 120, 12]), mv([0, 100, 10]), mv([0]))
    symbols = [3] * 11 + [-1, 3, -3, 1, 3]
    ks, v = model.line_on_pattern(p, 0.0, symbols)
    got = dict(zip(ks.tolist(), v.tolist()))
    # -1 after +3: -60 + 18; +3 after -1: 180 - 6; -3 after +3: -160 + 18; +1 after -3: 60 - 16
    assert got[11] == pytest.approx(-42e-3, abs=1e-9)
    assert got[12] == pytest.approx(174e-3, abs=1e-9)
    assert got[13] == pytest.approx(-142e-3, abs=1e-9)
    assert got[14] == pytest.approx(44e-3, abs=1e-9)


def test_mag_eye_on_pattern_known_value():
    p = pulse_set(mv([0, 60, 6]), mv([0, 120, 12]), mv([0, 100, 10]), mv([0]))
    # every transition of a long random pattern, so the eye equals the worst case with no crosstalk
    rng = np.random.default_rng(3)
    a = rng.integers(0, 2, 400)
    b = rng.integers(0, 2, 400)
    centre = model.magnitude_centre(p)
    expected = min(model.eye_height(p, centre, "d1"), model.eye_height(p, centre, "d2"))
    # d2: -60 - 16 against -160 + 18
    assert expected == pytest.approx(66e-3, abs=1e-6)
    assert model.mag_eye_on_pattern(p, a, b, 0.0) == pytest.approx(expected, abs=1e-6)


def test_crosstalk_builds_steps_from_the_pulse():
    p = pulse_set(mv([0, 60]), mv([0, 120]), mv([0, 120]), mv([0, 2, 1])) | {"aggressor_swing_v": 0.18}
    times = UI * np.arange(-1, 4)
    # a full swing up at 0 is two units: twice 0, 2, 2 + 1, 2 + 1
    assert model.crosstalk(p, [(0.0, 0.36)], times) == pytest.approx(mv([0, 4, 6, 6, 6]), abs=1e-9)
    # and back down at 2 UI
    assert model.crosstalk(p, [(0.0, 0.36), (2 * UI, -0.36)], times) == pytest.approx(mv([0, 4, 6, 2, 0]), abs=1e-9)
    assert model.crosstalk(p, [(UI, -0.18)], times) == pytest.approx(mv([0, 0, -2, -3, -3]), abs=1e-9)


def test_crosstalk_needs_the_swing_of_its_pulse():
    p = pulse_set(mv([0, 60]), mv([0, 120]), mv([0, 120]), mv([0, 2, 1]))
    with pytest.raises(model.ModelError, match="swing"):
        model.crosstalk(p, [(0.0, 0.36)], [0.0])
    with pytest.raises(model.ModelError, match="swing"):
        model.crosstalk(p | {"aggressor_swing_v": -0.18}, [(0.0, 0.36)], [0.0])


def test_mag_eye_on_pattern_adds_the_crosstalk_given():
    p = pulse_set(mv([0, 60, 6]), mv([0, 120, 12]), mv([0, 100, 10]), mv([0]))
    rng = np.random.default_rng(3)
    a = rng.integers(0, 2, 400)
    b = rng.integers(0, 2, 400)
    quiet = model.mag_eye_on_pattern(p, a, b, 0.0)
    # every outer symbol pulled 5 mV towards zero closes both magnitude eyes by 5 mV
    symbols = (2 * a - 1) * (1 + 2 * b)
    pull = np.where(np.abs(symbols) == 3, -5e-3 * np.sign(symbols), 0.0)
    assert model.mag_eye_on_pattern(p, a, b, 0.0, crosstalk_v=pull) == pytest.approx(quiet - 5e-3, abs=1e-9)
    assert model.mag_eye_on_pattern(p, a, b, 0.0, crosstalk_v=-pull) == pytest.approx(quiet + 5e-3, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.mag_eye_on_pattern(p, a, b, 0.0, crosstalk_v=pull[:-1])
    with pytest.raises(model.ModelError):
        model.mag_eye_on_pattern(p, a, b, 0.0, crosstalk_v=np.where(pull == 0, np.nan, pull))


def lane_from_model(p, sent_a, sent_b, with_aggressor, splits=()):
    """Lane decks whose line is the model's own, sampled by the lane's clock at the model's eye centre, one deck
    for each range of judged symbols between the splits."""
    from sildual import lane, measure
    levels = measure.symbols(sent_a, sent_b)
    first = lane.DATA_START + 9 * UI
    centre = model.magnitude_centre(p)
    taus = np.arange(-0.5, 0.5, 0.02) * UI
    lines = np.array([model.line_on_pattern(p, centre + tau, levels)[1] for tau in taus])
    ks = model.line_on_pattern(p, centre, levels)[0]
    t = (first + (ks[np.newaxis, :] - ks[0]) * UI + taus[:, np.newaxis]).T.ravel()
    v = lines.T.ravel()
    if with_aggressor:
        # the aggressor's symbols, each a one-UI pulse from the middle of its 30 ps edge
        bits = measure.prbs7(len(levels) + 47, lane.AGGRESSOR_SEED)[7:]
        middles = lane.DATA_START + 0.37 * UI + 15e-12 + UI * np.arange(bits.size)
        v = v + sum((2 * int(bit) - 1) * model.waveform(p, "x", t - middle) for bit, middle in zip(bits, middles))
    bounds = [int(ks[0]), *splits, int(ks[-1])]
    runs = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        instant = first + (low - ks[0]) * UI
        grid_taus, grid = measure.eye_samples(t, v, instant, UI, high - low)
        begin = 4 * (low // 4)
        runs.append({"begin": begin, "eye": {"instant": instant, "lag": low - begin, "symbols": high - low,
                                             "taus": grid_taus, "grid": grid}})
    return runs


def test_compare_with_model_agrees_with_its_own_line():
    from sildual import lane
    p = pulse_set(mv([0, 60, 6, -3]), mv([0, 120, 12]), mv([0, 100, 10]), mv([0, 8, 4])) | {"aggressor_swing_v": 0.18}
    rng = np.random.default_rng(5)
    a, b = rng.integers(0, 2, 200), rng.integers(0, 2, 200)
    same = lane.compare_with_model(p, lane_from_model(p, a, b, True), a, b, 0.0)
    assert same["model_agreement_pct"] == pytest.approx(0.0, abs=0.01)
    assert same["model_mag_eye_mv"] == pytest.approx(same["lane_mag_eye_on_model_symbols_mv"], abs=1e-3)
    # a lane line without the aggressor's crosstalk differs from the model's by the crosstalk it left out
    quiet = lane.compare_with_model(p, lane_from_model(p, a, b, False), a, b, 0.0)
    assert quiet["model_mag_eye_mv"] == pytest.approx(same["model_mag_eye_mv"], abs=1e-9)
    assert quiet["lane_mag_eye_on_model_symbols_mv"] - same["lane_mag_eye_on_model_symbols_mv"] > 3


def test_compare_with_model_takes_every_deck_of_a_split_lane():
    from sildual import lane
    p = pulse_set(mv([0, 60, 6, -3]), mv([0, 120, 12]), mv([0, 100, 10]), mv([0, 8, 4])) | {"aggressor_swing_v": 0.18}
    rng = np.random.default_rng(5)
    a, b = rng.integers(0, 2, 200), rng.integers(0, 2, 200)
    whole = lane.compare_with_model(p, lane_from_model(p, a, b, True), a, b, 0.0)
    runs = lane_from_model(p, a, b, True, splits=(97,))
    split = lane.compare_with_model(p, runs, a, b, 0.0)
    # the second deck's symbols within a pulse's reach of its start are left out
    post = model.span(p, model.magnitude_centre(p))[1]
    assert split["model_symbols"] == whole["model_symbols"] - (post - runs[1]["eye"]["lag"])
    assert split["model_agreement_pct"] == pytest.approx(0.0, abs=0.01)
    # and so a deck that starts from rest, whose first symbols lack their history, still agrees
    runs[1]["eye"]["grid"][:, :post - runs[1]["eye"]["lag"]] *= 0.5
    assert lane.compare_with_model(p, runs, a, b, 0.0) == pytest.approx(split, abs=1e-9)
    # the second deck alone judges fewer symbols
    runs = lane_from_model(p, a, b, True, splits=(97,))
    assert lane.compare_with_model(p, runs[:1], a, b, 0.0)["model_symbols"] < whole["model_symbols"]


def test_eye_width_of_a_triangle():
    # a triangular main cursor of 250 ps base: at u UI from the peak the main is 60(1 - u) and the
    # neighbour takes 180u, so the sign eye is open while u < 0.25; d1 likewise with 120(1 - u)
    grid = -UI + STEP * np.arange(int(11 * UI / STEP) + 1)
    tri = np.clip(1 - np.abs(grid) / UI, 0, None)
    p = {"step_s": STEP, "start_s": -UI, "dc_v": 0.0, "a": (0.06 * tri).tolist(), "a_outer": (0.18 * tri).tolist(),
         "b_high": (0.12 * tri).tolist(), "b_low": (0.12 * tri).tolist(), "x": np.zeros(grid.size).tolist()}
    assert model.eye_width(p, "sign", points=241) == pytest.approx(0.5, abs=0.01)
    assert model.eye_width(p, "d1", points=241) == pytest.approx(0.5, abs=0.01)


def test_q_factor_and_margin():
    assert model.q_factor(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert model.margin_at_ber(36e-3, 2e-3, 1e-12) == pytest.approx(36e-3 - 14.068e-3, abs=1e-5)
    assert model.total_sigma(1e-3, 1e-12, 2e9) == pytest.approx(math.sqrt(1e-6 + 4e-6), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.q_factor(0)


def test_threshold_from_tables():
    tables = {"trip_ref0_mv": list(np.arange(-63, 64) * 1.2 + 5.0),
              "trip_ref16_mv": list(np.arange(-63, 64) * 1.2 + 125.0)}
    assert model.threshold(tables, "u0", -4) == pytest.approx((125.0 - 4.8) * 1e-3)
    assert model.threshold(tables, "s1", 2) == pytest.approx((5.0 + 2.4) * 1e-3)
    assert model.threshold(tables, "l0", 0, reference_code=8) == pytest.approx(65e-3)
    with pytest.raises(model.ModelError):
        model.threshold(tables, "u0", 64)
    with pytest.raises(model.ModelError):
        model.threshold({"trip_ref0_mv": [0.0] * 126, "trip_ref16_mv": [0.0] * 127}, "u0", 0)


def test_missing_pulse_fails():
    broken = dict(KNOWN)
    del broken["b_low"]
    with pytest.raises(model.ModelError, match="b_low"):
        model.eye_height(broken, 0.0, "d1")


@pytest.mark.parametrize("change", [
    {"a": ["1e-3", "nan"] * 800},
    {"a_outer": "none"},
    {"x": [0.0] * 10},
    {"b_high": list(-np.asarray(KNOWN["b_high"]))},
    {"step_s": 0},
    {"dc_v": None},
])
def test_garbled_pulses_fail(change):
    with pytest.raises(model.ModelError):
        model.eye_height(KNOWN | change, 0.0, "sign")


def test_mag_eye_on_pattern_judges_the_symbols_asked():
    p = pulse_set(mv([0, 60, 6]), mv([0, 120, 12]), mv([0, 100, 10]), mv([0]))
    centre = model.magnitude_centre(p)
    # +3 after -3 is the lowest +3 and -3 after +3 the highest -3, each once; a +1 after +3 is the highest
    # level under D1
    symbols = [1] * 11 + [3, 1, -3, 3, -1, -3, -1, 1, -1, 1, 1]
    a = [1 if s > 0 else 0 for s in symbols]
    b = [1 if abs(s) == 3 else 0 for s in symbols]
    ks, v = model.line_on_pattern(p, centre, symbols)
    line = dict(zip(ks.tolist(), v.tolist()))
    d1 = min(line[11], line[14]) - max(line[k] for k in range(12, 20) if k != 14)
    d2 = min(line[k] for k in range(11, 20) if symbols[k] != -3) - max(line[13], line[16])
    assert model.mag_eye_on_pattern(p, a, b, 0.0, phases=1, start=11, count=9) == pytest.approx(min(d1, d2), abs=1e-12)
    with pytest.raises(model.ModelError):
        model.mag_eye_on_pattern(p, a, b, 0.0, phases=1, start=5, count=9)
    with pytest.raises(model.ModelError):
        model.mag_eye_on_pattern(p, a, b, 0.0, phases=1, start=11, count=20)
    # without symbols 11 and 13, the lowest +3 is 14 and the highest -3 is 16
    kept = [12, 14, 15, 16, 17, 18, 19]
    d1 = line[14] - max(line[k] for k in kept if k != 14)
    d2 = min(line[k] for k in kept if symbols[k] != -3) - line[16]
    assert model.mag_eye_on_pattern(p, a, b, 0.0, phases=1, start=11, count=9, only=kept) == pytest.approx(
        min(d1, d2), abs=1e-12)


def test_pattern_checks():
    with pytest.raises(model.ModelError):
        model.mag_eye_on_pattern(KNOWN, [0, 1, 2] * 10, [0, 1, 0] * 10, 0.0)
    with pytest.raises(model.ModelError):
        model.mag_eye_on_pattern(KNOWN, [0, 1] * 10, [0, 1] * 9, 0.0)


# measurement of the pulses from the transient

def synthetic_transient(low=-0.06, high=0.06, outer=0.18):
    plan = pulses.schedule()
    t = np.arange(0.0, plan["stop"] + 1e-12, 1e-12)
    v = np.where(t < plan["a_step"] + 100e-12, low, np.where(t < plan["b_step"] + 100e-12, high, outer))

    def bump(launch, height):
        return height * np.exp(-0.5 * ((t - launch - 180e-12) / 30e-12) ** 2)

    v += bump(plan["a"], 0.12) - bump(plan["b_low"], 0.12) + bump(plan["x"], 0.006)
    v += bump(plan["b_high"], 0.11) - bump(plan["a_outer"], 0.34)
    return t, v, plan


def test_responses_known_answer():
    t, v, plan = synthetic_transient()
    found = pulses.responses(t, v, plan)
    for name, peak in (("a", 0.06), ("b_low", 0.12), ("b_high", 0.11), ("x", 0.003), ("a_outer", 0.17)):
        assert max(found[name]) == pytest.approx(peak, rel=1e-3), name
    assert found["levels_v"] == pytest.approx({"+3": 0.18, "+1": 0.06, "-1": -0.06})
    assert found["dc_v"] == pytest.approx(0.0, abs=1e-9)


def test_responses_unequal_levels():
    t, v, plan = synthetic_transient(low=-0.05, high=0.07)
    found = pulses.responses(t, v, plan)
    assert found["dc_v"] == pytest.approx(0.01)
    assert found["levels_v"] == pytest.approx({"+3": 0.18, "+1": 0.07, "-1": -0.05})


def test_responses_of_a_short_run_fail():
    t, v, plan = synthetic_transient()
    keep = t < plan["b_high"]
    with pytest.raises(pulses.measure.MeasureError):
        pulses.responses(t[keep], v[keep], plan)


@pytest.mark.parametrize("spacing, aggressor", [(24, 164), (70, 440)])
def test_schedule_of_slots(spacing, aggressor):
    plan = pulses.schedule(start=1e-9, latency=0.7e-9, spacing=spacing)
    assert plan["a"] == pytest.approx(1e-9 + 12 * UI + 0.7e-9, abs=1e-18)
    assert plan["a_outer"] - plan["b_step"] == pytest.approx(spacing * UI, abs=1e-18)
    # the aggressor is timed at its own source, so the transmitter's latency leaves it
    assert plan["x"] == pytest.approx(1e-9 + aggressor * UI, abs=1e-18)
    assert plan["stop"] == pytest.approx(plan["x"] + (spacing - pulses.QUIET) * UI, abs=1e-18)


@pytest.mark.parametrize("spacing", [24, 70])
def test_streams_play_the_schedule(spacing):
    a, b = pulses.streams(spacing)
    symbols = (2 * a.astype(int) - 1) * (1 + 2 * b.astype(int))
    expected = np.full(12 + 6 * spacing + 8, -1)
    expected[12] = 1
    expected[12 + spacing] = -3
    expected[12 + 2 * spacing:] = 1
    expected[12 + 3 * spacing] = 3
    expected[12 + 4 * spacing:] = 3
    expected[12 + 5 * spacing] = -3
    assert symbols.tolist() == expected.tolist()


def test_latency_from_the_first_rise_after_the_slot():
    t = np.arange(0.0, 3e-9, 1e-12)
    # an early toggle before the slot, then the pulse's rise 0.8 ns after it
    a = np.where((t > 0.2e-9) & (t < 0.3e-9), 1.0, -1.0) + np.where((t > 1.8e-9) & (t < 1.925e-9), 2.0, 0.0)
    assert pulses.latency(t, a, 1e-9) == pytest.approx(0.8e-9, abs=1e-12)
    with pytest.raises(pulses.PulseError, match="never rises"):
        pulses.latency(t, a, 2e-9)
    with pytest.raises(pulses.PulseError, match="latency"):
        pulses.latency(t, a, 0.9e-9)


def test_clock_from_pulses_alternates():
    p = pulse_set(mv([0, 60, 6]), mv([0, 120, 12]), mv([0, 120, 12]), mv([0]))
    times, v = pulses.clock_wave(p, periods=6, step=1e-12)
    at = lambda k: float(np.interp(k * UI, times, v))
    # alternating outer symbols: 180 less the 18 mV the previous one pulls back
    assert at(6) == pytest.approx(0.162, abs=1e-6)
    assert at(7) == pytest.approx(-0.162, abs=1e-6)


# the model bench's figures

from sildual import modelbench  # noqa: E402


@pytest.fixture(autouse=True)
def rest_code_32(monkeypatch):
    # the known answers below are worked about a rest code of 32
    monkeypatch.setattr(modelbench, "REST_CODE", 32)


def linear_tables(offset_mv, reference_mv, step_mv=1.2):
    codes = np.arange(-63, 64)
    return {"trip_ref0_mv": list(offset_mv + step_mv * codes),
            "trip_ref16_mv": list(offset_mv + reference_mv + step_mv * codes)}


LINEAR_TRIM = [(code - 32) * 60 / 32 for code in range(64)]


def test_training_case_carries_the_product_form():
    case = modelbench.training_case("typical", KNOWN, {1: {"s0": linear_tables(0, 0)}}, 1.5e-3, 0.0, LINEAR_TRIM)
    phase = case["pairs"][0]["phases"][1]
    first = phase["first"]
    assert phase["a"][first - 1:first + 3] == pytest.approx([0, 60, 6, -3], abs=1e-6)
    # the outer pulse less the inner one
    assert phase["b"][first - 1:first + 3] == pytest.approx([0, 120, 12, 0], abs=1e-6)
    assert phase["x"][first - 1:first + 3] == pytest.approx([0, 2, 1, 0], abs=1e-6)
    assert case["noise_mv"] == pytest.approx(1.5)
    assert case["ui_ps"] == 125


def test_phase_instants_split_the_duty_error():
    assert modelbench.phase_instants(100e-12, 6e-12) == pytest.approx([97e-12, 103e-12])


def test_cal_word_clocks_of_a_run_that_never_finished():
    assert modelbench.cal_word_clocks({"word_clocks": 2750}) == 2750
    assert modelbench.cal_word_clocks({"word_clocks": None}) == modelbench.train.LIMIT_WORDS
    assert modelbench.train.LIMIT_WORDS > 4096


def test_thresholds_at_the_codes_found():
    tables = {"s0": linear_tables(4.0, 0.0), "u0": linear_tables(-3.0, 121.0), "l0": linear_tables(2.0, -119.0)}
    found = modelbench.thresholds(tables, {"trims": {"s0": -3, "u0": 2, "l0": 0}, "ref_code": 16})
    assert found == pytest.approx({"s0": 0.4e-3, "u0": 120.4e-3, "l0": -117e-3})


@pytest.mark.parametrize("first_mv, second_mv, seed", [(116.0, 122.0, 1), (122.0, 116.0, 2)])
def test_worst_margin_and_budget(first_mv, second_mv, seed):
    # two pairs whose D1 thresholds sit 4 and 2 mV off the 120 mV centre, each the worse once
    trips = {s: {"s0": 0.0, "s1": 0.0, "u0": 1e-3 * u, "u1": 1e-3 * u, "l0": -0.12, "l1": -0.12}
             for s, u in ((1, first_mv), (2, second_mv))}
    noise = {"sign": 1e-3, "d1": 2e-3, "d2": 2e-3}
    rows = modelbench.margins(KNOWN, {1: [0.0, 0.0], 2: [0.0, 0.0]}, trips, noise, 0.0)
    worst = min((row for row in rows if row["decision"] != "sign"), key=lambda row: row["margin"])
    # the d1 eye runs from 84 to 156 mV: 36 mV half eye, less the 4 mV the threshold is off, less 7.03 * 2 mV
    assert worst["seed"] == seed
    assert worst["margin"] == pytest.approx(36e-3 - 4e-3 - model.q_factor(1e-12) * 2e-3, abs=1e-6)
    budget = modelbench.voltage_budget(KNOWN, 0.0, worst["decision"], worst)
    assert budget["levels"] == pytest.approx(60e-3)
    assert budget["crosstalk"] == pytest.approx(-3e-3)
    assert sum(budget.values()) == pytest.approx(worst["margin"], abs=1e-9)


# KNOWN at instant 0 gives D1 the upper symbol +3 (main 180, settled 195 mV) and the lower +1 (main 60, settled
# 63 mV), a settled half-level of 66 mV about 129 mV, post-cursors of 18 and 3 mV and 3 mV of crosstalk.
@pytest.mark.parametrize("threshold_mv, side, table", [
    (116.0, "lower", {"main": -3.0, "pre": 0.0, "post": 21.0, "crosstalk": 3.0, "offset": 13.0, "latch": 0.0}),
    (122.0, "upper", {"main": 15.0, "pre": 0.0, "post": 21.0, "crosstalk": 3.0, "offset": -7.0, "latch": 0.0})])
def test_loss_table_of_known_cursors(threshold_mv, side, table):
    trips = {1: {"s0": 0.0, "s1": 0.0, "u0": 1e-3 * threshold_mv, "u1": 1e-3 * threshold_mv, "l0": -0.12, "l1": -0.12}}
    rows = modelbench.margins(KNOWN, {1: [0.0, 0.0]}, trips, {"sign": 1e-3, "d1": 2e-3, "d2": 2e-3}, 0.0)
    row = next(row for row in rows if row["comparator"] == "u0")
    lost = modelbench.losses(KNOWN, row)
    assert lost["side"] == side
    assert lost["settled_half"] == pytest.approx(66e-3, abs=1e-9)
    assert {name: 1e3 * lost[name] for name in table} == pytest.approx(table, abs=1e-6)
    assert lost["noise"] == pytest.approx(model.q_factor(1e-12) * 2e-3, rel=1e-9)
    assert lost["settled_half"] - sum(lost[name] for name in modelbench.LOSSES) == pytest.approx(row["margin"], abs=1e-9)


def test_losses_add_up_to_the_margin_on_either_side():
    # a pre-cursor of 5 mV, unequal B pulses and the latch's losses on both eyes, thresholds each side of both eyes
    p = pulse_set(mv([5, 60, 6, -3]), mv([0, 130, 12]), mv([0, 110, 9]), mv([1, 2, 1]), dc=4e-3)
    trips = {seed: {"s0": 0.0, "s1": 0.0, "u0": 1e-3 * d1, "u1": 1e-3 * d1, "l0": 1e-3 * d2, "l1": 1e-3 * d2}
             for seed, (d1, d2) in enumerate([(110.0, -135.0), (131.0, -118.0), (120.0, -122.0)])}
    shrink = {"d1": (-0.004, 0.003), "d2": (-0.002, 0.006)}
    rows = modelbench.margins(p, {seed: [2e-12, 2e-12] for seed in trips}, trips,
                              {"sign": 1e-3, "d1": 2e-3, "d2": 2e-3}, 0.0, shrink)
    sides = set()
    for row in (row for row in rows if row["decision"] != "sign"):
        lost = modelbench.losses(p, row)
        sides.add(lost["side"])
        assert lost["pre"] == pytest.approx(5e-3, abs=1e-9)
        assert lost["latch"] == pytest.approx({"d1": (0.004, 0.003), "d2": (0.002, 0.006)}[row["decision"]][
            lost["side"] == "lower"], abs=1e-12)
        assert lost["settled_half"] - sum(lost[name] for name in modelbench.LOSSES) == pytest.approx(row["margin"], abs=1e-9)
    assert sides == {"upper", "lower"}


# noise and jitter read from the runs

def test_crossing_slope_of_a_sine():
    t = np.arange(0, 2e-9, 0.5e-12)
    v = 0.1 * np.sin(2 * np.pi * 4e9 * t)
    assert pulses.crossing_slope(t, v, 0.3e-9) == pytest.approx(2 * np.pi * 4e9 * 0.1, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(2e9, 5e9), (5e9, 2e9)])
def test_crossing_slope_takes_the_slower_edge(rise, fall):
    period = 250e-12
    t = np.arange(0, 2e-9, 0.25e-12)
    phase = np.mod(t, period)
    up = 0.2 / rise
    v = np.where(phase < up, -0.1 + rise * phase, 0.1 - fall * (phase - up))
    v = np.maximum(v, -0.1)
    assert pulses.crossing_slope(t, v, 0.3e-9) == pytest.approx(min(rise, fall), rel=0.02)


def test_crossing_slope_of_a_stuck_clock_fails():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(pulses.PulseError):
        pulses.crossing_slope(t, np.full(t.size, 0.05), 0.3e-9)


def test_echoed_values():
    log = "gain_s = 2.2\nonoise_s = 0.0135\nnoise of something else = 3\n"
    assert pulses.echoed(log, ["gain_s", "onoise_s"]) == {"gain_s": 2.2, "onoise_s": 0.0135}


def test_latch_noise_is_density_over_half_the_window():
    assert pulses.latch_noise(8e-9, 100e-12, 120e-12) == pytest.approx(8e-9 / math.sqrt(40e-12), rel=1e-9)
    assert pulses.latch_noise(8e-9, 100e-12, 140e-12) == pytest.approx(8e-9 / math.sqrt(80e-12), rel=1e-9)


@pytest.mark.parametrize("density, start, end", [(8e-9, 120e-12, 100e-12), (8e-9, 100e-12, 100e-12),
                                                 (0.0, 100e-12, 120e-12), (float("nan"), 100e-12, 120e-12)])
def test_latch_noise_refuses_an_empty_window_or_density(density, start, end):
    with pytest.raises(pulses.PulseError):
        pulses.latch_noise(density, start, end)


def test_referred_noise_sums_preamp_and_latch_in_power():
    assert pulses.referred(3e-3, 2.0, 4e-3) == pytest.approx(2.5e-3, rel=1e-9)
    assert pulses.referred(3e-3, 2.0, 0.0) == pytest.approx(1.5e-3, rel=1e-9)


def comparator_figures(onoise_s, gain_s, onoise_u, gain_u):
    # a latch density and window that give 4 mV at the latch's input
    return {"gain_s": gain_s, "gain_u": gain_u, "onoise_s": onoise_s, "onoise_u": onoise_u,
            "latch_density": 4e-3 * math.sqrt(2 * 20e-12), "latch_start": 100e-12, "latch_end": 120e-12}


def test_comparator_noise_takes_the_worse_comparator_in_either_order():
    magnitude_worse = pulses.comparator_noise(comparator_figures(3e-3, 2.0, 6e-3, 2.5))
    assert magnitude_worse["latch_noise_v"] == pytest.approx(4e-3, rel=1e-9)
    assert magnitude_worse["noise_sign_v"] == pytest.approx(2.5e-3, rel=1e-9)
    assert magnitude_worse["noise_magnitude_v"] == pytest.approx(math.hypot(6e-3, 4e-3) / 2.5, rel=1e-9)
    assert magnitude_worse["noise_v"] == magnitude_worse["noise_magnitude_v"]
    assert magnitude_worse["latch_sign_v"] == pytest.approx(2e-3, rel=1e-9)
    assert magnitude_worse["latch_window_s"] == pytest.approx(20e-12, rel=1e-9)
    sign_worse = pulses.comparator_noise(comparator_figures(6e-3, 2.5, 3e-3, 2.0))
    assert sign_worse["noise_v"] == sign_worse["noise_sign_v"] == pytest.approx(math.hypot(6e-3, 4e-3) / 2.5, rel=1e-9)


def test_comparator_noise_needs_the_latch_figures():
    found = comparator_figures(3e-3, 2.0, 6e-3, 2.5)
    del found["latch_end"]
    with pytest.raises(pulses.PulseError, match="latch_end"):
        pulses.comparator_noise(found)


def test_latch_deck_reads_its_sizes_from_the_cell(tmp_path):
    env = {"SIGNOFF_HEADER": "header.sp", "SIGNOFF_VDD": "0.7", "corner": "typical"}
    deck = pulses.latch_deck(env, [tmp_path / "cells.sp"])
    assert "Xstage vdd 0 stagep stagen vdd stageq stageqb latch" in deck
    assert "Vdinp xstage.dinp 0 0" in deck and "Vdinn xstage.dinn 0 0" in deck
    assert "meas tran latch_end when outcm=0.233333 rise=1" in deck


@pytest.mark.parametrize("log", ["gain_s = 2.2\n", "gain_s = 2.2\nonoise_s = nan\n", "gain_s = 2.2\nonoise_s = \n",
                                 "gain_s = 2.2\nonoise_s = 1e-3\nonoise_s = 2e-3\n", "gain_s = -2.2\nonoise_s = 1e-3\n"])
def test_echoed_missing_or_garbled_fails(log):
    with pytest.raises(pulses.PulseError):
        pulses.echoed(log, ["gain_s", "onoise_s"])


# the sampling phase: the trim's sweep, the model of the phase search and the figures at the trained instant

def eye_pulses(rise_ui, fall_ui, peak_s=0.0, amplitude=0.06):
    """Triangular pulses of a linear driver, rising over rise_ui and falling over fall_ui to a peak at peak_s.
    Past half a UI each side a neighbour's outer symbol eats into the sign eye, so a symmetric triangle of
    half base B UI leaves a sign eye of (3 - 2B) / 2 UI, where 60(1 - u/B) meets 180(1 - (1 - u)/B)."""
    grid = -UI + STEP * np.arange(int(11 * UI / STEP) + 1)
    u = (grid - peak_s) / UI
    tri = np.where(u < 0, np.clip(1 + u / rise_ui, 0, None), np.clip(1 - u / fall_ui, 0, None))
    return {"step_s": STEP, "start_s": -UI, "dc_v": 0.0, "a": (amplitude * tri).tolist(),
            "a_outer": (3 * amplitude * tri).tolist(), "b_high": (2 * amplitude * tri).tolist(),
            "b_low": (2 * amplitude * tri).tolist(), "x": np.zeros(grid.size).tolist()}


def stepped_half_window(base_ui, threshold_mv):
    """Half width (s) of the symmetric eye where the upper eye's bottom stays above the threshold:
    60(1 - u/B) - 180(1 - (1 - u)/B) = threshold, in the stretch where the neighbour reaches."""
    u = (3 - (2 + threshold_mv / 60) * base_ui) / 4
    assert u >= 1 - base_ui
    return u * UI


SWEEP = 1e-12 * np.array(LINEAR_TRIM)
STEP_PS = 60 / 32
PEAK = 3e-12
# half bases of the 0.55 and 0.72 UI sign eyes, from (3 - 2B) / 2
BASES = {0.55: 0.95, 0.72: 0.78}


@pytest.mark.parametrize("width", [0.55, 0.72])
def test_sign_eyes_of_the_construction(width):
    p = eye_pulses(BASES[width], BASES[width], PEAK)
    instants = PEAK + UI * np.linspace(-0.45, 0.45, 901)
    left, right, reaches = model.clean_stretch(instants, model.sign_bounds(p, instants), 0.0)
    assert not reaches
    assert (right - left) / UI == pytest.approx(width, abs=1e-3)
    assert 0.5 * (left + right) == pytest.approx(PEAK, abs=0.1e-12)
    left, right, _ = model.clean_stretch(instants, model.sign_bounds(p, instants), 0.03)
    assert 0.5 * (right - left) == pytest.approx(stepped_half_window(BASES[width], 30), abs=0.1e-12)


@pytest.mark.parametrize("width", [0.55, 0.72])
@pytest.mark.parametrize("skew_ps", [0, 20, -20, 40, -40])
def test_phase_search_finds_the_sign_eye_centre(width, skew_ps):
    p = eye_pulses(BASES[width], BASES[width], PEAK)
    skew = 1e-12 * skew_ps
    found = model.phase_search(p, skew + SWEEP, [0.03, -0.03, 0.03, -0.03])
    # the stepped window is clean at code 0 or 63 when it runs past either end of the sweep
    half = stepped_half_window(BASES[width], 30)
    beyond = skew + SWEEP[0] > PEAK - half or skew + SWEEP[-1] < PEAK + half
    assert found["flag"] == beyond
    if not beyond:
        assert found["kept"] == pytest.approx(PEAK, abs=(STEP_PS + 1) * 1e-12)
        assert abs(skew + SWEEP[found["code"]] - found["kept"]) <= 0.5 * STEP_PS * 1e-12 + 1e-18


def test_flags_of_the_construction():
    # the two eyes and four skews give both answers, so that the case above tests both
    flags = {(width, skew): model.phase_search(eye_pulses(BASES[width], BASES[width], PEAK), 1e-12 * skew + SWEEP,
                                               [0.03, -0.03])["flag"] for width in BASES for skew in (40, -40)}
    assert flags == {(0.55, 40): False, (0.55, -40): True, (0.72, 40): True, (0.72, -40): True}
    assert not model.phase_search(eye_pulses(0.78, 0.78, PEAK), -20e-12 + SWEEP, [0.03, -0.03])["flag"]


def test_a_skew_moves_the_kept_trim_by_exactly_the_skew():
    # an eye that leans, so that its stepped centres differ from its peak
    p = eye_pulses(0.30, 0.42, PEAK)
    still = model.phase_search(p, SWEEP, [0.03, -0.025])
    for skew in (17e-12, -23e-12):
        moved = model.phase_search(p, skew + SWEEP, [0.03, -0.025])
        assert not moved["flag"]
        assert moved["kept"] == pytest.approx(still["kept"], abs=1e-18)
        assert (moved["kept"] - skew) - still["kept"] == pytest.approx(-skew, abs=1e-18)
    # the window at the lower threshold is the wider, so its centre and the mean sit nearer the peak
    rise, fall = 0.30 * UI, 0.42 * UI
    centres = [PEAK + 0.5 * (fall - rise) * (1 - mv / 60) for mv in (30, 25)]
    assert still["centres"] == pytest.approx(centres, abs=1e-16)
    assert still["kept"] == pytest.approx(np.mean(centres), abs=1e-16)


def test_a_shut_window_flags():
    found = model.phase_search(eye_pulses(0.78, 0.78, PEAK), SWEEP, [0.07, -0.07])
    assert found["flag"] and found["code"] is None and math.isnan(found["kept"])
    assert math.isnan(model.sweep_slack(eye_pulses(0.78, 0.78, PEAK), SWEEP, [0.07]))


@pytest.mark.parametrize("sweep", [SWEEP[::-1], np.concatenate([SWEEP[:40], SWEEP[39:63]]), [0.0], SWEEP * np.nan])
def test_a_sweep_that_does_not_rise_fails(sweep):
    with pytest.raises(model.ModelError):
        model.phase_search(KNOWN, sweep, [0.03])


@pytest.mark.parametrize("skew_ps", [0, 30, -30, 45])
def test_slack_against_the_ends_of_the_sweep(skew_ps):
    p = eye_pulses(0.95, 0.95, PEAK)
    half = stepped_half_window(0.95, 30)
    skew = 1e-12 * skew_ps
    expected = min(PEAK - half - (skew + SWEEP[0]), skew + SWEEP[-1] - (PEAK + half))
    assert model.sweep_slack(p, skew + SWEEP, [0.03, -0.03]) == pytest.approx(expected, abs=0.01e-12)


RTL_SEARCH = """module phase_search #(
    parameter int PAIRS = 8,
    parameter int SIGN_STEP = 24,  // trim codes
    parameter int CLEAN_BAR = 3
) (
"""


def test_search_parameters_from_the_rtl(tmp_path):
    path = tmp_path / "phase_search.sv"
    path.write_text(RTL_SEARCH)
    assert model.search_parameters(path) == {"SIGN_STEP": 24, "CLEAN_BAR": 3}
    path.write_text("module m #(parameter int CLEAN_BAR = 2, parameter int SIGN_STEP = 17);\n"
                    "// parameter int SIGN_STEP = 5\nendmodule\n")
    assert model.search_parameters(path) == {"SIGN_STEP": 17, "CLEAN_BAR": 2}


@pytest.mark.parametrize("text", [
    RTL_SEARCH.replace("    parameter int SIGN_STEP = 24,  // trim codes\n", ""),
    RTL_SEARCH.replace("= 24", "= 2 * 12"),
    RTL_SEARCH.replace("= 24", "= "),
    RTL_SEARCH.replace("= 3", "= 3a"),
    RTL_SEARCH + "    parameter int CLEAN_BAR = 4\n",
])
def test_garbled_search_parameters_fail(tmp_path, text):
    path = tmp_path / "phase_search.sv"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.search_parameters(path)
    with pytest.raises(model.ModelError, match="no"):
        model.search_parameters(tmp_path / "missing.sv")


def test_training_case_grid():
    p = eye_pulses(0.30, 0.42, PEAK)
    tables = {seed: {"s0": linear_tables(0, 0)} for seed in (1, 2)}
    case = modelbench.training_case("typical", p, tables, 1e-3, PEAK, LINEAR_TRIM, -20.8)
    sampling = case["sampling"]
    assert sampling["offsets_ps"] == list(range(-160, 161, 2))
    assert sampling["mid_code"] == 32
    assert sampling["trim_ps"][32] == 0 and sampling["trim_ps"][0] == -60 and sampling["trim_ps"][63] == 58.125
    assert [pair["skew_ps"] for pair in case["pairs"]] == [-20.8, -20.8]
    grid = sampling["phases"]
    assert len(grid) == 161 and all(len(phases) == 2 for phases in grid)
    # one reach across the grid, so that the logic can interpolate between its points
    assert len({(c["first"], len(c["a"]), len(c["b"]), len(c["x"])) for phases in grid for c in phases}) == 1

    # offset 0 holds the cursors at the centre, with zeros where the grid reaches further
    middle = grid[80]
    assert case["pairs"][0]["phases"] == middle
    c = model.cursors(p, PEAK)
    shift = middle[0]["first"] - c["first"]
    assert shift >= 0
    assert middle[0]["a"][shift:shift + len(c["a"])] == pytest.approx(1e3 * c["a"], abs=1e-4)
    assert middle[1]["b"][shift:shift + len(c["a"])] == pytest.approx(1e3 * (c["a_outer"] - c["a"]), abs=1e-4)
    assert not any(middle[0]["a"][:shift]) and not any(middle[0]["a"][shift + len(c["a"]):])

    # the main cursor 20 ps later falls 0.16 UI down the 0.42 UI fall, and 20 ps earlier 0.16 UI down the rise
    first = middle[0]["first"]
    assert grid[90][0]["a"][first] == pytest.approx(60 * (1 - 0.16 / 0.42), abs=1e-3)
    assert grid[70][1]["a"][first] == pytest.approx(60 * (1 - 0.16 / 0.30), abs=1e-3)
    assert grid[90][0]["b"][first] == pytest.approx(120 * (1 - 0.16 / 0.42), abs=1e-3)


@pytest.mark.parametrize("change", [
    {0: math.nan}, {32: 0.5}, {40: -3.0}, {10: "slow"},
])
def test_garbled_trim_tables_fail(change):
    trim = list(LINEAR_TRIM)
    for code, value in change.items():
        trim[code] = value
    with pytest.raises(modelbench.measure.MeasureError):
        modelbench.training_case("typical", KNOWN, {1: {}}, 1e-3, 0.0, trim)
    with pytest.raises(modelbench.measure.MeasureError):
        modelbench.checked_trim(LINEAR_TRIM[:63])


# a trim of 2 ps a code below the rest code and 1.5 ps above it
BENT_TRIM = [2.0 * (code - 32) if code < 32 else 1.5 * (code - 32) for code in range(64)]


def trained(codes, skew_ps, step=25):
    p = eye_pulses(0.95, 0.95, PEAK)
    tables = {seed: {"s0": linear_tables(0, 0), "s1": linear_tables(0, 0)} for seed in codes}
    training = {"pairs": [{"trims": {"s0": 0, "s1": 0}, "phase_code": codes[seed], "flags": {"phase": False}}
                          for seed in sorted(codes)]}
    return modelbench.trained_sampling(p, tables, training, PEAK - 6e-12, BENT_TRIM, skew_ps, step)


@pytest.mark.parametrize("skew_ps, worst, residual_ps", [(10, 2, 22), (-10, 1, -34)])
def test_phase_figures_with_a_known_trim(skew_ps, worst, residual_ps):
    # codes 20 and 40 sit 24 ps early and 12 ps late of the rest code, each pair's residual the worse once
    sampling = trained({1: 20, 2: 40}, skew_ps)
    figures = modelbench.phase_figures(sampling)
    assert figures["phase_code_min"] == 20 and figures["phase_code_max"] == 40
    assert figures["phase_worst_seed"] == worst
    assert figures["phase_residual_ui"] == pytest.approx(residual_ps / 125, abs=1e-9)
    assert figures["rtl_phase_code"] == {1: 20, 2: 40}[worst]
    assert figures["trim_step_ps"] == pytest.approx(2.0)
    assert figures["trim_range_ps"] == pytest.approx(46.5)
    # the eye's centre lies 6 ps after the magnitude centre, so the model keeps the code 6 ps - skew from the rest code
    assert figures["model_phase_code"] == {10: 30, -10: 43}[skew_ps]
    # a 30 mV step in both directions, 19.53 ps each side of the eye's centre
    half = 1e12 * stepped_half_window(0.95, 30)
    assert figures["phase_range_slack_ps"] == pytest.approx(min(6 - half - (skew_ps - 64), skew_ps + 46.5 - (6 + half)),
                                                             abs=0.01)


def test_trained_instants_move_by_exactly_the_skew():
    still = trained({1: 20, 2: 40}, 0.0)
    moved = trained({1: 20, 2: 40}, -20.8)
    for seed in (1, 2):
        assert np.array(moved["instants"][seed]) - np.array(still["instants"][seed]) == pytest.approx([-20.8e-12] * 2, abs=1e-18)
    assert still["instants"][1] == pytest.approx([PEAK - 6e-12 - 24e-12] * 2, abs=1e-18)


def test_stepped_sign_codes_stop_at_the_trim_ends():
    tables = {"s0": linear_tables(0, 0), "s1": linear_tables(0, 0)}
    levels = modelbench.search_thresholds(tables, {"trims": {"s0": -60, "s1": 60}}, 8)
    expected = [modelbench.model.threshold(tables[name], name, code)
                for name, code in (("s0", -52), ("s0", -63), ("s1", 63), ("s1", 52))]
    assert levels == pytest.approx(expected)


@pytest.mark.parametrize("code", [None, 64, -1, 31.5, True, "32"])
def test_a_missing_or_garbled_phase_code_fails(code):
    with pytest.raises(modelbench.measure.MeasureError):
        trained({1: 20, 2: code}, 0.0)


def test_timing_budget_takes_what_training_leaves():
    budget = modelbench.timing_budget({"d1": 0.70, "d2": 0.60}, 1e-12, -0.176, 2.0)
    jitter = model.q_factor(1e-12) * 1e-12 / UI
    assert budget["timing_jitter_ui"] == pytest.approx(jitter)
    assert budget["timing_training_ui"] == pytest.approx(0.176 + 0.008)
    assert budget["timing_margin_ui"] == pytest.approx(0.30 - jitter - 0.184)
    assert modelbench.timing_budget({"d1": 0.60, "d2": 0.70}, 1e-12, 0.176, 2.0) == budget


def decided(instant):
    """A decision eye of known bounds: the latch sees the sign eye 4 mV less on top and D1's 9 mV less on top."""
    eyes = {"sign": {"line": (0.030, -0.028), "decision": (0.026, -0.028), "line_eye": 0.058, "decision_eye": 0.054,
                     "shrink": (-0.004, 0.0), "threshold": 0.0, "latch": (1, 0)},
            "d1": {"line": (0.150, 0.090), "decision": (0.141, 0.090), "line_eye": 0.060, "decision_eye": 0.051,
                   "shrink": (-0.009, 0.0), "threshold": 0.1434, "latch": (0, 0)},
            "d2": {"line": (-0.090, -0.150), "decision": (-0.090, -0.148), "line_eye": 0.060, "decision_eye": 0.058,
                   "shrink": (0.0, 0.002), "threshold": -0.121, "latch": (1, 0)}}
    signal = [{"threshold": 0.0, "gain": 2.2 + 0.01 * k, "delay": 28e-12, "preamp_delay": (24 + k) * 1e-12}
              for k in range(6)]
    return {"instant": instant, "eyes": eyes, "signal": {"reference": 0.12, "comparators": signal}, "cpu_s": 15.0,
            "seed": 2, "reference_code": 16}


def test_decision_figures_of_a_known_eye():
    found = modelbench.decision_figures(decided(PEAK + 8e-12), PEAK)
    assert found["decision_instant_ps"] == pytest.approx(8.0)
    assert found["line_d1_eye_mv"] == pytest.approx(60.0) and found["decision_d1_eye_mv"] == pytest.approx(51.0)
    assert found["decision_sign_eye_mv"] == pytest.approx(54.0) and found["line_sign_eye_mv"] == pytest.approx(58.0)
    assert found["decision_preamp_delay_ps"] == pytest.approx(29.0)
    assert found["decision_preamp_gain"] == pytest.approx(2.2)


def test_margins_take_what_the_latch_loses():
    p = eye_pulses(0.95, 0.95, PEAK)
    levels = {1: {"s0": 0.0, "u0": 0.120, "l0": -0.120, "s1": 0.0, "u1": 0.120, "l1": -0.120}}
    noise = {"sign": 0.0, "d1": 0.0, "d2": 0.0}
    plain = modelbench.margins(p, {1: [PEAK, PEAK]}, levels, noise, 0.0)
    lost = modelbench.margins(p, {1: [PEAK, PEAK]}, levels, noise, 0.0,
                              {"sign": (-0.004, 0.0), "d1": (-0.009, 0.0), "d2": (0.0, 0.002)})
    for before, after in zip(plain, lost):
        bottom, top = model.eye_bounds(p, PEAK, before["decision"])
        change = {"sign": (-0.004, 0.0), "d1": (-0.009, 0.0), "d2": (0.0, 0.002)}[before["decision"]]
        assert after["half_eye"] == pytest.approx(min(bottom + change[0] - before["threshold"],
                                                      before["threshold"] - top - change[1]))
        budget = modelbench.voltage_budget(p, PEAK, after["decision"], after)
        assert sum(budget.values()) == pytest.approx(after["margin"], abs=1e-9)


PULSE_RUN = {"spacing_ui": 70, "window_ui": 26, "remaining_v": 0.4454e-3, "remaining_pulse": "a_outer"}
SHOWN = {"pulse_peak_inner_ui": 1.44, "pulse_peak_outer_ui": 1.52, "settled_half_mv": 66.0, "mag_margin_1e12_mv": 17.932,
         **{f"loss_{name}_mv": value for name, value in zip(modelbench.LOSSES, (-3, 0, 21, 3, 13, 0, 14.068))}}


def test_bench_prints_both_phase_codes(monkeypatch, capsys):
    p = eye_pulses(0.95, 0.95, PEAK) | {"noise_sign_v": 6e-3, "noise_magnitude_v": 6.5e-3, "noise_band_hz": [1e6, 1e11],
                                        "latch_noise_v": 1.4e-3, "latch_window_s": 19e-12, "latch_sign_v": 0.6e-3,
                                        "latch_magnitude_v": 0.7e-3, "jitter_s": 1.5e-12, "cpu_s": 10.0, "noise_cpu_s": 2.0,
                                        **PULSE_RUN}
    sampling = trained({1: 20, 2: 40}, 10)
    done = {"pulses": p, "sampling": sampling, "search": {"SIGN_STEP": 25, "CLEAN_BAR": 2}, "case": {},
            "decided": decided(sampling["centre"] + 8e-12),
            "figures": {"budget_worst_seed": 2, **modelbench.phase_figures(sampling), **SHOWN}}
    monkeypatch.setattr(modelbench.pulses, "corner_from_env", lambda: {"corner": "typical", "SIGNOFF_DIR": "."})
    monkeypatch.setattr(modelbench, "prepare", lambda env, folder: done)
    assert modelbench.main([]) == 0
    out = capsys.readouterr().out
    assert "stepped 25 codes either side (30.0 to 30.0 mV)" in out
    assert "latch's own noise in: 1.400 mV rms at its input" in out and "its 19.0 ps integration, 0.600 and 0.700 mV" in out
    assert "seed 2 phase code 40 (flag 0) from the logic, 30 (flag 0) from the model, sampling +22.0 ps" in out
    assert "model_phase_code = 30\nrtl_phase_code = 40\n" in out
    assert ("model: d1 eye 60.0 mV on the line, 51.0 mV as the latch sees it (upper +150.0 and +141.0 mV, lower "
            "+90.0 and +90.0 mV), the margins take 9.0 mV off; at its untrimmed threshold of +143.4 mV the latch decided 0 "
            "on the upper pattern and 0 on the lower") in out
    assert ("pulses run 26 UI after their launch, where the estimated sum of what is left of pulse a_outer, the "
            "largest, is 0.445 mV; the inner and outer A pulses peak 1.440 and 1.520 UI after their launch") in out
    assert ("settled half-level of 66.000 mV less its losses (main -3.000, pre 0.000, post 21.000, crosstalk 3.000, "
            "offset 13.000, latch 0.000, noise 14.068 mV) leaves its margin at 1e-12 of 17.932 mV") in out


def test_bench_prints_a_shut_search(monkeypatch, capsys):
    p = eye_pulses(0.95, 0.95, PEAK) | {"noise_sign_v": 6e-3, "noise_magnitude_v": 6.5e-3, "noise_band_hz": [1e6, 1e11],
                                        "latch_noise_v": 1.4e-3, "latch_window_s": 19e-12, "latch_sign_v": 0.6e-3,
                                        "latch_magnitude_v": 0.7e-3, "jitter_s": 1.5e-12, "cpu_s": 10.0, "noise_cpu_s": 2.0,
                                        **PULSE_RUN}
    # 50 codes of 1.2 mV step the thresholds past the 60 mV eye
    sampling = trained({1: 20, 2: 40}, 10, step=50)
    figures = modelbench.phase_figures(sampling)
    assert math.isnan(figures["model_phase_code"]) and math.isnan(figures["phase_range_slack_ps"])
    done = {"pulses": p, "sampling": sampling, "search": {"SIGN_STEP": 50, "CLEAN_BAR": 2}, "case": {},
            "decided": decided(sampling["centre"]), "figures": {"budget_worst_seed": 1, **figures, **SHOWN}}
    monkeypatch.setattr(modelbench.pulses, "corner_from_env", lambda: {"corner": "typical", "SIGNOFF_DIR": "."})
    monkeypatch.setattr(modelbench, "prepare", lambda env, folder: done)
    assert modelbench.main([]) == 0
    assert "from the logic, no code (flag 1) from the model" in capsys.readouterr().out


@pytest.mark.parametrize("worst", [1, 2])
def test_decision_eye_taken_at_the_pair_with_the_least_magnitude_margin(worst):
    # the worst pair's D1 threshold sits 4 mV below the centre, the other's 1 mV, each at its own ladder code
    codes = {worst: 16, 3 - worst: 17}
    offsets = {worst: -4.0, 3 - worst: -1.0}
    names = ("s0", "s1", "u0", "u1", "l0", "l1")
    tables = {seed: {name: linear_tables(offsets[seed] if name[0] == "u" else 0.0,
                                         {"s": 0.0, "u": 120.0, "l": -120.0}[name[0]] * 16 / codes[seed])
                     for name in names} for seed in (1, 2)}
    training = {"pairs": [{"trims": {name: 0 for name in names}, "ref_code": codes[seed]} for seed in (1, 2)]}
    sampling = {"instants": {1: [0.0, 0.0], 2: [2e-12, 2e-12]}}
    noise = {"noise_sign_v": 1e-3, "noise_magnitude_v": 2e-3, "jitter_s": 0.0}
    seed, instant, code = modelbench.decision_point(KNOWN, noise, tables, training, sampling)
    assert (seed, instant, code) == (worst, sampling["instants"][worst][0], 16)


def test_decision_figures_take_the_longest_delay_and_least_gain_in_either_order():
    forward = decided(PEAK)
    backward = decided(PEAK)
    backward["signal"]["comparators"] = forward["signal"]["comparators"][::-1]
    for found in (forward, backward):
        figures = modelbench.decision_figures(found, PEAK)
        assert figures["decision_preamp_delay_ps"] == pytest.approx(29.0)
        assert figures["decision_preamp_gain"] == pytest.approx(2.2)


# clean stretches of a sweep, on bounds of known shape

def tents(instants, peaks):
    """Sign bounds whose margin at a zero threshold rises and falls by 1 mV a ps about each (centre, height)."""
    instants = np.asarray(instants, dtype=float)
    margin = np.full(instants.size, -5e-3)
    for centre, height in peaks:
        margin = np.maximum(margin, height - 1e9 * np.abs(instants - centre))
    return np.stack([margin, -margin], axis=1)


@pytest.mark.parametrize("peaks, kept", [
    ([(-30e-12, 4e-3), (25e-12, 9e-3)], (25e-12, 9e-3)),
    ([(-30e-12, 9e-3), (25e-12, 4e-3)], (-30e-12, 9e-3)),
])
def test_clean_stretch_takes_the_one_with_the_largest_margin_in_either_order(peaks, kept):
    instants = 1e-12 * np.arange(-60, 61, 2.0)
    left, right, reaches = model.clean_stretch(instants, tents(instants, peaks), 0.0)
    centre, height = kept
    assert (left, right) == pytest.approx((centre - height / 1e9, centre + height / 1e9), abs=1e-18)
    assert not reaches
    # a threshold moves both edges in by its distance from the bound it meets
    left, right, _ = model.clean_stretch(instants, tents(instants, peaks), 2e-3)
    assert (left, right) == pytest.approx((centre - (height - 2e-3) / 1e9, centre + (height - 2e-3) / 1e9), abs=1e-18)


@pytest.mark.parametrize("centres, kept", [((-36e-12, 20e-12), 20e-12), ((-20e-12, 36e-12), -20e-12)])
def test_clean_stretches_that_tie_give_the_one_nearer_the_middle(centres, kept):
    instants = 1e-12 * np.arange(-60, 61, 2.0)
    left, right, _ = model.clean_stretch(instants, tents(instants, [(c, 6e-3) for c in centres]), 0.0)
    assert 0.5 * (left + right) == pytest.approx(kept, abs=1e-18)


@pytest.mark.parametrize("centre, low_end", [(-56e-12, True), (56e-12, False)])
def test_clean_stretch_at_an_end_of_the_sweep_says_so(centre, low_end):
    instants = 1e-12 * np.arange(-60, 61, 2.0)
    left, right, reaches = model.clean_stretch(instants, tents(instants, [(centre, 8e-3)]), 0.0)
    assert reaches
    assert (left, right) == pytest.approx((-60e-12, -48e-12) if low_end else (48e-12, 60e-12), abs=1e-18)


def test_clean_stretch_of_a_shut_eye_is_nan():
    instants = 1e-12 * np.arange(-60, 61, 2.0)
    left, right, reaches = model.clean_stretch(instants, tents(instants, [(0.0, -1e-3)]), 0.0)
    assert math.isnan(left) and math.isnan(right) and not reaches


# a sweep of 2 ps steps at its low end and 1.5 ps at its high end, so that each end's extension has its own step
UNEVEN = 1e-12 * np.array(BENT_TRIM)


@pytest.mark.parametrize("centre, height, slack", [
    # inside: 20 ps from the low end; past the low end by 8 ps, and past the high end by 5 ps
    (-30e-12, 14e-3, 20e-12),
    (-60e-12, 12e-3, -8e-12),
    (40.5e-12, 11e-3, -5e-12),
])
def test_sweep_slack_runs_past_each_end_at_that_end_s_step(monkeypatch, centre, height, slack):
    seen = []

    def bounds(found, instants):
        seen.append(np.asarray(instants))
        return tents(instants, [(centre, height)])

    monkeypatch.setattr(model, "sign_bounds", bounds)
    assert model.sweep_slack(KNOWN, UNEVEN, [0.0]) == pytest.approx(slack, abs=1e-18)
    wide = seen[0]
    # half a UI each way, at 2 ps below and 1.5 ps above
    assert np.all(np.diff(wide) > 0)
    assert wide[0] == pytest.approx(UNEVEN[0] - 64e-12, abs=1e-18)
    assert wide[-1] == pytest.approx(UNEVEN[-1] + 63e-12, abs=1e-18)
    assert np.diff(wide[:33]) == pytest.approx([2e-12] * 32, abs=1e-18)
    assert np.diff(wide[-43:]) == pytest.approx([1.5e-12] * 42, abs=1e-18)


def test_sweep_slack_takes_the_worst_threshold(monkeypatch):
    monkeypatch.setattr(model, "sign_bounds", lambda found, instants: tents(instants, [(-30e-12, 14e-3)]))
    # at 6 mV the stretch reaches 8 ps from its centre and keeps 26 ps from the low end, at zero 20 ps
    assert model.sweep_slack(KNOWN, UNEVEN, [6e-3, 0.0]) == pytest.approx(20e-12, abs=1e-18)
    assert model.sweep_slack(KNOWN, UNEVEN, [0.0, 6e-3]) == pytest.approx(20e-12, abs=1e-18)


# an eye open to the end of its scan

@pytest.mark.parametrize("heights", [[3, 2, 1, -1, -2], [-2, -1, 1, 2, 3], [1, 2, 3, 2, 1]])
def test_window_open_to_an_end_of_the_scan_raises_the_model_s_error(heights):
    with pytest.raises(model.ModelError, match="end of the scan"):
        model.open_window([0.0, 1.0, 2.0, 3.0, 4.0], heights)


@pytest.mark.parametrize("heights, edges", [([-1, 1, 3, 1, -3], (0.5, 3.25)), ([-3, 1, 3, 1, -1], (0.75, 3.5))])
def test_window_edges_in_either_order(heights, edges):
    assert model.open_window([0.0, 1.0, 2.0, 3.0, 4.0], heights) == pytest.approx(edges, abs=1e-12)


def test_eye_width_and_centre_of_an_eye_open_to_the_end_raise_the_model_s_error(monkeypatch):
    monkeypatch.setattr(model, "scan", lambda found, decision, instants: np.linspace(0.02, 0.01, len(instants)))
    with pytest.raises(model.ModelError, match="end of the scan"):
        model.eye_width(KNOWN, "d1")
    with pytest.raises(model.ModelError, match="end of the scan"):
        model.magnitude_centre(KNOWN)


# the earlier edge of the eye width

def tent(left, right):
    """Heights of an eye open from left to right, rising at 2 V/s and falling at 3 V/s from its edges."""
    return lambda found, decision, instants: np.minimum(2.0 * (instants - left), 3.0 * (right - instants))


def test_eye_width_moves_with_the_earlier_edge_alone(monkeypatch):
    centre = model.scan_instants(KNOWN)[60]
    left, right = centre - 0.31 * UI, centre + 0.43 * UI
    monkeypatch.setattr(model, "scan", tent(left, right))
    instants = model.scan_instants(KNOWN)
    assert model.open_window(instants, model.scan(KNOWN, "d1", instants)) == pytest.approx((left, right), abs=1e-18)
    assert model.eye_width(KNOWN, "d1") == pytest.approx(0.74, abs=1e-9)
    monkeypatch.setattr(model, "scan", tent(left - 7e-12, right))
    assert model.eye_width(KNOWN, "d1") == pytest.approx(0.74 + 7e-12 / UI, abs=1e-9)
    monkeypatch.setattr(model, "scan", tent(left, right + 7e-12))
    assert model.eye_width(KNOWN, "d1") == pytest.approx(0.74 + 7e-12 / UI, abs=1e-9)
