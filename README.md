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

Every figure below is from the schematic (hand-written SPICE with estimated wire loads), simulated in ngspice by `signoff sim` on the benches of `signoff/sildual.toml`. No layout exists. The lane ran with no mismatch, every trim at zero and reference code 16.

### Lane

Runs of the lane bench (`signoff sim signoff/sildual.toml lane --corner C`), 168 symbols (336 bits) of PRBS7 compared after settling, A and B together. The eye figures are taken at the latch clock edges referred back through the preamp's delay, over 144 symbols, and are the worst phase. A short run proves no low error rate.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| bit errors (A + B) | 0 | 0 | 0 | 2 (B) |
| symbols compared | ≥ 127 | 168 | 168 | 168 |
| sign eye height (mV) | ≥ 35 at slow | 75.0 | 93.9 | 62.2 |
| magnitude eye height (mV) | ≥ 35 at slow | 67.9 | 73.6 | 51.8 |
| magnitude eye width (UI) | ≥ 0.40 at slow | 0.810 | 0.802 | 0.782 |
| sampling instant from eye centre (UI) | ±0.15 | −0.008 | +0.054 | −0.047 |
| energy (pJ/bit) | ≤ 1.1 at typical | 0.199 | 0.180 | 0.214 |
| CPU time (s) | | 1774 | 1428 | 2252 |

The typical and fast figures come from the lane bench in a clean-clone run of `.ci/run` on this design, the slow figures from a `signoff sim` run of the same bench. The fast lane needed the second, finer transient operating point, which its CPU time includes. All three use the committed 2 ps time-step cap. An earlier typical run with a 1 ps cap gave 74.9 mV, 69.0 mV, 0.805 UI, −0.009 UI and 0.199 pJ/bit (2457 CPU s), so the cap moves the eyes by at most 1.1 mV and 0.005 UI at about 70 % of the CPU time.

The eye plot below is from the 1 ps typical run.

![eye at the comparator inputs, typical corner](doc/lane_eye_typical.png)

### Blocks

From the block benches (`signoff sim ... --corner typical,slow,fast`), one row each where the specification or the design review sets a limit.

| Bench | Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| driver | inner-to-outer level ratio at the far end | 0.30 to 0.36 | 0.340 | 0.354 | 0.340 |
| driver | levels +3 / +1 / −1 / −3 (mV) | | 177 / 60 / −60 / −178 | 144 / 51 / −51 / −145 | 204 / 69 / −69 / −204 |
| driver | common mode at the termination (V) | 0.40 vdd | 0.277 | 0.265 | 0.289 |
| driver | line with en low (mV) | ≤ 1 | 0.008 | 0.007 | 0.008 |
| driver | supply current (mA) | | 1.30 | 1.28 | 1.30 |
| preamp | gain | 2 to 3 | 2.24 | 2.10 | 2.04 |
| preamp | bandwidth (GHz) | | 6.9 | 7.2 | 7.3 |
| preamp | gm at ±180 mV over gm at zero | ≥ 0.8 | 0.98 | 0.89 | 1.01 |
| preamp | tail voltage (V) | ≥ 0.1 | 0.137 | 0.129 | 0.161 |
| preamp | trim step, no mismatch (mV) | ≤ 3 | 1.28 | 1.04 | 1.61 |
| preamp | trim range, no mismatch (mV) | ≥ 45 | 73.6 | 59.4 | 92.6 |
| comparator | decisions at 4 GHz all right | 1 | 1 | 1 | 1 |
| comparator | clock to q, 2 mV in (ps) | | 45 | 67 | 32 |
| clocks | clkrep less clkbuf delay (ps) | ±5 | +1.4 | −1.9 | +2.2 |
| clocks | ck duty (%) | | 50.3 | 49.8 | 50.1 |
| refladder | reference at code 0 / 16 / 31 (mV) | code 0 ≤ 1 | 0.04 / 119 / 227 | 0.55 / 101 / 193 | 0.01 / 139 / 263 |
| clkdiv2 | divides and resets cleanly | 1 | 1 | 1 | 1 |
| serialiser | order of the serial stream | 1 | 1 | 1 | 1 |
| serialiser | narrowest symbol at its output (UI) | ≥ 0.9 | 0.972 | 0.961 | 0.978 |

The channel model gives 1.98 dB of differential loss at 4 GHz and 39 ps of delay; its netlist agrees with the analytic model within 0.015 dB to 16 GHz (`tests/test_channel.py`).

![channel loss and crosstalk](doc/channel_loss.png)

Mismatch, the model, the logic and the flow are not built yet; `signoff/pending` lists them with every other open item.

## Set-up and use

Two commands do all the set-up on a fresh machine with the ASAP7 kit, ngspice and `signoff` installed:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, runs the whole transistor lane at the typical corner and prints its results table |
| `make test` | installs the Python packages and runs the tests |

Other targets:

| Command | What it does |
|---|---|
| `make signoff` | the whole sign-off, as CI runs it |
| `make bench BENCH=mismatch CORNER=slow` | one bench at one corner |
| `make logic` | the logic bench (cocotb and the Icarus reset test) |
| `make crossings` | every block bench at the crossed corners, outside CI; writes doc/crossings.csv |
| `make cases` | regenerates the training cases in tests/cases/ (the typical one from the model bench) |
| `make plots` | regenerates doc/training_trace.png and doc/margin_scan.png from the model run that `make cases` leaves |
| `make channel` | regenerates the channel netlist |

The logic bench needs Icarus Verilog (iverilog, vvp) and cocotb, which requirements.txt installs; the synthesis test needs Yosys with read_slang.

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges every figure against the limits of the specification in `signoff/sildual.limits.toml`, an exact copy of the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off. Every row, bench, cell and fault that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list.

## Contents

| Path | What it holds |
|---|---|
| circuits/ | one hand-written subcircuit a leaf, and the levels tx, rx and comparator that only wire leaves |
| channel/ | the package channel model, its generator and its netlist (generated) |
| benches/ | block benches (ngspice decks) |
| rtl/ | the logic of eight pairs, one SystemVerilog module a file (TX die top tx_top, RX die top rx_top) |
| sildual/ | the command benches (lane, model, mismatch, logic), the model's equations (model.py), its transistor decks (pulses.py), the comparator mismatch and characterisation (offsets.py, comparators.py), the training run of the RTL (train.py), the crossed-corner sweep (crossings.py) and the measurement code (measure.py) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; logic/ holds the cocotb bench and the Icarus reset test, cases/ inputs the project wrote, faults/ the planted faults |
| doc/ | design review, design failures, crossed corners, plots |
