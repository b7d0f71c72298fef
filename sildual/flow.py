import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DIES = ("tx", "rx")
# The word clock's arrival after ck2 at each pair's pins that flow/rx_pair.sdc covers
WORD_OFFSET_PS = (0.0, 300.0)
# blocks and the die that places them
BLOCKS = {"rx_pair": "rx"}
TIMING_FIGURES = ("setup_slack_ps", "hold_slack_ps", "unclocked_registers", "cells", "area_um2")

# A placed die whose worst setup slack is below this stops before the tree and routing. The
# repair after the tree has mended at most about 400 ps (doc/failures.rst).
STOP_SETUP_PS = -450.0


class FlowError(RuntimeError):
    pass


def read_figures(text, source):
    """The figures that flow/timing.tcl printed, each exactly once and finite."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        match = re.fullmatch(r"figure (\w+) = (\S+)", line.strip())
        if not match:
            raise FlowError(f"{source}: unreadable line {line.strip()!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"{source}: {name} is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"{source}: {name} is {word}")
        if name in figures:
            raise FlowError(f"{source}: {name} printed twice")
        figures[name] = value
    missing = [name for name in TIMING_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    return figures


def route_violations(text, source):
    """Violations left by the detailed router: the count after its last iteration, once routing completed."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError(f"{source}: the detailed router reported no violation count")
    if not re.search(r"\[INFO DRT-0198\] Complete detail routing\.", text):
        raise FlowError(f"{source}: the detailed router did not complete")
    return int(counts[-1])


def stage_figures(folder, stage):
    """Figures of one die at one stage (placed or routed), worst over the corners."""
    figures = {}
    for corner in CORNERS:
        path = folder / f"{stage}-{corner}.log"
        if not path.is_file():
            raise FlowError(f"no timing report {path}")
        figures[corner] = read_figures(path.read_text(errors="replace"), path)
    for corner, values in figures.items():
        if values["unclocked_registers"] != 0:
            raise FlowError(f"{folder.name} at {corner}: {values['unclocked_registers']:g} registers have no clock")
    # only the built tree gives the word clock's real offset
    for corner, values in figures.items() if stage == "routed" else ():
        for edge in ("early", "late"):
            name = f"pair_word_offset_{edge}_ps"
            if name in values and (values[name] < WORD_OFFSET_PS[0] or values[name] > WORD_OFFSET_PS[1]):
                raise FlowError(f"{folder.name} at {corner}: the word clock reaches a pair {values[name]:.2f} ps "
                                f"after ck2, outside the {WORD_OFFSET_PS[0]:g} to {WORD_OFFSET_PS[1]:g} ps "
                                f"that the pair's block was timed for")
    slow = figures["slow"]
    return {"setup_slack_ps": min(values["setup_slack_ps"] for values in figures.values()),
            "hold_slack_ps": min(values["hold_slack_ps"] for values in figures.values()),
            "cells": slow["cells"], "area_um2": slow["area_um2"]}


def placed_fails(folder):
    """True where the placed die already misses setup by a clear margin."""
    return stage_figures(folder, "placed")["setup_slack_ps"] < STOP_SETUP_PS


def die_figures(folder, route_log):
    """The die's figures, and whether it stopped after placement."""
    if (folder / "failed").exists():
        raise FlowError(f"the flow of {folder.name} failed: {(folder / 'failed').read_text().strip()}")
    if (folder / "stopped").exists():
        return stage_figures(folder, "placed"), True
    if not route_log.is_file():
        raise FlowError(f"no detailed routing log {route_log}")
    figures = stage_figures(folder, "routed")
    figures["route_violations"] = route_violations(route_log.read_text(errors="replace"), route_log)
    return figures, False


def route_log(out, die):
    """The detailed router's log; a block's flow runs in the work folder of the die that holds it."""
    if die in BLOCKS:
        holder = BLOCKS[die]
        return out / holder / "logs" / "asap7" / f"{holder}_{die}" / "base" / "5_2_route.log"
    return out / die / "logs" / "asap7" / die / "base" / "5_2_route.log"


def summary(out, dies=DIES):
    """Lines of the bench's figures; route_violations only where every die was routed."""
    lines = []
    worst = {}
    routed = True
    stopped_blocks = set()
    for die in dies:
        folder = out / die
        held = [block for block, holder in BLOCKS.items() if holder == die and block in stopped_blocks]
        if held:
            routed = False
            lines.append(f"note: {die} was not built, its block {', '.join(held)} having stopped after placement")
            continue
        figures, stopped = die_figures(folder, route_log(out, die))
        if stopped:
            stopped_blocks.add(die)
            routed = False
            lines.append(f"note: {die} stopped after placement, its setup slack {figures['setup_slack_ps']:.2f} ps "
                         f"being below {STOP_SETUP_PS:g} ps")
        for name in ("setup_slack_ps", "hold_slack_ps"):
            lines.append(f"{die}_{name} = {figures[name]:.2f}")
            worst[name] = min(worst.get(name, math.inf), figures[name])
        lines.append(f"{die}_cells = {figures['cells']:.0f}")
        lines.append(f"{die}_area_um2 = {figures['area_um2']:.2f}")
        if not stopped:
            worst["route_violations"] = worst.get("route_violations", 0) + figures["route_violations"]
    lines.append(f"setup_slack_ps = {worst['setup_slack_ps']:.2f}")
    lines.append(f"hold_slack_ps = {worst['hold_slack_ps']:.2f}")
    if routed:
        lines.append(f"route_violations = {worst['route_violations']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the stock flow's runs")
    commands = parser.add_subparsers(dest="command", required=True)
    placed = commands.add_parser("placed", help="exit 1 where the placed die misses setup by a clear margin")
    placed.add_argument("folder", type=Path)
    total = commands.add_parser("summary", help="print the flow bench's figures")
    total.add_argument("out", type=Path)
    total.add_argument("dies", nargs="*", default=list(DIES))
    args = parser.parse_args(argv)
    try:
        if args.command == "placed":
            return 1 if placed_fails(args.folder) else 0
        print("\n".join(summary(args.out, args.dies)))
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
