reference loss, standby and wake-up bench of tcam16x16
* ==============================================================================
* mode.sp           Reference loss, standby and wake-up of the macro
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
.include $ROOT/build/stim/mode.inc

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

* Gear with the truncation tolerance trtol at 14 instead of 7. The bench
* checks logic levels only; at trtol 14 the sequence of the mode and trim
* cases read every bit right at slow and fast (Design failures, note 49).
.option method=gear trtol=14

.control
set num_threads=1
save v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(ready)

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* The operating point and the first search run with the IREF reference off.
* The reference is turned on (its 10 uA) during the standby that follows,
* before BIAS_EN wakes the bias, so one operating point serves the whole run.
* The step cap is 100 ps. The ripple edges of the ready counter come from
* lean gates and take 0.3 to 0.5 ns; with a 0.2 ns cap the fast run crossed
* the last edge, and the fight inside the READY flop, in one step, and READY
* never rose (45 wrong bits); with 50 and 100 ps READY rises on the 16th
* edge (Design failures, notes 46 and 48).
alterparam iref_on=0
reset

stop when time = 16.5n
tran 0.2n 231.5n 0 100p
alter iref_in dc = 10u
resume

set wr_singlescale
set wr_vecnames
wrdata mode.txt v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(ready)

.endc
.end
