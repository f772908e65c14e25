* ==============================================================================
* tcam16x16.spice   The 16x16 ternary CAM macro
* ==============================================================================

.subckt tcam16x16 CLK SE WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DCARE0 DCARE1 DCARE2 DCARE3 DCARE4 DCARE5 DCARE6 DCARE7 DCARE8 DCARE9 DCARE10 DCARE11 DCARE12 DCARE13 DCARE14 DCARE15
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ TRIM BIAS_EN IREF
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ READY VDD VDDML VDDDRV VSS

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
xarray VDDML VDD VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF VTRIP EVAL MLRST SENSE SFAR OLE MCLR VBP VBC VBS
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ TRIP array

* ------------------------------------------------------------------------------
* Column drivers
* ------------------------------------------------------------------------------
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

xwr0  WCLK DIN0 DCARE0 WDEN WDENB BLX0 BLXB0 BLY0 BLYB0 VDDDRV VSS wr_driver
xwr1  WCLK DIN1 DCARE1 WDEN WDENB BLX1 BLXB1 BLY1 BLYB1 VDDDRV VSS wr_driver
xwr2  WCLK DIN2 DCARE2 WDEN WDENB BLX2 BLXB2 BLY2 BLYB2 VDDDRV VSS wr_driver
xwr3  WCLK DIN3 DCARE3 WDEN WDENB BLX3 BLXB3 BLY3 BLYB3 VDDDRV VSS wr_driver
xwr4  WCLK DIN4 DCARE4 WDEN WDENB BLX4 BLXB4 BLY4 BLYB4 VDDDRV VSS wr_driver
xwr5  WCLK DIN5 DCARE5 WDEN WDENB BLX5 BLXB5 BLY5 BLYB5 VDDDRV VSS wr_driver
xwr6  WCLK DIN6 DCARE6 WDEN WDENB BLX6 BLXB6 BLY6 BLYB6 VDDDRV VSS wr_driver
xwr7  WCLK DIN7 DCARE7 WDEN WDENB BLX7 BLXB7 BLY7 BLYB7 VDDDRV VSS wr_driver
xwr8  WCLK DIN8 DCARE8 WDEN WDENB BLX8 BLXB8 BLY8 BLYB8 VDDDRV VSS wr_driver
xwr9  WCLK DIN9 DCARE9 WDEN WDENB BLX9 BLXB9 BLY9 BLYB9 VDDDRV VSS wr_driver
xwr10 WCLK DIN10 DCARE10 WDEN WDENB BLX10 BLXB10 BLY10 BLYB10 VDDDRV VSS wr_driver
xwr11 WCLK DIN11 DCARE11 WDEN WDENB BLX11 BLXB11 BLY11 BLYB11 VDDDRV VSS wr_driver
xwr12 WCLK DIN12 DCARE12 WDEN WDENB BLX12 BLXB12 BLY12 BLYB12 VDDDRV VSS wr_driver
xwr13 WCLK DIN13 DCARE13 WDEN WDENB BLX13 BLXB13 BLY13 BLYB13 VDDDRV VSS wr_driver
xwr14 WCLK DIN14 DCARE14 WDEN WDENB BLX14 BLXB14 BLY14 BLYB14 VDDDRV VSS wr_driver
xwr15 WCLK DIN15 DCARE15 WDEN WDENB BLX15 BLXB15 BLY15 BLYB15 VDDDRV VSS wr_driver

* Write-driver enable, high while BIAS_EN or WLEN is high. In standby the
* write drivers let their bit lines float, so no access device holds the full
* supply between a cell node and a driven bit line, whatever the cells store
* and whatever DIN and DCARE were last taken. WLEN keeps the drivers on for a
* write that BIAS_EN cuts after its edge. The enable is static in operation,
* so unit gates drive the 16 headers and 64 pull-down gates.
xwdis BIAS_EN WLEN WDENB VDDDRV VSS tcam_nor2
xwden WDENB WDEN VDDDRV VSS tcam_inv

* ------------------------------------------------------------------------------
* Row decoder, bias and timing
* ------------------------------------------------------------------------------
xdecoder CLK ADDR0 ADDR1 ADDR2 ADDR3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder
xbias IREF BIAS_EN TRIM VBP VBC VBS VREF VTRIP VDDML VDD VSS bias
xtiming CLK SE WE BIAS_EN TRIP SFAR EVAL SRCH SENSE MLRST WLEN OLE MCLR READY WCLK VDD VSS timing

* SRCH runs along the 16 column drivers
csrch SRCH VSS 40f
cwlen WLEN VSS 10f
* WDEN, WDENB and WCLK run along the 16 write drivers
cwden  WDEN  VSS 20f
cwdenb WDENB VSS 20f
cwclk  WCLK  VSS 20f
.ends tcam16x16
