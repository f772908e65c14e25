# naiad-match: tcam16x16

naiad-match is a 16-word by 16-bit ternary content-addressable memory macro
for IHP SG13G2, built from sg13_lv devices at 1.2 V. It is the tag lookup of a
packet classifier that sits beside busy logic. A search compares a 16-bit key
with all 16 stored words in one cycle and returns a 16-bit match vector; each
stored bit is 0, 1 or don't care.

The match lines are sensed in current-steering logic. Each word owns a
constant 22.5 uA current from VDDML that is steered either onto its match line
or into a sink and is never switched off, so the VDDML supply current stays
nearly flat. A replica word times the sense instant, and every sense
amplifier compares its match line with a reference made from a copy of the
same current through a compare stack, so the reference tracks the miss level.
Each comparator is a preamplifier on a constant 6 uA tail that runs
continuously, so a matching line has already switched it when the replica
trips, and the output latch only has to open.

## 1 Block diagram

```
 KEY ──► sl_driver x16 (VDDDRV) ──── SL/SLB columns ───────────────┐
 DIN,DCARE ─► wr_driver x16 (VDDDRV) ── BLX/BLY columns ─────────┐ │
 ADDR,WE ─► row_decoder (VDD) ── WL rows ────────────────┐       │ │
                                                         ▼       ▼ ▼
 IREF ─► bias (VDDML) ─ VBP, VBC, VBS, VREF, VTRIP ─► word 0..15: 16 x tcam_cell + ml_sense ─► MATCH[15:0]
 TRIM, BIAS_EN ─┘                                    replica: 16 x replica_cell + ml_sense ─┐
 CLK, SE, WE, BIAS_EN ─► timing (VDD) ─ EVAL, SRCH, MLRST, WLEN, OLE, MCLR ◄─ TRIP ─┘
```

## 2 Results

The word and replica are drawn and extracted (section 3), and every bench
simulates them from their extracted netlists with wire capacitance. The
drivers, decoder, bias and timing blocks are schematics with junction
areas, and the wires outside the drawn rows are estimated. Nothing comes
from a model, which is not built yet. The figures come from the CI run of
commit 87e17f0 (CI 87e17f0) and of commit b4bbb97 described in section 6
(CI b4bbb97), or from the runs named in the table or text. CI b4bbb97
changed only benches (doc/failures.rst, entry 49): the pattern, pattern
power, margin, mode and trim figures come from it. The supply-current figure below comes from the
earlier CI run of commit 443f18e (CI 443f18e), whose design
differs in the converter pull-up of the sense amplifier (0.15/0.3 then,
0.15/0.4 now) and a 30 fF clock wire load that is left out now
(doc/failures.rst, entries 45 and 46).
The table
lists every row of the specification, then the project's own rows.

