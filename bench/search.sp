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
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ i(vvddml) v(xdut.xarray.mlr) v(xdut.xarray.ml0) v(xdut.xarray.ml15) v(xdut.sense) v(xdut.sfar)
+ v(xdut.mlrst) v(xdut.eval) v(xdut.vref) v(xdut.vtrip) v(t_first)
tran 0.25n 213n
let t_first = v(t_first)[0]

* replica ramp of the first search gives the match-line capacitance at the
* nominal 22.5 uA
meas tran t_low  when v(xdut.xarray.mlr)=0.10 rise=1 from=$&t_first
meas tran t_high when v(xdut.xarray.mlr)=0.25 rise=1 from=$&t_first
let c_ml = 22.5e-6*(t_high - t_low)/0.15*1e15
echo "c_ml_ff = $&c_ml"
let t_vref = t_first - 1n
meas tran vref_v  find v(xdut.vref)  at=$&t_vref
meas tran vtrip_v find v(xdut.vtrip) at=$&t_vref

set wr_singlescale
set wr_vecnames
wrdata search.txt v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) i(vvddml)
.endc
.end
