.subckt counter tap0 tap4 ref ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 vdd vss

* count_a and count_b are plain binary, modulo 32. each is one plus the number of tap0 rising
* edges before its retiming edge, the tap0 (count_a) or tap4 (count_b) rising edge on which the
* first retiming flop takes the reference.

* the count is a ripple counter, so both samples are taken just before a tap0 edge reaches the
* count, when every bit has had most of a period to settle. sample b is therefore moved from
* its second tap4 edge to the tap0 edge that follows, which holds the same count and costs
* half a tap period of latency. count_b can then settle up to two and a half tap periods after
* the reference edge, 10.4 ns at 247 MHz, and by the same count no later than about 9.5 ns when
* its retiming edge lies at least a quarter period from the reference edge, the case the
* logic uses it in.

* tap inputs
* the first inverter is the only load on each tap and has the input size of a kit clkbuf_1.
* counter_tap_load copies it onto the other six taps.
xina tap0 clkai vdd vss counter_inverter wn=0.52 wp=0.79
xinb tap4 clkbi vdd vss counter_inverter wn=0.52 wp=0.79
* three flop clocks on clka, two on clkb
xbufa clkai clka vdd vss counter_inverter wn=0.84 wp=1.68
xbufb clkbi clkb vdd vss counter_inverter wn=0.64 wp=1.28

* count clock
* taken from clkai through three stages against one for clka and two more behind each sample
* flop, so the first two stages are long to let the sample flops close before bit 0 changes
xdel1 clkai clkd1 vdd vss counter_inverter wn=0.42 wp=0.84 l=0.3
xdel2 clkd1 clkd2 vdd vss counter_inverter wn=0.42 wp=0.84 l=0.3
xdel3 clkd2 clkc vdd vss counter_inverter wn=0.84 wp=1.68
cwclkc clkc vss 15f

* reference retiming
xra1 ref clka ra1 vdd vss counter_tspc
xra2 ra1 clka ra2 vdd vss counter_tspc
xrb1 ref clkb rb1 vdd vss counter_tspc
xrb2 rb1 clkb rb2 vdd vss counter_tspc
xrb3 rb2 clka rb3 vdd vss counter_tspc

* sample clocks, five flop clock inputs each
xsca1 ra2 sclkan vdd vss counter_inverter wn=0.42 wp=0.84
xsca2 sclkan sclka vdd vss counter_inverter wn=1.26 wp=2.52
xscb rb3 sclkb vdd vss counter_inverter wn=1.26 wp=2.52
cwsclka sclka vss 10f
cwsclkb sclkb vss 10f

* count
* toggling flops that hold each bit inverted (cn0 to cn4). every flop clocks on the rise of
* the bit below, which is the carry out of that bit.
xq0 cn0 clkc cn0 vdd vss counter_tspc wm=1 wn=1 wp=2
xq1 cn1 cn0 cn1 vdd vss counter_tspc wm=1 wn=1 wp=2
xq2 cn2 cn1 cn2 vdd vss counter_tspc wm=1 wn=1 wp=2
xq3 cn3 cn2 cn3 vdd vss counter_tspc wm=1 wn=1 wp=2
xq4 cn4 cn3 cn4 vdd vss counter_tspc wm=1 wn=1 wp=2
cwq0 cn0 vss 5f
cwq1 cn1 vss 5f
cwq2 cn2 vss 5f
cwq3 cn3 vss 5f
cwq4 cn4 vss 5f

* samples, inverting back to the plain count
xca0 cn0 sclka ca0 vdd vss counter_tspc
xca1 cn1 sclka ca1 vdd vss counter_tspc
xca2 cn2 sclka ca2 vdd vss counter_tspc
xca3 cn3 sclka ca3 vdd vss counter_tspc
xca4 cn4 sclka ca4 vdd vss counter_tspc
xcb0 cn0 sclkb cb0 vdd vss counter_tspc
xcb1 cn1 sclkb cb1 vdd vss counter_tspc
xcb2 cn2 sclkb cb2 vdd vss counter_tspc
xcb3 cn3 sclkb cb3 vdd vss counter_tspc
xcb4 cn4 sclkb cb4 vdd vss counter_tspc

.ends counter

.subckt counter_tap_load tap vdd vss
xin tap dummy vdd vss counter_inverter wn=0.52 wp=0.79
.ends counter_tap_load

.subckt counter_inverter in out vdd vss wn=0.42 wp=0.84 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn + 0.58} ps={2*wn + 0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp + 0.58} ps={2*wp + 0.58}
.ends counter_inverter

* true single-phase clock flip-flop, rising edge, output qn is the inverse of d before the edge.
* qn is only held by its charge while clk is low, which lasts at most 32 ns (bit 4 at 247 MHz).
.subckt counter_tspc d clk qn vdd vss wm=0.64 wn=0.42 wp=0.84

* input stage, follows d while clk is low
* the two series pfets are doubled to match the single nfet
xp1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharged stage, evaluates while clk is high
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
* series pair sized to discharge y within the hold time of the input stage
xn2 y x s2 vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 ad={0.29*wm} as={0.29*wm} pd={2*wm + 0.58} ps={2*wm + 0.58}
xn3 s2 clk vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 ad={0.29*wm} as={0.29*wm} pd={2*wm + 0.58} ps={2*wm + 0.58}

* output stage, wider in the count, where qn clocks the next bit and sets the ripple delay
xp4 qn y vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp + 0.58} ps={2*wp + 0.58}
xn4 qn clk s3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn + 0.58} ps={2*wn + 0.58}
xn5 s3 y vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn + 0.58} ps={2*wn + 0.58}

.ends counter_tspc
