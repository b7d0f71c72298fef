import math

import numpy as np

UI = 125e-12
CK4 = 2 * UI
WORD = 4 * UI
RELEASE = 0.5e-9
DATA_START = 1.5e-9
CLOCK_RISE = 104.6e-12
# The transmitter's ck2 rises 0.318 and 0.371 ns after a ckI edge at fast and slow (clkrep, its phase trim at mid
# code and the divider, in the pulse decks), on one ckI edge of two depending on where reset meets the divider's
# synchroniser. The bench's data change a quarter of a ck2 period away from both candidates about the middle of
# that spread, so its flip-flops capture the same words whichever it is, 88 ps or more from either edge.
TX_CLOCK_DELAY = 0.355e-9
# The keepers and kit flip-flops leave the dc operating point unsolved, so it comes from a transient with the
# clocks at rest. After 12 ns the driver's common mode and bias filters were still settling at slow, and the -1
# level grew by 5 mV across the pulse bench's pulses; after 24 ns it holds within 0.3 mV. Its first step from
# rest diverged at the fast corner (iref_tx) at any step size until every node got 1 aF, under 1 % of a wire load.
# With the phase trims in both clock paths the lane's first step at fast failed again at 4 ps and passes at 3 ps.
OPTRAN = "optran 0 0 0 3p 24n 0"
CSHUNT = "1e-18"


def pwl(times, values):
    """A B-source expression through the points. A PWL source would make every corner a breakpoint, after which
    ngspice cuts the time step tenfold. The B-source's pwl goes on along its last segment, so a point at 1 s holds
    the last level."""
    pairs = ", ".join(f"{t:.6e},{v}" for t, v in zip(times, values))
    return f"pwl(time, {pairs}, 1,{values[-1]})"


def first_ck2_rise():
    """The first candidate ck2 rise of the transmitter at or after the data start."""
    delay = CLOCK_RISE + TX_CLOCK_DELAY
    return delay + CK4 * math.ceil((DATA_START - delay) / CK4)


def sources(vdd_name):
    """Bench clocks: 4 GHz quadrature through kit inverters on the bench supply."""
    lines = []
    # a tanh of a sine in place of a pulse, because every pulse corner is a breakpoint that cuts the time step.
    # Its edge is 13 ps, and its centre is 1.4 ps early because its slower start delayed the receiver's clock and
    # the line by that much against a 12 ps ramp. The second factor holds it low before its first edge.
    for name, rise in (("ckI", CLOCK_RISE), ("ckQ", CLOCK_RISE + UI / 2)):
        wave = (f"{{vdd}}*0.5*(1+tanh(6.6*sin({2 * np.pi / CK4:.9e}*(time-{rise:.6e}))))"
                f"*0.5*(1+tanh((time-{rise - UI / 2:.6e})/5e-12))")
        lines += [
            f"B{name}src {name}_s 0 V={wave}",
            f"X{name}1 0 {vdd_name} {name}_s {name}_n1 INVx2_ASAP7_75t_R",
            f"X{name}2 0 {vdd_name} {name}_n1 {name}b INVx4_ASAP7_75t_R",
            f"X{name}3 0 {vdd_name} {name}_n1 {name}_n2 INVx2_ASAP7_75t_R",
            f"X{name}4 0 {vdd_name} {name}_n2 {name} INVx4_ASAP7_75t_R",
        ]
    return lines
