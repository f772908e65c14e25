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

## 1 Block diagram and pins

```
 KEY ──► sl_driver x16 (VDDDRV) ──── SL/SLB columns ───────────────┐
 DIN,DCARE ─► wr_driver x16 (VDDDRV) ── BLX/BLY columns ─────────┐ │
 ADDR,WE ─► row_decoder (VDD) ── WL rows ────────────────┐       │ │
                                                         ▼       ▼ ▼
 IREF ─► bias (VDDML) ─ VBP, VBC, VBS, VREF, VTRIP ─► word 0..15: 16 x tcam_cell + ml_sense ─► MATCH[15:0]
 TRIM, BIAS_EN ─┘                                    replica: 16 x replica_cell + ml_sense ─┐
 CLK, SE, WE, BIAS_EN ─► timing (VDD) ─ EVAL, SRCH, MLRST, WLEN, OLE, MCLR, WCLK ◄─ TRIP ───┘
```

The pins of the macro are listed below. The timing nets of the diagram
(EVAL, SRCH, MLRST, WLEN, OLE, MCLR and WCLK) are internal. Digital inputs
are CMOS levels of VDD and are taken at the rising CLK edge. The macro
benches change SE, WE, ADDR, DIN, DCARE and KEY 1 ns after that edge.

| pin | direction | domain | function |
|---|---|---|---|
| CLK | in | VDD | clock, up to 100 MHz at 50 % duty |
| SE | in | VDD | 1 searches at this edge, taken only while READY is high |
| WE | in | VDD | 1 writes at this edge, taken while BIAS_EN is high |
| ADDR[3:0] | in | VDD | word written |
| DIN[15:0] | in | VDD | data written |
| DCARE[15:0] | in | VDD | 1 stores DIN as a cared bit, 0 stores don't care |
| KEY[15:0] | in | VDD | search key |
| TRIM | in | VDD | static, 0 for every row of the specification, 1 lowers VREF to screen weak cells |
| BIAS_EN | in | VDD | 1 turns the bias on and starts the ready count, 0 turns every bias current off and forces MATCH low with the data kept |
| IREF | in | VDDML | 10 uA sunk by the external reference while BIAS_EN is high, at 0.370 to 0.704 V over the five corners |
| MATCH[15:0] | out | VDD | 1 where the word matches, held until the next search |
| READY | out | VDD | rises on the 16th CLK rise after BIAS_EN rises, cleared while BIAS_EN is low |
| VDD | supply | | cells, decoder, timing and output latches |
| VDDML | supply | | match-line bias, references and sense amplifiers |
| VDDDRV | supply | | search-line and write drivers |
| VSS | ground | | one ground for all domains |

A search must end inside the high phase of CLK. If the replica has not
tripped by the falling edge, that edge ends the search and MATCH reads all
zeros, and the low phase resets the match lines for the next search. A
faster clock or a shorter high phase is therefore outside the figures of
section 2. SE and WE high at the same edge is no operation.

IREF sets every bias current of the macro. The match-line sources, the
comparator tails and the reference ladder are mirror copies of it, so the
VDDML power and the slope of the match-line ramp scale with it. The
benches sink IREF through an NMOS mirror of their own
(bench/reference.inc), which delivers 9.78 to 10.98 uA over the five
corners at the pin voltages of the table (ml_source_iv bench, CI
14a6e4c).

READY rises 2.0 ns after the 16th CLK rise at typ and 3.2 ns after it at
slow (pattern waveforms of CI 14a6e4c). A search is taken only at a CLK
rise where READY is already high, so the first search after BIAS_EN rises
is taken at the 17th rise. Before that SE is ignored and MATCH stays low. A
write needs BIAS_EN high only at its own edge, so the words can be
written during the ready count.

BIAS_EN is held low while the supplies come up. No bench ramps the
supplies. The pattern bench starts from its operating point at the corner
voltage with BIAS_EN low, raises it 1 ns after the first CLK rise and
writes its 16 words during the count. The mode bench runs the count at
100 MHz, ignores a search at the 14th rise and reads the first search
after READY right at slow and fast. The powerup bench starts the timing
block alone with BIAS_EN high and a search in flight, and every timing
output is at rest one cycle later at slow and fast. The other macro
benches start with READY set.

## 2 Results

