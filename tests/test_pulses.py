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


def tail(t, launch, height, tau):
    """An exponential tail of time constant tau from 300 ps after launch."""
    since = np.clip(t - launch - 300e-12, 0.0, None)
    return np.where(t > launch + 300e-12, height * np.exp(-since / tau), 0.0)


def line(t, plan, tails=None):
    v = np.where(t < plan["a_step"] + 100e-12, -0.06, np.where(t < plan["b_step"] + 100e-12, 0.06, 0.18))
    v = v + bump(t, plan["a"], 0.12) - bump(t, plan["b_low"], 0.12) + bump(t, plan["x"], 0.006)
    v = v + bump(t, plan["b_high"], 0.11) - bump(t, plan["a_outer"], 0.34)
    for name, (height, tau) in (tails or {}).items():
        v = v + tail(t, plan[name], height, tau)
    return v


# A pulse tail of 1 mV at 300 ps decaying with 1 ns leaves e r / (1 - r), with r = exp(-UI / 1 ns) and e its value
# one UI before the window's end, 1 mV exp(-(n UI - 300 ps) / 1 ns) / (1 - r) at a window of n UI: under 0.5 mV
# first at 26 UI (0.4454 mV), where 0.0523 mV is left at the end. The outer pulse is halved, so it takes 2 mV.
@pytest.mark.parametrize("slow, fast", [("a_outer", "b_low"), ("b_low", "a_outer")])
@pytest.mark.parametrize("sign", [1, -1])
def test_window_runs_until_the_slowest_tail_is_summed(slow, fast, sign):
    plan = pulses.schedule()
    t = np.arange(0.0, plan["stop"] + 1e-12, 1e-12)
    height = {"a_outer": 2e-3, "b_low": 1e-3}
    found = pulses.responses(t, line(t, plan, {slow: (sign * height[slow], 1e-9),
                                               fast: (-sign * height[fast], 0.3e-9)}), plan)
    assert found["window_ui"] == 26
    assert found["remaining_pulse"] == slow
    assert found["remaining_v"] == pytest.approx(0.4454e-3, abs=0.5e-6)
    assert found["tail_v"] == pytest.approx(0.0523e-3, abs=0.1e-6)
    assert len(found["a"]) == int(round((pulses.BEFORE + 26 * UI) / pulses.STEP)) + 1
    # b_low's response and the outer pulse are turned, so both end at -sign times 0.0523 mV
    assert found[slow][-1] == pytest.approx(-sign * 0.0523e-3, abs=0.1e-6)


