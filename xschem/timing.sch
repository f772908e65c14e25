v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
timing.sch  Search, write and ready sequencing
============================================================} 0 -600 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 20 0 0 {name=p2 lab=SE}
C {ipin.sym} -600 40 0 0 {name=p3 lab=WE}
C {ipin.sym} -600 60 0 0 {name=p4 lab=BIAS_EN}
C {ipin.sym} -600 80 0 0 {name=p5 lab=TRIP}
C {ipin.sym} -600 100 0 0 {name=p6 lab=SFAR}
C {opin.sym} -600 120 0 0 {name=p7 lab=EVAL}
C {opin.sym} -600 140 0 0 {name=p8 lab=SRCH}
C {opin.sym} -600 160 0 0 {name=p9 lab=SENSE}
C {opin.sym} -600 180 0 0 {name=p10 lab=MLRST}
C {opin.sym} -600 200 0 0 {name=p11 lab=WLEN}
C {opin.sym} -600 220 0 0 {name=p12 lab=OLE}
C {opin.sym} -600 240 0 0 {name=p13 lab=MCLR}
C {opin.sym} -600 260 0 0 {name=p14 lab=READY}
C {iopin.sym} -600 280 0 0 {name=p15 lab=VDD}
C {opin.sym} -600 320 0 0 {name=p17 lab=WCLK}
C {iopin.sym} -600 300 0 0 {name=p16 lab=VSS}
T {clock buffers} -100 -120 0 0 0.3 0.3 {}
C {tcam_inv.sym} 0 0 0 0 {name=xckn}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 80 -20 0 0 {name=l2 lab=CLKN}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 80 20 0 0 {name=l4 lab=VSS}
C {tcam_inv.sym} 0 200 0 0 {name=xckd}
C {lab_pin.sym} -80 180 0 0 {name=l5 lab=CLKN}
C {lab_pin.sym} 80 180 0 0 {name=l6 lab=CLKD}
C {lab_pin.sym} 80 200 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 80 220 0 0 {name=l8 lab=VSS}
T {search request flop} 500 -120 0 0 0.3 0.3 {}
C {tcam_inv.sym} 600 0 0 0 {name=xwen}
C {lab_pin.sym} 520 -20 0 0 {name=l9 lab=WE}
C {lab_pin.sym} 680 -20 0 0 {name=l10 lab=WEN}
C {lab_pin.sym} 680 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 680 20 0 0 {name=l12 lab=VSS}
C {tcam_nand3.sym} 600 200 0 0 {name=xreqn}
C {lab_pin.sym} 520 180 0 0 {name=l13 lab=SE}
C {lab_pin.sym} 520 200 0 0 {name=l14 lab=WEN}
C {lab_pin.sym} 520 220 0 0 {name=l15 lab=READYI}
C {lab_pin.sym} 680 180 0 0 {name=l16 lab=REQN}
C {lab_pin.sym} 680 200 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 680 220 0 0 {name=l18 lab=VSS}
C {tcam_inv.sym} 600 400 0 0 {name=xreq}
C {lab_pin.sym} 520 380 0 0 {name=l19 lab=REQN}
C {lab_pin.sym} 680 380 0 0 {name=l20 lab=REQ}
C {lab_pin.sym} 680 400 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 680 420 0 0 {name=l22 lab=VSS}
C {tcam_dff.sym} 600 600 0 0 {name=xfs}
C {lab_pin.sym} 520 570 0 0 {name=l23 lab=REQ}
C {lab_pin.sym} 520 590 0 0 {name=l24 lab=CLK}
C {lab_pin.sym} 520 610 0 0 {name=l25 lab=FSRN}
C {lab_pin.sym} 680 570 0 0 {name=l26 lab=GO}
C {lab_pin.sym} 680 590 0 0 {name=l27 lab=GON}
C {lab_pin.sym} 680 610 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 680 630 0 0 {name=l29 lab=VSS}
C {tcam_nand3.sym} 600 800 0 0 {name=xfsc}
C {lab_pin.sym} 520 780 0 0 {name=l30 lab=BIAS_EN}
C {lab_pin.sym} 520 800 0 0 {name=l31 lab=BSN}
C {lab_pin.sym} 520 820 0 0 {name=l32 lab=SDN}
C {lab_pin.sym} 680 780 0 0 {name=l33 lab=FSCLR}
C {lab_pin.sym} 680 800 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 680 820 0 0 {name=l35 lab=VSS}
C {tcam_inv.sym} 600 1000 0 0 {name=xfsr}
C {lab_pin.sym} 520 980 0 0 {name=l36 lab=FSCLR}
C {lab_pin.sym} 680 980 0 0 {name=l37 lab=FSRN}
C {lab_pin.sym} 680 1000 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 680 1020 0 0 {name=l39 lab=VSS}
T {Cleared by BIAS_EN, the backstop or SENSE-done,
so GO is always low again before the next rising edge.} 500 1140 0 0 0.2 0.2 {}
T {search enable latch} 4100 -120 0 0 0.3 0.3 {}
C {tcam_nand2.sym} 4200 0 0 0 {name=xens}
C {lab_pin.sym} 4120 -20 0 0 {name=l40 lab=REQ}
C {lab_pin.sym} 4120 0 0 0 {name=l41 lab=CLKN}
C {lab_pin.sym} 4280 -20 0 0 {name=l42 lab=ENS}
C {lab_pin.sym} 4280 0 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 4280 20 0 0 {name=l44 lab=VSS}
C {tcam_nand2.sym} 4200 200 0 0 {name=xenr}
C {lab_pin.sym} 4120 180 0 0 {name=l45 lab=REQN}
C {lab_pin.sym} 4120 200 0 0 {name=l46 lab=CLKN}
C {lab_pin.sym} 4280 180 0 0 {name=l47 lab=ENR}
C {lab_pin.sym} 4280 200 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 4280 220 0 0 {name=l49 lab=VSS}
C {tcam_nand2.sym} 4200 400 0 0 {name=xenl}
C {lab_pin.sym} 4120 380 0 0 {name=l50 lab=ENS}
C {lab_pin.sym} 4120 400 0 0 {name=l51 lab=ENLB}
C {lab_pin.sym} 4280 380 0 0 {name=l52 lab=ENL}
C {lab_pin.sym} 4280 400 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 4280 420 0 0 {name=l54 lab=VSS}
C {tcam_nand3.sym} 4200 600 0 0 {name=xenlb}
C {lab_pin.sym} 4120 580 0 0 {name=l55 lab=ENR}
C {lab_pin.sym} 4120 600 0 0 {name=l56 lab=ENL}
C {lab_pin.sym} 4120 620 0 0 {name=l57 lab=BIAS_EN}
C {lab_pin.sym} 4280 580 0 0 {name=l58 lab=ENLB}
C {lab_pin.sym} 4280 600 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 4280 620 0 0 {name=l60 lab=VSS}
T {Transparent while CLK is low, so EVAL waits only for
the CLK edge and not for the request flop.} 4100 740 0 0 0.2 0.2 {}
T {tripped this cycle} 4700 -120 0 0 0.3 0.3 {}
C {tcam_nand2.sym} 4800 0 0 0 {name=xtrq}
C {lab_pin.sym} 4720 -20 0 0 {name=l61 lab=TSN}
C {lab_pin.sym} 4720 0 0 0 {name=l62 lab=TRQB}
C {lab_pin.sym} 4880 -20 0 0 {name=l63 lab=TRQ}
C {lab_pin.sym} 4880 0 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 4880 20 0 0 {name=l65 lab=VSS}
C {tcam_nand2.sym} 4800 200 0 0 {name=xtrqb}
C {lab_pin.sym} 4720 180 0 0 {name=l66 lab=CLKD}
C {lab_pin.sym} 4720 200 0 0 {name=l67 lab=TRQ}
C {lab_pin.sym} 4880 180 0 0 {name=l68 lab=TRQB}
C {lab_pin.sym} 4880 200 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 4880 220 0 0 {name=l70 lab=VSS}
T {Holds EVAL off for the rest of the high phase
once the trip has come and the search has ended.} 4700 340 0 0 0.2 0.2 {}
T {trip latch} 1100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MTSPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -430 0 0 {name=l1001 lab=VDD}
C {lab_pin.sym} 1180 -400 2 0 {name=l1002 lab=TRIP}
C {lab_pin.sym} 1220 -370 0 0 {name=l1003 lab=TSN}
C {lab_pin.sym} 1220 -400 0 0 {name=l1004 lab=VDD}
T {MTSPA 0.6/0.13: trip NAND, light load on TRIP} 1290 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MTSPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -430 0 0 {name=l1005 lab=VDD}
C {lab_pin.sym} 1480 -400 2 0 {name=l1006 lab=GO}
C {lab_pin.sym} 1520 -370 0 0 {name=l1007 lab=TSN}
C {lab_pin.sym} 1520 -400 0 0 {name=l1008 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MTSNA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -230 0 0 {name=l1009 lab=TSN}
C {lab_pin.sym} 1180 -200 2 0 {name=l1010 lab=TRIP}
C {lab_pin.sym} 1220 -170 0 0 {name=l1011 lab=NTS}
C {lab_pin.sym} 1220 -200 0 0 {name=l1012 lab=VSS}
T {MTSNA 1.2/0.13: sets the trip latch} 1290 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MTSNB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 0 {name=l1013 lab=NTS}
C {lab_pin.sym} 1180 0 2 0 {name=l1014 lab=GO}
C {lab_pin.sym} 1220 30 0 0 {name=l1015 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l1016 lab=VSS}
T {MTSNB 1.2/0.13: stack partner} 1290 -10 0 0 0.2 0.2 {}
C {tcam_nand2.sym} 1200 200 0 0 {name=xtl}
C {lab_pin.sym} 1120 180 0 0 {name=l76 lab=TSN}
C {lab_pin.sym} 1120 200 0 0 {name=l77 lab=TLN}
C {lab_pin.sym} 1280 180 0 0 {name=l78 lab=TL}
C {lab_pin.sym} 1280 200 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1280 220 0 0 {name=l80 lab=VSS}
C {tcam_nand2.sym} 1200 400 0 0 {name=xtln}
C {lab_pin.sym} 1120 380 0 0 {name=l81 lab=GO}
C {lab_pin.sym} 1120 400 0 0 {name=l82 lab=TL}
C {lab_pin.sym} 1280 380 0 0 {name=l83 lab=TLN}
C {lab_pin.sym} 1280 400 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1280 420 0 0 {name=l85 lab=VSS}
T {Reset wins: TL stays low while GO is low,
so a late or stale TRIP is ignored.} 1100 740 0 0 0.2 0.2 {}
T {backstop and match clear} 1700 -120 0 0 0.3 0.3 {}
C {tcam_lean_reset_dff.sym} 1800 0 0 0 {name=xfb}
C {lab_pin.sym} 1720 -30 0 0 {name=l86 lab=TLD}
C {lab_pin.sym} 1720 -10 0 0 {name=l87 lab=CLKN}
C {lab_pin.sym} 1720 10 0 0 {name=l88 lab=GOS1}
C {lab_pin.sym} 1880 -30 0 0 {name=l89 lab=BS}
C {lab_pin.sym} 1880 -10 0 0 {name=l90 lab=BSN}
C {lab_pin.sym} 1880 10 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1880 30 0 0 {name=l92 lab=VSS}
C {tcam_nand3.sym} 1800 200 0 0 {name=xmiss}
C {lab_pin.sym} 1720 180 0 0 {name=l93 lab=BSN}
C {lab_pin.sym} 1720 200 0 0 {name=l94 lab=BIAS_EN}
C {lab_pin.sym} 1720 220 0 0 {name=l95 lab=MISSN}
C {lab_pin.sym} 1880 180 0 0 {name=l96 lab=MISS}
C {lab_pin.sym} 1880 200 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1880 220 0 0 {name=l98 lab=VSS}
C {tcam_nand2.sym} 1800 400 0 0 {name=xmissn}
C {lab_pin.sym} 1720 380 0 0 {name=l99 lab=GON}
C {lab_pin.sym} 1720 400 0 0 {name=l100 lab=MISS}
C {lab_pin.sym} 1880 380 0 0 {name=l101 lab=MISSN}
C {lab_pin.sym} 1880 400 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1880 420 0 0 {name=l103 lab=VSS}
C {tcam_nand2.sym} 1800 600 0 0 {name=xmclr}
C {lab_pin.sym} 1720 580 0 0 {name=l104 lab=READYI}
C {lab_pin.sym} 1720 600 0 0 {name=l105 lab=MISSN}
C {lab_pin.sym} 1880 580 0 0 {name=l106 lab=MCLRX}
C {lab_pin.sym} 1880 600 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1880 620 0 0 {name=l108 lab=VSS}
C {tcam_inv4.sym} 1800 800 0 0 {name=xmclr1}
C {lab_pin.sym} 1720 780 0 0 {name=l109 lab=MCLRX}
C {lab_pin.sym} 1880 780 0 0 {name=l110 lab=MCLRN}
C {lab_pin.sym} 1880 800 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1880 820 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MMCP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.700p ad=1.700p ps=10.68u pd=10.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 970 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1780 1000 0 0 {name=l114 lab=MCLRN}
C {lab_pin.sym} 1820 1030 0 0 {name=l115 lab=MCLR}
C {lab_pin.sym} 1820 1000 0 0 {name=l116 lab=VDD}
T {40 fF, edge under 150 ps at slow} 1860 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=MMCN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.850p ad=0.850p ps=5.68u pd=5.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 970 0 0 {name=l117 lab=MCLR}
C {lab_pin.sym} 2180 1000 0 0 {name=l118 lab=MCLRN}
C {lab_pin.sym} 2220 1030 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2220 1000 0 0 {name=l120 lab=VSS}
T {half of p, balanced edges} 2260 990 0 0 0.2 0.2 {}
T {BS clears GO, then GO resets the backstop flop through two
extra stages so that MISS has latched before BSN returns high.} 1700 1140 0 0 0.2 0.2 {}
T {SENSE-done delay} 2300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MD1P l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -30 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l122 lab=SFAR}
C {lab_pin.sym} 2420 30 0 0 {name=l123 lab=SD1}
C {lab_pin.sym} 2420 0 0 0 {name=l124 lab=VDD}
T {0.6 um channel, holds OLE open for the output latches} 2460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MD1N l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -30 0 0 {name=l125 lab=SD1}
C {lab_pin.sym} 2780 0 0 0 {name=l126 lab=SFAR}
C {lab_pin.sym} 2820 30 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l128 lab=VSS}
T {0.6 um channel, holds OLE open for the output latches} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MD2P l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 170 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 2380 200 0 0 {name=l130 lab=SD1}
C {lab_pin.sym} 2420 230 0 0 {name=l131 lab=SD2}
C {lab_pin.sym} 2420 200 0 0 {name=l132 lab=VDD}
T {0.6 um channel, holds OLE open for the output latches} 2460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MD2N l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 170 0 0 {name=l133 lab=SD2}
C {lab_pin.sym} 2780 200 0 0 {name=l134 lab=SD1}
C {lab_pin.sym} 2820 230 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l136 lab=VSS}
T {0.6 um channel, holds OLE open for the output latches} 2860 190 0 0 0.2 0.2 {}
C {tcam_inv.sym} 2400 400 0 0 {name=xsdn}
C {lab_pin.sym} 2320 380 0 0 {name=l137 lab=SD2}
C {lab_pin.sym} 2480 380 0 0 {name=l138 lab=SDN}
C {lab_pin.sym} 2480 400 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 2480 420 0 0 {name=l140 lab=VSS}
T {write flop and decoder replica} 2900 -120 0 0 0.3 0.3 {}
C {tcam_lean_inv.sym} 3000 0 0 0 {name=xsen}
C {lab_pin.sym} 2920 -20 0 0 {name=l141 lab=SE}
C {lab_pin.sym} 3080 -20 0 0 {name=l142 lab=SEN}
C {lab_pin.sym} 3080 0 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 3080 20 0 0 {name=l144 lab=VSS}
C {tcam_nand3.sym} 3000 200 0 0 {name=xwrn}
C {lab_pin.sym} 2920 180 0 0 {name=l145 lab=WE}
C {lab_pin.sym} 2920 200 0 0 {name=l146 lab=SEN}
C {lab_pin.sym} 2920 220 0 0 {name=l147 lab=BIAS_EN}
C {lab_pin.sym} 3080 180 0 0 {name=l148 lab=WREQN}
C {lab_pin.sym} 3080 200 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 3080 220 0 0 {name=l150 lab=VSS}
C {tcam_lean_inv.sym} 3000 400 0 0 {name=xwr}
C {lab_pin.sym} 2920 380 0 0 {name=l151 lab=WREQN}
C {lab_pin.sym} 3080 380 0 0 {name=l152 lab=WREQ}
C {lab_pin.sym} 3080 400 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 3080 420 0 0 {name=l154 lab=VSS}
C {tcam_lean_reset_dff.sym} 3000 600 0 0 {name=xfw}
C {lab_pin.sym} 2920 570 0 0 {name=l155 lab=WREQ}
C {lab_pin.sym} 2920 590 0 0 {name=l156 lab=CLK}
C {lab_pin.sym} 2920 610 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 3080 570 0 0 {name=l158 lab=WQ}
C {lab_pin.sym} 3080 590 0 0 {name=l159 lab=WQN}
C {lab_pin.sym} 3080 610 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 3080 630 0 0 {name=l161 lab=VSS}
T {No reset: BIAS_EN falling after the edge must not cut
an accepted write; WLEN ends at the falling CLK edge.} 2900 740 0 0 0.2 0.2 {}
C {tcam_lean_reset_dff.sym} 3000 1000 0 0 {name=xfr}
C {lab_pin.sym} 2920 970 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 2920 990 0 0 {name=l163 lab=CLKD}
C {lab_pin.sym} 2920 1010 0 0 {name=l164 lab=CLK}
C {lab_pin.sym} 3080 970 0 0 {name=l165 lab=RQ}
C {lab_pin.sym} 3080 990 0 0 {name=l166 lab=RQN}
C {lab_pin.sym} 3080 1010 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 3080 1030 0 0 {name=l168 lab=VSS}
T {Replica of the address flop, reset while CLK is low;
its clock lags the reset release by two stages.} 2900 1140 0 0 0.2 0.2 {}
C {tcam_nand2.sym} 3000 1400 0 0 {name=xdec1}
C {lab_pin.sym} 2920 1380 0 0 {name=l169 lab=RQ}
C {lab_pin.sym} 2920 1400 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 3080 1380 0 0 {name=l171 lab=DEC1}
C {lab_pin.sym} 3080 1400 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 3080 1420 0 0 {name=l173 lab=VSS}
C {tcam_nor2.sym} 3000 1600 0 0 {name=xdec2}
C {lab_pin.sym} 2920 1580 0 0 {name=l174 lab=DEC1}
C {lab_pin.sym} 2920 1600 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 3080 1580 0 0 {name=l176 lab=DEC2}
C {lab_pin.sym} 3080 1600 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 3080 1620 0 0 {name=l178 lab=VSS}
C {tcam_nand3.sym} 3000 1800 0 0 {name=xwln}
C {lab_pin.sym} 2920 1780 0 0 {name=l179 lab=WQ}
C {lab_pin.sym} 2920 1800 0 0 {name=l180 lab=CLKD}
C {lab_pin.sym} 2920 1820 0 0 {name=l181 lab=DEC2}
C {lab_pin.sym} 3080 1780 0 0 {name=l182 lab=WLENN}
C {lab_pin.sym} 3080 1800 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 3080 1820 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2000 0 0 {name=MWLP l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 1970 0 0 {name=l2001 lab=VDD}
C {lab_pin.sym} 3020 2030 0 0 {name=l2002 lab=WLEN}
C {lab_pin.sym} 2980 2000 0 0 {name=l2003 lab=WLENN}
C {lab_pin.sym} 3020 2000 0 0 {name=l2004 lab=VDD}
T {MWLP 1.2/0.2: rise lags the decoder, a quarter of the leakage} 3090 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 2000 0 0 {name=MWLN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 1970 0 0 {name=l2005 lab=WLEN}
C {lab_pin.sym} 3420 2030 0 0 {name=l2006 lab=VSS}
C {lab_pin.sym} 3380 2000 0 0 {name=l2007 lab=WLENN}
C {lab_pin.sym} 3420 2000 0 0 {name=l2008 lab=VSS}
T {MWLN 1.2/0.13: closes the word line at the CLK fall} 3490 1990 0 0 0.2 0.2 {}
T {ready counter} 3500 -120 0 0 0.3 0.3 {}
C {tcam_nor2.sym} 3600 0 0 0 {name=xc0d}
C {lab_pin.sym} 3520 -20 0 0 {name=l189 lab=Q0}
C {lab_pin.sym} 3520 0 0 0 {name=l190 lab=READYI}
C {lab_pin.sym} 3680 -20 0 0 {name=l191 lab=C0D}
C {lab_pin.sym} 3680 0 0 0 {name=l192 lab=VDD}
C {lab_pin.sym} 3680 20 0 0 {name=l193 lab=VSS}
C {tcam_lean_reset_dff.sym} 3600 200 0 0 {name=xc0}
C {lab_pin.sym} 3520 170 0 0 {name=l194 lab=C0D}
C {lab_pin.sym} 3520 190 0 0 {name=l195 lab=CLKD}
C {lab_pin.sym} 3520 210 0 0 {name=l196 lab=BIAS_EN}
C {lab_pin.sym} 3680 170 0 0 {name=l197 lab=Q0}
C {lab_pin.sym} 3680 190 0 0 {name=l198 lab=QN0}
C {lab_pin.sym} 3680 210 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 3680 230 0 0 {name=l200 lab=VSS}
C {tcam_lean_reset_dff.sym} 3600 400 0 0 {name=xc1}
C {lab_pin.sym} 3520 370 0 0 {name=l201 lab=QN1}
C {lab_pin.sym} 3520 390 0 0 {name=l202 lab=QN0}
C {lab_pin.sym} 3520 410 0 0 {name=l203 lab=BIAS_EN}
C {lab_pin.sym} 3680 370 0 0 {name=l204 lab=Q1}
C {lab_pin.sym} 3680 390 0 0 {name=l205 lab=QN1}
C {lab_pin.sym} 3680 410 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 3680 430 0 0 {name=l207 lab=VSS}
C {tcam_lean_reset_dff.sym} 3600 600 0 0 {name=xc2}
C {lab_pin.sym} 3520 570 0 0 {name=l208 lab=QN2}
C {lab_pin.sym} 3520 590 0 0 {name=l209 lab=QN1}
C {lab_pin.sym} 3520 610 0 0 {name=l210 lab=BIAS_EN}
C {lab_pin.sym} 3680 570 0 0 {name=l211 lab=Q2}
C {lab_pin.sym} 3680 590 0 0 {name=l212 lab=QN2}
C {lab_pin.sym} 3680 610 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 3680 630 0 0 {name=l214 lab=VSS}
C {tcam_lean_reset_dff.sym} 3600 800 0 0 {name=xc3}
C {lab_pin.sym} 3520 770 0 0 {name=l215 lab=QN3}
C {lab_pin.sym} 3520 790 0 0 {name=l216 lab=QN2}
C {lab_pin.sym} 3520 810 0 0 {name=l217 lab=BIAS_EN}
C {lab_pin.sym} 3680 770 0 0 {name=l218 lab=Q3}
C {lab_pin.sym} 3680 790 0 0 {name=l219 lab=QN3}
C {lab_pin.sym} 3680 810 0 0 {name=l220 lab=VDD}
C {lab_pin.sym} 3680 830 0 0 {name=l221 lab=VSS}
C {tcam_lean_reset_dff.sym} 3600 1000 0 0 {name=xcr}
C {lab_pin.sym} 3520 970 0 0 {name=l222 lab=VDD}
C {lab_pin.sym} 3520 990 0 0 {name=l223 lab=QN3}
C {lab_pin.sym} 3520 1010 0 0 {name=l224 lab=BIAS_EN}
C {lab_pin.sym} 3680 970 0 0 {name=l225 lab=READYI}
C {lab_pin.sym} 3680 990 0 0 {name=l226 lab=READYN}
C {lab_pin.sym} 3680 1010 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 3680 1030 0 0 {name=l228 lab=VSS}
C {tcam_lean_inv.sym} 3600 1200 0 0 {name=xrdy}
C {lab_pin.sym} 3520 1180 0 0 {name=l229 lab=READYN}
C {lab_pin.sym} 3680 1180 0 0 {name=l230 lab=READY}
C {lab_pin.sym} 3680 1200 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 3680 1220 0 0 {name=l232 lab=VSS}
T {Bit 3 falls on the 16th edge and sets READY;
then bit 0 holds and the count stops.} 3500 1340 0 0 0.2 0.2 {}
T {EVAL} -100 1480 0 0 0.3 0.3 {}
C {tcam_nand3.sym} 0 1600 0 0 {name=xevn}
C {lab_pin.sym} -80 1580 0 0 {name=l233 lab=CLK}
C {lab_pin.sym} -80 1600 0 0 {name=l234 lab=ENL}
C {lab_pin.sym} -80 1620 0 0 {name=l235 lab=TRQB}
C {lab_pin.sym} 80 1580 0 0 {name=l236 lab=EVALN}
C {lab_pin.sym} 80 1600 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 80 1620 0 0 {name=l238 lab=VSS}
C {tcam_inv4.sym} 600 1600 0 0 {name=xev1}
C {lab_pin.sym} 520 1580 0 0 {name=l239 lab=EVALN}
C {lab_pin.sym} 680 1580 0 0 {name=l240 lab=EVALP}
C {lab_pin.sym} 680 1600 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 680 1620 0 0 {name=l242 lab=VSS}
C {tcam_inv4.sym} 1200 1500 0 0 {name=xev2a}
C {lab_pin.sym} 1120 1480 0 0 {name=l243 lab=EVALP}
C {lab_pin.sym} 1280 1480 0 0 {name=l244 lab=EVALD}
C {lab_pin.sym} 1280 1500 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1280 1520 0 0 {name=l246 lab=VSS}
C {tcam_inv4.sym} 1200 1700 0 0 {name=xev2b}
C {lab_pin.sym} 1120 1680 0 0 {name=l247 lab=EVALP}
C {lab_pin.sym} 1280 1680 0 0 {name=l248 lab=EVALD}
C {lab_pin.sym} 1280 1700 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1280 1720 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MEVP l=0.13u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.760p ad=4.760p ps=28.68u pd=28.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1570 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 1780 1600 0 0 {name=l252 lab=EVALD}
C {lab_pin.sym} 1820 1630 0 0 {name=l253 lab=EVAL}
C {lab_pin.sym} 1820 1600 0 0 {name=l254 lab=VDD}
T {125 fF, edge under 150 ps at slow} 1860 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1600 0 0 {name=MEVN l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.380p ad=2.380p ps=14.68u pd=14.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1570 0 0 {name=l255 lab=EVAL}
C {lab_pin.sym} 2180 1600 0 0 {name=l256 lab=EVALD}
C {lab_pin.sym} 2220 1630 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 2220 1600 0 0 {name=l258 lab=VSS}
T {half of p, balanced edges} 2260 1590 0 0 0.2 0.2 {}
T {SRCH} -100 1880 0 0 0.3 0.3 {}
C {tcam_nand2.sym} 0 2000 0 0 {name=xsrx}
C {lab_pin.sym} -80 1980 0 0 {name=l259 lab=GON}
C {lab_pin.sym} -80 2000 0 0 {name=l260 lab=EVALN}
C {lab_pin.sym} 80 1980 0 0 {name=l261 lab=SRCHX}
C {lab_pin.sym} 80 2000 0 0 {name=l262 lab=VDD}
C {lab_pin.sym} 80 2020 0 0 {name=l263 lab=VSS}
C {tcam_inv4.sym} 600 2000 0 0 {name=xsr2}
C {lab_pin.sym} 520 1980 0 0 {name=l264 lab=SRCHX}
C {lab_pin.sym} 680 1980 0 0 {name=l265 lab=GOS2}
C {lab_pin.sym} 680 2000 0 0 {name=l266 lab=VDD}
C {lab_pin.sym} 680 2020 0 0 {name=l267 lab=VSS}
C {tcam_inv.sym} 1200 2000 0 0 {name=xsr1}
C {lab_pin.sym} 1120 1980 0 0 {name=l268 lab=GON}
C {lab_pin.sym} 1280 1980 0 0 {name=l269 lab=GOS1}
C {lab_pin.sym} 1280 2000 0 0 {name=l270 lab=VDD}
C {lab_pin.sym} 1280 2020 0 0 {name=l271 lab=VSS}
T {SRCH and MLRST follow EVAL at the edge, then GO
holds them until SENSE-done or the backstop.} -100 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MSRP l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.080p ad=4.080p ps=24.68u pd=24.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1970 0 0 {name=l272 lab=VDD}
C {lab_pin.sym} 1780 2000 0 0 {name=l273 lab=GOS2}
C {lab_pin.sym} 1820 2030 0 0 {name=l274 lab=SRCH}
C {lab_pin.sym} 1820 2000 0 0 {name=l275 lab=VDD}
T {100 fF, edge under 150 ps at slow} 1860 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2000 0 0 {name=MSRN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.040p ad=2.040p ps=12.68u pd=12.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1970 0 0 {name=l276 lab=SRCH}
C {lab_pin.sym} 2180 2000 0 0 {name=l277 lab=GOS2}
C {lab_pin.sym} 2220 2030 0 0 {name=l278 lab=VSS}
C {lab_pin.sym} 2220 2000 0 0 {name=l279 lab=VSS}
T {half of p, balanced edges} 2260 1990 0 0 0.2 0.2 {}
T {MLRST} -100 2280 0 0 0.3 0.3 {}
T {One NOR from EVALP, so MLRST falls a stage before EVAL rises.} -100 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=MMLPG l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 2370 0 0 {name=l1017 lab=VDD}
C {lab_pin.sym} 1780 2400 2 0 {name=l1018 lab=GO}
C {lab_pin.sym} 1820 2430 0 0 {name=l1019 lab=NMLP}
C {lab_pin.sym} 1820 2400 0 0 {name=l1020 lab=VDD}
T {MMLPG 4/0.13: 60 fF, rise is not timed} 1890 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=MMLPE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 2570 0 0 {name=l1021 lab=NMLP}
C {lab_pin.sym} 1780 2600 2 0 {name=l1022 lab=EVALP}
C {lab_pin.sym} 1820 2630 0 0 {name=l1023 lab=MLRST}
C {lab_pin.sym} 1820 2600 0 0 {name=l1024 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2400 0 0 {name=MMLNE l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 2370 0 0 {name=l1025 lab=MLRST}
C {lab_pin.sym} 2180 2400 2 0 {name=l1026 lab=EVALP}
C {lab_pin.sym} 2220 2430 0 0 {name=l1027 lab=VSS}
C {lab_pin.sym} 2220 2400 0 0 {name=l1028 lab=VSS}
T {MMLNE 3/0.13: fall under 100 ps at slow} 2290 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2600 0 0 {name=MMLNG l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 2570 0 0 {name=l1029 lab=MLRST}
C {lab_pin.sym} 2180 2600 2 0 {name=l1030 lab=GO}
C {lab_pin.sym} 2220 2630 0 0 {name=l1031 lab=VSS}
C {lab_pin.sym} 2220 2600 0 0 {name=l1032 lab=VSS}
T {MMLNG 1.5/0.13: holds MLRST low in the search} 2290 2590 0 0 0.2 0.2 {}
T {SENSE} -100 2680 0 0 0.3 0.3 {}
C {tcam_inv4.sym} 0 2800 0 0 {name=xse1}
C {lab_pin.sym} -80 2780 0 0 {name=l297 lab=TL}
C {lab_pin.sym} 80 2780 0 0 {name=l298 lab=TLD}
C {lab_pin.sym} 80 2800 0 0 {name=l299 lab=VDD}
C {lab_pin.sym} 80 2820 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2800 0 0 {name=MSEP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.720p ad=2.720p ps=16.68u pd=16.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 2770 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 1780 2800 0 0 {name=l302 lab=TLD}
C {lab_pin.sym} 1820 2830 0 0 {name=l303 lab=SENSE}
C {lab_pin.sym} 1820 2800 0 0 {name=l304 lab=VDD}
T {60 fF, edge under 150 ps at slow} 1860 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2800 0 0 {name=MSEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.360p ad=1.360p ps=8.68u pd=8.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 2770 0 0 {name=l305 lab=SENSE}
C {lab_pin.sym} 2180 2800 0 0 {name=l306 lab=TLD}
C {lab_pin.sym} 2220 2830 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 2220 2800 0 0 {name=l308 lab=VSS}
T {half of p, balanced edges} 2260 2790 0 0 0.2 0.2 {}
T {OLE} -100 3080 0 0 0.3 0.3 {}
T {OLEN = not((TRIP or TL) and GO and SDN): TRIP opens OLE through one gate and a driver, TL holds it after TRIP falls.} -100 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MOLNT l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3270 0 0 {name=l1033 lab=OLEN}
C {lab_pin.sym} -20 3300 2 0 {name=l1034 lab=TRIP}
C {lab_pin.sym} 20 3330 0 0 {name=l1035 lab=NOL1}
C {lab_pin.sym} 20 3300 0 0 {name=l1036 lab=VSS}
T {MOLNT 3/0.13: three-high stack, OLEN falls in 60 ps} 90 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3300 0 0 {name=MOLNL l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 3270 0 0 {name=l1037 lab=OLEN}
C {lab_pin.sym} 280 3300 2 0 {name=l1038 lab=TL}
C {lab_pin.sym} 320 3330 0 0 {name=l1039 lab=NOL1}
C {lab_pin.sym} 320 3300 0 0 {name=l1040 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=MOLNG l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3470 0 0 {name=l1041 lab=NOL1}
C {lab_pin.sym} -20 3500 2 0 {name=l1042 lab=GO}
C {lab_pin.sym} 20 3530 0 0 {name=l1043 lab=NOL2}
C {lab_pin.sym} 20 3500 0 0 {name=l1044 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MOLND l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3670 0 0 {name=l1045 lab=NOL2}
C {lab_pin.sym} -20 3700 2 0 {name=l1046 lab=SDN}
C {lab_pin.sym} 20 3730 0 0 {name=l1047 lab=VSS}
C {lab_pin.sym} 20 3700 0 0 {name=l1048 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3300 0 0 {name=MOLPT l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 3270 0 0 {name=l1049 lab=VDD}
C {lab_pin.sym} 580 3300 2 0 {name=l1050 lab=TRIP}
C {lab_pin.sym} 620 3330 0 0 {name=l1051 lab=NOLP}
C {lab_pin.sym} 620 3300 0 0 {name=l1052 lab=VDD}
T {MOLPT 1.2/0.13: release edge is not timed} 690 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3500 0 0 {name=MOLPL l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 3470 0 0 {name=l1053 lab=NOLP}
C {lab_pin.sym} 580 3500 2 0 {name=l1054 lab=TL}
C {lab_pin.sym} 620 3530 0 0 {name=l1055 lab=OLEN}
C {lab_pin.sym} 620 3500 0 0 {name=l1056 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3300 0 0 {name=MOLPG l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 3270 0 0 {name=l1057 lab=VDD}
C {lab_pin.sym} 880 3300 2 0 {name=l1058 lab=GO}
C {lab_pin.sym} 920 3330 0 0 {name=l1059 lab=OLEN}
C {lab_pin.sym} 920 3300 0 0 {name=l1060 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3500 0 0 {name=MOLPD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 3470 0 0 {name=l1061 lab=VDD}
C {lab_pin.sym} 880 3500 2 0 {name=l1062 lab=SDN}
C {lab_pin.sym} 920 3530 0 0 {name=l1063 lab=OLEN}
C {lab_pin.sym} 920 3500 0 0 {name=l1064 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3200 0 0 {name=MOLP l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 3170 0 0 {name=l1065 lab=VDD}
C {lab_pin.sym} 1780 3200 2 0 {name=l1066 lab=OLEN}
C {lab_pin.sym} 1820 3230 0 0 {name=l1067 lab=OLE}
C {lab_pin.sym} 1820 3200 0 0 {name=l1068 lab=VDD}
T {MOLP 10/0.13: 90 fF, rise under 100 ps at slow} 1890 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3200 0 0 {name=MOLN l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 3170 0 0 {name=l1069 lab=OLE}
C {lab_pin.sym} 2180 3200 2 0 {name=l1070 lab=OLEN}
C {lab_pin.sym} 2220 3230 0 0 {name=l1071 lab=VSS}
C {lab_pin.sym} 2220 3200 0 0 {name=l1072 lab=VSS}
T {MOLN 5/0.13: half of p} 2290 3190 0 0 0.2 0.2 {}
T {Opens at the trip and closes at SENSE-done, several stages before SENSE can fall.} -100 3860 0 0 0.2 0.2 {}
T {write clock gate} 5300 -120 0 0 0.3 0.3 {}
C {tcam_nand2.sym} 5400 0 0 0 {name=xwes}
C {lab_pin.sym} 5320 -20 0 0 {name=l2009 lab=WEQ}
C {lab_pin.sym} 5320 0 0 0 {name=l2010 lab=CLKN}
C {lab_pin.sym} 5480 -20 0 0 {name=l2011 lab=WES}
C {lab_pin.sym} 5480 0 0 0 {name=l2012 lab=VDD}
C {lab_pin.sym} 5480 20 0 0 {name=l2013 lab=VSS}
C {tcam_nand2.sym} 5400 200 0 0 {name=xwer}
C {lab_pin.sym} 5320 180 0 0 {name=l2014 lab=WEQN}
C {lab_pin.sym} 5320 200 0 0 {name=l2015 lab=CLKN}
C {lab_pin.sym} 5480 180 0 0 {name=l2016 lab=WER}
C {lab_pin.sym} 5480 200 0 0 {name=l2017 lab=VDD}
C {lab_pin.sym} 5480 220 0 0 {name=l2018 lab=VSS}
C {tcam_nand2.sym} 5400 400 0 0 {name=xwel}
C {lab_pin.sym} 5320 380 0 0 {name=l2019 lab=WES}
C {lab_pin.sym} 5320 400 0 0 {name=l2020 lab=WELB}
C {lab_pin.sym} 5480 380 0 0 {name=l2021 lab=WEL}
C {lab_pin.sym} 5480 400 0 0 {name=l2022 lab=VDD}
C {lab_pin.sym} 5480 420 0 0 {name=l2023 lab=VSS}
C {tcam_nand2.sym} 5400 600 0 0 {name=xwelb}
C {lab_pin.sym} 5320 580 0 0 {name=l2024 lab=WER}
C {lab_pin.sym} 5320 600 0 0 {name=l2025 lab=WEL}
C {lab_pin.sym} 5480 580 0 0 {name=l2026 lab=WELB}
C {lab_pin.sym} 5480 600 0 0 {name=l2027 lab=VDD}
C {lab_pin.sym} 5480 620 0 0 {name=l2028 lab=VSS}
C {tcam_nand2.sym} 5400 800 0 0 {name=xwck}
C {lab_pin.sym} 5320 780 0 0 {name=l2029 lab=CLK}
C {lab_pin.sym} 5320 800 0 0 {name=l2030 lab=WEL}
C {lab_pin.sym} 5480 780 0 0 {name=l2031 lab=WCLKN}
C {lab_pin.sym} 5480 800 0 0 {name=l2032 lab=VDD}
C {lab_pin.sym} 5480 820 0 0 {name=l2033 lab=VSS}
C {tcam_inv4.sym} 5400 1000 0 0 {name=xwcki}
C {lab_pin.sym} 5320 980 0 0 {name=l2034 lab=WCLKN}
C {lab_pin.sym} 5480 980 0 0 {name=l2035 lab=WCLK}
C {lab_pin.sym} 5480 1000 0 0 {name=l2036 lab=VDD}
C {lab_pin.sym} 5480 1020 0 0 {name=l2037 lab=VSS}
T {Once READY is set, the write-data flops clock only on the edges
that start a write. Before, they clock on every edge, so the first
write finds them holding the bus. The latch is transparent while
CLK is low, as the search enable latch, so WCLK rises whole or not at all.} 5300 1140 0 0 0.2 0.2 {}
T {inv4: 32 flop clock inputs and 20 fF of wire, 0.25 ns edge at slow} 5500 990 0 0 0.2 0.2 {}
C {tcam_nand2.sym} 5900 0 0 0 {name=xweq}
C {lab_pin.sym} 5820 -20 0 0 {name=l2038 lab=WREQN}
C {lab_pin.sym} 5820 0 0 0 {name=l2039 lab=READYI}
C {lab_pin.sym} 5980 -20 0 0 {name=l2040 lab=WEQ}
C {lab_pin.sym} 5980 0 0 0 {name=l2041 lab=VDD}
C {lab_pin.sym} 5980 20 0 0 {name=l2042 lab=VSS}
C {tcam_inv.sym} 5900 200 0 0 {name=xweqn}
C {lab_pin.sym} 5820 180 0 0 {name=l2043 lab=WEQ}
C {lab_pin.sym} 5980 180 0 0 {name=l2044 lab=WEQN}
C {lab_pin.sym} 5980 200 0 0 {name=l2045 lab=VDD}
C {lab_pin.sym} 5980 220 0 0 {name=l2046 lab=VSS}
