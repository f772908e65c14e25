* ==============================================================================
* array.spice       Sixteen words, the replica and wire loads
* ==============================================================================

* Supplies lead the port list because ngspice renames a net that shares the
* name of a .param (vdd) when it comes after about the 96th node of a line.
.subckt array VDDML VDD VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF VTRIP EVAL MLRST SENSE SFAR OLE MCLR VBP VBC VBS
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ TRIP

* ------------------------------------------------------------------------------
* Words
* ------------------------------------------------------------------------------
xword0 VDDML VDD VSS ML0 WL0
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH0 CMP0 word
xword1 VDDML VDD VSS ML1 WL1
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH1 CMP1 word
xword2 VDDML VDD VSS ML2 WL2
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH2 CMP2 word
xword3 VDDML VDD VSS ML3 WL3
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH3 CMP3 word
xword4 VDDML VDD VSS ML4 WL4
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH4 CMP4 word
xword5 VDDML VDD VSS ML5 WL5
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH5 CMP5 word
xword6 VDDML VDD VSS ML6 WL6
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH6 CMP6 word
xword7 VDDML VDD VSS ML7 WL7
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH7 CMP7 word
xword8 VDDML VDD VSS ML8 WL8
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH8 CMP8 word
xword9 VDDML VDD VSS ML9 WL9
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH9 CMP9 word
xword10 VDDML VDD VSS ML10 WL10
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH10 CMP10 word
xword11 VDDML VDD VSS ML11 WL11
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH11 CMP11 word
xword12 VDDML VDD VSS ML12 WL12
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH12 CMP12 word
xword13 VDDML VDD VSS ML13 WL13
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH13 CMP13 word
xword14 VDDML VDD VSS ML14 WL14
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH14 CMP14 word
xword15 VDDML VDD VSS ML15 WL15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ VREF EVAL MLRST OLE MCLR VBP VBC VBS MATCH15 CMP15 word

xreplica MLR VTRIP EVAL MLRST OLE MCLR VBP VBC VBS TRIP VDDML VDD VSS replica

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimates for the wires outside the drawn word and replica. The match
* lines are part of the drawn rows and come with their extraction.
* word lines: 16 cells of 4.5 um, owned by the row decoder
cwl0  WL0 VSS 15f
cwl1  WL1 VSS 15f
cwl2  WL2 VSS 15f
cwl3  WL3 VSS 15f
cwl4  WL4 VSS 15f
cwl5  WL5 VSS 15f
cwl6  WL6 VSS 15f
cwl7  WL7 VSS 15f
cwl8  WL8 VSS 15f
cwl9  WL9 VSS 15f
cwl10 WL10 VSS 15f
cwl11 WL11 VSS 15f
cwl12 WL12 VSS 15f
cwl13 WL13 VSS 15f
cwl14 WL14 VSS 15f
cwl15 WL15 VSS 15f

