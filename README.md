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
from a model, which is not built yet. Every figure of this section comes
from the CI run of commit bcd9521 described in section 6 (CI bcd9521)
unless another run is named. The table lists every row of the
specification, then the project's own rows.

| row | limit | typ | slow | cold | fast | sf | run | state |
|---|---|---|---|---|---|---|---|---|
| search_time | at most 3.0 ns | 2.12 | 2.88 | 2.80 | 1.80 | 2.44 | CI bcd9521 | met |
| search_time_typ (stretch) | at most 2.0 ns | 2.12 | | | | | CI bcd9521 | printed only |
| supply_peak | at most 30 % | 19.1 | 25.1 | 27.6 | 14.4 | 21.3 | CI bcd9521 | met |
| pattern_typ, pattern | 0 wrong bits | 0 | 0 | 0 | 0 | 0 | CI bcd9521 | met |
| pattern_checked | at least 256 bits | 256 | 256 | 256 | 256 | 256 | CI bcd9521 | met |
| sense_margin | at least 50 mV | 117.1 | 120.4 | 117.3 | 104.9 | 125.3 | CI bcd9521 | met |
| sense_margin_mismatch | at least 50 mV, 20 samples | 86.9 (20 of 20) | | | | 95.9 (20 of 20) | CI bcd9521 | met |
| standby_leakage | at most 2.0 uA | | | | 1.76 | | CI bcd9521 | met |
| power | at most 1.2 mW | 1.126 | | | | | CI bcd9521 | met |
| model_agreement | at most 15 % | | | | | | model | not built, pending |
| bist_bench, bist_reset, bist_routed, bist_setup_slack, bist_hold_slack | 0, 0, 0, at least 0, at least 0 | | | | | | logic | not built, pending |
| pattern_search_time (own row) | at most 3.0 ns | 2.19 | 2.98 | 2.90 | 1.84 | 2.51 | CI bcd9521 | met |
| mode_search_time (own row) | at most 3.0 ns | | 2.93 | | 1.80 | | CI bcd9521 | met |
| mode_trim_search_time (own row) | at most 3.0 ns | | 2.74 | | 1.68 | | CI bcd9521 | met |
| output_hold (own row) | 0 crossings | 0 | 0 | 0 | 0 | 0 | CI bcd9521 | met |
| output_skew (own row) | at most 50 ps | 26.1 | 33.3 | 35.5 | 19.5 | 24.8 | CI bcd9521 | met |
| power_full_activity (own row) | at most 1.2 mW | 1.164 | | | | | CI bcd9521 | met |
| sense_margin_mismatch_fast (own row) | at least 50 mV, 20 samples | | | | 74.4 (20 of 20) | | CI bcd9521 | met |
| mode (own row) | 0 wrong bits | | 0 | | 0 | | CI bcd9521 | met |
| mode_trim (own row) | 0 wrong bits | | 0 | | 0 | | CI bcd9521 | met |
| powerup (own row) | 0 stuck outputs | | 0 | | 0 | | CI bcd9521 | met |
| preamp_headroom (own row) | at least 50 mV | | 147.7 | 137.9 | | 198.5 | CI bcd9521 | met |
| ml_compliance (own row) | at least 0.6 V | | | 0.744 | | | CI bcd9521 | met |
| iref_compliance (own row) | at least 0.3 V | 0.533 | 0.375 | 0.370 | 0.704 | 0.437 | CI bcd9521 | met |
| write_disturb (own row) | at most 0.2 V | 0.0012 | 0.0011 | 0.0010 | 0.0016 | 0.0011 | CI bcd9521 | met |
| ml_settled (own row) | at most 20 mV | | 0 | | 0 | | CI bcd9521 | met |
| trim_screen (own row) | 0 wrong reads | 0 | 0 | 0 | 0 | 0 | CI bcd9521 | met |

