.. ============================================================================
.. design_review.rst   Review findings of the tcam16x16 plan and their runs
.. ============================================================================

Design review
=============

The plan of the macro was reviewed against the specification before the
design work, and a second review added two cases. Every finding is listed
below with the bench or run that tests it. A finding is closed only where
that run was made and met its bound at the corners named; otherwise it is
open with the corner that fails. Each state names the run its figures come
from: `signoff sim` runs of one bench at one corner, on the commit named,
or a whole CI run: the one made on the tree of 22:41 on 22 December 2026,
or the one of commit 1c06263 that the README's run-time section describes.
The review of the first cut (FC1 to FC8 of the Design review of the plan,
section "Review of the first cut") is the work of the next step and is not
tracked here.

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
     - open at cold, slow and sf: usable common mode 0.245, 0.270 and
       0.300 V against VTRIP 0.295, 0.290 and 0.298 V, headroom -49.9,
       -20.0 and 2.0 mV against 50 mV (row preamp_headroom). The source
       keeps its current to 0.670 V at cold (row ml_compliance, met).
       sim runs at 3351a20.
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
     - open at slow: mode 0 wrong bits at fast and 8 at slow, all eight in
       the TRIM = 1 one-bit miss (sim runs at e844fee). EVAL high at
       power-up ends at the CLK fall, 0.383 ns after the start at slow and
       0.179 ns at fast, with 0 stuck outputs (row powerup, met; sim runs
       at 3abf05f).
   * - DR3
     - A reference made from IREF and a poly resistor drifts away from the
       miss level.
     - serious
     - Reference ladder from a copy of the match-line current through R2,
       R1 and a compare stack.
     - margin bench at every corner, with 20 fixed-seed mismatch samples
       at typ and sf; crossings outside CI.
     - open at typ and sf: without mismatch 55.3 mV at slow and 67.3 mV at
       sf (met); with mismatch lowest 35.8 mV at typ and 31.3 mV at sf,
       2 and 5 samples under 50 mV, 2 typ samples stopped on a time step
       too small (CI runs of 22 December and of commit 1c06263, the same
       figures). The crossings are not run.
   * - DR4
     - The match-line reset races the far sense latches.
     - serious
     - SRCH and MLRST wait for SENSE-done from the far end of the SENSE
       line through a latch-resolve delay.
     - search bench probing SENSE, TRIP, SENSE-done, OLE, MLRST, match
       lines 0 and 15 and the latch nodes of words 0 and 15 at fast and
       slow; pattern with 15 matches and one miss at every corner.
     - closed: OLE closes 0.37 to 0.41 ns after SENSE-done at slow and
       0.18 ns at fast, and MLRST rises 0.91 to 0.95 ns and 0.39 to
       0.40 ns after it, so the reset comes 0.50 to 0.54 ns (slow) and
       0.21 ns (fast) after the latches close. Lines 0 and 15 move 0 mV
       toward the wrong side in the 100 ps before OLE closes (row
       ml_settled, at most 20 mV, 0 mV at every corner). sim runs at
       3351575. The pattern met at every corner (sim runs at f959a35).
   * - DR5
     - Kickback of 16 latches moves a high-impedance VREF.
     - moderate
     - Constant-tail preamplifier ahead of each latch, MIM decoupling.
     - margin bench with VREF loaded by 16 sense amplifiers; range of
       VREF and VTRIP over the three searches of the search bench.
     - open at every corner run: margin met at every corner, but VREF
       moves 59.3 mV at slow and 82.1 mV at fast over an all-match, an
       all-miss and a mixed search, 59.3 to 82.1 mV over the five corners,
       against 10 mV (sim runs at 3351575).
   * - DR6
     - Steering crossover and reset coupling spike the VDDML current.
     - serious
     - Overlapping steering drive, current-limited reset, preamplifier
       n-well on its common source.
     - search bench (all match, all miss, mixed) at every corner; plot of
       the VDDML current at typ in the README.
     - closed: 11.1 % at typ, 20.7 % at slow, 20.4 % at cold, 8.9 % at fast
       and 14.4 % at sf, against 30 % (row supply_peak; sim runs at
       3351575). The README shows the current at typ; matching lines lose
       source compliance and lower the current by about 100 uA for 2 ns.
   * - DR7
     - A word line open while the address changes writes the wrong word.
     - moderate
     - Address and data flops, WLEN after a decoder-replica delay, closed at
       the falling CLK edge.
     - pattern writes 7 then 8 and 15 then 0 with complementary data at
       every corner and prints the highest word line other than the
       addressed one over each write cycle.
     - closed: the highest unaddressed word line reaches 0.85 mV at typ,
       0.70 mV at slow, 0.65 mV at cold, 1.29 mV at fast and 0.78 mV at
       sf, against 0.2 V, while the addressed line reaches the supply (row
       write_disturb; sim runs at f959a35).
   * - DR8
     - Match-line capacitance and the search-time chain were under-budgeted.
     - serious
     - I_ML of 25 uA, VTRIP near 0.35 V, budget of 2.3 to 2.5 ns.
     - search bench at every corner; C_ML printed from the replica ramp.
     - open at slow, cold and sf: C_ML 45.1 to 54.9 fF over the five
       corners; search time 4.06 ns at slow, 3.99 ns at cold and 3.37 ns
       at sf, against 2.6 ns on the schematic (2.85 ns at typ and 2.41 ns
       at fast); sim runs at 3351575.
   * - DR9
     - CI run time over 30 minutes on 8 cores.
     - serious
     - Faults aimed at short benches, pattern run timed and given its
       minutes.
     - whole `.ci/run` on a clean clone, wall time and CPU time of each
       bench in the README.
     - open: the CI run of commit 1c06263 took 41.6 minutes and 262 CPU
       minutes on 8 cores, against 30 minutes and 200 core-minutes; the
       README's run-time section gives each bench's time.
   * - DR10
     - The bench reference counted as standby current.
     - serious
     - IREF leg opened by BIAS_EN, reference off in standby.
     - leakage bench at fast, each pin printed, with the reference off and
       with a 10 uA reference left on.
     - open at fast: 6.79 uA in standby (VDD 3.49, VDDML 0.54, VDDDRV
       2.75 uA, IREF pin 0.020 uA) against 2 uA. With the 10 uA reference
       left on, the IREF pin takes 0.014 uA, so the IREF leg is open and
       the reference does not reach the macro's supply; the pins read
       9.82 uA in that earlier window, which a scratch run with the
       reference off matched within 0.01 uA, so the rise is the start of
       the run settling (sim run at f959a35).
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
     - TRIM = 1 cases of the mode bench; trim step printed by
       ml_source_iv.
     - open at slow: the step is 38.6 to 42.5 mV over the five corners
       (sim runs at 3351a20), but with TRIM = 1 the one-bit miss reads as
       a match at slow (8 wrong bits, sim run at e844fee).

- R2-2
     - No bench sets TRIM = 1, so a dead or oversized trim step ships
       unseen.
     - serious
     - TRIM shorts part of R1 with an NMOS switch and lowers VREF by a
       stated step below 70 mV.
     - not built: TRIM = 1 cases of the mode bench.
     - open: no passing TRIM = 1 run yet

2. Findings of the block runs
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
