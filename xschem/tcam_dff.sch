v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tcam_dff.sch  Rising-edge flip-flop with active-low reset
============================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=D}
C {ipin.sym} -400 20 0 0 {name=p2 lab=CLK}
C {ipin.sym} -400 40 0 0 {name=p3 lab=RN}
C {opin.sym} -400 60 0 0 {name=p4 lab=Q}
C {opin.sym} -400 80 0 0 {name=p5 lab=QN}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p7 lab=VSS}
T {local clock phases} -100 -110 0 0 0.3 0.3 {}
C {tcam_inv.sym} 0 0 0 0 {name=xckb}
C {lab_pin.sym} -80 -20 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 80 -20 0 0 {name=l11 lab=CKB}
C {lab_pin.sym} 80 0 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 80 20 0 0 {name=l13 lab=VSS}
C {tcam_inv.sym} 400 0 0 0 {name=xcki}
C {lab_pin.sym} 320 -20 0 0 {name=l15 lab=CKB}
C {lab_pin.sym} 480 -20 0 0 {name=l16 lab=CKI}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 480 20 0 0 {name=l18 lab=VSS}
T {master latch, open while CLK is low} -100 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=D}
C {lab_pin.sym} 20 330 0 0 {name=l22 lab=M1}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=CKB}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
T {unit pass pair} 90 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=M1}
C {lab_pin.sym} 420 330 0 0 {name=l28 lab=D}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=CKI}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=VDD}
T {unit pass pair} 490 290 0 0 0.2 0.2 {}
C {tcam_nand2.sym} 800 300 0 0 {name=xm2}
C {lab_pin.sym} 720 280 0 0 {name=l33 lab=M1}
C {lab_pin.sym} 720 300 0 0 {name=l34 lab=RN}
C {lab_pin.sym} 880 280 0 0 {name=l35 lab=M2}
C {lab_pin.sym} 880 300 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 880 320 0 0 {name=l37 lab=VSS}
T {RN low forces M2 high} 740 395 0 0 0.2 0.2 {}
C {tcam_inv.sym} 1200 300 0 0 {name=xmfb}
C {lab_pin.sym} 1120 280 0 0 {name=l40 lab=M2}
C {lab_pin.sym} 1280 280 0 0 {name=l41 lab=MFB}
C {lab_pin.sym} 1280 300 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1280 320 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 270 0 0 {name=l45 lab=MFB}
C {lab_pin.sym} 1620 330 0 0 {name=l46 lab=M1}
C {lab_pin.sym} 1580 300 0 0 {name=l47 lab=CKI}
C {lab_pin.sym} 1620 300 0 0 {name=l48 lab=VSS}
T {unit keeper pass pair} 1690 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 270 0 0 {name=l51 lab=M1}
C {lab_pin.sym} 2020 330 0 0 {name=l52 lab=MFB}
C {lab_pin.sym} 1980 300 0 0 {name=l53 lab=CKB}
C {lab_pin.sym} 2020 300 0 0 {name=l54 lab=VDD}
T {unit keeper pass pair} 2090 290 0 0 0.2 0.2 {}
T {slave latch, open while CLK is high} -100 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l58 lab=M2}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=S1}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=CKI}
C {lab_pin.sym} 20 600 0 0 {name=l61 lab=VSS}
T {unit pass pair} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 570 0 0 {name=l64 lab=S1}
C {lab_pin.sym} 420 630 0 0 {name=l65 lab=M2}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=CKB}
C {lab_pin.sym} 420 600 0 0 {name=l67 lab=VDD}
T {unit pass pair} 490 590 0 0 0.2 0.2 {}
C {tcam_inv.sym} 800 600 0 0 {name=xs2}
C {lab_pin.sym} 720 580 0 0 {name=l70 lab=S1}
C {lab_pin.sym} 880 580 0 0 {name=l71 lab=S2}
C {lab_pin.sym} 880 600 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 880 620 0 0 {name=l73 lab=VSS}
C {tcam_nand2.sym} 1200 600 0 0 {name=xsfb}
C {lab_pin.sym} 1120 580 0 0 {name=l75 lab=S2}
C {lab_pin.sym} 1120 600 0 0 {name=l76 lab=RN}
C {lab_pin.sym} 1280 580 0 0 {name=l77 lab=SFB}
C {lab_pin.sym} 1280 600 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1280 620 0 0 {name=l79 lab=VSS}
T {RN low holds S1 high} 1140 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 0 0 {name=l82 lab=SFB}
C {lab_pin.sym} 1620 630 0 0 {name=l83 lab=S1}
C {lab_pin.sym} 1580 600 0 0 {name=l84 lab=CKB}
C {lab_pin.sym} 1620 600 0 0 {name=l85 lab=VSS}
T {unit keeper pass pair} 1690 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 570 0 0 {name=l88 lab=S1}
C {lab_pin.sym} 2020 630 0 0 {name=l89 lab=SFB}
C {lab_pin.sym} 1980 600 0 0 {name=l90 lab=CKI}
C {lab_pin.sym} 2020 600 0 0 {name=l91 lab=VDD}
T {unit keeper pass pair} 2090 590 0 0 0.2 0.2 {}
T {output buffers} -100 790 0 0 0.3 0.3 {}
C {tcam_inv.sym} 0 900 0 0 {name=xq}
C {lab_pin.sym} -80 880 0 0 {name=l95 lab=S1}
C {lab_pin.sym} 80 880 0 0 {name=l96 lab=Q}
C {lab_pin.sym} 80 900 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 80 920 0 0 {name=l98 lab=VSS}
C {tcam_inv.sym} 400 900 0 0 {name=xqn}
C {lab_pin.sym} 320 880 0 0 {name=l100 lab=S2}
C {lab_pin.sym} 480 880 0 0 {name=l101 lab=QN}
C {lab_pin.sym} 480 900 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 480 920 0 0 {name=l103 lab=VSS}
