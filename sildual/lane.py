import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sildual import dies, measure, model, modelbench, offsets, spice, train
from sildual.transmitter import CSHUNT, DATA_START, OPTRAN, RELEASE, UI, WORD, first_ck2_rise, pwl, sources

ROOT = Path(__file__).resolve().parent.parent
AGGRESSOR_SEED = 0x35
# the lane is pair 0 of the product, which carries mismatch seed 1
PAIR = 0
SEED = PAIR + 1
TMAX = "2p"
# every word reaches the capture flip-flops within 1.5 ns of the end of the data at the three corners
TAIL = 1.75e-9
DIE_SUFFIX = "_tx"
# The symbols run as SEGMENTS decks side by side, each from its own transient operating point. A deck after the
# first repeats the LEAD symbols before its share, which span the 8 words that the eye leaves to settling. The
# comparison with the model leaves out a deck's symbols that lie within a pulse's reach of its start.
SEGMENTS = 2
LEAD = 32


def corner_from_env():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError(f"lane: {', '.join(missing)} not set; run it through signoff")
    return {name: os.environ[name] for name in need} | {"corner": os.environ.get("SIGNOFF_CORNER", "?")}


def bits_wave(bits, start, period, edge, high, low=0.0):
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
    return times, values


def trim_bits(code):
    """Trim port levels t0..t6 of a sign-magnitude code: t6 high for a positive code, t5..t0 its size."""
    if not isinstance(code, (int, np.integer)) or not -63 <= code <= 63:
        raise measure.MeasureError(f"trim code {code!r} is not a whole number from -63 to 63")
    return [(abs(int(code)) >> bit) & 1 for bit in range(6)] + [int(code > 0)]


def reference_bits(code):
    """Levels of r0..r4, r0 the least significant."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
        raise measure.MeasureError(f"reference code {code!r} is not a whole number from 0 to 31")
    return [(int(code) >> bit) & 1 for bit in range(5)]


def phase_bits(code):
    """Levels of p0..p5, p0 the least significant."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
        raise measure.MeasureError(f"phase code {code!r} is not a whole number from 0 to 63")
    return [(int(code) >> bit) & 1 for bit in range(6)]


def rx_ports(trims, reference_code, phase_code):
    """The receiver's cal, o0, o1, r0..r4, p0..p5 and 42 trim ports in mission: cal and o1 o0 low."""
    missing = [name for name in offsets.COMPARATORS if name not in trims]
    if missing:
        raise measure.MeasureError(f"no trim code for {', '.join(missing)}")
    level = {0: "0", 1: "vdd_rx"}
    ports = ["0", "0", "0"] + [level[bit] for bit in reference_bits(reference_code)]
    ports += [level[bit] for bit in phase_bits(phase_code)]
    for name in ("s0", "u0", "l0", "s1", "u1", "l1"):
        ports += [level[bit] for bit in trim_bits(trims[name])]
    return ports


def mismatch_lines(seed):
    """Threshold shifts of every comparator and of the clock receiver's preamp, as alter lines."""
    lines = []
    for name in offsets.COMPARATORS:
        lines += offsets.alter_lines(seed, name, f"xrx.x{name}")
    return lines + offsets.alter_lines(seed, offsets.CLOCK, "xrx.xpreck")


