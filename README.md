# devtick

devtick is a trimmed always-on clock macro for a wearable sensor SoC, on SKY130. Its core is a constant energy-per-cycle ring oscillator (CERO): seven current-fed differential delay cells, each with a back-to-back latch that cuts the short-circuit current, so the energy per cycle stays near 0.7 pJ from about 6 kHz to 33 MHz on the schematic. A 5-bit code picks one of 32 taps on a res_high_po ladder that carries the 100 nA bench current, the tap sets the gate of every nfet feed, and a pfet replica sets the pfet feeds. SystemVerilog trim logic counts ring cycles against a reference clock and searches for the lowest code that reaches a target count.

```
 ibias 100 nA ──> bias_ladder ──tap[31:0]──> tap_mux ──vbn_mux──> bias_replica ──vbiasn, vbiasp──> cero_ring ──> clk
                  (31 x res_high_po,         (32:1 TG tree,        (enable gating,                 (7 x cero_cell,
                   diode of 500 feed units)   select inverters)     pfet replica,    ──en_r, en_rb─> output buffers)
                                                 ^ sel[4:0]          release timers)                      │
                                                                         ^ en                             │
 clk_ref, rst_n, en, start, target[9:0], code_in ──> devtick_trim (SystemVerilog) <──── osc ──────────────┘
                                                      └──> sel[4:0], done, miss, trim_code[4:0]
```

## Results

Every figure below is from the schematic (with junction areas and estimated wire loads), from the sign-off run `signoff run signoff/devtick.toml` at the stated corner. Corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, res and cap high) and fast (ff, 1.98 V, 70 C, res and cap low). No layout exists yet, so the rows that the specification sets on the extracted layout are judged on the schematic here. signoff/pending lists every row that is not met or not built.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Bottom code frequency | at most 20 kHz | 6.18 kHz | 3.79 kHz | 26.8 kHz | missed at fast |
| Top-to-bottom frequency ratio | at least 3000 | 5620 | 10570 | 791 | missed at fast |
| Smallest ratio of adjacent codes | at least 1.05 | 1.092 | 1.068 | 1.078 | met |
| Largest ratio of adjacent codes | at most 2.0 | 1.50 | 1.75 | 1.33 | met |
| Adjacent-code ratios, 8 mismatch samples at typical | 1.05 to 2.0 | 1.083 to 1.517 | | | met |
| Ring energy per cycle, code nearest 100 kHz | at most 2.0 pJ | 0.68 pJ | 0.52 pJ | 1.02 pJ | met on the schematic |
| Energy at the bottom code and the 10 MHz code over the 100 kHz figure | 0.4 to 2.5 | 1.06 and 0.95 | | | met on the schematic |
| Supply power with the bias current, code nearest 1 MHz | at most 3 uW | 0.97 uW | | | met on the schematic |
| Top code frequency, slow corner at 0 C and 70 C | at least 10 MHz | | 40.1 and 32.2 MHz | | met on the schematic |
| Output clock swing from enable, code 13 | at least 95% | 100.4% | 100.5% | 100.3% | met |
| Periods from enable to a settled clock, worst start (codes 0 and 31) | at most 8 | 0 | 0 | 4 | met |
| Final period of every start against the reset case (project's own row) | at most 10% | 4.3% | 2.5% | 6.1% | met |
| Trimmed frequency over a 1 MHz target, transistors and trim logic | 0.96 to 2.1 | 1.029 | | | met |
| Stretch: worst energy per cycle at typical | at most 1 pJ | 0.73 pJ | | | met on the schematic |
| Stretch: sigma of ln f at code 13, 8 samples | at most 0.15 | 0.272 | | | missed |

The figures come from the full run of `signoff run signoff/devtick.toml` that `.ci/run` made on a clean clone of the circuits and benches committed here; it ended SIGNOFF OPEN after 2735 s on 8 cores, with every failure on the pending list. The rows of the model, the logic's bench around the model and the OpenROAD flow are not built yet. The fast corner misses the bottom-code and span rows because a minimum pfet_01v8 leaks more there than the nfet feed carries at the low codes (design note "pfet feed leakage sets the low codes at the fast corner").

## Quick start

On a fresh machine of this kind (ngspice 45, Icarus Verilog and signoff on the PATH, the SKY130 kit under PDK_ROOT), from the project root:

| Job | Command |
|---|---|
| The 32-code sweep at typical, printing frequency, ring energy per cycle, supply power and duty cycle for each code, then drawing build/sweep.png | `python3 -m pip install -e ".[plot]" && make sweep` |
| The tests | `python3 -m pip install -e ".[test]" && make test` |

`make sweep` takes about 15 minutes on one core. It prints a line for each code as soon as the next code's record appears, and ends with the whole table. `make sweep CORNER=slow` runs another corner, and `CORNER=typ,slow,fast` runs all three into one plot. `make test` runs every pytest, which includes the Icarus bench of the trim logic (`make logic`) and a d_cosim deck of the logic in ngspice.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the locked limits in signoff/devtick.limits.toml and signoff/corners.limits.toml. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. `.ci/run` installs the Debian packages whose commands are missing and the Python packages of pyproject.toml, builds the d_cosim image of the trim logic, runs `signoff run` on every configuration in signoff/, runs `make test`, and prints signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block (cero_cell, cero_ring, bias_replica), the ladder and mux typed out by the scripts beside them, and devtick_analog.spice, which joins the blocks |
| benches/ | ngspice decks: sweep, top, clock, startup and trim, and the fixture that they share |
| rtl/ | devtick_trim.sv |
| tb/ | The self-checking Icarus bench of the trim logic |
| devtick/ | Python: waveform reader, period, energy and ratio measurement, bench post scripts, sizing tables |
| tests/ | pytest, with test inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, sizing tables, design notes and plots |
