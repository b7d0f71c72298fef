Dies at opposite corners
========================

The transmitter and the receiver sit on two dies, which need not come from one corner. When they do not, the transmitter's clkrep and the receiver's clkbuf no longer cancel, and the receiver samples off the eye centre. The lane bench can run the transmitter's die at one corner of the limits file and the receiver's die at signoff's corner, so that the training's phase trim is proven on the transistors in both crossings.

Two dies in one deck
--------------------

``SILDUAL_TX_CORNER`` names a ``[[corner]]`` of ``signoff/sildual.limits.toml`` for the transmitter's die. Unset, both dies sit at signoff's corner and the lane's deck is the same text as without the option. Set, ``sildual/dies.py`` writes a second copy of the cells that signoff netlisted for the bench, and of ``circuits/tx.sp``, into the run folder. In that copy:

.. list-table::
   :header-rows: 1

   * - Item
     - In the transmitter's copy
   * - Subcircuits and every reference to one
     - renamed with the suffix ``_tx``, kit cells included
   * - Transistors
     - the model renamed to its ``_tx`` copy, and ``dtemp`` set to the die's temperature less the deck's
   * - Model card
     - the kit's card for the die's process, copied into the run folder with every ``.model`` renamed
   * - Passives
     - ``rscale``, ``cscale`` and ``cwire`` inside expressions renamed, with ``.param`` lines of the die's values
   * - Supply
     - ``vdd_tx``, the die's own supply, which the lane's ``Vtx`` and the transmitter's bench supply take

ngspice's ``dtemp`` acts on the kit's OSDI devices. A 2-fin ``nmos_lvt`` at 0.35 V gate and drain carried 10.328 µA at ``.temp 25`` with ``dtemp=80`` and the same 10.328 µA at ``.temp 105``, and 7.818 µA with ``dtemp=-45`` as at ``.temp -20`` (SS card, operating point).

The transmitter's die holds ``tx`` and its leaves, the bench's clock inverters, the flip-flops that feed the serialisers, and a reset buffer of its own, all on its own supply. The data sources swing to its supply, and the aggressor pair takes its common mode from it. The receiver's die, its capture flip-flops and its reset buffer stay at signoff's corner.

The model trains on the skew that ``SILDUAL_SKEW_PS`` gives, which is the sampling instant at the trim's mid code less the eye centre, so minus the crossed skew. The lane refuses a transmitter corner without it.

A crossed run also writes the transmit clock and ``ck4`` inside the transmitter, and the clock preamp's output and ``ck`` inside the receiver. It prints ``tx_ck4_delay_ps`` and ``rx_ck_delay_ps``, each the mean of the two clock senses as the clocks bench takes them, so that each die's delay can be set beside the clocks bench's at its corner. The receiver's figure includes the trim at the trained code.

The crossed runs
----------------

``make crossed`` runs ``sildual/crossed.py`` (``DIES=tx_slow_rx_fast`` runs one pairing and keeps the other's records). It runs the clocks bench at slow and fast, and takes the crossed skew of each pairing as the transmitter's ``clkrep_delay_ps`` at its corner less the receiver's ``clkbuf_delay_ps`` at its corner, both paths with their phase trims at mid code. Both lanes then run at once, as ``signoff sim signoff/sildual.toml lane --corner <receiver's corner>`` with ``SILDUAL_TX_CORNER`` and ``SILDUAL_SKEW_PS`` set. Every printed figure, signoff's verdict on each row, the skew and the CPU seconds of each run go to ``doc/crossed_dies.csv``, failures included. A pairing passes with no bit error, a sampling offset within ±0.15 UI of the magnitude eye's centre, and a training that did not flag the pair; the script exits non-zero otherwise.

The model that trains the lane's codes takes its pulses, noise and comparators from the receiver's corner for both dies, and only the skew is crossed, so its agreement with the crossed lane is not a figure of either corner.

Results
-------

Both pairings ran on the design with the phase trim and the phase search (schematic; the transmitter-slow run after the noise deck lost its trim, commit 1e8fab9, the other on aeacf16, which differ only in that deck at the fast corner). Each lane compared 168 symbols (336 bits) of PRBS7, which proves no low error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tx_slow_rx_fast
     - tx_fast_rx_slow
   * - crossed skew, both trims at mid code (ps)
     - +20.86
     - −20.56
   * - bit errors
     - 0
     - 0
   * - sampling instant less magnitude eye centre (UI)
     - +0.026
     - +0.096
   * - phase code of pair 0
     - 45
     - 25
   * - training of pair 0 on the model
     - flagged (phase)
     - flagged (phase)
   * - sign / magnitude eye (mV)
     - 78.5 / 62.7
     - 79.7 / 56.8
   * - magnitude eye width at zero height (UI)
     - 0.682
     - 0.802
   * - transmitter's ckI to ck4 / receiver's clock preamp to ck (ps)
     - 166.3 / 169.8
     - 147.9 / 159.6
   * - energy (pJ/bit)
     - 0.210
     - 0.230
   * - transistor lane CPU (s)
     - 2027
     - 1668

Neither pairing passes. The lanes are error-free and sample within the ±0.15 UI allowance at the codes found, but training flagged all eight pairs at both crossings, because the sign windows at the search's stepped thresholds reach an end of the trim's sweep (doc/failures.rst, "Stepped windows beyond the sweep with the dies crossed"). The verdict lines in the CSV were written before the verdict read the training's flags and say pass; the flag figures beside them show the flagged training. Both runs predate the mend of the bench's data timing, so their transmitter's flip-flops took data that changed within 50 ps of ck2 (7 ps after it with the transmitter at fast), and the lanes still made no error. A bank 1.2 times larger kept the stepped windows inside the sweep on the two crossed training cases, but was taken back (doc/failures.rst, "Stepped windows beyond the sweep with the dies crossed"), and the crossed lanes were not run on it.

A trial of the deck
-------------------

Before the trim was built, one crossed lane ran with 32 symbols (schematic), transmitter's die at slow and receiver's at fast, as ``signoff sim`` of the lane's command at the fast corner with ``SILDUAL_SYMBOLS=32``, ``SILDUAL_TX_CORNER=slow`` and ``SILDUAL_SKEW_PS=-20.78``. The model did not take a skew yet, so the training ran at zero skew and the skew was dropped before it. The run took 2,056 CPU s, of which the lane's deck took 1,064 CPU s and the model's preparation the rest.

.. list-table::
   :header-rows: 1

   * - Figure
     - Crossed lane
     - Clocks bench at slow
     - Clocks bench at fast
   * - transmitter's clock delay, ckI to ck4 (ps)
     - 40.80
     - 41.78
     - 23.74
   * - receiver's clock delay, clock preamp to ck (ps)
     - 24.47
     - 43.63
     - 21.00

Each die's delay sits within 3.5 ps of the clocks bench's at its own corner and 17 ps or more from the other corner's. The receiver's figure is 3.5 ps above the bench's because the lane's clock comes through the channel and the clock preamp's mismatch. The lane made no error in 64 symbols (128 bits), which proves no error rate.

The lane's eye figures from this run are void. With 32 symbols the lane sends 64, and its eye search tries lags up to 20 symbols while the line's lag was 24, so it printed a shut eye of −391.6 mV and no sampling offset. Taken on the same waveforms at lag 24, the eye is 73.6 mV (sign) and 55.5 mV (magnitude), 0.71 UI wide, with the sample 0.128 UI before the magnitude eye's centre over 40 symbols. The default of 136 symbols leaves the search room.
