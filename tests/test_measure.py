import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from sildual.measure import (  # noqa: E402
    print_figures,
    MeasureError,
    _open_window,
    align,
    align_pair,
    check_log,
    crossings,
    delay_by_xcorr,
    echoed,
    energy_per_bit,
    eye_heights,
    eye_scan,
    lane_eye,
    mean_over_periods,
    prbs7,
    read_wave,
    sample,
    symbols,
)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
UI = 125e-12
NAMES = ["v(in)", "v(out)"]


def case_text(name):
    return (CASES / name).read_text()


# ngspice logs

# the logs in cases/ come from ngspice-45 runs of the decks beside them, and
# every failing one but timestep.log left exit code 0

@pytest.mark.parametrize("name", ["rc_control.log", "rc_batch.log", "inverter.log"])
def test_log_of_a_good_run_passes(name):
    check_log(case_text(name))


@pytest.mark.parametrize("name, reason", [
    ("missing_vector.log", "vector missing"),
    ("missing_folder.log", "No such file or directory"),
    ("timestep.log", "Timestep too small"),
    ("failed_meas.log", "measure  tnever"),
])
def test_log_of_a_failed_run_raises(name, reason):
    with pytest.raises(MeasureError, match=reason):
        check_log(case_text(name))


def test_log_abort_is_caught_without_an_error_line():
    lines = [line for line in case_text("timestep.log").splitlines()
             if "Error" not in line and "no simulations" not in line]
    with pytest.raises(MeasureError, match="time step too small"):
        check_log("\n".join(lines))
    aborted = [line for line in lines if "Timestep" not in line]
    with pytest.raises(MeasureError, match="simulation aborted"):
        check_log("\n".join(aborted))


@pytest.mark.parametrize("line, reason", [
    ("doAnalyses: iteration limit reached", "iteration limit"),
    ("Unable to open file wave.txt", "could not be opened"),
    ("error: unknown parameter", "error reported"),
    ("ERROR: fatal error in ngspice, exit(1)", "error reported"),
    ("Fatal: cannot allocate", "fatal"),
    ("Error: could not find include file absent.sp", "include file missing"),
])
def test_log_failure_lines(line, reason):
    text = case_text("rc_control.log") + line + "\n"
    with pytest.raises(MeasureError, match=reason):
        check_log(text)


@pytest.mark.parametrize("text", ["", "   \n\n"])
def test_empty_log_raises(text):
    with pytest.raises(MeasureError, match="empty"):
        check_log(text)


def test_log_summary_only_when_required():
    # ngspice prints no summary for a run from a .control section
    check_log(case_text("rc_batch.log"), require_summary=True)
    check_log(case_text("rc_control.log"))
    with pytest.raises(MeasureError, match="summary"):
        check_log(case_text("rc_control.log"), require_summary=True)


# wrdata files

def test_read_wave_of_an_ngspice_file():
    time, waves = read_wave(CASES / "rc_wave.txt", NAMES, t_end=600e-12)
    assert time[0] == 0 and time[-1] == pytest.approx(600e-12, rel=1e-9, abs=0)
    assert set(waves) == set(NAMES)
    assert waves["v(in)"].max() == pytest.approx(0.7)
    # 1k and 50f decay from 0.7 V after the fall edge centred at 430 ps
    assert waves["v(out)"][-1] == pytest.approx(0.7 * math.exp(-170 / 50), rel=0.02)
    assert waves["v(in)"][-1] == 0.0
    assert np.all(np.diff(time) > 0)


def test_read_wave_names_ignore_case():
    _, waves = read_wave(CASES / "rc_wave.txt", ["V(IN)", "v(Out)"])
    assert waves["V(IN)"].max() == pytest.approx(0.7)


def test_read_wave_keeps_column_order():
    _, waves = read_wave(CASES / "rc_wave.txt", NAMES)
    # v(in) reaches 0.7 V at 120 ps while the RC output lags
    assert waves["v(in)"].max() > waves["v(out)"].max()


def write_variant(tmp_path, edit):
    lines = case_text("rc_wave.txt").splitlines(keepends=True)
    path = tmp_path / "wave.txt"
    path.write_text("".join(edit(lines)))
    return path


@pytest.mark.parametrize("names, reason", [
    (["v(out)", "v(in)"], "differ from the expected"),
    (["v(in)"], "differ from the expected"),
    (["v(in)", "v(out)", "v(mid)"], "differ from the expected"),
])
def test_read_wave_wrong_names(names, reason):
    with pytest.raises(MeasureError, match=reason):
        read_wave(CASES / "rc_wave.txt", names)


def test_read_wave_truncated_run(tmp_path):
    path = write_variant(tmp_path, lambda lines: lines[:40])
    read_wave(path, NAMES)
    with pytest.raises(MeasureError, match="truncated"):
        read_wave(path, NAMES, t_end=600e-12)


