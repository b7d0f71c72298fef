Crossed corners
===============

The three locked corners pair slow transistors with a hot die, a low supply and low resistance, and fast transistors with a cold die, a high supply and high resistance. The specification's ranges also allow the pairings below, at which each block's shortest bench was run once, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (°C)
     - rscale
     - cscale
   * - slow_cold
     - ss
     - 0.665
     - −20
     - 0.85
     - 1.15
   * - fast_hot_low
     - ff
     - 0.665
     - 105
     - 1.15
     - 0.85
   * - slow_fast_passives
     - ss
     - 0.665
     - 105
     - 1.15
     - 0.85
   * - fast_slow_passives
     - ff
     - 0.735
     - −20
     - 0.85
     - 1.15

Every local net keeps its 0.15 fF estimate. ``make crossings`` runs the sweep through ``sildual/crossings.py`` and writes every figure that a bench printed, signoff's verdict on each row and the CPU time of each run to ``doc/crossings.csv``, failures included. ``BENCHES`` and ``CROSSINGS`` select a part, for example ``make crossings BENCHES=driver CROSSINGS=slow_cold``, and the rows of the other runs are kept.

signoff takes rscale and cscale in ``--at`` only for a deck that names them itself, and in these benches only the cells do. The script therefore gives each crossing as one more corner of a configuration that includes ``signoff/sildual.toml``, and each run is ``signoff sim <that configuration> BENCH --corner CROSSING``. A crossing that moves only supply and temperature gives the same deck as ``signoff sim signoff/sildual.toml BENCH --corner slow --at temp=-20`` and can stand as a row with ``at``. The passive crossings cannot.

Results
-------

Each bench's figures at a crossing come from one run, ``signoff sim <crossing configuration> BENCH --corner CROSSING``, of the current design (schematic). The driver figures come from ``make crossings BENCHES=driver`` on the back-terminated driver (attempt 3, the slow_cold run after its bench's dc starting values), the refladder figures from the rerun after the mend below, the preamp and comparator figures from their rerun after the trim DAC mend, and the others from the first sweep. Every row that the driver, clocks, clkdiv2, serialiser, refladder and comparator benches hold is met, except the driver's settling row (driver_settle_sum), which is missed at every crossing. The preamp's misses are listed under Not covered here.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - driver
     - level ratio
     - 0.344
     - 0.325
     - 0.350
     - 0.307
   * - driver
     - outer level (mV)
     - 141
     - 222
     - 202
     - 162
   * - driver
     - inner level (mV)
     - 48.6
     - 72.2
     - 70.7
     - 49.7
   * - driver
     - centre node (V)
     - 0.268
     - 0.251
     - 0.265
     - 0.289
   * - driver
     - line with en low (mV)
     - 0.002
     - 0.002
     - 0.003
     - 0.002
   * - driver
     - outer level's error after a B step, summed from 2 to 64 UI (mV)
     - 4.02
     - 11.99
     - 4.25
     - 7.74
   * - driver
     - inner flip's pulse peak less the outer one's (UI)
     - 0.040
     - 0.288
     - 0.272
     - 0.040
   * - clocks
     - clkrep less clkbuf delay (ps)
     - +0.5
     - +1.0
     - +0.6
     - +1.4
   * - clocks
     - clkbuf delay (ps)
     - 39.7
     - 28.1
     - 38.1
     - 23.1
   * - clocks
     - ck duty (%)
     - 50.8
     - 49.8
     - 49.9
     - 50.2
   * - clkdiv2
     - divides and resets cleanly
     - 1
     - 1
     - 1
     - 1
   * - clkdiv2
     - clock to q (ps)
     - 49.3
     - 38.5
     - 52.1
     - 33.2
   * - serialiser
     - order of the serial stream
     - 1
     - 1
     - 1
     - 1
   * - serialiser
     - narrowest symbol (UI)
     - 0.967
     - 0.972
     - 0.963
     - 0.977
   * - serialiser
     - ck4 to out (ps)
     - 21.6
     - 16.7
     - 22.1
     - 14.5
   * - refladder
     - reference at code 0 (mV)
     - 2.2e−05
     - 8.2e−05
     - 6.0e−05
     - 3.4e−05
   * - refladder
     - reference at code 16 (mV)
     - 98.5
     - 140.5
     - 136.1
     - 103.8
   * - preamp
     - gain
     - 2.89
     - 1.49
     - 1.91
     - 2.34
   * - preamp
     - gm at ±180 mV over gm at zero
     - 0.773
     - 0.984
     - 0.956
     - 0.962
   * - preamp
     - tail voltage at a 0.294 V line (V)
     - 0.076
     - 0.155
     - 0.130
     - 0.160
   * - preamp
     - trim step, no mismatch (mV)
     - 1.10
     - 1.91
     - 1.63
     - 1.47
   * - preamp
     - trim range, no mismatch (mV)
     - 64.2
     - 106.9
     - 93.1
     - 84.5
   * - comparator
     - decisions at 4 GHz all right
     - 1
     - 1
     - 1
     - 1
   * - comparator
     - clock to q, 2 mV in (ps)
     - 67.3
     - 41.9
     - 59.4
     - 35.7

Failures and mends
------------------

