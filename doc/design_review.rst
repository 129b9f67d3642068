Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the plan. They worked concrete cases by hand and reported the faults below (R1 to R12). A second reading of the plan against the specification added S1 to S3. Each line gives the failing case, its severity, the fix, the run or test that covers it, and the result so far. Figures name their run and are from the schematic unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - R1
     - Fast, 70 C, res low: a 12.5 mV ladder step gives a span of 800 to 2900 against the 3000 limit.
     - serious
     - Step raised to 17 mV (31 segments of 0.35 by 171 um res_high_po, 160 kOhm).
     - sweep span_ratio at fast
     - span 5620 typical, 10570 slow, 791 fast: missed at fast, where the pfet leakage floor lifts the bottom code (on the pending list)
   * - R2
     - The ramp ends near the feed's own gate voltage, so the bottom code runs fast and the span compresses; leakage lifts the floor at fast and 70 C.
     - serious
     - Period law kept in the plan; latch and input devices at L 0.5; I0 of 0.2 nA from a 500-unit diode.
     - sweep f_bottom_khz and step_min at fast
     - bottom code 6.18 kHz typical, 3.79 kHz slow, 26.8 kHz fast: missed at fast; the floor there is the pfet feed's leakage, not the latch (design note on the pfet leakage floor)
   * - R3
     - Slow, 0 C, res high: the top taps reach strong inversion and the top steps fall toward 1.05.
     - serious
     - Top segments may be graded; the step row is checked at slow before sizing is frozen.
     - sweep step_min at slow
     - smallest step 1.068 at slow (codes 30 to 31), 1.092 typical, 1.078 fast: met without graded segments
   * - R4
     - sel followed the level of start, so a pulsed start searched with code_in on the mux and a held start left the last probe on it.
     - serious
     - busy from the start edge to done; sel is the probe while busy, trim_code after a search, code_in before one.
     - logic bench cases pulsed start, held start, start during a search
     - all pass (make logic)
   * - R5
     - With en low every window counts 0 and the search returns 31 as if valid; an unreachable target never measures code 31.
     - serious
     - en through a synchroniser; a start edge is held until en is high; a step restarts when en falls; a sixth window on code 31 sets miss.
     - logic bench cases en low at start, en falling mid-window, target above the top code, target below the bottom code
     - all pass (make logic)
   * - R6
     - A single-ratio model with hard saturation could not fit the EKV current within 20% at slow and 0 C.
     - serious
     - The model follows the period law with an EKV feed current and a leakage floor.
     - model freq_error_pct
     - not built yet (on the pending list)
   * - R7
     - About 580 devices and 11 periods a code gave 21 to 43 minutes of sweeps.
     - serious
     - Diode and replica as multiplied kit instances (m for the current, mult for the mismatch); each code starts from reset and stops at its sixth rising edge.
     - CI wall time and the sweep's run time
     - one sweep takes 12 to 15 minutes on one core at typical; the full sign-off run of .ci/run took 2735 s on 8 cores with other work running
   * - R8
     - The kit's mismatch gives a minimum feed about 55 mV of threshold sigma, so sigma of ln f is near 0.5, not 0.15.
     - serious
     - Budget corrected; the 0.15 stretch row is expected unmet; replica of 16 averaged units (4 by 4, not 8 by 8, so that vbiasn settles within the release delay).
     - clock ln_f sigma; sweep step rows with 8 samples
     - sigma of ln f 0.272 at code 13 over 8 samples (stretch row, unmet as expected); adjacent-code ratios 1.083 to 1.517 over the 8 samples
   * - R9
     - A wide diode or replica shifts with corners 3 times less than a minimum feed, so I0 would not track the feeds.
     - serious
     - Diode and replica are made of feed-sized units.
     - sweep at slow and fast
     - a feed at the diode's voltage with half the supply on its drain carries 1.99 I0 typical, 1.49 I0 slow, 3.1 I0 fast (bias bench), the spread coming from the feed's drain voltage
   * - R10
     - A 1 MHz reference gives only a few microseconds of settling after a code step, while vbiasp slews for tens of microseconds after enable at code 0.
     - minor
     - SETTLE is a parameter. The synchroniser takes two of its cycles, so the bias has SETTLE minus 2 reference cycles (2 us at 1 MHz with SETTLE 4).
     - trim bench at 1 MHz
     - the 1 MHz search on transistors holds its row at typical, slow and fast (trim_1m and trim_1m_corners); below code 8 only vbiasn has to settle, since the pfet feeds are off there
   * - R11
     - The ladder's Thevenin resistance reaches 4 to 5 MOhm at the top tap, not under 1 MOhm.
     - minor
     - No large decoupling on vbiasn; release timer a holds the ring about 4 us after enable so that vbiasn has settled.
     - startup bench at code 31; make records (doubled run at codes 13, 21 and 31)
     - release timer a now holds the ring about 10 us at typical; the doubled runs move no frequency by more than the figure in the design note on the settled clock
   * - R12
     - A 32 kHz target read as 32.768 kHz can end at 2.11 times 32.000 kHz.
     - minor
     - Model trims use a 32 kHz reference with targets 32 and 100.
     - model trim_32k_ratio and trim_100k_ratio
     - not built yet (on the pending list)
   * - S1
     - With en tied high at power-up the ring is never reset, and a seed of three edges (stage outputs 0 0 1 1 0 0 0) runs at three times the code's frequency.
     - serious
     - The ring's reset is released only when both release timers have run. Both timers start from their reset state at power-up, so the supply ramp holds the ring in reset.
     - startup bench case powerup (supply ramp with en tied high, seeded with the three-edge pattern); row startup_mode
     - the three-edge seed never survives: every case ends in the reset case's mode; the supply-ramp case at code 31 ended 14% from it in the full run, before the mirror-gate capacitor of timer a, and 2.5 to 6.1% after it over the three corners (row startup_mode, limit 10%)
   * - S2
     - A start soon after en is ignored while done still shows the previous search.
     - serious
     - start is synchronised; its rising edge is held until the synchronised en is high, and done clears when the edge is taken.
     - logic bench cases start raised with en, start one cycle after en
     - both pass (make logic)
   * - S3
     - At the top code vbiasn charges through about 5 MOhm for about a microsecond after enable, so the ring emits some 20 periods of changing length, against the 8-period limit.
     - serious
     - The ring stays in reset until release timer a (about 4 us, from diode-matched units) and timer b (a pfet feed unit charging 8 fF, so it waits for vbiasp at the low codes) have run. start_cycles counts the clock's periods from its first edge until every later period stays within 2% of the mean of the last four.
     - startup bench at codes 0 and 31
     - start_cycles 0 at code 0 at every corner. At code 31 the supply-ramp case took 9 (typical) and 10 (fast) periods in the full run; after the mirror-gate capacitor of timer a the worst case is 4 periods (fast), met
