# devtick

devtick is a trimmed always-on clock macro for a wearable sensor SoC, on SKY130. Its core is a constant energy-per-cycle ring oscillator (CERO): seven current-fed differential delay cells, each with a back-to-back latch that cuts the short-circuit current, so the ring's energy per cycle stays nearly flat over four decades of frequency. On the extracted ring it spans 2.9 kHz to 46 MHz at typical with 0.94 to 1.11 pJ a cycle in the ring (sign-off run of commit 830769b). A 5-bit code picks one of 32 taps on a res_high_po ladder that carries the 100 nA bench current, the tap sets the gate of every nfet feed, and a replica of one feed path of each kind sets the pfet feeds to carry what the nfet feeds carry. SystemVerilog trim logic counts ring cycles against a reference clock and searches for the lowest code that reaches a target count.

```
 ibias 100 nA ──> bias_ladder ──tap[31:0]──> tap_mux ──vbn_mux──> bias_replica ──vbiasn, vbiasp──> cero_ring ──> clk
                  (31 x res_high_po,         (32:1 TG tree,        (enable gating,                 (7 x cero_cell,
                   diode of 1000 feed units)  select inverters)     feed replica,    ──en_r, en_rb─> output buffers)
                                                 ^ sel[4:0]          release timers)                      │
                                                                         ^ en                             │
 clk_ref, rst_n, en, start, target[9:0], code_in ──> devtick_trim (SystemVerilog) <──── osc ──────────────┘
                                                      └──> sel[4:0], done, miss, trim_code[4:0]
```

## Results