Two rows were missed in the first sweep. Both blocks were mended at the cause, and their benches were run again at the three locked corners, where every row still holds, and at every crossing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Row
     - First sweep
     - After the mend
   * - driver
     - slow_fast_passives
     - level ratio, 0.30 to 0.36
     - 0.365
     - 0.357
   * - refladder
     - fast_hot_low
     - reference at code 0, at most 1 mV
     - 1.363 mV
     - 8.2e−5 mV

Driver level ratio
   Slow transistors with high resistance give the widest swing with the least headroom. The outer level put the top pad at 0.40 V, and the top switch took 49 mV of the 0.27 V left above it, so the I1 cascode left saturation and the sources lost about 8 % of their current at the outer level only. The top switches went from 640 to 1,280 fins and their predriver inverters from 24 to 48 fins, which keeps the gate edges. The ratio at the locked corners moved from 0.340, 0.354 and 0.340 to 0.338, 0.347 and 0.340 (typical, slow, fast). That mend was made on the current-source driver. The back-terminated driver that replaced it has no I1 cascode, and its ratio at slow_fast_passives is 0.350.

Reference at code 0
   With every unit off, each idle source node rose to vdd and each idle sink node fell to ground, so the off switches held about 0.38 V and leaked some 0.2 µA into the ladder at 105 °C. Idle units now dump their current into vcm through an NMOS switch on the inverted code bit. The off switch then holds a few millivolts. Source and sink dumps cancel at vcm, and the ladder draws up to 19 µA more from vdd (9.7 µA at code 16).

Before the mend, signoff also reported the code-0 row as not measured at slow_cold and fast_slow_passives (0.0018 and 0.0041 mV), because it read those figures as lacking their unit prefix. After the mend the reference at code 0 is below 0.0001 mV at every corner and crossing, and signoff judges it.

Driver at slow_cold after the mend
   The driver bench at slow_cold ran in 713 CPU s before the mend (ratio 0.341). After it, the bench stalled under its 1 ps step cap, with Newton failing and the step cut to a few femtoseconds, and signoff stopped it at 30 minutes (1,650 CPU s). The bench now caps the step at 2 ps and uses KLU, and it finishes in 149 CPU s with a ratio of 0.339 (Design failures, "Driver bench stalled at the cold slow crossing").

Not covered here
----------------

The preamp, comparator and deserialiser benches were run later with the same script (``make crossings BENCHES=preamp,comparator,deserialiser``), and their figures are in ``doc/crossings.csv``. The preamp and comparator were run again after the trim DAC's units were degenerated (Design failures, "Trim step at the fast corner"), and their rows in the table above and in ``doc/crossings.csv`` come from that rerun. The comparator decides correctly and the deserialiser keeps its order and modes at every crossing run. The preamp misses design review R4 at slow_cold (tail 0.076 V, gm ratio 0.773, listed as preamp-cold-slow) and its own gain row at fast_hot_low (1.49) and slow_fast_passives (1.91), listed as preamp-gain-crossings. The DAC change moved none of these. The gain's cause and a third attempt on both items are in Design failures, "Preamp gain at crossed corners", and the first two attempts on the tail are in "Preamp tail at slow and cold". The preamp was run again at the crossings on the preamp of twenty times the first design's current (``make crossings BENCHES=preamp``): gain, gm ratio and tail voltage are those above to three digits, and the recovery, a row at the crossings for the first time, is 50.88 ps at slow_cold (51.82 ps with the wire loads doubled) against 50, and at most 45.0 ps at the other crossings (45.6 ps with the wire loads doubled), so it joins preamp-cold-slow. Neither is mended yet, and the figures here are those of the committed design.

No bench here can put the two dies on different supplies. The driver and clocks benches give each die its own source, but both take ``{vdd}``, and a deck's own default for a second supply parameter would override the value that signoff sets. The case of the transmitter at 0.735 V with the receiver at 0.665 V therefore stays with the preamp bench, which biases its inputs at the line common mode of a 0.735 V transmitter.

The back-terminated driver's centre node sits at 0.378 vdd at fast_hot_low (0.251 V), against 0.394 to 0.403 vdd at the locked corners and the other crossings. No row holds the common mode, and the lower value leaves the receiver's input tails more headroom. Its outer level's error after a B step misses the project's 2 mV row (driver_settle_sum) at every crossing, and its inner flip's pulse peaks 0.29 and 0.27 UI after the outer one's at fast_hot_low and slow_fast_passives, against 0.04 UI at the other two (Design failures, "Back-terminated driver: model and lane apart", attempts 3 and 4).

CPU time
--------

CPU seconds of each run in ``doc/crossings.csv``, one ngspice thread a run, on a machine shared with other runs, so the figures carry some contention.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
     - Total
   * - driver
     - 149
     - 337
     - 468
     - 443
     - 1,397
   * - clocks
     - 137
     - 161
     - 165
     - 179
     - 642
   * - clkdiv2
     - 126
     - 368
     - 346
     - 243
     - 1,083
   * - serialiser
     - 65
     - 68
     - 562
     - 73
     - 768
   * - refladder
     - 125
     - 187
     - 170
     - 94
     - 576
   * - all five
     - 2,103
     - 1,121
     - 1,711
     - 1,032
     - 5,967

The first sweep of all five benches took 4,960 CPU s. The reruns after the mends took 3,474 CPU s at the crossings (a driver run at slow_cold that timed out at 1,650 CPU s is among them, since rerun in 149 CPU s with the bench's 2 ps step cap) and 1,777 CPU s at the locked corners.
