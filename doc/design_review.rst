Design review
=============

The plan was reviewed before design work by reviewers who had the requirements and the plan only. Each finding below is a case that fails under the plan as first written, with the fix that the plan now carries and the run that covers it. The status column says what the current design shows.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - The forwarded clock passes a preamp and clkbuf that the data lack, so the sample lands 0.3 to 0.45 UI late.
     - clkrep, a replica of clkbuf and its load, clocks the data serialisers, so the data leave late by the same delay.
     - lane bench prints sampling_offset_ui; clocks bench prints the clkrep and clkbuf delays
     - see the results table of the README
   * - R2
     - high
     - A self-synchronising PRBS7 checker counts each error three times, passes a constant input and cannot lock after offset calibration.
     - Checker seeded from seven received bits, then free-running with a loss-of-lock rule; lock needs activity on A and B; reference code 16 loaded before the lock wait.
     - cocotb cases of the logic bench: each_error_counted_once, stuck_input_counts_errors, no_lock_on_quiet_line, nominal_training (reference code 16 in the lock wait)
     - built; logic_bench row
   * - R3
     - high
     - Shorting the pads for calibration leaves live data on the comparator inputs; en low floated the line; an idle clock driver stops the receiver's clock.
     - Series switches isolate each preamp under cal; en low gives zero differential current with the common-mode feedback on; the clock driver never idles.
     - driver bench prints en_low_mv and the common mode with en low; lane bench runs the clock driver throughout; cocotb cases nominal_training (calibration with PRBS on the line), rx_released_first and tx_released_first
     - built; driver_en_low and logic_bench rows
   * - R4
     - high
     - At 0.43 vdd common mode the receiver's tail keeps 0.049 to 0.079 V at the slow corner, and weak-inversion pairs lose gm at the magnitude threshold, so the trim step there exceeds 3 mV.
     - Common mode 0.40 vdd, PMOS pairs at most 0.25 V source-gate at slow, split tails with degeneration holding gm at ±(Vref + 60 mV) above 0.8 of gm at zero, tails at least 0.1 V.
     - preamp bench prints gm_ratio and tail_v at every corner; rows preamp_gm_ratio and preamp_tail of signoff/sildual.toml
     - see the results table of the README
   * - R5
     - high
     - A 6-bit trim gave ±58.9 mV before temperature drift and DNL, and 50 mV at the fast corner.
     - 7-bit sign-magnitude trim of about 1.2 mV with unary upper bits; DAC devices carry mismatch.
     - preamp bench prints trim_step_mv and trim_range_mv without mismatch; mismatch bench prints trim_step_mv and trim_range_mv over seeds 1 to 8 with every comparator device mismatched
     - built; trim_step and trim_range rows
   * - R6
     - medium
     - With ck2 from a divider on ck4 every other symbol opens with a runt at the transmitter, and the receiver's phase-0 1:2 races ck2.
     - The stream passed while ck4 is high goes through a latch transparent while ck4 is low; phase 0 is retimed on ckb before the 1:2.
     - serialiser bench prints eye_width_ui at the pad side; the lane's eye and error count
     - built; see the results table of the README
   * - R7
     - medium
     - The deserialiser launches on ck2 and the logic captures on the same edge after its clock tree, so capture can sit inside the transition.
     - Opposite-edge capture on both 2 GHz interfaces; the flow's constraints carry the delays measured by the block benches.
     - lane bench with kit flip-flops launching on ck2 rising at the transmitter and capturing on ck2 falling at the receiver
     - built in the lane and in the flow's constraints, which carry the serialiser bench's setup and the deserialiser bench's clock-to-output at the slow and fast corners (flow bench)
   * - R8
     - medium
     - The clock preamp's untrimmed offset moves ck's edges apart by up to 11.5 ps at 4 sigma.
     - Its duty error is part of the ±0.15 UI sampling budget, the mismatch bench and the model.
     - mismatch bench prints the clock receiver's duty error over seeds 1 to 8; the lane carries seed 1 on the clock preamp
     - built; see the README
   * - R9
     - medium
     - Sequencer and registers on the forwarded clock give no time-out when the transmitter never starts; a 64-clock lock budget timed out.
     - Registers and time-outs on an always-running clk_cfg with clock-present bits; the transmitter sends PRBS from reset; lock budget 128 word clocks.
     - cocotb case forwarded_clock_stopped; cal_time row from the model bench
     - built; logic_bench and cal_time rows

