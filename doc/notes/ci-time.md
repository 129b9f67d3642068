# CI time

The specification aims CI at 30 minutes. The CI run of commit 3d47c22 took 5157 s on 8 cores with nothing else running. The devtick sign-off's rows took 4636 s of that, its three planted faults 431 s, and the build, cero_ring and the tests the rest.

## Where the time goes

The locked rows call for eleven 32-code sweeps of the whole macro with the extracted ring: three corners and eight mismatch samples. They also call for start-up at three corners, the clock at three corners and over the samples, the transistor trim, the top code at two temperatures, and the model bench at three corners plus three 27 C twins. The project's trim row adds slow and fast. Times of the run folders in that run, with the machine shared among runs throughout:

| Bench | Runs | Minutes each | Minutes in all |
|---|---|---|---|
| sweep | 11 | 29.6 to 44.1 | 392 of one core |
| model | 6 | 4.8 to 12.4 | 59 of four workers each |
| trim | 3 | 17.1 to 40.7 | 88 of one core |
| startup | 3 | 15.1 to 21.9 | 58 of one core |
| clock | 11 | 0.7 to 2.3 | 15 of one core |
| top | 2 | 1.3 and 1.7 | 3 of one core |
| flow | 1 | 3.6 | 4 of two threads |
| logic | 1 | under a second | |

The sweeps alone fill 49 minutes of all 8 cores, however the runs are queued. In the typical sweep of the sign-off run of commit b63b5ab, codes 0 to 6 took 23 of its 42 minutes. Each takes about 21,000 time points: eight periods at a step of a thousandth of the period, and the coarse run before them. A time point costs 6 to 17 ms for some 420 devices, with the diode's 100 instances among them.

## Attempts

1. Tolerances set after every reset (design note on reset and the deck's options). Code 27 went from 7301 to 4508 time points, and a first wave of sweeps from about 55 to about 30 minutes.
2. Sign-off queues runs in the order of the rows, so the project's trim row, the longest single-core runs, is included ahead of the locked rows. The CI of commit a9b4a0f took 7123 s, with a second CI sharing the machine for its last 37 minutes. Once the trims were queued first, CI took 5363 s when commit 370810d landed, and 5157 s for commit 3d47c22.
3. The model bench runs a short sweep: it stops at the fourth edge, limits the step to a 600th of the period, and uses four workers (design note on the model and its fit). It also ran reltol 1e-3 from 100 kHz up until that misread fast code 10 by a third, and runs 1e-4 since commit bb63319. One model run takes about 4 minutes on four cores alone, and 4.8 to 12.4 minutes in CI beside the other runs.

4. The integration method and the truncation-error control at the low codes, where 21,000 time points a code cost most of a sweep. The sweep bench ran codes 0, 4 and 7 at typical and fast with a step limit of a 250th and a 500th of the period against the 1000th of the time, with trapezoidal and gear integration (a copy of the sweep deck run through signoff sim, extracted ring). Frequency, energy per cycle, time points and ngspice's analysis time are summed over the six runs, and each move is the worst against the 1000th. The machine was shared, so the times carry some noise.

   | Step limit, method | Frequency | Energy per cycle | Time points | Analysis time |
   |---|---|---|---|---|
   | 1000th, trapezoidal (until now) | | | 119,827 | 516 s |
   | 500th, trapezoidal | 0.057% | 0.008% | 98,248 | 463 s |
   | 250th, trapezoidal | 2.08% (fast code 7) | 0.65% | 88,578 | 447 s |
   | 500th, gear | 0.16% | 0.44% | 129,846 | 651 s |
   | 250th, gear | 0.27% | 0.44% | 123,096 | 780 s |

   ngspice pins trtol to 1 in every run of the sweep deck ("Reducing trtol to 1 for xspice 'A' devices"), because the edge counter that stops the run is made of XSPICE devices, so a trtol of 7 or 30 ran exactly as the default. To see what a looser truncation-error control would give, a copy of the deck without the counter, stopped at the same times, ran trtol 7 at a 250th: 5,500 to 6,100 time points a code in place of about 21,000, but frequencies 15% to 44% off. Gear moves the frequency by more than 0.1% and costs more time. The 500th with trapezoidal integration kept every frequency within 0.1% and every energy within 0.5% at both corners, and at slow too (codes 0, 4 and 7 within 0.033% and 0.006%). It saved about 18% of the time points and 10% of the analysis time at the low codes, and one corner's sweep on one core went from 32.2 to 27.6 minutes (make sweep, the first run on a shared machine). The sign-off run of commit 4826c27 took the 500th and was stopped after its sweeps, against the sign-off run of commit bb63319 at the 1000th on the same circuit. The three corners moved by no more than 0.095% in frequency (slow, code 2) and 0.022% in energy, but the mismatch samples that had finished (1 to 4) moved far more at their lowest codes: sample 4 by 10.6% in frequency at code 0, samples 1 and 3 by 1.03% and 1.27%, sample 2 by 0.24%, and energies by up to 3.6%, while none moved by more than 0.15% from code 8 up. The three that moved most run codes 0 and 1 away from a 50% duty cycle (60%, 72% and 30%), so one half of the period ramps slower than the other. We did not run the cause further. The sweep therefore stays at the 1000th, and the 30-minute aim stays missed. Whether the 1000th itself is converged for those samples was not run.

## The model bench at typical

The model bench runs twice at typical, as typ and as typ_temp_27, the same temperature. The locked rows trim_32k and trim_100k carry their own temperature of 27 C, and signoff runs every combination of a row's settings as a run of its own at each corner, without merging a setting that equals the corner's own. The locked limits can't change, so the second run stays, at about 5 minutes of four cores in every CI.

## Not taken

Each of these would cut the sweeps further, but each weakens a figure that a row rests on:
- fewer diode instances, since the diode's mismatch model rests on them (design note on the diode's mismatch);
- a step limit longer than a 1000th of the period at the low codes, since a 500th moved mismatch samples by up to 10.6% at code 0, a 250th moved fast code 7 by 2.1%, and at a 330th single periods came out 17% short (design note on the settled clock and time step);
- fewer edges, since the first three periods after the release run slow while vbiasp settles.

The 30-minute aim stays missed, in signoff/pending.
