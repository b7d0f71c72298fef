import numpy as np
import pytest

from sildual import lane, measure, model, phaseends


def test_wrong_decisions_split_by_the_received_index():
    sent = measure.prbs7(40)
    received = np.concatenate([[1, 0, 1], sent]).astype(np.uint8)
    # received[k] stands for sent[k - 3]; flip two of phase 0 (even k) and one of phase 1
    for k in (4, 8, 13):
        received[k] ^= 1
    assert phaseends.wrong_by_phase(sent, received, 3, 0, 40) == {0: (2, 20), 1: (1, 20)}
    # sent symbols 2 to 9 are received at 5 to 12: the flips at 4 and 13 are outside
    assert phaseends.wrong_by_phase(sent, received, 3, 2, 10) == {0: (1, 4), 1: (0, 4)}


def test_wrong_decisions_keep_their_phase_at_an_odd_lag():
    sent = np.zeros(10, dtype=np.uint8)
    received = np.zeros(11, dtype=np.uint8)
    received[4] = 1
    assert phaseends.wrong_by_phase(sent, received, 1, 0, 10) == {0: (1, 5), 1: (0, 5)}


def test_no_decisions_fail():
    with pytest.raises(measure.MeasureError):
        phaseends.wrong_by_phase(np.zeros(4), np.zeros(4), 4, 0, 4)
    with pytest.raises(measure.MeasureError):
        phaseends.wrong_by_phase(np.zeros(8), np.zeros(8), 0, 5, 5)


def test_trims_step_the_sign_comparators_either_way():
    codes = phaseends.trims({"s0": +1, "s1": -1}, 32)
    assert codes == {"s0": 32, "u0": 0, "l0": 0, "s1": -32, "u1": 0, "l1": 0}
    assert phaseends.trims({"s0": -1, "s1": +1}, 70)["s0"] == -63
    # the port levels: t6 high on the positive code, the size on t0..t5
    assert lane.trim_bits(codes["s0"]) == [0, 0, 0, 0, 0, 1, 1]
    assert lane.trim_bits(codes["s1"]) == [0, 0, 0, 0, 0, 1, 0]


def test_pairings_hold_both_sweeps_of_both_phases():
    seen = {(name, way) for pairing in phaseends.PAIRINGS for name, way in pairing.items()}
    assert seen == {("s0", 1), ("s0", -1), ("s1", 1), ("s1", -1)}
    assert phaseends.ENDS == {"early": 2, "late": 61}


def parse_pwl(text):
    numbers = [float(word) for word in text[len("pwl(time, "):-1].replace(",", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_ports_flip_both_sign_bits_in_the_gap():
    first = 2e-9
    ports, sources = phaseends.ports_and_sources(32, 61, 0.7, first)
    assert len(ports) == 3 + 5 + 6 + 42
    # phase code 61 on p0..p5, then s0's bits: size 32 on t5 and its sign on its own node
    assert ports[8:14] == ["vdd_rx", "0", "vdd_rx", "vdd_rx", "vdd_rx", "vdd_rx"]
    assert ports[14:21] == ["0", "0", "0", "0", "0", "vdd_rx", "sign_s0"]
    assert ports[35:42] == ["0", "0", "0", "0", "0", "vdd_rx", "sign_s1"]
    assert ports[21:35] == ["0"] * 14
    moment = phaseends.flip_time(first)
    assert moment == pytest.approx(first + 0.25e-9 + 0.7e-9 + 72 * 125e-12)
    levels = {}
    for line in sources:
        name, node, ground, expression = line.split(" ", 3)
        assert name == "B" + node and ground == "0" and expression.startswith("V=")
        times, values = parse_pwl(expression[2:])
        levels[node] = np.interp([moment - 1e-9, moment + 1e-9], times, values)
    # s0 up then down, s1 down then up: t6 high on a positive code
    assert levels["sign_s0"] == pytest.approx([0.7, 0.0], abs=0)
    assert levels["sign_s1"] == pytest.approx([0.0, 0.7], abs=0)


def test_flip_checked_against_the_measured_instants():
    first = 2e-9
    moment = phaseends.flip_time(first)
    # symbol 0 sampled 0.7 ns after the first word's middle puts the flip in the gap's middle
    on_time = {"instant": first + 0.25e-9 + 0.7e-9, "lag": 0}
    phaseends.check_flip(on_time, moment)
    # 0.9 ns late: the first stretch's last sample (9 symbols before the gap's middle) lands 0.225 ns before
    # the flip, short of 0.25 ns
    phaseends.check_flip({"instant": on_time["instant"] + 0.85e-9, "lag": 0}, moment)
    late = {"instant": on_time["instant"] + 0.9e-9, "lag": 0}
    with pytest.raises(measure.MeasureError, match="outside the gap"):
        phaseends.check_flip(late, moment)
    # 0.55 ns early: the second stretch's first sample (8 symbols after the gap's middle) comes 0.45 ns after
    # the flip, short of 0.5 ns
    phaseends.check_flip({"instant": on_time["instant"] - 0.45e-9, "lag": 0}, moment)
    early = {"instant": on_time["instant"] - 0.55e-9, "lag": 0}
    with pytest.raises(measure.MeasureError, match="outside the gap"):
        phaseends.check_flip(early, moment)
    # the eye's lag moves the instants by whole symbols
    phaseends.check_flip({"instant": on_time["instant"] + 12 * 125e-12, "lag": 12}, moment)


def cases(wrong):
    """Results of the four decks, phase 0 and phase 1 wrong counts in that order."""
    return {("early", 0): {0: (wrong[0], 64), 1: (wrong[1], 64)},
            ("early", 1): {0: (wrong[2], 64), 1: (wrong[3], 64)},
            ("late", 0): {0: (wrong[4], 64), 1: (wrong[5], 64)},
            ("late", 1): {0: (wrong[6], 64), 1: (wrong[7], 64)}}


def test_figures_name_each_case_and_take_the_fewest():
    values = phaseends.figures(cases([9, 8, 7, 6, 5, 4, 3, 2]), 32, 64)
    assert values["wrong_min"] == 2
    assert values["late_s1_up_wrong"] == 2
    assert values["late_s0_down_wrong"] == 3
    assert values["early_s0_up_wrong"] == 9
    assert values["early_s1_down_wrong"] == 8
    assert values["largest_step_codes"] == 32
    values = phaseends.figures(cases([0, 8, 7, 6, 5, 4, 3, 2]), 32, 64)
    assert values["wrong_min"] == 0


def test_figures_fail_on_too_few_decisions():
    found = cases([1] * 8)
    found[("late", 1)][1] = (1, 10)
    with pytest.raises(measure.MeasureError, match="only 10 decisions of s1 at the late end"):
        phaseends.figures(found, 32, 64)


def test_largest_step_from_the_rtl(tmp_path):
    path = tmp_path / "phase_search.sv"
    path.write_text("module phase_search #(\n  parameter int SIGN_STEP = 8,\n  parameter int STEP_LEVELS = 4\n);\nendmodule\n")
    assert phaseends.largest_step(path) == model.sign_step(8, 3) == 32
    path.write_text("module phase_search #(parameter int SIGN_STEP = 8);\nendmodule\n")
    with pytest.raises(model.ModelError):
        phaseends.largest_step(path)


def test_the_product_search_steps_inside_the_trim():
    assert 0 < phaseends.largest_step() <= 63


def test_phaseends_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert phaseends.main() == 1
