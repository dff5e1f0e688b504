* the counter on taps 0 and 4 and its input copies on the other taps, for the tap edges at the preset code
xcounter tap0 tap4 ref ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 vdd 0 counter
cw_ca0 ca0 0 40f
cw_ca1 ca1 0 40f
cw_ca2 ca2 0 40f
cw_ca3 ca3 0 40f
cw_ca4 ca4 0 40f
cw_cb0 cb0 0 40f
cw_cb1 cb1 0 40f
cw_cb2 cb2 0 40f
cw_cb3 cb3 0 40f
cw_cb4 cb4 0 40f

xtap_load1 tap1 vdd 0 counter_tap_load
xtap_load2 tap2 vdd 0 counter_tap_load
xtap_load3 tap3 vdd 0 counter_tap_load
xtap_load5 tap5 vdd 0 counter_tap_load
xtap_load6 tap6 vdd 0 counter_tap_load
xtap_load7 tap7 vdd 0 counter_tap_load
