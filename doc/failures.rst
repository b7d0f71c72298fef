Design failures
===============

Each entry is a failure met while building the lane, with its cause and the fix that is now in the design.

Channel
-------

The 2 dB loss forces a resistive line
   With 2.5 µm traces the loss at 4 GHz was 1.78 dB. Over 6 mm of copper, 2 dB at 4 GHz needs a trace of about 2.2 µm by 2 µm, so most of the loss is DC resistance (Sdd21 is −1.83 dB at DC). The model keeps the fine-line trace. Because the driver is a current source, the termination still sees 0 dB at DC and −1.84 dB at 4 GHz, but each driver pad sees 100 Ω plus twice 23.5 Ω, so the outer level swings ±132 mV a side at the transmitter instead of ±90 mV. The driver's headroom was checked with the channel in place.

One matrix exponential per frequency was too slow
   The analytic S-parameters took 77 s. A batched eigen-decomposition, with the exponential kept only near DC, takes 0.75 s.

Peak time of a flat-topped pulse
   The ladder and the FFT reference put the maximum of the pulse response 5 ps apart although the waveforms agreed within 1 %, because the top is flat to 0.1 % over 30 ps. The test compares the midpoint of the 50 % crossings, where the two agree within 0.1 ps, and a separate case shows that a shift of 5 ps still fails.

Driver and bias
---------------

Outer level squeezed by the channel's resistance
   The channel's 23.5 Ω a trace makes the transmitter pads swing 1.47 times the far-end voltage (±127 mV a side at typical for the outer level, against ±90 mV planned). The top node rose into the PMOS sources and the ratio reached 0.351 to 0.356. The PMOS sources are now cascoded and the top switches went from 320 to 640 fins.

Common mode lost at the slow corner
   A diode-loaded feedback amplifier let the common mode fall to 0.246 to 0.26 V, because the sinks are in triode near 0.1 V and the loop gain was about 1. A five-transistor amplifier now drives the sink master.

Slow tail on each level
   The far-end level is 50 Ω times the sum of source and sink current, so a slow common-mode loop left a 10 % tail over 2 ns after each change of B. 200 fF with a 20 kΩ series zero settle it in about 0.3 ns.

I0 moved with B
   Switching I1 kicked the cascode bias and the ib node and moved I0 by up to 9 %. The gate biases are now RC-filtered.

Outer level low after B rose
   The I1 bias filter (20 kΩ with 200 fF) recovered too slowly. It is now 2 kΩ, and the kick capacitors are sized so that the gate lands on its bias.

Level ratio at slow transistors with high resistance
   At ss, 0.665 V, 105 °C with rscale 1.15 and cscale 0.85 (a crossed corner) the ratio was 0.365. At the outer level the top pad sits at 0.40 V, the top switch took 49 mV of the 0.27 V left above it, and the I1 cascode left saturation, so both sources lost about 8 % of their current at the outer level only. The top switches went from 640 to 1,280 fins and their predrivers from 24 to 48 fins, and the ratio there is 0.357 (locked corners 0.338, 0.347 and 0.340).

Driver bench stalled at the cold slow crossing
   After the top switches went to 1,280 fins, the driver bench at ss, 0.665 V, −20 °C did not finish in 30 minutes. Under its 1 ps step cap Newton failed again and again and cut the step to a few femtoseconds, with gear as with trapezoidal integration, from 9.3 ns or from 17.5 ns depending on the solver's rounding. The bench now caps the step at 2 ps and uses KLU. It finishes in 149 CPU s, the figures at the locked corners moved by less than 0.00001 in level ratio and 0.01 mV, and each locked corner costs 149 to 174 CPU s instead of 363 to 475.

Driver level ratio at slow transistors with high resistance, back-terminated
   With the back-termination every device of the current path carries 2.47 times the current of the driver without one, at the same near-end swing. At the slow_fast_passives crossing (ss, 0.665 V, 105 °C, rscale 1.15, cscale 0.85) the ratio is 0.3648 (0.357 before), because the outer level is 8.5 % short of three times the inner one with the high pad 0.26 V below vdd for source, cascode and switch. Attempt 1 made the top switches 1.5 times wider (4,740 fins) and gave 0.3625. Attempt 2 made the sources, their cascodes and the reference unit 1.5 times wider and gave 0.3692, because a wider cascode leaves the source less drain voltage. Attempt 3 made the bottom switches and sinks 1.5 times wider and gave 0.3642. Each added capacitance at the pads or the bridge, and none is kept. The row holds at the three locked corners and the other crossings.

Driver operating point at fast with low resistance
   At the fast_slow_passives crossing (ff, 0.735 V, −20 °C, rscale 0.85, cscale 1.15) the driver bench's DC solution failed after gmin and source stepping and the transient operating point, with KLU and with more iterations and steps. Without KLU, or with a node set of the pads at the +3 level, it converged to the same figures. The bench keeps KLU and sets the pads.

