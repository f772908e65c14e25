sense preamplifier common-mode range of tcam16x16
* ==============================================================================
* preamp_dc.sp      Preamplifier common-mode range against the references
* ==============================================================================

.include build/xschem/bias.spice
.include build/spice/word.spice
.include bench/reference.inc

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* EVAL low steers the match-line source to ground, so the line carries only
* what the bench drives into it.
ven     EN_SRC  0 {vdd}
ren     EN_SRC  BIAS_EN 500
rtrim   TRIM    VSS     500
reval   EVAL    VSS     500
rmlrst  MLRST   VSS     500
role    OLE     VSS     500
rmclr   MCLR    VSS     500

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias   IREF BIAS_EN TRIM VBP VBC VBS VREF VTRIP VDDML VDD VSS bias

* ------------------------------------------------------------------------------
* Common mode and differential
* ------------------------------------------------------------------------------
* The differential source sits in series on top of the common mode. Its sign
* is flipped between the two sweeps. Both inputs see 10 kOhm, about the
* resistance of the reference ladder.
vcm     CM      0       0
vdiff   ML_SRC  CM      20m
rsref   CM      REF     10k
rsml    ML_SRC  ML      10k

* ------------------------------------------------------------------------------
* Sense amplifier and its source twin
* ------------------------------------------------------------------------------
* Each sense amplifier gets its own VDDML meter. The twin has its tail gate at
* VDDML, so its meter reads the steered match-line source alone, and the
* difference of the two meters is the preamplifier tail current.
vtail   VDDML   VDDML_SENSE 0
vtwin   VDDML   VDDML_TWIN  0
xsense  ML      REF  EVAL MLRST OLE MCLR VBP VBC VBS         MATCH      CMP
+       VDDML_SENSE VDD VSS ml_sense
xtwin   ML_TWIN VSS  EVAL MLRST OLE MCLR VBP VBC VDDML_TWIN  MATCH_TWIN CMP_TWIN
+       VDDML_TWIN  VDD VSS ml_sense
rtwin   ML_TWIN VSS  10k

cref    REF     VSS  30f
cml     ML      VSS  15f
cmatch  MATCH   VSS  15f

.control
set num_threads=1

* references from the bias
op
let vref_level  = v(vref)
let vtrip_level = v(vtrip)
let vdd_level   = v(vdd)
let top         = v(vddml)
set sweep_top   = "$&top"
echo "vref_v = $&vref_level"
echo "vtrip_v = $&vtrip_level"

* ML above REF, then below
dc vcm 0 $sweep_top 5m
let cmp_above  = v(cmp)
let tail_above = i(vtail) - i(vtwin)
meas dc tail_above_a find tail_above at=0.1
alter vdiff dc = -20m
dc vcm 0 $sweep_top 5m
let cmp_below  = v(cmp)
let tail_below = i(vtail) - i(vtwin)
meas dc tail_below_a find tail_below at=0.1

* range
* A point is good when CMP sits within 20 % of the rail of its expected state
* for both signs and both tail currents stay within 10 % of their values at
* 0.1 V. The range is the good run that starts at 0.1 V.
let cm         = v(cm)
let cmp_above  = dc1.cmp_above
let tail_above = dc1.tail_above
let above_low  = dc1.tail_above_a
let below_low  = tail_below_a
let ok_above   = (cmp_above gt 0.8*op1.vdd_level) & (abs(tail_above/above_low - 1) le 0.1)
let ok_below   = (cmp_below lt 0.2*op1.vdd_level) & (abs(tail_below/below_low - 1) le 0.1)
let good       = ok_above & ok_below
let bad_cm     = cm + 10*good + 10*(cm lt 0.0999)
let first_bad  = vecmin(bad_cm)
let tail_ua    = 0.5*(above_low + below_low)*1e6

if first_bad lt 0.1001
  echo "cm_max_v = none, the comparator is wrong or its tail off at 0.1 V"
  quit 1
end
let cm_max = $sweep_top
if first_bad lt 10
  let cm_max = first_bad - 5m
  meas dc limit_cmp_above_v  find cmp_above  at=$&first_bad
  meas dc limit_cmp_below_v  find cmp_below  at=$&first_bad
  meas dc limit_tail_above_a find tail_above at=$&first_bad
  meas dc limit_tail_below_a find tail_below at=$&first_bad
  let limit_tail_above_pct = 100*limit_tail_above_a/above_low
  let limit_tail_below_pct = 100*limit_tail_below_a/below_low
  echo "limit_tail_above_pct = $&limit_tail_above_pct"
  echo "limit_tail_below_pct = $&limit_tail_below_pct"
end

let vtrip_headroom = (cm_max - op1.vtrip_level)*1e3
let vref_headroom  = (cm_max - op1.vref_level)*1e3
echo "tail_ua = $&tail_ua"
echo "cm_max_v = $&cm_max"
echo "vtrip_headroom_mv = $&vtrip_headroom"
echo "vref_headroom_mv = $&vref_headroom"
.endc
.end
