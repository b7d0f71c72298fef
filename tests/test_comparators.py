import numpy as np
import pytest

from sildual import comparators, measure, mismatch

STEP = 1.2


def line_table(offset, step=STEP):
    return [offset + step * code for code in range(-63, 64)]


def decide_on(table, target=0.0):
    return lambda code: int(table[code + 63] < target)


# successive approximation

@pytest.mark.parametrize("offset, code", [(10.0, -8), (-10.0, 8), (0.5, 0), (-0.5, 0)])
def test_sar_lands_just_below_the_target_in_both_signs(offset, code):
    table = line_table(offset)
    found, flagged = comparators.sar(decide_on(table), 15)
    assert found == code and not flagged
    assert -STEP <= table[found + 63] < STEP


def test_sar_flags_an_offset_beyond_the_range_and_not_one_inside_it():
    assert comparators.sar(decide_on(line_table(100.0)), 15) == (-63, True)
    assert comparators.sar(decide_on(line_table(-100.0)), 15) == (63, True)
    assert comparators.sar(decide_on(line_table(70.0)), 15) == (-58, False)


def test_sar_follows_the_majority_of_its_votes():
    calls = {"n": 0}

    def noisy(code):
        calls["n"] += 1
        if code == 0:
            return int(calls["n"] % 15 < 8)
        return int(line_table(-10.0)[code + 63] < 0)

    assert comparators.sar(noisy, 15) == (8, False)
    assert calls["n"] == 15 * 7


def test_sar_refuses_a_decision_that_is_not_a_bit():
    with pytest.raises(ValueError):
        comparators.sar(lambda code: 2, 3)


def test_sar_at_a_threshold_trims_towards_the_reference():
    table = line_table(125.0)
    code, _ = comparators.sar(decide_on(table, 119.0), 15)
    assert code == -5 and 119.0 - STEP <= table[code + 63] < 119.0 + STEP


# tables from the states

def test_units_on_follow_the_binary_and_thermometer_split():
    assert comparators.units_on(0) == [0] * 10
    assert comparators.units_on(-9) == [1, 0, 0, 1, 0, 0, 0, 0, 0, 0]
    assert comparators.units_on(63) == [1] * 10
    assert comparators.units_on(24) == [0, 0, 0, 1, 1, 1, 0, 0, 0, 0]


def test_table_takes_each_code_s_share_by_current():
    currents = [1, 2, 4] + [8] * 7
    high = comparators.table(2.0, 65.0, currents, 1)
    assert high[0] == 2.0 and high[63] == pytest.approx(65.0)
    assert high[8] == pytest.approx(2.0 + 63.0 * 8 / 63)
    low = comparators.table(2.0, -61.0, currents, -1)
    assert low[1] == pytest.approx(1.0)


def test_table_shows_a_weak_unit_as_a_wide_step():
    currents = [1, 2, 4] + [8] * 7
    currents[3] = 12
    high = np.array(comparators.table(0.0, 67.0, currents, 1))
    steps = np.diff(high)
    assert np.argmax(steps) == 7 and steps[7] == pytest.approx(67.0 * 5 / 67)


def test_table_refuses_a_dead_unit():
    with pytest.raises(measure.MeasureError):
        comparators.table(0.0, 60.0, [1, 2, 0] + [8] * 7, 1)


def test_results_need_every_key_once_and_a_number():
    log = "found xs0p1 0.001\nfound xs1p1 -0.002\n"
    assert comparators.results(log, "found", ["xs0p1", "xs1p1"]) == {"xs0p1": 0.001, "xs1p1": -0.002}
    with pytest.raises(measure.MeasureError):
        comparators.results(log, "found", ["xs0p1", "xs1p1", "xu0p1"])
    with pytest.raises(measure.MeasureError):
        comparators.results("found xs0p1 nan\n", "found", ["xs0p1"])
    with pytest.raises(measure.MeasureError):
        comparators.results("found xs0p1\n", "found", ["xs0p1"])
    with pytest.raises(measure.MeasureError):
        comparators.results("found xs0p1 0.1\nfound xs0p1 0.2\n", "found", ["xs0p1"])


def test_environment_outside_signoff_is_refused():
    with pytest.raises(measure.MeasureError, match="SIGNOFF_HEADER"):
        comparators.environment_check({})


# figures of the mismatch bench

def entry(offset, step=STEP, reference=120.0, threshold=None):
    threshold = reference + offset if threshold is None else threshold
    return {"trip_ref0_mv": line_table(offset, step), "trip_ref16_mv": line_table(threshold, step),
            "reference_mv": reference}


def test_figures_pick_the_worst_in_either_order():
    small, large = entry(3.0), entry(-20.0, step=1.5, threshold=95.0)
    for tables in ({("p1", "u0"): small, ("p2", "u0"): large}, {("p2", "u0"): large, ("p1", "u0"): small}):
        values, found = mismatch.figures(tables)
        assert values["raw_offset_sigma_mv"] == pytest.approx(np.std([3.0, -20.0], ddof=1))
        assert values["trim_step_mv"] == pytest.approx(1.5)
        assert values["trim_range_mv"] == pytest.approx(63 * 1.2)
        assert values["offset_after_trim_mv"] == pytest.approx(1.0)
        assert found["p2", "u0", 16][0] == 16


def test_lower_comparator_trims_to_minus_vref():
    values, found = mismatch.figures({("p1", "l0"): entry(0.0, threshold=-112.0), ("p2", "l0"): entry(1.0)})
    code, _, offset = found["p1", "l0", 16]
    assert code == -6 and offset == pytest.approx(0.8)


