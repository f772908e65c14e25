.. ============================================================================
.. design_review.rst   Review findings of the tcam16x16 plan and their runs
.. ============================================================================

Design review
=============

The plan of the macro was reviewed against the specification before the
design work, a second review added two cases, and a review of the first
cut of the whole macro added FC1 to FC8. A review of the macro as landed
at commit 00bf71a added CR1 to CR4. Every finding is listed below with
the bench or run that tests it. A finding is closed only where that run was
made and met its bound at the corners named; otherwise it is open with the
corner that fails. Each state names the run its figures come from: the CI
run of commit 87e17f0 that the README's run-time section describes (CI
87e17f0), the earlier CI runs of commits 8f070f5, 443f18e and 8afa0ec (CI
8f070f5, CI 443f18e, CI 8afa0ec), or `signoff sim` runs of one bench at one corner on the
commit named (sim). CI 661b7e0 is the CI run of the design that closes CR1 to CR4 as far as they are closed. Sim B names runs of commit e9b28b7 (the 0.15/0.4 converter
pull-up); sim C names runs of the design of sim B with the mode deck's
50 ps step cap and the margin deck's trapezoidal rule. The word and replica are simulated from their extracted
layout in every run named here; the rest of the macro is schematic with
wire loads.

1. Findings
-----------

