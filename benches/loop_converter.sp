* converter on a held vtdc at one skip density, for the current it delivers

vblocks vdd 0 {vdd}
vconverter vtdc 0 {vtdc_level}
vref ref_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rref ref_source ref_pad 50
xreference ref_pad ref vdd 0 reference_buffer

* skip pattern: first-order sigma-delta of num/16 over the four enables of each period, changing
* 0.7 ns after the rising reference edge as the logic's outputs do, through kit buffers
.func slot(i) {4*floor((time - 2.7n)/10n) + i}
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