* search and bit lines: 17 rows of 3.6 um, owned by the column drivers
csl0  SL0 VSS 12f
csl1  SL1 VSS 12f
csl2  SL2 VSS 12f
csl3  SL3 VSS 12f
csl4  SL4 VSS 12f
csl5  SL5 VSS 12f
csl6  SL6 VSS 12f
csl7  SL7 VSS 12f
csl8  SL8 VSS 12f
csl9  SL9 VSS 12f
csl10 SL10 VSS 12f
csl11 SL11 VSS 12f
csl12 SL12 VSS 12f
csl13 SL13 VSS 12f
csl14 SL14 VSS 12f
csl15 SL15 VSS 12f
cslb0  SLB0 VSS 12f
cslb1  SLB1 VSS 12f
cslb2  SLB2 VSS 12f
cslb3  SLB3 VSS 12f
cslb4  SLB4 VSS 12f
cslb5  SLB5 VSS 12f
cslb6  SLB6 VSS 12f
cslb7  SLB7 VSS 12f
cslb8  SLB8 VSS 12f
cslb9  SLB9 VSS 12f
cslb10 SLB10 VSS 12f
cslb11 SLB11 VSS 12f
cslb12 SLB12 VSS 12f
cslb13 SLB13 VSS 12f
cslb14 SLB14 VSS 12f
cslb15 SLB15 VSS 12f
cblx0  BLX0 VSS 12f
cblx1  BLX1 VSS 12f
cblx2  BLX2 VSS 12f
cblx3  BLX3 VSS 12f
cblx4  BLX4 VSS 12f
cblx5  BLX5 VSS 12f
cblx6  BLX6 VSS 12f
cblx7  BLX7 VSS 12f
cblx8  BLX8 VSS 12f
cblx9  BLX9 VSS 12f
cblx10 BLX10 VSS 12f
cblx11 BLX11 VSS 12f
cblx12 BLX12 VSS 12f
cblx13 BLX13 VSS 12f
cblx14 BLX14 VSS 12f
cblx15 BLX15 VSS 12f
cblxb0  BLXB0 VSS 12f
cblxb1  BLXB1 VSS 12f
cblxb2  BLXB2 VSS 12f
cblxb3  BLXB3 VSS 12f
cblxb4  BLXB4 VSS 12f
cblxb5  BLXB5 VSS 12f
cblxb6  BLXB6 VSS 12f
cblxb7  BLXB7 VSS 12f
cblxb8  BLXB8 VSS 12f
cblxb9  BLXB9 VSS 12f
cblxb10 BLXB10 VSS 12f
cblxb11 BLXB11 VSS 12f
cblxb12 BLXB12 VSS 12f
cblxb13 BLXB13 VSS 12f
cblxb14 BLXB14 VSS 12f
cblxb15 BLXB15 VSS 12f
cbly0  BLY0 VSS 12f
cbly1  BLY1 VSS 12f
cbly2  BLY2 VSS 12f
cbly3  BLY3 VSS 12f
cbly4  BLY4 VSS 12f
cbly5  BLY5 VSS 12f
cbly6  BLY6 VSS 12f
cbly7  BLY7 VSS 12f
cbly8  BLY8 VSS 12f
cbly9  BLY9 VSS 12f
cbly10 BLY10 VSS 12f
cbly11 BLY11 VSS 12f
cbly12 BLY12 VSS 12f
cbly13 BLY13 VSS 12f
cbly14 BLY14 VSS 12f
cbly15 BLY15 VSS 12f
cblyb0  BLYB0 VSS 12f
cblyb1  BLYB1 VSS 12f
cblyb2  BLYB2 VSS 12f
cblyb3  BLYB3 VSS 12f
cblyb4  BLYB4 VSS 12f
cblyb5  BLYB5 VSS 12f
cblyb6  BLYB6 VSS 12f
cblyb7  BLYB7 VSS 12f
cblyb8  BLYB8 VSS 12f
cblyb9  BLYB9 VSS 12f
cblyb10 BLYB10 VSS 12f
cblyb11 BLYB11 VSS 12f
cblyb12 BLYB12 VSS 12f
cblyb13 BLYB13 VSS 12f
cblyb14 BLYB14 VSS 12f
cblyb15 BLYB15 VSS 12f

* control lines along 17 rows, owned by the timing block
ceval   EVAL   VSS 60f
cmlrst  MLRST  VSS 30f
cole    OLE    VSS 30f
cmclr   MCLR   VSS 30f
ctrip   TRIP   VSS 10f
csense1 SENSE     VSS 15f
rsense1 SENSE     SENSE_MID 60
csense2 SENSE_MID VSS 15f
rsense2 SENSE_MID SFAR 60
csense3 SFAR      VSS 10f

* bias and reference lines, owned by the bias block
cvbp  VBP   VSS 30f
cvbc  VBC   VSS 30f
cvbs  VBS   VSS 30f
cvref  VREF  VSS 30f
cvtrip VTRIP VSS 30f

* match outputs to the classifier
cmatch0  MATCH0 VSS 15f
cmatch1  MATCH1 VSS 15f
cmatch2  MATCH2 VSS 15f
cmatch3  MATCH3 VSS 15f
cmatch4  MATCH4 VSS 15f
cmatch5  MATCH5 VSS 15f
cmatch6  MATCH6 VSS 15f
cmatch7  MATCH7 VSS 15f
cmatch8  MATCH8 VSS 15f
cmatch9  MATCH9 VSS 15f
cmatch10 MATCH10 VSS 15f
cmatch11 MATCH11 VSS 15f
cmatch12 MATCH12 VSS 15f
cmatch13 MATCH13 VSS 15f
cmatch14 MATCH14 VSS 15f
cmatch15 MATCH15 VSS 15f
.ends array
