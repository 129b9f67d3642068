# Model of the ring and its fit

model/devtick_model.sv follows the period law of the plan. The selected tap sits on a straight line in the ladder's segment count, V(k) = V0 + dV s(k), where s(k) counts the graded segments above tap 16 as 1 + 0.03 (j - 16) each. The feed current is an EKV curve with a leakage floor, I = Is ln²(1 + exp((V - Vt) / (2 n UT))) + Ileak, and each of the 14 half stages ramps its load C through V + Vx at that current and then adds a fixed delay, so T = 14 (C (V + Vx) / I + tfix). Energy per cycle is a switched part plus the ring's static power over the frequency, and the macro's supply power adds the bias current and the replica's copy of the feed current.

The model bench (`python3 -m devtick.model_bench`, signoff bench model) fits each block from its own run at the corner:

| Parameters | From | Fit |
|---|---|---|
| V0, dV | the bias chain alone at every code (benches/model_dc.sp): the tap on vbiasn | least squares on s(k) |
| Is, Vt, n | the same run: one nfet feed with its drain at half the supply | least squares of ln I |
| C, Vx, tfix, Ileak | the whole macro at every code (the sweep deck, extracted ring) | least squares of ln f |
| switched energy, static power | the same run: ring energy per cycle | least squares of relative error against 1/f |
| bias and replica share | the same run: supply power less the ring's | least squares of relative error against the feed current |

The grading of the ladder is read from its netlist, and UT from the corner's temperature. The fit is checked on sweeps made from the law with known parameters, which it returns within 1% (tests/test_model_fit.py), and a test holds the SystemVerilog functions to the Python ones to 1e-9.

## Agreement

Largest frequency error over the 32 codes (signoff sim of the model bench at each corner, extracted ring):

| Corner | At the corner's temperature | At 27 C | C |
|---|---|---|---|
| typ | 8.0% | 8.0% | 38.2 fF |
| slow | 15.4% (0 C) | 11.1% | 41.9 fF |
| fast | 6.8% (70 C) | 9.1% | 31.1 fF |

With the ladder's top segment drawn three times as long (design note on the top code with low resistors), the sign-off run of commit b63b5ab gives 11.3% at typical and 15.5% at slow, where the fit now also follows the last step's jump. Every corner holds the 20% limit, but slow at 0 C misses the plan's aim of 10%. The cause is the feed current, not the ring. At 0 C the kit's nfet goes from a slope of 33.7 per volt in ln I at code 0 to 5 per volt at code 31 more gradually than an EKV curve with one n can follow, and the EKV fit to the bias chain's own currents is already 15.5% off at its worst code. A trial fit of the EKV curve to the ring's frequencies instead (on the sign-off sweep of commit fbe4aa5) gave 2.5%, but with Vx at its bound and a leakage floor of 96 pA, which no device carries, so we keep the fit that follows each block.

## The ring run

The model bench runs the sweep deck with three changes, to fit within CI's time: it stops at the fourth rising edge and measures the third period, it limits the step to a 600th of the period below 100 kHz, and four ngspice workers run side by side with every fourth code each. It ran reltol 1e-3 from 100 kHz up until commit bb63319, described below. At typical its transistor frequencies lie within 0.34% of the sign-off sweep at every code (sweep of commit fbe4aa5, extracted ring), the largest at code 0, where the third period still runs slow while vbiasp settles (design note on the settled clock and time step). reltol 1e-3 moved codes 27 and 31 by 0.04% and halved their time points, while below 100 kHz it scattered periods by up to a third, which is why it stops there. One model run takes about 4 minutes on four cores with nothing else running.

reltol 1e-3 from 100 kHz up failed once the supply-rise hold went into the replica (commit 21839a2). At the fast corner the model bench read code 10 at 101.7 kHz and code 11 at 109.9 kHz, where the sign-off sweep at reltol 1e-4 reads 71.1 and 96.2 kHz, and model_error rose to 26.7% (sign-off run of commit 1a64fb2, extracted ring). The guess that picks the tolerance puts code 10 above 100 kHz, so its period of 14 us ran at 1e-3, and a small change in the circuit was enough to move it by a third. The model bench now runs reltol 1e-4 at every code, as the sweep does.