def test_read_wave_cut_mid_row(tmp_path):
    path = write_variant(tmp_path, lambda lines: lines[:40] + [lines[40][:30]])
    with pytest.raises(MeasureError, match="line 41: 2 fields, expected 3"):
        read_wave(path, NAMES)


def test_read_wave_text_in_a_number_column(tmp_path):
    path = write_variant(tmp_path, lambda lines: lines[:10] + [lines[10].replace("e-", "x-", 1)] + lines[11:])
    with pytest.raises(MeasureError, match="line 11: field .* is not a number"):
        read_wave(path, NAMES)


def test_read_wave_nan_field(tmp_path):
    def edit(lines):
        fields = lines[5].split()
        fields[2] = "nan"
        return lines[:5] + [" ".join(fields) + "\n"] + lines[6:]
    with pytest.raises(MeasureError, match="not finite"):
        read_wave(write_variant(tmp_path, edit), NAMES)


def test_read_wave_time_not_increasing(tmp_path):
    path = write_variant(tmp_path, lambda lines: lines[:20] + [lines[18]] + lines[20:])
    with pytest.raises(MeasureError, match="time does not increase"):
        read_wave(path, NAMES)


def test_read_wave_repeated_time(tmp_path):
    path = write_variant(tmp_path, lambda lines: lines[:20] + [lines[19]] + lines[20:])
    with pytest.raises(MeasureError, match="time does not increase at data row 20"):
        read_wave(path, NAMES)


def test_read_wave_without_header(tmp_path):
    path = write_variant(tmp_path, lambda lines: lines[1:])
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read_wave(path, NAMES)


def test_read_wave_without_single_scale(tmp_path):
    # the layout ngspice writes when wr_singlescale is unset
    path = tmp_path / "pairs.txt"
    path.write_text(" time v(in) time v(out)\n 0.0 0.0 0.0 0.0\n 1e-12 0.1 1e-12 0.05\n")
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wave(path, NAMES)


def test_read_wave_header_only_and_empty(tmp_path):
    with pytest.raises(MeasureError, match="no data rows"):
        read_wave(write_variant(tmp_path, lambda lines: lines[:1]), NAMES)
    with pytest.raises(MeasureError, match="empty"):
        read_wave(write_variant(tmp_path, lambda lines: []), NAMES)
    with pytest.raises(MeasureError, match="empty"):
        read_wave(write_variant(tmp_path, lambda lines: ["\n", "  \n"]), NAMES)


def test_read_wave_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wave(tmp_path / "absent.txt", NAMES)


# patterns and symbols

def test_prbs7_first_bits():
    # worked by hand from seed 1111111 and b[k] = b[k-7] xor b[k-6], giving
    # b0 to b5 = 1 xor 1 = 0, b6 = b[-1] xor b0 = 1, b7 to b11 = 0,
    # b12 = b5 xor b6 = 1 and b13 = b6 xor b7 = 1
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert prbs7(14).tolist() == expected


def test_prbs7_period_and_balance():
    bits = prbs7(127 * 3)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64
    for k in range(7, bits.size):
        assert bits[k] == bits[k - 7] ^ bits[k - 6]
    windows = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(windows) == 127


def test_prbs7_seed_and_limits():
    other = prbs7(127, seed=0x01)
    base = prbs7(254)
    assert not np.array_equal(other, base[:127])
    assert any(np.array_equal(other, base[shift:shift + 127]) for shift in range(127))
    assert prbs7(0).size == 0
    with pytest.raises(MeasureError, match="seed"):
        prbs7(10, seed=0)
    with pytest.raises(MeasureError, match="seed"):
        prbs7(10, seed=0x80)
    with pytest.raises(MeasureError, match="negative"):
        prbs7(-1)


def test_symbols_gray_code():
    a = np.array([1, 1, 0, 0])
    b = np.array([1, 0, 0, 1])
    assert symbols(a, b).tolist() == [3, 1, -1, -3]
    assert symbols(b, a).tolist() == [3, -3, -1, 1]


def test_symbols_bad_input():
    with pytest.raises(MeasureError, match="other than 0 and 1"):
        symbols(np.array([1, 2]), np.array([0, 1]))
    with pytest.raises(MeasureError, match="has 3 bits"):
        symbols(np.array([1, 0, 1]), np.array([0, 1]))


# alignment

def test_align_finds_the_latency():
    sent = prbs7(300)
    received = np.concatenate((np.ones(5, dtype=np.uint8), sent[:280]))
    assert align(sent, received, max_lag=20, min_compare=100) == (5, 0, 280)


def test_align_counts_errors():
    sent = prbs7(300)
    received = np.concatenate((np.zeros(3, dtype=np.uint8), sent[:250]))
    received[[10, 100, 200]] ^= 1
    assert align(sent, received, max_lag=20, min_compare=100) == (3, 3, 250)


def test_align_tie_reports_the_first_lag():
    sent = np.tile([0, 1], 50).astype(np.uint8)
    received = sent.copy()
    received[40] ^= 1
    lag, errors, compared = align(sent, received, max_lag=4, min_compare=50)
    assert (lag, errors, compared) == (0, 1, 100)


