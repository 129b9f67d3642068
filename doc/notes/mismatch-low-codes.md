# Opening the pfet feeds by code broke the mismatch steps

The first fix for the fast corner opened the pfet feeds at codes 0 to 7 at every corner, decoded from sel3 and sel4. The corner sweeps were fine, but with mismatch at typical the sign-off run of that circuit (stopped part way, extracted ring) showed the step from code 7 to 8 at 1.95, 2.64 and 2.11 in three of five samples, against the specification's 2.0, and one sample stalled at codes 6 and 7 inside the sweep's time limit. Below code 8 the samples ran code 0 at 280 to 630 Hz against 1.86 kHz without mismatch, with clk high for 30% to 60% of the period.

Cause: with the pfet feeds open, each output's ramp is set by one minimum nfet feed alone. The kit's threshold spread for a minimum nfet leaves the weakest of fourteen feeds with a few percent of the median current, and that stage's delay then sets most of the period, while the two half-periods are set by different feeds. From code 8 up the pfet half races the nfet half and rescues the slow stage, so the frequency jumped at the code where the feeds came back.

Fix: the pfet feeds are opened only where a pfet feed leaks more than the nfet feed carries, which is a matter of the corner, not of the code. A detector in the replica block sets four pfet feed units with their gates at vdd against four diode units. Its node sits at 2 to 240 mV at typical over eight mismatch seeds, at 2 mV at slow and at 1.36 V at the fast corner (operating points, code 0, schematic), and the open decision is that node and code below 8. At typical and slow the pfet feeds therefore stay on at every code, as in the first circuit, and at the fast corner they open at codes 0 to 7. The detector costs about 10 nA at the fast corner, in the inverter after its node, and under 1 nA elsewhere.

The detector was later found to sit between the rails between the corners, and the cut still broke the step at the fast corner with mismatch. Both are gone: the pfet feeds stay on at every code and corner, each on a series device that holds its leakage down, with a replica that copies the feed (design note on the replica).

The sweep keeps the longer time limit and the coarse first run, which sizes the step limit to the period that a sample really has (design note on the settled clock and time step).

## Fast corner samples

The sweep's mismatch rows run at typical only, and the pfet feed cut at the fast corner broke the step from code 7 to 8 with mismatch, which those rows could not see. The bench sweep_low runs the sweep deck on codes 0 to 12 at the fast corner (ff, 1.98 V, 70 C) with the eight fixed-seed mismatch samples, and every sample must hold the specification's step limits (1.05 to 2.0) and the duty rows' 40% to 60%. The rows set code_last to 12, and the post reads exactly the codes that the deck ran, so a missing code fails.

To keep a sample short, each code below 100 kHz stops at its second rising edge and is measured over that one period, and codes 10 to 12 stop at the fourth edge, as every mismatch sample does. The first tables below were made with a step limit of the period of the code before over 1000 (a 500th of the period or finer for any step up to 2.0), checked on sample 1 against a run at the sweep's own settings of the time (eighth edge, three periods, a 1000th, coarse run at every code): the first period of codes 0 to 5 was within 0.02% of the fifth to seventh, and the bench gave those codes within 0.04% in frequency and 0.1 points in duty. In samples 1 and 2 of that first circuit the first edge came 1.6 to 4.0 ms after en at codes 0 to 2, against 0.12 ms at code 0 without mismatch and at most 0.41 ms in the other samples.

