# Loop model

The loop model is an event-driven C++ model of obeclk that steps once a reference period. It wraps the product
logic, Verilated from `rtl/` with `obeclk_logic` as top, and closes its loops through behavioural blocks whose
tables come from block simulations at one corner. The logic is clocked on both reference edges and chooses the
tap, the codes, the dither and the skip pattern. The model times the chosen tap, quantises it with the measured
TDC window and delivers the converter's charge event by event, so the supply ripple at each sampling edge reaches
the quantiser.

## Blocks

| Block | Model |
|---|---|
| DCO | The period comes from `dco_period`, linear in the fine code within a band, and is scaled by the supply and temperature sensitivities. With tables at several temperatures it is linear in temperature between them, and only the supply sensitivity scales it. New codes and the start signal reach the ring 0.7 ns after the rising edge. |
| ring noise | White frequency noise is a timing random walk of L0 (1 MHz / 625 MHz)^2 a second. Flicker frequency noise comes from first-order processes at half-decade corners from 1 kHz. Both scale with absolute temperature and use fixed seeds. |
| selector and TDC | The start edge is the selected tap's last rising edge, moved by its `tap_offset` and delayed by the dither share of one step. Cell i holds the tap's level at the time before the sampling edge where `tdc_window` first reaches i + 1, taken over the whole ring period, so an edge more than half a period old also shows its falling edge, and a start edge that has not yet reached a cell leaves it on the previous cycle. The step comes from `tdc_step` at vtdc on the sampling edge, and the window from `tdc_window` scaled from 100 ps to that step. Below the chain's threshold, where 1/step reaches zero, the chain stalls and the TDC reads 0. |
| counter | `count_a` and `count_b` are the 5-bit counts of tap 0 edges at the reference retimed by tap 0 and by tap 4. An edge inside the retiming aperture (2 ps unless a case sets it) is taken or missed at random. |
| converter | The enables are retimed on the falling edge. en0 and en1 deliver 1 and 2 ns after it, en2 and en3 1 and 2 ns after the next rising edge. Each delivering event adds `conv_event_share` of (vdd - vtdc), and vtdc decays with C / G between events, where G is `conv_bleed_ms`, plus `tdc_load_ms` while the ring runs. |
| temperature | A file with tables at several temperatures gives the ring periods, the TDC step, the dither shares, the chain load and the converter's share, bleed and capacitance at every edge by linear interpolation in temperature between the two measured temperatures around it. The TDC step is interpolated at the edge's vtdc, each temperature's table extended beyond its rows as above. The tap offsets, the TDC window and the ring noise are the corner's at every temperature, the noise scaled with absolute temperature. |
| logic | Reset is released at the third rising edge and the register writes follow from the eighth, one a cycle. A trajectory given `--preload-edges N` instead releases reset before N edges of a load clock that take no time, as the loop bench's cosimulation wrapper does, so the writes after the first N - 5 fall on the reference edges from 0. The TDC result is presented before the falling edge and the counts before the next rising edge. |

The model's own start-up sequence writes FCW, the normaliser gain, the preset band, fine code, supply code, the
start offset, the band step and dither weight (page 1) and then the control word. For a preset start it computes
the presets from its own table the way the loop bench does from the ring runs: the band nearest the target at fine
code 128, the oscillator gain from fine codes 64 and 192, the band step from the next band, and the supply code
whose settled vtdc gives a step of a sixteenth of the target period. The dither weight is the least-squares slope
of `tdc_dither` against d, in 1/4096 of a period and held to 48 to 80, as the loop bench writes it.

