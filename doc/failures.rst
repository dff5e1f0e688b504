Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are in the order in which they were met.

DCO
---

Fastest band short of 1.2 GHz at twice minimum length
   With 0.30 um devices in the ring the fastest band reached only 1.0 to 1.13 GHz at tt. The ring uses 0.25 um,
   which still keeps the devices longer than minimum for flicker noise, and reaches 1.23 GHz.

Held ring crept into a slow oscillation
   A 3 um kick device let p0 swing from 0 to 1.2 V while start was low. A 5 um device holds p0 at 0.2 V.

Fine bits with a partner on every bit cost the top of the range
   Building every fine bit as a pair of opposed NMOS capacitors added fixed load and left the fastest band at
   1209.6 MHz. Bits 4 to 7 are single devices, and the fastest band is above 1.2 GHz again.

Fine and coarse bits off their binary weights
   Single NMOS fine capacitors read 6 to 7% light against the width-difference pairs, coarse bit 2 read 2% light
   with a 0.5 um switch and bit 5 1.6% heavy with a 4 um switch. The pairs were trimmed by 6%, bits 4 to 7 set to
   2.13 times the difference of bit 3, and the coarse switches set to 0.6 um and 3.4 um.

Buffered phases spread by the clock buffer's mismatch
   With a 1.3/3.25 um first stage switching on the slow ring edge, one mismatch sample of the phases bench moved a
   buffered phase by 10.6 ps, over the 10 ps row. The first stage is four times wider (5.2/13 um), and the 30
   samples at tt give 2.0 to 5.8 ps. The fastest band at tt fell from 1232 to 1060 MHz, still above 720 MHz.

Band overlap at ss and -40 C
   At the crossing of slow devices and cold the NMOS fine capacitors swing less while the MIM band step does not
   change, so the fine span falls to about 1.1 band steps and the overlap of bands 47 and 48 to 9.1%, against 20%.
   Widening the fine bits was not taken, because the fine step at ss was already 0.116 MHz against the plan's
   0.1 MHz. The carries were uneven because the coarse switches were not in proportion to their capacitance: in
   fast bands the switch resistance made the small bits light, and in slow bands the drain junction in series with
   an off cell made the large bits heavy. Every bit now has 0.42 um of switch for each MIM cell, the cells are
   1.26 um (about 7.5% less capacitance, so the plain band step at ss and -40 C falls from about 195 to 180 fine
   codes), and bits 3 to 5 are trimmed. The DCO bench at the crossing gives 27.7%, and the band bench gives a
   largest band step of 184.5 fine codes at ss and -40 C against the 192 that a tracking hop allows. The larger
   junctions cost range: the fastest band at ss fell from 861 to 761 MHz.

Fingered coarse switches stopped the cold run
   The proportional switches were first drawn with fingers. The kit then takes a 0.42 um width bin whose mobility
   goes negative at -40 C, and the ss run at -40 C ended in a fatal error. The switches are single devices whose
   width and drain area follow the cell count.

Proportional switches alone left the carries heavy
   With the switches in proportion, the carries into bits 3, 4 and 5 still read 0.10, 0.12 and 0.23 of a band step
   heavy at ss and -40 C (bands 31 and 32 overlapped by 10%). A first trim worked out from those figures
   (1.246, 1.245 and 1.243 um cells, off the 5 nm grid) overshot to about 0.15 of a step light. Bits 3 and 4 use
   1.255 um cells and bit 5 cells of 1.25 by 1.255 um, on the grid, and their carries are within the other
   steps' spread.

Phases bench left on the codes of the untrimmed bank
   The phases bench takes fixed codes from the DCO bench at tt and checks each run's frequency. After the band
   bank's trim, band 21 at fine 80 no longer ran at 625 MHz and band 1 at fine 128 ran at 899 MHz against its
   960 to 1040 MHz window, so every mismatch sample failed and the clean-clone CI at 50acaf8 ended in SIGNOFF
   FAIL. The bench now takes band 19 at fine 69 (625.6 MHz in the DCO bench at tt) and band 1 at fine 128 with a
   860 to 940 MHz window; two samples through ``signoff sim signoff/obeclk.toml phases --corner tt --samples 2``
   read 2.1 to 5.1 ps (at most 10).

Trial decks outside signoff read 1.5% off at -40 C
   Decks run by hand lacked the start-up file that signoff gives ngspice (ngbehavior=hsa), and the ring's
   frequency at -40 C moved by about 1.5%. A one-code deck run both ways showed it. Every figure of the DCO and
   band benches comes from signoff sim.

Off plates tied to their node raised the probe's phase error
   A PMOS on each gate line of coarse bits 3 to 5 tied an off plate to its node, so that no junction set its level.
   In the probe bench at tt (``signoff sim signoff/obeclk.toml probe --corner tt``, schematic), a probe of one or two
   cycles across the carry between bands 15 and 16 then left the ring 131 to 142 ps ahead of the static table,
   against 41 to 57 ps with the plates floating, because turning a held bit off shorts its cells onto the node and
   turning it on pulls a plate at the node's level to ground. The highest frequency at tt also fell from 946.8 to
   922.4 MHz. The off plates of bits 3 to 5 are pulled to vss through resistors instead.

Off-plate pull-downs of 5 ns took the band overlap under 20%
   Pull-downs of 5 ns with their cells gave leads of 20 to 31 ps at tt, but the DCO bench at ss and -40 C (``signoff
   sim signoff/obeclk.toml dco --corner ss --at temp=-40``) read a least overlap of 19.8% (bands 11 and 12), against
   27.7% with floating plates. Pull-downs of 2 ns gave 9 to 19 ps and 37.9% at tt. The pull-downs are 10 ns, which
   gives 24.5% there and leads of 26 to 41 ps at tt.

Coarse changes still move the ring's phase by many fine codes
   With the pull-downs, each edge of a probe across a carry moves the ring's phase by 60 to 95 ps at tt, and the two
   edges do not cancel. After the probe the ring leads the static table by 26 to 41 ps at tt (9 to 28 fine codes), 3
   to 19 ps at ss (1 to 12) and -4 to -14 ps at ff (-2 to -7), while the probe has to resolve about one fine code.
   The plates of bits 0 to 2 still float, and the skew between the coarse and fine lines was not separated from the
   plates' charge. This is not mended. The loop model takes the four leads of its corner as parameters and adds them
   to the ring's phase when a probe ends. On the tt parameters of the model bench the jitter from the first probe on
   (``obeclk_model probe-jitter``) rises from 8.67 to 11.52 ps with the leads, and the drift excursion
   (``obeclk_model drift``) on the corner's own tables from 60.6 to 148.9 ps, over the 100 ps of row drift_hold. A
   tracking hop changes the coarse code once, so it should move the phase by about one such edge, which the model
   does not take yet.

TDC and phase selector
----------------------

Step too long at the slow corner
   With a standard PMOS pull-up, a cell sized for 100 ps at typical still took about 100 ps at ss, -40 C and
   0.85 vdd, against 86.8 ps for 720 MHz. The pull-up is a low-threshold PMOS.

Skew between the two chains
   The first vtdc cell, driven at vdd swing, fell far faster than it rose and put 56 ps of skew between the chains,
   so every other sampler saw both inputs low at the crossing and decided late. Two entry cells with keepers between
   the chains bring the skew under 2.4 ps at 1.2 V.

Keepers along the chain doubled the vtdc load
   Keepers between the chains at every cell raised the load on vtdc to 0.1 mS. They are kept at the entry cells
   only. The load is now 0.053 mS at tt, still above the plan's 0.05 mS.

Dither delay followed temperature
   Loads switched onto the first entry pair gave a dither delay of 30% of a step at -40 C and 23% at 125 C,
   because that pair's NMOS is driven at vdd swing and does not follow vtdc. The loads sit on the chain inputs,
   where the share moves about 10% over temperature.

Usable window shorter than eight cells
   Through the selector the code tops out at 6 or 7 and returns to 0 once the next tap edge enters, about
   1040 ps before the sampling edge at tt. The model quantises with the window measured at its corner.

Window read before the samplers resolved
   The window table read the code 500 ps after the reference edge. At ss the samplers and latches need 450 to
   920 ps, and an unresolved latch still holds its old rail, so reads were wrong and the late offsets fell past the
   end of the run. The code is read 1.2 ns after the edge, and a bit still between 20% and 80% of the supply stops
   the script.

Window scan stopped at the seventh cell
   The window table counted leading ones from q0. The tap's falling edge enters the chain 800 ps behind the rising
   edge and clears the cells from q0 up, so the count fell to 0 before the rising edge reached the eighth cell,
   and the table topped out at 7. Before the alignment in the settling run at tt the TDC read 00111111 (q0 to
   q7), the eighth cell reached, where the model read 01111110, so the model selected another tap after the
   alignment and corrected the wrong way. The scan now reads the highest cell set, and the table at tt reaches 8
   at about 1080 ps at a 100 ps step.

