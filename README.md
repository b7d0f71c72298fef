# sildual

sildual is a die-to-die lane IP for chiplets on an organic package. One differential pair carries two bits a symbol at 8 GBd (16 Gb/s) by sign-magnitude dual-level signalling: bit A sets the polarity of the current in the 100 Ω termination and bit B switches extra PMOS and NMOS current sources in or out, giving ±60 and ±180 mV (Gray-coded PAM4). A 4 GHz half-rate clock is forwarded on a second pair through the same cells as the data. The circuits are hand-written SPICE on the ASAP7 predictive FinFET models (nmos_lvt, pmos_lvt) at 0.7 V ±5%, from −20 to 105 °C. The technique follows the dual-level LVDS driver with current-source switching of the paper "Low Power Dual-Level LVDS Technique using Current Source Switching" (translated title), section II.2.

```
 TX die                                          package                    RX die
 dA[3:0] -> serialiser A -+                                        +-> comparator S  (phase 0, 1)
 dB[3:0] -> serialiser B -+-> driver -> pad ==== channel ==== pad -+-> comparator D1 (phase 0, 1) -> deserialiser -> qA[3:0], qB[3:0]
 ckI, ckIb -> clkrep -> clktrim (code 32) -> ck4   aggressor ||    termination -> comparator D2 (phase 0, 1)                 ^  ck2rx
 ck4 -> clkdiv2 -> ck2tx                                                                                                     |
 ckQ, ckQb -> serialiser (1010) -> driver -> pad ==== channel ==== pad - termination - preamp - clkbuf - clktrim -> ck, ckb -+- clkdiv2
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

Every transistor figure below is from the schematic (hand-written SPICE with estimated wire loads), simulated in ngspice. The lane, model, clocks and clktrim figures come from `signoff sim signoff/sildual.toml clktrim clocks model lane --corner C` at each corner on commit f0b6486 with the bench's data timing of commit 5028436 (the design as committed, but for the phase search's retry at the largest step and its longer time-out, which no pair of these runs reached), on a machine shared with the project's other runs. The other block figures come from the clean-clone CI run of commit 3d4bbbf, whose circuits are the same. Model figures come from the Python peak-distortion model fed by schematic benches at the same corner. The analog blocks have no layout.

### Lane

The lane bench (`signoff sim signoff/sildual.toml lane --corner C`) first runs everything that the model bench runs at that corner, including the RTL of eight pairs trained on the model, and then the whole transistor lane of pair 0 with mismatch seed 1 on its six comparators and clock preamp, the trims, reference code and sampling-phase code that the logic found, and 168 symbols (336 bits) of PRBS7 compared after settling, A and B together. The eye figures are taken at the latch clock edges referred back through the preamp's delay and are the worst phase. A short run proves no low error rate.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| bit errors (A + B), transistors | 0 | 0 | 0 | 0 |
| symbols compared | ≥ 127 | 168 | 168 | 168 |
| sign eye height (mV), transistors | ≥ 35 at slow | 77.7 | 95.0 | 56.0 |
| magnitude eye height (mV), transistors | ≥ 35 at slow | 67.3 | 79.9 | 39.8 |
| magnitude eye width (UI), transistors | ≥ 0.40 at slow | 0.771 | 0.754 | 0.717 |
| sampling instant from eye centre (UI) | ±0.15 | +0.079 | +0.113 | -0.037 |
| energy (pJ/bit), transistors | ≤ 1.1 at typical | 0.220 | 0.203 | 0.237 |
| magnitude eye on the same symbols, model (mV) | | 72.9 | 84.0 | 42.9 |
| model against transistors (%) | ≤ 20 | 8.2 | 5.2 | 8.0 |
| transistor lane CPU time (s) | | 2323 | 2266 | 2516 |

The sign and magnitude eyes at typical are 7 and 11 mV lower than in the CI run of commit 3d4bbbf, whose bench data changed within 15 ps of the transmitter's ck2 edge (doc/failures.rst, "Bench data racing the transmitter's ck2 at fast"). The data now start 155 ps later in the run; the cause of the lower eyes was not traced.

![eye at the comparator inputs, typical corner, trained lane](doc/lane_eye_typical.png)

### Model and training

From the model bench (`python3 -m sildual.modelbench`): pulse responses of the transistor transmitter (clocks, flip-flops, serialiser and driver, run as in the lane) through pads, channel and termination to the comparator inputs, with the aggressor's pulse, comparator noise from `.noise` and clock jitter from the clock receiver's `.noise`, the comparators of eight pairs (seeds 1 to 8) characterised at the corner, and the RTL of eight pairs trained on the model in Icarus. The margin at 1e-12 is an estimate that assumes the noise and jitter beside it and proves no error rate.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| word clocks from reset to mission, eight pairs | ≤ 4096 | 2163 | 2765 | 2709 |
| sampling-phase codes found, eight pairs | | 34 to 38 | 36 to 41 | 31 to 40 |
| trained instant less magnitude eye centre, worst pair (UI) | | +0.082 | +0.118 | +0.106 |
| sign eye, worst case (mV) | | 55.6 | 78.0 | 26.8 |
| magnitude eye, worst case (mV) | | 57.3 | 74.7 | 19.5 |
| magnitude eye width (UI) | | 0.737 | 0.781 | 0.480 |
| comparator noise, input-referred (mV rms) | | 6.51 | 6.46 | 7.49 |
| clock jitter (ps rms) | | 1.49 | 2.05 | 1.38 |
| magnitude margin at 1e-12, estimate (mV) | ≥ 15, stretch | -20.7 | -9.7 | -46.1 |

At fast the training passes with the fixed noise seed (7) of the behavioural lane but not with every seed: on the same case with seeds 1 to 5, seed 4 flags a pair after two failed final checks and seed 2 needs a retry (Icarus runs outside the repository; training-fast-margin in `signoff/pending`).

![worst-case eye against sampling instant, model, typical](doc/margin_scan.png)

![trim and reference codes of pair 0 during training, RTL on the model's typical case](doc/training_trace.png)

### Mismatch

From the mismatch bench (`python3 -m sildual.mismatch`): seeds 1 to 8, each a pair of six comparators with every preamp and latch device given a threshold shift of 3.33 mV/√nfin sigma (delvtrand, drawn from the seed and the device's path, so the model and the lane carry the same shifts). Trims are found by the same successive approximation as the RTL, at reference code 0 and at code 16.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| raw offset sigma (mV) | 10 to 12 at typical | 11.07 | 8.36 | 14.51 |
| worst offset after trim (mV) | ≤ 10 | 1.42 | 1.12 | 2.13 |
| largest trim step (mV) | ≤ 3 | 2.02 | 1.61 | 2.47 |
| trim range, smaller side (mV) | ≥ 45 | 66.1 | 51.0 | 80.2 |
| offset trimmed at one temperature extreme, used at the other (mV) | ≤ 10 | 3.23 | 4.63 | 3.44 |
| clock receiver duty error, worst seed (ps) | | 0.98 | 0.93 | 1.84 |

### Logic

The logic bench (`python3 -m sildual.logic`) runs 33 cocotb cases of eight pairs on a behavioural lane in Icarus, closed around the model's typical case (`tests/cases/training_typical.json`: comparators from the mismatch characterisation, 6.5 mV rms comparator noise and the cursors over the sampling instant), and a reset test in Icarus. In the CI run of commit 3d4bbbf it ran 33 cases with 0 failures and 0 unknown outputs, and after the search's larger steps the 33 cases gave 0 failures again (signoff sim of the logic bench), with window_wider_than_sweep now checking that every pair either trains unflagged or is flagged after its retry. With the logic resized (narrower counts, shared finishing arithmetic in the reference search, synchronous resets), signoff sim of the logic bench again gave 33 cases with 0 failures and 0 unknown outputs.

Training runs offset calibration, the lock wait, the phase search, the reference search and the final check. The phase search sweeps each pair's sampling-phase code twice, with both sign thresholds 8 trim codes above and then below their calibrated codes, coarse in steps of four codes and then code by code at each window edge, and keeps the mean of the eight edges. A window that touches code 0 or 63 is measured again at twice and then three times the step, where it is narrower. A window that still touches an end, or a phase without a window, sets the pair's phase flag, sends it back to the lock wait once and then flags it; a retry after a window that touched an end at every step starts at the largest step. The search time-out, both searches together, is 3,328 word clocks. The host reads each pair's phase code and phase flag in its status register.

| Pair status (0x010 + pair), bits | Field |
|---|---|
| 2:0 | state: idle, calibrate, lock, search, check, mission, align, fail |
| 3 | both PRBS checkers locked |
| 4 | a time-out fired |
| 5 | training returned to the lock wait once |
| 6 | phase and reference search valid |
| 7 | fail flag |
| 13:8 | calibration flags of s0, s1, u0, u1, l0, l1 |
| 14, 15 | marker found, word aligned |
| 19:16 | word shift |
| 24:20 | reference code |
| 30:25 | sampling-phase code |
| 31 | phase flag |

Each PRBS checker counts the wrong bits of each slot in its own register, at 0x100 + 32 × pair + 16 × bit + slot (bit 0 for A, 1 for B). A count is 4 bits wide (bits 3:0), saturates at 15, and is cleared by bit 2 of the control register and by every reseed of the checkers.

Mapped to the ASAP7 RVT cells of the TT NLDM libraries (read_slang, synth with the design flattened, dfflibmap and abc), rx_top of eight pairs takes 65,803 cells, 9,329 of them flip-flops, and tx_top 2,412 cells with 655 flip-flops. With the hierarchy kept, the largest blocks of a pair are the reference search (3,515 cells), the two PRBS checkers (1,164 together) and the phase search (1,055), and the register block takes 1,927. Registers take a synchronous reset, except the reset synchronisers, the divider, the clock monitors, the sequencer's state machine (the time-outs on clk_cfg read its state) and the outputs to the analog blocks and the received data, which must be defined from the assertion of reset while the divider holds the word clock.

### Blocks

From the block benches in the same CI run, one row each where the specification or the design review sets a limit.

| Bench | Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| driver | inner-to-outer level ratio at the far end | 0.30 to 0.36 | 0.338 | 0.347 | 0.340 |
| driver | levels +3 / +1 / −1 / −3 (mV) | | 178 / 60 / -60 / -178 | 147 / 51 / -51 / -148 | 205 / 70 / -69 / -204 |
| driver | common mode at the termination (V) | 0.40 vdd | 0.277 | 0.265 | 0.289 |
| driver | line with en low (mV) | ≤ 1 | 0.007 | 0.006 | 0.007 |
| driver | supply current (mA) | | 1.31 | 1.30 | 1.31 |
| preamp | gain | 2 to 3 | 2.24 | 2.10 | 2.04 |
| preamp | bandwidth (GHz) | | 6.9 | 7.2 | 7.3 |
| preamp | gm at ±180 mV over gm at zero | ≥ 0.8 | 0.98 | 0.89 | 1.01 |
| preamp | tail voltage (V) | ≥ 0.1 | 0.137 | 0.129 | 0.161 |
| preamp | trim step, no mismatch (mV) | | 1.55 | 1.16 | 1.99 |
| preamp | trim range, no mismatch (mV) | | 90.0 | 66.4 | 114.7 |
| comparator | decisions at 4 GHz all right | 1 | 1 | 1 | 1 |
| comparator | clock to q, 2 mV in (ps) | | 45 | 67 | 32 |
| clocks | clkrep and its trim less clkbuf and its trim, both at mid code (ps) | ±5 | +1.2 | -2.0 | +2.3 |
| clocks | ck duty (%) | | 49.9 | 50.3 | 49.8 |
| clktrim | largest step between adjacent codes (ps) | ≤ 3.75 | 2.24 | 2.23 | 2.05 |
| clktrim | half ranges below / above mid code (ps) | ≥ 45 | 60.1 / 52.7 | 57.7 / 48.9 | 57.3 / 51.0 |
| clktrim | delay rises with every code | 1 | 1 | 1 | 1 |
| clktrim | receive clock path delay at mid code (ps) | | 155.8 | 170.4 | 146.9 |
| refladder | reference at code 0 / 16 / 31 (mV) | code 0 ≤ 1 | 0.00 / 119 / 227 | 0.00 / 101 / 193 | 0.00 / 139 / 263 |
| clkdiv2 | divides and resets cleanly | 1 | 1 | 1 | 1 |
| serialiser | order of the serial stream | 1 | 1 | 1 | 1 |
| serialiser | narrowest symbol at its output (UI) | ≥ 0.9 | 0.972 | 0.961 | 0.978 |
| serialiser | setup of its capture latch before ck2 falls (ps) | | 22.7 | 30.8 | 16.2 |
| deserialiser | order and decode, modes | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| deserialiser | ck2 to output, max (ps) | | 16.2 | 22.3 | 12.5 |
| deserialiser | margin before and after the logic's capture (ps) | | 237 / 261 | 232 / 265 | 240 / 259 |

The channel model gives 1.98 dB of differential loss at 4 GHz and 39 ps of delay; its netlist agrees with the analytic model within 0.015 dB to 16 GHz (`tests/test_channel.py`).

![channel loss and crosstalk](doc/channel_loss.png)

The crossed corners (slow and cold, fast and hot at low supply, passives against transistors) are in doc/crossings.rst, the lane with its two dies at opposite corners in doc/crossed_dies.rst, and every row with its wire loads doubled in doc/wire_loads.rst. `signoff/pending` lists every open item.

### Flow

The flow bench (`flow/run`, also `make flow`) takes the RTL of both dies (tx_top and rx_top, eight pairs) through the kit's stock OpenROAD flow for ASAP7 (ORFS) to routed blocks, the two dies side by side. Synthesis maps at the slow corner, and the flow repairs timing at the slow and fast corners together. OpenROAD then times each routed die with extracted parasitics, one corner a session, with a 5 % derate (0.95 early, 1.05 late), and the bench prints the worst slacks of both dies at both corners and the violations left by the detailed router. A die whose placed setup slack is below −1,000 ps stops after placement, with no routing figure, so a badly broken constraint fails the bench in a few minutes.

The figures below come from `signoff sim signoff/sildual.toml flow --corner typical` on commit fcd7424 with NUM_CORES = 3. The transmitter's die was routed. The receiver's die (eight pairs after the resizing, 80,049 cells from synthesis) was placed at −411.5 ps setup slack at the slow corner, its worst path being the reference search's finishing arithmetic in the word clock domain (about 2.4 ns at 0.63 V and 100 °C against the word clock's 2 ns). The repair after its clock tree took 25 minutes (2,427 s user and 1,125 s system CPU) and brought setup to +3.1 ps on estimated wires, with 1,887 hold buffers, but left a hold miss of −206.6 ps at clocks.word_reset[0], where ck2_rst enters the word clock's reset synchroniser and the receiver's word clock tree is much later than its ck2 tree. The run then reached the bench's 40-minute limit in global routing, so the receiver has no routed figures and the bench gave none.

| Figure | Limit | TX die, routed | RX die, placed |
|---|---|---|---|
| setup slack, slow / fast corner (ps) | ≥ 0 | 68.89 / 148.17 | −411.53 / 147.24 |
| hold slack, slow / fast corner (ps) | ≥ 0 | 1.64 / 2.87 | 63.54 / 29.07 |
| violations after detailed routing | 0 | 0 | |
| cells | | 2,919 | 78,039 |
| cell area (µm²) | | 467.08 | 9,892.06 |

The faulted run of the layout fault (tests/faults/flow_ck2_period.patch, ck2's period typed as 250 ps in both dies' constraints) took 746 s of wall time and 1,256 CPU s with NUM_CORES = 2. The receiver's die stopped after placement at −1,422.1 ps, and the transmitter's die was routed at −83.22 ps setup and −65.07 ps hold, so flow_setup and flow_hold missed and flow_routing had no figure. Until the clean run meets flow_setup, the fault is not a catch.

| Clock | Defined on | Period (ps) |
|---|---|---|
| ck2 | port ck2 | 500 |
| word_clk | the inverter after the word clock's register in die_clocks | 2000, ck2 divided by four |
| clk_cfg | port clk_cfg, asynchronous to the other two | 8000 |

| Interface | Edges | Delay (ps) | From |
|---|---|---|---|
| TX d_a, d_b to the serialiser | launched on ck2 rising, captured on ck2 falling | setup 30.8 | serialiser bench, slow corner (16.2 at fast) |
| RX q_a, q_b from the deserialiser | launched on ck2 rising, captured on ck2 falling | 22.3 longest, 10.7 shortest | deserialiser bench, clock to output at the slow and the fast corner |

The interface delays count from the mean arrival of ck2 at the logic's registers, so the serialiser and the deserialiser must receive ck2 with the delay of the logic's clock tree. The host's ports count from the word clock's mean arrival in the same way, and the register port from clk_cfg with 2 ns each side. Every crossing between clk_cfg and the other clocks passes a synchroniser or carries a value that is static while read, so clk_cfg is an asynchronous group of its own.

The word clock has a register of its own in die_clocks, in step with divider[1], so that its net drives clock pins only (the tree builder had built a tree on the divider's count logic). During the flow the port buffer on word_clk is removed before the tree is built, the word clock's inverter is kept whole and sized up, and the word clock's register takes ck2 from the port, ahead of the ck2 tree, so that its own delay overlaps the tree's. Without that the word clock reached its registers about 0.37 ns after ck2 at the slow corner and the words missed the serialiser's load one ck2 cycle later.

![routed logic of the transmitter's die, metal 2 to 6](doc/routed_logic.png)

### CPU time

Seconds of each bench run in the CI run of commit 3d4bbbf (8 cores, with other runs of the project beside it), from the start of its run to its last file, each run one ngspice thread. The model, lane, mismatch and clktrim benches of one signoff run share the ngspice runs that they have in common at a corner, kept under the run's output folder by the deck's text and the content of the files it includes, so a waiting bench's time is not CPU time. The lane at fast stopped at its operating point after 978 s; a full lane there costs about as much as at typical.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| clkdiv2 | 72 | 72 | 77 |
| clktrim | 207 | 245 | 166 |
| clocks | 87 | 82 | 88 |
| comparator | 28 | 30 | 27 |
| deserialiser | 153 | 145 | 148 |
| driver | 187 | 186 | 189 |
| lane | 2683 | 2600 | 978, stopped |
| logic | 302 | no corner | no corner |
| mismatch | 724 | 757 | 584 |
| model | 736 | 702 | 363 |
| preamp | 111 | 109 | 124 |
| refladder | 16 | 16 | 16 |
| serialiser | 49 | 48 | 55 |

The spec group took 2,694 s of wall time. The transistor lane alone cost 1,743 and 1,692 CPU s at typical and slow, about 5.1 CPU s a bit, more than before the trim (lane-cost in `signoff/pending`). In the signoff sim runs of the lane table above, made with up to fourteen ngspice runs on the eight cores, it cost 2,323, 2,266 and 2,516 CPU s at typical, slow and fast.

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
| `make crossed` | the lane with the transmitter's die and the receiver's at opposite corners, outside CI; writes doc/crossed_dies.csv |
| `make wireloads` | every bench with a corner at the three corners with every wire load doubled, outside CI; writes doc/wire_loads.csv |
| `make wireloads-doc ESTIMATED=folder ESTIMATED_RUN="..."` | writes doc/wire_loads.rst from doc/wire_loads.csv and a signoff run at the estimated loads |
| `make cases` | regenerates the training cases in tests/cases/ (the typical one from the model bench) |
| `make plots` | regenerates doc/training_trace.png and doc/margin_scan.png from the model run that `make cases` leaves |
| `make channel` | regenerates the channel netlist |
| `make flow` | both dies' logic through the kit's stock OpenROAD flow (`flow/run`), in build/flow; prints the flow bench's figures |
| `make routed-plot` | regenerates doc/routed_logic.png from the GDS that `make flow` leaves |

The logic bench needs Icarus Verilog (iverilog, vvp) and cocotb, which requirements.txt installs; the synthesis test needs Yosys with read_slang.

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges every figure against the limits of the specification in `signoff/sildual.limits.toml`, an exact copy of the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off. Every row, bench, cell and fault that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list.

## Contents

| Path | What it holds |
|---|---|
| circuits/ | one hand-written subcircuit a leaf, and the levels tx, rx and comparator that only wire leaves |
| channel/ | the package channel model, its generator and its netlist (generated) |
| benches/ | block benches (ngspice decks) |
| flow/ | the stock ORFS flow's configuration for each die (tx.mk, rx.mk and common.mk), their constraints (tx.sdc, rx.sdc), the scripts that the flow runs around the clock tree, the timing script of the placed and routed dies, and `flow/run`, which runs both dies and prints the flow bench's figures |
| rtl/ | the logic of eight pairs, one SystemVerilog module a file (TX die top tx_top, RX die top rx_top) |
| sildual/ | the command benches (lane, model, mismatch, logic), the model's equations (model.py), its transistor decks (pulses.py), the transmitter's bench stimulus that the lane and the pulse decks share (transmitter.py), the ngspice runner that lets benches of one run share their common decks (spice.py), the comparator mismatch and characterisation (offsets.py, comparators.py), the training run of the RTL (train.py), the crossed-corner and wire-load sweeps (crossings.py, wireloads.py), the sampling-phase trim's table (phasetrim.py), the flow bench's figures from OpenROAD's reports (flow.py), the transmitter's die at another corner and its lane runs (dies.py, crossed.py) and the measurement code (measure.py) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; logic/ holds the cocotb bench and the Icarus reset test, cases/ inputs the project wrote, faults/ the planted faults |
| doc/ | design review, design failures, crossed corners, crossed dies, wire-load report and its generator, plots, the routed logic's picture and its generator |
