v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tcam_nand2.sch  Two-input static CMOS NAND
============================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 20 0 0 {name=p2 lab=B}
C {opin.sym} -400 40 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VSS}
T {parallel pull-up} -100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=VDD}
T {unit pull-up} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=B}
C {lab_pin.sym} 420 0 0 0 {name=l17 lab=VDD}
T {unit pull-up} 490 -10 0 0 0.2 0.2 {}
T {series pull-down, A at output} -100 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 20 330 0 0 {name=l22 lab=NS}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=A}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
T {2x for two in series} 90 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=NS}
C {lab_pin.sym} 420 330 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=B}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=VSS}
T {2x for two in series} 490 290 0 0 0.2 0.2 {}
