import math
import os
from pathlib import Path

import numpy as np

from sildual import measure, model, spice, transmitter

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
AGGRESSOR_EDGE = 30e-12
AGGRESSOR_SWING = 0.18
STEP = 0.5e-12
# Pulse windows run from BEFORE ahead of the launch until the estimated sum of what is left of every pulse is
# under TAIL_LIMIT, never shorter than SHORTEST nor longer than LONGEST. The estimate carries the envelope of the
# window's last TAIL_FIT UI on at its slowest decay.
BEFORE = UI
SHORTEST = 8
LONGEST = 64
TAIL_FIT = 4
TAIL_LIMIT = 0.5e-3
# A tail that no longer decays over its last TAIL_FIT UI is the drift that the baseline line leaves, and it is
# taken as held at its largest envelope there for LONGEST more UI, so only a residue of a few uV passes.
# The line still drifts slowly after the transient operating point and after each step of the other bit, so each
# pulse is taken less the straight line fitted to the QUIET UI before its launch. A drift that bends within the
# window is left in and reads as a tail, which keeps the window open rather than cutting it early.
QUIET = 6
# Symbol slots of the victim's pulses and steps, all even, because the serialiser's two half-rate streams
# reach the driver about 2 ps apart. Each launch follows the event before it by the deck's spacing, and a deck
# serves windows of up to its spacing less QUIET, so that every window and the quiet stretch after it hold one
# event alone. A step settles as what is left of its own bit's pulse, so the windows also bound the other bit's
# settling before each launch. The short deck serves where every pulse ends within its reach; where one does
# not, the long deck is solved, whose reach is LONGEST. The aggressor's pulse comes last and clears the outer
# pulse's window while the transmitter's latency stays under LATENCY_LIMIT.
SPACINGS = (24, LONGEST + QUIET)
ORDER = ("a", "b_low", "a_step", "b_high", "b_step", "a_outer")
LATENCY_LIMIT = 7 * UI
OVERRUN = 50.3e-12
# a 2 ps step cap served the lane within 1.1 mV of a 1 ps cap
TMAX = "2p"
# comparator noise is the preamp output integrated over this band, over the gain at low frequency
NOISE_BAND = (1e6, 100e9)
NOISE_POINTS = 5
# The latch's own noise is its input stage's noise density, read above the flicker corner, over the noise
# bandwidth 1/(2 T) of an integration that runs for T from the clock's crossing until the latch's outputs
# reach a third of vdd, about an nmos threshold, where its cross-coupled pair takes over.
LATCH_FREQUENCY = 1e9
LATCH_END = 1 / 3
LATCH_EDGE = 10e-12
LATCH_CLOCK = 100e-12
LATCH_STOP = 300e-12
CLOCK_PERIODS = 4
CLOCK_SETTLE = 0.5e-9
# the source's breakpoints bound the time step, so the clock is given on a coarser grid than the pulses
CLOCK_STEP = 2e-12


class PulseError(measure.MeasureError):
    pass


def corner_from_env(environ=None):
    environ = os.environ if environ is None else environ
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in need if not environ.get(name)]
    if missing:
        raise PulseError(f"{', '.join(missing)} not set; run through signoff")
    return {name: environ[name] for name in need} | {"corner": environ.get("SIGNOFF_CORNER", "?")}


def slots(spacing):
    """Symbol slot of each victim event and of the aggressor's pulse for a deck of the given spacing in UI."""
    found = {name: 12 + spacing * k for k, name in enumerate(ORDER)}
    return found | {"x": found["a_outer"] + spacing + 8}


def reach(spacing):
    """The longest window, in UI after the launch, that a deck of the given spacing serves."""
    return spacing - QUIET


def schedule(start=0.0, latency=0.0, spacing=SPACINGS[-1]):
    """Launch times in the order the transient plays them. A victim pulse is launched where the driver input
    that sends it crosses, its slot's nominal time plus the transmitter's latency, and the aggressor's pulse
    at the middle of its first edge. From -1 held the bench sends an A pulse and a B pulse, steps A to +1 for
    a B pulse, steps B to 1 for an A pulse down to -3 and back, and ends with the aggressor's pulse. The run
    stops the deck's reach after the aggressor's launch."""
    found = slots(spacing)
    plan = {name: start + found[name] * UI + latency for name in ORDER}
    aggressor = start + found["x"] * UI
    return plan | {"x": aggressor, "stop": aggressor + reach(spacing) * UI}


