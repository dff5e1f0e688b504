obeclk datasheet
================

obeclk makes eight phases of 560 to 720 MHz, 45 degrees apart, from a 100 MHz reference, for a four-lane
2.5 Gb/s receiver on SKY130 at 1.8 V (5% either way) from -40 to 125 C. Each lane samples data and edges on
alternate phases, 200 ps apart at 625 MHz. The loop is a fractional-N all-digital PLL on the reference clock, with
a loop bandwidth of at most 3 MHz.

Operation
---------

After reset the ring is held by its start-up kick (p0 low, p4 high). Setting ``enable`` starts the sequencer:

1. The start-up kick is released and the band is found by a binary search over the 64 bands from the counter's
   samples, followed by a check of the neighbouring band.
2. The DCO gain is measured at fine codes 64 and 192 over 256 cycles each, and the gain normaliser is set from it.
3. A frequency-locked step brings the fine code near the target and hops one band if it settles in the outer tenth
   of the fine range.
4. The PLL state aligns the reference phase accumulator to the measured phase and then tracks.

With ``preset_start`` set together with ``enable``, the band, fine code (integral), normaliser gain and supply code
are loaded from their registers, the kick is released and the PLL state is entered one cycle after the write. The
first tracked phase error is the register START_OFFSET. The closed-loop runs use this start.

In tracking, the selector takes the phase predicted at least a sixteenth of a period before the reference edge, the
TDC measures the remainder in steps of a sixteenth of the period, and the phase error is the reference phase minus
s/8 + (t + 1/2)/16, with s the index actually selected. Decoding at the middle of a cell makes the zero of the
detector a threshold. When calibration is enabled at a word with a fraction, the LMS loop moves the supply code by
the product of the phase error and the expected TDC code less its mean, and the selection dither is turned on. At
integer words the supply code is held.

Analog top (``obeclk_analog``)
------------------------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``ref_in``
     - in
     - 100 MHz reference
   * - ``sel0`` to ``sel7``
     - in
     - one-hot phase selection
   * - ``coarse0`` to ``coarse5``
     - in
     - band (capacitance code, a higher code is a lower frequency)
   * - ``fine0`` to ``fine7``
     - in
     - fine code (a higher code is a lower frequency)
   * - ``en0`` to ``en3``
     - in
     - converter event enables for the next four events
   * - ``start``
     - in
     - releases the start-up kick
   * - ``q0`` to ``q7``
     - out
     - TDC thermometer, held from the rising reference edge to the next
   * - ``ca0`` to ``ca4``, ``cb0`` to ``cb4``
     - out
     - DCO cycle count sampled on the reference retimed by tap 0 and by tap 4
   * - ``clk0`` to ``clk7``
     - out
     - buffered phases, phase k rising k/8 of a period after phase 0
   * - ``vtdc``
     - out
     - TDC supply, for test
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground

Logic (``obeclk_logic``)
------------------------

The logic runs on the reference clock. The TDC code is captured on the falling edge and the count samples on the
rising edge, and a new fine code leaves the logic after the next rising edge.

