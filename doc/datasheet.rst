sildual datasheet
=================

sildual is a die-to-die interface for chiplets on an organic package. It carries eight data pairs and one forwarded clock pair from a transmitter die to a receiver die. Each data pair carries two bits a symbol at 8 GBd, 16 Gb/s a pair and 128 Gb/s for the eight, by sign-magnitude dual-level signalling. Bit A sets the polarity of the current in the receiver's 100 Ω termination and bit B switches extra PMOS and NMOS current sources in or out. The code is Gray-coded PAM4, so one wrong decision costs one bit. A 4 GHz half-rate clock is forwarded through the same cells as the data.

The circuits are hand-written SPICE on the ASAP7 predictive FinFET models (nmos_lvt, pmos_lvt) at 0.7 V ±5 %, from −20 to 105 °C. The logic is SystemVerilog for the ASAP7 standard cells. The technique follows the dual-level LVDS driver with current-source switching of the paper "Low Power Dual-Level LVDS Technique using Current Source Switching" (translated title), section II.2. The channel in every result is the project's own model of 6 mm of coupled stripline, 2 dB of loss at 4 GHz with 150 fF of pad and ESD a pin at each end, and no compliance with any standard is claimed.

.. list-table::
   :header-rows: 1

   * - Level
     - A
     - B
     - Differential current
     - At the termination
   * - +3
     - 1
     - 1
     - +(I0 + I1)
     - +180 mV
   * - +1
     - 1
     - 0
     - +I0
     - +60 mV
   * - −1
     - 0
     - 0
     - −I0
     - −60 mV
   * - −3
     - 0
     - 1
     - −(I0 + I1)
     - −180 mV

The receiver takes A from the sign of the line with a StrongARM comparator. It takes B from two magnitude decisions against a differential reference Vref from a resistor ladder, D1 = (V > +Vref) and D2 = (V > −Vref), with B = XNOR(D1, D2). Each comparator is a voltage-difference preamp with a 7-bit offset trim into a StrongARM latch. Each phase of the forwarded clock has its own three comparators, so a pair has six (s0, u0, l0 on phase 0 and s1, u1, l1 on phase 1, where s decides the sign, u is D1 and l is D2).

Block diagram
-------------

A pair of the analog tops below is one data pair with its own clock pair, which is what the lane bench simulates. In the product the eight data pairs share one forwarded clock pair, and the logic tops serve all eight. Each logic top takes its ck2 from pair 0's analog top (tx_top from pair 0's tx, rx_top from pair 0's rx), and the other tops' ck2 outputs stay open. The other pairs' deserialisers launch on their own ck2, which their phase trims move by up to about ±60 ps from pair 0's, and rx_top captures them half a ck2 cycle (250 ps) after pair 0's launch edge. Each analog top has its own bias mirror and iref pin, so a die of eight tops takes eight 20 µA reference currents (160 µA).

.. code-block:: text

    TX die                                             package                     RX die
    dA[3:0] -> serialiser A -+                                         +-> comparator S  (phase 0, 1)
    dB[3:0] -> serialiser B -+-> driver -> pad ==== channel ==== pad -+-> comparator D1 (phase 0, 1) -> deserialiser -> qA[3:0], qB[3:0]
    ckI, ckIb -> clkrep -> clktrim (code 32) -> ck4   aggressor ||    termination -> comparator D2 (phase 0, 1)                 ^  ck2rx
    ck4 -> clkdiv2 -> ck2tx                                                                                                     |
    ckQ, ckQb -> serialiser (1010) -> driver -> pad ==== channel ==== pad - termination - preamp - clkbuf - clktrim -> ck, ckb -+- clkdiv2
    iref -> bias                                                   refladder -> vrefp, vrefn          iref -> bias

.. code-block:: text

    TX die                                                                                    RX die
    data_a, data_b -> tx_top -> d_a, d_b -> tx (8 pairs) ==== 8 data pairs, 1 clock pair ====> rx (8 pairs) -> q_a, q_b -> rx_top -> data_a, data_b
                      tx_top <- ck2tx <---- tx                                                 rx -> ck2rx -> rx_top
                                                                                               rx <- cal, mode, reference, trim, phase <- rx_top

