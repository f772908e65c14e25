match-line source current against match-line voltage
* ==============================================================================
* ml_source_iv.sp   Match-line source compliance and reference levels
* ==============================================================================

.include build/xschem/bias.spice
.include build/spice/word.spice
.include bench/reference.inc

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* EVAL high steers the source through its own switch onto ML.
ven     EN_SRC   0 {vdd}
ren     EN_SRC   BIAS_EN 500
veval   EVAL_SRC 0 {vdd}
reval   EVAL_SRC EVAL    500
vtrim   TRIM_SRC 0 0
rtrim   TRIM_SRC TRIM    500
rmlrst  MLRST    VSS     500
role    OLE      VSS     500
rmclr   MCLR     VSS     500

* ------------------------------------------------------------------------------
* Bias and sense amplifier
* ------------------------------------------------------------------------------
* The meter on the IREF pin reads the current that the reference delivers.
viref   IREF_PIN IREF 0
xbias   IREF_PIN BIAS_EN TRIM VBP VBC VBS VREF VTRIP VDDML VDD VSS bias
xsense  ML VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH CMP VDDML VDD VSS ml_sense

cml     ML      VSS  15f
cmatch  MATCH   VSS  15f
cvref   VREF    VSS  30f

* ------------------------------------------------------------------------------
* Line load
* ------------------------------------------------------------------------------
* The swept source sinks the line current through 100 Ohm. Levels are read on
* ML itself.
vload   LOAD    0    0
rload   ML      LOAD 100

.control
set num_threads=1

* reference and bias levels, TRIM low
op
let vdd_level   = v(vdd)
let vref_low    = v(vref)
let vtrip_level = v(vtrip)
let iref_pin    = v(iref_pin)
let iref_ua     = i(viref)*1e6
let vbp_level   = v(vbp)
let vbc_level   = v(vbc)
let top         = v(vddml)
set sweep_top   = "$&top"
set vdd_str     = "$&vdd_level"
echo "vref_v = $&vref_low"
echo "vtrip_v = $&vtrip_level"
echo "vbp_v = $&vbp_level"
echo "vbc_v = $&vbc_level"
echo "iref_v = $&iref_pin"
echo "iref_ua = $&iref_ua"

* line current against line voltage
* The compliance is the top of the run of points, starting at 0.1 V, whose
* current stays within 5 % of the current at 0.1 V.
dc vload 0 $sweep_top 2m
let ml_level  = v(ml)
let iml       = i(vload)
meas dc iml_low find iml when ml_level=0.1
let within    = abs(iml/iml_low - 1) le 0.05
let bad_ml    = ml_level + 10*within + 10*(ml_level lt 0.0999)
let first_bad = vecmin(bad_ml)
if first_bad ge 10
  echo "ml_compliance_v = none, the current never leaves its 5 % band"
  quit 1
end
let reach     = vecmax(ml_level*within*(ml_level lt first_bad))
let iml_ua    = iml_low*1e6
echo "ml_current_ua = $&iml_ua"
echo "ml_compliance_v = $&reach"

* TRIM high
alter vtrim dc = $vdd_str
op
let step = (op1.vref_low - v(vref))*1e3
echo "trim_step_mv = $&step"
.endc
.end
