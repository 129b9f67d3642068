# Trim bench voided by a time reversal in d_cosim

The sign-off run of the circuit with the leakage detector gave trim_1m_corners no value at the fast corner: ngspice printed "Error: time reversal (0.000167503016->0.0001675029931) in Icarus Shim VPI!" 167.5 us into the 220 us search, and signoff voids any run whose log holds an ngspice error.

Cause: the Icarus side of d_cosim advances in whole ticks of the logic's time precision, and when ngspice rejects a time point after the logic has run up to it, the next target lies behind the time that Icarus has reached. ngspice's shim lets the logic wait for the analog side to catch up, and it prints that message whenever the step back is longer than one tick. With `timescale 1ns / 1ps` one tick was 1 ps, so a rejected step of 23 ps near a clock edge was enough.

Fix: devtick_trim has no delays, so its precision is now 1 ns (`timescale 1ns / 1ns`). A step back shorter than a nanosecond is now inside one tick, and an edge on either clock reaches the logic within 1 ns of its analog time, against a 1000 ns reference period. The Icarus bench of the logic (make logic) and the d_cosim deck of the tests pass unchanged.
