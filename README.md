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

RESULTS_TABLE

Rows of the specification that are not met or not built yet are listed, with their reasons, in `signoff/pending`,
which `make check` prints at its end.

## Use

Two commands do all the set-up and work on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make` | builds the measurement tool and the cosimulated logic, then runs the typical closed loop (transistors and logic, 2 us at FCW 6.25) and prints its figures |
| `make check` | builds everything from source, runs the tests of the measurement code and of the logic, then `signoff run` on each configuration in `signoff/`, and prints the open items |

`.ci/run` installs what it uses and calls `make check`.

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