Back-terminated driver: model and lane apart (open)
   A driver with a back-termination of 2 × 50 Ω to a centre node decoupled by 1 pF, the common-mode feedback on that node, I0 and I1 at 1.48 and 2.96 mA with every device of the current path 2.47 times wider, and the clock pair's driver a cell of its own without back-termination at 1.8 mA, was built and measured (commit 9de6f6d, merged and taken back out in commit 7415e5a). The level ratio was 0.340, 0.348 and 0.346 at typical, slow and fast, en low left 0.006 mV, the common mode held 0.277, 0.265 and 0.289 V, and the driver drew 3.05 mA against 1.31 (driver bench). On the model the worst-case magnitude eye went from 57.3 to 88.1 mV at typical and from 19.5 to 63.6 mV at fast, and the sign eye from 55.6 to 84.3 and from 26.8 to 77.5 mV, while slow stayed at 75.5 mV (model bench). A 2 × 100 Ω version, sized on the model beside it, gave 72.1 and 46.0 mV magnitude eyes at typical and fast for 2.21 mA. With the fourfold preamp the magnitude margin at 1e-12 came to 10.4, 4.0 and −15.0 mV at typical, slow and fast.

   Training on the model at fast then flagged three pairs, whose sign windows reached an end of the sweep at three times the sign step in the wider eye. A fourth step level trained them ("Sign windows at fast with the back-terminated driver"). The transistor lane at fast (signoff sim, fourfold preamp) made no error in 168 symbols, with a magnitude eye of 78.4 mV, 0.402 pJ/bit and the sampling instant 0.137 UI after the magnitude eye's centre, but the model's eye on the same symbols and instant was 98.3 mV, 25.4 % high against the 20 % of model_agreement (7.9 % at fast with the current-source driver in the clean-clone CI run of commit 392ec49). The driver bench at fast showed the outer level still rising by 14.8 mV between 2 and 24 UI into a run of +3, a slow settling that the model's pulse window does not hold, and the kept instant lies where the eye's edge is steep. Neither cause was traced. With the eightfold preamp the model at fast needed a retry and 4,341 word clocks against the 4,096 of cal_time. The level ratio at the slow_fast_passives crossing was 0.3648 against 0.36, and wider top switches (0.3625), sources and cascodes (0.3692) or bottom switches and sinks (0.3642) did not mend it. The current-source driver stayed in the design until the lane and the model agreed at fast with the matched driver.

   Attempt 2 (a commit not kept in the repository) put the matched driver back and traced the settling on the driver bench's deck at fast with the internal nodes saved. The 14.8 mV was a dip about 2 UI into the run rather than a slow rise. The I1 sink's gate kick (Ckn, 32 fF) overshot the sink bias by 13 mV (0.324 V against 0.311), the extra sink current pulled the centre node from 0.289 to 0.272 V, and the sink gate and the common-mode loop rang back over about 0.4 ns, so the far-end level was 194.7 mV 2 UI into the run against 209.3 mV at 4 UI. With Ckn at 26 fF the centre node moves less than 3 mV and the droop is 1.19, 6.19 and 4.04 mV at fast, typical and slow (driver bench), with the level ratio at 0.345, 0.340 and 0.348. On the same deck a 4 pF centre decoupling and a four times larger loop capacitor left the dip as it was, and a 200 fF reservoir on the sink gate cut it to 6.0 mV. The lane at fast (signoff sim, eightfold preamp) then made no error in 168 symbols with a magnitude eye of 88.7 mV and the model's eye on the same symbols was 99.0 mV, 11.6 % apart, which meets model_agreement; its sampling instant was 0.089 UI after the magnitude eye's centre (0.137 in attempt 1, with the fourfold preamp), so the two changes are not told apart.

   A slower error is left. When I1 switches, s1 moves between 0.36 and 0.63 V and the I1 cascode's gate charge with it, and the cascode bias vpc (a 5 µA leg) and vc1 (behind 20 kΩ) restore it with a time constant of 6 to 7 ns (about 50 UI) at fast. After a B step vc1 sits 19.5 mV above its settled value, and the outer level is 5.8 mV low at fast 4 UI into the run and 2.6 mV low after 24 UI (211.8 mV settled), and 8.6 mV high at slow. The model's pulses end 8 UI after their launch and do not hold it. The pulse deck launches the outer A pulse 6 UI after its B step, so that pulse carries the drift as a tail of −1 to −2 mV from the fourth to the eighth UI (pulse_tail_mv 2.06 mV at fast). A cascode bias leg of 40 µA with 200 fF and 2 kΩ to vc1 restored vc1 within about 1.5 ns, but the I1 source's gate kick (Ckp, 50 fF) then showed in the same way: it overshoots the source bias by 5, 21 and 36 mV at fast, typical and slow, because cscale moves Ckp and not the gate, and vg1 recovers over nanoseconds. With Ckp at 44 fF as well, the outer level at fast was 14 mV low 4 UI into a run. Neither change is kept; both were measured on the driver deck only.

   The model at fast still needs a retry, with 4,686 word clocks against the 4,096 of cal_time (4,341 before the mend). In both runs it is pair 1 (noise seed 2). In the phase search at the fourth step level, the sign window with the thresholds 32 codes below the calibrated ones had no clean coarse point on one phase. A phase without a window ends the search with the flag set, and the retry starts again from the first step level. At the three lower levels the windows reached the ends of the sweep. The driver's mend does not move this; it belongs to the search's step levels at the fast corner's eye. The level ratio at the slow_fast_passives crossing is 0.3647 (make crossings BENCHES=driver CROSSINGS=slow_fast_passives).

   Attempt 2 was then merged with the preamp of twenty times the first design's current ("Comparator noise above the budget", attempt 5) and run through ``signoff sim`` of the mismatch, model and lane benches at each corner. Training took 2,645, 2,366 and 2,719 word clocks at typical, slow and fast with no retry, and the model's magnitude margin at 1e-12 was 23.54, 21.52 and 8.07 mV (sign margin 28.74, 25.34 and 20.14 mV). The lanes made no error in 168 symbols, but the model's magnitude eye on the lane's symbols was 101.6 mV against 78.9 mV at typical and 86.6 against 70.6 mV at slow, 28.9 % and 22.6 % apart against the 20 % of model_agreement, and 11.8 % at fast (99.6 against 89.1 mV). The lanes drew 0.715, 0.673 and 0.757 pJ/bit. The I1 source's gate kick overshoots its bias by 21 and 36 mV at typical and slow against 5 mV at fast (see above), and the outer level then settles over nanoseconds, beyond the model's 8 UI pulses; the disagreement is largest where that overshoot is, which points at it, but it was not traced further. The current-source driver stays.

   Attempt 3 put the matched driver back (circuits/driver.sp, with the clock pair's driver a cell of its own, circuits/clockdriver.sp, at 1.8 mA without back-termination) and made every node that the I1 gates return to settle within about a UI. The driver bench now steps B from 0 to 1 under a constant A after the operating point at +1, holds the outer level for 112 UI, steps back and holds the inner level as long, and then flips A at each level. It prints the outer level's error at whole UIs after the line's crossing of the step against its mean over the last nanosecond of the run, the sum of its magnitude from 2 to 64 UI (settle_sum_mv, the project row driver_settle_sum, at most 2 mV), the same sum after the step back (inner_settle_sum_mv), and for each flip the instant at which the pulse s(t) − s(t − 1 UI) of its normalised step peaks (flip_peak_inner_ui, flip_peak_outer_ui and their difference flip_peak_skew_ui). The changes were traced on a shorter copy of the bench's deck with the internal nodes saved (68 UI of outer level, outside the repository), and the figures given with them come from that deck:

   - The I1 source has no cascode. I1 flows only at the outer level, where the top node always sits at one voltage, while the cascode's source node swung 0.27 V with B and kicked the cascode bias for tens of UI.
   - The I1 source's gate returns to a diode of 160 µA at the source's current density (vg1), the cascode leg carries 40 µA (5 before) with 20 fF, and the sink master 80 µA (20 before), so each recovers in about a UI after a B edge.
   - The gate kicks are an 850-fin pmos_lvt on the source's gate and an 800-fin nmos_lvt on the sink's gate, each with its channel on the gate it kicks, in place of capacitors scaled by cscale.
   - I0's gate sits on ib, without the 20 kΩ and 100 fF filter. Behind it the gate kept the charge that each B step couples in from s0 and drifted for tens of UI, 0.18 mV 24 UI after the step at typical, which took about 0.1 mV off the outer level.
   - The bottom switches are twice as wide (1,580 fins) and the I1 sink has 1,040 fins, so the sinks carry the sources' current at both levels with one sink bias. With 790 and 948 fins the sinks were near triode at the outer level, the common-mode loop had to move vn by 20 mV at each B step, and it did so over tens of UI through its 20 kΩ and 300 fF zero.
   - The top switches' predriver turns them on faster than it turns them off (NAND 14 and 7 fins, inverter 80 and 160 fins). At the inner level the top node sits 0.1 V lower, so with equal edges the switches broke before they made, the top node pumped up and a wrong-way step of 6 % of the swing went ahead of the inner flip. With the bottom switches doubled that put the inner pulse's peak 0.26 UI after the outer one's at typical.
   - I1 is 1,040 fins, about 3.0 mA, so the level ratio sits near 0.33 at typical.

   The driver bench (signoff sim at each corner, make crossings BENCHES=driver for the crossings, doc/crossings.csv):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Level ratio
        - Levels (mV)
        - Centre (V, share of vdd)
        - Supply (mA)
        - Clock pair (mA)
        - Error at 2, 4, 8, 24, 64 UI (mV)
        - Sum, outer and inner (mV)
        - Peaks, inner and outer (UI)
      * - typical
        - 0.3277
        - 183.3, 60.1, -60.1, -183.3
        - 0.2773, 0.396
        - 3.62
        - 2.40
        - -1.20, 0.86, 0.10, -0.01, 0.00
        - 4.04, 2.28
        - 1.728, 1.680
      * - slow
        - 0.3423
        - 144.3, 49.4, -49.4, -144.4
        - 0.2643, 0.397
        - 3.50
        - 2.33
        - 0.58, 0.16, 0.19, 0.03, 0.01
        - 3.45, 1.87
        - 1.808, 1.776
      * - fast
        - 0.3125
        - 228.0, 71.3, -71.2, -227.9
        - 0.2895, 0.394
        - 3.79
        - 2.48
        - 5.49, -0.29, 0.15, -0.03, -0.01
        - 10.61, 5.41
        - 1.672, 1.632
      * - slow_cold
        - 0.3439
        - 141.2, 48.6, -48.6, -141.3
        - 0.2678, 0.403
        - 3.42
        - 2.29
        - -1.89, 0.23, 0.13, 0.02, 0.01
        - 4.02, 1.40
        - 1.792, 1.752
      * - fast_hot_low
        - 0.3255
        - 221.9, 72.2, -72.2, -221.8
        - 0.2514, 0.378
        - 3.74
        - 2.47
        - 1.53, 1.04, -0.04, -0.16, -0.05
        - 11.99, 5.27
        - 1.712, 1.424
      * - slow_fast_passives
        - 0.3501
        - 201.9, 70.7, -70.7, -201.9
        - 0.2648, 0.398
        - 3.45
        - 2.33
        - -1.18, -0.31, 0.15, -0.05, -0.01
        - 4.25, 3.73
        - 1.808, 1.536
      * - fast_slow_passives
        - 0.3072
        - 161.9, 49.7, -49.7, -161.9
        - 0.2894, 0.394
        - 3.83
        - 2.46
        - 3.34, 0.82, -0.09, -0.02, -0.01
        - 7.74, 2.69
        - 1.680, 1.640

   The level ratio (0.307 to 0.350) and en low (under 0.003 mV) hold at every corner and crossing, and the centre node holds 0.394 to 0.403 vdd except at fast_hot_low, where it sits at 0.378 vdd. The inner and outer flips' pulses peak within 0.05 UI of each other at the three corners, slow_cold and fast_slow_passives, but 0.29 and 0.27 UI apart at fast_hot_low and slow_fast_passives, the two crossings at 0.665 V and 105 °C with high resistance and low capacitance. The three crossings other than slow_cold ran before the bench set the bridge and bias nodes for its DC solution, which slow_cold needed to converge. The sum of the outer level's error is above the 2 mV of driver_settle_sum everywhere, so the row is missed. What is left is mostly the first two UI, where the sink gate and the common-mode loop ring after the kick (vn 2 to 5 mV off at 1 UI) and the cascode bias takes the top node's step through the I0 cascode (vpc 4 to 8 mV off at 1 UI). On the shorter deck, kick devices of 900 fins each gave sums of 4.9, 2.2 and 9.9 mV at typical, slow and fast. A common-mode loop with a 5 kΩ zero rang and left a larger tail. A separate cascode bias for the ib port did not move the I0 drift, which came from the filter.

   The driver draws 3.62, 3.50 and 3.79 mA at typical, slow and fast over two inner and two outer symbols (idd_ma), and the clock pair's cell 2.40, 2.33 and 2.48 mA (clock_idd_ma). Attempt 1's 3.05 mA was a mean over a pattern that held the outer level 5 of 13 ns. The bias legs add about 0.29 mA (the 40 µA cascode leg, the 160 µA gate return and the 80 µA sink master against 5 and 20 µA before). The lane, model and mismatch benches were not run on this design, so its energy a bit and its agreement with the model are not measured. The planted fault driver_i1_ratio, with Ns1 and Nk1 at 520 fins, gives a level ratio of 0.485 at typical (driver bench on a patched copy).

   Attempt 4 traced the first few UI after the B step on a shorter copy of the driver bench's deck (outside the repository): the B step from 0 to 1 alone, without the clock pair's cell, 68 UI of outer level, the settled level taken as the mean of the last 0.5 ns, and the driver's internal nodes saved. Its sums are close to the bench's at typical and fast (3.93 and 10.13 mV against 4.04 and 10.61) and lower at fast_hot_low (9.51 against 11.99), where the last 0.5 ns still carries the slow tail. Its operating point did not converge at slow_cold, so that crossing was not traced. Three causes overlap in the first five UI, and their signs differ from corner to corner:

   - The top node steps by about 0.1 V and drags the cascode gate vpc through the I0 cascode. Vpc peaks 14 to 24 mV high 50 to 100 ps after the edge at typical, slow, fast and fast_hot_low, s0 follows it, and the outer level is high for three to five UI. A 15 fF capacitor from bx to vpc turned the step into a 154 mV dip and the error into −10 mV for four UI, so the charge to cancel is that of about 1.5 fF on bx.
   - At fast the sink gate overshoots by 7.5 mV and rings, vn dips by 11.6 mV, the centre node by 9.8 mV, and the common-mode loop's output vo moves by 33 mV. The bottom node and the centre node then ring with a period of about 0.2 ns for 0.6 ns, which is the 5.5 mV at 2 UI.
   - At typical the I1 source's gate comes down late (gp 20.6 mV high 50 ps after the edge, 1 to 2 mV high over the next 150 ps) and the sink gate is 2.6 mV low after 200 ps, so the level is low in the first three UI. The cascode's step offsets part of this error there.
   - At fast_hot_low the centre node settles 5.9 mV higher at the outer level than at the inner one and returns over nanoseconds, which leaves the tail of 0.1 to 0.2 mV past 8 UI.

   Sums of the outer level's error from 2 to 64 UI on the shorter deck (mV), where a dash marks a corner not run:

   .. list-table::
      :header-rows: 1

      * - Change
        - Typical
        - Slow
        - Fast
        - fast_hot_low
        - slow_fast_passives
        - fast_slow_passives
      * - none (attempt 3)
        - 3.93
        - 2.89
        - 10.13
        - 9.51
        - 3.51
        - 7.45
      * - 1.5 fF from bx to vpc
        - 4.99
        - \-
        - 6.74
        - 7.55
        - \-
        - \-
      * - 2.2 fF from bx to vpc
        - \-
        - \-
        - 6.39
        - 8.74
        - \-
        - \-
      * - 100 fF from vn to vss
        - 5.96
        - \-
        - 11.87
        - 10.77
        - \-
        - \-
      * - I1 sink gate returned to a master of its own, 160 µA, fed from vo
        - 4.62
        - \-
        - 16.46
        - 10.16
        - \-
        - \-
      * - source kick of 880 fins
        - 3.51
        - 3.99
        - 9.72
        - \-
        - \-
        - \-
      * - 1.5 fF and a source kick of 920 fins
        - 3.76
        - \-
        - 4.98
        - 12.38
        - \-
        - \-
      * - as above with a sink kick of 760 fins
        - 3.65
        - \-
        - \-
        - \-
        - \-
        - \-
      * - 1.5 fF and a source kick of 1,000 fins
        - 3.34
        - \-
        - 3.55
        - \-
        - \-
        - \-
      * - 1 fF and a source kick of 880 fins
        - 2.59
        - 4.53
        - 6.55
        - 9.43
        - 3.89
        - 4.98

   The last change lowered the sum at typical, fast, fast_hot_low and fast_slow_passives but raised it at slow and slow_fast_passives. At slow the larger source kick alone raised the sum from 2.89 to 3.99 mV. A larger source kick helps at typical and fast and hurts at slow and fast_hot_low, so a kick of one size does not follow the source gate's charge over supply and temperature. A reservoir on vn and a separate return for the sink gate both raised the sum at the three corners where they ran, and the cause was not traced. No change lowered the sum at every corner, so none was kept and the circuit is attempt 3's. The driver bench at fast (signoff sim) gave the same figures as attempt 3's run (settle_sum_mv 10.61). The common-mode loop's response to the centre node's dip, the centre node's share of 0.378 vdd at fast_hot_low and the flip peak skew at the two crossings at 0.665 V and 105 °C were not worked on.

   Attempt 5 tried current steering on the same shorter deck: I1 always on, its source's gate on vg1 behind 100 fF and its sink's on vn, with B steering the source's current through a 2,000-fin pmos into the top node or a 1,000-fin nmos into the centre node, and the sink's through a 1,580-fin nmos from the bottom node or a 1,000-fin nmos from the centre node, without kick devices and with predrivers of 20 and 80 fins. The sum at typical was 18.03 mV (−7.44, +5.06 and −1.43 mV at 2, 3 and 4 UI) against 4.04 mV for attempt 3 on the same deck (−1.20, +0.52 and +0.86 mV). The steered drains swing about 0.15 V at each B edge, and without a kick their gate-drain capacitance would couple into vg1 and vn; the saved internal nodes could not be read back, so that cause is not confirmed. It was not run at the other corners and was not kept.

   Attempt 6 took the model's agreement at slow. With the pulse decks' B-sources the lane at slow made no error in 168 symbols, but its magnitude eye was 64.3 mV against the model's 78.98 mV on the same symbols, 22.78 % apart against the 20 % of model_agreement (19.90 % at typical and 10.97 % at fast; signoff sim of the lane on commit a41d172). Symbol by symbol the lane sat 11 mV below the model on a +3 after a −1 and 12 mV above it on a −3 after a +1, where A flips as B turns on. Copies of the driver bench's deck at slow, run outside the repository, stepped the line from +1 to −3, from +1 to −1 and from −1 to −3, and the part of the first step that is not the sum of the other two is in the table. The top switches' predrivers, NAND gates whose 7-fin series pull-down turned a switch off slowly so that it was made before it broke, held the top node about 40 mV below the sum from 80 to 100 ps after the step. A 10-fin pull-down left 37.7 mV at 1 UI, and top switches of 4,200 fins 53.9 mV.

   .. list-table::
      :header-rows: 1

      * - Top predriver pull-down
        - 1 UI
        - 1.125 UI
        - 1.25 UI
        - 1.375 UI
        - 1.5 UI
      * - 7 fins (the design before)
        - 50.1
        - 35.3
        - 11.2
        - 7.0
        - 5.9
      * - 14 fins
        - 17.9
        - 3.1
        - −0.1
        - 2.9
        - 3.5
      * - 20 fins
        - 10.6
        - 1.0
        - −0.8
        - 2.6
        - 2.8
      * - 20 fins, bottom predrivers' pull-up 28 fins
        - 12.6
        - 0.0
        - −2.4
        - 0.7
        - 1.4

   The shorter overlap lets the top node pump up ahead of a flip instead: the wrong-way step before an inner flip grew from 6.6 mV to 10.4 and 15.7 mV with 14 and 20 fins. With 14 fins the lane at slow came within 5.77 % of the model, and with 20 fins within 11.44, 3.50 and 14.44 % at typical, slow and fast, error-free, with the model's magnitude margin at 1e-12 at 25.34, 16.92 and 17.78 mV (signoff sim of the lane and model benches). But with 20 fins every pair's phase search flagged at every corner (cal_time 6,000 word clocks): the sign eye had grown past the trim's reach, its late edge 54 to 56 ps after the magnitude eye's centre against the trim's upper end at 49.0 to 52.7 ps. The driver bench at fast lost its operating point with 14 and 20 fins, and now sets the source, cascode-bias and common-mode loop nodes as well. The model's own measure of this, the least slack of the search's windows against the sweep's ends, came from the pulse deck of the model bench with each pull-down (ngspice on copies of its netlist outside the repository, read by the model's code), at the search's first and last step levels of 8 and 32 codes:

   .. list-table::
      :header-rows: 1

      * - Pull-down
        - Slack at 8 codes, typical, slow, fast (ps)
        - Slack at 32 codes (ps)
      * - 7 fins
        - 4.68, 4.65, 2.55
        - 8.34, 9.88, 5.94
      * - 11 fins
        - 0.08, −1.65, −1.19
        - 3.69, 3.37, 2.22
      * - 14 fins
        - −2.06, −4.35, −2.99
        - 1.23, 0.26, 0.01
      * - 20 fins
        - −3.88, −6.68, −5.13
        - −1.01, −2.68, −2.66

   The design takes 11 fins, which keeps at least 2 ps of slack at the last step level at every corner. With it the model trains every pair in 2,692, 2,946 and 3,892 word clocks at typical, slow and fast, the lanes make no error in 168 symbols and come within 19.25, 15.35 and 13.50 % of the model, and the model's magnitude margin at 1e-12 is 28.86, 22.42 and 10.92 mV (signoff sim of the lane and model benches on commit 7d703eb). The driver bench gives the level ratios and settling sums of the design before, and its flips' pulses peak 0.264, 0.048 and 0.280 UI apart. The lane at slow_fast_passives, the crossing where the driver's headroom is least, made no error in 168 symbols with a magnitude eye of 91.5 mV, but came 22.81 % from the model against the 20 % that model_agreement holds at the locked corners (signoff sim of the lane at that crossing). The driver crossings of make crossings were run with 20 fins and not again with 11.

Clock buffer, replica and reference ladder
------------------------------------------

clkbuf loaded the clock preamp too heavily
   The AC-coupled self-biased inverter first hung straight on the preamp outputs. Its feedback resistor looks like Rf/(1 + A), about 6 kΩ, at 4 GHz, and the swing fell from ±250 to ±55 mV. A 4-fin PMOS pair now takes the preamp's output, so the preamp sees a gate load like a latch's, and the coupling network hangs on a 3 kΩ node.

Skewed clock edges
   The falling edges were 2.2 ps slower than the rising ones (51 % duty). The second-stage PMOS went from 6 to 7 fins and the driver NMOS from 8 to 10 fins, in both clkbuf and clkrep, and the duty is now within 50 ± 0.35 %.

Reference gain and midpoint errors
   Single-device mirrors gave a gain error of 1.11 to 1.15 from drain-induced barrier lowering and a 1.9 mV midpoint shift. Every mirror unit is now two stacked fins, and the ladder resistors were trimmed to 5.8 kΩ for the remaining 1.03.

Reference at code 0 leaks at fast and hot
   At ff, 0.665 V, 105 °C (a crossed corner) code 0 gave 1.36 mV against the 1 mV of offset calibration. With every unit off, idle source nodes sat at vdd and idle sink nodes at ground, and the off switches leaked about 0.2 µA into the ladder. Each unit now has an NMOS dump switch, gated by the inverted code bit, that sends an idle unit's current into vcm, where the source and sink dumps cancel. Code 0 is below 0.0001 mV at every corner and crossing run, code 16 is unchanged, and the ladder draws 9.7 µA more. The crossing stays as the row reference_code0_fast_hot_low.

Preamp and latch
----------------

Trim DAC on the preamp outputs
   The DAC's summing node (63 fins) was about half the output capacitance, and the bandwidth fell to 3.3 GHz. The DAC now steers current from one reference-pair source node through PMOS sign switches, so its step is set by the degeneration resistor.

Input device in triode at the slow corner
   An output common mode of 0.31 V pushed the input device with the lower gate into triode at the slow corner, and the gm ratio at ±180 mV fell to 0.73. A small current into the load midpoint lowers the output common mode, and the degeneration was raised.

Stacked loads
   Stacked NMOS loads gave a gain of 2.5 but no headroom, and the slow corner lost linearity. They were taken out again.

DAC leakage at 105 °C
   Off-state leakage of the DAC unit switches was close to one LSB at 105 °C and moved the trip point ±0.45 mV between the two zero codes, so the step from code 0 to 1 was 1.83 mV. A PMOS on each idle unit now holds its source at vdd, and the shift is ±0.0005 mV.

Trim step at the fast corner
   The largest trim step was 3.75 mV at fast over seeds 1 to 8 (2.78 mV typical, 2.04 mV slow), against a mean of 1.41 mV on the same comparator, so it was not the LSB but a carry. The trip tables put it on l0 of seed 7 at reference code 16, between codes 55 and 56, where the seventh eight-fin unit comes on and the binary units go off. The units ran undegenerated in weak inversion at 0.14 µA a fin, so a threshold shift moved a unit's current by about 4 % a millivolt. That unit's −3.6 mV (3.1 sigma for eight fins) gave it 20 % more current than its neighbours. Every unit now has a resistor under its source (600 kΩ over its fins), the tail slice that feeds the DAC went from one to three fins, and the unit ratios follow the resistors.

   The first version of this mend raised the offset trimmed at −20 °C and used at 105 °C from 9.48 to 11.6 mV at slow. The step rises with temperature for two reasons. The unit current rose 6.5 % from −20 to 105 °C, and the preamp converts less of the trim current at −20 °C, because the tails' output conductance shunts the degeneration resistor (the step is Itrim·R/2 over 1 + g·R/2, with g 36 µS cold and 25 µS hot at slow). The DAC's diode now runs at a sixth of the units' current density behind a larger resistor (160 fins, 36 kΩ), so the units need more gate voltage than the diode by nVt ln 6. That difference grows with temperature and takes the unit current down when hot. Between −20 and 105 °C the step at code 40 (preamp operating points without mismatch) now moves by 3.5 % at slow, 0.8 % at typical and 1.4 % at fast, against 15.6 %, 9.0 % and 6.7 % before the mend. The mismatch bench over seeds 1 to 8:

   .. list-table::
      :header-rows: 1

      * - Figure (mV)
        - Typical
        - Slow
        - Fast
      * - largest trim step, before and after
        - 2.78, 2.02
        - 2.04, 1.61
        - 3.75, 2.47
      * - trim range, smaller side, before and after
        - 56.0, 66.1
        - 46.6, 51.0
        - 69.7, 80.2
      * - worst offset after trim, before and after
        - 1.69, 1.42
        - 1.28, 1.12
        - 1.86, 2.13
      * - trimmed at one temperature extreme, used at the other, before and after
        - 6.31, 3.23
        - 9.48, 4.63
        - 4.79, 3.44

   The preamp bench's gain, bandwidth, gm ratio and tail voltage are unchanged at the three corners, and the comparator bench decides correctly at each. The preamp draws 2.6 µA more (89.3 µA at typical). At fast the direct transient check at the trimmed codes now differs from the tables by up to 3.0 mV (u0 of seed 1 at reference code 16), more than one step, against 2.4 mV before the mend. No row holds it.

Comparator noise above the budget
   The comparators' input-referred noise was 6.5, 6.5 and 7.5 mV rms at typical, slow and fast against the budget's 2.2 mV, with the latch left out. Nearly all of it is the preamp's own. At typical the NMOS loads gave 46 % of the preamp's output noise power, the four tails 29 %, the two degeneration resistors 13 % and the input switches and pairs most of the rest; the reference ladder, termination and line together gave under 1 %. The noise deck now takes in the latch's own noise as well (1.4 mV rms at its input at typical, 0.7 mV at the comparator's input). Each noise current at the outputs is input-referred through the degeneration, whose drop at the tail current must stay about 0.35 V for the gm ratio and the trim range, so at a given output pole the noise power falls as one over the tail current, and at a given current it rises with the pole. Figures below are from the noise decks run alone at each design (latch in, magnitude comparator, which is the worse one).

   Attempt 1 scaled every fin and resistor of the signal path and the trim, three and four times, so that every voltage, the gain and the trim step stay. Four times (64 µA tails, 297 µA a preamp, 1.46 mW for seven at typical) was the first budget, and gave 4.00, 4.06 and 4.51 mV at typical, slow and fast; three times gave 4.46 mV at typical. The noise fell less than the current rose because the latch's input and the wires do not scale, so the bandwidth went from 6.9 to 10.0 GHz. This design was kept until attempt 4.

   Attempt 2 degenerated the NMOS loads with 400 Ω and lifted their gates with a 12-fin shift source: 3.73 mV at typical. The loads and their resistors still gave 36 % of the power, and the magnitude comparator's gain fell to 1.98 while the sign comparator's rose to 2.47, so it was taken back.

   Attempt 3 put the tails in strong inversion (a 4-fin bias diode, 14-fin tails, 2-fin shift and 3-fin trim slice, 16-fin input switches): 3.53, 3.68 and 4.00 mV at typical, slow and fast, 266 to 282 µA. The tails' lower output resistance cut the trim step and range, to 55.6 mV at slow without mismatch against 66.5 (the mismatch bench's seeds took about 15 mV from the slow range in the last CI run, which would leave it under 45), and the gm ratio at slow fell to 0.838, so it was taken back. With 6 to 12-fin loads in strong inversion besides, the noise came to 3.24 to 3.54 mV at typical, but the output common mode rose to 0.31 to 0.41 V or, lowered to 0.25 V by a larger shift current, the gain fell to 1.86.

   Two trades were measured beside these. 3 fF on each output took the noise to 2.39 mV at typical, at 4.3 GHz of bandwidth and 79 ps of recovery against the 50 ps of preamp_recovery. Clamp diodes across the outputs (2-fin NMOS) held the output pinned by a −3 at −349 mV instead of −389 mV, and the recovery stayed at 43.0 ps against 42.5 ps without them. Reaching 2.2 mV at the bandwidth that the recovery needs takes about (4.0/2.2)², 3.3 times the current, near 4.8 mW for seven preamps.

   Attempt 4 scaled the signal path and trim twice more, eight times the first design (128 µA tails, 2.75 kΩ degeneration, 9.375 kΩ loads, 574 µA a preamp and 2.81 mW for seven at typical), and added 0.5 fF on each output, which holds the bandwidth at 9.8, 10.0 and 10.2 GHz at typical, slow and fast against 10.9, 11.3 and 11.3 GHz without it. The noise came to 2.84, 2.91 and 3.21 mV (2.98, 3.06 and 3.34 without the capacitors), and the recovery with doubled wire loads to 45.9, 48.2 and 42.7 ps against 50. The one-fin threshold sigma of the mismatch bench went from 6.66 to 8.85 mV, which gives 11.0 mV of raw offset sigma at typical (9.42 mV, the square-root scaling of the preamp's fins alone, gave 11.7 mV, since the latch does not scale). The preamp's own noise power halved as the current doubled. Reaching 2.2 mV at fast takes about 2.2 times this current again, near 6.3 mW for seven preamps. This design was kept until attempt 5.

   Attempt 5 scaled the signal path and trim two and a half times more, twenty times the first design (320 µA tails, 1.1 kΩ degeneration, 3.75 kΩ loads), with 1.79 fF on each output. The capacitors grow faster than the scale because they also stand in for the latch's input and the wires, which do not scale (about 0.36 fF a side, from the bandwidths of attempts 1 and 4). A wider latch input pair was tried first, for a smaller factor: at eighteen times (1.45 fF on each output) with 8-fin latch input devices in place of 4, the latch's share at fast fell from 0.70 to 0.55 mV and the noise came to 2.17 mV at fast and 1.93 mV at typical; an 8-fin latch tail besides gave 2.17 mV at fast, and eighteen times with the latch as it is 2.21 mV. None of these left margin under 2.2 mV, and a wider latch moves every comparator's timing and offset, so the latch stays as it is. At twenty times the noise decks run alone gave 1.89, 1.97 and 2.11 mV at typical, slow and fast, and the model bench's runs (``signoff sim``) the figures below, with every row of the preamp, comparator, mismatch, refladder and clocks benches met at the three corners. The preamp draws 1,406, 1,425 and 1,396 µA at typical, slow and fast, and seven preamps 6.89 mW at typical, 4.1 mW more than attempt 4, about 0.25 pJ/bit more for a pair at 16 Gb/s. The lane at fast made no error in 168 symbols, its magnitude eye was 0.72 % from the model's, its sampling offset was −0.052 UI, and it took 0.660 pJ/bit against 0.393 on the eightfold preamp; the lane was not run at typical or slow on this design. The preamp's input capacitance rose to 15.0 fF, and the model's ISI and crosstalk to 28.7 and 49.3 mV at typical and fast (27.5 and 48.1 before). The one-fin threshold sigma went from 8.85 to 13.06 mV for 11.0 mV of raw offset sigma at typical: 12.04 mV, from the square-root scaling of the preamp's fins against the latch's share fitted to attempts 1 and 4, gave 10.1 mV, and the raw offset follows the sigma in proportion. The larger sigma is mostly the latch's, whose offsets move with temperature, so the cross-temperature offset rose to 5.69 mV at typical and 9.30 mV at fast against 10 (3.30 and 6.73 before). The planted fault preamp_trim_sign, rewritten for the new fin counts, still fails cal_time (6,000 word clocks at typical, model bench on a patched copy). This design is kept.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Typical
        - Slow
        - Fast
      * - comparator noise, magnitude (mV rms)
        - 1.89
        - 1.97
        - 2.11
      * - comparator noise, sign (mV rms)
        - 1.77
        - 1.86
        - 1.93
      * - bandwidth (GHz)
        - 9.64
        - 9.89
        - 10.13
      * - recovery, wire loads doubled (ps)
        - 45.1
        - 47.1
        - 42.2
      * - training (word clocks)
        - 2,160
        - 2,671
        - 2,179
      * - magnitude margin at 1e-12 (mV)
        - 0.70
        - 13.36
        - −11.09
      * - sign margin at 1e-12 (mV)
        - 7.18
        - 19.99
        - −6.30

Direct check at fast outside its search
   With the fourfold preamp the mismatch bench stopped at fast: the direct transient check found u0 of seed 1 at 143.4 mV at reference code 16, at the edge of its 4 mV search around the table's 139.4 mV. The check now searches 8 mV either side in one more cycle, to the same last step, and gives 4.03 mV at fast against 3.0 mV on the former preamp. The cause is not traced; the latches' stated offsets are twice those of the former preamp's comparators, because the stated sigma doubled.

Preamp tail at slow and cold (open)
   At ss, 0.665 V, −20 °C with the line common mode of a 0.735 V transmitter (0.294 V) the tail keeps 0.076 V and the gm ratio is 0.773, against 0.1 V and 0.8 of design review R4. Cold slow PMOS thresholds need 0.295 V of source-gate voltage on the 14-fin pairs at 16 µA, which leaves too little across the tail. Attempt 1 widened the signal and reference pairs to 36 fins: 0.107 V and 0.902 at the crossing and every row met at the three corners, but the bandwidth fell from 6.9 to 4.3 GHz, the delay rose from 20 to 34 ps, and the comparator bench at typical failed its decisions, so the change was taken back. Attempt 2 made both pairs the kit's super-low-threshold PMOS (pmos_slvt, 14 fins), which lowered the source-gate voltage by 54 mV: 0.130 V and 0.905 at the crossing. The pairs' sources fell by the same amount, so at slow the input devices kept 0.174 V across them instead of 0.235 V, their output conductance rose from 11.9 to 20.6 µS, and the gain fell to 1.73 and the gm ratio to 0.773 at slow (1.97 and 0.98 at fast), so this change was taken back too. Fewer super-low-threshold fins (8 fins: tail 0.105 V at the crossing) still left a gain of 1.67 at slow in an operating-point run, and a lower output common mode costs gain in the loads. The tail, the pair and the load share what the line common mode leaves of the supply, and the gain has no margin at slow and fast (see the next entry), so a mend needs a load whose gain does not rest on the load transistors' output resistance. Attempt 3, on this item and the gain together, is under the next entry.

Preamp gain at crossed corners (open)
   The gain is 1.49 at ff, 0.665 V, 105 °C and 1.91 at ss, 0.665 V, 105 °C with rscale 1.15, against its own row of 2 to 3, while it is 2.04 to 2.24 at the three corners and 2.89 at ss, 0.665 V, −20 °C. It is a transconductance set mostly by the degeneration resistor over an output conductance set mostly by the load transistors. The first falls as rscale rises. The second is about half the NMOS loads' output conductance, which doubles from cold to hot and rises again when the output common mode falls at ff and low supply (0.198 V). The locked corners pair high rscale with cold dies, so the two cancel there, and the crossed corners add them. Small-signal figures from the preamp's operating point (output conductance per side):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Gain
        - Gm (µS)
        - Output (µS)
        - NMOS load (µS)
        - Output common mode (V)
      * - typical
        - 2.24
        - 40.5
        - 36.2
        - 17.5
        - 0.247
      * - slow
        - 2.10
        - 41.8
        - 39.9
        - 16.2
        - 0.276
      * - fast
        - 2.04
        - 38.0
        - 37.2
        - 20.4
        - 0.215
      * - ss, 0.665 V, −20 °C
        - 2.89
        - 48.7
        - 33.7
        - 12.4
        - 0.289
      * - ff, 0.665 V, 105 °C, rscale 1.15
        - 1.49
        - 36.0
        - 48.5
        - 31.0
        - 0.198
      * - ss, 0.665 V, 105 °C, rscale 1.15
        - 1.91
        - 35.6
        - 37.3
        - 19.7
        - 0.249

   The gain therefore spreads by 1.95 over the corners and crossings, against the 1.5 of its row, and no single resistor value fits. The spread shrinks only if the load's resistors, which scale with the degeneration, carry most of the output conductance. Nothing is mended yet.

   Attempt 3 took on both items at once. The NMOS loads' gate-source voltage had set the output common mode (0.198 to 0.289 V), so an amplifier on the load midpoint held the outputs about 25 mV below vcm (a 2-fin pmos_slvt pair against vcm with diode loads, 7 µA), and the pairs' source-gate voltage and the loads' drain voltage no longer fought over one corner's headroom. The pairs became 10-fin pmos_slvt, the loads stacked 20-fin NMOS under 50 kΩ resistors, and the degeneration fell from 22 to 14 kΩ so that the resistors carry about half of the output conductance. The DAC's tail slice rose from three to five fins to hold the range. The preamp bench met all three of its rows at the three corners (``signoff sim`` at typical, slow and fast, 404 CPU s) and at the four crossings (``sildual/crossings.py --benches preamp,comparator --jobs 1`` into a copy of the results, 780 CPU s), and the comparator bench decided correctly at all seven:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Gain
        - gm ratio
        - Tail (V)
        - Bandwidth (GHz)
        - Clock to q, 2 mV (ps)
      * - typical
        - 2.66
        - 0.893
        - 0.178
        - 6.73
        - 44.9 (45.3 before)
      * - slow
        - 2.09
        - 0.832
        - 0.164
        - 8.02
        - 64.6 (67.2)
      * - fast
        - 2.85
        - 0.932
        - 0.204
        - 6.29
        - 33.0 (32.5)
      * - slow_cold
        - 2.84
        - 0.836
        - 0.116
        - 6.94
        - 59.2 (67.3)
      * - fast_hot_low
        - 2.16
        - 0.865
        - 0.191
        - 7.31
        - 41.7 (41.9)
      * - slow_fast_passives
        - 2.10
        - 0.873
        - 0.165
        - 7.59
        - 58.1 (59.4)
      * - fast_slow_passives
        - 2.84
        - 0.882
        - 0.204
        - 6.90
        - 36.2 (35.7)

   These figures come from the version with two-fin sign switches. The six-fin switches were added for the mismatch runs, and an operating-point and ac run of that version gave the same gain to within 0.001 at slow and fast. The preamp drew 100.2 µA at typical instead of 89.3. The mismatch bench failed on trim range. Its trip tables (seeds 1 to 5, runs stopped after the tables, 634 CPU s at typical and 587 at slow) gave a smaller side of 31.0 to 35.5 mV at typical and 41.4 to 44.6 mV at slow, against 45 and the committed 66.1 and 51.0, while the largest step stayed at 2.18 and 1.80 mV. The short side is a magnitude comparator at reference code 16, where u0 of seed 1 moves 39.1 mV on positive codes and 119.6 mV on negative ones at typical (73.9 and 99.3 before). At ±Vref the reference pair moves up to Vref over Rref from one side to the other (8.6 µA at 120 mV with 14 kΩ, 5.5 µA with 22 kΩ), and the trim current drawn from the weaker source (17.7 µA at full scale with five fins, from the operating point at typical) starves that device. With the six-fin switches, four fins of tail slice gave 42.5 mV at slow on seed 1 and five gave 42.7 mV, so the range no longer follows the DAC. The change was taken back. A mend along these lines needs a trim current that never starves the weak side at ±Vref, such as one sourced into the stronger side, or a reference pair with more current than its degeneration now allows.

Trim codes by dc sweep
   A dc sweep or a transient that steps a trim bit does not converge with the kit's BSIM-CMG models, even over 175 mV ramps, and a search of the whole comparator costs about 3 CPU s a clock cycle. The trip tables therefore come from a transient search of each latch alone through the preamp's output resistance and one operating point per pair in which a bounded servo holds each preamp copy at its latch's threshold at codes 0 and ±63, with the codes between taken by unit current. Against a direct transient search at the trimmed codes the tables were off by up to 1.28 mV at typical.

Kit flip-flop without an operating point
   A lone DFFHQNx1 gives no DC operating point (NaN) at the fast corner and at typical. The comparator bench loads the outputs with kit inverters, and the lane finds its operating point by a transient.

Trim states at −20 °C with the wire loads doubled
   With cwire at 0.3 fF the mismatch bench stopped at the slow corner. The latch thresholds come from a transient search, so they move with the wire loads, and with the new thresholds one preamp copy of seed 1 at −20 °C found no operating point from the 105 °C nodesets or from nothing. Gmin and source stepping failed, and the transient operating point stopped on a time step too small at the reference ladder's bias node. The same deck with cwire set back to 0.15 fF failed as well, so the moved thresholds, not the capacitance, tipped it over. A single copy's deck now allows 1,000 Newton iterations in place of 100, and dynamic gmin stepping then converges. At the estimated loads the slow corner's mismatch figures are unchanged to the last digit printed (offset after trim 1.12 mV, step 1.61 mV, range 50.97 mV, cross-temperature offset 4.63 mV).

Serialiser, divider and deserialiser
------------------------------------

Kit cells with parasitics are slow
   The first divider bench took 11 minutes at a 0.5 ps step. A 2 ps maximum step took 100 s and moved the figures by less than 0.1 ps.

Comparisons inside .control
   ``<`` and ``>`` in a ``let`` are file redirections in ngspice: they wrote a file named ``0`` and gave nonsense. The benches use ``lt``, ``gt``, ``eq`` and ``ne``.

Vectors lost after linearize
   ``linearize`` opens a new plot, so vectors defined before it are gone. They are now defined after it.

No operating point with kit flip-flops and latches
   Many kit DFFs and latches together leave the DC operating point unsolved, and gmin or iteration options did not help. The block benches ramp their supplies from zero over 50 ps.

Divider output undefined with ck stopped
   The divider's slave is now cleared by the synchronised reset, so q is defined whenever rstb is low. This added about 8 ps to clock-to-q at typical.

Deserialiser bench runs at 0.25 ps steps
   The node that held the step down is the D input of the kit capture flip-flops behind the deserialiser's static CMOS outputs. Driven by any inverter, the first 0.2 ns took 950 to 4,600 time points at about 25 Newton iterations each, against 205 points with an ideal source. With ``abstol=1e-10`` it takes 116 points at 3 iterations each, and the bench now sets that option. Its mode check also miscounted symbols, because indexed counters in ``.control`` were unreliable; they are scalars now. The bench finishes at every corner in about 4 CPU minutes.

Block benches over their share of CI
   The seven block benches other than the preamp's cost about 60 CPU minutes at the three corners. Device evaluation took 75 to 90 % of each run, so the cost follows the time points, and the step caps, not the circuits, set most of them. The reference ladder bench stepped at 10 ps through 180 ns of settled levels (18,038 points) and now caps the step at 100 ps (1,886 points). With that cap Newton failed on the mirror input ib at the fast corner, 14 ps into a code edge, because ngspice enters each edge with a tenth of the last step or of the edge, whichever is shorter, which gave 2 ps there against 1 ps under the 10 ps cap. Each code edge now has a corner at its middle on the same ramp, which holds those steps to 1 ps. The comparator bench went from a 0.25 ps to a 1 ps cap (19,508 to 5,110 points) and the clock bench from 0.5 to 1 ps (6,856 to 3,555), both keeping their output grids. KLU factors the kit cells' parasitic networks of the divider, clock, serialiser and deserialiser benches, and in the divider bench it also cut the Newton iterations from 21,485 to 12,139. The driver bench starts its pattern at 0, since its first symbol holds the operating point and is flat from the start, and keeps its 2 ps cap and KLU (9,551 to 8,051 points). At typical, slow and the cold slow crossing the reference voltages moved by less than 0.0003 mV, delays and edges by less than 0.05 ps, the comparator's latch energy by 0.006 fJ and the driver's figures not at all. Larger caps moved figures beyond that. A 2 ps cap moved the clock edge by 0.23 ps, and 3 and 4 ps caps moved the deserialiser's clock-to-output by 0.2 and 0.5 ps and its supply current by 0.3 and 0.6 %. The deserialiser bench therefore keeps its 2 ps cap, and a looser ``abstol`` did not reduce its iterations. Run side by side with the old decks at typical on a shared machine, the seven benches took 468 CPU s against 842, the most of it in the deserialiser (155 against 194) and driver (91 against 111) benches.

Sampling-phase trim
-------------------

A ramp from the reference current spread with the die
   The first trim charged a switched capacitance from a copy of the 20 µA reference and detected the ramp with an inverter. The PMOS mirror needed 0.53 V of gate drive, so it and its series switch left saturation as the ramp rose, and codes 0 to 32 spanned 90 ps at fast against 127 ps at typical. An 80 nm NMOS sink like the bias block's, 40 µA with its switch below it, kept its current, but codes 0 to 32 still spanned 103, 121 and 144 ps at fast, typical and slow, and the fixed stages (a start gate, a slow detector edge and a four-stage output latch) gave 71 to 114 ps at code 0 (a deck of the trim alone, driven by kit inverters). Both spread into the crossed skew, since the copy behind clkrep carries them too. The ramp now discharges through a resistor, whose R·C is 0.98 of typical at both slow and fast, the clock edge itself starts it, and two stages follow the detector. Codes 0 to 32 then spanned 69, 72 and 67 ps at fast, typical and slow with a 3 fF load.

Top codes compressed at slow
   With a 16-fin restore pair and a 0.3 fF unit, the restore after a late edge left the ramp node at 0.84 of vdd at code 63 at slow, and the upper half range was 42 ps against 65 ps below. The unit went to 0.18 fF and the restore pair to 24 fins a side. In the receive path the upper half at slow was still 44 ps against 72 ps below, with the delay at code 63 near 220 ps from the preamp. The resistor went from 19 to 14 kΩ, which leaves the restore more of the cycle, and the fired detector now opens a second 16-fin restore path two gates before run falls. The top steps at slow are 1.3 to 1.5 ps against 1.7 to 2.2 ps below, and the upper half range is 49 ps.

Ramp kicked by the clock's falling edge
   The restore pair's clock-gated PMOS sat on the ramp node, so cki falling half a cycle in kicked every ramp still running. Above the mid code the steps were 0.7 to 1.6 ps at fast against 2 to 2.5 ps below, and the upper half range was 52 ps against 86 ps. The clock-gated device now sits on the supply side of the pair, behind the run-gated one.

Large steps at the bank's carries
   An idle capacitor still loads the ramp node in series with its own node's wire and switch, a larger share for the small capacitors, so the small bits weighed less than their part. Codes 15 to 16 and 31 to 32 stepped 6.2 and 6.6 ps at slow and 7.0 ps at fast against a mean of 2.3 ps. Each capacitor is now sized so that its net weight is 0.16 fF a code with that share taken out.

Duty after the trim
   The late edge of each output waits for the other side's pull-up, one stage more than the sampling edge, and the duty of ck was 50.72, 51.28 and 50.40 % at typical, slow and fast. The pull-ups went from 6 to 8 fins, the inverters that drive them from 3 to 4 and the driver NMOS from 10 to 11, and the duty is 49.93, 50.26 and 49.81 %.

Block bench over its CPU
   Two clock periods a code with the receive load cost 285 CPU s at slow. One and a half periods a code, measuring ck's ramp on even codes and ckb's on odd ones, cost 184 s but put the two edges' offset of about 2 ps into every step. The bench measures ck alone over two periods a code. Its first code, measured 1.4 ns in, stepped 6.8 ps to the next at slow because the clock receiver had not settled, so the codes now start at 2.17 ns.

Carry steps with the wire loads doubled
   The bank was sized binary with 0.15 fF on each bank node, and an idle capacitor's weight is about its own node's wire in series with the capacitor, which the carries add up. With every wire load at 0.3 fF the largest step was 5.21, 5.14 and 4.85 ps at typical, slow and fast, and the upper half range at slow was 42.86 ps (schematic, clktrim bench at the three corners with cwire at 0.3 fF, 64 codes). The mend makes the unit large against a wire load, with the resistor lowered by the same factor so that R·C stays.
   Attempt 1 took the unit to 0.64 fF a code (4 times), the resistor to 3.5 kΩ, the start and hold devices and the bank switches to 4 times their fins and the restore devices to twice. With the loads doubled the largest step at typical fell to 2.75 ps (2.11 ps at the estimated loads), so the carries were mended there. At slow with the loads doubled the trim was not monotonic, because code 32 came out 0.66 ps faster than code 31 and code 33 stepped 4.55 ps. The one-fin inverter that drives the 128-fin switch of the top bit had probably not turned it off before the measured edge, since with stronger drivers (attempt 3) code 32 stepped like the other carries. The top steps at slow were 0.67 to 0.9 ps and the upper half range 40.7 ps, so the restore did not keep up with the larger capacitance.
   Attempt 2 took the restore devices to 4 times as well (128 fins on the clock-gated one) and drove the switches of the upper three bits from two- and four-fin inverters. The trim was not monotonic even at typical (a 31.6 ps jump near code 11, a mid-code delay of 77 ps against 156 ps), so the restore devices' gates loaded the clock that starts the ramp beyond what it can drive.
   Attempt 3 kept the stronger switch drivers and tried three sizes. With the unit at 4 times and the restore devices at 3 times, and with the unit at 3 times (0.48 fF a code, 4.67 kΩ) and the restore devices at twice, the trim at slow with the loads doubled was monotonic with largest steps of 2.89 and 2.94 ps, but the upper half range fell to 35.7 and 37.7 ps against 42.86 ps before, and to 42.1 ps at slow with the estimated loads for the second. With the unit and the restore devices both at twice (0.32 fF a code, 7 kΩ) the largest step with the loads doubled was 3.74 ps at typical and 3.52 ps at slow, and the upper half range at slow was 40.4 ps doubled and 44.99 ps at the estimated loads, against at least 45. Its fixed capacitor of 1.5 fF was about 1 fF more than the parasitics needed. With 0.5 fF there the slow corner gave a largest step of 1.99 ps and an upper half range of 46.1 ps at the estimated loads, and 3.62 ps and 41.96 ps with the loads doubled (mid-code delay 172.5 and 193.6 ps). This size was not run at typical and fast, nor in the clocks bench. The top steps at slow fall to 0.6 to 1.0 ps in every size, so the restore after a late edge limits the range, and its clock-gated device can't grow on the clock that starts the ramp. The circuit stays as it was, so the largest steps and the upper half range at slow with the loads doubled are still missed.

Sign windows past the trim's late end at fast silicon
   With the back-terminated driver's 11-fin predriver pull-down, the trim resting at code 32 and the phase search stepping its sign thresholds 8 to 32 trim codes, the transistor lane at fast silicon, 0.735 V and 105 °C made no wrong sign decision in 80 a phase with the sampling-phase code at 61, two codes from the top of its sweep, and both sign comparators stepped 32 codes, s0 up and s1 down, so those windows reached past code 61 at the search's largest step and the search would flag every pair. At the fast corner s1 stepped down did the same (0 of 80), and s0 stepped up made 7 wrong. These runs were a first form of the phase search end bench, one deck of 160 symbols for each end and pairing (signoff sim at fast on the design of commit 27e94e9, the deck with s0 down and s1 up at the late end not finished). The bench (phaseends) holds that case in two decks a corner. The model's worst-case windows (pulses of the model bench, no noise) show the cause: the sign window closes sharply after its centre, so its late edge hardly moves with the threshold, at 51.9, 50.2 and 47.9 ps after the magnitude eye's centre with the thresholds stepped 8, 16 and 24 codes at fast and 49.3, 47.3 and 44.6 ps at fast, 0.735 V and 105 °C, while the trim reached 51.1 ps above code 32 at fast and 45.5 ps hot. A larger step cannot mend it, because the window shuts before its late edge moves far enough (at 32 codes, about 63 mV at fast, every worst-case window of the eight pairs was shut). The early edge moves a lot with the step (−42.2, −22.7 and +3.9 ps at fast) and had 15 ps or more to spare below the end of the sweep.
   Attempt 1 rested the trim at code 26 (PHASE_REST in rtl/sildual_pkg.sv, which the receiver's logic loads at reset and clkrep's copy holds), so that matched dies would still sample at the magnitude eye's centre while the sweep would reach 61.4 ps after it and 47.4 ps before it at fast, and 54.8 and 42.3 ps at fast, 0.735 V and 105 °C. The trim circuit was unchanged. Code 24 would have left 44.0 ps below the rest code at fast, under the 45 ps of phase_trim_range. The model bench on that design trained every pair unflagged in 2,648, 2,382 and 2,647 word clocks at typical, slow and fast, against 2,692, 2,946 and 3,892 before, because at fast the search ended at its first step, and it kept sampling instants 5.0 to 10.3 ps after the magnitude eye's centre, so the magnitude margin at 1e-12 came to 29.01, 20.89 and 15.88 mV (signoff sim of the model bench at each corner).
   With the rest code at 26, the logic bench's early-sample case, whose trim of 3 ps a code was taken about code 32, started its pairs 58 ps early in place of 40, and pair 0 never locked. The cases that set a skew now take their trim about the rest code. On the case that the model bench wrote at typical on that design, pair 1 of nominal_training ended its search at the second step level, because its window at the first met the early end, and kept a code 4.2 ps past the centring band taken at the first step, so each pair's band is now taken at the level that its search ended on, read from the pair's logic. That case still failed seven cases on pair 5's u0 threshold (4.2 to 8.2 mV from its centre against 4.07 mV), which was not traced, so the committed typical case stayed the one from before the back-terminated driver (logic-typical-case in signoff/pending). window_wider_than_sweep ran past its 4,096 word clocks with its 0.2 ps trim taken about the rest code and keeps it about the case's mid code; that was not traced either.
   With the trim resting at 26, the phase search end bench (32 symbols a stretch, signoff sim at fast) found at least one wrong decision in every case at fast, the fewest 1 of 16 (s1 stepped down at code 61), and none of 16 at fast silicon, 0.735 V and 105 °C for s1 stepped either way at code 61, so the hot criterion is missed. With stretches of 112 symbols, 56 decisions a case as in a point of the search (seven words of eight decisions a phase), the same design gave a fewest of 4 at fast and, hot, 0 of 56 for s1 stepped up and 2 for s1 stepped down at code 61 (signoff sim of a copy of the bench outside the repository, about 3,700 CPU s a deck), so the short stretch does not make the miss. On the waveforms of the 32-symbol decks (read by a script outside the repository) code 61 samples 54.8 ps after the centre of the magnitude window at zero height at fast and 48.0 ps after it hot, 3 and 4 ps short of the model's reach, and one phase's sign window at ±70 and ±75 mV (32 codes come to about 75 mV there, judged from the samples that s0 and s1 decided wrong) stays open until 9.5 and 8.0 ps after code 61's instant, while at fast it is shut above ±63 mV and at ±63 mV closes at or before code 61. The eye is taller hot, so a step fixed in trim codes narrows it less, where the model's worst-case windows at 24 codes closed at 44.6 ps and were shut at 32.
   Attempt 2 held clkrep's copy of the trim 5 to 8 codes below a rest code of 26, so that the sweep would sit 9 to 14 ps later against the eye. It was tried only on the model: the model bench's training, replayed on the saved decks of that design with each pair's skew set to the copy's delay difference (no new ngspice runs), flagged pair 7 at slow (6,000 word clocks) with the copy at 18, and at 19 and 20 it trained every pair but with the model's windows 5 to 13 ps past the sweep's early end at the first step, so the searches ended at larger steps and kept instants up to 25.7 ps (0.205 UI) after the magnitude eye's centre at fast, against 5.0 to 10.3 ps. It was not kept.
   The transistor lane at typical on the design of attempt 1 came 20.10 % from the model against the 20 % of model_agreement, where the design resting at code 32 gave 19.25 % (signoff sim of the lane at typical, schematic; 0 errors in 168 symbols, sampling offset +0.032 UI), so attempt 1 was taken back and the trim rests at code 32 again. There the bench finds no wrong decision in 16 of s1 stepped either way at code 61 at fast (s0: 1 each way) and none in any case at code 61 hot (signoff sim of phaseends at fast; 3,847 and 3,726 CPU s at fast and hot, two decks each), so both criteria are missed. The clean-clone CI run of that design with the bench's two rows had not finished its lanes after 75 minutes, their pulse decks slowed by the bench's four decks beside them, and the CI run with 64-symbol stretches had outrun its 120, so for a time no row of CI judged the bench; its rows came back once every bench's ngspice runs took one of the machine's slots (README, CPU time). The logic bench keeps its centring band taken at the level that each pair's search ended on, and its skew cases' trims taken about the rest code.
   One phase's window ends later than the other's because the transmitter's symbols alternate in length. On the phase search end decks at the late end the line's zero crossings fall in two clusters whose spacing gives symbols of 127.5 and 122.5 ps at fast and 129.5 and 120.5 ps at fast, 0.735 V and 105 °C, the longer ones being those that s1 decides, which made the fewer wrong decisions. The serialiser bench, with its crossings split by the clock edge before them (a copy of its deck outside the repository), puts the output's crossing 15.1 ps after a rise of ck4 and 17.8 ps after a fall at fast, and 16.9 and 20.0 ps at fast, 0.735 V and 105 °C, while clkrep and the trim's copy delay ck4's rising and falling edges within 0.3 ps of each other (clocks bench, the same way). So the 2:1 mux lengthens the symbols it passes on a rise of ck4 by about 3 ps, and the line adds about 1.5 ps more hot; serialiser_eye (narrowest symbol at least 0.9 UI) holds at 0.972 UI there. Without any of the spread, s1's window at ±75 mV would still end about 3.5 ps past code 61 hot.
   Attempt 3 made every capacitor of the trim's bank 1.3 times larger and rested the trim at code 28, so that the sweep would reach later against the eye at every corner. In the clktrim deck at fast silicon, 0.735 V and 105 °C code 61 then lay 62.7 ps after the rest code's delay, against 42.6 ps for the committed trim, and the half ranges about code 28 were 59.5 and 66.0 ps (66.0 and 59.1 ps at slow); a bank 1.45 times larger, or 1.38 times, went past the clock period at slow or stopped rising there, and larger restore devices on x cut the range. The phase search end bench on that design at fast silicon, 0.735 V and 105 °C (signoff sim, 1,173 CPU s a deck) still found no wrong decision in 16 of s1 stepped up at code 61, while the other late cases made 1 to 4 and the early ones 2 to 6. On its waveforms (read by a script outside the repository) both phases at code 61 sampled the line, less the preamp's delay, about 6 ps before its zero crossings, so the stepped-up window of phase 1 reaches to within a few picoseconds of the symbol's end, and no reach of the sweep short of the next symbol can place it inside. With every wire load doubled that trim at slow stopped rising at code 55 (243 ps) and wrapped past the clock period at code 60, where the committed one rises to 233.2 ps at code 63. The model bench at typical on it trained every pair unflagged in 2,108 word clocks at code 30, 4.6 ps after the magnitude eye's centre, against code 36 and 7.0 ps. Attempt 3 was not kept, and the lane at typical on it was not run to its end.
   On the committed design the phase search end bench's late decks were run again with s1's preamp output saved as well as s0's (signoff sim of a copy of the bench outside the repository, at fast and at fast silicon, 0.735 V and 105 °C). Each decision was read as the sign of its preamp's output at its latch clock's edge, which gave the bench's late counts hot (none wrong) and, at fast, none for s0 stepped either way where the bench counted one, and the edges were then shifted later a picosecond at a time. The first wrong decision came 9, 13, 6 and 10 ps after code 61's edges at fast and 12, 21, 13 and 19 ps after them hot, for s0 stepped up, s1 stepped down, s0 stepped down and s1 stepped up. That is how much further the sweep must reach against the eye, plus the two codes inside its end.
   The serialiser's 2:1 mux passed the symbols that follow a fall of ck4 late, because fb, the input it passes then, was driven by a one-fin inverter that also carries the gate of the inverter driving f, while h, passed after a rise, comes from the latch's two-fin inverter. With Xfb at two fins the output crosses 16.86 ps after a rise of ck4 and 16.73 ps after a fall at fast silicon, 0.735 V and 105 °C, against 16.89 and 20.05 ps, and serialiser_eye there rose from 0.972 to 0.996 UI (a copy of the serialiser bench that writes its nodes, outside the repository).
   Attempt 4 took that serialiser and rested the trim at code 26 again, with clkrep's copy, on a branch (signoff sim runs of each bench, schematic). The clktrim bench gave half ranges of 49.33 and 63.43, 47.22 and 59.47, and 47.36 and 61.35 ps below and above code 26 at typical, slow and fast, and the serialiser's eye 0.992 to 0.998 UI; the clocks bench met its delay match. The phase search end bench met phase_search_ends at fast (wrong_min 2, the late cases 2 to 4 of 16), but hot s1 stepped down still made none of 16 at code 61, while the other late cases made 2 to 4. From the shifts above less the rest code's 9.3 ps and the mux's 3 ps, that window ends about 9 ps past code 61 hot, an estimate. The model trained every pair unflagged in 2,115, 2,115 and 2,089 word clocks at typical, slow and fast, at codes 29, 28 to 29 and 30, 3.4 to 6.7 ps after the magnitude eye's centre, with magnitude margins at 1e-12 of 27.05, 19.85 and 14.38 mV. The lane at fast made no error in 168 symbols, sampled 0.033 UI from the magnitude eye's centre, against 0.144 UI on the committed design, and came 13.87 % from the model. The lanes at typical and slow made no error, but came 22.25 and 24.63 % from the model against the 20 of model_agreement (model 107.53 and 85.33 mV, transistors 87.96 and 68.47 mV), where the committed design gives 19.25 and 15.35 % and attempt 1 gave 20.10 % at typical. The logic bench passed its 46 cases. With every wire load doubled the trim's half range below code 26 was 44.55 ps at slow and 43.66 ps at fast, against at least 45. Attempt 4 was not kept, because of the lanes at typical and slow; the model's optimism there, 17 to 20 mV of the magnitude eye, was not traced. On the typical lane's waveforms, sampled at the latch edges less the preamp's delay against the model's line at the same offset from its magnitude eye's centre (138 symbols, a script outside the repository), the outer levels came 7.3 mV inside the model's on average (172.8 against 180.1 mV) and the inner ones within 1.6 mV of it. The committed design's typical lane, read the same way (the clean-clone CI run of commit 5b7fd43), gives 5.8 mV for the outer levels and 1.6 mV for the inner ones, so the model's outer level is the likely place to look.

Lane
----

No operating point for the whole lane
   Gmin and source stepping both fail on the lane, because the weak cross-coupled keepers of clkbuf and clkrep and the latches have no unique DC solution with the clocks at rest. Starting from rest with ramped supplies (uic) avoided that, but the driver's common mode then took 10 ns to build up from zero and the receiver's clock started only at 6.5 ns. The lane now finds its operating point by ngspice's transient operating point alone (optran with a 4 ps step over 12 ns, with the clocks at rest), which takes a few CPU minutes. A 6 ns run is too short, because the driver's common mode is still at 0.04 V, and steps of 10 and 20 ps fail at the first time point.

Behavioural stand-ins too slow
   The first behavioural blocks used ideal switches and ternary B-sources, and the time step collapsed at each edge. Smooth tanh thresholds and conductances replaced them, but the behavioural lane still ran for more than 15 CPU minutes on 40 symbols without finishing, so the lane was closed on the transistor leaves directly and the stand-ins were kept only for debugging single blocks.

Eye measured against the wrong symbols
   The first lane runs closed with no bit errors but printed eyes of −390 mV. The search that matches the sampled line to the sent levels covered only 22 lags, fewer than the symbols between the start of the data and the first sampling instant. It now matches the first 64 samples over every lag.

Operating point at the fast corner
   The first step of the transient operating point diverged at the fast corner (node voltages reached 1e42, then NaN), and whether ngspice recovered depended only on its minimum step, which follows the step cap: a 3 ps cap passed and a 2 ps cap failed. The lane first retried with a finer step, at three more CPU minutes. Every node now carries 1 aF (``cshunt=1e-18``, under 1 % of a wire load), and the operating point is found in one try at the three corners and the four crossed corners. Optran's own supply ramp is not used, because after 12 ns it left the driver's common mode at 0.04 V.

Equal time stamps in the waveform file
   At eight printed digits two ngspice time points less than 1 fs apart printed as equal, and the waveform reader refused the file of the fast run. The lane now prints 13 digits.

B errors at the fast corner
   The fast lane made 2 B errors in 168 symbols with reference code 16, both on an outer level right after the opposite outer level. The first diagnosis judged the magnitude eye by its height (open by 52 mV) and looked for timing causes: preamp recovery, an early sampling phase and a deserialiser hold race. It never placed the threshold in the eye. At the fast corner code 16 gives 139 mV, while D1's eye at the latch instants runs from 89 to 140 mV and D2's from −138 to −93 mV, so the threshold sat on the edge of both eyes. ISI pulls the outer level in by up to 43 mV after a full-swing step, while the reference follows the DC levels. The error pattern is the worst-ISI symbol, which points at the threshold rather than at recovery. The reference search now moves each magnitude threshold to the centre of its own error-free window, and the lane runs with the codes that the logic found on the model.

Bench data racing the transmitter's ck2 at fast
   With the phase trim's bank 1.2 times larger, the model and lane benches at fast stopped with "the clock receiver's input stage does not toggle": every pulse of the pulse deck came out twice, one word apart, so the forwarded clock built from them had no swing. The bench's flip-flops that stand in for the logic's last stage take their data from sources that change a quarter of a ck2 period from where the transmitter's ck2 was taken to rise, 0.2 ns after a ckI edge, a figure from before the trim. With clkrep's trim copy at mid code the pulse decks (ck2tx over the first 4 to 5.5 ns) put the rise at 0.318 and 0.371 ns at fast and slow, and at 0.329, 0.351 and 0.383 ns at fast, typical and slow with the larger bank. The data therefore changed 7 ps after the ck2 edge at fast and 46 ps before it at slow on the committed bank, and 4 ps before it at fast with the larger one, which tipped the race. The data now change a quarter period from 0.355 ns, 88 ps or more from either candidate edge at fast and slow. The bench's timing, not the transmitter, was wrong; the model's eye at fast and typical over −32 to +40 ps about the magnitude centre came out the same to 1 mV before and after the mend.

Lane cost (open)
   The lane cost about 5 CPU s a bit (1,594 CPU s for 168 symbols at typical). KLU, clocks from a smooth source in place of pulse corners and aggressor corners only where its level changes took a short profile run from 354 to 333 CPU s. Device evaluation is 81 % of the time (2,274 BSIM-CMG instances, 440 of them in kit cells), the 2 ps step cap sets 86 % of the time steps at typical, and each time point takes about four Newton iterations. The CPU figures below come from ngspice's rusage on a shared machine, where a Newton iteration cost 20 to 28 ms of CPU time with the load, so the iteration counts are the firmer measure. Each attempt was held to the figures of the last CI run at the same corner.
   Attempt 1 loosened the Newton tolerances on a profile of the operating point and 6 ns of transient at typical. With ``abstol=1e-10`` the transient took 12,656 iterations against 12,738. ``vntol=1e-5`` with ``reltol=2e-3`` took 12,053 iterations and 1.5 % fewer time points. Full runs with the latter on top of attempt 2 kept the errors at 0 and every figure within 0.09 mV and 0.003 UI at typical and fast, and took 4 % fewer iterations at typical (54,286) and 9 % fewer at fast (56,141), while the CPU time measured on the loaded machine rose. The tolerances also set the transient operating point, which was not rerun at slow and at the crossed corners, so they stay at their defaults.
   Attempt 2 feeds the bench's data and aggressor waveforms from B-sources with a pwl of time in place of PWL sources. Every PWL corner is a breakpoint, after which ngspice cuts the step tenfold and drops to first order, and 958 of the 13,842 time steps at typical were shorter than 1 ps, against 18 with B-sources. The run also ends 1.75 ns after the data in place of 3 ns, because every word reaches the capture flip-flops within 1.5 ns at the three corners. The iterations fell from 62,122 to 56,703 at typical, from 60,338 to 55,035 at slow and from 66,301 to 61,691 at fast, and typical took 1,366 CPU s (4.1 CPU s a bit). The errors stayed at 0 on 168 symbols, and the figures moved by at most 0.13 mV in eye height, 0.003 UI in eye width (0.712 against 0.709 UI at fast) and 0.001 UI in sampling offset, and the energy by less than 0.0001 pJ a bit. The lane keeps this change.
   Attempt 3 raised the step cap on top of attempt 2. With 2.5 ps typical took 1,202 CPU s (3.6 CPU s a bit) and held its figures within 0.51 mV and 0.002 UI, but the eye width at the fast corner moved by 0.008 UI (0.717 UI). With 3 ps typical took 1,029 CPU s and its sign eye moved by 1.05 mV. The cap stays at 2 ps.
   The rest of the run does not shorten either. An 8 ps step for the transient operating point failed at typical with a singular matrix, and 10 ns of it in place of 12 left the data line at the fast corner 73 mV below its level after 12 ns. Starting the eye two words earlier lowers the sign eye at typical by 4.8 mV, and judging the first 140 of its 144 symbols raises the magnitude eye by 3.3 mV, so the settling words and the symbol count stay. The cost was 4.1 CPU s a bit at typical against the 2 planned.
   The transient operating point then went from 12 to 24 ns, because the transmitter was still settling when the first symbols were judged ("Model and lane apart at slow"). That costs about 400 CPU s a corner. With it the transistor lane took 1,462, 1,344 and 1,513 CPU s at typical, slow and fast in the CI run of commit dc8618e, about 4.4 CPU s a bit, with 0 errors at each corner.

B error on a late decision with the wire loads doubled
   A lane at typical with every wire load at 0.3 fF (mismatch seed 1, trained codes, phase code 42 where the estimated loads give 37) made one B error in 168 symbols with a 69.9 mV magnitude eye at the pins and a sampling offset of +0.140 UI. The symbol was an isolated +3 between a −3 and a +1. At the latch edge, referred back by the preamp's small-signal delay (24.5 ps), the line stood at 145 mV, 25 mV above +Vref, but D1's preamp output, recovering from about −350 mV, reached only +30 mV 10 ps before the edge, was at +26 mV at the edge and crossed zero 15 ps after it, so the latch decided 0. A second wrong decision of the same kind (D2 on an isolated −3 after a +3, preamp at −45 mV at the edge) came before the compared symbols. The eye at the pins misses this, because the comparator decides on the preamp's output, whose large-signal recovery from the opposite outer level is ISI of its own, and the late instant exposes it. The mends are at the causes: the preamp bench holds the preamp's recovery from its largest input as a row at every corner, the model bench plays its worst patterns through the transistor comparators at the kept instant so that the model's eye is the one the latch decides on, and the sampling instant is to centre the magnitude eye (the magnitude phase pass, not built yet). With the preamp of twenty times the first design's current (recovery 45.1 ps at typical with the loads doubled) the same lane at typical made no error in 168 symbols, with a sampling offset of +0.042 UI and model agreement 9.1 % (make wireloads, doc/wire_loads.csv).

B error on the line's own ISI at fast with the wire loads doubled
   At fast with every wire load at 0.3 fF (sampling offset −0.042 UI, magnitude eye 33.9 mV, model agreement 23.1 %) the one B error fell on the same pattern, an isolated +3 after a −3, but there the line itself peaked at 137 mV against a threshold of 140 mV. The outer level after a full-swing step was 60 mV short of its settled 200 mV, the ISI of a current-source driver that returns the far end's reflection one round trip later, and the model, 23 % high on the eye, had placed the threshold in an eye that it overestimated. The planned mend is the back-terminated driver, which absorbs the reflected wave at the transmitter, and it is not in the design ("Back-terminated driver: model and lane apart"). With the preamp of twenty times the first design's current and the current-source driver the lane at fast with the loads doubled made no error in 168 symbols, with a 35.3 mV magnitude eye, a sampling offset of −0.039 UI and model agreement 5.3 % (make wireloads, doc/wire_loads.csv), so this pattern no longer errs there, but the line's ISI that caused it is still in the eye.

Pulse windows that did not close
   With each pulse's window cut where its estimated remainder is under 0.5 mV, and every event of the pulse deck 66 UI after the one before it, the model bench on the current-source driver failed at typical and at fast. At typical the B pulses at −1 and +1 still had estimated remainders of 1.56 and 1.36 mV 64 UI after their launch, decaying by about 3.3 % a UI with the driver's slow bias, and the envelopes of the A pulses and the aggressor's pulse grew at the ends of their windows, because the line's own level still drifted after the transient operating point (0.17 mV over the first 10 ns). That deck took 2,037 CPU s, against about 400 with 8 UI windows (signoff sim of the model bench on commit 0a77663). Each pulse is now taken less the straight line fitted to the 6 UI before its launch, a deck of events 24 UI apart is solved first and one 70 UI apart only where a window stays open, and a tail that no longer decays over its last 4 UI is held at its largest envelope for 64 more UI. On the back-terminated driver the short deck took 865 CPU s at typical, and the outer A pulse held a residue of about 3 µV from 13 UI on, which an earlier rule, that gave a flat tail above 2 µV no bound, sent to the long deck (signoff sim of the model bench at typical on commit ad0f4d9, stopped during the long deck). In the clean-clone CI run of commit 3f53544 the short deck closed at typical (largest remainder 0.20 mV) but not at fast, where the envelopes of the outer A pulse and the aggressor's pulse over their last 4 UI wobbled with a ringing of about two UI, so the decay from one UI to the next came out at one or more and the tails were held, at 0.99 and 0.55 mV; the long deck then ran at fast in both the model and the lane bench. The decay is now taken between envelopes two UI apart, and on that run's short deck at fast the largest remainder comes to 0.066 mV (pulses.py on the saved waveforms, outside the repository).

Pulse deck at slow stopped by its time step
   In the same run the model and lane benches failed at slow: the short pulse deck stopped at 18.335 ns with 'Timestep too small' at node ckqb, after 1,041 CPU s. 18.3346 ns is the corner of the PWL source where a data edge starts at a flip-flop's input (the outer A pulse's bit), and copies of the deck with method=trap or with a tenfold cshunt stopped the same way at 6.3346 ns, the corner where a B edge starts, while the deck as it was passed that instant. ngspice cuts the time step tenfold after every breakpoint, and where a cut fails moves with the options, so no option was a fix. The data and aggressor sources of the pulse decks are now B-source pwl expressions, as the lane's have been, which set no breakpoints. Copies of the model bench's short deck with these sources (ngspice, outside the repository) then ran to their end at typical, slow and fast in 806, 769 and 863 CPU s, against 865 CPU s for the deck with PWL sources at typical, and every window closed on the short deck, within 8, 8 and 11 UI.