The table gives each finding, its severity, the fix taken into the design,
the run that tests it and its state.

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 22 20 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR1
     - Comparator references too high for a PMOS-input latch at cold; the
       tail leaves saturation and the replica never trips.
     - serious
     - VREF near 0.22 V, VTRIP near 0.35 V, weak-inversion preamplifier
       pair, rppd ladder.
     - preamp_dc (common mode swept with 20 mV either way, tail within
       10 % of its value at 0.1 V) at cold, slow and sf; ml_source_iv
       (match-line current against line voltage through the ml_sense
       source path) at cold; search at every corner.
     - closed at cold, slow and sf on the final design: headroom above
       VTRIP 137.9, 147.7 and 198.5 mV (row preamp_headroom, sim B), and
       the source keeps its current to 0.744 V at cold (row
       ml_compliance, CI 443f18e). At three corner crossings the range
       bench gives no value (listed as pending).
   * - DR2
     - A search that never ends after bias loss, an open IREF or EVAL high
       at power-up.
     - serious
     - BIAS_EN clears the operation, ready counter of 16 cycles, CLK-fall
       backstop forcing MATCH low.
     - mode bench at slow and fast (BIAS_EN falling mid-search, SE in
       standby, SE before READY, first search after READY, IREF open, a
       write cut by standby, TRIM = 1); powerup bench (timing block with
       EVAL high at t = 0) at slow and fast.
     - closed: mode 0 wrong bits at slow and fast with the 50 ps step cap
       (sim C); the 45 wrong bits at fast of CI 443f18e and CI a3a6275
       came from the 0.2 ns cap of the deck, which crossed the last ripple
       edge of the ready counter in one step (Design failures, note 46);
       powerup 0 stuck outputs at slow and fast (CI 443f18e).
   * - DR3
     - A reference made from IREF and a poly resistor drifts away from the
       miss level.
     - serious
     - Reference ladder from a copy of the match-line current through R2,
       R1 and a compare stack.
     - margin bench at every corner, with 20 fixed-seed mismatch samples
       at typ and sf; crossings outside CI.
     - closed: without mismatch 96.4 to 125.5 mV over the five corners,
       and with mismatch all 40 samples give 83.5 to 124.5 mV at typ and
       77.5 to 130.7 mV at sf (sim C). The crossings give 94.9 to 122.2 mV
       (Corner crossings, commit 443f18e, Gear integration).
   * - DR4
     - The match-line reset races the far sense latches.
     - serious
     - SRCH and MLRST wait for SENSE-done from the far end of the SENSE
       line through a latch-resolve delay.
     - search bench probing SENSE, TRIP, SENSE-done, OLE, MLRST, match
       lines 0 and 15 and the latch nodes of words 0 and 15 at fast and
       slow; pattern with 15 matches and one miss at every corner.
     - closed: lines 0 and 15 move 0 mV toward the wrong side in the 100
       ps before OLE closes at slow and fast (row ml_settled), and the
       pattern met at every corner (CI 87e17f0).
   * - DR5
     - Kickback of 16 latches moves a high-impedance VREF.
     - moderate
     - Constant-tail preamplifier ahead of each latch, MIM decoupling.
     - margin bench with VREF loaded by 16 sense amplifiers; range of
       VREF and VTRIP over the three searches of the search bench.
     - open: VREF moves 12.8 to 19.1 mV over the three searches of the
       search bench over the five corners, against 10 mV (CI 443f18e).
   * - DR6
     - Steering crossover and reset coupling spike the VDDML current.
     - serious
     - Overlapping steering drive, current-limited reset, preamplifier
       n-well on its common source.
     - search bench (all match, all miss, mixed) at every corner; plot of
       the VDDML current at typ in the README.
     - closed: 19.7, 27.0, 28.4, 13.9 and 22.6 % at typ, slow, cold,
       fast and sf, against 30 % (row supply_peak, CI 443f18e).
   * - DR7
     - A word line open while the address changes writes the wrong word.
     - moderate
     - Address and data flops, WLEN after a decoder-replica delay, closed at
       the falling CLK edge.
     - pattern writes 7 then 8 and 15 then 0 with complementary data at
       every corner and prints the highest word line other than the
       addressed one over each write cycle.
     - closed: the highest unaddressed word line reaches 1.0 to 1.4 mV
       over the five corners, against 0.2 V (row write_disturb, CI
       87e17f0).
   * - DR8
     - Match-line capacitance and the search-time chain were under-budgeted.
     - serious
     - I_ML of 25 uA, VTRIP near 0.35 V, budget of 2.3 to 2.5 ns.
     - search bench at every corner; C_ML printed from the replica ramp.
     - closed on the extracted word: C_ML 54.0 to 59.2 fF, search time
       2.98 ns at slow and 2.93 ns at cold against 3 ns (CI 443f18e).
   * - DR9
     - CI run time over 30 minutes on 8 cores.
     - serious
     - Faults aimed at short benches, pattern run timed and given its
       minutes.
     - whole `.ci/run` on a clean clone, wall time and CPU time of each
       bench in the README.
     - open: the CI run of b4bbb97 took 32.8 minutes and 198.7 CPU
       minutes on 8 cores, against 30 minutes and 200 core-minutes.
   * - DR10
     - The bench reference counted as standby current.
     - serious
     - IREF leg opened by BIAS_EN, reference off in standby.
     - leakage bench at fast, each pin printed, with the reference off and
       with a 10 uA reference left on.
     - closed: 1.84 uA at fast (VDD 1.26, VDDML 0.10, VDDDRV 0.48 uA),
       against 2 uA, and 1.83 uA with the 10 uA reference left on, of
       which the IREF pin takes 0.20 uA (CI 87e17f0).
   * - R2-1
     - BIAS_EN falling just after the edge that accepted a write cuts the
       word-line pulse and leaves a half-written word.
     - serious
     - BIAS_EN is sampled with WE and blocks only new writes; an accepted
       WLEN pulse ends at the falling CLK edge.
     - mode bench case 6 at slow and fast.
     - closed: the write cut by standby reads back right at slow and fast
       (the only wrong bits of the mode runs are those of the TRIM = 1
       case; sim runs at e844fee).
   * - R2-2
     - No bench sets TRIM = 1, so a dead or oversized trim step ships
       unseen.
     - serious
     - TRIM shorts part of R1 with an NMOS switch and lowers VREF by a
       stated step below 70 mV.
     - TRIM = 1 cases of the mode bench; trim bench at every corner with
       the word, a nominal line and a line whose compare stack has 9.5 kOhm
       in series.
     - closed: with TRIM = 1 the nominal one-bit miss still reads as a
       miss at slow and fast (mode, CI 87e17f0) and at every corner
       (trim_screen, CI 87e17f0), and the weakened stack reads as a miss
       at TRIM = 0
       and as a match at TRIM = 1 at every corner; the step is 51.6 to
       54.4 mV. The band of weak stacks the screen catches is narrow,
       about 9 to 10 kOhm added to a 5.4 kOhm stack (Design failures,
       note 47).
   * - FC1
     - A miss after a match waits on the weak converter pull-up to lift DL
       (MATCH fell 4.05 ns after CLK at slow).
     - serious
     - A clocked inverter drives DL hard in both directions while OLE is
       high, and the converter only loads one gate.
     - search bench at every corner, every MATCH edge timed.
     - closed: OLE to a falling MATCH takes 0.47 ns at slow against 0.24 ns
       for a rising one (sim e699fdf), and the mode bench's TRIM = 1
       one-bit miss after a match reads right at slow and fast (sim
       e699fdf).
   * - FC2
     - The output path waited 1.2 ns for the replica.
     - serious
     - MLRST falls before EVAL rises, VTRIP 11 to 12 mV above VREF, trip
       to OLE shortened.
     - search bench prints the chain of the search at slow.
     - open against the 2.4 ns budget of the schematic: at slow CLK to EVAL
       0.42 ns, MLRST falls 0.11 ns before EVAL, a matching line crosses
       VREF 0.62 ns after EVAL and its comparator answers 1.14 ns later,
       the replica reaches VTRIP 0.74 ns after EVAL and its comparator
       answers 1.25 ns later, trip to OLE 0.28 ns, OLE to MATCH 0.24 ns
       rising and 0.47 ns falling. With the word and replica extracted
       every MATCH edge is valid 2.99 ns after CLK at slow and
       2.95 ns at cold, within the 3 ns limit (CI 87e17f0); the
       comparators are slower since the tails were cut for power.
   * - FC3
     - The reference ladder did not copy the match-line source.
     - serious
     - Ladder source and cascode are copies of the match-line source
       (7.2/1 and 7.2/0.3), R1 and R2 sized again.
     - margin bench prints the match-line and ladder currents and the miss
       gap at every corner.
     - closed: over 20 mismatch samples at sf the line carries 20.7 to
       22.5 uA and the ladder 20.9 to 22.6 uA, and VREF stands 90 to
       103 mV above a one-bit miss at the sense instant before offset
       (sim e699fdf).
   * - FC4
     - VREF moved 46 to 59 mV with the search.
     - serious
     - 44 x 44 um MIM on VREF and 24 x 24 um on VTRIP, ladder of lower
       resistance.
     - search and margin benches print the range of VREF and VTRIP.
     - open: over the searches of the search bench VREF moves
       13.0 to 18.7 mV and VTRIP 11.6 to 17.0 mV over the five corners,
       against 10 mV (CI 661b7e0); in the margin bench at sf VREF moves
       7.2 to 8.6 mV (CI 443f18e).
   * - FC5
     - The match-line reset left 70 mV for the next search.
     - serious
     - Reset 0.15/0.6 within the 40 uA of DR6, MLRST released before
       EVAL, SENSE-done delay on 0.6 um channels so the reset starts
       sooner.
     - search bench prints every line and the replica at each EVAL rise
       and the highest one-bit miss against VREF.
     - open at slow, cold and sf: lines start up to 24.2 mV above
       ground at slow, 12.3 mV at cold and 10.1 mV at sf against 10 mV,
       while the highest one-bit
       miss stays 81.8 to 96.9 mV below VREF from EVAL to the latch
       closing over the five corners (CI 661b7e0). Three timing changes
       that reset the lines sooner were tried and not taken (Design
       failures, note 55).
   * - FC6
     - IREF and the tails ran out of headroom.
     - serious
     - IREF diode 3.2/1 in moderate inversion with a cascode copy,
       cascode gate VBC from its own leg, tails from a 5.33/1 diode.
     - ml_source_iv at every corner (IREF pin voltage and delivered
       current, source current against line voltage), preamp_dc at cold,
       slow and sf.
     - closed: the IREF pin sits at 0.370 to 0.704 V over the five corners while the bench reference delivers 9.78 to 10.98 uA (row iref_compliance), the source keeps its
       current to 0.744 V at cold (row ml_compliance), preamplifier
       headroom 137.9 mV at cold, 147.7 mV at slow and 198.5 mV at sf on the final design (sim B; the 0.15/0.4 converter pull-up gives the same figures) (row preamp_headroom). Figures other than the headroom are from CI
       443f18e.
   * - FC7
     - The periphery leaked three times the cells.
     - serious
     - Flops, drivers and decoder sized for leakage, WL held low, cell
       latch lengths chosen for the budget.
     - leakage bench at fast, each pin printed.
     - open against the 1.5 uA target: 1.93 uA at fast (VDD 1.37,
       VDDML 0.10, VDDDRV 0.47 uA), which meets the 2 uA limit (CI
       661b7e0), against 1.84 uA before the output latch of CR1 (CI
       87e17f0).
   * - FC8
     - Idle simulated time and time-step caps made CI take 61 minutes.
     - serious
     - The search, margin and mode benches start settled from .ic, the
       search bench finding its operating point by a 2 us transient, and
       the pattern bench writes during the ready count; the leakage bench
       holds its operating point by .ic.
     - whole `.ci/run` on a clean clone, CPU time of each bench in the
       README.
     - open: the CI run of 661b7e0 took 63.3 minutes and 401 CPU
       minutes, and the best one, of b4bbb97, 32.8 minutes and 198.7 CPU
       minutes, against 30 minutes and 200 core-minutes. With the output
       latch of CR1 the leakage and mode decks fall back to gmin stepping
       (README, section 6). The pattern bench
       takes 17.3 to 19.0 minutes a corner under the trapezoidal rule at
       trtol 14 with a 100 ps cap; the mode runs start after 17.4 minutes,
       behind the margin runs, and take 13.9 to 14.9, about 4 of them in
       the operating point. A 200 ps cap stopped the pattern at fast; a
       settled pattern with 5 ns writes opened no word line at slow
       (Design failures, notes 44, 48 and 49).

