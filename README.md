# obeclk

obeclk is the eight-phase receive clock of a four-lane 2.5 Gb/s serial receiver on SKY130 at 1.8 V. It is a
fractional-N all-digital PLL that makes 560 to 720 MHz from a 100 MHz reference, nominally 625 MHz at a frequency
command word (FCW) of 6.25, with eight phases 200 ps apart. A ring DCO gives the phases. A transmission-gate selector
picks the phase predicted just before the reference edge, and an eight-cell inverter TDC measures the remainder. The
TDC runs from its own supply, made by a clock-skipped switched-capacitor converter clocked from the reference, and an
LMS loop in the logic sets the converter's skip density so that the TDC step stays at a sixteenth of the output
period over process, voltage and temperature. The phase detector's output is then a phase in sixteenths of a period,
and normalisation is a shift.

```
             +----------------------- logic (SystemVerilog, reference clock) ------------------------+
ref_clk ---->| phase accumulator -> phase error -> PI filter -> gain normaliser -> band/fine codes     |
reg port <-->| registers, sequencer, lock detector, LMS calibration, skip modulator                   |
             +----^ count_a/b ---------^ tdc q[7:0] ------| select[7:0] ----| coarse, fine ---| skip_en[3:0]
                  |                    |                  v                 v                 v
             +---------+          +---------+     +--------------+     +---------+      +-----------+
ref -------->| counter |          |   tdc   |<----| phase_select |<----|   dco   |      | converter |<-- ref
             +---------+          +---------+     +--------------+     +---------+      +-----------+
               ^ tap0, tap4         ^ vtdc <------------------------------ taps | -------------+
                                                                                +--> 8 x clock_buffer --> clk[7:0]
```

## Results

Figures at typical (tt, 1.8 V, 27 C). Each names the run that made it and whether it comes from the schematic, the
model or an extracted layout. No block has been drawn yet, so nothing here is from an extracted layout.

| Figure | Specification | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| lowest frequency, slowest band, fine full | at most 560 MHz | 350.0 MHz | 247.1 MHz | 506.1 MHz | schematic, DCO bench |
| highest frequency, fastest band, fine zero | at least 720 MHz | 1231.6 MHz | 998.0 MHz | 1532.0 MHz | schematic, DCO bench |
| least overlap of adjacent bands | at least 20% | 42.4% | 27.8% | 55.9% | schematic, DCO bench |
| start-up from 0 V, eighth full cycle of p0 | at most 200 ns | 23.7 ns | 33.4 ns | 14.5 ns | schematic, DCO bench |
| systematic phase spacing error, no mismatch | at most 10 ps (own row) | 0.74 ps | 0.93 ps | 0.49 ps | schematic, DCO bench |
| fine step near 625 MHz | (plan: 0.1 MHz) | 0.094 MHz | 0.117 MHz | 0.077 MHz | schematic, DCO bench |
| DCO power near 625 MHz | (plan: 4 mW) | 4.04 mW | 3.18 mW | 5.33 mW | schematic, DCO bench |
| TDC step error, best skip density, -40 C | at most 8% | 1.82% | 0.57% | 1.99% | schematic, TDC and converter bench |
| TDC step error, best skip density, 125 C | at most 8% | 0.61% | 0.25% | 1.14% | schematic, TDC and converter bench |
| closed loop with behavioural blocks and the logic, wander over the last 64 cycles | (row for transistors: at most 150 ps) | 16.9 ps | | | behavioural blocks, logic in d_cosim, `make loop-behavioural` |
| closed loop with ring, buffers, selector and TDC in transistors, counter and converter behavioural | (row for transistors: at most 150 ps) | 27.1 ps | | | schematic and behavioural, `benches/loop.sh` by hand |
| closed loop, every block in transistors, wander over the last 64 cycles | at most 150 ps | 33.5 ps | | | schematic, closed-loop bench by hand (109 minutes) |
| power of the analog blocks in lock, buffers and converter included | at most 24 mW | 7.25 mW | | | schematic, closed-loop bench by hand |
| TDC supply spread at the last 64 reference edges | at most 10 mV (stretch) | 20.5 mV | | | schematic, closed-loop bench by hand |

The DCO and TDC figures come from `signoff run` in `.ci/run` on a clean clone at commit 246b004 (the TDC bench runs
at -40 and 125 C only). The closed loop with every block in transistors was run at tt by
`signoff sim signoff/obeclk.toml loop --corner tt` at commit 0251c71, where the bench still had that name, and took
109 minutes for 2 us, so it cannot serve in a sign-off run of three corners. Its rows (lock_typical, lock_corners,
power) stay open in sign-off until the split run of the specification, a settling run with behavioural ring and
counter and ten reference cycles in transistors, is built. The ss corner is 1.71 V and 125 C with high resistance and capacitance, the ff corner 1.89 V
and -40 C with low ones. Random jitter, phase noise, bandwidth, peaking, lock time and calibration time need the
loop model, which is not built yet.

`doc/dco_tuning_tt.png` holds the tuning curves at tt, and `doc/lock_transient_tt.png` the lock transient of the
closed loop with every block in transistors.

Rows of the specification that are not met or not built yet are listed, with their reasons, in `signoff/pending`,
which `make check` prints at its end.

## Use

Two commands do all the set-up and work on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make` | builds the measurement tool and the cosimulated logic, then runs the typical closed loop (transistors and logic, 2 us at FCW 6.25) and prints its figures; this run takes hours |
| `make check` | builds everything from source, runs the tests of the measurement code and of the logic, then `signoff run` on each configuration in `signoff/`, and prints the open items |

`make loop-behavioural` runs the same loop with behavioural blocks in about 3 minutes. `.ci/run` installs what it
uses and calls `make check`.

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
| `model/` | the C++ measurement code and its tests (the loop model is not built yet) |
| `tb/` | the logic's tests, the Icarus reset test and the d_cosim wrapper |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `doc/` | datasheet, design review, design failure notes and plots |
| `tests/cases/` | test inputs written here |
