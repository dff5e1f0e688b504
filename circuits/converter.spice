.subckt converter ref en0 en1 en2 en3 vtdc vdd vss

* reference clocks
xrefbuf ref vss vss vdd vdd refr sky130_fd_sc_hd__clkbuf_2
xrefinv refr vss vss vdd vdd reff sky130_fd_sc_hd__clkinv_2
cwref refr vss 10f

* enable retiming
* en0 and en1 are taken by their own toggle flops on the falling edge, so those flops are the
* retiming stage. en2 and en3 wait half a period for the next rising edge.
xret2 reff en2 vss vss vdd vdd ren2 sky130_fd_sc_hd__dfxtp_1
xret3 reff en3 vss vss vdd vdd ren3 sky130_fd_sc_hd__dfxtp_1

* pair a toggles
xaxf qaf en0 vss vss vdd vdd daf sky130_fd_sc_hd__xor2_1
xaff reff daf vss vss vdd vdd qaf sky130_fd_sc_hd__dfxtp_1
xaxr qar ren2 vss vss vdd vdd dar sky130_fd_sc_hd__xor2_1
xafr refr dar vss vss vdd vdd qar sky130_fd_sc_hd__dfxtp_1

* pair b toggles
xbxf qbf en1 vss vss vdd vdd dbf sky130_fd_sc_hd__xor2_1
xbff reff dbf vss vss vdd vdd qbf sky130_fd_sc_hd__dfxtp_1
xbxr qbr ren3 vss vss vdd vdd dbr sky130_fd_sc_hd__xor2_1
xbfr refr dbr vss vss vdd vdd qbr sky130_fd_sc_hd__dfxtp_1

* pair states and event delays
* the delay sits after the state flops, so a skipped event never reaches the switches and an
* enable is never read while its own event is under way
xas qar qaf vss vss vdd vdd sa0 sky130_fd_sc_hd__xor2_1
xad1 sa0 vss vss vdd vdd sa1 sky130_fd_sc_hd__dlygate4sd1_1
xad2 sa1 vss vss vdd vdd sa sky130_fd_sc_hd__buf_2
xai sa vss vss vdd vdd san sky130_fd_sc_hd__inv_2
xbs qbr qbf vss vss vdd vdd sb0 sky130_fd_sc_hd__xor2_1
xbd1 sb0 vss vss vdd vdd sb1 sky130_fd_sc_hd__dlygate4sd3_1
xbd2 sb1 vss vss vdd vdd sb2 sky130_fd_sc_hd__dlygate4sd3_1
xbd3 sb2 vss vss vdd vdd sb sky130_fd_sc_hd__buf_2
xbi sb vss vss vdd vdd sbn sky130_fd_sc_hd__inv_2
cwsa sa vss 20f
cwsan san vss 20f
cwsb sb vss 20f
cwsbn sbn vss 20f

* module a1, delivers while sa is high
* each gate is fed back through a buffer to the other nand, so a switch turns on only after
* the other one has turned off
xa1nd sa a1gcs vss vss vdd vdd a1gdn sky130_fd_sc_hd__nand2_1
xa1dd a1gdn vss vss vdd vdd a1gd sky130_fd_sc_hd__buf_4
xa1sd a1gd vss vss vdd vdd a1gds sky130_fd_sc_hd__buf_1
xa1nc san a1gds vss vss vdd vdd a1gcn sky130_fd_sc_hd__nand2_1
xa1dc a1gcn vss vss vdd vdd a1gc sky130_fd_sc_hd__buf_4
xa1sc a1gc vss vss vdd vdd a1gcs sky130_fd_sc_hd__buf_1
* charge switch of about 100 ohm at full drive, so 2 pF settles well inside the shortest 3.7 ns phase
xa1pc a1top a1gc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* deliver switch: wider because its gate drive falls to vtdc, 0.86 V at the low end. its own
* n-well rides on the flying node, which is never below vtdc, so there is no body effect.
xa1pd a1top a1gd vtdc a1top sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 2 pF flying capacitor: one event moves 304 pF by at most 6 mV at 0.5 vdd
xa1c a1top vss sky130_fd_pr__cap_mim_m3_1 w=31 l=32

* module a2, delivers while sa is low
xa2nd san a2gcs vss vss vdd vdd a2gdn sky130_fd_sc_hd__nand2_1
xa2dd a2gdn vss vss vdd vdd a2gd sky130_fd_sc_hd__buf_4
xa2sd a2gd vss vss vdd vdd a2gds sky130_fd_sc_hd__buf_1
xa2nc sa a2gds vss vss vdd vdd a2gcn sky130_fd_sc_hd__nand2_1
xa2dc a2gcn vss vss vdd vdd a2gc sky130_fd_sc_hd__buf_4
xa2sc a2gc vss vss vdd vdd a2gcs sky130_fd_sc_hd__buf_1
xa2pc a2top a2gc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa2pd a2top a2gd vtdc a2top sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xa2c a2top vss sky130_fd_pr__cap_mim_m3_1 w=31 l=32

* module b1, delivers while sb is high
xb1nd sb b1gcs vss vss vdd vdd b1gdn sky130_fd_sc_hd__nand2_1
xb1dd b1gdn vss vss vdd vdd b1gd sky130_fd_sc_hd__buf_4
xb1sd b1gd vss vss vdd vdd b1gds sky130_fd_sc_hd__buf_1
xb1nc sbn b1gds vss vss vdd vdd b1gcn sky130_fd_sc_hd__nand2_1
xb1dc b1gcn vss vss vdd vdd b1gc sky130_fd_sc_hd__buf_4
xb1sc b1gc vss vss vdd vdd b1gcs sky130_fd_sc_hd__buf_1
xb1pc b1top b1gc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb1pd b1top b1gd vtdc b1top sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb1c b1top vss sky130_fd_pr__cap_mim_m3_1 w=31 l=32

* module b2, delivers while sb is low
xb2nd sbn b2gcs vss vss vdd vdd b2gdn sky130_fd_sc_hd__nand2_1
xb2dd b2gdn vss vss vdd vdd b2gd sky130_fd_sc_hd__buf_4
xb2sd b2gd vss vss vdd vdd b2gds sky130_fd_sc_hd__buf_1
xb2nc sb b2gds vss vss vdd vdd b2gcn sky130_fd_sc_hd__nand2_1
xb2dc b2gcn vss vss vdd vdd b2gc sky130_fd_sc_hd__buf_4
xb2sc b2gc vss vss vdd vdd b2gcs sky130_fd_sc_hd__buf_1
xb2pc b2top b2gc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb2pd b2top b2gd vtdc b2top sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb2c b2top vss sky130_fd_pr__cap_mim_m3_1 w=31 l=32

* decoupling
* drawn as stacked mim over mos, simulated as 300 pF of cap_mim_m3_1 alone
xdecap vtdc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165

* bleed of about 60 kohm, which holds vtdc under 0.5 vdd at density 1/16 when the tdc load is light
xbleed vtdc vss vss sky130_fd_pr__res_high_po_0p35 l=59

.ends converter
