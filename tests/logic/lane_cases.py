import os
import re
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from bench import (CONTROL, MARKER_A, PAIRS, STATES, TIMEOUT, WORD_PS, Bench, load_case, word_end_ps,
                   word_start_ps)
from lane_model import Sampling
from sildual import comparators, model

CASE = Path(os.environ.get("SILDUAL_CASE", Path(__file__).resolve().parents[1] / "cases" / "training_synthetic.json"))
PHASE_SEARCH = Path(__file__).resolve().parents[2] / "rtl" / "phase_search.sv"
REST_CODE = model.rest_code(Path(__file__).resolve().parents[2] / "rtl" / "sildual_pkg.sv")
BUDGET_WORDS = 4096
NAMES = ("s0", "s1", "u0", "u1", "l0", "l1")
MAGNITUDE = ("u0", "u1", "l0", "l1")
# Latencies in ps, with clk_cfg at 125 MHz and the word clock at 500 MHz. A crossing's synchroniser
# takes two or three word clocks after the clk_cfg edge, as the clocks' phases fall.
DATA_LATENCY_PS = (2250, 4250)
CONTROL_LATENCY_PS = (4000, 6000)
VALID_LATENCY_PS = (6000, 8000)
TX_MISSION_LATENCY_PS = (4000, 8000)
nominal = {}
bench_case = cocotb.test(timeout_time=20, timeout_unit="us")
alignment_shifts = {}
data_latencies = {}


def synthetic():
    return load_case(CASE)


def shift_table(case, pair, name, table, millivolts):
    entry = case["pairs"][pair]["comparators"][name]
    entry[table] = [v + millivolts for v in entry[table]]


async def start(dut, case=None, shift=0, rx_delay_ck2=0, tx_lead_words=0, release_tx=True):
    bench = Bench(dut, case or synthetic(), shift=shift)
    await bench.start()
    cocotb.start_soon(bench.monitor())
    if release_tx:
        await bench.release_tx()
        if tx_lead_words:
            await bench.wait_words(tx_lead_words)
    await bench.release_rx(rx_delay_ck2)
    return bench


def threshold_errors(bench, pair, codes):
    """Distance (mV) of each magnitude threshold from the centre of its eye over the last 1,000 symbols sent."""
    lane = bench.lane
    last = len(lane.pairs[pair].a) - 20
    errors = {}
    for name in MAGNITUDE:
        low, high = lane.eye(pair, name, last - 1000, last)
        trip = lane.pairs[pair].trip(name, codes[name], 16)
        errors[name] = trip - (low + high) / 2
    return errors


def tolerance_mv(case, pair, name):
    table = case["pairs"][pair]["comparators"][name]["trip_ref16_mv"]
    step = max(table[k + 1] - table[k] for k in range(126))
    return 2 * step + 1.0