def deck_text(env, files, sent_a, sent_b, ck2_rise, agg, t_stop, save, ports, alters, die=None, extra=()):
    vdd = float(env["SIGNOFF_VDD"])
    title = f"* sildual lane at {env['corner']}" + (f", transmitter die at {die['name']}" if die else "")
    lines = [title, f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".include {path}" for path in files]
    reset = [f"Vrst rstb_s 0 PWL(0 0 {RELEASE:.6e} 0 {RELEASE + 15e-12:.6e} {{vdd}})",
             "Xrst1 0 vdd_io rstb_s rstb_n INVx2_ASAP7_75t_R", "Xrst2 0 vdd_io rstb_n rstb INVx2_ASAP7_75t_R"]
    lines += [*on_die(["Vtx vdd_tx 0 {vdd}"], die), "Vrx vdd_rx 0 {vdd}", "Vio vdd_io 0 {vdd}",
              "Ireftx vdd_tx iref_tx 20u", "Irefrx vdd_rx iref_rx 20u", *reset]
    if die:
        # the transmitter's die has its own bench supply and reset buffer
        lines += on_die(["Vio vdd_io 0 {vdd}", *reset], die, rename=True)
    lines += on_die(sources("vdd_io"), die)

    # logic's last stage: kit flip-flops on the transmitter's ck2, whose QN inverts
    start = ck2_rise + WORD / 4
    high = die["vdd"] if die else vdd
    for bit, stream in (("A", sent_a), ("B", sent_b)):
        for k in range(4):
            word_bits = 1 - stream[k::4]
            lines.append(f"B{bit}{k} d{bit}{k}_i 0 V={pwl(*bits_wave(word_bits, start, WORD, 15e-12, high))}")
    lines += on_die([f"Xff{bit}{k} 0 vdd_io ck2tx d{bit}{k}_i d{bit}{k} DFFHQNx1_ASAP7_75t_R"
                     for bit in "AB" for k in range(4)], die)
    lines += on_die(["Xtx vdd_tx 0 ckI ckIb ckQ ckQb iref_tx rstb vdd_tx dA0 dA1 dA2 dA3 dB0 dB1 dB2 dB3 "
                     "txdp txdn txcp txcn ck2tx ck2txb tx"], die)

    # two copies of the channel, each beside an aggressor pair
    for pair, (tp, tn, rp, rn) in (("d", ("txdp", "txdn", "rxdp", "rxdn")), ("c", ("txcp", "txcn", "rxcp", "rxcn"))):
        lines += [
            f"Bag{pair}p ag{pair}p_s 0 V={pwl(*agg(+1))}",
            f"Bag{pair}n ag{pair}n_s 0 V={pwl(*agg(-1))}",
            f"Rag{pair}p ag{pair}p_s ag{pair}p 50",
            f"Rag{pair}n ag{pair}n_s ag{pair}n 50",
            f"Xagpad{pair}1 ag{pair}p 0 pad", f"Xagpad{pair}2 ag{pair}n 0 pad",
            f"Xch{pair} {tp} {tn} ag{pair}p ag{pair}n {rp} {rn} ag{pair}fp ag{pair}fn 0 channel",
            f"Xagpad{pair}3 ag{pair}fp 0 pad", f"Xagpad{pair}4 ag{pair}fn 0 pad",
            f"Xagterm{pair} ag{pair}fp ag{pair}fn ag{pair}cm 0 termination",
        ]
    lines.append(f"Xrx vdd_rx 0 rxdp rxdn rxcp rxcn iref_rx rstb {' '.join(ports)} "
                 "qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 ck2rx ck2rxb rx")
    lines += extra

    # logic's first stage: kit flip-flops capturing on ck2 falling
    for bit in "ab":
        for k in range(4):
            lines.append(f"Xcap{bit}{k} 0 vdd_io ck2rxb q{bit}{k} r{bit}{k} DFFHQNx1_ASAP7_75t_R")

    # klu is kept out of any deck that runs .noise, where it breaks; this one runs none
    saves = [f"wrdata {save} " + " ".join(WAVES), f"wrdata pre_{save} " + " ".join(PREAMP)]
    if die:
        saves.append(f"wrdata clocks_{save} " + " ".join(CLOCKS))
    lines += [f".tran 1p {t_stop:.6e} 0 {TMAX}", f".options method=gear maxord=2 klu cshunt={CSHUNT}",
              ".control", *alters, OPTRAN, "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run", "rusage all",
              "let ptx = -v(vdd_tx)*i(vtx)", "let prx = -v(vdd_rx)*i(vrx)", *saves, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the transmitter die's nodes that the bench shares with the receiver's, and the cells it instantiates
DIE_NODES = ("vdd_io", "rstb_s", "rstb_n", "rstb")
DIE_CELLS = ("tx", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")


def on_die(lines, die, rename=False):
    """Bench lines moved onto the transmitter's die: its copies of the cells, its supply parameter, and its own
    bench supply and reset nodes. rename gives the elements new names too, for lines that the receiver's die
    keeps as well. Without a die the lines come back as they are."""
    if not die:
        return lines
    suffix = die["suffix"]
    moved = []
    for line in lines:
        words = line.replace("{vdd}", "{vdd" + suffix + "}").split(" ")
        words = [word + suffix if word in DIE_NODES else word for word in words]
        if words[0][0] == "X":
            if words[-1] not in DIE_CELLS:
                raise measure.MeasureError(f"lane: {words[-1]} has no copy on the transmitter's die")
            words[-1] += suffix
        if rename:
            words[0] += suffix
        moved.append(" ".join(words))
    return moved


PREAMP = ["v(xrx.xs0.prep)", "v(xrx.xs0.pren)"]
# transmit clock to ck4 on the transmitter's die, clock preamp output to ck on the receiver's
CLOCKS = ["v(ckI)", "v(ckIb)", "v(xtx.ck4)", "v(xtx.ck4b)", "v(xrx.ckp)", "v(xrx.ckn)", "v(xrx.ck)", "v(xrx.ckb)"]
WAVES = ["v(rxdp)", "v(rxdn)", "v(xrx.ck)", "v(xrx.ckb)", "v(ck2rx)", "v(ck2rxb)",
         *(f"v(r{bit}{k})" for bit in "ab" for k in range(4)), "ptx", "prx"]


def aggressor(n, seed, vdd, offset=0):
    """The aggressor pair's waves, sign +1 or -1, carrying n symbols of its stream from symbol offset on."""
    bits = measure.prbs7(offset + n + 7, seed)[7 + offset:]
    cm = 0.4 * vdd

    def wave(sign):
        times, values = [0.0], [cm]
        # a corner only where the level changes
        for k, bit in enumerate(bits):
            level = cm + sign * (0.18 if bit else -0.18)
            if level != values[-1]:
                t = DATA_START + 0.37 * UI + k * UI
                times += [t, t + 30e-12]
                values += [values[-1], level]
        return times, values
    return wave


def run(args):
    env = corner_from_env()
    folder = Path(env["SIGNOFF_DIR"])
    levels = [ROOT / "circuits/comparator.sp", ROOT / "circuits/tx.sp", ROOT / "circuits/rx.sp"]
    files = [env["SIGNOFF_NETLIST"], *levels, ROOT / "channel/channel.sp"]
    vdd = float(env["SIGNOFF_VDD"])
    die, skew = transmit_die(env, folder)
    if die:
        files.remove(ROOT / "circuits/tx.sp")
        files.insert(1, die["path"])

    # codes that the logic found on the model at this corner
    if skew is None:
        prepared = modelbench.prepare(env, folder / "model")
    else:
        prepared = modelbench.prepare(env, folder / "model", skew_ps=skew)
    pairs = prepared["training"].get("pairs", [])
    if len(pairs) <= PAIR:
        raise measure.MeasureError(f"lane: the training returned no codes for pair {PAIR}")
    codes = pairs[PAIR]
    print(f"lane: pair {PAIR} (seed {SEED}) trims {codes['trims']}, reference code {codes['ref_code']}, "
          f"phase code {codes.get('phase_code')}, flags {codes.get('flags', {})}, "
          f"trained in {prepared['training'].get('word_clocks')} word clocks on the model")
    # the rest code until the training returns a phase code
    phase_code = codes.get("phase_code", modelbench.REST_CODE)
    ports = rx_ports(codes["trims"], codes["ref_code"], phase_code)

    # first candidate ck2 rise of the transmitter at or after the data start
    first = first_ck2_rise()

    words = args.symbols // 4 + 8
    total = 4 * words
    prbs = measure.prbs7(total + 64 + 7)
    sent_a = prbs[64:64 + total]
    sent_b = prbs[:total]
    high = die["vdd"] if die else vdd
    alters = mismatch_lines(SEED)

    def solve(number, begin, end):
        name = f"lane{number}"
        t_stop = first + WORD / 2 + (end - begin) * UI + TAIL
        agg = aggressor(end - begin + 40, AGGRESSOR_SEED, high, offset=begin)
        deck = deck_text(env, files, sent_a[begin:end], sent_b[begin:end], first, agg, t_stop, f"{name}.txt", ports,
                         alters, die)
        _, cpu = spice.run(deck, folder, name)
        found = analyse(folder, name, vdd, sent_a[begin:end], sent_b[begin:end], first, t_stop,
                        end - begin - (total - args.symbols))
        return found | {"begin": begin, "cpu_s": cpu, "t_stop": t_stop}

    parts = segments(total, SEGMENTS)
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        runs = list(pool.map(lambda numbered: solve(numbered[0] + 1, *numbered[1]), enumerate(parts)))
    results = combine(runs, sent_a, sent_b)
    # the eye goes beside the run's logs unless another path is given
    plot_eye(runs, args.plot or folder / "eye.png", env["corner"], results["eye_symbols"])
    if die:
        results |= die_figures(folder, "clocks_lane1.txt", die, vdd, first, runs[0]["t_stop"], skew, codes)
    return results | compare_with_model(prepared["pulses"], runs, sent_a, sent_b, results["sampling_offset_ui"])


def segments(total, count, lead=LEAD):
    """Symbol ranges (begin, end) of count decks over total symbols, whole words and of about one length, each
    after the first starting lead symbols before the symbols it adds."""
    if count < 1 or total % 4 or lead % 4 or total <= (count - 1) * lead:
        raise measure.MeasureError(f"lane: {total} symbols do not split into {count} segments with a lead of {lead}")
    length = 4 * round((total + (count - 1) * lead) / (4 * count))
    bounds = [0] + [length + k * (length - lead) for k in range(count - 1)] + [total]
    return [(max(bounds[k] - (lead if k else 0), 0), bounds[k + 1]) for k in range(count)]


def transmit_die(env, folder):
    """The transmitter's die at the corner that SILDUAL_TX_CORNER names, written into the run folder, and the
    skew that SILDUAL_SKEW_PS gives the model (the sampling instant at the rest code less the eye centre). Without
    a corner both dies sit at signoff's, and the die is None."""
    name = os.environ.get("SILDUAL_TX_CORNER", "")
    text = os.environ.get("SILDUAL_SKEW_PS", "")
    try:
        skew = float(text) if text else None
    except ValueError:
        raise measure.MeasureError(f"lane: SILDUAL_SKEW_PS {text!r} is not a number") from None
    if skew is not None and not np.isfinite(skew):
        raise measure.MeasureError(f"lane: SILDUAL_SKEW_PS {text!r} is not a finite number")
    if not name:
        return None, skew
    if skew is None:
        raise measure.MeasureError("lane: SILDUAL_TX_CORNER needs SILDUAL_SKEW_PS, the skew that the model trains on")
    die = dies.corner(name) | {"suffix": DIE_SUFFIX}
    folder.mkdir(parents=True, exist_ok=True)
    path = dies.write_die(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], [ROOT / "circuits/tx.sp"], die,
                          DIE_SUFFIX)
    print(f"lane: transmitter's die at {name} ({die['process']}, {die['vdd']:g} V, {die['temp']:g} C), "
          f"receiver's at {env['corner']}, model skew {skew:+.2f} ps")
    return die | {"path": path}, skew


def die_figures(folder, name, die, vdd, first, t_stop, skew, codes):
    """Each die's clock delay in the run, to set beside the clocks bench's at its corner, and the phase trim."""
    t, w = measure.read_wave(folder / name, CLOCKS, t_stop)
    window = (first, t[-1] - TAIL)
    tx = path_delay(t, w["v(ckI)"] - w["v(ckIb)"], w["v(xtx.ck4)"], w["v(xtx.ck4b)"], die["vdd"], window)
    rx = path_delay(t, w["v(xrx.ckp)"] - w["v(xrx.ckn)"], w["v(xrx.ck)"], w["v(xrx.ckb)"], vdd, window)
    figures = {"tx_ck4_delay_ps": 1e12 * tx, "rx_ck_delay_ps": 1e12 * rx, "skew_ps": skew}
    if "phase_code" in codes:
        figures["phase_code"] = int(codes["phase_code"])
    return figures | flag_figures(codes.get("flags", {}))


def flag_figures(flags):
    """The training's flags as 0 or 1; a flag kept for each comparator is 1 when any of them is set."""
    return {f"flag_{name}": int(any(value.values()) if isinstance(value, dict) else bool(value))
            for name, value in flags.items()}


def path_delay(t, differential, out, outb, vdd, window):
    """Delay from a crossing of a differential input to the next rise of the output of its sense, the mean of
    the two senses as the clocks bench takes it."""
    delays = []
    for edge, wave in (("rise", out), ("fall", outb)):
        starts = measure.crossings(t, differential, 0.0, edge)
        starts = starts[(starts > window[0]) & (starts < window[1])]
        rises = measure.crossings(t, wave, vdd / 2, "rise")
        later = np.searchsorted(rises, starts)
        if len(starts) < 4 or later[-1] >= len(rises):
            raise measure.MeasureError(f"lane: too few clock edges to time ({len(starts)} {edge} crossings)")
        delays.append(np.mean(rises[later] - starts))
    return float(np.mean(delays))


def analyse(folder, name, vdd, sent_a, sent_b, first, t_stop, symbols):
    """Bits, eye samples and energy of a finished lane deck that sent sent_a and sent_b."""
    t, w = measure.read_wave(folder / f"{name}.txt", WAVES, t_stop)
    _, pre = measure.read_wave(folder / f"pre_{name}.txt", PREAMP, t_stop)
    w |= pre

    # bits as the logic's first stage holds them, read on ck2 rising
    reads = measure.crossings(t, w["v(ck2rx)"], vdd / 2, "rise")
    reads = reads[(reads > first) & (reads < t[-1] - 50e-12)] + 30e-12
    recv = {bit: np.stack([measure.sample(t, w[f"v(r{bit}{k})"], reads) < vdd / 2 for k in range(4)], axis=1)
            .reshape(-1).astype(np.uint8) for bit in "ab"}
    # the lag takes up the pipeline, so what the flip-flops held before the data arrived is never compared
    lag, err_a, err_b, compared = measure.align_pair(sent_a, sent_b, recv["a"], recv["b"],
                                                     max_lag=len(sent_a), min_compare=symbols)

    # eye at the comparator inputs, at the latch clock edges referred back through the preamp
    v = w["v(rxdp)"] - w["v(rxdn)"]
    eye = eye_at_clock(t, v, w, vdd, measure.symbols(sent_a, sent_b), first)

    t0 = first + WORD / 2 + 8 * WORD
    n_bits = 2 * int((t_stop - TAIL - t0) / UI)
    t1 = t0 + n_bits / 2 * UI
    energy = measure.energy_per_bit(t, {"tx": w["ptx"], "rx": w["prx"]}, t0, t1, n_bits)
    return {"errors_a": err_a, "errors_b": err_b, "compared": compared, "eye": eye, "energy": energy,
            "bits": n_bits, "received": recv}


def combine(runs, sent_a, sent_b):
    """The lane's figures from its decks: errors and energy over all of them, the symbols that any compared,
    and the eyes on every symbol that any judged, each in its own phase of the latch clocks."""
    compared = set()
    for found in runs:
        compared.update(range(found["begin"], found["begin"] + found["compared"]))
    columns = eye_columns(runs, measure.symbols(sent_a, sent_b))
    eye = measure.lane_eye_of(measure.eye_of_samples(columns["taus"], columns["grid"], columns["levels"],
                                                     columns["phase"], 2, UI))
    energy = sum(found["energy"] * found["bits"] for found in runs) / sum(found["bits"] for found in runs)
    err_a = sum(found["errors_a"] for found in runs)
    err_b = sum(found["errors_b"] for found in runs)
    return {
        "errors": err_a + err_b, "errors_a": err_a, "errors_b": err_b, "symbols": len(compared),
        "sign_eye_mv": 1e3 * eye["sign_eye"], "mag_eye_mv": 1e3 * eye["mag_eye"],
        "mag_eye_width_ui": eye["mag_eye_width_ui"], "sampling_offset_ui": eye["sampling_offset_ui"],
        "energy_pj_per_bit": 1e12 * energy, "eye_symbols": len(set(columns["index"].tolist())),
        "cpu_s": sum(found["cpu_s"] for found in runs), "segments": len(runs),
    }


def eye_columns(runs, levels):
    """Every deck's eye samples side by side, each column with its symbol's index in the whole pattern and the
    phase of the latch clock that samples it. Decks start on whole words, so an index's parity keeps its phase."""
    grids, index, since = [], [], []
    for found in runs:
        eye = found["eye"]
        grids.append(eye["grid"])
        index.append(found["begin"] + eye["lag"] + np.arange(eye["symbols"]))
        since.append(eye["lag"] + np.arange(eye["symbols"]))
    index = np.concatenate(index)
    return {"taus": runs[0]["eye"]["taus"], "grid": np.concatenate(grids, axis=1), "index": index,
            "since": np.concatenate(since), "levels": levels[index], "phase": (index - index[0]) % 2}


def compare_with_model(pulses, runs, sent_a, sent_b, offset):
    """The model's magnitude eye and the transistors' on the symbols that both judge, at one instant from the
    centre of each one's magnitude eye (offset, UI, the lane's sampling offset), with the lane's aggressor on
    both. The model takes the whole pattern and the transistors every deck's samples of those symbols. Empty,
    with the reason on stderr, where they can't be compared."""
    levels = measure.symbols(sent_a, sent_b)
    columns = eye_columns(runs, levels)
    if not np.isfinite(offset):
        print("lane: a magnitude window is shut, so the model has no instant to be compared at", file=sys.stderr)
        return {}
    instant = offset * UI
    # Both judge only symbols with every cursor of their pulse inside the pattern. A deck starts from an operating
    # point with the line at rest, so its own symbols before a pulse's reach lack the history that the model gives
    # them, and their columns are left out.
    pre, post = model.span(pulses, model.magnitude_centre(pulses) + instant)
    start = max(int(columns["index"].min()), post)
    stop = min(int(columns["index"].max()) + 1, len(levels) - pre)
    chosen = (columns["index"] >= start) & (columns["index"] < stop) & (columns["since"] >= post)
    judged_symbols = np.unique(columns["index"][chosen])
    if judged_symbols.size < 64:
        print(f"lane: only {judged_symbols.size} symbols for the model to judge", file=sys.stderr)
        return {}
    judged = measure.eye_of_samples(columns["taus"], columns["grid"][:, chosen], columns["levels"][chosen],
                                    (columns["index"][chosen] - start) % 2, 2, UI)
    transistors = measure.lane_eye_of(judged)["mag_eye"]

    # the aggressor's edges as run() draws them, met at the lane's instant of every symbol; the first deck
    # starts at the pattern's first symbol, so its time is the pattern's
    first = runs[0]["eye"]
    times, values = aggressor(len(levels) + 40, AGGRESSOR_SEED, 0.0)(+1)
    edges = [(0.5 * (times[k] + times[k + 1]), values[k + 1] - values[k])
             for k in range(len(times) - 1) if values[k + 1] != values[k]]
    instants = first["instant"] + (np.arange(len(levels)) - runs[0]["begin"] - first["lag"]) * UI
    try:
        crosstalk = model.crosstalk(pulses, edges, instants)
        estimate = model.mag_eye_on_pattern(pulses, sent_a, sent_b, instant, start=start, count=stop - start,
                                            crosstalk_v=crosstalk, only=judged_symbols)
    except model.ModelError as error:
        print(f"lane: no model eye: {error}", file=sys.stderr)
        return {}
    return {"model_symbols": judged_symbols.size, "model_mag_eye_mv": 1e3 * estimate,
            "lane_mag_eye_on_model_symbols_mv": 1e3 * transistors,
            "model_agreement_pct": 100 * abs(estimate - transistors) / transistors}


def eye_at_clock(t, v, w, vdd, levels, first):
    """Eye of the line at the instants that the latch clocks sample it."""
    edges = np.sort(np.concatenate([measure.crossings(t, w["v(xrx.ck)"], vdd / 2, "rise"),
                                    measure.crossings(t, w["v(xrx.ckb)"], vdd / 2, "rise")]))
    # the latch decides on what the preamp showed it at the edge, which left the line one preamp delay before
    window = (t > first + 8 * WORD) & (t < t[-1] - 0.5e-9)
    delay = measure.delay_by_xcorr(t[window], v[window], (w["v(xrx.xs0.prep)"] - w["v(xrx.xs0.pren)"])[window],
                                   max_delay=UI / 2, step=0.25e-12)
    edges = edges[(edges > first + 8 * WORD) & (edges < t[-1] - 0.5e-9)] - delay
    n = len(edges)
    # one instant and the ui fit every edge to within the clock's duty error
    instant = float(np.mean(edges - np.arange(n) * UI))
    # which symbol each instant meets: the lag that best matches the first samples to the sent levels, probed
    # on at most half the pattern so that a short deck leaves room for its lag
    count = min(64, n, len(levels) // 2)
    probe = measure.sample(t, v, instant + np.arange(count) * UI)
    scores = [np.dot(probe, levels[lag:lag + count]) for lag in range(len(levels) - count)]
    lag = int(np.argmax(scores))
    n = min(n, len(levels) - lag)
    taus, grid = measure.eye_samples(t, v, instant, UI, n)
    return {"instant": instant, "symbols": n, "lag": lag, "taus": taus, "grid": grid, "trace": (t, v)}


def plot_eye(runs, path, corner, symbols):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=64)
    for found in runs:
        eye = found["eye"]
        t, v = eye["trace"]
        for k in range(eye["symbols"] - 1):
            start = eye["instant"] + (k - 1) * UI
            window = (t >= start) & (t <= start + 2 * UI)
            axes.plot((t[window] - start) / UI - 1, 1e3 * v[window], color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axvline(0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.set_ylabel("line at the comparator inputs (mV)")
    axes.set_title(f"lane bench, {corner}, {symbols} symbols, schematic, mismatch seed {SEED}, trained codes", fontsize=8)
    axes.set_xlim(-1, 1)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sildual.lane")
    parser.add_argument("--symbols", type=int, default=int(os.environ.get("SILDUAL_SYMBOLS", 136)))
    parser.add_argument("--plot", default="", help="write the eye to this PNG in place of eye.png in the run folder")
    args = parser.parse_args(argv)
    try:
        results = run(args)
    except (measure.MeasureError, model.ModelError, train.TrainingError, offsets.CircuitError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if isinstance(value, (int, float, np.integer, np.floating)):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
