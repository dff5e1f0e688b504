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
     - Logic test ``test_dither`` (mean LMS update zero with dither on and an exact step); row
       calibration (pending, model).
   * - 2
     - high
     - Locked at FCW 6.25 or 6.0 every residue is a whole number of steps. A decoder at the cell edge reads zero
       over a 100 ps window, and the loop drifts on the fine-code residue in a limit cycle of about 100 ps
       peak-to-peak (26 to 28 ps rms).
     - Decode at the middle of the cell, so that the zero of the detector is a threshold and the loop dithers
       across it. The model uses the real quantiser and gives jitter at FCW 5.6, 6.0, 6.25 and 7.2.
     - Row lock_typical (wander at FCW 6.25 on transistors: 33.5 ps at tt by hand, pending in sign-off until the
       split run); rows jitter and calibration (pending, model).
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
     - Logic test ``test_slip`` at FCW 6.0 and 6.25; row lock_typical (pending).
   * - 5
     - high
     - The closed-loop run's preset start skipped only the band search, so the KDCO measurement and the FLL filled
       the run and the last 64 cycles measured the FLL.
     - The preset start loads band, fine code, KDCO gain and integrator from registers and enters the PLL at
       enable.
     - Logic test ``test_preset`` (PLL state within 2 cycles); the closed-loop runs, which use the preset start.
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
     - Row supply_spread, printed by the closed-loop bench (a run by hand until the split run is built); the
       converter's own bench at tt with a skip pattern (event times 0.97 to 1.95 ns after each edge).
   * - 11
     - medium
     - The closed-loop deck holds about 1,400 devices, so 2.5 us takes 15 to 38 minutes a corner, against the
       30-minute limit.
     - Load each output with the clock-side devices of four samplers and 80 fF, run 2 us, measure the time at
       typical first and use the split run where a corner takes over 30 minutes.
     - The loop bench prints its own run time (run_minutes). The whole deck at tt took 109 minutes for 2 us,
       so it is kept as a run by hand and rows lock_typical, lock_corners and power are pending in sign-off until
       the split run is built.
   * - 12
     - medium
     - With the integral gain a quarter of the square of the loop gain, peaking is 1.3 to 1.4 dB, and 1.6 dB at
       -16% gain, because KDCO from 64-cycle counts is known only to 12 to 17%.
     - Integral gain a sixth of the square, and KDCO measured over 256 cycles at two fine codes.
     - Rows bandwidth and peaking at every corner (pending, model).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - high
     - At FCW 6.25 + 1/4096 (39 ppm off a sixteenth) the expected residue moves 1/256 of a TDC step a cycle. The
       detector reports mid-cell values only, so the loop holds its mean error at zero by parking the output on a
       cell threshold, and the output phase follows a sawtooth of about 100 ps peak-to-peak at 390 kHz, inside the
       loop bandwidth: about 29 ps rms. The four words of the jitter row repeat within five cycles and pass.
     - Subtractive dither at the TDC input over one whole step, in quarter steps or finer, at every word. The
       selection dither moves the residue by whole steps and does not help.
     - Pending item tdc_input_dither, with the model's jitter case at FCW 6.25 + 1/4096 (model not built yet).
   * - 14
     - high
     - The fine range spans at most 25.5 MHz and the nearest band can leave the fine code 6 MHz from centre. Locked at
       1.80 V, a slow fall to 1.71 V needs about 30 MHz of correction, the fine code rails and lock is declared lost
       while the lanes receive. Temperature does the same. Every row runs at fixed supply and temperature.
     - While tracking, hop one band before the fine code reaches a rail and shift the fine code by the measured band
       step in the same update.
     - Pending item tracking_band_hop, with a model case that ramps supply and temperature in lock.
   * - 15
     - high
     - At FCW 6.25 every residue lies on a threshold, so the locked detector outputs only plus or minus half a step
       and its small-signal gain with 8 ps of jitter is about 5. Crossover moves near 7 MHz against the 3 MHz limit,
       while a quarter-period step averages the gain to about 1 and reports 2 MHz.
     - Linearise the detector with the sub-step dither of finding 13. Measure bandwidth and peaking in lock with a
       phase step of at most 20 ps, averaged over many runs.
     - Pending items tdc_input_dither and model; rows bandwidth and peaking (pending).
   * - 16
     - high
     - Small coarse bits placed on only some ring nodes slow those stages, so after the loop restores the period
       the spacing is 11 ps off in bands where those bits are on, above the 10 ps limit before mismatch. The
       phases bench runs in one band only.
     - Every coarse and fine bit is spread equally over all eight nodes (the DCO as built), and the phases bench
       also runs in the band with the largest systematic spacing error.
     - DCO bench figure spacing_systematic_ps (bands 1, 2, 4, 63 and the 625 MHz band, no mismatch); pending item
       phases_bench for the mismatch run.

Changes after the review
------------------------

Six changes made during the first implementation were reviewed in the same way, by a reader who had no part in
them and was given the specification, the plan and a description of the changes, and who ran no simulation. The
changes are: the phase detector decodes the whole period (an inverted thermometer reads 8 plus its zeros); the PLL
entry aligns the reference phase to the measured phase plus the register START_OFFSET; the integral path takes the
registered error, one cycle behind the proportional path; the start-up kick pulls p0 and p7 low; every coarse and fine
bit is spread over all eight ring nodes; and the counter's clock runs one buffer behind tap 0.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 17
     - medium
     - The whole-period decode chose between the rising and the falling pattern from the first cell alone. Where
       tracking puts the edge (one to five steps), a wrong first cell, as a late sampler clock against the closing
       selector gate would give, turned a code of 3 into 9: an error of six steps in place of one.
     - The pattern is chosen from the last cell, and the distance is the number of ones, or 16 less that number
       when the last cell is set. Every clean code decodes as before, and a wrong first cell costs one step.
     - Logic test ``test_decode`` (all sixteen clean codes, and a wrong first cell at distances 1 to 5).
   * - 18
     - medium
     - The counter has no reset, so at alignment its count is unrelated to the integer part of the reference
       phase. A slip check on absolute counts would declare a slip on the second sample and drop lock.
     - Already handled: the slip check learns the offset between each count sample and the reference phase on its
       first valid sample, and compares later samples with that offset.
     - Logic test ``test_slip``; the closed-loop runs.
   * - 19
     - low
     - Alignment comes five cycles after the PLL entry, so a ten-cycle transistor run started in lock would show
       only the sign of the first correction.
     - Not adopted: in the preset start the ring starts at the PLL entry and needs its first cycles before its phase
       can be measured. The ten-cycle run of the split closed loop is not built, and its start will be chosen with it.
     - None yet (the split run is not needed while the whole transistor loop fits the run time).
   * - 20
     - low
     - With every bit spread over the nodes, the 0.1 MHz fine step and a fine span of 1.7 band steps cannot both
       hold at the slow corner. The DCO bench gives a fine step of 0.118 MHz at ss and a least overlap of 27.7%
       there (schematic, DCO bench by hand at ss).
     - Not adopted: the overlap row (20% at least) holds at ss, and the larger fine step adds about 0.2 ps to the
       jitter budget. The DCO bench prints the fine step at every corner.
     - Rows band_overlap and jitter (the latter pending, model).

