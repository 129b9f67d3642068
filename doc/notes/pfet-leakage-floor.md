# pfet feed leakage sets the low codes at the fast corner

At the fast corner (ff, 70 C, 1.98 V) a minimum pfet_01v8 carries 1.95 nA with its gate at its source and |Vds| at 1.98 V, and 0.72 nA at half the supply (sizing tables, feed devices). The nfet feed at code 0 carries about 0.2 nA, and the replica cannot raise vbiasp above vdd, so vbiasp sits within 12 mV of vdd at code 0 and the pfet feeds run on leakage. A stage trips on whichever half reaches its latch first, so at the low codes the pfet half sets the delay. In the full sign-off run, code 0 ran at 26.8 kHz at the fast corner against the specification's 20 kHz, the lowest codes there stepped by only 1.08 to 1.16, and the span came to 760 against 3000 (791 in the later run of .ci/run). The bias bench shows the pfet feed at code 0 carrying 1.44 times the nfet feed there, while at every other code and corner it carries 0.39 to 0.87 times the nfet feed.

Not fixed yet. The feeds stay at minimum size, so the fix has to come from the cell or the bias. The rows bottom_hz and step_min at the fast corner stand in signoff/pending with this reason.