Window thresholds read onto a 10 ps grid
   The window table halved each threshold to 12.5 ps and then read the samples onto a 10 ps grid, which put each
   threshold at the first grid row after the first sample that reached it. At ff the table gave thresholds 100, 100,
   80, 130 and 90 ps apart from 332.8 ps. A deck of the TDC bench's fixture on a vtdc source, at the vtdc of a 100
   ps step found by the sign-off run's model bench (1.052 V at ff, 1.151 V at tt), halved every threshold to 1.6 ps.
   The thresholds lie 106, 92, 93, 119, 97, 104 and 97 ps apart at ff and 110, 107, 94, 101, 99, 83 and 103 ps apart
   at tt, while in the same deck the unsampled chain crosses its cells 99.3 to 101.2 ps apart at both corners. The
   grid therefore made about half of the ff spread, and the rest arises where the cells are sampled. The scan now
   halves each threshold to 3.125 ps, and the table holds one row at the middle of each threshold's last bracket. At
   ff that takes 49 samples in place of 33, and the model bench at ff (``signoff sim signoff/obeclk.toml model
   --corner ff``) took 15.4 minutes against 15.0 in the last sign-off run. Its table puts the thresholds at 320.6,
   423.7, 517.4, 604.9, 726.8, 820.6, 926.8 and 1008.1 ps, within 5.4 ps of the deck above except the last, which
   that deck and the same scan run in a session of its own put at 1026 ps. The sweep runs earlier in the bench's
   session moved it through the latch states they left (see below). The loop model gives the same figures with
   either value. At tt the model bench took 12.5 minutes against 12.6, and its thresholds lie within 1.4 ps of the
   deck above.

   The samplers decided as if the crossing lay 100 to 122 ps after the sampling clock, depending on the bit, with no
   pattern of even and odd cells. Neither the simulator's step (a 3 ps maximum step moved the ff thresholds by up to
   6 ps) nor the other seven taps explained it. The cause was the latch behind each sampler. Its NAND gates loaded x
   and y directly, with a load that depended on the state the latch held, so each sampler leaned toward that state.
   In a deck of the fixture at ff, bits 2, 3 and 7 started with their latches set (30 ps step), and only those bits
   still read 1 with the crossing 112 to 122 ps after the clock. The other bits needed it within 100 to 105 ps. The
   operating point of each run takes the latch states from the solver, so the pattern differed between tt and ff and
   moved with the runs before it in a session. In the loop the latch holds the previous code, so a bit near its
   threshold had a hysteresis of up to 20 ps. Other suspects were tested in the same deck and ruled out. Reversing
   the order of the samples across bits 2 and 3 gave the same thresholds. Resetting p and n fully left the thresholds 96 to 113 ps
   apart. Clocking the samplers slows the chain after the clock evenly, by about 4 ps a cell, and holding the tap's
   falling edge 2.2 ns later moved none of the first four tt thresholds by more than 1.6 ps.

   Each side of the sampler now drives its latch through a pair of minimum inverters. Starting every latch set then
   gives the same first four ff thresholds, within 1.6 ps, as the solver's own start. The window scan now starts
   every sample from clear latches (``.ic`` in the fixture) and runs at a 5 ps maximum step, because at 30 ps the
   thresholds moved by up to 5.4 ps. It then samples both ends of each bracket again from the top count down, and
   the scan fails if a threshold has left its bracket. With the new samplers, the fixture deck (5 ps step,
   thresholds halved to 1.6 ps) gives the thresholds listed below. They lie within 4.7 ps at ff and 5.6 ps at tt of
   a straight line, against 10.7 ps before at ff (30 ps step).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Thresholds (ps)
        - Spacings (ps)
      * - ff, 1.052 V
        - 313.0, 419.2, 524.0, 619.2, 723.9, 820.8, 925.5, 1022.4
        - 106.2, 104.8, 95.2, 104.7, 96.9, 104.7, 96.9
      * - tt, 1.151 V
        - 370.2, 474.9, 581.2, 674.9, 779.6, 874.9, 981.2, 1076.5
        - 104.7, 106.3, 93.7, 104.7, 95.3, 106.3, 95.3

   From bit 2 on the spacings alternate between about 95 and 105 ps. The two chains are skewed by about 4 ps, with
   chain b ahead. At ff the rising node of an even cell crosses half of vtdc 7.8 ps before its falling partner,
   while at an odd cell the two nodes cross within 0.2 ps of each other. The crossings of the two nodes are still
   99.9 to 101.3 ps apart. The samplers respond mostly to their rising input, so the skew shows up as alternate cell
   widths. About 6 ps of the skew comes from the dither loads with their switches open. Without those loads the
   chains are skewed 2 ps the other way. Resizing the pass gate, the true inverter or the keeper PMOS moved the skew
   by less than 2 ps. The skew is not mended yet, and balancing the chain inputs is the next step.

   The model bench at ff (``signoff sim signoff/obeclk.toml model --corner ff`` at commit 4e4d61d) took 23.8 minutes
   against 15.4, because the scan now takes 68 samples at the finer step. Its table puts the thresholds at 310.0,
   416.3, 519.4, 616.3, 719.4, 816.3, 919.4 and 1016.3 ps, spaced as in the deck above within 2 ps. On that table
   the loop model gives a bandwidth of 1.634 MHz, a peaking of 0.93 dB, a jitter of 8.46 ps and a calibration time
   of 36.2 us at ff. At tt the model bench took 18.4 minutes against 12.5. Its thresholds lie at 367.9, 474.1,
   580.4, 674.1, 780.4, 874.1, 980.4 and 1077.3 ps, and it gives 1.724 MHz, 0.90 dB, 8.37 ps and 13.7 us, while the
   in-band spread at tt rose from 0.55 to 0.86 dB, still within 1 dB. In both tables the thresholds lie within 5.8
   ps of a straight line, against 14 ps at ff before.

   Starting every sample from clear latches leaves untested whether a latch that holds a 1 still moves its
   threshold, and the pass from the top count down repeats the same state. A second deck with every latch set
   (``.ic`` cannot change inside a control loop), sampling both ends of each bracket at the same time at the pins
   and failing when an end reads the other side, was built and run alone, outside the benches (schematic). At tt
   counts 1 to 7 stayed in their brackets, but count 8 moved earlier. With every latch clear the code at 1075.70 ps
   was 7 and at 1078.82 ps 8, while with every latch set it was already 8 at 1075.70 ps and still 7 at 1074.91 ps,
   so the move lies between 0 and 3.9 ps. At ff the set deck read every count one short for another reason. A fresh
   ngspice session of the fixture puts the same offset 2.5 ps later at the pins than the model bench's session,
   after its sweep and dither runs, and at the same pin time reads one count less. A fresh session with every latch
   clear gave exactly the codes of the set deck at counts 8, 5 and 2, so the latch state moved nothing there. The
   fixture's starting vtdc (0.6 of the supply) and a 3.6 ns sweep run ahead of the sample changed neither. The deck
   was not taken into the TDC table, because at ff it cannot judge the latch state until that session dependence is
   found, which also moves the ff window table by a few picoseconds. Sixteen samples took 1.6 minutes at tt and 2.2
   at ff.

Converter
---------

Bleed and load resistors 35% low
   The kit's poly resistor carries end resistance of about 0.95 kOhm on top of its sheet resistance, so lengths
   computed from the sheet alone came out low. The bleed resistor is now l = 59 um and the bench load l = 19 um.

Deliver switch nearly off at low vtdc
   Body effect on the deliver PMOS left it barely conducting with vtdc near half of vdd. Its n-well now rides on
   the flying node.

Switching event too late for the spread
   The 2 ns event first fell at 2.1 ns, which left no room for a delay spread of 1.8 times nominal before the
   TDC window. One delay cell was taken out of the B chain.

Enable raced its own event
   Enabling on the delayed clock raced the retimed enable (a 0.55 ns path against a 0.5 ns clock). The delay cells
   now follow the state flip-flops, so en0 and en1 are sampled directly on the falling reference edge.

Weak keepers lost at the fast corner
   The first compact flip-flops held their nodes with long-channel keepers, which two pass gates in series could
   not overpower at ff, so no toggle moved and vtdc fell to 0.04 V. Clocked inverters now hold the nodes.

Events late with a resistor delay
   A poly resistor and MIM delay put pair a's events at 2.4 and 3.2 ns, close to the TDC window. Pair a's delay
   is made by gates alone and pair b's resistor is shorter.

