match-line source current against match-line voltage
* ==============================================================================
* ml_source_iv.sp   Match-line source compliance and reference levels
* ==============================================================================

.include build/xschem/bias.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vvdd    VDD    0 {vdd}
vvddml  VDDML  0 {vdd}
vvss    VSS    0 0

.param trim_on=0
ven     EN_SRC   0 {vdd}
vtrim   TRIM_SRC 0 {trim_on*vdd}
ren     EN_SRC   BIAS_EN 500
rtrim   TRIM_SRC TRIM    500

* ------------------------------------------------------------------------------
* Reference sink
* ------------------------------------------------------------------------------
iref_in VDD    NREF 10u
xmref   NREF   NREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsink  IREF   NREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Bias and one match-line source
* ------------------------------------------------------------------------------
xbias   IREF BIAS_EN TRIM VBP VBC VBS VREF VTRIP VDDML VDD VSS bias
xmsrc   NCAS VBP VDDML VDDML sg13_lv_pmos w=2u l=1u   ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcas   ML   VBC NCAS  NCAS  sg13_lv_pmos w=4u l=0.3u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vml     ML   0 0

.control
set num_threads=1

* reference levels, TRIM low
op
let vref_0  = v(vref)
let vtrip_0 = v(vtrip)
echo "vref_v = $&vref_0"
echo "vtrip_v = $&vtrip_0"
set vref_low = "$&vref_0"

* source current against ML
dc vml 0 0.8 5m
let iml   = i(vml)
let iml_low = iml[20]
let iml_ua  = iml[40]*1e6
let within  = abs(iml - iml_low) le 0.05*abs(iml_low)
let reach   = vecmax(within*v(ml))
echo "ml_current_ua = $&iml_ua"
echo "ml_compliance_v = $&reach"

* TRIM high
alterparam trim_on=1
reset
op
let step = ($vref_low - v(vref))*1e3
echo "trim_step_mv = $&step"
.endc
.end
