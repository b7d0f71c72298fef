import math
from pathlib import Path

import numpy as np
import pytest

from sildual import measure, pulses

UI = pulses.UI
ENV = {"SIGNOFF_HEADER": "header.sp", "SIGNOFF_NETLIST": "netlist.sp", "SIGNOFF_DIR": ".", "SIGNOFF_VDD": "0.7",
       "corner": "typical"}


def write_wave(path, t, columns):
    rows = [" ".join(["time", *columns])]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(t, *columns.values())]
    Path(path).write_text("\n".join(rows) + "\n")


def triangle_pulses():
    grid = -UI + 1e-12 * np.arange(int(11 * UI / 1e-12) + 1)
    tri = np.clip(1 - np.abs(grid) / (0.9 * UI), 0, None)
    return {"step_s": 1e-12, "start_s": -UI, "dc_v": 0.0, "a": (0.06 * tri).tolist(), "a_outer": (0.18 * tri).tolist(),
            "b_high": (0.12 * tri).tolist(), "b_low": (0.12 * tri).tolist(), "x": np.zeros(grid.size).tolist()}


def noise_figures(onoise_ck):
    return {"gain_s": 2.0, "gain_u": 2.5, "onoise_s": 3e-3, "onoise_u": 6e-3, "latch_density": 4e-3 * math.sqrt(40e-12),
            "latch_start": 100e-12, "latch_end": 120e-12, "onoise_ck": onoise_ck, "cpu_s": 1.0}


# clock jitter from the noise at the crossing over the slope there

def clock_run(monkeypatch, early, late, offset=0.0):
    """A fake clock deck whose input stage swings as a 4 GHz sine, at slope early before the settling time and
    late after it; the two sides sit unequal about their common mode."""
    def run(text, folder, name):
        assert name == "clock" and "wrdata clock.txt v(xckbuf.ap) v(xckbuf.an)" in text
        stop = float(text.split(".tran 1p ")[1].split()[0])
        t = np.arange(0.0, stop, 0.25e-12)
        rate = np.where(t < pulses.CLOCK_SETTLE, early, late)
        v = rate / (2 * np.pi * 4e9) * np.sin(2 * np.pi * 4e9 * t)
        write_wave(Path(folder) / "clock.txt", t, {"v(xckbuf.ap)": 0.45 + 0.7 * v + offset,
                                                   "v(xckbuf.an)": 0.45 - 0.3 * v})
        return "", 2.0

    monkeypatch.setattr(pulses.spice, "run", run)


@pytest.mark.parametrize("onoise, early, late", [(0.3e-3, 2e9, 3e9), (0.5e-3, 6e9, 4e9)])
def test_jitter_is_the_crossing_noise_over_the_settled_slope(monkeypatch, tmp_path, onoise, early, late):
    clock_run(monkeypatch, early, late)
    found = pulses.jitter(ENV, tmp_path, triangle_pulses(), noise_figures(onoise))
    assert found["clock_slope_v_per_s"] == pytest.approx(late, rel=1e-3)
    assert found["jitter_s"] == pytest.approx(onoise / late, rel=1e-3)
    assert found["clock_noise_v"] == onoise
    assert found["noise_cpu_s"] == pytest.approx(3.0)


def test_jitter_of_a_clock_that_never_crosses_fails(monkeypatch, tmp_path):
    clock_run(monkeypatch, 2e9, 3e9, offset=0.2)
    with pytest.raises(pulses.PulseError, match="toggle"):
        pulses.jitter(ENV, tmp_path, triangle_pulses(), noise_figures(0.3e-3))


def test_jitter_without_the_clock_wave_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pulses.spice, "run", lambda text, folder, name: ("", 1.0))
    with pytest.raises(measure.MeasureError, match="missing"):
        pulses.jitter(ENV, tmp_path, triangle_pulses(), noise_figures(0.3e-3))


# the pulses measured from the transient

def bump(t, launch, height):
    return height * np.exp(-0.5 * ((t - launch - 180e-12) / 30e-12) ** 2)


def tail(t, launch, height):
    """A plateau that holds height where the window that starts at launch ends, and is gone well before the
    next launch's base level."""
    end = launch + pulses.AFTER
    return height * np.interp(t, [end - 0.4 * UI, end - 0.2 * UI, end + 0.2 * UI, end + 0.4 * UI], [0, 1, 1, 0])