Toggle flop disturbed by its own master
   The TDC bench saw the compact converter deliver no charge at -40 C, its pair state toggling once and then
   holding. Each toggle flop's master read the slave's weakly held node through the toggle mux, so opening the
   master shared its old level with that node, which dipped from 1.89 to 1.22 V at ff and -40 C and could flip
   back. The run that stuck was not reproduced later, so the cause is inferred from that dip. The master now takes
   its input through a clocked inverter, the enable latches are dynamic to stay within 200 devices, and every
   start state switches at tt, ss and ff at both temperature ends.

Step printed at the chain's own level
   The TDC bench's best-density run started at the vtdc where the chain alone gave 100 ps and ran one period, so
   its step was about 100 ps whatever the converter held. Run from the code's own settled level, the code that the
   converter's drift model picks at ss and -40 C settles at 1.263 V, 33 mV above the 100 ps level, and holds
   93.4 ps (6.6% off). The model's code is also 5.8% off at ff and 125 C and 2.4% off at ff and -40 C. The bench
   now finds the settled level from the drift of two runs 10 mV either side of the 100 ps vtdc, corrects the code
   from those drifts, prints the step of a run held at the corrected code, and fails when the held run's own drift
   would move the step by more than 1% (``signoff sim signoff/obeclk.toml tdc``, schematic, 0.01 to 0.35% at the
   six sign-off points).

Event charge hidden at one event a period
   At ss and 125 C the chosen code fired one event in each of the eight periods, so an event's charge could not be
   told from the load's current in those runs. The bench then takes the charge from the drift model's fitted gain.

Opening gate counted as an edge
   At tt and 125 C the step rule searched cell 0 from a fixed time with no tap edge, counted the opening gate's
   front as an edge and read 117 ps where every real edge gave 101 ps. Edges are now keyed to tap 0, as the source
   deck's edge sums are.

Counter
-------

Sample b with 50 ps of setup slack at 1.2 GHz
   The delay cell in front of the counter's clock was too slow. It was replaced by a clock buffer, which gives
   sample a and sample b at least 98 ps at the fast corner and 1.6 GHz.

Ripple ran into sample b
   The compact ripple counter's 520 ps ripple at 1.25 GHz was longer than the half period before sample b, which
   made four count errors. Sample b is now taken on the tap 0 edge after its second tap 4 edge through a third
   retiming flop, which reads the same count half a tap period later, and the output stages are wider.

Closed loop
-----------

Behavioural ring had no operating point
   The phase integrator of the behavioural ring carries a current at DC, so the operating point diverged. Its
   current is now switched on one picosecond into the run.

Ring alone in transistors did not lock
   With the ring in transistors and every other block behavioural, the loop slipped cycles with the fine code
   sweeping 98 to 182. The behavioural output buffers load nothing, so the ring ran about 17 MHz above the frequency
   at which its preset was measured, beyond the fine range. The ring and its output buffers are swapped together.

Transistor loop far slower than planned
   With the XSPICE bridges and the cosimulated logic in the deck, ngspice tightens its truncation tolerance from 7
   to 1 for the whole circuit, so 300 ns of the transistor loop took over 15 minutes. The deck now sets
   ``xtrtol=7``, which keeps the usual truncation control for the transistors. Even so, 2 us of the whole deck at
   tt took 109 minutes. Nearly four fifths of the time goes into evaluating the devices, about 1,700 MOSFETs, of
   which the counter's and the converter's kit cells hold over 1,000, and the time step is held near its 30 ps
   ceiling by the ring. The loop with the ring, buffers, selector and TDC in transistors took 27 minutes. The whole
   deck is kept as a run by hand, and the split run of the specification will take its place in sign-off.

Simulations of another run stopped by a name match
   Stopping two hand runs by the name of their deck also stopped a sign-off run's deck of the same name. Runs are
   stopped by process number.

Split loop bench stopped at its time limit
   With the counter and converter still in kit cells, the settling run evaluated about 800 devices at every step
   and outran the bench's 60 minutes. The compact cells took it to 33.8 minutes at tt.

Settling run at ff past two hours
   With eight or more runs sharing the machine, the settling run took 56 minutes at tt and 46 at ss, and at ff it
   had not finished when the loop bench was stopped at 120 minutes. Runs of the ff deck to 260 ns showed the cost
   per time point, not the count of time points: once the ring ran, each point took 6.6 Newton iterations against
   3.9 at tt. With the selector, the TDC or the converter made behavioural the count stayed the same, and with the
   output buffers made behavioural it fell to 4.0. A single output buffer driving one lane load showed it alone
   (4.9 iterations a point at ff and -40 C, 3.4 at tt, at ff and 27 C, and at tt and -40 C, and 3.3 with gear
   integration). The cause was the lane load's tail NMOS, whose drain floated on 8 fF: with it tied to ground the
   count fell to 3.4. The lumped load's drains now sit on the rails, where the sampler's reset phase leaves them,
   and the ff deck runs to 260 ns in 4.0 iterations a point and 287 s against 480 s, its output edges within
   2 ps of the old deck's. The loop bench at ff then ran in 53.3 minutes, its settling run in 48.3 (4.5 iterations
   a point, as at tt) and each ten-cycle run in about 20.5 against 27.6.

Behavioural counter on the wrong edge
   The first behavioural counter retimed the reference on tap 0's falling edge, unlike the transistor counter. It
   follows the transistor counter's rule, with the count settling after the sample is taken.

Count errors in the ten-cycle run
   The ten-cycle run counted two cycles at ss, and later two at tt, in which a count sample did not advance by the
   tap 0 edges since the one before. The check took its retiming edges at the taps, but the retiming flops are
   clocked through the counter's input inverters, 127 ps behind tap 0 and 85 ps behind tap 4 at tt. A reference
   edge 126 ps after a tap 0 edge at the taps was still taken by that edge, which the check's 100 ps aperture
   around the tap edge did not allow. The count itself was right. Read on the flops' own clocks (clka and clkb,
   one edge for each tap edge), the same tt run counts no error. The check now reads its edges there.

Ten-cycle run started on a drifted vtdc
   While the cosimulation wrapper wrote the registers on the reference clock, the first tracked edge came 23
   cycles into the run, and the converter ran the reset supply code of 768 until PRESET_SUPPLY was written, so
   vtdc rose from its preset of 1.149 V to about 1.184 V at tt before the loop tracked. The ten-cycle run then
   corrected its 200 ps error with a TDC step several picoseconds short of the preset's 100 ps and gave a residual
   of 39.7% (``signoff sim signoff/obeclk.toml loop --corner tt``, schematic). The wrapper now writes the registers
   on a load clock before the first reference edge, vtdc is 1.155 V at the first tracked edge, and trial runs of
   the same ten-cycle decks at tt give a residual of 27.4%, the loop bench 29.7% with KLU and 29.9% with KLU and
   device bypass. The model, started the same way, corrects more slowly than the transistors (104 ps left of 200
   against 49 ps), so agreement_cycles rose from 10.0 to 17.4% at tt against its 20% limit.

Settling run against the model at ff
   With the registers loaded before the first reference edge, the settling run at ff starts at vtdc 1.066 V and
   falls to 1.027 V over its 1.03 us, toward a level below the presets' 1.051 V for supply code 530, while the
   model holds 1.050 V. The model's series starts 630 ps from its settled mean and the transistors' 385 ps, and
   agreement reads 26.0%, over its 20% limit (``signoff sim signoff/obeclk.toml loop --corner ff`` at commit
   4ec02ee). On the reference-clocked loader the reset supply code first lifted vtdc to 1.105 V in both, and the
   same bench on the unchanged code gives 11.5% (592 against 489 ps). The model's lock point at ff lies about
   200 ps from the transistors' in both runs, and the old start hid part of it. Most of that lock point came from
   the model's TDC reading no cell when the start edge was still inside the chain's insertion delay (next entry).
   On the saved ff waves of the trimmed band bank the mended model gives 9.7% in place of 18.9%. The presets'
   supply code still leaves the transistors' vtdc drifting at ff; the TDC bench found the converter's drift model
   2.4% off in step there.

KLU aborted the tt settling run
   In clean-clone runs of ``.ci/run`` the tt settling run ended at the start of its transient with glibc's "double
   free detected" and SIGABRT, just after the initial transient solution, twice, while the ss and ff settling runs
   and the ten-cycle runs went through. The same deck run by hand went through, and aborted again when it was given
   the environment of a sign-off simulator. With that environment the deck aborts with ``.options klu`` and runs
   with the default solver, so the settling run uses the default solver. In the next clean-clone run the ss
   ten-cycle runs, now on the default solver too, failed gmin and source stepping at their operating point and were
   still in the pseudo-transient operating point after 30 minutes, where with KLU they had finished in 11 minutes.
   The whole-deck runs (ten-cycle and whole loop) take KLU again. Both halves were seen to run in clean-clone runs
   (the ten-cycle runs with KLU at tt, ss and ff, the settling runs with the default solver at tt, ss and ff), but
   no whole clean-clone run was made with the two together.

