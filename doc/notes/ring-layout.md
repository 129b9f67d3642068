# Stage tracks of the drawn ring

The drawn ring core (layout/cero_ring.py) is one row: a dummy, the seven cells in the folded order 4 3 5 2 6 1 7, a second dummy and the output cell with the two buffers and the clock driver. The folded order keeps every stage wire within two cells. Each cell has its in and out pins on the upper side of its latch (in at the input gate, out just off the latch gate) and inb and outb on the lower side. The stage wires run on met4 with met3 drops from the pins, out wires above the row and outb wires below it.

## Floorplan

| Item | Drawn as |
|---|---|
| Cell | 9.25 um pitch. The series devices xswa and xswb have their gate contacts on the vbiasp spine beside the feeds' contacts, and the 0.9 um of bare diffusion that kept the old pfeed_off gate off the feed is gone (it was 11.05 um) |
| Core | 73.9 x 13.6 um, 1005 um2 (86.5 x 12.3 um, 1066 um2 before) |
| Track | Spans its own drops only, 0.2 um past the first and the last. Every track used to have the longest stage's length, about 25 um |
| Rows | Three a side, 1.28 um apart. A track takes the lowest free row on its side, in the order of the left ends, with 0.6 um between two tracks in one row |
| Shields | Met4 in the slot between two rows wherever tracks run on both sides of the slot, 0.5 um past their ends. Tied to vdd above the row and vss below it by met3 drops onto the met2 shields of the bias spines, at least one a shield and about every 8 um, clear of the stage drops by 0.7 um |
| Twist | o7 and o7b cross through the row on met3 in the dummy beside stage 7, 1.5 um apart. o7 runs above the row from stage 7 to the dummy and below it from there to stage 1's inb and the buffer, and o7b the other way round |

The pfeed_off bus above the vdd rail is gone with its drop, and en_r now sits where pfeed_off was, 0.45 um closer to the rail. The core's height is set by the track rows, which start where they did.

## Why the tracks are shielded

At the two ends of the fold a stage's input wire and output wire leave the cell in the same direction and run side by side for a whole cell: o3 beside o4 at the left end, and o6 beside o7 and o6b beside o7b at the right end. In the middle of the row the wires of the two directions also cross over one pin pitch (1.04 um) at every cell. With every track at one length and 0.64 um row pitch, the before extraction below gave 3.36 fF from o3 to o4 and 3.35 fF from o6 to o7, against 0.21 to 1.02 fF for the other stages. Because a stage's output follows its input, that coupling helps the stage along, and stage 4 took about 28% less time than the others at fast code 0.

With a grounded shield between any two tracks that face each other, what is left between consecutive nodes sits in the cell of the later stage, where its input drops run beside its output drops 1.04 um apart. That is the same in every cell as long as each stage's input and output drops leave on the same side. This is why the twist was moved into the dummy. With the twist at stage 1's pins, o7b came up to stage 1's in pin from below while o1 left upward, and stage 1 got 0.43 fF against about 1.05 fF for the others.

A shield costs little energy. A node that loses C of coupling to a neighbour that also swings the full supply gains about C to the shield, and either way every rise of either node draws C VDD^2 from the supply. The shorter tracks are where the energy comes from.

## Results

Every figure comes from the extracted layout (Magic, through signoff). Before is layout/cero_ring.py with the schematic change alone (series device gates on vbiasp, pfeed_off bus, drop and pin removed), drawn to a scratch GDS and run through `signoff run` on a copy of signoff/cero_ring.toml that points at it, which passed DRC and LVS. After is the script of this change, from `make layout` and `signoff run signoff/cero_ring.toml`, which ended SIGNOFF PASS.

Wiring is all the capacitance on the node in the extracted netlist. Coupling is between a stage's input pair and its output pair (o6/o6b to o7/o7b for stage 7, o7b/o7 to o1/o1b for stage 1), the two terms between nodes in phase, that is o(k-1) to ok and o(k-1)b to okb, with stage 1 taking o7b to o1 and o7 to o1b. The two cross terms add 0.17 to 0.44 fF after and 0.17 to 0.35 fF before.

| Stage | Output wiring before, fF (o, ob) | After, fF | Coupling from input, before, fF | After, fF | Delay at fast code 0, before, us | After, us | Delay at slow code 31, before, ns | After, ns |
|---|---|---|---|---|---|---|---|---|
| 1 | 9.23, 9.22 | 8.73, 7.76 | 0.43 | 1.08 | 17.53 | 15.59 | 3.58 | 3.30 |
| 2 | 10.84, 10.79 | 8.70, 8.10 | 2.04 | 1.05 | 17.21 | 15.73 | 3.19 | 2.88 |
| 3 | 9.63, 9.44 | 6.56, 6.42 | 1.04 | 1.09 | 17.30 | 14.30 | 3.26 | 2.84 |
| 4 | 11.08, 11.00 | 8.14, 8.14 | 6.66 | 1.14 | 12.51 | 15.55 | 2.78 | 2.75 |
| 5 | 9.67, 9.67 | 7.85, 8.60 | 1.12 | 0.99 | 17.10 | 15.72 | 3.16 | 3.00 |
| 6 | 11.03, 11.01 | 7.83, 8.70 | 1.75 | 1.07 | 17.59 | 15.62 | 3.28 | 2.87 |
| 7 | 11.15, 11.14 | 11.32, 13.18 | 6.64 | 1.16 | 16.16 | 22.60 | 3.37 | 3.96 |

