standby leakage bench of tcam16x16
* ==============================================================================
* leakage.sp        Standby current of every supply pin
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
.include $ROOT/build/stim/leakage.inc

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
save i(vvdd) i(vvddml) i(vvdddrv) v(iref)
alterparam iref_on=0
reset
tran 100p 30n
meas tran i_vdd    avg i(vvdd)    from=20n to=30n
meas tran i_vddml  avg i(vvddml)  from=20n to=30n
meas tran i_vdddrv avg i(vvdddrv) from=20n to=30n
let vdd_ua    = -i_vdd*1e6
let vddml_ua  = -i_vddml*1e6
let vdddrv_ua = -i_vdddrv*1e6
let standby   = vdd_ua + vddml_ua + vdddrv_ua
echo "vdd_ua = $&vdd_ua"
echo "vddml_ua = $&vddml_ua"
echo "vdddrv_ua = $&vdddrv_ua"
echo "standby_ua = $&standby"

* once more with the 10 uA reference left on
alterparam iref_on=1
reset
tran 100p 30n
meas tran i_vddml_on avg i(vvddml) from=20n to=30n
meas tran i_vdd_on   avg i(vvdd)   from=20n to=30n
meas tran i_drv_on   avg i(vvdddrv) from=20n to=30n
meas tran v_iref_on  avg v(iref)   from=20n to=30n
let iref_on_ua = -(i_vddml_on + i_vdd_on + i_drv_on)*1e6 - 10
echo "standby_iref_on_ua = $&iref_on_ua"
echo "iref_pin_v = $&v_iref_on"
.endc
.end
