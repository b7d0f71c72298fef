import numpy as np
import pytest

from sildual import lane, measure


def parse_pwl(text):
    numbers = [float(word) for word in text[len("PWL("):-1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_bits_pwl_holds_each_bit_for_one_period():
    times, values = parse_pwl(lane.bits_pwl(np.array([0, 1, 1, 0]), 1e-9, 500e-12, 15e-12, 0.7))
    probe = np.array([0.9e-9, 1.2e-9, 1.7e-9, 2.2e-9, 2.7e-9])
    assert np.interp(probe, times, values) == pytest.approx([0, 0, 0.7, 0.7, 0], abs=0)
    assert np.all(np.diff(times) >= 0)


def test_bits_pwl_edges_start_on_the_boundary():
    times, values = parse_pwl(lane.bits_pwl(np.array([1, 0]), 2e-9, 500e-12, 20e-12, 0.7))
    assert values[0] == 0.7
    assert np.interp(2.5e-9, times, values) == pytest.approx(0.7, abs=0)
    assert np.interp(2.51e-9, times, values) == pytest.approx(0.35, abs=1e-12)
    assert np.interp(2.52e-9, times, values) == pytest.approx(0.0, abs=0)


def test_netlist_without_removes_only_the_named_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt latch a b\nR1 a b 1k\n.ends latch\n.subckt latch_sr a b\nR1 a b 2k\n.ends latch_sr\n"
                    ".subckt driver a b\nR1 a b 3k\n.ends driver\n")
    text = lane.netlist_without(path, ["latch"])
    assert ".subckt latch " not in text
    assert ".subckt latch_sr a b" in text and ".subckt driver a b" in text


def test_lane_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_HEADER"):
        lane.corner_from_env()
    assert lane.main([]) == 1
