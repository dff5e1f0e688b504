.subckt converter ref en0 en1 en2 en3 vtdc vdd vss

* reference clocks
* refr and reff clock every flop and latch in both senses, so no flop has a clock inverter of
* its own. each drives twelve clocked inverters, six transmission gates and the wire.
xrefi ref refn vdd vss converter_inverter wn=0.52 wp=0.79
xrefr refn refr vdd vss converter_inverter wn=1 wp=2
xreff refr reff vdd vss converter_inverter wn=1 wp=2
cwref refr vss 10f

* enable retiming
* en0 and en1 are taken by their own toggle flops on the falling edge, so those flops are the
* retiming stage. en2 and en3 are held by latches that close on the falling edge and stay shut
* until the next rising edge has clocked the toggles, which is all that a falling-edge flop
* would add in front of a rising-edge toggle.
xret2 en2 refr reff ren2 ren2n vdd vss converter_latch
xret3 en3 refr reff ren3 ren3n vdd vss converter_latch
xen0 en0 en0n vdd vss converter_inverter
xen1 en1 en1n vdd vss converter_inverter

* pair a toggles
xamf qafn qaf en0 en0n daf vdd vss converter_mux
xaff daf reff refr qaf qafn vdd vss converter_flop
xamr qarn qar ren2 ren2n dar vdd vss converter_mux
xafr dar refr reff qar qarn vdd vss converter_flop

* pair b toggles
xbmf qbfn qbf en1 en1n dbf vdd vss converter_mux
xbff dbf reff refr qbf qbfn vdd vss converter_flop
xbmr qbrn qbr ren3 ren3n dbr vdd vss converter_mux
xbfr dbr refr reff qbr qbrn vdd vss converter_flop

* pair states and event delays
* the delay sits after the state flops, so a skipped event never reaches the switches and an
* enable is never read while its own event is under way. pair a takes only the gate delays,
* about 1.3 ns to the deliver switch. pair b adds a poly resistor into a mim capacitor, which
* spreads less over the corners than more gates would.
xas qafn qaf qar qarn sa0 vdd vss converter_mux
xad1 sa0 sad1 vdd vss converter_inverter
xad2 sad1 sa vdd vss converter_inverter wn=0.64 wp=1.28
xai sa san vdd vss converter_inverter wn=0.64 wp=1.28
xbs qbfn qbf qbr qbrn sb0 vdd vss converter_mux
xbd1 sb0 sbd1 vdd vss converter_inverter
xbdr sbd1 sbd2 vss sky130_fd_pr__res_high_po_0p35 l=16
xbdc sbd2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xbd2 sbd2 sb vdd vss converter_inverter wn=0.64 wp=1.28
xbi sb sbn vdd vss converter_inverter wn=0.64 wp=1.28
cwsa sa vss 20f
cwsan san vss 20f
cwsb sb vss 20f
cwsbn sbn vss 20f

* switch drive
* each gate is fed back through an inverter with a high threshold (narrow nfet, wide pfet) to
* the nor of the other gate, so a switch turns on only after the other one is fully off. the
* series pfets of the nor make the turn-on edge slow and the turn-off edge fast. the drivers
* move a switch gate of 30 to 45 fF in about 100 ps.

* module a1, delivers while sa is high
xa1nd san a1gcn a1xd vdd vss converter_nor
xa1dd a1xd a1gd vdd vss converter_inverter wn=1.5 wp=3
xa1fd a1gd a1gdn vdd vss converter_inverter wn=0.64 wp=1.68
xa1nc sa a1gdn a1xc vdd vss converter_nor
xa1dc a1xc a1gc vdd vss converter_inverter wn=1.5 wp=3
xa1fc a1gc a1gcn vdd vss converter_inverter wn=0.64 wp=1.68

* module a2, delivers while sa is low
xa2nd sa a2gcn a2xd vdd vss converter_nor
xa2dd a2xd a2gd vdd vss converter_inverter wn=1.5 wp=3
xa2fd a2gd a2gdn vdd vss converter_inverter wn=0.64 wp=1.68
xa2nc san a2gdn a2xc vdd vss converter_nor
xa2dc a2xc a2gc vdd vss converter_inverter wn=1.5 wp=3
xa2fc a2gc a2gcn vdd vss converter_inverter wn=0.64 wp=1.68

