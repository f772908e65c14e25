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
Each comparator is a preamplifier on a constant 10 uA tail that runs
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

All figures come from the schematic netlists with estimated wire loads and
junction areas. None comes from an extracted layout or from the model,
because neither exists yet. Each figure names its run: a `signoff sim` run
of one bench at one corner on the commit named (sim), or the CI run of
section 5 (CI 1c06263). The table lists every row
of the specification, then the project's own rows.

| row | limit | typ | slow | cold | fast | sf | source, run | state |
|---|---|---|---|---|---|---|---|---|
| search_time | at most 3.0 ns | 2.85 | 4.06 | 3.99 | 2.41 | 3.37 | schematic, sim 3351575 | pending |
| search_time_typ (stretch) | at most 2.0 ns | 2.85 | | | | | schematic, sim 3351575 | printed only |
| supply_peak | at most 30 % | 11.1 | 20.7 | 20.4 | 8.9 | 14.4 | schematic, sim 3351575 | met |
| pattern_typ | 0 wrong bits | 0 | | | | | schematic, sim f959a35 | met |
| pattern | 0 wrong bits | 0 | 0 | 0 | 0 | 0 | schematic, sim f959a35 | met |
| pattern_checked | at least 256 bits | 256 | 256 | 256 | 256 | 256 | schematic, sim f959a35 | met |
| sense_margin | at least 50 mV | 68.1 | 55.3 | 62.4 | 64.2 | 67.3 | schematic, CI 1c06263 | met |
| sense_margin_mismatch | at least 50 mV, 20 samples | 35.8 (2 under, 2 no value) | | | | 31.3 (5 under) | schematic, CI 1c06263 | pending |
| standby_leakage | at most 2.0 uA | | | | 6.79 | | schematic, sim f959a35 | pending |
| power | at most 1.2 mW | 1.185 | | | | | schematic, sim f959a35 | met |
| model_agreement | at most 15 % | | | | | | model | not built, pending |
| bist_bench, bist_reset, bist_routed, bist_setup_slack, bist_hold_slack | 0, 0, 0, at least 0, at least 0 | | | | | | logic | not built, pending |
| mode (own row, DR2) | 0 wrong bits | | 8 | | 0 | | schematic, sim e844fee | pending |
| powerup (own row, DR2) | 0 stuck outputs | | 0 | | 0 | | schematic, sim 3abf05f | met |
| preamp_headroom (own row, DR1) | at least 50 mV | 101.4 (printed) | -20.0 | -49.9 | | 2.0 | schematic, sim 3351a20 | pending |
| ml_compliance (own row, DR1) | at least 0.6 V | | | 0.670 | | | schematic, sim 3351a20 | met |
| iref_compliance (own row, FC6) | at least 0.3 V | 0.304 | 0.146 | 0.164 | 0.444 | 0.232 | schematic, sim 3351a20 | pending |
| write_disturb (own row, DR7) | at most 0.2 V | 0.0009 | 0.0007 | 0.0007 | 0.0013 | 0.0008 | schematic, sim f959a35 | met |
| ml_settled (own row, DR4) | at most 20 mV | | 0 | | 0 | | schematic, sim 3351575 | met |

Power at typ splits into 0.752 mW on
VDDML, 0.238 mW on VDD and 0.195 mW on VDDDRV. The replica ramp gives a
match-line capacitance of 45.1 to 54.9 fF at the nominal current, and VTRIP
sits at 0.267 to 0.298 V over the corners before the first search. VREF
moves 59 to 82 mV over an all-match, an all-miss and a mixed search, against
the 10 mV that the review allows (DR5). The margin is set by the one-bit miss
in every run, at 55 to 71 mV before offset. In standby at fast the pins draw
VDD 3.49, VDDML 0.54 and VDDDRV 2.75 uA. Every unmet row and every part not
yet built is listed in signoff/pending with its reason; doc/design_review.rst
gives each finding of the design review with its run and state, and
doc/failures.rst each design failure met with its cause and fix.

The figure below shows the VDDML current over the three searches at typ
(all match, all miss, mixed), drawn by `make plots`
(scripts/plot_supply.py) from the search run at typ of the CI run named in
section 5. The short peaks sit at the CLK edge
and at SENSE-done. After a search in which many words match, the current
falls by about 100 uA for 2 ns, because those match lines rise to about 1 V
before the steering switches turn and their sources lose compliance.

![VDDML current at typ](doc/vddml_current_typ.png)

## 3 Use

Two commands run on a fresh machine with the kits in $PDK_ROOT. The first
writes the 16 words and searches them at typical, lists every match vector
read against the expected one, and then times three searches. The second
runs the measurement tests and then the whole sign-off.

| what | command |
|---|---|
| main job | `make demo` |
| tests | `make check` |

The main job takes about 35 CPU minutes, two benches of the whole macro. The
project needs `signoff`, the sign-off command installed on the machine,
besides ngspice, xschem and Python 3 with pytest (`.ci/run` installs pytest
and the rest of what it uses); `make plots` also needs matplotlib. Only a last line
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failure is on the pending list, and the macro is not signed off.

## 4 Layout of the sources

| folder | content |
|---|---|
| xschem/ | leaf schematics and symbols, and small gates used inside the leaves |
| spice/ | hand-written word, replica, array (with estimated wire loads) and macro |
| bench/ | ngspice decks of the benches |
| scripts/ | stimulus generators and measurement code |
| tests/ | tests of the measurement code; tests/cases holds their inputs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | review table and design notes |

## 5 Run time

One `.ci/run` was made on a clean clone of commit 1c06263 on 23 December
2026, with an empty HOME, on this 8-core machine with nothing else running.
It ended SIGNOFF OPEN (every failure on the pending list) and exit status 0.
It took 41.6 minutes of wall time and 262 CPU minutes, so it misses the aim
of 30 minutes on 8 cores by 11.6 minutes and the 200 core-minute budget by
62 core-minutes (31 %). On a 2-core machine the same work would take at
least 131 minutes, past the 120 minutes in which CI must end. The table
gives the time of each bench's runs in that CI run, from the time stamps of
each run's deck and log; each run is one ngspice thread, so wall time and
CPU time are nearly the same.

| bench | runs in CI | minutes per run | minutes in all |
|---|---|---|---|
| pattern | 5 corners | 17.9 to 20.9 | 98.4 |
| search | 5 corners | 11.6 to 13.2 | 62.3 |
| margin | 5 corners, 20 samples at typ and 20 at sf | 0.9 to 1.7 | 62.4 |
| mode | slow, fast | 13.5 to 14.7 | 28.2 |
| leakage | fast | 11.2 | 11.2 |
| powerup | slow, fast | 0.1 | 0.2 |
| preamp_dc | cold, slow, sf | under 0.1 | 0.1 |
| ml_source_iv | 5 corners | under 0.1 | 0.1 |

Most of the time goes into the PSP models of the 5,600 transistors, at
about 8 us per transistor and Newton iteration, and into simulated time that
tests nothing: the search and pattern benches run the 16-cycle ready count
(160 ns of the search bench's 213 ns) because the operating point with the
bias on does not converge in reasonable time (doc/failures.rst, entry 18).
The sign-off also started the mode and leakage runs only after the margin
samples, 27 minutes in, so the last 15 minutes ran on three cores or
fewer. The
pattern bench's `minutes` is 45, about twice its longest run, and the
leakage bench's is 30.
