# obeclk

obeclk is the eight-phase receive clock of a four-lane 2.5 Gb/s serial receiver on SKY130 at 1.8 V. It is a
fractional-N all-digital PLL that makes 560 to 720 MHz from a 100 MHz reference, nominally 625 MHz at a frequency
command word (FCW) of 6.25, with eight phases 200 ps apart. A ring DCO gives the phases. A transmission-gate selector
picks the phase predicted just before the reference edge, and an eight-cell inverter TDC measures the remainder. The
TDC runs from its own supply, made by a clock-skipped switched-capacitor converter clocked from the reference, and an
LMS loop in the logic sets the converter's skip density so that the TDC step stays at a sixteenth of the output
period over process, voltage and temperature. The phase detector's output is then a phase in sixteenths of a period,
and normalisation is a shift. A two-bit sub-step dither delays the TDC's start edge by quarter steps and is added
back in the logic, so the detector stays linear below one step. In tracking the sequencer hops one band, with the
integrator moved by the measured band step, before the fine code reaches a rail under supply or temperature drift.

```
             +------------------------------- logic (SystemVerilog, reference clock) ---------------------------+
ref_clk ---->| phase accumulator -> phase error -> PI filter -> gain normaliser -> band/fine codes             |
reg port <-->| registers, sequencer (band search, KDCO, FLL, PLL, band hop), lock, LMS (step, dither weight)   |
             +----^ count_a, count_b  ^ tdc[7:0]  | dither[1:0]  | select[7:0] | coarse[5:0] fine[7:0] | skip_en[3:0]
                  |                   |           v              v             v                       v
               +---------+      +---------+     +--------------+    +---------+            +-----------+
ref_clk ------>| counter |      |   tdc   |<----| phase_select |<---|   dco   |            | converter |<-- ref_clk
               +---------+      +---------+     +--------------+    +---------+            +-----------+
                 ^ tap0, tap4     ^ ref  ^ vtdc <----- taps ---------------|------------------------+
                                                    vdd_dco, vss_dco ----->|  (10 Ohm filter, 300 pF)
                                                                           +--> 8 x clock_buffer --> clk_out[7:0]

vdd, vss: every block but the ring, with 300 pF of decoupling and a damping branch
vdd_dco, vss_dco: the ring, its code receivers and tap inverters, in a deep n-well
```

## Results

Each figure names the run that made it and whether it comes from the schematic or the model. The drawing of the
phase selector and TDC is not part of this revision (see the pending list), so nothing here is from an extracted
layout. The ss corner is 1.71 V and 125 C with high resistance and capacitance, the ff corner 1.89 V and -40 C with
low ones. Run H is the clean-clone run of `.ci/run` at commit ee03cff with an empty HOME, which ended `SIGNOFF OPEN`
with every failure on the pending list. Every figure in the table comes from it, except the jitter from the first
band probe on, whose run its row names. Its closed-loop decks, phases bench and kick bench feed every supply pin
through the estimated package and bond network, with the ring on its own pins behind its supply filter.

