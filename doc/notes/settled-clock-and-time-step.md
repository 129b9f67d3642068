# Settled clock and converged time step

The first sweep read the upper codes while the bias was still moving, and its low codes depended on the simulator's step limit. Both made figures that a rerun with other settings would not repeat.

The clock was not settled for two reasons. When en rises, vbiasn is connected to the selected tap and draws its charge out of the ladder, whose top node carries the 0.2 pF of the ibias pin and recovers through megohms over several microseconds. The ring was released after 3.5 us, before that. Then the first drawing of the ring ran en_rb beside the vbiasn spine (7 fF over the row), and en_rb falling at the release kicked vbiasn down, so on the extracted ring the period at code 21 (typical) fell by 16% over its first three periods. Release timer a now holds the ring for about 10 us at typical (8 diode-matched units into 24 fF), and the drawn ring keeps every switching bus behind a supply rail and a shield from both bias spines (0.23 fF from vbiasn and 0.40 fF from vbiasp to all switching nets together, extracted).

The low codes scattered with the step limit because a slow ramp integrated with long steps reaches the latch's trip point early or late. At code 0 (typical) a step limit of about a 330th of the period gave one period 17% short in fifteen, while a 1000th and a 2000th gave the same frequency to 0.02%. reltol 1e-3 in place of 1e-4 scattered the periods at code 4 by up to a third, so every bench keeps 1e-4. The sweep now limits the step to a 1500th of a low guess of the typical period below 100 kHz (about a 1000th of the real period) and to 10 ns above, where 10 ns and 2 ns gave the same frequency to five digits at codes 13 and 31.

`make records` runs the sweep bench at codes 0, 4, 13, 21 and 31, at typical and fast, three times: as the sweep runs it (stopping at the fourth rising edge), with the run doubled (eighth edge), and with every step limit halved. Frequency and energy per cycle are taken over the last three periods, as in the sweep. The run of the first two below was made on the extracted ring of the circuit as signed off:

| Corner | Code | Frequency, run to the 4th edge | Run to the 8th edge | Moved |
|---|---|---|---|---|
| typ | 0 | 1941.6 Hz | 2019.8 Hz | +4.0% |
| typ | 4 | 9420.9 Hz | 9606.2 Hz | +2.0% |
| typ | 13 | 328.55 kHz | 328.58 kHz | +0.01% |
| typ | 21 | 4.0573 MHz | 4.0683 MHz | +0.27% |
| typ | 31 | 20.413 MHz | 20.428 MHz | +0.07% |
| fast | 0 | 4060.3 Hz | 4060.4 Hz | 0.00% |
| fast | 4 | 12918 Hz | 12918 Hz | 0.00% |
| fast | 13 | 171.74 kHz | 174.35 kHz | +1.5% |
| fast | 21 | 1.7239 MHz | 1.7376 MHz | +0.80% |
| fast | 31 | 14.092 MHz | 14.142 MHz | +0.36% |

Energy per cycle moved by at most 0.1% in the same runs. The doubled run therefore still moves typical codes 0 and 4 and fast codes 13 and 21 by more than the 0.5% that a settled clock allows. These are the codes where the pfet feeds are on and vbiasp, set by the replica at an eighth of a feed's current, is still settling when release timer b lets the ring go (at the fast corner's codes 0 to 7 the pfet feeds are off and the figures do not move). The fix still to be made is a timer b that waits for vbiasp to settle rather than to cross, or a replica that settles faster; until then the sweep's figures at those codes are low by up to 4%. The halved-step run had not finished when this record was written, so the time-step convergence at these codes on the extracted ring rests on the single-code runs above, not on `make records`.