The transmitter's data leave on edges of ckI delayed by clkrep and a copy of the phase trim fixed at its mid code, and the clock leaves on ckQ, half a UI later, through identical cells. At the receiver the clock passes the clock preamp, clkbuf and the sampling-phase trim, whose delays clkrep and the trim's copy have already added to the data, so matched dies sample near the eye centre with the trim at mid code. Training moves each pair's phase trim to the centre of its sign eye.

Pins and ports
--------------

Analog tops
~~~~~~~~~~~

The analog tops are ``circuits/tx.sp`` (subcircuit ``tx``) and ``circuits/rx.sp`` (subcircuit ``rx``). Logic levels are those of vdd. Code buses are binary with bit 0 the least significant.

.. list-table:: tx, transmitter die, one pair with its clock pair
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - die supply, 0.665 to 0.735 V
   * - ckI, ckIb
     - in
     - 4 GHz data clock and its complement, from the host's clock source
   * - ckQ, ckQb
     - in
     - 4 GHz clock in quadrature with ckI, for the forwarded clock
   * - iref
     - in
     - 20 µA reference current into the bias mirror
   * - rstb
     - in
     - reset of the clock divider, low active
   * - en
     - in
     - driver enable; with en low the line carries no differential current
   * - dA0 to dA3, dB0 to dB3
     - in
     - four symbols of A and B a ck2 cycle, d0 sent first, captured on ck2 falling
   * - datp, datn
     - out
     - data pads
   * - clkp, clkn
     - out
     - forwarded clock pads
   * - ck2, ck2b
     - out
     - 2 GHz clock for tx_top (ck2tx)

.. list-table:: rx, receiver die, one pair with its clock pair
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - die supply, 0.665 to 0.735 V
   * - datp, datn
     - in
     - data pads, terminated in 2 × 50 Ω to the line's common mode
   * - clkp, clkn
     - in
     - forwarded clock pads, terminated alike
   * - iref
     - in
     - 20 µA reference current into the bias mirror
   * - rstb
     - in
     - reset of the receive divider, low active
   * - cal
     - in
     - high during offset calibration: the preamp inputs are switched off the line and tied to its common mode
   * - o0, o1
     - in
     - deserialiser mode (see Modes)
   * - r0 to r4
     - in
     - reference ladder code; Vref is 0 at code 0, and about 119 mV at code 16 and 227 mV at code 31 at typical
   * - p0 to p5
     - in
     - sampling-phase trim code, 32 at mid code
   * - ts0_0 to ts0_6, tu0_*, tl0_*, ts1_*, tu1_*, tl1_*
     - in
     - offset trim of s0, u0, l0, s1, u1 and l1, sign-magnitude: t6 high for a positive code, t5 to t0 its size
   * - qa0 to qa3, qb0 to qb3
     - out
     - four decisions of A and B a ck2 cycle, launched on ck2 rising for the logic to capture on ck2 falling
   * - ck2, ck2b
     - out
     - 2 GHz clock for rx_top (ck2rx)

Logic tops
~~~~~~~~~~

The logic tops are ``rtl/tx_top.sv`` and ``rtl/rx_top.sv``, with the parameter PAIRS = 8; rx_top holds the register block, the die's clocks and one ``rtl/rx_pair.sv`` a pair. Each runs on the 2 GHz ck2 of its die and divides it by four into a 500 MHz word clock of 16 symbols. Register access runs on clk_cfg, at least 62.5 MHz for the clock monitor and at most 125 MHz, the period at which the layout is timed (flow/rx.sdc and flow/tx.sdc). The time-outs' reset counts assume 125 MHz, and at a slower clk_cfg they last longer in proportion. A read returns its data on cfg_read_data one clk_cfg cycle after the address. Widths below are for eight pairs, and pair p takes the slice ``[n*p +: n]`` of a bus of n bits a pair.