Settling run aborted on the default solver too
   On the merged supply split the tt settling run (``signoff sim signoff/obeclk.toml loop --corner tt``, schematic)
   ended 4 s after its start with glibc's "double free detected" and SIGABRT, just after the initial transient
   solution, on the default solver, while both ten-cycle runs went through. The same deck, run four times by hand
   with the sign-off simulator's init file, and the next bench run went through. The loop bench now runs a deck that
   aborts this way once more, keeps the aborted log beside the new one, and prints the count as
   ``aborted_reruns``. A second abort of the same deck fails the bench.

Settling run at ss failed after its rerun
   In a clean-clone run on another machine of the same kind, ngspice failed in the ss settling run even with
   the rerun, which left every loop row at ss without a figure (only the bench's message was seen, not the
   ngspice log). Valgrind on the first nanosecond of the ss settling deck found the cause: the shim that
   ngspice's vlnggen links into the cosimulated logic keeps its VerilatedContext in a unique_ptr that is freed
   when the setup function returns, while the model goes on using it (the first read was the context's mutex
   in the logic's $fopen, in the initial block). The heap block was reused by ngspice, so whether a run
   aborted depended on the allocation pattern and not on the solver. The logic is now linked with the
   project's own shim (tb/cosim_shim.cpp), which keeps the context as long as the model, and valgrind on
   the first nanosecond of the tt settling deck shows no invalid access with it. It still reports conditional
   jumps on memory that the d_cosim code model itself reallocates without setting, inside ngspice's
   digital.cm, which reads no freed memory. Every closed-loop deck takes KLU again and the rerun is gone.

Device bypass lifted vtdc at ff
   With ``.options bypass=1`` the ff settling deck's vtdc rose from 1.0508 to 1.0555 V by 2 ns, before any
   reference edge, and kept a 4 to 5 mV offset over 300 ns, while the same deck with bypass off stayed at
   1.0507 V. The output phase moved by 7 to 12 ps from reference edge 16 on. Bypass had cut the settling run's CPU
   by about 20% on a 300 ns trial at tt. It is off in every closed-loop deck, and KLU stays.

Settling run against the model at ss after the band trim
   With the preset band at ss moved from 10 to 6, the settling run's agreement with the model read 119.5% against
   its 20% limit (``signoff sim signoff/obeclk.toml loop --corner ss``, schematic and model), 17.0% before the
   trim. The transistors started 504 ps late of their settled phase and the model 885 ps early, so the model locked
   one ring period away. The ring start (1170 ps after the TDC's sampling edge on reference edge 1 in both), the 15
   load edges and the start offset agreed with the run. The logic's alignment did not: the run's logged phase word
   at the first predicting edge holds distance 13, the model's 0. On the decoded edge tap 0 rose 6 ps before the
   sampling edge at the TDC, inside the chain's insertion delay (the ss window reaches its first cell at 444 ps),
   so cells 5 to 7 still held the high half of the previous cycle. The model read its cells only from the last
   rising edge and the one falling edge after it, so a start shorter than the insertion delay read no cell. Each
   model cell now samples the tap at its own window time over the whole period, and the model reads distance 12. On
   the saved waves the comparison alone gives agreement 5.1% at ss and 9.7% at ff (18.9% before), and
   agreement_cycles 3.5% at ss (unchanged) and 2.4% at ff (10.0%). On the saved tt waves of the earlier
   reference-clocked loader it gives 2.6% (5.3%) and 7.5% (10.0%). The model's figures on the tt parameter file of
   the model bench are unchanged except lock_time, 15.99 against 16.02 us, and the jitter estimate at FCW 7.2, 6.55
   against 6.51 ps. The aligned words of the ss and ff runs still read one code above the model's (13 against 12,
   15 against 14), which a falling edge reaching the cells less than half a period after the rising one would
   explain. That is not measured yet.

Fitted ring's current through the package lengthened the settling run
   With the analog top fed through the package network, the fitted ring's node and tap sources returned the
   buffers' and selector's gate current through vss_dco, a die node with almost no capacitance behind 2 nH of bond
   wire, since the fitted ring has no supply capacitance of its own. The tt settling run took 76,601 accepted and
   37,247 rejected time points and 23.2 minutes, against 49,617 and 20,262 points and 10.5 minutes for the same
   deck on one ideal supply on the same machine. The fitted ring's sources now drive against the board ground at a
   level taken from its own vss, so it follows its supply and draws nothing through the ring's pins, and the tt
   settling run took 49,854 and 19,156 points.

Behavioural loop stopped on the package network
   Fed through the package network, the behavioural loop at tt stopped on a timestep too small within 15 ns of its
   start in trials with the stand-ins' sources driven against vss as before, against the board ground from vss,
   with each stand-in holding its block's capacitance from vdd to vss (0.04 to 3.96 pF, measured on the transistor
   blocks at 100 MHz), and with the selector's thresholds made 20 mV wide. The main pins then carry the reference
   buffer, the tap loads and the interface wires, but almost none of the blocks' capacitance, and in one trial the
   main ground ran to -7 V before the run stopped. The one trial that did not stop (sources against vss, block
   capacitance and wide thresholds) had not finished 200 ns after 4 minutes. The behavioural loop ties the IP's
   pins to the board supplies, where 200 ns take 17 seconds.

Supplies
--------

Resistor in series with the main decoupling raised the kick
   A 1 ohm poly resistor in series with the whole 300 pF of main decoupling damps the package tank, but the kick
   bench at tt gave 0.81 ps at the ring and 1.23 ps at clk0 with it (schematic, 5 ps step, an early form of the
   bench). The resistor passes the fast part of a converter event on to the pins, whose mutual inductance
   couples it into the ring's pins, and onto the clock buffers' supply. The decoupling has no resistor now, and
   a parallel branch of 3 ohm and 300 pF damps the tank.

Whole analog top too slow for the kick bench
   On the whole analog top one 72 ns run at a 5 ps step took 290 s, so the seven runs of the bench needed about
   25 CPU-minutes. The selector, the TDC and the counter draw the same current in both runs of a pair and were
   left out of the bench, with the counter's input inverter on every tap.

Kick runs stopped with a time step too small
   Runs of the kick bench stopped at 0.1 to 57 ns with a time step too small at the package's wires, at steps of
   2.5, 5 and 10 ps, with trap and with Gear's second order alike, most often at a corner of the reference pulse.
   The deep n-well's junction to the substrate, first tied to the ring's own ground inside the dco, now lies in
   the analog top between vdd_dco and vss, so the ring's domain meets the main ground below the pins'
   inductance, and the bench's sources are smooth and set no breakpoints. With both the ff skipped run still
   stopped at 26 ns. The two junctions of the deep n-well, drawn as the kit's diodes of 240 um square, are now
   linear capacitors of the kit's value at 1.8 V, and the 21 runs since have gone through. A trap weight of 0.49
   carried the runs through as well, but it shifted the ring's edges by up to 1.2 ps between two runs whose time
   grids differed, so it is not used.

Kick bench floor above its bound
   With the kit's diodes for the deep n-well's junctions, the null run, which switches an isolated copy of the
   enable's buffer as en0 rises and has no event, differed from the skipped run by 0.016 ps over the first 7 ns
   and by 0.66 ps by 48 ns (tt, 5 ps step, schematic), as large as the kick (0.55 ps in the same run), and halving
   the step moved the kick by 0.19 ps. A tolerance of 1e-4 in place of 1e-3 raised the floor to 0.98 ps, and a
   truncation tolerance of 100 did not hold the step fixed because Newton failures still cut it. With linear
   capacitors for the junctions (see above) the floor is below 0.001 ps at tt, ss and ff and halving the step
   moves the kick by 0.001, 0.0002 and 0.004 ps (kick bench, schematic), so the large diodes' Newton error
   made both.

Logic
-----

Calibration failure flag never raised
   With the 12-bit supply code the noise of the lowest four bits kept the code off the exact rail, so the flag
   never set. The rail test takes the code within 16 codes of either rail.

Dither weight ran to its rail at on-grid words
   At a word whose fraction is a multiple of 1/32 (6.0, 6.25) the start edge sits at one place in a cell, where
   the quarter-step residue correlates with the dither code, and the weight ran to 80. The weight is held at those
   words and can be preset, and its step is 2^-12.

Band step refinement read low
   Averaging the integrator 64 to 127 cycles after a hop read 1.4 fine codes low, because the integral path
   settles for about 6/Kp cycles. The average is taken 191 to 254 cycles after the hop.

Calibration slower than 200 us
   With the step shift of 4 the model took 434 us from the reset supply code to a step within 8% at tt. A shift of
   3 took 223 us and a shift of 2 took 108 us but lost lock in the tracking band hop case of the logic bench under
   a temperature ramp. The LMS now takes one shift less for its first 16384 updates after enable or a preset and a
   shift of 3 after that, which gives 108 us and keeps the band hop case.

