v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ml_sense.sch  Match-line source, sense amplifier and latch
============================================================} 0 -600 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=ML}
C {ipin.sym} -600 20 0 0 {name=p2 lab=REF}
C {ipin.sym} -600 40 0 0 {name=p3 lab=EVAL}
C {ipin.sym} -600 60 0 0 {name=p4 lab=MLRST}
C {ipin.sym} -600 80 0 0 {name=p5 lab=SENSE}
C {ipin.sym} -600 100 0 0 {name=p6 lab=OLE}
C {ipin.sym} -600 120 0 0 {name=p7 lab=MCLR}
C {ipin.sym} -600 140 0 0 {name=p8 lab=VBP}
C {ipin.sym} -600 160 0 0 {name=p9 lab=VBC}
C {ipin.sym} -600 180 0 0 {name=p10 lab=VBS}
C {opin.sym} -600 200 0 0 {name=p11 lab=MATCH}
C {opin.sym} -600 220 0 0 {name=p12 lab=CMP}
C {iopin.sym} -600 240 0 0 {name=p13 lab=VDDML}
C {iopin.sym} -600 260 0 0 {name=p14 lab=VDD}
C {iopin.sym} -600 280 0 0 {name=p15 lab=VSS}
T {match-line source} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSRC l=1u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.816p ad=0.816p ps=5.48u pd=5.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDML}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=NCAS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDML}
T {MSRC 2.4/1: 2.5x bias diode plus narrow-width loss, 25 uA} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCAS l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.7u pd=16.7u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=NCAS}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=NSTEER}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=VBC}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=NCAS}
T {MCAS 8/0.3: wide for low drop, well on source} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MON l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=NSTEER}
C {lab_pin.sym} 20 430 0 0 {name=l10 lab=ML}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=GON}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=NSTEER}
T {MON 4/0.13: wide, low gate-source drop for compliance} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MOFF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=NSTEER}
C {lab_pin.sym} 20 630 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=GOFF}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=NSTEER}
T {MOFF 4/0.13: matches MON} 90 590 0 0 0.2 0.2 {}
T {match-line reset} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MRST l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 0 {name=l17 lab=ML}
C {lab_pin.sym} 20 1030 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l19 lab=MLRST}
C {lab_pin.sym} 20 1000 0 0 {name=l20 lab=VSS}
T {MRST 0.15/1: long channel, under 40 uA} 90 990 0 0 0.2 0.2 {}
T {steering drive} 0 1160 0 0 0.3 0.3 {}
T {Skewed for a fast fall so that the switch turning on leads and one switch always conducts} 0 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MGONP l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1370 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l22 lab=GON}
C {lab_pin.sym} -20 1400 0 0 {name=l23 lab=EVAL}
C {lab_pin.sym} 20 1400 0 0 {name=l24 lab=VDD}
T {MGONP 0.22/0.5: weak, slow rise} 90 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MGONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1570 0 0 {name=l25 lab=GON}
C {lab_pin.sym} 20 1630 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 1600 0 0 {name=l27 lab=EVAL}
C {lab_pin.sym} 20 1600 0 0 {name=l28 lab=VSS}
T {MGONN 1/0.13: strong, fast fall} 90 1590 0 0 0.2 0.2 {}
C {tcam_inv.sym} 0 1820 0 0 {name=XEVB}
C {lab_pin.sym} -80 1800 0 0 {name=l29 lab=EVAL}
C {lab_pin.sym} 80 1800 0 0 {name=l30 lab=EVALB}
C {lab_pin.sym} 80 1820 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 80 1840 0 0 {name=l32 lab=VSS}
T {XEVB: unit delay} 150 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MGOFFP l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1970 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 2030 0 0 {name=l34 lab=GOFF}
C {lab_pin.sym} -20 2000 0 0 {name=l35 lab=EVALB}
C {lab_pin.sym} 20 2000 0 0 {name=l36 lab=VDD}
T {MGOFFP 0.22/0.5: weak, slow rise} 90 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MGOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2170 0 0 {name=l37 lab=GOFF}
C {lab_pin.sym} 20 2230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} -20 2200 0 0 {name=l39 lab=EVALB}
C {lab_pin.sym} 20 2200 0 0 {name=l40 lab=VSS}
T {MGOFFN 1/0.13: strong, fast fall} 90 2190 0 0 0.2 0.2 {}
T {preamplifier} 700 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPT l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 0 {name=l41 lab=VDDML}
C {lab_pin.sym} 720 30 0 0 {name=l42 lab=NPT}
C {lab_pin.sym} 680 0 0 0 {name=l43 lab=VBS}
C {lab_pin.sym} 720 0 0 0 {name=l44 lab=VDDML}
T {MPT 0.4/1: half the diode, 5 uA} 790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPML l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 170 0 0 {name=l45 lab=NPT}
C {lab_pin.sym} 720 230 0 0 {name=l46 lab=PM}
C {lab_pin.sym} 680 200 0 0 {name=l47 lab=ML}
C {lab_pin.sym} 720 200 0 0 {name=l48 lab=NPT}
T {MPML 2/0.5: weak inversion, 1 um2 for offset} 790 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPREF l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 370 0 0 {name=l49 lab=NPT}
C {lab_pin.sym} 720 430 0 0 {name=l50 lab=PA}
C {lab_pin.sym} 680 400 0 0 {name=l51 lab=REF}
C {lab_pin.sym} 720 400 0 0 {name=l52 lab=NPT}
T {MPREF 2/0.5: matches MPML} 790 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MPMD l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 570 0 0 {name=l53 lab=PM}
C {lab_pin.sym} 720 630 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 680 600 0 0 {name=l55 lab=PM}
C {lab_pin.sym} 720 600 0 0 {name=l56 lab=VSS}
T {MPMD 0.5/0.3: mirror diode, small gate} 790 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MPMO l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 770 0 0 {name=l57 lab=PA}
C {lab_pin.sym} 720 830 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 680 800 0 0 {name=l59 lab=PM}
C {lab_pin.sym} 720 800 0 0 {name=l60 lab=VSS}
T {MPMO 0.5/0.3: matches MPMD} 790 790 0 0 0.2 0.2 {}
T {latch with steered tail} 1400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MLT l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 0 {name=l61 lab=VDDML}
C {lab_pin.sym} 1420 30 0 0 {name=l62 lab=NLT}
C {lab_pin.sym} 1380 0 0 0 {name=l63 lab=VBS}
C {lab_pin.sym} 1420 0 0 0 {name=l64 lab=VDDML}
T {MLT 0.4/1: half the diode, 5 uA} 1490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MTRK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 170 0 0 {name=l65 lab=NLT}
C {lab_pin.sym} 1420 230 0 0 {name=l66 lab=NGS}
C {lab_pin.sym} 1380 200 0 0 {name=l67 lab=SENSE}
C {lab_pin.sym} 1420 200 0 0 {name=l68 lab=VDDML}
T {MTRK 0.5/0.13: tail to gain stage, SENSE low} 1490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MHLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 370 0 0 {name=l69 lab=NLT}
C {lab_pin.sym} 1420 430 0 0 {name=l70 lab=NXS}
C {lab_pin.sym} 1380 400 0 0 {name=l71 lab=SENSEB}
C {lab_pin.sym} 1420 400 0 0 {name=l72 lab=VDDML}
T {MHLD 0.5/0.13: tail to cross pair, SENSE high} 1490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MGA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 570 0 0 {name=l73 lab=NGS}
C {lab_pin.sym} 1420 630 0 0 {name=l74 lab=LN}
C {lab_pin.sym} 1380 600 0 0 {name=l75 lab=PA}
C {lab_pin.sym} 1420 600 0 0 {name=l76 lab=NGS}
T {MGA 1/0.13: small load on PA} 1490 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MGM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 0 {name=l77 lab=NGS}
C {lab_pin.sym} 1420 830 0 0 {name=l78 lab=LP}
C {lab_pin.sym} 1380 800 0 0 {name=l79 lab=PM}
C {lab_pin.sym} 1420 800 0 0 {name=l80 lab=NGS}
T {MGM 1/0.13: matches MGA} 1490 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 970 0 0 {name=l81 lab=NXS}
C {lab_pin.sym} 1420 1030 0 0 {name=l82 lab=LP}
C {lab_pin.sym} 1380 1000 0 0 {name=l83 lab=LN}
C {lab_pin.sym} 1420 1000 0 0 {name=l84 lab=NXS}
T {MXP 1/0.13: small, fast regeneration} 1490 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MXN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1170 0 0 {name=l85 lab=NXS}
C {lab_pin.sym} 1420 1230 0 0 {name=l86 lab=LN}
C {lab_pin.sym} 1380 1200 0 0 {name=l87 lab=LP}
C {lab_pin.sym} 1420 1200 0 0 {name=l88 lab=NXS}
T {MXN 1/0.13: matches MXP} 1490 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MDP l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.085p ad=0.085p ps=1.18u pd=1.18u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1370 0 0 {name=l89 lab=LP}
C {lab_pin.sym} 1420 1430 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1380 1400 0 0 {name=l91 lab=LP}
C {lab_pin.sym} 1420 1400 0 0 {name=l92 lab=VSS}
T {MDP 0.25/0.13: diode load, short for speed} 1490 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MDN l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.085p ad=0.085p ps=1.18u pd=1.18u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1570 0 0 {name=l93 lab=LN}
C {lab_pin.sym} 1420 1630 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1380 1600 0 0 {name=l95 lab=LN}
C {lab_pin.sym} 1420 1600 0 0 {name=l96 lab=VSS}
T {MDN 0.25/0.13: matches MDP} 1490 1590 0 0 0.2 0.2 {}
C {tcam_inv.sym} 1400 1820 0 0 {name=XSNB}
C {lab_pin.sym} 1320 1800 0 0 {name=l97 lab=SENSE}
C {lab_pin.sym} 1480 1800 0 0 {name=l98 lab=SENSEB}
C {lab_pin.sym} 1480 1820 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1480 1840 0 0 {name=l100 lab=VSS}
T {XSNB: hold steer drive} 1550 1810 0 0 0.2 0.2 {}
T {conversion to VDD} 2100 -240 0 0 0.3 0.3 {}
T {The pull-downs mirror the latch diodes six times, so no static current flows once the pair has flipped} 2100 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MCP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 0 {name=l101 lab=YL}
C {lab_pin.sym} 2120 30 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l103 lab=LP}
C {lab_pin.sym} 2120 0 0 0 {name=l104 lab=VSS}
T {MCP 1.5/0.13: 6x mirror of MDP} 2190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MCN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 170 0 0 {name=l105 lab=YH}
C {lab_pin.sym} 2120 230 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 2080 200 0 0 {name=l107 lab=LN}
C {lab_pin.sym} 2120 200 0 0 {name=l108 lab=VSS}
T {MCN 1.5/0.13: 6x mirror of MDN} 2190 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MYL l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 370 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 2120 430 0 0 {name=l110 lab=YL}
C {lab_pin.sym} 2080 400 0 0 {name=l111 lab=YH}
C {lab_pin.sym} 2120 400 0 0 {name=l112 lab=VDD}
T {MYL 0.15/1: weak, loses to 30 uA mirror} 2190 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MYH l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 570 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2120 630 0 0 {name=l114 lab=YH}
C {lab_pin.sym} 2080 600 0 0 {name=l115 lab=YL}
C {lab_pin.sym} 2120 600 0 0 {name=l116 lab=VDD}
T {MYH 0.15/1: matches MYL} 2190 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MCMP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 770 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 2120 830 0 0 {name=l118 lab=CMP}
C {lab_pin.sym} 2080 800 0 0 {name=l119 lab=YL}
C {lab_pin.sym} 2120 800 0 0 {name=l120 lab=VDD}
T {MCMP 1.2/0.13: drives trip line and latch} 2190 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MCMN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 970 0 0 {name=l121 lab=CMP}
C {lab_pin.sym} 2120 1030 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2080 1000 0 0 {name=l123 lab=YL}
C {lab_pin.sym} 2120 1000 0 0 {name=l124 lab=VSS}
T {MCMN 0.6/0.13: balanced with MCMP} 2190 990 0 0 0.2 0.2 {}
T {output latch} 2800 -240 0 0 0.3 0.3 {}
C {tcam_inv.sym} 2800 20 0 0 {name=XOLB}
C {lab_pin.sym} 2720 0 0 0 {name=l125 lab=OLE}
C {lab_pin.sym} 2880 0 0 0 {name=l126 lab=OLEB}
C {lab_pin.sym} 2880 20 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2880 40 0 0 {name=l128 lab=VSS}
T {XOLB: enable complement} 2950 10 0 0 0.2 0.2 {}
C {tcam_inv.sym} 2800 220 0 0 {name=XCMI}
C {lab_pin.sym} 2720 200 0 0 {name=l129 lab=CMP}
C {lab_pin.sym} 2880 200 0 0 {name=l130 lab=CMPN}
C {lab_pin.sym} 2880 220 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 2880 240 0 0 {name=l132 lab=VSS}
T {XCMI: latch stores the complement} 2950 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MTIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 370 0 0 {name=l133 lab=CMPN}
C {lab_pin.sym} 2820 430 0 0 {name=l134 lab=DL}
C {lab_pin.sym} 2780 400 0 0 {name=l135 lab=OLE}
C {lab_pin.sym} 2820 400 0 0 {name=l136 lab=VSS}
T {MTIN 0.3/0.13: input gate} 2890 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MTIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 570 0 0 {name=l137 lab=CMPN}
C {lab_pin.sym} 2820 630 0 0 {name=l138 lab=DL}
C {lab_pin.sym} 2780 600 0 0 {name=l139 lab=OLEB}
C {lab_pin.sym} 2820 600 0 0 {name=l140 lab=VDD}
T {MTIP 0.3/0.13: input gate} 2890 590 0 0 0.2 0.2 {}
C {tcam_nor2.sym} 2800 820 0 0 {name=XCLR}
C {lab_pin.sym} 2720 800 0 0 {name=l141 lab=DL}
C {lab_pin.sym} 2720 820 0 0 {name=l142 lab=MCLR}
C {lab_pin.sym} 2880 800 0 0 {name=l143 lab=NQ}
C {lab_pin.sym} 2880 820 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 2880 840 0 0 {name=l145 lab=VSS}
T {XCLR: MCLR clears asynchronously} 2950 810 0 0 0.2 0.2 {}
C {tcam_inv.sym} 2800 1020 0 0 {name=XQB}
C {lab_pin.sym} 2720 1000 0 0 {name=l146 lab=NQ}
C {lab_pin.sym} 2880 1000 0 0 {name=l147 lab=QB}
C {lab_pin.sym} 2880 1020 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 2880 1040 0 0 {name=l149 lab=VSS}
T {XQB: loop inverter} 2950 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MFBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1170 0 0 {name=l150 lab=QB}
C {lab_pin.sym} 2820 1230 0 0 {name=l151 lab=DL}
C {lab_pin.sym} 2780 1200 0 0 {name=l152 lab=OLEB}
C {lab_pin.sym} 2820 1200 0 0 {name=l153 lab=VSS}
T {MFBN 0.15/0.13: keeper gate} 2890 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=MFBP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1370 0 0 {name=l154 lab=QB}
C {lab_pin.sym} 2820 1430 0 0 {name=l155 lab=DL}
C {lab_pin.sym} 2780 1400 0 0 {name=l156 lab=OLE}
C {lab_pin.sym} 2820 1400 0 0 {name=l157 lab=VDD}
T {MFBP 0.15/0.13: keeper gate} 2890 1390 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 2800 1620 0 0 {name=XOUT}
C {lab_pin.sym} 2720 1600 0 0 {name=l158 lab=QB}
C {lab_pin.sym} 2880 1600 0 0 {name=l159 lab=MATCH}
C {lab_pin.sym} 2880 1620 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 2880 1640 0 0 {name=l161 lab=VSS}
T {XOUT: 15 fF load} 2950 1610 0 0 0.2 0.2 {}
