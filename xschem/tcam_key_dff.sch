v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tcam_key_dff.sch  Key flip-flop, fast clock to output
============================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=D}
C {ipin.sym} -400 20 0 0 {name=p2 lab=CLK}
C {opin.sym} -400 40 0 0 {name=p3 lab=Q}
C {opin.sym} -400 60 0 0 {name=p4 lab=QN}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VSS}
T {local clock phases} -100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCKB l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {0.2 um pull-up, key before SRCH} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNCKB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {minimum pull-down} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPCKI l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=CKI}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=CKB}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {0.2 um pull-up, key before SRCH} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNCKI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=CKI}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=CKB}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {minimum pull-down} 1290 -10 0 0 0.2 0.2 {}
T {master latch, open while CLK is low} -100 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=M1}
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=D}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=CKB}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
T {2x pass, clock-to-key path} 90 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP1 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=D}
C {lab_pin.sym} 420 330 0 0 {name=l22 lab=M1}
C {lab_pin.sym} 380 300 0 0 {name=l23 lab=CKI}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=VDD}
T {0.2 um pass, clock-to-key path} 490 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPM2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 820 330 0 0 {name=l26 lab=M2}
C {lab_pin.sym} 780 300 0 0 {name=l27 lab=M1}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=VDD}
T {0.2 um pull-up, key before SRCH} 890 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNM2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=M2}
C {lab_pin.sym} 1220 330 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l31 lab=M1}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=VSS}
T {minimum pull-down} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPMF l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1620 330 0 0 {name=l34 lab=MFB}
C {lab_pin.sym} 1580 300 0 0 {name=l35 lab=M2}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=VDD}
T {long keeper pull-up} 1690 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNMFA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 270 0 0 {name=l37 lab=MFB}
C {lab_pin.sym} 2020 330 0 0 {name=l38 lab=MFS}
C {lab_pin.sym} 1980 300 0 0 {name=l39 lab=M2}
C {lab_pin.sym} 2020 300 0 0 {name=l40 lab=VSS}
T {stacked pair, a fifth of the leakage} 2090 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MNMFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 270 0 0 {name=l41 lab=MFS}
C {lab_pin.sym} 2420 330 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 2380 300 0 0 {name=l43 lab=M2}
C {lab_pin.sym} 2420 300 0 0 {name=l44 lab=VSS}
T {stacked pair, a fifth of the leakage} 2490 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=M1}
C {lab_pin.sym} 20 630 0 0 {name=l46 lab=MFB}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=CKI}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=VSS}
T {minimum keeper pass} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 570 0 0 {name=l49 lab=MFB}
C {lab_pin.sym} 420 630 0 0 {name=l50 lab=M1}
C {lab_pin.sym} 380 600 0 0 {name=l51 lab=CKB}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=VDD}
T {long keeper pass} 490 590 0 0 0.2 0.2 {}
T {slave latch, open while CLK is high} -100 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 0 {name=l53 lab=S1}
C {lab_pin.sym} 20 930 0 0 {name=l54 lab=M2}
C {lab_pin.sym} -20 900 0 0 {name=l55 lab=CKI}
C {lab_pin.sym} 20 900 0 0 {name=l56 lab=VSS}
T {2x pass, clock-to-key path} 90 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MP3 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 870 0 0 {name=l57 lab=M2}
C {lab_pin.sym} 420 930 0 0 {name=l58 lab=S1}
C {lab_pin.sym} 380 900 0 0 {name=l59 lab=CKB}
C {lab_pin.sym} 420 900 0 0 {name=l60 lab=VDD}
T {0.2 um pass, clock-to-key path} 490 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPS2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 870 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 820 930 0 0 {name=l62 lab=S2}
C {lab_pin.sym} 780 900 0 0 {name=l63 lab=S1}
C {lab_pin.sym} 820 900 0 0 {name=l64 lab=VDD}
T {0.2 um pull-up, key before SRCH} 890 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 870 0 0 {name=l65 lab=S2}
C {lab_pin.sym} 1220 930 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1180 900 0 0 {name=l67 lab=S1}
C {lab_pin.sym} 1220 900 0 0 {name=l68 lab=VSS}
T {minimum pull-down} 1290 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPSF l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 870 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1620 930 0 0 {name=l70 lab=SFB}
C {lab_pin.sym} 1580 900 0 0 {name=l71 lab=S2}
C {lab_pin.sym} 1620 900 0 0 {name=l72 lab=VDD}
T {long keeper pull-up} 1690 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNSFA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 870 0 0 {name=l73 lab=SFB}
C {lab_pin.sym} 2020 930 0 0 {name=l74 lab=SFS}
C {lab_pin.sym} 1980 900 0 0 {name=l75 lab=S2}
C {lab_pin.sym} 2020 900 0 0 {name=l76 lab=VSS}
T {stacked pair, a fifth of the leakage} 2090 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MNSFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 870 0 0 {name=l77 lab=SFS}
C {lab_pin.sym} 2420 930 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2380 900 0 0 {name=l79 lab=S2}
C {lab_pin.sym} 2420 900 0 0 {name=l80 lab=VSS}
T {stacked pair, a fifth of the leakage} 2490 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=S1}
C {lab_pin.sym} 20 1230 0 0 {name=l82 lab=SFB}
C {lab_pin.sym} -20 1200 0 0 {name=l83 lab=CKB}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=VSS}
T {minimum keeper pass} 90 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1170 0 0 {name=l85 lab=SFB}
C {lab_pin.sym} 420 1230 0 0 {name=l86 lab=S1}
C {lab_pin.sym} 380 1200 0 0 {name=l87 lab=CKI}
C {lab_pin.sym} 420 1200 0 0 {name=l88 lab=VDD}
T {long keeper pass} 490 1190 0 0 0.2 0.2 {}
T {outputs} -100 1390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPQ l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 20 1530 0 0 {name=l90 lab=Q}
C {lab_pin.sym} -20 1500 0 0 {name=l91 lab=S1}
C {lab_pin.sym} 20 1500 0 0 {name=l92 lab=VDD}
T {drives the select pass gates} 90 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MNQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1470 0 0 {name=l93 lab=Q}
C {lab_pin.sym} 420 1530 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 380 1500 0 0 {name=l95 lab=S1}
C {lab_pin.sym} 420 1500 0 0 {name=l96 lab=VSS}
T {minimum pull-down} 490 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPQN l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1470 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 820 1530 0 0 {name=l98 lab=QN}
C {lab_pin.sym} 780 1500 0 0 {name=l99 lab=S2}
C {lab_pin.sym} 820 1500 0 0 {name=l100 lab=VDD}
T {drives the select pass gates} 890 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MNQN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1470 0 0 {name=l101 lab=QN}
C {lab_pin.sym} 1220 1530 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1180 1500 0 0 {name=l103 lab=S2}
C {lab_pin.sym} 1220 1500 0 0 {name=l104 lab=VSS}
T {minimum pull-down} 1290 1490 0 0 0.2 0.2 {}