def test_align_too_few_bits():
    sent = prbs7(50)
    with pytest.raises(MeasureError, match="fewer than 100 bits"):
        align(sent, sent, max_lag=5, min_compare=100)


def test_align_skips_lags_with_too_few_bits():
    # at lag 60 the tail matches perfectly but compares too few bits
    sent = prbs7(100)
    received = np.concatenate((np.zeros(60, dtype=np.uint8), sent[:40]))
    received[:60] = 1 - sent[:60]
    lag, errors, compared = align(sent, received, max_lag=60, min_compare=50)
    assert lag != 60 and compared >= 50


@pytest.mark.parametrize("flips_a, flips_b", [([10, 50, 90], [70]), ([70], [10, 50, 90])])
def test_align_pair_keeps_a_and_b_apart(flips_a, flips_b):
    sent_a = prbs7(200)
    sent_b = prbs7(200, seed=0x35)
    received_a = np.concatenate((np.zeros(4, dtype=np.uint8), sent_a[:150]))
    received_b = np.concatenate((np.zeros(4, dtype=np.uint8), sent_b[:150]))
    received_a[flips_a] ^= 1
    received_b[flips_b] ^= 1
    result = align_pair(sent_a, sent_b, received_a, received_b, max_lag=10, min_compare=100)
    assert result == (4, len(flips_a), len(flips_b), 150)


def test_align_pair_uses_one_lag_for_both():
    # A alone fits lag 1 and lag 3; B fits lag 3 only
    sent_a = np.tile([0, 1], 100).astype(np.uint8)
    sent_b = prbs7(200)
    received_a = np.concatenate((np.zeros(3, dtype=np.uint8), sent_a[:150]))
    received_b = np.concatenate((np.zeros(3, dtype=np.uint8), sent_b[:150]))
    received_a[:3] = [1, 0, 1]
    assert align(sent_a, received_a, 10, 100)[0] == 1
    assert align_pair(sent_a, sent_b, received_a, received_b, 10, 100) == (3, 0, 0, 150)


def test_align_pair_bad_lengths():
    bits = prbs7(120)
    with pytest.raises(MeasureError, match="sent_a has 120 bits"):
        align_pair(bits, bits[:100], bits, bits, 5, 50)
    with pytest.raises(MeasureError, match="received_a has 120 bits"):
        align_pair(bits, bits, bits, bits[:100], 5, 50)


# sampling and eye heights

def test_sample_interpolates():
    t = np.array([0.0, 1e-9, 3e-9])
    v = np.array([0.0, 0.5, -0.5])
    result = sample(t, v, np.array([0.0, 0.25e-9, 2e-9, 3e-9]))
    assert result == pytest.approx([0.0, 0.125, 0.0, -0.5])


def test_sample_outside_raises():
    t = np.array([0.0, 1e-9])
    with pytest.raises(MeasureError, match="outside"):
        sample(t, t, np.array([0.5e-9, 1.1e-9]))
    with pytest.raises(MeasureError, match="outside"):
        sample(t, t, np.array([-1e-12]))


def test_eye_heights_known_values():
    levels = np.array([3, 3, 1, 1, -1, -1, -3, -3])
    values = np.array([0.18, 0.17, 0.06, 0.07, -0.05, -0.06, -0.18, -0.15])
    heights = eye_heights(values, levels)
    assert heights["sign"] == pytest.approx(0.06 - (-0.05))
    assert heights["d1"] == pytest.approx(0.17 - 0.07)
    assert heights["d2"] == pytest.approx(-0.06 - (-0.15))


def test_eye_heights_outer_on_inner_side():
    # an outer sample on the inner side of its threshold counts against d1 and d2
    levels = np.array([3, 1, -1, -3, 3, -3])
    values = np.array([0.18, 0.06, -0.06, -0.18, 0.04, -0.03])
    heights = eye_heights(values, levels)
    assert heights["d1"] == pytest.approx(0.04 - 0.06)
    assert heights["d2"] == pytest.approx(-0.06 - (-0.03))
    assert heights["sign"] == pytest.approx(0.04 - (-0.03))


def test_eye_heights_crossed_inner_levels():
    # a -1 sample above every +1 sets the top of d1, and a +1 sample below
    # every -1 sets the bottom of d2
    levels = np.array([3, 1, -1, -3, -1, 1])
    values = np.array([0.18, 0.06, -0.06, -0.18, 0.09, -0.11])
    heights = eye_heights(values, levels)
    assert heights["d1"] == pytest.approx(0.18 - 0.09)
    assert heights["d2"] == pytest.approx(-0.11 - (-0.18))
    assert heights["sign"] == pytest.approx(-0.11 - 0.09)


def test_eye_heights_empty_class():
    with pytest.raises(MeasureError, match=r"no sample of level \+1"):
        eye_heights(np.array([0.18, -0.06, -0.18]), np.array([3, -1, -3]))
    with pytest.raises(MeasureError, match="other than"):
        eye_heights(np.array([0.18, 0.06, -0.06, -0.18]), np.array([3, 2, -1, -3]))


