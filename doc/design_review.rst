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
     - cocotb cases of the logic bench
     - logic not built yet (signoff/pending)
   * - R3
     - high
     - Shorting the pads for calibration leaves live data on the comparator inputs; en low floated the line; an idle clock driver stops the receiver's clock.
     - Series switches isolate each preamp under cal; en low gives zero differential current with the common-mode feedback on; the clock driver never idles.
     - driver bench prints en_low_mv and the common mode with en low; lane bench runs the clock driver throughout
     - en low built and measured; calibration on a live line waits for the logic (signoff/pending)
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
     - preamp bench prints trim_step_mv and trim_range_mv without mismatch; the mismatch bench covers the seeds
     - trim built; mismatch bench not built yet (signoff/pending)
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
     - built in the lane; the flow's constraints wait for the flow (signoff/pending)
   * - R8
     - medium
     - The clock preamp's untrimmed offset moves ck's edges apart by up to 11.5 ps at 4 sigma.
     - Its duty error is part of the ±0.15 UI sampling budget, the mismatch bench and the model.
     - mismatch bench, model timing budget
     - not built yet (signoff/pending)
   * - R9
     - medium
     - Sequencer and registers on the forwarded clock give no time-out when the transmitter never starts; a 64-clock lock budget timed out.
     - Registers and time-outs on an always-running clk_cfg with clock-present bits; the transmitter sends PRBS from reset; lock budget 128 word clocks.
     - cocotb case with the forwarded clock stopped; cal_time row
     - logic not built yet (signoff/pending)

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
     - An adjustable delay in the receiver's clock path, set by a phase search during training, and lane runs with the dies at opposite corners.
     - open, listed in signoff/pending (sampling-phase-crossed-dies)
   * - S2
     - The receiver's word boundary follows its own divider, so a received word can hold the end of one sent word and the start of the next, and neither the PRBS checkers nor training notice.
     - Not run: the logic is not built. The lane bench aligns the received bits by search and does not depend on the boundary.
     - A marker word before mission data, a word slip in rx4to16 with a fail flag, tested at all eight divider offsets.
     - not built yet, listed (logic-word-alignment)
   * - S3
     - A trim code found cold supplies a different voltage hot, so the residual offset grows when the die warms after training.
     - preamp bench at the slow corner: trim step 0.89 mV at −20 °C and 1.04 mV at 105 °C, a ratio of 1.17. The step follows the degeneration resistor, not the pair's gm, so a 33 mV trim found cold leaves about 5.6 mV hot, not the 16 mV of the case. That still takes half of the 10 mV budget.
     - The mismatch bench trims at one temperature extreme and measures at the other, in both directions.
     - handled in part by the design; the check waits for the mismatch bench (trim-temperature-drift)
   * - S4
     - During the reference search the errors of one comparator outside its window make the shared PRBS checker lose lock and reseed, so every comparator's window shrinks to the overlap of all four.
     - Not run: the logic is not built.
     - The checker holds lock and sequence from PRBS lock to the end of the search, and the cocotb bench checks each final threshold with unequal gain mismatches.
     - not built yet, listed (logic-search-lock)