CI over its time
   The clean-clone CI run of commit 3f53544 would have outrun its 120 minutes on eight cores. Besides the long deck at fast and the failures at slow above, the planted fault preamp_trim_sign reran the model bench at three corners (4,370 CPU s in the run of commit 591be90), and the model and lane benches now solve their own pulse decks, phase trim and comparator states (about 1,300, 500 and 450 CPU s a corner). The fault is now caught by a row of the preamp bench, preamp_trim_range (the trim range of one preamp without mismatch, at least 45 mV), which the patched copy misses at −90.05 mV at typical (signoff sim of the preamp bench on a patched copy, 188 CPU s).
   The CI run of commit 9bbaf11 passed in 7,181 s, 19 s inside its limit, with the same benches as the run of commit 27e94e9, which passed in 4,916 s. CI runs twelve benches at once, and the model, lane and mismatch benches each run up to three ngspice decks, so the load on the eight cores reached 20 to 30, and the CPU time of a run rose with it: the model bench took about 3,000 CPU s a corner in the clean-clone CI run of commit 2856d6a against 1,983 s in a signoff sim at typical with about eight runs on the machine, and sixteen copies of the model's clktrim deck started together on the eight cores had each used 547 CPU s after 1,098 s of wall time without finishing, against 260 to 355 CPU s for that deck with eight or fewer runs beside it. Each ngspice run of a bench now also takes one of as many slots as the machine has cores, a lock on a file that every bench shares (sildual/spice.py), and waits while all are taken. In the first clean-clone CI run with the slots (commit 106db8e, stopped at 37 minutes) a bench whose run had just ended took the freed slot at once for its next deck, ahead of the benches that polled for one every half second, and the mismatch bench at typical had not started a deck after 34 minutes against its time-out of 80; a waiter now queues on a door's lock first, and only the waiter that holds it polls for the next free slot.
   The clean-clone CI run of commit 5b7fd43 failed after 7,410 s: the mismatch bench had not finished at any corner after its 80 minutes. It started with the lanes, models and phase search end decks and waited for slots behind them, while every bench took about 40 % more CPU time than in the run of commit df70184 (51,400 CPU s in all against 36,100; the lane 5,460 to 5,790 CPU s a corner against 3,820 to 3,990, the serialiser bench 590 to 750 against 350 to 480) with the same design, so the machine ran slower that day. The model bench there ended 76 minutes after its start, against its 90. Every bench whose ngspice runs take slots (clktrim, model, mismatch, lane and phaseends) now has the 90 minutes that the lane and phaseends had; the run's 123.5 minutes of wall time, over the 120 of CI, were not cut.

