v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tcam_nor2.sch  Two-input static CMOS NOR
============================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 20 0 0 {name=p2 lab=B}
C {opin.sym} -400 40 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VSS}
T {series pull-up, A at output} -100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=PS}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=VDD}
T {2x for two in series} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 0 {name=l14 lab=PS}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=A}
C {lab_pin.sym} 420 0 0 0 {name=l17 lab=VDD}
T {2x for two in series} 490 -10 0 0 0.2 0.2 {}
T {parallel pull-down} -100 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 20 330 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=A}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
T {unit pull-down} 90 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 420 330 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=B}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=VSS}
T {unit pull-down} 490 290 0 0 0.2 0.2 {}