The search bench runs, after a settled start, a full match after an idle
cycle, an idle cycle, a miss on the bit farthest from the sense amplifier
after the idle cycle, a full match back to back, a miss on the nearest
bit in which the even words must hold their outputs, and a miss on the
farthest bit in which the odd words must hold theirs. Every output that
changes is timed from CLK, and every output that must hold is checked
against mid-supply. The slowest search at every corner is the full match
after an idle cycle. The table gives its chain at each corner.

| step, ns | typ | slow | cold | fast | sf |
|---|---|---|---|---|---|
| CLK to EVAL | 0.27 | 0.42 | 0.42 | 0.20 | 0.34 |
| EVAL to the line crossing VREF | 0.41 | 0.62 | 0.58 | 0.35 | 0.53 |
| word comparator | 0.91 | 1.09 | 1.05 | 0.85 | 0.95 |
| EVAL to the replica crossing VTRIP | 0.53 | 0.74 | 0.70 | 0.46 | 0.65 |
| replica comparator | 0.96 | 1.15 | 1.12 | 0.89 | 1.01 |
| trip to OLE | 0.18 | 0.28 | 0.28 | 0.14 | 0.23 |
| OLE to MATCH, rising | 0.17 | 0.28 | 0.29 | 0.11 | 0.22 |
| OLE to MATCH, falling | 0.15 | 0.25 | 0.25 | 0.10 | 0.20 |
| CLK to the last MATCH edge | 2.12 | 2.88 | 2.80 | 1.80 | 2.44 |

The slowest search of all benches at slow is in the pattern, 2.98 ns
against 2.88 ns in the search bench, and at cold 2.90 ns against 2.80 ns.
The cause of the difference was not found. Each search of the pattern
writes one word and reads one rising and one falling output, and the
pattern deck integrates with the trapezoidal rule at trtol 14 under a
100 ps step cap, while the search deck keeps the default tolerance under
the same cap. Search time depends on the previous cycle by up to 73.1 ps
at slow (a full match after an idle cycle against one back to back).

With every output toggling on every search at typ, power splits into
0.699 mW on VDDML, 0.320 mW on VDD and 0.145 mW on VDDDRV. Over the
pattern it is 0.696, 0.281 and 0.149 mW. The margins are levels at the
sense instant on moving lines: at a tighter time-step tolerance
(trtol 3.5) they read up to 5.7 mV lower at typ and within 1 mV at sf
(doc/failures.rst, entry 49, on an earlier design). The comparator
offset of the nominal runs is +2.8, -5.4, -6.9, +8.5 and -0.1 mV at typ,
slow, cold, fast and sf. In the match search of the margin bench the
replica trips 157 ps after the word's comparator at slow and 130 ps at
fast. Over the 20 samples the least is 0.4 ps at fast and 0.3 ps at typ.
The replica trips before the word's comparator has switched in 1 of the
20 samples at slow, by 4.1 ps (sim 661b7e0), and in 2 of those at sf, by
up to 20.8 ps.
OLE opens 0.28 ns after the trip at slow and 0.23 ns at sf, so every
read stays right, but
the ordering aim is not met (signoff/pending, row search_goal).