.. list-table:: Registers (16 bits, synchronous port)
   :header-rows: 1

   * - Address
     - Name
     - Contents
     - Reset
   * - 0
     - CONTROL
     - bit 0 enable, bit 1 preset_start, bit 2 calibration_enable, bit 3 dither_enable
     - 0
   * - 1
     - FCW_HIGH
     - FCW[23:16]; writing it commits the word with the staged low half, or refuses a word outside 5.6 to 7.2
     - 0x64
   * - 2
     - FCW_LOW
     - FCW[15:0], staged until FCW_HIGH is written
     - 0
   * - 3
     - KP
     - proportional gain, Q0.16
     - 5898 (0.09)
   * - 4
     - KI
     - integral gain, Q0.20
     - 1416 (0.00135)
   * - 5
     - GAIN
     - normaliser gain in fine steps per cycle per reference period, Q12.4
     - 16000 (1000)
   * - 6
     - PRESET_BAND
     - band for the preset start
     - 32
   * - 7
     - PRESET_FINE
     - fine code and integral for the preset start
     - 128
   * - 8
     - PRESET_SUPPLY
     - supply code loaded at every enable
     - 128
   * - 9
     - START_OFFSET
     - first phase error after alignment, signed, in 1/64 of a period
     - 0
   * - A
     - GEAR_CYCLES
     - cycles with doubled gains after alignment, 0 turns the gear shift off
     - 0
   * - B
     - LMS_SHIFT
     - LMS step as a right shift
     - 4
   * - C
     - STATUS
     - bit 0 lock, bit 1 FCW refused, bit 2 LMS failure, bit 3 TDC saturated, bits 6 to 4 state
     - read only
   * - D
     - CODES
     - coarse in bits 5 to 0, fine in bits 15 to 8
     - read only
   * - E
     - SUPPLY
     - supply code
     - read only
   * - F
     - ACTIVE_GAIN
     - normaliser gain in use
     - read only

Design notes
------------

The technique follows Pourmousavian et al., "A 0.5-V 1.6-mW 2.4-GHz Fractional-N All-Digital PLL for Bluetooth LE
With PVT-Insensitive TDC Using Switched-Capacitor Doubler in 28-nm CMOS", IEEE Journal of Solid-State Circuits,
2018 (sections II to IV). Three parts differ from that design.

The oscillator is a ring, not an LC tank. Eight phases 45 degrees apart come directly from a four-stage
pseudo-differential ring, and at 560 to 720 MHz an inductor for an LC tank would be large in this process, whose kit
has no inductor model. The ring's phase noise is higher, and the loop bandwidth of up to 3 MHz suppresses it.

The TDC supply comes from a 1:1 converter that lowers the supply rather than a doubler that raises it. At 1.8 V the
TDC cells are fast enough at every corner, and the supply must come down at the fast corners to hold the step at a
sixteenth of the period. A 1:1 converter with clock skipping gives 0.5 to 0.9 of vdd.

The converter is clocked from the reference, not from a free-running clock. Its events fall about 1 and 2 ns after
each reference edge, outside the TDC's sampling window, so the TDC supply at every sampling edge depends only on
the recent enables and not on where the reference falls against an unrelated clock.

Closed-loop runs
----------------

The closed loop was first run with behavioural blocks (``benches/loop_behavioural_blocks.sp``) and the logic in
d_cosim, and the blocks were then put in as transistors one group at a time. Every run below is at tt, FCW 6.25, from
the preset start with a quarter-period step, 2 us, by ``benches/loop.sh`` run by hand with the bench's own settings.
The wander is the peak-to-peak output phase against FCW times the reference phase over the last 64 reference cycles.

.. list-table::
   :header-rows: 1

   * - Blocks in transistors
     - Wander
     - Run time
   * - none
     - 17.2 ps
     - 5.8 min
   * - dco
     - did not lock (the behavioural output buffers load nothing, see the failure notes)
     - 7.9 min
   * - dco, clock_buffer
     - 26.2 ps
     - 12.0 min
   * - dco, clock_buffer, phase_select
     - 19.3 ps
     - 15.6 min
   * - dco, clock_buffer, phase_select, tdc
     - 27.1 ps
     - 26.6 min
   * - dco, clock_buffer, phase_select, tdc, counter
     - stopped after 45 minutes, not finished
     -
   * - every block
     - 33.5 ps (power 7.25 mW, TDC supply spread 20.5 mV)
     - 109 min

The run with every block in transistors is the closed-loop bench (``make``), run by
``signoff sim`` at tt at commit 0251c71. The other run times were taken with other simulations sharing the machine;
the behavioural loop took 2.3 minutes alone.

Results
-------

The results, with the run that made each figure, are in the README. Power per block and the area with the
capacitor share are not given yet, because no block has been drawn.
