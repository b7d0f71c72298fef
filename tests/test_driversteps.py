import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from sildual import driversteps  # noqa: E402
from sildual.driversteps import UI  # noqa: E402
from sildual.measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PS = 1e-12
INNER, OUTER = 0.060, 0.180


def grid(stop=driversteps.RUN_END):
    return np.round(np.arange(0, stop + PS / 2, PS) / PS) * PS


def ramp(t, start, length, low, high):
    return low + (high - low) * np.clip((t - start) / length, 0, 1)


def bump(t, start, stop, height):
    return np.where((t >= start) & (t < stop), height, 0.0)


def bench_wave():
    # B steps with a 40 ps ramp 50 ps after their edge, so the line crosses halfway 70 ps after it; the
    # outer run is 3 mV low from 2 to 4 UI and 1 mV high at 24 UI, the inner run 2 mV high at 8 UI. The
    # inner flip ramps over one UI from 50 ps after its A edge, the outer flip from 25 ps, so their
    # pulses peak 1.4 and 1.2 UI after the edge.
    t = grid()
    up = driversteps.OUTER_ON + 70 * PS
    down = driversteps.INNER_ON + 70 * PS
    v = ramp(t, driversteps.OUTER_ON + 50 * PS, 40 * PS, INNER, OUTER)
    v = v - ramp(t, driversteps.INNER_ON + 50 * PS, 40 * PS, 0, OUTER - INNER)
    v = v + bump(t, up + 1.5 * UI, up + 4.5 * UI, -0.003) + bump(t, up + 23.5 * UI, up + 24.5 * UI, 0.001)
    v = v + bump(t, down + 7.5 * UI, down + 8.5 * UI, 0.002)
    v = v - ramp(t, driversteps.INNER_FLIP + 50 * PS, UI, 0, 2 * INNER)
    v = v - ramp(t, driversteps.INNER_FLIP + driversteps.SYMBOL, 40 * PS, 0, OUTER - INNER)
    v = v + ramp(t, driversteps.OUTER_FLIP + 25 * PS, UI, 0, 2 * OUTER)
    return t, v


def test_window_mean_takes_its_ends_between_points():
    t = np.array([0.0, 1.0, 2.0])
    assert driversteps.window_mean(t, t, 0.25, 1.5) == pytest.approx(0.875)
    with pytest.raises(MeasureError, match="outside the waveform"):
        driversteps.window_mean(t, t, 1.5, 2.5)


def test_step_crossing_in_the_step_direction():
    t = grid(2e-9)
    rise = ramp(t, 1e-9, 100 * PS, 0.0, 0.2)
    assert driversteps.step_crossing(t, rise, 0.5e-9, 0.0, 0.2) == pytest.approx(1.05e-9)
    fall = 0.2 - rise
    assert driversteps.step_crossing(t, fall, 0.5e-9, 0.2, 0.0) == pytest.approx(1.05e-9)
    with pytest.raises(MeasureError, match="no fall"):
        driversteps.step_crossing(t, rise, 0.5e-9, 0.2, 0.0)


def test_settle_errors_from_the_second_to_the_last_symbol():
    # a line 1 mV a UI above its level samples 2 mV at 2 UI and 64 mV at 64 UI
    t = grid(10e-9)
    crossing = 1e-9
    v = 0.1 + 0.001 * (t - crossing) / UI
    errors = driversteps.settle_errors(t, v, crossing, 0.1)
    assert list(errors) == list(range(2, 65))
    assert errors[2] == pytest.approx(0.002)
    assert errors[64] == pytest.approx(0.064)


def test_figures_of_the_bench_schedule():
    t, v = bench_wave()
    found = driversteps.figures(t, v)
    assert found["settle_2ui_mv"] == pytest.approx(-3)
    assert found["settle_4ui_mv"] == pytest.approx(-3)
    assert found["settle_8ui_mv"] == pytest.approx(0, abs=1e-9)
    assert found["settle_24ui_mv"] == pytest.approx(1)
    assert found["settle_64ui_mv"] == pytest.approx(0, abs=1e-9)
    assert found["settle_sum_mv"] == pytest.approx(10)
    assert found["inner_settle_sum_mv"] == pytest.approx(2)
    assert found["flip_peak_inner_ui"] == pytest.approx(1.4)
    assert found["flip_peak_outer_ui"] == pytest.approx(1.2)
    assert found["flip_peak_skew_ui"] == pytest.approx(0.2)