Logic
-----

Reference search on the typical case
   On the model's typical case (comparator noise 5.2 mV rms) the first search left magnitude thresholds up to 7.8 mV from their noise-free eye centres against the bench's allowance of two trim steps plus 1 mV, and 9 of the 27 cocotb cases missed. It swept the trims in steps of two codes for 16 words a point and took each window edge at the first errored word. The worst pattern of an edge comes once in 254 symbols of each phase, so about once a point, and the first error landed anywhere within about two noise sigmas of the edge. The misses had both signs.
   Attempt 1 made the search two-stage: a coarse sweep in steps of four codes (6 words a point), then each edge scanned code by code from eight codes inside it outward (32 words a point), the edge taken from the number of points with at most one errored word, and the middle code rounded up. On the typical case 4 of 27 cases missed, among them two thresholds 4.7 mV off against 4.2 mV. A Python model of the search, run outside the repository on the typical case's eight pairs with four noise seeds, showed why. About 5 to 7 of 128 thresholds still missed, but 1 of 128 when the middle was taken in millivolts. The trim step at reference code 16 differs between the two signs of the code (about 14 % smaller on positive codes for D1 and 19 % larger for D2 on every seed, against equal steps at code 0), so the middle code of a window that spans code 0 sits up to 3 mV from its middle voltage, below it on D2.
   Attempt 2 took the middle in volts, weighing positive codes by 14/16 of the negative step for D1 and 19/16 for D2, with 12 coarse words and 40 fine words. One threshold still missed, at +5.4 mV against 4.4 mV, because a stray error had shortened a coarse window and the fine scan ended inside the true edge. With one errored word allowed at a coarse point, two pairs found no fine point under the bar, as their coarse windows were now too wide, and were flagged after the retry. Scanning from eleven codes inside (18 points, 32 words) left one miss: a comparator whose window was not moved came back 3 codes away from its first training in one_offset_moves_one_window, which allows 2. The scans spent most of their words far from the edge, so the middle still wandered by up to 2 codes between trainings.
   Attempt 3 tracks each edge instead of scanning it. After the coarse sweep each comparator's code steps one code inward on an errored word and a sixteenth of a code outward on a clean one, which settles where one word in seventeen is errored, and the edge is the mean position over 512 words after 128 words of settling. Every word is spent near the edge. The model of the search gave no miss in 512 thresholds (worst 0.62 of the allowance) and no comparator that moved by more than 2 codes between two trainings in 256. The cocotb bench passes all 27 cases on the typical case, and the logic bench now runs that case. The search takes 1,785 word clocks, and the training run on the typical case reaches mission in 2,137 (1,419 before), inside the 4,096 of the specification. A transmitter reset during the search still trains on its retry inside that limit.
   After the trim DAC's units were degenerated ("Trim step at the fast corner"), the positive-code step at reference code 16 became 0.73 of the negative one for D1 and 1.37 for D2 at typical (0.71 and 1.43 at fast), and the search's weights went from 14/16 and 19/16 to 12/16 and 22/16. The weights are fixed in the RTL at the typical corner's figures, so at the other corners the middle is taken with a small error.
   At the fast corner pair 2 of the model's case fails its first final check and trains on the retry, so the eight pairs reach mission in 3,988 word clocks against 2,137 at typical and slow (CI run of commit dc8618e), 108 under the specification's 4,096.

