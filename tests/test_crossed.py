import math

import pytest

from sildual import crossed

CLOCKS = {"slow": {"clkbuf_delay_ps": 43.63, "clkrep_delay_ps": 41.778},
          "fast": {"clkbuf_delay_ps": 20.998, "clkrep_delay_ps": 23.738}}


def test_crossed_skew_takes_the_transmitter_path_at_its_corner():
    assert crossed.crossed_skew(CLOCKS, "slow", "fast") == pytest.approx(41.778 - 20.998, abs=1e-9)
    assert crossed.crossed_skew(CLOCKS, "fast", "slow") == pytest.approx(23.738 - 43.63, abs=1e-9)


def test_crossed_skew_without_a_delay_fails():
    with pytest.raises(ValueError, match="clkbuf_delay_ps"):
        crossed.crossed_skew({"slow": CLOCKS["slow"], "fast": {"clkrep_delay_ps": 23.7}}, "slow", "fast")


def test_figures_skip_cpu_and_rows_and_refuse_garbled_values():
    records = [["fast", "lane", "cpu_s", "812", "exit 0", "c"], ["fast", "lane", "errors", "0", "", "c"],
               ["fast", "lane", "sampling_offset_ui", "-0.04", "", "c"], ["fast", "lane", "row prbs", "", "met", "c"]]
    assert crossed.figures(records) == {"errors": 0.0, "sampling_offset_ui": -0.04}
    with pytest.raises(ValueError, match="errors"):
        crossed.figures([["fast", "lane", "errors", "none", "", "c"]])


@pytest.mark.parametrize("found, miss", [
    ({"errors": 0, "symbols": 136, "sampling_offset_ui": 0.149, "flag_fail": 0}, None),
    ({"errors": 0, "symbols": 136, "sampling_offset_ui": 0.0, "flag_fail": 1, "flag_phase": 1}, "training flagged the pair (phase)"),
    ({"errors": 0, "symbols": 136, "sampling_offset_ui": 0.0}, "no flag_fail"),
    ({"errors": 0, "symbols": 136, "sampling_offset_ui": -0.151, "flag_fail": 0}, "sampling offset -0.151"),
    ({"errors": 0, "symbols": 136, "sampling_offset_ui": 0.151, "flag_fail": 0}, "sampling offset +0.151"),
    ({"errors": 2, "symbols": 136, "sampling_offset_ui": 0.0, "flag_fail": 0}, "2 errors"),
    ({"errors": 0, "symbols": 136, "sampling_offset_ui": math.nan, "flag_fail": 0}, "no sampling_offset_ui"),
    ({"errors": 0, "sampling_offset_ui": 0.0, "flag_fail": 0}, "no symbols"),
])
def test_verdict_holds_errors_and_the_sampling_instant(found, miss):
    misses = crossed.verdict(found)
    assert misses == [] if miss is None else any(text.startswith(miss) for text in misses)
