v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
row_decoder.sch  Word-line decoder with address flops
============================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 20 0 0 {name=p2 lab=A0}
C {ipin.sym} -400 40 0 0 {name=p3 lab=A1}
C {ipin.sym} -400 60 0 0 {name=p4 lab=A2}
C {ipin.sym} -400 80 0 0 {name=p5 lab=A3}
C {ipin.sym} -400 100 0 0 {name=p6 lab=WLEN}
C {opin.sym} -400 120 0 0 {name=p7 lab=WL0}
C {opin.sym} -400 140 0 0 {name=p8 lab=WL1}
C {opin.sym} -400 160 0 0 {name=p9 lab=WL2}
C {opin.sym} -400 180 0 0 {name=p10 lab=WL3}
C {opin.sym} -400 200 0 0 {name=p11 lab=WL4}
C {opin.sym} -400 220 0 0 {name=p12 lab=WL5}
C {opin.sym} -400 240 0 0 {name=p13 lab=WL6}
C {opin.sym} -400 260 0 0 {name=p14 lab=WL7}
C {opin.sym} -400 280 0 0 {name=p15 lab=WL8}
C {opin.sym} -400 300 0 0 {name=p16 lab=WL9}
C {opin.sym} -400 320 0 0 {name=p17 lab=WL10}
C {opin.sym} -400 340 0 0 {name=p18 lab=WL11}
C {opin.sym} -400 360 0 0 {name=p19 lab=WL12}
C {opin.sym} -400 380 0 0 {name=p20 lab=WL13}
C {opin.sym} -400 400 0 0 {name=p21 lab=WL14}
C {opin.sym} -400 420 0 0 {name=p22 lab=WL15}
C {iopin.sym} -400 440 0 0 {name=p23 lab=VDD}
C {iopin.sym} -400 460 0 0 {name=p24 lab=VSS}
T {address flops} -100 -110 0 0 0.3 0.3 {}
C {tcam_dff.sym} 0 0 0 0 {name=xa0}
C {lab_pin.sym} -80 -30 0 0 {name=l27 lab=A0}
C {lab_pin.sym} -80 -10 0 0 {name=l28 lab=CLK}
C {lab_pin.sym} -80 10 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 80 -30 0 0 {name=l30 lab=AQ0}
C {lab_pin.sym} 80 -10 0 0 {name=l31 lab=AN0}
C {lab_pin.sym} 80 10 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 80 30 0 0 {name=l33 lab=VSS}
C {tcam_dff.sym} 400 0 0 0 {name=xa1}
C {lab_pin.sym} 320 -30 0 0 {name=l35 lab=A1}
C {lab_pin.sym} 320 -10 0 0 {name=l36 lab=CLK}
C {lab_pin.sym} 320 10 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 480 -30 0 0 {name=l38 lab=AQ1}
C {lab_pin.sym} 480 -10 0 0 {name=l39 lab=AN1}
C {lab_pin.sym} 480 10 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 480 30 0 0 {name=l41 lab=VSS}
C {tcam_dff.sym} 800 0 0 0 {name=xa2}
C {lab_pin.sym} 720 -30 0 0 {name=l43 lab=A2}
C {lab_pin.sym} 720 -10 0 0 {name=l44 lab=CLK}
C {lab_pin.sym} 720 10 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 880 -30 0 0 {name=l46 lab=AQ2}
C {lab_pin.sym} 880 -10 0 0 {name=l47 lab=AN2}
C {lab_pin.sym} 880 10 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 880 30 0 0 {name=l49 lab=VSS}
C {tcam_dff.sym} 1200 0 0 0 {name=xa3}
C {lab_pin.sym} 1120 -30 0 0 {name=l51 lab=A3}
C {lab_pin.sym} 1120 -10 0 0 {name=l52 lab=CLK}
C {lab_pin.sym} 1120 10 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1280 -30 0 0 {name=l54 lab=AQ3}
C {lab_pin.sym} 1280 -10 0 0 {name=l55 lab=AN3}
C {lab_pin.sym} 1280 10 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1280 30 0 0 {name=l57 lab=VSS}
T {word-line enable buffer} -100 190 0 0 0.3 0.3 {}
C {tcam_inv4.sym} 0 300 0 0 {name=xen0}
C {lab_pin.sym} -80 280 0 0 {name=l60 lab=WLEN}
C {lab_pin.sym} 80 280 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 80 300 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 80 320 0 0 {name=l63 lab=VSS}
T {4x so WLEN sees one small gate} -60 395 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 400 300 0 0 {name=xen1}
C {lab_pin.sym} 320 280 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 480 280 0 0 {name=l67 lab=EN}
C {lab_pin.sym} 480 300 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 480 320 0 0 {name=l69 lab=VSS}
T {12x total for 32 nand3 inputs} 340 395 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 300 0 0 {name=xen2}
C {lab_pin.sym} 720 280 0 0 {name=l72 lab=ENB}
C {lab_pin.sym} 880 280 0 0 {name=l73 lab=EN}
C {lab_pin.sym} 880 300 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 880 320 0 0 {name=l75 lab=VSS}
T {12x total for 32 nand3 inputs} 740 395 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 300 0 0 {name=xen3}
C {lab_pin.sym} 1120 280 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 1280 280 0 0 {name=l79 lab=EN}
C {lab_pin.sym} 1280 300 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 1280 320 0 0 {name=l81 lab=VSS}
T {12x total for 32 nand3 inputs} 1140 395 0 0 0.2 0.2 {}
T {predecode A1 A0 and A3 A2, one-hot} -100 490 0 0 0.3 0.3 {}
C {tcam_nor2.sym} 0 600 0 0 {name=xpl0}
C {lab_pin.sym} -80 580 0 0 {name=l85 lab=AQ0}
C {lab_pin.sym} -80 600 0 0 {name=l86 lab=AQ1}
C {lab_pin.sym} 80 580 0 0 {name=l87 lab=PL0}
C {lab_pin.sym} 80 600 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 80 620 0 0 {name=l89 lab=VSS}
C {tcam_nor2.sym} 400 600 0 0 {name=xpl1}
C {lab_pin.sym} 320 580 0 0 {name=l91 lab=AN0}
C {lab_pin.sym} 320 600 0 0 {name=l92 lab=AQ1}
C {lab_pin.sym} 480 580 0 0 {name=l93 lab=PL1}
C {lab_pin.sym} 480 600 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 480 620 0 0 {name=l95 lab=VSS}
C {tcam_nor2.sym} 800 600 0 0 {name=xpl2}
C {lab_pin.sym} 720 580 0 0 {name=l97 lab=AQ0}
C {lab_pin.sym} 720 600 0 0 {name=l98 lab=AN1}
C {lab_pin.sym} 880 580 0 0 {name=l99 lab=PL2}
C {lab_pin.sym} 880 600 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 880 620 0 0 {name=l101 lab=VSS}
C {tcam_nor2.sym} 1200 600 0 0 {name=xpl3}
C {lab_pin.sym} 1120 580 0 0 {name=l103 lab=AN0}
C {lab_pin.sym} 1120 600 0 0 {name=l104 lab=AN1}
C {lab_pin.sym} 1280 580 0 0 {name=l105 lab=PL3}
C {lab_pin.sym} 1280 600 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1280 620 0 0 {name=l107 lab=VSS}
C {tcam_nor2.sym} 1600 600 0 0 {name=xph0}
C {lab_pin.sym} 1520 580 0 0 {name=l109 lab=AQ2}
C {lab_pin.sym} 1520 600 0 0 {name=l110 lab=AQ3}
C {lab_pin.sym} 1680 580 0 0 {name=l111 lab=PH0}
C {lab_pin.sym} 1680 600 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 1680 620 0 0 {name=l113 lab=VSS}
C {tcam_nor2.sym} 0 900 0 0 {name=xph1}
C {lab_pin.sym} -80 880 0 0 {name=l115 lab=AN2}
C {lab_pin.sym} -80 900 0 0 {name=l116 lab=AQ3}
C {lab_pin.sym} 80 880 0 0 {name=l117 lab=PH1}
C {lab_pin.sym} 80 900 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 80 920 0 0 {name=l119 lab=VSS}
C {tcam_nor2.sym} 400 900 0 0 {name=xph2}
C {lab_pin.sym} 320 880 0 0 {name=l121 lab=AQ2}
C {lab_pin.sym} 320 900 0 0 {name=l122 lab=AN3}
C {lab_pin.sym} 480 880 0 0 {name=l123 lab=PH2}
C {lab_pin.sym} 480 900 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 480 920 0 0 {name=l125 lab=VSS}
C {tcam_nor2.sym} 800 900 0 0 {name=xph3}
C {lab_pin.sym} 720 880 0 0 {name=l127 lab=AN2}
C {lab_pin.sym} 720 900 0 0 {name=l128 lab=AN3}
C {lab_pin.sym} 880 880 0 0 {name=l129 lab=PH3}
C {lab_pin.sym} 880 900 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 880 920 0 0 {name=l131 lab=VSS}
T {word-line gates and drivers, EN at the output of each nand3} -100 1090 0 0 0.3 0.3 {}
C {tcam_nand3.sym} 0 1200 0 0 {name=xg0_1}
C {lab_pin.sym} -80 1180 0 0 {name=l134 lab=EN}
C {lab_pin.sym} -80 1200 0 0 {name=l135 lab=PL0}
C {lab_pin.sym} -80 1220 0 0 {name=l136 lab=PH0}
C {lab_pin.sym} 80 1180 0 0 {name=l137 lab=WN0}
C {lab_pin.sym} 80 1200 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 80 1220 0 0 {name=l139 lab=VSS}
T {2 in parallel to drive 12x} -60 1295 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 1200 0 0 {name=xg0_2}
C {lab_pin.sym} 320 1180 0 0 {name=l142 lab=EN}
C {lab_pin.sym} 320 1200 0 0 {name=l143 lab=PL0}
C {lab_pin.sym} 320 1220 0 0 {name=l144 lab=PH0}
C {lab_pin.sym} 480 1180 0 0 {name=l145 lab=WN0}
C {lab_pin.sym} 480 1200 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 480 1220 0 0 {name=l147 lab=VSS}
T {2 in parallel to drive 12x} 340 1295 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 1200 0 0 {name=xd0_1}
C {lab_pin.sym} 720 1180 0 0 {name=l150 lab=WN0}
C {lab_pin.sym} 880 1180 0 0 {name=l151 lab=WL0}
C {lab_pin.sym} 880 1200 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 880 1220 0 0 {name=l153 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 1295 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 1200 0 0 {name=xd0_2}
C {lab_pin.sym} 1120 1180 0 0 {name=l156 lab=WN0}
C {lab_pin.sym} 1280 1180 0 0 {name=l157 lab=WL0}
C {lab_pin.sym} 1280 1200 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 1280 1220 0 0 {name=l159 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 1295 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 1200 0 0 {name=xd0_3}
C {lab_pin.sym} 1520 1180 0 0 {name=l162 lab=WN0}
C {lab_pin.sym} 1680 1180 0 0 {name=l163 lab=WL0}
C {lab_pin.sym} 1680 1200 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 1680 1220 0 0 {name=l165 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 1295 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 1500 0 0 {name=xg1_1}
C {lab_pin.sym} -80 1480 0 0 {name=l168 lab=EN}
C {lab_pin.sym} -80 1500 0 0 {name=l169 lab=PL1}
C {lab_pin.sym} -80 1520 0 0 {name=l170 lab=PH0}
C {lab_pin.sym} 80 1480 0 0 {name=l171 lab=WN1}
C {lab_pin.sym} 80 1500 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 80 1520 0 0 {name=l173 lab=VSS}
T {2 in parallel to drive 12x} -60 1595 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 1500 0 0 {name=xg1_2}
C {lab_pin.sym} 320 1480 0 0 {name=l176 lab=EN}
C {lab_pin.sym} 320 1500 0 0 {name=l177 lab=PL1}
C {lab_pin.sym} 320 1520 0 0 {name=l178 lab=PH0}
C {lab_pin.sym} 480 1480 0 0 {name=l179 lab=WN1}
C {lab_pin.sym} 480 1500 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} 480 1520 0 0 {name=l181 lab=VSS}
T {2 in parallel to drive 12x} 340 1595 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 1500 0 0 {name=xd1_1}
C {lab_pin.sym} 720 1480 0 0 {name=l184 lab=WN1}
C {lab_pin.sym} 880 1480 0 0 {name=l185 lab=WL1}
C {lab_pin.sym} 880 1500 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 880 1520 0 0 {name=l187 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 1595 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 1500 0 0 {name=xd1_2}
C {lab_pin.sym} 1120 1480 0 0 {name=l190 lab=WN1}
C {lab_pin.sym} 1280 1480 0 0 {name=l191 lab=WL1}
C {lab_pin.sym} 1280 1500 0 0 {name=l192 lab=VDD}
C {lab_pin.sym} 1280 1520 0 0 {name=l193 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 1595 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 1500 0 0 {name=xd1_3}
C {lab_pin.sym} 1520 1480 0 0 {name=l196 lab=WN1}
C {lab_pin.sym} 1680 1480 0 0 {name=l197 lab=WL1}
C {lab_pin.sym} 1680 1500 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 1680 1520 0 0 {name=l199 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 1595 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 1800 0 0 {name=xg2_1}
C {lab_pin.sym} -80 1780 0 0 {name=l202 lab=EN}
C {lab_pin.sym} -80 1800 0 0 {name=l203 lab=PL2}
C {lab_pin.sym} -80 1820 0 0 {name=l204 lab=PH0}
C {lab_pin.sym} 80 1780 0 0 {name=l205 lab=WN2}
C {lab_pin.sym} 80 1800 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 80 1820 0 0 {name=l207 lab=VSS}
T {2 in parallel to drive 12x} -60 1895 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 1800 0 0 {name=xg2_2}
C {lab_pin.sym} 320 1780 0 0 {name=l210 lab=EN}
C {lab_pin.sym} 320 1800 0 0 {name=l211 lab=PL2}
C {lab_pin.sym} 320 1820 0 0 {name=l212 lab=PH0}
C {lab_pin.sym} 480 1780 0 0 {name=l213 lab=WN2}
C {lab_pin.sym} 480 1800 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 480 1820 0 0 {name=l215 lab=VSS}
T {2 in parallel to drive 12x} 340 1895 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 1800 0 0 {name=xd2_1}
C {lab_pin.sym} 720 1780 0 0 {name=l218 lab=WN2}
C {lab_pin.sym} 880 1780 0 0 {name=l219 lab=WL2}
C {lab_pin.sym} 880 1800 0 0 {name=l220 lab=VDD}
C {lab_pin.sym} 880 1820 0 0 {name=l221 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 1895 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 1800 0 0 {name=xd2_2}
C {lab_pin.sym} 1120 1780 0 0 {name=l224 lab=WN2}
C {lab_pin.sym} 1280 1780 0 0 {name=l225 lab=WL2}
C {lab_pin.sym} 1280 1800 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 1280 1820 0 0 {name=l227 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 1895 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 1800 0 0 {name=xd2_3}
C {lab_pin.sym} 1520 1780 0 0 {name=l230 lab=WN2}
C {lab_pin.sym} 1680 1780 0 0 {name=l231 lab=WL2}
C {lab_pin.sym} 1680 1800 0 0 {name=l232 lab=VDD}
C {lab_pin.sym} 1680 1820 0 0 {name=l233 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 1895 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 2100 0 0 {name=xg3_1}
C {lab_pin.sym} -80 2080 0 0 {name=l236 lab=EN}
C {lab_pin.sym} -80 2100 0 0 {name=l237 lab=PL3}
C {lab_pin.sym} -80 2120 0 0 {name=l238 lab=PH0}
C {lab_pin.sym} 80 2080 0 0 {name=l239 lab=WN3}
C {lab_pin.sym} 80 2100 0 0 {name=l240 lab=VDD}
C {lab_pin.sym} 80 2120 0 0 {name=l241 lab=VSS}
T {2 in parallel to drive 12x} -60 2195 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 2100 0 0 {name=xg3_2}
C {lab_pin.sym} 320 2080 0 0 {name=l244 lab=EN}
C {lab_pin.sym} 320 2100 0 0 {name=l245 lab=PL3}
C {lab_pin.sym} 320 2120 0 0 {name=l246 lab=PH0}
C {lab_pin.sym} 480 2080 0 0 {name=l247 lab=WN3}
C {lab_pin.sym} 480 2100 0 0 {name=l248 lab=VDD}
C {lab_pin.sym} 480 2120 0 0 {name=l249 lab=VSS}
T {2 in parallel to drive 12x} 340 2195 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 2100 0 0 {name=xd3_1}
C {lab_pin.sym} 720 2080 0 0 {name=l252 lab=WN3}
C {lab_pin.sym} 880 2080 0 0 {name=l253 lab=WL3}
C {lab_pin.sym} 880 2100 0 0 {name=l254 lab=VDD}
C {lab_pin.sym} 880 2120 0 0 {name=l255 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 2195 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 2100 0 0 {name=xd3_2}
C {lab_pin.sym} 1120 2080 0 0 {name=l258 lab=WN3}
C {lab_pin.sym} 1280 2080 0 0 {name=l259 lab=WL3}
C {lab_pin.sym} 1280 2100 0 0 {name=l260 lab=VDD}
C {lab_pin.sym} 1280 2120 0 0 {name=l261 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 2195 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 2100 0 0 {name=xd3_3}
C {lab_pin.sym} 1520 2080 0 0 {name=l264 lab=WN3}
C {lab_pin.sym} 1680 2080 0 0 {name=l265 lab=WL3}
C {lab_pin.sym} 1680 2100 0 0 {name=l266 lab=VDD}
C {lab_pin.sym} 1680 2120 0 0 {name=l267 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 2195 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 2400 0 0 {name=xg4_1}
C {lab_pin.sym} -80 2380 0 0 {name=l270 lab=EN}
C {lab_pin.sym} -80 2400 0 0 {name=l271 lab=PL0}
C {lab_pin.sym} -80 2420 0 0 {name=l272 lab=PH1}
C {lab_pin.sym} 80 2380 0 0 {name=l273 lab=WN4}
C {lab_pin.sym} 80 2400 0 0 {name=l274 lab=VDD}
C {lab_pin.sym} 80 2420 0 0 {name=l275 lab=VSS}
T {2 in parallel to drive 12x} -60 2495 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 2400 0 0 {name=xg4_2}
C {lab_pin.sym} 320 2380 0 0 {name=l278 lab=EN}
C {lab_pin.sym} 320 2400 0 0 {name=l279 lab=PL0}
C {lab_pin.sym} 320 2420 0 0 {name=l280 lab=PH1}
C {lab_pin.sym} 480 2380 0 0 {name=l281 lab=WN4}
C {lab_pin.sym} 480 2400 0 0 {name=l282 lab=VDD}
C {lab_pin.sym} 480 2420 0 0 {name=l283 lab=VSS}
T {2 in parallel to drive 12x} 340 2495 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 2400 0 0 {name=xd4_1}
C {lab_pin.sym} 720 2380 0 0 {name=l286 lab=WN4}
C {lab_pin.sym} 880 2380 0 0 {name=l287 lab=WL4}
C {lab_pin.sym} 880 2400 0 0 {name=l288 lab=VDD}
C {lab_pin.sym} 880 2420 0 0 {name=l289 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 2495 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 2400 0 0 {name=xd4_2}
C {lab_pin.sym} 1120 2380 0 0 {name=l292 lab=WN4}
C {lab_pin.sym} 1280 2380 0 0 {name=l293 lab=WL4}
C {lab_pin.sym} 1280 2400 0 0 {name=l294 lab=VDD}
C {lab_pin.sym} 1280 2420 0 0 {name=l295 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 2495 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 2400 0 0 {name=xd4_3}
C {lab_pin.sym} 1520 2380 0 0 {name=l298 lab=WN4}
C {lab_pin.sym} 1680 2380 0 0 {name=l299 lab=WL4}
C {lab_pin.sym} 1680 2400 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} 1680 2420 0 0 {name=l301 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 2495 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 2700 0 0 {name=xg5_1}
C {lab_pin.sym} -80 2680 0 0 {name=l304 lab=EN}
C {lab_pin.sym} -80 2700 0 0 {name=l305 lab=PL1}
C {lab_pin.sym} -80 2720 0 0 {name=l306 lab=PH1}
C {lab_pin.sym} 80 2680 0 0 {name=l307 lab=WN5}
C {lab_pin.sym} 80 2700 0 0 {name=l308 lab=VDD}
C {lab_pin.sym} 80 2720 0 0 {name=l309 lab=VSS}
T {2 in parallel to drive 12x} -60 2795 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 2700 0 0 {name=xg5_2}
C {lab_pin.sym} 320 2680 0 0 {name=l312 lab=EN}
C {lab_pin.sym} 320 2700 0 0 {name=l313 lab=PL1}
C {lab_pin.sym} 320 2720 0 0 {name=l314 lab=PH1}
C {lab_pin.sym} 480 2680 0 0 {name=l315 lab=WN5}
C {lab_pin.sym} 480 2700 0 0 {name=l316 lab=VDD}
C {lab_pin.sym} 480 2720 0 0 {name=l317 lab=VSS}
T {2 in parallel to drive 12x} 340 2795 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 2700 0 0 {name=xd5_1}
C {lab_pin.sym} 720 2680 0 0 {name=l320 lab=WN5}
C {lab_pin.sym} 880 2680 0 0 {name=l321 lab=WL5}
C {lab_pin.sym} 880 2700 0 0 {name=l322 lab=VDD}
C {lab_pin.sym} 880 2720 0 0 {name=l323 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 2795 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 2700 0 0 {name=xd5_2}
C {lab_pin.sym} 1120 2680 0 0 {name=l326 lab=WN5}
C {lab_pin.sym} 1280 2680 0 0 {name=l327 lab=WL5}
C {lab_pin.sym} 1280 2700 0 0 {name=l328 lab=VDD}
C {lab_pin.sym} 1280 2720 0 0 {name=l329 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 2795 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 2700 0 0 {name=xd5_3}
C {lab_pin.sym} 1520 2680 0 0 {name=l332 lab=WN5}
C {lab_pin.sym} 1680 2680 0 0 {name=l333 lab=WL5}
C {lab_pin.sym} 1680 2700 0 0 {name=l334 lab=VDD}
C {lab_pin.sym} 1680 2720 0 0 {name=l335 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 2795 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 3000 0 0 {name=xg6_1}
C {lab_pin.sym} -80 2980 0 0 {name=l338 lab=EN}
C {lab_pin.sym} -80 3000 0 0 {name=l339 lab=PL2}
C {lab_pin.sym} -80 3020 0 0 {name=l340 lab=PH1}
C {lab_pin.sym} 80 2980 0 0 {name=l341 lab=WN6}
C {lab_pin.sym} 80 3000 0 0 {name=l342 lab=VDD}
C {lab_pin.sym} 80 3020 0 0 {name=l343 lab=VSS}
T {2 in parallel to drive 12x} -60 3095 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 3000 0 0 {name=xg6_2}
C {lab_pin.sym} 320 2980 0 0 {name=l346 lab=EN}
C {lab_pin.sym} 320 3000 0 0 {name=l347 lab=PL2}
C {lab_pin.sym} 320 3020 0 0 {name=l348 lab=PH1}
C {lab_pin.sym} 480 2980 0 0 {name=l349 lab=WN6}
C {lab_pin.sym} 480 3000 0 0 {name=l350 lab=VDD}
C {lab_pin.sym} 480 3020 0 0 {name=l351 lab=VSS}
T {2 in parallel to drive 12x} 340 3095 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 3000 0 0 {name=xd6_1}
C {lab_pin.sym} 720 2980 0 0 {name=l354 lab=WN6}
C {lab_pin.sym} 880 2980 0 0 {name=l355 lab=WL6}
C {lab_pin.sym} 880 3000 0 0 {name=l356 lab=VDD}
C {lab_pin.sym} 880 3020 0 0 {name=l357 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 3095 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 3000 0 0 {name=xd6_2}
C {lab_pin.sym} 1120 2980 0 0 {name=l360 lab=WN6}
C {lab_pin.sym} 1280 2980 0 0 {name=l361 lab=WL6}
C {lab_pin.sym} 1280 3000 0 0 {name=l362 lab=VDD}
C {lab_pin.sym} 1280 3020 0 0 {name=l363 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 3095 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 3000 0 0 {name=xd6_3}
C {lab_pin.sym} 1520 2980 0 0 {name=l366 lab=WN6}
C {lab_pin.sym} 1680 2980 0 0 {name=l367 lab=WL6}
C {lab_pin.sym} 1680 3000 0 0 {name=l368 lab=VDD}
C {lab_pin.sym} 1680 3020 0 0 {name=l369 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 3095 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 3300 0 0 {name=xg7_1}
C {lab_pin.sym} -80 3280 0 0 {name=l372 lab=EN}
C {lab_pin.sym} -80 3300 0 0 {name=l373 lab=PL3}
C {lab_pin.sym} -80 3320 0 0 {name=l374 lab=PH1}
C {lab_pin.sym} 80 3280 0 0 {name=l375 lab=WN7}
C {lab_pin.sym} 80 3300 0 0 {name=l376 lab=VDD}
C {lab_pin.sym} 80 3320 0 0 {name=l377 lab=VSS}
T {2 in parallel to drive 12x} -60 3395 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 3300 0 0 {name=xg7_2}
C {lab_pin.sym} 320 3280 0 0 {name=l380 lab=EN}
C {lab_pin.sym} 320 3300 0 0 {name=l381 lab=PL3}
C {lab_pin.sym} 320 3320 0 0 {name=l382 lab=PH1}
C {lab_pin.sym} 480 3280 0 0 {name=l383 lab=WN7}
C {lab_pin.sym} 480 3300 0 0 {name=l384 lab=VDD}
C {lab_pin.sym} 480 3320 0 0 {name=l385 lab=VSS}
T {2 in parallel to drive 12x} 340 3395 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 3300 0 0 {name=xd7_1}
C {lab_pin.sym} 720 3280 0 0 {name=l388 lab=WN7}
C {lab_pin.sym} 880 3280 0 0 {name=l389 lab=WL7}
C {lab_pin.sym} 880 3300 0 0 {name=l390 lab=VDD}
C {lab_pin.sym} 880 3320 0 0 {name=l391 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 3395 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 3300 0 0 {name=xd7_2}
C {lab_pin.sym} 1120 3280 0 0 {name=l394 lab=WN7}
C {lab_pin.sym} 1280 3280 0 0 {name=l395 lab=WL7}
C {lab_pin.sym} 1280 3300 0 0 {name=l396 lab=VDD}
C {lab_pin.sym} 1280 3320 0 0 {name=l397 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 3395 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 3300 0 0 {name=xd7_3}
C {lab_pin.sym} 1520 3280 0 0 {name=l400 lab=WN7}
C {lab_pin.sym} 1680 3280 0 0 {name=l401 lab=WL7}
C {lab_pin.sym} 1680 3300 0 0 {name=l402 lab=VDD}
C {lab_pin.sym} 1680 3320 0 0 {name=l403 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 3395 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 3600 0 0 {name=xg8_1}
C {lab_pin.sym} -80 3580 0 0 {name=l406 lab=EN}
C {lab_pin.sym} -80 3600 0 0 {name=l407 lab=PL0}
C {lab_pin.sym} -80 3620 0 0 {name=l408 lab=PH2}
C {lab_pin.sym} 80 3580 0 0 {name=l409 lab=WN8}
C {lab_pin.sym} 80 3600 0 0 {name=l410 lab=VDD}
C {lab_pin.sym} 80 3620 0 0 {name=l411 lab=VSS}
T {2 in parallel to drive 12x} -60 3695 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 3600 0 0 {name=xg8_2}
C {lab_pin.sym} 320 3580 0 0 {name=l414 lab=EN}
C {lab_pin.sym} 320 3600 0 0 {name=l415 lab=PL0}
C {lab_pin.sym} 320 3620 0 0 {name=l416 lab=PH2}
C {lab_pin.sym} 480 3580 0 0 {name=l417 lab=WN8}
C {lab_pin.sym} 480 3600 0 0 {name=l418 lab=VDD}
C {lab_pin.sym} 480 3620 0 0 {name=l419 lab=VSS}
T {2 in parallel to drive 12x} 340 3695 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 3600 0 0 {name=xd8_1}
C {lab_pin.sym} 720 3580 0 0 {name=l422 lab=WN8}
C {lab_pin.sym} 880 3580 0 0 {name=l423 lab=WL8}
C {lab_pin.sym} 880 3600 0 0 {name=l424 lab=VDD}
C {lab_pin.sym} 880 3620 0 0 {name=l425 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 3695 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 3600 0 0 {name=xd8_2}
C {lab_pin.sym} 1120 3580 0 0 {name=l428 lab=WN8}
C {lab_pin.sym} 1280 3580 0 0 {name=l429 lab=WL8}
C {lab_pin.sym} 1280 3600 0 0 {name=l430 lab=VDD}
C {lab_pin.sym} 1280 3620 0 0 {name=l431 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 3695 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 3600 0 0 {name=xd8_3}
C {lab_pin.sym} 1520 3580 0 0 {name=l434 lab=WN8}
C {lab_pin.sym} 1680 3580 0 0 {name=l435 lab=WL8}
C {lab_pin.sym} 1680 3600 0 0 {name=l436 lab=VDD}
C {lab_pin.sym} 1680 3620 0 0 {name=l437 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 3695 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 3900 0 0 {name=xg9_1}
C {lab_pin.sym} -80 3880 0 0 {name=l440 lab=EN}
C {lab_pin.sym} -80 3900 0 0 {name=l441 lab=PL1}
C {lab_pin.sym} -80 3920 0 0 {name=l442 lab=PH2}
C {lab_pin.sym} 80 3880 0 0 {name=l443 lab=WN9}
C {lab_pin.sym} 80 3900 0 0 {name=l444 lab=VDD}
C {lab_pin.sym} 80 3920 0 0 {name=l445 lab=VSS}
T {2 in parallel to drive 12x} -60 3995 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 3900 0 0 {name=xg9_2}
C {lab_pin.sym} 320 3880 0 0 {name=l448 lab=EN}
C {lab_pin.sym} 320 3900 0 0 {name=l449 lab=PL1}
C {lab_pin.sym} 320 3920 0 0 {name=l450 lab=PH2}
C {lab_pin.sym} 480 3880 0 0 {name=l451 lab=WN9}
C {lab_pin.sym} 480 3900 0 0 {name=l452 lab=VDD}
C {lab_pin.sym} 480 3920 0 0 {name=l453 lab=VSS}
T {2 in parallel to drive 12x} 340 3995 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 3900 0 0 {name=xd9_1}
C {lab_pin.sym} 720 3880 0 0 {name=l456 lab=WN9}
C {lab_pin.sym} 880 3880 0 0 {name=l457 lab=WL9}
C {lab_pin.sym} 880 3900 0 0 {name=l458 lab=VDD}
C {lab_pin.sym} 880 3920 0 0 {name=l459 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 3995 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 3900 0 0 {name=xd9_2}
C {lab_pin.sym} 1120 3880 0 0 {name=l462 lab=WN9}
C {lab_pin.sym} 1280 3880 0 0 {name=l463 lab=WL9}
C {lab_pin.sym} 1280 3900 0 0 {name=l464 lab=VDD}
C {lab_pin.sym} 1280 3920 0 0 {name=l465 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 3995 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 3900 0 0 {name=xd9_3}
C {lab_pin.sym} 1520 3880 0 0 {name=l468 lab=WN9}
C {lab_pin.sym} 1680 3880 0 0 {name=l469 lab=WL9}
C {lab_pin.sym} 1680 3900 0 0 {name=l470 lab=VDD}
C {lab_pin.sym} 1680 3920 0 0 {name=l471 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 3995 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 4200 0 0 {name=xg10_1}
C {lab_pin.sym} -80 4180 0 0 {name=l474 lab=EN}
C {lab_pin.sym} -80 4200 0 0 {name=l475 lab=PL2}
C {lab_pin.sym} -80 4220 0 0 {name=l476 lab=PH2}
C {lab_pin.sym} 80 4180 0 0 {name=l477 lab=WN10}
C {lab_pin.sym} 80 4200 0 0 {name=l478 lab=VDD}
C {lab_pin.sym} 80 4220 0 0 {name=l479 lab=VSS}
T {2 in parallel to drive 12x} -60 4295 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 4200 0 0 {name=xg10_2}
C {lab_pin.sym} 320 4180 0 0 {name=l482 lab=EN}
C {lab_pin.sym} 320 4200 0 0 {name=l483 lab=PL2}
C {lab_pin.sym} 320 4220 0 0 {name=l484 lab=PH2}
C {lab_pin.sym} 480 4180 0 0 {name=l485 lab=WN10}
C {lab_pin.sym} 480 4200 0 0 {name=l486 lab=VDD}
C {lab_pin.sym} 480 4220 0 0 {name=l487 lab=VSS}
T {2 in parallel to drive 12x} 340 4295 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 4200 0 0 {name=xd10_1}
C {lab_pin.sym} 720 4180 0 0 {name=l490 lab=WN10}
C {lab_pin.sym} 880 4180 0 0 {name=l491 lab=WL10}
C {lab_pin.sym} 880 4200 0 0 {name=l492 lab=VDD}
C {lab_pin.sym} 880 4220 0 0 {name=l493 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 4295 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 4200 0 0 {name=xd10_2}
C {lab_pin.sym} 1120 4180 0 0 {name=l496 lab=WN10}
C {lab_pin.sym} 1280 4180 0 0 {name=l497 lab=WL10}
C {lab_pin.sym} 1280 4200 0 0 {name=l498 lab=VDD}
C {lab_pin.sym} 1280 4220 0 0 {name=l499 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 4295 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 4200 0 0 {name=xd10_3}
C {lab_pin.sym} 1520 4180 0 0 {name=l502 lab=WN10}
C {lab_pin.sym} 1680 4180 0 0 {name=l503 lab=WL10}
C {lab_pin.sym} 1680 4200 0 0 {name=l504 lab=VDD}
C {lab_pin.sym} 1680 4220 0 0 {name=l505 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 4295 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 4500 0 0 {name=xg11_1}
C {lab_pin.sym} -80 4480 0 0 {name=l508 lab=EN}
C {lab_pin.sym} -80 4500 0 0 {name=l509 lab=PL3}
C {lab_pin.sym} -80 4520 0 0 {name=l510 lab=PH2}
C {lab_pin.sym} 80 4480 0 0 {name=l511 lab=WN11}
C {lab_pin.sym} 80 4500 0 0 {name=l512 lab=VDD}
C {lab_pin.sym} 80 4520 0 0 {name=l513 lab=VSS}
T {2 in parallel to drive 12x} -60 4595 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 4500 0 0 {name=xg11_2}
C {lab_pin.sym} 320 4480 0 0 {name=l516 lab=EN}
C {lab_pin.sym} 320 4500 0 0 {name=l517 lab=PL3}
C {lab_pin.sym} 320 4520 0 0 {name=l518 lab=PH2}
C {lab_pin.sym} 480 4480 0 0 {name=l519 lab=WN11}
C {lab_pin.sym} 480 4500 0 0 {name=l520 lab=VDD}
C {lab_pin.sym} 480 4520 0 0 {name=l521 lab=VSS}
T {2 in parallel to drive 12x} 340 4595 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 4500 0 0 {name=xd11_1}
C {lab_pin.sym} 720 4480 0 0 {name=l524 lab=WN11}
C {lab_pin.sym} 880 4480 0 0 {name=l525 lab=WL11}
C {lab_pin.sym} 880 4500 0 0 {name=l526 lab=VDD}
C {lab_pin.sym} 880 4520 0 0 {name=l527 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 4595 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 4500 0 0 {name=xd11_2}
C {lab_pin.sym} 1120 4480 0 0 {name=l530 lab=WN11}
C {lab_pin.sym} 1280 4480 0 0 {name=l531 lab=WL11}
C {lab_pin.sym} 1280 4500 0 0 {name=l532 lab=VDD}
C {lab_pin.sym} 1280 4520 0 0 {name=l533 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 4595 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 4500 0 0 {name=xd11_3}
C {lab_pin.sym} 1520 4480 0 0 {name=l536 lab=WN11}
C {lab_pin.sym} 1680 4480 0 0 {name=l537 lab=WL11}
C {lab_pin.sym} 1680 4500 0 0 {name=l538 lab=VDD}
C {lab_pin.sym} 1680 4520 0 0 {name=l539 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 4595 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 4800 0 0 {name=xg12_1}
C {lab_pin.sym} -80 4780 0 0 {name=l542 lab=EN}
C {lab_pin.sym} -80 4800 0 0 {name=l543 lab=PL0}
C {lab_pin.sym} -80 4820 0 0 {name=l544 lab=PH3}
C {lab_pin.sym} 80 4780 0 0 {name=l545 lab=WN12}
C {lab_pin.sym} 80 4800 0 0 {name=l546 lab=VDD}
C {lab_pin.sym} 80 4820 0 0 {name=l547 lab=VSS}
T {2 in parallel to drive 12x} -60 4895 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 4800 0 0 {name=xg12_2}
C {lab_pin.sym} 320 4780 0 0 {name=l550 lab=EN}
C {lab_pin.sym} 320 4800 0 0 {name=l551 lab=PL0}
C {lab_pin.sym} 320 4820 0 0 {name=l552 lab=PH3}
C {lab_pin.sym} 480 4780 0 0 {name=l553 lab=WN12}
C {lab_pin.sym} 480 4800 0 0 {name=l554 lab=VDD}
C {lab_pin.sym} 480 4820 0 0 {name=l555 lab=VSS}
T {2 in parallel to drive 12x} 340 4895 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 4800 0 0 {name=xd12_1}
C {lab_pin.sym} 720 4780 0 0 {name=l558 lab=WN12}
C {lab_pin.sym} 880 4780 0 0 {name=l559 lab=WL12}
C {lab_pin.sym} 880 4800 0 0 {name=l560 lab=VDD}
C {lab_pin.sym} 880 4820 0 0 {name=l561 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 4895 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 4800 0 0 {name=xd12_2}
C {lab_pin.sym} 1120 4780 0 0 {name=l564 lab=WN12}
C {lab_pin.sym} 1280 4780 0 0 {name=l565 lab=WL12}
C {lab_pin.sym} 1280 4800 0 0 {name=l566 lab=VDD}
C {lab_pin.sym} 1280 4820 0 0 {name=l567 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 4895 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 4800 0 0 {name=xd12_3}
C {lab_pin.sym} 1520 4780 0 0 {name=l570 lab=WN12}
C {lab_pin.sym} 1680 4780 0 0 {name=l571 lab=WL12}
C {lab_pin.sym} 1680 4800 0 0 {name=l572 lab=VDD}
C {lab_pin.sym} 1680 4820 0 0 {name=l573 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 4895 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 5100 0 0 {name=xg13_1}
C {lab_pin.sym} -80 5080 0 0 {name=l576 lab=EN}
C {lab_pin.sym} -80 5100 0 0 {name=l577 lab=PL1}
C {lab_pin.sym} -80 5120 0 0 {name=l578 lab=PH3}
C {lab_pin.sym} 80 5080 0 0 {name=l579 lab=WN13}
C {lab_pin.sym} 80 5100 0 0 {name=l580 lab=VDD}
C {lab_pin.sym} 80 5120 0 0 {name=l581 lab=VSS}
T {2 in parallel to drive 12x} -60 5195 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 5100 0 0 {name=xg13_2}
C {lab_pin.sym} 320 5080 0 0 {name=l584 lab=EN}
C {lab_pin.sym} 320 5100 0 0 {name=l585 lab=PL1}
C {lab_pin.sym} 320 5120 0 0 {name=l586 lab=PH3}
C {lab_pin.sym} 480 5080 0 0 {name=l587 lab=WN13}
C {lab_pin.sym} 480 5100 0 0 {name=l588 lab=VDD}
C {lab_pin.sym} 480 5120 0 0 {name=l589 lab=VSS}
T {2 in parallel to drive 12x} 340 5195 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 5100 0 0 {name=xd13_1}
C {lab_pin.sym} 720 5080 0 0 {name=l592 lab=WN13}
C {lab_pin.sym} 880 5080 0 0 {name=l593 lab=WL13}
C {lab_pin.sym} 880 5100 0 0 {name=l594 lab=VDD}
C {lab_pin.sym} 880 5120 0 0 {name=l595 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 5195 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 5100 0 0 {name=xd13_2}
C {lab_pin.sym} 1120 5080 0 0 {name=l598 lab=WN13}
C {lab_pin.sym} 1280 5080 0 0 {name=l599 lab=WL13}
C {lab_pin.sym} 1280 5100 0 0 {name=l600 lab=VDD}
C {lab_pin.sym} 1280 5120 0 0 {name=l601 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 5195 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 5100 0 0 {name=xd13_3}
C {lab_pin.sym} 1520 5080 0 0 {name=l604 lab=WN13}
C {lab_pin.sym} 1680 5080 0 0 {name=l605 lab=WL13}
C {lab_pin.sym} 1680 5100 0 0 {name=l606 lab=VDD}
C {lab_pin.sym} 1680 5120 0 0 {name=l607 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 5195 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 5400 0 0 {name=xg14_1}
C {lab_pin.sym} -80 5380 0 0 {name=l610 lab=EN}
C {lab_pin.sym} -80 5400 0 0 {name=l611 lab=PL2}
C {lab_pin.sym} -80 5420 0 0 {name=l612 lab=PH3}
C {lab_pin.sym} 80 5380 0 0 {name=l613 lab=WN14}
C {lab_pin.sym} 80 5400 0 0 {name=l614 lab=VDD}
C {lab_pin.sym} 80 5420 0 0 {name=l615 lab=VSS}
T {2 in parallel to drive 12x} -60 5495 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 5400 0 0 {name=xg14_2}
C {lab_pin.sym} 320 5380 0 0 {name=l618 lab=EN}
C {lab_pin.sym} 320 5400 0 0 {name=l619 lab=PL2}
C {lab_pin.sym} 320 5420 0 0 {name=l620 lab=PH3}
C {lab_pin.sym} 480 5380 0 0 {name=l621 lab=WN14}
C {lab_pin.sym} 480 5400 0 0 {name=l622 lab=VDD}
C {lab_pin.sym} 480 5420 0 0 {name=l623 lab=VSS}
T {2 in parallel to drive 12x} 340 5495 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 5400 0 0 {name=xd14_1}
C {lab_pin.sym} 720 5380 0 0 {name=l626 lab=WN14}
C {lab_pin.sym} 880 5380 0 0 {name=l627 lab=WL14}
C {lab_pin.sym} 880 5400 0 0 {name=l628 lab=VDD}
C {lab_pin.sym} 880 5420 0 0 {name=l629 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 5495 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 5400 0 0 {name=xd14_2}
C {lab_pin.sym} 1120 5380 0 0 {name=l632 lab=WN14}
C {lab_pin.sym} 1280 5380 0 0 {name=l633 lab=WL14}
C {lab_pin.sym} 1280 5400 0 0 {name=l634 lab=VDD}
C {lab_pin.sym} 1280 5420 0 0 {name=l635 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 5495 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 5400 0 0 {name=xd14_3}
C {lab_pin.sym} 1520 5380 0 0 {name=l638 lab=WN14}
C {lab_pin.sym} 1680 5380 0 0 {name=l639 lab=WL14}
C {lab_pin.sym} 1680 5400 0 0 {name=l640 lab=VDD}
C {lab_pin.sym} 1680 5420 0 0 {name=l641 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 5495 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 0 5700 0 0 {name=xg15_1}
C {lab_pin.sym} -80 5680 0 0 {name=l644 lab=EN}
C {lab_pin.sym} -80 5700 0 0 {name=l645 lab=PL3}
C {lab_pin.sym} -80 5720 0 0 {name=l646 lab=PH3}
C {lab_pin.sym} 80 5680 0 0 {name=l647 lab=WN15}
C {lab_pin.sym} 80 5700 0 0 {name=l648 lab=VDD}
C {lab_pin.sym} 80 5720 0 0 {name=l649 lab=VSS}
T {2 in parallel to drive 12x} -60 5795 0 0 0.2 0.2 {}
C {tcam_nand3.sym} 400 5700 0 0 {name=xg15_2}
C {lab_pin.sym} 320 5680 0 0 {name=l652 lab=EN}
C {lab_pin.sym} 320 5700 0 0 {name=l653 lab=PL3}
C {lab_pin.sym} 320 5720 0 0 {name=l654 lab=PH3}
C {lab_pin.sym} 480 5680 0 0 {name=l655 lab=WN15}
C {lab_pin.sym} 480 5700 0 0 {name=l656 lab=VDD}
C {lab_pin.sym} 480 5720 0 0 {name=l657 lab=VSS}
T {2 in parallel to drive 12x} 340 5795 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 5700 0 0 {name=xd15_1}
C {lab_pin.sym} 720 5680 0 0 {name=l660 lab=WN15}
C {lab_pin.sym} 880 5680 0 0 {name=l661 lab=WL15}
C {lab_pin.sym} 880 5700 0 0 {name=l662 lab=VDD}
C {lab_pin.sym} 880 5720 0 0 {name=l663 lab=VSS}
T {12x total for 60 fF in 200 ps} 740 5795 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 5700 0 0 {name=xd15_2}
C {lab_pin.sym} 1120 5680 0 0 {name=l666 lab=WN15}
C {lab_pin.sym} 1280 5680 0 0 {name=l667 lab=WL15}
C {lab_pin.sym} 1280 5700 0 0 {name=l668 lab=VDD}
C {lab_pin.sym} 1280 5720 0 0 {name=l669 lab=VSS}
T {12x total for 60 fF in 200 ps} 1140 5795 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 5700 0 0 {name=xd15_3}
C {lab_pin.sym} 1520 5680 0 0 {name=l672 lab=WN15}
C {lab_pin.sym} 1680 5680 0 0 {name=l673 lab=WL15}
C {lab_pin.sym} 1680 5700 0 0 {name=l674 lab=VDD}
C {lab_pin.sym} 1680 5720 0 0 {name=l675 lab=VSS}
T {12x total for 60 fF in 200 ps} 1540 5795 0 0 0.2 0.2 {}
