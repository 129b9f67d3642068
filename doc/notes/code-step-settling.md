# Settling after a code change

To cut the sweep's cost we tried to run the codes from 100 kHz up one after another in a single transient, the way the trim logic steps them: release the ring once at code 10, and after every sixth rising edge change the select pins (through the bench's 1 kohm source impedances) to the next code. That would save the release of every code after the first, about 3,000 time points a code.

It does not work above code 13. A run of codes 10 to 31 with twelve periods a code (a copy of the sweep deck, typical and slow, extracted ring, circuit of commit 773c6ee) showed the clock still moving after twelve periods at every code from 15 up:

| Corner | Code | Last period against the one before | Twelfth period against the sweep's |
|---|---|---|---|
| typ | 11 | 0.002% | settled by the fourth period |
| typ | 13 | 0.002% | settled by the seventh period |
| typ | 16 | 0.065% | +0.15% |
| typ | 23 | 0.149% | -2.7% |
| typ | 31 | 0.081% | -5.7% |
| slow | 19 | 0.207% | |
| slow | 23 | 0.168% | |

The cause is the ladder. Changing the code moves vbiasn from one tap to the next, and the charge that this takes from the ladder comes back through megohms, with the time constant of about 1.8 us that the release timer waits out after en (design note on the settled clock and time step). A period at code 31 is 22 ns, so settling to 0.01% after a step would take some 500 periods, against the 8 that the sweep runs after a release. The sweep therefore starts every code from the reset state, as before.

The same settling acts on the trim logic. Its window at a 1 MHz reference is 32 us, and the first microseconds after a code change at the upper codes run up to a few percent off, so we estimate that a window count can move by some tenths of a percent. The trim rows hold with this (trim bench, transistors with the logic, circuit of commit 773c6ee: 1.330, 1.070 and 1.092 times the target at typical, slow and fast), so nothing was changed.

What the sweep does take instead is in the design note on CI time.