.. list-table:: tx_top
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Function
   * - ck2
     - 1
     - in
     - 2 GHz clock from tx
   * - rst_n
     - 1
     - in
     - asynchronous reset, low active, released on each clock
   * - clk_cfg
     - 1
     - in
     - register clock
   * - cfg_address, cfg_write_data, cfg_write
     - 10, 32, 1
     - in
     - register write
   * - cfg_read_data
     - 32
     - out
     - register read
   * - data_a, data_b
     - 128 each
     - in
     - mission words, 16 symbols a pair, bit 0 sent first, taken on word_clk
   * - word_clk
     - 1
     - out
     - 500 MHz word clock
   * - enable
     - 1
     - out
     - driver enable (en), high from the first word clock after reset
   * - d_a, d_b
     - 32 each
     - out
     - four symbols a pair and ck2 cycle, to dA0 to dA3 and dB0 to dB3 of each pair

.. list-table:: rx_top
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Function
   * - ck2
     - 1
     - in
     - 2 GHz clock from rx
   * - rst_n, clk_cfg
     - 1 each
     - in
     - as tx_top
   * - cfg_address, cfg_write_data, cfg_write, cfg_read_data
     - 10, 32, 1, 32
     - in, out
     - register access (see Register map)
   * - q_a, q_b
     - 32 each
     - in
     - decisions of each pair from qa0 to qa3 and qb0 to qb3
   * - cal
     - 8
     - out
     - cal pin of each pair
   * - mode
     - 16
     - out
     - o1 and o0 of each pair (bit 1 and bit 0 of its slice)
   * - reference
     - 40
     - out
     - r4 to r0 of each pair
   * - trim
     - 336
     - out
     - 42 trim pins a pair: s0, s1, u0, u1, l0 and l1 in 7-bit fields from bit 0, each t6 to t0
   * - phase
     - 48
     - out
     - p5 to p0 of each pair, 32 after reset
   * - word_clk
     - 1
     - out
     - 500 MHz word clock
   * - data_a, data_b
     - 128 each
     - out
     - received words, 16 symbols a pair, bit 0 received first
   * - data_valid
     - 8
     - out
     - the pair's words are aligned and valid, low from one word clock after the pair leaves mission until it aligns again

Supplies and currents
---------------------

Each die has its own supply, from 0.665 to 0.735 V, and each analog top takes its own 20 µA reference current. The corners of every result are these:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - Resistors
     - Capacitors
   * - typical
     - tt
     - 0.70
     - 25
     - nominal
     - nominal
   * - slow
     - ss
     - 0.665
     - 105
     - −15 %
     - +15 %
   * - fast
     - ff
     - 0.735
     - −20
     - +15 %
     - −15 %

Every local net carries an estimated wire load of 0.15 fF (scaled with the capacitors). The supply currents of the blocks come from their block benches, which drive each block and load it with its next stage, in the clean-clone CI run of commit e071b2c, the preamp's and the comparator's in that of commit 4401a13.

.. list-table:: supply currents of the blocks, schematic
   :header-rows: 1

   * - Block
     - Typical
     - Slow
     - Fast
   * - driver (mA), mean over the bench's pattern
     - 1.31
     - 1.30
     - 1.31
   * - serialiser (µA), PRBS7
     - 13.1
     - 12.6
     - 14.4
   * - preamp, each of six comparators and the clock receiver (µA)
     - 1405.7
     - 1425.2
     - 1396.0
   * - comparator, preamp and latch (fJ a decision)
     - 247.9
     - 238.5
     - 258.8
   * - clkbuf (µA)
     - 94.2
     - 86.3
     - 109.6
   * - clkrep (µA)
     - 118.3
     - 117.2
     - 128.5
   * - clktrim, receiver (µA)
     - 103.3
     - 113.5
     - 111.3
   * - clktrim, transmitter copy at mid code (µA)
     - 98.1
     - 94.5
     - 106.5
   * - clkdiv2, each die (µA)
     - 22.6
     - 21.1
     - 25.5
   * - deserialiser (µA)
     - 18.3
     - 18.5
     - 19.0
   * - refladder (µA)
     - 42.7
     - 42.6
     - 43.1

The driver's figure is its mean over four symbols of 2 ns of the driver bench's pattern, two at the inner levels and two at the outer ones. The clock pair's driver, a cell of its own, is in the Energy section. No bench measures the bias mirrors alone, and they are counted in the lane's energy.

Register map
------------

The receiver die's registers are in rtl/regs.sv, on clk_cfg. A write to an address that is not listed is ignored, and a read of one returns 0.