A second reading of the plan against the specification gave four more cases. Each was checked by the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 25 15

   * - ID
     - Failing case
     - Run and result
     - Fix
     - Status
   * - S1
     - clkrep and clkbuf sit on different dies, which can be at different corners, so their delays no longer cancel and nothing in the lane can move the sampling phase.
     - clocks bench at slow and fast: clkrep(slow) − clkbuf(fast) = +20.2 ps (+0.162 UI), clkrep(fast) − clkbuf(slow) = −19.9 ps (−0.159 UI), beyond the ±0.15 UI sampling budget before any other term.
     - A 6-bit delay trim in the receiver's clock path (clktrim, an RC ramp into a switched capacitor bank) with a copy at mid code behind clkrep, set by a phase search during training. With both copies the crossed skew is +20.86 ps and −20.56 ps (clocks bench at slow and fast). The lane with the transmitter's die at slow and the receiver's at fast made no error in 168 symbols and sampled +0.026 UI from the magnitude eye's centre at phase code 45; the reverse made no error and sampled +0.096 UI at code 25 (make crossed, doc/crossed_dies.rst). Training on the model flagged every pair at both crossings, because the stepped sign windows reach an end of the trim's sweep, so those codes are not trained codes.
     - open, listed in signoff/pending (sampling-phase-crossed-dies)
   * - S2
     - The receiver's word boundary follows its own divider, so a received word can hold the end of one sent word and the start of the next, and neither the PRBS checkers nor training notice.
     - cocotb cases word_alignment at the eight divider offsets and word_alignment_offsets_distinct. The lane bench still aligns the received bits by search.
     - A marker word before mission data, a word slip in rx4to16 with a fail flag, tested at all eight divider offsets (P1 below).
     - built; logic_bench row
   * - S3
     - A trim code found cold supplies a different voltage hot, so the residual offset grows when the die warms after training.
     - preamp bench at the slow corner: trim step 0.89 mV at −20 °C and 1.04 mV at 105 °C, a ratio of 1.17. The step followed the degeneration resistor, not the pair's gm, so a 33 mV trim found cold left about 5.6 mV hot, not the 16 mV of the case.
     - The trim DAC's diode runs at a sixth of the units' current density, which pulls the unit current down when hot against the tails' output conductance. Without mismatch the step now changes by 3.5 %, 0.8 % and 1.4 % from −20 to 105 °C at slow, typical and fast. The mismatch bench trims at one temperature extreme and measures at the other, in both directions.
     - mismatch bench trims at −20 °C and measures at 105 °C and the other way (row cross_temperature_offset, with P5)
   * - S4
     - During the reference search the errors of one comparator outside its window make the shared PRBS checker lose lock and reseed, so every comparator's window shrinks to the overlap of all four.
     - cocotb cases unequal_gain_mismatch and one_offset_moves_one_window.
     - The checker holds lock and sequence from PRBS lock to the end of the search, and the cocotb bench checks each final threshold with unequal gain mismatches.
     - built; logic_bench row