The start-up kick, the delayed integral and the counter's sampling held in the cases worked: the kick starts the
ring with its two edges an odd number of stages apart and converges to even spacing, the delayed integral gives
1.77 to 2.28 MHz and 0.98 to 1.16 dB over a 12% gain spread in a cycle-level loop, and count sample b changes only
where sample a is the one read.

Review of the second revision
-----------------------------

The plan was revised after the first loop ran on transistors at tt. The revision adds the sub-step dither at the
TDC input, the band hop in tracking, compact counter and converter cells, the split closed-loop run and the loop
model. One reader who had no part in it read the specification, the limits and the revised plan and worked cases by
hand (findings 21 to 25). Findings 26 to 29 come from reading the first loop's netlists, deck and lock transient, and
finding 30 from the TDC bench logs of a sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 21
     - high
     - The dither load delays the start edge, so the chain passes d/4 fewer cells and the measured phase reads low by
       d/64 of a period. A draft that subtracted d times w doubled that error, about 15 ps of output jitter at every
       word.
     - d times w is added back to the measured phase, and w is learned by its own LMS on the phase error times
       (d - 3/2), held within 48 to 80.
     - Logic test ``test_substep_dither`` (known dither delay, fails with the sign flipped); logic bench case "sub-step dither sign"; the planted faults logic_dither_sign and tdc_dither_width (dither1 loads at the dither0 width, caught by row jitter on the model bench); row jitter (model).
   * - 22
     - high
     - A band step from 128-cycle counts is known to 0.78 MHz a count, so the first tracking hop after a start from
       reset leaves up to 1.24 MHz, a 157 ps excursion. A second lock in the neighbouring band cannot serve, because
       the band step is more than half the fine span.
     - Neighbour check at fine code 128 over 256 cycles a band with half periods from both count samples (0.2 MHz a
       count), and the band step refined from the integrator's settled move after each hop.
     - Logic tests ``test_start`` and ``test_band_hop``; row drift_hold (model, pending at 108 ps); row lock_time (model).
   * - 23
     - high
     - A supply ramp of 0.09 V in 100 us is a frequency ramp of 3.1 kHz a cycle. A type-II loop lags it by 37 ps, and
       the refinement after a hop reads the drift as band step, so the second hop costs over 100 ps.
     - The drift row's ramps are 0.09 V in 1 ms and the whole temperature range in 10 ms, still four orders of
       magnitude faster than temperature changes in use. The lag is then 4 ps. No third integrator.
     - Row drift_hold (model), whose ramps are those of the fix.
   * - 24
     - medium
     - Taps 0 and 4 also drive the counter's inputs, which delays them 2 to 38 ps against the selector's 2 ps budget.
       The LMS then settles with the step short by a quarter of that skew at FCW 6.25, and a model without tap delays
       would not show it.
     - Dummy copies of the counter's input devices on the other six taps. The DCO bench measures every tap's delay to
       the selector with the counter connected, and the model takes the eight offsets.
     - DCO bench figure ``tap_spread_ps`` (0.83 ps at tt with the counter and its dummy inputs); ``benches/dco_taps.sh`` gives the model its eight offsets; row calibration (model).
   * - 25
     - medium
     - The settling run keeps about 600 devices in transistors and the behavioural taps still switch the selector and
       buffers every 100 ps, so 1.2 us takes 32 to 45 minutes, not 20.
     - Settling run budgeted at 35 minutes with the ten-cycle run beside it in the same bench, block measurements
       only near the preset band, and corners run as parallel jobs.
     - The loop bench prints the minutes of each run: settling run 33.8 minutes and bench 38.9 minutes at tt, and
       with this revision's circuits and a loaded machine 56.1 and 62.1 minutes at tt. At ff the settling run
       passed two hours, so the budget is not met there and the loop rows that need ff stay open.
   * - 26
     - medium
     - The selection leaves the start edge 100 to 300 ps before the sampling edge. A sub-step dither of up to 75 ps
       cuts the late margin to 25 ps, and a late edge reads 0 like an edge just in time, so the detector saturates on
       some cycles in lock.
     - The latest phase predicted at least 7/64 of a period before the edge is selected.
     - Logic test ``test_selection_window``; logic bench case "no late start edge in lock with the dither"; row jitter (model).
   * - 27
     - medium
     - The first loop's lock transient on transistors climbs at about 21 ps a cycle for 200 ns, a slew, where the
       behavioural loop closes geometrically. The transistor detector's usable window is shorter than eight whole
       cells, and a model with an ideal window would miss the agreement row.
     - The model selects by the real rule and quantises with the window measured on the transistor TDC at its
       corner.
     - ``benches/tdc_table.sh`` measures the window through the selector at each corner, read as the highest cell reached (all eight at tt), and the model quantises with it; rows agreement and agreement_cycles (loop bench, 6.5% and 9.9% at tt).
   * - 28
     - medium
     - The first loop's TDC supply spread was 20.5 mV against about 8 mV planned, and one peak-to-peak figure cannot
       tell drift from the start value, the skip pattern and the event timing apart.
     - The loop bench starts vtdc at the settled value of the preset code at its corner and prints drift and ripple
       apart beside the row's figure.
     - Row supply_spread (stretch) with drift and ripple printed apart: 23.1 mV at tt, of which -19.8 mV drift and 4.4 mV ripple.
   * - 29
     - medium
     - The loop bench preset supply code 42 and vtdc 1.15 V from the typical TDC bench. At ss and ff the right code
       differs by tens of codes, so the loop would start far from its supply.
     - The loop bench finds the preset supply code and vtdc at its own corner from short converter and chain runs.
     - The loop bench's presets, measured at its own corner (``benches/loop_presets.sh``); row lock_corners.
   * - 30
     - medium
     - At tt and -40 C the step moves about 2.5 ps for 10 mV of vtdc and one code of an 8-bit supply code moves vtdc
       about 11 mV, so the LMS can hold the step only to about 1.4% plus its own dither, and the supply spread at
       edges moves the step by about 5%.
     - The skip modulator takes 12 bits of the LMS accumulator, and the model's converter works event by event so
       that the ripple at each sampling edge reaches the quantiser.
     - Logic test ``test_skip_density``; row calibration (model, with the converter event by event).

Not adopted: the reader's fix for finding 22, a second lock in the neighbouring band (see its row), and a third
integrator for finding 23, which the drift row's rates do not need.

Changes made while building the second revision
-----------------------------------------------

