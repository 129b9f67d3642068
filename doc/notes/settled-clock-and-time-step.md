# Settled clock and converged time step

The first sweep read the upper codes while the bias was still moving, and its low codes depended on the simulator's step limit. Both made figures that a rerun with other settings would not repeat.

The clock was not settled for two reasons. When en rises, vbiasn is connected to the selected tap and draws its charge out of the ladder, whose top node carries the 0.2 pF of the ibias pin and recovers through megohms over several microseconds. The ring was released after 3.5 us, before that. Then the first drawing of the ring ran en_rb beside the vbiasn spine (7 fF over the row), and en_rb falling at the release kicked vbiasn down, so on the extracted ring the period at code 21 (typical) fell by 16% over its first three periods. Release timer a now holds the ring for about 10 us at typical (8 diode-matched units into 24 fF), and the drawn ring keeps every switching bus behind a supply rail and a shield from both bias spines (0.23 fF from vbiasn and 0.40 fF from vbiasp to all switching nets together, extracted).

The low codes scattered with the step limit because a slow ramp integrated with long steps reaches the latch's trip point early or late. At code 0 (typical) a step limit of about a 330th of the period gave one period 17% short in fifteen, while a 1000th and a 2000th gave the same frequency to 0.02%. reltol 1e-3 in place of 1e-4 scattered the periods at code 4 by up to a third, so every bench keeps 1e-4. The sweep limits the step to a thousandth of the period below 100 kHz (measured by a coarse run to the second edge) and to 10 ns above.

## The first three periods

The sweep first measured the three periods before the fourth rising edge, and doubling that run (to the eighth edge) moved typical code 0 by 4.0%, typical code 4 by 2.0% and fast codes 13 and 21 by 1.5% and 0.8% (make records on the extracted ring of the circuit as signed off before this change). A single-code run of the sweep bench to the sixteenth edge at typical, code 0, extracted ring, shows why: the periods after the release run at 1844, 1976, 2013, 2019 and then 2020 Hz to within 0.01%, so the first three are 8.7%, 2.2% and 0.4% slow while vbiasp, set by the replica at an eighth of a feed's current, comes to rest after release timer b. At fast, code 13, the first three are 3.1%, 1.1% and 0.3% slow in the same kind of run.

Fix: the sweep now stops at the eighth rising edge, so its three periods are the fifth to the seventh, and the doubled run stops at the sixteenth.

## Record

`make records` runs the sweep bench at codes 0, 4, 13, 21 and 31, at typical and fast, three times: as the sweep runs it (to the eighth edge), with the run doubled (to the sixteenth edge), and with every step limit halved. Frequency and energy per cycle are taken over the last three periods, as in the sweep. This record is from the extracted ring of the circuit as committed with this note:

| Corner | Code | Frequency | Doubled run | Half step | Energy per cycle | Half step |
|---|---|---|---|---|---|---|
| typ | 0 | 2019.8 Hz | +0.001% | -0.038% | 1.2515 pJ | -0.002% |
| typ | 4 | 9606.2 Hz | -0.001% | -0.019% | 1.1749 pJ | -0.001% |
| typ | 13 | 328.58 kHz | +0.000% | -0.002% | 1.1312 pJ | -0.001% |
| typ | 21 | 4.0683 MHz | +0.152% | +0.000% | 1.0881 pJ | -0.000% |
| typ | 31 | 20.428 MHz | +0.062% | -0.000% | 1.0854 pJ | +0.000% |
| fast | 0 | 4060.4 Hz | +0.002% | -0.025% | 1.7317 pJ | +0.002% |
| fast | 4 | 12918 Hz | -0.000% | -0.011% | 1.5004 pJ | +0.001% |
| fast | 13 | 174.35 kHz | +0.006% | -0.011% | 1.4544 pJ | -0.003% |
| fast | 21 | 1.7376 MHz | +0.290% | -0.000% | 1.4306 pJ | -0.000% |
| fast | 31 | 14.142 MHz | +0.520% | +0.000% | 1.3766 pJ | +0.000% |

Halving every step limit moves no frequency by more than 0.038% and no energy by more than 0.003%, so the time step is converged at these codes (limit 1%). Doubling the run moves every figure by less than 0.5% except fast code 31, at 0.520%.

## Fast code 31: still settling

The same bench run to the 64th edge at fast, code 31 (records run with a 64-edge stop, extracted ring), shows the clock creeping from 14.08 MHz in its first period to 14.16 MHz at the eighth, 14.23 MHz at the sixteenth and 14.40 MHz at the 64th, 4.4 us after the first edge, with a time constant of about 1.8 us. That is the ladder's top node, with the 0.2 pF of the ibias pin, recovering from the charge that vbiasn took out of it at en. Release timer a ends about 5 us after en at the fast corner, against 10 us at typical and 20 us at slow, because the diode current that it copies rises faster over the fast corner than the ladder's resistance falls.

Attempt: stop at the 64th edge above 6 MHz. The doubled run to the 128th edge was stopped before it ended; read off the 64-edge run's curve, it would move the figure by about 0.3%. But each such code took 5.5 minutes of one core against about a minute, which would add some 45 minutes to every sweep, so the sweep keeps its eight edges and the miss stands in signoff/pending. The settled top code at fast is about 2% above the sweep's figure, so the span row is judged on the low side there. Fixes still open: a release timer that tracks the ladder's resistance rather than the diode current, or a vbiasn that is precharged near its tap while disabled, so that en draws less charge from the ladder.
