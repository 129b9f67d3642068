# Release timer a ran four times faster at fast than at slow

Release timer a holds the ring in reset after en while the ladder's top node recovers from the charge that vbiasn draws from it. Its current came from 8 diode-matched units with their gates on the diode and their drains on the pfet mirror, near vdd less one threshold. The diode's own units sit with their drains at their gates, 0.2 to 0.5 V. At minimum length, drain-induced barrier lowering ran the timer's units several times over the diode's 100 pA a unit. That gain rises with the supply and falls with the threshold, so the timer ended 12.6 us after en at typical, 20.4 us at slow and 6.5 us at fast (release design run, code 31, schematic). The ladder recovers with a time constant of about 1.8 us at fast, so its top node was still 4.6 mV short when the ring started there. Doubling the sweep's run then moved fast code 31 by 0.44% and fast code 21 by 0.35% (sweep bench to the eighth and to the sixteenth edge, extracted ring).

Fix: a cascode with its gate on tap 16 holds the units' drains at 0.16 to 0.19 V over the corners, where they sat above 1 V, on the mirror's gate. The diode's own units sit with their drains at 0.22 to 0.48 V, so each timer unit now carries near the diode's current at every corner. With the timer's current now that small, the units went from 8 to 16 and the timing capacitor from 24 fF to 9 fF. The reset device on the timing node is long, as the mirror is. The same release design run gives 15.0 us at typical, 18.2 us at slow and 11.7 us at fast. The top node is then 0.27, 0.09 and 0.51 mV short, and doubling the run moves fast code 31 by 0.10% and fast code 21 by 0.07% (same sweep runs). The slow release stays under the 20 us at which the trim bench raises start.

A timer that charges from the diode's current in this way sets its delay with the diode's current and a MIM capacitor, and the ladder's resistance does not enter. The timer therefore does not track the ladder's time constant. It holds that time constant about six times over at fast and more at typical and slow, which leaves room for the resistor corners.
