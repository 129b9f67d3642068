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

## A slower machine

The CI of commit 1ee0ce9 ran the first thirteen codes of the typical sweep in 62 minutes, where the CI of commit e3b286b ran each whole sweep in about 35 minutes of one core. The circuit is not the cause. Codes 8 and 24 of the sweep bench took the same 5.2 minutes of one core on the schematic ring of commit 20df8ba and of commit 773c6ee, run side by side while that CI ran. Each ngspice run simply went about 2.5 times slower on that machine. With the old time-outs (100 minutes for a sweep, 90 for a trim) its corner sweeps would run out, so every bench's time-out is now twice what it was. A time-out only ends a run that would otherwise be judged, so no figure depends on it.

## Two hours on this machine

The CI that took commit 1add011 in was stopped after 7200 s, the most that a CI may take, in the devtick sign-off. The machine is the cause, and no change of the benches that we can support with runs brings the CI within two hours on it. What was run on it, with nothing else running unless said:

- The extracted ring of commit 20df8ba (the circuit whose CI passed in 5925 s) and of commit 773c6ee ran code 8 of the sweep bench at typical in the same 2 minutes 29 seconds, side by side (signoff sim, one thread each). The circuit is not the cause.
- One run of codes 8 and 24 (a copy of the sweep deck as signoff wrote it, one thread) took 3 minutes 26 seconds alone, the final run of code 8 124 s of analysis for 18,852 time points. Eight copies side by side took 407 s in all, and the same analysis 178 to 257 s each. Every run goes about twice as slow when all eight cores are busy, so the machine gives about four cores' worth of work.
- make sweep at typical on eight workers printed its first code at 4 minutes, against 1 minute 22 seconds (and 4 minutes 14 seconds for the whole sweep) on the machine of commit e3b286b. In the CI of commit 1ee0ce9 the typical sweep ran codes 0 to 12 in 60 minutes, about 110 minutes for a sweep against 35.

Scaled by three, the 5925 s of the CI of commit e3b286b come to about five hours, and the rows added since (the fast-corner mismatch bench, the bias and disabled benches) add to that. To finish in two hours the simulations would need to cost about a third of what they cost now. What we measured toward that, on code 8 at typical and the sweep records of the CI of commit 1ee0ce9:

| Change | Time | Figures | Why not taken |
|---|---|---|---|
| KLU in place of Sparse 1.3 | analysis 2.5% shorter | frequency 0.0007% higher | too little to matter |
| device bypass (option bypass=1) | analysis 15% shorter, device load 22% shorter | frequency 0.03% lower | changes every figure; not run at the other corners or over the samples |
| measure periods 3 to 5 (stop at the sixth edge) | about a fifth of each sweep | within 0.005% of periods 5 to 7 at typical and fast up to codes 12 and 13, 0.071% at slow code 16, rising with the code | not read above code 16, and mismatch sample 2 moves by up to 3.8% (below) |
| measure periods 1 to 3 (stop at the fourth edge) | about two fifths of each sweep | within 0.006% at typical and fast, 0.53% at slow code 16 | the slow corner's upper codes are still settling |

Even with all four, and the project's own trim and fast-mismatch rows moved out of CI, we estimate from these times that the sweeps, the model bench and the start-up and trim runs that the locked rows need would take about two and a half hours of this machine. The two-hour limit needs a faster machine, or a sweep that runs the release once for several codes, which has not been built.

Mismatch sample 2 at typical (CI of commit 1ee0ce9) does not repeat one period at some codes: at code 0 its third period is 9.4% short and the others within 0.5% of each other, and at codes 7 to 9 its periods differ by up to 0.3% from one to the next, with clk high for 62% to 65% of the period. The corners and sample 1 repeat to 0.1% or better. Its step figures therefore depend on which periods are measured; the sweep measures periods 5 to 7 as before.

## A shorter CI

A second look at the machine that this was written on put each ngspice run at about the speed of the CI of commit e3b286b: with eight copies of the sweep deck side by side, each run of the typical sweep took 216 time points a second (profile below), and the CI of commit e3b286b ran sweeps of the same length (about 555,000 time points, below) in 30 to 44 minutes each. Against that CI, the CIs that ran out of time carried the new circuit and the project's rows added with it, above all the eight fast-corner samples of sweep_low and the trim at slow and fast. So we cut the work itself, and kept every step limit and tolerance.

