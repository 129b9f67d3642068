# pfet feed leakage sets the low codes at the fast corner

At the fast corner (ff, 70 C, 1.98 V) a minimum pfet_01v8 carries 1.95 nA with its gate at its source and |Vds| at 1.98 V, and 0.72 nA at half the supply (sizing tables, feed devices). The nfet feed at code 0 carries about 0.2 nA, and the replica cannot raise vbiasp above vdd, so vbiasp sits within 12 mV of vdd at code 0 and the pfet feeds run on leakage. A stage trips on whichever half reaches its latch first, so at the low codes the pfet half sets the delay. In the full sign-off run, code 0 ran at 26.8 kHz at the fast corner against the specification's 20 kHz, the lowest codes there stepped by only 1.08 to 1.16, and the span came to 760 against 3000 (791 in the later run of .ci/run). The bias bench shows the pfet feed at code 0 carrying 1.44 times the nfet feed there, while at every other code and corner it carries 0.39 to 0.87 times the nfet feed.

A second pfet path was found while writing the cell's comments, and has not been simulated on its own: the reset pfet on outb is also a minimum pfet, so at the fast corner it leaks into outb against the nfet feed that discharges it. A longer reset pfet (L 0.5 leaks about 1 pA there) removes that path but not the feeds' own leakage.

A separate design study (schematic, outside the project) tried a pfet switch in series with each pfet feed, turned off by a detector when four pfet feed units with their gates at vdd leak more than one nfet feed carries at vbiasn. It brought code 0 at the fast corner to 11 kHz (with 2.1 pJ a cycle of ring energy there) in its runs, at the cost of a fifth device in the pfet stack and a new control signal; it has not been checked at every code and corner.

Not fixed yet. The feeds stay at minimum size, so the fix has to come from the cell or the bias. The rows bottom_hz and step_min at the fast corner stand in signoff/pending with this reason.