# synthetic pam4 lane

def pam4_wave(values, ui, first, rise=(100e-12, 100e-12), shift=(0.0, 0.0), dt=0.25e-12):
    # symbol k is centred at first + k*ui, and the edge between symbols k-1
    # and k is a raised cosine of full length rise[k % 2], centred shift[k % 2]
    # after the nominal boundary
    values = np.asarray(values, dtype=float)
    t = np.arange(first - 1.5 * ui, first + (values.size - 2) * ui, dt)
    boundary = np.clip(np.floor((t - first) / ui + 1).astype(int), 1, values.size - 1)
    parity = boundary % 2
    length = np.asarray(rise)[parity]
    centre = first + (boundary - 0.5) * ui + np.asarray(shift)[parity]
    phase = np.clip((t - centre) / length + 0.5, 0.0, 1.0)
    blend = 0.5 * (1 - np.cos(math.pi * phase))
    v = values[boundary - 1] + (values[boundary] - values[boundary - 1]) * blend
    return t, v


def sequence(count, seed):
    rng = np.random.default_rng(seed)
    codes = rng.choice([3, 1, -1, -3], size=count)
    for phase in range(2):
        pairs = {(codes[k - 1], codes[k]) for k in range(1 + phase, count, 2)}
        assert len(pairs) == 16
        pairs = {(codes[k], codes[k + 1]) for k in range(phase, count - 1, 2)}
        assert len(pairs) == 16
    return codes


def edge_inset(rise, closing):
    # how far inside the boundary-centred edge the eye opens, given the edge
    # fraction at which the height reaches zero
    return rise / 2 - rise / math.pi * math.acos(1 - 2 * closing)


def expected_windows(levels, rise, shift):
    top, inner_top, inner_bottom, bottom = levels
    closing = {
        "sign": (inner_top - inner_bottom) / ((inner_top - bottom) + (top - inner_bottom)),
        "d1": (top - inner_top) / ((top - inner_top) + (top - bottom)),
        "d2": (inner_bottom - bottom) / ((inner_bottom - bottom) + (top - bottom)),
    }
    result = {}
    for phase in range(2):
        left, right = phase, 1 - phase
        for name, fraction in closing.items():
            low = -UI / 2 + shift[left] + edge_inset(rise[left], fraction)
            high = UI / 2 + shift[right] - edge_inset(rise[right], fraction)
            result[phase, name] = (low, high)
    return result


N_SYMBOLS = 240
CODES = sequence(N_SYMBOLS + 4, seed=7)
FIRST = 1e-9


def lane(levels, rise=(100e-12, 100e-12), shift=(0.0, 0.0), scale=(1.0, 1.0)):
    table = dict(zip((3, 1, -1, -3), levels))
    values = np.array([table[code] * scale[k % 2] for k, code in enumerate(CODES)])
    t, v = pam4_wave(values, UI, FIRST - 2 * UI, rise, shift)
    return t, v, CODES[2:]


SYMMETRIC = (0.18, 0.06, -0.06, -0.18)


def test_eye_scan_symmetric_eye():
    t, v, codes = lane(SYMMETRIC)
    scan = eye_scan(t, v, FIRST, UI, codes, N_SYMBOLS)
    assert scan["tau"].size == 64 and 0.0 in scan["tau"]
    assert scan["tau"][0] == pytest.approx(-UI / 2, rel=1e-9, abs=0)
    for phase in scan["phases"]:
        for name in ("sign", "d1", "d2"):
            assert phase["heights_at_zero"][name] == pytest.approx(0.12, abs=1e-9)
            window = phase["windows"][name]
            # closing at edge fraction 1/4, an inset of rise/6 each side
            assert window["width_ui"] == pytest.approx(1 - 2 * (100e-12 / 6) / UI, abs=0.001)
            assert window["centre_ui"] == pytest.approx(0.0, abs=0.0005)
            assert not window["clipped"]


@pytest.mark.parametrize("levels, rise, shift", [
    ((0.18, 0.06, -0.06, -0.20), (100e-12, 70e-12), (6e-12, -2e-12)),
    ((0.20, 0.06, -0.06, -0.18), (70e-12, 100e-12), (-2e-12, 6e-12)),
    ((0.18, 0.05, -0.07, -0.19), (90e-12, 60e-12), (-6e-12, 2e-12)),
])
def test_eye_scan_windows_match_the_edges(levels, rise, shift):
    t, v, codes = lane(levels, rise, shift)
    scan = eye_scan(t, v, FIRST, UI, codes, N_SYMBOLS)
    expected = expected_windows(levels, rise, shift)
    for (phase, name), (low, high) in expected.items():
        window = scan["phases"][phase]["windows"][name]
        assert window["tau_lo"] == pytest.approx(low, abs=0.05e-12), (phase, name)
        assert window["tau_hi"] == pytest.approx(high, abs=0.05e-12), (phase, name)
        assert window["width_ui"] == pytest.approx((high - low) / UI, abs=0.001)
        assert window["centre_ui"] == pytest.approx((high + low) / 2 / UI, abs=0.0005)