The reset codes (PRESET_SUPPLY, the LMS accumulator's code read as SUPPLY, and the dither weight) are read through
the register port of a fresh Verilated logic after reset, so a change of a reset value in the RTL reaches the
model's calibration start and default presets.

## Parameter file

One file a corner holds the model's parameters. Lines are `scalar NAME VALUE`, `row TABLE V1 V2 ...`, blank or
`#` comments. An unknown line, a repeated or missing name, an unparsable number or an incomplete table stops the
program with a non-zero exit. A file for `trajectory` alone may leave out the sensitivities, the ring noise and
`conv_settled`, and its `dco_period` may hold only the bands that the run visits. The loop bench
(`benches/loop_model.sh`) writes such a file from its preset band.

| Line | Meaning |
|---|---|
| `scalar vdd V`, `scalar temp C` | the corner's supply and temperature |
| `row dco_period BAND FINE PERIOD_PS` | ring period at that code, at least two fine codes for each of the 64 bands |
| `scalar dco_supply_ppm_per_mv P` | fractional frequency change per mV of supply |
| `scalar dco_temp_ppm_per_c P` | fractional frequency change per degree |
| `row tap_offset INDEX PS` | delay from ring node to selector output of each of the eight taps, relative to the mean |
| `row tdc_step VTDC_V STEP_PS` | mean TDC step, falling as vtdc rises. Beyond the rows 1/step is taken linear in vtdc through the two end rows. |
| `row tdc_dither CODE SHARE` | delay of dither codes 1 to 3 as a share of one step |
| `row tdc_window TIME_PS CODE` | cells reached by the start edge (0 to 8, the first row 0) against its time before the sampling edge at a 100 ps step. It is read as a staircase of the running maximum, 0 before its first row, because the tap's falling edge, half a period after the rising one, is modelled apart. |
| `scalar tdc_load_ms G` | chain load on vtdc |
| `scalar conv_event_share S` | share of (vdd - vtdc) that one delivering event adds |
| `scalar conv_bleed_ms G` | bleed and leakage on vtdc |
| `scalar conv_decap_pf C` | capacitance on vtdc |
| `row conv_settled DENSITY VTDC_V` | settled vtdc against skip density, a check of the event model |
| `scalar ring_white_dbc L` | ring phase noise at 1 MHz from white device noise near 625 MHz |
| `scalar ring_flicker_corner_hz F` | offset where the flicker part equals the white part |
| `temperature C` | starts the tables of another temperature, which run to the next such line or the end of the file |

The lines before the first `temperature` line hold the corner's own tables at `temp`. Each `temperature` section
must hold `dco_period` for the same bands as the corner's, `tdc_step`, `tdc_dither`, `tdc_load_ms`,
`conv_event_share`, `conv_bleed_ms` and `conv_decap_pf`, and nothing else. A temperature given twice, the corner's
own among them, stops the program. With sections, `dco_temp_ppm_per_c` is no longer used by the ring and stays as
the check that the drift bench prints beside the tables' own slope.

`tests/cases/model_nominal.params` is a nominal set for tt written from the schematic DCO range and the first-cut
TDC and converter figures. Its sensitivities, flicker corner and ideal window are assumed values, so figures from
it are nominal, not fitted.

## Commands

| Command | Output |
|---|---|
| `obeclk_model figures --params FILE` | the figures below as `model.NAME = VALUE`, other lines start with `#` |
| `obeclk_model trajectory --params FILE --registers FILE --cycles N` | columns `cycle time_ns phase_ps reference_error_ps` from the first edge with the ring running. `phase_ps` is the output phase at each rising reference edge less the phase at the last edge, output early positive as the measurement tool gives it. The second is the output phase less the logic's own prediction for that edge, wrapped to half a period, which holds once the loop tracks. |
| `obeclk_model drift --params FILE [--trace FILE] [--every N] [--jobs N]` | the drift bench's figures as `drift.NAME = VALUE`: the tables' own frequency slope against temperature at the preset code (`table_temp_ppm_per_c`), the `excursion_ps` cases on N threads (1 unless given), one comment line a case and the figure, then `inband_spread_db`. The file must hold tables at -40 and 125 C. The trace has a line every N cycles of the ramps (1000 unless given) with the case, the conditions, held band, integral and band step in fine codes, the fine code's and the phase error's range over those cycles and the lock flag, and a line at each hop and each unlocked cycle. |
| `obeclk_model probe-jitter --params FILE` | integrated jitter from 10 kHz to 50 MHz at FCW 6.25 + 1/4096 over 16384 cycles that start at the first probe. The ring is scaled so that the preset fine code is 48, inside the outer quarter, with the band and gain of the corner's presets. |
| `obeclk_model noise --params FILE` | phase noise at FCW 6.25 by source (ring, TDC quantisation, fine-step quantisation, their sum), the time-domain model and the closed-loop transfer |

`figures` first prints, as comments, the settled vtdc of each `conv_settled` density from the event model beside
the table's value, the check of the converter's event model at that corner.

The register file of `trajectory` has the format of the loop bench's `registers.hex`: one five-digit hex word
{address, data} a line, address F ending the list. Every write goes to the logic in the cosimulation wrapper's
order and timing. The trajectory run has no ring noise and starts vtdc at the settled value of the written supply
code. Its options match it to a transistor run:

| Option | Effect |
|---|---|
| `--settled N` | `phase_ps` is taken against the mean of the last N edges, as `obeclk_measure phase --settled N` does |
| `--vtdc V` | vtdc starts at V, the deck's own `.ic` |
| `--ring-start-ps PS` | the ring's first tap 0 edge comes PS after the TDC's sampling edge on which the logic raises start, as `obeclk_measure ring-start` reads it from the run, in place of the logic delay |
| `--twin FILE --start-ps PS` | `phase_ps` is the output phase less that of a second run on the registers in FILE, less PS, as `obeclk_measure residual` forms it from a run and its twin | A figure that cannot be measured is not printed, and the program then
exits non-zero after the others.

`make -C model plot` writes `build/plots/phase_noise_tt.png` from the nominal parameters (`PARAMS=FILE` for
another set).

## Figures

| Figure | Run |
|---|---|
| `bandwidth_mhz`, `peaking_db` | Preset start in lock at FCW 6.25 with calibration and both dithers on. A 20 ps sinusoidal reference phase is applied at 28 frequencies from 50 kHz to 10 MHz, with 3,000 cycles to settle and 16,384 cycles whose tone gives the transfer. The figures are the -3 dB point below the 50 kHz gain and the peak above it. |
| `jitter_ps` | Preset start with calibration at FCW 5.6, 6.0, 6.25, 6.25 + 1/4096 and 7.2, 20,000 cycles to settle, then 131,072 cycles of output phase integrated from 10 kHz to 50 MHz (Hann windows of 32,768). The figure is the worst word. |
| `lock_us` | Reset start with the supply code preset at FCW 5.6, 6.25 and 7.2, with the period table stretched so that the target moves by eighths of a band step. The time runs from reset release to the rise of the lock flag that holds to the end of 6,000 cycles, and the figure is the longest. |
| `calibration_us` | Preset start at FCW 6.25 with PRESET_SUPPLY at its reset value (768, read from the logic), and vtdc settled where the LMS accumulator's reset code (read as SUPPLY after reset, 768, since the accumulator follows PRESET_SUPPLY until enable) leaves it. The time runs from the control write to the first edge after which the step stays within 8% of a sixteenth of the period to the end of 1 ms. |

The `figures` command prints the five figures above. The `drift` command prints the next two for the drift bench
(`benches/drift.sh`), whose parameter file holds tables at -40 and 125 C and at a temperature between them (the
corner's own, or 42.5 C where the corner sits on an end).

| Figure | Run |
|---|---|
| `excursion_ps` | Reset start at the corner's supply and the temperature end nearer the corner. After lock, 2,000 cycles give the mean phase, then the supply moves 0.09 V toward its other end in 1 ms (both ways at 1.8 V) and the temperature crosses the whole range in 10 ms. The figure is the largest departure from the mean, or a whole period if lock drops, over 20 noise seeds (51 to 70) for each way. |
| `inband_spread_db` | Calibrated lock at FCW 6.25 at -40 and 125 C, each on the tables measured at that temperature. The figure is the difference of the mean L(f) from 100 kHz to 1 MHz. |

Jitter and phase noise are estimates from ring noise (impulse sensitivity and device noise as fitted) and the
quantised loop.

## Logic bench

`build/bin/obeclk_logic_bench` closes the logic's loops around the model with nominal tt tables written in the
bench, prints a line for each case and then `failures = N` and `cases = N`. The sign-off bench `logic` runs it after
the Icarus reset test.

| Case | Passes when |
|---|---|
| lock from reset at FCW 5.6, 6.25 and 7.2 | lock within 20 us, held over the last 1,000 of 3,000 cycles, output phase rms under 50 ps |
| target at a band edge | as above with 625 MHz at fine code 250 of its nearest band, and the fine code ends inside 26 to 229 |
| preset start enters the PLL | the PLL state is read back within 2 cycles of the control write |
| retiming either way at FCW 6.0 and 6.25 | with a 300 ps retiming aperture at least 200 count samples resolve at random and lock never drops |
| calibration that cannot succeed | with every step three times too long, the failure flag is set and lock never drops |
| relock after a half-period step | lock holds again within 20 us of a half-period jump of the ring |
| FCW outside 5.6 to 7.2 refused | 7.5 and 5.0 set the refusal bit and leave FCW and lock, and 6.25 clears the bit |
| supply code held at an integer word | a code 10 above its target stays put at FCW 6.0 and moves at 6.25 |
| sub-step dither sign | at FCW 6.25 + 1/4096 with a known dither delay the output phase rms is under 0.7 of that with the delay reversed, and the dither code moves |
| no late start edge in lock with the dither | at FCW 6.25 + 1/4096 with a dither span of 0.9 step (the TDC bench's at tt and ff) every start edge with dither code 3 comes at least half of its own step before the sampling edge |
| tracking band hop under drift | 80 C at 16.5 C/ms from lock at FCW 6.25 moves the band with lock held |

## Results at tt

The nominal column comes from `build/bin/obeclk_model figures --params tests/cases/model_nominal.params` (model,
nominal tt tables, not fitted). The fitted column comes from the same program on the parameter file that the model
bench (`benches/model.sh`) wrote at tt from schematic block runs (model, fitted from the schematic). Both use the
logic of main at 849574d, and each run took 16 to 22 s of CPU on one thread.

| Figure | Specification | Model, nominal tt | Model, fitted tt |
|---|---|---|---|
| bandwidth | 1.5 to 3 MHz | 1.76 MHz | 1.67 MHz |
| peaking | at most 2 dB | 0.54 dB | 0.74 dB |
| integrated jitter, 10 kHz to 50 MHz (estimate) | at most 12 ps | 8.30 ps (FCW 5.6) | 8.22 ps (FCW 5.6) |
| lock from reset | at most 20 us | 15.9 us | 16.6 us |
| calibration | at most 200 us | 434 us | 444 us |
| drift excursion | at most 100 ps | 83.3 ps (supply rising) | 128 ps (supply falling) |
| in-band spread over temperature (estimate) | at most 1 dB (stretch) | 1.23 dB | 0.74 dB |

With the neighbour probe of the band hop (see the datasheet, Operation) the drift excursion on the parameter files
that the model bench fitted from the schematic in this revision's runs is 73.6 ps at tt, 60.4 ps at ss and 80.8 ps
at ff, against 124.2, 1600 (lock lost) and 133.7 ps before, and 67.1 ps on the nominal set (105.7 before). The
largest excursion comes from the first probe of a new pair of bands at ss and ff and from a hop at tt.
Over 21 noise seeds the largest is 113.8 ps at tt, 93.9 ps at ss and 91.7 ps at ff (see Design failures, Logic).
`obeclk_model drift` gives the row's cases alone with a trace. The other figures on the tt and ff files are
unchanged, except the in-band spread at tt (0.60 dB against 0.55 dB).

With the probe's correction rounded and limited to 4 fine codes a read, and a preset or remembered step started at
1/32, the drift excursion on the newest parameter files that the model bench fitted at each corner is 66.3 ps at tt, 66.1 ps at ss and 89.5 ps at ff, against 84.0, 80.1 and 92.4 ps on the same files before.
Jitter, bandwidth and calibration time are unchanged on all three. The in-band spread at tt rose from 1.12 to
1.50 dB because the -40 C end fell from -104.52 to -104.90 dBc/Hz, with the 125 C end unchanged at -103.40.
`obeclk_model probe-jitter` gives 8.95 ps at ff and 8.98 ps at tt, against 8.93 and 8.38 ps with the probe as
it was and 8.78 and 8.51 ps for the locked row at the same word. The two-cycle probes that a preset step now starts
with cost about 0.6 ps at tt in this record. Single probes at 1/64 instead gave 9.07 ps at ff and 9.51 ps at tt,
and let the step walk 5.4 codes in the Icarus testbench, so they were not kept.

The fitted ring moves 1089 ppm per mV of supply, against the 300 assumed in the nominal set, so the 0.09 V ramp
moves it about 61 MHz in 1 ms, some four and a half band steps.

Calibration misses its row with the logic's reset LMS shift of 4. The same case run with `LMS_SHIFT` written as 3,
2 and 1 settled within 8% in 216, 106 and 52 us, with a residual step error of 0.3 to 0.6% rms.

The in-band figure rests on the ring noise's assumed scaling with absolute temperature. Without ring noise the
in-band level stayed between -103.4 and -101.8 dBc/Hz at temperatures 15 C apart from -40 to 125 C, with no trend.
