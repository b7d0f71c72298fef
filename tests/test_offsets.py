import math

import numpy as np
import pytest

from sildual import offsets


def test_same_seed_and_device_get_the_same_shift_in_any_order():
    first = offsets.shifts(3, "u0")
    offsets.shifts(5, "s1")
    offsets.shifts(3, "l1")
    again = offsets.shifts(3, "u0")
    assert first == again
    assert offsets.normal(3, "u0", "xpre.nsa") == offsets.normal(3, "u0", "xpre.nsa")


def test_seeds_comparators_and_devices_differ():
    one = offsets.shifts(1, "s0")
    assert one != offsets.shifts(2, "s0")
    assert one != offsets.shifts(1, "s1")
    assert one["xpre.nsa"] != one["xpre.nsb"]


def test_shift_is_sigma1_over_root_nfin_times_the_drawn_number():
    shifts = offsets.shifts(7, "l0")
    devices = offsets.devices("comparator")
    for path in ("xpre.nsa", "xlatch.ninp", "xpre.nu0"):
        expected = offsets.SIGMA1 / math.sqrt(devices[path]) * offsets.normal(7, "l0", path)
        assert shifts[path] == pytest.approx(expected, rel=1e-12)


def test_drawn_numbers_are_standard_normal():
    z = np.array([offsets.normal(seed, "s0", "xpre.nsa") for seed in range(4000)])
    assert abs(np.mean(z)) < 0.05
    assert np.std(z) == pytest.approx(1.0, abs=0.04)


def test_spread_falls_with_the_root_of_the_fins():
    wide = np.array([offsets.shifts(seed, "s0")["xpre.nsa"] for seed in range(1500)])
    narrow = np.array([offsets.shifts(seed, "s0")["xpre.nu0"] for seed in range(1500)])
    fins = offsets.devices("comparator")
    ratio = math.sqrt(fins["xpre.nsa"] / fins["xpre.nu0"])
    assert np.std(narrow) / np.std(wide) == pytest.approx(ratio, rel=0.08)


def test_devices_of_the_comparator_and_of_the_clock_preamp():
    comparator = offsets.devices("comparator")
    preamp = offsets.devices("preamp")
    assert len(comparator) == len(preamp) + len(offsets.devices("latch"))
    assert "xpre.xcal.np" in comparator and "xcal.np" in preamp
    assert set(offsets.shifts(1, "ck")) == set(preamp)


def test_alter_lines_turn_a_threshold_rise_into_a_negative_delvtrand():
    line = offsets.format_lines({"xpre.nsa": 0.004}, "xrx.xs0")[0]
    assert line == "alter @n.xrx.xs0.xpre.nsa[delvtrand]=-4.000000e-03"
    lines = offsets.alter_lines(2, "u1", "xa", within="xpre")
    assert len(lines) == len(offsets.devices("preamp"))
    assert all(line.startswith("alter @n.xa.") for line in lines)


def test_unknown_comparator_and_bad_seed_are_refused():
    with pytest.raises(ValueError):
        offsets.shifts(1, "x9")
    with pytest.raises(ValueError):
        offsets.shifts(-1, "s0")
    with pytest.raises(offsets.CircuitError):
        offsets.alter_lines(1, "s0", "xa", within="xnothing")


def test_devices_are_read_through_nested_subcircuits(tmp_path, monkeypatch):
    monkeypatch.setattr(offsets, "CIRCUITS", tmp_path)
    offsets._library.cache_clear()
    try:
        (tmp_path / "comparator.sp").write_text(".subckt comparator a b\nXpre a b preamp\nXlatch a b latch\n"
                                                ".ends comparator\n")
        (tmp_path / "preamp.sp").write_text(".subckt preamp_inv a y\nNp y a a a pmos_lvt nfin=1 l=20n\n.ends\n"
                                            ".subckt preamp a b\nNsa a b a a pmos_lvt nfin=36 l=20n $ pair\n"
                                            "Xcal a b preamp_inv\nR1 a b 1k\n.ends preamp\n")
        (tmp_path / "latch.sp").write_text(".subckt latch a b\nNinp a b a a pmos_lvt nfin=4 l=20n\n.ends latch\n")
        assert offsets.devices("comparator") == {"xpre.nsa": 36, "xpre.xcal.np": 1, "xlatch.ninp": 4}
    finally:
        offsets._library.cache_clear()


def test_missing_or_garbled_circuit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(offsets, "CIRCUITS", tmp_path)
    offsets._library.cache_clear()
    try:
        with pytest.raises(offsets.CircuitError, match="missing"):
            offsets.devices("comparator")
        (tmp_path / "comparator.sp").write_text(".subckt comparator a b\nXpre a b preamp\n.ends comparator\n")
        (tmp_path / "preamp.sp").write_text(".subckt preamp a b\nNa a b a a pmos_lvt l=20n\n.ends preamp\n")
        (tmp_path / "latch.sp").write_text(".subckt latch a b\n.ends latch\n")
        with pytest.raises(offsets.CircuitError, match="nfin"):
            offsets.devices("comparator")
        (tmp_path / "preamp.sp").write_text(".subckt preamp a b\nNa a b a a pmos_lvt nfin=2 l=20n\n")
        offsets._library.cache_clear()
        with pytest.raises(offsets.CircuitError, match="never ends"):
            offsets.devices("comparator")
    finally:
        offsets._library.cache_clear()
