import numpy as np
import pytest

from sildual import lane, measure, transmitter


def parse_pwl(text):
    assert text.startswith("pwl(time, ") and text.endswith(")")
    numbers = [float(word) for word in text[len("pwl(time, "):-1].replace(",", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def bits_points(*args):
    return parse_pwl(lane.pwl(*lane.bits_wave(*args)))


def test_bits_pwl_holds_each_bit_for_one_period():
    times, values = bits_points(np.array([0, 1, 1, 0]), 1e-9, 500e-12, 15e-12, 0.7)
    probe = np.array([0.9e-9, 1.2e-9, 1.7e-9, 2.2e-9, 2.7e-9])
    assert np.interp(probe, times, values) == pytest.approx([0, 0, 0.7, 0.7, 0], abs=0)
    assert np.all(np.diff(times) >= 0)


def test_pwl_holds_its_last_level():
    assert lane.pwl([0.0, 1e-9, 1.02e-9], [0.0, 0.0, 0.7]) == "pwl(time, 0.000000e+00,0.0, 1.000000e-09,0.0, 1.020000e-09,0.7, 1,0.7)"
    times, values = parse_pwl(lane.pwl([0.0, 2e-9], [0.7, 0.0]))
    assert times[-1] == 1 and values[-1] == values[-2] == 0.0


def test_bits_pwl_edges_start_on_the_boundary():
    times, values = bits_points(np.array([1, 0]), 2e-9, 500e-12, 20e-12, 0.7)
    assert values[0] == 0.7
    assert np.interp(2.5e-9, times, values) == pytest.approx(0.7, abs=0)
    assert np.interp(2.51e-9, times, values) == pytest.approx(0.35, abs=1e-12)
    assert np.interp(2.52e-9, times, values) == pytest.approx(0.0, abs=0)


def test_lane_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_HEADER"):
        lane.corner_from_env()
    assert lane.main([]) == 1


def test_aggressor_corners_only_where_the_level_changes():
    times, values = lane.aggressor(40, lane.AGGRESSOR_SEED, 0.7)(+1)
    bits = measure.prbs7(47, lane.AGGRESSOR_SEED)[7:]
    levels = 0.28 + np.where(bits == 1, 0.18, -0.18)
    changes = 1 + np.count_nonzero(np.diff(levels))
    assert len(times) == 1 + 2 * changes
    # every symbol holds its level from 30 ps after its edge to the next edge
    centres = lane.DATA_START + 0.37 * lane.UI + (np.arange(40) + 0.6) * lane.UI
    assert np.interp(centres, times, values) == pytest.approx(levels, abs=1e-12)
    assert np.all(np.diff(times) > 0)


def test_aggressor_pair_is_antipodal():
    wave = lane.aggressor(20, lane.AGGRESSOR_SEED, 0.7)
    (tp, vp), (tn, vn) = wave(+1), wave(-1)
    assert tp == tn
    assert np.array(vp) + np.array(vn) == pytest.approx(2 * 0.28, abs=1e-12)


def clock_waves(t, vdd):
    waves = {}
    for line in transmitter.sources("vdd_io"):
        if line.startswith("B"):
            name, expression = line.split()[0], line.split("V=", 1)[1]
            expression = expression.replace("{vdd}", repr(vdd)).replace("time", "t")
            waves[name] = eval(expression, {"tanh": np.tanh, "sin": np.sin, "t": t})
    return waves


def test_clock_sources_cross_half_supply_at_their_edges():
    t = np.arange(0, 2e-9, 0.05e-12)
    waves = clock_waves(t, 0.7)
    for name, rise in (("BckIsrc", transmitter.CLOCK_RISE), ("BckQsrc", transmitter.CLOCK_RISE + lane.UI / 2)):
        rises = measure.crossings(t, waves[name], 0.35, "rise")
        falls = measure.crossings(t, waves[name], 0.35, "fall")
        assert rises == pytest.approx(rise + transmitter.CK4 * np.arange(len(rises)), abs=0.05e-12)
        assert falls == pytest.approx(rise + lane.UI + transmitter.CK4 * np.arange(len(falls)), abs=0.05e-12)
        assert np.all(waves[name][t < rise - 20e-12] < 0.01)
        assert waves[name].max() == pytest.approx(0.7, abs=1e-3)


def test_data_edges_clear_both_divider_phases():
    first = transmitter.CLOCK_RISE + transmitter.TX_CLOCK_DELAY + transmitter.CK4 * 5
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    times, _ = bits_points(bits, first + lane.WORD / 4, lane.WORD, 15e-12, 0.7)
    candidates = first + transmitter.CK4 * np.arange(-2, 20)
    distance = np.abs(times[1:, None] - candidates[None, :]).min(axis=1)
    assert distance.min() == pytest.approx(transmitter.CK4 / 2 - 15e-12, abs=1e-15)


@pytest.mark.parametrize("code, bits", [(0, [0] * 7), (5, [1, 0, 1, 0, 0, 0, 1]), (-5, [1, 0, 1, 0, 0, 0, 0]),
                                        (63, [1] * 7), (-63, [1] * 6 + [0]), (-32, [0] * 5 + [1, 0])])
def test_trim_bits_are_sign_and_magnitude(code, bits):
    assert lane.trim_bits(code) == bits


@pytest.mark.parametrize("code", [64, -64, 1.5, "3"])
def test_trim_bits_refuse_codes_out_of_range(code):
    with pytest.raises(measure.MeasureError):
        lane.trim_bits(code)


def test_reference_bits_put_the_least_significant_first():
    assert lane.reference_bits(16) == [0, 0, 0, 0, 1]
    assert lane.reference_bits(1) == [1, 0, 0, 0, 0]
    assert lane.reference_bits(19) == [1, 1, 0, 0, 1]
    with pytest.raises(measure.MeasureError):
        lane.reference_bits(32)


def test_phase_bits_put_the_least_significant_first():
    assert lane.phase_bits(32) == [0, 0, 0, 0, 0, 1]
    assert lane.phase_bits(1) == [1, 0, 0, 0, 0, 0]
    assert lane.phase_bits(38) == [0, 1, 1, 0, 0, 1]
    for code in (64, -1, 3.0):
        with pytest.raises(measure.MeasureError):
            lane.phase_bits(code)


def test_rx_ports_follow_the_receiver_order():
    trims = {"s0": 1, "u0": 2, "l0": 4, "s1": 8, "u1": -16, "l1": 32}
    ports = lane.rx_ports(trims, 17, 37)
    assert len(ports) == 3 + 5 + 6 + 42
    assert ports[:3] == ["0", "0", "0"]
    assert ports[3:8] == ["vdd_rx", "0", "0", "0", "vdd_rx"]
    assert ports[8:14] == ["vdd_rx", "0", "vdd_rx", "0", "0", "vdd_rx"]
    for block, name in enumerate(("s0", "u0", "l0", "s1", "u1", "l1")):
        bits = ports[14 + 7 * block:21 + 7 * block]
        assert [int(port == "vdd_rx") for port in bits] == lane.trim_bits(trims[name]), name


def test_rx_ports_need_every_comparator():
    with pytest.raises(measure.MeasureError, match="l1"):
        lane.rx_ports({"s0": 0, "u0": 0, "l0": 0, "s1": 0, "u1": 0}, 16, 32)


def test_mismatch_lines_reach_every_comparator_and_the_clock_preamp():
    lines = lane.mismatch_lines(lane.SEED)
    prefixes = {".".join(line.split("@n.")[1].split(".")[:2]) for line in lines}
    assert prefixes == {f"xrx.x{name}" for name in ("s0", "s1", "u0", "u1", "l0", "l1", "preck")}
    assert all(line.startswith("alter @n.xrx.") and "[delvtrand]=" in line for line in lines)
    assert lines != lane.mismatch_lines(lane.SEED + 1)


def test_first_ck2_rise_is_the_first_candidate_after_the_data_start():
    first = transmitter.first_ck2_rise()
    cycles = (first - transmitter.CLOCK_RISE - transmitter.TX_CLOCK_DELAY) / transmitter.CK4
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    assert transmitter.DATA_START <= first < transmitter.DATA_START + transmitter.CK4


def crossed_deck(die):
    env = {"SIGNOFF_VDD": "0.735", "corner": "fast", "SIGNOFF_HEADER": "header.spice"}
    sent = measure.prbs7(64)
    return lane.deck_text(env, ["cells.spice"], sent[:32], sent[32:], transmitter.first_ck2_rise(),
                          lane.aggressor(40, lane.AGGRESSOR_SEED, 0.7), 6e-9, "lane.txt", ["0"] * 50, [], die)


def instances(deck):
    return {line.split()[0]: line.split() for line in deck.splitlines() if line[:1] in "XVB"}


def test_the_transmitter_die_gets_its_own_cells_supply_and_reset():
    same = instances(crossed_deck(None))
    crossed = instances(crossed_deck({"name": "slow", "suffix": "_tx", "vdd": 0.665}))
    assert not any(word.endswith("_tx") and word not in ("vdd_tx", "iref_tx") for words in same.values() for word in words)
    assert crossed["Xtx"][-1] == "tx_tx" and crossed["Xtx"][8] == "rstb_tx"
    assert crossed["Vtx"] == ["Vtx", "vdd_tx", "0", "{vdd_tx}"]
    assert crossed["Vio_tx"] == ["Vio_tx", "vdd_io_tx", "0", "{vdd_tx}"]
    assert crossed["Xrst2_tx"][1:] == ["0", "vdd_io_tx", "rstb_n_tx", "rstb_tx", "INVx2_ASAP7_75t_R_tx"]
    for name in ("XckI4", "XckQ2", "XffA0", "XffB3"):
        assert crossed[name][2] == "vdd_io_tx" and crossed[name][-1].endswith("_ASAP7_75t_R_tx"), name
    assert "{vdd_tx}" in crossed["BckIsrc"][3]
    assert ",0.665," in crossed["BA0"][3] + "".join(crossed["BA0"][4:])
    # the receiver's die and its capture flip-flops stay on signoff's corner
    for name in ("Xrx", "Xcap", "Xrst2", "Vio", "Vrx"):
        found = [words for key, words in crossed.items() if key.startswith(name) and not key.endswith("_tx")]
        assert found and all(words == same[words[0]] for words in found), name


def test_a_cell_without_a_copy_on_the_transmitter_die_fails():
    with pytest.raises(measure.MeasureError, match="INVx3"):
        lane.on_die(["Xa 0 vdd_io a b INVx3_ASAP7_75t_R"], {"suffix": "_tx"})


def test_the_transmitter_corner_needs_a_skew(monkeypatch, tmp_path):
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    monkeypatch.delenv("SILDUAL_TX_CORNER", raising=False)
    monkeypatch.delenv("SILDUAL_SKEW_PS", raising=False)
    assert lane.transmit_die(env, tmp_path) == (None, None)
    monkeypatch.setenv("SILDUAL_TX_CORNER", "slow")
    with pytest.raises(measure.MeasureError, match="needs SILDUAL_SKEW_PS"):
        lane.transmit_die(env, tmp_path)
    for text in ("-20 ps", "nan"):
        monkeypatch.setenv("SILDUAL_SKEW_PS", text)
        with pytest.raises(measure.MeasureError, match="SILDUAL_SKEW_PS"):
            lane.transmit_die(env, tmp_path)
    monkeypatch.setenv("SILDUAL_SKEW_PS", "-20.8")
    monkeypatch.setenv("SILDUAL_TX_CORNER", "nokit")
    with pytest.raises(measure.MeasureError, match="nokit"):
        lane.transmit_die(env, tmp_path)


def test_path_delay_pairs_each_input_edge_with_its_own_output():
    t = np.arange(0, 4e-9, 0.1e-12)
    period = 250e-12
    differential = np.sin(2 * np.pi * t / period)

    def square(delay):
        return np.where(np.sin(2 * np.pi * (t - delay) / period) > 0, 0.7, 0.0)
    out, outb = square(30e-12), square(period / 2 + 40e-12)
    assert lane.path_delay(t, differential, out, outb, 0.7, (0.5e-9, 3.5e-9)) == pytest.approx(35e-12, abs=0.05e-12)
    assert lane.path_delay(t, -differential, outb, out, 0.7, (0.5e-9, 3.5e-9)) == pytest.approx(35e-12, abs=0.05e-12)
    with pytest.raises(measure.MeasureError, match="too few"):
        lane.path_delay(t, differential, out, outb, 0.7, (3.4e-9, 3.5e-9))


def test_flag_figures_read_a_flag_of_each_comparator_as_any():
    flags = {"fail": False, "phase": True, "calibration": {"s0": False, "l1": False}}
    assert lane.flag_figures(flags) == {"flag_fail": 0, "flag_phase": 1, "flag_calibration": 0}
    flags["calibration"]["l1"] = True
    assert lane.flag_figures(flags)["flag_calibration"] == 1


def test_segments_cover_the_pattern_in_words_with_a_lead():
    assert lane.segments(168, 1) == [(0, 168)]
    assert lane.segments(168, 2) == [(0, 100), (68, 168)]
    parts = lane.segments(168, 3)
    assert parts[0][0] == 0 and parts[-1][1] == 168
    for (_, end), (begin, _) in zip(parts[:-1], parts[1:]):
        assert end - begin == lane.LEAD
    assert all(begin % 4 == 0 and end % 4 == 0 for begin, end in parts)
    with pytest.raises(measure.MeasureError, match="segments"):
        lane.segments(168, 0)
    with pytest.raises(measure.MeasureError, match="segments"):
        lane.segments(166, 2)


def test_aggressor_with_an_offset_carries_the_later_part_of_its_stream():
    whole = lane.aggressor(60, lane.AGGRESSOR_SEED, 0.7)(+1)
    later = lane.aggressor(40, lane.AGGRESSOR_SEED, 0.7, offset=20)(+1)
    centres = lane.DATA_START + 0.37 * lane.UI + (np.arange(40) + 0.6) * lane.UI
    assert np.interp(centres, *later) == pytest.approx(np.interp(centres + 20 * lane.UI, *whole), abs=1e-12)
    assert np.interp(centres, *later) != pytest.approx(np.interp(centres, *whole), abs=1e-3)


def lane_runs(levels, ranges):
    """Decks of a line that holds 30 mV a level at each symbol's instant and ramps between them; ranges holds
    each deck's first symbol and the first and last symbol (exclusive) that its eye judges."""
    first = 2e-9
    t = first + lane.UI * np.arange(-2, len(levels) + 2, 0.25)
    centres = first + lane.UI * np.arange(len(levels))
    v = np.interp(t, centres, 0.03 * levels)
    runs = []
    for begin, low, high in ranges:
        taus, grid = measure.eye_samples(t, v, first + low * lane.UI, lane.UI, high - low)
        eye = {"instant": first + low * lane.UI, "lag": low - begin, "symbols": high - low, "taus": taus,
               "grid": grid}
        runs.append({"begin": begin, "compared": high - begin, "errors_a": 0, "errors_b": 0, "eye": eye,
                     "energy": 0.5e-12, "bits": 2 * (high - low), "cpu_s": 100.0})
    return runs


def test_decks_of_a_split_lane_give_the_figures_of_one_deck():
    sent_a, sent_b = measure.prbs7(168), measure.prbs7(168, 0x35)
    levels = measure.symbols(sent_a, sent_b)
    whole = lane.combine(lane_runs(levels, [(0, 24, 166)]), sent_a, sent_b)
    runs = lane_runs(levels, [(0, 24, 98), (68, 92, 166)])
    runs[0]["energy"], runs[1]["bits"], runs[1]["errors_b"] = 0.4e-12, 3 * runs[0]["bits"], 2
    split = lane.combine(runs, sent_a, sent_b)
    for name in ("sign_eye_mv", "mag_eye_mv", "mag_eye_width_ui", "sampling_offset_ui"):
        assert split[name] == pytest.approx(whole[name], abs=1e-9), name
    assert whole["sign_eye_mv"] == pytest.approx(60, abs=1e-6)
    assert (split["symbols"], split["eye_symbols"], split["errors"], split["errors_b"]) == (166, 142, 2, 2)
    assert split["energy_pj_per_bit"] == pytest.approx(0.25 * 0.4 + 0.75 * 0.5, abs=1e-9)
    assert split["cpu_s"] == 200


def test_a_deck_that_samples_one_symbol_late_closes_the_eye():
    sent_a, sent_b = measure.prbs7(168), measure.prbs7(168, 0x35)
    levels = measure.symbols(sent_a, sent_b)
    runs = lane_runs(levels, [(0, 24, 98), (68, 92, 166)])
    runs[1]["eye"]["lag"] += 1
    assert lane.combine(runs, sent_a, sent_b)["sign_eye_mv"] < 0


def test_a_deck_without_its_waves_fails(tmp_path):
    sent = measure.prbs7(100)
    with pytest.raises(measure.MeasureError, match="lane1.txt"):
        lane.analyse(tmp_path, "lane1", 0.7, sent, sent, 1.6e-9, 14e-9, 68)
