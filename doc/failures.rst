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

Counter
-------

Sample b with 50 ps of setup slack at 1.2 GHz
   The delay cell in front of the counter's clock was too slow. It was replaced by a clock buffer, which gives
   sample a and sample b at least 98 ps at the fast corner and 1.6 GHz.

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