def test_flip_peaks_in_either_order():
    t, v = bench_wave()
    late = v + ramp(t, driversteps.OUTER_FLIP + 25 * PS, UI, 0, -2 * OUTER)
    late = late + ramp(t, driversteps.OUTER_FLIP + 75 * PS, UI, 0, 2 * OUTER)
    found = driversteps.figures(t, late)
    assert found["flip_peak_outer_ui"] == pytest.approx(1.6)
    assert found["flip_peak_skew_ui"] == pytest.approx(-0.2)


def test_a_step_that_does_not_move_the_line_fails():
    t, v = bench_wave()
    flat = np.where(t < driversteps.INNER_ON, INNER, v)
    with pytest.raises(MeasureError, match="moves the line by"):
        driversteps.figures(t, flat)


def write_steps(folder, t, v, header="time rx"):
    rows = "\n".join(f"{x:.12e} {y:.10e}" for x, y in zip(t, v))
    (folder / "driver_steps.txt").write_text(f" {header}\n{rows}\n")


def test_main_fails_on_a_garbled_or_short_file(tmp_path, monkeypatch, capsys):
    t, v = bench_wave()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert driversteps.main() == 1
    assert "waveform file missing" in capsys.readouterr().err
    write_steps(tmp_path, t, v, "time tx")
    assert driversteps.main() == 1
    assert "differ from the expected" in capsys.readouterr().err
    keep = t < 30e-9
    write_steps(tmp_path, t[keep], v[keep])
    assert driversteps.main() == 1
    assert "truncated" in capsys.readouterr().err


def test_main_prints_the_figures_and_the_clock_current(tmp_path, monkeypatch, capsys):
    t, v = bench_wave()
    write_steps(tmp_path, t[::5], v[::5])
    clock = np.arange(0, 19.3e-9, 1e-12)
    a = 0.35 + 0.3 * np.sin(2 * np.pi * (clock - 16.1503e-9) / 250e-12)
    rows = "\n".join(f"{x:.10e} {-2.4e-3:.10e} {y:.10e}" for x, y in zip(clock[::2], a[::2]))
    (tmp_path / "clock_pattern.txt").write_text(f" time i(vclk) v(ac)\n{rows}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert driversteps.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["settle_sum_mv"]) == pytest.approx(10, rel=1e-3)
    assert float(printed["clock_idd_ma"]) == pytest.approx(2.4, rel=1e-4)


def pwl_edges(deck, source):
    # (instant, rising) of each edge of a two-level PWL source of the deck
    line = re.search(rf"^{source} \S+ 0 PWL\((.*)\)$", deck, re.MULTILINE).group(1)
    fields = line.replace("{vdd}", "1").split()
    points = [(float(fields[i].rstrip("n")) * 1e-9, float(fields[i + 1])) for i in range(0, len(fields), 2)]
    return [(start, high > low) for (start, low), (_, high) in zip(points, points[1:]) if high != low]


def test_bench_deck_follows_the_schedule():
    deck = (ROOT / "benches" / "driver.sp").read_text()
    edges = pwl_edges(deck, "Vbp")
    assert edges[:2] == [(pytest.approx(driversteps.OUTER_ON), True), (pytest.approx(driversteps.INNER_ON), False)]
    assert pwl_edges(deck, "Vap") == [(pytest.approx(driversteps.INNER_FLIP), False),
                                      (pytest.approx(driversteps.OUTER_FLIP), True)]
    assert [rising for _, rising in pwl_edges(deck, "Vbn")] == [not rising for _, rising in edges]
    stop = re.search(r"^\.tran \S+ (\S+)n", deck, re.MULTILINE).group(1)
    assert float(stop) * 1e-9 == pytest.approx(driversteps.RUN_END)
    assert "wrdata driver_steps.txt rx\n" in deck
