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
   samples.
2. The chosen band and its neighbour are compared at fine code 128 over 256 cycles each, with half periods counted
   from both count samples, and the nearer one is kept.
3. The DCO gain is measured at fine codes 64 and 192 over 256 cycles each and sets the gain normaliser. The band
   step in fine codes follows from the two measurements.
4. A frequency-locked step brings the fine code near the target and hops one band, by the band step, if it settles
   in the outer tenth of the fine range.
5. The PLL state aligns the reference phase accumulator to the measured phase and then tracks.

In normal operation CONTROL is written with bits 0, 2, 3 and 4 set (0x1D), or 0x1F for a preset start. CONTROL
resets to 0, so both dither bits must be set by that write. Calibration needs the selection dither (bit 3). At a
word whose fraction is a multiple of 1/8, such as 6.25, the remainder that the TDC measures, and with it the code
that the logic expects, is otherwise the same on every cycle, so the LMS regressor (the expected code less its mean)
is zero and the supply code does not move. The sub-step dither (bit 4) keeps the detector linear below one step, and
the dither weight learns only while it is set. The loop model's figures for bandwidth, jitter, lock and calibration
come from runs with bits 0, 2, 3 and 4 set.

With ``preset_start`` set together with ``enable``, the band, fine code (integral), normaliser gain, band step,
supply code and dither weight are loaded from their registers, the kick is released and the PLL state is entered
one cycle after the write. A cold start loads the supply code and the dither weight from their registers too.
The first tracked phase error is the register START_OFFSET. The closed-loop runs use this start with CONTROL 0x13
(enable, preset_start and the sub-step dither), so calibration is off there and the supply code stays at the
preset.

In tracking the selector takes the latest phase predicted at least 8/64 of a period before the reference edge, and
the TDC measures the remainder in steps of a sixteenth of the period. A two-bit sub-step dither code d from an LFSR
switches loads of d quarter steps onto the TDC's chain inputs, and the logic adds d times the learned dither weight
back to the measured phase, so the detector is linear below one step. The phase error is the reference phase minus
s/8 + (t + 1/2)/16 plus the dither term, with s the index actually selected. The dither weight is learned by its
own LMS on the phase error times (d - 3/2), within 48 to 80 units of 1/4096 of a period (64 is a quarter step for
each unit of d). It is held where the edge parks at one or two places in a cell for a long time: at words whose
fraction lies within 2^-14 of a multiple of 1/64. At those
words, which include the integer words and 6.25, the weight stays at its preset, so DITHER_WEIGHT should be written
with the dither share that the TDC measures at the operating corner.

