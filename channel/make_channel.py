"""Package channel model: RLGC ladder generator, analytic S-parameters and ngspice runs."""

import argparse
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import nnls

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "channel.sp"

MU0 = 4e-7 * math.pi
C0 = 299792458.0

# physical parameters
LENGTH = 6e-3                 # m
SEGMENTS = 40                 # ladder sections, about 0.95 ps each
Z_ODD = 50.0                  # ohm, high-frequency odd-mode impedance of each pair
ER_ODD = 3.5                  # effective permittivity of the odd mode at F_REF
TAN_DELTA = 0.012             # loss tangent of the build-up film at F_REF
F_REF = 4e9                   # Hz
DS_DECADES = (4.0, 12.0)      # Djordjevic-Sarkar pole range, log10(Hz)
RHO_CU = 1.72e-8              # ohm m, plated copper
WIDTH = 2.2e-6                # m, trace width
THICKNESS = 2.0e-6            # m, trace thickness
ROUGHNESS = 1.1               # skin-effect loss factor for plating roughness and crowding
K_PAIR_L = 0.12               # inductive coupling inside a pair
K_PAIR_C = 0.10               # capacitive coupling inside a pair
K_GAP_L = 0.12                # inductive coupling an to dp across the pair gap
K_GAP_C = 0.09                # capacitive coupling an to dp across the pair gap
Z_PORT = 50.0                 # ohm, single-ended reference of every port

# conductors in a row across the layer, aggressor pair beside the victim pair
CONDUCTORS = ("ap", "an", "dp", "dn")
SKIN_POLES = np.logspace(9.0, 12.3, 6)      # Hz, series R||L sections
DIELECTRIC_POLES = np.logspace(7.5, 12.0, 5)  # Hz, shunt R-C branches
FIT_BAND = np.logspace(7.0, 11.7, 240)      # Hz


class ChannelSimError(RuntimeError):
    """An ngspice run of the channel failed or left unusable output."""


# per-unit-length model

def coupling_matrix(k_pair, k_gap):
    """Normalised coupling of the row ap an dp dn (nearest neighbours only)."""
    k = np.eye(4)
    for i, j, value in ((0, 1, k_pair), (1, 2, k_gap), (2, 3, k_pair)):
        k[i, j] = k[j, i] = value
    return k


def line_matrices():
    """External inductance and Maxwell capacitance per metre at F_REF."""
    l_odd = Z_ODD * math.sqrt(ER_ODD) / C0
    c_odd = math.sqrt(ER_ODD) / (C0 * Z_ODD)
    l_self = l_odd / (1.0 - K_PAIR_L)
    c_self = c_odd / (1.0 + K_PAIR_C)
    inductance = l_self * coupling_matrix(K_PAIR_L, K_GAP_L)
    capacitance = c_self * (2.0 * np.eye(4) - coupling_matrix(K_PAIR_C, K_GAP_C))
    return inductance, capacitance


def dc_resistance():
    return RHO_CU / (WIDTH * THICKNESS)


def skin_corner():
    """Frequency where the skin-effect asymptote meets Rdc (Hz).

    Rdc*sqrt(1 + jf/fc) tends to (1+j)*Rs(f)*ROUGHNESS/perimeter at high f.
    """
    perimeter = 2.0 * (WIDTH + THICKNESS)
    return dc_resistance() ** 2 * perimeter ** 2 / (2.0 * math.pi * MU0 * RHO_CU * ROUGHNESS ** 2)


def internal_impedance(f):
    """Series resistance and internal inductance per metre, Rdc*sqrt(1 + jf/fc)."""
    return dc_resistance() * np.sqrt(1.0 + 1j * np.asarray(f, float) / skin_corner())


