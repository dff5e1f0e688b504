Design review
=============

The plan was reviewed before design work by readers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases by hand and by cycle-level arithmetic and ran no circuit
simulation. Each fault below was shown with its failing case, and the plan was changed to carry every fix. A second
reading of the plan and the specification later added the cases of the second table, also without simulation.

Where the last column names a pending item, that test or run does not exist yet and the item stands in the
pending list of the sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - At tt and FCW 6.25 with a 100 ps step and a fraction of 0.25, the predicted phase is 1 and the TDC reads 2.
       With the dither bit the selector takes phase 0 and the TDC reads 4, so adding a fixed eighth for the dither
       gives 0.375 in place of 0.25, a two-step error on every dithered cycle. The LMS sees a false gradient
       thirteen times the real one and rails the supply code.
     - The measured phase is always s/8 + (t + 1/2)/16 with the index actually selected, so the dither needs no
       correction.
     - Logic test ``lms_dither_exact_step`` (mean LMS update zero with dither on and an exact step); row
       calibration (pending, model).
   * - 2
     - high
     - Locked at FCW 6.25 or 6.0 every residue is a whole number of steps. A decoder at the cell edge reads zero
       over a 100 ps window, and the loop drifts on the fine-code residue in a limit cycle of about 100 ps
       peak-to-peak (26 to 28 ps rms).
     - Decode at the middle of the cell, so that the zero of the detector is a threshold and the loop dithers
       across it. The model uses the real quantiser and gives jitter at FCW 5.6, 6.0, 6.25 and 7.2.
     - Row lock_typical (wander at FCW 6.25 on transistors); rows jitter and calibration (pending, model).
   * - 3
     - high
     - The selector's on gate hangs 13 to 25 fF of common node on the selected ring node (100 to 250 fF). That
       phase moves 10 to 27 ps, and as the selection steps 7, 1, 3, 5 every output carries a 25 MHz pattern.
     - An identical, always-on tap inverter on every ring node. Selector and counter take their inputs from the
       taps, and the selection is break-before-make.
     - DCO bench, which holds the selector on the taps with its select stepping as at FCW 6.25; row
       phase_spacing (pending, phases bench).
   * - 4
     - high
     - At FCW 6.25 with a fraction of 0 the loop puts p0's edge on the reference edge, so the retiming flip-flop
       takes either p0 cycle. The count reads 6, 6, 7, 6 against a predicted 6, 6, 6, 7, a false slip every fourth
       cycle (every cycle at 6.0), and lock is dropped.
     - The reference is retimed on tap 0 and on tap 4 and the count sampled on each. The logic reads the sample
       whose retiming edge is predicted at least a quarter period from the reference edge, and a slip needs two
       such samples in a row.
     - Logic test ``count_either_way`` at FCW 6.0 and 6.25; row lock_typical.
   * - 5
     - high
     - The closed-loop run's preset start skipped only the band search, so the KDCO measurement and the FLL filled
       the run and the last 64 cycles measured the FLL.
     - The preset start loads band, fine code, KDCO gain and integrator from registers and enters the PLL at
       enable.
     - Logic test ``preset_start`` (PLL state within 2 cycles); row lock_typical, whose run uses the preset start.
   * - 6
     - high
     - A 16-cycle count resolves 6.25 MHz, but the margin inside the band overlap is about 3 MHz. Between bands at
       629 and 609 MHz the search can keep the band whose fine range stops at 622 MHz, and 16 to 20% of searches
       over band placements fail.
     - The last two search steps count 64 cycles with the half period from both count samples, the chosen band is
       compared with its neighbour, and the FLL hops one band when it settles in the outer tenth of the fine range.
     - Row lock_time over band placements (pending, model); logic bench case with the target at a band edge
       (pending).
   * - 7
     - high
     - At ss the MIM runs at its high corner while the NMOS fine capacitors do not follow, so a fine span of 1.3
       band steps leaves 3 to 14% overlap. At ff with low capacitance the slowest band ends above 560 MHz.
     - Six coarse bits, a fine span of at least 1.7 band steps at typical, and a typical range from 360 MHz or
       lower to 1.2 GHz or higher.
     - Rows range_low, range_high and band_overlap at every corner, each with its own resistor and capacitor
       corner (DCO bench).
   * - 8
     - high
     - At ss, 1.71 V and -40 C a chain toggling at 625 MHz loads vtdc with 0.1 to 0.15 mS, so a 1:1 converter
       reaches only 1.44 to 1.52 V and the 720 MHz step of 86.8 ps is out of reach.
     - The selector feeds the chain only while the reference is low, and the cells are loaded so that 86.8 ps
       needs at most 0.85 vdd at the slowest corner and 111.6 ps at least 0.5 vdd at the fastest.
     - Row tdc_step at both temperature ends at every corner (TDC bench, which also prints the step range).
   * - 9
     - high
     - At power-up with every ring node at 0 V the four stages form a non-inverting loop in common mode that
       latches, the count stays at zero and the band search runs to the fastest band.
     - A start-up kick holds p0 low and p4 high while start is low, released by the sequencer.
     - Row dco_startup (supply ramp, every node at 0 V) at every corner.
   * - 10
     - medium
     - The logic's flip-flop outputs settle 0.7 to 1.5 ns after the rising edge while the converter's first event
       fires at 0.5 to 1.8 ns, so an enable can change during its own event. A cosimulation that switches its
       outputs at the edge would hide it.
     - The converter retimes the enables on the falling reference edge and applies them to the next four events.
       The closed-loop deck delays the logic's outputs by a clock-to-output time and drives the blocks through kit
       buffers.
     - Row supply_spread, printed by the loop bench.
   * - 11
     - medium
     - The closed-loop deck holds about 1,400 devices, so 2.5 us takes 15 to 38 minutes a corner, against the
       30-minute limit.
     - Load each output with the clock-side devices of four samplers and 80 fF, run 2 us, measure the time at
       typical first and use the split run where a corner takes over 30 minutes.
     - The loop bench prints its own run time (run_minutes).
   * - 12
     - medium
     - With the integral gain a quarter of the square of the loop gain, peaking is 1.3 to 1.4 dB, and 1.6 dB at
       -16% gain, because KDCO from 64-cycle counts is known only to 12 to 17%.
     - Integral gain a sixth of the square, and KDCO measured over 256 cycles at two fine codes.
     - Rows bandwidth and peaking at every corner (pending, model).