.. list-table:: receiver die
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
     - Function
   * - 0x000
     - control
     - write
     - 0, 1, 2
     - 0
     - writing 1 to bit 0 starts training of every pair, to bit 1 arms word alignment, to bit 2 clears the error counts; reads as 0
   * - 0x001
     - status
     - read
     - 0, 15:8, 23:16, 31:24
     - 0
     - bit 0: ck2 present; one bit a pair, pair 0 lowest: failed (15:8), in mission (23:16), word aligned (31:24, cleared when the pair leaves mission)
   * - 0x002
     - reference
     - read, write
     - 4:0
     - 16
     - reference ladder code that training loads after offset calibration and mission keeps
   * - 0x003 to 0x008
     - time-outs
     - read, write
     - 11:0
     - see Time-outs
     - one time-out a state in clk_cfg cycles; 0 turns that time-out off
   * - 0x010 + pair
     - pair status
     - read
     - 31:0
     - 0
     - see below; once the word clock has started, bits 30:25 hold phase code 32 until the phase search moves it
   * - 0x020 + pair
     - sign and D1 trims
     - read
     - 27:0
     - 0
     - trim fields of s0 (6:0), s1 (13:7), u0 (20:14) and u1 (27:21) as the pins carry them
   * - 0x030 + pair
     - D2 trims
     - read
     - 13:0
     - 0
     - trim fields of l0 (6:0) and l1 (13:7)
   * - 0x100 + 32 × pair + slot
     - error counts
     - read
     - 3:0
     - 0
     - errors of A at symbol slot 0 to 15 and of B at slots 16 to 31, counted only while the checker is locked, saturating at 15; cleared by reset, control bit 2 and the sequencer's reseed, but not when a checker loses lock and relocks by itself; 0 until the word clock starts

The pair status, trim and count registers are read from the word-clock domain without a handshake, so a read while a field changes may mix its old and new bits. Every field is static once a pair is in mission or has failed. While a pair trains, a host may read its status to follow its progress, but it must act only on a state of mission or fail that two reads in a row agree on, and read the trims after that. A count read while it moves may be off by a carry.

The pair status register holds each pair's calibration status. Until the pair's word clock has run, its word clock registers hold no reset value, so the register reads only the state, the time-out bit and the fail flag, and 0 in the other fields.

.. list-table:: pair status, 0x010 + pair
   :header-rows: 1

   * - Bits
     - Field
   * - 2:0
     - state: 0 idle, 1 calibrate, 2 lock, 3 search, 4 check, 5 mission, 6 align, 7 fail
   * - 3
     - both PRBS checkers locked
   * - 4
     - a time-out fired
   * - 5
     - training returned to the lock wait once
   * - 6
     - phase and reference search valid
   * - 7
     - fail flag, also set while the word clock has not started after the idle time-out, and cleared when it starts
   * - 13:8
     - calibration flags of s0, s1, u0, u1, l0 and l1: the comparator's offset is beyond its trim range
   * - 14
     - marker found
   * - 15
     - word aligned, cleared when the pair leaves mission
   * - 19:16
     - word shift
   * - 24:20
     - reference code
   * - 30:25
     - sampling-phase code
   * - 31
     - phase flag: the phase search found no window, or a window that still touched an end of the sweep at its largest step

The transmitter die has two registers in rtl/tx_top.sv.

.. list-table:: transmitter die
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
     - Function
   * - 0x000
     - control
     - read, write
     - 0
     - 0
     - 1 selects mission data, 0 sends PRBS7
   * - 0x001
     - status
     - read
     - 0
     - 0
     - ck2 present

Operation
---------

Bring-up
~~~~~~~~

The transmitter sends PRBS7 on A and B of every pair from reset (B 64 symbols behind A), so the receiver trains without a sideband. The host brings the link up as follows:

#. Supply both dies, feed each its 20 µA reference current, and start ckI, ckQ and clk_cfg.
#. Release rstb and rst_n on both dies. The transmitter's enable goes high and the receiver starts training every pair at once, from the first edges of its word clock.
#. Poll the receiver's status register until bit 0 shows ck2 present, and then until each pair is in mission or failed.
#. Arm word alignment (receiver control bit 1), then select mission data (transmitter control bit 0). The transmitter sends 16 marker words, a start word and then data_a and data_b.
#. Poll the aligned bits of the receiver's status register. data_valid of a pair rises with its aligned bit.

