.. ============================================================================
.. design_review.rst   Review findings of the tcam16x16 plan and their runs
.. ============================================================================

Design review
=============

The plan of the macro was reviewed against the specification before the
design work, and a second review added two cases. Every finding is listed
below with the bench or run that tests it. A finding is closed only where
that run was made and met its bound at the corners named. The figures come
from the `signoff sim` runs of 22 December 2026 that the README's results
table names.

1. Findings
-----------

The table gives each finding, its severity, the fix taken into the design and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 26 20 12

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
     - bench preamp_dc and ml_source_iv at cold, slow and sf; search at
       every corner.
     - open: VTRIP 0.267 to 0.298 V over the five corners in the search runs, the DC sweep of the preamplifier is not built
   * - DR2
     - A search that never ends after bias loss, an open IREF or EVAL high
       at power-up.
     - serious
     - BIAS_EN clears the operation, ready counter of 16 cycles, CLK-fall
       backstop forcing MATCH low.
     - mode bench at slow and fast.
     - open: the mode bench has no passing run yet
   * - DR3
     - A reference made from IREF and a poly resistor drifts away from the
       miss level.
     - serious
     - Reference ladder from a copy of the match-line current through R2,
       R1 and a compare stack.
     - margin bench with mismatch at typ and sf; crossings outside CI.
     - open: three samples each at typ and sf met (lowest 52.1 mV), the 20-sample run is pending
   * - DR4
     - The match-line reset races the far sense latches.
     - serious
     - SRCH and MLRST wait for SENSE-done from the far end of the SENSE
       line through a latch-resolve delay.
     - search bench probing SENSE, MLRST and words 0 and 15 at fast and
       slow; pattern with 15 matches and one miss.
     - open: the pattern met at every corner, SENSE and MLRST are not yet probed at fast and slow
   * - DR5
     - Kickback of 16 latches moves a high-impedance VREF.
     - moderate
     - Constant-tail preamplifier ahead of each latch, MIM decoupling.
     - margin bench with VREF loaded by 16 sense amplifiers.
     - open: margin met at every corner, but VREF rose 48 mV at the sense instant of an all-match search at typ, against 10 mV
   * - DR6
     - Steering crossover and reset coupling spike the VDDML current.
     - serious
     - Overlapping steering drive, current-limited reset, preamplifier
       n-well on its common source.
     - search bench (all match, all miss, mixed) at fast and typ.
     - open: 8.9 to 20.9 % wherever the search bench finished, but one corner's run stops on a time step too small. The README shows the current at typ; matching lines lose source compliance and lower the current by about 100 uA for 2 ns
   * - DR7
     - A word line open while the address changes writes the wrong word.
     - moderate
     - Address and data flops, WLEN after a decoder-replica delay, closed at
       the falling CLK edge.
     - pattern writes 7 then 8 and 15 then 0 with complementary data.
     - open: the pattern met at every corner, the largest unaddressed WL voltage is not printed by it
   * - DR8
     - Match-line capacitance and the search-time chain were under-budgeted.
     - serious
     - I_ML of 25 uA, VTRIP near 0.35 V, budget of 2.3 to 2.5 ns.
     - search bench at slow and cold; C_ML printed from the replica ramp.
     - open: C_ML 45 to 55 fF, search time 4.09 ns at slow, 3.97 ns at cold, 3.38 ns at sf
   * - DR9
     - CI run time over 30 minutes on 8 cores.
     - serious
     - Faults aimed at short benches, pattern run timed and given its
       minutes.
     - whole signoff run on a clean clone, times in the README.
     - open: see the run time section of the README
   * - DR10
     - The bench reference counted as standby current.
     - serious
     - IREF leg opened by BIAS_EN, reference off in standby.
     - leakage bench at fast, each pin printed, once more with the
       reference left on.
     - open: the leakage bench gave no value yet
   * - R2-1
     - BIAS_EN falling just after the edge that accepted a write cuts the
       word-line pulse and leaves a half-written word.
     - serious
     - BIAS_EN is sampled with WE and blocks only new writes; an accepted
       WLEN pulse ends at the falling CLK edge.
     - mode bench case 6 at slow and fast.
     - open: the mode bench has no passing run yet
   * - R2-2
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