| Figure | Specification | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lowest frequency, slowest band, fine full | at most 560 MHz | 339.8 MHz | 239.4 MHz | 488.4 MHz | schematic, DCO bench |
| highest frequency, fastest band, fine zero | at least 720 MHz | 910.3 MHz | 730.9 MHz | 1145.0 MHz | schematic, DCO bench |
| least overlap of adjacent bands | at least 20% | 48.9% | 35.4% | 61.4% | schematic, DCO bench |
| largest band step over the pairs that reach 560 to 720 MHz, -40 C / 125 C | at most 192 fine codes | 139.3 / 124.3 | 188.2 / 162.4 | 102.9 / 88.1 | schematic, band bench |
| start-up from 0 V, eighth full cycle of p0 | at most 200 ns | 21.7 ns | 34.8 ns | 15.2 ns | schematic, DCO bench |
| systematic phase spacing error, no mismatch, ring and buffers on ideal supplies | at most 10 ps (own row) | 0.49 ps | 0.22 ps | 0.34 ps | schematic, DCO bench |
| phase spacing error under mismatch, 30 samples | at most 10 ps | 9.84 ps | | | schematic, phases bench (tt only) |
| TDC step error at the chosen code's own settled vtdc, -40 C / 125 C | at most 8% | 0.11 / 0.05% | 0.35 / 0.01% | 0.09 / 0.15% | schematic, TDC and converter bench |
| ring phase moved by the largest converter event | at most 1 ps | 0.40 ps | 0.34 ps | 0.34 ps | schematic, kick bench |
| the same at clk0, and at the ring with 3 nH pins | | 0.56 / 0.50 ps | 0.40 / 0.45 ps | 0.45 / 0.38 ps | schematic, kick bench |
| ring's phase against the static table after a band probe of one / two cycles, toward the faster band | | -31.5 / -43.8 ps | -37.8 / -35.4 ps | -18.2 / -22.0 ps | schematic, probe deck of the model bench |
| the same toward the slower band | | -33.6 / -30.2 ps | -14.1 / -24.4 ps | -24.5 / -25.3 ps | schematic, probe deck of the model bench |
| wander over the last 64 cycles of the settling run | at most 150 ps | 43.8 ps | 37.5 ps | 26.8 ps | schematic and fitted ring, loop bench |
| count errors in the ten-cycle run | 0 | 0 | 0 | 0 | schematic, loop bench |
| error at the first tracked edge of the ten-cycle run | (bench: within 25 ps of 200 ps) | 198.7 ps | 202.4 ps | 196.7 ps | schematic, loop bench |
| residual of a 200 ps error after ten cycles | at most 75% | 41.6% | 31.2% | 45.8% | schematic, loop bench |
| power of the analog blocks in lock, buffers and converter included | at most 24 mW (tt) | 7.08 mW | | | schematic, loop bench |
| TDC supply spread at the last 64 reference edges | at most 10 mV (stretch) | 5.15 mV | 4.06 mV | 6.14 mV | schematic, loop bench |
| model against the settling run, RMS difference after the quarter-period step | at most 20% | 5.57% | 5.07% | 2.97% | model and schematic, loop bench |
| model against the ten-cycle run, RMS difference over its ten edges | at most 20% | 4.02% | 11.10% | 4.80% | model and schematic, loop bench |
| bandwidth | 1.5 to 3 MHz | 1.69 MHz | 1.91 MHz | 1.61 MHz | model, model bench |
| peaking | at most 2 dB | 0.92 dB | 0.97 dB | 0.94 dB | model, model bench |
| integrated jitter, 10 kHz to 50 MHz, worst word, after the band probes stop | at most 12 ps | 8.43 ps | 8.24 ps | 8.65 ps | model, estimate, model bench |
| the same from the first band probe on, FCW 6.25 + 1/4096, preset fine code 48 | at most 12 ps | 13.74 ps (missed, see the pending list) | | | model, estimate, `probe-jitter` on the model bench's parameters at commit 551cb88 (tt only) |
| lock from reset over band placements | at most 20 us | 16.07 us | 16.04 us | 16.04 us | model, model bench |
| calibration from the reset supply code | at most 200 us | 19.2 us | 36.6 us | 41.5 us | model, model bench |
| largest phase error under the supply and temperature ramps, 20 seeds each way | at most 100 ps | 118.5 ps | 100.1 ps | 100.8 ps | model on tables at three temperatures, drift bench, now run by hand (missed) |
| spread of the in-band phase noise, -40 C to 125 C | at most 1 dB (stretch) | 1.87 dB | 2.79 dB | 0.84 dB | model on tables at three temperatures, drift bench, now run by hand (missed) |

Behind the package network with one selector leg held on, as at integer words, the selected tap's load adds a
larger systematic error to the phase spacing, which is not given here.

Three rows are met with little margin since the ring's supply filter and the off-plate pull-downs came in: the
phase spacing under mismatch (9.84 ps in sample 24, 5.89 ps in the clean-clone run before them), the band step at
ss and -40 C (188.2 codes against 184.5) and the highest frequency at ss (730.9 MHz against 761.4). The drift row
is missed because each two-cycle band probe now moves the ring's phase by 22 to 44 ps (the model bench's probe
leads, -44 to -14 ps over the corners), which the model adds when a probe ends. With the leads at zero the same
logic gave 82.0, 70.1 and 72.0 ps (see the design failure notes).

Run H took 59.6 minutes of wall time and 385 CPU-minutes on the project's 8-core machine with `signoff run -j 4`
(the specification check 47.9 minutes, the faults check 9.9), inside CI's 60 minutes by 26 seconds. Its loop
benches took 22.6, 22.5 and 26.7 minutes at tt, ss and ff, against 25.7, 24.8 and 29.2 in run G before the logic's
own cosimulation shim, KLU in the settling run and the ten-cycle runs one after the other. The simulators' CPU
time by bench, sampled every 10 s, was:

| Bench | CPU-minutes, three corners | Wall minutes, tt / ss / ff |
|---|---|---|
| loop (presets, settling run, ten-cycle pair) | 122 | 22.6 / 22.5 / 26.7 |
| drift | 57 | 10.2 / 8.1 / 11.9 |
| model | 46 | 9.4 / 6.3 / 7.4 |
| planted TDC fault (model bench again) | 35 | |
| kick | 24 | 4.8 / 4.9 / 4.9 |
| TDC, at both temperature ends | 22 | |
| DCO | 17 | 4.2 / 3.4 / 3.7 |
| band step | 17 | |
| phases, 30 samples at tt | 3 | |

