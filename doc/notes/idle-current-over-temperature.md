# Idle current and the bias chain over temperature

With en low the replica block pulls vbiasn to vss and vbiasp to vdd, both release timers sit in reset and the ring is held in reset, so every gate input in the macro rests at a rail and the supply carries leakage alone. With en high the chain draws the replica's copy of one nfet feed, which follows the code, and the timers' small currents. Once both timers have run, every gate input of the enable and release logic again rests at a rail. Only vbiasn and vbiasp sit between the rails, and they drive feed gates, not logic.

## Runs

Every figure below comes from a schematic run of the circuit of commit 773c6ee. The sweep is the design run idle_temp, a DC sweep of temperature from 0 to 70 C in 2 C steps of the ladder, mux and replica (the ring is left out, since at DC it loads the chain only through its gates). It was run at each corner at both supply ends:

```
signoff sim signoff/devtick.toml idle_temp --corner typ --at vdd=1.62,1.98
signoff sim signoff/devtick.toml idle_temp --corner slow --at vdd=1.62,1.98
signoff sim signoff/devtick.toml idle_temp --corner fast --at vdd=1.62,1.98
```

The corners keep their process and passives (typ is tt, slow is ss with res and cap high, fast is ff with res and cap low), and the sweep sets the temperature. The currents are the supply current of the chain with the bench's 100 nA bias current taken out.

## Supply current

| Corner | Supply | en low, codes 0 and 31 | en high, code 0 | en high, code 31 |
|---|---|---|---|---|
| typ | 1.62 V | 5.23 nA at 70 C | 3.31 nA at 70 C | 8.64 uA at 44 C |
| typ | 1.98 V | 8.64 nA at 70 C | 4.04 nA at 70 C | 14.21 uA at 0 C |
| slow | 1.62 V | 0.941 nA at 70 C | 1.76 nA at 70 C | 7.87 uA at 70 C |
| slow | 1.98 V | 1.56 nA at 70 C | 2.02 nA at 70 C | 13.64 uA at 0 C |
| fast | 1.62 V | 31.5 nA at 70 C | 13.1 nA at 70 C | 8.33 uA at 0 C |
| fast | 1.98 V | 55.6 nA at 70 C | 18 nA at 70 C | 11.29 uA at 0 C |

Each figure is the worst over the sweep. With en low the current roughly doubles every 14 C at typ and fast, as subthreshold leakage does, and codes 0 and 31 differ by about 0.01 nA. To see where the leakage goes at fast, 1.98 V and 70 C, we ran the disabled bench's netlist once at code 0 with the mux and the replica on supplies of their own (a schematic operating point of the first replica, not kept as a bench, which draws the same with en low). The mux drew 10.0 nA, from five select inverters that each have a minimum pfet off, and the replica 46.0 nA. Of the replica's share, 42 nA comes from the two pfets of W 0.84 um that are off with en low (xip1 on eni and xrtp on en_r), about 21 nA each, where a minimum pfet leaks 1.95 nA. With en high at code 31 the replica's copy carries 7.9 to 14.2 uA, one feed's current at the top code, which is about as much as the ring draws there.

## Gate inputs and bias voltages

The gate inputs followed are enb, eni, ta, tai, tad, tb, tbb, tbd, rise, en_rb and en_r. Over the whole sweep, at every corner, supply, code and en state, none sits farther than 0.33 mV from its nearest rail, and that is ta, 0.26 to 0.33 mV under vdd with en high. With the first replica, whose vbiasp pull-up leaked, tb at fast, 1.62 V and code 0 sat 0.52 mV off its rail.

| Corner | Supply | vbiasn, code 0 | vbiasp, code 0 | vbiasn, code 31 | vbiasp, code 31 |
|---|---|---|---|---|---|
| typ | 1.62 V | 0.283 to 0.394 V | 1.156 to 1.363 V | 0.939 to 1.027 V | 0.096 to 0.187 V |
| typ | 1.98 V | 0.283 to 0.394 V | 1.498 to 1.708 V | 0.939 to 1.027 V | 0.236 to 0.459 V |
| slow | 1.62 V | 0.375 to 0.476 V | 1.127 to 1.330 V | 1.098 to 1.173 V | 0.076 to 0.123 V |
| slow | 1.98 V | 0.375 to 0.476 V | 1.471 to 1.676 V | 1.098 to 1.173 V | 0.159 to 0.263 V |
| fast | 1.62 V | 0.218 to 0.333 V | 1.180 to 1.389 V | 0.797 to 0.891 V | 0.180 to 0.398 V |
| fast | 1.98 V | 0.218 to 0.333 V | 1.520 to 1.731 V | 0.798 to 0.891 V | 0.449 to 0.692 V |

These are with en high, over 0 to 70 C. With en low vbiasn stays under 30 nV and vbiasp at vdd.

## The disabled row

The disabled bench adds the extracted ring and the bench's clock load to the same chain, at the corner's own supply, and its row (supply current with en low, core and ring, at most 100 nA) is judged at 0, 14, 28, 42, 56 and 70 C. The figures below come from `signoff sim signoff/devtick.toml disabled --corner typ,slow,fast` on the circuit of commit 773c6ee, with the drawn ring extracted.

| Temperature | typ | slow | fast |
|---|---|---|---|
| 0 C | 0.38 nA | 0.24 nA | 2.01 nA |
| 14 C | 0.54 nA | 0.25 nA | 4.17 nA |
| 28 C | 0.92 nA | 0.28 nA | 8.52 nA |
| 42 C | 1.78 nA | 0.36 nA | 16.7 nA |
| 56 C | 3.54 nA | 0.56 nA | 31.5 nA |
| 70 C | 6.92 nA | 1.02 nA | 56.8 nA |

The ring's own share is 1.20 nA at fast and 70 C, and under 0.2 nA at typ and slow. At slow the figure keeps a floor of about 0.2 nA below 28 C.
