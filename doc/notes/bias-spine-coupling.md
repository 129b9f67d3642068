# The first drawing coupled en_rb into vbiasn

The first drawing of the ring ran its metal-1 buses 0.14 um apart along the whole row. The extraction gave 7.0 fF from en_rb to vbiasn, 7.7 fF from pfeed_off to vbiasp and 7.0 fF from en_r to pfeed_off. vbiasn carries only about 25 fF and comes from the ladder through megohms, so when en_rb fell at the ring's release it pulled vbiasn down, and the ring's period then drifted while the ladder recovered. On the extracted ring at typical the period at code 21 fell by 16% over the first three periods and at code 31 (fast) it was still falling by 1% a period after fifteen periods, where the schematic held within 0.1% from the first period (single-code runs and a five-code sweep).

Fix: en_rb now runs below the vss rail and en_r and pfeed_off above the vdd rail, a met1 guard line and a met2 shield tied to the rail sit on each spine, and every wire that crosses a spine goes over its shield. The extraction gives 0.23 fF from vbiasn and 0.40 fF from vbiasp to all switching nets together. The shielding and the wider spacing beside the feed gates grew the core from 693 to 1066 um2 and its wiring from 168 to 263 fF, which costs about 16% in ring energy per cycle and 15% in frequency at the same code (ring_energy row at code 16, before and after).