def permittivity_ratio(f):
    """Djordjevic-Sarkar permittivity relative to its real part at F_REF."""
    m1, m2 = DS_DECADES
    w1, w2 = 2 * math.pi * 10 ** m1, 2 * math.pi * 10 ** m2
    scale = 1.0 / (math.log(10) * (m2 - m1))

    def shape(freq):
        w = 2 * math.pi * np.asarray(freq, float)
        return scale * np.log((w2 + 1j * w) / (w1 + 1j * w))

    ref = shape(F_REF)
    delta = TAN_DELTA / -ref.imag
    eps_inf = 1.0 - delta * ref.real
    return eps_inf + delta * shape(f)


def skin_sections():
    """Series R||L sections (ohm/m, henry/m) that approximate the skin term."""
    target = internal_impedance(FIT_BAND) - dc_resistance()
    basis = np.array([(1j * FIT_BAND / fk) / (1 + 1j * FIT_BAND / fk) for fk in SKIN_POLES]).T
    weight = 1.0 / np.abs(internal_impedance(FIT_BAND))
    a = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    b = np.concatenate([(target * weight).real, (target * weight).imag])
    r, _ = nnls(a, b)
    return [(rk, rk / (2 * math.pi * fk)) for rk, fk in zip(r, SKIN_POLES) if rk > 0]


def dielectric_branches():
    """Relative weights (constant term, [(weight, pole Hz)]) of the shunt Debye branches."""
    target = permittivity_ratio(FIT_BAND)
    columns = [np.ones_like(FIT_BAND, dtype=complex)]
    columns += [1.0 / (1 + 1j * FIT_BAND / fk) for fk in DIELECTRIC_POLES]
    basis = np.array(columns).T
    weight = 1.0 / np.abs(target)
    # weight the imaginary part up so the loss tangent is fitted, not just the permittivity
    a = np.vstack([(basis * weight[:, None]).real, 20 * (basis * weight[:, None]).imag])
    b = np.concatenate([(target * weight).real, 20 * (target * weight).imag])
    x, _ = nnls(a, b)
    return x[0], [(xk, fk) for xk, fk in zip(x[1:], DIELECTRIC_POLES) if xk > 0]


def rlgc(f, fitted=False):
    """Series impedance Z and shunt admittance Y per metre (4x4) at each frequency.

    fitted=False gives the continuous model, fitted=True the rational forms built
    into the ladder.
    """
    f = np.atleast_1d(np.asarray(f, float))
    inductance, capacitance = line_matrices()
    w = 2 * math.pi * f
    if fitted:
        zint = dc_resistance() + sum(r * (1j * w * l) / (r + 1j * w * l) for r, l in skin_sections())
        const, branches = dielectric_branches()
        eps = const + sum(a / (1 + 1j * f / fk) for a, fk in branches)
    else:
        zint = internal_impedance(f)
        eps = permittivity_ratio(f)
    eye = np.eye(4)
    z = zint[:, None, None] * eye + 1j * w[:, None, None] * inductance
    y = 1j * w[:, None, None] * eps[:, None, None] * capacitance
    return z, y


# analytic S-parameters

def chain_matrices(z, y):
    """exp([[0, -Z], [-Y, 0]] * LENGTH) for a stack of frequencies.

    Eigen-decomposition is used where the modes are well apart, expm near DC where
    the matrix is close to defective.
    """
    n = len(z)
    zero = np.zeros((n, 4, 4), complex)
    m = np.concatenate([np.concatenate([zero, -z], 2), np.concatenate([-y, zero], 2)], 1) * LENGTH
    values, vectors = np.linalg.eig(m)
    phi = vectors @ (np.exp(values)[:, :, None] * np.linalg.inv(vectors))
    close = np.abs(values).min(axis=1) < 1e-2
    for i in np.flatnonzero(close):
        phi[i] = expm(m[i])
    return phi


def s_parameters(f, fitted=False):
    """8-port S of the line (ports: ap an dp dn near end, then far end)."""
    z, y = rlgc(f, fitted)
    phi = chain_matrices(z, y)
    a, b, c, d = phi[:, :4, :4], phi[:, :4, 4:], phi[:, 4:, :4], phi[:, 4:, 4:]
    b_inv = np.linalg.inv(b)
    y_port = np.concatenate([np.concatenate([-b_inv @ a, b_inv], 2),
                             np.concatenate([d @ b_inv @ a - c, -d @ b_inv], 2)], 1)
    eye = np.eye(8)
    return np.linalg.solve(eye + Z_PORT * y_port, eye - Z_PORT * y_port)