The first table is from `signoff sim` of the bench with the ring on its schematic, on a first circuit without the feed cut (working tree after commit 20df8ba, with the replica's vbiasp pull-up at L 0.15 and the input devices at L 0.5), one core a sample on a shared machine.

| Sample | Code 0 | Code 12 | Smallest step | Largest step | Duty | Minutes |
|---|---|---|---|---|---|---|
| 1 | 3.351 kHz | 210.1 kHz | 1.298 (1 to 2) | 1.608 (4 to 5) | 37.4% (code 7) to 48.7% (code 3) | 15.1 |
| 2 | 1.737 kHz | 85.0 kHz | 1.288 (0 to 1) | 1.503 (4 to 5) | 45.2% (code 0) to 51.6% (code 7) | 14.7 |
| 3 | 3.903 kHz | 190.7 kHz | 1.349 (10 to 11) | 1.433 (1 to 2) | 51.4% (code 0) to 55.5% (code 3) | 11.6 |
| 4 | 6.159 kHz | 317.8 kHz | 1.340 (10 to 11) | 1.565 (0 to 1) | 59.9% (code 12) to 62.4% (code 0) | 11.4 |
| 5 | 3.822 kHz | 258.7 kHz | 1.339 (11 to 12) | 1.635 (0 to 1) | 43.9% (code 5) to 45.7% (code 0) | 10.9 |
| 6 | 2.240 kHz | 342.0 kHz | 1.341 (11 to 12) | 2.333 (0 to 1) | 54.6% (code 12) to 60.1% (code 0) | 10.2 |
| 7 | 3.739 kHz | 200.6 kHz | 1.341 (11 to 12) | 1.514 (1 to 2) | 42.7% (code 2) to 45.3% (code 0) | 11.3 |
| 8 | no clock | | | | | stopped at code 2 |

The smallest step holds in every sample that ran (1.288 at worst), but three rows are missed, and they stay pending. Sample 6 steps by 2.333 from code 0 to 1 and 1.955 from 1 to 2. Sample 1 runs clk high for only 37.4% to 38.6% of the period from code 5 up (the sweep's own settings give 38.6% at code 5 too), and sample 4 runs it high for 60.4% to 62.4% at codes 0 to 11. In sample 8 the ring never starts at codes 0 and 1: clk stays low to the deck's time limit (42.6 ms and 29.8 ms) while the ring draws about 5 nA. That run was stopped at code 2, so sample 8 has no figures, and the bench fails it. The duty spread reaches code 12, so it is not confined to the low codes, and the duty rows, which run without mismatch, cannot see it.

The pull-up was the cause of sample 8's dead ring and of the long waits. At L 0.15 it leaked into vbiasp while off, and a sample with a weak copy in the replica had vbiasp held at 1.95 V, so the pfet feeds and release timer b were nearly off and the release came 2.8 to 3.6 ms after en in samples 1 and 2 (a probe deck at code 0 with the eight samples, schematic ring). With the pull-up at L 0.5 the same probe released every sample 20 to 160 us after en, sample 8 included.

The second table is from `signoff sim signoff/devtick.toml sweep_low --corner fast` on the circuit of commit 773c6ee, with the drawn ring extracted. The run was stopped after samples 1 to 3 had run all thirteen codes and samples 4 to 6 codes 0 to 2, so samples 7 and 8 are not in it, and the sign-off run judges all eight.

| Sample | Code 0 | Code 12 | Steps, codes 0 to 12 | Duty, codes 0 to 12 |
|---|---|---|---|---|
| 1 | 4.41 kHz | 132 kHz | 1.32 to 1.33 | 44.4% to 45.4% |
| 2 | 2.16 kHz | 63.6 kHz | 1.31 to 1.33 | 59.1% to 62.1% |
| 3 | 4.77 kHz | 143 kHz | 1.32 to 1.33 | 51.1% to 51.8% |
| 4 | 7.54 kHz | | 1.31 (codes 0 to 2) | 50.5% to 50.7% |
| 5 | 5.91 kHz | | 1.32 (codes 0 to 2) | 52.6% |
| 6 | 9.74 kHz | | 1.32 (codes 0 to 2) | 50.8% to 50.9% |

Every step now lies within 1.31 to 1.33, at every code of every sample that ran, so a weak feed no longer shows as a step. The duty, though, is offset in each sample by an amount that barely changes with the code (sample 2 at 59.1% to 62.1%). The high half of the period is set in every stage by the pfet feed of one half and the nfet feed of the other, and the low half by the other two, so the mismatch between those sets moves the duty at every code alike. No output stage can take that out, since it lies in the ring's own timing, and the duty rows of the fast corner's samples stay in the pending list.

The bench and its four rows first ran in `make long`, outside CI, on the circuit of commit 773c6ee and the sweep deck of commit 6d59246, with the drawn ring extracted. That run was stopped while its trims were still going, but the eight samples had finished, with steps of 1.308 to 1.334 and duty of 41.0% to 62.1%.

The rows now sit in signoff/devtick.toml, so CI signs them off. They run at the sweep's own step limit (the period of the code before over 2000, a 1000th of the period or finer for any step up to 2.0) and at chgtol 1e-16 below 100 kHz. At the 500th and chgtol 1e-15 the bench had read codes 7 to 9 of sample 2 up to 0.56% fast in frequency and 6% off in energy against a 2000th (design note on the simulator's tolerances). Each sample took about 5 minutes of one core. The sign-off run of commit 830769b (clean-clone CI, extracted ring, schematic ladder, mux and replica) gave:

| Sample | Code 0 | Code 12 | Steps, codes 0 to 12 | Duty, codes 0 to 12 |
|---|---|---|---|---|
| 1 | 4.41 kHz | 132.0 kHz | 1.317 to 1.332 | 44.4% to 45.4% |
| 2 | 2.16 kHz | 63.6 kHz | 1.309 to 1.333 | 59.1% to 62.1% |
| 3 | 4.77 kHz | 143.2 kHz | 1.321 to 1.331 | 51.1% to 51.8% |
| 4 | 7.54 kHz | 218.5 kHz | 1.308 to 1.334 | 49.8% to 50.7% |
| 5 | 5.91 kHz | 175.6 kHz | 1.318 to 1.331 | 52.6% to 52.9% |
| 6 | 9.74 kHz | 286.6 kHz | 1.315 to 1.332 | 50.4% to 50.9% |
| 7 | 4.44 kHz | 128.2 kHz | 1.309 to 1.332 | 41.0% to 41.5% |
| 8 | 3.45 kHz | 104.1 kHz | 1.318 to 1.333 | 47.5% to 49.2% |

Every step holds, from code 7 to 8 as at every other code, and so does the lowest duty (41.0%, sample 7).

The same bench catches the feed cut. Run on the circuit of commit 20df8ba (its cells, replica and ring layout, extracted, with the bench and settings of this note; `signoff sim signoff/devtick.toml sweep_low --samples 8`), five of the eight samples step by more than 2.0 from code 7 to 8, where the cut lets go: 2.704 (sample 3), 2.597, 2.580, 2.411 and 2.031. The other three step there by 1.16 to 1.65, and every other step lies within 1.08 to 1.34. Duty ran from 19.4% to 70.5%. Only sample 2 misses, at 62.1% against at most 60%, so the row duty_max_fast_mismatch stays pending.
