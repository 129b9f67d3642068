# Output buffer drew most of the ring energy

The first cut put a minimum-length inverter (nfet 0.42/0.15, pfet 0.84/0.15) on each output of stage 7. At code 8, typical, the ring cells took 0.42 pJ a cycle and the buffers 3.08 pJ (ngspice, schematic, buffers on their own supply).

Cause: a CERO output ramps slowly up to about the latch device's turn-on voltage before it snaps. A short buffer nfet is stronger there than the long latch device, so the buffer conducts through the whole ramp, as the inverter after a current-starved ring does.

Fix: the first buffer stage uses W 0.42, L 1 devices, weaker than the latch devices, so it draws less than a feed during the ramp. The buffers then took 0.14 pJ a cycle at the same code.