def mixed_dd(s, to_pair, from_pair):
    """Differential-to-differential term between two port pairs of an 8-port S."""
    (op, on), (ip, in_) = to_pair, from_pair
    return 0.5 * (s[:, op, ip] - s[:, op, in_] - s[:, on, ip] + s[:, on, in_])


def differential_terms(s):
    """Sdd21 of the victim, and NEXT and FEXT from the aggressor into the victim."""
    victim_near, victim_far = (2, 3), (6, 7)
    aggressor_near = (0, 1)
    return {
        "sdd21": mixed_dd(s, victim_far, victim_near),
        "sdd11": mixed_dd(s, victim_near, victim_near),
        "next": mixed_dd(s, victim_near, aggressor_near),
        "fext": mixed_dd(s, victim_far, aggressor_near),
    }


def analytic_terms(f, fitted=False):
    return differential_terms(s_parameters(f, fitted))


def current_drive(f, pad=150e-15):
    """Victim driven by a differential current source, as the lane's driver does.

    Each pin carries its pad capacitance, the far end has 2 x 50 ohm to an AC-grounded
    centre tap and the aggressor ports see 50 ohm. Returns the transimpedances (ohm)
    to the termination and to the driver's pads.
    """
    f = np.atleast_1d(np.asarray(f, float))
    s = s_parameters(f)
    eye = np.eye(8)
    termination, driver_pads = [], []
    for fi, si in zip(f, s):
        y = np.linalg.solve((eye + si).T, (eye - si).T).T / Z_PORT
        y += np.diag(np.full(8, 2j * math.pi * fi * pad))
        for port in (0, 1, 4, 5, 6, 7):
            y[port, port] += 1 / Z_PORT
        current = np.zeros(8, complex)
        current[2], current[3] = 1, -1
        v = np.linalg.solve(y, current)
        termination.append(v[6] - v[7])
        driver_pads.append(v[2] - v[3])
    return np.array(termination), np.array(driver_pads)


def trapezoid_spectrum(f, width, ramp, start):
    """Spectrum of a unit trapezoid: 50% width, 0-100% ramp, first ramp starting at start."""
    centre = start + ramp / 2 + width / 2
    return width * np.sinc(f * width) * np.sinc(f * ramp) * np.exp(-2j * math.pi * f * centre)


def analytic_response(term, width, ramp, start, dt=0.25e-12, points=8192):
    """Time response of a differential term to a unit trapezoid (incident wave), by IFFT."""
    f = np.fft.rfftfreq(points, dt)
    terms = analytic_terms(f)
    spectrum = terms[term] * trapezoid_spectrum(f, width, ramp, start)
    t = np.arange(points) * dt
    return t, np.fft.irfft(spectrum / dt, points)


# netlist

def fmt(value):
    return f"{value:.6g}"