Tracking hop toward the slower band
   The hop counter holds at 64 once the integrator has spent 64 cycles in an outer eighth, and the hop waits for
   its 256-cycle timer. When the integrator had just come back inside on the cycle the timer ran out, the hop was
   still taken, and its direction came from that cycle's side, so it went toward the slower band with the fine
   code at 0 and lock was lost. The logic bench's band hop case met it with the corrected vtdc load (model). A hop
   now needs the integrator outside on its own cycle, and the logic test ``test_hop_direction`` forces the case.

Calibration slow at ss from the reset supply code
   The sign-off run's model took 118.6 us at tt and 216.4 us at ss from the reset supply code of 2048 to a step
   within 8%. Density one half settles vtdc at 1.47 V at ss, 0.86 of the supply, where the converter's output
   flattens. Near code 1900 at ss one code moved the step by about 0.015% of a sixteenth, a sixth of what it moves
   near code 800 at tt, and since the LMS moves the code in proportion to the step error, the code crept down
   toward 997 at about 5 codes a microsecond and came within 8% only after the gear had ended. PRESET_SUPPLY now
   resets to 768, between the codes that hold a sixteenth of 625 MHz at the fitted corners (534 at ff, 660 at tt,
   997 at ss). The model on the parameters that the last sign-off run fitted gives 16.9 us at tt, 38.6 us at ss
   and 48.1 us at ff, and 16.9 to 18.2, 38.4 to 41.6 and 44.7 to 50.0 us over eight noise seeds. The LMS
   accumulator still resets to 2048, so the pattern before the first enable is unchanged, and the runs that write
   their supply code (every loop bench run and every other model figure) run as before. The model's trajectory of
   the settling run at tt on that run's registers is the same to the last digit. Resetting the accumulator to 768
   as well gave 17.6 us at tt and 38.9 us at ss, but the ff code then came to rest at the upper of its two resting
   points (see Loop model), 9 to 13% long over six seeds. It also removed most of the 100 mV rise of vtdc before
   the settling run's loop starts, which moved the model's settling trajectory at tt by 43 ps rms, so it waits for
   a loop bench run.

Lock lost at ss at the second tracking hop
   The model bench's ss run (1.71 V, 125 C) lost lock in the drift case 14 cycles after the hop from band 11 to
   12, and the figure was a whole period (1600 ps). The ss ring steps 163 fine codes from band 10 to 11 but 122
   from 11 to 12, where the carry crosses three bits of the binary bank. The step refined after the first hop
   (161) was used at the second, 39 codes off, and the phase error reached 569 ps. A step 10 codes off already
   cost 167 ps at the first hop. The sequencer now probes the pair of the coming hop (see the datasheet,
   Operation): the ring runs one cycle in the neighbouring band with the band step on the fine code, and the
   phase gained corrects the step before the hop.

Neighbour probe read before its phase arrived
   The first probe read the error two cycles after the probe, which still holds the TDC result from before the
   probe. The step wandered on noise to 143 codes against 163, and lock was lost at ss. The TDC result of the edge
   after the probe reaches the error register three cycles later, so the read is taken four cycles after the
   probe began, before the proportional path answers the probe.

Neighbour probe noisy at a fixed gain
   With a gain of 1/16 on every probe the step swung by 7 fine codes about the true one at ss and was 14 codes
   off at the hop, which lost lock. One read has a spread of about 35 fine codes, mostly the TDC's dithered
   quarter step. The gain now starts at a quarter and halves as the number of probes of the pair doubles, and
   from the 48th probe a probe lasts two cycles.

Neighbour probe blind inside a dithered cell
   At FCW 6.25 the edge parks at one place in a cell, and with the step within about 8 fine codes a probe moved
   the phase by less than the dithered quarter step and read the same code as before. At tt the step settled
   8.5 codes off (135 against 126.6) and the hop from band 20 to 19 cost 118 ps. A random offset of -8 to 7 fine
   codes on each probe spreads the reads over a whole cell.

Neighbour probe frozen under the supply ramp
   With the gain dropped to 1/512 after 112 probes, the step of the pair from band 22 to 23 at tt stayed 10 codes
   off (122 against 132.8), because the integral crosses the outer quarter in about 5000 cycles of the supply
   ramp. With the gain falling as one over the number of probes to 1/256, and the two-cycle probes, the step at
   each hop lies 2 fine codes from the integrator's settled move on average and at most 6 (39 hops at tt, 9 at
   ss, 42 at ff, model on the fitted parameters).

First probe of a new pair
   A probe of a new pair starts from the step of the last pair. At the ss carry from band 11 to 12 it is about
   40 fine codes off, and the first probe moves the output phase by about 75 ps. The step is now kept for each
   kind of pair, named by the lowest bank bit that its carry sets, so the pair from band 12 to 13 starts from the
   step of 10 to 11, which removed an 80 ps first probe at ss. The first probe of each kind is still the largest
   excursion of the drift case at ss and ff with the row's three seeds.

Drift excursion over more noise seeds
   Over 21 noise seeds (51 to 71) on the fitted parameters the largest excursion is 113.8 ps at tt (seed 65,
   supply falling), 93.9 ps at ss and 91.7 ps at ff, against 73.6, 60.4 and 80.8 ps over the row's seeds 51 to 53
   (model, logic with probing stopped after 511 reads). At tt seed 65 the probes of the pair from band 18 to 17
   settled at 139.7 fine codes and the integrator's settled move after the hop was 132.4, so 511 reads left a
   bias of 7 codes, not noise. At ss seed 57 (103.4 ps before probing was stopped) the first probes of the carry
   from band 11 to 12 moved the phase by about 70 ps, but the error register moved by only one or two dithered
   quarter steps while the selection dither placed the start edge 800 ps or more before the sampling edge, and
   two reads raised the step away from the true one. A TDC that reads early and late phase changes with different
   gain there would bias the probe under its random offset, which is not yet shown. Dropping saturated reads or
   reads with an expected code of 6 or more did not change the ss case, and a first gain of 1/8 instead of 1/4
   gave 120.7 ps at ff. Probes read with the selection dither held off are the next step.

Neighbour probes raised the in-band noise
   The model on the tt parameters gave an in-band spread of 1.99 dB against 0.55 dB before the probe, with
   -99.78 dBc/Hz at -40 C against -101.22, because there the preset fine code rests in an outer quarter and the
   probes, with their random offset, went on through the whole record. Probing of a pair now stops after 511
   reads, which gives 0.60 dB (-101.17 dBc/Hz at -40 C, 125 C unchanged). The other figures on the tt and ff
   parameters are unchanged to the last digit.

Neighbour probe walked an exact step away
   With the preset band step exact (75 fine codes) in the Icarus testbench's ideal DCO at FCW 6.25, single reads
   came to 16 to 62 fine codes, one or two dithered quarter steps. At the first gain of 1/4 the step walked 17 to
   22 codes off within 16 reads and the output phase peaked at 39 to 55 ps against 23 to 28 ps without probes,
   and this restarted at every new pair. The step also settled about half a code long, because the 4-bit LFSR
   offset had a mean of -0.504 codes, and about 1.5 codes apart on the two sides of the fine range, because the
   correction was floored and taken with opposite signs on the two sides. A probed fine code could also clamp
   at 0 or 255 unnoticed, because the guard left out the offset and the proportional term. The correction of one
   read is now rounded and limited to 4 fine codes, a pair from a preset or remembered step starts with two-cycle
   probes at 1/32, a hop waits for 16 reads of the coming pair, probes slow to one in 16 cycles after 128 reads,
   the offset's most negative value is read as zero, the guard is 24 codes, and a clamped probe is not read. In
   ``test_probe_settling`` the step stays within 2.2 and 4.5 codes over the first 48 reads with the phase error
   under 24 ps, and after 511 reads it is 75.45 on the low side and 74.06 on the high side. The remaining side
   part of about 1.4 codes is not explained, so the check is at one code rather than half a code. On the fitted parameters
   the model's drift excursion is 66.3 ps at tt, 66.1 ps at ss and 89.5 ps at ff (84.0, 80.1 and 92.4 ps before),
   and the jitter from the first probe on at FCW 6.25 + 1/4096 is 8.95 ps at ff and 8.98 ps at tt (8.93 and
   8.38 ps before), so the probing window still adds to the locked figure.

