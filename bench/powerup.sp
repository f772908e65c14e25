power-up bench of the tcam16x16 timing block
* ==============================================================================
* powerup.sp        Timing block starting with EVAL high
* ==============================================================================

.include build/xschem/timing.spice

vvdd VDD 0 {vdd}
vvss VSS 0 0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* CLK starts high and falls at 3 ns, then runs at 10 ns. The replica never
* trips, as with no bias current.
vclk   CLK_SRC  0 pwl(0 {vdd} 3n {vdd} 3.05n 0 8n 0 8.05n {vdd} 13n {vdd} 13.05n 0 18n 0 18.05n {vdd} 23n {vdd} 23.05n 0)
rclk   CLK_SRC  CLK 100
ven    EN_SRC   0 {vdd}
ren    EN_SRC   BIAS_EN 500
vse    SE_SRC   0 0
rse    SE_SRC   SE 500
vwe    WE_SRC   0 0
rwe    WE_SRC   WE 500
vtrip  TRIP_SRC 0 0
rtrip  TRIP_SRC TRIP 500

* ------------------------------------------------------------------------------
* Timing block and its loads
* ------------------------------------------------------------------------------
xtiming CLK SE WE BIAS_EN TRIP SFAR EVAL SRCH SENSE MLRST WLEN OLE MCLR READY WCLK VDD VSS timing

* Lines as in the array, plus the gates of 17 sense amplifiers, 16 search-line
* drivers and the decoder, taken at 13 fF per um2 of gate.
ceval   EVAL      VSS 130f
cmlrst  MLRST     VSS 65f
cole    OLE       VSS 70f
cmclr   MCLR      VSS 75f
csrch   SRCH      VSS 120f
cwlen   WLEN      VSS 20f
cwclk   WCLK      VSS 50f
csense1 SENSE     VSS 15f
rsense1 SENSE     SENSE_MID 60
csense2 SENSE_MID VSS 15f
rsense2 SENSE_MID SFAR 60
csense3 SFAR      VSS 10f

* ------------------------------------------------------------------------------
* Power-up state
* ------------------------------------------------------------------------------
* A search already in flight: GO and READY set, the enable latch set and the
* trip latch clear, so EVAL is high from the first instant.
.ic v(xtiming.xfs.m1)=1.0 v(xtiming.xfs.m2)=0 v(xtiming.xfs.s1)=0 v(xtiming.xfs.s2)=1.0
.ic v(xtiming.xcr.m1)=1.0 v(xtiming.xcr.m2)=0 v(xtiming.xcr.s1)=0 v(xtiming.xcr.s2)=1.0
.ic v(xtiming.enl)=1.0 v(xtiming.enlb)=0 v(xtiming.trqb)=1.0 v(xtiming.trq)=0
.ic v(xtiming.tl)=0 v(xtiming.tln)=1.0
.ic v(xtiming.miss)=0 v(xtiming.missn)=1.0
.ic v(xtiming.xfb.m1)=0 v(xtiming.xfb.m2)=1.0 v(xtiming.xfb.s1)=1.0 v(xtiming.xfb.s2)=0
.ic v(xtiming.xfw.m1)=0 v(xtiming.xfw.m2)=1.0 v(xtiming.xfw.s1)=1.0 v(xtiming.xfw.s2)=0

.control
set num_threads=1
save v(clk) v(eval) v(srch) v(sense) v(mlrst) v(ole) v(mclr) v(wlen) v(wclk) v(vdd)
tran 20p 25n

let half = v(vdd)[0]/2
meas tran eval_start find v(eval) at=0.5n
meas tran eval_end   when v(eval)=half fall=1
meas tran clk_fall   when v(clk)=half  fall=1
meas tran mclr_peak  max  v(mclr) from=3n to=8n
let eval_end_ns = (eval_end - clk_fall)*1e9
let started = eval_start gt half
echo "eval_started = $&started"
echo "eval_end_ns = $&eval_end_ns"

* one idle cycle later, just before the second CLK rise
meas tran eval_idle  find v(eval)  at=7.9n
meas tran srch_idle  find v(srch)  at=7.9n
meas tran sense_idle find v(sense) at=7.9n
meas tran mlrst_idle find v(mlrst) at=7.9n
meas tran wlen_idle  find v(wlen)  at=7.9n
meas tran wclk_idle  find v(wclk)  at=7.9n
meas tran eval_next  max  v(eval)  from=8n to=25n
meas tran wclk_next  max  v(wclk)  from=8n to=25n
let stuck = (eval_idle gt half) + (srch_idle gt half) + (sense_idle gt half) + (mlrst_idle lt half)
let stuck = stuck + (wlen_idle gt half) + (eval_next gt half) + (mclr_peak lt half)
let stuck = stuck + (wclk_idle gt half) + (wclk_next gt half)

* A run whose EVAL did not start high tests nothing, so it prints no figure
* and the row fails.
if started gt 0
  echo "stuck_outputs = $&stuck"
else
  echo "powerup: EVAL did not start high"
end
.endc
.end