def netlist_text():
    inductance, capacitance = line_matrices()
    dz = LENGTH / SEGMENTS
    skin = skin_sections()
    const, branches = dielectric_branches()
    rdc = dc_resistance()
    delay = LENGTH * math.sqrt(ER_ODD) / C0

    def node(name, k):
        if k == 0:
            return f"{name}_in"
        if k == SEGMENTS:
            return f"{name}_out"
        return f"{name}{k}"

    lines = [
        "* generated by channel/make_channel.py; do not edit",
        "* coupled stripline across the layer: ap an dp dn, an beside dp",
        f"* {LENGTH * 1e3:g} mm, {SEGMENTS} sections, {delay * 1e12:.1f} ps lossless odd-mode delay",
        ".subckt channel dp_in dn_in ap_in an_in dp_out dn_out ap_out an_out ref",
    ]

    # mutual capacitances are shunt elements between conductors, with the same dielectric loss as to ref
    shunts = []
    for i, name in enumerate(CONDUCTORS):
        shunts.append((name, None, capacitance[i].sum()))
    for i, j in ((0, 1), (1, 2), (2, 3)):
        shunts.append((CONDUCTORS[i], CONDUCTORS[j], -capacitance[i, j]))

    for k in range(SEGMENTS + 1):
        share = 0.5 if k in (0, SEGMENTS) else 1.0
        lines.append(f"* node {k}")
        for a, b, cap in shunts:
            ca = cap * dz * share
            na = node(a, k)
            nb = node(b, k) if b else "ref"
            tag = f"{a}{k}" if b is None else f"{a}{b}{k}"
            lines.append(f"C{tag} {na} {nb} {fmt(ca * const)}")
            for m, (weight, fk) in enumerate(branches):
                cb = ca * weight
                rb = 1.0 / (2 * math.pi * fk * cb)
                mid = f"{tag}d{m}"
                lines.append(f"R{tag}d{m} {na} {mid} {fmt(rb)}")
                lines.append(f"C{tag}d{m} {mid} {nb} {fmt(cb)}")
        if k == SEGMENTS:
            break

        lines.append(f"* section {k + 1}")
        for i, name in enumerate(CONDUCTORS):
            start, end = node(name, k), node(name, k + 1)
            lines.append(f"L{name}{k} {start} {name}{k}x {fmt(inductance[i, i] * dz)}")
            previous = f"{name}{k}x"
            lines.append(f"R{name}{k} {previous} {name}{k}r {fmt(rdc * dz)}")
            previous = f"{name}{k}r"
            for m, (rs, ls) in enumerate(skin):
                following = end if m == len(skin) - 1 else f"{name}{k}s{m}"
                lines.append(f"R{name}{k}s{m} {previous} {following} {fmt(rs * dz)}")
                lines.append(f"L{name}{k}s{m} {previous} {following} {fmt(ls * dz)}")
                previous = following
        for i, j in ((0, 1), (1, 2), (2, 3)):
            a, b = CONDUCTORS[i], CONDUCTORS[j]
            lines.append(f"K{a}{b}{k} L{a}{k} L{b}{k} {fmt(inductance[i, j] / math.sqrt(inductance[i, i] * inductance[j, j]))}")

    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def write_netlist(path=NETLIST):
    Path(path).write_text(netlist_text())
    return Path(path)


# ngspice

