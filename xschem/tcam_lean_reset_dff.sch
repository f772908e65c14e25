v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tcam_lean_reset_dff.sch  Leakage-sized flip-flop with reset
============================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=D}
C {ipin.sym} -400 20 0 0 {name=p2 lab=CLK}
C {ipin.sym} -400 40 0 0 {name=p3 lab=RN}
C {opin.sym} -400 60 0 0 {name=p4 lab=Q}
C {opin.sym} -400 80 0 0 {name=p5 lab=QN}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p7 lab=VSS}
T {local clock phases} -100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCKB l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {long pull-up} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNCKBA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=CKBS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {stacked pair, a fifth of the leakage} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNCKBB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=CKBS}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPCKI l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=CKI}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=CKB}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {long pull-up} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNCKIA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=CKI}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=CKIS}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=CKB}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {stacked pair, a fifth of the leakage} 1690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNCKIB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=CKIS}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=CKB}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
T {master latch, open while CLK is low} -100 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=M1}
C {lab_pin.sym} 20 430 0 0 {name=l26 lab=D}
C {lab_pin.sym} -20 400 0 0 {name=l27 lab=CKB}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VSS}
T {minimum pass device} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP1 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=D}
C {lab_pin.sym} 420 430 0 0 {name=l30 lab=M1}
C {lab_pin.sym} 380 400 0 0 {name=l31 lab=CKI}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=VDD}
T {0.2 um p, quicker ripple count} 490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPM2A l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 820 430 0 0 {name=l34 lab=M2}
C {lab_pin.sym} 780 400 0 0 {name=l35 lab=M1}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=VDD}
T {long pull-up} 890 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPM2B l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l38 lab=M2}
C {lab_pin.sym} 1180 400 0 0 {name=l39 lab=RN}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNM2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 370 0 0 {name=l41 lab=M2}
C {lab_pin.sym} 1620 430 0 0 {name=l42 lab=M2S}
C {lab_pin.sym} 1580 400 0 0 {name=l43 lab=M1}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=VSS}
T {series pair} 1690 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNM2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=M2S}
C {lab_pin.sym} 2020 430 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=l47 lab=RN}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPMF l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 20 730 0 0 {name=l50 lab=MFB}
C {lab_pin.sym} -20 700 0 0 {name=l51 lab=M2}
C {lab_pin.sym} 20 700 0 0 {name=l52 lab=VDD}
T {long pull-up} 90 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNMFA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 670 0 0 {name=l53 lab=MFB}
C {lab_pin.sym} 420 730 0 0 {name=l54 lab=MFBS}
C {lab_pin.sym} 380 700 0 0 {name=l55 lab=M2}
C {lab_pin.sym} 420 700 0 0 {name=l56 lab=VSS}
T {stacked pair, a fifth of the leakage} 490 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNMFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 670 0 0 {name=l57 lab=MFBS}
C {lab_pin.sym} 820 730 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 780 700 0 0 {name=l59 lab=M2}
C {lab_pin.sym} 820 700 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 670 0 0 {name=l61 lab=M1}
C {lab_pin.sym} 1220 730 0 0 {name=l62 lab=MFB}
C {lab_pin.sym} 1180 700 0 0 {name=l63 lab=CKI}
C {lab_pin.sym} 1220 700 0 0 {name=l64 lab=VSS}
T {minimum keeper pass} 1290 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=MP2 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 670 0 0 {name=l65 lab=MFB}
C {lab_pin.sym} 1620 730 0 0 {name=l66 lab=M1}
C {lab_pin.sym} 1580 700 0 0 {name=l67 lab=CKB}
C {lab_pin.sym} 1620 700 0 0 {name=l68 lab=VDD}
T {long keeper pass} 1690 690 0 0 0.2 0.2 {}
T {slave latch, open while CLK is high} -100 990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1070 0 0 {name=l69 lab=S1}
C {lab_pin.sym} 20 1130 0 0 {name=l70 lab=M2}
C {lab_pin.sym} -20 1100 0 0 {name=l71 lab=CKI}
C {lab_pin.sym} 20 1100 0 0 {name=l72 lab=VSS}
T {minimum pass device} 90 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MP3 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1070 0 0 {name=l73 lab=M2}
C {lab_pin.sym} 420 1130 0 0 {name=l74 lab=S1}
C {lab_pin.sym} 380 1100 0 0 {name=l75 lab=CKB}
C {lab_pin.sym} 420 1100 0 0 {name=l76 lab=VDD}
T {0.2 um p, quicker ripple count} 490 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MPS2 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1070 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 820 1130 0 0 {name=l78 lab=S2}
C {lab_pin.sym} 780 1100 0 0 {name=l79 lab=S1}
C {lab_pin.sym} 820 1100 0 0 {name=l80 lab=VDD}
T {long pull-up} 890 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MNS2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1070 0 0 {name=l81 lab=S2}
C {lab_pin.sym} 1220 1130 0 0 {name=l82 lab=S2S}
C {lab_pin.sym} 1180 1100 0 0 {name=l83 lab=S1}
C {lab_pin.sym} 1220 1100 0 0 {name=l84 lab=VSS}
T {stacked pair, a fifth of the leakage} 1290 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MNS2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1070 0 0 {name=l85 lab=S2S}
C {lab_pin.sym} 1620 1130 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1580 1100 0 0 {name=l87 lab=S1}
C {lab_pin.sym} 1620 1100 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1100 0 0 {name=MPSFA l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1070 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2020 1130 0 0 {name=l90 lab=SFB}
C {lab_pin.sym} 1980 1100 0 0 {name=l91 lab=S2}
C {lab_pin.sym} 2020 1100 0 0 {name=l92 lab=VDD}
T {long pull-up} 2090 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPSFB l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1370 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l94 lab=SFB}
C {lab_pin.sym} -20 1400 0 0 {name=l95 lab=RN}
C {lab_pin.sym} 20 1400 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNSFA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1370 0 0 {name=l97 lab=SFB}
C {lab_pin.sym} 420 1430 0 0 {name=l98 lab=SFBS}
C {lab_pin.sym} 380 1400 0 0 {name=l99 lab=S2}
C {lab_pin.sym} 420 1400 0 0 {name=l100 lab=VSS}
T {series pair} 490 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNSFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1370 0 0 {name=l101 lab=SFBS}
C {lab_pin.sym} 820 1430 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 780 1400 0 0 {name=l103 lab=RN}
C {lab_pin.sym} 820 1400 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1370 0 0 {name=l105 lab=S1}
C {lab_pin.sym} 1220 1430 0 0 {name=l106 lab=SFB}
C {lab_pin.sym} 1180 1400 0 0 {name=l107 lab=CKB}
C {lab_pin.sym} 1220 1400 0 0 {name=l108 lab=VSS}
T {minimum keeper pass} 1290 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MP4 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1370 0 0 {name=l109 lab=SFB}
C {lab_pin.sym} 1620 1430 0 0 {name=l110 lab=S1}
C {lab_pin.sym} 1580 1400 0 0 {name=l111 lab=CKI}
C {lab_pin.sym} 1620 1400 0 0 {name=l112 lab=VDD}
T {long keeper pass} 1690 1390 0 0 0.2 0.2 {}
T {outputs} -100 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPQ l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1770 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=l114 lab=Q}
C {lab_pin.sym} -20 1800 0 0 {name=l115 lab=S1}
C {lab_pin.sym} 20 1800 0 0 {name=l116 lab=VDD}
T {long pull-up, light load} 90 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MNQA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1770 0 0 {name=l117 lab=Q}
C {lab_pin.sym} 420 1830 0 0 {name=l118 lab=QS}
C {lab_pin.sym} 380 1800 0 0 {name=l119 lab=S1}
C {lab_pin.sym} 420 1800 0 0 {name=l120 lab=VSS}
T {stacked pair, a fifth of the leakage} 490 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MNQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1770 0 0 {name=l121 lab=QS}
C {lab_pin.sym} 820 1830 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 780 1800 0 0 {name=l123 lab=S1}
C {lab_pin.sym} 820 1800 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPQN l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1770 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1220 1830 0 0 {name=l126 lab=QN}
C {lab_pin.sym} 1180 1800 0 0 {name=l127 lab=S2}
C {lab_pin.sym} 1220 1800 0 0 {name=l128 lab=VDD}
T {long pull-up, light load} 1290 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MNQNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1770 0 0 {name=l129 lab=QN}
C {lab_pin.sym} 1620 1830 0 0 {name=l130 lab=QNS}
C {lab_pin.sym} 1580 1800 0 0 {name=l131 lab=S2}
C {lab_pin.sym} 1620 1800 0 0 {name=l132 lab=VSS}
T {stacked pair, a fifth of the leakage} 1690 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MNQNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1770 0 0 {name=l133 lab=QNS}
C {lab_pin.sym} 2020 1830 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1980 1800 0 0 {name=l135 lab=S2}
C {lab_pin.sym} 2020 1800 0 0 {name=l136 lab=VSS}
