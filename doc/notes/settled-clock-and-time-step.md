# Settled clock and converged time step

The first sweep read the upper codes while the bias was still moving, and its low codes depended on the simulator's step limit. Both made figures that a rerun with other settings would not repeat.

The clock was not settled for two reasons. When en rises, vbiasn is connected to the selected tap and draws its charge out of the ladder, whose top node carries the 0.2 pF of the ibias pin and recovers through megohms over several microseconds. The ring was released after 3.5 us, before that. Then the first drawing of the ring ran en_rb beside the vbiasn spine (7 fF over the row), and en_rb falling at the release kicked vbiasn down, so on the extracted ring the period at code 21 (typical) fell by 16% over its first three periods. Release timer a now holds the ring for about 10 us at typical (8 diode-matched units into 24 fF), and the drawn ring keeps every switching bus behind a supply rail and a shield from both bias spines (0.23 fF from vbiasn and 0.40 fF from vbiasp to all switching nets together, extracted).

The low codes scattered with the step limit because a slow ramp integrated with long steps reaches the latch's trip point early or late. At code 0 (typical) a step limit of about a 330th of the period gave one period 17% short in fifteen, while a 1000th and a 2000th gave the same frequency to 0.02%. reltol 1e-3 in place of 1e-4 scattered the periods at code 4 by up to a third, so every bench keeps 1e-4. The sweep limits the step to a thousandth of the period below 100 kHz (measured by a coarse run to the second edge) and to 10 ns above. A 500th kept the three corners within 0.1% at codes 0, 4 and 7 but moved mismatch samples at their lowest codes by up to 10.6% (time-step study in the design note on CI time), so the thousandth stays.

## The first three periods

The sweep first measured the three periods before the fourth rising edge, and doubling that run (to the eighth edge) moved typical code 0 by 4.0%, typical code 4 by 2.0% and fast codes 13 and 21 by 1.5% and 0.8% (make records on the extracted ring of the circuit as signed off before this change). A single-code run of the sweep bench to the sixteenth edge at typical, code 0, extracted ring, shows why: the periods after the release run at 1844, 1976, 2013, 2019 and then 2020 Hz to within 0.01%, so the first three are 8.7%, 2.2% and 0.4% slow while vbiasp, set by the replica at an eighth of a feed's current, comes to rest after release timer b. At fast, code 13, the first three are 3.1%, 1.1% and 0.3% slow in the same kind of run.

Fix: the sweep now stops at the eighth rising edge, so its three periods are the fifth to the seventh, and the doubled run stops at the sixteenth.

The replica of commit 773c6ee carries a whole feed's current, and with it the codes below 100 kHz are settled from their first period (0.014% at typical, 0.030% at slow), so they now stop at their second edge, while the codes above still stop at the eighth (design note on CI time).

## Record

`make records` runs the sweep bench at codes 0, 4, 13, 21 and 31, at typical and fast, three times: as the sweep runs it (to the eighth edge, and to the second below 100 kHz), with the run doubled (to the sixteenth and the fourth), and with every step limit halved. Frequency and energy per cycle are taken over the last three periods, or the one period below 100 kHz, as in the sweep. This record is from make records on commit 0259daf (circuit of commit 773c6ee, extracted ring), with the ring's wait in reset at the truncation error's step and each code's step limit from a coarse run of its own:

| Corner | Code | Frequency | Doubled run | Half step | Energy per cycle | Half step |
|---|---|---|---|---|---|---|
| typ | 0 | 2947.06 Hz | +0.002% | -0.024% | 1.1085 pJ | +0.006% |
| typ | 4 | 14322.8 Hz | -0.003% | -0.026% | 1.0517 pJ | +0.009% |
| typ | 13 | 474.811 kHz | -0.001% | -0.006% | 0.9978 pJ | -0.014% |
| typ | 21 | 6.15046 MHz | +0.120% | +0.000% | 0.9577 pJ | -0.000% |
| typ | 31 | 45.8174 MHz | +0.036% | +0.000% | 0.9604 pJ | +0.000% |
| fast | 0 | 6872.46 Hz | +0.000% | -0.030% | 1.5505 pJ | +0.010% |
| fast | 4 | 21021.7 Hz | -0.000% | -0.025% | 1.4053 pJ | +0.008% |
| fast | 13 | 271.097 kHz | -0.005% | -0.018% | 1.3122 pJ | -0.011% |
| fast | 21 | 2.58023 MHz | +0.078% | +0.000% | 1.2765 pJ | +0.002% |
| fast | 31 | 33.2502 MHz | +0.089% | +0.000% | 1.2171 pJ | -0.000% |

Halving every step limit moves no frequency by more than 0.030% and no energy by more than 0.014%, so the time step is converged at these codes (limit 1%). Doubling the run moves no figure by more than 0.120% (typical code 21), against 0.5%. Before the release timer's cascode (attempt 3 below) the same record gave 0.520% at fast code 31, when the ladder's top segment was still of the common length.

## Fast code 31: the ladder after en

The same bench run to the 64th edge at fast, code 31 (records run with a 64-edge stop, extracted ring, before the ladder's top segment was lengthened), showed the clock creeping from 14.08 MHz in its first period to 14.16 MHz at the eighth, 14.23 MHz at the sixteenth and 14.40 MHz at the 64th, 4.4 us after the first edge, with a time constant of about 1.8 us. That is the ladder's top node, with the 0.2 pF of the ibias pin, recovering from the charge that vbiasn took out of it at en. Release timer a ended about 5 us after en at the fast corner, against 10 us at typical and 20 us at slow.

Three attempts:

1. Stop at the 64th edge above 6 MHz. The doubled run to the 128th edge was stopped before it ended; read off the 64-edge run's curve, it would move the figure by about 0.3%. But each such code took 5.5 minutes of one core against about a minute, which would add some 45 minutes to every sweep. Not taken.
2. Keep vbiasn on its tap while en is low, so that en draws no charge from the ladder: the mux drove vbiasn directly, and a switch cut the replica's nfet string while disabled. Doubling the run then moved fast code 31 by 0.094% and fast code 21 by 0.065% (sweep bench to the eighth and sixteenth edge, extracted ring). But stage 1, which sees the ring's twist in the reset state, then pulls outb down through its nfet feed against the reset pfet: with en low the ring drew 10.3 uA at fast, 14.6 uA at typical and 15.5 uA at slow at code 31, against 3 nA or less with vbiasn at vss (disabled design run). Not taken: the architecture cuts vbiasn while disabled for this reason.
3. Release timer a with a cascode on its units, so that it no longer ends first at the fast corner (design note on the release timer's spread). It now ends 11.7 us after en at fast, 15.0 us at typical and 18.2 us at slow (release design run, code 31, schematic), and doubling the run moves fast code 31 by 0.10% and fast code 21 by 0.07% (same sweep runs). Taken; the record above is of this circuit.
