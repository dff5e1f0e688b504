* clock_buffer

.subckt clock_buffer in out vdd vss

* input stage
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18   $ fanout of six, small to keep the ring node light
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08   $ 2.5 times the nmos for equal edges

* output stage
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 55 ps edges (20 to 80%) into four sampler clocks and 80 fF
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 2.5 times the nmos

.ends clock_buffer
