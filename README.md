# devtick

devtick is a trimmed always-on clock macro for a wearable sensor SoC, on SKY130. Its core is a constant energy-per-cycle ring oscillator (CERO): seven current-fed differential delay cells, each with a back-to-back latch that cuts the short-circuit current, so the ring's energy per cycle stays nearly flat over four decades of frequency. @INTROFIG@ A 5-bit code picks one of 32 taps on a res_high_po ladder that carries the 100 nA bench current, the tap sets the gate of every nfet feed, and a pfet replica sets the pfet feeds. SystemVerilog trim logic counts ring cycles against a reference clock and searches for the lowest code that reaches a target count.

```
 ibias 100 nA ──> bias_ladder ──tap[31:0]──> tap_mux ──vbn_mux──> bias_replica ──vbiasn, vbiasp──> cero_ring ──> clk
                  (31 x res_high_po,         (32:1 TG tree,        (enable gating,                 (7 x cero_cell,
                   diode of 1000 feed units)  select inverters)     pfet replica,    ──en_r, en_rb─> output buffers)
                                                 ^ sel[4:0]          release timers,  ──pfeed_off───>              │
                                                                     pfet feed cut)                       │
                                                                         ^ en                             │
 clk_ref, rst_n, en, start, target[9:0], code_in ──> devtick_trim (SystemVerilog) <──── osc ──────────────┘
                                                      └──> sel[4:0], done, miss, trim_code[4:0]
```

@RESULTS@

## Quick start

On a fresh machine of this kind (ngspice 45, Icarus Verilog and signoff on the PATH, the SKY130 kit under PDK_ROOT), from the project root:

| Job | Command |
|---|---|
| The 32-code sweep at typical, printing frequency, ring energy per cycle, supply power and duty cycle for each code, then drawing build/sweep.png | `python3 -m pip install -e ".[plot]" && make sweep` |
| The tests | `python3 -m pip install -e ".[test]" && make test` |
| The drawn ring core, into build/layout/cero_ring.gds, and its picture in doc/plots | `make layout`, `make layout-plot` |
| The settling and time-step records of the sweep bench (about an hour of one core) | `make records` |
| The crossings of the specification's ranges, into doc/crossings.md (some hours of two cores) | `make crossings` |

`make sweep` takes about half an hour on one core. It prints a line for each code as soon as the next code's record appears, and ends with the whole table. `make sweep CORNER=slow` runs another corner, and `CORNER=typ,slow,fast` runs all three into one plot. `make test` runs every pytest, which includes the Icarus bench of the trim logic (`make logic`) and a d_cosim deck of the logic in ngspice.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the locked limits in signoff/devtick.limits.toml and signoff/corners.limits.toml. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. `.ci/run` installs the Debian packages whose commands are missing and the Python packages of pyproject.toml, builds the d_cosim image of the trim logic, runs `signoff run` on every configuration in signoff/, runs `make test`, and prints signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block (cero_cell, cero_ring, bias_replica), the ladder and mux typed out by the scripts beside them, and devtick_analog.spice, which joins the blocks |
| layout/ | The gdstk script that draws the ring core, and the script that pictures it |
| benches/ | ngspice decks: sweep, top, clock, startup, trim, the drawn ring's energy, the supply ramps of the crossings, and the fixture that they share |
| crossings/ | The configuration of the crossings, outside sign-off |
| rtl/ | devtick_trim.sv |
| tb/ | The self-checking Icarus bench of the trim logic |
| devtick/ | Python: waveform reader, period, energy, duty and ratio measurement, bench post scripts, the sweep job, the records and crossings runners, sizing tables |
| tests/ | pytest, with test inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, sizing tables, design notes and plots |