The cal_time row asks that the model's training of eight pairs end within 4,096 word clocks (8.2 µs). That is a figure of the model's cases and not a bound on a pair. The time-outs of calibration and of two rounds of lock, search and check add up to 1,840 clk_cfg cycles, 7,360 word clocks (14.7 µs) at 125 MHz, so a pair is in mission or flagged by then, counted from the word clock's start. A host that keeps its own deadline waits that long after ck2 present before it reads a pair as failed.

A pair that failed shows why in its pair status register. Writing control bit 0 trains every pair again (see Retraining).

The receiver's ck2 is the forwarded clock, so it starts when the transmitter's does, which may be long after rst_n is released. Until the word clock's first edge every pair reads state idle, status bit 0 is clear, and after the idle time-out each pair's fail flag is set. When the clock starts, each pair enters calibration, its fail flag clears and training runs as from reset, so the pair reports only what training finds. A clock that never starts leaves every pair idle and flagged. The logic bench starts ck2 0.3, 3 and 30 µs after reset, where every pair trains with no flag, time-out or retry, and never, where every pair stays flagged (cocotb in Icarus, RTL).

Retraining
~~~~~~~~~~

The lock wait seeds the checkers from the line, so the transmitter must send PRBS again before the receiver trains:

#. Select PRBS on the transmitter (write 0 to its control bit 0).
#. Write 1 to the receiver's control bit 0.
#. Poll the status register as in bring-up, then arm the receiver and select mission data again.

With the transmitter left in mission the checkers find no PRBS, the lock wait times out twice and every pair is flagged, with its time-out and retry bits set. That is the expected result of that order, and the logic bench checks it as such. In the order above every pair trains with no time-out or retry.

data_valid and the aligned bit of a pair fall one word clock after the pair leaves mission, for a retrain or a new arming, and rise again only when the pair finds the start word after a new arming. A pair that fails after arming, or a retrain that fails, leaves them low. data_a and data_b keep following the line while data_valid is low.

Latencies
~~~~~~~~~

The logic bench's cases measure these latencies on the RTL (cocotb in Icarus, clk_cfg at 125 MHz, word clock at 500 MHz) and hold each to its bound. A crossing from clk_cfg takes two or three word clocks after the clk_cfg edge that takes the write, as the clocks' phases fall, and the figures below are for one phase.

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Measured
   * - receiver control write (clk_cfg edge)
     - every pair's state
     - 4.125 ns (2 word clocks)
   * - receiver control bit 0 (clk_cfg edge)
     - data_valid low
     - 6.125 ns (3 word clocks)
   * - transmitter control bit 0 (clk_cfg edge)
     - first marker bit at d_a
     - 4.75 ns
   * - capture of a word's last bit from qa (ck2 fall)
     - the word on data_a
     - 2.25 to 4.25 ns, by the word shift

data_b takes the same registers as data_a. The first data word follows the first marker bit by 17 word clocks, the 16 markers and the start word.

Training
~~~~~~~~

The sequencer of each pair (rtl/sequencer.sv) runs these states:

.. list-table::
   :header-rows: 1

   * - State
     - What the pair does
     - Leaves for
   * - calibrate
     - Offset calibration with cal high and the inputs on the line's common mode, at reference code 0. Each comparator's trim is found by successive approximation on the majority of 127 decisions. The first pass takes the sign comparators and D1 (mode 01), the second D2 (mode 10).
     - lock, or fail if a comparator ends at full scale (its calibration flag)
   * - lock
     - The reference register's code is loaded, and the PRBS checkers of A and B seed from the line and lock.
     - search
   * - search
     - The phase search sweeps the sampling-phase code with both sign trims stepped 8 codes above and then below their calibrated codes, and keeps the mean of the window edges. The reference search then centres each magnitude comparator's trim in its window at that phase. The checkers hold their sequence throughout, so each error is charged to the comparator being swept.
     - check
   * - check
     - The checkers reseed at the kept codes and need 32 clean words.
     - mission, or lock once and then fail
   * - mission
     - Codes are held and data pass.
     - align on arming
   * - align
     - The deserialiser looks for two agreeing markers among the 16 shifts of its last two words.
     - mission
   * - fail
     - The pair's fail flag is set.
     - calibrate when training is started again