def test_a_short_table_fails():
    bad = entry(0.0)
    bad["trip_ref16_mv"] = bad["trip_ref16_mv"][:100]
    with pytest.raises(measure.MeasureError):
        mismatch.figures({("p1", "u0"): bad, ("p2", "u0"): entry(1.0)})


def test_cross_temperature_takes_the_code_from_the_other_extreme():
    cold = {("p1", "s0"): entry(40.0, step=1.0)}
    hot = {("p1", "s0"): entry(40.0, step=1.25)}
    assert mismatch.cross_temperature(cold, hot) == pytest.approx(max(abs(40 - 1.25 * 40), abs(40 - 32)))


def square(high, period=250e-12, cycles=8, vdd=0.7, step=1e-12):
    t = np.arange(0, cycles * period, step)
    return t, np.where((t % period) < high, vdd, 0.0)


def test_duty_error_is_half_the_high_time_s_departure():
    t, wave = square(130e-12)
    assert mismatch.duty_errors(t, [wave], 0.7, 300e-12)[0] == pytest.approx(2.5, abs=0.1)
    t, wave = square(120e-12)
    assert mismatch.duty_errors(t, [wave], 0.7, 300e-12)[0] == pytest.approx(-2.5, abs=0.1)


def test_duty_error_of_a_still_clock_fails():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        mismatch.duty_errors(t, [np.zeros_like(t)], 0.7, 300e-12)


# operating points of the states decks

def test_solution_keeps_plain_nodes_only():
    log = "vdd = 7.0e-01\nopxs0r0c0 = 2.5e-01\nn.xs0r0c0.nsa#di = 1e-1\nvdd#branch = -1e-5\nladder = 0.12\n"
    assert comparators.solution(log) == {"opxs0r0c0": 0.25}


def attempts(monkeypatch, failing):
    tried = []

    def run(text, folder, name):
        tried.append(name)
        if name in failing:
            raise measure.MeasureError(f"{name}: The operating point could not be simulated", 2.0)
        return f"state {text} 0.01\nnode = 1.0\n", 1.0

    monkeypatch.setattr(comparators.spice, "run", run)
    return tried


def deck(at, start, only):
    return f"{only or 'pair'}{'+' if start else ''}{'-' if at == 'warm' else ''}"


def test_a_pair_that_fails_whole_is_solved_warm_then_copy_by_copy(monkeypatch):
    tried = attempts(monkeypatch, {"s"})
    log, cpu, split = comparators.operating_point(deck, ["xa", "xb"], "cold", "warm", "folder", "s")
    assert split and tried == ["s", "s_warm", "s_xa_nodesets", "s_xb_nodesets"]
    assert comparators.results_of(log, "state") == {"xa+": 0.01, "xb+": 0.01}
    assert cpu == pytest.approx(5.0)


def test_once_split_a_pair_starts_warm(monkeypatch):
    tried = attempts(monkeypatch, set())
    comparators.operating_point(deck, ["xa"], "cold", "warm", "folder", "s", direct=False)
    assert tried == ["s_warm", "s_xa_nodesets"]


def test_a_pair_that_fails_warm_too_is_solved_copy_by_copy_from_nothing(monkeypatch):
    tried = attempts(monkeypatch, {"s", "s_warm"})
    comparators.operating_point(deck, ["xa"], "cold", "warm", "folder", "s")
    assert tried == ["s", "s_warm", "s_xa"]


def test_a_start_goes_copy_by_copy_from_nodesets_then_from_nothing(monkeypatch):
    tried = attempts(monkeypatch, {"s_xb_nodesets"})
    log, _, split = comparators.operating_point(deck, ["xa", "xb"], "cold", "warm", "folder", "s", start={"n": 0.1})
    assert tried == ["s_xa_nodesets", "s_xb_nodesets", "s_xb"]
    assert comparators.results_of(log, "state") == {"xa+": 0.01, "xb": 0.01}


def test_a_copy_that_never_converges_fails(monkeypatch):
    attempts(monkeypatch, {"s", "s_warm", "s_xb"})
    with pytest.raises(measure.MeasureError, match="s_xb") as error:
        comparators.operating_point(deck, ["xa", "xb"], "cold", "warm", "folder", "s")
    assert error.value.args[1] == pytest.approx(7.0)


def test_a_copy_deck_holds_its_copy_and_its_nodesets_only():
    pair = comparators.Pair(1)
    latch = {(pair.label, name): 0.001 for name in ("s0", "s1", "u0", "u1", "l0", "l1")}
    start = {"opxu0r16c63": 0.25, "opxu0r16c0": 0.25, "xu0r16c63.dacref": 0.3, "vrefpr16": 0.34, "dxu0r16c63": 0.1}
    text = comparators.state_deck("header", "netlist", pair, latch, start, "xu0r16c63")
    assert "\nxu0r16c63 vdd 0 " in text and "\nxu0r16c0 " not in text and ".options klu" not in text
    assert ".options klu" in comparators.state_deck("header", "netlist", pair, latch)
    nodesets = {line.split()[1] for line in text.splitlines() if line.startswith(".nodeset")}
    assert nodesets == {"v(opxu0r16c63)=2.5000000000e-01", "v(xu0r16c63.dacref)=3.0000000000e-01",
                        "v(vrefpr16)=3.4000000000e-01"}
    assert len(comparators.state_copies(pair)) == 30


def test_temperature_of_a_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* fast\n.include models\n.temp -20\n.param vdd=0.735\n")
    assert comparators.temperature_of(header) == -20
    header.write_text("* fast\n.param vdd=0.735\n")
    with pytest.raises(measure.MeasureError):
        comparators.temperature_of(header)
