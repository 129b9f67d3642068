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

## Not taken

Each of these would cut the sweeps further, but each weakens a figure that a row rests on:
- fewer diode instances, since the diode's mismatch model rests on them (design note on the diode's mismatch);
- a longer step limit at the low codes, since at a 330th of the period single periods came out 17% short (design note on the settled clock and time step);
- fewer edges, since the first three periods after the release run slow while vbiasp settles.

The 30-minute aim stays missed, in signoff/pending.
