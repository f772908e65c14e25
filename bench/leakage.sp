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
* Pin ammeters
* ------------------------------------------------------------------------------
* The bench reference draws its 10 uA from the VDD net, so each macro pin gets
* its own meter to keep the reference out of the standby figure.
vpin_vdd    VDD      VDD_PIN    0
vpin_vddml  VDDML    VDDML_PIN  0
vpin_vdddrv VDDDRV   VDDDRV_PIN 0
vpin_iref   IREF_PIN IREF       0

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
xdut CLK SE WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DCARE0 DCARE1 DCARE2 DCARE3 DCARE4 DCARE5 DCARE6 DCARE7 DCARE8 DCARE9 DCARE10 DCARE11 DCARE12 DCARE13 DCARE14 DCARE15
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ TRIM BIAS_EN IREF_PIN
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ READY VDD_PIN VDDML_PIN VDDDRV_PIN VSS tcam16x16

.control
set num_threads=1
save i(vpin_vdd) i(vpin_vddml) i(vpin_vdddrv) i(vpin_iref) v(vdd)
+ v(xdut.xarray.xword0.xbit0_x)   v(xdut.xarray.xword0.xbit0_y)
+ v(xdut.xarray.xword0.xbit15_x)  v(xdut.xarray.xword0.xbit15_y)
+ v(xdut.xarray.xword7.xbit8_x)   v(xdut.xarray.xword7.xbit8_y)
+ v(xdut.xarray.xword15.xbit15_x) v(xdut.xarray.xword15.xbit15_y)

* ------------------------------------------------------------------------------
* Standby, reference off, then on
* ------------------------------------------------------------------------------
* The operating point is taken in standby with every latch, flop and cell
* loop held by .ic at the corner's supply, so the transient starts settled.
* The figure of the specification comes from the window with the reference
* off. The 10 uA reference then comes on, with the IREF leg open, and the
* later window shows what it adds.
alterparam iref_on=0
reset
stop when time = 2n
tran 0.2n 4n
alter iref_in dc = 10u
resume

meas tran i_vdd       avg i(vpin_vdd)    from=1n to=2n
meas tran i_vddml     avg i(vpin_vddml)  from=1n to=2n
meas tran i_vdddrv    avg i(vpin_vdddrv) from=1n to=2n
meas tran i_iref      avg i(vpin_iref)   from=1n to=2n
meas tran i_vdd_on    avg i(vpin_vdd)    from=3n to=4n
meas tran i_vddml_on  avg i(vpin_vddml)  from=3n to=4n
meas tran i_vdddrv_on avg i(vpin_vdddrv) from=3n to=4n
meas tran i_iref_on   avg i(vpin_iref)   from=3n to=4n

let vdd_on_ua    = i_vdd_on*1e6
let vddml_on_ua  = i_vddml_on*1e6
let vdddrv_on_ua = i_vdddrv_on*1e6
let iref_pin_on  = i_iref_on*1e6
let standby_on   = vdd_on_ua + vddml_on_ua + vdddrv_on_ua
echo "vdd_iref_on_ua = $&vdd_on_ua"
echo "vddml_iref_on_ua = $&vddml_on_ua"
echo "vdddrv_iref_on_ua = $&vdddrv_on_ua"
echo "iref_pin_iref_on_ua = $&iref_pin_on"
echo "standby_iref_on_ua = $&standby_on"

let vdd_ua    = i_vdd*1e6
let vddml_ua  = i_vddml*1e6
let vdddrv_ua = i_vdddrv*1e6
let iref_pin  = i_iref*1e6
let standby   = vdd_ua + vddml_ua + vdddrv_ua
echo "vdd_ua = $&vdd_ua"
echo "vddml_ua = $&vddml_ua"
echo "vdddrv_ua = $&vdddrv_ua"
echo "iref_pin_ua = $&iref_pin"
echo "standby_ua = $&standby"

* drift over the figure's window, to show that the supplies have settled
let supply = i(vpin_vdd) + i(vpin_vddml) + i(vpin_vdddrv)
meas tran i_early avg supply from=1n to=1.5n
meas tran i_late  avg supply from=1.5n to=2n
let drift = (i_early - i_late)/i_late*100
echo "standby_drift_pct = $&drift"

* ------------------------------------------------------------------------------
* Stored data
* ------------------------------------------------------------------------------
* word 0 bits 0 and 15 (0, don't care), word 7 bit 8 (1), word 15 bit 15 (0)
let level = v(vdd)[0]
meas tran w0b0x   find v(xdut.xarray.xword0.xbit0_x)   at=4n
meas tran w0b0y   find v(xdut.xarray.xword0.xbit0_y)   at=4n
meas tran w0b15x  find v(xdut.xarray.xword0.xbit15_x)  at=4n
meas tran w0b15y  find v(xdut.xarray.xword0.xbit15_y)  at=4n
meas tran w7b8x   find v(xdut.xarray.xword7.xbit8_x)   at=4n
meas tran w7b8y   find v(xdut.xarray.xword7.xbit8_y)   at=4n
meas tran w15b15x find v(xdut.xarray.xword15.xbit15_x) at=4n
meas tran w15b15y find v(xdut.xarray.xword15.xbit15_y) at=4n
let lost = (w0b0x gt 0.1*level) + (w0b0y lt 0.9*level) + (w0b15x gt 0.1*level) + (w0b15y gt 0.1*level)
let lost = lost + (w7b8x lt 0.9*level) + (w7b8y gt 0.1*level) + (w15b15x gt 0.1*level) + (w15b15y lt 0.9*level)
echo "cells_lost = $&lost"
if lost gt 0
  echo "Error: stored data lost in standby"
end
.endc
.end
