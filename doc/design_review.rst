Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the plan. They worked concrete cases by hand and reported the faults below (R1 to R12). A second reading of the plan against the specification added S1 to S3. Each line gives the failing case, its severity, the fix, the run or test that covers it, and the result so far. Figures name their run, and those of the sign-off run are on the extracted ring. Unless a line names another commit, the sign-off run is the one of commit 3d47c22 (.ci/run on a clean clone).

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
     - Step raised to 17 mV (31 segments of 0.35 by 171 um res_high_po, 160 kOhm); later the top 15 segments graded 3% longer each, a diode of 1000 units and the pfet feeds opened at the fast corner's low codes (L1 below).
     - sweep span_ratio at fast
     - span 11978 typical, 19394 slow, 4552 fast (sign-off run, extracted ring, with the top segment three times as long): met
   * - R2
     - The ramp ends near the feed's own gate voltage, so the bottom code runs fast and the span compresses; leakage lifts the floor at fast and 70 C.
     - serious
     - Period law kept in the plan; latch and input devices at L 0.5; I0 of 0.2 nA from a 500-unit diode.
     - sweep f_bottom_khz and step_min at fast
     - bottom code 2.02 kHz typical, 1.13 kHz slow, 4.06 kHz fast; smallest step 1.118 typical, 1.073 slow, 1.173 fast (sign-off run): met
   * - R3
     - Slow, 0 C, res high: the top taps reach strong inversion and the top steps fall toward 1.05.
     - serious
     - Top segments may be graded; the step row is checked at slow before sizing is frozen.
     - sweep step_min at slow
     - smallest step at slow 1.073 (codes 29 to 30) with the 3% grading and the top segment three times as long, which lifts the last step from 1.058 to 1.145 (sign-off run): met; 5% grading gave 1.038 (design note on the fast corner)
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
     - 11.3% typical, 15.5% slow at 0 C (11.0% at 27 C), 10.5% fast over all 32 codes, with the EKV curve fitted to the bias chain's own feed current (model bench, sign-off run, extracted ring): met; the aim of 10% is missed at slow and 0 C, where one n cannot follow the kit's nfet from weak to moderate inversion (design note on the model and its fit)
   * - R7
     - About 580 devices and 11 periods a code gave 21 to 43 minutes of sweeps.
     - serious
     - Diode and replica as multiplied kit instances (m for the current, mult for the mismatch); each code starts from reset and stops at its eighth rising edge, and the three periods before it are measured.
     - CI wall time and the sweep's run time
     - the sweep now takes 30 to 44 minutes on one core with eight runs sharing the machine (sign-off run), because the diode's 100 instances, the extracted ring, the step limit of the low codes and the eight edges of each code cost more time points and more per point; the time of the whole of CI is in the README
   * - R8
     - The kit's mismatch gives a minimum feed about 55 mV of threshold sigma, so sigma of ln f is near 0.5, not 0.15.
     - serious
     - Budget corrected; the 0.15 stretch row is expected unmet; replica of 16 averaged units (4 by 4, not 8 by 8, so that vbiasn settles within the release delay).
     - clock ln_f sigma; sweep step rows with 8 samples
     - sigma of ln f 0.25 at code 15 over 8 samples (stretch row, unmet; the diode's spread is modelled three times too wide; the eight samples before release timer a gained its units gave 0.39); adjacent-code ratios 1.146 to 1.629 over the 8 samples (sign-off run): met
   * - R9
     - A wide diode or replica shifts with corners 3 times less than a minimum feed, so I0 would not track the feeds.
     - serious
     - Diode and replica are made of feed-sized units.
     - sweep at slow and fast
     - a feed at the diode's voltage with half the supply on its drain carries 2.09 I0 typical, 1.54 I0 slow, 3.37 I0 fast with I0 of 0.1 nA (bias bench, schematic)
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
     - release timer a now holds the ring 15.0 us at typical, 18.2 us at slow and 11.7 us at fast (release design run, code 31, schematic), with a cascode on its units so that it no longer ends first at the fast corner; the doubled runs move no frequency by more than the figure in the design note on the settled clock
   * - R12
     - A 32 kHz target read as 32.768 kHz can end at 2.11 times 32.000 kHz.
     - minor
     - Model trims use a 32 kHz reference with targets 32 and 100.
     - model trim_32k_ratio and trim_100k_ratio
     - trimmed at 27 C with a 32 kHz reference: 1.457, 1.274, 1.319 for target 32 and 1.021, 1.035, 1.158 for target 100 at typical, slow and fast (model bench, sign-off run): met
   * - S1
     - With en tied high at power-up the ring is never reset, and a seed of three edges (stage outputs 0 0 1 1 0 0 0) runs at three times the code's frequency.
     - serious
     - The ring's reset is released only when both release timers have run. Both timers start from their reset state at power-up, so the supply ramp holds the ring in reset.
     - startup bench case powerup (supply ramp with en tied high, seeded with the three-edge pattern); row startup_mode
     - every start-up case ends within 1.14% of the reset case's final period over the three corners (row startup_mode, limit 10%, sign-off run)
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
     - start_cycles 2 typical, 1 slow, 0 fast at the worst of codes 0 and 31 and the four start cases (sign-off run): met

Review of the first whole circuit
---------------------------------

The first whole circuit was then read and run by reviewers who had no part in it. Their findings are L1 to L16 below, with the same columns. Figures name their run. "Sign-off run" means the full ``signoff run signoff/devtick.toml`` inside ``.ci/run`` on a clean clone, described in the README, and its energy, power and top-code figures are on the extracted ring.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - L1
     - Fast corner: the sweep spanned 26.8 kHz to 21.2 MHz, 791 against 3000, with the pfet feeds on leakage at the low codes and the lowest top of the three corners.
     - serious
     - Reset pfet at L 0.5; a long pfet switch in series with each pfet feed, open at codes 0 to 7 (pfeed_off from sel3 and sel4); 1000 diode units in place of 500; the top 15 ladder segments graded 3% longer each (design note on the fast corner, four attempts with their figures).
     - sweep f_bottom_khz, span_ratio and step_min at every corner
     - met: 4.06 kHz to 14.14 MHz at fast, span 3483 (sign-off run, extracted ring); every other row at every corner and over the samples holds
   * - L2
     - The sweep read the upper codes before the bias had settled (code 21 at typical 9.31 MHz against 9.61 MHz settled).
     - serious
     - Release timer a holds the ring about 15 us (typical; 11.7 us at fast) while the ladder recovers; the drawn ring keeps switching buses away from the bias spines; the sweep measures the three periods before the eighth rising edge, since the first three after the release run up to 8.7% slow while vbiasp settles (design note on the settled clock and time step).
     - make records: codes 0, 4, 13, 21 and 31 at typical and fast, with the run doubled to the sixteenth edge
     - met: doubling the run moves no figure by more than 0.120% (typical code 21) and fast code 31 by 0.089% (make records on commit 0259daf, extracted ring). Before release timer a got its cascode (A7), fast code 31 moved 0.520%, because the timer ended 6.5 us after en at fast while the ladder's top node recovered with a time constant of about 1.8 us
   * - L3
     - The low-code periods depended on the step limit (code 4 scattered from 23.3 to 33.0 us at a 150th of the period).
     - serious
     - The sweep's step limit is a thousandth of the period below 100 kHz (measured by a coarse run to the second edge) and 10 ns above.
     - make records: the same codes with every step limit halved
     - met: halving every step limit moves no frequency by more than 0.030% and no energy per cycle by more than 0.014% (limit 1%; make records on commit 0259daf, extracted ring)
   * - L4
     - Four slips in the measurement code passed the tests: start-up mode from the first four periods, a trim record one edge short, a wrdata file of blank lines, an inf sample.
     - minor
     - A test for each, checked by putting the slip in and seeing the test fail.
     - tests/test_post.py, tests/test_measure.py
     - all four tests fail on their slip and pass without it (make test)
   * - L5
     - The trim post script divided by a 1 MHz literal.
     - minor
     - The trim bench prints its reference frequency, and the post script reads it from the run's log and fails without it.
     - tests at 0.5, 1 and 2.5 MHz references, and with the line missing or garbled
     - pass (make test)
   * - L6
     - The rows R10 and R11 repeated R1's result.
     - minor
     - Each row has its own result.
     - this table
     - fixed
   * - L7
     - .ci/run only checked that its tools existed.
     - minor
     - .ci/run installs missing Debian packages and the Python packages, and fails on any failed install.
     - .ci/run with a planted missing package (nokit-tools), which failed cleanly
     - fixed
   * - L8
     - make sweep was silent for 15 minutes and printed abbreviated figures, and the plot needed all three corners.
     - minor
     - make sweep prints a line per code as it finishes, then a table with units and what each column includes, and plots whatever corners ran.
     - tests/test_sweep_job.py, tests/test_plot_sweep.py; one make sweep at typical
     - fixed
   * - L9
     - CI took 1994 s before the extracted ring was added, against the 30-minute aim.
     - minor
     - The step limit above 100 kHz is 10 ns; the sweeps, the longest runs, start first. Sweeps now stop at their eighth rising edge, so that they measure a settled clock (L2).
     - the CI run's time
     - not met: the clean-clone CI of commit 830769b took 3689 s, within the 7200 s that a CI may take and over the 30-minute aim. The trim at typical, the specification's 220 us run on transistors, takes 55 minutes and is its longest path; every other run had ended after 48 minutes. The attempts and the runs behind them are in the design note on CI time; listed in signoff/pending
   * - L10
     - At 32 kHz the 100 nA bias current is 90% of the supply energy per cycle.
     - minor
     - Recorded, not changed, since the bias current is a pin of the specification; the datasheet gives the macro's energy per cycle against code.
     - datasheet
     - the datasheet gives the macro's energy per cycle: 6.96 pJ at the code nearest 32 kHz at typical, where the ring is 17% of it, and 1.26 pJ near 10 MHz, where it is 85% (sign-off run)
   * - L11
     - The minimum-length reset pfet leaked into outb at fast and code 0 (clk high for 37.6% of the period).
     - serious
     - Reset pfet at L 0.5; rows duty_min and duty_max (40% to 60%) at every corner.
     - sweep duty_min_pct and duty_max_pct
     - duty 49.2% to 49.9% typical, 48.1% to 49.9% slow, 49.3% to 49.9% fast over all codes (rows duty_min and duty_max, sign-off run): met
   * - L12
     - The diode, replica and timer units were one kit instance each, whose units share one mismatch draw, so every sample sat about three codes fast.
     - serious
     - Diode of 100 instances of 10 copies (the right mean, a spread three times too wide, at a quarter of the simulation time of 1000 instances); replica and both timers of separate units (design note on the diode's mismatch).
     - sweep step rows with 8 samples; diode voltage with mismatch, seeds 1 to 5
     - adjacent-code ratios 1.146 to 1.629 over the 8 samples; a sample's code 0 runs at 475 to 1684 Hz against 2.02 kHz without mismatch (sign-off run)
   * - L13
     - A clock that stopped was reported as healthy.
     - serious
     - Every clock measurement fails when the record has fewer edges than its deck's stop count or its last edge is more than 1.5 periods before the end.
     - tests/test_post.py and tests/test_measure.py, with the review's record
     - fixed (make test)
   * - L14
     - The replica carried one feed's current at every code, 0.59 pJ a cycle beside 0.5 pJ in the ring at slow and code 31.
     - serious
     - Both replica arrays are 8 units in series, an eighth of a feed's current (design note on the replica current).
     - sweep p_uw against code; datasheet
     - supply power at the code nearest 1 MHz 1.26 uW typical, and the macro's energy per cycle near 10 MHz 1.26 pJ against 1.07 pJ in the ring (sign-off run of commit e3b286b). Undone by A9, whose replica copies one whole feed of each kind so that the pfet feeds follow the nfet feeds; the datasheet gives the supply power at every code
   * - L15
     - With en tied high the supply ramps were not tried beyond 2 us at typical.
     - minor
     - Ramps of 20 us and 1 ms at slow and fast, codes 0 and 31, in the crossings (benches/ramp.sp); the 20 us ramp at code 31 also in the startup bench.
     - make crossings; startup bench case ramp20us
     - met: after the 20 us ramp with en tied high, code 31 gives its first edge 36.2 us into the ramp at fast and 44.0 us at slow, settled from its first period; every ramp case starts within 2 periods and ends within 0.13% of the reset case (ramp bench at slow and fast, extracted ring, commit 21839a2). The cascode of A7 had broken the fast case (170 periods to settle), and the supply-rise hold of A8 mends it. The startup bench runs the 20 us ramp at code 31 at every corner. The 1 ms ramp at code 31 is not run, since it keeps the ring running through some 20,000 periods of simulation
   * - L16
     - The pfet leakage note and the pending list disagreed.
     - minor
     - The note and the list are rewritten together.
     - signoff/pending, design note on the fast corner
     - fixed

Changes to the architecture
---------------------------

Closing the fast corner and the review findings changed the architecture in the places below. Each row names the case that the change fixes and the case that it could break, with the run that covers the latter.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - Change
     - What it is
     - Fixes
     - Could break
     - Result of that run
   * - A1
     - pfet feed switch (W 0.42, L 0.5) in series with each pfet feed, opened below code 8 where a leakage detector (four pfet feed units with gates at vdd against four diode units) finds the pfet out-leaking
     - fast corner: pfet leakage set the low codes
     - the step from code 7 to 8 at the fast corner, where the pfet half returns; duty at the low codes; start-up at code 0 with only the nfet half. A first version that opened the switches by code alone broke the step from code 7 to 8 with mismatch (up to 2.64), because a weak nfet feed is then not rescued by the pfet half (design note on the mismatch steps)
     - fast corner, codes 7 to 8: step 1.283 at the fast corner; duty 49.3% to 49.9%; start_cycles 0 at fast; the 8 samples 1.146 to 1.629 (sign-off run)
   * - A2
     - top 15 ladder segments 3% longer each than the one below
     - fast corner: top code too low for the span
     - top steps at the slow corner, where the latch's regeneration time holds the top codes
     - smallest step at slow 1.058 at codes 30 to 31 (sign-off run of commit fbe4aa5)
   * - A3
     - diode of 1000 units (I0 0.1 nA) in place of 500
     - fast corner: bottom code
     - low codes with mismatch, where the weakest feed of a sample carries a few pA against leakage; simulation time
     - the samples hold their steps (1.146 to 1.629, sign-off run); a sweep takes 30 to 44 minutes of one core
   * - A4
     - replica of 8 units in series on each side
     - replica energy at the top codes
     - vbiasp settling from code 8 up, which timer b waits for
     - start-up rows met at every corner (sign-off run); vbiasp still makes the first three periods after the release up to 8.7% slow at typical code 0, and the sweep measures after them (L2 above)
   * - A5
     - release waits for timer b only while the pfet feeds are on; timer a of 16 cascoded units into 9 fF (15.0 us at typical, 11.7 us at fast, 18.2 us at slow)
     - start-up time at the fast corner's low codes; settled clock at the top codes
     - at the fast corner a code step from below 8 to 8 or above before timer b has run resets the ring until it has; the trim bench must start its search after the release (it starts at 20 us)
     - trim bench at typical, slow and fast: 1.301, 1.070 and 1.314 times the 1 MHz target (codes 17, 14 and 20; sign-off run)
   * - A6
     - top ladder segment, which only code 31 reads, three times as long
     - the top code with slow transistors and low resistors at 70 C (8.88 MHz against 10 MHz in the crossings)
     - the last step at the fast corner, and the settling of the ladder's top node after en at code 31
     - top code 11.15 MHz at that crossing (top bench, trial run, and make crossings on commit 21839a2); last step 1.490 at fast, start-up met at every corner, model error 11.3%, 15.5% and 10.5% (sign-off run)
   * - A7
     - release timer a: a cascode with its gate on tap 16 holds its 16 units' drains at 0.16 to 0.19 V, near the diode's 0.22 to 0.48 V, into 9 fF; its reset device long
     - the timer's spread over the corners (12.6 us at typical, 20.4 us at slow and 6.5 us at fast, with drain-induced barrier lowering in its units), which released the fast corner's top code with the ladder's top node 4.6 mV short
     - start-up from a supply ramp with en tied high, since the cascode's gate ramps with the ladder; the trim bench's start at 20 us against the slow release; the settled clock at the top codes
     - release 15.0, 18.2 and 11.7 us at typical, slow and fast, top node 0.27, 0.09 and 0.51 mV short (release design run, schematic); start-up at slow and fast met, 1 and 0 periods, final period within 0.02% and 1.14% of the reset case (startup bench, extracted ring); trim at slow 1.070 on code 14 (trim bench); doubled runs within 0.122% (make records); whole sign-off run in the README. It broke the 20 us supply ramp at fast, code 31, which the timer no longer holds through (L15)
   * - A8
     - supply-rise hold: a 20 fF MIM capacitor from vdd into a diode, mirrored four times onto release timer a's node, armed through en_rb only while the ring is in reset; timer capacitor 7.8 fF
     - the 20 us supply ramp with en tied high at fast, code 31, where the cascoded timer released the ring at 1.08 V and the clock took about 170 periods to settle (L15)
     - a ramp slower than the hold's threshold, which still releases mid-ramp; a supply step while the ring runs, which the arming device keeps from resetting it; the release after en with the supply up, which the hold's drains on ta lengthened by about 5% before the capacitor was trimmed
     - first edge 36.2, 40.1 and 44.0 us into the 20 us ramp at fast, typical and slow, 0 periods to settle (ramp and startup benches, extracted ring); release after en 15.1, 18.2 and 11.6 us at typical, slow and fast (release design run); startup_mode 0.049% and 0.134% at typical and fast (startup bench, commit 21839a2)
   * - A9
     - no pfet feed cut and no leakage detector: the former switch of each pfet feed becomes a series device on vbiasp, and the replica is one copy of the cell's nfet feed path sinking one copy of its pfet path, diode-connected at vbiasp; release timer b charged from four pfet path copies and always waited for; vbiasp's pull-up long
     - W1 to W4: a detector node between the rails at the fast corner from 38 to 47 C, pfet feeds at 0.2 to 0.53 of the nfet feeds, vbiasp settling on 5 pA at slow code 0, a step of 3.05 at the cut with mismatch
     - the fast corner's bottom code and span, which the cut had set (pfet leakage); the replica's current at the top codes (L14); the mismatch of a single copy, which now sets every pfet feed; start-up at the low codes, where the release waits for vbiasp
     - see the sweep, disabled, bias and sweep_low rows in the README (make sweep of the circuit of commit 773c6ee and the sign-off run); a sample whose weak copy let the pull-up at L 0.15 hold vbiasp at 1.95 V released 2.8 ms after en, mended by the long pull-up (design note on the replica)
   * - A10
     - input devices of the cell (both kinds, one poly gate) and the pfet series device at L 0.25 in place of 0.5
     - the slow corner's top codes, where the pfet path reached its ceiling and the step from code 29 to 30 fell to 1.047 on the extracted ring
     - leakage of an off input device at the fast corner (25 pA pfet, 12 pA nfet, against 0.34 nA in the nfet feed at code 0); the pair's leakage with its gate at vdd (10 pA); DRC and LVS of the ring
     - slow step_min 1.058 at codes 29 to 30 (make sweep CORNER=slow, extracted ring); cero_ring SIGNOFF PASS with DRC, LVS and ring_epc 0.985, 0.727 and 1.297 pJ at typical, slow and fast

Found while building the model, the logic bench and the flow
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - M1
     - The sweep deck set chgtol 1e-15 from code 7 up before its ``reset``, which puts back the deck's options, so every code ran at 1e-16 and its comment that 1e-15 gives the same frequency had never been tried.
     - minor
     - Both tolerances are set after every reset (design note on reset and the deck's options).
     - the sweep bench at codes 0, 4, 13, 21 and 31, typical and fast, against the sign-off run of commit fbe4aa5
     - codes 0 and 4 unchanged, codes 13 to 31 within 0.06% in frequency, with about 38% fewer time points at code 27
   * - M2
     - With the two clocks in asynchronous groups, the ring's Gray count into gray_meta was not timed at all, while the count is only safe when the skew between its bits stays under one ring period.
     - serious
     - The crossing from osc to clk_ref gets a 20 ns bound with no hold check in place of a false path; the other direction stays false.
     - flow bench (make flow)
     - the Gray paths arrive within the bound with 18.7 ns to spare at the slow Liberty corner (make flow, commit bf544ac)
   * - M3
     - rst_n is released into the osc registers without a synchroniser, and that release is not timed.
     - minor
     - None: only differences of the count are used, and the Gray register agrees with the binary one a ring cycle after the release, long before the first window.
     - logic bench case reset during and after a search
     - passes (make logic)
   * - M4
     - A model of the ring built on a wait of the remaining half period read a wait cut short by picosecond rounding as a code step, so its phase reached 1 and it looped without advancing time.
     - minor
     - The model marks the end of the half period in the branch that waits for it, so rounding cannot be mistaken for a code step.
     - tests/test_model_fit.py (model against its equations); logic bench
     - fixed (make test)

Review of the whole macro
-------------------------

The whole macro, with the model, the logic bench and the flow, was then reviewed at commit 521c394 by planting slips, by running the circuit between and around the three corners, and by trying the project as a new user would. W1 to W5 concern the circuit between the corners, W6 to W15 verification and the main job, and they are below. W16 (the datasheet) is not closed yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - W1
     - The leakage detector's node sat between the rails at the fast corner from about 38 to 47 C, where its inverter drew up to 0.55 uA, also with en low.
     - serious
     - The detector and the feed cut are gone (A9). A row holds the supply current with en low, bias current apart, at 0, 14, 28, 42, 56 and 70 C at every corner, and a design run sweeps the bias chain's currents and gate inputs over 0 to 70 C in 2 C steps at ff, tt and ss, at 1.62 and 1.98 V (design note on the idle current over temperature).
     - row disabled_current (disabled bench); design run idle_temp
     - met: at most 56.8 nA, at fast and 70 C, all leakage, doubling about every 14 C (disabled bench, extracted ring, circuit of commit 773c6ee); no gate input of the bias chain more than 0.33 mV from its rail over the DC sweep at ff, tt and ss, 1.62 and 1.98 V, 0 to 70 C (idle_temp design run, schematic, same circuit)
   * - W2
     - The pfet replica did not copy a feed, so the pfet feeds carried 0.2 to 0.53 of the nfet feeds and the nfet half alone set the period.
     - serious
     - One copy of each feed path through its real devices sets vbiasp (A9). The bias bench measures both feeds through their real paths at all 32 codes, with rows of the project's own on the pfet-over-nfet ratio (0.7 to 1.4).
     - rows pfeed_ratio_min and pfeed_ratio_max (bias bench)
     - not met, pending: 0.66 to 1.62 at typical, 0.34 to 1.38 at slow, 0.83 to 1.96 at fast (bias bench, schematic bias chain). The nfet feed's drain-induced barrier lowering lifts the low codes, and the pfet path's ceiling holds the slow corner's top codes. Three attempts in the design note on the replica
   * - W3
     - At slow code 0 vbiasp settled on about 5 pA and the first clock edge came 1.97 ms after en, where the datasheet said a few hundred microseconds.
     - serious
     - The copy carries a whole feed current, and timer b waits for vbiasp at every code. The startup bench prints the time from en (or from the start of the supply ramp) to the edge that begins the first settled period, for every case at codes 0 and 31, and the datasheet gives the worst at each corner.
     - startup bench, figure start_time_us; tests/test_post.py
     - met: from en to a settled clock at most 237, 411 and 101 us at code 0 and 15.0, 18.1 and 11.6 us at code 31 at typical, slow and fast, over the reset and latch-state cases; with en tied high, 40.1, 43.9 and 36.2 us from the start of a 20 us supply ramp at code 31; settled from the first period in every case but the slow corner's power-up at code 31, which settles from its second (startup bench, all nine cases, extracted ring, circuit of commit 773c6ee); the datasheet gives one wait of 1 ms before a search
   * - W4
     - Fast corner, mismatch: the pfet feed cut stepped code 7 to 8 by up to 2.70 (sweep_low).
     - serious
     - No boundary changes the feeds (A9); CI runs eight fast samples.
     - step_min/max_fast_mismatch
     - met, 1.308 to 1.334 (sign-off run of 830769b)
   * - W5
     - Coupling between consecutive stage tracks differed 17 times in the extracted ring, and each ring node carried as much wiring as device capacitance.
     - minor
     - Each track spans only its own drops, in three rows a side, with grounded met4 shields in every slot where tracks face each other, and the twist moved into the dummy beside stage 7 (design note on the stage tracks).
     - tests/test_layout.py; cero_ring sign-off run; extraction read per stage
     - consecutive coupling 1.08 to 1.22 fF, ring-node wiring 114 fF against 145 fF, ring_epc at typical 1.094 pJ before the track change, 1.038 pJ after it and 0.985 pJ with the shorter input devices of A10 (extracted, cero_ring sign-off runs, the last on the circuit of commit 773c6ee). Stage 7, which drives the buffers, is now the slowest stage
   * - W6
     - A counting window one reference cycle long (33 cycles, 3% high) passed the logic bench, whose targets lay midway between codes.
     - serious
     - Two cases whose target lies 1.5% under and 1.5% over the 600 counts of code 17.
     - logic bench; tests/faults/trim_window_long.patch, applied by tests/test_logic.py and as a planted fault of row logic_bench
     - the 33-cycle window trims code 17 where 18 is expected and fails 72 checks; the 31-cycle window also fails the case under the count (make test)
   * - W7
     - Decoding the Gray count with bits 0 and 1 swapped passed, since nothing checked what a window counted.
     - serious
     - At the end of every window the bench compares the logic's count with the model's count at that code, within one (95 windows), and checks that a window was compared for every probe.
     - logic bench; tests/faults/trim_gray_bits_swapped.patch, in tests/test_logic.py and as a planted fault
     - the swapped bits fail every case, 69 checks (make test)
   * - W8
     - A search after a miss returned 31 without searching, because a start left last_window set, and every case began from reset.
     - serious
     - A case runs an ordinary search right after a miss with no reset between them, and expects its five probes.
     - logic bench; tests/faults/trim_last_window_kept.patch, in tests/test_logic.py and as a planted fault
     - the slip returns code 31 after one probe and fails (make test)
   * - W9
     - Removing a synchroniser stage (gray_sync or en_sync) passed, since no zero-delay simulation can see it.
     - minor
     - The flow report traces the 18 bits that cross into clk_ref (the ring's Gray count, en and start) through the synthesised netlist and counts the flops missing from two in a row on clk_ref (sync_missing_stages).
     - row flow_sync of the flow bench; tests/test_flow_sync.py on small netlists and on the RTL with each stage removed, through the flow's synthesis
     - 0 missing on the present RTL; 16 with a gray_sync stage removed and 1 with an en_sync stage removed (full flow runs on a copy)
   * - W10
     - The model bench ran the ring at reltol 1e-3 from a guessed 100 kHz up, which read codes up to a third fast, and its note claimed an agreement with the sweep that did not hold.
     - serious
     - Reltol 1e-4 at every code (commit bb63319), and the model note gives the bench against the sweep code by code.
     - model bench
     - every code within 0.34% of the sweep at typical, 0.43% at slow and 0.18% at fast (sign-off run of commit bb63319, extracted ring)
   * - W11
     - model_error was judged on the codes that the model was fitted to, so one code 25% off could pass, and the feed law's own error was never printed.
     - serious
     - model_error is the worst error at each code of the model fitted to the other 31 codes. One n could not follow the feed at slow and 0 C (22.7% held out), so the slope factor now rises with the gate (design note on the model and its fit, three attempts). The bench prints the in-sample and feed law errors beside it.
     - row model_error; tests/test_model_fit.py (one code 25% off reads 25.0% held out)
     - 14.50%, 10.67% and 14.82% held out at typical, slow (0 C) and fast (70 C), against 10.28%, 8.24% and 8.93% in-sample; feed law 1.61%, 5.01% and 1.52% (sign-off run of commit e3b286b, extracted ring): met
   * - W12
     - The model bench runs twice at typical, once as typ and once for the rows held at 27 C.
     - minor
     - None. The locked rows trim_32k and trim_100k carry their own temperature of 27 C, and signoff runs every such setting as a run of its own at each corner, the typical corner included (design note on CI time).
     - CI-time note
     - one extra model run of about 5 minutes on four cores in every CI
   * - W13
     - Of 24 slips in the measurement code, 18 failed a test. The survivors sat in post, flow_report and model_fit, records and crossings had no tests, and crossings skipped a figure that did not read.
     - minor
     - A test with a known answer for each slip. Crossings fails a run on a figure that does not read, is given twice or is missing.
     - tests/test_post.py, tests/test_flow_report.py, tests/test_model_fit.py, tests/test_records.py, tests/test_crossings.py
     - every slip planted on a copy fails a test, and 18 slips of the kind that already failed still do (make test)
   * - W14
     - make sweep on a fresh clone stopped after 2 s with "there is no file build/layout/cero_ring.gds", and the message named no make target.
     - serious
     - The sweep target depends on build/layout/cero_ring.gds, which a rule draws from layout/cero_ring.py, and the job names make layout for any missing layout before it starts signoff.
     - tests/test_fresh_clone.py (make sweep on a copy of the tracked files with no build folder, stopped once ngspice has read the deck with the extracted ring)
     - fixed (make test)
   * - W15
     - The main job was silent for 3.5 minutes and gave no count of codes, its plot and table named neither the extracted ring nor the conditions, and the energy axis labelled only 10 and 100 pJ. It ran the 32 codes on one core.
     - minor
     - A start line with the conditions, a line for each code with the count done and the time since the start, and a line in each quiet minute. The table and plot are headed by the conditions and views, and 1, 2 and 5 are labelled in each decade. The codes are split over one ngspice run a free core.
     - tests/test_sweep_job.py, tests/test_plot_sweep.py; make sweep at typical on 8 cores (commit 2e030e8), and on one core and four (the job of commit e92fb8f, bench of commit bb63319)
     - 4.2 minutes on 8 cores, the first code line at 1:22; 32.2 and 10.8 minutes on one and four on a shared machine. Every record of the split runs is byte for byte that of the single run and of the sign-off sweeps of commits bb63319 and e3b286b
