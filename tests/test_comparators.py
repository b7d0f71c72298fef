import re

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


# trip tables from faked runs of the latch search and the states decks

UNIT_CURRENTS = [1e-6, 2e-6, 4e-6] + [8e-6] * 7


def known_trip(seed, name, reference, code):
    """Trip point (V) of a copy: unequal at 0, +63 and -63, the seeds' offsets in opposite orders."""
    zero = {1: 4e-3, 2: -7e-3}[seed] + (0.121 if reference and name[0] == "u" else 0.0)
    zero -= 0.121 if reference and name[0] == "l" else 0.0
    return zero + {0: 0.0, 63: {1: 0.080, 2: 0.070}[seed], -63: {1: -0.070, 2: -0.080}[seed]}[code]


def known_latch(seed, name):
    return {1: 1e-3, 2: -2e-3}[seed] * (1 + comparators.PHASE[name])


def fake_runs(monkeypatch, railed=None):
    """spice.run for trip_tables: the latch search echoes each latch's balance and the states deck each copy's
    trip point, unit currents and the ladder's reference. railed is (copy, volts) for one copy at seed 1."""
    names = []

    def run(text, folder, name):
        names.append(name)
        if name == "latches":
            keys = [line.split()[0][2:] for line in text.splitlines() if line.startswith("Vdx")]
            return "".join(f"found {x} {known_latch(int(x[-1]), x[1:3]):.9e}\n" for x in keys), 3.0
        seed = {"states_p1": 1, "states_p2": 2, "states_forced": 1}[name]
        log = ["ladder ladder 1.210000e-01"]
        for _, comparator, reference, code, x in comparators.state_copies(comparators.Pair(seed)):
            value = known_trip(seed, comparator, reference, code)
            if railed and railed[0] == x and seed == 1:
                value = railed[1]
            log.append(f"state {x} {value:.9e}")
            if code:
                log += [f"unit {x}.{unit} {-current if code < 0 else current:.6e}"
                        for unit, current in zip(comparators.UNITS, UNIT_CURRENTS)]
        return "\n".join(log) + "\nvdd = 7.0e-01\nopxs0r0c0 = 2.5e-01\n", 5.0

    monkeypatch.setattr(comparators.spice, "run", run)
    return names


def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 27\n.param vdd=0.7\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "netlist.sp", "SIGNOFF_VDD": "0.7",
            "SIGNOFF_DIR": str(tmp_path)}


def expected_column(seed, name, reference):
    zero = known_trip(seed, name, reference, 0)
    up = known_trip(seed, name, reference, 63) - zero
    down = known_trip(seed, name, reference, -63) - zero
    return [1e3 * (zero + (down if code < 0 else up) * abs(code) / 63) for code in range(-63, 64)]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_trip_tables_of_faked_runs_in_either_order(monkeypatch, tmp_path, order):
    names = fake_runs(monkeypatch)
    pairs = [comparators.Pair(seed) for seed in order]
    tables, cpu, solutions = comparators.trip_tables(corner(tmp_path), tmp_path, pairs)
    assert sorted(names) == ["latches", "states_p1", "states_p2"] and cpu == pytest.approx(13.0)
    assert solutions == {"p1": {"opxs0r0c0": 0.25}, "p2": {"opxs0r0c0": 0.25}}
    for seed in order:
        for name in ("s0", "s1", "u0", "u1", "l0", "l1"):
            entry = tables[f"p{seed}", name]
            assert entry["latch_mv"] == pytest.approx(1e3 * known_latch(seed, name), abs=1e-9)
            assert entry["reference_mv"] == pytest.approx(121.0, abs=1e-9)
            assert entry["trip_ref0_mv"] == pytest.approx(expected_column(seed, name, 0), abs=1e-6)
            reference = 0 if name[0] == "s" else comparators.REFERENCE_CODE
            assert entry["trip_ref16_mv"] == pytest.approx(expected_column(seed, name, reference), abs=1e-6)
    # seed 1 at code 8 (one thermometer unit of 63): 4 + 80 * 8 / 63 mV, and at -1: 4 - 70 / 63
    assert tables["p1", "s0"]["trip_ref0_mv"][63 + 8] == pytest.approx(4 + 80 * 8 / 63, abs=1e-6)
    assert tables["p1", "s0"]["trip_ref0_mv"][63 - 1] == pytest.approx(4 - 70 / 63, abs=1e-6)


