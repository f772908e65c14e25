power bench of tcam16x16 with every key bit and output toggling
* ==============================================================================
* power_toggle.sp   Macro power with every key bit and output toggling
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
.include $ROOT/build/stim/power_toggle.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

* Each output drives the 15 fF of the array netlist and the D input of one
* kit flop of the classifier, on a supply of its own.
vvload VLOAD 0 {vdd}
xload0  load_q0  load_qn0  clk_src MATCH0  VLOAD VLOAD VSS sg13g2_dfrbp_1
xload1  load_q1  load_qn1  clk_src MATCH1  VLOAD VLOAD VSS sg13g2_dfrbp_1
xload2  load_q2  load_qn2  clk_src MATCH2  VLOAD VLOAD VSS sg13g2_dfrbp_1
xload3  load_q3  load_qn3  clk_src MATCH3  VLOAD VLOAD VSS sg13g2_dfrbp_1
xload4  load_q4  load_qn4  clk_src MATCH4  VLOAD VLOAD VSS sg13g2_dfrbp_1
xload5  load_q5  load_qn5  clk_src MATCH5  VLOAD VLOAD VSS sg13g2_dfrbp_1
xload6  load_q6  load_qn6  clk_src MATCH6  VLOAD VLOAD VSS sg13g2_dfrbp_1
xload7  load_q7  load_qn7  clk_src MATCH7  VLOAD VLOAD VSS sg13g2_dfrbp_1
xload8  load_q8  load_qn8  clk_src MATCH8  VLOAD VLOAD VSS sg13g2_dfrbp_1
xload9  load_q9  load_qn9  clk_src MATCH9  VLOAD VLOAD VSS sg13g2_dfrbp_1
xload10 load_q10 load_qn10 clk_src MATCH10 VLOAD VLOAD VSS sg13g2_dfrbp_1
xload11 load_q11 load_qn11 clk_src MATCH11 VLOAD VLOAD VSS sg13g2_dfrbp_1
xload12 load_q12 load_qn12 clk_src MATCH12 VLOAD VLOAD VSS sg13g2_dfrbp_1
xload13 load_q13 load_qn13 clk_src MATCH13 VLOAD VLOAD VSS sg13g2_dfrbp_1
xload14 load_q14 load_qn14 clk_src MATCH14 VLOAD VLOAD VSS sg13g2_dfrbp_1
xload15 load_q15 load_qn15 clk_src MATCH15 VLOAD VLOAD VSS sg13g2_dfrbp_1

* Gear at reltol 2e-4 under a 50 ps step cap. At the default reltol of
* 1e-3 under a 100 ps cap the figure reads 2.4 uW lower.
.option method=gear reltol=2e-4

.control
set num_threads=1
save v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ v(t_power_from) v(t_power_to) v(vdd) v(vddml) v(vdddrv) i(vvdd) i(vvddml) i(vvdddrv)
* operating point held at the .ic nodes, node shunt as in the search bench
option rshunt=1e12
optran 0 0 0 10n 2u 0
tran 0.25n 102.5n 0 50p

* ------------------------------------------------------------------------------
* Power over the eight searches of the stretch
* ------------------------------------------------------------------------------
let t_power_from = v(t_power_from)[0]
let t_power_to   = v(t_power_to)[0]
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
echo "power_mw = $&power"
echo "power_vdd_mw = $&power_vdd"
echo "power_vddml_mw = $&power_ml"
echo "power_vdddrv_mw = $&power_drv"

set wr_singlescale
set wr_vecnames
wrdata power_toggle.txt v(clk) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
.endc
.end
