# Release timer a ran four times faster at fast than at slow

Release timer a holds the ring in reset after en while the ladder's top node recovers from the charge that vbiasn draws from it. Its current came from 8 diode-matched units with their gates on the diode and their drains on the pfet mirror, near vdd less one threshold. The diode's own units sit with their drains at their gates, 0.2 to 0.5 V. At minimum length, drain-induced barrier lowering ran the timer's units several times over the diode's 100 pA a unit. That gain rises with the supply and falls with the threshold, so the timer ended 12.6 us after en at typical, 20.4 us at slow and 6.5 us at fast (release design run, code 31, schematic). The ladder recovers with a time constant of about 1.8 us at fast, so its top node was still 4.6 mV short when the ring started there. Doubling the sweep's run then moved fast code 31 by 0.44% and fast code 21 by 0.35% (sweep bench to the eighth and to the sixteenth edge, extracted ring).

Fix: a cascode with its gate on tap 16 holds the units' drains at 0.16 to 0.19 V over the corners, where they sat above 1 V, on the mirror's gate. The diode's own units sit with their drains at 0.22 to 0.48 V, so each timer unit now carries near the diode's current at every corner. With the timer's current now that small, the units went from 8 to 16 and the timing capacitor from 24 fF to 9 fF. The reset device on the timing node is long, as the mirror is. The same release design run gives 15.0 us at typical, 18.2 us at slow and 11.7 us at fast. The top node is then 0.27, 0.09 and 0.51 mV short, and doubling the run moves fast code 31 by 0.10% and fast code 21 by 0.07% (same sweep runs). The slow release stays under the 20 us at which the trim bench raises start.

A timer that charges from the diode's current in this way sets its delay with the diode's current and a MIM capacitor, and the ladder's resistance does not enter. The timer therefore does not track the ladder's time constant. It holds that time constant about six times over at fast and more at typical and slow, which leaves room for the resistor corners.

## What the cascode cost: the release during a slow supply ramp

With its drains near vdd, the old timer ran slowly while the supply was low, so it held the ring through most of a supply ramp. The cascoded timer runs at nearly its full rate from the start of the ramp. In the ramp bench's 20 us supply ramp with en tied high, at the fast corner and code 31, it now releases the ring 10.9 us into the ramp, with the supply at 1.08 V. The clock then follows the supply up: its period is 69% longer than the reset case's at 12 us and 16% longer at 15 us, overshoots to 8% shorter at 20 us, and comes back within 0.45% of the reset case by 31.5 us (ramp bench at the fast corner, code 31, run on to 32 us in place of its sixteenth edge, extracted ring). So the clock ends in the right mode, but about 170 periods pass before it is within 2% of its final period, against 8 on the old timer (make crossings, commit fbe4aa5). The ramp bench stops at its sixteenth edge, which now comes while the supply is still rising, so its measure fails there. At the fast corner, code 0 after the 20 us and 1 ms ramps still starts within 2 periods and ends within 0.01% of the reset case. Every slow-corner case starts within 1 period and ends within 0.26% (ramp bench at slow and fast, to the sixteenth edge).

Fix: a supply-rise hold in bias_replica. A 20 fF MIM capacitor from vdd to a node rise passes C dV/dt into a diode-connected nfet (W 0.42 um, L 1 um), and four copies of that diode mirror four times the current onto the timer's node, ta. While the supply rises faster than about 2 V in 100 us, the hold sinks more than the 1.6 nA that the timer's mirror delivers, so the timer stays in reset. Once the supply stops rising, rise falls back through its diode within about 2 us and the timer runs its full 11.6 to 18.2 us. A 20 us ramp carries 1.6 to 2.0 nA through the capacitor, and the hold then sinks four to five times the timer's current. A 1 ms ramp carries 40 pA, so the hold takes about a tenth of the timer's current and the release comes mid-ramp, as it did before. rise rests at vss, so the hold draws no current. It is armed through a series nfet on en_rb, which is high only while the ring is held in reset, so a supply step in operation cannot reset a running ring. The hold's drains on ta lengthened the release by about 5% (11.7 to 12.3 us at fast, ramp bench's reset case), so the timer's capacitor went from 9 fF to 7.8 fF to keep the release where it was. The release design run gives 15.1 us at typical, 18.2 us at slow and 11.6 us at fast, with the ladder's top node 0.26, 0.09 and 0.52 mV short.

After the 20 us ramp with en tied high, code 31 now gives its first edge 36.2 us after the start of the ramp at fast, 40.1 us at typical and 44.0 us at slow, 16 to 24 us after the supply is up. No period is more than 0.25% from the final one, so the clock is settled from its first period (ramp bench at slow and fast, startup bench at typical, extracted ring, commit 21839a2). The ramp cases at code 0 still start within 2 periods and end within 0.13% of the reset case. With mismatch (4 fixed-seed samples each at slow and fast, code 31, a copy of the ramp case), the first edge after the 20 us ramp comes at 35.8 to 48.4 us at fast and 52.2 to 64.7 us at slow, always after the supply is up, with the clock settled from its first period and within 0.081% of each sample's own reset case. The same samples release the ring 13.5 to 19.9 us (fast) and 27.4 to 33.2 us (slow) after the start of the run in the reset case, against 12.7 and 19.2 us with no mismatch, so the timer's own mismatch moves the release more than the hold does. The startup bench now runs the 20 us ramp at code 31 at every corner, so the rows startup and startup_mode hold this case in CI.