| row | limit | typ | slow | cold | fast | sf | run | state |
|---|---|---|---|---|---|---|---|---|
| search_time | at most 3.0 ns | 2.24 | 2.99 | 2.95 | 1.92 | 2.58 | CI 87e17f0 | met |
| search_time_typ (stretch) | at most 2.0 ns | 2.24 | | | | | CI 87e17f0 | printed only |
| supply_peak | at most 30 % | 19.5 | 27.6 | 29.0 | 14.7 | 22.0 | CI 87e17f0 | met |
| pattern_typ, pattern | 0 wrong bits | 0 | 0 | 0 | 0 | 0 | CI b4bbb97 | met |
| pattern_checked | at least 256 bits | 256 | 256 | 256 | 256 | 256 | CI b4bbb97 | met |
| sense_margin | at least 50 mV | 114.8 | 124.9 | 121.1 | 95.8 | 123.0 | CI b4bbb97 | met |
| sense_margin_mismatch | at least 50 mV, 20 samples | 83.5 (20 of 20) | | | | 77.1 (20 of 20) | CI b4bbb97 | met |
| standby_leakage | at most 2.0 uA | | | | 1.84 | | CI 87e17f0 | met |
| power | at most 1.2 mW | 1.196 | | | | | CI b4bbb97 | met |
| model_agreement | at most 15 % | | | | | | model | not built, pending |
| bist_bench, bist_reset, bist_routed, bist_setup_slack, bist_hold_slack | 0, 0, 0, at least 0, at least 0 | | | | | | logic | not built, pending |
| mode (own row) | 0 wrong bits | | 0 | | 0 | | CI b4bbb97 | met |
| mode_trim (own row) | 0 wrong bits | | 0 | | 0 | | CI b4bbb97 | met |
| powerup (own row) | 0 stuck outputs | | 0 | | 0 | | CI 87e17f0 | met |
| preamp_headroom (own row) | at least 50 mV | | 147.7 | 137.9 | | 198.5 | CI 87e17f0 | met |
| ml_compliance (own row) | at least 0.6 V | | | 0.744 | | | CI 87e17f0 | met |
| iref_compliance (own row) | at least 0.3 V | 0.533 | 0.375 | 0.370 | 0.704 | 0.437 | CI 87e17f0 | met |
| write_disturb (own row) | at most 0.2 V | 0.0012 | 0.0011 | 0.0011 | 0.0014 | 0.0011 | CI b4bbb97 | met |
| ml_settled (own row) | at most 20 mV | | 0 | | 0 | | CI 87e17f0 | met |
| trim_screen (own row) | 0 wrong reads | 0 | 0 | 0 | 0 | 0 | CI b4bbb97 | met |

Power at typ splits into 0.695 mW on VDDML, 0.291 mW on VDD and 0.210 mW
on VDDDRV (CI b4bbb97; the pattern deck now integrates with the
trapezoidal rule, which reads 0.5 % more than Gear did, doc/failures.rst
entry 49). The margins are levels at the sense instant on moving lines:
at a tighter time-step tolerance (trtol 3.5) they read up to 5.7 mV lower
at typ and within 1 mV at sf (doc/failures.rst, entry 49). In standby at fast the pins drew VDD 1.26, VDDML
0.10 and VDDDRV 0.48 uA (CI 87e17f0). The search bench
at slow gives this chain for a matching word (CI 87e17f0).

| step | slow, ns |
|---|---|
| CLK to EVAL | 0.42 |
| MLRST falls, before EVAL | 0.11 |
| EVAL to the line crossing VREF | 0.62 |
| word comparator | 1.14 |
| EVAL to the replica crossing VTRIP | 0.74 |
| replica comparator | 1.25 |
| trip to OLE | 0.28 |
| OLE to MATCH, rising and falling | 0.24, 0.47 |

The replica ramp gives a match-line capacitance of 53.9 to 59.2 fF over
the corners. Over the three searches of the search bench VREF moves 12.9
to 19.2 mV and VTRIP 11.3 to 17.6 mV, against the 10 mV that the design
review allows, and the lines start a search with 7.1 to 26.5 mV, against
10 mV. The highest one-bit miss stays 72.6 to 87.0 mV below VREF from
EVAL to the latch closing (all CI 87e17f0). The bench reference delivers
9.78 to 10.98 uA (CI 87e17f0). The TRIM step is 51.6 to 54.4 mV over the
five corners (trim bench, CI 87e17f0). With TRIM = 1 a compare stack with
9.5 kOhm in series reads as a match and a nominal one-bit miss as a miss (doc/failures.rst, entry 47). Every unmet figure and
every part not yet built is listed in signoff/pending with its reason.
doc/design_review.rst gives each finding of the design reviews with its run
and state, doc/failures.rst each design failure with its cause and fix, and
doc/crossings.rst the block benches at the corner crossings.

The figure below shows the VDDML current over the three searches at typ
(all match, all miss, mixed), drawn by `make plots`
(scripts/plot_supply.py) from the search run at typ of CI 443f18e. The
peaks sit at EVAL rise. In the search where every word matches, the lines
rise near 1 V before the steering switches turn, their sources lose
compliance, and the current falls for a while.

