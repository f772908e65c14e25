sense margin bench of tcam16x16
* ==============================================================================
* margin.sp         Match and one-bit miss at the sense instant
* ==============================================================================

.include build/xschem/sl_driver.spice
.include build/xschem/bias.spice
.include build/xschem/timing.spice
.include build/spice/word.spice
.include build/spice/replica.spice
.include $ROOT/build/stim/margin.inc
.include bench/reference.inc

* ------------------------------------------------------------------------------
* Bias, timing and search-line drivers
* ------------------------------------------------------------------------------
rtrim TRIM VSS 500
xbias IREF BIAS_EN TRIM VBP VBC VBS VREF VTRIP VDDML VDD VSS bias
xtiming CLK SE WE BIAS_EN TRIP SFAR EVAL SRCH SENSE MLRST WLEN OLE MCLR READY WCLK VDD VSS timing
xsl0  CLK KEY0 SRCH SL0 SLB0 VDDDRV VSS sl_driver
xsl1  CLK KEY1 SRCH SL1 SLB1 VDDDRV VSS sl_driver
xsl2  CLK KEY2 SRCH SL2 SLB2 VDDDRV VSS sl_driver
xsl3  CLK KEY3 SRCH SL3 SLB3 VDDDRV VSS sl_driver
xsl4  CLK KEY4 SRCH SL4 SLB4 VDDDRV VSS sl_driver
xsl5  CLK KEY5 SRCH SL5 SLB5 VDDDRV VSS sl_driver
xsl6  CLK KEY6 SRCH SL6 SLB6 VDDDRV VSS sl_driver
xsl7  CLK KEY7 SRCH SL7 SLB7 VDDDRV VSS sl_driver
xsl8  CLK KEY8 SRCH SL8 SLB8 VDDDRV VSS sl_driver
xsl9  CLK KEY9 SRCH SL9 SLB9 VDDDRV VSS sl_driver
xsl10 CLK KEY10 SRCH SL10 SLB10 VDDDRV VSS sl_driver
xsl11 CLK KEY11 SRCH SL11 SLB11 VDDDRV VSS sl_driver
xsl12 CLK KEY12 SRCH SL12 SLB12 VDDDRV VSS sl_driver
xsl13 CLK KEY13 SRCH SL13 SLB13 VDDDRV VSS sl_driver
xsl14 CLK KEY14 SRCH SL14 SLB14 VDDDRV VSS sl_driver
xsl15 CLK KEY15 SRCH SL15 SLB15 VDDDRV VSS sl_driver

* This deck integrates with the trapezoidal rule instead of Gear. With Gear,
* 2 of the 40 mismatch samples (typ 14, sf 9) stopped on a time step too
* small at node clk while the lines were quiet, also with a 1 TOhm node
* shunt or Sparse 1.3 for KLU; with the trapezoidal rule both run to the
* end, in less time (Design failures, note 44).
.option method=trap

* ------------------------------------------------------------------------------
* Word under test and replica
* ------------------------------------------------------------------------------
* Write paths are idle: word line and bit lines held low.
xword VDDML VDD VSS ML VSS
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH CMP word
xreplica MLR VTRIP EVAL MLRST OLE MCLR VBP VBC VBS TRIP VDDML VDD VSS replica

* ------------------------------------------------------------------------------
* Fifteen more sense amplifiers on VREF
* ------------------------------------------------------------------------------
* Each load line carries one cell of column 0 that stores the word's bit, so
* the loads match and miss together with the word. Their preamplifiers then
* move VREF as the worst case of the array does on each side: all lines
* matching in the match search, all missing in the miss search. The line
* capacitance steps by 1 fF from line to line, because fifteen identical lines
* switching in the same time step stall the solver (seen at sf).
xload1  ML_LOAD1  VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD1 CMP_LOAD1 VDDML VDD VSS ml_sense
xload2  ML_LOAD2  VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD2 CMP_LOAD2 VDDML VDD VSS ml_sense
xload3  ML_LOAD3  VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD3 CMP_LOAD3 VDDML VDD VSS ml_sense
xload4  ML_LOAD4  VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD4 CMP_LOAD4 VDDML VDD VSS ml_sense
xload5  ML_LOAD5  VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD5 CMP_LOAD5 VDDML VDD VSS ml_sense
xload6  ML_LOAD6  VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD6 CMP_LOAD6 VDDML VDD VSS ml_sense
xload7  ML_LOAD7  VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD7 CMP_LOAD7 VDDML VDD VSS ml_sense
xload8  ML_LOAD8  VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD8 CMP_LOAD8 VDDML VDD VSS ml_sense
xload9  ML_LOAD9  VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD9 CMP_LOAD9 VDDML VDD VSS ml_sense
xload10 ML_LOAD10 VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD10 CMP_LOAD10 VDDML VDD VSS ml_sense
xload11 ML_LOAD11 VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD11 CMP_LOAD11 VDDML VDD VSS ml_sense
xload12 ML_LOAD12 VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD12 CMP_LOAD12 VDDML VDD VSS ml_sense
xload13 ML_LOAD13 VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD13 CMP_LOAD13 VDDML VDD VSS ml_sense
xload14 ML_LOAD14 VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD14 CMP_LOAD14 VDDML VDD VSS ml_sense
xload15 ML_LOAD15 VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH_LOAD15 CMP_LOAD15 VDDML VDD VSS ml_sense

