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

Each figure names the run that made it and whether it comes from the schematic or the model. No block has been
drawn yet, so nothing here is from an extracted layout. The ss corner is 1.71 V and 125 C with high resistance and
capacitance, the ff corner 1.89 V and -40 C with low ones. Run C is the clean-clone run of `.ci/run` at commit
ee3e509 with an empty HOME, which ended `SIGNOFF OPEN` with every failure on the pending list. Every figure below
comes from it, except the drift rows. Run D is `signoff sim signoff/obeclk.toml drift --corner C` at commit
2931d74, one corner at a time.

| Figure | Specification | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| lowest frequency, slowest band, fine full | at most 560 MHz | 347.8 MHz | 244.8 MHz | 500.4 MHz | schematic, DCO bench, run C |
| highest frequency, fastest band, fine zero | at least 720 MHz | 946.8 MHz | 761.4 MHz | 1186.9 MHz | schematic, DCO bench, run C |
| least overlap of adjacent bands | at least 20% | 47.6% | 34.6% | 60.1% | schematic, DCO bench, run C (27.7% at ss and -40 C, `make crossings`) |
| largest band step over the pairs that reach 560 to 720 MHz, -40 C / 125 C | at most 192 fine codes | 134.1 / 118.3 | 184.5 / 161.4 | 96.2 / 87.4 | schematic, band bench, run C |
| start-up from 0 V, eighth full cycle of p0 | at most 200 ns | 23.8 ns | 33.7 ns | 14.7 ns | schematic, DCO bench, run C |
| systematic phase spacing error, no mismatch | at most 10 ps (own row) | 1.89 ps | 2.73 ps | 1.29 ps | schematic, DCO bench, run C |
| phase spacing error under mismatch, 30 samples | at most 10 ps | 5.89 ps | | | schematic, phases bench (tt only), run C |
| TDC step error at the chosen code's own settled vtdc, -40 C / 125 C | at most 8% | 0.11 / 0.05% | 0.35 / 0.01% | 0.09 / 0.15% | schematic, TDC and converter bench, run C |
| wander over the last 64 cycles of the settling run | at most 150 ps | 22.9 ps | 44.9 ps | 29.4 ps | schematic and fitted ring, loop bench, run C |
| count errors in the ten-cycle run | 0 | 0 | 0 | 0 | schematic, loop bench, run C |
| error at the first tracked edge of the ten-cycle run | (bench: within 25 ps of 200 ps) | 200 ps | 199.6 ps | 199 ps | schematic, loop bench, run C |
| residual of a 200 ps error after ten cycles | at most 75% | 55.1% | 52.6% | 40.0% | schematic, loop bench, run C |
| power of the analog blocks in lock, buffers and converter included | at most 24 mW (tt) | 7.18 mW | 6.07 mW | 8.80 mW | schematic, loop bench, run C |
| TDC supply spread at the last 64 reference edges | at most 10 mV (stretch) | 5.78 mV | 3.61 mV | 8.50 mV | schematic, loop bench, run C |
| model against the settling run, RMS difference after the quarter-period step | at most 20% | 8.55% | 5.07% | 9.42% | model and schematic, loop bench, run C |
| model against the ten-cycle run, RMS difference over its ten edges | at most 20% | 5.93% | 3.55% | 6.69% | model and schematic, loop bench, run C |
| bandwidth | 1.5 to 3 MHz | 1.81 MHz | 1.85 MHz | 1.54 MHz | model, model bench, run C |
| peaking | at most 2 dB | 1.01 dB | 0.82 dB | 0.81 dB | model, model bench, run C |
| integrated jitter, 10 kHz to 50 MHz, worst word | at most 12 ps | 8.25 ps | 7.89 ps | 8.50 ps | model, estimate, model bench, run C |
| lock from reset over band placements | at most 20 us | 16.0 us | 16.0 us | 16.0 us | model, model bench, run C |
| calibration from the reset supply code | at most 200 us | 19.8 us | 38.3 us | 42.3 us | model, model bench, run C |
| largest phase error under the supply and temperature ramps, 20 seeds each way | at most 100 ps | 121.3 ps | 106.3 ps | 103.0 ps | model on tables at -40 C, 125 C and a middle temperature, drift bench, run D |
| spread of the in-band phase noise, -40 C to 125 C | at most 1 dB (stretch) | 0.56 dB | 1.03 dB | 0.56 dB | model on tables at -40 C, 125 C and a middle temperature, drift bench, run D |

Run C took 36.5 minutes of wall time and 218 CPU-minutes on the project's 8-core machine (build and tests about
1 minute, the specification check 27.9 minutes, the faults check 7.6). Its benches took these wall minutes:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (presets, settling run, ten-cycle pair beside it) | 21.5 (2.0, 19.5, 6.7) | 19.4 (1.8, 17.6, 6.2) | 23.1 (2.0, 21.1, 7.6) |
| model | 5.5 | 5.7 | 6.4 |
| DCO | 3.8 | 2.4 | 2.4 |
| band, -40 C / 125 C | 3.0 / 2.6 | 2.0 / 1.8 | 5.1 / 3.7 |
| TDC and converter, -40 C / 125 C | 4.5 / 4.0 | 4.0 / 3.9 | 4.6 / 4.1 |
| phases, each of 30 samples | 0.2 | | |

`signoff run -j 5` runs five benches at once. Sampled every 10 s, 12 to 18 simulators ran in the first ten
minutes, while the three loop benches made their presets beside the model benches, 4 to 7 from then until the
loop benches ended, and 1 to 3 in the faults check. The first clean-clone run of the signed loop took 129 minutes
and 630 CPU-minutes and failed. The cuts are the registers loaded on a bench-only load clock before the first
reference edge, the ten-cycle runs beside the settling run, a settling run of 103 cycles in place of 120, the loop
bench's presets side by side, the TDC table's sweep made once in each bench and its window scan in decks side by
side, and the model bench's ring, converter and TDC chains at once in three simulator slots. KLU stays in the
whole-deck runs only, and device bypass was taken out (see the design failure notes).

On the unchanged code the loop bench at tt (`signoff sim signoff/obeclk.toml loop --corner tt` at commit
7ccc1b7, schematic) gave a wander of 25.0 ps, a residual of 39.7%, 7.27 mW, a supply spread of 7.96 mV and
agreements of 5.3% and 10.0%. Those runs started the loop on a vtdc that the reset supply code had lifted by about
35 mV, and the band bank and the model's TDC alignment have changed since, so the figures above moved (see the
failure notes). The drift rows come from the drift bench, which measures the ring, TDC and converter tables at
-40 C, 125 C and a temperature between them, and the model bench no longer prints them. In run D the drift bench
took 5.4, 5.5 and 7.6 minutes and 13.7, 12.0 and 17.3 CPU-minutes at tt, ss and ff on a machine with other
runs beside it, up to three simulators at once and the drift cases on three threads. Random jitter
and in-band phase noise are estimates from the loop model with ring noise from impulse sensitivity and .noise and
the TDC quantisation, never the jitter of a noiseless run. Rows not met, and parts not built yet, are listed with
their reasons in `signoff/pending`, which `make check` prints at its end.

`doc/dco_tuning_corners.png` holds the tuning curves at tt, ss and ff of the trimmed band bank,
`doc/lock_transient_tt.png` the settling run's lock transient at tt from an earlier revision, and
`doc/phase_noise_tt.png` the estimated phase noise at tt by source.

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
`vlnggen`, Verilator 5, Icarus Verilog, g++, GNU make, patch and `ps` (procps), and the SKY130 PDK under `$PDK_ROOT`. The plots are made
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
