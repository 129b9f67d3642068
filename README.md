# devtick

devtick is a trimmed always-on clock macro for a wearable sensor SoC, on SKY130. Its core is a constant energy-per-cycle ring oscillator (CERO): seven current-fed differential delay cells, each with a back-to-back latch that cuts the short-circuit current, so the ring's energy per cycle stays nearly flat over four decades of frequency. On the extracted ring it spans 2.0 kHz to 24 MHz at typical with 1.07 to 1.25 pJ a cycle in the ring. A 5-bit code picks one of 32 taps on a res_high_po ladder that carries the 100 nA bench current, the tap sets the gate of every nfet feed, and a pfet replica sets the pfet feeds. SystemVerilog trim logic counts ring cycles against a reference clock and searches for the lowest code that reaches a target count.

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

## Results

The figures below come from the full run of `signoff run signoff/devtick.toml` that `.ci/run` made on a clean clone of commit e3b286b, which ended SIGNOFF PASS for devtick (27 of 27 rows, 6 of 6 planted faults) and for cero_ring, with 349 tests passed. Every bench simulates the drawn ring as Magic extracts it from its layout (1066 um2, 263 fF of wiring), with the ladder, mux and replica on their schematics, so the rows that the specification sets on the extracted layout are judged there; signoff's table words every row "on the schematic" because three blocks are not drawn. The cero_ring row comes from `signoff run signoff/cero_ring.toml` in the same CI run, which passed DRC, LVS and its planted layout fault. Corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, res and cap high) and fast (ff, 1.98 V, 70 C, res and cap low). The model's error at slow is at 0 C and at fast at 70 C, and the model trims are trimmed at 27 C at each corner's process and supply. The model's error is held out: each code is predicted by the model fitted to the other 31 codes (design note on the model and its fit), where the fit to all 32 codes reads 10.3%, 8.2% and 8.9%. signoff/pending lists every row that is not met or not built.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Bottom code frequency | at most 20 kHz | 2.02 kHz | 1.13 kHz | 4.06 kHz | met |
| Top-to-bottom frequency ratio | at least 3000 | 11979 | 19398 | 4552 | met |
| Smallest ratio of adjacent codes | at least 1.05 | 1.118 | 1.073 | 1.173 | met |
| Largest ratio of adjacent codes | at most 2.0 | 1.489 | 1.736 | 1.490 | met |
| Adjacent-code ratios, 8 mismatch samples at typical | 1.05 to 2.0 | 1.138 to 1.554 | | | met |
| Ring energy per cycle, code nearest 100 kHz | at most 2.0 pJ | 1.14 pJ | 0.88 pJ | 1.46 pJ | met |
| Energy at the bottom code and the 10 MHz code over the 100 kHz figure | 0.4 to 2.5 | 1.10 and 0.94 | | | met |
| Supply power with the bias current, code nearest 1 MHz | at most 3 uW | 1.26 uW | | | met |
| Top code frequency, slow corner at 0 C and 70 C | at least 10 MHz | | 21.9 and 20.1 MHz | | met |
| Output clock swing from enable, code 15 | at least 95% | 100.3% | 100.4% | 100.3% | met |
| Periods from enable to a settled clock, worst start (codes 0 and 31) | at most 8 | 2 | 1 | 0 | met |
| Trimmed frequency over a 1 MHz target, transistors with the trim logic in d_cosim | 0.96 to 2.1 | 1.288 (code 17) | 1.056 (code 14) | 1.305 (code 20) | met |
| Final period of every start against the reset case, the 20 us supply ramp included (project's own row) | at most 10% | 0.05% | 0.02% | 0.13% | met |
| Duty cycle over all codes (project's own rows) | 40% to 60% | 49.2% to 49.9% | 48.1% to 49.9% | 49.3% to 49.9% | met |
| Ring energy per cycle at code 16, drawn ring alone (configuration cero_ring) | at most 2.0 pJ | 1.12 pJ | 0.84 pJ | 1.44 pJ | met |
| Largest model frequency error against the transistors, each code predicted by the model fitted to the other 31 | at most 20% | 14.5% | 10.7% | 14.8% | met |
| Trimmed frequency over a 32 kHz target, model trimmed at 27 C (32 kHz reference, window 32) | 0.96 to 2.1 | 0.992 (code 7) | 1.376 (code 7) | 1.282 (code 8) | met |
| Trimmed frequency over a 100 kHz target, model trimmed at 27 C | 0.96 to 2.1 | 1.028 (code 10) | 1.097 (code 9) | 1.116 (code 11) | met |
| Failures of the trim logic's bench around the model, and unknown outputs after reset | 0 and 0 | 0 and 0 | | | met |
| Trim logic in the stock OpenROAD flow: routing violations, worst setup and hold slack at the slow and fast Liberty corners with a 5% derate | 0, at least 0 ns, at least 0 ns | 0, 11.0 ns, 0.14 ns | | | met |
| Synchroniser flops missing on clk_ref behind the 18 crossing bits, synthesised netlist (project's own row) | 0 | 0 | | | met |
| Stretch: worst energy per cycle at typical | at most 1 pJ | 1.25 pJ | | | missed |
| Stretch: sigma of ln f at code 15, 8 samples | at most 0.15 | 0.23 | | | missed |

The trim rows at slow and fast are the project's own (trim_1m_corners, which holds typical too and sits in signoff/trim_corners.limits.toml, included ahead of the locked rows so that sign-off starts its three long trim runs first); the locked trim_1m holds typical. The sweep measures each code over the three periods before its eighth rising edge, because the first three after the release run up to 8.7% slow while vbiasp settles. Doubling the run moves no recorded code by more than 0.122% and halving the step limit moves no figure by more than 0.034% (make records on commit 3d47c22; design note on the settled clock and time step). The eight mismatch samples are new draws of the kit's mismatch whenever the replica block gains devices, as it did for the cascoded release timer (commit 3d47c22) and the supply-rise hold (commit 21839a2). The sigma of ln f at code 15 is 0.23 over the present eight, against 0.25 and 0.39 over the eight before each of those changes, and eight samples give that figure to about a quarter.

The crossings on the extracted ring (doc/crossings.md, `make crossings`, run once outside CI on the circuit of commit 21839a2) hold every limit. The top code runs at 11.15 MHz or more (least at ss, 1.62 V, 70 C with res and cap low), every start, the supply ramps included, settles within 3 periods and ends within 0.37% of its reset case, the duty cycle stays within 49.57% to 49.85% and the swing at 100.2% or more. The startup bench at ss with res and cap low ran out of its 60 minutes in the first run, while CI shared the machine, and its figures come from a second run of that crossing alone. The 20 us supply ramp, which the cascoded release timer had broken at the fast corner, is held by a supply-rise hold in the replica block (design note on the release timer's spread), and the startup bench now runs it at code 31 at every corner.

The CI run of commit e3b286b took 5925 s on 8 cores with nothing else running: 4979 s for the devtick sign-off's rows, 774 s for its 6 planted faults, and the rest for the build, cero_ring and the tests. The specification aims at 30 minutes, and this misses it (signoff/pending, design note on CI time): the eleven sweeps alone take about 390 minutes of one core. A step limit of a 500th of the period at the low codes held the three corners within 0.1% but moved mismatch samples by up to 10.6%, so the sweep keeps its 1000th.

## Quick start

On a fresh machine of this kind (ngspice 45, Icarus Verilog, OpenROAD, Yosys and signoff on the PATH, the SKY130 kit under PDK_ROOT and the stock OpenROAD flow under FLOW_HOME), from the project root:

| Job | Command |
|---|---|
| The 32-code sweep at typical, split over the free cores, printing frequency, ring energy per cycle, supply power and duty cycle for each code, then drawing build/sweep.png | `python3 -m pip install -e ".[plot]" && make sweep` |
| The tests | `python3 -m pip install -e ".[test]" && make test` |
| The drawn ring core, into build/layout/cero_ring.gds, and its picture in doc/plots | `make layout`, `make layout-plot` |
| The settling and time-step records of the sweep bench (about 25 minutes on two cores) | `make records` |
| The crossings of the specification's ranges on the extracted ring, into doc/crossings.md (about an hour on six cores) | `make crossings` |
| The trim logic's bench around the model, in Icarus | `make logic` |
| The stock OpenROAD flow of the trim logic on sky130hd (OpenROAD, Yosys and the flow under FLOW_HOME on the machine; about 2 minutes on two cores) | `make flow` |
| The model bench at one corner: transistor runs, fit, and trims of the model | `signoff sim signoff/devtick.toml model --corner typ` |
| The model trimmed at 27 C and run over the supply and temperature range | `make model-drift` |
| The feed currents that the bias chain sets; the ring's release after en; the supply currents with en low (design runs with no row, at every corner) | `signoff sim signoff/devtick.toml bias`, `... release`, `... disabled` |
| The model against the transistors, from a run folder of the model bench at all three corners | `python3 -m devtick.plot_model FOLDER/spec doc/plots/model.png` |

`make sweep` draws the ring first when build/layout/cero_ring.gds is missing. It then runs the 32 codes in one ngspice run a free core (at most 16), each run on every Nth code, and `make sweep JOBS=4` sets the number. At typical it took 4.2 minutes on 8 cores with nothing else running (commit 2e030e8), and 32.2 minutes on one core and 10.8 minutes on four while the machine was shared (the job of commit e92fb8f on the bench of commit bb63319, whose step limits the bench has again). Each code starts from reset, so the records of the split runs are byte for byte those of a single run and of the sign-off sweep. The job starts with a line that gives the corner's process, supply and temperature. It then prints a line for each code as ngspice finishes it, with the count of codes done and the time since the start, and a line in every minute in which no code ends. It ends with the table, headed by the conditions and by what was simulated (the extracted ring, and the ladder, mux and replica from their schematics), and writes build/sweep.typ.csv and build/sweep.png. `make sweep CORNER=slow` runs another corner, and `CORNER=typ,slow,fast` runs all three into one plot. `make test` runs every pytest, which includes the Icarus bench of the trim logic (`make logic`) and a d_cosim deck of the logic in ngspice.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the locked limits in signoff/devtick.limits.toml and signoff/corners.limits.toml. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. `.ci/run` installs the Debian packages whose commands are missing and the Python packages of pyproject.toml, builds the d_cosim image of the trim logic, runs `signoff run` on every configuration in signoff/, runs `make test`, and prints signoff/pending. OpenROAD, Yosys and the stock flow come with the machine like signoff, so `.ci/run` stops with a plain message when one is missing. Inside the sign-off run the bench flow synthesises rtl/devtick_trim.sv and takes it through the flow from scratch, the bench logic builds the logic's bench in Icarus, and the bench model simulates the transistors, fits the model and trims it.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block (cero_cell, cero_ring, bias_replica), the ladder and mux typed out by the scripts beside them, and devtick_analog.spice, which joins the blocks |
| layout/ | The gdstk script that draws the ring core, and the script that pictures it |
| benches/ | ngspice decks: sweep, top, clock, startup, trim, the drawn ring's energy, the bias chain for the model, the supply ramps of the crossings, and the fixture that they share; the logic bench's script |
| crossings/ | The configuration of the crossings, outside sign-off |
| rtl/ | devtick_trim.sv |
| model/ | devtick_model.sv, the real-number model of the ring, and the typical corner's fitted parameters |
| flow/ | The stock OpenROAD flow's configuration, constraints and script for devtick_trim |
| tb/ | The self-checking Icarus bench of the trim logic around the model, and the model's trim bench |
| devtick/ | Python: waveform reader, period, energy, duty and ratio measurement, bench post scripts, the sweep job, the records and crossings runners, the model's fit and bench, the flow's report reader, sizing tables |
| tests/ | pytest, with test inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, sizing tables, design notes and plots |