def test_eye_scan_finer_step():
    t, v, codes = lane(SYMMETRIC)
    scan = eye_scan(t, v, FIRST, UI, codes, N_SYMBOLS, step=UI / 256)
    assert scan["tau"].size == 256
    window = scan["phases"][1]["windows"]["d1"]
    assert window["tau_hi"] == pytest.approx(UI / 2 - 100e-12 / 6, abs=0.05e-12)


def test_open_window_takes_the_region_of_the_peak():
    taus = np.arange(9.0)
    heights = np.array([-1.0, 0.5, -0.2, 0.3, 1.0, 0.8, 0.01, 0.02, -0.5])
    window = _open_window(taus, heights, 4.0)
    assert window["tau_lo"] == pytest.approx(3 - 0.3 / 0.5)
    assert window["tau_hi"] == pytest.approx(7 + 0.02 / 0.52)
    assert window["width_ui"] == pytest.approx((window["tau_hi"] - window["tau_lo"]) / 4)
    assert window["centre_ui"] == pytest.approx((window["tau_hi"] + window["tau_lo"]) / 8)
    assert not window["clipped"]
    mirrored = _open_window(taus, heights[::-1], 4.0)
    assert mirrored["tau_lo"] == pytest.approx(8 - window["tau_hi"])
    assert mirrored["tau_hi"] == pytest.approx(8 - window["tau_lo"])


@pytest.mark.parametrize("heights", [[0.2, 0.5, 0.1, -0.1], [-0.1, 0.1, 0.5, 0.2]])
def test_open_window_clipped_on_one_side(heights):
    window = _open_window(np.arange(4.0), np.array(heights), 4.0)
    assert window["clipped"]
    assert window["width_ui"] == pytest.approx((2 + 0.5) / 4)


def test_eye_scan_clipped_window():
    t, v, codes = lane(SYMMETRIC, rise=(2e-12, 2e-12))
    window = eye_scan(t, v, FIRST, UI, codes, N_SYMBOLS)["phases"][0]["windows"]["sign"]
    assert window["clipped"]


def test_eye_scan_out_of_range():
    t, v, codes = lane(SYMMETRIC)
    with pytest.raises(MeasureError, match="outside"):
        eye_scan(t, v, FIRST, UI, codes, N_SYMBOLS + 2)
    with pytest.raises(MeasureError, match="levels given"):
        eye_scan(t, v, FIRST, UI, codes[:10], N_SYMBOLS)


def lane_expectation(levels, rise, shift):
    windows = expected_windows(levels, rise, shift)
    magnitude = [windows[phase, name] for phase in range(2) for name in ("d1", "d2")]
    width = min(high - low for low, high in magnitude) / UI
    offset = max((-(low + high) / 2 / UI for low, high in magnitude), key=abs)
    return width, offset


@pytest.mark.parametrize("levels, rise, shift, narrow", [
    ((0.18, 0.06, -0.06, -0.20), (100e-12, 70e-12), (6e-12, -2e-12), (0, "d1")),
    ((0.18, 0.06, -0.06, -0.20), (70e-12, 100e-12), (-2e-12, 6e-12), (1, "d1")),
    ((0.20, 0.06, -0.06, -0.18), (100e-12, 70e-12), (6e-12, -2e-12), (0, "d2")),
    ((0.20, 0.06, -0.06, -0.18), (70e-12, 100e-12), (-2e-12, 6e-12), (1, "d2")),
])
def test_lane_eye_worst_window(levels, rise, shift, narrow):
    t, v, codes = lane(levels, rise, shift)
    summary = lane_eye(t, v, FIRST, UI, codes, N_SYMBOLS)
    width, offset = lane_expectation(levels, rise, shift)
    windows = expected_windows(levels, rise, shift)
    low, high = windows[narrow]
    assert (high - low) / UI == pytest.approx(width)
    assert summary["mag_eye_width_ui"] == pytest.approx(width, abs=0.001)
    assert summary["sampling_offset_ui"] == pytest.approx(offset, abs=0.0005)
    assert summary["mag_eye"] == pytest.approx(0.12, abs=1e-9)
    assert summary["sign_eye"] == pytest.approx(0.12, abs=1e-9)


@pytest.mark.parametrize("shift", [(8e-12, 4e-12), (-8e-12, -4e-12)])
def test_lane_eye_offset_sign(shift):
    # a late eye puts the sampling instant before its centre
    t, v, codes = lane(SYMMETRIC, (90e-12, 90e-12), shift)
    summary = lane_eye(t, v, FIRST, UI, codes, N_SYMBOLS)
    assert summary["sampling_offset_ui"] == pytest.approx(-6e-12 / UI * np.sign(shift[0]), abs=0.0005)


