# The replica drew a feed's current at every code

The first replica was 4 by 4 feed units on each side, so it carried one feed's full current whenever en was high. At the top codes that is microamperes, and it sat on vdd, outside the ring's supply, so no energy row saw it. With the ring left out, ladder, mux and replica drew 14.6 uA at the slow corner and code 31.

Fix: both replica arrays are 8 feed units in series, which carries an eighth of a feed's current and keeps the ratio of the pfet to the nfet array. At the slow corner and code 31, the supply energy per cycle outside the ring (vdd: bench current, ladder, mux, replica and the clock load's own gate) fell from 0.58 pJ to 0.12 pJ (single-code runs of the schematic, before and after). vbiasp now slews about eight times slower after enable, which release timer b covers from code 8 up. Below code 8 the pfet feeds are open and the release does not wait for vbiasp.

The stacked arrays did not copy the feed, and they were replaced by one copy of each feed path, which again carries one feed's current (design note on the replica).