Supply code of the reset pattern ran until enable
   The LMS accumulator reset to 2048 and took PRESET_SUPPLY only at enable, so from reset release until the
   control write the converter ran density one half whatever preset had been written. In the ten-cycle run at ff
   vtdc rose from the preset's 1.051 V to 1.17 to 1.19 V before the loop started, above the model's step table,
   and in the settling run this rise and its return made most of the supply spread (a drift of -26.1 mV at tt
   and -64.7 mV at ff in the last sign-off run). The accumulator now resets to PRESET_SUPPLY's reset value of 768
   and follows PRESET_SUPPLY while the control enable is low, so the converter runs the preset code from reset or
   from its write on. SUPPLY reads 768 after reset and follows a write before enable (Icarus test
   ``test_preset``). Resetting the accumulator to 768 alone had parked the ff step 9 to 13% long (see Calibration
   slow at ss from the reset supply code), with the ff window cells 81 to 122 ps wide. With the buffered TDC
   latches they are 97 to 106 ps wide. The sign-off run of ``.ci/run`` at 60bcbb5, with both changes, gives a
   calibration time of 19.5 us at tt, 39.7 us at ss and 41.7 us at ff (model), and a supply spread in the settling
   run of 7.96 mV at tt (drift -4.4 mV), 5.12 mV at ss and 16.9 mV at ff (drift -13.5 mV), against 29.7, 16.4 and
   65.4 mV before (schematic).

Loop model
----------

Ring sensitivity larger than assumed
   The nominal model assumed 300 ppm/mV and -600 ppm/C. The ring measures about 1090 ppm/mV and -270 ppm/C at
   tt, so the drift row's supply ramp moves the ring about 61 MHz in 1 ms and takes several band hops. The drift
   excursion at tt is 108 ps against 100 ps (model, fitted at tt). Frequency from the unwrapped phase of the
   phase detector is the next step.

Edge times coarse in the block fits
   ngspice prints measure results with seven digits, so absolute edge times late in a run were resolved to
   0.01 ps only. Kicked and reference edges are timed from a common start with trig at.

Jitter at the limit at ff, off the 1/32 grid
   At ff the model bench's jitter is 12.0 ps against 12 ps, all of it at the word 6.25 + 1/4096, where the
   selected phase steps once every 512 reference cycles and a 195 kHz tone carries most of the integrated jitter.
   The TDC window measured at ff has cells of 70 to 130 ps rather than 100 ps, so the LMS, whose regressor spans
   the extra codes of the selection dither, settles the step 2 to 4% long and the two selectable phases measure
   differently. Runs of the model on the ff parameters of the model bench give 8.3 ps at that word with the
   selection dither off and 8.0 ps with the window made uniform, while at tt the selection dither lowers it from
   9.1 to 7.9 ps. Loading the dither weight from the measured share did not help (12.0 ps). About half of the cell
   spread was the window table's 10 ps grid (see TDC and phase selector). With the thresholds halved to 3.125 ps,
   the model bench at ff (``signoff sim signoff/obeclk.toml model --corner ff``, model on blocks fitted to the
   schematic) gives 10.4 ps at that word, a peaking of 0.71 dB and a bandwidth of 1.488 MHz against 1.5 MHz. The
   rest of the spread arises in the sampling and is not mended, and the bandwidth at ff is now listed.
   The rest came from the samplers' latches (see TDC and phase selector). With the latches buffered, the ff cells
   are 96.9 to 106.3 ps wide, and the model bench at ff gives 8.46 ps and a bandwidth of 1.634 MHz.

Model ring started ahead of the run's
   The model started the ring 0.7 ns after the logic's edge and timed the TDC from that edge. In the settling run
   at tt the start pin crosses half the supply 1.18 ns after the reference pad (the cosimulation's 0.7 ns, the
   bridge and the kit buffer into 40 fF), the fitted ring's first tap 0 edge follows 69 ps later, and the TDC
   samples on the buffered reference 130 ps after the pad. The model's ring was therefore 418 ps ahead at the
   sampling edge, the alignment decoded other cells and the model's trajectory began 120 ps above the run's. The
   loop bench now measures the first tap 0 edge after the sampling edge in each run (1118 ps in the settling run,
   1628 ps on the transistor ring at tt) and starts the model's ring there, as it starts vtdc at the deck's
   initial value. The model had also run the ring from the logic's edge at the reset band for those 0.7 ns, which
   stopped a trajectory whose table holds the preset band alone.

TDC chain load on vtdc while the ring was stopped
   The model loaded vtdc with the chain's 0.057 mS from reset on, so it fell 2.8 mV a cycle before the ring
   started, where the settling run's fell 0.65 mV, the bleed alone. The chain draws its current only while tap
   edges pass the selector, and the model now applies it only while the ring runs. Both then show the same rise of
   about 100 mV before the loop starts, because the skip modulator runs the reset supply code (density one half)
   until the control write loads the preset code, so the step is about 18% short at the first tracked edge and
   vtdc then drifts back over microseconds. This drift is most of the settling run's supply spread at tt (a drift
   of -25.9 mV in the spread of 29.7 mV, loop bench at commit 53bd4f5). It is not mended yet; loading the preset code into the modulator when it is written, or holding the pattern until
   enable, is the next step. With the corrected load the logic bench's no-late-edge case met its earliest dithered
   edge just after lock, 49.1 ps before the sampling edge with an 86.8 ps step, and had held it to half of the
   last step of the run (50.4 ps). Each edge is now held to half of its own step.

TDC step below zero above the table at ff
   The model interpolated the step table linearly and carried its end segments on as straight lines. At ff the
   table ends at 1.139 V (80.0 ps) falling 0.2 ps/mV, so the line reaches zero at 1.54 V, and the reset supply
   code of 2048 settled vtdc at 1.57 V. The modelled chain read no cells, the code ran to 4095, lock was lost and
   the band ran to 0, so the calibration figure was not made. Beyond its rows the table now goes on with 1/step
   linear in vtdc through its two end rows, the law by which the TDC bench places its rows (the slopes of 1/step
   over the six rows agree within 3% at tt and 2% at ff), which gives 40 ps at 1.57 V at ff. With that alone the
   figure was 134.5 us at tt and 212.3 us at ss, and at ff the code came to rest at 493 to 497 with the step 9 to
   13% long, so it was still not made. In the jitter run at FCW 6.25 + 1/4096 at ff the pattern before the first
   enable lifts vtdc above the top row for 69 edges, and the other ff rows moved within their seed spread:
   bandwidth 1.538 to 1.554 MHz, peaking 1.185 to 1.174 dB, jitter 11.98 to 12.00 ps (11.9996) and in-band spread
   1.08 to 0.35 dB. Over seeds 23 to 26 the jitter at that word at ff spreads over 11.98 to 12.07 ps with the old
   table and over 11.94 to 12.07 ps with the new one.

Two resting points of the supply code at ff
   At FCW 6.25 the loop parks the start edges at a few places in the chain, two steps apart with the selection dither
   and quarter steps apart with the sub-step dither, and the LMS sets the mean width of the cells they cross to a
   sixteenth. Where they park is settled within 10 us of enable and then held. In the ff window the thresholds from
   332.8 to 832.8 ps at a 100 ps step lie 100, 100, 80, 130 and 90 ps apart. Edges parked over 385 to 690 ps cross
   the thresholds at 432.8, 532.8 and 612.8 ps, 90 ps apart on average, and the step rests at 1.11 of a sixteenth.
   Edges parked over 480 to 820 ps cross those at 532.8, 612.8 and 742.8 ps, 105 ps apart, and it rests at 0.95. From
   vtdc settled at density one half the edges park at the first place. From the reset code of 768, with the pattern
   of 2048 before enable, they park at the second in the calibration run and seven other seeds (0.94 to 0.97 over the
   last 0.5 ms), and with the accumulator also reset to 768 at the first. Runs preset at codes 470 to 590 with the
   LMS shift of 3 end at one or the other (551, or 491 to 494), and a converter model that delivers the mean density
   at every event, without the skip pattern's ripple, gives the same two points. Window rows at the middle of each
   threshold's bracket, in place of the 10 ps grid (419.0, 519.0 and 606.5 ps at ff), were tried with the accumulator
   also reset to 768. The ff code then settled near 1.07 with edges up to 1.08 (959.7 us) and the ff jitter fell to
   10.84 ps, but the ff bandwidth fell to 1.47 MHz, so the table was left as the bench writes it.

   The bench now halves each threshold to 3.125 ps (see TDC and phase selector), and in the model bench run at ff
   quoted under the jitter entry above the thresholds lie at 423.7, 517.4, 604.9 and 726.8 ps. Edges at the first
   place cross cells 91 ps wide on average, and the step rests at 1.10 of a sixteenth from vtdc settled at density
   one half. Edges at the second cross cells 105 ps wide, and it rests at 0.956 from the reset code (seeds 41 to 43
   of the calibration run, over its last 0.5 ms), which gives a calibration figure of 48.5 us. The two points
   therefore remain, because they come from the spread that the samplers add. Not mended yet. That spread, and
   where the PLL entry leaves the edges, are the next steps.

   Most of that spread came from the samplers' latches, which are now buffered (see TDC and phase selector). The ff
   cells are now 96.9 to 106.3 ps wide, alternating from the third cell on, and the model bench at ff gives a
   calibration time of 36.2 us.

