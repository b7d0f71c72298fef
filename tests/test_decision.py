import numpy as np
import pytest

from sildual import decision, measure, model

UI = model.UI
STEP = 1e-12


def smooth_pulses():
    """Raised-cosine pulses of unequal shapes, so that each symbol and the aggressor move the line their own way."""
    grid = -UI + STEP * np.arange(int(9 * UI / STEP) + 1)

    def bump(peak, width, height):
        u = np.clip((grid - peak) / width, -1, 1)
        return (height * 0.5 * (1 + np.cos(np.pi * u))).tolist()

    return {"step_s": STEP, "start_s": -UI, "dc_v": 0.002, "a": bump(60e-12, 150e-12, 0.06),
            "a_outer": bump(70e-12, 170e-12, 0.175), "b_high": bump(70e-12, 160e-12, 0.125),
            "b_low": bump(65e-12, 160e-12, 0.115), "x": bump(90e-12, 120e-12, 0.004)}


def test_line_wave_meets_the_model_at_the_decided_symbol():
    p = smooth_pulses()
    instant = 62e-12
    for decision_name, side in decision.PATTERNS:
        pattern, aggressor = model.worst_pattern(p, instant, decision_name, side)
        ks, v = model.line_on_pattern(p, instant, pattern, aggressor)
        post = decision.decided_index(p, instant)
        start = 40e-12
        at = start + post * UI + instant
        wave = decision.line_wave(p, pattern, aggressor, instant, start, [at, at + UI])
        assert wave[0] == pytest.approx(v[list(ks).index(post)], abs=1e-9)
        # and the line bound that the model gives for that side
        bounds = model.eye_bounds(p, instant, decision_name)
        assert wave[0] == pytest.approx(bounds[0] if side == "upper" else bounds[1], abs=1e-9)


def test_line_wave_is_the_dc_level_before_the_first_pulse():
    p = smooth_pulses()
    wave = decision.line_wave(p, [3, -3, 1], [1, -1, 1], 60e-12, 500e-12, [0.0, 300e-12])
    assert wave == pytest.approx([0.002, 0.002], abs=1e-12)


def test_patterns_of_a_wrong_symbol_fail():
    with pytest.raises(decision.DecisionError, match="symbols other"):
        decision.line_wave(smooth_pulses(), [3, 2, 1], None, 60e-12, 0.0, [0.0])


def fake_log(values):
    return "\n".join(["Circuit: sildual decision eye", *(f"{name} = {value}" for name, value in values.items()),
                      "ngspice-42 done"]) + "\n"


def known_values():
    values = {"reference": 0.1194}
    for k in range(len(decision.NAMES)):
        values |= {f"out_{k}": 0.001 * (k + 1), f"line_{k}": 0.12 * (k % 3), f"gain_{k}": 2.0 + 0.1 * k,
                   f"delay_{k}": 3.0e-11 + 1e-12 * k, f"preamp_{k}": 2.5e-11 + 1e-12 * k}
    return values


def test_small_signal_of_a_known_log():
    found = decision.small_signal(fake_log(known_values()))
    assert found["reference"] == pytest.approx(0.1194)
    c = found["comparators"]
    assert c[0]["threshold"] == pytest.approx(0.0 - 0.001 / 2.0)
    assert c[4]["threshold"] == pytest.approx(0.12 - 0.005 / 2.4)
    assert c[5]["gain"] == pytest.approx(2.5) and c[5]["delay"] == pytest.approx(35e-12)
    assert c[2]["preamp_delay"] == pytest.approx(27e-12)


@pytest.mark.parametrize("change", [
    lambda v: v.pop("gain_3"),
    lambda v: v.update(delay_1="nan"),
    lambda v: v.update(out_2="1.0e-3x"),
    lambda v: v.update(gain_0=0.01),
    lambda v: v.update(delay_5=-1e-12),
    lambda v: v.pop("reference"),
])
def test_small_signal_of_a_missing_or_garbled_value_fails(change):
    values = known_values()
    change(values)
    with pytest.raises(decision.DecisionError):
        decision.small_signal(fake_log(values))


def test_small_signal_of_a_repeated_value_fails():
    text = fake_log(known_values()) + "gain_2 = 2.2\n"
    with pytest.raises(decision.DecisionError, match="2 values of gain_2"):
        decision.small_signal(text)


def clocked_waves(edges, outs, q_levels, vdd=0.7):
    """Each comparator's clock rising through vdd/2 at its edge (and once 250 ps earlier), its preamp output a
    ramp that passes outs[k] at the edge, and its latch output."""
    t = np.arange(0.0, 1.2e-9, 0.5e-12)
    waves = {}
    for k, (edge, out, q) in enumerate(zip(edges, outs, q_levels)):
        clock = np.zeros(t.size)
        for rise in (edge - 2 * UI, edge):
            clock = np.where((t >= rise - 7.5e-12) & (t < rise + UI), np.clip((t - rise + 7.5e-12) / 15e-12, 0, 1) * vdd,
                             clock)
        waves[f"v(ck_{k})"] = clock
        waves[f"out_{k}"] = out + 1e9 * (t - edge) * 0.01
        waves[f"v(q_{k})"] = np.where(t > edge + 40e-12, q * vdd, 0.0)
    return t, waves