The consecutive coupling spread falls from 15 times (0.43 to 6.66 fF) to 1.17 times (0.99 to 1.16 fF). The largest coupling between nodes that are not consecutive falls from 2.21 fF (o2 to o4, and o2b to o4b) to 0.20 fF (o1b to o6). The ring nodes carry 120 fF of wiring together after against 145 fF before, and the whole netlist 231 fF against 249 fF.

Stage 7 is now the slow one, 22.6 us at fast code 0 against 14.3 to 15.7 us for the other six, and 3.96 ns at slow code 31 against 2.75 to 3.30 ns. It drives the two buffers (gates of L 1) on top of the next stage, and before this change the in-phase coupling from o6 hid that load. The twist in the dummy adds to it too. o7b has the longest track (19 um above the row from stage 1 to the dummy) and o7 to o7b couples 2.07 fF, where every other pair has 0.93 fF. Putting the two crossings in the free middle of stage 7's own cell would cut the upper piece of o7b to about 12 um.

The delays are the mean of the 50% crossings of both outputs on both edges over the last three periods before the eighth rising edge of clk, each output against the same edge of its input. They come from a scratch deck that is benches/clock.sp with the ring nodes saved (step limit 100 ns at code 0 and 50 ps at code 31), run by `signoff sim` with `--corner fast --at code=0` and `--corner slow --at code=31` on a copy of signoff/devtick.toml pointed at the before GDS. The after runs are the same ngspice decks with only the cero_ring subcircuit in cells.spice replaced by the after extraction, so that the bias chain is exactly the one of the before runs. The seven delays add up to half the period in every run (115.4 us before and 115.1 us after at fast code 0, 22.6 ns and 21.6 ns at slow code 31). At slow code 31 the twelve edges measured for one stage spread over up to 1.8 ns after and 0.5 ns before, and the table gives their mean.

## Energy per cycle

| Run | Before | After |
|---|---|---|
| ring_epc at code 16 (benches/ring_energy.sp), typical | 1.094 pJ | 1.038 pJ |
| ring_epc, slow | 0.834 pJ | 0.792 pJ |
| ring_epc, fast | 1.422 pJ | 1.353 pJ |
| Sweep at typical, code 0 | 1.218 pJ (2.468 kHz) | 1.158 pJ (2.460 kHz) |
| Sweep at typical, code 16 | 1.094 pJ (1.094 MHz) | 1.038 pJ (1.148 MHz) |
| Sweep at typical, code 31 | 1.103 pJ (27.28 MHz) | 1.061 pJ (28.74 MHz) |

The ring_epc rows come from the two `signoff run` runs named above. At typical the sweep's energy per cycle falls by 5% at code 0 and 16 and by 4% at code 31, and each code runs 0.3% slower at code 0 and 5% faster at codes 16 and 31. The sweep figures are from `signoff sim` of the sweep bench with `--corner typ -j 1 --at code_first=0 --at code_stride=16` (codes 0 and 16) and `--at code_first=15 --at code_stride=16` (codes 15 and 31), on the copy of signoff/devtick.toml with the before GDS, read with devtick.post.sweep_code. The after sweep runs are again the same ngspice decks with the after extraction swapped in.

## Shorter input devices

After the figures above, the input devices and the series device went from L 0.5 to L 0.25, to lift the pfet path's ceiling at the slow corner's top codes (design note on the replica). The same script draws the shorter gates, and the core is now 66.9 x 13.6 um (910 um2). The signoff run of signoff/cero_ring.toml on that layout passed DRC, LVS, ring_epc and its planted fault. Its extraction gives the table below, read from the same netlist that the run extracted.

| Stage | Output wiring o, ob (fF) | Coupling from input (fF) |
|---|---|---|
| 1 | 8.28, 7.32 | 1.08 |
| 2 | 8.20, 7.75 | 1.15 |
| 3 | 6.22, 6.12 | 1.16 |
| 4 | 7.66, 7.67 | 1.22 |
| 5 | 7.37, 8.22 | 1.08 |
| 6 | 7.90, 8.15 | 1.15 |
| 7 | 11.93, 11.43 | 1.19 |

The consecutive coupling spreads 1.13 times (1.08 to 1.22 fF), and no two nodes that are not consecutive couple more than 0.10 fF. The ring nodes carry 114 fF of wiring together and the whole netlist 214 fF. ring_epc at code 16 is 0.985 pJ at typical, 0.727 pJ at slow and 1.297 pJ at fast, against 1.038, 0.792 and 1.353 pJ for the drawn ring with the longer devices and 1.094, 0.834 and 1.422 pJ before the track change.