Nine changes made while the second revision was built were reviewed by a reader who had no part in them and was
given the specification, the plan and a description of the changes, and who ran no circuit simulation but a small
discrete-time model of the plan's loop. The changes are: the dither weight held at words whose fraction is a
multiple of 1/32, with a preset; the calibration gear (one shift less for the first 16384 updates); count sample b
taken through a third retiming flop on tap 0; the output buffer's first stage four times wider; the converter's
logic in compact cells; the dither loads on the chain inputs; the FLL hop by the measured band step; the window of
the band step refinement; and the ten-cycle run with a twin started in lock. The reader found nothing in the output
buffer, the converter's event times, the FLL hop, the refinement window or the twin run.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 31
     - low
     - At a word just off a multiple of 1/32 (6.25 + 2^-20) the start edge takes 655 us to cross a cell, parked as
       at 6.25 for all that time, so the weight runs to its rail. At ss, where the true delay is 56 units, the rail
       at 80 costs about 2.6 ps rms at the output against 1 ps budgeted.
     - The weight is also held at words whose fraction lies within 2^-14 of a multiple of 1/32 and at multiples
       of 1/64.
     - Logic test ``test_substep_dither`` (held at 6.25, 6.25 + 2^-20, 6.25 +- 2^-14, 6.25 + 1/64 and 6 + 3/64,
       learning at 6.25 +- 65 x 2^-20, 6.25 + 1/64 + 2^-20 and 6.25 + 1/4096, and the preset held in lock at
       6.25 + 2^-20); row jitter (model).
   * - 32
     - low
     - The weight's default of 64 is 5 to 13 units off the measured 27 to 30% of a step at tt and ff, and it is
       never learned at 6.25, the nominal and calibration word: up to 15 ps at d = 3 and 1.4 ps rms at the output.
     - The loop and model benches write DITHER_WEIGHT, which every enable loads, with the least-squares slope of
       the TDC table's dither shares against d at their corner.
     - Model test ``test_preset_weight`` (known slopes, the clamp, the write on page 1 and the weight read back
       after the start); logic test ``test_substep_dither`` (preset held in lock at 6.25); row jitter (model,
       8.37 ps at tt, and 5.15 ps at FCW 6.25 against 6.11 ps with the weight at 64).
   * - 33
     - medium
     - The calibration gear runs for 164 us after calibration enable or a preset. A band hop inside it, for
       example after a preset start whose integrator sits in the outer eighth, runs at the faster step that lost
       lock in the band hop case under a temperature ramp.
     - Not adopted: ending the gear at the first hop was tried, and the model's drift case then lost lock (2212 ps
       with the fitted tt parameters), where the gear as built gives 108 ps. Row drift_hold stays open.
     - Logic bench case "tracking band hop under drift"; row drift_hold (model, pending).
   * - 34
     - high if it holds
     - If the count_b register is clocked from the third retiming flop's output about one flop delay after tap 0,
       the ripple counter's bit 0 toggles on that same edge, so an odd count can read one low: false slips and
       +-2 counts in a KDCO difference.
     - None needed on the circuit as built: the count flops are clocked one buffer chain behind tap 0, and the
       counter bench gives sample b a hold margin of 112 ps at tt, 171 ps at ss and 112 ps at ff at the fastest
       band of each corner.
     - Counter bench at tt, ss and ff (schematic); row lock_count (ten-cycle run, 0 count errors at tt).
   * - 35
     - low
     - The dither span is 0.81 to 0.9 step at tt and ff rather than 0.75, so with d = 3 the start edge leaves 85 ps
       before the sampling edge rather than 100 ps, and the first hop's excursion clips on d = 3 samples.
     - A guard of 8/64, a change of the plan worked apart below (Selection guard of 8/64).
     - Logic test ``test_selection_window``; logic bench case "no late start edge in lock with the dither", now
       with a dither span of 0.9 step; row drift_hold (model).

Changes made while building the third revision
----------------------------------------------