def test_a_forced_pair_shares_the_latch_search_of_its_seed(monkeypatch, tmp_path):
    names = fake_runs(monkeypatch)
    pairs = [comparators.Pair(1), comparators.Pair(2), mismatch.forced_pair()]
    tables, _, _ = comparators.trip_tables(corner(tmp_path), tmp_path, pairs)
    assert names.count("latches") == 1 and "states_forced" in names
    for name in ("s0", "u1"):
        assert tables["forced", name]["latch_mv"] == tables["p1", name]["latch_mv"]


@pytest.mark.parametrize("volts, fails", [(0.39, False), (-0.39, False), (0.395, True), (-0.395, True)])
def test_a_servo_at_its_rail_has_no_trip_point(monkeypatch, tmp_path, volts, fails):
    fake_runs(monkeypatch, railed=("xu1r16cm63", volts))
    if fails:
        with pytest.raises(measure.MeasureError, match="servo"):
            comparators.trip_tables(corner(tmp_path), tmp_path, [comparators.Pair(1)])
    else:
        tables, _, _ = comparators.trip_tables(corner(tmp_path), tmp_path, [comparators.Pair(1)])
        assert tables["p1", "u1"]["trip_ref16_mv"][0] == pytest.approx(1e3 * volts, abs=1e-6)


def test_a_states_log_without_a_copy_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch)
    run = comparators.spice.run

    def short(text, folder, name):
        log, cpu = run(text, folder, name)
        return "\n".join(line for line in log.splitlines() if "xl0r0c0 " not in line), cpu

    monkeypatch.setattr(comparators.spice, "run", short)
    with pytest.raises(measure.MeasureError, match="xl0r0c0"):
        comparators.trip_tables(corner(tmp_path), tmp_path, [comparators.Pair(1)])


# the search refuses a balance stuck at an end of its span

def stuck(span, cycles, sign):
    first = span * (comparators.RATIO - 1) / comparators.RATIO
    return sign * sum(first / comparators.RATIO**n for n in range(cycles))


def searched(monkeypatch, tmp_path, value, starts=None):
    pair = comparators.Pair(1)
    monkeypatch.setattr(comparators.spice, "run", lambda text, folder, name: (
        "".join(f"found {pair.instance(n)} {value:.9e}\n" for n in ("s0", "s1", "u0", "u1", "l0", "l1")), 1.0))
    centres = {(pair.label, n): starts for n in ("s0", "s1", "u0", "u1", "l0", "l1")} if starts is not None else None
    return comparators.search(lambda step: "deck", {}, tmp_path, "latches", [pair], 0.06, 10, centres)


@pytest.mark.parametrize("centre", [0.0, 0.05, -0.05])
@pytest.mark.parametrize("sign", [1, -1])
def test_search_stuck_at_an_end_of_its_span_fails(monkeypatch, tmp_path, centre, sign):
    with pytest.raises(measure.MeasureError, match="edge of its search"):
        searched(monkeypatch, tmp_path, centre + stuck(0.06, 10, sign), centre if centre else None)


@pytest.mark.parametrize("centre", [0.0, 0.05, -0.05])
@pytest.mark.parametrize("sign", [1, -1])
def test_search_a_few_last_steps_inside_its_span_passes(monkeypatch, tmp_path, centre, sign):
    last = 0.06 * (comparators.RATIO - 1) / comparators.RATIO / comparators.RATIO**9
    value = centre + sign * (0.06 - 3 * last)
    found, cpu = searched(monkeypatch, tmp_path, value, centre if centre else None)
    assert found["p1", "u1"] == pytest.approx(value, abs=1e-9) and cpu == 1.0


# the mismatch bench's forced pair

def test_forced_pair_raises_one_input_device_by_phase():
    forced, plain = mismatch.forced_pair(), comparators.Pair(1)
    assert forced.seed == 1 and forced.label == "forced"
    for name in ("s0", "s1", "u0", "u1", "l0", "l1"):
        raised = "xpre.nsa" if name.endswith("0") else "xpre.nsb"
        change = {path: forced.shifts[name][path] - plain.shifts[name][path] for path in plain.shifts[name]}
        assert change[raised] == pytest.approx(0.050, abs=1e-15)
        assert all(volts == 0 for path, volts in change.items() if path != raised)