def run_ngspice(deck, workdir, timeout=600):
    """Run a deck in batch mode in workdir, with a local one-thread .spiceinit; return the log text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    (workdir / "run.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise ChannelSimError("ngspice is not on PATH")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True,
                          text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (workdir / "run.log").write_text(log)
    if proc.returncode != 0:
        raise ChannelSimError(f"ngspice exited with {proc.returncode}, see {workdir / 'run.log'}")
    for marker in ("Error", "error:", "aborted", "Timestep too small", "singular matrix"):
        if marker in log:
            raise ChannelSimError(f"ngspice reported '{marker}', see {workdir / 'run.log'}")
    return log


def read_wrdata(path, columns, min_rows=2):
    """Read an ngspice wrdata file with a header line of vector names.

    Returns a dict of name -> array. Raises ChannelSimError on a missing file, a
    missing vector, a short or ragged table or a value that is not finite.
    """
    path = Path(path)
    if not path.is_file():
        raise ChannelSimError(f"ngspice output {path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ChannelSimError(f"ngspice output {path} is empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ChannelSimError(f"ngspice output {path} lacks {', '.join(missing)} (header: {' '.join(header)})")
    if len(rows) < min_rows:
        raise ChannelSimError(f"ngspice output {path} has {len(rows)} rows, expected at least {min_rows}")
    try:
        table = np.array([[float(x) for x in row] for row in rows])
    except ValueError as exc:
        raise ChannelSimError(f"ngspice output {path} holds a non-numeric value: {exc}") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ChannelSimError(f"ngspice output {path} has rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise ChannelSimError(f"ngspice output {path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in columns}


def port_terminations(prefix, node_names, drive=None):
    """50 ohm terminations of eight ports; drive maps a node to its source line."""
    lines = []
    for name in node_names:
        if drive and name in drive:
            lines.append(f"V{prefix}{name} {prefix}{name}s 0 {drive[name]}")
            lines.append(f"R{prefix}{name} {prefix}{name}s {prefix}{name} {Z_PORT}")
        else:
            lines.append(f"R{prefix}{name} {prefix}{name} 0 {Z_PORT}")
    return lines


PORT_NODES = ("dp_in", "dn_in", "ap_in", "an_in", "dp_out", "dn_out", "ap_out", "an_out")


def instance(prefix):
    return f"X{prefix} " + " ".join(prefix + n for n in PORT_NODES) + " 0 channel"


def ac_deck(netlist, f_start=0.1e9, f_stop=16e9, points=160):
    """Victim driven in copy v, aggressor driven in copy a; every port 50 ohm."""
    lines = ["channel ac", f".include {netlist}"]
    lines += port_terminations("v", PORT_NODES, {"dp_in": "dc 0 ac 1", "dn_in": "dc 0 ac 1 180"})
    lines.append(instance("v"))
    lines += port_terminations("a", PORT_NODES, {"ap_in": "dc 0 ac 1", "an_in": "dc 0 ac 1 180"})
    lines.append(instance("a"))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"ac lin {points} {f_start:g} {f_stop:g}",
        "let sdd21 = v(vdp_out) - v(vdn_out)",
        "let sdd11 = v(vdp_in) - v(vdn_in) - 1",
        "let next = v(adp_in) - v(adn_in)",
        "let fext = v(adp_out) - v(adn_out)",
        "let sdd21_re = real(sdd21)",
        "let sdd21_im = imag(sdd21)",
        "let sdd11_re = real(sdd11)",
        "let sdd11_im = imag(sdd11)",
        "let next_re = real(next)",
        "let next_im = imag(next)",
        "let fext_re = real(fext)",
        "let fext_im = imag(fext)",
        "let f = real(frequency)",
        "wrdata ac.txt f sdd21_re sdd21_im sdd11_re sdd11_im next_re next_im fext_re fext_im",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_ac(workdir, netlist=NETLIST, **kwargs):
    """Differential terms of the ladder from ngspice .ac (victim diff source of 2 V, so 1 V incident)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, workdir / "channel.sp")
    run_ngspice(ac_deck("channel.sp", **kwargs), workdir)
    names = ["f"] + [f"{t}_{p}" for t in ("sdd21", "sdd11", "next", "fext") for p in ("re", "im")]
    data = read_wrdata(workdir / "ac.txt", names)
    result = {"f": data["f"]}
    for term in ("sdd21", "sdd11", "next", "fext"):
        result[term] = data[f"{term}_re"] + 1j * data[f"{term}_im"]
    return result


def pulse_deck(netlist, width, ramp, start, stop, step):
    """Victim driven by +-1 V trapezoids through 50 ohm (1 V incident differential wave)."""
    def pwl(sign):
        points = [(0, 0), (start, 0), (start + ramp, sign), (start + width, sign),
                  (start + width + ramp, 0), (stop, 0)]
        return "pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"

    lines = ["channel pulse", f".include {netlist}"]
    lines += port_terminations("v", PORT_NODES, {"dp_in": pwl(1), "dn_in": pwl(-1)})
    lines.append(instance("v"))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "let vout = v(vdp_out) - v(vdn_out)",
        "let t = time",
        "wrdata tran.txt t vout",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_pulse(workdir, width=125e-12, ramp=15e-12, start=20e-12, stop=600e-12,
                   step=0.1e-12, netlist=NETLIST):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, workdir / "channel.sp")
    run_ngspice(pulse_deck("channel.sp", width, ramp, start, stop, step), workdir)
    data = read_wrdata(workdir / "tran.txt", ["t", "vout"], min_rows=100)
    return data["t"], data["vout"]