* module b1, delivers while sb is high
xb1nd sbn b1gcn b1xd vdd vss converter_nor
xb1dd b1xd b1gd vdd vss converter_inverter wn=1.5 wp=3
xb1fd b1gd b1gdn vdd vss converter_inverter wn=0.64 wp=1.68
xb1nc sb b1gdn b1xc vdd vss converter_nor
xb1dc b1xc b1gc vdd vss converter_inverter wn=1.5 wp=3
xb1fc b1gc b1gcn vdd vss converter_inverter wn=0.64 wp=1.68

* module b2, delivers while sb is low
xb2nd sb b2gcn b2xd vdd vss converter_nor
xb2dd b2xd b2gd vdd vss converter_inverter wn=1.5 wp=3
xb2fd b2gd b2gdn vdd vss converter_inverter wn=0.64 wp=1.68
xb2nc sbn b2gdn b2xc vdd vss converter_nor
xb2dc b2xc b2gc vdd vss converter_inverter wn=1.5 wp=3
xb2fc b2gc b2gcn vdd vss converter_inverter wn=0.64 wp=1.68

* power switches
* charge switch of about 100 ohm at full drive, so 2 pF settles well inside the shortest 3.7 ns phase.
* the deliver switch is wider because its gate drive falls to vtdc, 0.86 V at the low end. its own
* n-well rides on the flying node, which is never below vtdc, so there is no body effect.
* each 2 pF flying capacitor moves 304 pF by at most 6 mV at 0.5 vdd
xa1pc a1top a1gc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa1pd a1top a1gd vtdc a1top sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xa1c a1top vss sky130_fd_pr__cap_mim_m3_1 w=31 l=32
xa2pc a2top a2gc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa2pd a2top a2gd vtdc a2top sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xa2c a2top vss sky130_fd_pr__cap_mim_m3_1 w=31 l=32
xb1pc b1top b1gc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb1pd b1top b1gd vtdc b1top sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb1c b1top vss sky130_fd_pr__cap_mim_m3_1 w=31 l=32
xb2pc b2top b2gc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb2pd b2top b2gd vtdc b2top sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb2c b2top vss sky130_fd_pr__cap_mim_m3_1 w=31 l=32
* decoupling
* drawn as stacked mim over mos, simulated as 300 pF of cap_mim_m3_1 alone
xdecap vtdc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165

* bleed of about 60 kohm, which holds vtdc under 0.5 vdd at density 1/16 when the tdc load is light
xbleed vtdc vss vss sky130_fd_pr__res_high_po_0p35 l=59

.ends converter

.subckt converter_inverter in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn + 0.58} ps={2*wn + 0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp + 0.58} ps={2*wp + 0.58}
.ends converter_inverter

* clocked inverter, the master input of a flop and the hold of each flop node. it stands in for a
* weak keeper, which two pass gates in series could not overpower at ff.
.subckt converter_hold in out en enb vdd vss
xp1 pin in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 out enb pin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 out en nin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 nin in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends converter_hold

* transmission gate, on while gn is high and gp low
.subckt converter_gate a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* doubled to pass a rising edge as fast as the nfet passes a falling one
xp a gp b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends converter_gate

* out follows high while select is high, else low
.subckt converter_mux high low select selectn out vdd vss
xhigh high out select selectn vdd vss converter_gate
xlow low out selectn select vdd vss converter_gate
.ends converter_mux

.subckt converter_nor a b y vdd vss
* series pfets four times the nfets, which still leaves the rising output the slower one
xpa s a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends converter_nor

* dynamic latch, open while ck is high. q only drives gates and is left floating while ref is
* low, which saves the eight devices that the flop masters need.
.subckt converter_latch d ck ckb q qn vdd vss
xpass d q ck ckb vdd vss converter_gate
xinv q qn vdd vss converter_inverter
.ends converter_latch

* static master-slave flop, rising edge of ck. the master takes d on a clocked inverter, so d sees
* only gates. a pass gate there shared the master's old level with the held slave node through the
* toggle mux each time the master opened (down to 1.2 V of 1.89 V at ff and -40 C), which could flip
* the flop back. q is the slave node and qn the strong output, which an enabled toggle reads.
.subckt converter_flop d ck ckb q qn vdd vss
xmin d m ckb ck vdd vss converter_hold
* drives the slave node and its loads while the slave is open
xminv m mn vdd vss converter_inverter wn=0.64 wp=1.28
xmhold mn m ck ckb vdd vss converter_hold
xspass mn q ck ckb vdd vss converter_gate
* qn drives two transmission gates and a select pair
xsinv q qn vdd vss converter_inverter wn=0.64 wp=1.28
xshold qn q ckb ck vdd vss converter_hold
.ends converter_flop