2. Findings of the review of the landed macro
---------------------------------------------

A review of the macro as landed at commit 00bf71a timed the searches of
the pattern and mode benches, reran the search deck with changed stimulus
and ran the margin bench at fast with the 20 fixed-seed samples. Its four
findings are listed below with the run that tests each one.

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 22 20 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - CR1
     - A miss after an idle cycle, and every search of the pattern, miss
       the search time at slow: every MATCH falls 3.09 ns after CLK, and
       OLE to MATCH takes 0.47 ns falling against 0.24 ns rising.
     - serious
     - DL pulled up by one 2.5/0.13 PMOS whose gate takes a low CMP
       through an NMOS pass device on OLE, MATCH driven by 3/0.13 and
       2/0.13 (Design failures, notes 50 and 51); the search deck
       capped at 100 ps steps.
     - search bench at every corner with a match and a miss each after an
       idle cycle and back to back, the nearest and farthest bit and
       outputs that hold (rows output_skew, output_hold); every search of
       the pattern, mode and mode_trim benches timed (rows
       pattern_search_time, mode_search_time, mode_trim_search_time).
     - closed at every corner: OLE to MATCH differs by at most 35.4 ps between
       the two edges, no held output crosses mid-supply, and the slowest
       search takes 2.884 ns in the search bench and 2.978 ns in
       the pattern bench at slow, and 2.930 and 2.741 ns in the mode and
       mode_trim benches (CI 661b7e0). The 2.7 ns aim is missed (pending
       row search_goal).
   * - CR2
     - With every output toggling on every search at typ the macro draws
       1.225 mW against 1.2 mW.
     - serious
     - Search-line driver gate 3/0.17 in place of 8/0.25 and select
       pass devices 1 um in place of 2 um.
     - search bench at typ, two searches in which every MATCH toggles
       (row power_full_activity).
     - closed: 1.164 mW at typ (VDD 0.320, VDDML 0.699, VDDDRV
       0.145 mW, CI 661b7e0). The 1.14 mW aim is missed (pending row
       power_goal, Design failures, note 57).
   * - CR3
     - Mismatch at fast, where the margin is least and the comparator
       carries +18.9 mV of offset, was never run, and 3 of its 20 samples
       stopped on a time step too small at node clk.
     - serious
     - Converter NMOS 0.8/0.13 and a split converter pull-up, so the
       converter trips nearer the mirror diode voltage; the 100 ps step
       cap of the margin deck kept, its cause found (Design failures,
       notes 53 and 54).
     - margin bench at fast, 20 fixed-seed samples (row
       sense_margin_mismatch_fast).
     - closed for the row: the 20 samples at fast give 74.4 to
       116.3 mV and every run reaches its end, with a nominal offset of
       +8.45 mV (CI 661b7e0). The offset is not removed (pending row
       comparator_offset).
   * - CR4
     - The comparators take 1.14 ns (word) and 1.25 ns (replica) of the
       3 ns at slow.
     - design
     - Less gate on the preamplifier output PA (split converter
       pull-up, short PA wire), the same amplifier in every word and the
       replica (Design failures, note 52).
     - chain of the search bench at slow and cold; replica_after_word_ps
       of the margin bench at slow and fast.
     - open against the 2.7 ns aim: at slow the replica comparator takes
       1.155 ns and the word's 1.090 ns (CI 661b7e0). Over the 20 samples the
       replica trips at least 0.4 ps after the word's comparator at fast
       (CI 661b7e0), but 4.1 ps before it in one sample at slow (sim
       661b7e0) and up to 20.8 ps before it in 2 samples at sf (CI 661b7e0).
       OLE opens a further 0.28 ns after the trip at slow and 0.23 ns
       at sf, so every read stays right, but the ordering aim is not
       met.