Training time with the phase search
   With the phase search ahead of it, the reference search (1,785 word clocks) ran into the search's time-out of 1,920 word clocks, and a retry after a disturbance late in the search could not fit in 4,096. The reference search now takes 6 words a coarse point (10 before) and averages each edge over 256 words (512 before), so it takes 1,149 word clocks, and it ends at once when four words of sign errors show that the checkers lost the sequence, so a disturbed search costs only the words up to the disturbance. A first try also cut the settling of each edge from 128 words to 64, and on the synthetic case three thresholds came out 3.5, 3.6 and 4.0 mV from their eye centres against allowances of 3.3, 3.6 and 3.3 mV. With 128 words of settling the 4.0 mV miss (pair 5's u1 in unequal_gain_mismatch) came back once, and that case passed alone with either 10 coarse words or 512 words of averaging, so the shorter search is close to its allowance on that threshold. The phase search takes 7 words a point after 4 of settling and moves the code by up to 8 codes a word clock, about 620 word clocks. The final search passed the 33 cases in one run on the synthetic case and one on a scratch grid from the model's typical pulses. The eight pairs reached mission in 2,080 and 2,144 word clocks, and in 3,805 and 3,865 after a transmitter reset or a clock stop near the end of the reference search, the latest point at which a disturbance still costs a whole search again.