The word and replica are drawn and extracted (section 3), and every bench
simulates them from their extracted netlists with wire capacitance. The
drivers, decoder, bias and timing blocks are schematics with junction
areas, and the wires outside the drawn rows are estimated. Nothing comes
from a model, which is not built yet. Every figure of this section comes
from the CI run of commit 14a6e4c described in section 6 (CI 14a6e4c)
unless another run is named. The table lists every row of the
specification, then the project's own rows.

Every figure is taken with 15 fF on each MATCH output, the load to the
classifier in the array netlist, and the power_toggle bench adds the D
input of one kit flop (sg13g2_dfrbp_1). A heavier load slows the search
and raises the power. With 65 fF on the output in place of 15 fF, the
sense_step bench at slow takes 0.09 ns longer from OLE to MATCH rising and
0.06 ns longer falling (sim c077086). With 50 fF more on each of the 16
outputs and every output toggling on every search at 100 MHz, the added
power is 16 x 50 fF x (1.2 V)^2 x 50 MHz, or 58 uW at typ.

| row | limit | typ | slow | cold | fast | sf | run | state |
|---|---|---|---|---|---|---|---|---|
| search_time | at most 3.0 ns | 2.11 | 2.88 | 2.81 | 1.80 | 2.44 | CI 14a6e4c | met |
| search_time_typ (stretch) | at most 2.0 ns | 2.11 | | | | | CI 14a6e4c | printed only |
| supply_peak | at most 30 % | 19.2 | 25.6 | 26.1 | 14.4 | 21.2 | CI 14a6e4c | met |
| pattern_typ, pattern | 0 wrong bits | 0 | 0 | 0 | 0 | 0 | CI 14a6e4c | met |
| pattern_checked | at least 256 bits | 256 | 256 | 256 | 256 | 256 | CI 14a6e4c | met |
| sense_margin | at least 50 mV | 117.1 | 120.4 | 117.3 | 104.9 | 125.3 | CI 14a6e4c | met |
| sense_margin_mismatch | at least 50 mV, 20 samples | 83.2 (20 of 20) | | | | 84.7 (20 of 20) | CI 14a6e4c | met |
| standby_leakage | at most 2.0 uA | | | | 1.79 | | CI 14a6e4c | met |
| power | at most 1.2 mW | 1.103 | | | | | CI 14a6e4c | met |
| model_agreement | at most 15 % | | | | | | model | not built, pending |
| bist_bench, bist_reset, bist_routed, bist_setup_slack, bist_hold_slack | 0, 0, 0, at least 0, at least 0 | | | | | | logic | not built, pending |
| pattern_search_time (own row) | at most 3.0 ns | 2.18 | 2.98 | 2.90 | 1.85 | 2.52 | CI 14a6e4c | met |
| mode_search_time (own row) | at most 3.0 ns | | 2.93 | | 1.80 | | CI 14a6e4c | met |
| mode_trim_search_time (own row) | at most 3.0 ns | | 2.74 | | 1.67 | | CI 14a6e4c | met |
| output_hold (own row) | 0 crossings | 0 | 0 | 0 | 0 | 0 | CI 14a6e4c | met |
| output_skew (own row) | at most 50 ps | 25.8 | 35.7 | 39.7 | 19.6 | 26.3 | CI 14a6e4c | met |
| power_full_activity (own row) | at most 1.2 mW | 1.141 | | | | | CI 14a6e4c | met |
| power_key_toggle (own row) | at most 1.2 mW | 1.168 | | | | | CI 14a6e4c | met |
| power_key_toggle_reads (own row) | 0 wrong bits | 0 | | | | | CI 14a6e4c | met |
| sense_margin_mismatch_fast (own row) | at least 50 mV, 20 samples | | | | 72.6 (20 of 20) | | CI 14a6e4c | met |
| mode (own row) | 0 wrong bits | | 0 | | 0 | | CI 14a6e4c | met |
| mode_trim (own row) | 0 wrong bits | | 0 | | 0 | | CI 14a6e4c | met |
| powerup (own row) | 0 stuck outputs | | 0 | | 0 | | CI 14a6e4c | met |
| preamp_headroom (own row) | at least 50 mV | | 147.7 | 137.9 | | 198.5 | CI 14a6e4c | met |
| ml_compliance (own row) | at least 0.6 V | | | 0.744 | | | CI 14a6e4c | met |
| iref_compliance (own row) | at least 0.3 V | 0.533 | 0.375 | 0.370 | 0.704 | 0.437 | CI 14a6e4c | met |
| write_disturb (own row) | at most 0.2 V | 0.0013 | 0.0011 | 0.0011 | 0.0017 | 0.0011 | CI 14a6e4c | met |
| ml_settled (own row) | at most 20 mV | | 0 | | 0 | | CI 14a6e4c | met |
| trim_screen (own row) | 0 wrong reads | 0 | 0 | 0 | 0 | 0 | CI 14a6e4c | met |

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
| EVAL to the line crossing VREF | 0.41 | 0.62 | 0.58 | 0.34 | 0.53 |
| word comparator | 0.91 | 1.09 | 1.05 | 0.85 | 0.96 |
| EVAL to the replica crossing VTRIP | 0.53 | 0.74 | 0.70 | 0.46 | 0.65 |
| replica comparator | 0.96 | 1.15 | 1.12 | 0.89 | 1.01 |
| trip to OLE | 0.18 | 0.28 | 0.28 | 0.14 | 0.23 |
| OLE to MATCH, rising | 0.17 | 0.28 | 0.29 | 0.11 | 0.22 |
| OLE to MATCH, falling | 0.15 | 0.25 | 0.25 | 0.10 | 0.19 |
| CLK to the last MATCH edge | 2.11 | 2.88 | 2.81 | 1.80 | 2.44 |