Model twin of the ten-cycle run slow at ff with the finer window
   With the window resolved to 3.125 ps, the sign-off run's model twin of the ten-cycle run at ff corrected the
   200 ps start error to 152 ps in ten edges, where the transistor run reached 67 ps, so agreement_cycles read
   28.9% against 20%. The transistor run was the same as with the 10 ps grid, where the twin reached 55 ps (5.4%).
   The ff thresholds moved about 10 ps earlier (320.6 ps against 332.8 for the first), and the twin's first tracked
   edge read a reference error of 209 ps against 109, one cell apart. The twin on the sign-off run's ff parameters
   with only the window rows moved shows how narrow this is: with the thresholds 3 ps later it still ends at 152 ps,
   with 6 ps later at 64 ps and with 9 ps later at 55 ps, as with the grid.

   The ten-cycle runs now also save q0 to q7, the selection, the dither and the DCO codes. The loop bench at ff
   (``signoff sim signoff/obeclk.toml loop --corner ff``, schematic, 55.5 minutes) repeated the sign-off figures
   (200 ps to 67 ps, agreement_cycles 28.9%), and its codes (q7 to q0 in hex) were set beside the twin's edge by
   edge. The model's codes are the same with either ring start tried below.

   .. list-table::
      :header-rows: 1

      * - Reference edge
        - 18
        - 20
        - 22
        - 23
        - 24
        - 25
        - 26
        - 27
        - 28
        - 29
      * - offset run, transistors
        - 07
        - f8
        - 07
        - 01
        - 00
        - 01
        - 00
        - 01
        - 01
        - 03
      * - offset run, model
        - 0f
        - f0
        - 0f
        - 00
        - 00
        - 00
        - 00
        - 00
        - 00
        - 00
      * - twin without offset, transistors
        - 07
        - f8
        - 07
        - 07
        - 03
        - 07
        - 03
        - 07
        - 03
        - 07
      * - twin without offset, model
        - 0f
        - f0
        - 0f
        - 01
        - 00
        - 01
        - 00
        - 01
        - 00
        - 01

   Reference edge 20 is the alignment edge, whose code sets the logic's prediction for every later edge. The
   transistors read code 11 there and the model 12, because the tap 0 edge at edges 18, 20 (its falling edge) and 22
   lay within 2 ps of the model's fourth threshold. A prediction one cell later makes the selector take the next
   later tap at every edge, since FCW 6.25 moves the prediction by exactly two taps an edge. The model's offset run
   then started its edges at most 175 ps before the sampling edge, short of the chain's first threshold (235 ps at
   that step), so it read code 0 at all ten edges and corrected about 5 ps an edge against 13 ps in the
   transistors. The ten-cycle run at ff therefore works within a cell of the chain's late limit, and the
   alignment edge decides on which side. One cell there costs every edge, because it moves the tap, not one
   correction.

   Two model errors meet at these edges:

   - The transistor ring's first period after start is 1595.5 ps against 1607.5 steady, so the model's ring,
     started at the run's first tap 0 edge, was 10 to 12 ps late at every edge before the alignment. On its own
     this would make the model read fewer cells.
   - The model's thresholds lie at least 11 ps early at the fourth cell, more than the ring's lag. Before enable, vtdc rose from the deck's
     1.051 V to 1.17 to 1.19 V, because the skip modulator runs the reset code until enable loads the preset. This
     is above the step table's top row (1.139 V, 80.0 ps), and the model extrapolates 71.6 to 75.2 ps there. With
     the run's own tap 0 phase and vtdc, the window scanned at 1.052 V and scaled to that step reads one cell more
     than the transistors at edges 18, 20 and 22, at 7 of the offset run's 11 tracked edges and at all 11 of the
     twin's. On the model's own trajectory, the window scaled to a fixed step of 75 to 80 ps gave 29 to 31 of the
     32 codes of edges 18 to 33 in both runs, against 6 with the extrapolated step. That was a check only, since
     the block runs give neither the step nor the window at that vtdc.

   Starting the model's ring one steady period before the run's second tap 0 edge (ring start 1513.3 to 1501.2 ps
   at ff) was tried in ``obeclk_measure ring-start``. The model rerun on the ff run's registers, start vtdc and
   block runs then gave agreement_cycles 27.7% (the twin ends at 144 ps) and agreement 3.1% (3.4% before). The loop
   bench at tt (schematic, 41.8 minutes) with it gave agreement_cycles 15.9%, where the first-edge start on the same
   run gives 6.1%, because at tt the first period is 34 ps long (1645.6 ps against 1611.3) and the model's period
   at fine code 67 is 1.9 ps longer than the ring's (1600.05 ps against 1598.0 to 1598.2). That ring then drifts
   about 11 ps an edge against the run, and the first-edge start had centred the drift on the edges before the
   alignment. The change was taken back, and the row stays listed.

   Those runs used the samplers before their latches were buffered (see TDC and phase selector). The LMS
   accumulator now follows PRESET_SUPPLY until enable (see Logic), so vtdc stays at the preset's 100 ps point
   until the loop starts, in the transistor runs and in the model alike. With both changes the sign-off run of
   ``.ci/run`` at 60bcbb5 gives agreement_cycles 10.0% at tt, 2.3% at ss and 9.6% at ff, within 20% (model and
   schematic), with the model's ring started at the run's first tap 0 edge. The tt ring's period at the preset code
   is a further error of the model twin.

Calibration figure started from a vtdc the chip does not reach
   The calibration run started vtdc settled at the preset code of 768, but the skip modulator runs the LMS
   accumulator's reset code of 2048 from reset release until enable loads the preset, so after a few microseconds
   vtdc sits where density one half settles it (1.57 V at ff). From there the ff edges park at the first place
   above and the step rests at 1.09 to 1.12 of a sixteenth, so the figure is not made at ff. The run now starts
   vtdc where the accumulator's reset code settles it. On the parameters of this revision's model bench runs it
   gives 10.5 us at tt and 40.8 us at ss, and at ff the step does not stay within 8%, so the row stays listed.
   Resetting the accumulator to the preset code as well ends at the same resting point at ff (see Logic), so the
   ff cells' spread is what must be mended.
   With the samplers' latches buffered, the model bench at ff gives 36.2 us.

Model figures at 6.25 moved by the dither weight preset
   With DITHER_WEIGHT written from the TDC table's dither shares (70.2 at tt and 76.4 at ff, in place of 64) the
   model bench gave, against the last runs, bandwidth 1.657 against 1.678 MHz at tt and 1.435 against 1.488 MHz at
   ff, peaking 0.65 against 0.62 dB and 1.02 against 0.71 dB, drift excursion 130 against 124.2 ps and 147.9
   against 133.7 ps, and in-band spread 0.70 against 0.55 dB and 0.80 against 0.22 dB (``signoff sim
   signoff/obeclk.toml model --corner tt`` and ``--corner ff``, model on blocks fitted to the schematic). The
   earlier logic and model on the same two parameter files give every earlier figure exactly, and the new guard
   selects the same phases at 6.25, so the preset alone moved them. The preset is what the weight's LMS learns
   at words off the grid (69.9 and 70.8 at FCW 5.6 and 6.309 at tt, 75.5 and 77.2 at ff, after 2 ms).

   At tt the figures follow no trend in the weight. Forcing the preset to 64, 68, 72, 76.4 and 80 gives
   bandwidths of 1.74, 1.66, 1.67, 1.86 and 1.88 MHz and in-band spreads of 1.03, 0.46, 1.02, 1.11 and 1.82 dB, so
   the register write itself, which starts the loop a cycle later, moves them about as much. Over seeds 51 to 62
   the drift excursion at tt with the falling ramp averages 120.4 ps against 113.3 ps, with the rising ramp 89.9 ps
   against 93.1 ps, and the worst of the 24 runs is 143.6 ps against 145.8 ps. At ff the bandwidth falls with the
   weight (1.52, 1.49, 1.44, 1.44 and 1.29 MHz). The likely cause, not shown yet, is that the weight moves where
   the loop parks the start edges against the ff thresholds, whose cells are 91 to 122 ps wide (see the two
   resting points above). The preset is
   kept, since a weight held off the learned value is the error of findings 31 and 32. These runs used the
   samplers before their latches were buffered (see TDC and phase selector), which evens the ff cells.