Width of the stepped window (open)
   The plan asked for a sign step that leaves a window of about 0.3 UI. Grids built outside the repository from the model bench's pulses at typical and at fast (cursors from the model at each instant, both phases alike) give a sign eye open from −41 to +48 ps about the magnitude centre at typical and from −29 to +33 ps at fast, worst case at zero threshold, with a flat top of about 27 mV half height at typical and 15 mV at fast, and 6.5 and 7.5 mV of noise. A step of 16 codes (22 mV at typical) gave windows of about 22 codes (0.42 UI) at typical. A step of 20 codes broke the windows at typical into pieces on the flat top, and the kept codes of the eight pairs spread over 8 codes. At fast a step of 12 codes (24 mV) broke them already, down to windows of 3 codes. A step of 8 codes (about 11 mV at typical and 16 mV at fast) keeps one window at both corners, about 33 codes (0.63 UI) wide at typical and 20 to 40 codes at fast, with the kept codes of the eight pairs within 3 codes of each other. The search keeps that step, so its window is about twice as wide as planned, and the skew that it takes back without touching an end of the sweep is about ±35 ps at typical with 2.4 ps a code. Because the eye at typical opens slowly before its centre and closes sharply after it, the kept code lies 5 to 10 ps after the magnitude centre.

Stepped windows beyond the sweep with the dies crossed (open)
   With the transmitter's die at slow and the receiver's at fast, and the reverse, training flagged every pair of the eight on the model at the receiver's corner (crossed skews +20.86 and −20.56 ps, make crossed), because a stepped window ran into an end of the trim's sweep. The lanes at the codes found made no error, but those codes are not trained codes. At fast the worst-case sign eye is open from about −30 to +33 ps about the magnitude centre, tallest (28 mV) at +25 ps, and the sweep with the skew ends at +30.2 ps, so the window reaches the end by about 3 ps. At slow the eye is open from about −49 to +51 ps with a flat top of 39 mV, and the sweep with the skew starts at −37.1 ps, so a window at a step of 8 to 15 mV reaches the start by about 10 ps (model's sign bounds on each run's pulses and trim table). A fixed step in trim codes can't serve both corners: at slow it would need about 30 mV to narrow the window enough, which shuts the fast eye. Training runs of the RTL on the two crossed cases with a step of 12, 16, 20 and 24 codes and a clean-point bar of 0, 2 and 4 errored words flagged every pair, or all but three (step 16, bar 0). The next step is a step set from the sign eye's own height, measured at the mid code before the phase sweeps, or a wider trim range (about 66 ps below the mid code at slow and 55 ps above it at fast).
   A bank 1.2 times larger (every bank capacitor 1.2 times, the resistor kept) gave a largest step of 2.73, 2.43 and 2.55 ps and half ranges of 71.9 / 61.1, 68.8 / 52.5 and 68.8 / 61.3 ps below / above the mid code at typical, slow and fast (clktrim bench, schematic), and the clocks bench met its delay match (+1.25, −1.95, +2.28 ps) with crossed skews of +20.6 and −20.3 ps. The crossed windows then stayed inside the sweep: on the crossed runs' training cases with that bank's trim tables (RTL in Icarus) every pair trained with the receiver at slow in 2,662 word clocks, and with the receiver at fast every pair's phase search ended unflagged but pair 8 failed both final checks on its magnitude thresholds, where seed 8's worst-case magnitude eye is about 20 mV against 7.5 mV rms of noise. The model bench at fast on that design flagged pair 1 after two final checks (cal_time 6,000 word clocks, signoff sim of the model at fast), and with the wire loads doubled the trim at slow was not monotonic, code 63 running past the clock period (make wireloads, clktrim at slow_doubled). The bank went back to its former size ("Training at the fast corner depends on the noise draw").