The slowest search of all benches at slow is in the pattern, 2.98 ns
against 2.88 ns in the search bench, and at cold 2.90 ns against 2.81 ns.
The cause of the difference was not found. Each search of the pattern
writes one word and reads one rising and one falling output, and the
pattern deck integrates with the trapezoidal rule at trtol 14 under a
100 ps step cap, while the search deck keeps the default tolerance under
the same cap. Search time depends on the previous cycle by up to 73.5 ps
at slow (a full match after an idle cycle against one back to back).

Of the benches, power is highest with every key bit and every output
changing on every search. The power_toggle bench stores 0xAAAA in every
word and alternates the keys 0xAAAA and 0x5555. At typ it draws 1.168 mW,
of which 0.703 mW on VDDML, 0.322 mW on VDD and 0.144 mW on VDDDRV, under
Gear at reltol 2e-4 with a 50 ps step cap. With the keys of the search
bench, which differ in one bit from search to search while every output
still toggles, the split is 0.699, 0.320 and 0.122 mW (row
power_full_activity), so VDDDRV draws 18 % more when every key bit
changes. Over the pattern, whose keys differ in two bits and whose
outputs change once rising and once falling per search, the split is
0.696, 0.282 and 0.125 mW. Once READY is set, the 32 write-data
flops take a clock gated by the write request (WCLK), so searches do not
clock them (doc/failures.rst, entry 60).

The margins are levels at the sense instant on moving lines: at a tighter
time-step tolerance (trtol 3.5) they read up to 5.7 mV lower at typ and
within 1 mV at sf (doc/failures.rst, entry 49, on an earlier design). The
comparator offset of the nominal runs is +2.8, -5.4, -6.9, +8.5 and -0.1
mV at typ, slow, cold, fast and sf. In the match search of the margin
bench the replica trips 157 ps after the word's comparator at slow and
130 ps at fast. The mismatch samples are new draws against CI bcd9521,
because the write clock gate added devices to the netlist that the fixed
seeds run through, while the nominal runs read the same to 0.1 mV. In
these draws the replica trips at least 44.3 ps after the word's
comparator at typ, 35.6 ps at sf and 51.6 ps at fast. In the draws of CI
661b7e0 it tripped before the comparator had switched in 2 of the 20
samples at sf, by up to 20.8 ps, and in 1 sample at slow, by 4.1 ps (sim
661b7e0). OLE opens 0.28 ns after the trip at slow and 0.23 ns at sf, so
every read stays right, but the ordering is not shown for every draw
(signoff/pending, row search_goal).

