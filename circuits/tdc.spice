.subckt tdc_inverter a y vp vn wn=0.42 wp=0.84
xn y a vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt tdc_nand2 a b y vp vn
xna y a mid vn sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ stacked, so twice the inverter nmos
xnb mid b vn vn sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ parallel, as the inverter pmos
xpb y b vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

* delay cell
* The pull-up is an lvt pmos. With the standard pmos, a cell sized for 100 ps at typical still
* took about 100 ps at ss, -40 C and 0.85 vdd, against 86.8 ps for 720 MHz.
.subckt tdc_cell a y vtdc vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ with the pmos, 100 ps near 1.17 V and rise within 3 ps of fall
xp y a vtdc vtdc sky130_fd_pr__pfet_01v8_lvt w=1.28 l=0.35 ad=0.37 as=0.37 pd=3.14 ps=3.14     $ lvt at its minimum length
cw y vss 0.5f   $ wire to the next cell and the sampler
.ends

* keeper between the two entry chains
.subckt tdc_keeper a y vtdc vss wn=0.42 wp=0.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vtdc vtdc sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* dither load: an nmos switch onto a pair of gate capacitors, one to vss and one to vtdc
* The pair follows the voltage dependence of a cell input, so the added delay stays a share of
* the step as vtdc moves. An open switch leaves the plate floating, which draws no current.
.subckt tdc_dither_load node on vtdc vss w=0.55
xswitch node on plate vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
xcn vss plate vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
xcp vtdc plate vtdc vtdc sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* strongarm sampler: x falls when inp is above inm
.subckt tdc_sampler clk inp inm x y vdd vss
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same clock load as a lane sampler
xinp p inp tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, part of the fixed cell load
xinm n inm tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlnx x y p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ small latch, decides about 130 ps after the clock
xlny y x n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlpx x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlpy y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrx x clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ resets within the 5 ns low phase
xry y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* sampler, latch and output bit
* The latch is driven through an inverter pair on each side. Loaded by the nand gates directly,
* x and y carried a load that changed with the state the latch held, so each sampler leaned
* toward its previous bit by up to 20 ps of start-edge time at ff.
.subckt tdc_bit clk inp inm q vdd vss
xsample clk inp inm x y vdd vss tdc_sampler
xisolate_x x x_b vdd vss tdc_inverter     $ minimum size, the same light load on x and y
xisolate_y y y_b vdd vss tdc_inverter
xrestore_x x_b set_b vdd vss tdc_inverter
xrestore_y y_b reset_b vdd vss tdc_inverter
xset set_b latch_b latch vdd vss tdc_nand2
xreset reset_b latch latch_b vdd vss tdc_nand2
xout latch_b q vdd vss tdc_inverter wn=0.65 wp=1.3    $ drives the logic input and its wire
.ends

.subckt tdc start ref vtdc dither0 dither1 vdd vss q0 q1 q2 q3 q4 q5 q6 q7

* start splitter
* A vtdc cell driven at vdd swing falls far faster than it rises, and the two chains would keep
* that skew of about 60 ps, so every other sampler saw both inputs low at the crossing and
* decided late. Two entry cells with keepers between them take the skew out before the chains.
xsplit start start_b vdd vss tdc_inverter wn=0.84 wp=1.68    $ drives an inverter and the pass gate
xtrue start_b true_v vdd vss tdc_inverter wn=0.84 wp=1.68    $ matches the pass gate
xpassn start_b vdd comp_v vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as strong as the inverter it matches
xpassp start_b vss comp_v vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xentry_a1 true_v entry_a vtdc vss tdc_cell
xentry_b1 comp_v entry_b vtdc vss tdc_cell
xkeep_a1 entry_b entry_a vtdc vss tdc_keeper        $ minimum size, about a third of the cell
xkeep_b1 entry_a entry_b vtdc vss tdc_keeper

* sub-step dither
* The loads sit on the inputs of the chains, where the edge already swings on vtdc. On the first
* entry pair, whose nmos is driven at vdd, the share moved by a third between -40 and 125 C.
xdither_a0 a_in dither0 vtdc vss tdc_dither_load w=0.55    $ 23 to 28% of a step on a vtdc source at tt and ss at -40 C and ff at 125 C
xdither_b0 b_in dither0 vtdc vss tdc_dither_load w=0.55    $ same load on both chains
xdither_a1 a_in dither1 vtdc vss tdc_dither_load w=1.1     $ twice dither0
xdither_b1 b_in dither1 vtdc vss tdc_dither_load w=1.1

* second entry pair
xentry_a2 entry_a a_in vtdc vss tdc_cell
xentry_b2 entry_b b_in vtdc vss tdc_cell
xkeep_a2 b_in a_in vtdc vss tdc_keeper
xkeep_b2 a_in b_in vtdc vss tdc_keeper

* chains
xa0 a_in a0 vtdc vss tdc_cell
xa1 a0 a1 vtdc vss tdc_cell
xa2 a1 a2 vtdc vss tdc_cell
xa3 a2 a3 vtdc vss tdc_cell
xa4 a3 a4 vtdc vss tdc_cell
xa5 a4 a5 vtdc vss tdc_cell
xa6 a5 a6 vtdc vss tdc_cell
xa7 a6 a7 vtdc vss tdc_cell
xa8 a7 a8 vtdc vss tdc_cell
xb0 b_in b0 vtdc vss tdc_cell
xb1 b0 b1 vtdc vss tdc_cell
xb2 b1 b2 vtdc vss tdc_cell
xb3 b2 b3 vtdc vss tdc_cell
xb4 b3 b4 vtdc vss tdc_cell
xb5 b4 b5 vtdc vss tdc_cell
xb6 b5 b6 vtdc vss tdc_cell
xb7 b6 b7 vtdc vss tdc_cell
xb8 b7 b8 vtdc vss tdc_cell

* sampling clock
xclk1 ref clk_b vdd vss tdc_inverter wn=0.84 wp=1.68   $ light load on the reference wire
xclk2 clk_b clk vdd vss tdc_inverter wn=3 wp=6       $ eight samplers and their wire in about 40 ps
cw_clk clk vss 8f   $ clock spine along the eight samplers

* bits: even cells of chain b and odd cells of chain a follow start
xbit0 clk b0 a0 q0 vdd vss tdc_bit
xbit1 clk a1 b1 q1 vdd vss tdc_bit
xbit2 clk b2 a2 q2 vdd vss tdc_bit
xbit3 clk a3 b3 q3 vdd vss tdc_bit
xbit4 clk b4 a4 q4 vdd vss tdc_bit
xbit5 clk a5 b5 q5 vdd vss tdc_bit
xbit6 clk b6 a6 q6 vdd vss tdc_bit
xbit7 clk a7 b7 q7 vdd vss tdc_bit

.ends
