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

Clock buffer, replica and reference ladder
------------------------------------------

clkbuf loaded the clock preamp too heavily
   The AC-coupled self-biased inverter first hung straight on the preamp outputs. Its feedback resistor looks like Rf/(1 + A), about 6 kΩ, at 4 GHz, and the swing fell from ±250 to ±55 mV. A 4-fin PMOS pair now takes the preamp's output, so the preamp sees a gate load like a latch's, and the coupling network hangs on a 3 kΩ node.

Skewed clock edges
   The falling edges were 2.2 ps slower than the rising ones (51 % duty). The second-stage PMOS went from 6 to 7 fins and the driver NMOS from 8 to 10 fins, in both clkbuf and clkrep, and the duty is now within 50 ± 0.35 %.

Reference gain and midpoint errors
   Single-device mirrors gave a gain error of 1.11 to 1.15 from drain-induced barrier lowering and a 1.9 mV midpoint shift. Every mirror unit is now two stacked fins, and the ladder resistors were trimmed to 5.8 kΩ for the remaining 1.03.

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

Kit flip-flop without an operating point
   A lone DFFHQNx1 gives no DC operating point (NaN) at the fast corner and at typical. The comparator bench loads the outputs with kit inverters, and the lane finds its operating point by a transient.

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
   With its own supply source the deserialiser bench ran at about 250 s per ns and was stopped. The cause is not found. The deserialiser is exercised by the lane, whose error count covers its decode and ordering.

Lane
----

No operating point for the whole lane
   Gmin and source stepping both fail on the lane, because the weak cross-coupled keepers of clkbuf and clkrep and the latches have no unique DC solution with the clocks at rest. Starting from rest with ramped supplies (uic) avoided that, but the driver's common mode then took 10 ns to build up from zero and the receiver's clock started only at 6.5 ns. The lane now finds its operating point by ngspice's transient operating point alone (optran with a 2 ps step over 2 ns), which settles in about a minute.

Behavioural stand-ins too slow
   The first behavioural blocks used ideal switches and ternary B-sources, and the time step collapsed at each edge. Smooth tanh thresholds and conductances replaced them, but the behavioural lane still ran for more than 15 CPU minutes on 40 symbols without finishing, so the lane was closed on the transistor leaves directly and the stand-ins were kept only for debugging single blocks.

Eye measured against the wrong symbols
   The first lane runs closed with no bit errors but printed eyes of −390 mV. The search that matches the sampled line to the sent levels covered only 22 lags, fewer than the symbols between the start of the data and the first sampling instant. It now matches the first 64 samples over every lag.

Operating point at the fast corner
   The 5 ps transient operating point fails at the fast corner with the time step too small at the receiver's reference input. The lane then tries a 2 ps step, which converges, at three more CPU minutes.

Equal time stamps in the waveform file
   At eight printed digits two ngspice time points less than 1 fs apart printed as equal, and the waveform reader refused the file of the fast run. The lane now prints 13 digits.

B errors at the fast corner (open)
   The fast lane makes 2 B errors in 168 symbols with no A error, while the magnitude eye at the comparator inputs is open by 52 mV and the fitted sampling instant is 0.047 UI early. Both errors fall in the same slot of the word, on an outer level that follows the opposite outer level (+3 after −3, and −3 after +3), which is the largest overdrive a magnitude comparator recovers from. The first suspects are the magnitude preamp's recovery from a saturating input and an early sampling phase on that slot; a hold race in the deserialiser's B path is not ruled out, since its own bench has not finished a run. Not fixed yet.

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
