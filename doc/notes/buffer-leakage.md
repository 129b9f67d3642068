# Clock driver leakage at the fast corner

With the ring held in reset at the fast corner (ff, 70 C, 1.98 V), the ring cells drew 2.1 nA and the buffers 47 nA. The clock driver (pfet W 1.68, nfet W 0.84, L 0.15) and an equal dummy on the other side made most of it. At code 0 that leakage alone came to about 3 pJ a cycle.

Fix: the clock driver is W 0.84/0.42 at L 0.18, which still drives the 20 fF load in well under a nanosecond, and the dummy second stage is gone, since the first-stage inverters already load stage 7 evenly. The buffers then leaked 0.65 nA in the same run.
