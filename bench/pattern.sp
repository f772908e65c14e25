write and search pattern bench of tcam16x16
* ==============================================================================
* pattern.sp        Write and search pattern of the whole macro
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
.include $ROOT/build/stim/pattern.inc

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

* Trapezoidal rule under a 100 ps step cap, with the truncation tolerance
* trtol at 14 instead of 7. Without a cap, or under a 0.25 ns cap, runs
* stopped on "timestep too small" at sf or cold: a failed step is retried
* with the kit's Verilog-A devices at the failed iterate, and every retry
* fails down to the smallest step; under Gear with a 200 ps cap the run at fast
* stopped at 163.5 ns. With the 100 ps cap all five corners run to the end
* (Design failures, notes 44 and 48). The bench checks logic levels and the
* average power: against Gear at trtol 7 the five corners read the same 256
* bits, the power at typ is 0.5 % higher (1.1959 against 1.1899 mW), and a
* run at typ takes 18 % fewer Newton iterations (Design failures, note 49).
.option method=trap trtol=14

.control
set num_threads=1
save v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(ready) v(vdd) v(vddml) v(vdddrv) i(vvdd) i(vvddml) i(vvdddrv)
tran 1n 342n 0 100p

* power over the 16 searches, all supply pins
let supply = -(v(vdd)*i(vvdd) + v(vddml)*i(vvddml) + v(vdddrv)*i(vvdddrv))
meas tran power_w avg supply from=182n to=342n
let power = power_w*1e3
echo "power_mw = $&power"
let supply_vdd = -v(vdd)*i(vvdd)
let supply_ml  = -v(vddml)*i(vvddml)
let supply_drv = -v(vdddrv)*i(vvdddrv)
meas tran power_vdd_w avg supply_vdd from=182n to=342n
meas tran power_ml_w  avg supply_ml  from=182n to=342n
meas tran power_drv_w avg supply_drv from=182n to=342n
let power_vdd = power_vdd_w*1e3
let power_ml  = power_ml_w*1e3
let power_drv = power_drv_w*1e3
echo "power_vdd_mw = $&power_vdd"
echo "power_vddml_mw = $&power_ml"
echo "power_vdddrv_mw = $&power_drv"

set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(ready)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.endc
.end