When calibration is enabled at a word with a fraction, the LMS loop moves the 12-bit supply code by the product of
the phase error and the expected TDC code less its mean. It steps one shift faster for its first 16384 updates
after enable or a preset. The skip modulator turns the supply code into four converter enables a period by a
first-order sigma-delta on 12 bits. Until enable the supply code follows PRESET_SUPPLY, so the converter runs the
preset code from reset release or from its write on. vtdc then moves to the code's level with the time constant of
the decoupling over the bleed and the chain (about 14 us at ff in the model bench's fit), so a preset written
100 us or more before enable starts the loop at its step. Clearing enable also loads PRESET_SUPPLY, so a calibrated SUPPLY must be read while
the loop still runs.

At integer words calibration is off and the supply code stays at PRESET_SUPPLY, which every enable loads. The reset
value of 768 is only a starting point for calibration. Held there, the step at FCW 6.0 to 7.0 is 0.85 to 0.99 of a
sixteenth at tt, 1.12 to 1.31 at ss and 0.65 to 0.76 at ff, estimated from the block tables that the model bench
fits to the schematic (Design review, finding 37), and the loop gain and bandwidth scale with it. Before a start at an integer word, PRESET_SUPPLY must therefore be written with a
calibrated code:

1. Start with calibration enabled at a word with a fraction at the same supply and temperature, for example the
   integer word plus 1/4096.
2. Wait for calibration to settle (at most 200 us) and read SUPPLY while ``enable`` is still set.
3. Clear ``enable``, write the read code to PRESET_SUPPLY and the integer word to FCW, and set ``enable`` again.

When the integral path stays in the outer eighth of the fine range for 64 cycles in tracking, the sequencer hops one
band toward the centre and moves the integrator by the band step in the same update, at most once in 256 cycles.
The band step is refined from the integrator's settled move 191 to 254 cycles after each hop. For 128 cycles after a
hop both loop gains are doubled, as in the acquisition gear, so the phase error that a step a few codes off leaves
is taken out in about half the time.

The step between neighbouring bands is not the same for every pair, because the binary band bank carries
unevenly, so the band step is also measured on the pair that the next hop will cross. While the integral path lies
in the outer quarter of the fine range, in lock and from 256 cycles after a hop, the ring runs in the band of the
coming hop for a probe of two cycles, with the band step added to the fine code toward the centre. The phase error
four cycles after the probe began, less the error when it began, times the normaliser gain corrects the band step.
The quarter is held until the integral path is 16 codes back inside it, and the first probe after the integral path
enters waits for the spacing of the table below, so that no probe follows the errors that carried it in.

.. list-table::
   :header-rows: 1

   * - Probes of a pair
     - Spacing (cycles)
     - Length (cycles)
     - Update gain
   * - 0 to 3
     - 64
     - 2
     - 1/4
   * - 4 to 15
     - 16
     - 2
     - 1/4 to 1/8
   * - 16 to 47
     - 8
     - 2
     - 1/16 to 1/32
   * - 48 to 127
     - 8
     - 2
     - 1/32 to 1/64
   * - 128 to 510
     - 16
     - 2
     - 1/128 to 1/256

The update gain halves each time the number of probes of the pair doubles from 8, to 1/256. After a preset start, a pair
that starts from PRESET_BAND_STEP before the first hop, or from a step kept for its kind, is taken as close, so its gain
is at most 1/32. The correction of one read is rounded and limited to 2 fine codes at the first gain and 1 code
after it, because a single read is one or two dithered quarter steps and runs of them would walk a good step away.
Each probe adds a random offset of -3 to 3 fine codes, because at a word whose fraction is a multiple of 1/32 the
edge parks at one place in a cell and a smaller phase change would read nothing. The offset has zero mean over the
sequence. A phase change of more than 320/4096 of a period is dropped. The step of each pair is kept by the lowest
bank bit that its carry sets, and a pair of a kind probed before starts from that kind's step. A kept step is renewed
by each read of its pair from the sixteenth on and by the settled move after a hop across a pair of its kind, and
it is forgotten when neither has renewed it for 1.15 to 1.31 ms (the eighth tick of 16384 cycles), because the steps
move with temperature. Probing of a pair stops after 511 reads, so the probes do not go on while the integral path
rests in an outer quarter.

No probe is made if the probed fine code would come within 24 codes of either end, which covers the largest offset
and the proportional term, and a probe whose fine code still clamps at 0 or 255 is not read. No hop is taken while
a probe is being read, and while probes of the coming pair can run a hop waits until the pair has 16 reads. The
coarse pins carry the probed band during the probe, and the CODES register keeps the held band.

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
   * - ``dither0``, ``dither1``
     - in
     - sub-step dither code d (dither1 the high bit), delays the TDC's start edge by d quarter steps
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
     - 1.8 V and ground of every block but the ring
   * - ``vdd_dco``, ``vss_dco``
     - supply
     - 1.8 V and ground of the ring, its code receivers and its tap inverters

Logic (``obeclk_logic``)
------------------------

The logic runs on the reference clock. The TDC code is captured on the falling edge and the count samples on the
rising edge, and a new fine code leaves the logic after the next rising edge.

.. list-table:: Registers (16 bits, synchronous port, 4-bit address; CONTROL bit 7 selects page 1 for addresses C to F)
   :header-rows: 1

   * - Address
     - Page
     - Name
     - Contents
     - Reset
   * - 0
     - any
     - CONTROL
     - bit 0 enable, bit 1 preset_start, bit 2 calibration_enable, bit 3 selection dither (needed for calibration), bit 4 sub-step dither (needed for the detector's linearity), bit 7 page. Normal operation writes 0x1D, or 0x1F with preset_start.
     - 0
   * - 1
     - any
     - FCW_HIGH
     - FCW[23:16]; writing it commits the word with the staged low half, or refuses a word outside 5.6 to 7.2
     - 0x64
   * - 2
     - any
     - FCW_LOW
     - writing stages FCW[15:0], reading gives the active FCW[15:0]
     - 0
   * - 3
     - any
     - KP
     - proportional gain, Q0.16
     - 5898 (0.09)
   * - 4
     - any
     - KI
     - integral gain, Q0.20
     - 1416 (0.00135)
   * - 5
     - any
     - GAIN
     - normaliser gain in fine steps per cycle per reference period, Q12.4
     - 16000 (1000)
   * - 6
     - any
     - PRESET_BAND
     - band for the preset start
     - 32
   * - 7
     - any
     - PRESET_FINE
     - fine code and integral for the preset start
     - 128
   * - 8
     - any
     - PRESET_SUPPLY
     - 12-bit supply code loaded into the LMS accumulator at every enable, cold or preset (skip density
       code/4096). Until enable the accumulator follows it, so the converter runs this code from reset or from
       its write on. At integer
       words calibration is off and this code is used unchanged, so it must be written from a calibrated SUPPLY
       read-back before an integer-word start (see Operation)
     - 768
   * - 9
     - any
     - START_OFFSET
     - signed first tracked phase error in 1/64 of a period
     - 0
   * - A
     - any
     - GEAR_CYCLES
     - cycles of doubled loop gain after PLL entry
     - 0
   * - B
     - any
     - LMS_SHIFT
     - bits 3 to 0 supply step shift, bits 7 to 4 dither weight step shift
     - 0x00C3
   * - C
     - 0
     - STATUS
     - bit 0 lock, bit 1 FCW refused, bit 2 calibration failed, bit 3 TDC saturated, bits 6 to 4 state
     - read only
   * - D
     - 0
     - CODES
     - bits 5 to 0 band, bits 15 to 8 fine code
     - read only
   * - E
     - 0
     - SUPPLY
     - supply code in use
     - read only
   * - F
     - 0
     - ACTIVE_GAIN
     - normaliser gain in use, Q12.4
     - read only
   * - C
     - 1
     - PRESET_BAND_STEP
     - band step for the preset start, Q8.8 fine codes
     - 0x9500
   * - D
     - 1
     - BAND_STEP
     - band step in use, Q8.8 fine codes, refined after each hop and by the neighbour probes
     - read only
   * - E
     - 1
     - DITHER_WEIGHT
     - writing sets the dither weight that every enable loads, and reading gives the weight in use. Q8.8 in 1/4096 of
       a period for each unit of d, held to 48 to 80. The loop and model benches write the least-squares slope of
       the TDC bench's dither shares against d at their corner
     - 0x4000 (64)
   * - F
     - 1
     - HOPS
     - tracking band hops since enable, held at 255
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

Supplies
--------

The ring runs from its own pins, vdd_dco and vss_dco, so that the converter's events and the logic's edges do not
reach its supply through a shared bond wire. Its stages, latches, tap inverters, fine-code inverters, start-up kick
and code receivers sit in one deep n-well. Inside the dco, vdd_dco feeds the ring through a 10 Ohm poly resistor
into 300 pF of thin-oxide MOS decoupling, a 3 ns filter that smooths the package ringing that an event couples into
the ring's pins. The ring draws about 1.9 mA at 625 MHz, so the filter drops 19 mV at tt (18.8 mV at ss and 21.0 mV
at ff, kick bench), about 2% of frequency, which the band search and the fine range absorb. Every other block stays
on vdd and vss, with 300 pF of MOS decoupling and a damping branch of 3 Ohm and 300 pF, which holds the peak
impedance of the package tank near 180 MHz to 4.6 Ohm from 15 Ohm.

.. list-table:: Crossings between the domains
   :header-rows: 1

   * - Signal
     - Direction
     - How its level holds
   * - ``coarse0`` to ``coarse5``, ``fine0`` to ``fine7``, ``start``
     - main to ring
     - Each bit enters through an inverter on the ring's rails, and the coarse bits then through drivers sized to
       their switch gates (190 fF for bit 5). With both supplies within 5% of 1.8 V and the filter's drop, a logic
       high lies at most 160 mV under the ring's supply, less than half a threshold of gate drive on the
       receiving pfet.
   * - ``tap0`` to ``tap7``
     - ring to main
     - The tap inverters run on the ring's rails and drive the selector and counter inputs, whose switching
       thresholds lie near mid-supply, at least 0.4 V from either rail against an offset of at most 200 mV
       between the two grounds and supplies.

The benches feed every supply and ground pin through the estimated package and bond network of
``benches/package.sp``: 1.5 mm of bond wire (1.5 nH, 0.1 Ohm) and 0.5 nH and 0.1 Ohm of package lead a pin, in the
order vdd_dco, vss_dco, vss, vdd along the die edge, with a coupling of 0.4 between neighbouring wires, 0.2 between
second neighbours and 0.1 between the outer pair, and vss_dco and vss on one package ground of 0.3 nH and
0.05 Ohm to the board. The logic's ground returns to the board on its own, not through the IP's package ground.

The kick bench (row supply_kick) runs the ring, the output buffers, the converter, the reference buffer and the
decoupling of the analog top on the package network at the corner's 625 MHz code, with vtdc started at 0.37 vdd,
the lowest level that the converter reaches, so that the event recharges its module with the most charge. One
event is run against the same run with that event skipped, both at a fixed 5 ps step with the same sources, and
the figure is the largest difference of the ring's phase at any ring edge within 50 ns after the event. A null
pair with no event in either must differ by less than 0.1 ps, and the pair rerun at half the step must agree
within 0.1 ps over the first 8 ns. The bench also gives the kick at clk0 behind the clock buffers and the kick
with 3 nH pins. The deep n-well's junctions are linear capacitors of the kit's value at 1.8 V (14 pF to the
p-well and 3.5 pF to the substrate), because the kit's diodes of this area stopped the runs with a time step too
small and let two runs' edges walk 0.66 ps apart.

.. list-table:: Kick bench, schematic (clean-clone sign-off run at commit f2ed578, band 17 fine 155 at tt, band 5 fine 135 at ss and band 40 fine 119 at ff, 617 to 622 MHz)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ring phase, 2 nH pins (row supply_kick, at most 1 ps)
     - 0.40 ps
     - 0.34 ps
     - 0.34 ps
   * - clk0
     - 0.56 ps
     - 0.40 ps
     - 0.45 ps
   * - ring phase, 3 nH pins
     - 0.50 ps
     - 0.45 ps
     - 0.38 ps
   * - null floor
     - 0.00002 ps
     - 0.00006 ps
     - 0.000001 ps
   * - change at half the step
     - 0.001 ps
     - 0.001 ps
     - 0.036 ps
   * - drop across the ring's filter
     - 19.6 mV
     - 19.5 mV
     - 20.9 mV

Before the off-plate pull-downs, at band 19 fine 69 at every corner (commit ce5b10f), the bench gave 0.40, 0.32
and 0.40 ps at the ring and 0.76, 1.28 and 0.65 ps at clk0. Taken as a peak in quadrature with the jitter row's
8.43 ps at tt, a kick of 0.56 ps at clk0 adds 0.02 ps, so the loop model does not add the kick event by event.

The decoupling takes 0.114 mm2 of thin-oxide gate (three blocks of 300 pF, 38000 um2 each) and about 520 um2 of
resistor, and the ring's deep n-well is 240 um square, before layout overhead.

Band bank
---------

The band bank on each ring node holds six binary bits of 1 to 32 cap_mim_m3_1 cells, every bit spread equally over
the eight nodes, and each bit is switched to ground by an NMOS of 0.42 um for each of its cells. Every bit then has
the same switch resistance and the same drain junction for each cell, so the band step across a carry is the same
as elsewhere, both in the fast bands, where the switch's resistance lightens a bit, and in the slow bands, where the
junction in series with an off cell does. The cells of bits 0 to 2 are 1.26 um square, those of bits 3 and 4
1.255 um and those of bit 5 1.25 by 1.255 um, because with equal cells the carries into bits 3, 4 and 5 read 0.10,
0.12 and 0.23 of a band step heavy at ss and -40 C.

A tracking hop from the edge of the outer eighth of the fine range (integral 31) lands at 31 plus the band step in
fine codes, which must stay at or below the top of the tracking range (223), so the band step may not exceed 192
codes in any band pair that the loop can use (row band_step_ends). The fine capacitors swing least at ss and -40 C,
while the MIM cells are largest at the high capacitance of the ss corner, so that crossing sets the cell size. The
cells stay above the kit's least MIM width of 1 um. The fine span was not widened, because the fine step in the
625 MHz band is already 0.109 MHz at ss.

The band bench (``benches/bands.sp``, one ngspice run) loads the ring as the DCO bench's tuning runs do, with the
output buffers, the selector stepping as at FCW 6.25 and the counter's input on every tap. Each code is run from the
set ring state, and its period is the mean of rises 2 to 4 of p0 and of p4. The deck times both ends of the bank at
fine code 255, finds by bisection the last band whose whole range lies above 720 MHz and the first band whose whole
range lies below 560 MHz, and times every band between them at fine codes 0, 128 and 255. ``obeclk_measure
band-step`` fails unless every band between them is in the table with all three codes, and prints the band step of
each pair whose range reaches into 560 to 720 MHz as the row defines it: the step between the two bands at fine
code 128 over the mean step of one fine code in the band of the pair with the narrower fine span.

.. list-table:: Band bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``step_codes``
     - largest band step in fine codes over the pairs (row band_step_ends)
   * - ``step_band``
     - lower band of the pair with the largest step
   * - ``least_step_codes``
     - smallest band step over the pairs
   * - ``pairs``
     - number of pairs that reach into 560 to 720 MHz
   * - ``first_band``, ``last_band``
     - bands at the ends of the table
   * - ``band_top``, ``band_bottom``, ``band_search_failed``
     - the deck's own search result, 1 when a code gave no period
   * - ``bench_minutes``
     - wall time of the ngspice run

.. list-table:: Band bench on the schematic (``signoff sim signoff/obeclk.toml bands --corner C --at temp=T``, two runs side by side on a loaded machine, 21 December 2026)
   :header-rows: 1

   * - Corner
     - Temperature
     - Largest band step (codes)
     - Its pair
     - Least band step (codes)
     - Pairs (bands)
     - Run (min)
   * - tt
     - -40 C
     - 134.1
     - 19 and 20
     - 124.6
     - 17 (11 to 28)
     - 3.3
   * - tt
     - 125 C
     - 118.3
     - 11 and 12
     - 113.0
     - 18 (7 to 25)
     - 2.7
   * - ss
     - -40 C
     - 184.5
     - 3 and 4
     - 175.2
     - 12 (0 to 12)
     - 2.1
   * - ss
     - 125 C
     - 161.4
     - 11 and 12
     - 152.1
     - 12 (0 to 12)
     - 1.9
   * - ff
     - -40 C
     - 96.2
     - 35 and 36
     - 82.1
     - 26 (28 to 54)
     - 5.4
   * - ff
     - 125 C
     - 87.4
     - 42 and 43
     - 69.1
     - 25 (21 to 46)
     - 4.0

The band step repeats within about 1.5 codes between runs that time two periods and runs that time three (185.97
codes at ss and -40 C with three), which is the bench's resolution.

The switches add their drain junctions in series with the off cells on every node, so the fastest band runs slower
than with the earlier bank, whose switches were 0.42 to 3.4 um for 1 to 32 cells of 1.32 um. Because the off plates
float, the systematic spacing error in the fast bands and the tap delay spread at ss rose as well.

.. list-table:: DCO bench on the schematic with this band bank (``signoff sim signoff/obeclk.toml dco --corner C``, 21 December 2026), the earlier bank's figures in parentheses (the same bench run by hand on the earlier netlist)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lowest frequency, slowest band, fine full (row range_low, at most 560 MHz)
     - 347.8 MHz (333.8)
     - 244.8 MHz (236.8)
     - 500.4 MHz (478.9)
   * - highest frequency, fastest band, fine zero (row range_high, at least 720 MHz)
     - 946.8 MHz (1059.7)
     - 761.4 MHz (861.4)
     - 1186.9 MHz (1312.5)
   * - least overlap of adjacent bands (row band_overlap, at least 20%)
     - 47.6% (42.3)
     - 34.6% (24.3)
     - 60.1% (55.5)
   * - fine step in the 625 MHz band
     - 0.088 MHz (0.091)
     - 0.109 MHz (0.116)
     - 0.073 MHz (0.076)
   * - start-up to the eighth cycle of p0 (row dco_startup, at most 200 ns)
     - 23.8 ns (24.8)
     - 33.7 ns (34.8)
     - 14.7 ns (15.3)
   * - systematic phase spacing error, ring and buffers on ideal supplies (row spacing_systematic, at most 10 ps)
     - 1.89 ps (0.83)
     - 2.73 ps (0.94)
     - 1.29 ps (0.64)
   * - tap-to-selector delay spread
     - 0.75 ps (0.82)
     - 2.05 ps (0.89)
     - 0.46 ps (0.92)
   * - ring power at 625 MHz
     - 3.95 mW (4.04)
     - 3.03 mW (3.15)
     - 5.24 mW (5.34)
   * - run
     - 2.2 min
     - 2.1 min
     - 2.6 min

The spacing error comes from the fast bands, where most bits are off (band 63 gives 0.11 ps at tt), and the tap
spread at ss splits taps 0 to 3 from taps 4 to 7 by about 1.5 ps, as the ring's set start splits the nodes. Both
follow the level at which each floating plate settles after the start. Behind the package network with one
selector leg held on, as at integer words, the selected tap's load adds a larger systematic error, which is not
given here.

Off plates and the band probe
-----------------------------

An off cell of bits 3 to 5 is pulled to vss through a high-resistance poly resistor, 314, 157 and 79 kOhm on each
node, or 10 ns with the bit's cells. The plate still follows its node at the ring's period, but its level is set
by the resistor against the switch's drain junction, so turning the bit on moves less charge onto the ring. The
plates of bits 0 to 2 float, since their resistors would be 86 to 340 um long.

.. list-table:: DCO and band benches with the pull-downs, schematic (``signoff sim signoff/obeclk.toml dco`` and ``bands``, 21 December 2026), floating plates in parentheses
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss, -40 C
   * - highest frequency (row range_high)
     - 940.4 MHz (946.8)
     - 755.2 MHz (761.4)
     -
   * - least overlap of adjacent bands (row band_overlap)
     - 47.8% (47.6)
     - 31.8% (34.6)
     - 24.5% (27.7)
   * - fine step in the 625 MHz band
     - 0.089 MHz (0.088)
     - 0.112 MHz (0.109)
     -
   * - systematic phase spacing error, ring and buffers on ideal supplies
     - 1.33 ps (1.89)
     - 1.98 ps (2.73)
     -
   * - ring power at 625 MHz
     - 4.02 mW (3.95)
     - 3.13 mW (3.03)
     -
   * - largest band step (row band_step_ends)
     -
     - 161.4 codes at 125 C (161.4)
     - 184.6 codes (184.5)

The lowest frequency and the start-up time did not move (348.0 MHz and 23.8 ns at tt).

The probe bench (``benches/probe.sp``, one ngspice run) loads the ring as the band bench does and drives the codes
through kit buffers, 0.7 ns after the reference edges at 10 and 50 ns. It finds by bisection the first band whose
period at fine code 128 is 1.6 ns or longer, takes the nearest band that a carry into bit 3 or above sets, and
times the pair to find its band step in fine codes. In the faster direction the upper band is held at fine code
40 and the probe moves to the lower band with the step added to the fine code, as the logic does. In the slower
direction the lower band is held at fine code 215 and the probe moves to the upper band with the step taken off.
Each direction runs the held code alone, the held code with a one-cycle probe at 10.7 ns and a two-cycle probe at
50.7 ns, and the probe code alone, all at one fixed step, so the first two runs share their time points.
``obeclk_measure probe`` reads the mean shift of the rising edges of p0 and p4 against the held run over the
reference cycle that ends four cycles after each probe began, where the logic reads it. The lead is the shift that
the static periods give, n T (Tp - Th) / Tp after n cycles, less the shift measured. It is also given in the fine
codes that would move the phase as far over the probe, n T s / Th for a fine step s of the period.

.. list-table:: Probe bench figures (each for ``faster`` and ``slower``)
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``faster_one_cycle_ps``, ``faster_two_cycle_ps``
     - ring's phase lead over the static table after a probe of one or two cycles
   * - ``faster_one_cycle_codes``, ``faster_two_cycle_codes``
     - the same lead in fine codes over the probe
   * - ``faster_one_cycle_table_ps``, ``faster_two_cycle_table_ps``
     - the delay that the static periods give
   * - ``faster_held_period_ps``, ``faster_probe_period_ps``
     - periods of the held and the probe code, each from its own run
   * - ``pair_band``, ``pair_step_codes``, ``pair_fine_step_ps``
     - upper band of the pair, its band step in fine codes and the fine step of the period in the lower band

.. list-table:: Probe bench on the schematic with the pull-downs, before the ring's supply filter and code receivers (``signoff sim signoff/obeclk.toml probe --corner C``, commit 853635d)
   :header-rows: 1

   * - Corner
     - Pair
     - Faster, one / two cycles
     - Slower, one / two cycles
     - Run (min)
   * - tt
     - 15 and 16
     - 28.6 / 34.2 ps (19.1 / 11.4 codes)
     - 41.1 / 26.5 ps (27.6 / 8.9 codes)
     - 3.3
   * - ss
     - 7 and 8
     - 10.3 / 3.2 ps (6.2 / 1.0 codes)
     - 19.2 / 11.9 ps (11.6 / 3.6 codes)
     - 2.7
   * - ff
     - 39 and 40
     - -9.0 / -13.9 ps (-7.3 / -5.7 codes)
     - -8.4 / -4.3 ps (-6.9 / -1.8 codes)
     - 3.8

At tt the floating plates gave 41 to 57 ps and plates tied to their node 131 to 142 ps (see the design failures).
The runs took 2.7 to 3.8 minutes of wall time on a machine with five to eight other simulators running. The model
bench runs the same deck at its corner and writes the four leads into the loop model's parameters
(``probe_faster_one_cycle_ps`` and so on), and the model adds the lead to the ring's phase at the edge on which the
coarse code returns to the held band. The locked jitter row never sees a probe. The lock runs do, but at tt the
lock time is 16.07 us with the leads and with the leads at zero (model on the parameters of the model bench at
commit 551cb88), so the probe-jitter run and the drift runs are the ones that the leads move. On the parameters of the model bench at tt (``signoff sim signoff/obeclk.toml
model --corner tt``, leads of 26.5 to 41.1 ps) the jitter from the first probe on is 11.52 ps against 8.67 ps with
the leads set to zero, and the drift excursion on the corner's own tables is 148.9 ps against 60.6 ps (model).
The same model bench run gives bandwidth 1.621 MHz, peaking 0.65 dB, jitter 8.22 ps, lock 15.86 us and calibration
21.19 us, against 1.811 MHz, 1.01 dB, 8.25 ps, 15.99 us and 19.81 us from the same bench on floating plates, so the
pull-downs' change of the ring's table moved the bandwidth by 0.19 MHz. At ff the model bench gives 1.522 MHz, 0.54
dB, 8.72 ps, 15.99 us and 41.48 us (1.54 MHz, 0.81 dB, 8.50 ps, 16.0 us and 42.3 us on floating plates in the
clean-clone run at ee3e509), the jitter from the first probe on 9.75 ps against 9.27 ps without the leads, and the
drift excursion 91.3 ps against 96.8 ps. With the pull-downs, two mismatch samples of the phases bench at tt gave
3.2 and 5.0 ps, with band 19 at fine code 69 at 622.4 to 623.8 MHz.

The ring's supply filter and code receivers changed the leads' sign at tt. The model bench there (``signoff sim
signoff/obeclk.toml model --corner tt`` at commit 551cb88, pair 15 and 16) gives -31.5 and -43.8 ps toward the
faster band and -33.6 and -30.2 ps toward the slower, one and two cycles, so after a probe the ring now lags the
table. Every probe lasts two cycles since the drift work, and on that run's parameters the jitter from the first
probe on is 13.74 ps, against 8.63 ps with the leads at zero and the 12 ps of the jitter row (model, design
review finding 78). The jitter row itself is taken after probing has stopped. The drift bench at tt with these
leads gives an excursion of 118.5 ps (commit 090f57e, model on tables at three temperatures).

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

The run with every block in transistors was made by ``signoff sim`` at tt at commit 0251c71, with the counter and
converter still in kit cells (about 1,700 MOSFETs). The other run times were taken with other simulations sharing
the machine; the behavioural loop took 2.3 minutes alone. The whole 2 us deck stays a run by hand
(``make whole-loop``).

Split closed loop
-----------------

Sign-off judges the loop by two runs in place of the whole deck. The loop bench measures its presets at its own
corner (band, fine code, oscillator gain, band step, the vtdc of a 100 ps step and the supply code that holds it).
Beside the presets it runs the TDC table's sweep on a vtdc source, once, and writes DITHER_WEIGHT with the
least-squares slope of its dither shares against d, because the runs at 6.25 hold the weight at its preset. The
table's window scan then runs at the vtdc of the sweep's 100 ps step, beside the decks, for the model's comparison.
Once the presets are known the settling run starts, beside one chain of the ten-cycle run, its twin and the
model's block runs, so the bench runs two simulators for most of its time:

- The settling run has the ring and counter behavioural, fitted to the corner's transistor ring with its buffers
  and counter connected, and the selector, TDC, converter, output buffers and reference buffer in transistors. It
  starts a quarter period off and runs 1.03 us, 101 cycles of them with the ring running. It gives the wander, the
  TDC supply spread (drift and ripple apart) and the phase error at each edge.
- The ten-cycle run is the whole transistor deck, started in lock from the same presets with the output one phase
  spacing late, together with a twin started with no offset. Their difference over ten reference cycles gives the
  correction free of the lock point. It gives the count errors, the residual error and the power, and the start
  error that the offset register leaves on the loop (``first_error_ps``), taken from the logic's own prediction
  for each reference edge against the two runs' outputs. The bench fails unless it lies within 25 ps of 200 ps, so
  that a loop of the wrong sign started from a small error cannot pass lock_correction.

The settling run, the ten-cycle runs and the whole loop feed the analog top from two board sources, one for vdd and
one for vdd_dco, through the package and bond network of ``benches/package.sp``, and vss and vss_dco return through
it to the board ground. The logic, its interface buffers and the lane loads stay on their own ideal supply and the
board ground, so the IP's supply and ground movement reaches their inputs. The power is the sum of the power of the
two board sources, and the TDC supply spread is read on vtdc against the IP's own vss. The phases bench has no
analog top, so it places the ring on its own pins and the buffers, selector and tap loads on the main pins, with
the main domain's decoupling of the analog top moved onto them. The behavioural loop ties the four pins to the
board supplies, because its stand-ins hold none of the blocks' capacitance and its trials on the package network
stopped on a timestep too small within 15 ns.

The settling run's fitted ring sits inside the dco's own supply network (any filter resistor, decoupling and
wells of the dco) and scales its period with its own supply, vdd_dco against vss_dco, about the corner's vdd. The
presets measure that sensitivity on the transistor ring at the preset code, over ten periods with its supply
10 mV above and below vdd, and check that a 1 mV step moves the fitted ring by the same amount within 2%. The
fitted ring draws no supply current, so the ring's own current reaches the pins in the ten-cycle runs alone.

With the ring's supply filter, both domains' decoupling and the off-plate pull-downs, the loop bench at tt
(``signoff sim signoff/obeclk.toml loop --corner tt`` at commit 7398fc5, schematic and fitted ring, on a machine
shared with other runs) gave a wander of 43.95 ps, a residual of 41.6%, no count errors, 7.08 mW, a TDC supply
spread of 5.15 mV and agreements of 5.76% and 4.02%, in 16.2 minutes (presets 1.2, settling run 15.0, ten-cycle
pair 3.7). With the project's own cosimulation shim and KLU back in every closed-loop deck, the same bench at
commit 575ca6d gave a wander of 43.78 ps, a residual of 41.6%, a first error of 198.7 ps, no count errors,
7.08 mW, 5.15 mV and agreements of 5.57% and 4.02%, in 13.5 minutes (presets 1.3, settling run 12.2, the two
ten-cycle runs one after the other 9.4) on a machine shared with other runs. The preset code was band 17 at fine code 109, and the transistor ring's supply sensitivity read
1099.8 ppm/mV against 1102.3 for the fitted ring. On the package network before any on-chip decoupling the same
bench gave 30.1 ps, 44.9%, 7.17 mW, 5.81 mV, 8.91% and 2.82% at tt, and the main ground moved by -156 to +173 mV
in the settling run. The phases bench at tt gave 6.41 to 6.54 ps over its first three mismatch samples at commit
46a76eb, with band 17 at fine code 155 at 620.7 to 623.0 MHz.

In every closed-loop run the cosimulation wrapper writes the registers through the logic's register port on a
load clock of 100 ps period, between reset release at 0.1 ns and the first reference edge at 2 ns, so that the
enable and preset start write falls on reference edge 0 and the loop tracks from edge 6. This load clock belongs to
the bench, and the product writes its registers on the reference clock after reset, which the logic bench checks.
The model's trajectory takes the same load edges, so the twin runs stay aligned edge by edge.

At tt (schematic, ``signoff sim signoff/obeclk.toml loop --corner tt`` before the last converter change) the
presets took 5.1 minutes, the settling run 33.8 minutes and the ten-cycle pair 27.3 minutes, 38.9 minutes for the
bench. The settling run tracked from -520 ps, slewed at 20 to 30 ps a cycle to about -10 ps by 540 ns and then held
within about 10 ps (``doc/lock_transient_tt.png``). The ten-cycle run corrected the 200 ps error to 42 ps in ten
cycles.

With this revision's circuits and logic, and seven other runs sharing the machine, the loop bench took 62.1 minutes
at tt (settling run 56.1, ten-cycle pair 43.7), with a wander of 45.9 ps, a residual of 30.7% and 7.24 mW. At ss the
settling run took 46 minutes, and at ff it had not finished when the bench was stopped at 120 minutes, so the bench
is bounded at 85 minutes and the rows that need ff stay open.

With the registers loaded before the first reference edge, KLU and device bypass, the loop bench at tt
(``signoff sim signoff/obeclk.toml loop --corner tt`` at commit 4ec02ee, schematic, on a machine running eight to
ten simulators) took 14.6 minutes and 28.1 CPU-minutes: presets 1.9 minutes, the settling run 12.6 (49,589
accepted and 19,867 rejected time points, 757 CPU-seconds) and the ten-cycle pair side by side 4.6. The same bench
on the reference-clocked loader took 17.2 minutes and 36.4 CPU-minutes on a lighter machine, its settling run 926
CPU-seconds for 55,460 accepted time points. The settling run now starts at the preset vtdc, where the loader had
let vtdc rise about 35 mV on the reset supply code, so its figures moved: wander 33.6 against 25.0 ps, TDC supply
drift 2.4 against -4.4 mV, and the ten-cycle residual 29.9 against 39.7% (see Design failures). KLU and bypass
alone move the wander by about 3 ps and the residual by about 2 points. At ff the bench took 12.8 minutes and
29.1 CPU-minutes (settling run 10.9, ten-cycle pair 3.7) against 21.1 and 46.4 for the unchanged code on the same
machine, and the settling run's agreement with the model reads 26.0% against 11.5% (see Design failures). Device
bypass was later taken out of the closed-loop decks, and KLU for a time (see Design failures), and the model's TDC was
mended for a start edge inside the chain's insertion delay, so the figures of the clean-clone sign-off run in the
README replace these.

The bench then runs the loop model on the same presets. Once the two ten-cycle runs have finished, it measures
the model's blocks near the preset code one deck at a time: the tap offsets at the preset code and the converter's
admittance and event share. The TDC's step, dither and window tables come from the table run beside the decks. The preset band's
periods come from its own ring runs, so the model's ring is the one the settling run is fitted to. The model then
runs on each run's own register file, from the deck's initial vtdc, with its ring started where the run's first
tap 0 edge came after the TDC's sampling edge. The settling run is compared over the 100 reference edges from
the ring's start, both series taken against the mean of their last 64 edges. The ten-cycle run is compared over
the ten edges after its first tracked edge, with the model's own twin run taken off as the transistor twin is.

.. list-table::
   :header-rows: 1

   * - Comparison
     - RMS difference
     - Share of the start error
   * - model against the settling run, 400 ps step
     - 26.0 ps
     - 6.5% (row agreement)
   * - model against the ten-cycle run, 200 ps start error
     - 19.8 ps
     - 9.9% (row agreement_cycles)

These figures come from ``signoff sim signoff/obeclk.toml loop --corner tt`` at commit 53bd4f5 (schematic and
model). The model's block runs took 5.4 minutes after the ten-cycle pair, inside the settling run's 47 minutes,
and the bench took 52.2 minutes on a loaded machine. The model's settling trajectory starts within 20 ps of the
run's and then corrects somewhat more slowly: the difference peaks at 67 ps, 220 ns after the ring's start, and
the model leaves 80 ps of the ten-cycle run's 200 ps error where the transistors leave 61 ps.

Loop model
----------

The loop model (``model/loop``) steps once a reference period around the Verilated product logic. Its ring period
table, sensitivities, tap offsets, TDC step table, dither shares, TDC window, converter event share and ring noise
come from the model bench's block runs at the same corner. Random jitter and phase noise are estimates from ring
noise (impulse sensitivity from 20 charge kicks and .noise of one stage) and the quantised loop, because ngspice has
no periodic noise analysis and its devices are silent in transient. ``doc/phase_noise_tt.png`` gives the estimated
phase noise at tt by source with the loop's transfer, from parameters fitted by the model bench at tt.

The drift bench (``benches/drift.sh``) gives the rows drift_hold and inband_spread. It is run by hand (``make drift
CORNER=tt``) and not in the sign-off run, where it took about a fifth of the CPU time, so those two rows stand
without a value there. Their figures in this datasheet come from the drift bench's own runs at the commits that
they name. It runs the model bench's
block decks at -40 C, 125 C and one temperature between them at the corner's process and supply: the corner's own
temperature, or 42.5 C at ss and ff, whose temperatures are the ends. Each temperature gets its own ring periods at
fine codes 0 and 255 for every band that the drift ramps reach there or at the neighbouring temperatures, with one
band of margin, and its own TDC step and dither table, chain load and converter share, bleed and capacitance. The
model takes every one of these linearly in temperature between the two measured temperatures around it. The tap
offsets, the TDC window, the ring noise and the supply sensitivity come from the corner's own temperature, and the
runs 10 C either side of it remain as a check of the tables' slope. A middle temperature is needed because the
ring's period is far from linear in temperature at ss: there the period at fine code 126 of band 6 is shorter at
42.5 C than at -40 C or 125 C. The bench fails if the drift cases hold a band, or probe one beside it, that was
not run at every temperature.

The model quantises with the TDC window measured through the selector on the transistor TDC at the vtdc of a
100 ps step. Each count's threshold is the time from the start edge to the reference edge, both at the TDC pins,
from which that count is read. The scan halves each threshold to 3.125 ps, starting every sample with clear bit
latches and at a 5 ps maximum step, and then samples every bracket again from the top count down. The model bench
gave these thresholds with the bit latches buffered from their samplers (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Thresholds of counts 1 to 8 (ps)
     - Cell widths (ps)
   * - ff, 1.052 V
     - 310.0, 416.3, 519.4, 616.3, 719.4, 816.3, 919.4, 1016.3
     - 96.9 to 106.3
   * - tt, 1.151 V
     - 367.9, 474.1, 580.4, 674.1, 780.4, 874.1, 980.4, 1077.3
     - 93.7 to 106.3

TDC and converter bench
-----------------------

The TDC bench (``benches/tdc.sh``) gives row tdc_step at both temperature ends of each corner. It measures the
step with the converter supplying the TDC, at the skip code that the converter's drifts place nearest a 100 ps step
and at the two ends of the skip range. One deck of the selector and TDC on a vtdc source gives the line of 1/step
against vtdc, the vtdc of a 100 ps step, the chain's supply current and the dither shares. Every other run is the
converter with the selector and TDC as its load, started from an initial condition on vtdc, and writes a record for
``obeclk_measure``. The step of a run is the mean over every tap 0 edge from 800 ps after the falling reference edge
on that crosses all eight cells before the next rising edge. Cell 0 is taken from 200 ps after the tap edge, as in
the source deck, so the front that the opening selector gate makes is never counted as an edge.

.. list-table::
   :header-rows: 1

   * - Run
     - Skip density
     - Start
     - Window
     - Use
   * - full
     - 1
     - settled vtdc of the drift model
     - one period
     - shortest step of the reach, and with the near run the converter's gain and bleed in the drift model
   * - near
     - 1/4, 1/2 or 3/4
     - vtdc of a 100 ps step
     - one period
     - see the full run
   * - below, above
     - code m/4096 that the drift model gives for a 100 ps step
     - 10 mV under and over the vtdc of a 100 ps step
     - eight periods
     - settled vtdc of code m, the vtdc of a 100 ps step with the converter supplying the chain, and the code c
       that holds it
   * - held
     - c/4096
     - vtdc of a 100 ps step from the below and above runs
     - eight periods
     - step of the row, and the check that the converter holds the level
   * - least
     - 1/16
     - settled vtdc of the drift model
     - one period
     - longest step of the reach

The pattern of a 12-bit code repeats only after hundreds of periods, so eight periods hold the code's mean count of
events only to within one event. The drift of a run is therefore taken at the code's mean rate of events. The
events are counted on the converter's pair states, and the charge of the surplus comes from how each period's step
of vtdc follows its count of events, or from the gain of the drift model where every period holds the same count.
Eight periods are two whole cycles of the 625 MHz taps against the reference, so every window carries the same
chain load.

The settled vtdc of code m is where the net drifts of the below and above runs cross zero. The same two runs place
the vtdc of a 100 ps step, interpolated in 1/step, and code c is the density at which the net drift there would be
zero, from the net drift of code m there and the charge of an event. The held run starts at that vtdc. The level
that its own net drift leads to, along the slope of the two runs, may move the step by at most 1% along the line of
the source deck. A held run that misses is made once more from that level, and the bench fails if it misses again,
if the net drift does not fall as vtdc rises, or if the vtdc of a 100 ps step lies more than 30 mV outside the two
runs. The settled vtdc of code m is printed only where it lies within 30 mV of them.

The row's figure is the error of the held run's step against 100 ps, or of the full or least run's where that is
smaller. The runs of a batch go side by side, at most two ngspice at once: the full and near runs, the below and
above runs, the held and least runs, and last any second held run and any rerun of the full or least run that lies
more than 15 mV from its settled vtdc.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``step_error_pct``
     - row tdc_step
   * - ``best_code``, ``best_density``
     - code c, and the density of the least error
   * - ``vtdc_v``, ``vtdc_settled_v``
     - mean vtdc of the held run, and the level that its net drift leads to
   * - ``vtdc_net_drift_v_per_s``, ``vtdc_offset_mv``, ``step_shift_pct``
     - net drift of the held run, the distance to that level, and the change of step over that distance
   * - ``settle_time_us``
     - time constant of vtdc about the level, from the slope of the net drift
   * - ``target_vtdc_v``
     - vtdc of a 100 ps step from the below and above runs
   * - ``model_code``, ``model_code_vtdc_v``, ``model_code_step_ps``
     - code m, its settled vtdc and the step there, interpolated in 1/step
   * - ``step_min_ps``, ``step_max_ps``
     - steps at densities 1 and 1/16 (reach)
   * - ``dither1_pct`` to ``dither3_pct``
     - delay of dither codes 1 to 3 as a share of a step, on the source
   * - ``bench_minutes``
     - wall time of the bench

.. list-table:: TDC bench at the sign-off corners (schematic, ``signoff sim signoff/obeclk.toml tdc --corner C --at temp=T`` at commit e5b7b73, one bench at a time on a shared machine)
   :header-rows: 1

   * - Corner
     - Code m, its vtdc and step
     - Code c
     - 100 ps vtdc
     - Held run: mean vtdc, net drift, level it leads to
     - Step, error (row tdc_step)
     - Reach
     - Minutes
   * - tt, -40 C
     - 622, 1.1344 V, 99.39 ps
     - 616
     - 1.1320 V
     - 1.1321 V, 1549 V/s, 1.1335 V (0.37% of step)
     - 99.89 ps, 0.11%
     - 44.95 to 326.1 ps
     - 4.08
   * - tt, 125 C
     - 763, 1.1733 V, 100.93 ps
     - 774
     - 1.1785 V
     - 1.1790 V, -221 V/s, 1.1787 V (0.05%)
     - 99.95 ps, 0.05%
     - 56.79 to 173.5 ps
     - 3.42
   * - ss, -40 C
     - 854, 1.2626 V, 93.43 ps
     - 755
     - 1.2267 V
     - 1.2254 V, -918 V/s, 1.2243 V (0.27%)
     - 100.35 ps, 0.35%
     - 57.36 to 146.9 ps
     - 3.30
   * - ss, 125 C
     - 995, 1.2808 V, 99.81 ps
     - 990
     - 1.2795 V
     - 1.2796 V, -305 V/s, 1.2793 V (0.05%)
     - 100.01 ps, 0.01%
     - 69.42 to 218.5 ps
     - 3.70
   * - ff, -40 C
     - 555, 1.0593 V, 97.61 ps
     - 543
     - 1.0511 V
     - 1.0508 V, 561 V/s, 1.0515 V (0.20%)
     - 100.09 ps, 0.09%
     - 37.23 to 97.06 ps
     - 4.55
   * - ff, 125 C
     - 695, 1.0720 V, 105.77 ps
     - 740
     - 1.0976 V
     - 1.0982 V, 2844 V/s, 1.1016 V (0.66%)
     - 99.85 ps, 0.15%
     - 46.70 to 195.0 ps
     - 4.33

vtdc settles about its level with a time constant of 0.94 to 1.25 us. The drift model's own code would have held a
step 2.4 to 6.6% off at three of the six points (ss at -40 C worst, 93.4 ps), which is why the step is taken at
code c. At ff and -40 C the run at density 1/16 from the drift model's level passed no edge through all eight
cells, and the second run lay above its settled vtdc, so its 97.1 ps only bounds the step at 1/16 from below. A
bench run took about 6.5 CPU-minutes of ngspice (6.55 at ff and 125 C), against about 2.7 before the held and
settling runs were added.

Before these runs the bench printed the step of a one-period run at code m started at the vtdc where the chain
alone gave 100 ps, whatever level the converter held there, and counted edges from 5.5 ns after the rising edge
without keying them to tap 0. Its errors were 0.10 to 0.80%.

Phase selector and TDC floorplan
--------------------------------

This is the floorplan of the selector and TDC as they are to be drawn, as two cells, ``phase_select`` and ``tdc``,
by one klayout.db script from the kit's devices, after its review (Design review, Review of the phase selector and
TDC floorplan). The drawing is not part of this revision, so every figure in this datasheet comes from the
schematics with their estimated wire loads. The selector abuts the TDC's entry end, so the selector's ``out`` meets
the TDC's ``start`` on a single first-metal wire under 5 um long.

The TDC is three rows. Chain a lies in the top row and chain b in the bottom row, each with both of its entry
cells, its keepers and its dither loads at the left end and cells 0 to 8 at one pitch to the right. The middle row
holds the eight bits, bit k on the pitch of cell k. Each bit is a narrow column, with the latch and the output
inverter above the sampler, so the pitch and with it the wire on every chain node stay as small as the bit allows.
The sampler's input pair sits on the middle row's centre line, and its two inputs reach cells a(k) and b(k) in the
same layer over wires of equal length and via count. The bits alternate their inputs (b, a for even bits and a, b
for odd bits), which is drawn by mirroring the input pair in alternate bits, never by crossing the wires. Chain b is
chain a mirrored about the centre line, and the clock spine and the vdd strap are clear of both input channels. The
last cells a8 and b8 are loads that keep the end of each chain like its middle.

Both chain rows sit in one n-well strip each at vtdc, which holds the cells' lvt PMOS, the keepers' PMOS and the
dither loads' PMOS capacitors, with an n-tap to the vtdc strap at every cell pitch. The bits and the start splitter
sit in the vdd n-well of the middle row, with an n-tap at every bit. vtdc enters at the left end on a second-metal
strap of 2 um along each chain row over its sources, vdd on a second-metal strap along the middle row, and vss on
first metal along each chain row's outer edge and on a rail of its own in the middle row, with substrate taps at
every pitch. The two vtdc straps join at the left end, where the converter's output arrives.

The start splitter sits at the left end of the middle row and drives the first entry pair in the chain rows over
two wires of equal length. The keepers' cross wires, which take a_in and b_in across the middle row, run with vss
beside them. Each chain carries its dither loads on the wire from entry pair 2 into cell 0 (a_in and b_in), the
same loads on both chains in the same place, so the dither adds the same delay to both inputs of every sampler. The
dither1 load is drawn as two copies of the dither0 unit with identical plate wiring, so that their ratio is set by
count. The sampling clock's two inverters sit at the right end of the middle row, beyond cell 8, with the TDC's ref
pin on its right edge, and drive a second-metal spine along the bits toward the entry end, so the spine's delay
runs against the start edge and stretches every cell alike.

The selector's eight legs lie in a row, with tap0 to tap7 entering at one pitch along the top edge in tap order and
a vss wire between neighbouring tap pins, and sel0 to sel7 along the bottom edge. The common node is a first-metal
bus along the legs into the restore inverter at the right end, followed by the output gate at the edge that abuts
the TDC. The selector's closing delay takes its ref along the bottom edge, away from the tap pins. Every port is
labelled on metal in the top cell of its layout.

Crossings
---------

The sign-off corners hold process, supply, temperature and the passives together, slow with hot and fast with cold.
Each block's shortest bench is also run once, outside the sign-off, at the crossings that the specification's
ranges allow:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistance and capacitance
   * - ``ss_cold``
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ``ff_hot_low_supply``
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ``ss_low_rc``
     - ss
     - 1.71 V
     - 125 C
     - low
   * - ``ff_high_rc``
     - ff
     - 1.89 V
     - -40 C
     - high

``make crossings`` runs the DCO, counter, converter and TDC benches at all four and leaves each run in
``build/crossings/BENCH_CROSSING`` (``BENCHES="counter tdc"`` runs some of them). It ends with an error while any
run misses a row or fails. The two corners with the other passives are written into a configuration under
``build/crossings``, because the sign-off runs every corner that a configuration in ``signoff/`` holds. The TDC
bench keeps its row's two temperature ends at ``ss_low_rc`` and ``ff_high_rc``, so it runs there at both -40 and
125 C. The phases bench is left out because its mismatch samples run at tt on band codes and frequency windows
found there, and the loop bench because it takes about 50 minutes a corner.

The counter and converter benches carry no row of the specification and are read against the block targets of the
plan. Each is one ngspice deck, which prints its wall minutes (``bench_minutes``) at its end through ngspice's
``shell`` command and ``benches/deck_minutes.sh``, because ngspice has no clock that a deck can print. The script
reads the age of the calling ngspice process. The counter must count every rate from 247 MHz to 1.6 GHz without an error. The converter must cover 0.5 to
0.9 of vdd over densities 1/16 to 1, with at most 6 mV an event, its events within half to 1.8 times their delays at
tt (0.97 and 1.95 ns after each reference edge), no two switches of a module on together and at most 1 mW. The TDC
reach asks for a step of 86.8 ps or less at full density and 111.6 ps or more at 1/16. The DCO is held to its own
rows.

.. list-table:: Crossing runs (schematic, ``signoff sim`` with the settings of ``make crossings``, the DCO runs by ``bash benches/crossings.sh dco`` (the script of ``make crossings``) with the band bank of this revision on 21 December 2026, the TDC rows at commit e5b7b73 and its last one at aaffd1d, the others at commit bee1704 on 20 and 21 December 2026, start times in UTC)
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Result
     - Run
   * - dco
     - ``ss_cold``
     - lowest 238.9 MHz, highest 778.8 MHz, overlap 27.7% (row band_overlap), start-up 30.5 ns, spacing 3.00 ps, tap spread 1.35 ps, fine step 0.101 MHz
     - met
     - crossings script, 21 Dec 15:58
   * - dco
     - ``ff_hot_low_supply``
     - lowest 397.6 MHz, highest 916.3 MHz, overlap 62.0%, start-up 20.8 ns, spacing 1.38 ps, tap spread 1.63 ps, fine step 0.094 MHz
     - met
     - crossings script, 21 Dec 16:00
   * - dco
     - ``ss_low_rc``
     - lowest 339.0 MHz, highest 765.6 MHz, overlap 58.6%, start-up 24.4 ns, spacing 2.28 ps, tap spread 1.23 ps, fine step 0.107 MHz
     - met
     - crossings script, 21 Dec 16:02
   * - dco
     - ``ff_high_rc``
     - lowest 359.9 MHz, highest 1182.0 MHz, overlap 35.0%, start-up 20.3 ns, spacing 1.29 ps, tap spread 0.43 ps, fine step 0.076 MHz
     - met
     - crossings script, 21 Dec 16:04
   * - counter
     - ``ss_cold``
     - 0 count errors at 247, 1000, 1250 and 1600 MHz. Least setup 33 ps at 1250 MHz and -76 ps at 1600 MHz (sample b), least hold 92 ps, 0.45 mW at 1.6 GHz
     - met (see below for 1.6 GHz)
     - make crossings, 21 Dec 00:06
   * - counter
     - ``ff_hot_low_supply``
     - 0 count errors at every rate. Least setup 61 ps at 1.6 GHz, least hold 94 ps, 0.51 mW
     - met
     - make crossings, 21 Dec 00:08
   * - counter
     - ``ss_low_rc``
     - 0 count errors at every rate. Least setup 61 ps at 1250 MHz and -68 ps at 1600 MHz (sample b), least hold 112 ps, 0.49 mW
     - met (see below for 1.6 GHz)
     - make crossings, 21 Dec 00:10
   * - counter
     - ``ff_high_rc``
     - 0 count errors at every rate. Least setup 165 ps at 1.6 GHz, least hold 58 ps, 0.59 mW
     - met
     - make crossings, 21 Dec 00:13
   * - converter
     - ``ss_cold``
     - vtdc 0.43, 0.77 and 0.93 vdd at 1/16, 4/16 and 1. Largest event 1.9 mV, events 1.36 and 2.39 ns after the rising edge, higher module gate at least 1.68 V, 0.39 mW
     - met
     - signoff sim, 20 Dec 23:54
   * - converter
     - ``ff_hot_low_supply``
     - vtdc 0.39, 0.71 and 0.90 vdd. Largest event 5.4 mV, events 0.98 and 1.55 ns, gate at least 1.66 V, 0.39 mW
     - met
     - signoff sim, 20 Dec 23:56
   * - converter
     - ``ss_low_rc``
     - vtdc 0.37, 0.69 and 0.897 vdd. Largest event 3.9 mV, events 1.38 and 2.03 ns, gate at least 1.68 V, 0.38 mW
     - 0.003 vdd short of the plan at full density, while the TDC still reaches 72.9 ps
     - signoff sim, 20 Dec 23:58
   * - converter
     - ``ff_high_rc``
     - vtdc 0.496, 0.78 and 0.93 vdd. Largest event 4.9 mV, events 0.80 and 1.56 ns, gate at least 1.83 V, 0.47 mW
     - met
     - signoff sim, 21 Dec 00:01
   * - tdc
     - ``ss_cold``
     - step error 0.35% (row tdc_step) at code 755, held vtdc 1.225 V within 1.1 mV of its level. Dither 23, 48 and 73% of a step, step 57.4 ps at full density and 146.9 ps at 1/16
     - met
     - make crossings, 21 Dec 16:49
   * - tdc
     - ``ff_hot_low_supply``
     - step error 0.21% at code 938, vtdc 1.097 V within 0.5 mV. Dither 25, 51 and 76%, step 54.6 to 232.9 ps
     - met
     - make crossings, 21 Dec 16:53
   * - tdc
     - ``ss_low_rc``, -40 C
     - step error 0.05% at code 1032, vtdc 1.227 V within 0.5 mV. Dither 23, 48 and 73%, step 58.8 to 112.5 ps
     - met
     - make crossings, 21 Dec 16:57
   * - tdc
     - ``ss_low_rc``, 125 C
     - step error 0.19% at code 1342, vtdc 1.279 V within 1.0 mV. Dither 22, 45 and 70%, step 72.9 ps at full density, and at 1/16 no edge crosses all eight cells
     - met
     - make crossings, 21 Dec 17:00
   * - tdc
     - ``ff_high_rc``, -40 C
     - step error 0.09% at code 401, vtdc 1.051 V within 0.8 mV. Dither 30, 60 and 90%, step 35.7 to 114.0 ps
     - met
     - make crossings, 21 Dec 17:05
   * - tdc
     - ``ff_high_rc``, 125 C
     - step error 0.13% at code 550 (the drift model gave 500), vtdc 1.099 V within 2.7 mV. Dither 28, 56 and 83%, step 45.3 to 240.9 ps
     - met
     - signoff sim, 21 Dec 17:14

Every row of the specification is met at the four crossings. With the earlier band bank the DCO missed
band_overlap at ``ss_cold`` (bands 47 and 48 overlapped by 9.1%, 55 and 56 by 17.0% and 39 and 40 by 18.5%),
because its carries were uneven and its cells larger, and the bank above was sized there.

At ``ss_cold`` and ``ss_low_rc`` the counter's setup figure at 1.6 GHz is negative while every count is right. The
figure subtracts the slowest ripple into the last bit, which comes only on a carry into that bit, so it is a bound
rather than a failure. The ss ring does not reach that rate either. Its fastest band runs at 886 MHz at
``ss_cold`` and 861 MHz at ``ss_low_rc``, and sample b keeps 232 and 257 ps of setup at 1 GHz there.

Results
-------

The results, with the run that made each figure, are in the README. Power per block and the area with the
capacitor share are not given yet, because no block has been drawn.
