standby leakage bench of tcam16x16
* ==============================================================================
* leakage.sp        Standby current of every supply pin
* ==============================================================================
* The write bus last took DIN = DCARE = 0xFFFF. Two sets of stored data run
* in turn (scripts/leakage.py): every word 0x0000 with every bit cared, so
* every cell holds the data opposite to its write bus in both halves, the
* most access devices across a bit line that a write driver could hold in
* standby; then the odd words 0xFFFF, so each column holds 8 cells each
* way, under which a column with floating bit lines draws most (column_leak
* bench). The figure of the row is the larger of the two.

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
+ v(xdut.blx0) v(xdut.blxb0) v(xdut.bly0) v(xdut.blyb0)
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
echo "vdd_opposite_ua = $&vdd_ua"
echo "vddml_opposite_ua = $&vddml_ua"
echo "vdddrv_opposite_ua = $&vdddrv_ua"
echo "iref_pin_ua = $&iref_pin"
echo "standby_opposite_ua = $&standby"

* drift over the figure's window, to show that the supplies have settled
let supply = i(vpin_vdd) + i(vpin_vddml) + i(vpin_vdddrv)
meas tran i_early avg supply from=1n to=1.5n
meas tran i_late  avg supply from=1.5n to=2n
let drift = (i_early - i_late)/i_late*100
echo "standby_drift_pct = $&drift"

* bit lines of column 0 in the figure's window, against X = 0 and Y = 1 stored
meas tran blx0  avg v(xdut.blx0)  from=1n to=2n
meas tran blxb0 avg v(xdut.blxb0) from=1n to=2n
meas tran bly0  avg v(xdut.bly0)  from=1n to=2n
meas tran blyb0 avg v(xdut.blyb0) from=1n to=2n
echo "blx0_v = $&blx0"
echo "blxb0_v = $&blxb0"
echo "bly0_v = $&bly0"
echo "blyb0_v = $&blyb0"

* ------------------------------------------------------------------------------
* Stored data
* ------------------------------------------------------------------------------
* every word 0x0000 with every bit cared: X = 0 and Y = 1 in every cell
let level = v(vdd)[0]
meas tran w0b0x   find v(xdut.xarray.xword0.xbit0_x)   at=4n
meas tran w0b0y   find v(xdut.xarray.xword0.xbit0_y)   at=4n
meas tran w0b15x  find v(xdut.xarray.xword0.xbit15_x)  at=4n
meas tran w0b15y  find v(xdut.xarray.xword0.xbit15_y)  at=4n
meas tran w7b8x   find v(xdut.xarray.xword7.xbit8_x)   at=4n
meas tran w7b8y   find v(xdut.xarray.xword7.xbit8_y)   at=4n
meas tran w15b15x find v(xdut.xarray.xword15.xbit15_x) at=4n
meas tran w15b15y find v(xdut.xarray.xword15.xbit15_y) at=4n
let lost = (w0b0x gt 0.1*level) + (w0b0y lt 0.9*level) + (w0b15x gt 0.1*level) + (w0b15y lt 0.9*level)
let lost = lost + (w7b8x gt 0.1*level) + (w7b8y lt 0.9*level) + (w15b15x gt 0.1*level) + (w15b15y lt 0.9*level)
echo "cells_lost = $&lost"
if lost gt 0
  echo "Error: stored data lost in standby"
end

* ------------------------------------------------------------------------------
* Second data set: the odd words store 0xFFFF
* ------------------------------------------------------------------------------
* The run opens a plot of its own, so the first figure is kept in a
* variable. The reference stays off.
set standby_opposite = $&standby
alterparam half=1
reset
tran 0.2n 2n

meas tran i_vdd_half    avg i(vpin_vdd)    from=1n to=2n
meas tran i_vddml_half  avg i(vpin_vddml)  from=1n to=2n
meas tran i_vdddrv_half avg i(vpin_vdddrv) from=1n to=2n
let vdd_half_ua    = i_vdd_half*1e6
let vddml_half_ua  = i_vddml_half*1e6
let vdddrv_half_ua = i_vdddrv_half*1e6
let standby_half   = vdd_half_ua + vddml_half_ua + vdddrv_half_ua
echo "vdd_half_ua = $&vdd_half_ua"
echo "vddml_half_ua = $&vddml_half_ua"
echo "vdddrv_half_ua = $&vdddrv_half_ua"
echo "standby_half_ua = $&standby_half"

* word 0 keeps 0x0000, word 7 now holds 0xFFFF: X = 1 and Y = 0
let level = v(vdd)[0]
meas tran w0b0x_half  find v(xdut.xarray.xword0.xbit0_x) at=2n
meas tran w0b0y_half  find v(xdut.xarray.xword0.xbit0_y) at=2n
meas tran w7b8x_half  find v(xdut.xarray.xword7.xbit8_x) at=2n
meas tran w7b8y_half  find v(xdut.xarray.xword7.xbit8_y) at=2n
let lost_half = (w0b0x_half gt 0.1*level) + (w0b0y_half lt 0.9*level) + (w7b8x_half lt 0.9*level) + (w7b8y_half gt 0.1*level)
echo "cells_lost_half = $&lost_half"
if lost_half gt 0
  echo "Error: stored data lost in standby"
end

* figure of the row: the larger of the two data sets
if standby_half gt $standby_opposite
  echo "standby_ua = $&standby_half"
else
  echo "standby_ua = $standby_opposite"
end
.endc
.end