The plan's second review, of the sampling-phase trim and word alignment, gave five more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - P1
     - high
     - One marker word found by slipping one symbol a word clock fails at seven of eight divider offsets and after one bit error, and the receiver timed out when the transmitter switched late.
     - Marker sent for several words, then a start word; all 16 shifts of the last two words compared in one word clock, two agreeing markers needed; alignment armed by the host on the receiver.
     - cocotb cases word_alignment (eight offsets), word_alignment_marker_error, tx_mission_early, tx_mission_late, tx_mission_before_arming
     - built; logic_bench row
   * - P2
     - high
     - An eye wider than the phase sweep leaves 12 ps of crossed skew and raises no flag at a skew beyond the trim.
     - Windows measured with the sign threshold stepped above and below zero, centres averaged; a window touching a sweep end flags the pair.
     - model cases at skews of 0, ±20 and ±40 ps; cocotb cases phase_found_from_late_sample, phase_found_from_early_sample, skew_beyond_trim_range and window_wider_than_sweep
     - built; logic_bench row and model tests; at the crossed skews the windows reach the sweep's ends and every pair is flagged; a bank 1.2 times larger kept them inside but went back, since with it the model at fast flagged a pair (sampling-phase-crossed-dies in signoff/pending)
   * - P3
     - high
     - The delay trim's own mid-code delay spreads with process and adds to the crossed skew.
     - clkrep carries a copy at mid code; range sized from the crossed skew with both copies in place.
     - delay-trim block bench (clktrim) at each corner; lane runs with the dies at opposite corners (make crossed)
     - trim built, clktrim rows met at the three corners; the trim's mid-code delay is an RC product, about 126 ps at every corner (clocks bench path delay less clkbuf's delay before the trim), so both copies moved the crossed skew by under 1 ps; the range is too small for the stepped windows at the crossed skews; 1.2 times the bank was enough for them (half ranges 61 to 72 ps) but went back (sampling-phase-crossed-dies in signoff/pending)
   * - P4
     - medium
     - With the checkers held through the searches, a transmitter reset during a search leaves the pair trained off centre with no flag.
     - Each search ends with a final check (reseed at the kept codes, 32 clean words on every slot), else one return to the lock wait, then the flag.
     - cocotb cases tx_reset_during_search and clock_stop_during_search (in the phase search), tx_reset_late_in_reference_search, clock_stop_late_in_reference_search, tx_reset_in_both_searches
     - built; logic_bench row
   * - P5
     - low
     - The trim step grows 17 % from −20 to 105 °C, so a 45 mV offset trimmed cold over-corrects by 8 mV hot.
     - The mismatch bench adds a forced offset near the top of the range, trimmed cold and measured hot.
     - mismatch bench, row cross_temperature_offset (seed 1 and a forced 50 mV offset, both directions)
     - see the README

