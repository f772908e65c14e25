sense amplifier step bench of tcam16x16
* ==============================================================================
* sense_step.sp     One sense amplifier: comparator delay, latch, offset
* ==============================================================================

.include build/xschem/bias.spice
.include build/xschem/ml_sense.spice
.include bench/reference.inc

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
ven     EN_SRC  0 {vdd}
ren     EN_SRC  BIAS_EN 500
rtrim   TRIM    VSS     500
xbias   IREF BIAS_EN TRIM VBP VBC VBS VREF VTRIP VDDML VDD VSS bias

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* A match (line ramps from its reset), a miss (source left on its sink) and
* a match after an idle cycle, then an offset sweep with the source off. OLE
* rises in 0.3 ns, as the timing block drives it into the array.
veval   EVAL_SRC  0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 15n 0 15.1n {vdd} 18n {vdd} 18.1n 0)
vmlrst  MLRST_SRC 0 pwl(0 {vdd} 0.9n {vdd} 1n 0 4n 0 4.1n {vdd} 14.9n {vdd} 15n 0 18n 0 18.1n {vdd} 20n {vdd} 20.1n 0)
vole    OLE_SRC   0 pwl(0 0 3.5n 0 3.8n {vdd} 4n {vdd} 4.1n 0 12.5n 0 12.8n {vdd} 13n {vdd} 13.1n 0 17.5n 0 17.8n {vdd} 18n {vdd} 18.1n 0)
vmclr   MCLR_SRC  0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
reval   EVAL_SRC  EVAL  200
rmlrst  MLRST_SRC MLRST 200
role    OLE_SRC   OLE   200
rmclr   MCLR_SRC  MCLR  200

* ------------------------------------------------------------------------------
* Sense amplifier and loads
* ------------------------------------------------------------------------------
* The line carries the measured match-line capacitance of the extracted
* word; CMP carries the replica's trip line.
xsense  ML VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH CMP VDDML VDD VSS ml_sense
cml     ML     VSS 59f
ccmp    CMP    VSS 20f
cmatch  MATCH  VSS 15f

* ------------------------------------------------------------------------------
* Offset probe
* ------------------------------------------------------------------------------
* A bench NMOS connects a ramp that follows VREF to the line, once the reset
* has let go, and sweeps it 60 mV up and down at 10 mV/ns.
eref    REF_COPY   0          VREF 0 1
vramp   PROBE_SRC  REF_COPY   pwl(0 -60m 21n -60m 33n 60m 45n -60m)
rprobe  PROBE_SRC  PROBE_NODE 1k
vpen    PEN_SRC    0          pwl(0 0 20.5n 0 20.6n {vdd})
rpen    PEN_SRC    PROBE_EN   500
xprobe  PROBE_NODE PROBE_EN ML VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
tran 5p 45n 0 20p

let half = v(vdd)[0]/2
let over = v(ml) - v(vref)
meas tran t_cross when over=0 rise=1 td=1n
meas tran t_cvn   when v(xsense.cvn)=half fall=1 td=1n
meas tran t_cmp   when v(cmp)=half rise=1 td=1n
meas tran ole_1   when v(ole)=half rise=1
meas tran out_1   when v(match)=half rise=1 td=3n
meas tran ole_2   when v(ole)=half rise=2
meas tran out_2   when v(match)=half fall=1 td=12n
meas tran t_cross3 when over=0 rise=1 td=15n
meas tran t_cmp3  when v(cmp)=half rise=1 td=15n
meas tran up      when v(cmp)=half rise=1 td=21n
meas tran down    when v(cmp)=half fall=1 td=33n
meas tran at_up   find over at=up
meas tran at_down find over at=down
meas tran pa_max  max v(xsense.pa) from=2n to=4n
meas tran pa_min  min v(xsense.pa) from=9n to=12n
let comparator_ns = (t_cmp - t_cross)*1e9
let converter_ns  = (t_cmp - t_cvn)*1e9
let comparator3_ns = (t_cmp3 - t_cross3)*1e9
let rise_ns       = (out_1 - ole_1)*1e9
let fall_ns       = (out_2 - ole_2)*1e9
let skew_ps       = (fall_ns - rise_ns)*1e3
let offset_mv     = (at_up + at_down)*500
echo "comparator_ns = $&comparator_ns"
echo "converter_ns = $&converter_ns"
echo "comparator_after_idle_ns = $&comparator3_ns"
echo "ole_to_match_rise_ns = $&rise_ns"
echo "ole_to_match_fall_ns = $&fall_ns"
echo "skew_ps = $&skew_ps"
echo "offset_mv = $&offset_mv"
wrdata sense_step.txt v(ml) v(vref) v(xsense.pa) v(xsense.pm) v(xsense.cvn) v(cmp) v(ole) v(match) v(xsense.dl)
.endc
.end
