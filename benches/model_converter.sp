* converter with its enables from kit buffers and a tdc-like load behind a sense source
* the deck that includes this sets num, the skip density in sixteenths, and vinit

vdd vdd 0 {vdd}

vref ref_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rref ref_source ref_pad 50
xrefn1 ref_b ref_pad 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp1 ref_b ref_pad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn2 ref ref_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp2 ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ref ref 0 30f

* skip pattern, first-order sigma-delta of num/16 over the four enables of each period,
* changing 1 ns after the rising reference edge as the logic's flops do
.func slot(i) {4*floor((time - 3.1n)/10n) + i}
.func bit(i) {floor((slot(i) + 1)*num/16) - floor(slot(i)*num/16)}
ben0 pattern0 0 v={vdd*bit(0)}
ben1 pattern1 0 v={vdd*bit(1)}
ben2 pattern2 0 v={vdd*bit(2)}
ben3 pattern3 0 v={vdd*bit(3)}
rpattern0 pattern0 edge0 1k
rpattern1 pattern1 edge1 1k
rpattern2 pattern2 edge2 1k
rpattern3 pattern3 edge3 1k
cpattern0 edge0 0 20f
cpattern1 edge1 0 20f
cpattern2 edge2 0 20f
cpattern3 edge3 0 20f
xen0 edge0 0 0 vdd vdd en0 sky130_fd_sc_hd__buf_2
xen1 edge1 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_2
xen2 edge2 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_2
xen3 edge3 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_2
cw_en0 en0 0 40f
cw_en1 en1 0 40f
cw_en2 en2 0 40f
cw_en3 en3 0 40f

xconverter ref en0 en1 en2 en3 vtdc vdd 0 converter
cw_vtdc vtdc 0 10f

* tdc-like load: about 20 kohm of kit poly and four kit inverters toggling at 625 MHz while
* ref is low. its current is sensed, so the fit does not depend on its value.
vload vtdc load 0
xload_res load 0 0 sky130_fd_pr__res_high_po_0p35 l=19
vtoggle toggle_source 0 pulse(0 {vdd} 0 50p 50p 750p 1.6n)
xtoggle ref toggle_source 0 0 vdd vdd toggle sky130_fd_sc_hd__nor2_1
xchain1 toggle 0 0 load load chain1 sky130_fd_sc_hd__inv_1
xchain2 chain1 0 0 load load chain2 sky130_fd_sc_hd__inv_1
xchain3 chain2 0 0 load load chain3 sky130_fd_sc_hd__inv_1
xchain4 chain3 0 0 load load chain4 sky130_fd_sc_hd__inv_1

.ic v(vtdc)={vinit}