def test_forced_pair_s_deck_lowers_delvtrand_by_the_forced_offset():
    forced, plain = mismatch.forced_pair(), comparators.Pair(1)
    latch = {(label, name): 0.0 for label in ("forced", "p1") for name in ("s0", "s1", "u0", "u1", "l0", "l1")}

    def delvtrand(pair, line_start):
        deck = comparators.state_deck("header", "netlist", pair, latch)
        return float(next(line for line in deck.splitlines() if line.startswith(line_start)).split("=")[1])

    for copy, device in (("xs0r0c0", "nsa"), ("xl1r16c63", "nsb")):
        start = f"alter @n.{copy}.{device}[delvtrand]"
        assert delvtrand(forced, start) - delvtrand(plain, start) == pytest.approx(-0.050, abs=1e-8)


# references and trim codes as the decks wire them

def ports_of(cell):
    text = (comparators.offsets.CIRCUITS / f"{cell}.sp").read_text()
    return next(line.split()[2:] for line in text.splitlines() if line.startswith(f".subckt {cell} "))


def instances(deck, cell):
    """Each instance of cell in a deck, {instance: {port: node}}."""
    ports = ports_of(cell)
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[-1] == cell and words[0].lower().startswith("x"):
            assert len(words) == len(ports) + 2, line
            found[words[0]] = dict(zip(ports, words[1:-1]))
    return found


TRIMS = {("p1", "s0"): 0, ("p1", "u0"): -63, ("p1", "l0"): -1, ("p1", "s1"): 1, ("p1", "u1"): 63,
         ("p1", "l1"): 42}
BITS = {0: "0000000", -63: "1111110", -1: "1000000", 1: "1000001", 63: "1111111", 42: "0101011"}


def trim_bits(ports):
    return "".join("1" if ports[f"t{bit}"] == "high" else "0" for bit in range(7))


def test_comparator_deck_wires_the_references_and_the_trim_codes():
    pair = comparators.Pair(1)
    starts = {(pair.label, name): 0.0 for name in comparators.PHASE}
    deck = comparators.comparator_deck("header", "netlist", [pair], 0.7, 4, 0.01, 1, TRIMS, starts)
    found = instances(deck, "comparator")
    assert sorted(found) == sorted(f"x{name}p1" for name in comparators.PHASE)
    for name in comparators.PHASE:
        ports = found[f"x{name}p1"]
        # D1 (u) takes the ladder's top as refp and D2 (l) its bottom, the sign comparators the common mode
        wanted = {"s": ("vcm", "vcm"), "u": ("vrefpp1", "vrefnp1"), "l": ("vrefnp1", "vrefpp1")}[name[0]]
        assert (ports["refp"], ports["refn"]) == wanted, name
        assert (ports["inp"], ports["inn"], ports["ck"]) == (f"px{name}p1", f"nx{name}p1", f"ck{name[1]}p1")
        assert trim_bits(ports) == BITS[TRIMS["p1", name]], name


def test_state_deck_wires_the_references_and_the_trim_codes():
    pair = comparators.Pair(1)
    latch = {(pair.label, name): 0.0 for name in comparators.PHASE}
    found = instances(comparators.state_deck("header", "netlist", pair, latch), "preamp")
    assert len(found) == 3 * 10
    for x, ports in found.items():
        kind, reference, minus, magnitude = re.fullmatch(r"x([sul])[01]r(\d+)c(m?)(\d+)", x).groups()
        code = -int(magnitude) if minus else int(magnitude)
        wanted = {"s": ("vcm", "vcm"), "u": (f"vrefpr{reference}", f"vrefnr{reference}"),
                  "l": (f"vrefnr{reference}", f"vrefpr{reference}")}[kind]
        assert (ports["refp"], ports["refn"]) == wanted, x
        assert trim_bits(ports) == BITS[code], x


@pytest.mark.parametrize("code", [64, -64, 100])
def test_a_trim_code_beyond_six_bits_of_magnitude_is_refused(code):
    with pytest.raises(ValueError, match="out of range"):
        comparators.trim_nets(code, "high")
    pair = comparators.Pair(1)
    codes = dict(TRIMS) | {("p1", "l1"): code}
    starts = {(pair.label, name): 0.0 for name in comparators.PHASE}
    with pytest.raises(ValueError, match="out of range"):
        comparators.comparator_deck("header", "netlist", [pair], 0.7, 4, 0.01, 1, codes, starts)