xcell1  ML_LOAD1  SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell2  ML_LOAD2  SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell3  ML_LOAD3  SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell4  ML_LOAD4  SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell5  ML_LOAD5  SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell6  ML_LOAD6  SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell7  ML_LOAD7  SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell8  ML_LOAD8  SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell9  ML_LOAD9  SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell10 ML_LOAD10 SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell11 ML_LOAD11 SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell12 ML_LOAD12 SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell13 ML_LOAD13 SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell14 ML_LOAD14 SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell
xcell15 ML_LOAD15 SL0 SLB0 VSS VSS VSS VSS VSS VDD VSS tcam_cell

cload1  ML_LOAD1  VSS 73f
cload2  ML_LOAD2  VSS 74f
cload3  ML_LOAD3  VSS 75f
cload4  ML_LOAD4  VSS 76f
cload5  ML_LOAD5  VSS 77f
cload6  ML_LOAD6  VSS 78f
cload7  ML_LOAD7  VSS 79f
cload8  ML_LOAD8  VSS 80f
cload9  ML_LOAD9  VSS 81f
cload10 ML_LOAD10 VSS 82f
cload11 ML_LOAD11 VSS 83f
cload12 ML_LOAD12 VSS 84f
cload13 ML_LOAD13 VSS 85f
cload14 ML_LOAD14 VSS 86f
cload15 ML_LOAD15 VSS 87f

* ------------------------------------------------------------------------------
* Offset probe on the word's own line
* ------------------------------------------------------------------------------
* After the searches a bench NMOS connects a slow ramp to the word's match
* line, which MRST holds low between searches. The ramp follows VREF through a
* sensing copy, so the word's own comparator is swept through its offset up
* and down, in the same sample as the searches.
eref    REF_COPY   0   VREF 0 1
xprobe  PROBE_NODE PROBE_EN ML VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Wire loads as in the array
* ------------------------------------------------------------------------------
csl0    SL0     VSS 12f
cslb0   SLB0    VSS 12f
csl1    SL1     VSS 12f
cslb1   SLB1    VSS 12f
csl2    SL2     VSS 12f
cslb2   SLB2    VSS 12f
csl3    SL3     VSS 12f
cslb3   SLB3    VSS 12f
csl4    SL4     VSS 12f
cslb4   SLB4    VSS 12f
csl5    SL5     VSS 12f
cslb5   SLB5    VSS 12f
csl6    SL6     VSS 12f
cslb6   SLB6    VSS 12f
csl7    SL7     VSS 12f
cslb7   SLB7    VSS 12f
csl8    SL8     VSS 12f
cslb8   SLB8    VSS 12f
csl9    SL9     VSS 12f
cslb9   SLB9    VSS 12f
csl10   SL10    VSS 12f
cslb10  SLB10   VSS 12f
csl11   SL11    VSS 12f
cslb11  SLB11   VSS 12f
csl12   SL12    VSS 12f
cslb12  SLB12   VSS 12f
csl13   SL13    VSS 12f
cslb13  SLB13   VSS 12f
csl14   SL14    VSS 12f
cslb14  SLB14   VSS 12f
csl15   SL15    VSS 12f
cslb15  SLB15   VSS 12f
ceval   EVAL    VSS 60f
cmlrst  MLRST   VSS 30f
cole    OLE     VSS 30f
cmclr   MCLR    VSS 30f
csrch   SRCH    VSS 40f
ctrip   TRIP    VSS 10f
csense1 SENSE     VSS 15f
rsense1 SENSE     SENSE_MID 60
csense2 SENSE_MID VSS 15f
rsense2 SENSE_MID SFAR 60
csense3 SFAR      VSS 10f
cvbp    VBP     VSS 30f
cvbc    VBC     VSS 30f
cvbs    VBS     VSS 30f
cvref   VREF    VSS 30f
cvtrip  VTRIP   VSS 30f
cmatch  MATCH   VSS 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(eval) v(sense) v(ole) v(match) v(cmp) v(trip) v(ml) v(mlr) v(vref) v(vtrip)
+ @n.xload1.xmsrc.nsg13_lv_pmos[ids] @n.xbias.xmst2.nsg13_lv_nmos[ids]

* Steps are capped at 100 ps. Without the cap the steps grow to 250 ps between
* edges, one step then carries a comparator rail to rail (the word's
* in the match search of fast sample 1, the loads' as the reset empties their
* lines in sample 19), and every retry of the next step fails down to the
* smallest step. The node named in the stop is only the first one that fails
* the convergence test (clk in sample 1, se in sample 19). Damping the
* trapezoidal rule (xmu 0.45) let both samples finish uncapped, but sample 1
* then read its one-bit miss 52 mV high, so the cap is there for the levels at
* SENSE as much as for the stop. Under 100, 50 and 25 ps caps the margin at
* typ agrees within 0.05 mV.
tran 0.25n $&t_stop 0 100p

* source currents, read before the first search
let iml_a    = @n.xload1.xmsrc.nsg13_lv_pmos[ids]
let ladder_a = @n.xbias.xmst2.nsg13_lv_nmos[ids]
meas tran iml_at    find iml_a    at=1n
meas tran ladder_at find ladder_a at=1n
let ml_current_ua = abs(iml_at)*1e6
let ladder_ua     = abs(ladder_at)*1e6
echo "ml_current_ua = $&ml_current_ua"
echo "ladder_ua = $&ladder_ua"

* waveforms for scripts/margin.py
wrdata margin.txt v(vdd) v(clk) v(eval) v(sense) v(ole) v(match) v(cmp) v(trip) v(ml) v(mlr) v(vref) v(vtrip)
.endc
.end