@pytest.mark.parametrize("scale, sign_eye", [((1.0, 0.8), 0.8 * 0.12), ((0.8, 1.0), 0.8 * 0.12)])
def test_lane_eye_worst_phase_height(scale, sign_eye):
    t, v, codes = lane(SYMMETRIC, scale=scale)
    summary = lane_eye(t, v, FIRST, UI, codes, N_SYMBOLS)
    assert summary["sign_eye"] == pytest.approx(sign_eye, abs=1e-9)
    assert summary["mag_eye"] == pytest.approx(0.8 * 0.12, abs=1e-9)


@pytest.mark.parametrize("levels, mag_eye", [
    ((0.18, 0.07, -0.06, -0.18), 0.11),
    ((0.18, 0.06, -0.08, -0.18), 0.10),
])
def test_lane_eye_worst_magnitude_height(levels, mag_eye):
    t, v, codes = lane(levels)
    summary = lane_eye(t, v, FIRST, UI, codes, N_SYMBOLS)
    assert summary["mag_eye"] == pytest.approx(mag_eye, abs=1e-9)
    assert summary["sign_eye"] == pytest.approx(levels[1] - levels[2], abs=1e-9)


def test_lane_eye_closed():
    t, v, codes = lane((0.18, 0.19, -0.06, -0.18))
    summary = lane_eye(t, v, FIRST, UI, codes, N_SYMBOLS)
    assert summary["mag_eye"] == pytest.approx(-0.01, abs=1e-9)
    assert summary["mag_eye_width_ui"] == 0.0
    assert math.isnan(summary["sampling_offset_ui"])


# timing

def clock(t, period, phase_offset):
    return 0.35 + 0.3 * np.sin(2 * math.pi * t / period + phase_offset)


def test_crossings_known_times():
    period = 250e-12
    t = np.arange(0, 1e-9, 1e-12)
    v = clock(t, period, 0.3)
    # sin = 0.5 at pi/6 rising and 5pi/6 falling
    start_rise = (math.pi / 6 - 0.3) / (2 * math.pi) * period
    start_fall = (5 * math.pi / 6 - 0.3) / (2 * math.pi) * period
    rises = crossings(t, v, 0.5, "rise")
    falls = crossings(t, v, 0.5, "fall")
    assert rises == pytest.approx(start_rise + period * np.arange(4), abs=0.05e-12)
    assert falls == pytest.approx(start_fall + period * np.arange(4), abs=0.05e-12)


def test_crossings_ends_and_bad_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, "rise").tolist() == [0.25]
    assert crossings(t, v, 0.25, "fall").tolist() == [2.75]
    assert crossings(t, v, 2.0, "rise").size == 0
    with pytest.raises(MeasureError, match="unknown edge 'rising'"):
        crossings(t, v, 0.5, "rising")


def nrz(t, bits, ui, delay):
    # raised-cosine edges of one UI
    position = (t - delay) / ui
    index = np.clip(np.floor(position).astype(int), 0, bits.size - 2)
    fraction = np.clip(position - index, 0.0, 1.0)
    blend = 0.5 * (1 - np.cos(math.pi * fraction))
    return bits[index] + (bits[index + 1] - bits[index]) * blend


def test_delay_by_xcorr_known_delay():
    bits = prbs7(80).astype(float)
    t = np.arange(0, 9e-9, 0.5e-12)
    x = nrz(t, bits, UI, 0.0)
    y = 0.3 * nrz(t, bits, UI, 23.7e-12) + 0.2
    assert delay_by_xcorr(t, x, y, 60e-12, 1e-12) == pytest.approx(23.7e-12, abs=0.3e-12)
    assert delay_by_xcorr(t, y, x, 60e-12, 1e-12) < 2e-12


def test_delay_by_xcorr_longer_delay():
    bits = prbs7(80).astype(float)
    t = np.arange(0, 9e-9, 0.5e-12)
    x = nrz(t, bits, UI, 5e-12)
    y = nrz(t, bits, UI, 52e-12)
    assert delay_by_xcorr(t, x, y, 100e-12, 1e-12) == pytest.approx(47e-12, abs=0.3e-12)


def test_delay_by_xcorr_bad_input():
    t = np.arange(0, 1e-9, 1e-12)
    x = np.sin(2 * math.pi * t / 250e-12)
    with pytest.raises(MeasureError, match="constant"):
        delay_by_xcorr(t, x, np.full_like(t, 0.3), 50e-12, 1e-12)
    with pytest.raises(MeasureError, match="too short"):
        delay_by_xcorr(t, x, x, 2e-9, 1e-12)


# energy

def test_energy_of_constant_power():
    t = np.linspace(0, 20e-9, 2001)
    powers = {"vdd_tx": np.full_like(t, 2e-3), "vdd_rx": np.full_like(t, 1e-3)}
    # 3 mW over 10 ns is 30 pJ, over 20 bits
    assert energy_per_bit(t, powers, 5e-9, 15e-9, 20) == pytest.approx(1.5e-12, rel=1e-9, abs=0)