A phase window that touches code 0 or 63 is measured again at two, three and then four times the step. A window that still touches an end, or a phase without a window, sets the phase flag and sends the pair back to the lock wait once before it fails. A retry after a window that touched an end at every step starts at the largest step.

Time-outs
~~~~~~~~~

Each state but mission and fail has a time-out in clk_cfg cycles. An expiry in lock, search or check sends the pair back to the lock wait if it has not been sent back before, and fails it otherwise. An expiry in calibrate or align fails the pair at once, and an expiry in search also returns the phase code to 32.

An expiry that the sequencer does not answer within the limit again, and within no fewer than 16 clk_cfg cycles, means that the word clock has stopped, and raises the fail flag from the clk_cfg domain. The idle time-out has no answer to wait for, so its expiry alone raises the flag while the word clock has not started, without the time-out bit. Any state change of the sequencer shows the word clock running and clears the flag.

The sequencer's answer takes about four clk_cfg cycles to cross back. With the check at twice the limit, a lock time-out of one or two cycles flagged a running pair, and the floor of 16 cycles mends that. The logic bench sets the lock time-out to 1 to 6 and 8 cycles on a quiet line with the word clock running, and each pair is flagged only by its sequencer, after a retry. With the floor the check waits at least 16 cycles whatever the limit, so the smallest safe time-out of a state is set by the state's own length. The defaults below leave margin over calibration (280 word clocks), the search (about 620 word clocks a step level of the phase search and 1,149 for the reference search) and the check (35).

.. list-table::
   :header-rows: 1

   * - Register
     - State
     - Reset (clk_cfg cycles)
     - Word clocks at 125 MHz clk_cfg
   * - 0x003
     - idle
     - 8
     - 32
   * - 0x004
     - calibrate
     - 80
     - 320
   * - 0x005
     - lock
     - 32
     - 128
   * - 0x006
     - search, phase and reference together
     - 832
     - 3,328
   * - 0x007
     - check
     - 16
     - 64
   * - 0x008
     - align, counted from the arming
     - 128
     - 512

The host must select mission data on the transmitter within the align time-out of arming the receiver.

Modes
~~~~~

.. list-table::
   :header-rows: 1

   * - Mode
     - cal
     - o1 o0
     - qb carries
     - Used in
   * - mission and training
     - 0
     - 00
     - B = XNOR(D1, D2)
     - lock, search, check, mission, align
   * - calibration, D1
     - 1
     - 01
     - D1 alone
     - first pass of calibrate
   * - calibration, D2
     - 1
     - 10
     - D2 alone
     - second pass of calibrate

In mode 01 qb is D1 = (V > +Vref) and in mode 10 it is D2 = (V > −Vref), so each magnitude comparator can be trimmed alone. qa carries the sign decision in every mode.

Results
-------

The figures are simulations. Transistor figures are from the schematic with estimated wire loads, simulated in ngspice. No layout of the analog blocks is drawn or extracted. Model figures come from the peak-distortion model, whose pulse responses, noise, jitter and comparators come from schematic benches at the same corner. The logic's routed figures come from the kit's stock OpenROAD flow. A transistor lane compares 168 symbols (336 bits) of PRBS7, which proves no low error rate. The magnitude eye width in the tables is the span of sampling instants over which the magnitude eye is open at all, its width at zero height; the window at the reference level, where the magnitude comparators decide, is narrower.

.. include:: datasheet_results.rst

Plots
~~~~~

.. figure:: channel_loss.png

   Differential loss and crosstalk of the channel model from its generator, 1.98 dB at 4 GHz.

.. figure:: lane_eye_typical.png

   Eye at the comparator inputs of the trained lane at typical, schematic, from the lane bench in the clean-clone CI run of commit e071b2c.

.. figure:: margin_scan.png

   Worst-case eye against the sampling instant, model at typical, from the model bench's run that ``make cases`` made on commit 1325983.

.. figure:: training_trace.png

   Trim and reference codes of pair 0 during training, RTL in Icarus on the model's typical case of commit 1325983.