![VDDML current at typ](doc/vddml_current_typ.png)

## 3 Layout

The word (16 tcam_cell and one ml_sense) and the replica (16 replica_cell
and one ml_sense) are drawn in Magic Tcl (layout/) on a 4.7 um row pitch.
The word is 153.6 um by 4.7 um, with the sense amplifier 80 um wide at the
right end. signoff/word.toml holds their DRC, LVS and extraction, the
match-line load (ml_load) and the row loads (word_load); its last run
ended SIGNOFF PASS on the final design (sim B). The picture below is drawn
by `make doc/word_layout.png` from the built GDS.

![Drawn word](doc/word_layout.png)

## 4 Use

Two commands run on a fresh machine with the kits in $PDK_ROOT. The first
writes the 16 words and searches them at typical, lists every match vector
read against the expected one, and then times three searches. The second
runs the measurement tests and then the whole sign-off.

| what | command |
|---|---|
| main job | `make demo` |
| tests | `make check` |

The main job takes about 21 CPU minutes, two benches of the whole macro (pattern at typ 18.1, search at typ 3.6 in CI b4bbb97). The
project needs `signoff`, the sign-off command installed on the machine,
besides ngspice, xschem and Python 3 with pytest (`.ci/run` installs pytest
and the rest of what it uses); `make plots` also needs matplotlib. Only a last line
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failure is on the pending list, and the macro is not signed off.

## 5 Layout of the sources

| folder | content |
|---|---|
| xschem/ | leaf schematics and symbols, and small gates used inside the leaves |
| spice/ | hand-written word, replica, array (with estimated wire loads) and macro |
| bench/ | ngspice decks of the benches |
| scripts/ | stimulus generators and measurement code |
| tests/ | tests of the measurement code; tests/cases holds their inputs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | review table and design notes |

## 6 Run time

The whole `.ci/run` of commit b4bbb97 was made on a clean clone on
24 December 2026, with an empty HOME, on this 8-core machine with nothing
else running. It ended green: SIGNOFF OPEN for tcam (every failure on the
pending list) and SIGNOFF PASS for word, in 32.8 minutes of wall time and
198.7 CPU minutes. The table gives the time of each bench's runs in that
CI run, from the time stamps of each run's deck and log. Each run is one
ngspice thread, so wall time and CPU time are nearly the same. The CI run
of commit 87e17f0 took 42.7 minutes and 257 CPU minutes.

| bench | runs in CI | minutes per run | minutes in all |
|---|---|---|---|
| pattern | 5 corners | 17.3 to 19.0 | 90.1 |
| margin | 5 corners, 20 samples at typ and 20 at sf | 0.7 to 1.1 | 41.2 |
| mode | slow, fast | 13.9 to 14.9 | 28.9 |
| search | 5 corners | 3.3 to 3.6 | 17.5 |
| trim | 5 corners | 1.9 to 2.2 | 10.3 |
| mode_trim | slow, fast | 2.8 to 3.0 | 5.8 |
| leakage | fast | 3.4 | 3.4 |
| powerup | slow, fast | 0.1 to 0.2 | 0.3 |
| preamp_dc | cold, slow, sf | under 0.1 | 0.1 |
| ml_source_iv | 5 corners | under 0.1 | 0.1 |

The benches add up to about 198 core-minutes, within the 200 that fit 30
minutes on 8 cores, but the wall time is 32.8 minutes against 30: signoff
starts the benches in the order of the rows they serve, so the mode runs
began after 17.4 minutes, behind the 45 margin runs, and ended last. The
operating point of the mode deck meets a singular matrix and falls back to
gmin stepping, which took 3.7 to 4.8 minutes in scratch runs of parts of
the mode sequence (doc/failures.rst, entry 49); the search bench avoids
this with a transient operating point, which in the mode bench lost the
preset output latches at fast (entry 48). On a 2-core machine
the same work would take about 100 minutes.