3. Findings of the block runs
-----------------------------

The block runs of the first cut, made outside CI on one block at a time,
showed faults in the plan that the review did not find. Each is described
with its fix in the design notes on failures.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Finding
     - Case, fix and figure
     - Run
   * - Miss level
     - Two series compare devices of W 0.3 um dropped 0.30 V at slow and
       put VTRIP at 0.41 to 0.43 V. With W 0.5 um, VTRIP was 0.291 to
       0.325 V over the five corners, inside the 0.35 V that DR1 allows.
     - ml_sense block run with one matching word, one one-bit miss, the
       replica and the bias, at typ, slow, cold, fast and sf
   * - Comparator delay
     - The clocked latch answered 1.0 to 1.6 ns after ML crossed REF. The
       continuous comparator answers in 0.45 to 0.64 ns, and the replica
       trips 0.50 to 0.69 ns after its ML crosses VTRIP.
     - same block run
   * - Bias density
     - The IREF diode runs in strong inversion (VSG 0.92 V at slow), so no
       cascode gate fits below VBP. VBC stays at ground. Still open.
     - bias block run at slow
   * - Long instance lines
     - ngspice renamed the VDD net of every row, so the first pattern run
       read all zeros. Supplies now lead the row port lists.
     - pattern at typ
   * - Output latch enable
     - The OLE pulse was too short to flip the output latches after the
       first search. The SENSE-done delay is longer.
     - pattern at typ

4. Findings filed after the landing
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Finding
     - Case, fix and figure
     - Run
   * - Standby data
     - Words opposite to the held write bus drew 2.211 uA at fast. Drivers
       now float the bit lines in standby (Design failures, note 59):
       1.762 uA, the worse of two stored sets.
     - leakage bench, fast, CI bcd9521
   * - Key activity of power
     - No bench changed every key bit on every search. Row power_key_toggle
       holds that case (1.1896 mW before the fix); write-data flops now clock
       only on write edges after READY (Design failures, note 60): 1.168 mW.
     - power_toggle bench, typ, CI 14a6e4c
   * - Pin conditions
     - The README gave no pin table. It now states DCARE polarity, the
       IREF sink and pin voltage, the clock, the ready count, BIAS_EN at
       power-up and the MATCH load (50 fF more: +0.09 ns at slow).
     - sense_step bench, slow, sim c077086
   * - Standby clock level
     - CLK held high after a write edge keeps the word line open and the
       write drivers on past BIAS_EN falling. The README now says CLK
       stops low in standby, as in the leakage bench.
     - none: documents only
