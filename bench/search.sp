search time bench of tcam16x16
* ==============================================================================
* search.sp         Search time and VDDML current of the macro
* ==============================================================================

.include build/xschem/sl_driver.spice
.include build/xschem/wr_driver.spice
.include build/xschem/row_decoder.spice
.include build/xschem/bias.spice
.include build/xschem/timing.spice
.include build/spice/word.spice
.include build/spice/replica.spice
.include spice/array.spice
.include spice/tcam16x16.spice
.include $ROOT/build/stim/search.inc

.include bench/reference.inc

* ------------------------------------------------------------------------------
* Macro and output loads
* ------------------------------------------------------------------------------
xdut CLK SE WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DCARE0 DCARE1 DCARE2 DCARE3 DCARE4 DCARE5 DCARE6 DCARE7 DCARE8 DCARE9 DCARE10 DCARE11 DCARE12 DCARE13 DCARE14 DCARE15
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ TRIM BIAS_EN IREF
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ READY VDD VDDML VDDDRV VSS tcam16x16


.control
set num_threads=1
save v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) i(vvddml)
+ v(xdut.xarray.ml0) v(xdut.xarray.ml1) v(xdut.xarray.ml2) v(xdut.xarray.ml3) v(xdut.xarray.ml4) v(xdut.xarray.ml5) v(xdut.xarray.ml6) v(xdut.xarray.ml7) v(xdut.xarray.ml8) v(xdut.xarray.ml9) v(xdut.xarray.ml10) v(xdut.xarray.ml11) v(xdut.xarray.ml12) v(xdut.xarray.ml13) v(xdut.xarray.ml14) v(xdut.xarray.ml15)
+ v(xdut.xarray.mlr) v(xdut.xarray.cmp0) v(xdut.sense) v(xdut.sfar) v(xdut.trip) v(xdut.xtiming.sdn)
+ v(xdut.mlrst) v(xdut.ole) v(xdut.eval) v(xdut.xarray.xword0.xsense_dl) v(xdut.xarray.xword15.xsense_dl)
+ v(xdut.vref) v(xdut.vtrip) v(t_first) v(t_last) v(t_power_from) v(t_power_to)
+ v(vdd) v(vddml) v(vdddrv) i(vvdd) i(vvdddrv)
* The operating point is held at the .ic nodes and found by a 2 us
* transient (optran). The direct iteration meets a singular matrix, and
* gmin stepping took 10 minutes at typ against under 2 for the transient.
* A 1 TOhm shunt on every node keeps the matrix regular: without it the
* transient stopped at xdut.xbias.stk at typ or at sf, depending on the
* initial conditions of the write clock gate.
option rshunt=1e12
optran 0 0 0 10n 2u 0

* Steps are capped at 100 ps, as in the margin deck. Uncapped, the steps grew
* to 250 ps between edges and the run at fast stopped on a time step too small
* at 43.3 ns (node clk), once one step had carried comparators from rail to
* rail. The cap adds about 20 ps to the search time read at slow.
tran 0.25n 73n 0 100p
let t_first = v(t_first)[0]
let t_last  = v(t_last)[0]
let t_power_from = v(t_power_from)[0]
let t_power_to   = v(t_power_to)[0]

* replica ramp of the first search gives the match-line capacitance at the
* nominal 22.5 uA
meas tran t_low  when v(xdut.xarray.mlr)=0.10 rise=1 from=$&t_first
meas tran t_high when v(xdut.xarray.mlr)=0.25 rise=1 from=$&t_first
let c_ml = 22.5e-6*(t_high - t_low)/0.15*1e15
echo "c_ml_ff = $&c_ml"
let t_vref = t_first - 1n
meas tran vref_v  find v(xdut.vref)  at=$&t_vref
meas tran vtrip_v find v(xdut.vtrip) at=$&t_vref

* range of the references over the three searches, printed only when the
* run reached the end of the last search (a measure out of its interval
* gives 0 in ngspice, not an error)
let t_end = time[length(time) - 1]
if t_end >= t_last
  meas tran vref_max  max v(xdut.vref)  from=$&t_first to=$&t_last
  meas tran vref_min  min v(xdut.vref)  from=$&t_first to=$&t_last
  meas tran vtrip_max max v(xdut.vtrip) from=$&t_first to=$&t_last
  meas tran vtrip_min min v(xdut.vtrip) from=$&t_first to=$&t_last
  let vref_move  = (vref_max - vref_min)*1e3
  let vtrip_move = (vtrip_max - vtrip_min)*1e3
  echo "vref_move_mv = $&vref_move"
  echo "vtrip_move_mv = $&vtrip_move"
end

* power over the full-activity stretch, every pin, printed only when the run
* reached its end
if t_end >= t_power_to
  let supply     = -(v(vdd)*i(vvdd) + v(vddml)*i(vvddml) + v(vdddrv)*i(vvdddrv))
  let supply_vdd = -v(vdd)*i(vvdd)
  let supply_ml  = -v(vddml)*i(vvddml)
  let supply_drv = -v(vdddrv)*i(vvdddrv)
  meas tran power_w     avg supply     from=$&t_power_from to=$&t_power_to
  meas tran power_vdd_w avg supply_vdd from=$&t_power_from to=$&t_power_to
  meas tran power_ml_w  avg supply_ml  from=$&t_power_from to=$&t_power_to
  meas tran power_drv_w avg supply_drv from=$&t_power_from to=$&t_power_to
  let power     = power_w*1e3
  let power_vdd = power_vdd_w*1e3
  let power_ml  = power_ml_w*1e3
  let power_drv = power_drv_w*1e3
  echo "power_toggle_mw = $&power"
  echo "power_toggle_vdd_mw = $&power_vdd"
  echo "power_toggle_vddml_mw = $&power_ml"
  echo "power_toggle_vdddrv_mw = $&power_drv"
end

* Every match line, the replica line, the references and the timing nets go
* to the table for the latch-closing order, the chain and the line levels of
* search_measure.py.
set wr_singlescale
set wr_vecnames
wrdata search.txt v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) i(vvddml)
+ v(xdut.xarray.ml0) v(xdut.xarray.ml1) v(xdut.xarray.ml2) v(xdut.xarray.ml3) v(xdut.xarray.ml4) v(xdut.xarray.ml5) v(xdut.xarray.ml6) v(xdut.xarray.ml7) v(xdut.xarray.ml8) v(xdut.xarray.ml9) v(xdut.xarray.ml10) v(xdut.xarray.ml11) v(xdut.xarray.ml12) v(xdut.xarray.ml13) v(xdut.xarray.ml14) v(xdut.xarray.ml15)
+ v(xdut.xarray.mlr) v(xdut.xarray.cmp0) v(xdut.vref) v(xdut.vtrip) v(xdut.sense) v(xdut.sfar) v(xdut.trip)
+ v(xdut.xtiming.sdn) v(xdut.mlrst) v(xdut.ole) v(xdut.eval)
+ v(xdut.xarray.xword0.xsense_dl) v(xdut.xarray.xword15.xsense_dl)
.endc
.end
