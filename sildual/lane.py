import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from sildual import measure

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
CK4 = 2 * UI
WORD = 4 * UI
RELEASE = 0.5e-9
DATA_START = 1.5e-9
AGGRESSOR_SEED = 0x35
LEAVES = ["clkdiv2", "clkrep", "serialiser", "driver", "pad", "termination",
          "preamp", "latch", "refladder", "clkbuf", "deserialiser", "bias"]
# The keepers and kit flip-flops leave the dc operating point unsolved, so it comes from a 12 ns transient with
# the clocks at rest, long enough for the driver's bias filters to charge. The fast corner needs the finer step.
OPTRAN = ["optran 0 0 0 5p 12n 0", "optran 0 0 0 2p 12n 0"]
# a 2 ps step cap moved the typical lane's eyes by at most 1.1 mV and 0.005 UI and its energy by 0.1 % against 1 ps,
# at half the cpu time
TMAX = os.environ.get("SILDUAL_TMAX", "2p")


def corner_from_env():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError(f"lane: {', '.join(missing)} not set; run it through signoff")
    return {name: os.environ[name] for name in need} | {"corner": os.environ.get("SIGNOFF_CORNER", "?")}


def netlist_without(path, behavioural):
    """The cells' netlist with the leaves named in behavioural taken out, so that their stand-ins serve."""
    text = Path(path).read_text()
    for cell in behavioural:
        text = re.sub(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*\n", "", text)
    return text


def pwl(times, values):
    pairs = " ".join(f"{t:.6e} {v}" for t, v in zip(times, values))
    return f"PWL({pairs})"


def bits_pwl(bits, start, period, edge, high, low=0.0):
    """A rail-to-rail waveform holding each bit for one period from start, with linear edges."""
    times, values = [0.0], [low if bits[0] == 0 else high]
    level = values[0]
    for k, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            t = start + k * period
            times += [t, t + edge]
            values += [level, target]
            level = target
    return pwl(times, values)


def sources(vdd_name):
    """Bench clocks: 4 GHz quadrature through kit inverters on the bench supply."""
    lines = []
    for name, delay in (("ckI", 0.0), ("ckQ", UI / 2)):
        lines += [
            f"V{name}src {name}_s 0 PULSE(0 {{vdd}} {delay + 0.1e-9:.6e} 12p 12p {CK4 / 2 - 12e-12:.6e} {CK4:.6e})",
            f"X{name}1 0 {vdd_name} {name}_s {name}_n1 INVx2_ASAP7_75t_R",
            f"X{name}2 0 {vdd_name} {name}_n1 {name}b INVx4_ASAP7_75t_R",
            f"X{name}3 0 {vdd_name} {name}_n1 {name}_n2 INVx2_ASAP7_75t_R",
            f"X{name}4 0 {vdd_name} {name}_n2 {name} INVx4_ASAP7_75t_R",
        ]
    return lines


def deck_text(env, files, sent_a, sent_b, ck2_rise, agg, t_stop, save, pre_run=False, optran=OPTRAN[0]):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"* sildual lane at {env['corner']}", f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".include {path}" for path in files]
    lines += ["Vtx vdd_tx 0 {vdd}", "Vrx vdd_rx 0 {vdd}", "Vio vdd_io 0 {vdd}",
              "Ireftx vdd_tx iref_tx 20u", "Irefrx vdd_rx iref_rx 20u",
              f"Vrst rstb_s 0 PWL(0 0 {RELEASE:.6e} 0 {RELEASE + 15e-12:.6e} {{vdd}})",
              "Xrst1 0 vdd_io rstb_s rstb_n INVx2_ASAP7_75t_R", "Xrst2 0 vdd_io rstb_n rstb INVx2_ASAP7_75t_R"]
    lines += sources("vdd_io")

    # logic's last stage: kit flip-flops on the transmitter's ck2, whose QN inverts
    if pre_run:
        data = {f"d{bit}{k}": "0" for bit in "AB" for k in range(4)}
        lines += [f"V{name} {name}_i 0 {{vdd}}" for name in data]
    else:
        start = ck2_rise + WORD / 2
        for bit, stream in (("A", sent_a), ("B", sent_b)):
            for k in range(4):
                word_bits = 1 - stream[k::4]
                lines.append(f"V{bit}{k} d{bit}{k}_i 0 {bits_pwl(word_bits, start, WORD, 15e-12, vdd)}")
    for bit in "AB":
        for k in range(4):
            lines.append(f"Xff{bit}{k} 0 vdd_io ck2tx d{bit}{k}_i d{bit}{k} DFFHQNx1_ASAP7_75t_R")
    lines.append("Xtx vdd_tx 0 ckI ckIb ckQ ckQb iref_tx rstb vdd_tx dA0 dA1 dA2 dA3 dB0 dB1 dB2 dB3 "
                 "txdp txdn txcp txcn ck2tx ck2txb tx")
    if pre_run:
        lines += ["Rloadd txdp txdn 150", "Rloadc txcp txcn 150"]
        return "\n".join(lines + [".tran 1p 3n 0 1p", ".control", optran, "set wr_singlescale", "set wr_vecnames",
                                  "run", f"wrdata {save} v(ck2tx)", "quit", ".endc", ".end"]) + "\n"

    # two copies of the channel, each beside an aggressor pair
    agg_wave = lambda sign: pwl(*agg(sign))
    for pair, (tp, tn, rp, rn) in (("d", ("txdp", "txdn", "rxdp", "rxdn")), ("c", ("txcp", "txcn", "rxcp", "rxcn"))):
        lines += [
            f"Vag{pair}p ag{pair}p_s 0 {agg_wave(+1)}",
            f"Vag{pair}n ag{pair}n_s 0 {agg_wave(-1)}",
            f"Rag{pair}p ag{pair}p_s ag{pair}p 50",
            f"Rag{pair}n ag{pair}n_s ag{pair}n 50",
            f"Xagpad{pair}1 ag{pair}p 0 pad", f"Xagpad{pair}2 ag{pair}n 0 pad",
            f"Xch{pair} {tp} {tn} ag{pair}p ag{pair}n {rp} {rn} ag{pair}fp ag{pair}fn 0 channel",
            f"Xagpad{pair}3 ag{pair}fp 0 pad", f"Xagpad{pair}4 ag{pair}fn 0 pad",
            f"Xagterm{pair} ag{pair}fp ag{pair}fn ag{pair}cm 0 termination",
        ]
    trims = " ".join(["0"] * 42)
    lines.append(f"Xrx vdd_rx 0 rxdp rxdn rxcp rxcn iref_rx rstb 0 0 0 0 0 0 0 vdd_rx {trims} "
                 "qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 ck2rx ck2rxb rx")

    # logic's first stage: kit flip-flops capturing on ck2 falling
    for bit in "ab":
        for k in range(4):
            lines.append(f"Xcap{bit}{k} 0 vdd_io ck2rxb q{bit}{k} r{bit}{k} DFFHQNx1_ASAP7_75t_R")

    lines += [f".tran 1p {t_stop:.6e} 0 {TMAX}", ".options method=gear maxord=2",
              ".control", optran, "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              "let ptx = -v(vdd_tx)*i(vtx)", "let prx = -v(vdd_rx)*i(vrx)",
              f"wrdata {save} " + " ".join(WAVES), f"wrdata pre_{save} " + " ".join(PREAMP), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PREAMP = ["v(xrx.xs0.prep)", "v(xrx.xs0.pren)"]
WAVES = ["v(rxdp)", "v(rxdn)", "v(xrx.ck)", "v(xrx.ckb)", "v(ck2rx)", "v(ck2rxb)",
         *(f"v(r{bit}{k})" for bit in "ab" for k in range(4)), "ptx", "prx"]


def ngspice(make_deck, folder, name):
    """Run a deck, trying the next way to its operating point where the transient one fails."""
    cpu = 0.0
    for k, optran in enumerate(OPTRAN):
        try:
            return cpu + simulate(make_deck(optran), folder, name)
        except measure.MeasureError as error:
            cpu += error.args[1] if len(error.args) > 1 else 0.0
            if "Transient op failed" not in str(error.args[0]) or k == len(OPTRAN) - 1:
                raise measure.MeasureError(error.args[0]) from None
            print(f"lane: {name}: the operating point failed with '{optran}', trying '{OPTRAN[k + 1]}'", file=sys.stderr)


def simulate(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    failed = "Transient op failed" if "Transient op failed" in log else ""
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice exited {done.returncode} on {name} {failed}; see {folder / (name + '.log')}", cpu)
    try:
        measure.check_log(log)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{error} {failed}", cpu) from None
    return cpu


def aggressor(n, seed, vdd):
    bits = measure.prbs7(n + 7, seed)[7:]
    cm = 0.4 * vdd

    def wave(sign):
        times, values = [0.0], [cm]
        for k, bit in enumerate(bits):
            level = cm + sign * (0.18 if bit else -0.18)
            t = DATA_START + 0.37 * UI + k * UI
            times += [t, t + 30e-12]
            values += [values[-1], level]
        return times, values
    return wave


def run(args):
    env = corner_from_env()
    folder = Path(env["SIGNOFF_DIR"])
    behavioural = [cell for cell in args.behavioural.split(",") if cell] if args.behavioural else []
    if behavioural == ["all"]:
        behavioural = [cell for cell in LEAVES if cell not in ("pad", "termination")]
    cells = folder / "lane_cells.spice"
    cells.write_text(netlist_without(env["SIGNOFF_NETLIST"], behavioural))
    files = [ROOT / "benches/behavioural/common.sp"] * bool(behavioural)
    files += [ROOT / f"benches/behavioural/{cell}.sp" for cell in behavioural]
    files += [cells, ROOT / "circuits/comparator.sp", ROOT / "circuits/tx.sp", ROOT / "circuits/rx.sp",
              ROOT / "channel/channel.sp"]
    vdd = float(env["SIGNOFF_VDD"])

    # divider phase of the transmitter, so the bench's data meet its flip-flops' setup
    cpu = ngspice(lambda optran: deck_text(env, files, None, None, 0, None, 0, "ck2.txt", True, optran), folder, "ck2")
    t, waves = measure.read_wave(folder / "ck2.txt", ["v(ck2tx)"], 3e-9)
    rises = measure.crossings(t, waves["v(ck2tx)"], vdd / 2, "rise")
    rises = rises[rises > RELEASE + 0.5e-9]
    if len(rises) < 2:
        raise measure.MeasureError("lane: the transmitter's ck2 never toggled after reset")
    first = rises[0] + WORD * np.ceil((DATA_START - rises[0]) / WORD)

    words = args.symbols // 4 + 8
    total = 4 * words
    prbs = measure.prbs7(total + 64 + 7)
    sent_a = prbs[64:64 + total]
    sent_b = prbs[:total]
    t_stop = first + WORD / 2 + total * UI + 3e-9
    agg = aggressor(total + 40, AGGRESSOR_SEED, vdd)
    cpu += ngspice(lambda optran: deck_text(env, files, sent_a, sent_b, first, agg, t_stop, "lane.txt", optran=optran),
                   folder, "lane")
    t, w = measure.read_wave(folder / "lane.txt", WAVES, t_stop)
    _, pre = measure.read_wave(folder / "pre_lane.txt", PREAMP, t_stop)
    w |= pre

    # bits as the logic's first stage holds them, read on ck2 rising
    reads = measure.crossings(t, w["v(ck2rx)"], vdd / 2, "rise")
    reads = reads[(reads > first) & (reads < t[-1] - 50e-12)] + 30e-12
    recv = {bit: np.stack([measure.sample(t, w[f"v(r{bit}{k})"], reads) < vdd / 2 for k in range(4)], axis=1)
            .reshape(-1).astype(np.uint8) for bit in "ab"}
    # the lag takes up the pipeline, so what the flip-flops held before the data arrived is never compared
    lag, err_a, err_b, compared = measure.align_pair(sent_a, sent_b, recv["a"], recv["b"],
                                                     max_lag=total, min_compare=args.symbols)

    # eye at the comparator inputs, at the latch clock edges referred back through the preamp
    v = w["v(rxdp)"] - w["v(rxdn)"]
    levels = measure.symbols(sent_a, sent_b)
    eye = eye_at_clock(t, v, w, vdd, levels, first)
    if args.plot:
        plot_eye(t, v, eye, args.plot, env["corner"])

    t0 = first + WORD / 2 + 8 * WORD
    n_bits = 2 * int((t_stop - 3e-9 - t0) / UI)
    t1 = t0 + n_bits / 2 * UI
    energy = measure.energy_per_bit(t, {"tx": w["ptx"], "rx": w["prx"]}, t0, t1, n_bits)
    results = {
        "errors": err_a + err_b, "errors_a": err_a, "errors_b": err_b, "symbols": compared,
        "sign_eye_mv": 1e3 * eye["sign_eye"], "mag_eye_mv": 1e3 * eye["mag_eye"],
        "mag_eye_width_ui": eye["mag_eye_width_ui"], "sampling_offset_ui": eye["sampling_offset_ui"],
        "energy_pj_per_bit": 1e12 * energy, "cpu_s": cpu,
    }
    return results


def eye_at_clock(t, v, w, vdd, levels, first):
    """Eye of the line at the instants that the latch clocks sample it."""
    edges = np.sort(np.concatenate([measure.crossings(t, w["v(xrx.ck)"], vdd / 2, "rise"),
                                    measure.crossings(t, w["v(xrx.ckb)"], vdd / 2, "rise")]))
    # the latch decides on what the preamp showed it at the edge, which left the line one preamp delay before
    window = (t > first + 8 * WORD) & (t < t[-1] - 2e-9)
    delay = measure.delay_by_xcorr(t[window], v[window], (w["v(xrx.xs0.prep)"] - w["v(xrx.xs0.pren)"])[window],
                                   max_delay=UI / 2, step=0.25e-12)
    edges = edges[(edges > first + 8 * WORD) & (edges < t[-1] - 2e-9)] - delay
    n = len(edges)
    # one instant and the ui fit every edge to within the clock's duty error
    instant = float(np.mean(edges - np.arange(n) * UI))
    # which symbol each instant meets: the lag that best matches the first 64 samples to the sent levels
    probe = measure.sample(t, v, instant + np.arange(64) * UI)
    scores = [np.dot(probe, levels[lag:lag + 64]) for lag in range(len(levels) - 64)]
    lag = int(np.argmax(scores))
    n = min(n, len(levels) - lag)
    eye = measure.lane_eye(t, v, instant, UI, levels[lag:lag + n], n)
    return eye | {"instant": instant, "symbols": n}


def plot_eye(t, v, eye, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=64)
    for k in range(eye["symbols"] - 1):
        start = eye["instant"] + (k - 1) * UI
        window = (t >= start) & (t <= start + 2 * UI)
        axes.plot((t[window] - start) / UI - 1, 1e3 * v[window], color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axvline(0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.set_ylabel("line at the comparator inputs (mV)")
    axes.set_title(f"lane bench, {corner}, {eye['symbols']} symbols, schematic", fontsize=9)
    axes.set_xlim(-1, 1)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sildual.lane")
    parser.add_argument("--symbols", type=int, default=int(os.environ.get("SILDUAL_SYMBOLS", 136)))
    parser.add_argument("--behavioural", default=os.environ.get("SILDUAL_BEHAVIOURAL", ""))
    parser.add_argument("--plot", default=os.environ.get("SILDUAL_PLOT", ""), help="write the eye to this PNG")
    args = parser.parse_args(argv)
    try:
        results = run(args)
    except measure.MeasureError as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
