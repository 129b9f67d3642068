# Ring released before the bias had settled

In the first cut, en released the ring's reset at once. At code 31, typical, the first periods were 112 and 84 ns and the clock took about 2 us to reach its final 28 ns, because vbiasn charges from vss through the ladder's tap resistance (up to about 5 MOhm) into the feed and replica gates. At code 0, vbiasp slews from vdd on the replica's 0.2 nA for tens of microseconds.

Fix: bias_replica holds the ring in reset until two release timers have run. Timer a mirrors 9 diode-matched units into 8 fF and ends about 3.5 us after en (typical), which covers vbiasn at the top codes. Timer b charges 8 fF from one pfet feed unit at vbiasp, so it waits for vbiasp at the low codes (about 50 us at code 0, typical). The replica went from 8 by 8 to 4 by 4 units, which cuts the capacitance on vbiasn.

A second failure came with the supply-ramp start-up case (en tied high, supply from 0 to VDD in 2 us). The mirror gate of timer a lagged the ramp, the mirror turned on hard, and the ring was released at 2.0 us with vbiasn far from its final value, so the clock at code 31 was still 14% away from the reset case's period 15 periods later (sign-off run, startup bench, typical). A MIM capacitor from the mirror gate to vdd keeps the mirror off during the ramp. Released at 3.8 us in the same case, the clock ended 4% from the reset case (single design run at typical, 0.2 pF on ibias), which is the ladder's own settling after a supply ramp.