Windows beyond the sweep at slow
   In the clean-clone CI run of commit 3d4bbbf the model bench at slow trained only one pair of eight (cal_time 6,000 word clocks, the bench's cap), because at the step of 8 codes the sign windows at slow (the eye is open from about −49 to +51 ps about the magnitude centre) reach an end of the trim's sweep and flag the pair. Steps of 12, 16 and 20 codes with clean-point bars of 0 to 2 words still flagged three to eight pairs of the slow case, and larger steps shut the fast eye. The search now measures a window that reaches an end again at twice and then three times the step, where it is narrower, before it flags the pair, and the search time-out went from 1,920 to 2,560 word clocks. On the training cases of that CI run (RTL in Icarus, outside the repository) every pair trained at typical, slow and fast in 2,163, 2,765 and 2,756 word clocks, at codes 34 to 39, 36 to 41 and 31 to 39. On the crossed cases every pair trained with the receiver at slow (5,501 word clocks, with a retry, over the 4,096 of the cal_time row), and five of eight with the receiver at fast.

Retry and time-out against three step levels
   With the model's typical case regenerated after the bench's data timing was mended, window_wider_than_sweep (a 12.6 ps sweep, so every window at the first step touches both ends) failed: training did not end inside 4,096 word clocks, because a pair whose window still reached an end at the largest step repeated all three step levels on its retry. With the retry starting at the largest step, pair 5 then ran into the search time-out of 2,560 word clocks: three step levels (about 620 word clocks each) and the reference search (1,149) need about 3,000. The retry after a window that reached an end at every step now starts at the largest step, and the search time-out is 3,328 word clocks. The logic bench then passed its 33 cases, with every pair of that case trained at the largest step (signoff sim of the logic bench). The model's typical, slow and fast cases flag no pair and never reach the time-out, so their training is unchanged.

Sign windows at fast with the back-terminated driver
   With the back-terminated driver the model's worst-case sign eye at fast grew from 26.8 to 81.3 mV, and training on the model at fast flagged pairs 3, 6 and 7 (cal_time 6,000 word clocks, signoff sim of the model at fast on the merged driver and fourfold preamp), because their sign windows still reached an end of the sweep at three times the step of 8 codes. A fourth step level, four times the step, keeps every window of that case inside the sweep, and every pair trains with the bench's seed 7 in 3,281 word clocks. The search time-out of 3,328 word clocks stays, since the logic bench passed its 33 cases with the fourth level (signoff sim of the logic bench). On the same case with noise seeds 1 to 8 every pair reaches mission, but seeds 1, 2, 5 and 8 need a retry after a failed final check, and the retry sweeps all four step levels again, so they take 4,194 to 4,381 word clocks (make seeds). A retry that started at the step where the last search ended was tried: pairs failed on seeds 1, 2 and 5 (Icarus on the fast case), and the change was taken back.

Training at the fast corner depends on the noise draw
   The behavioural lane that trains the RTL on the model draws its comparator noise from a fixed seed (7). On the model's fast case, with noise seeds 1 to 5 and 7 (Icarus runs outside the repository), training reached mission for all eight pairs with seeds 2, 3 and 7 and flagged a pair with seeds 1, 4 and 5 on the case from before the bench's data timing was mended, and with the 1.2 times larger bank it passed with seeds 1, 2, 3 and 5 and flagged a pair with 4 and 7. On the case of the committed design (signoff sim of the model at fast) seeds 1, 2, 3, 5 and 7 passed and seed 4 flagged a pair; 4 of those 48 pair trainings needed a retry. Between one final check in six and one in twelve fails, and a pair that fails two is flagged. The worst-case magnitude eye at fast is 19 to 22 mV at the instants that the phase search keeps, a dip between a hump of 25 mV about 8 ps before the magnitude centre and one of 37 mV about 24 ps after it, against 7.5 mV rms of comparator noise, so the worst patterns err at the 32-word check. With noise seeds 1 to 8 on the fast case of commit 2341de1 (make seeds, doc/training_seeds.csv) seed 4 fails pair 4 after its retry and seeds 2, 6 and 8 need a retry, taking 3,817 to 3,958 word clocks, while the typical and slow cases train every pair with every seed. The cal_time row at fast is met with the fixed seed, not with margin, and any change that moves the fast case's codes or pulses can flag a pair. The mend is margin at fast (the eye's dip or the noise), not a looser check.
   With the eightfold preamp (2.84, 2.91 and 3.21 mV rms of comparator noise) and the current-source driver, every pair trains with no flag and no retry at every corner with noise seeds 1 to 8, in 2,148 to 2,162, 2,671 to 3,262 and 2,144 to 2,699 word clocks at typical, slow and fast (make seeds on the model bench runs of commit 7415e5a). With the preamp of twenty times the first design's current it is the same with 2,122 to 2,160, 2,632 to 2,672 and 2,127 to 2,179 word clocks (make seeds on the model bench runs of commit 0e56e2a, doc/training_seeds.csv).

Synthetic case against the trim DAC's steps
   The synthetic training case gave the magnitude trims equal steps on both signs of the code, while the reference search weighs positive codes by the degenerated DAC's unequal steps at reference code 16, so the search's middle missed the eye's middle on the synthetic case (pair 0's u0 4.7 mV from its centre against 3.6 mV in nominal_training, before the phase search). The generator now gives positive codes 0.75 of the negative step for D1 and 1.375 for D2, as the characterised comparators have, and the worst threshold in the same case came to 2.2 mV.