def test_outputs_at_the_last_edge():
    edges = [0.80e-9 + 1e-12 * k for k in range(6)]
    outs = [0.03, -0.02, 0.01, -0.04, 0.026, -0.05]
    t, waves = clocked_waves(edges, outs, [1, 0, 1, 0, 0, 0])
    found = decision.at_edges(t, waves, edges, 0.7)
    assert [f["out"] for f in found] == pytest.approx(outs, abs=1e-6)
    assert [f["edge"] for f in found] == pytest.approx(edges, abs=0.1e-12)
    assert [f["q"] for f in found] == [1, 0, 1, 0, 0, 0]


def test_an_edge_away_from_its_instant_fails():
    edges = [0.80e-9] * 6
    t, waves = clocked_waves(edges, [0.0] * 6, [1] * 6)
    wanted = list(edges)
    wanted[3] += 3e-12
    with pytest.raises(decision.DecisionError, match="latch clock 3 rises"):
        decision.at_edges(t, waves, wanted, 0.7)


def test_a_clock_that_never_rises_fails():
    edges = [0.80e-9] * 6
    t, waves = clocked_waves(edges, [0.0] * 6, [1] * 6)
    waves["v(ck_2)"] = np.zeros(t.size)
    with pytest.raises(decision.DecisionError, match="latch clock 2 never rises"):
        decision.at_edges(t, waves, edges, 0.7)


def test_a_deck_that_stops_before_the_latch_resolves_fails():
    edges = [1.15e-9] * 6
    t, waves = clocked_waves(edges, [0.0] * 6, [1] * 6)
    with pytest.raises(decision.DecisionError, match="stops before"):
        decision.at_edges(t, waves, edges, 0.7)


def eyes_of(up_out, low_out, line_up=0.025, line_low=-0.020):
    """The sign decision's bounds with the upper pattern's preamp at up_out and the lower's at low_out."""
    found = {name: {"line": 0.0} for name in decision.NAMES}
    found["sign_upper"]["line"], found["sign_lower"]["line"] = line_up, line_low
    comparators = [{"threshold": 0.001, "gain": 2.0, "delay": 30e-12, "preamp_delay": 25e-12} for _ in decision.NAMES]
    sampled = [{"out": 0.0, "q": 1 if k % 2 == 0 else 0} for k in range(len(decision.NAMES))]
    sampled[0]["out"], sampled[1]["out"] = up_out, low_out
    return decision.eyes(found, {"reference": 0.12, "comparators": comparators}, sampled)["sign"]


def test_eye_as_the_latch_sees_it():
    # the traced failure: the line 25 mV above the threshold, the preamp 26 mV over a gain of 2 at the edge
    eye = eyes_of(0.026, -0.030)
    assert eye["decision"] == pytest.approx((0.001 + 0.013, 0.001 - 0.015))
    assert eye["decision_eye"] == pytest.approx(0.028)
    assert eye["line_eye"] == pytest.approx(0.045)
    assert eye["shrink"] == pytest.approx((0.014 - 0.025, -0.014 - (-0.020)))
    assert eye["latch"] == (1, 0)
    assert eye["threshold"] == pytest.approx(0.001)


def test_the_latch_seeing_more_than_the_line_takes_nothing_off():
    eye = eyes_of(0.080, -0.090)
    assert eye["shrink"] == (0.0, 0.0)
    assert eye["decision_eye"] == pytest.approx(0.085)


def test_shrink_on_the_lower_side_alone():
    eye = eyes_of(0.080, 0.010)
    assert eye["shrink"] == pytest.approx((0.0, 0.006 - (-0.020)))


def test_narrowed_takes_the_smaller_eye_side_by_side():
    assert model.narrowed((0.030, -0.025), (-0.011, 0.004)) == pytest.approx((0.019, -0.021))
    assert model.narrowed((0.030, -0.025), (0.011, -0.004)) == pytest.approx((0.030, -0.025))


def test_half_eye_margin_with_the_latch_loss():
    p = smooth_pulses()
    bottom, top = model.eye_bounds(p, 62e-12, "d1")
    threshold = 0.5 * (bottom + top)
    assert model.half_eye_margin(p, 62e-12, "d1", threshold, (-0.004, 0.001)) == pytest.approx(
        min(bottom - 0.004 - threshold, threshold - top - 0.001))


def test_reference_ports_of_the_trained_code():
    assert decision.reference_ports(16) == ["0", "0", "0", "0", "vdd"]
    assert decision.reference_ports(19) == ["vdd", "vdd", "0", "0", "vdd"]
    for code in (32, -1, True, 16.0):
        with pytest.raises(decision.DecisionError):
            decision.reference_ports(code)