def sign_step():
    found = re.findall(r"^\s*parameter int SIGN_STEP = (\d+)", PHASE_SEARCH.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise AssertionError(f"{PHASE_SEARCH.name} gives SIGN_STEP {len(found)} times")
    return int(found[0])


def sign_window(sampling, phase, threshold_mv, step_ps=0.5):
    """Open stretch (ps from the grid's centre) of one phase's sign eye at a threshold, worst case of the
    cursors, around the grid's middle."""
    def open_at(instant):
        c = sampling.cursors(instant)[phase]
        f = c["first"]
        low = high = 0.0
        for j, (a, b) in enumerate(zip(c["a"], c["b"])):
            if j != f:
                low += min(a + b, a, -a, -a - b)
                high += max(a + b, a, -a, -a - b)
        crosstalk = sum(abs(x) for x in c["x"])
        return c["a"][f] + low - crosstalk > threshold_mv and -c["a"][f] + high + crosstalk < threshold_mv

    centre = 0.0
    if not open_at(centre):
        raise AssertionError(f"phase {phase}: the sign eye is shut at {threshold_mv:+.1f} mV at the grid's centre")
    left = right = centre
    while left - step_ps >= sampling.offsets[0] and open_at(left - step_ps):
        left -= step_ps
    while right + step_ps <= sampling.offsets[-1] and open_at(right + step_ps):
        right += step_ps
    return left, right


def phase_band(case, pair, level=0):
    """Sampling instants that centre the sign eye, and the tolerance.

    The search centres each phase's window at the sign thresholds stepped by the step of the level it
    ended on, SIGN_STEP codes times the level counted from one; with the line's noise an edge shows a little
    outside the worst-case edge, so for an eye that is not symmetric in time the centre lies between that
    of the open eye at zero and that at the step. The tolerance is
    half a trim step for the rounding of the mean of eight edges and one step for an edge that noise
    moves by a code."""
    sampling = Sampling(case["sampling"])
    tables = case["pairs"][pair]["comparators"]
    centres = []
    step = sign_step() * (level + 1)
    for kind in ("zero", "step"):
        middles = []
        for phase in (0, 1):
            table = tables[f"s{phase}"]["trip_ref0_mv"]
            code = comparators.sar(lambda c: 1 if table[c + 63] < 0 else 0, 1)[0]
            for sign in (1, -1):
                shifted = max(-63, min(63, code + sign * step)) if kind == "step" else code
                left, right = sign_window(sampling, phase, table[shifted + 63])
                middles.append(0.5 * (left + right))
        centres.append(sum(middles) / len(middles))
    trim = sampling.trim_ps
    step = max(abs(trim[k + 1] - trim[k]) for k in range(63))
    return min(centres), max(centres), 1.5 * step


def phase_error_ps(case, pair, code, level=0):
    """Sampling instant at the found code less the nearest end of the centring band, 0 inside it."""
    sampling = Sampling(case["sampling"])
    instant = float(case["pairs"][pair]["skew_ps"]) + sampling.trim_ps[code]
    low, high, _ = phase_band(case, pair, level)
    return instant - low if instant < low else instant - high if instant > high else 0.0


async def check_trained(bench, case, pairs=range(PAIRS)):
    for p in pairs:
        fields = await bench.pair_status(p)
        assert fields["state"] == "mission" and not fields["fail"], f"pair {p}: {fields}, states {bench.states[p]}"
        assert fields["reference"] == 16, f"pair {p}: reference code {fields['reference']}"
        assert not fields["phase_flag"], f"pair {p}: phase flag raised, {fields}"
        # the step level that the pair's search ended on
        level = int(bench.dut.rx.pair[p].pair_logic.sampling.level.value)
        low, high, limit = phase_band(case, p, level)
        error = phase_error_ps(case, p, fields["phase_code"], level)
        assert abs(error) <= limit, (f"pair {p}: phase code {fields['phase_code']} samples {error:+.1f} ps outside "
                                     f"the sign eye's centre {low:+.1f} to {high:+.1f} ps at step level {level} "
                                     f"(limit {limit:.1f})")
        codes = await bench.trims(p)
        for name, error in threshold_errors(bench, p, codes).items():
            limit = tolerance_mv(case, p, name)
            assert abs(error) <= limit, f"pair {p} {name}: threshold {error:+.1f} mV from its eye centre (limit {limit:.1f})"
    assert not bench.violations, "\n".join(bench.violations[:10])


async def trained(dut, **options):
    bench = await start(dut, **options)
    words = await bench.train(limit_words=BUDGET_WORDS)
    assert words is not None, "training did not end inside the budget"
    dut._log.info("every pair in mission or flagged by word clock %s", bench.mission_words() or round(words))
    return bench, words


def skewed(case, skews, trim_ps_per_code=None, about=None):
    """The case with each pair's sampling instant at mid code moved, and a trim of another step, taken about
    the code about (the case's mid code by default). About the logic's rest code the skew is the one at which
    the search starts."""
    for p, skew in enumerate(skews):
        case["pairs"][p]["skew_ps"] = float(skew)
    if trim_ps_per_code is not None:
        sampling = case["sampling"]
        sampling["mid_code"] = sampling["mid_code"] if about is None else about
        sampling["trim_ps"] = [trim_ps_per_code * (code - sampling["mid_code"]) for code in range(64)]
    return case


@bench_case
async def nominal_training(dut):
    """Calibration on a live line, reference code 16 in the lock wait, checkers held through the search, final check."""
    case = synthetic()
    bench, words = await trained(dut, case=case, tx_lead_words=50)
    await check_trained(bench, case)
    for p in range(PAIRS):
        codes = await bench.trims(p)
        nominal[p] = codes
        for c, name in enumerate(NAMES):
            table = case["pairs"][p]["comparators"][name]["trip_ref0_mv"]
            expected, _ = comparators.sar(lambda code: 1 if table[code + 63] < 0 else 0, 1)
            found = bench.cal_codes[p][c]
            assert abs(found - expected) <= 1, f"pair {p} {name}: calibrated {found}, mirror {expected}"
        assert [state for _, state in bench.states[p]] == ["calibrate", "lock", "search", "check", "mission"], \
            f"pair {p}: {bench.states[p]}"
    dut._log.info("trained in %.0f word clocks", words)


@bench_case
async def retrain_on_register_write(dut):
    """A write of the train bit after mission takes every pair through training again."""
    case = synthetic()
    bench, _ = await trained(dut, case=case)
    await bench.write("rx", CONTROL, 1)
    await bench.wait_words(64)
    await bench.train(limit_words=2 * BUDGET_WORDS)
    await check_trained(bench, case)
    for p in range(PAIRS):
        assert [state for _, state in bench.states[p]][-5:] == ["calibrate", "lock", "search", "check", "mission"], \
            f"pair {p}: {bench.states[p]}"


@bench_case
async def unequal_gain_mismatch(dut):
    """Every magnitude threshold goes to its own eye centre with unequal reference gain mismatches."""
    case = synthetic()
    gains = (0.08, -0.06, 0.03, -0.09)
    for p in range(PAIRS):
        for k, name in enumerate(MAGNITUDE):
            sign = 1 if name[0] == "u" else -1
            shift_table(case, p, name, "trip_ref16_mv", sign * 120.0 * gains[(k + p) % 4])
    bench, _ = await trained(dut, case=case)
    await check_trained(bench, case)


@bench_case
async def one_offset_moves_one_window(dut):
    """A threshold 10 mV higher on u1 of pair 2 moves only that comparator's code."""
    case = synthetic()
    shift_table(case, 2, "u1", "trip_ref16_mv", 10.0)
    bench, _ = await trained(dut, case=case)
    await check_trained(bench, case)
    if not nominal:
        raise AssertionError("needs nominal_training first")
    for p in range(PAIRS):
        codes = await bench.trims(p)
        for name in NAMES:
            moved = codes[name] - nominal[p][name]
            if (p, name) == (2, "u1"):
                assert -11 <= moved <= -5, f"pair 2 u1 moved by {moved} codes"
            else:
                assert abs(moved) <= 2, f"pair {p} {name} moved by {moved} codes"


@bench_case
async def each_error_counted_once(dut):
    """Sixteen wrong bits, two words and one symbol apart, count once each in sixteen slots."""
    bench, _ = await trained(dut)
    await bench.write("rx", CONTROL, 4)
    await bench.wait_words(8)
    first = bench.lane.first_symbol() + 64
    for i in range(16):
        bench.lane.flips[(1, first + 33 * i)] = "a"
        bench.lane.flips[(6, first + 33 * i + 3)] = "b"
    await bench.wait_words(48)
    assert not bench.lane.flips, "not every error was sent"
    a1, b1, a6, b6 = [await bench.counts(p, bit) for p, bit in ((1, 0), (1, 1), (6, 0), (6, 1))]
    assert a1 == [1] * 16 and b6 == [1] * 16, f"pair 1 A {a1}, pair 6 B {b6}"
    assert sum(b1) == 0 and sum(a6) == 0, f"pair 1 B {b1}, pair 6 A {a6}"
    assert sum(await bench.counts(0, 0)) + sum(await bench.counts(0, 1)) == 0


@bench_case
async def stuck_input_counts_errors(dut):
    """B of pair 3 stuck low and A of pair 4 stuck high count as errors and lose lock after eight words."""
    bench, _ = await trained(dut)
    await bench.write("rx", CONTROL, 4)
    bench.lane.stuck = {3: ("b", 0), 4: ("a", 1)}
    await bench.wait_words(24)
    b3 = sum(await bench.counts(3, 1))
    a4 = sum(await bench.counts(4, 0))
    assert b3 >= 40 and a4 >= 40, f"pair 3 B errors {b3}, pair 4 A errors {a4}"
    for p in (3, 4):
        assert not (await bench.pair_status(p))["locked"], f"pair {p} still locked on a stuck input"
    assert (await bench.pair_status(5))["locked"]


@bench_case
async def no_lock_on_quiet_line(dut):
    """With the TX held in reset the line is quiet: no checker locks and every pair times out and is flagged."""
    bench = await start(dut, release_tx=False)
    await bench.wait_words(900)
    status = await bench.status()
    assert status["fail"] == 0xFF and status["mission"] == 0, status
    for p in range(PAIRS):
        fields = await bench.pair_status(p)
        assert fields["timed_out"] and fields["retried"] and fields["cal_flags"] == 0, f"pair {p}: {fields}"
    assert not any(bench.locked_seen), f"locked: {bench.locked_seen}"


@bench_case
async def rx_released_first(dut):
    """The RX trains first and the TX starts 150 word clocks later, during the lock wait."""
    case = synthetic()
    bench = await start(dut, case=case, release_tx=False)
    await bench.wait_words(150)
    await bench.release_tx()
    words = await bench.train(limit_words=BUDGET_WORDS)
    assert words is not None
    await check_trained(bench, case)


@bench_case
async def tx_released_first(dut):
    """The TX runs 300 word clocks before the RX leaves reset."""
    case = synthetic()
    bench, _ = await trained(dut, case=case, tx_lead_words=300)
    await check_trained(bench, case)


@bench_case
async def forwarded_clock_stopped(dut):
    """The forwarded clock stops during calibration: every pair times out and is flagged, and registers answer."""
    bench = await start(dut)
    await bench.wait_words(40)
    await bench.stop_rx_clock()
    await Timer(2500, unit="ns")
    status = await bench.status()
    assert status["clock_present"] == 0, status
    assert status["fail"] == 0xFF, status
    for p in range(PAIRS):
        fields = await bench.pair_status(p)
        assert fields["timed_out"] and fields["state"] == "calibrate", f"pair {p}: {fields}"
    assert (await bench.read("tx", 1)) & 1, "the TX clock is present"


async def align(bench, arm_first=True, gap_words=0):
    cocotb.start_soon(bench.mission_source())
    cocotb.start_soon(bench.mission_sink())
    first, second = (("rx", CONTROL, 2), ("tx", CONTROL, 1)) if arm_first else (("tx", CONTROL, 1), ("rx", CONTROL, 2))
    await bench.write(*first)
    await bench.wait_words(gap_words)
    await bench.write(*second)


async def check_aligned(bench):
    await bench.wait_words(120)
    status = await bench.status()
    assert status["aligned"] == 0xFF and status["fail"] == 0, status
    for p in range(PAIRS):
        errors = bench.mission_errors(p)
        assert errors == 0, f"pair {p}: {errors} words out of sequence in {len(bench.received[p])}"
    return (await bench.pair_status(0))["shift"]


@bench_case
@cocotb.parametrize(offset=list(range(8)))
async def word_alignment(dut, offset):
    """Word alignment at each of the eight divider offsets (half ck2 phase and four divider starts), and the
    latency from pair 0's q_a to data_a at each."""
    bench, _ = await trained(dut, shift=2 * (offset & 1), rx_delay_ck2=offset >> 1)
    await align(bench)
    alignment_shifts[offset] = await check_aligned(bench)
    data_latencies[offset] = await data_latency_ps(bench)
    dut._log.info("offset %d: shift %d, data latency %d ps", offset, alignment_shifts[offset], data_latencies[offset])
    low, high = DATA_LATENCY_PS
    assert low <= data_latencies[offset] <= high, f"data latency {data_latencies[offset]} ps"


@bench_case
async def word_alignment_offsets_distinct(dut):
    """The eight divider offsets gave eight different shifts."""
    assert len(alignment_shifts) == 8 and len(set(alignment_shifts.values())) == 8, alignment_shifts
    dut._log.info("data latency %d to %d ps over the eight offsets", min(data_latencies.values()),
                  max(data_latencies.values()))


@bench_case
async def word_alignment_marker_error(dut):
    """A bit error in the third marker word of pairs 0 and 5 is survived."""
    bench, _ = await trained(dut)
    cocotb.start_soon(flip_in_marker(bench, (0, 5)))
    await align(bench)
    await check_aligned(bench)
    assert not bench.lane.flips, "the marker errors were not sent"


async def flip_in_marker(bench, pairs):
    lane = bench.lane
    while True:
        await bench.wait_words(1)
        sent = lane.pairs[0].a
        bits = [1 if level > 0 else 0 for level in sent[-48:]]
        for k in range(len(bits) - 16):
            if sum(bit << i for i, bit in enumerate(bits[k:k + 16])) == MARKER_A:
                first = len(sent) - 48 + k
                for p in pairs:
                    lane.flips[(p, first + 2 * 16 + 5)] = "a"
                return


@bench_case
async def tx_mission_early(dut):
    """The TX is switched to mission one register write before the RX is armed, inside the marker run."""
    bench, _ = await trained(dut)
    await align(bench, arm_first=False, gap_words=0)
    await check_aligned(bench)


@bench_case
async def tx_mission_before_arming(dut):
    """The TX is switched to mission long before the RX is armed: alignment times out and flags every pair."""
    bench, _ = await trained(dut)
    await align(bench, arm_first=False, gap_words=100)
    await bench.wait_words(700)
    status = await bench.status()
    assert status["fail"] == 0xFF and status["aligned"] == 0, status
    assert all(not words for words in bench.received)


@bench_case
async def tx_mission_late(dut):
    """The RX is armed and the TX switched to mission 300 word clocks later."""
    bench, _ = await trained(dut)
    await align(bench, arm_first=True, gap_words=300)
    await check_aligned(bench)


async def disturb_search(bench, action, after_words=300):
    while (await bench.pair_status(0))["state"] != "search":
        await bench.wait_words(16)
    await bench.wait_words(after_words)
    await action()


async def retrained_after_disturbance(dut, disturbance, after_words=300):
    case = synthetic()
    bench = await start(dut, case=case)
    await disturb_search(bench, lambda: disturbance(bench), after_words)
    words = await bench.train(limit_words=BUDGET_WORDS)
    assert words is not None and words <= BUDGET_WORDS
    dut._log.info("every pair in mission or flagged by word clock %s", bench.mission_words() or round(words))
    await check_trained(bench, case)
    for p in range(PAIRS):
        assert (await bench.pair_status(p))["retried"], f"pair {p} did not return to the lock wait"


# the phase search takes about 620 word clocks from the start of the search, and the reference search tracks
# the upper edges of its thresholds from about 1,290 to 1,680
REFERENCE_SEARCH_WORDS = 1600


@bench_case
async def tx_reset_during_search(dut):
    """A TX reset in the middle of the phase search fails the final check once; the retry trains every pair."""
    await retrained_after_disturbance(dut, lambda bench: bench.reset_tx(20))


@bench_case
async def clock_stop_during_search(dut):
    """A 20-word stop of the forwarded clock in the middle of the phase search is caught by the final check."""
    await retrained_after_disturbance(dut, lambda bench: bench.stop_rx_clock(20))


@bench_case
async def tx_reset_late_in_reference_search(dut):
    """A TX reset near the end of the reference search ends it early; the retry still reaches mission in
    budget."""
    await retrained_after_disturbance(dut, lambda bench: bench.reset_tx(20), REFERENCE_SEARCH_WORDS)


@bench_case
async def clock_stop_late_in_reference_search(dut):
    """A 20-word stop of the forwarded clock near the end of the reference search; the retry still reaches
    mission in budget."""
    await retrained_after_disturbance(dut, lambda bench: bench.stop_rx_clock(20), REFERENCE_SEARCH_WORDS)


@bench_case
async def tx_reset_in_both_searches(dut):
    """A TX reset during the search and again during its retry flags every pair."""
    bench = await start(dut)
    await disturb_search(bench, lambda: bench.reset_tx(20))
    while (await bench.pair_status(0))["state"] != "lock":
        await bench.wait_words(16)
    await disturb_search(bench, lambda: bench.reset_tx(20))
    words = await bench.train(limit_words=BUDGET_WORDS + 512)
    status = await bench.status()
    assert words is not None and status["fail"] == 0xFF, status


@bench_case
async def offset_beyond_trim_range(dut):
    """u1 of pair 5 has an offset 20 mV beyond what its trim can take back: pair 5 is flagged and the other
    seven train."""
    case = synthetic()
    beyond = 20.0 - min(case["pairs"][5]["comparators"]["u1"]["trip_ref0_mv"])
    shift_table(case, 5, "u1", "trip_ref0_mv", beyond)
    shift_table(case, 5, "u1", "trip_ref16_mv", beyond)
    bench, _ = await trained(dut, case=case)
    fields = await bench.pair_status(5)
    assert fields["fail"] and fields["cal_flags"] == 1 << NAMES.index("u1"), fields
    await check_trained(bench, case, pairs=[p for p in range(PAIRS) if p != 5])


@bench_case
async def phase_found_from_late_sample(dut):
    """Every pair samples about 40 ps late at the rest code: the phase search moves each to the sign eye's centre
    and the magnitude thresholds are centred there."""
    case = skewed(synthetic(), [40.0 - p for p in range(PAIRS)], trim_ps_per_code=3.0, about=REST_CODE)
    bench, _ = await trained(dut, case=case)
    await check_trained(bench, case)
    dut._log.info("phase codes %s", [(await bench.pair_status(p))["phase_code"] for p in range(PAIRS)])


@bench_case
async def phase_found_from_early_sample(dut):
    """Every pair samples about 40 ps early at the rest code."""
    case = skewed(synthetic(), [-40.0 + p for p in range(PAIRS)], trim_ps_per_code=3.0, about=REST_CODE)
    bench, _ = await trained(dut, case=case)
    await check_trained(bench, case)
    dut._log.info("phase codes %s", [(await bench.pair_status(p))["phase_code"] for p in range(PAIRS)])


@bench_case
async def skew_beyond_trim_range(dut):
    """Pair 3 samples beyond what a narrow trim takes back: it is flagged, by its phase flag or by the lock
    time-out where the sample at mid code falls outside the eye, and the other seven train. The trim's half
    range below the logic's rest code is the open sign eye's widest edge and 10 ps, and the skew is that range
    and 15 ps late, which only codes below the rest code could take back."""
    case = synthetic()
    sampling = Sampling(case["sampling"])
    reach = max(abs(edge) for phase in (0, 1) for edge in sign_window(sampling, phase, 0.0)) + 10.0
    per_code = reach / REST_CODE
    skewed(case, [reach + 15.0 if p == 3 else 0.0 for p in range(PAIRS)], trim_ps_per_code=per_code, about=REST_CODE)
    bench, _ = await trained(dut, case=case)
    fields = await bench.pair_status(3)
    assert fields["fail"] and fields["state"] == "fail" and (fields["phase_flag"] or fields["timed_out"]), fields
    dut._log.info("trim %.2f ps a code; pair 3 at %+.1f ps flagged by %s", per_code, reach + 15.0,
                  "its phase flag" if fields["phase_flag"] else "the lock time-out")
    await check_trained(bench, case, pairs=[p for p in range(PAIRS) if p != 3])


@bench_case
async def window_wider_than_sweep(dut):
    """With a trim of 0.2 ps a code every window at the first step touches both ends of the sweep, so the
    search measures again at a larger step, where the window is narrower. A pair whose window fits at a larger
    step reaches mission unflagged, and one whose window still reaches an end at the largest step is flagged
    with its phase flag after one retry; none ends otherwise. The whole sweep spans 12.6 ps, less than the band
    that the sign eye's centre takes between the thresholds, so the kept code is not held to that band here."""
    case = skewed(synthetic(), [0.0] * PAIRS, trim_ps_per_code=0.2)
    bench, _ = await trained(dut, case=case)
    outcomes = []
    for p in range(PAIRS):
        fields = await bench.pair_status(p)
        trained_clean = fields["state"] == "mission" and not fields["fail"] and not fields["phase_flag"]
        flagged = fields["state"] == "fail" and fields["phase_flag"] and fields["retried"] and not fields["timed_out"]
        assert trained_clean or flagged, f"pair {p}: {fields}"
        outcomes.append("trained" if trained_clean else "flagged")
    dut._log.info("pairs at a sweep of 12.6 ps: %s", " ".join(outcomes))


async def data_latency_ps(bench, words=8):
    """Time from the capture of a word's last bit on pair 0's q_a to that word on data_a, the same for
    each of several words."""
    dut = bench.dut
    groups = []
    recorder = cocotb.start_soon(bench.record_groups(dut.ck2rx, dut.rx_q_a, groups))
    await bench.wait_words(24)
    latencies = set()
    for _ in range(words):
        await FallingEdge(dut.rx_word_clk)
        assert int(dut.rx_data_valid.value) & 1, "pair 0 data not valid"
        out_ps = get_sim_time("ps") - WORD_PS // 2
        latencies.add(out_ps - word_end_ps(groups, int(dut.rx_data_a.value) & 0xFFFF, out_ps))
    recorder.cancel()
    assert len(latencies) == 1, f"latencies {sorted(latencies)} ps"
    return latencies.pop()


async def watch_pairs(bench, changes):
    """Each pair's state and data_valid changes, timed at the word clock edge that made them."""
    dut = bench.dut
    rx = dut.rx
    handles = [rx.pair[p].pair_logic.control.state for p in range(PAIRS)]
    last = None
    while True:
        await FallingEdge(dut.rx_word_clk)
        edge_ps = get_sim_time("ps") - WORD_PS // 2
        valid = int(dut.rx_data_valid.value)
        now = [(STATES[int(handles[p].value)], (valid >> p) & 1) for p in range(PAIRS)]
        if last is not None:
            for p in range(PAIRS):
                if now[p][0] != last[p][0]:
                    changes.append((edge_ps, p, "state", now[p][0]))
                if now[p][1] != last[p][1]:
                    changes.append((edge_ps, p, "valid", now[p][1]))
        last = now


def first_change(changes, kind, after_ps, pairs=range(PAIRS)):
    """Time by which every listed pair has made its first change of kind after after_ps, less after_ps."""
    times = []
    for p in pairs:
        found = [ps for ps, pair, what, _ in changes if pair == p and what == kind and ps > after_ps]
        assert found, f"pair {p}: no {kind} change after {after_ps} ps"
        times.append(found[0])
    return max(times) - after_ps


async def aligned_link(dut):
    case = synthetic()
    bench, _ = await trained(dut, case=case)
    await align(bench)
    await check_aligned(bench)
    changes = []
    cocotb.start_soon(watch_pairs(bench, changes))
    await bench.wait_words(2)
    return bench, case, changes


async def retrain_from_mission(bench, changes):
    """Control bit 0 with every pair aligned; checks data_valid's fall and returns the write's time."""
    write_ps = await bench.write("rx", CONTROL, 1)
    await bench.wait_words(64)
    control = first_change(changes, "state", write_ps)
    valid = first_change(changes, "valid", write_ps)
    bench.dut._log.info("control bit 0: pairs leave mission %d ps and data_valid falls %d ps after the write",
                        control, valid)
    low, high = CONTROL_LATENCY_PS
    assert low <= control <= high, f"control latency {control} ps"
    low, high = VALID_LATENCY_PS
    assert low <= valid <= high, f"data_valid latency {valid} ps"
    assert int(bench.dut.rx_data_valid.value) == 0
    return write_ps


def valid_rises(changes, after_ps):
    return [(ps, p) for ps, p, what, value in changes if what == "valid" and value == 1 and ps > after_ps]


@bench_case
async def retrain_with_tx_back_to_prbs(dut):
    """The host's retrain: the TX back to PRBS, then control bit 0. Every pair trains again, data_valid falls
    with the write and rises only after a new arming and alignment."""
    bench, case, changes = await aligned_link(dut)
    await bench.write("tx", CONTROL, 0)
    write_ps = await retrain_from_mission(bench, changes)
    words = await bench.train(limit_words=bench.word_clocks() + BUDGET_WORDS)
    assert words is not None, "training did not end inside the budget"
    await check_trained(bench, case)
    status = await bench.status()
    assert status["aligned"] == 0 and status["fail"] == 0 and status["mission"] == 0xFF, status
    for p in range(PAIRS):
        fields = await bench.pair_status(p)
        assert not fields["timed_out"] and not fields["retried"], f"pair {p}: {fields}"
        assert [state for _, state in bench.states[p]][-5:] == ["calibrate", "lock", "search", "check", "mission"]
    arm_ps = await bench.write("rx", CONTROL, 2)
    assert not valid_rises(changes, write_ps), valid_rises(changes, write_ps)[:4]
    groups = []
    recorder = cocotb.start_soon(bench.record_groups(dut.ck2tx, dut.tx_d_a, groups))
    tx_ps = await bench.write("tx", CONTROL, 1)
    bench.received = [[] for _ in range(PAIRS)]
    await check_aligned(bench)
    recorder.cancel()
    assert all(ps > arm_ps for ps, _ in valid_rises(changes, write_ps))
    tx_latency = word_start_ps(groups, MARKER_A, tx_ps) - tx_ps
    dut._log.info("TX mission: first marker bit on d_a %d ps after the write", tx_latency)
    low, high = TX_MISSION_LATENCY_PS
    assert low <= tx_latency <= high, f"TX mission latency {tx_latency} ps"


@bench_case
async def retrain_with_tx_in_mission(dut):
    """Control bit 0 while the TX still sends mission words: the checkers find no PRBS, so the lock wait times
    out twice and every pair is flagged, as expected of that order. data_valid falls with the write and stays
    low."""
    bench, _, changes = await aligned_link(dut)
    write_ps = await retrain_from_mission(bench, changes)
    words = await bench.train(limit_words=bench.word_clocks() + 1024)
    assert words is not None, "the pairs neither trained nor failed"
    status = await bench.status()
    assert status["fail"] == 0xFF and status["aligned"] == 0 and status["mission"] == 0, status
    for p in range(PAIRS):
        fields = await bench.pair_status(p)
        assert fields["state"] == "fail" and fields["timed_out"] and fields["retried"], f"pair {p}: {fields}"
        assert fields["cal_flags"] == 0 and not fields["found"], f"pair {p}: {fields}"
    assert not valid_rises(changes, write_ps), valid_rises(changes, write_ps)[:4]
    assert int(dut.rx_data_valid.value) == 0


async def start_without_ck2(dut):
    case = synthetic()
    bench = Bench(dut, case)
    await bench.start(ck2=False)
    cocotb.start_soon(bench.monitor())
    await bench.release_without_ck2()
    return bench, case


async def check_waiting_for_ck2(bench):
    status = await bench.status()
    assert status["clock_present"] == 0 and status["fail"] == 0xFF and status["mission"] == 0, status
    for p in range(PAIRS):
        fields = await bench.pair_status(p)
        assert fields["state"] == "idle" and fields["fail"] and not fields["timed_out"], f"pair {p}: {fields}"


# the longest wait has only clk_cfg running, so a longer limit costs little
@cocotb.test(timeout_time=50, timeout_unit="us")
@cocotb.parametrize(delay_ns=[300, 3000, 30000])
async def late_forwarded_clock(dut, delay_ns):
    """Both dies leave reset with ck2 stopped and the TX's ck2, forwarded to the RX, starts later. While it is
    stopped each pair reads idle and flagged; once it runs every pair trains and reports no flag, time-out or
    retry."""
    bench, case = await start_without_ck2(dut)
    await Timer(delay_ns // 2, unit="ns")
    await check_waiting_for_ck2(bench)
    await Timer(delay_ns - delay_ns // 2, unit="ns")
    await bench.start_ck2()
    while not (await bench.status())["clock_present"]:
        await bench.wait_words(8)
    words = await bench.train(limit_words=bench.word_clocks() + BUDGET_WORDS)
    assert words is not None, "training did not end inside the budget"
    await check_trained(bench, case)
    status = await bench.status()
    assert status["fail"] == 0 and status["mission"] == 0xFF, status
    for p in range(PAIRS):
        fields = await bench.pair_status(p)
        assert not fields["timed_out"] and not fields["retried"], f"pair {p}: {fields}"
        assert [state for _, state in bench.states[p]] == ["calibrate", "lock", "search", "check", "mission"], \
            f"pair {p}: {bench.states[p]}"


@bench_case
async def forwarded_clock_never_starts(dut):
    """ck2 never starts: every pair stays idle and flagged, and the die status shows no clock."""
    bench, _ = await start_without_ck2(dut)
    await Timer(300, unit="ns")
    await check_waiting_for_ck2(bench)
    await Timer(3000, unit="ns")
    await check_waiting_for_ck2(bench)


async def watch_flags(bench, early):
    """Pairs whose fail output rises while their sequencer is not in fail, sampled on clk_cfg."""
    rx = bench.dut.rx
    controls = [rx.pair[p].pair_logic.control for p in range(PAIRS)]
    while True:
        await RisingEdge(bench.dut.clk_cfg)
        for p, control in enumerate(controls):
            if int(control.fail.value) and STATES[int(control.state.value)] != "fail":
                early.add(p)


@bench_case
@cocotb.parametrize(limit=[1, 2, 3, 4, 5, 6, 8])
async def short_lock_timeout(dut, limit):
    """A lock time-out of a few clk_cfg cycles on a quiet line with the word clock running: the sequencer
    answers both expiries, a retry and then the flag, and no pair is flagged before its sequencer fails it."""
    bench = await start(dut, release_tx=False)
    await bench.wait_words(16)
    await bench.write("rx", TIMEOUT + 2, limit)
    assert await bench.read("rx", TIMEOUT + 2) == limit
    early = set()
    cocotb.start_soon(watch_flags(bench, early))
    words = await bench.train(limit_words=1024)
    assert words is not None, "the pairs neither trained nor failed"
    for p in range(PAIRS):
        fields = await bench.pair_status(p)
        assert fields["state"] == "fail" and fields["timed_out"] and fields["retried"], f"pair {p}: {fields}"
    assert not early, f"pairs {sorted(early)} flagged while their sequencer ran"