The third review, of the matched driver, the noise budget, the trim's span and the magnitude phase pass, gave eight more cases. M1 was built and measured but is not in the design, and M5 is built; the others belong to the sampling-phase work that follows.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - M1
     - high
     - Headroom was worked at the far-end swing. With the line's 47 Ω the low pad sits at about 0.145 V at fast at the outer level, where a sink that leaves saturation moves the untrimmed level ratio from 0.333 to 0.36.
     - Headroom worked at the near end; NMOS switch and sink sized for 4.44 mA in 0.145 V; the switches' drain capacitance in the pulse deck's transistor driver; the driver bench prints the outer level's droop.
     - driver bench at the three corners (level_ratio, droop_mv) and make crossings BENCHES=driver
     - built and in the design (attempt 3 of the back-terminated driver, with 1,580-fin bottom switches and no I1 cascode): level_ratio 0.3125 to 0.3423 at the three corners and 0.3072 to 0.3501 at the four crossings, and the lanes 19.25, 15.35 and 13.50 % apart from the model at typical, slow and fast (signoff sim runs of commit 7d703eb), with an 11-fin pull-down in the top switches' predrivers (attempt 6); the outer level's settling after a B step misses its own row (driver_settle_sum and matched-driver in signoff/pending)
   * - M2
     - high
     - A calibrated trim has only its range less its offset left on one side, so a stepped sign threshold runs out, and with the back-termination the levels follow the transmitter's resistors while Vref does not.
     - Stepped sign thresholds from the ladder (D1 alone and D2 alone at code k); the reference search moves the ladder code before the fine trims.
     - cocotb cases with a calibrated offset near the end of the trim and with the dies crossed; crossed-die training on the model
     - not built yet; the sign thresholds are still stepped by the trims
   * - M3
     - medium
     - The height taken at mid code shrinks with crossed skew, so the step from it makes a window whose far edge passes the trim on a fast receiver.
     - The height is measured at the mid code and at about ±21 ps, and the step follows the largest.
     - cocotb cases at skews of 0, ±20 and ±40 ps with eyes of 0.55 and 0.9 UI
     - not built yet
   * - M4
     - medium
     - Linear height sweeps and code-by-code window sweeps take about 3,744 word clocks, and 5,700 with the retry.
     - Heights by bisection on the ladder code, window sweeps four codes at a time with single codes near the edges.
     - cal_time row; cocotb case with a transmitter reset late in each search
     - not built yet; the phase search sweeps code by code near the edges at up to four step levels, and every pair of the model's cases trains in at most 2,672 word clocks with noise seeds 1 to 8 (make seeds)
   * - M5
     - low
     - With an offset allowance of 3.2 mV, a 70 mV eye and 2.5 mV of noise leave 14.2 mV of margin, and the jitter was stated as 1 and as 1.5 ps rms.
     - Eyes of at least 74 mV, comparator noise of at most 2.2 mV rms with the latch's own noise, one jitter figure of 1.5 ps rms.
     - model bench at the three corners: row comparator_noise, stretch row mag_margin, jitter printed
     - built: comparator noise 1.89, 1.97 and 2.11 mV rms at typical, slow and fast on the preamp of twenty times the first design's current, margin 0.70, 13.36 and −11.09 mV and jitter 0.55, 1.12 and 0.40 ps rms (signoff sim of the model bench; mag-margin in signoff/pending)
   * - Q1
     - high
     - A magnitude phase pass at the trained thresholds, unstepped, sees windows as wide as the eye, past the sweep, and a clipped window lands the phase late.
     - The pass steps the ladder up and then down by a fraction of the magnitude eye's height and averages the two centres.
     - cocotb cases of the pass with crossed skews and a 0.9 UI eye
     - not built yet
   * - Q2
     - high
     - With the pass, the retry path came to 4,526 word clocks at typical and 5,730 at slow on the present step times.
     - C + 2 × (L + P + M + Q + F + K) under 4,096 at every corner, the reference search near 600 word clocks.
     - cal_time row; cocotb case with a transmitter reset late in the last search
     - not built yet
   * - Q3
     - medium
     - Thresholds centred at the late instant stay there after the phase moves, and the margin falls from 15 to about 5.5 mV.
     - The reference search in two stages around the pass: the ladder move before it, the fine trims after it.
     - model's mag_margin row; lane sampling offset at every corner and with doubled wire loads
     - not built yet