def test_deck_clocks_each_latch_at_the_instant(tmp_path):
    p = smooth_pulses()
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": "header.spice", "corner": "typical"}
    text, found, times = decision.deck(env, ["cells.spice"], p, 62e-12, 17, "decision.txt")
    assert times["decide"] == pytest.approx(decision.HISTORY)
    assert times["start"] == pytest.approx(decision.HISTORY - decision.decided_index(p, 62e-12) * UI - 62e-12)
    assert text.count(" comparator\n") == 6
    assert "refladder" in text and "Xref vdd 0 vcm ib7 vdd 0 0 0 vdd vrefp vrefn refladder" in text
    assert f"pwl(time - 1e-12*v(dly_3), " in text
    assert set(found) == set(decision.NAMES)


def test_read_wave_of_the_deck_refuses_a_short_file(tmp_path):
    path = tmp_path / "decision.txt"
    names = decision.wave_names()
    path.write_text("time " + " ".join(names) + "\n0 " + " ".join(["0"] * (len(names) - 1)) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(path, names)


# the latch clocks of the generated deck

def deck_clock(text, k):
    """Latch clock k of a deck: the argument of its pwl and its points."""
    line = next(line for line in text.splitlines() if line.startswith(f"Bck_{k} "))
    body = line.split("V = pwl(", 1)[1].rstrip(")")
    argument, points = body.split(", ", 1)
    numbers = [float(value) for pair in points.split(", ") for value in pair.split(",")]
    return argument, np.array(numbers[0::2]), np.array(numbers[1::2])


def edges(times, values):
    """The middle of each ramp of a pwl and whether it rises."""
    changes = np.flatnonzero(np.diff(values) != 0)
    return [((times[j] + times[j + 1]) / 2, bool(values[j + 1] > values[j])) for j in changes]


def test_deck_clock_rises_at_the_decided_instant_and_takes_its_delay_later(tmp_path):
    p = smooth_pulses()
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": "header.spice", "corner": "typical"}
    text, _, times = decision.deck(env, ["cells.spice"], p, 62e-12, 17, "decision.txt")
    decide = times["decide"]
    for k in range(len(decision.NAMES)):
        argument, points, values = deck_clock(text, k)
        # the pwl reads time less the delay, so the clock comes that much later
        assert argument == f"time - 1e-12*v(dly_{k})"
        assert values[0] == 0.0 and set(values) == {0.0, 0.7}
        middles, rising = zip(*edges(points, values))
        assert middles == pytest.approx([decide - 2 * UI, decide - UI, decide, decide + UI], abs=1e-18)
        assert rising == (True, False, True, False)
        assert points[-1] > times["stop"]
        assert f"Vdly_{k} dly_{k} 0 dc 0" in text
        assert f"let dps_{k} = 1e12 * delay_{k}" in text and f"alter Vdly_{k} dc = $&dps_{k}" in text
        # the delay is the source's phase less the preamp output's, which lags
        out = f"ph(v(xc_{k}.prep) - v(xc_{k}.pren))"
        radians = 2 * np.pi * decision.DELAY_HZ
        assert f"let delay_{k} = (ph(v(sp_{k}) - v(sn_{k})) - {out}) / {radians:.9e}" in text


def write_columns(path, t, columns):
    rows = [" ".join(["time", *columns])]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(t, *columns.values())]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("shift, fails", [(0.0, False), (-2e-12, True), (2e-12, True)])
def test_run_takes_each_latch_edge_at_the_instant_plus_its_delay(monkeypatch, tmp_path, shift, fails):
    # the fake deck clocks each latch by its own pwl, moved by the delay that its log reports (plus a shift)
    p = smooth_pulses()
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice",
           "corner": "typical"}
    values = known_values()

    def run(text, folder, name):
        _, _, times = decision.deck(env, ["netlist.spice"], p, 62e-12, 17, "decision.txt")
        t = np.arange(0.0, times["stop"] + 1e-12, 0.5e-12)
        columns = {}
        for k in range(len(decision.NAMES)):
            _, points, levels = deck_clock(text, k)
            clock = np.interp(t - values[f"delay_{k}"] - shift, points, levels)
            rise = times["decide"] + values[f"delay_{k}"] + shift
            columns |= {f"out_{k}": 0.01 * k + 1e9 * (t - rise) * 0.01, f"v(ck_{k})": clock,
                        f"v(q_{k})": np.where(t > rise + 40e-12, 0.7, 0.0)}
        write_columns(folder / "decision.txt", t, columns)
        return fake_log(values), 5.0

    monkeypatch.setattr(decision.spice, "run", run)
    if fails:
        with pytest.raises(decision.DecisionError, match="rises at"):
            decision.run(env, tmp_path, p, 62e-12, 17)
        return
    found = decision.run(env, tmp_path, p, 62e-12, 17)
    c = found["signal"]["comparators"]
    assert [bound for name in ("sign", "d1", "d2") for bound in found["eyes"][name]["decision"]] == pytest.approx(
        [c[k]["threshold"] + 0.01 * k / c[k]["gain"] for k in range(len(decision.NAMES))], abs=1e-6)
    assert found["cpu_s"] == 5.0