# figures

def db(x):
    return 20 * np.log10(np.abs(x))


def figures():
    """Design figures of the continuous model, as name -> value."""
    terms = analytic_terms([F_REF, 16e9])
    t, step_next = analytic_response("next", 1e-9, 20e-12, 20e-12)
    _, step_fext = analytic_response("fext", 1e-9, 20e-12, 20e-12)
    _, pulse = analytic_response("sdd21", 125e-12, 15e-12, 20e-12)
    inductance, capacitance = line_matrices()
    victim = [2, 3]
    l_pair = inductance[np.ix_(victim, victim)]
    c_pair = capacitance[np.ix_(victim, victim)]
    l_odd = l_pair[0, 0] - l_pair[0, 1]
    c_odd = c_pair[0, 0] - c_pair[0, 1]
    above = np.argmax(pulse > 0.5 * pulse.max())
    rise = np.interp(0.5 * pulse.max(), pulse[above - 1:above + 1], t[above - 1:above + 1])
    termination, driver_pads = current_drive([1e6, F_REF])
    return {
        "sdd21_4ghz_db": db(terms["sdd21"][0]),
        "sdd21_dc_db": db(analytic_terms([1e3])["sdd21"][0]),
        "current_drive_4ghz_db": db(termination[1] / termination[0]),
        "driver_pad_ohm_dc": abs(driver_pads[0]),
        "sdd21_16ghz_db": db(terms["sdd21"][1]),
        "next_4ghz_db": db(terms["next"][0]),
        "fext_4ghz_db": db(terms["fext"][0]),
        "next_step_peak_pct": 100 * np.abs(step_next[: len(t) // 2]).max(),
        "fext_step_peak_pct": 100 * np.abs(step_fext[: len(t) // 2]).max(),
        "zdiff_ohm": 2 * math.sqrt(l_odd / c_odd),
        "delay_ps": (rise - 20e-12 - 7.5e-12) * 1e12,
        "pulse_peak": pulse.max(),
        "rdc_ohm": dc_resistance() * LENGTH,
    }


def plot(path, workdir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ladder = simulate_ac(workdir)
    f = np.linspace(0.05e9, 16e9, 320)
    model = analytic_terms(f)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=80, sharex=True)
    top.plot(f / 1e9, db(model["sdd21"]), "C0", label="RLGC model")
    top.plot(ladder["f"] / 1e9, db(ladder["sdd21"]), "C1--", label="SPICE ladder")
    at4 = db(analytic_terms([F_REF])["sdd21"][0])
    top.plot([F_REF / 1e9], [at4], "ko")
    top.annotate(f"{at4:.2f} dB at 4 GHz", (F_REF / 1e9, at4), textcoords="offset points", xytext=(6, -14))
    top.set_ylabel("|Sdd21| (dB)")
    top.set_ylim(-4, 0)
    top.legend(fontsize=7, loc="lower left")
    for term, colour in (("next", "C2"), ("fext", "C3")):
        bottom.plot(f / 1e9, db(model[term]), colour, label=f"{term.upper()}, model")
        bottom.plot(ladder["f"] / 1e9, db(ladder[term]), colour, linestyle="--", label=f"{term.upper()}, ladder")
    bottom.set_ylabel("crosstalk (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylim(-70, -20)
    bottom.legend(fontsize=7, loc="lower right", ncol=2)
    for ax in (top, bottom):
        ax.grid(True, alpha=0.3)
        ax.set_xlim(0, 16)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(NETLIST), help="netlist to write")
    parser.add_argument("--plot", help="also plot |Sdd21|, NEXT and FEXT to this PNG")
    args = parser.parse_args(argv)

    write_netlist(args.out)
    for name, value in figures().items():
        print(f"{name} = {value:.4g}")
    if args.plot:
        with tempfile.TemporaryDirectory(prefix="channel_") as work:
            plot(args.plot, work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
