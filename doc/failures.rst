Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are in the order in which they were met.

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

Transistor loop far slower than planned
   With the XSPICE bridges and the cosimulated logic in the deck, ngspice tightens its truncation tolerance from 7
   to 1 for the whole circuit, so 300 ns of the transistor loop took over 15 minutes. The deck now sets
   ``xtrtol=7``, which keeps the usual truncation control for the transistors.
