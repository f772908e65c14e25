* ==============================================================================
* tcam_row.spice    Sixteen tcam_cell in a row for layout checks
* ==============================================================================

.subckt tcam_row VDD VSS ML WL
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15

xbit0   ML SL0 SLB0 WL BLX0 BLXB0 BLY0 BLYB0 VDD VSS tcam_cell
xbit1   ML SL1 SLB1 WL BLX1 BLXB1 BLY1 BLYB1 VDD VSS tcam_cell
xbit2   ML SL2 SLB2 WL BLX2 BLXB2 BLY2 BLYB2 VDD VSS tcam_cell
xbit3   ML SL3 SLB3 WL BLX3 BLXB3 BLY3 BLYB3 VDD VSS tcam_cell
xbit4   ML SL4 SLB4 WL BLX4 BLXB4 BLY4 BLYB4 VDD VSS tcam_cell
xbit5   ML SL5 SLB5 WL BLX5 BLXB5 BLY5 BLYB5 VDD VSS tcam_cell
xbit6   ML SL6 SLB6 WL BLX6 BLXB6 BLY6 BLYB6 VDD VSS tcam_cell
xbit7   ML SL7 SLB7 WL BLX7 BLXB7 BLY7 BLYB7 VDD VSS tcam_cell
xbit8   ML SL8 SLB8 WL BLX8 BLXB8 BLY8 BLYB8 VDD VSS tcam_cell
xbit9   ML SL9 SLB9 WL BLX9 BLXB9 BLY9 BLYB9 VDD VSS tcam_cell
xbit10 ML SL10 SLB10 WL BLX10 BLXB10 BLY10 BLYB10 VDD VSS tcam_cell
xbit11 ML SL11 SLB11 WL BLX11 BLXB11 BLY11 BLYB11 VDD VSS tcam_cell
xbit12 ML SL12 SLB12 WL BLX12 BLXB12 BLY12 BLYB12 VDD VSS tcam_cell
xbit13 ML SL13 SLB13 WL BLX13 BLXB13 BLY13 BLYB13 VDD VSS tcam_cell
xbit14 ML SL14 SLB14 WL BLX14 BLXB14 BLY14 BLYB14 VDD VSS tcam_cell
xbit15 ML SL15 SLB15 WL BLX15 BLXB15 BLY15 BLYB15 VDD VSS tcam_cell
.ends tcam_row
