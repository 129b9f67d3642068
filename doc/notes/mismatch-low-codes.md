# Opening the pfet feeds by code broke the mismatch steps

The first fix for the fast corner opened the pfet feeds at codes 0 to 7 at every corner, decoded from sel3 and sel4. The corner sweeps were fine, but with mismatch at typical the sign-off run of that circuit (stopped part way, extracted ring) showed the step from code 7 to 8 at 1.95, 2.64 and 2.11 in three of five samples, against the specification's 2.0, and one sample stalled at codes 6 and 7 inside the sweep's time limit. Below code 8 the samples ran code 0 at 280 to 630 Hz against 1.86 kHz without mismatch, with clk high for 30% to 60% of the period.

Cause: with the pfet feeds open, each output's ramp is set by one minimum nfet feed alone. The kit's threshold spread for a minimum nfet leaves the weakest of fourteen feeds with a few percent of the median current, and that stage's delay then sets most of the period, while the two half-periods are set by different feeds. From code 8 up the pfet half races the nfet half and rescues the slow stage, so the frequency jumped at the code where the feeds came back.

Fix: the pfet feeds are opened only where a pfet feed leaks more than the nfet feed carries, which is a matter of the corner, not of the code. A detector in the replica block sets four pfet feed units with their gates at vdd against four diode units. Its node sits at 2 to 240 mV at typical over eight mismatch seeds, at 2 mV at slow and at 1.36 V at the fast corner (operating points, code 0, schematic), and the open decision is that node and code below 8. At typical and slow the pfet feeds therefore stay on at every code, as in the first circuit, and at the fast corner they open at codes 0 to 7. The detector costs about 10 nA at the fast corner, in the inverter after its node, and under 1 nA elsewhere.

The sweep keeps the longer time limit and the coarse first run, which sizes the step limit to the period that a sample really has (design note on the settled clock and time step).