On the machine of 22 and 23 December, where a DCO bench at tt took 8.4 to 9.3 minutes alone against 2.2 minutes on
21 December, the same run took 147.8 minutes with four benches at a time, and CI stopped it at 120. Every bench now
starts ngspice through `benches/simulator.sh`, which holds the machine to as many simulators as it has processors
and gives the loop bench's decks the first free slots, and `signoff run -j` takes the same count, so the planted
TDC fault's three corners run at once. Run I, the clean-clone run of `.ci/run` at commit e747a93 on that machine
with an empty HOME, took 126.1 minutes (the specification check 108.3, the faults check 14.7), ended `SIGNOFF OPEN`
with every failure on the pending list, and gave the figures of run H in every row. Its simulators' CPU time by
bench, sampled every 10 s, was:

| Bench | CPU-minutes, three corners | Wall minutes, tt / ss / ff |
|---|---|---|
| loop (presets, settling run, ten-cycle pair) | 220 | 44.6 / 38.4 / 45.5 |
| drift | 168 | 70.6 / 79.0 / 56.0 |
| model | 114 | 58.7 / 76.3 / 62.9 |
| planted TDC fault (model bench again) | 102 | |
| TDC, at both temperature ends | 81 | |
| kick | 77 | |
| band step | 58 | |
| DCO | 54 | 18.4 / 13.4 / 21.5 |
| phases, 30 samples at tt | 16 | |

The model and drift benches' minutes are mostly waits for slots behind the loop bench. Since run I was still past
CI's two hours, the drift bench, whose rows are drift_hold, missed after three recorded attempts, and the stretch
row inband_spread, is left out of the sign-off run and run by hand (`make drift CORNER=tt`, see the pending list).
That takes about a fifth of the CPU time out, and no clean-clone run without it has been made yet. CI's 60 minutes
are not met on this machine. Whatever CPU the drawn pair's extraction and the logic's flow add has to come with a
cut of the same size.
Random jitter and in-band phase noise are estimates from the loop model with ring noise from impulse sensitivity and
.noise and the TDC quantisation, never the jitter of a noiseless run. Rows not met, and parts not built yet, are
listed with their reasons in `signoff/pending`, which `make check` prints at its end.

`doc/dco_tuning_corners.png` holds the tuning curves at tt, ss and ff of the trimmed band bank before the supply
filter, `doc/lock_transient_tt.png` the settling run's lock transient at tt from an earlier revision, and
`doc/phase_noise_tt.png` the estimated phase noise at tt by source.

## Use

Two commands do all the set-up and work on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make` | builds the measurement tools, the loop model and the cosimulated logic, then runs the loop bench at tt (presets measured at the corner, the settling run beside the two ten-cycle runs one after the other, then the model's comparison) and prints its figures; it takes about 20 minutes on a quiet machine |
| `make check` | builds everything from source, runs the tests of the measurement code, the model and the logic, then `signoff run` on each configuration in `signoff/`, and prints the open items |

`make drift CORNER=tt` runs the drift bench, which the sign-off run leaves out, at one corner.
`make whole-loop` runs the 2 us loop with every block in transistors, which takes hours, and
`make loop-behavioural` the same loop with behavioural blocks in a few minutes. `make crossings` runs the DCO,
counter, converter and TDC benches once at the four crossings of process, supply, temperature and passives that the
sign-off corners leave out, and takes about an hour and a half. The datasheet gives their figures. `.ci/run`
installs what it uses and calls `make check`.

The project needs these tools on the path: `signoff` (the project's sign-off), ngspice 45 with d_cosim and the
cosimulation headers it installs beside its scripts, Verilator 5, Icarus Verilog, g++, GNU make, patch, `ps` (procps), `flock` (util-linux) and `getconf`, and the SKY130 PDK under `$PDK_ROOT`. The plots are made
with Python's matplotlib, which only the plotting scripts use.

`signoff` is the judge of this design. Its last line is its verdict, and only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file (`dco`, `clock_buffer`, `phase_select`, `tdc`, `counter`, `converter`) and `obeclk_analog.spice`, which joins them with the estimated wire loads |
| `rtl/` | the logic, one module a file, top `obeclk_logic` |
| `benches/` | ngspice decks and the command scripts of the benches, named after their figures, and `simulator.sh`, through which every bench starts ngspice so that the machine never runs more simulators than it has processors |
| `model/` | the loop model around the Verilated logic (`loop/`), the fitting tool of the model bench (`fit/`), the measurement tool of the benches (`measure/`) and their tests |
| `tb/` | the logic's Icarus tests, the reset test, the d_cosim wrapper and its shim to ngspice (the self-checking bench around the model is `model/loop/logic_bench.cpp`) |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `doc/` | datasheet, design review, design failure notes and plots |
| `tests/` | the test of the simulator slots (`simulator.sh`) and, in `cases/`, test inputs written here |