def test_energy_window_between_points():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    slope = 1e6
    powers = {"vdd": slope * t}
    t0, t1 = 0.4e-9, 2.7e-9
    exact = slope / 2 * (t1 ** 2 - t0 ** 2)
    assert energy_per_bit(t, powers, t0, t1, 4) == pytest.approx(exact / 4, rel=1e-9, abs=0)


def test_energy_bad_input():
    t = np.linspace(0, 10e-9, 101)
    powers = {"vdd": np.full_like(t, 1e-3)}
    with pytest.raises(MeasureError, match="outside"):
        energy_per_bit(t, powers, 1e-9, 11e-9, 10)
    with pytest.raises(MeasureError, match="outside"):
        energy_per_bit(t, powers, -1e-9, 5e-9, 10)
    with pytest.raises(MeasureError, match="not after"):
        energy_per_bit(t, powers, 5e-9, 5e-9, 10)
    with pytest.raises(MeasureError, match="bit count"):
        energy_per_bit(t, powers, 1e-9, 5e-9, 0)
    with pytest.raises(MeasureError, match="no supply"):
        energy_per_bit(t, {}, 1e-9, 5e-9, 10)
    with pytest.raises(MeasureError, match="current signs"):
        energy_per_bit(t, {"vdd": -powers["vdd"]}, 1e-9, 5e-9, 10)
    with pytest.raises(MeasureError, match="differ in shape"):
        energy_per_bit(t, {"vdd": powers["vdd"][:50]}, 1e-9, 5e-9, 10)


# mean over whole periods

PERIOD = 250e-12


def periods_case():
    # clock rises through 0.35 V at 0.1 ns + k periods, off the 1 ps grid by 0.3 ps
    t = np.arange(0, 3e-9, 1e-12)
    first = 100.3e-12
    clock = 0.35 + 0.3 * np.sin(2 * math.pi * (t - first) / PERIOD)
    return t, clock, first


def test_mean_over_periods_of_a_ramp_takes_the_window_centre():
    t, clock, first = periods_case()
    current = 2e-3 + 0.5e-3 * np.sin(4 * math.pi * (t - first) / PERIOD) + 1e6 * t
    mean, t0, t1 = mean_over_periods(t, current, clock, 0.35, 0.5e-9, 4)
    assert t0 == pytest.approx(first + 2 * PERIOD, abs=0.01e-12)
    assert t1 == pytest.approx(first + 6 * PERIOD, abs=0.01e-12)
    assert mean == pytest.approx(2e-3 + 1e6 * (t0 + t1) / 2, rel=1e-6)


def test_mean_over_periods_starts_at_the_next_rise_not_a_fall():
    t, clock, first = periods_case()
    # a start just after a rise skips the fall and waits for the next rise, with the ramp either way
    for start in (first + 0.01e-12, first + PERIOD / 2 + 1e-12):
        for offset, slope in ((3e-3, -2e5), (1e-3, 2e5)):
            mean, t0, t1 = mean_over_periods(t, offset + slope * t, clock, 0.35, start, 2)
            assert (t0, t1) == pytest.approx((first + PERIOD, first + 3 * PERIOD), abs=0.01e-12)
            assert mean == pytest.approx(offset + slope * (first + 2 * PERIOD), rel=1e-7)


def test_mean_over_periods_needs_whole_periods():
    t, clock, first = periods_case()
    current = np.full_like(t, 1e-3)
    with pytest.raises(MeasureError, match="4 rises .* 12 needed for 11 whole periods"):
        mean_over_periods(t, current, clock, 0.35, 2e-9, 11)
    with pytest.raises(MeasureError, match="at least 1"):
        mean_over_periods(t, current, clock, 0.35, 0.0, 0)
    with pytest.raises(MeasureError, match="differ in shape"):
        mean_over_periods(t, current[:100], clock, 0.35, 0.0, 2)
    with pytest.raises(MeasureError, match="0 rises"):
        mean_over_periods(t, current, np.full_like(t, 0.7), 0.35, 0.0, 2)


def test_echoed_reads_each_value_once_and_keeps_its_sign():
    log = "a = -2.5e-3\nb = 4\nb_other = 9\n"
    assert echoed(log, ["a", "b"], "deck") == {"a": -2.5e-3, "b": 4.0}
    with pytest.raises(MeasureError, match="not a positive number"):
        echoed(log, ["a", "b"], "deck", positive=True)


@pytest.mark.parametrize("log", ["a = 1\n", "a = 1\nb = inf\n", "a = 1\nb = x\n", "a = 1\nb = 2\nb = 3\n"])
def test_echoed_missing_repeated_or_garbled_fails(log):
    with pytest.raises(MeasureError, match="deck printed"):
        echoed(log, ["a", "b"], "deck")


# the lane's delay search: half a UI of lags at 0.25 ps
LANE_STEP = 0.25e-12


