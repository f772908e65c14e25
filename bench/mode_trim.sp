trim and bias-loss bench of tcam16x16
* ==============================================================================
* mode_trim.sp      Searches at TRIM = 1 and a bias loss mid-search of the macro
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
.include $ROOT/build/stim/mode_trim.inc

.include bench/reference.inc

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
xdut CLK SE WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DCARE0 DCARE1 DCARE2 DCARE3 DCARE4 DCARE5 DCARE6 DCARE7 DCARE8 DCARE9 DCARE10 DCARE11 DCARE12 DCARE13 DCARE14 DCARE15
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ TRIM BIAS_EN IREF
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ READY VDD VDDML VDDDRV VSS tcam16x16

* Gear with the truncation tolerance trtol at 14, as in the mode deck; the
* bench checks logic levels only.
.option method=gear trtol=14

.control
set num_threads=1
save v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(ready) v(vdd)
+ v(xdut.xarray.xword0.xbit0_x)   v(xdut.xarray.xword0.xbit0_y)
+ v(xdut.xarray.xword0.xbit15_x)  v(xdut.xarray.xword0.xbit15_y)
+ v(xdut.xarray.xword1.xbit15_x)  v(xdut.xarray.xword1.xbit15_y)
+ v(xdut.xarray.xword14.xbit15_x) v(xdut.xarray.xword14.xbit15_y)

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* The macro starts awake with TRIM high. The operating point is held at the
* .ic nodes and found by a 2 us transient (optran) with the node shunt of
* the search bench,
* so VREF starts settled at its trimmed level. The step cap is the mode
* deck's 100 ps.
option rshunt=1e12
optran 0 0 0 10n 2u 0
tran 0.2n 41.5n 0 100p

set wr_singlescale
set wr_vecnames
wrdata mode_trim.txt v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(ready)

* ------------------------------------------------------------------------------
* Stored data after the bias loss
* ------------------------------------------------------------------------------
* word 0 bits 0 and 15 (written 1), word 1 bit 15 (0), word 14 bit 15
* (don't care)
let level = v(vdd)[0]
meas tran w0b0x   find v(xdut.xarray.xword0.xbit0_x)   at=41.5n
meas tran w0b0y   find v(xdut.xarray.xword0.xbit0_y)   at=41.5n
meas tran w0b15x  find v(xdut.xarray.xword0.xbit15_x)  at=41.5n
meas tran w0b15y  find v(xdut.xarray.xword0.xbit15_y)  at=41.5n
meas tran w1b15x  find v(xdut.xarray.xword1.xbit15_x)  at=41.5n
meas tran w1b15y  find v(xdut.xarray.xword1.xbit15_y)  at=41.5n
meas tran w14b15x find v(xdut.xarray.xword14.xbit15_x) at=41.5n
meas tran w14b15y find v(xdut.xarray.xword14.xbit15_y) at=41.5n
let lost = (w0b0x lt 0.9*level) + (w0b0y gt 0.1*level) + (w0b15x lt 0.9*level) + (w0b15y gt 0.1*level)
let lost = lost + (w1b15x gt 0.1*level) + (w1b15y lt 0.9*level) + (w14b15x gt 0.1*level) + (w14b15y gt 0.1*level)
echo "cells_lost = $&lost"
if lost gt 0
  echo "Error: stored data lost after the bias loss"
end
.endc
.end
