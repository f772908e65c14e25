# naiad-match: tcam16x16

naiad-match is a 16-word by 16-bit ternary content-addressable memory macro
for IHP SG13G2, built from sg13_lv devices at 1.2 V. It is the tag lookup of a
packet classifier that sits beside busy logic. A search compares a 16-bit key
with all 16 stored words in one cycle and returns a 16-bit match vector; each
stored bit is 0, 1 or don't care.

The match lines are sensed in current-steering logic. Each word owns a
constant 25 uA current from VDDML that is steered either onto its match line
or into a sink and is never switched off, so the VDDML supply current stays
nearly flat. A replica word times the sense instant, and every sense
amplifier compares its match line with a reference made from a copy of the
same current through a compare stack, so the reference tracks the miss level.

## 1 Block diagram

```
 KEY ──► sl_driver x16 (VDDDRV) ──── SL/SLB columns ───────────────┐
 DIN,DCARE ─► wr_driver x16 (VDDDRV) ── BLX/BLY columns ─────────┐ │
 ADDR,WE ─► row_decoder (VDD) ── WL rows ────────────────┐       │ │
                                                         ▼       ▼ ▼
 IREF ─► bias (VDDML) ─ VBP, VBC, VBS, VREF, VTRIP ─► word 0..15: 16 x tcam_cell + ml_sense ─► MATCH[15:0]
 TRIM, BIAS_EN ─┘                                    replica: 16 x replica_cell + ml_sense ─┐
 CLK, SE, WE, BIAS_EN ─► timing (VDD) ─ EVAL, SRCH, SENSE, MLRST, WLEN, OLE, MCLR ◄─ TRIP ─┘
```

## 2 Results

The table lists every row of the specification with its limit. No figure of
the macro has been recorded yet. The leaves were first netlisted together at
the end of the first design session, and no whole `signoff run` has finished
on them. In block runs the sense amplifier's comparator output CMP followed
the match line 1.0 to 1.6 ns after it crossed REF, against the 0.35 ns that
the search-time budget allows, so the macro is not expected to meet its
pattern yet. Every row stands pending in signoff/pending until a run names
its figure here.

| row | limit | corners | figure | source | state |
|---|---|---|---|---|---|
| search_time | at most 3.0 ns | all | not yet run | schematic | pending |
| search_time_typ (stretch) | at most 2.0 ns | typ | not yet run | schematic | printed only |
| supply_peak | at most 30 % | all | not yet run | schematic | pending |
| pattern_typ | 0 wrong bits | typ | not yet run | schematic | pending |
| pattern | 0 wrong bits | all | not yet run | schematic | pending |
| pattern_checked | at least 256 bits | all | not yet run | schematic | pending |
| sense_margin | at least 50 mV | all | not yet run | schematic | pending |
| sense_margin_mismatch | at least 50 mV, 20 samples | typ, sf | not yet run | schematic | pending |
| standby_leakage | at most 2.0 uA | fast | not yet run | schematic | pending |
| power | at most 1.2 mW | typ | not yet run | schematic | pending |
| model_agreement | at most 15 % | all | model not built | model | pending |
| bist_bench, bist_reset, bist_routed, bist_setup_slack, bist_hold_slack | 0 failures, 0 unknowns, 0 violations, slack at least 0 | none | sequencer not built | logic | pending |
| mode (own row) | 0 wrong bits | slow, fast | not yet run | schematic | pending |

## 3 Use

Two commands run on a fresh machine with the kits in $PDK_ROOT:

| what | command |
|---|---|
| main job: build, write and search the macro at typical, print the match vectors and search time | `make all && signoff sim signoff/tcam.toml search --corner typ` |
| tests: measurement tests, then the whole sign-off | `make check` |

The project needs `signoff`, the sign-off command installed on the machine,
besides ngspice, xschem and Python 3 with pytest. Only a last line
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
