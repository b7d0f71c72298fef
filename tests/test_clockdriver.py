import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from sildual import clockdriver  # noqa: E402
from sildual.measure import MeasureError  # noqa: E402

PERIOD = 250e-12
FIRST = 16.1503e-9


def clock_run():
    # A rises through vdd/2 at 16.1503 ns + k periods; the supply current swings at twice
    # the clock and carries a ramp that averages to zero about 18.1503 ns, the centre of
    # the eight periods from 17.1503 ns
    t = np.arange(0, 19.3e-9, 1e-12)
    a = 0.35 + 0.3 * np.sin(2 * math.pi * (t - FIRST) / PERIOD)
    current = 2.4e-3 + 0.6e-3 * np.sin(4 * math.pi * (t - FIRST) / PERIOD) + 1e6 * (t - (FIRST + 2e-9))
    return t, a, current


def test_mean_current_over_eight_periods_after_settling():
    t, a, current = clock_run()
    assert clockdriver.supply_current(t, -current, a, 0.7) == pytest.approx(2.4e-3, rel=1e-6)


def test_window_follows_the_clock_edges():
    # half a period later, the window starts at 17.0253 ns and the ramp takes 0.125 mA off the mean
    t, a, current = clock_run()
    later = np.interp(t - PERIOD / 2, t, a)
    assert clockdriver.supply_current(t, -current, later, 0.7) == pytest.approx(2.275e-3, rel=1e-6)


def test_supply_current_sign():
    t, a, current = clock_run()
    with pytest.raises(MeasureError, match="sign of i\\(vclk\\) slipped"):
        clockdriver.supply_current(t, current, a, 0.7)


def test_run_too_short_for_eight_periods():
    t, a, current = clock_run()
    keep = t < 19.0e-9
    with pytest.raises(MeasureError, match="9 needed for 8 whole periods"):
        clockdriver.supply_current(t[keep], -current[keep], a[keep], 0.7)


def write_run(folder, t, a, current, header="time i(vclk) v(ac)"):
    rows = "\n".join(f"{x:.10e} {-y:.10e} {z:.10e}" for x, y, z in zip(t, current, a))
    (folder / "clock_pattern.txt").write_text(f" {header}\n{rows}\n")


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    t, a, current = clock_run()
    write_run(tmp_path, t[::2], a[::2], current[::2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert clockdriver.main() == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "clock_idd_ma" and float(value) == pytest.approx(2.4, rel=1e-4)


@pytest.mark.parametrize("header, message", [
    ("time v(ac) i(vclk)", "differ from the expected"),
    ("time i(vclk)", "differ from the expected"),
])
def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys, header, message):
    t, a, current = clock_run()
    write_run(tmp_path, t[::4], a[::4], current[::4], header)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert clockdriver.main() == 1
    assert message in capsys.readouterr().err


def test_main_fails_without_its_file_or_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert clockdriver.main() == 1
    assert "waveform file missing" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_VDD")
    assert clockdriver.main() == 1