In each cell every pfet feed sits under a series device on vbiasp, a replica of one feed path of each kind sets vbiasp, and no code boundary changes how the cells are fed, so a weak feed in a mismatch sample no longer shows as a large step between codes. The clean-clone CI of commit 830769b on this machine (`env -u HOME CI=true bash .ci/run`) took 3689 s. cero_ring ended SIGNOFF PASS (DRC, LVS, ring_epc and the planted layout fault), devtick SIGNOFF OPEN with 31 of 34 rows met and the three rows of signoff/pending missed, all six planted faults caught, and `make test` passed 370 tests. The table gives its figures unless a line names another run. Every bench simulates the drawn ring as Magic extracts it, with the ladder, mux and replica on their schematics. Corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, res and cap high) and fast (ff, 1.98 V, 70 C, res and cap low).

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Bottom code frequency | at most 20 kHz | 2.95 kHz | 1.71 kHz | 6.87 kHz |
| Top-to-bottom frequency ratio | at least 3000 | 15547 | 22671 | 4838 |
| Smallest ratio of adjacent codes | at least 1.05 | 1.138 | 1.058 | 1.196 |
| Largest ratio of adjacent codes | at most 2.0 | 1.489 | 1.731 | 1.563 |
| Smallest and largest ratio of adjacent codes, eight mismatch samples at typical | 1.05 to 2.0 | 1.135 (sample 6) and 1.552 (sample 2) | | |
| Smallest and largest ratio of adjacent codes, codes 0 to 12, eight mismatch samples at fast (project's own rows) | 1.05 to 2.0 | | | 1.308 (sample 4) and 1.334 (sample 4) |
| Ring energy per cycle, code nearest 100 kHz | at most 2.0 pJ | 1.02 pJ | 0.77 pJ | 1.34 pJ |
| Energy at the bottom code and the 10 MHz code over the 100 kHz figure | 0.4 to 2.5 | 1.09 and 0.93 | | |
| Supply power with the bias current, code nearest 1 MHz | at most 3 uW | 1.46 uW | | |
| Duty cycle over all codes (project's own rows) | 40% to 60% | 49.1% to 50.5% | 47.7% to 50.4% | 49.0% to 50.5% |
| Duty cycle, codes 0 to 12, eight mismatch samples at fast (project's own rows) | 40% to 60% | | | 41.0% (sample 7) to 62.1% (sample 2); missed, pending |
| Top code frequency, slow corner at 0 C and 70 C | at least 10 MHz | | 38.8 and 37.2 MHz | |
| Output clock swing from enable, code 15 | at least 95% | 100.3% | 100.5% | 100.3% |
| Ring energy per cycle at code 16, drawn ring alone (configuration cero_ring) | at most 2.0 pJ | 0.98 pJ | 0.73 pJ | 1.30 pJ |
| Periods from enable to a settled clock, worst initial latch state | at most 8 | 0 | 1 | 0 |
| Final period of every start-up case against the reset case (project's own row) | at most 10% | 0.035% | 0.009% | 0.122% |
| Time from en to a settled clock, codes 0 and 31, worst of the reset and latch-state cases | | 237 and 15.0 us | 411 and 18.1 us | 101 and 11.6 us |
| Time from the start of the supply ramp to a settled clock with en tied high, codes 0 and 31 (2 us ramp), and code 31 (20 us ramp) | | 196, 23.7 and 40.1 us | 326, 29.2 and 43.9 us | 93.7, 19.1 and 36.2 us |
| pfet path over nfet feed current, all codes (project's own rows) | 0.7 to 1.4 | 0.66 to 1.62 | 0.34 to 1.38 | 0.83 to 1.96; missed, pending |
| Supply current with en low, bias current apart, 0 to 70 C (project's own row) | at most 100 nA | 6.92 nA | 1.02 nA | 56.8 nA |
| Largest model frequency error against the transistors, each code predicted by the model fitted to the other 31 | at most 20% | 10.4% | 6.5% (0 C) | 15.7% (70 C) |
| Trimmed frequency over a 1 MHz target, transistors with the trim logic | 0.96 to 2.1 | 1.330 (code 16) | 1.070 (code 13), make long | 1.092 (code 18), make long |
| Trimmed frequency over a 32 kHz and a 100 kHz target, model trimmed at 27 C | 0.96 to 2.1 | 0.979 (code 6) and 1.016 (code 9) | 1.283 (code 6) and 1.045 (code 8) | 1.013 (code 6) and 1.195 (code 10) |
| Trim logic: bench failures, unknown outputs after reset, routing violations, missing synchroniser flops | 0 each | 0, 0, 0, 0 | | |
| Trim logic: worst setup and hold slack, slow and fast Liberty corners, 5% derate | at least 0 | 11.0 ns and 0.141 ns | | |
| Stretch: worst energy per cycle at typical | at most 1 pJ | 1.11 pJ; missed | | |
| Stretch: sigma of ln f at code 15, eight mismatch samples | at most 0.15 | 0.53; missed | | |

The trim at slow and fast on transistors is the project's row trim_1m_corners, which `make long` signs off outside CI, extracted ring: SIGNOFF PASS on commit 0259daf (doc/records/long.md). signoff/pending lists every row that is not met or not built.

From 100 kHz up the sweep measures each code over the three periods before its eighth rising edge, and a mismatch sample, judged on adjacent ratios alone, over the three before its fourth. Below 100 kHz (codes 0 to 9) the first period after the release is settled, within 0.014% of the fifth to seventh at typical and 0.030% at slow, so those codes stop at their second edge, and they run at chgtol 1e-16 (design notes on CI time and on the simulator's tolerances). While the release timers hold the ring in reset, only the truncation error limits the step, and every bench takes its step limit from the release on. Doubling the run moved no recorded code by more than 0.120% and halving the step limit moved no frequency by more than 0.030% and no energy by more than 0.014% (make records on commit 0259daf, typical and fast, codes 0, 4, 13, 21 and 31, extracted ring; design note on the settled clock and time step).

The crossings of the specification's ranges (doc/crossings.md, `make crossings` on the circuit of commit 773c6ee, extracted ring) now hold the fast corner at 35, 42 and 50 C as well. At every crossing the clock swings 100.2% or more with a duty cycle of 49.2% to 49.6% at code 15, the top code runs at 20.5 MHz or more (slow transistors with low resistors, 1.62 V, 70 C), every start-up case settles within one period and ends within 0.30% of its reset case, and the longest time from en to a settled clock is 403 us. The pfet-over-nfet ratio misses at every crossing as at the corners (0.557 to 1.964), and stays pending. With en tied high through a supply ramp of 20 us or 1 ms (ramp bench at slow and fast), every case settles within 3 periods and ends within 0.13% of its reset case; the crossings were run with the script's own commands four to six at a time, and the table written with `python3 -m devtick.crossings --read-only`.

## Quick start

On a fresh machine of this kind (ngspice 45, Icarus Verilog, OpenROAD, Yosys and signoff on the PATH, the SKY130 kit under PDK_ROOT and the stock OpenROAD flow under FLOW_HOME), from the project root:

| Job | Command |
|---|---|
| The 32-code sweep at typical, split over the free cores, printing frequency, ring energy per cycle, supply power and duty cycle for each code, then drawing build/sweep.png | `python3 -m pip install -e ".[plot]" && make sweep` |
| The tests | `python3 -m pip install -e ".[test]" && make test` |
| The drawn ring core, into build/layout/cero_ring.gds, and its picture in doc/plots | `make layout`, `make layout-plot` |
| The settling and time-step records of the sweep bench (about 25 minutes on two cores) | `make records` |
| The crossings of the specification's ranges on the extracted ring, into doc/crossings.md (about an hour on six cores of the machine of commit e3b286b; about three and a half hours on eight cores of the machine of commit 1add011, shared with other runs) | `make crossings` |
| The trim logic's bench around the model, in Icarus | `make logic` |
| The stock OpenROAD flow of the trim logic on sky130hd (OpenROAD, Yosys and the flow under FLOW_HOME on the machine; about 2 minutes on two cores) | `make flow` |
| The model bench at one corner: transistor runs, fit, and trims of the model | `signoff sim signoff/devtick.toml model --corner typ` |
| The model trimmed at 27 C and run over the supply and temperature range | `make model-drift` |
| The pfet path over the nfet feed current at every code, and the supply current with en low over 0 to 70 C (benches with rows of their own, at every corner) | `signoff sim signoff/devtick.toml bias`, `... disabled` |
| The ring's release after en; the bias chain's supply currents and gate inputs over 0 to 70 C (design runs with no row) | `signoff sim signoff/devtick.toml release`, `... idle_temp --at vdd=1.62,1.98` |
| The project's own row that takes too long for CI (the transistor trim at every corner), signed off by signoff and written to doc/records/long.md whether it passes or fails | `make long` |
| The model against the transistors, from a run folder of the model bench at all three corners | `python3 -m devtick.plot_model FOLDER/spec doc/plots/model.png` |

`make sweep` draws the ring first when build/layout/cero_ring.gds is missing. It then runs the 32 codes in one ngspice run a free core (at most 16), each run on every Nth code, and `make sweep JOBS=4` sets the number. At typical it took 4.2 minutes on 8 cores with nothing else running (commit 2e030e8), and 32.2 minutes on one core and 10.8 minutes on four while the machine was shared (the job of commit e92fb8f on the bench of commit bb63319, whose step limits the bench has again). On the machine that ran the CI of commit 1add011 every ngspice run goes about three times slower, and the first code of the typical sweep came at 4 minutes on 8 workers against 1 minute 22 seconds (design note on CI time). Each code starts from reset. Below 100 kHz a split run sizes each code's step limit by a coarse run of its own, since the code before is in another run, where the sign-off sweep takes it from the code before, so at typical the two agree within 0.035% in frequency and 0.013% in ring energy (make sweep on 8 cores against the sign-off run of commit 830769b). The job starts with a line that gives the corner's process, supply and temperature. It then prints a line for each code as ngspice finishes it, with the count of codes done and the time since the start, and a line in every minute in which no code ends. It ends with the table, headed by the conditions and by what was simulated (the extracted ring, and the ladder, mux and replica from their schematics), and writes build/sweep.typ.csv and build/sweep.png. `make sweep CORNER=slow` runs another corner, and `CORNER=typ,slow,fast` runs all three into one plot. `make test` runs every pytest, which includes the Icarus bench of the trim logic (`make logic`) and a d_cosim deck of the logic in ngspice.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the locked limits in signoff/devtick.limits.toml and signoff/corners.limits.toml. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. `.ci/run` installs the Debian packages whose commands are missing and the Python packages of pyproject.toml, builds the d_cosim image of the trim logic, runs `signoff run` on every configuration in signoff/ side by side, runs `make test`, and prints signoff/pending. The views and benches of the macro are in signoff/parts/devtick_macro.toml, which two configurations include: signoff/devtick.toml, with the locked rows and the project's own rows that CI signs off, and signoff/long/devtick_long.toml, with the project's own row that takes too long for CI, which `make long` signs off. OpenROAD, Yosys and the stock flow come with the machine like signoff, so `.ci/run` stops with a plain message when one is missing. Inside the sign-off run the bench flow synthesises rtl/devtick_trim.sv and takes it through the flow from scratch, the bench logic builds the logic's bench in Icarus, and the bench model simulates the transistors, fits the model and trims it.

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