The standby figure at fast is the larger of two stored data sets with the
write bus holding DIN = DCARE = 0xFFFF, the data last taken. With every
word 0x0000, opposite to the bus in both halves of every cell, the pins
drew 1.747 uA in all. With the odd words 0xFFFF, so that every column
holds 8 cells each way, they drew VDD 1.316, VDDML 0.095 and VDDDRV 0.379
uA, 1.790 uA in all, the row's figure. The write clock gate on VDD adds
28 nA against CI bcd9521. While BIAS_EN and WLEN are low the write
drivers let the bit lines float, so the data last taken on DIN and DCARE
does not set the figure; bench/column_leak.sp gives the current of one
column against the data its words store (`signoff sim signoff/tcam.toml
column_leak --corner fast`). In standby CLK is stopped low, as the
leakage bench holds it, with no write pending. If CLK stays high after an
edge that writes, WLEN stays high for the rest of the high phase, so the
word line stays open and the write drivers stay on after BIAS_EN falls,
and the standby figure does not hold. The replica ramp gives a match-line
capacitance of 53.9 to 59.1 fF over the corners. Over the searches of the
search bench VREF moves 13.0 to 18.6 mV and VTRIP 11.5 to 17.0 mV,
against the 10 mV that the design review allows, and the lines start a
search with 7.0 to 24.0 mV, against 10 mV. The highest one-bit miss stays
81.2 to 96.4 mV below VREF from EVAL to the latch closing. The TRIM step
is 51.6 to 54.5 mV over the five corners (trim bench). With TRIM = 1 a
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
14a6e4c ended SIGNOFF PASS. The picture below is drawn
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

The main job takes about 31 CPU minutes, two benches of the whole macro
(pattern at typ 23.8, search at typ 7.3 in CI 5e83245, both beside seven
other runs). The project needs `signoff`, the sign-off command installed
on the machine, besides ngspice, xschem and Python 3 with pytest
(`.ci/run` installs pytest and the rest of what it uses); `make plots`
also needs matplotlib. Only a last line `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means that every failure is on the pending
list, and the macro is not signed off.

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

The whole `.ci/run` of commit 5e83245 (CI 5e83245) was made on a fresh
clone inside the work tree on 25 December 2026, with an empty HOME, on
this 8-core machine, with nothing else running. It ended green: SIGNOFF
OPEN for tcam (every failure on the pending list), SIGNOFF PASS for word
and LOCK PASS, in 43.9 minutes of wall time and 318 CPU minutes. It gave
the search time, pattern search time, standby and power figures of CI
14a6e4c that section 2 quotes (the rest of its figures were not compared).
The same circuits and benches took 34.1 minutes and 249 CPU minutes in CI
73e22b5, on the 8-core machine of an earlier session; every bench ran 1.17
to 1.35 times longer here, so the difference is the machine. The table
gives the time of each bench's runs in CI 5e83245, from the time stamps of
each run's deck and log. Each run is one ngspice thread. The run of commit
b4bbb97, on the design before CR1 to CR4, took 32.8 minutes and 198.7 CPU
minutes on the earlier machine.

| bench | runs in CI | minutes per run | minutes in all |
|---|---|---|---|
| pattern | 5 corners | 21.4 to 23.8 | 113.2 |
| margin | 5 corners, 20 samples at typ, sf and fast | 1.2 to 1.7 | 90.8 |
| search | 5 corners | 7.0 to 7.3 | 35.6 |
| mode | slow, fast | 16.5 to 16.6 | 33.1 |
| power_toggle | typ | 16.9 | 16.9 |
| trim | 5 corners | 2.2 to 2.4 | 11.8 |
| leakage | fast, two stored data sets | 9.0 | 9.0 |
| mode_trim | slow, fast | 3.3 | 6.6 |
| powerup | slow, fast | 0.2 | 0.3 |
| preamp_dc | cold, slow, sf | under 0.1 | 0.1 |
| ml_source_iv | 5 corners | under 0.1 | 0.1 |

The benches add up to about 318 core-minutes here (248 in CI 73e22b5),
against the 200 that fit 30 minutes on 8 cores (signoff/pending, row
ci_time). The pattern runs alone take 113 of them, and the 65 margin
runs 91. The operating point of the pattern, mode, margin, trim and
leakage benches is reached by dynamic gmin stepping, and that of the
search, mode_trim and power_toggle benches by a 2 us transient from their
initial conditions. On a 2-core machine of this speed the same work would
take about 160 minutes.