def test_window_of_clean_responses_is_the_shortest():
    plan = pulses.schedule()
    t = np.arange(0.0, plan["stop"] + 1e-12, 1e-12)
    found = pulses.responses(t, line(t, plan), plan)
    assert found["window_ui"] == pulses.SHORTEST
    assert found["tail_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["remaining_v"] < 1e-6


def test_a_tail_that_outlasts_the_longest_window_fails():
    plan = pulses.schedule()
    t = np.arange(0.0, plan["stop"] + 1e-12, 1e-12)
    # the halved x pulse's 0.3 mV decaying with 5 ns is 0.0659 mV at 63 UI, and with r = 0.9753 leaves 2.6 mV
    with pytest.raises(pulses.PulseError, match=r"estimated x 2\.6 mV left 64 UI"):
        pulses.responses(t, line(t, plan, {"x": (0.6e-3, 5e-9)}), plan)


def exponential(ratio, height=1e-3, length=20, step=1e-12):
    """height ratio**(t / UI) from 0 to length UI."""
    t = step * np.arange(int(round(length * UI / step)) + 1)
    return height * ratio ** (t / UI)


@pytest.mark.parametrize("ratio", [0.5, 0.8, 0.95])
@pytest.mark.parametrize("sign", [1, -1])
def test_remaining_of_a_geometric_tail(ratio, sign):
    # the sum of the envelopes past the end: height ratio**20 (1 + ratio + ...)
    wave = sign * exponential(ratio)
    assert pulses.remaining(wave, 1e-12) == pytest.approx(1e-3 * ratio ** 20 / (1 - ratio), rel=1e-6)


def test_remaining_of_a_ringing_tail_follows_its_envelope():
    t = 1e-12 * np.arange(int(round(20 * UI / 1e-12)) + 1)
    # ringing at 0.4 UI under an envelope that halves each UI
    wave = exponential(0.5) * np.cos(2 * np.pi * t / (0.4 * UI))
    assert pulses.remaining(wave, 1e-12) == pytest.approx(1e-3 * 0.5 ** 20 / (1 - 0.5), rel=1e-3)


def per_ui(envelopes, step=1e-12):
    """A wave whose largest magnitude in each UI is the given envelope, reached at alternate ends of the UI."""
    per = int(round(UI / step))
    wave = np.zeros(len(envelopes) * per + 1)
    for k, value in enumerate(envelopes):
        wave[k * per + (per // 4 if k % 2 else 3 * per // 4)] = value
    return wave


def test_remaining_of_a_wobbling_tail_takes_its_decay_over_two_ui():
    # the fast corner's outer pulse from 15 UI: 15.4, 7.8, 10.0, 6.5 uV; over two UI it falls by 0.649 and 0.833,
    # so r = sqrt(0.833) = 0.9129 and 6.5 uV r / (1 - r) = 68.1 uV, where a UI-to-UI rise would hold 15.4 uV 64 UI
    wave = per_ui([20e-6, 18e-6, 15.4e-6, 7.8e-6, 10.0e-6, 6.5e-6])
    r = math.sqrt(6.5 / 7.8)
    assert pulses.remaining(wave, 1e-12) == pytest.approx(6.5e-6 * r / (1 - r), rel=1e-9)
    assert pulses.remaining(wave, 1e-12) == pytest.approx(68.1e-6, abs=0.1e-6)
    # no fall over two UI: held
    assert pulses.remaining(per_ui([9e-6, 9e-6, 7e-6, 8e-6, 7e-6, 8e-6]), 1e-12) == pytest.approx(
        8e-6 * pulses.LONGEST, rel=1e-9)


def test_remaining_without_decay_is_held_for_the_longest_window():
    assert pulses.remaining(np.full(3000, 1e-3), 1e-12) == pytest.approx(1e-3 * pulses.LONGEST, rel=1e-9)
    # growing by 1.1 a UI: its largest envelope of the last 4 UI, at the end, held
    assert pulses.remaining(exponential(1.1), 1e-12) == pytest.approx(1e-3 * 1.1 ** 20 * pulses.LONGEST, rel=1e-6)
    assert pulses.remaining(np.zeros(3000), 1e-12) == 0.0


def test_remaining_of_a_small_residue_passes_and_a_larger_one_does_not():
    residue = np.full(3000, 5e-6)
    assert pulses.remaining(residue, 1e-12) == pytest.approx(5e-6 * pulses.LONGEST, rel=1e-9)
    assert pulses.remaining(residue, 1e-12) < pulses.TAIL_LIMIT < pulses.remaining(2 * residue, 1e-12)
    # a tail that still decays, however slowly, is carried on at its decay
    assert pulses.remaining(exponential(0.5, height=1.5e-6, length=4), 1e-12) == pytest.approx(
        1.5e-6 * 0.5 ** 4 / 0.5, rel=1e-6)
    assert pulses.remaining(exponential(0.99, height=5e-6), 1e-12) == pytest.approx(
        5e-6 * 0.99 ** 20 / 0.01, rel=1e-6)


@pytest.mark.parametrize("wave", [np.full(400, 1e-3), np.where(np.arange(3000) == 2000, np.nan, 1e-3)])
def test_remaining_of_a_short_or_garbled_tail_fails(wave):
    with pytest.raises(pulses.PulseError):
        pulses.remaining(wave, 1e-12)


def test_envelope_takes_each_ui_largest_magnitude():
    wave = np.zeros(4 * 125 + 1)
    wave[[0, 130, 300, 499]] = [9.0, -3.0, 2.0, -1.0]
    assert pulses.envelope(wave, 125, 4).tolist() == [9.0, 3.0, 2.0, 1.0]
    with pytest.raises(pulses.PulseError):
        pulses.envelope(wave, 125, 5)


def test_window_of_waves_too_short_fails():
    waves = {"a": np.zeros(int(round((pulses.BEFORE + 6 * UI) / 1e-12)) + 1)}
    with pytest.raises(pulses.PulseError, match="shortest"):
        pulses.window(waves, 1e-12)


@pytest.mark.parametrize("vertex", [0.3e-12, -0.2e-12, 0.0])
def test_peak_between_grid_points(vertex):
    grid = 1e-12 * np.arange(-50, 51)
    wave = 0.1 - 1e18 * (grid - 20e-12 - vertex) ** 2
    assert pulses.peak(wave, -50e-12, 1e-12) == pytest.approx(20e-12 + vertex, abs=1e-16)


def test_peak_at_the_window_edge_or_garbled_fails():
    with pytest.raises(pulses.PulseError, match="end"):
        pulses.peak(np.linspace(0, 1, 50), 0.0, 1e-12)
    with pytest.raises(pulses.PulseError):
        pulses.peak([0.0, np.nan, 0.0], 0.0, 1e-12)


def test_peaks_of_the_inner_and_outer_pulses():
    plan = pulses.schedule()
    t = np.arange(0.0, plan["stop"] + 1e-12, 1e-12)
    # the outer pulse peaks 3 ps later than the inner one
    v = line(t, plan) + bump(t, plan["a_outer"], 0.34) - bump(t, plan["a_outer"] + 3e-12, 0.34)
    found = pulses.responses(t, v, plan)
    assert found["peak_inner_s"] == pytest.approx(180e-12, abs=0.05e-12)
    assert found["peak_outer_s"] == pytest.approx(183e-12, abs=0.05e-12)


def transient_run(monkeypatch, latency, shift_line=None, tails=None, drift=0.0):
    """A fake pulse deck whose A input rises latency after the A pulse's slot and whose line answers each pulse
    at its slot plus shift_line (latency unless given), with the given tails on the deck of each spacing and a
    baseline drifting by drift volts a second."""
    start = pulses.data_start()

    def run(text, folder, name):
        spacing = int(name.removeprefix("pulses"))
        assert spacing in pulses.SPACINGS
        assert f"wrdata {name}.txt v(rxp) v(rxn) v(xtx.a) v(xtx.ab)" in text
        nominal = pulses.schedule(start, spacing=spacing)
        plan = pulses.schedule(start, latency if shift_line is None else shift_line, spacing)
        t = np.arange(0.0, nominal["stop"] + 2e-12, 1e-12)
        v = line(t, plan, (tails or {}).get(spacing)) + drift * t
        a_bits, _ = pulses.streams(spacing)
        # the driver's A input follows the stream one latency after each slot, with 15 ps edges
        levels = 2.0 * a_bits - 1
        knots, values = [0.0], [levels[0]]
        for k in np.flatnonzero(np.diff(levels)) + 1:
            middle = start + latency + k * UI
            knots += [middle - 7.5e-12, middle + 7.5e-12]
            values += [levels[k - 1], levels[k]]
        level = np.interp(t, knots, values)
        write_wave(Path(folder) / f"{name}.txt", t, {"v(rxp)": 0.28 + 0.6 * v, "v(rxn)": 0.28 - 0.4 * v,
                                                     "v(xtx.a)": 0.35 + 0.3 * level, "v(xtx.ab)": 0.35 - 0.3 * level})
        solved.append(spacing)
        return "", float(spacing)

    solved = []
    monkeypatch.setattr(pulses.spice, "run", run)
    return solved


@pytest.mark.parametrize("latency", [0.31e-9, 0.52e-9])
def test_transient_takes_the_rise_of_the_a_input_and_measures_there(monkeypatch, tmp_path, latency):
    solved = transient_run(monkeypatch, latency)
    found = pulses.transient(ENV, tmp_path)
    assert found["latency_s"] == pytest.approx(latency, abs=0.1e-12)
    for name, peak in (("a", 0.06), ("b_low", 0.12), ("b_high", 0.11), ("x", 0.003), ("a_outer", 0.17)):
        assert max(found[name]) == pytest.approx(peak, rel=1e-3), name
        # each pulse peaks 180 ps after its launch, one UI into its window
        assert pulses.STEP * int(np.argmax(found[name])) == pytest.approx(pulses.BEFORE + 180e-12, abs=1e-12), name
    assert found["levels_v"] == pytest.approx({"+3": 0.18, "+1": 0.06, "-1": -0.06}, abs=1e-9)
    # the short deck serves clean pulses alone
    assert solved == [24] and found["spacing_ui"] == 24 and found["cpu_s"] == 24.0


# A tail of 1 mV at 300 ps decaying with 1 ns needs 26 UI (see above), more than the short deck's reach of 18.
def test_transient_solves_the_long_deck_where_a_window_outruns_the_short_one(monkeypatch, tmp_path):
    solved = transient_run(monkeypatch, 0.31e-9, tails={24: {"b_low": (-1e-3, 1e-9)}, 70: {"b_low": (-1e-3, 1e-9)}})
    found = pulses.transient(ENV, tmp_path)
    assert solved == [24, 70]
    assert found["spacing_ui"] == 70 and found["window_ui"] == 26 and found["remaining_pulse"] == "b_low"
    assert found["cpu_s"] == 94.0


def test_transient_whose_tail_outruns_the_long_deck_fails(monkeypatch, tmp_path):
    # the halved x pulse's 0.3 mV decaying with 5 ns leaves 2.6 mV at 64 UI (see above)
    solved = transient_run(monkeypatch, 0.31e-9, tails={24: {"x": (0.6e-3, 5e-9)}, 70: {"x": (0.6e-3, 5e-9)}})
    with pytest.raises(pulses.PulseError, match=r"estimated x 2\.6 mV left 64 UI.*decks 24, 70 UI apart, 94 CPU s"):
        pulses.transient(ENV, tmp_path)
    assert solved == [24, 70]


def test_transient_of_a_drifting_line_serves_the_short_deck(monkeypatch, tmp_path):
    # 0.3 mV a ns is 2.7 mV across a window of 18 UI, which reads as a tail that does not decay unless removed
    transient_run(monkeypatch, 0.31e-9, drift=0.3e6)
    found = pulses.transient(ENV, tmp_path)
    assert found["spacing_ui"] == 24 and found["window_ui"] == pulses.SHORTEST
    assert found["remaining_v"] < 1e-6


def test_transient_without_its_wave_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pulses.spice, "run", lambda text, folder, name: ("", 1.0))
    with pytest.raises(measure.MeasureError):
        pulses.transient(ENV, tmp_path)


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
    assert f"Bagp agp_s 0 V={pulses.transmitter.pwl(times, positive)}" in deck
    assert f"Bagn agn_s 0 V={pulses.transmitter.pwl(times, negative)}" in deck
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


# the pulse deck's slots

def driver_bits(deck, start, spacing):
    """Bits A and B of each slot as the deck's flip-flop inputs hold them in the middle of each word. The
    flip-flops' outputs are inverted, so each input carries the bit's complement."""
    sources = {line.split()[0]: line for line in deck if line.startswith(("BA", "BB"))}
    count = pulses.slots(spacing)["x"]
    found = {}
    for bit in "AB":
        slots = np.zeros(count, dtype=int)
        for k in range(4):
            numbers = [float(x) for x in sources[f"B{bit}{k}"].split("pwl(time,")[1].rstrip(")").replace(",", " ").split()]
            times, values = numbers[0::2], numbers[1::2]
            for n in range(k, count, 4):
                middle = start + (n // 4) * pulses.transmitter.WORD + pulses.transmitter.WORD / 2
                slots[n] = 1 - int(np.interp(middle, times, values) > 0.35)
        found[bit] = slots
    return found["A"], found["B"]


@pytest.mark.parametrize("spacing", [24, 70])
def test_deck_plays_each_pulse_alone_with_the_other_bit_settled(spacing):
    deck = pulses.transient_deck(ENV, [Path("cells.sp")], "pulses.txt", spacing).splitlines()
    a, b = driver_bits(deck, pulses.data_start(), spacing)
    s = spacing
    assert np.flatnonzero(np.diff(a)).tolist() == [11, 12, 11 + 2 * s, 11 + 5 * s, 12 + 5 * s]
    assert np.flatnonzero(np.diff(b)).tolist() == [11 + s, 12 + s, 11 + 3 * s, 12 + 3 * s, 11 + 4 * s]
    # A pulses at -1 and +3, B pulses at -1 and +1, steps to +1 and to +3
    assert [a[12], b[12], a[12 + s], b[12 + s], a[12 + 3 * s], b[12 + 3 * s], a[12 + 5 * s], b[12 + 5 * s]] == [
        1, 0, 0, 1, 1, 1, 0, 1]
    assert np.delete(a, 12 + 5 * s)[12 + 2 * s:].min() == 1 and b[12 + 4 * s:].min() == 1
    # every event is one spacing after the one before it
    events = sorted(set(np.flatnonzero(np.diff(a)) + 1) | set(np.flatnonzero(np.diff(b)) + 1))
    launches = [events[0]] + [k for prev, k in zip(events, events[1:]) if k - prev > 1]
    assert np.diff(launches).tolist() == [s] * 5


@pytest.mark.parametrize("spacing, launches", [(24, [12, 36, 60, 84, 108, 132, 164]),
                                               (70, [12, 82, 152, 222, 292, 362, 440])])
def test_deck_launch_times_of_each_spacing(spacing, launches):
    start = pulses.data_start()
    plan = pulses.schedule(start, spacing=spacing)
    names = [*pulses.ORDER, "x"]
    assert [plan[name] for name in names] == pytest.approx([start + k * UI for k in launches], abs=1e-18)
    deck = pulses.transient_deck(ENV, [Path("cells.sp")], "pulses.txt", spacing).splitlines()
    tran = [line for line in deck if line.startswith(".tran")][0].split()
    assert float(tran[2]) == pytest.approx(start + (launches[-1] + spacing - 6) * UI + pulses.OVERRUN, abs=1e-15)
    # the aggressor's pulse rises at its launch
    times, positive, _ = pulses.aggressor_waves(plan["x"], 0.4 * 0.7)
    source = [line for line in deck if line.startswith("Bagp")][0]
    assert source == f"Bagp agp_s 0 V={pulses.transmitter.pwl(times, positive)}"
    assert np.interp(plan["x"] + 15e-12, times, positive) > np.interp(plan["x"] - 15e-12, times, positive)


@pytest.mark.parametrize("spacing", [24, 70])
def test_deck_reach_ends_before_the_next_quiet_stretch(spacing):
    deck = pulses.transient_deck(ENV, [Path("cells.sp")], "pulses.txt", spacing).splitlines()
    plan = pulses.schedule(pulses.data_start(), spacing=spacing)
    tran = [line for line in deck if line.startswith(".tran")][0].split()
    assert float(tran[2]) == pytest.approx(plan["x"] + pulses.reach(spacing) * UI + pulses.OVERRUN, abs=1e-15)
    # each window of the deck's reach ends where the next launch's quiet stretch starts, at the largest latency
    late = pulses.schedule(pulses.data_start(), pulses.LATENCY_LIMIT, spacing)
    for name, following in zip(pulses.ORDER, pulses.ORDER[1:]):
        assert late[name] + pulses.reach(spacing) * UI == pytest.approx(late[following] - pulses.QUIET * UI, abs=1e-15)
    assert late["a_outer"] + pulses.reach(spacing) * UI < plan["x"] - pulses.QUIET * UI
    assert pulses.reach(pulses.SPACINGS[-1]) == pulses.LONGEST


def test_a_tail_that_turns_after_it_looks_done_keeps_the_window_open():
    step = 1e-12
    t = -UI + step * np.arange(int(round(65 * UI / step)) + 1)
    u = np.clip(t / UI, 0.0, None)
    # halving each UI, then a slow opposite tail of 10 uV that the fast part hides for the first 8 UI
    wave = np.where(t >= 0, 2e-3 * 0.5 ** u - 10e-6 * (1 - np.exp(-u / 20)) * np.exp(-u / 200), 0.0)
    head = wave[:int(round((pulses.BEFORE + 8 * UI) / step)) + 1]
    assert pulses.remaining(head, step) < 20e-6
    with pytest.raises(pulses.PulseError, match="estimated a .* mV left 64 UI"):
        pulses.window({"a": wave}, step)
    # without the slow tail the window closes at the shortest
    length, left = pulses.window({"a": np.where(t >= 0, 2e-3 * 0.5 ** u, 0.0)}, step)
    assert length == pulses.SHORTEST and left["a"] == pytest.approx(2e-3 * 0.5 ** 8 / 0.5, rel=1e-3)


# the baseline each pulse is taken from

def test_baseline_is_the_line_through_the_quiet_stretch():
    t = np.arange(0.0, 4e-9, 1e-12)
    launch = 3e-9
    # a ramp of -0.2 mV a ns through -60 mV at the launch, and a step well before the quiet stretch
    v = -0.06 - 0.2e6 * (t - launch) + np.where(t < launch - (pulses.QUIET + 1) * UI, 0.05, 0.0)
    base, slope = pulses.baseline(t, v, launch)
    assert base == pytest.approx(-0.06, abs=1e-12)
    assert slope == pytest.approx(-0.2e6, rel=1e-9)
    with pytest.raises(pulses.PulseError, match="no waveform"):
        pulses.baseline(t, v, 0.5e-9)


@pytest.mark.parametrize("drift", [0.4e6, -0.4e6])
def test_a_drifting_baseline_is_removed_exactly(drift):
    plan = pulses.schedule(spacing=24)
    t = np.arange(0.0, plan["stop"] + 1e-12, 1e-12)
    clean = pulses.responses(t, line(t, plan), plan, 24)
    found = pulses.responses(t, line(t, plan) + drift * t, plan, 24)
    assert found["window_ui"] == clean["window_ui"] == pulses.SHORTEST
    for name in ("a", "b_low", "b_high", "x", "a_outer"):
        assert np.max(np.abs(np.array(found[name]) - clean[name])) < 1e-12, name
    # the levels are taken at each launch, where the drift has moved them
    assert found["levels_v"]["-1"] - clean["levels_v"]["-1"] == pytest.approx(drift * plan["a"], abs=1e-12)
    assert found["levels_v"]["+3"] - clean["levels_v"]["+3"] == pytest.approx(drift * plan["a_outer"], abs=1e-12)
    assert clean["levels_v"] == pytest.approx({"+3": 0.18, "+1": 0.06, "-1": -0.06}, abs=1e-8)


def test_a_real_slow_tail_on_a_drifting_line_still_fails():
    plan = pulses.schedule()
    t = np.arange(0.0, plan["stop"] + 1e-12, 1e-12)
    v = line(t, plan, {"x": (0.6e-3, 5e-9)}) - 0.3e6 * t
    with pytest.raises(pulses.OpenWindow, match=r"estimated x 2\.6 mV left 64 UI"):
        pulses.responses(t, v, plan)


def test_a_window_beyond_the_short_deck_s_reach_stays_open():
    plan = pulses.schedule(spacing=24)
    t = np.arange(0.0, plan["stop"] + 1e-12, 1e-12)
    # the tail that needs 26 UI (see above) is not done by the short deck's 18
    with pytest.raises(pulses.OpenWindow, match="left 18 UI"):
        pulses.responses(t, line(t, plan, {"b_low": (-1e-3, 1e-9)}), plan, 24)


def stepped(values, per=125):
    """A tail that holds each value for one UI of per points, and its last value on the closing point."""
    return np.append(np.repeat(values, per), values[-1])


def test_remaining_of_a_tail_bending_to_a_zero_crossing_keeps_its_slowest_decay():
    # decays of 0.125 and 0.03125 over two UI: the slowest, r = sqrt(0.125) = 0.3536 a UI, carries the last
    # 12.5 uV on to 6.84 uV more, where a fit through all four would have called it 2.6 uV
    wave = stepped(1e-3 * np.array([0.8, 0.4, 0.1, 0.0125]))
    r = math.sqrt(0.125)
    assert pulses.remaining(wave, 1e-12) == pytest.approx(12.5e-6 * r / (1 - r), rel=1e-9)
    assert pulses.remaining(wave, 1e-12) == pytest.approx(6.84e-6, abs=0.01e-6)
    assert pulses.remaining(-wave, 1e-12) == pytest.approx(12.5e-6 * r / (1 - r), rel=1e-9)


def test_remaining_of_a_tail_that_crossed_zero_and_grows_is_held_at_its_largest():
    # the tail crossed zero in the third UI and grows again by a factor of 3, so its largest envelope of the last
    # 4 UI, the first, is held
    wave = stepped(1e-3 * np.array([0.4, 0.05, -0.02, -0.06]))
    assert pulses.remaining(wave, 1e-12) == pytest.approx(0.4e-3 * pulses.LONGEST, rel=1e-9)


def test_deck_sets_no_breakpoints_but_the_reset_s():
    deck = pulses.transient_deck(ENV, [Path("cells.sp")], "pulses.txt").splitlines()
    assert [line.split()[0] for line in deck if "PWL(" in line] == ["Vrst"]
    assert sum(line.startswith(("BA", "BB")) and " V=pwl(time, " in line for line in deck) == 8