def lane_delay(delay):
    bits = prbs7(24).astype(float)
    t = np.arange(0, 2.5e-9, 0.125e-12)
    return delay_by_xcorr(t, nrz(t, bits, UI, 0.0), 0.3 * nrz(t, bits, UI, delay) + 0.2, UI / 2, LANE_STEP)


@pytest.mark.parametrize("fraction", [0.3, 0.7])
@pytest.mark.parametrize("lag", [1, 40, 121, 248])
def test_delay_by_xcorr_fits_between_steps_over_every_lag(lag, fraction):
    # a fit off by a factor of 2 misses by 0.3 of a step or more
    delay = (lag + fraction) * LANE_STEP
    assert lane_delay(delay) == pytest.approx(delay, abs=0.02 * LANE_STEP)


@pytest.mark.parametrize("delay, found", [(0.0, 0.0), (0.1e-12, 0.0), (62.5e-12, 62.5e-12), (62.4e-12, 62.5e-12)])
def test_delay_by_xcorr_at_the_ends_of_its_lags_takes_the_end_step(delay, found):
    # no neighbour beyond the first and last lag, so the search gives that lag, within half a step of the delay
    assert lane_delay(delay) == pytest.approx(found, abs=1e-18)


# the ends of an integration window

def hat_spike(size, index, height=1.0):
    v = np.ones(size)
    v[index] += height
    return v


# a unit spike at a sample, its neighbours one apart, adds the area of its hat inside the window from 10.25
# to 20.5: none from samples 9 and 22, which only their neighbours separate from the window
@pytest.mark.parametrize("index, area", [(9, 0.0), (10, 0.28125), (11, 0.96875), (15, 1.0), (20, 0.875),
                                         (21, 0.125), (22, 0.0)])
def test_energy_window_takes_what_lies_inside_it_at_both_ends(index, area):
    t = np.arange(31.0)
    energy = energy_per_bit(t, {"vdd": hat_spike(t.size, index)}, 10.25, 20.5, 2)
    assert energy == pytest.approx((10.25 + area) / 2, rel=1e-12)


def edged_clock(t, first, period):
    """A clock whose every rise crosses 0.5 midway along a straight 2-unit ramp, at first + k periods."""
    knots, values = [t[0]], [0.0]
    for rise in np.arange(first, t[-1] - period, period):
        knots += [rise - 1.0, rise + 1.0, rise + period / 2 - 1.0, rise + period / 2 + 1.0]
        values += [0.0, 1.0, 1.0, 0.0]
    knots.append(t[-1])
    values.append(0.0)
    return np.interp(t, knots, values)


# clock rises at 5.25 and 45.25 bound two periods of 20; a spike at 4 or 47 only reaches the window through the
# samples beside its ends
@pytest.mark.parametrize("index, area", [(4, 0.0), (5, 0.28125), (6, 0.96875), (44, 1.0), (45, 0.71875),
                                         (46, 0.03125), (47, 0.0)])
def test_mean_over_periods_takes_what_lies_inside_its_window_at_both_ends(index, area):
    t = np.arange(120.0)
    clock = edged_clock(t, 5.25, 20.0)
    mean, t0, t1 = mean_over_periods(t, hat_spike(t.size, index), clock, 0.5, 3.0, 2)
    assert (t0, t1) == pytest.approx((5.25, 45.25), abs=1e-12)
    assert mean == pytest.approx(1.0 + area / 40.0, rel=1e-12)


# the first crossing of a level

def test_crossings_of_a_wave_that_crosses_several_times_start_at_the_first():
    # rises through 0.5 at 1.5 and at 6, where a sample sits on the level; falls at 3 + 5/6 and 7 + 2/3
    t = np.arange(11.0)
    v = np.array([0.0, 0.2, 0.8, 1.0, 0.4, 0.1, 0.5, 0.9, 0.3, 0.0, 0.0])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1.5, 6.0], abs=1e-12)
    assert crossings(t, v, 0.5, "fall") == pytest.approx([3 + 5 / 6, 7 + 2 / 3], abs=1e-12)
    assert crossings(t, -v, -0.5, "fall") == pytest.approx([1.5, 6.0], abs=1e-12)
    assert crossings(t, -v, -0.5, "rise") == pytest.approx([3 + 5 / 6, 7 + 2 / 3], abs=1e-12)


def test_crossings_of_a_garbled_wave_fail():
    t = np.arange(11.0)
    with pytest.raises(MeasureError):
        crossings(t, np.zeros(10), 0.5, "rise")
    with pytest.raises(MeasureError, match="not finite"):
        crossings(t, np.where(t == 4.0, np.nan, 0.0), 0.5, "fall")
    with pytest.raises(MeasureError, match="not finite"):
        energy_per_bit(t, {"vdd": np.where(t == 4.0, np.inf, 1.0)}, 1.0, 9.0, 8)


def test_figures_print_one_line_each(capsys):
    print_figures({"wrong_min": 3, "slack_ps": -1.234567891})
    assert capsys.readouterr().out == "wrong_min = 3\nslack_ps = -1.23457\n"
