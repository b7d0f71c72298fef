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

``make crossed`` runs ``sildual/crossed.py``. It runs the clocks bench at slow and fast, and takes the crossed skew of each pairing as the transmitter's ``clkrep_delay_ps`` at its corner less the receiver's ``clkbuf_delay_ps`` at its corner. Both lanes then run at once, as ``signoff sim signoff/sildual.toml lane --corner <receiver's corner>`` with ``SILDUAL_TX_CORNER`` and ``SILDUAL_SKEW_PS`` set. Every printed figure, signoff's verdict on each row, the skew and the CPU seconds of each run go to ``doc/crossed_dies.csv``, failures included. A pairing passes with no bit error and a sampling offset within ±0.15 UI of the magnitude eye's centre, and the script exits non-zero otherwise.

.. list-table::
   :header-rows: 1

   * - Pairing
     - Transmitter's die
     - Receiver's die
     - Crossed skew before the trim (ps)
   * - tx_slow_rx_fast
     - ss, 0.665 V, 105 °C
     - ff, 0.735 V, −20 °C
     - +20.8
   * - tx_fast_rx_slow
     - ff, 0.735 V, −20 °C
     - ss, 0.665 V, 105 °C
     - −19.9

The skews come from the clocks bench at slow and fast on the design before the trim (schematic). A positive skew means the data arrive late against the receive clock, so the sample lands early.

``doc/crossed_dies.csv`` is written by the first ``make crossed`` run, which waits for the phase trim and the model's skew.

A trial of the deck
-------------------

One crossed lane ran with 32 symbols on the design before the trim (schematic), transmitter's die at slow and receiver's at fast, as ``signoff sim`` of the lane's command at the fast corner with ``SILDUAL_SYMBOLS=32``, ``SILDUAL_TX_CORNER=slow`` and ``SILDUAL_SKEW_PS=-20.78``. The model did not take a skew yet, so the training ran at zero skew and the skew was dropped before it. The run took 2,056 CPU s, of which the lane's deck took 1,064 CPU s and the model's preparation the rest.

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