def line(t, plan, tails=None):
    v = np.where(t < plan["a_step"] + 100e-12, -0.06, np.where(t < plan["b_step"] + 100e-12, 0.06, 0.18))
    v = v + bump(t, plan["a"], 0.12) - bump(t, plan["b_low"], 0.12) + bump(t, plan["x"], 0.006)
    v = v + bump(t, plan["b_high"], 0.11) - bump(t, plan["a_outer"], 0.34)
    for name, height in (tails or {}).items():
        v = v + tail(t, plan[name], height)
    return v


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_takes_the_largest_end_whatever_its_sign(sign):
    plan = pulses.schedule()
    t = np.arange(0.0, plan["stop"] + 1e-12, 1e-12)
    # b_low's response turns its sign and a's is halved, so their ends are -4 and +1.5 mV for sign 1
    found = pulses.responses(t, line(t, plan, {"b_low": sign * 4e-3, "a": sign * 3e-3, "x": -sign * 2e-3}), plan)
    assert found["b_low"][-1] == pytest.approx(-sign * 4e-3, abs=1e-9)
    assert found["a"][-1] == pytest.approx(sign * 1.5e-3, abs=1e-9)
    assert found["x"][-1] == pytest.approx(-sign * 1e-3, abs=1e-9)
    assert found["tail_v"] == pytest.approx(4e-3, abs=1e-9)


def test_tail_of_clean_responses_is_nil():
    plan = pulses.schedule()
    t = np.arange(0.0, plan["stop"] + 1e-12, 1e-12)
    assert pulses.responses(t, line(t, plan), plan)["tail_v"] == pytest.approx(0.0, abs=1e-9)


def transient_run(monkeypatch, latency, shift_line=None):
    """A fake pulse deck whose A input rises latency after the A pulse's slot and whose line answers each pulse
    at its slot plus shift_line (latency unless given)."""
    start = pulses.data_start()
    nominal = pulses.schedule(start)
    plan = pulses.schedule(start, latency if shift_line is None else shift_line)

    def run(text, folder, name):
        assert name == "pulses" and "wrdata pulses.txt v(rxp) v(rxn) v(xtx.a) v(xtx.ab)" in text
        t = np.arange(0.0, nominal["stop"] + 2e-12, 1e-12)
        v = line(t, plan)
        a_bits, _ = pulses.streams()
        # the driver's A input follows the stream one latency after each slot, with 15 ps edges
        levels = 2.0 * a_bits - 1
        knots, values = [0.0], [levels[0]]
        for k in np.flatnonzero(np.diff(levels)) + 1:
            middle = start + latency + k * UI
            knots += [middle - 7.5e-12, middle + 7.5e-12]
            values += [levels[k - 1], levels[k]]
        level = np.interp(t, knots, values)
        write_wave(Path(folder) / "pulses.txt", t, {"v(rxp)": 0.28 + 0.6 * v, "v(rxn)": 0.28 - 0.4 * v,
                                                    "v(xtx.a)": 0.35 + 0.3 * level, "v(xtx.ab)": 0.35 - 0.3 * level})
        return "", 4.0

    monkeypatch.setattr(pulses.spice, "run", run)
    return nominal


@pytest.mark.parametrize("latency", [0.31e-9, 0.52e-9])
def test_transient_takes_the_rise_of_the_a_input_and_measures_there(monkeypatch, tmp_path, latency):
    transient_run(monkeypatch, latency)
    found = pulses.transient(ENV, tmp_path)
    assert found["latency_s"] == pytest.approx(latency, abs=0.1e-12)
    for name, peak in (("a", 0.06), ("b_low", 0.12), ("b_high", 0.11), ("x", 0.003), ("a_outer", 0.17)):
        assert max(found[name]) == pytest.approx(peak, rel=1e-3), name
        # each pulse peaks 180 ps after its launch, one UI into its window
        assert pulses.STEP * int(np.argmax(found[name])) == pytest.approx(pulses.BEFORE + 180e-12, abs=1e-12), name
    assert found["levels_v"] == pytest.approx({"+3": 0.18, "+1": 0.06, "-1": -0.06}, abs=1e-9)
    assert found["cpu_s"] == 4.0


def test_transient_whose_a_input_rises_too_late_fails(monkeypatch, tmp_path):
    transient_run(monkeypatch, pulses.LATENCY_LIMIT + 10e-12, shift_line=0.3e-9)
    with pytest.raises(pulses.PulseError, match="latency"):
        pulses.transient(ENV, tmp_path)


# the aggressor pair

def test_aggressor_swings_one_ui_at_the_outer_level():
    middle, cm = 9.3e-9, 0.28
    times, positive, negative = pulses.aggressor_waves(middle, cm)
    edge = pulses.AGGRESSOR_EDGE
    probe = [middle - edge, middle, middle + edge, middle + UI, middle + UI + edge]
    assert np.interp(probe, times, positive) == pytest.approx([0.10, 0.28, 0.46, 0.28, 0.10], abs=1e-12)
    assert np.interp(probe, times, negative) == pytest.approx([0.46, 0.28, 0.10, 0.28, 0.46], abs=1e-12)
    difference = np.interp(probe, times, positive) - np.interp(probe, times, negative)
    assert max(difference) - min(difference) == pytest.approx(4 * pulses.AGGRESSOR_SWING, abs=1e-12)