Ring period curved in temperature at ss
   The drift bench first measured the ring, TDC and converter tables at -40 and 125 C alone at ss and ff and took
   them linearly in temperature between the two. At ss the period of band 6 at fine code 126 is 1582.3 ps at
   -40 C and 1600.1 ps at 125 C, -68 ppm/C on that line, while the runs 10 C either side of 125 C give -205 ppm/C,
   and at 42.5 C it is 1579.9 ps. On the line the hop from band 9 to 10 came at 31 C, where the pair's step had
   grown to about 168 fine codes against the 153.9 that the probes had learned at 125 C, and lock was lost in 8 of
   the 20 seeds. The bench now adds a temperature between the ends (42.5 C at ss and ff). The hop then comes at
   92 C and the figure is 106.3 ps. Five temperatures (-40, 1.25, 42.5, 83.75 and 125 C) gave 105.3 ps, so three
   are kept.

Band step moves with temperature
   The model bench scales every ring period by one temperature factor, so its band step in fine codes is the same
   at every temperature. Measured at each temperature the step falls from about 130 fine codes at -40 C to 123 at
   27 C and 115 at 125 C at tt, and from about 175 to 162 and 151 at ss (-40, 42.5 and 125 C). The logic keeps
   the step of each kind of pair and stops probing a pair after 511 reads, so a step learned at one temperature is
   used at another. In the worst ss case (seed 59) the hop from band 9 to 10 at 92 C took 153.7 codes, learned near
   125 C, against about 158 there, and the error reached 106.3 ps. At tt the worst case (seed 62, supply falling)
   comes before the temperature moves: the hops from band 20 down to 17 at -40 C during the supply ramp took
   141.4, 133.6 and 138.2 codes against 133.1, 127.7 and 130.0 measured, the probes' bias of 6 to 8 codes (see
   Drift excursion over more noise seeds), and each was followed by an error of 111 to 121 ps. At ff the worst case
   (seed 55, supply falling) is the hop from band 40 to 39 at -40 C during the supply ramp, which took 97.5 codes
   against 87.3 measured for that pair, where the carry sets bank bit 3, and the error reached 103.0 ps. The drift
   row stays listed. A hop step that follows temperature, and probes free of that bias, are the next step.

Drift hold, second attempt: hop gear, probe timing and kept steps
   Changes to the logic were run with the loop model's drift command on the parameter files that run D wrote
   (tables at -40 C, 125 C and a middle temperature). Doubling both loop gains for 128 cycles after each hop alone
   gave 113.5 ps at tt, 68.5 ps at ss and 68.8 ps at ff. The worst tt case then moved to 105 C, where the pair from
   band 12 to 11 started from the step kept for its kind at -40 C (138.8 fine codes against about 118 there), and
   the early tt cases still showed the first reads of a new pair walking its step up by 10 to 20 codes. Probes
   had been taken on the cycle that the integral crossed into the outer quarter, so they read errors that had just
   pushed it there. The quarter is now held until the integral is 16 codes back inside and the first probe waits
   for the spacing after the entry (111.5, 79.1 and 89.0 ps with the gear), and a kept step is renewed by the
   settled move after a hop and forgotten after 1.15 to 1.31 ms without renewal (100.1, 72.5 and 89.0 ps). With
   the 4-code limit of one read halved at each of the next two gains, the figures were 97.5, 74.3 and 70.7 ps, met
   at tt by 2.5 ps only. The worst cases were still new pairs whose one-cycle reads walked the step up (114.6 to
   131 codes against about 118 at tt, seed 62, supply rising, 98.8 C).

Drift hold, third attempt: two-cycle probes
   A fit of the probe reads against the probed step, with the logic of the second attempt on the tt falling cases of the pair from band 20 to 19 at
   -40 C, put the zero of the one-cycle reads at 136.2 codes over the first 16 reads and 138.9 codes over reads 16
   to 127, and that of the two-cycle reads at 134.0 and 133.1 codes, against settled moves of 132.3 to 133.1 after
   the hop. The one-cycle reads carry the bias of 3 to 6 codes. Every probe now lasts two cycles, with the update
   gains of the table unchanged and the read limit at 2 fine codes at the first gain and 1 code after it. On the
   run D parameter files the loop model gives 82.0 ps at tt (seed 69, supply falling), 70.1 ps at ss and 72.0 ps
   at ff, and the in-band spread is unchanged (0.56, 1.03 and 0.56 dB). With one change left out at a time, the
   figures were 98.7, 102.8 and 92.6 ps without the hop gear, 93.6, 79.5 and 69.6 ps without the held quarter,
   105.4, 78.0 and 63.7 ps without the renewal and forgetting of kept steps, and 88.6, 66.9 and 69.6 ps with the
   4-code read limit. Two-cycle probes alone on the earlier logic gave 112.3, 109.4 and 101.9 ps. The drift bench
   at tt on this logic (``signoff sim signoff/obeclk.toml drift --corner tt`` at commit eb1464f) wrote the same
   parameter file as run D and gave 81.96 ps and 0.56 dB in 5.4 minutes. The bench has not been run at ss and ff
   on this logic.

Drift hold with the probe leads
   The third attempt's figures were made with no probe lead. With the probe bench's leads of its corner, measured
   behind the ring's supply filter and code receivers and added by the model when a probe ends, the drift bench
   (``signoff sim signoff/obeclk.toml drift --corner C``, model on tables at three temperatures) gave 118.5 ps at
   tt (commit 090f57e), 100.1 ps at ss and 100.8 ps at ff (commit 5a86455), against 100 ps, and in-band spreads of
   1.87, 2.79 and 0.84 dB. Each two-cycle probe now moves the ring's phase by 30 to 44 ps at tt, so the probes
   that hold the band step in tracking move the phase by about as much as the step error that they mend. The row
   stays listed with these figures after three attempts. A smaller lead (coarse and fine codes switched together,
   the plates of bits 0 to 2 held) is the next step (design review findings 78 to 81).

Drawn TDC left the loop without one reset supply code
   The selector and TDC were drawn, DRC and LVS clean, and their extraction showed 3.2 fF of wire on each chain
   node against the 0.5 fF estimated, 61 fF on the sampling clock against 8 fF, and a sampler decision of 270 ps
   against 103 ps. At the first sizes the TDC bench at ss could not reach a 100 ps step at 125 C. With the chain
   cells, entry pairs, keepers and dither loads twice as wide, the second entry pair three times and the clock
   inverters three times, tdc_step was met at ss, tdc_dnl read 4.9 to 5.3% on the extracted pair, and the loop
   bench met its rows at ss (and at tt with the first sizes). The wider chain draws 0.14 to 0.15 mS from vtdc
   against 0.053 mS, which flattens the converter's vtdc against skip density: the loop bench's preset code of a
   100 ps step at ss rose to 3254, where the codes of the schematic ran from 555 at ff to 990 at ss. From a reset supply code of 768 the loop model at tt never locked (step
   230 ps); from 1536 it calibrated at tt and ff but lost lock at ss, and the bandwidth at ff fell to 1.20 MHz
   (1.07 MHz from 2048, with calibration at ss taking 304 us). The drawing therefore stays out of this revision. Its fix is a
   converter that holds vtdc against the heavier load, or a chain that draws less, before the drawn cells go back
   into the loop.

Sign-off run
------------

Sign-off run past CI's two hours
   On the machine of 22 December a DCO bench at tt took 8.4 to 9.3 minutes alone, against 2.2 minutes on 21
   December and 4.2 in run H beside the other benches, and the clean-clone run of ``.ci/run`` took 147.8 minutes
   (specification check 113.8, faults 30.5). CI stopped the submitted run at 120 minutes, still in its specification
   check. The benches ran 9 to 16 simulators on 8 processors for most of the first 75 minutes and 4 to 7 after it,
   the planted TDC fault reran the model bench two corners at a time, because signoff gives each of the two faults
   half of ``-j 4``, and the kick bench at ff (in one of two runs) and the drift bench at tt and ff passed their
   time-outs. Every bench now starts ngspice through ``benches/simulator.sh``, which holds the machine to as many
   simulators as it has processors, and ``signoff run`` takes ``-j`` of the same count, so the fault's three corners
   run at once. The processors are read from getconf, because signoff sets OMP_NUM_THREADS=1, which nproc obeys: in
   a trial with nproc every deck waited for a single slot.

Loop bench starved in the shared pool
   With the pool and ``-j 8``, the eight benches that started together took free slots at random. The loop bench's
   presets took 14.1 minutes at ff and 28.8 at ss, against about 6, and at tt they had not ended after 30 minutes,
   while the model benches' waits neared their 60-minute time-outs. The run was stopped. The loop bench's decks now
   take free slots first, since its settling run is the longest chain of the run, and the time-outs of the benches
   in the pool only guard against a hung run (120 minutes, 60 for a phases sample). In run I (the clean-clone run
   at commit e747a93 that the README gives) the presets took 7.7 to
   8.7 minutes and the loop benches 38.4 to 45.5, but the whole run took 126.1 minutes, 890 simulator CPU-minutes.
   The drift bench, 168 of them, with one row missed after three attempts and one stretch row, is now run by hand
   outside the sign-off run. A whole clean-clone run without it has not been made.
