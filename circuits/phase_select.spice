.subckt phase_select_inverter a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt phase_select_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ stacked, so twice the inverter nmos
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ parallel, as the inverter pmos
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

* one input: the gate turns on two inverters after sel rises and off at once when it falls
.subckt phase_select_leg tap sel common vdd vss
xsel_b sel sel_b vdd vss phase_select_inverter                 $ minimum size, select moves only while ref is high
xsel_late sel_b sel_late vdd vss phase_select_inverter
xenable sel sel_late enable_b vdd vss phase_select_nand2
xenable_n enable_b enable vdd vss phase_select_inverter
xpassn tap enable common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ about 2 kOhm with the pmos into the common node
xpassp tap enable_b common vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends

.subckt phase_select tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ref out vdd vss

* input legs
xleg0 tap0 sel0 common vdd vss phase_select_leg
xleg1 tap1 sel1 common vdd vss phase_select_leg
xleg2 tap2 sel2 common vdd vss phase_select_leg
xleg3 tap3 sel3 common vdd vss phase_select_leg
xleg4 tap4 sel4 common vdd vss phase_select_leg
xleg5 tap5 sel5 common vdd vss phase_select_leg
xleg6 tap6 sel6 common vdd vss phase_select_leg
xleg7 tap7 sel7 common vdd vss phase_select_leg
cw_common common vss 4f   $ common node wire past eight legs

* common node restore
xrestore common phase_b vdd vss phase_select_inverter wn=0.84 wp=1.68   $ sharpens the pass-gate edge for the output gate

* closing delay
* The gate closes a few hundred ps after ref rises, so the falling front it makes reaches the
* first tdc cell only after the samplers have decided, and well before the select can move.
xref1 ref ref_b vdd vss phase_select_inverter     $ minimum, a light load on the reference wire
xref2 ref_b ref_1 vdd vss phase_select_inverter
xdelay1 ref_1 ref_2 vdd vss phase_select_inverter l=0.5    $ long channel for delay
xdelay2 ref_2 ref_late vdd vss phase_select_inverter l=0.5

* output gate: out = common and not ref_late
xnorpa mid ref_late vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3   $ stacked pmos, four times the nmos
xnorpb out phase_b mid vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xnorna out ref_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnornb out phase_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends
