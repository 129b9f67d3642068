# Model of the ring and its fit

model/devtick_model.sv follows the period law of the plan. The selected tap sits on a straight line in the ladder's segment count, V(k) = V0 + dV s(k), where s(k) counts the graded segments above tap 16 as 1 + 0.03 (j - 16) each. The feed current is an EKV curve with a leakage floor, I = Is ln²(1 + exp((V - Vt) / (2 n(V) UT))) + Ileak, whose slope factor rises linearly with the gate above threshold, n(V) = n + n' (V - Vt). Each of the 14 half stages ramps its load C through V + Vx at that current and then adds a fixed delay, so T = 14 (C (V + Vx) / I + tfix). Energy per cycle is a switched part plus the ring's static power over the frequency, and the macro's supply power adds the bias current and the replica's copy of the feed current.

The model bench (`python3 -m devtick.model_bench`, signoff bench model) fits each block from its own run at the corner:

| Parameters | From | Fit |
|---|---|---|
| V0, dV | the bias chain alone at every code (benches/model_dc.sp): the tap on vbiasn | least squares on s(k) |
| Is, Vt, n, n' | the same run: one nfet feed with its drain at half the supply | least squares of ln I |
| C, Vx, tfix, Ileak | the whole macro at every code (the sweep deck, extracted ring) | least squares of ln f |
| switched energy, static power | the same run: ring energy per cycle | least squares of relative error against 1/f |
| bias and replica share | the same run: supply power less the ring's | least squares of relative error against the feed current |

The grading of the ladder is read from its netlist, and UT from the corner's temperature. The fit is checked on sweeps made from the law with known parameters, which it returns within 1% (tests/test_model_fit.py), and a test holds the SystemVerilog functions to the Python ones to 1e-9. `python3 -m devtick.model_refit TABLE` fits the law again to the transistor table (model_table.csv) of an earlier model run, which is how model/devtick_typ.params was made for the logic bench.

## The figure

The bench's frequency error (model.freq_error_pct, row model_error) is held out. For each code we fit the whole law to the other 31 codes, with that code's tap, feed current and frequency all left out, and predict the 32nd. The row takes the worst of the 32. The fit to all 32 codes bends towards a bad code and hides part of it: a sweep made from the law with code 13 read 25% slow reads 25.0% held out and 23.3% in-sample (tests/test_model_fit.py). The bench prints the fit's own error (freq_fit_error_pct) and the feed law's worst error against the bias chain's currents (feed_error_pct) beside it, and model_table.csv gives all three at every code.

## Agreement

Worst errors over the 32 codes, from the model bench in the sign-off run of commit e3b286b (extracted ring). Refitting the transistor tables of the sign-off run of commit bb63319 with `devtick.model_refit` gives the same figures to the digits shown.

| Corner | Held out | Fit to all codes | Feed law | n, n' |
|---|---|---|---|---|
| typ, 27 C | 14.50% (code 31) | 10.28% | 1.61% | 1.484, 0.150 per V |
| slow, 0 C | 10.67% (code 31) | 8.24% | 5.01% | 1.853, 1.139 per V |
| fast, 70 C | 14.82% (code 31) | 8.93% | 1.52% | 1.455, -0.052 per V |
| slow, 27 C | 12.60% (code 31) | 9.57% | 4.11% | 1.625, 0.724 per V |
| fast, 27 C | 16.53% (code 31) | 10.71% | 1.89% | 1.467, -0.039 per V |

Code 31 is the worst held-out code at every corner, because only code 31 reads the top segment, so its tap lies beyond the others and tfix is set by codes 28 to 30 alone. The mux with two taps crossed, the planted fault of row model_error, reads 49.9%, 52.1% and 36.4% held out at typical, slow and fast (its fault tables in the sign-off run of commit bb63319, refitted).

### Attempts at the held-out figure

1. The law with one n, as the sign-off run of commit bb63319 ran it. In-sample 10.85%, 15.73% and 8.42% at typical, slow and fast, but 15.20%, 22.70% and 14.47% held out, so slow at 0 C missed the 20% limit. The feed law was already 15.42% off at slow at code 0, where the kit's nfet at 0 C goes from a slope of 33.7 per volt in ln I at code 0 to 5 per volt at code 31 more gradually than one n can follow, and the fitted ring law has to carry that error.
2. Two other feed laws, fitted to the bias chain's currents of the same tables alone: a mobility term, I = Is F² / (1 + θ F), left slow at 13.4% with θ below zero, and a free exponent in place of the square, I = Is F^a, left it at 13.5%. Neither went into the ring fit.
3. A slope factor that rises with the gate, n(V) = n + n' (V - Vt), brings the feed law to 5.01% at slow and 1.61% at typical, and the held-out error to the table above. We keep it. The fit refuses a slope factor below 1 at any code.

## The ring run

The model bench runs the sweep deck with three changes, to fit within CI's time: from 100 kHz up it stops at the fourth rising edge and measures the third period, it limits the step to a 600th of the period below 100 kHz, and four ngspice workers run side by side. Reltol is 1e-4 at every code, as in the sweep. One model run takes about 4 minutes on four cores with nothing else running.

Since the sweep's low codes stop at their second edge (design note on CI time), the bench's codes below 100 kHz do the same, and each of its eight workers runs four adjacent codes, so that after the first low code of a worker the step limit is the period of the code before over 1200 rather than a coarse run. Its typical run on the circuit of commit 773c6ee gave the same held-out error (10.46%) and trims (0.979 at code 6, 1.016 at code 9) as before, and code 0 within 0.06% of the sweep. The table below is of the earlier settings.

The bench against the sign-off sweep of the same run, code by code (sign-off run of commit bb63319, extracted ring). The sweep measures the three periods before the eighth rising edge and the bench the third period, so the bench's low codes read slightly slow at typical while vbiasp settles (design note on the settled clock and time step). Every code agrees within 0.34% at typical, 0.43% at slow and 0.18% at fast.

| Code | typ, sweep | typ, bench against sweep | slow, sweep | slow, bench against sweep | fast, sweep | fast, bench against sweep |
|---|---|---|---|---|---|---|
| 0 | 2.02 kHz | -0.34% | 1.131 kHz | -0.02% | 4.06 kHz | +0.03% |
| 1 | 2.971 kHz | -0.27% | 1.948 kHz | +0.08% | 5.411 kHz | +0.02% |
| 2 | 4.384 kHz | -0.16% | 3.375 kHz | +0.08% | 7.224 kHz | +0.02% |
| 3 | 6.482 kHz | -0.10% | 5.859 kHz | +0.03% | 9.656 kHz | +0.01% |
| 4 | 9.606 kHz | -0.07% | 10.15 kHz | +0.02% | 12.92 kHz | +0.01% |
| 5 | 14.26 kHz | -0.05% | 17.5 kHz | +0.01% | 17.29 kHz | +0.01% |
| 6 | 21.2 kHz | -0.03% | 29.95 kHz | +0.00% | 23.15 kHz | +0.00% |
| 7 | 31.57 kHz | -0.00% | 50.65 kHz | +0.00% | 31.02 kHz | +0.02% |
| 8 | 47.02 kHz | +0.00% | 84.32 kHz | -0.00% | 39.81 kHz | +0.01% |
| 9 | 69.96 kHz | +0.01% | 137.6 kHz | +0.00% | 52.93 kHz | -0.00% |
| 10 | 103.9 kHz | +0.01% | 219.5 kHz | -0.00% | 71.13 kHz | -0.08% |
| 11 | 153.6 kHz | +0.01% | 341.3 kHz | -0.00% | 96.17 kHz | -0.18% |
| 12 | 225.7 kHz | +0.01% | 515.2 kHz | -0.02% | 129.7 kHz | -0.14% |
| 13 | 328.8 kHz | +0.01% | 753.7 kHz | -0.03% | 174.4 kHz | -0.05% |
| 14 | 473.5 kHz | -0.00% | 1.069 MHz | -0.05% | 233.6 kHz | -0.01% |
| 15 | 672.4 kHz | -0.03% | 1.473 MHz | -0.06% | 311.5 kHz | +0.00% |
| 16 | 939.9 kHz | -0.05% | 1.975 MHz | -0.09% | 413.7 kHz | +0.00% |
| 17 | 1.301 MHz | -0.07% | 2.596 MHz | -0.19% | 551.5 kHz | -0.00% |
| 18 | 1.778 MHz | -0.09% | 3.349 MHz | -0.34% | 736.8 kHz | -0.02% |
| 19 | 2.389 MHz | -0.10% | 4.237 MHz | -0.43% | 984.8 kHz | -0.06% |
| 20 | 3.151 MHz | -0.10% | 5.264 MHz | -0.42% | 1.313 MHz | -0.08% |
| 21 | 4.071 MHz | -0.11% | 6.423 MHz | -0.34% | 1.743 MHz | -0.10% |
| 22 | 5.155 MHz | -0.11% | 7.702 MHz | -0.26% | 2.293 MHz | -0.12% |
| 23 | 6.398 MHz | -0.11% | 9.075 MHz | -0.20% | 2.984 MHz | -0.13% |
| 24 | 7.795 MHz | -0.11% | 10.52 MHz | -0.15% | 3.828 MHz | -0.13% |
| 25 | 9.332 MHz | -0.10% | 12.01 MHz | -0.11% | 4.838 MHz | -0.13% |
| 26 | 10.99 MHz | -0.09% | 13.51 MHz | -0.09% | 6.017 MHz | -0.12% |
| 27 | 12.76 MHz | -0.08% | 15 MHz | -0.07% | 7.367 MHz | -0.11% |
| 28 | 14.62 MHz | -0.07% | 16.46 MHz | -0.05% | 8.886 MHz | -0.10% |
| 29 | 16.54 MHz | -0.06% | 17.85 MHz | -0.03% | 10.57 MHz | -0.08% |
| 30 | 18.49 MHz | -0.05% | 19.16 MHz | -0.02% | 12.4 MHz | -0.07% |
| 31 | 24.19 MHz | -0.03% | 21.94 MHz | -0.00% | 18.48 MHz | -0.06% |

The bench ran reltol 1e-3 from 100 kHz up until commit bb63319. Once the supply-rise hold went into the replica (commit 21839a2), it read fast code 10 at 101.7 kHz and code 11 at 109.9 kHz, where the sweep at reltol 1e-4 reads 71.1 and 96.2 kHz, and model_error rose to 26.7% (sign-off run of commit 1a64fb2, extracted ring). The guess that picks the tolerance put code 10 above 100 kHz, so its period of 14 us ran at 1e-3. The agreement within 0.34% that this note gave for reltol 1e-3 was taken on the sweep of commit fbe4aa5, and did not hold for the circuit after it.
