# Release timer a ran four times faster at fast than at slow

Release timer a holds the ring in reset after en while the ladder's top node recovers from the charge that vbiasn draws from it. Its current came from 8 diode-matched units with their gates on the diode and their drains on the pfet mirror, near vdd less one threshold. The diode's own units sit with their drains at their gates, 0.2 to 0.5 V. At minimum length, drain-induced barrier lowering ran the timer's units several times over the diode's 100 pA a unit. That gain rises with the supply and falls with the threshold, so the timer ended 12.6 us after en at typical, 20.4 us at slow and 6.5 us at fast (release design run, code 31, schematic). The ladder recovers with a time constant of about 1.8 us at fast, so its top node was still 4.6 mV short when the ring started there. Doubling the sweep's run then moved fast code 31 by 0.44% and fast code 21 by 0.35% (sweep bench to the eighth and to the sixteenth edge, extracted ring).

Fix: a cascode with its gate on tap 16 holds the units' drains at 0.16 to 0.19 V over the corners, where they sat above 1 V, on the mirror's gate. The diode's own units sit with their drains at 0.22 to 0.48 V, so each timer unit now carries near the diode's current at every corner. With the timer's current now that small, the units went from 8 to 16 and the timing capacitor from 24 fF to 9 fF. The reset device on the timing node is long, as the mirror is. The same release design run gives 15.0 us at typical, 18.2 us at slow and 11.7 us at fast. The top node is then 0.27, 0.09 and 0.51 mV short, and doubling the run moves fast code 31 by 0.10% and fast code 21 by 0.07% (same sweep runs). The slow release stays under the 20 us at which the trim bench raises start.

A timer that charges from the diode's current in this way sets its delay with the diode's current and a MIM capacitor, and the ladder's resistance does not enter. The timer therefore does not track the ladder's time constant. It holds that time constant about six times over at fast and more at typical and slow, which leaves room for the resistor corners.

## What the cascode cost: the release during a slow supply ramp

With its drains near vdd, the old timer ran slowly while the supply was low, so it held the ring through most of a supply ramp. The cascoded timer runs at nearly its full rate from the start of the ramp. In the ramp bench's 20 us supply ramp with en tied high, at the fast corner and code 31, it now releases the ring 10.9 us into the ramp, with the supply at 1.08 V. The clock then follows the supply up: its period is 69% longer than the reset case's at 12 us and 16% longer at 15 us, overshoots to 8% shorter at 20 us, and comes back within 0.45% of the reset case by 31.5 us (ramp bench at the fast corner, code 31, run on to 32 us in place of its sixteenth edge, extracted ring). So the clock ends in the right mode, but about 170 periods pass before it is within 2% of its final period, against 8 on the old timer (make crossings, commit fbe4aa5). The ramp bench stops at its sixteenth edge, which now comes while the supply is still rising, so its measure fails there. At the fast corner, code 0 after the 20 us and 1 ms ramps still starts within 2 periods and ends within 0.01% of the reset case. Every slow-corner case starts within 1 period and ends within 0.26% (ramp bench at slow and fast, to the sixteenth edge).

Not fixed yet: the release needs a supply sense of its own, for example a detector that holds en_rb until the supply is near its final value, in place of the accident of the old timer's drain bias. Listed in signoff/pending.