Profile of the typical sweep, as signed off until now (a copy of the deck with `rusage` after every run, codes split over eight runs side by side, extracted ring, circuit of commit 773c6ee):

| Codes | Time points, with rejected ones | Share |
|---|---|---|
| 0 to 6, each with its coarse run | 33,100 to 34,600 each | 43% |
| 7 to 9 | 22,100 to 22,300 each | 12% |
| 10 to 31 | 16,600 down to 8,400 each | 48% |
| all 32 | 555,486 | 2971 s of analysis |

Below 100 kHz a period costs about 2,840 accepted points, some 1,050 of them at the step limit and the rest at the edges, and the eight periods are most of it. But on the circuit of commit 773c6ee the first period after the release is already settled there. In the same profile the first period of codes 0 to 13 at typical lies within 0.014% of the mean of the fifth to seventh, and at slow (a run of codes 0 to 9 to the eighth edge) within 0.030%. The slow first periods of the design note on the settled clock and time step were those of the replica that carried an eighth of a feed's current. Above 100 kHz they are still there (0.68% at typical code 23 for the first period, and 0.39% for the mean of the first three).

What changed:

1. Below 100 kHz, codes 0 to 9 by the deck's guess of the frequency, every code stops at its second rising edge and is measured over that one period (deck parameter low_edges). After the first of these codes the step limit is the period of the code before over 2000 in place of a coarse run, a 1000th of the period or less for any step up to 2.0 (period_carry, as sweep_low has used). Against the sweep as signed off until now, codes 0 to 9 moved by at most 0.032% in frequency, 0.015% in ring energy per cycle and 0.02 points of duty at typical and slow. Supply power moved by up to 0.91% at typical and 1.16% at slow at codes 7 to 9, where the bias chain's current is still settling in the first period; no row holds supply power below 1 MHz. Codes 10 to 31 run as before.
2. A mismatch sample is judged on adjacent-code ratios alone (rows step_min_mismatch and step_max_mismatch), so from 100 kHz up it stops at its fourth rising edge and is measured over the first three periods (sample_edges; signoff gives a sample's seed to the post script). The slow first periods move adjacent codes alike: at typical without mismatch, the ratios from the first three periods lie within 0.054% of those from the fifth to seventh, except the step from code 30 to 31, at 0.42% (ratio 1.348).
3. The model bench runs eight workers on four adjacent codes each, so that its low codes also take the step limit from the code before, and stops its low codes at the second edge. Its typical run gives a held-out error of 10.46% and trims of 0.979 (code 6) and 1.016 (code 9), as before the change, in 2 minutes 53 seconds with the machine otherwise nearly idle. Eight workers matter most to the planted fault mux_taps_crossed, whose three model runs sign-off makes one after another on one core's share.
4. The project's own rows on the startup and trim benches (startup_mode, and trim_1m_miss, which holds the 1 MHz search on transistors to end without a miss) sit in a file of their own named like a limits file, signoff/parts/devtick_first.limits.toml, because sign-off merges such files first and queues runs in the order of the rows. The three start-up runs and the trim, its longest single-core runs, then start with the first sweeps rather than after them.
5. The project's own rows that took most time move to a configuration of their own, signoff/long/devtick_long.toml, which `make long` signs off outside CI: the transistor trim at every corner and the low codes at the fast corner with mismatch. The locked trim at typical stays in CI. The fast-corner samples came back into CI later (section The wait in reset).
6. We tried one more, stepping the codes from 100 kHz up in one run after a single release, and it failed: the ladder takes microseconds to settle after a code change (design note on settling after a code change).

The sweep bench at the new settings (`signoff sim signoff/devtick.toml sweep --corner typ,slow,fast` and `--samples 4` at typical, circuit of commit 773c6ee, extracted ring) wrote 237,317 accepted time points at typical, against 380,960 for the same sweep as signed off until now, so 62%. Slow took 227,187 and fast 253,370, and mismatch sample 2 took 198,498, 52%. Every corner figure of the README's table came out the same to its digits, the slow corner's span at 22665 against 22669, and samples 1 to 4 gave adjacent-code ratios of 1.150 to 1.552.

A clean-clone CI of commit b178fe7 on the same machine (`env -u HOME CI=true bash .ci/run`, with nothing else running after its first half hour) ran the three start-up runs and the first five sweeps side by side from its start. The corner sweeps took about 45 minutes each and the samples about 33 minutes, with eight runs sharing the machine; the start-up runs about 45 minutes. Every run but the trim had ended 99 minutes after the start, but the trim at typical, queued behind the sweeps, the top and clock runs and the start-ups, started 54 minutes in and ran for more than an hour, so that CI went past 7200 s. The own row trim_1m_miss now queues the trim first as well. From the times of that CI we expect a whole CI of about 110 minutes, which is close to the limit; no whole CI has run with the trim queued first.

Device bypass was measured again on the new deck: it moved codes 11 to 13 at typical by 0.25% to 0.28%, so it stays off.

## The wait in reset

Every bench that starts the ring from en ran its whole transient at the step limit of the ring's edges, also through the release timers' wait of 12 to 40 us (more in a mismatch sample), while the ring sits in reset. At 10 ns a step that wait cost 1,500 to 4,000 time points at each code from 100 kHz up, and at the 2 ns of the top and start-up benches five times as many. The sweep, clock, top and startup decks now run the wait with nostepsizelimit set and no tmax, so that only the truncation error limits the step, stop when en_r reaches a tenth of the supply, which comes before the ring's reset devices let go, and resume at the deck's step limit, which ngspice takes from tstep once nostepsizelimit is unset.

The step limit from the release on is the same, and so are the figures. At typical (codes 0, 4, 13, 21 and 31, sweep bench, record_codes) frequency, ring energy, supply power and duty moved by at most 0.004%, with 3% fewer time points at code 0 and 15% to 25% fewer from code 13 up. On fast mismatch sample 2 at a 2000th of the period, codes 6 to 9 of the old and new decks agree within 0.004% in frequency and energy. At a 1000th and a 500th the two decks differed by up to 0.2% at codes 7 to 9, which turned out to be the chgtol of 1e-15 there, not the wait (design note on the simulator's tolerances); those codes now run at 1e-16. The top bench at slow gave 38.788 and 37.242 MHz at 0 and 70 C, as before. The start-up bench (sign-off run below) gave every start time and period count of the README to its digits, and end-of-run mode errors of 0.035%, 0.009% and 0.122% against 0.039%, 0.011% and 0.127%.

With the wait cut, the eight fast-corner samples (sweep_low, about 5 minutes of one core each) run in CI again, and CI starts the sign-off of cero_ring beside that of devtick. The clean-clone CI of commit 830769b on this machine (`env -u HOME CI=true bash .ci/run`, nothing else running) took 3689 s. The corner sweeps took 15 to 19 minutes each, the typical samples 10 to 18, the start-up runs 16 to 20 and the fast samples 4.5 to 5.2, with eight runs sharing the machine, and every run but the trim had ended 48 minutes after the start. The trim at typical, queued first, took 55 minutes, and the planted faults 325 s after it. The trim is therefore the longest path. Its 220 us run on transistors is the specification's, and most of its time points lie in the 32-cycle windows at codes 19 to 23, at 3 to 10 MHz, where the edges and not the step limit set the step.

## Not taken

Each of these would cut the sweeps further, but each weakens a figure that a row rests on:
- fewer diode instances, since the diode's mismatch model rests on them (design note on the diode's mismatch);
- a step limit longer than a 1000th of the period at the low codes, since a 500th moved mismatch samples by up to 10.6% at code 0, a 250th moved fast code 7 by 2.1%, and at a 330th single periods came out 17% short (design note on the settled clock and time step);
- fewer edges from 100 kHz up at the corners, since the first three periods after the release run slow there while vbiasp settles.

CI now ends within the 7200 s that a CI may take, and the 30-minute aim stays missed, in signoff/pending.
