* clock_buffer

.subckt clock_buffer in out vdd vss

* input stage
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98   $ four times the first cut, whose mismatch on the slow ring edge moved a phase by up to 10 ps
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58   $ 2.5 times the nmos for equal edges

* output stage
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 55 ps edges (20 to 80%) into four sampler clocks and 80 fF
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 2.5 times the nmos

.ends clock_buffer
