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
because neither exists yet. Except where the CI run is named, the figures
come from `signoff sim` runs of each bench made on 22 December 2026 on the
committed netlists. The pattern figures at slow and fast come from the run
just before the match-line current was lowered from 25 to 22.5 uA. The
table below lists every row of the specification.

| row | limit | typ | slow | cold | fast | sf | source | state |
|---|---|---|---|---|---|---|---|---|
| search_time | at most 3.0 ns | 2.84 | 4.09 | 3.97 | 2.41 | 3.38 | schematic | pending |
| search_time_typ (stretch) | at most 2.0 ns | 2.84 | | | | | schematic | printed only |
| supply_peak | at most 30 % | 11.1 | 20.9 | 20.6 | 9.0 | 14.3 | schematic | met |
| pattern_typ | 0 wrong bits | 0 | | | | | schematic | met |
| pattern | 0 wrong bits | 0 | 0 | 0 | 0 | 0 | schematic | met |
| pattern_checked | at least 256 bits | 256 | 256 | 256 | 256 | 256 | schematic | met |
| sense_margin | at least 50 mV | 68.1 | 55.3 | 62.4 | 64.2 | 67.3 | schematic | met |
| sense_margin_mismatch | at least 50 mV, 20 samples | 56.6 (3 samples) | | | | 52.1 (3 samples) | schematic | pending |
| standby_leakage | at most 2.0 uA | | | | no value | | schematic | pending |
| power | at most 1.2 mW | 1.185 | | | | | schematic | met |
| model_agreement | at most 15 % | | | | | | model | not built, pending |
| bist_bench, bist_reset, bist_routed, bist_setup_slack, bist_hold_slack | 0, 0, 0, at least 0, at least 0 | | | | | | logic | not built, pending |
| mode (own row) | 0 wrong bits | | no value | | no value | | schematic | pending |

The search time at typ was taken before the match-line current was lowered
by 10 %, and the CI run repeats it. Power at typ splits into 0.752 mW on
VDDML, 0.238 mW on VDD and 0.195 mW on VDDDRV. The replica ramp gives a
match-line capacitance of 45 to 55 fF at the nominal current, and VTRIP sits
at 0.267 to 0.298 V over the corners. The margin is set by the one-bit miss
in every run, at 55 to 71 mV before offset. Every unmet row and every part not
yet built is listed in signoff/pending with its reason.

## 3 Use

Two commands run on a fresh machine with the kits in $PDK_ROOT. The first
writes the 16 words and searches them at typical, lists every match vector
read against the expected one, and then times three searches. The second
runs the measurement tests and then the whole sign-off.

| what | command |
|---|---|
| main job | `make demo` |
| tests | `make check` |

The main job takes about 40 CPU minutes, two benches of the whole macro. The
project needs `signoff`, the sign-off command installed on the machine,
besides ngspice, xschem and Python 3 with pytest (`.ci/run` installs pytest
and the rest of what it uses). Only a last line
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

No whole CI run has been timed yet. The pattern bench's `minutes` and the
CPU time of each bench are to be measured on the first whole run (DR9).
