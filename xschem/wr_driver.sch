v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
wr_driver.sch  Bitline write driver for one data bit
============================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 20 0 0 {name=p2 lab=DIN}
C {ipin.sym} -400 40 0 0 {name=p3 lab=DCARE}
C {opin.sym} -400 60 0 0 {name=p4 lab=BLX}
C {opin.sym} -400 80 0 0 {name=p5 lab=BLXB}
C {opin.sym} -400 100 0 0 {name=p6 lab=BLY}
C {opin.sym} -400 120 0 0 {name=p7 lab=BLYB}
C {ipin.sym} -400 140 0 0 {name=p10 lab=EN}
C {ipin.sym} -400 180 0 0 {name=p11 lab=ENB}
C {iopin.sym} -400 200 0 0 {name=p8 lab=VDDDRV}
C {iopin.sym} -400 220 0 0 {name=p9 lab=VSS}
T {EN high and ENB low while BIAS_EN or WLEN is high. In standby the header and
the lower pull-downs are off and the four bit lines float, so no access
device holds the supply across it, whatever the data flops hold.} -100 -200 0 0 0.25 0.25 {}
T {data flops} -100 -110 0 0 0.3 0.3 {}
C {tcam_lean_dff.sym} 0 0 0 0 {name=xdin}
C {lab_pin.sym} -80 -30 0 0 {name=l1 lab=DIN}
C {lab_pin.sym} -80 -10 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 80 -30 0 0 {name=l3 lab=DQ}
C {lab_pin.sym} 80 -10 0 0 {name=l4 lab=DQN}
C {lab_pin.sym} 80 10 0 0 {name=l5 lab=VDDDRV}
C {lab_pin.sym} 80 30 0 0 {name=l6 lab=VSS}
C {tcam_lean_dff.sym} 400 0 0 0 {name=xcare}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=DCARE}
C {lab_pin.sym} 320 -10 0 0 {name=l8 lab=CLK}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=CQ}
C {lab_pin.sym} 480 -10 0 0 {name=l10 lab=CQN}
C {lab_pin.sym} 480 10 0 0 {name=l11 lab=VDDDRV}
C {lab_pin.sym} 480 30 0 0 {name=l12 lab=VSS}
T {X = DIN and DCARE, Y = not DIN and DCARE} -100 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPXNA l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=VDDDRV}
C {lab_pin.sym} 20 330 0 0 {name=l14 lab=XN}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=DQ}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VDDDRV}
T {long pull-ups, write path is slow} 90 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPXNB l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=VDDDRV}
C {lab_pin.sym} 420 330 0 0 {name=l18 lab=XN}
C {lab_pin.sym} 380 300 0 0 {name=l19 lab=CQ}
C {lab_pin.sym} 420 300 0 0 {name=l20 lab=VDDDRV}
T {long pull-ups, write path is slow} 490 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNXNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=XN}
C {lab_pin.sym} 820 330 0 0 {name=l22 lab=XNS}
C {lab_pin.sym} 780 300 0 0 {name=l23 lab=DQ}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=VSS}
T {minimum series pull-down} 890 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNXNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=XNS}
C {lab_pin.sym} 1220 330 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l27 lab=CQ}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=VSS}
T {minimum series pull-down} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPYNA l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 270 0 0 {name=l29 lab=VDDDRV}
C {lab_pin.sym} 1620 330 0 0 {name=l30 lab=YN}
C {lab_pin.sym} 1580 300 0 0 {name=l31 lab=DQN}
C {lab_pin.sym} 1620 300 0 0 {name=l32 lab=VDDDRV}
T {long pull-ups, write path is slow} 1690 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MPYNB l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 270 0 0 {name=l33 lab=VDDDRV}
C {lab_pin.sym} 2020 330 0 0 {name=l34 lab=YN}
C {lab_pin.sym} 1980 300 0 0 {name=l35 lab=CQ}
C {lab_pin.sym} 2020 300 0 0 {name=l36 lab=VDDDRV}
T {long pull-ups, write path is slow} 2090 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MNYNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 270 0 0 {name=l37 lab=YN}
C {lab_pin.sym} 2420 330 0 0 {name=l38 lab=YNS}
C {lab_pin.sym} 2380 300 0 0 {name=l39 lab=DQN}
C {lab_pin.sym} 2420 300 0 0 {name=l40 lab=VSS}
T {minimum series pull-down} 2490 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNYNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=YNS}
C {lab_pin.sym} 20 630 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=CQ}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=VSS}
T {minimum series pull-down} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPX l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=VDDDRV}
C {lab_pin.sym} 420 630 0 0 {name=l46 lab=X}
C {lab_pin.sym} 380 600 0 0 {name=l47 lab=XN}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=VDDDRV}
T {0.3 um pull-up for leakage} 490 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNXA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=X}
C {lab_pin.sym} 820 630 0 0 {name=l50 lab=XS}
C {lab_pin.sym} 780 600 0 0 {name=l51 lab=XN}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=VSS}
T {stacked pair, a fifth of the leakage} 890 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNXB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=XS}
C {lab_pin.sym} 1220 630 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l55 lab=XN}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=VSS}
T {stacked pair, a fifth of the leakage} 1290 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPY l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=VDDDRV}
C {lab_pin.sym} 1620 630 0 0 {name=l58 lab=Y}
C {lab_pin.sym} 1580 600 0 0 {name=l59 lab=YN}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=VDDDRV}
T {0.3 um pull-up for leakage} 1690 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNYA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 570 0 0 {name=l61 lab=Y}
C {lab_pin.sym} 2020 630 0 0 {name=l62 lab=YS}
C {lab_pin.sym} 1980 600 0 0 {name=l63 lab=YN}
C {lab_pin.sym} 2020 600 0 0 {name=l64 lab=VSS}
T {stacked pair, a fifth of the leakage} 2090 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MNYB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 570 0 0 {name=l65 lab=YS}
C {lab_pin.sym} 2420 630 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 2380 600 0 0 {name=l67 lab=YN}
C {lab_pin.sym} 2420 600 0 0 {name=l68 lab=VSS}
T {stacked pair, a fifth of the leakage} 2490 590 0 0 0.2 0.2 {}
T {bitline drivers, one device per side} -100 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPBLX l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 0 {name=l69 lab=VV}
C {lab_pin.sym} 20 930 0 0 {name=l70 lab=BLX}
C {lab_pin.sym} -20 900 0 0 {name=l71 lab=XN}
C {lab_pin.sym} 20 900 0 0 {name=l72 lab=VDDDRV}
T {settles the bit line before WL} 90 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNBLXA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 870 0 0 {name=l73 lab=BLX}
C {lab_pin.sym} 420 930 0 0 {name=l74 lab=BLXS}
C {lab_pin.sym} 380 900 0 0 {name=l75 lab=XN}
C {lab_pin.sym} 420 900 0 0 {name=l76 lab=VSS}
T {stacked pull-down writes through the access device} 490 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNBLXB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 870 0 0 {name=l77 lab=BLXS}
C {lab_pin.sym} 820 930 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 780 900 0 0 {name=l79 lab=EN}
C {lab_pin.sym} 820 900 0 0 {name=l80 lab=VSS}
T {EN low in standby: the bit line floats} 890 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPBLXB l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 870 0 0 {name=l81 lab=VV}
C {lab_pin.sym} 1220 930 0 0 {name=l82 lab=BLXB}
C {lab_pin.sym} 1180 900 0 0 {name=l83 lab=X}
C {lab_pin.sym} 1220 900 0 0 {name=l84 lab=VDDDRV}
T {settles the bit line before WL} 1290 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MNBLXBA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 870 0 0 {name=l85 lab=BLXB}
C {lab_pin.sym} 1620 930 0 0 {name=l86 lab=BLXBS}
C {lab_pin.sym} 1580 900 0 0 {name=l87 lab=X}
C {lab_pin.sym} 1620 900 0 0 {name=l88 lab=VSS}
T {stacked pull-down writes through the access device} 1690 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNBLXBB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 870 0 0 {name=l89 lab=BLXBS}
C {lab_pin.sym} 2020 930 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1980 900 0 0 {name=l91 lab=EN}
C {lab_pin.sym} 2020 900 0 0 {name=l92 lab=VSS}
T {EN low in standby: the bit line floats} 2090 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MPBLY l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 870 0 0 {name=l93 lab=VV}
C {lab_pin.sym} 2420 930 0 0 {name=l94 lab=BLY}
C {lab_pin.sym} 2380 900 0 0 {name=l95 lab=YN}
C {lab_pin.sym} 2420 900 0 0 {name=l96 lab=VDDDRV}
T {settles the bit line before WL} 2490 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNBLYA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=BLY}
C {lab_pin.sym} 20 1230 0 0 {name=l98 lab=BLYS}
C {lab_pin.sym} -20 1200 0 0 {name=l99 lab=YN}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=VSS}
T {stacked pull-down writes through the access device} 90 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNBLYB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1170 0 0 {name=l101 lab=BLYS}
C {lab_pin.sym} 420 1230 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l103 lab=EN}
C {lab_pin.sym} 420 1200 0 0 {name=l104 lab=VSS}
T {EN low in standby: the bit line floats} 490 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPBLYB l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1170 0 0 {name=l105 lab=VV}
C {lab_pin.sym} 820 1230 0 0 {name=l106 lab=BLYB}
C {lab_pin.sym} 780 1200 0 0 {name=l107 lab=Y}
C {lab_pin.sym} 820 1200 0 0 {name=l108 lab=VDDDRV}
T {settles the bit line before WL} 890 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNBLYBA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 lab=BLYB}
C {lab_pin.sym} 1220 1230 0 0 {name=l110 lab=BLYBS}
C {lab_pin.sym} 1180 1200 0 0 {name=l111 lab=Y}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 lab=VSS}
T {stacked pull-down writes through the access device} 1290 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNBLYBB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1170 0 0 {name=l113 lab=BLYBS}
C {lab_pin.sym} 1620 1230 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=l115 lab=EN}
C {lab_pin.sym} 1620 1200 0 0 {name=l116 lab=VSS}
T {EN low in standby: the bit line floats} 1690 1190 0 0 0.2 0.2 {}
T {standby header, shared by the four pull-ups} -100 1390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 0 {name=l117 lab=VDDDRV}
C {lab_pin.sym} 20 1530 0 0 {name=l118 lab=VV}
C {lab_pin.sym} -20 1500 0 0 {name=l119 lab=ENB}
C {lab_pin.sym} 20 1500 0 0 {name=l120 lab=VDDDRV}
T {off in standby; 1/0.13 adds under a fifth of a 0.4/0.3 pull-up} 90 1490 0 0 0.2 0.2 {}