The standby figure at fast is the larger of two stored data sets with
the write bus holding DIN = DCARE = 0xFFFF, the data last taken (CI
bcd9521). With every word 0x0000, opposite to the bus in both halves of
every cell, the pins drew 1.720 uA in all. With the odd words 0xFFFF, so
that every column holds 8 cells each way, they drew VDD 1.288, VDDML
0.095 and VDDDRV 0.379 uA, 1.762 uA in all, the row's figure. While
BIAS_EN and WLEN are low the write drivers let the bit lines float, so
the data last taken on DIN and DCARE does not set the figure;
bench/column_leak.sp gives the current of one column against the data
its words store (`signoff sim signoff/tcam.toml column_leak --corner
fast`). The replica ramp gives a
match-line capacitance of 53.9 to 59.1 fF over the corners. Over the
searches of the search bench VREF moves 13.0 to 18.7 mV and VTRIP 11.6
to 17.0 mV, against the 10 mV that the design review allows, and the
lines start a search with 7.1 to 24.2 mV, against 10 mV. The highest
one-bit miss stays 81.5 to 96.6 mV below VREF from EVAL to the latch
closing. The bench reference delivers 9.78 to 10.98 uA. The TRIM step is
51.6 to 54.5 mV over the five corners (trim bench). With TRIM = 1 a
compare stack with 9.5 kOhm in series reads as a match and a nominal
one-bit miss as a miss (doc/failures.rst, entry 47). Every unmet figure
and every part not yet built is listed in signoff/pending with its
reason. doc/design_review.rst gives each finding of the design reviews
with its run and state, doc/failures.rst each design failure with its
cause and fix, and doc/crossings.rst the block benches at the corner
crossings. bench/sense_step.sp runs one sense amplifier on its own
(`signoff sim signoff/tcam.toml sense_step --corner slow`) for the
comparator delay, the latch edges and the offset, in seconds.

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
match-line load (ml_load) and the row loads (word_load); its run in CI
bcd9521 ended SIGNOFF PASS. The picture below is drawn
by `make doc/word_layout.png` from the built GDS.

![Drawn word](doc/word_layout.png)

## 4 Use

Two commands run on a fresh machine with the kits in $PDK_ROOT. The first
writes the 16 words and searches them at typical, lists every match vector
read against the expected one, and then times the searches of the
search bench. The second
runs the measurement tests and then the whole sign-off.

| what | command |
|---|---|
| main job | `make demo` |
| tests | `make check` |

The main job takes about 29 CPU minutes, two benches of the whole macro
(pattern at typ 21.6, search at typ 7.0 in CI bcd9521, both beside seven
other runs). The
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

The whole `.ci/run` of commit bcd9521 was made on a clean clone on
25 December 2026, with an empty HOME, on this 8-core machine, with
nothing else running. It ended green: SIGNOFF OPEN for tcam (every
failure on the pending list) and SIGNOFF PASS for word, in 40.9 minutes
of wall time and 281 CPU minutes. The table gives the time of each
bench's runs, from the time stamps of each run's deck and log. Each run
is one ngspice thread. The CI run of commit 661b7e0, on the design before
the write-driver enable, took 63.3 minutes and 401 CPU minutes with other
runs sharing the machine in its last 15 minutes; the run of commit
b4bbb97, on the design before CR1 to CR4, took 32.8 minutes and 198.7 CPU
minutes.

| bench | runs in CI | minutes per run | minutes in all |
|---|---|---|---|
| pattern | 5 corners | 20.8 to 21.6 | 105.7 |
| margin | 5 corners, 20 samples at typ, sf and fast | 1.1 to 1.7 | 83.2 |
| search | 5 corners | 6.3 to 7.0 | 33.2 |
| mode | slow, fast | 15.7 to 16.6 | 32.4 |
| trim | 5 corners | 2.2 to 2.3 | 11.2 |
| leakage | fast, two stored data sets | 6.8 | 6.8 |
| mode_trim | slow, fast | 3.2 to 3.4 | 6.6 |
| powerup | slow, fast | 0.2 | 0.4 |
| preamp_dc | cold, slow, sf | under 0.1 | 0.1 |
| ml_source_iv | 5 corners | under 0.1 | 0.1 |

The benches add up to about 280 core-minutes, against the 200 that fit
30 minutes on 8 cores (signoff/pending, row ci_time). The pattern runs
alone take 106 of them, and the 60 margin samples 75. The operating point
of every bench of the whole macro is reached by dynamic gmin stepping.
The leakage run took 31.1 minutes in CI 661b7e0: a run of its first data
set on the write driver of 6622f62, beside three other runs, reached its
operating point in about 3.4 minutes and spent about 22 minutes in its
4 ns transient with the bit lines driven; with the bit lines floating
both data sets take 6.8 minutes. On a 2-core machine the same work would
take about 140 minutes.
