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
                                                                           +--> 8 x clock_buffer --> clk_out[7:0]
```

## Results

Each figure names the run that made it and whether it comes from the schematic or the model. No block has been
drawn yet, so nothing here is from an extracted layout. The ss corner is 1.71 V and 125 C with high resistance and
capacitance, the ff corner 1.89 V and -40 C with low ones. Unless a row says otherwise, the figures come from `signoff sim signoff/obeclk.toml BENCH --corner C` runs of each bench on the schematic during the work that built this revision, and the sign-off run of `.ci/run` on a clean clone repeats them.

| Figure | Specification | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| lowest frequency, slowest band, fine full | at most 560 MHz | 333.8 MHz | met | met | schematic, DCO bench |
| highest frequency, fastest band, fine zero | at least 720 MHz | 1059.7 MHz | 862 MHz | met | schematic, DCO bench |
| least overlap of adjacent bands | at least 20% | 41.5% | met | met | schematic, DCO bench (9.1% at the crossing ss and -40 C, listed) |
| start-up from 0 V, eighth full cycle of p0 | at most 200 ns | 24.8 ns | met | met | schematic, DCO bench |
| systematic phase spacing error, no mismatch | at most 10 ps (own row) | 0.83 ps | met | met | schematic, DCO bench |
| tap-to-selector delay spread, counter and dummies connected | (plan: 2 ps) | 0.83 ps | 0.75 ps | 0.91 ps | schematic, DCO bench |
| phase spacing error under mismatch, 30 samples | at most 10 ps | 5.77 ps | | | schematic, phases bench |
| TDC step error, best skip density, -40 C | at most 8% | 0.10% | 0.49% | 0.12% | schematic, TDC and converter bench |
| TDC step error, best skip density, 125 C | at most 8% | 0.44% | 0.31% | 0.80% | schematic, TDC and converter bench |
| sub-step dither delay, codes 1, 2, 3 | (plan: 25, 50, 75% of a step within 25%) | 27, 55, 82% | 22, 45, 70% | 30, 60, 89% | schematic, TDC table script |
| wander over the last 64 cycles of the settling run | at most 150 ps | 25.0 ps | 42.2 ps | 25.8 ps | schematic and fitted ring, loop bench (settling run) |
| count errors in the ten-cycle run | 0 | 0 | 0 | 0 | schematic, loop bench (ten-cycle run), read on the counter's flop clocks |
| residual of a 200 ps error after ten cycles | at most 75% | 39.7% | 48.7% | 44.3% | schematic, loop bench (ten-cycle run) |
| power of the analog blocks in lock, buffers and converter included | at most 24 mW | 7.27 mW | 6.18 mW | 8.90 mW | schematic, loop bench (ten-cycle run) |
| TDC supply spread at the last 64 reference edges (drift, ripple) | at most 10 mV (stretch) | 7.96 mV (-4.4, 4.0) | 5.12 mV (-3.4, 2.9) | 16.9 mV (-13.5, 6.1), stretch missed | schematic, loop bench (settling run) |
| model against the settling run, RMS difference after the quarter-period step | at most 20% | 5.3% | 17.0% | 11.5% | model and schematic, loop bench (settling run) |
| model against the ten-cycle run, RMS difference over its ten edges | at most 20% | 10.0% | 2.3% | 9.6% | model and schematic, loop bench (ten-cycle run) |
| bandwidth | 1.5 to 3 MHz | 1.59 MHz | 1.81 MHz | 1.73 MHz | model, model bench |
| peaking | at most 2 dB | 0.32 dB | 0.65 dB | 0.97 dB | model, model bench |
| integrated jitter, 10 kHz to 50 MHz, worst word | at most 12 ps | 8.51 ps | 7.89 ps | 8.78 ps | model, estimate, model bench |
| lock from reset over band placements | at most 20 us | 16.0 us | 15.6 us | 16.0 us | model, model bench |
| calibration from the reset supply code | at most 200 us | 19.5 us | 39.7 us | 41.7 us | model, model bench |
| drift excursion under the drift_hold ramps | at most 100 ps | 66.3 ps | 66.1 ps | 89.5 ps | model, model bench |
| in-band phase noise spread over temperature | at most 1 dB (stretch) | 1.50 dB, stretch missed | 0.33 dB | 0.76 dB | model, estimate, model bench |
| logic bench around the model | 0 failures, at least 8 cases | 0 of 14 | | | model with nominal tables, logic bench |

The loop and model figures above come from the sign-off run of `.ci/run` on a clean clone at commit 60bcbb5,
which took 94 minutes and ended SIGNOFF FAIL. Its spec check failed on the listed flow rows and on three pending
rows that its own figures had met (bandwidth, agreement_cycles and drift_hold, listed until a sign-off run printed
them), which were taken off the list after it. Its faults check caught both faults in 19 minutes (the TDC dither
width fault by jitter at tt, 12.6 ps, and ss, 14.3 ps, with ff at 11.8 ps). The loop bench took 56.8 minutes
at tt, 53.5 at ss and 61.3 at ff (presets 8.8, 10.9 and 10.5, settling runs 47.9, 42.5 and 50.7, ten-cycle pairs
40.7, 37.1 and 43.0), the model bench 34.1, 35.0 and 36.6 minutes, the DCO bench 7.6, 7.3 and 8.5, and the TDC
bench 8.5 to 12.3 minutes a corner and temperature. The TDC's bit latches are buffered from their samplers, the
supply code follows PRESET_SUPPLY until enable, and the band hop probes the next band before it hops.

The DCO figures moved after the output buffer's first stage was made four times wider for the phases' mismatch
(the fastest band at tt fell from 1232 to 1060 MHz). Random jitter and in-band phase noise are estimates from the
loop model with ring noise from impulse sensitivity and .noise and the TDC quantisation, never the jitter of a
noiseless run. Rows not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which
`make check` prints at its end.

`doc/dco_tuning_corners.png` holds the tuning curves at tt, ss and ff, `doc/lock_transient_tt.png` the settling
run's lock transient at tt, and `doc/phase_noise_tt.png` the estimated phase noise at tt by source.

## Use

Two commands do all the set-up and work on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make` | builds the measurement tools, the loop model and the cosimulated logic, then runs the loop bench at tt (presets measured at the corner, the settling run beside the ten-cycle runs, then the model's comparison) and prints its figures; it takes about 20 minutes on a quiet machine |
| `make check` | builds everything from source, runs the tests of the measurement code, the model and the logic, then `signoff run` on each configuration in `signoff/`, and prints the open items |

`make whole-loop` runs the 2 us loop with every block in transistors, which takes hours, and
`make loop-behavioural` the same loop with behavioural blocks in a few minutes. `make crossings` runs the DCO,
counter, converter and TDC benches once at the four crossings of process, supply, temperature and passives that the
sign-off corners leave out, and takes about an hour and a half. The datasheet gives their figures. `.ci/run`
installs what it uses and calls `make check`.

The project needs these tools on the path: `signoff` (the project's sign-off), ngspice 45 with d_cosim and
`vlnggen`, Verilator 5, Icarus Verilog, g++ and GNU make, and the SKY130 PDK under `$PDK_ROOT`. The plots are made
with Python's matplotlib, which only the plotting scripts use.

`signoff` is the judge of this design. Its last line is its verdict, and only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file (`dco`, `clock_buffer`, `phase_select`, `tdc`, `counter`, `converter`) and `obeclk_analog.spice`, which joins them with the estimated wire loads |
| `rtl/` | the logic, one module a file, top `obeclk_logic` |
| `benches/` | ngspice decks and the command scripts of the benches, named after their figures |
| `model/` | the loop model around the Verilated logic (`loop/`), the fitting tool of the model bench (`fit/`), the measurement tool of the benches (`measure/`) and their tests |
| `tb/` | the logic's Icarus tests, the reset test and the d_cosim wrapper (the self-checking bench around the model is `model/loop/logic_bench.cpp`) |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `doc/` | datasheet, design review, design failure notes and plots |
| `tests/cases/` | test inputs written here |
