v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch  Match-line bias mirrors and reference ladder
============================================================} -600 -600 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=IREF}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=BIAS_EN}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=TRIM}
C {opin.sym} -600 -310 0 0 {name=p4 lab=VBP}
C {opin.sym} -600 -280 0 0 {name=p5 lab=VBC}
C {opin.sym} -600 -250 0 0 {name=p6 lab=VBS}
C {opin.sym} -600 -220 0 0 {name=p7 lab=VREF}
C {opin.sym} -600 -190 0 0 {name=p8 lab=VTRIP}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=VDDML}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=VSS}
T {mirror and enable} 0 -200 0 0 0.3 0.3 {}
T {cascode gate} 0 700 0 0 0.3 0.3 {}
T {tail line} 600 -200 0 0 0.3 0.3 {}
T {reference ladder} 1200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MDIO l=1u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.088p ad=1.088p ps=7.08u pd=7.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDML}
C {lab_pin.sym} -20 0 2 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=NDIO}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDML}
T {MDIO 3.2/1: 10 uA in moderate inversion, keeps IREF above 0.3 V} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCIR l=0.3u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.088p ad=1.088p ps=7.08u pd=7.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=NDIO}
C {lab_pin.sym} -20 200 2 0 {name=l6 lab=VBC}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=NDIO}
T {MCIR 3.2/0.3: copy of the ML cascode at 10 uA, MDIO sees the ML source VSD} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MEN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} -20 400 2 0 {name=l10 lab=BIAS_EN}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=IREF}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {MEN 2/0.5: opens the IREF leg, 20 mV drop} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPUP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=VDDML}
C {lab_pin.sym} 280 0 2 0 {name=l14 lab=BIAS_EN}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VDDML}
T {MPUP 0.5/0.13: pull-up, no current path} 390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPUC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=VDDML}
C {lab_pin.sym} 280 200 2 0 {name=l18 lab=BIAS_EN}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=VBC}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=VDDML}
T {MPUC 0.5/0.13: pull-up, no current path} 390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPUS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 370 0 0 {name=l21 lab=VDDML}
C {lab_pin.sym} 280 400 2 0 {name=l22 lab=BIAS_EN}
C {lab_pin.sym} 320 430 0 0 {name=l23 lab=VBS}
C {lab_pin.sym} 320 400 0 0 {name=l24 lab=VDDML}
T {MPUS 0.5/0.13: pull-up, no current path} 390 390 0 0 0.2 0.2 {}
T {VBC sits one long-diode drop below VDDML, so each cascode leaves its source about 0.25 V and ML about 0.65 V at cold} 0 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MVBC l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 0 {name=l25 lab=VDDML}
C {lab_pin.sym} -20 1000 2 0 {name=l26 lab=VBC}
C {lab_pin.sym} 20 1030 0 0 {name=l27 lab=VBC}
C {lab_pin.sym} 20 1000 0 0 {name=l28 lab=VDDML}
T {MVBC 0.8/2: dense diode, 2.5 uA} 90 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNVC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l29 lab=VBC}
C {lab_pin.sym} -20 1200 2 0 {name=l30 lab=NB}
C {lab_pin.sym} 20 1230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l32 lab=VSS}
T {MNVC 1/1: half of MND, 2.5 uA} 90 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MCPY l=1u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.544p ad=0.544p ps=3.88u pd=3.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=VDDML}
C {lab_pin.sym} 580 0 2 0 {name=l34 lab=VBP}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=NB}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=VDDML}
T {MCPY 1.6/1: 5 uA into the NMOS diode} 690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 580 200 2 0 {name=l38 lab=NB}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
T {MND 2/1: NMOS diode, long for match} 690 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNS l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.088p ad=1.088p ps=7.08u pd=7.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 170 0 0 {name=l41 lab=VBS}
C {lab_pin.sym} 880 200 2 0 {name=l42 lab=NB}
C {lab_pin.sym} 920 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=VSS}
T {MNS 3.2/1: 10 uA into the tail diode, MCPY runs 10 % over at its VSD} 990 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MDS l=1u w=5.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.812p ad=1.812p ps=11.34u pd=11.34u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=VDDML}
C {lab_pin.sym} 880 0 2 0 {name=l46 lab=VBS}
C {lab_pin.sym} 920 30 0 0 {name=l47 lab=VBS}
C {lab_pin.sym} 920 0 0 0 {name=l48 lab=VDDML}
T {MDS 5.33/1: each 3.2/1 tail copies 0.6 of its 10 uA, for power} 990 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSRL l=1u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.448p ad=2.448p ps=15.08u pd=15.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 0 {name=l49 lab=VDDML}
C {lab_pin.sym} 1180 0 2 0 {name=l50 lab=VBP}
C {lab_pin.sym} 1220 30 0 0 {name=l51 lab=LCAS}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=VDDML}
T {MSRL 7.2/1: exact copy of MSRC} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MCSL l=0.3u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.448p ad=2.448p ps=15.08u pd=15.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=LCAS}
C {lab_pin.sym} 1180 200 2 0 {name=l54 lab=VBC}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=VTRIP}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=LCAS}
T {MCSL 7.2/0.3: exact copy of MCAS} 1290 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R2
w=0.5u
l=0.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l57 lab=VTRIP}
C {lab_pin.sym} 1200 430 0 0 {name=l58 lab=VREF}
T {R2 0.5/0.8: 0.55 kOhm, VTRIP step} 1290 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R1A
w=0.5u
l=5.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l59 lab=VREF}
C {lab_pin.sym} 1200 630 0 0 {name=l60 lab=R1M}
T {R1A 0.5/5.2: 2.78 kOhm, fixed part of R1} 1290 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R1B
w=0.5u
l=4.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l61 lab=R1M}
C {lab_pin.sym} 1200 830 0 0 {name=l62 lab=STK}
T {R1B 0.5/4.85: 2.60 kOhm, shorted by TRIM} 1290 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MTRM l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 570 0 0 {name=l63 lab=R1M}
C {lab_pin.sym} 1480 600 2 0 {name=l64 lab=TRIM}
C {lab_pin.sym} 1520 630 0 0 {name=l65 lab=STK}
C {lab_pin.sym} 1520 600 0 0 {name=l66 lab=VSS}
T {MTRM 4/0.13: wide, low on-resistance} 1590 590 0 0 0.2 0.2 {}
T {TRIM shorts R1B. The switch sits at 0.1 to 0.25 V, so an NMOS alone passes it} 1500 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MST1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 970 0 0 {name=l67 lab=STK}
C {lab_pin.sym} 1180 1000 2 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1220 1030 0 0 {name=l69 lab=STKM}
C {lab_pin.sym} 1220 1000 0 0 {name=l70 lab=VSS}
T {MST1 0.5/0.13: cell data device} 1290 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MST2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1170 0 0 {name=l71 lab=STKM}
C {lab_pin.sym} 1180 1200 2 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1220 1230 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l74 lab=VSS}
T {MST2 0.5/0.13: cell search device} 1290 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CREF
model=cap_cmim
w=44u
l=44u
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l75 lab=VREF}
C {lab_pin.sym} 1800 430 0 0 {name=l76 lab=VSS}
T {CREF 44x44: holds VREF against the kick of 16 preamplifiers} 1890 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CTRP
model=cap_cmim
w=24u
l=24u
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l77 lab=VTRIP}
C {lab_pin.sym} 1800 30 0 0 {name=l78 lab=VSS}
T {CTRP 24x24: holds VTRIP at SENSE} 1890 -10 0 0 0.2 0.2 {}