Three changes were given to a reader who had no part in them, with the specification, the plan and the failure
notes: PRESET_SUPPLY reset to 768, the TDC window table measured by halving each threshold to 3.125 ps with one
row at the middle of each bracket, and the lumped lane load's drains tied to the rails. The reader read the
sources and ran one loop model run at ff and no circuit simulation. The reader found the lane load sound apart
from its comment, which was corrected.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 36
     - high
     - The calibration run started vtdc settled at the preset code of 768, but the modulator runs the LMS
       accumulator's reset code of 2048 until enable. From that start the ff step rests at 1.09 to 1.12 of a
       sixteenth and the figure is not made.
     - The run now starts where the accumulator's reset code settles vtdc. The ff resting point is not mended.
     - Row calibration (model, pending at ff).
   * - 37
     - medium
     - At integer words calibration is off and every enable loads PRESET_SUPPLY. Held at 768, the settled step is
       0.85 to 0.99 of a sixteenth at tt, 1.12 to 1.31 at ss and 0.65 to 0.76 at ff for FCW 6.0 to 7.0, which at ss
       and FCW 7.0 would scale the bandwidth to about 1.4 MHz (an estimate from the fitted tables).
     - The datasheet asks for PRESET_SUPPLY from a calibrated SUPPLY read-back before an integer-word start, in
       Operation and in the register table, and gives the steps with calibration just off the integer word.
     - The datasheet text; logic bench case "supply code held at an integer word" (the code is not moved at
       FCW 6.0).
   * - 38
     - low
     - The datasheet calls PRESET_SUPPLY the code of the preset start, but a cold start loads it too, and between
       reset and enable SUPPLY reads 2048 while PRESET_SUPPLY reads 768.
     - The register text says that every enable loads it and that the converter runs 2048 until then.
     - Logic test ``test_preset`` (PRESET_SUPPLY reads 768 and SUPPLY 2048 after reset).
   * - 39
     - low
     - The model keeps its own copies of the reset codes, so a change in the RTL would move the calibration start
       without a failure.
     - The model reads PRESET_SUPPLY, SUPPLY (the LMS accumulator's reset code) and the dither weight through the
       register port of a fresh Verilated logic after reset, and keeps no copies of them.
     - Model test ``test_reset_values`` (768, 2048 and 64 read from the logic, and the presets' defaults); row
       calibration (model), whose vtdc start takes the SUPPLY read.
   * - 40
     - medium
     - Below the chain's threshold (about 0.71 V at ff) the model's step table throws, so a preset start written
       within about a microsecond of reset release, or a calibration that rails at code 0, stops the model where the
       TDC would read 0.
     - Below the threshold the model's step is unbounded, the start edge passes no cell and the TDC reads code 0.
     - Model test ``test_stalled_chain`` (a preset start from vtdc 0.1 V under a 0.6 V threshold runs, reads
       code 0 below the threshold and counts again above it).
   * - 41
     - medium
     - With the window resolved to 3.125 ps the ff bandwidth reads 1.488 MHz against 1.5 MHz, with peaking at 0.71 dB.
     - The loop gain is unchanged. The TDC's bit latches are buffered from their samplers, which evens the ff window,
       and the model bench at ff then gives 1.634 MHz with a peaking of 0.93 dB.
     - Row bandwidth (model).
   * - 42
     - medium
     - The eighth ff threshold reads 18 ps early in the bench's session against a session of its own, and a 3 ps
       maximum step moves thresholds by up to 6 ps, more than the 3.125 ps resolution.
     - The samplers drive their latches through inverter pairs, so the latch state no longer moves a threshold.
       Every run of the TDC fixture starts with clear latches, the window samples run at a 5 ps maximum step, and
       the scan samples both ends of every bracket again from the top count down and fails on a threshold that
       has left its bracket.
     - Reverse pass of the window scan in the TDC table script (model bench).
   * - 43
     - low
     - A sample that is the first to reach two counts gives two window rows at the same time, which the parameter
       reader rejects, and a scan that reaches only one count still gives a table.
     - A sample that passes two counts gives one row at the higher count, and a scan that reaches fewer than seven
       counts fails.
     - Tests of the window table in ``model/tests/test_fit.cpp`` (jump of two counts, short of seven counts).
   * - 44
     - low
     - The README still gave the ff loop rows as not finished after the ff settling run was made to finish.
     - The README gives the ff loop figures.
     - Sign-off run of ``.ci/run``.

Selection guard of 8/64
-----------------------

Finding 35 changes the plan: the selector now takes the latest phase predicted at least 8/64 of a period before the
reference edge, in place of 7/64. An edge predicted 7/64 to 8/64 of a period after a phase now starts from the phase
before, two steps earlier, and every other edge keeps its phase. The expected code runs from 2 to 4 steps, or to 6
with the selection dither, plus the sub-step dither of up to 0.9 step. The cases
that the change could break were worked by hand and with the model, as below. The change has not been given to a
reader outside it yet.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Case
     - Analysis
     - Covered by
   * - The window's top
     - The farthest start edge is 6.9 steps before the sampling edge (24/64 of a period with the selection dither,
       plus 0.9 step), against 6.65 with 7/64. The logic's decode and the ideal window hold eight cells, and the
       windows measured through the selector reach their eighth cell at about 10 steps (1008 ps at ff and
       about 1080 ps at tt at a 100 ps step), so the top is not reached. A corner whose window ended below seven
       cells would fold the farthest selection-dithered edges, which row jitter at that corner would show.
     - Row jitter (model) at every corner; test ``test_selection_window`` (every edge 8/64 to 16/64 before its
       phase).
   * - A late edge where the guard eats into the window
     - The guard adds a quarter step of margin at the late side and takes none, so a late edge, which reads 0 like
       an edge just in time, needs a larger disturbance than before. With a dither span of 0.9 step the logic
       bench's earliest edge with d = 3 lies 80.6 ps before the sampling edge, 35.3 ps past half its 90.6 ps step,
       against 65.6 ps and 22.4 ps past half of 86.5 ps with 7/64 (logic bench, model on the nominal tt tables).
       The first hop's excursion, which clipped on d = 3 samples with 7/64, gains the same quarter step.
     - Logic bench case "no late start edge in lock with the dither"; row drift_hold (model).
   * - The calibration regressor
     - The LMS regressor is the expected code less its running mean, so a shift of every expected code leaves it
       centred. At FCW 6.25 the aligned phase lies 2/64 or 6/64 of a period past a phase for any START_OFFSET that
       is a multiple of 1/8 (0 in the model, 8 and 16 in the loop bench), outside the band from 7/64 to 8/64
       where the two guards differ. The same phases are therefore selected at the calibration word, and the
       calibration, bandwidth, drift and in-band runs, all at 6.25, give the same figures with either guard
       (model on the tt parameters of the model bench run below). At words off that grid the edges in that band
       take the phase before, so the cells they cross move two steps up the chain, which changes the mean cell
       width that the LMS sets to a sixteenth where the cells differ, as at ff (see Design failures, Loop model).
     - Row calibration (model): 9.97 us at tt, and still not made at ff; row jitter at the words off the grid.

The model bench was run once at tt and once at ff with the guard, the weight's hold and its preset together
(``signoff sim signoff/obeclk.toml model --corner tt`` and ``--corner ff``, model on blocks fitted to the
schematic, 12.3 and 15.0 minutes). The guard alone acts on the jitter row, whose words lie off the grid. With
7/64 on the same parameter files the worst word gives 8.57 ps at tt (FCW 5.6) and 10.36 ps at ff (FCW
6.25 + 1/4096), and with 8/64 8.37 ps and 9.42 ps. The other figures moved with the weight's preset, as given in
Design failures, Loop model.

The loop bench at tt then ran with the same logic (``signoff sim signoff/obeclk.toml loop --corner tt``, 49.8
minutes, schematic and model). It wrote a weight of 70.2 from its own TDC table and met its rows, against the last
sign-off run at tt: wander 44.5 ps against 32.5 ps, residual 42.0% against 30.6%, no count errors, power 7.24 mW,
agreement 9.0% against 5.5% and agreement_cycles 3.8% against 6.1%. The stretch supply spread stays missed at
30.3 mV. The other corners of the loop bench were not run.

Changes made while building the fourth revision
-----------------------------------------------

Five changes were given to a reader who had no part in them, with the specification, the plan and the failure
notes: the TDC bit latches driven through inverter pairs with the window scanned from clear latches, the dither
weight's hold and preset with the 8/64 guard, the band hop's neighbour probe, the supply code following
PRESET_SUPPLY until enable, and a later start of the model's ring in the ten-cycle comparison, which was taken back
before the reader ended. The reader read the sources and their changes, ran Icarus benches of its own on the
project's harness and the loop model on parameter files of this revision's model bench runs, and ran no circuit
simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 45
     - high
     - With the preset band step exact (75 fine codes) in the Icarus harness's noiseless ideal DCO at FCW 6.25,
       single probe reads came to 64 to 256 units of 1/4096 of a period (about 16 to 62 fine codes), because each
       read is one or two dithered quarter steps. At the first gain of 1/4 the step fell to 55.5 codes by the fifth
       read and rose to 86.7 by the sixteenth, 17 to 22 codes off in all 12 cases tried (resting fine codes 36 to
       220 at 6.25, and fine code 48 at 6.03 and 6.71, where the preset was 3 and 5 codes off). The output phase
       then peaked at 39 to 55 ps, against 23 to 28 ps without probes. The walk starts again at every new pair,
       also from a kind's remembered step, and a hop taken during it would be about 20 codes off (over 300 ps at
       the failure notes' 167 ps for 10 codes).
     - Each read's correction is clipped to 4 fine codes and rounded, a pair that starts from a remembered step or
       from PRESET_BAND_STEP starts with two-cycle probes at a gain of at most 1/32, and a hop waits until its pair
       has 16 reads while probes of that pair can run.
     - Icarus test ``test_probe_settling``: an exact step of 75 at fine 40 and at fine 215 stays within 2.18 and
       4.45 codes over the first 48 reads, with the phase error under 30 ps (worst 18.8 and 23.9 ps); row
       drift_hold (model).
   * - 46
     - medium
     - While a pair's 511 reads last (about 44 us), the noiseless Icarus loop with an exact step rose from 4.7 to
       8.2 to 9.0 ps rms at FCW 6.25 and from 7.5 to 9.7 ps at 6.25 + 1/4096, and a noiseless ff model trajectory
       on the ff model bench parameters (FCW 6.240625, band 40, fine code 205) rose from 7.15 ps with the probe
       disabled to 8.33 ps. At 6.25 + 1/4096 the probes every 8 cycles put a 4.3 ps line at 12.5 MHz (about -41
       dBc) where the loop alone has 0.2 ps, above the loop bandwidth and above what a lane receiver tracks. The
       jitter row settles for 20,000 cycles, so probing of the preset's pair has ended before its record starts. In
       use a probing window comes with every pair that the integral drifts into.
     - After 128 reads probes come one in 16 cycles in place of one in 8. Not mended in full: a jitter run whose
       record starts at the first probe (``obeclk_model probe-jitter`` at 6.25 + 1/4096, model on this revision's
       fitted parameters) gives 8.95 ps at ff and 8.98 ps at tt, against 8.78 and 8.51 ps in the jitter row, and
       8.93 and 8.38 ps before the mend. The 12.5 MHz line was not measured.
     - Pending item review_fourth_revision.
   * - 47
     - low
     - The random offset comes from a 7-bit maximal LFSR whose 127 states leave out zero, so its mean is -0.504
       fine codes and the probed step settles half a code long. A second part depends on the side, because in the
       noiseless Icarus loop with an exact step of 75 the 511 reads ended at 76.2 to 76.8 with the integral at 196
       to 214 and at 74.5 to 75.1 with it at 36 to 60 (3.0 codes long at FCW 6.03). Probing then stops, so the bias
       is frozen, and 1.5 codes costs about 25 ps at each later hop across the pair. The tests allow 3 codes and do
       not see it.
     - The offset is drawn from -7 to 7 (zero mean over the LFSR's sequence) and the correction is rounded. After
       511 reads an exact step of 75 ends at 75.45 on the low side and 74.06 on the high side, so a side-dependent
       part of about 1.4 codes remains, cause not found.
     - Icarus test ``test_probe_settling`` at 1 code rather than 0.5; pending item review_fourth_revision.
   * - 48
     - medium
     - The README's tt and ff model rows come from runs at 4e4d61d, which has the 7/64 guard, no weight hold or
       preset, no probe and the old supply reset, so none of changes 2 to 4 is in them. The current obeclk_model on
       the same two parameter files gives bandwidth 1.59 against 1.724 MHz and peaking 0.32 against 0.90 dB at tt,
       calibration 19.5 against 13.7 us at tt and 41.7 against 36.2 us at ff, drift 84.0 against 115.3 ps at tt and
       92.4 against 115.4 ps at ff, and an in-band spread of 1.12 dB at tt (past the 1 dB stretch) and 0.76 dB at
       ff against 0.86 and 0.02 dB. The same build with change 4 undone gives 13.6 us, 121.5 ps and 0.91 dB at tt,
       so a few cycles of converter code before enable move the drift figure by 37 ps. signoff/pending still lists
       dither_weight and findings 42 and 43 as not done, calibration as missed at ff and drift_hold as missed at
       every corner.
     - The README and the pending list give the figures of this revision's sign-off run.
     - Sign-off run of ``.ci/run``.
   * - 49
     - low
     - The weight learns at 6.25 + 1/64 + 2^-20, and test_substep_dither checks that it does, although there the
       start edge stays at the same two places in a cell as at 6.25 + 1/64 for about 655 us, as at 6.25 + 2^-20 in
       finding 31. The hold covers 2^-14 either side of every multiple of 1/32 but only the exact multiples of
       1/64, so a word just off an odd multiple of 1/64 runs the weight toward its rail (about 2.6 ps rms at ss by
       finding 31). The Icarus ideal DCO cannot show this, because its dither is exactly a quarter step, and even
       6.25 + 1/64 with the hold forced off stayed at 63 to 66 over 60,000 cycles.
     - The weight is held within 2^-14 of every multiple of 1/64.
     - Icarus test ``test_substep_dither``: held at 6.25 + 1/64 and within 2^-20 and 2^-14 of it, learning 65 x
       2^-20 away on either side.
   * - 50
     - low
     - The loop bench and the model clamp the weight to 48 to 80 without a message, and loop.sh only counts three
       tdc_dither rows, so a duplicated or missing code or a share that is not a number is read as 0. A dither load
       that failed (shares near 0.05) is written as a weight of 48 as if measured, and at 6.25, where the weight is
       held, nothing corrects it. The shares are taken at the vtdc of a 100 ps step only, though they differ by
       corner (0.23 a unit of d at ss, 0.30 at ff), and held words at the top of the range (7.0, 7.03125) run near
       an 87 ps step.
     - The loop bench fails unless its TDC table gives one numeric dither row for each of codes 1 to 3, and the
       bench and the model say when the preset is clamped to 48 to 80. The shares are still measured at the vtdc of
       a 100 ps step only.
     - Loop bench at every corner; no test of the clamp message yet.
   * - 51
     - medium
     - Every window sample now starts with clear bit latches, and the reverse pass repeats the same brackets from
       the same clear state, so neither can show whether a latch that holds a 1 still moves its threshold. In the
       loop each latch starts from the bit of the edge before, and the cells near the edge change from one edge to
       the next. That is the state dependence of up to 20 ps at ff that the inverter pairs are meant to remove, and
       finding 42's claim that it is gone rests on the more even window alone.
     - Not mended. A second deck with every latch set was run alone at tt and ff (Design failures, TDC and phase
       selector). At tt count 8 moved earlier by 0 to 3.9 ps, and at ff a session dependence of 2.5 ps at the pins
       keeps the deck from judging the latch state, so it was not taken into the TDC table.
     - Pending item review_fourth_revision.
   * - 52
     - low
     - Clearing enable now loads PRESET_SUPPLY on the next edge, and in an Icarus run that had calibrated from 900
       to 923, SUPPLY read 900 once enable was low. The datasheet's integer-word steps clear enable before writing
       the read code, so the converter runs the old preset (768 from reset) between the two writes, and a host that
       stops the loop before reading SUPPLY gets the preset back. The new datasheet sentence that vtdc has settled
       at the preset when the loop starts holds only when the write comes some microseconds before enable, while
       the lock and jitter rows start vtdc settled at the written preset although the chip sits at 768's level
       until the write.
     - The datasheet says that clearing enable loads PRESET_SUPPLY, that SUPPLY must be read while the loop still
       runs, and that the preset should be written 100 us or more before enable.
     - Icarus test ``test_preset`` (SUPPLY follows a PRESET_SUPPLY write before enable); the loop bench and the
       model start vtdc settled at the written preset.
   * - 53
     - low
     - probe_low and probe_high compare the integral's fine code plus the rounded step with 239 and 16, without the
       random offset of up to 7 codes or the proportional term of about 6 fine codes for each TDC step of error.
       The probed code can therefore come within 9 codes of an end, less the proportional term, against the
       datasheet's 16, and fine_probed clamps at 0 or 255 without a flag, which shortens that read.
     - The probe guard is 24 codes, the largest offset and a margin for the proportional term, and a probe whose
       fine code still clamps at 0 or 255 is not read.
     - Icarus test ``test_probe_settling``: a step of 170 codes with the integral at 63 never probes.

Review of the signed loop
-------------------------

The loop signed at tt, ss and ff was read again, with the clean-clone run of its CI, by a reader who had no part in
the design (findings 54 to 60), and the revised plan by a second reader (findings 61 to 63). Findings 55, 56, 57, 59
and 63 were built with the supply split and the drift and probe benches, whose own review follows.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 54
     - high
     - The clean-clone CI took 129 minutes and failed, past CI's stop at 120. The model bench at ff passed its
       45-minute limit and the loop bench at ff its 85-minute limit, with 12 to 14 simulators on 8 cores for the
       first hour, and the planted TDC fault reran the model bench at three corners after the check.
     - The loop rows come first in the limits. Registers are loaded before the first reference edge, the two
       ten-cycle runs go beside the settling run, the TDC table's
       sweep is made once in each bench and its window scan runs in decks side by side, the model bench runs its
       ring, converter and TDC chains at once in three simulator slots, and ``signoff run -j`` is set from the
       simulators that the benches run.
     - The minutes that every bench prints, and the clean-clone CI's wall time and CPU-minutes in the README.
   * - 55
     - high
     - The ring and the converter share one ideal vdd, so a converter event that dips a real supply by several
       millivolts for a nanosecond, at about 1089 ppm/mV, moves the output phase by picoseconds unseen.
     - Ring supply pins of its own, a package and bond network in every closed-loop deck, and a kick bench.
     - Row supply_kick in the kick bench, and the loop rows on the closed-loop decks with the network.
   * - 56
     - high
     - drift_hold used tables of one temperature stretched over 165 C and three seeds. On the signed run's tt and
       ss tables 24 seeds gave 86.3 and 89.9 ps against 66.3 and 66.1.
     - A drift bench with ring, TDC and converter tables at both temperature ends and a temperature between
       them, and at least 20 seeds. The hop and probe logic was changed after the bench showed hop steps 4 to 10
       fine codes off (Design failures, Loop model).
     - Row drift_hold in the drift bench. The model bench no longer prints the drift figures.
   * - 57
     - medium
     - inband_spread compared the two temperature ends on the same TDC and converter tables, so the TDC's part
       matched by construction.
     - Each temperature on its own tables, in the drift bench.
     - Row inband_spread in the drift bench (a stretch row).
   * - 58
     - high
     - A tracking hop from integral 31 lands at 31 + S, which must stay at or below 223, so S may not exceed 192
       fine codes. At ss and -40 C the fine span fell to about 1.1 band steps (9.1% overlap of bands 47 and 48), so a
       hop there landed past code 255.
     - Coarse switches in proportion to each bit's capacitance, 1.26 um cells and bits 3 to 5 trimmed, which evens
       the carries. The fine span was not widened, because the fine step at ss was already above 0.1 MHz.
     - Row band_step_ends (band bench, -40 and 125 C at every corner, at most 184.5 codes at ss and -40 C), and the
       DCO bench at the four crossings (least overlap 27.7%).
   * - 59
     - medium
     - The band probe switches coarse bits for one or two cycles in lock, and an off MIM plate floats, so each
       switch dumps charge onto the ring that no bench simulates.
     - Off plates of bits 3 to 5 pulled to vss through 10 ns resistors, a transistor bench that switches a carry
       pair as the probe does, and the loop model adding the bench's leads when a probe ends. The leads are
       not mended (26 to 41 ps at tt in the probe bench), and the plates of bits 0 to 2 still float.
     - The probe bench's leads in the model bench's parameters and in the drift bench, and item
       review_fourth_revision for the leads' effect on the jitter from the first probe.
   * - 60
     - medium
     - The TDC bench's best-density run started at the vtdc where the chain alone gave 100 ps and ran one period,
       so its step was about 100 ps by construction.
     - The step is printed from a run of the chosen code at its own settled vtdc, and the bench fails when the
       measured drift shows that the converter does not hold that level.
     - Row tdc_step.
   * - 61
     - high
     - Register loading and KLU alone leave the settling run near 51 CPU-minutes at the slowest corner, over the
       loop bench's 40, and the TDC fault would rerun any temperature-end tables placed in the model bench.
     - The settling run's own cost falls by 103 cycles in place of 120, 101 of them with the ring running. KLU
       (4.5% on a 300 ns trial) aborted the tt settling run under sign-off's environment, so only the whole-deck
       runs keep it, and device bypass (about 20%) lifted vtdc at ff before the first edge and was taken out
       (Design failures, Closed loop). The settling run's device count and rejected time points were not cut. The ten-cycle runs take 233 in place of 324 CPU-seconds each,
       side by side. The drift rows move to a drift bench of their own.
     - The bench minutes and the clean-clone CI's time.
   * - 62
     - medium
     - With the registers loaded before the first edge, a start that loses its 200 ps error and a loop of the
       wrong sign started from 30 ps would reach 47% and pass lock_correction.
     - The ten-cycle run prints its error at the first tracked edge, and the loop bench fails unless it lies within
       25 ps of 200 ps. The logic bench keeps the product's own path.
     - ``first_error_ps`` in the loop bench, with the tests of ``obeclk_measure first-error``, and the logic bench's
       case "preset start enters the PLL".
   * - 63
     - medium
     - Separate pin inductances with nothing shared couple nothing, and a kick read at one instant can fall near a
       zero crossing.
     - Mutual inductance of neighbouring bond wires and the shared package ground, and the largest phase difference
       within 50 ns for the event that moves the most charge.
     - Row supply_kick in the kick bench, whose network is ``benches/package.sp``.

Changes made for the signed loop's review
-----------------------------------------

The changes above (the load clock and first-edge check, the side-by-side runs with KLU and device bypass, the
split TDC table, the trimmed band bank and band bench, and the TDC bench's settled-level run) were given to a
reader who had no part in them, with the specification and the plan. The reader read the changes and the run
folders of the helpers' bench runs, ran the project's tests and 300 ns cuts of the ff settling deck, and ran no
whole bench. The settling run at ss and the model's TDC alignment were found in the same period from a loop bench
run at ss, and are entered here too.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 64
     - high
     - With the registers loaded before the first reference edge the loop bench printed agreement 26.0% at ff, and
       after the band trim 119.5% at ss, against 20%, and neither stood in the pending list. At ss the model locked
       one ring period from the transistors, because its TDC read no cell when the start edge was still inside the
       chain's insertion delay, where the transistor cells still held the previous cycle.
     - Each model cell samples the tap at its own window time over the whole ring period. On the saved waves the
       comparison gives 5.1% at ss and 9.7% at ff.
     - Row agreement in the sign-off run, and the model test of a start inside the insertion delay at the ss
       window (code 13, where the old model read 0).
   * - 65
     - medium
     - Device bypass lifted vtdc at ff by 4 to 5 mV before the first reference edge, and moved the output phase by
       7 to 12 ps from edge 16 on, so the cut was not free of the figures.
     - Bypass is off in the closed-loop decks.
     - The loop bench's figures in the sign-off run.
   * - 66
     - low
     - Nothing checked that the load clock ends before the first reference edge. Thirteen writes would give 17 load
       edges, the last rising at 2.00 ns with the reference, and the enable write would fall one edge later than the
       model's start.
     - The loop bench fails when the last load pulse ends within 100 ps of the first reference edge.
     - The check in the loop bench's deck writer. Its arithmetic was tried for 15 edges (passes) and 16 (fails); no
       bench was run with a longer register file.
   * - 67
     - low
     - A preset failure in the loop bench (a target outside the ring's range) exits while the presets' TDC chain and
       converter decks and the bench's TDC sweep still run.
     - loop.sh and loop_presets.sh source benches/jobs.sh, which on exit stops every background job of the bench
       and the processes under it.
     - A script that sources it, starts two background jobs and exits with 1 left none running (run by hand). Under
       ``signoff sim`` with the loop bench's target moved out of the ring's range, the bench failed in its presets
       after 10 s and no simulator ran on after it, with the change and without it, since signoff ends the
       processes that a bench leaves; the failing case stands only for the bench run outside signoff.

Review of the supply split
--------------------------

The supply split (the ring on its own pins, the crossings of codes, start line and taps, each domain's decoupling,
the package and bond network of the benches and the kick bench) was written down before it was built and given to
a reader who had no part in it, with the specification and the plan. The reader worked its cases by hand and with
small numerical models of the network. Its figures below are estimates, not bench runs.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 68
     - high
     - The plan's kick estimate was about five times low. The worst event at ff moves about 1.89 pC, and vss_dco
       moves by the pin's own and mutual inductance (about 0.9 nH) times di/dt, so the ring's phase moves by about
       1.7 ps even with the supply tanks damped.
     - A series resistor in the ring's supply ahead of the ring's own decoupling.
     - Row supply_kick in the kick bench: 0.40, 0.34 and 0.34 ps at tt, ss and ff (schematic, clean-clone run at
       commit f2ed578), with the ring's 10 Ohm filter and 300 pF decoupling.
   * - 69
     - high
     - Damping the package tanks alone leaves the kick above 1 ps, because the first half-cycle of the tank carries
       most of the phase.
     - About 10 Ohm in series with the ring supply ahead of its decoupling (about 0.38 ps for about 22 mV of drop),
       the two domains' tanks detuned, and the damping capacitors counted in the area.
     - The filter and the main domain's damping branch of 3 Ohm and 300 pF in the analog top, and their area in the
       datasheet's Supplies section. The two tanks were not detuned on purpose. A 1 Ohm resistor in series with the
       main decoupling was tried and raised the kick (Design failures, Supplies).
   * - 70
     - medium
     - 1.5 nH a pin is the low end of a bond wire and package trace. At 3 nH the same event gives about 2.44 ps.
       The logic's ground was not on the IP's package ground in the pin table.
     - The kick bench prints the kick at a higher pin inductance as well, and the pin table puts the logic's ground
       on the shared package ground.
     - ``kick.phase_3nh_ps`` in the kick bench (0.49, 0.31 and 0.44 ps at commit ce5b10f). The logic's ground is not
       on the package ground: the closed-loop decks keep the logic on an ideal supply and the board ground, and item
       logic_supply stands in the pending list.
   * - 71
     - medium
     - The clock buffers stay on the main supply, so an event that moves vdd turns into 0.3 to 0.8 ps at the
       buffered phases, which the ring's own phase does not show.
     - The kick bench prints the kick at clk0 as well as at the ring.
     - ``kick.output_ps`` in the kick bench, 0.76, 1.28 and 0.65 ps at clk0 (commit ce5b10f). No row limits it. Taken
       as a peak in quadrature with the jitter row's 8.43 ps at tt it adds 0.03 ps, so the model does not add it event
       by event.
   * - 72
     - medium
     - The settling run's fitted ring has no supply sensitivity, so the package network cannot move its frequency
       and the loop rows could not see the kick.
     - The fitted ring takes the supply sensitivity of its corner's ring runs.
     - The loop bench's presets measure the transistor ring's supply sensitivity at the preset code and fail unless
       the fitted ring's is within 2% of it (1100 ppm/mV at tt, 1059 at ff).
   * - 73
     - medium
     - Two runs at a fixed step still differ by integration noise if their breakpoints differ, which at 1 ps is the
       size of the limit.
     - Identical breakpoints in both runs, a null pair with no event in either whose floor must stay below 0.1 ps,
       and a check at half the step.
     - The kick bench fails when the null pair's floor or the change at half the step reaches 0.1 ps.
   * - 74
     - low
     - MOS decoupling of the ring's domain in the common substrate couples the converter's ground bounce into the
       ring.
     - The ring's decoupling in a deep n-well, with the well's diodes in the netlist.
     - The ring and its decoupling in a 240 um deep n-well in the dco, its junctions as linear capacitors (Design
       failures, Supplies), and row supply_kick.
   * - 75
     - medium
     - The event that moves the most charge is at the lowest vtdc, which is not where the loop rests at every
       corner, and the kick has not been looked at in the crossings.
     - The kick bench takes the lowest vtdc that the calibration can reach, and the crossings item keeps the kick.
     - The kick bench starts vtdc at 0.37 vdd at every corner. The kick is not run at the crossings, which item
       crossings says.
   * - 76
     - low
     - The coarse switches' gates are driven from the main domain, so their edges at the band probe couple main
       supply noise into the ring's capacitance.
     - Code buffers on the ring's supply, sized to drive the coarse switches.
     - Code receivers and coarse drivers on the ring's rails in the dco. The DCO and band benches' rows at tt (supply
       branch, schematic) and in the sign-off run.

Review of the supply, drift and probe changes
---------------------------------------------

The band hop and probe logic of the drift work, the off-plate pull-downs with the probe bench and the model's
probe leads, the closed-loop decks on the package network, and the drift bench were given to a reader who had no
part in them, with the specification and the plan. The reader read the changes, ran the project's tests and the
loop model's drift and probe-jitter commands on the parameter files of the model and drift bench runs, and ran no
circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 77
     - high
     - The probe leads at tt changed sign when the ring's supply filter and code receivers came in (-31.5 and
       -43.8 ps toward the faster band, -33.6 and -30.2 ps toward the slower, model bench at tt), while the
       documents gave the leads of the netlist before them. With the new leads on the drift bench's tt tables
       drift_hold reads 131.3 ps.
     - The documents give the leads of the model bench runs of the sign-off run, and drift_hold is judged with
       the leads of its corner.
     - The drift bench takes the probe leads at its corner's temperature (118.5 ps at tt at commit 090f57e), and
       row drift_hold stays in the pending list.
   * - 78
     - high
     - The jitter row is taken after 20000 settling cycles, when probing has stopped, so it does not see the
       probes. From the first probe on, at fine code 48 and FCW 6.25 + 1/4096, the jitter at tt is 13.74 ps with
       the present leads, against 8.63 ps with no lead and the 12 ps of the row. Two-cycle probes carry most of
       the excess (11.82 ps with the one-cycle leads in their place).
     - Smaller leads (coarse and fine bits switched together, the plates of bits 0 to 2 held), one-cycle probes
       for new pairs, or probes only in the outer eighth or less often.
     - Not mended. Item review_fourth_revision in the pending list gives the figure.
   * - 79
     - medium
     - The model adds a lead only when a probe ends, not at a band hop, though one coarse edge moves the ring by
       8 to 15 ps at tt in the probe bench's waves.
     - A single switch held for at least four cycles in the probe bench, each way, applied at every hop.
     - Not mended. Item probe_model in the pending list.
   * - 80
     - medium
     - The probe bench reads the two-cycle probe 40 ns after the one-cycle probe in the same run, while the
       faster side still drifts by 0.28 ps/ns from the floating plates of bits 0 to 2, so about 11 ps of the
       first probe is counted in the second. One pair's leads at the corner's temperature stand for every pair
       at every temperature.
     - Separate runs for the two probes, the lead fitted as a phase step and a frequency offset, and a lead for
       each kind of carry.
     - Not mended. Item probe_model in the pending list.
   * - 81
     - medium
     - Ageing forgets a kept step, but a live pair that has had 511 reads is never probed again while the
       integral stays in its quarter, so after a warm-up of 165 C at ss a hop can use a step about 24 codes long
       (about 170 ps). The drift row's rates leave about 128 reads before the hop, so the row itself does not fail.
     - When the age tick finds the live pair stale, its probe count goes back to 16 so that probing resumes.
     - Not mended. Item probe_model in the pending list.
   * - 82
     - low
     - The 128 cycles of gear after a hop were not cleared when tracking stopped, so a restart within them
       doubled both gains for up to 127 cycles even with no acquisition gear.
     - The gear after a hop is cleared whenever the loop is not tracking.
     - The logic test ``test_hop_gear_restart``, which fails on the logic before the change (112 of 200 cycles
       in gear).

Review of the phase selector and TDC floorplan
----------------------------------------------

The floorplan of the drawn selector and TDC (datasheet, Phase selector and TDC floorplan) was given before drawing
to a reader who had no part in it, with the schematics, the specification and the plan, and was asked for faults
with failing cases in the matching of the two chains, the selector's common node, the vtdc strap, the samplers'
kickback, and the reference and tap wiring. The reader made first-order estimates and ran no simulation. The
floorplan in the datasheet is the one after the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 83
     - medium
     - With the cell pitch set by a bit of 27 devices, each chain node carries 1.4 to 2.6 fF of wire against the
       0.5 fF estimated, so the step at a given vtdc grows by 10 to 20% and the shortest step at ss and 125 C
       (69.4 ps on the schematic) nears the 86.8 ps that 720 MHz needs.
     - Each bit is a narrow column with the latch above the sampler, and the pitch is the smallest the bit allows.
     - Not covered in this revision, which holds no drawing (item layout in the pending list).
   * - 84
     - medium
     - The middle row is not symmetric about its centre line, so a difference between the paths of a and b into
       a sampler moves the crossing early in one parity and late in the other, and the crossing of the input
       wires in the even bits adds load to even nodes alone: code widths alternating by 3 to 5% of a step.
     - The sampler's input pair on the centre line, both inputs in one layer with the same via count, the swap made
       by mirroring the input pair, and the clock spine and vdd strap clear of both channels.
     - Not covered in this revision, which holds no drawing (item layout in the pending list).
   * - 85
     - medium
     - The first entry pair was placed in the middle row, whose n-well is at vdd, while its lvt PMOS have their
       body at vtdc, and the middle row had no vss rail of its own.
     - The first entry pair in the chain rows' vtdc wells, fed over equal wires from the splitter, and a vss rail
       in the middle row.
     - Not covered in this revision, which holds no drawing (item layout in the pending list).
   * - 86
     - low
     - The vtdc wells had no taps along the chains, so a far cell's well would bounce by 100 to 200 mV on each
       edge and lengthen the far cells by a few percent, which an extraction with one ideal well node cannot show.
     - An n-tap to the vtdc strap at every cell pitch, n-taps at every bit in the vdd well, substrate taps at every
       pitch. The vtdc strap itself (5 to 10 Ohm, 1 to 4 mV at the far cells) needs no change.
     - Not covered in this revision, which holds no drawing (item layout in the pending list).
   * - 87
     - medium
     - A sampler's kickback (0.4 to 0.5 fC) delays every threshold from bit 1 on by about 2 ps but not bit 0,
       whose input node carries no sampler, and with no reset on p and n each sampler leans about 2 ps toward its
       previous decision. The window scan starts every sample from cleared latches and cannot see either.
     - A dummy sampler on a_in and b_in, and clocked precharge of p and n.
     - Not mended: both are circuit changes left for the next revision. Item review_floorplan in the pending
       list.
   * - 88
     - medium
     - Tap pins spread over 30 to 40 um with unmatched routes from the ring give 8 to 14 ps between taps at tt,
       while the analog top models every tap as the same 10 fF, so no bench can see it.
     - Tap pins at one pitch in tap order with vss between them, and top-level tap routes matched within 5 um.
     - Not covered in this revision, which holds no drawing (item layout in the pending list). The top-level
       routes are not drawn either (item review_floorplan in the pending list).
   * - 89
     - low
     - The clock driver and the TDC's ref pin in the crowded entry corner couple 1.5 to 3 ps into bit 0's
       threshold, and the top-level ref wire would cross the selector's tap pins.
     - The clock inverters at the right end beyond cell 8 with ref entering there, the selector's ref along its
       bottom edge, and vss beside the keepers' cross wires.
     - Not covered in this revision, which holds no drawing (item layout in the pending list).
   * - 90
     - low
     - The plate wire of a dither load is the same for both widths, so dither1 gives about 1.9 times dither0 and
       a weight preset from the schematic leaves 3 to 4 ps rms at the detector.
     - dither1 drawn as two copies of the dither0 unit, and the weight preset and the dither shares taken from
       the extracted TDC table.
     - Not covered in this revision, which holds no drawing (item layout in the pending list).
   * - 91
     - high
     - The benches probe nodes inside the TDC (chain nodes, clock, latch nodes cleared by .ic) that a flat
       extraction names differently, so a step bench would find no vector, and a window deck whose .ic names no
       node would run with the latches not cleared.
     - Benches address the extracted names, and a probed node that is missing fails the bench.
     - Not covered in this revision, which holds no drawing (item layout in the pending list).
