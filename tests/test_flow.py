import shutil
from pathlib import Path

import pytest

from sildual import flow

CASES = Path(__file__).resolve().parent / "cases"
ROUTED = (CASES / "flow_routed_slow.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def die_folder(root, name, slow=ROUTED, fast=ROUTED, route=ROUTE, stage="routed"):
    folder = root / name
    (folder / "logs" / "asap7" / name / "base").mkdir(parents=True)
    (folder / f"{stage}-slow.log").write_text(slow)
    (folder / f"{stage}-fast.log").write_text(fast)
    if route is not None:
        (folder / "logs" / "asap7" / name / "base" / "5_2_route.log").write_text(route)
    return folder


def test_figures_known_answer():
    figures = flow.read_figures(ROUTED, "case")
    assert figures["setup_slack_ps"] == pytest.approx(29.52)
    assert figures["hold_slack_ps"] == pytest.approx(25.54)
    assert figures["cells"] == 2816


def test_route_violations_last_iteration():
    assert flow.route_violations(ROUTE, "case") == 3


def test_route_without_end_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""), "case")


def test_route_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "case")


def test_missing_figure_fails():
    with pytest.raises(flow.FlowError, match="hold_slack_ps"):
        flow.read_figures(ROUTED.replace("figure hold_slack_ps = 25.54\n", ""), "case")


def test_garbled_figure_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_figures(ROUTED.replace("= 25.54", "= INF-ish"), "case")
    with pytest.raises(flow.FlowError, match="nan"):
        flow.read_figures(ROUTED.replace("= 25.54", "= nan"), "case")


def test_summary_takes_worst_die_and_corner(tmp_path):
    fast = ROUTED.replace("= 29.52", "= -12.50").replace("= 25.54", "= 40.00")
    die_folder(tmp_path, "tx")
    die_folder(tmp_path, "rx", fast=fast, route=ROUTE.replace("= 3.", "= 0."))
    lines = flow.summary(tmp_path)
    assert "setup_slack_ps = -12.50" in lines
    assert "hold_slack_ps = 25.54" in lines
    assert "route_violations = 3" in lines
    assert "rx_cells = 2816" in lines


def test_summary_of_a_stopped_die_has_no_routing_figure(tmp_path):
    placed = ROUTED.replace("= 29.52", "= -1420.00")
    die_folder(tmp_path, "tx")
    folder = die_folder(tmp_path, "rx", slow=placed, fast=placed, route=None, stage="placed")
    (folder / "stopped").touch()
    assert flow.placed_fails(folder)
    lines = flow.summary(tmp_path)
    assert "setup_slack_ps = -1420.00" in lines
    assert not any(line.startswith("route_violations") for line in lines)


def test_placed_die_within_bar_goes_on(tmp_path):
    placed = ROUTED.replace("= 29.52", "= -420.00")
    folder = die_folder(tmp_path, "tx", slow=placed, fast=placed, route=None, stage="placed")
    assert not flow.placed_fails(folder)


def test_failed_or_missing_die_fails(tmp_path):
    die_folder(tmp_path, "tx")
    folder = die_folder(tmp_path, "rx")
    (folder / "failed").write_text("the flow stopped before its end")
    with pytest.raises(flow.FlowError, match="failed"):
        flow.summary(tmp_path)
    shutil.rmtree(folder)
    with pytest.raises(flow.FlowError, match="no detailed routing log"):
        flow.summary(tmp_path)


def test_unclocked_registers_fail(tmp_path):
    die_folder(tmp_path, "tx", fast=ROUTED.replace("unclocked_registers = 0", "unclocked_registers = 12"))
    with pytest.raises(flow.FlowError, match="no clock"):
        flow.summary(tmp_path, ["tx"])


def test_word_clock_outside_the_pair_range_fails(tmp_path):
    inside = ROUTED + "figure pair_word_offset_early_ps = 12.00\nfigure pair_word_offset_late_ps = 140.00\n"
    outside = ROUTED + "figure pair_word_offset_early_ps = -8.00\nfigure pair_word_offset_late_ps = 90.00\n"
    assert flow.stage_figures(die_folder(tmp_path, "rx", slow=inside, fast=inside), "routed")["cells"] == 2816
    with pytest.raises(flow.FlowError, match="outside the 0 to 300 ps"):
        flow.stage_figures(die_folder(tmp_path / "other", "rx", slow=inside, fast=outside), "routed")


def test_block_route_log_is_under_its_holder(tmp_path):
    assert flow.route_log(tmp_path, "rx_pair") == tmp_path / "rx" / "logs" / "asap7" / "rx_rx_pair" / "base" / "5_2_route.log"
    assert flow.route_log(tmp_path, "tx") == tmp_path / "tx" / "logs" / "asap7" / "tx" / "base" / "5_2_route.log"


def test_stopped_block_leaves_its_die_unbuilt(tmp_path):
    placed = ROUTED.replace("= 29.52", "= -900.00")
    die_folder(tmp_path, "tx")
    block = die_folder(tmp_path, "rx_pair", slow=placed, fast=placed, route=None, stage="placed")
    (block / "stopped").touch()
    lines = flow.summary(tmp_path, ["tx", "rx_pair", "rx"])
    assert "setup_slack_ps = -900.00" in lines
    assert any(line.startswith("note: rx was not built") for line in lines)
    assert not any(line.startswith("route_violations") or line.startswith("rx_cells") for line in lines)