def streams(spacing=SPACINGS[-1]):
    """Bits A and B of each slot from the first to the aggressor's."""
    found = slots(spacing)
    a = np.zeros(found["x"], dtype=np.uint8)
    b = np.zeros(found["x"], dtype=np.uint8)
    a[found["a"]] = 1
    a[found["a_step"]:] = 1
    a[found["a_outer"]] = 0
    b[found["b_low"]] = 1
    b[found["b_high"]] = 1
    b[found["b_step"]:] = 1
    return a, b


def data_start():
    """Nominal time of slot 0, when the transmitter's flip-flops take their first word, timed as in the lane."""
    return transmitter.first_ck2_rise() + transmitter.WORD / 4


def pwl(times, values):
    return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in zip(times, values)) + ")"


def switching_points(start_high, toggles, edge, high, low=0.0):
    times, values = [0.0], [high if start_high else low]
    level = values[0]
    for t in sorted(toggles):
        target = low if level == high else high
        times += [t, t + edge]
        values += [level, target]
        level = target
    return times, values


def switching(start_high, toggles, edge, high, low=0.0):
    return transmitter.pwl(*switching_points(start_high, toggles, edge, high, low))


def aggressor_waves(middle, cm):
    """Times and the two sides' voltages of the aggressor pair: one UI at the outer swing about cm, its first edge
    centred on middle."""
    low, high = cm - AGGRESSOR_SWING, cm + AGGRESSOR_SWING
    toggles = [middle - AGGRESSOR_EDGE / 2, middle - AGGRESSOR_EDGE / 2 + UI]
    times, positive = switching_points(False, toggles, AGGRESSOR_EDGE, high, low)
    _, negative = switching_points(True, toggles, AGGRESSOR_EDGE, high, low)
    return times, positive, negative


