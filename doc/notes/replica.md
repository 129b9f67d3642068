# The replica did not copy the feed

The first replica set vbiasp from 8 nfet feed units in series under 8 pfet feed units in series, with the pfet feed's source taken at vdd. In the cell the pfet feed sat under its input device and a feed switch (both L 0.5), so it carried less than the stack suggests, and the two stacks do not scale alike. Two cells with their outputs held at half the supply carried 0.2 to 0.53 of the nfet feed's current in the pfet feed, so the nfet half alone set the period. At the slow corner and code 0 vbiasp settled on about 5 pA, and the first clock edge came 1.97 ms after en. The fast corner's pfet feed cut and its leakage detector had faults of their own, a decision node between the rails from 38 to 47 C and a step of 3.05 from code 7 to 8 with mismatch (design notes on the fast corner and on the mismatch steps).

## Fix

The pfet path of the cell is now the input pfet, a series device and the minimum feed (W 0.42, L 0.15), with the series device and the feed both on vbiasp, so the former switch became part of the feed. With its gate at vdd the pair leaks about 10 pA at the fast corner, where the minimum feed alone leaks 1.95 nA. The replica can therefore set the pfet feed down to the 0.34 nA that the nfet feed carries at code 0 there, and the cut and its detector are gone.

The replica is one copy of each path. One nfet feed under its input device sinks the current of one pfet path (input device on enb, series device and feed), diode-connected at vbiasp. Release timer b charges its capacitor from four such pfet paths and now holds the release at every code. The pull-up that holds vbiasp at vdd while en is low is long (L 0.5). At L 0.15 it leaked into vbiasp while off, took about 60% of the copy's current at the fast corner and code 0, and in a mismatch sample with a weak copy it held vbiasp at 1.95 V and the release back for 2.8 ms.

The copy carries one feed's current while en is high, which the stacked replica had cut to an eighth (design note on the replica current). It draws from vdd, outside the ring's supply. At the top codes that is several microamperes, and the datasheet gives the supply power at every code.

## The pfet path's ceiling

With the input pfet and series device at L 0.5, as first drawn, the slow corner's top codes pressed together. There the pfet path is fully on (vbiasp at 0.06 V at code 31) and stops growing with the code, while the nfet feed goes on, and the step from code 29 to 30 fell to 1.046 on the schematic ring and 1.047 on the extracted ring, under the specification's 1.05. A steeper grading of the ladder's top segments (6% a segment in place of 3%) did not help, because more current pushes the top codes further into the same limit. Shorter input devices and series device lift the ceiling. Each line below is the sweep bench at the slow corner, codes 24 or 26 to 31, ring on its schematic.

| Input pfet | Input nfet | Series device | Smallest step at the top | Ring energy per cycle at code 30 |
|---|---|---|---|---|
| W 0.42, L 0.5 | L 0.5 | W 0.42, L 0.5 | 1.046 | 0.486 pJ |
| L 0.25 | L 0.5 | W 0.42, L 0.25 | 1.058 | 0.456 pJ |
| L 0.25 | L 0.5 | W 0.84, L 0.25 | 1.065 | 0.472 pJ |
| W 0.84, L 0.5 | L 0.5 | W 0.84, L 0.25 | 1.070 | 0.538 pJ |
| L 0.25 | L 0.25 | W 0.42, L 0.5 | 1.053 | 0.438 pJ |
| L 0.25 (kept) | L 0.25 | W 0.42, L 0.25 | 1.057 | 0.429 pJ |

The kept sizes keep every device on the strips' one width and give the input pfet and nfet one gate length, as they share a poly gate in the layout. They also halve the area of the input gates that each ring node drives, so the ring's energy per cycle falls. Off, an input pfet of L 0.25 leaks 25 pA and an input nfet 12 pA at the fast corner, against 0.34 nA in the nfet feed at code 0.

## Feed ratio

The bias bench measures the pfet path's current over the nfet feed's, each through its real path with its drain at half the supply, at all 32 codes. With the kept circuit it reads 0.66 to 1.62 at typical, 0.34 to 1.38 at slow and 0.83 to 1.96 at fast (bias bench, schematic ladder, mux and replica). The rows on the ratio ask for 0.7 to 1.4. The attempts below were made with the first sizes (input devices and series device at L 0.5) and a DC run of the bias chain beside each replica variant, at codes 0 to 31 in steps of four.

| Attempt | Replica | Typical | Slow | Fast |
|---|---|---|---|---|
| 1 | one copy of each path, nfet drain on vbiasp | 0.59 to 1.42 | 0.28 to 1.25 | 0.79 to 1.67 |
| 2 | as 1, with the pfet input device and series device at W 0.84 (series device L 0.25) | 0.79 to 1.58 | 0.51 to 1.36 | 0.92 to 1.90 |
| 3 | as 1, with an nfet cascode that holds the copy's drain near half the supply, its gate from a pfet diode on a diode unit | 0.57 to 1.11 | 0.25 to 0.70 | 0.79 to 1.55 |
| - | stacks of 2, 4 or 8 copies in series on each side, to cut the current | 0.21 to 0.73 | 0.19 to 0.65 | 0.19 to 0.75 |

Two effects set the spread. The minimum nfet feed's current rises by 1.5 times from a drain at half the supply to three quarters of it (drain-induced barrier lowering), while the pfet path's current moves by under 1.5% over the same range. With the copy's drain on vbiasp, which sits at about 1.3 V at code 0, the copy overstates the nfet feed at the low codes, and the ratio there rises above 1.4. At the slow corner's top codes the pfet path is at its ceiling, and no replica can raise it further with minimum feeds. Attempt 3 pulls the low codes down, but at the top codes its cascode starves the copy. The rows on the ratio therefore stay unmet, with attempt 1 kept, and stand in the pending list with the figures of the sign-off run.
