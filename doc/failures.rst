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
