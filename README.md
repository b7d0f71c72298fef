# sildual

sildual is a die-to-die lane IP for chiplets on an organic package. One differential pair carries two bits a symbol at 8 GBd (16 Gb/s) by sign-magnitude dual-level signalling: bit A sets the polarity of the current in the 100 Ω termination and bit B switches extra PMOS and NMOS current sources in or out, giving ±60 and ±180 mV (Gray-coded PAM4). A 4 GHz half-rate clock is forwarded on a second pair through the same cells as the data. The circuits are hand-written SPICE on the ASAP7 predictive FinFET models (nmos_lvt, pmos_lvt) at 0.7 V ±5%, from −20 to 105 °C. The technique follows the dual-level LVDS driver with current-source switching of the paper "Low Power Dual-Level LVDS Technique using Current Source Switching" (translated title), section II.2.

```
 TX die                                          package                    RX die
 dA[3:0] -> serialiser A -+                                        +-> comparator S  (phase 0, 1)
 dB[3:0] -> serialiser B -+-> driver -> pad ==== channel ==== pad -+-> comparator D1 (phase 0, 1) -> deserialiser -> qA[3:0], qB[3:0]
 ckI, ckIb -> clkrep -> ck4, clkdiv2 -> ck2tx   aggressor ||    termination -> comparator D2 (phase 0, 1)         ^  ck2rx
 ckQ, ckQb -> serialiser (1010) -> driver -> pad ==== channel ==== pad - termination - preamp - clkbuf -> ck, ckb -+- clkdiv2
 iref -> bias                                                   refladder -> vrefp, vrefn          iref -> bias
```

| Level | A | B | Differential current | At the termination |
|---|---|---|---|---|
| +3 | 1 | 1 | +(I0 + I1) | +180 mV |
| +1 | 1 | 0 | +I0 | +60 mV |
| −1 | 0 | 0 | −I0 | −60 mV |
| −3 | 0 | 1 | −(I0 + I1) | −180 mV |

The receiver takes A from the sign of the line with a StrongARM comparator. It takes B from two magnitude decisions against a differential reference, D1 = (V > +Vref) and D2 = (V > −Vref), made by voltage-difference preamps into StrongARM latches, with B = XNOR(D1, D2). Each phase of the forwarded clock has its own three comparators.

## Results

RESULTS

## Set-up and use

Two commands do all the set-up on a fresh machine with the ASAP7 kit, ngspice and `signoff` installed:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, runs the whole transistor lane at the typical corner and prints its results table |
| `make test` | installs the Python packages and runs the tests |

Other targets: `make signoff` runs the whole sign-off, `make bench BENCH=driver CORNER=slow` runs one block bench at one corner, and `make channel` regenerates the channel netlist.

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges every figure against the limits of the specification in `signoff/sildual.limits.toml`, an exact copy of the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off. Every row, bench, cell and fault that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list.

## Contents

| Path | What it holds |
|---|---|
| circuits/ | one hand-written subcircuit a leaf, and the levels tx, rx and comparator that only wire leaves |
| channel/ | the package channel model, its generator and its netlist (generated) |
| benches/ | block benches (ngspice decks); behavioural/ holds stand-ins used only while closing the lane |
| sildual/ | the lane bench (lane.py) and its measurement code (measure.py) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; cases/ holds inputs the project wrote, faults/ the planted faults |
| doc/ | design review, design failures, plots |