.. figure:: routed_logic.png

   Routed logic of both dies, the transmitter's (tx_top) on the left and the receiver's (rx_top, eight pair blocks in two rows with the die's own logic between them) on the right, metal 2 to 7, OpenROAD flow, from the flow bench of the clean-clone CI run of commit 392ec49.

Energy
~~~~~~

The lane bench measures the energy of one data pair with its own clock pair on both dies, E1. It takes all supply charge of the two dies over whole symbols after settling and divides it by two bits a symbol, with the bench's clock and data sources on a supply of their own that it leaves out.

In the product the eight data pairs share one clock pair, so the clock driver and its serialiser on the transmitter die and the clock preamp on the receiver die serve eight pairs. clkbuf, the phase trims, the dividers and clkrep stay with each pair, because each pair has its own sampling phase and its own latch load. The energy a bit of eight pairs is then E8 = E1 − (7/8) × Pclock / (16 Gb/s), where Pclock is the power of the three shared blocks at the corner's supply.

The clock driver's current is measured. The clock pair's driver is a cell of its own (circuits/clockdriver.sp), a current-source bridge at 1.8 mA without back-termination, and the driver bench runs it on a supply of its own with A a 4 GHz square wave from 16 ns, into pads and a far-end termination without a channel. Its figure is the mean supply current over eight whole periods of A, from a rising edge after four periods of settling, so it takes in the predrivers' switching at 4 GHz. The bench drives A from kit inverters, with a faster edge than the clock serialiser's output stage gives in the lane, so the current of the driver's input gates may differ a little. The figure includes the bench's bias block for that cell and its 20 µA reference.

The clock serialiser and the clock preamp are still estimates. The clock serialiser is taken at the serialiser bench's current on PRBS7 data. On the clock pattern its capture latches and 4:2 stage hold still while its output stage switches every symbol, and no bench measures that. On PRBS7 it takes under 0.4 % of Pclock. The clock preamp is taken at the preamp bench's current with one latch load, which leaves out the larger load that eight pairs put on its output, a clkbuf a pair.

``make datasheet`` writes the table below from the bench logs of one signoff run and names the run. Each line says whether it is measured or an estimate.

.. include:: datasheet_energy.rst

Margin at 1e-12
~~~~~~~~~~~~~~~

The model estimates a margin at 1e-12 for every comparator of the eight pairs at its trained threshold and sampling instant. The margin is the distance from the comparator's trained trip point, its offset after trim included, to the nearer edge of the worst-case eye (the ISI of every other symbol and the aggressor's crosstalk at their worst), less 7.03 times the total sigma, the root sum of squares of the comparator's input-referred noise and the clock jitter times the eye's slope. The edges of the eye are the worse, on each side, of the line's eye and the decision eye, the preamp's output at the latch's clock edge on the same worst patterns referred back through its gain. The magnitude margin is that of the worst magnitude comparator. It is an estimate that holds only for the noise and jitter below, and it proves no error rate. Noise comes from ``.noise`` of the preamp with the termination, line, bias and reference, with the latch's own noise added (a ``.noise`` of its input stage over the window in which it integrates, referred through the preamp's gain), and jitter from ``.noise`` of the termination, clock preamp and clkbuf's input stage, both on the schematic at the corner. The figures below are from the model bench in the clean-clone CI run of commit df70184, with the magnitude decisions' noise.

.. list-table:: magnitude margin at 1e-12 and what it assumes, model
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - magnitude eye, worst case (mV)
     - 101.7
     - 79.8
     - 83.9
   * - comparator noise, input-referred (mV rms)
     - 1.89
     - 1.97
     - 2.11
   * - clock jitter (ps rms)
     - 0.48
     - 1.17
     - 0.31
   * - magnitude margin at 1e-12, estimate (mV)
     - 28.86
     - 22.42
     - 10.92

Known limitations
-----------------

The design has the limitations below. Those still open stand in ``signoff/pending`` with their records.

.. list-table::
   :header-rows: 1

   * - Limitation
     - What was seen
   * - No layout
     - No analog block is drawn, so every transistor figure is from the schematic with estimated wire loads, and no fault of a layout is tested.
   * - Routed logic
     - Both dies route with no violation and every flow row met at the slow and fast corners. The receiver's die routes as a hierarchy, so its timing across the pair blocks' pins comes from the blocks' timing abstracts and not from one flat extraction, and each block is timed for a word clock 0 to 300 ps after ck2 at its pins, which the flow bench checks on the routed die (57.25 to 168.91 ps in a signoff sim of the flow bench on commit dfa7ee2). No LVS of the routed logic was run, because the flow's make lvs fails as installed.
   * - One pair simulated
     - The analog tops and the lane bench carry one data pair with its own clock pair. The eight pairs sharing one clock pair exist in the logic and the model only, so the clock receiver's load of eight pairs and the energy of eight pairs are estimates. No bench shows that the eight clock dividers of a die leave reset in the same phase, or times the other pairs' deserialiser outputs against pair 0's ck2.
   * - Margin at 1e-12
     - The model's magnitude margin at 1e-12 (a stretch row, at least 15 mV) is 28.86, 22.42 and 10.92 mV at typical, slow and fast (model bench, clean-clone CI run of commit df70184). Comparator noise and jitter take 13.49 to 14.88 mV of it at 7.03 sigma, and at fast the worst magnitude comparator loses 16.97 mV to post-cursors and 16.26 mV to crosstalk, where the training keeps instants 23.1 to 28.2 ps after the magnitude eye's centre.
   * - Driver settling after a B step
     - The data driver is back-terminated, but its outer level's error after a B step, summed from 2 to 64 UI, is 4.04, 3.45 and 10.61 mV at typical, slow and fast (driver bench, signoff sim runs of commit 7d703eb) and 4.02 to 11.99 mV at the crossed corners, against the project's 2 mV (driver_settle_sum), most of it within two UI of the step. The model's pulses hold it, because each runs until its estimated remainder is under 0.5 mV. The inner level's A pulse peaks 0.20, 0.18 and 0.19 UI after the outer one's at typical, slow and fast (model bench, signoff sim runs of commit 7d703eb), against 0.05 UI wanted, so no one sampling instant serves both levels' peaks.
   * - Phase search at fast silicon
     - With the sign comparators stepped by the phase search's largest step, the transistor lane decides every sign of phase 1 right with the sampling-phase code two codes inside the late end of its sweep, at fast and at fast silicon, 0.735 V and 105 °C (phaseends bench, rows phase_search_ends and phase_search_ends_hot), so the search would find that window touching the end and flag the pair. Four attempts on the trim's rest code, its copy in clkrep, its bank and the serialiser's 2:1 mux did not mend it; the one that met the fast corner cost the model's agreement with the lanes at typical and slow.
   * - Dies at opposite corners
     - With the transmitter's die and the receiver's at opposite corners (on the design before the phase search's larger steps) the transistor lanes made no error in 168 symbols, but training flagged every pair on the model, because the sign windows reach an end of the phase trim's sweep.
   * - Doubled wire loads
     - With every wire load doubled the phase trim's largest step is 5.21, 5.14 and 4.85 ps at typical, slow and fast against at most 3.75 ps, and its upper half range at slow is 42.9 ps against at least 45 ps. With the preamp of twenty times the first design's current the lane made no error in 168 symbols at typical and fast, and 44 B errors at slow, where the phase search flagged every pair (make wireloads, doc/wire_loads.csv).
   * - Preamp at crossed corners
     - At ss, 0.665 V and −20 °C with the line common mode of a 0.735 V transmitter the preamp tail keeps 0.076 V and its gm ratio is 0.773, against 0.1 V and 0.8. Its gain is 1.49 at ff, 0.665 V, 105 °C and 1.91 at ss, 0.665 V, 105 °C with the fast corner's passives, against 2 to 3.
   * - Clock receiver's duty error
     - The duty error of the clock receiver (up to 1.84 ps at fast in the mismatch bench) does not reach the model, whose two phases sample at one instant.
   * - Mismatch
     - ASAP7 has no mismatch models. Comparator offsets come from a stated threshold sigma of 13.06 mV/√nfin on fixed seeds 1 to 8, sized for 11 mV of raw comparator offset sigma at typical with the preamp of twenty times the first design's current.
   * - Simulation cost
     - The transistor lane costs about 6.1 to 6.5 CPU s a bit in two decks side by side (ngspice's CPU time in the clean-clone CI run of commit df70184), so it judges 168 symbols a corner, and every error rate is a model estimate.