def test_deck_drives_the_aggressor_and_rests_the_clock_s():
    deck = pulses.transient_deck(ENV, [Path("cells.sp")], "pulses.txt").splitlines()
    times, positive, negative = pulses.aggressor_waves(pulses.schedule(pulses.data_start())["x"], 0.4 * 0.7)
    assert f"Vagp agp_s 0 {pulses.pwl(times, positive)}" in deck
    assert f"Vagn agn_s 0 {pulses.pwl(times, negative)}" in deck
    assert "Vacp acp 0 0.1" in deck and "Vacn acn 0 0.46" in deck


# noise referred to the input with the latch in

@pytest.mark.parametrize("gains, onoise, worse", [((2.0, 2.5), (3e-3, 6e-3), "magnitude"),
                                                  ((2.5, 2.0), (6e-3, 3e-3), "sign")])
def test_latch_noise_is_referred_through_each_comparator_s_own_gain(gains, onoise, worse):
    found = noise_figures(0.3e-3) | {"gain_s": gains[0], "gain_u": gains[1], "onoise_s": onoise[0],
                                     "onoise_u": onoise[1]}
    noise = pulses.comparator_noise(found)
    # the latch's own 4 mV over each gain, and hypot(3, 4) = 5 mV or hypot(6, 4) mV with it over the same gain
    assert noise["latch_noise_v"] == pytest.approx(4e-3, rel=1e-9)
    assert noise["latch_sign_v"] == pytest.approx(4e-3 / gains[0], rel=1e-9)
    assert noise["latch_magnitude_v"] == pytest.approx(4e-3 / gains[1], rel=1e-9)
    assert noise["noise_sign_v"] == pytest.approx(math.hypot(onoise[0], 4e-3) / gains[0], rel=1e-9)
    assert noise["noise_magnitude_v"] == pytest.approx(math.hypot(onoise[1], 4e-3) / gains[1], rel=1e-9)
    assert noise["noise_v"] == noise[f"noise_{worse}_v"] == pytest.approx(math.sqrt(52e-6) / 2.5, rel=1e-9)
    assert noise["latch_window_s"] == pytest.approx(20e-12, rel=1e-9)


@pytest.mark.parametrize("name", ["gain_s", "gain_u", "onoise_u", "latch_density", "latch_end"])
def test_comparator_noise_without_a_figure_fails(name):
    found = noise_figures(0.3e-3)
    found.pop(name)
    with pytest.raises(pulses.PulseError, match=name):
        pulses.comparator_noise(found)


# the level of a wave over a window

@pytest.mark.parametrize("index, moves", [(9, False), (10, True), (40, True), (73, True), (74, False)])
def test_level_takes_the_window_and_nothing_beyond_it(index, moves):
    # samples one apart, with the window from sample 10 to sample 73, so that its 64 points are the samples
    t = np.arange(101.0)
    v = np.full(t.size, 0.1)
    v[index] += 0.064
    assert pulses.level(t, v, 10.0, 73.0) == pytest.approx(0.101 if moves else 0.1, rel=1e-12)


def test_level_of_a_window_without_samples_fails():
    t = np.arange(101.0)
    with pytest.raises(pulses.PulseError, match="no waveform"):
        pulses.level(t, np.zeros(t.size), 10.2, 11.8)


# the driver's first rise after the slot

def test_latency_is_the_first_rise_after_the_slot_between_samples():
    nominal = 200e-12
    # rises through zero at nominal - 5.7, + 37.3 and + 87.3 ps, falls at + 30.7 and + 61.7 ps
    knots = 1e-12 * np.array([0.0, 194, 195, 230, 231, 237, 238, 261, 262, 287, 288, 400])
    values = [-0.3, -0.3, 0.7, 0.7, -0.3, -0.3, 0.7, 0.7, -0.3, -0.3, 0.7, 0.7]
    t = 1e-12 * np.arange(401.0)
    a = np.interp(t, knots, values)
    assert pulses.latency(t, a, nominal) == pytest.approx(37.3e-12, abs=1e-18)
    assert pulses.latency(t, a, 240e-12) == pytest.approx(47.3e-12, abs=1e-18)
    with pytest.raises(pulses.PulseError, match="never rises"):
        pulses.latency(t, a, 300e-12)
