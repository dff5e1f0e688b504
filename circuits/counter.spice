.subckt counter tap0 tap4 ref ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 vdd vss

* count_a and count_b are plain binary, modulo 32. each is one plus the number of tap0 rising
* edges before its retiming edge, the tap0 (count_a) or tap4 (count_b) rising edge on which the
* first retiming flop takes the reference.

* the counter clock runs one buffer behind tap0, so the count changes just after sample a is
* taken and about half a cycle before sample b. every bit of a sample comes from the same count.

* clocks
xclka tap0 vss vss vdd vdd clka sky130_fd_sc_hd__clkbuf_1
xclkb tap4 vss vss vdd vdd clkb sky130_fd_sc_hd__clkbuf_1
xclkd clka vss vss vdd vdd clkd sky130_fd_sc_hd__clkbuf_1
xclkc clkd vss vss vdd vdd clkc sky130_fd_sc_hd__clkbuf_4
xrefi ref vss vss vdd vdd refi sky130_fd_sc_hd__buf_1
cwclkc clkc vss 15f

* reference retiming
xra1 clka refi vss vss vdd vdd ra1 sky130_fd_sc_hd__dfxtp_1
xra2 clka ra1 vss vss vdd vdd ra2 sky130_fd_sc_hd__dfxtp_1
xrb1 clkb refi vss vss vdd vdd rb1 sky130_fd_sc_hd__dfxtp_1
xrb2 clkb rb1 vss vss vdd vdd rb2 sky130_fd_sc_hd__dfxtp_1
xsclka ra2 vss vss vdd vdd sclka sky130_fd_sc_hd__clkbuf_2
xsclkb rb2 vss vss vdd vdd sclkb sky130_fd_sc_hd__clkbuf_2
cwsclka sclka vss 10f
cwsclkb sclkb vss 10f

* count
* the carries into bits 2 to 4 are registered one cycle ahead, so no path is longer than one
* gate between flops. they line up with the count within four cycles of power-up.
xq0 clkc q0n vss vss vdd vdd q0 q0n sky130_fd_sc_hd__dfxbp_1
xd1 q1 q0 vss vss vdd vdd d1 sky130_fd_sc_hd__xor2_1
xq1 clkc d1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xn2 q0 q1 vss vss vdd vdd n2 sky130_fd_sc_hd__and2b_1
xe2 clkc n2 vss vss vdd vdd e2 sky130_fd_sc_hd__dfxtp_1
xd2 q2 e2 vss vss vdd vdd d2 sky130_fd_sc_hd__xor2_1
xq2 clkc d2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xn3 q0 q1 q2 vss vss vdd vdd n3 sky130_fd_sc_hd__and3b_1
xe3 clkc n3 vss vss vdd vdd e3 sky130_fd_sc_hd__dfxtp_1
xd3 q3 e3 vss vss vdd vdd d3 sky130_fd_sc_hd__xor2_1
xq3 clkc d3 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xn4 q0 q1 q2 q3 vss vss vdd vdd n4 sky130_fd_sc_hd__and4b_1
xe4 clkc n4 vss vss vdd vdd e4 sky130_fd_sc_hd__dfxtp_1
xd4 q4 e4 vss vss vdd vdd d4 sky130_fd_sc_hd__xor2_1
xq4 clkc d4 vss vss vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
cwq0 q0 vss 5f
cwq1 q1 vss 5f
cwq2 q2 vss 5f
cwq3 q3 vss 5f
cwq4 q4 vss 5f

* samples
xca0 sclka q0 vss vss vdd vdd ca0 sky130_fd_sc_hd__dfxtp_1
xca1 sclka q1 vss vss vdd vdd ca1 sky130_fd_sc_hd__dfxtp_1
xca2 sclka q2 vss vss vdd vdd ca2 sky130_fd_sc_hd__dfxtp_1
xca3 sclka q3 vss vss vdd vdd ca3 sky130_fd_sc_hd__dfxtp_1
xca4 sclka q4 vss vss vdd vdd ca4 sky130_fd_sc_hd__dfxtp_1
xcb0 sclkb q0 vss vss vdd vdd cb0 sky130_fd_sc_hd__dfxtp_1
xcb1 sclkb q1 vss vss vdd vdd cb1 sky130_fd_sc_hd__dfxtp_1
xcb2 sclkb q2 vss vss vdd vdd cb2 sky130_fd_sc_hd__dfxtp_1
xcb3 sclkb q3 vss vss vdd vdd cb3 sky130_fd_sc_hd__dfxtp_1
xcb4 sclkb q4 vss vss vdd vdd cb4 sky130_fd_sc_hd__dfxtp_1

.ends counter
