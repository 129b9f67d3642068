# Fast corner: pfet leakage set the bottom code, and the top was too low

At the fast corner (ff, 70 C, 1.98 V, res and cap low) the first circuit spanned 26.8 kHz to 21.2 MHz, a ratio of 791 against the specification's 3000. A minimum pfet_01v8 carries 1.95 nA with its gate at its source and |Vds| at 1.98 V, and 0.72 nA at half the supply, while the nfet feed at code 0 carried about 0.6 nA. The replica cannot raise vbiasp above vdd, so at the low codes the pfet feeds ran on leakage, and since a stage trips on whichever half reaches its latch first, the pfet half set the delay. The reset pfet on outb, also at minimum length, leaked into outb beside the feed and pulled the duty cycle to 37.6%. At the top, the low-resistance ladder spans the least voltage at this corner, so code 31 was the slowest of the three corners.

Each attempt below is a single-code run of the schematic (estimated wire loads, the sweep's options, 16 rising edges, frequency over the last four periods), at code 0 and code 31 of the fast corner unless the line says otherwise.

| Attempt | Change | Code 0 | Code 31 | Span | What else moved |
|---|---|---|---|---|---|
| 0 | first circuit (sign-off run) | 26.8 kHz | 21.2 MHz | 791 | duty 37.6% at code 0 |
| 1 | reset pfet at L 0.5 | 21.9 kHz | 21.2 MHz | 970 | duty 49.8% |
| 2 | and a long pfet switch in series with each pfet feed, open at codes 0 to 7 | 10.6 kHz | 21.2 MHz | 2000 | slow and typical corner sweeps unchanged below code 8, since there the nfet half already set the delay; with mismatch it broke the step from code 7 to 8 (design note on the mismatch steps) |
| 3 | and the top 15 ladder segments 5% longer each than the one below | 10.6 kHz | 33.2 MHz | 3140 | slow codes 29 to 31 stepped 1.048 and 1.038, under the 1.05 limit |
| 4 | and 1000 diode units in place of 500, with 3% grading | 6.3 kHz | 23.6 MHz | 3730 | slow steps 1.068 and 1.054 at codes 29 to 31 |
| 5 | the switches opened only where a leakage detector finds four pfet feed units with their gates at vdd out-leaking four diode units, and only below code 8 | 7.2 kHz | 26.7 MHz | 3710 | typical and slow keep the pfet feeds at every code; runs without wire loads in the cell (the schematic after the ring was drawn) |
| 6 | no switches and no detector: the series device joins the feed on vbiasp, and a replica of one feed path of each kind sets vbiasp | 7.22 kHz | 39.5 MHz | 5470 | the pfet half now carries at every code and corner; the detector sat between the rails from 38 to 47 C and the cut broke the steps with mismatch (design note on the replica) |

The circuit kept attempt 5 until attempt 6 replaced it. Attempt 6's figures are single-code runs of the sweep bench on the schematic ring with the first sizes of the series device and input devices (L 0.5), and the sign-off run's figures are in the README. The diode of 1000 units halves I0 at every corner, which moves the bottom code down by the full factor while the compressed top moves less. The graded segments lift the top at the fast corner, but at the slow corner (res high, 0 C, 1.62 V) the top codes are already held by the latch's regeneration time, so grading past 3% made the last steps too small. Both ends of the range are therefore set against each other, and the sweep's span at the fast corner and step_min at the slow corner are the rows to watch. The sign-off run's figures on the extracted ring are in the README.

Two detectors were tried before the one kept. With four nfet feed units at vbiasn in place of the diode units, the comparison follows the code, but near the balance the node sits between the rails and the inverter after it drew 3.2 uA at the fast corner and code 0 (supply power 6.3 uW against 0.25 uW); with its node straight on the switch gates instead, the four nfet units would carry four feed currents at every code, some 2.4 uA at the fast top. The kept detector compares against the diode's own units, which carry I0 at every code, so its node sits near a rail at each corner and the decode from sel3 and sel4 adds the code. A diode whose gate is taken six taps up the ladder (64 units) reached a span of 3530, but it is no longer diode-connected, as the specification has it, and it took the slow corner's I0 down to 0.06 nA, where code 0 at the slow corner ran with periods scattered by 7%.