Offset calibration on the typical case
   With 15 votes a decision, 5.2 mV of noise and a 1.2 mV step, the last bits of the successive approximation follow the noise, and on the typical case pair 0's s1 was calibrated two steps from the noise-free result, against the one step that nominal_training allows. A run with 63 votes and the first two-stage search failed nominal_training on the synthetic case, where pair 6 failed its first final check and trained on the retry; the cause was not traced, and the change was taken back. Each decision now takes 127 votes (sixteen words of eight samples, less one), which puts a wrong decision two steps from the trip point below 1e-4. Calibration takes 280 word clocks (84 before), and its time-out went from 256 to 320 word clocks.

Word clock net as clock and data
   The word clock came from the top bit of the logic's ck2 divider, so one net was a clock and the divider's count logic read it too. The flow's tree builder then built a clock tree into that count logic. The word clock now has a register of its own in die_clocks, in step with the divider's top bit, whose net drives clock pins only (signoff sim of the logic bench: 33 cases, 0 failures, 0 unknown outputs).

Finishing arithmetic of the reference search
   The receiver's die placed at −411.53 ps at slow in the clean-clone CI run of commit e071b2c. Its worst path was the reference search's finishing arithmetic, which in one word clock took a comparator's two window edges, weighed them with the positive-code steps, added them and compared the sum with a candidate code's volts (about 2.4 ns at 0.63 V and 100 °C against 2 ns). The repair after the tree mended it in 25 minutes. The edges' volts are now registered in the first of the eight word clocks that each comparator has, and its bits are decided in the other seven, with the same codes and word clocks on both committed training cases (Icarus). With that change alone flow/run outside CI (NUM_CORES 4) placed the receiver at +30.50 ps at slow, and the repair after the tree found no setup violation.

Hold at the word clock's reset synchroniser
   The word clock's reset synchroniser shifted in ck2_rst, a ck2 register's output, so a ck2 path ended in the word clock domain at the same edge, while the word clock's tree (six buffer levels to 8,933 sinks) reaches its registers far later than ck2's. After the repair after the tree it still missed hold by 228.37 ps in the run above. The word clock starts only once ck2_rst has fallen, so the synchroniser now shifts in a constant low and releases at the same word clock edge as before, with no ck2 path into it. The reset test and the logic bench passed, and training is unchanged.

Deserialiser words against the word clock's tree
   The word registers took the deserialiser's groups, which shift on every ck2 fall, so the default hold check saw the next change 250 ps after the word clock's edge, less than the word clock tree's lag behind ck2. After the tree 373 endpoints missed hold by up to 236.42 ps, and the repair stopped at −112.57 ps with 2,327 hold buffers (flow/run outside CI, NUM_CORES 6, on commit c24159e without the held words). The groups are now held: registers in each pair take the group on the ck2 fall before the word clock rises and keep it for four ck2 cycles, and rx.sdc moves the hold check from those registers three ck2 cycles later. A first try decoded the held registers' enable from the divider's phase, a half-cycle path to 256 enables, and placed at −242.67 ps at slow. The enable is now a register of its own, set on the ck2 fall before. After the tree 107 endpoints then missed hold, and 155 hold buffers mended all of them (flow/run outside CI on commit c24159e, NUM_CORES 4). Training is unchanged on both committed cases and the logic bench passed.

Receiver logic too large for the flow's time
   With the mends above flow/run outside CI routed both dies (NUM_CORES 6, on commit c24159e without the held words, beside other flow runs). The receiver met setup at +31.62 ps and hold at +0.44 ps with no violation, 80,084 cells, in 50 minutes 40 seconds and about 11,200 CPU s for both dies. Its detailed routing alone took 28 minutes and 7,585 CPU s with a peak of 11.4 GB, and pin access ran twice, about 5 minutes in the global routing stage and again in the detailed router. Skipping the stages' own metrics (SKIP_REPORT_METRICS, the bench's figures come from flow/timing.tcl) cut the clock tree stage from 295 to 121 s and placement by about two minutes. With the held words and NUM_CORES 4 the same flow took 70 minutes 25 seconds (detailed routing 41 minutes on three threads) and met setup at +48.93 ps, but missed hold by 11.60 ps at fast, from the register port's cfg_address to the read data register, which the repair after the tree had left at its 10 ps margin on estimated wires. The hold margin of the repair is now 30 ps. The flat receiver is too large to route beside the lanes in CI, so the bench's limit went from 40 to 80 minutes and it is the spec group's longest run.
   A first hierarchy (one pair's logic as a block, rx_pair, built once and placed eight times by rx_top with the stock flow's BLOCKS) routed the block in about 11.5 minutes on three threads with +27.58 ps setup, +10.04 ps hold and no violation (9,727 cells), but not the top: the floorplan from CORE_UTILIZATION counted the blocks' area and made a die of 260 µm with the blocks stacked in two columns, whose 4 µm channels and die edge overflowed in global routing, and the divider's phase, from a ck2 rise in the top to the held registers' enable in each block on the fall, placed at −211.6 ps at slow across it. Mend: the block has a fixed 58.32 µm outline, the top a fixed 278.64 × 155.52 µm die with the eight blocks in two rows of four, 10.8 µm channels between them and a 25.92 µm band between the rows for the top's own logic (flow/rx_pairs.tcl), and each block takes the divider's phase into a ck2 register of its own, so that the path from the top has a whole ck2 cycle and the enable follows a cycle later (same codes, flags and word clocks on both committed training cases in Icarus; logic bench 33 cases, 0 failures). flow/run outside CI (NUM_CORES 6, nothing else running) then routed both dies with every flow figure met in 22 minutes 16 seconds and 4,853 CPU s, against about 50 minutes and 11,200 CPU s flat: the block in about 7 minutes (detailed routing 3:25, 859 CPU s), the top in about 12 (5,593 cells, detailed routing 8:16, 2,067 CPU s, peak 5.2 GB), the transmitter beside them on one core in about 8.5. The register port's hold, which the flat die missed, was met at +28.96 ps at fast. The bench's limit is now 45 minutes. In the clean-clone CI run of commit bc8120f, beside the lanes (and, from its 22nd minute, a flow run and a logic bench outside it at lower priority), the bench took 2,282 s and 5,161 CPU s, and the top's global routes came to 189,205 µm, most of them the 128 count wires of each pair to the register block. Each pair block now gives the register port the one count that its address selects (4 wires a pair and a 5-bit select shared by all), which took the top from 5,593 to 3,564 cells, its global routes to 159,815 µm and its detailed routing from 2,067 to 1,845 CPU s outside CI, with the same figures met; read cycles and logic cases are unchanged. In the clean-clone CI run of commit 392ec49 the bench then took 2,026 s and 4,691 CPU s, and the lanes beside it 2,340 to 2,465 s.

Receiver's die on one core in signoff runs
   flow/run took its core count from nproc, which obeys OMP_NUM_THREADS, and signoff runs every bench with OMP_NUM_THREADS set to 1. In every signoff run the flow therefore had two cores, one a die, whatever its cap, while the runs outside CI set NUM_CORES. The first clean-clone CI run of commit c8cffa8 showed it: after 28 minutes the receiver's global routing ran on one thread with the machine otherwise idle, and that run was stopped. flow/run now asks nproc without that setting.

Layout fault that crashed the placer
   The first layout fault typed ck2's period as 0.5, as if in nanoseconds, in the picosecond constraints. OpenROAD's global placement crashed on it, which is no catch. The fault now types ck2's period as ck4's (250 ps). In the clean-clone CI run of commit e071b2c its run stopped the receiver after placement at −1,422 ps, but the clean run did not meet flow_setup then, so it caught nothing. With the mended receiver the stop lies at −600 ps, above which the repair after the tree has been seen to mend about 400 ps, and outside CI (NUM_CORES 3, beside other flow runs) the faulted run on commit c24159e stopped the receiver after placement at −738.66 ps and routed the transmitter at −88.73 ps setup and +1.81 ps hold in 12 minutes 11 seconds. With the hierarchy the fault also types the pair block's ck2 period, from which its word clock's period follows. Outside CI the faulted block then placed at −596.14 ps at slow (−81.52 at fast), just above that stop, so the run went on through the block's tree and routing. The repair after the tree has mended at most about 400 ps, so the stop now lies at −450 ps, which the clean block (+74.25 ps placed at slow) and top (+17.19 ps) are far above. In that CI run the faulted run stopped the pair block at −596.14 ps, but the transmitter's whole flow on one core made it the faults group's longest run (759 s against 652 s for preamp_trim_sign), so the transmitter now takes a third of the cores (three of eight), which took its flow from about 8.5 to 5 minutes outside CI; in the clean-clone CI run of commit 392ec49 the fault took 610 s, stopping the block at −629.93 ps, and preamp_trim_sign 736 s.

Fail flag from a late word clock
   With ck2 started 300 ns after rst_n was released (clk_cfg at 125 MHz, default time-outs), the idle time-out expired twice before the word clock ran, and the second expiry set the pair's stopped-clock flag, which only a write of control bit 0 cleared. The pair then trained with the flag set (pair status 0x40000f91, die status 0x0000ff01). On a package the forwarded clock starts whenever the transmitter does, so the flag must not outlive the clock's absence. The idle expiry now sets the flag alone, without the time-out bit, and any state change of the sequencer clears it, so a late clock leaves the pair to train and a clock that never starts is still flagged. The status fields and counts that come from word clock registers read 0 until the word clock's first edge, since those registers have no reset value before it. The same check at twice a lock time-out of one or two clk_cfg cycles fired before the sequencer's answer crossed back and flagged a running pair, so it now waits at least 16 cycles after an expiry. The logic bench covers ck2 started 0.3, 3 and 30 µs late and never, and lock time-outs of 1 to 6 and 8 cycles.

data_valid through a retrain
   The deserialiser's aligned bit, and data_valid with it, cleared only on a new arming, so both stayed high through a retrain and on a pair that failed in training after it had aligned, while data_a and data_b carried calibration and PRBS words. Both now fall one word clock after the pair leaves mission and rise again only on a new alignment. The logic bench retrains an aligned link with the transmitter back on PRBS, where every pair trains and aligns again, and with the transmitter left in mission, where every pair is flagged, and data_valid stays low from the retrain to the new alignment in both.

Model
-----

Model and lane apart at slow
   The model's magnitude eye at slow was 88.4 mV against the transistors' 71.3 mV on the same 142 symbols of the lane (24.1 %, limit 20 %), with 4.9 % at typical and 5.9 % at fast. Redone offline on the lane's waveforms, the two lines part for three reasons. The model's line left out the lane's aggressor, which the lane has. The pulse bench drove the driver from kit inverters, whose edges at the driver rise in 8 ps (20 to 80 %) at slow where the serialiser's take 14 ps. The same driver fed the lane's 168 symbols from kit inverters gave a magnitude eye about 10 mV larger than the lane's at slow, while the transmitter alone on those symbols gave the lane's line to within 0.06 mV rms at the lane's instants. Last, the transmitter has not settled when the lane starts to judge. A symbol and its repeat one PRBS period (127 UI) later, after the same data from the start of the pattern, differ in size by 7.3 mV on the inner levels and 5.5 mV on the outer ones at slow, 7.3 and 8.3 mV at typical and 7.9 and 11.1 mV at fast. Early outer levels set against late inner ones close the lane's eye over all 142 symbols. At slow it is 71.3 mV over all of them and 83.9 mV over the last 70.
   Attempt 1 adds the aggressor's crosstalk to the model's line, each of the lane's aggressor edges answered by the step of the pulse x. It gave 5.5 % at typical, 20.8 % at slow and 4.9 % at fast.
   Attempt 2 also takes the pulses from the transmitter as the lane runs it, with its clocks, reset, flip-flops and serialiser, each pulse timed from the crossing of the driver input that sends it, and with the lane's 12 ns transient for the operating point. It gave 14.1 % at typical, 16.1 % at slow and 12.8 % at fast. Its -1 level still grew from -42.5 to -47.6 mV across the pulses at slow, so 12 ns leaves the driver's common mode and bias filters settling. The lane starts from the same 12 ns.
   Attempt 3 runs the transient for the operating point 24 ns, after which the -1 level at slow holds within 0.3 mV and the levels come out at +50.96 and -50.78 mV. It gave 6.2 % at typical, 15.2 % at slow and 5.4 % at fast. Over the last 70 symbols the model gives 75.0, 82.1 and 53.4 mV against the lane's 78.6, 83.9 and 61.8 mV at typical, slow and fast. The pulse deck costs 508 CPU s at typical and 643 at fast instead of about 90. What is left between the figures over all 142 symbols is mostly the lane's own start-up.
   The lane bench now starts from the same 24 ns transient, so that it judges a settled transmitter too. These figures were redone offline on the earlier lane's waveforms, and the CI run gives the lane's own.

Stepped sign code beyond the trim in the model
   The fault preamp_trim_sign (sign switches swapped) is meant to fail the cal_time row, but in the CI run of commit 28ad6a1 the model bench stopped at all three corners with "trim code -71 lies outside -63..63", so the row had no value and the fault caught nothing. Offset calibration with the reversed sign ran a sign comparator's code to -63, and the model took the phase search's thresholds at that code less the step of 8. The logic holds a stepped code at ±63, and the model now does the same. On the patched copy the model bench at typical gave cal_time 6,000 word clocks (signoff sim, model at typical), the bench's cap, so the row fails as the fault requires.

Measurement code
----------------

Order of the log patterns
   A generic ``Error`` pattern was matched before the specific ones, so a missing vector was reported only as an error. The specific patterns now come first.

Loose tolerances in the energy tests
   ``pytest.approx`` has an absolute tolerance of 1e-12 by default, which hid a wrong energy at the pJ scale. Every comparison in seconds or joules now has ``abs=0``.

Weak eye tests
   Comparing d1 against the +1 samples alone, and loosening the rule that an eye window is contiguous, both passed the first tests. Cases with a −1 sample above every +1, and with two separate open regions, now catch them.

ngspice exit codes
   ngspice exits 0 after a missing vector, a ``wrdata`` into a missing folder and a failed ``.meas``. The log check reads the text and does not trust the exit code.