The fourth review, of the driver's bias, the model's pulse windows and the logic around mission, gave five more cases. T4 is built with the back-terminated driver; the others belong to the logic and sampling-phase work that follows.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - T1
     - high
     - With the transmitter's logic in reset and en low the line sits at 0 V, where the sign comparator decides on offset, noise and crosstalk, so A looks active and a late transmitter is flagged; judging activity on B alone hangs a pair whose B never toggles.
     - The transmitter drives a fixed symbol with en high while its logic is in reset; a line is quiet only while A and B are both constant.
     - cocotb cases: transmitter logic released 2 µs and 30 µs after the forwarded clock starts; B stuck with A toggling
     - not built yet
   * - T2
     - high
     - A time-out of a quarter over the longest run gives word alignment about 38 ns from arming, shorter than a host's register write to the other die.
     - Alignment's time-out counts from the first marker received; the quarter rule covers only the time-outs that the lane alone sets.
     - cocotb case with the transmitter switched to mission 10 µs after arming
     - not built yet
   * - T3
     - medium
     - After a train write two polls in a row return the previous training's mission or fail, because the state crosses to clk_cfg about four cycles later.
     - Each status bit crosses on its own, and a train or arm write sets a busy bit that masks the pair's status until the word-clock domain acknowledges it.
     - cocotb case polling status on every clk_cfg cycle after a retrain write
     - not built yet
   * - T4
     - high
     - A point limit of 1 % at 2 UI passes a 1.5 mV error decaying over 1 ns, whose cursors sum to about 13 mV; an 8 UI pulse window drops such a tail, and a window grown until its tail is small runs to about 240 UI on a planted slow bias.
     - The driver bench holds the outer level's error after a B step, summed from 2 to 64 UI, under 2 mV; each pulse runs until its estimated remainder is under 0.5 mV and fails the bench at 64 UI.
     - driver bench at the three corners (row driver_settle_sum) and make crossings BENCHES=driver; model and lane benches' pulse window figures (pulse_window_ui, pulse_remaining_mv)
     - built: the driver bench prints the outer level's error at 2, 4, 8, 24 and 64 UI after a B step and its sum, 4.04, 3.45 and 10.61 mV at typical, slow and fast and 4.02 to 11.99 mV at the crossings against 2 (driver_settle_sum in signoff/pending); the model and lane benches cut each pulse where its estimated remainder is under 0.5 mV and fail at 64 UI, and the short deck's windows closed within 8, 17 and 11 UI at typical, slow and fast with estimated remainders of 0.30, 0.50 and 0.42 mV (signoff sim runs of commit 7d703eb)
   * - T5
     - medium
     - The clock monitor drops "present" after 16 clk_cfg cycles, so a 50 ns stop in mission is missed, and data_valid, a word-clock register, cannot fall while that clock is stopped.
     - A stop longer than two clk_cfg cycles flags the pair and clears data_valid asynchronously, released on the word clock.
     - cocotb cases: ck2 stopped 50 ns and 5 µs in mission
     - not built yet

Building the logic and its training added three cases of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1
     - high
     - A B checker seeded from its own received bits cannot lock while a magnitude threshold sits on the edge of its eye, which is the state before the reference search. In the cocotb case unequal_gain_mismatch, pair 1's l1 sat at −131.5 mV with its eye from −123 to −81 mV, no eight clean B words arrived, and the lock wait timed out before the search that would have centred it.
     - The B checker takes its sequence from the A checker, since the transmitter sends B 64 symbols behind A, and locks on activity alone; a stuck B input still counts errors and loses lock, and nothing locks on a quiet line.
     - cocotb cases unequal_gain_mismatch, stuck_input_counts_errors, no_lock_on_quiet_line
     - built; logic_bench row
   * - L2
     - high
     - With 5.2 mV rms of comparator noise (the model's typical case) the search left magnitude thresholds up to 7.8 mV from their noise-free eye centres, and 9 of 27 cocotb cases missed. Each window edge was the first errored word, and the middle was taken in codes, although the trim step at reference code 16 differs between the two signs of the code (0.73 of the negative step on positive codes for D1 and 1.37 for D2 at typical, with the DAC as built).
     - A coarse sweep finds each window, then each edge is tracked to one errored word in seventeen and averaged over 512 words, and the middle is taken in volts with the step of each sign. Offset calibration takes 127 votes a decision.
     - logic bench on the typical case, all 27 cocotb cases
     - built; logic_bench and cal_time rows
   * - L3
     - high
     - At fast silicon, 0.735 V and 105 °C the sign windows end past the trim's late end (45.5 ps), so every pair flagged.
     - Open after four attempts: rest code 26, clkrep's copy below it, a 1.3-times bank, and rest 26 with a balanced serialiser mux, which met fast but cost model agreement; hot, s1's window ends about 9 ps late.
     - phaseends bench, rows phase_search_ends and phase_search_ends_hot; model bench training
     - open