def transient_deck(env, files, save, spacing=SPACINGS[-1]):
    vdd = float(env["SIGNOFF_VDD"])
    cm = 0.4 * vdd
    start = data_start()
    plan = schedule(start, spacing=spacing)
    lines = [f"* sildual pulse responses {spacing} UI apart at {env['corner']}", f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".include {path}" for path in files]

    # supplies, reference currents and reset of both dies
    lines += ["Vtx vdd_tx 0 {vdd}", "Vrx vdd_rx 0 {vdd}", "Vio vdd_io 0 {vdd}",
              "Itx vdd_tx iref_tx 20u", "Irx vdd_rx iref_rx 20u",
              f"Vrst rstb_s 0 PWL(0 0 {transmitter.RELEASE:.6e} 0 {transmitter.RELEASE + 15e-12:.6e} {{vdd}})",
              "Xrst1 0 vdd_io rstb_s rstb_n INVx2_ASAP7_75t_R", "Xrst2 0 vdd_io rstb_n rstb INVx2_ASAP7_75t_R"]
    lines += transmitter.sources("vdd_io")

    # The driver takes its inputs from the transmitter's serialiser, as in the lane. Driven from kit inverters
    # its inputs rose in 8 ps instead of 14 at slow, and on the lane's pattern its magnitude eye came out about
    # 10 mV larger than the lane's.
    for bit, stream in zip("AB", streams(spacing)):
        for k in range(4):
            word_bits = 1 - stream[k::4]
            toggles = [start + n * transmitter.WORD for n in range(1, word_bits.size) if word_bits[n] != word_bits[n - 1]]
            lines.append(f"B{bit}{k} d{bit}{k}_i 0 V={switching(bool(word_bits[0]), toggles, 15e-12, vdd)}")
            lines.append(f"Xff{bit}{k} 0 vdd_io ck2tx d{bit}{k}_i d{bit}{k} DFFHQNx1_ASAP7_75t_R")
    lines.append("Xtx vdd_tx 0 ckI ckIb ckQ ckQb iref_tx rstb vdd_tx dA0 dA1 dA2 dA3 dB0 dB1 dB2 dB3 "
                 "txp txn txcp txcn ck2tx ck2txb tx")

    # package with the aggressor pair driven at the outer swing from the bench
    # B-sources, as in the lane: at slow a PWL corner at a data edge stopped the run (time step too small)
    times, positive, negative = aggressor_waves(plan["x"], cm)
    lines += [f"Bagp agp_s 0 V={transmitter.pwl(times, positive)}", f"Bagn agn_s 0 V={transmitter.pwl(times, negative)}",
              "Ragp agp_s agp 50", "Ragn agn_s agn 50",
              "Xagp1 agp 0 pad", "Xagn1 agn 0 pad",
              "Xch txp txn agp agn rxp rxn agfp agfn 0 channel",
              "Xagp2 agfp 0 pad", "Xagn2 agfn 0 pad",
              "Xagterm agfp agfn agcm 0 termination"]

    # forwarded clock through its own channel, whose aggressor rests where the data's starts
    lines += [f"Vacp acp 0 {positive[0]:.6g}", f"Vacn acn 0 {negative[0]:.6g}",
              "Xch2 txcp txcn acp acn rxcp rxcn acfp acfn 0 channel",
              "Xpcp rxcp 0 pad", "Xpcn rxcn 0 pad", "Xtermc rxcp rxcn vcmc 0 termination",
              "Xacterm acfp acfn accm 0 termination"]

    # receive die: pads, termination and the six preamps that load the line
    # Their references sit on vcm and their latches are left off: neither reaches the line, and both add
    # to every time step.
    lines += ["Xprp rxp 0 pad", "Xprn rxn 0 pad", "Xterm rxp rxn vcm 0 termination",
              "Xbrx vdd_rx 0 iref_rx ib0 ib1 ib2 ib3 ib4 ib5 vdd_rx vdd_rx bias"]
    trims = " ".join(["0"] * 7)
    for k, name in enumerate(("s0", "u0", "l0", "s1", "u1", "l1")):
        lines.append(f"X{name} vdd_rx 0 rxp rxn vcm vcm 0 vcm {name}p {name}n ib{k} {trims} preamp")

    # The run stops a little past the last window and off the picosecond grid: with the stop time on the grid
    # the final step shrank below the minimum and aborted the run.
    lines += [f".tran 1p {plan['stop'] + OVERRUN:.6e} 0 {TMAX}",
              f".options method=gear maxord=2 klu cshunt={transmitter.CSHUNT}",
              ".control", transmitter.OPTRAN, "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              f"linearize {' '.join(TRANSIENT_WAVES)}", f"wrdata {save} {' '.join(TRANSIENT_WAVES)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


TRANSIENT_WAVES = ["v(rxp)", "v(rxn)", "v(xtx.a)", "v(xtx.ab)"]


def deck_files(env):
    return [Path(env["SIGNOFF_NETLIST"]), ROOT / "circuits/comparator.sp", ROOT / "channel/channel.sp"]


def clock_wave(pulses, periods=6, step=STEP):
    """The forwarded clock at the receive pads, built from the data pulses: the clock pair carries the
    same cells and channel with B held high and A alternating."""
    times = np.arange(0.0, 2 * periods * UI, step)
    v = np.full(times.size, float(pulses["dc_v"]))
    wave_start = pulses["start_s"]
    wave_end = wave_start + pulses["step_s"] * (len(pulses["a"]) - 1)
    # every symbol whose pulse reaches the window, the ones before it included
    for k in range(-int(wave_end / UI) - 1, 2 * periods):
        local = times - k * UI
        inside = (local >= wave_start) & (local <= wave_end)
        if not np.any(inside):
            continue
        outer = model.waveform(pulses, "a_outer", local[inside])
        skew = 0.5 * (model.waveform(pulses, "b_high", local[inside]) - model.waveform(pulses, "b_low", local[inside]))
        v[inside] += (outer if k % 2 == 0 else -outer) + skew
    return times, v


def receiver_lines(vdd):
    """Receive die of one pair at rest: the data line behind 50 ohm a side and six comparators."""
    lines = ["Vrx vdd_rx 0 {vdd}", "Irx vdd_rx iref_rx 20u",
             "Xbrx vdd_rx 0 iref_rx ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias"]

    # data line: the channel seen from the pads is 50 ohm a side about the line common mode
    lines += [f"Vcm cm 0 {0.4 * vdd:.6g}", "Vd d 0 dc 0 ac 1",
              "Ep srcp cm d 0 0.5", "En srcn cm d 0 -0.5",
              "Rsp srcp rxp 50", "Rsn srcn rxn 50",
              "Xprp rxp 0 pad", "Xprn rxn 0 pad", "Xterm rxp rxn vcm 0 termination",
              "Xref vdd_rx 0 vcm ib7 0 0 0 0 vdd_rx vrefp vrefn refladder"]
    trims = " ".join(["0"] * 7)
    for k, (name, refp, refn) in enumerate((("s0", "vcm", "vcm"), ("u0", "vrefp", "vrefn"), ("l0", "vrefn", "vrefp"),
                                            ("s1", "vcm", "vcm"), ("u1", "vrefp", "vrefn"), ("l1", "vrefn", "vrefp"))):
        lines.append(f"X{name} vdd_rx 0 rxp rxn {refp} {refn} 0 vcm 0 ib{k} {trims} q{name} qb{name} comparator")
    return lines


def clock_lines(vdd, clock=None):
    """The clock receiver behind 50 ohm a side, at rest or fed the forwarded clock at twice its pad voltage.
    The phase trim, the latches and the divider that load ck sit behind clkbuf's slicers and change nothing at
    its input stage, where the jitter is taken, so they are left out. The trim's switched capacitors also leave
    nodes with no dc path, on which the noise deck's operating point fails at the fast corner."""
    cm = 0.4 * vdd
    if clock is None:
        sources = [f"Vckp ckp_s 0 {cm:.6g}", f"Vckn ckn_s 0 {cm:.6g}"]
    else:
        times, v = clock
        sources = [f"Vckp ckp_s 0 {pwl(times, [f'{cm + x:.6g}' for x in v])}",
                   f"Vckn ckn_s 0 {pwl(times, [f'{cm - x:.6g}' for x in v])}"]
    return sources + ["Rckp ckp_s clkp 50", "Rckn ckn_s clkn 50",
                      "Xpcp clkp 0 pad", "Xpcn clkn 0 pad", "Xtermc clkp clkn vcmc 0 termination",
                      "Xpreck vdd_rx 0 clkp clkn vcmc vcmc 0 vcmc prep pren ib6 0 0 0 0 0 0 0 preamp",
                      "Xckbuf vdd_rx 0 prep pren ck ckb clkbuf"]


def noise_deck(env, files):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"* sildual comparator and clock receiver noise at {env['corner']}", f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".include {path}" for path in files]
    lines += receiver_lines(vdd) + clock_lines(vdd)
    # the latches in reset hold either state, and the dc solution needs a hint to find one
    hints = []
    for name in ("s0", "u0", "l0", "s1", "u1", "l1"):
        hints += [f"v(q{name})={vdd:.6g}", f"v(qb{name})=0", f"v(x{name}.xlatch.ckn)={vdd:.6g}",
                  f"v(x{name}.xlatch.setb)={vdd:.6g}", f"v(x{name}.xlatch.resetb)={vdd:.6g}",
                  f"v(x{name}.xlatch.outp)=0", f"v(x{name}.xlatch.outm)=0"]
    lines.append(".nodeset " + " ".join(hints))
    band = f"dec {NOISE_POINTS} {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g}"
    lines += [".control",
              # each preamp's gain from the comparator inputs and the noise it shows its latch, with the line at
              # its own threshold: zero for the sign and the reference for D1
              "ac lin 1 1e6 1e6",
              "let gain_s = vm(xs0.prep, xs0.pren) / vm(rxp, rxn)",
              "echo \"gain_s = $&gain_s\"",
              f"noise v(xs0.prep, xs0.pren) Vd {band}", "echo \"onoise_s = $&onoise_total\"",
              "op", "let reference = v(vrefp) - v(vrefn)", "echo \"reference = $&reference\"",
              "alter Vd dc = $&reference",
              "ac lin 1 1e6 1e6",
              "let gain_u = vm(xu0.prep, xu0.pren) / vm(rxp, rxn)",
              "echo \"gain_u = $&gain_u\"",
              f"noise v(xu0.prep, xu0.pren) Vd {band}", "echo \"onoise_u = $&onoise_total\"",
              # the clock receiver at its crossing, to the output of clkbuf's input stage
              f"noise v(xckbuf.ap, xckbuf.an) Vd {band}", "echo \"onoise_ck = $&onoise_total\"",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_deck(env, files):
    """A latch's input stage with its clock high and its integrating nodes held at their reset level, for its
    noise density, and a latch clocked once from reset with balanced inputs, for its integration time. Both
    latches' inputs sit at the output common mode of a preamp at rest."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"* sildual latch noise at {env['corner']}", f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".include {path}" for path in files]
    lines += ["Vdd vdd 0 {vdd}", "Vcm vcm 0 {0.4*vdd}", "Iref ib 0 20u",
              "Xnominal vdd 0 vcm vcm vcm vcm 0 vcm nominalp nominaln ib 0 0 0 0 0 0 0 preamp",
              "Bcommon common 0 V = (v(nominalp) + v(nominaln))/2",
              "Vd d 0 dc 0 ac 1", "Ep stagep common d 0 0.5", "En stagen common d 0 -0.5",
              "Xstage vdd 0 stagep stagen vdd stageq stageqb latch",
              # the drains' currents as voltages, so that .noise can take their difference
              "Vdinp xstage.dinp 0 0", "Vdinn xstage.dinn 0 0",
              "Hdinp hdinp 0 Vdinp 1", "Hdinn hdinn 0 Vdinn 1",
              f"Vck ck 0 PWL(0 0 {LATCH_CLOCK:.6e} 0 {LATCH_CLOCK + LATCH_EDGE:.6e} {{vdd}})",
              "Vbalance b 0 0", "Etimep timep common b 0 0.5", "Etimen timen common b 0 -0.5",
              "Xtime vdd 0 timep timen ck timeq timeqb latch"]
    lines += [".control",
              f"noise v(hdinp, hdinn) Vd lin 1 {LATCH_FREQUENCY:.3g} {LATCH_FREQUENCY:.3g}",
              "setplot noise1", "let density = inoise_spectrum", "echo \"latch_density = $&density\"",
              f"tran 0.1p {LATCH_STOP:.6e}",
              "let outcm = (v(xtime.outp) + v(xtime.outm))/2",
              f"meas tran latch_start when v(ck)={0.5 * vdd:.6g} rise=1",
              f"meas tran latch_end when outcm={LATCH_END * vdd:.6g} rise=1",
              "echo \"latch_start = $&latch_start\"", "echo \"latch_end = $&latch_end\"",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_noise(density, start, end):
    """Input-referred rms noise of a latch whose input stage has a white density (V/sqrt(Hz)) and integrates
    from start to end: the density over a noise bandwidth of 1/(2 T)."""
    window = end - start
    if not (math.isfinite(density) and density > 0):
        raise PulseError(f"latch noise density {density} is not a positive number")
    if not (math.isfinite(window) and window > 0):
        raise PulseError(f"latch integration from {start:.4g} to {end:.4g} s is empty")
    return density / math.sqrt(2 * window)


def referred(onoise, gain, latch):
    """A comparator's input-referred noise: the preamp's output noise and the latch's own noise at its input,
    summed in power and divided by the preamp's gain."""
    return math.hypot(onoise, latch) / gain


def clock_deck(env, files, clock, save):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"* sildual clock receiver edges at {env['corner']}", f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".include {path}" for path in files]
    lines += ["Vrx vdd_rx 0 {vdd}", "Irx vdd_rx iref_rx 20u",
              "Xbrx vdd_rx 0 iref_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx ib6 vdd_rx bias"]
    lines += clock_lines(vdd, clock)
    lines += [f".tran 1p {clock[0][-1] + OVERRUN:.6e} 0 1p", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", "run", "linearize v(xckbuf.ap) v(xckbuf.an)",
              f"wrdata {save} v(xckbuf.ap) v(xckbuf.an)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def level(t, v, start, stop):
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 3:
        raise PulseError(f"no waveform between {start:.4g} and {stop:.4g} s")
    grid = np.linspace(start, stop, 64)
    return float(np.mean(np.interp(grid, t, v)))


def baseline(t, v, launch):
    """Level at the launch and slope of the straight line fitted to the QUIET UI before it. The fitted line
    passes through the stretch's mean level at its middle."""
    start = launch - QUIET * UI
    if t.size < 3 or start < t[0] or launch > t[-1]:
        raise PulseError(f"no waveform between {start:.4g} and {launch:.4g} s")
    grid = np.linspace(start, launch, 64)
    slope = np.polyfit((grid - launch) / UI, np.interp(grid, t, v), 1)[0] / UI
    return level(t, v, start, launch) + float(slope) * QUIET * UI / 2, float(slope)


def envelope(wave, per, count):
    """Largest magnitude in each of the last count UI of a wave of per points a UI, earliest first. Neighbouring
    UI share their boundary point, and the last UI ends on the wave's last point."""
    wave = np.abs(np.asarray(wave, dtype=float))
    end = wave.size - 1
    if count < 2 or end < count * per:
        raise PulseError(f"a tail of {wave.size} points is shorter than {count} UI of {per} points")
    return np.array([wave[end - (count - k) * per:end - (count - k - 1) * per + 1].max() for k in range(count)])


def remaining(wave, step, fit=TAIL_FIT):
    """Estimated sum, over one sample a UI at any phase, of what is left of a pulse past the end of its wave: the
    envelope e of its last UI carried on at r, the slowest decay a UI of its last fit UI, as e r / (1 - r). Each
    decay is taken between envelopes two UI apart, as the square root of their ratio, so that a tail whose largest
    point falls early in one UI and late in the next, a ringing near two UI or a wobble of a few microvolts on a
    decaying tail, is not read as a tail that stopped decaying. A tail that does not decay over two UI is held at
    the largest envelope of those UI for LONGEST more UI."""
    if not np.all(np.isfinite(np.asarray(wave, dtype=float))):
        raise PulseError("a pulse holds values that are not finite")
    e = envelope(wave, int(round(UI / step)), fit)
    if e[-1] == 0:
        return 0.0

    # A tail that bends towards a zero crossing decays ever faster before it turns, so its slowest decay is kept
    # and not a fit through all of them.
    ratio = math.inf if np.any(e[:-2] == 0) else float(np.max(e[2:] / e[:-2]))
    if ratio >= 1:
        return float(e.max() * LONGEST)
    ratio = math.sqrt(ratio)
    return float(e[-1] * ratio / (1 - ratio))


class OpenWindow(PulseError):
    pass


def window(waves, step, longest=LONGEST):
    """The shortest window, in whole UI after the launch from SHORTEST to longest, at which every pulse's estimated
    remainder is under TAIL_LIMIT, and those remainders. The waves start BEFORE ahead of their launch. Up to the
    longest window the remainder is the measured envelopes' sum, and past it the estimate, because a tail fitted
    early can cross zero and turn. Raises OpenWindow where no window up to longest closes."""
    per = int(round(UI / step))
    ahead = int(round(BEFORE / step))
    longest = min([longest] + [(len(wave) - 1 - ahead) // per for wave in waves.values()])
    if longest < SHORTEST:
        raise PulseError(f"the pulses run {longest} UI after their launch, short of the {SHORTEST} UI of the shortest window")
    after = {}
    for name, wave in waves.items():
        cut = wave[:ahead + longest * per + 1]
        after[name] = np.cumsum(envelope(cut, per, longest)[::-1])[::-1].tolist() + [0.0]
        after[name] = [measured + remaining(cut, step) for measured in after[name]]
    for length in range(SHORTEST, longest + 1):
        left = {name: sums[length] for name, sums in after.items()}
        if max(left.values()) < TAIL_LIMIT:
            return length, left
    over = ", ".join(f"{name} {1e3 * value:.3g}" for name, value in left.items() if value >= TAIL_LIMIT)
    raise OpenWindow(f"pulses still have an estimated {over} mV left {length} UI after their launch, against "
                     f"{1e3 * TAIL_LIMIT:.3g} mV, and the pulses end there")


def peak(wave, start, step):
    """Time of a wave's largest value from its first point's time start, between grid points by a parabola
    through the largest point and its neighbours."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size < 3 or not np.all(np.isfinite(wave)):
        raise PulseError("a pulse to find the peak of is not a finite waveform of three points or more")
    k = int(np.argmax(wave))
    if k in (0, wave.size - 1):
        raise PulseError("a pulse peaks at the end of its window")
    before, middle, after = wave[k - 1:k + 2]
    curve = before - 2 * middle + after
    shift = 0.0 if curve == 0 else 0.5 * (before - after) / curve
    return start + step * (k + shift)


def responses(t, v, plan, spacing=SPACINGS[-1]):
    """The pulses on a common grid from BEFORE ahead of each launch, each less its baseline and scaled to one step
    of its own bit, cut where every pulse's estimated remainder is under TAIL_LIMIT within the deck's reach."""
    grid = np.arange(-BEFORE, reach(spacing) * UI + STEP / 2, STEP)

    def response(launch):
        base, slope = baseline(t, v, launch)
        return measure.sample(t, v, launch + grid) - (base + slope * grid), base

    a, minus_one = response(plan["a"])
    b_low, _ = response(plan["b_low"])
    x, _ = response(plan["x"])
    b_high, plus_one = response(plan["b_high"])
    a_outer, plus_three = response(plan["a_outer"])
    waves = {"a": a / 2, "b_low": -b_low, "b_high": b_high, "x": x / 2, "a_outer": -a_outer / 2}
    length, left = window(waves, STEP, reach(spacing))
    waves = {name: wave[:int(round((BEFORE + length * UI) / STEP)) + 1] for name, wave in waves.items()}
    return {
        "ui_s": UI, "step_s": STEP, "start_s": -BEFORE, "aggressor_swing_v": AGGRESSOR_SWING,
        **{name: wave.tolist() for name, wave in waves.items()},
        "dc_v": 0.5 * (plus_one + minus_one),
        "levels_v": {"+3": plus_three, "+1": plus_one, "-1": minus_one},
        "spacing_ui": spacing,
        "window_ui": length,
        "remaining_v": max(left.values()),
        "remaining_pulse": max(left, key=left.get),
        # what is left of each response where its window ends
        "tail_v": max(abs(float(wave[-1])) for wave in waves.values()),
        "peak_inner_s": peak(waves["a"], -BEFORE, STEP),
        "peak_outer_s": peak(waves["a_outer"], -BEFORE, STEP),
    }


def latency(t, a, nominal):
    """Time from a slot's nominal time to the crossing of the driver's A input that sends the A pulse."""
    rises = measure.crossings(t, a, 0.0, "rise")
    rises = rises[rises > nominal]
    if rises.size == 0:
        raise PulseError("the driver's A input never rises after the A pulse's slot")
    found = float(rises[0] - nominal)
    if found >= LATENCY_LIMIT:
        raise PulseError(f"the transmitter's latency of {1e12 * found:.0f} ps reaches the aggressor's window")
    return found


def transient(env, folder):
    """The pulses of the first deck in SPACINGS whose reach holds every window, solving the next only where the
    one before it leaves a window open, with the CPU time of every deck solved."""
    files = deck_files(env) + [ROOT / "circuits/tx.sp"]
    start = data_start()
    cpu = 0.0
    for spacing in SPACINGS:
        name = f"pulses{spacing}"
        _, used = spice.run(transient_deck(env, files, f"{name}.txt", spacing), folder, name)
        cpu += used
        nominal = schedule(start, spacing=spacing)
        t, waves = measure.read_wave(Path(folder) / f"{name}.txt", TRANSIENT_WAVES, nominal["stop"])
        delay = latency(t, waves["v(xtx.a)"] - waves["v(xtx.ab)"], nominal["a"])
        plan = schedule(start, delay, spacing)
        try:
            found = responses(t, waves["v(rxp)"] - waves["v(rxn)"], plan, spacing)
        except OpenWindow as error:
            if spacing == SPACINGS[-1]:
                raise PulseError(f"{error.args[0]} (decks {', '.join(map(str, SPACINGS))} UI apart, "
                                 f"{cpu:.0f} CPU s)") from None
            print(f"pulses: {spacing} UI apart, {error.args[0]}; the next deck is solved", flush=True)
            continue
        return found | {"cpu_s": cpu, "latency_s": delay}


def noise(env, folder):
    """The noise deck's figures, which need no pulses, so that it can run beside the pulse deck."""
    log, cpu = spice.run(noise_deck(env, deck_files(env)), folder, "noise")
    found = echoed(log, ["gain_s", "gain_u", "onoise_s", "onoise_u", "onoise_ck", "reference"])
    latch_log, latch_cpu = spice.run(latch_deck(env, deck_files(env)), folder, "latchnoise")
    found |= echoed(latch_log, ["latch_density", "latch_start", "latch_end"])
    return found | {"cpu_s": cpu + latch_cpu}


def jitter(env, folder, pulses, found):
    """Input-referred noise of a sign and a magnitude comparator from the noise decks' figures, and the clock
    path's jitter as the noise at the clock receiver's crossing over the slope there, which a clock deck fed
    the forwarded clock of the pulses gives."""
    clock = clock_wave(pulses, periods=CLOCK_PERIODS, step=CLOCK_STEP)
    _, cpu_clock = spice.run(clock_deck(env, deck_files(env), clock, "clock.txt"), folder, "clock")
    t, waves = measure.read_wave(Path(folder) / "clock.txt", ["v(xckbuf.ap)", "v(xckbuf.an)"], clock[0][-1])
    slope = crossing_slope(t, waves["v(xckbuf.ap)"] - waves["v(xckbuf.an)"], CLOCK_SETTLE)
    return comparator_noise(found) | {"noise_band_hz": list(NOISE_BAND), "clock_noise_v": found["onoise_ck"],
                                      "clock_slope_v_per_s": slope, "jitter_s": found["onoise_ck"] / slope,
                                      "noise_cpu_s": found["cpu_s"] + cpu_clock}


def comparator_noise(found):
    """Input-referred noise of the sign and magnitude comparators with the latch in, the worse of the two, and
    the latch's share of each."""
    need = ["gain_s", "gain_u", "onoise_s", "onoise_u", "latch_density", "latch_start", "latch_end"]
    missing = [name for name in need if name not in found]
    if missing:
        raise PulseError(f"noise figures lack {', '.join(missing)}")
    latch = latch_noise(found["latch_density"], found["latch_start"], found["latch_end"])
    total = {name: referred(found[f"onoise_{name}"], found[f"gain_{name}"], latch) for name in ("s", "u")}
    return {"noise_v": max(total.values()), "noise_sign_v": total["s"], "noise_magnitude_v": total["u"],
            "latch_noise_v": latch, "latch_sign_v": latch / found["gain_s"], "latch_magnitude_v": latch / found["gain_u"],
            "latch_window_s": found["latch_end"] - found["latch_start"]}


def echoed(log, names):
    return measure.echoed(log, names, "noise run", PulseError, positive=True)


def crossing_slope(t, v, settle):
    """Smallest rate of change at the zero crossings after the settling time, rising and falling."""
    keep = t >= settle
    t, v = t[keep], v[keep]
    rising = measure.crossings(t, v, 0.0, "rise")
    falling = measure.crossings(t, v, 0.0, "fall")
    if rising.size < 2 or falling.size < 2:
        raise PulseError("the clock receiver's input stage does not toggle")
    rates = np.gradient(v, t)
    return float(min(np.abs(np.interp(np.concatenate([rising, falling]), t, rates))))
