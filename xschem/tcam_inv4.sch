v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tcam_inv4.sch  Four-times inverter for line drivers
============================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 20 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 40 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 60 0 0 {name=p4 lab=VSS}
T {line driver inverter} -100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.816p ad=0.816p ps=5.48u pd=5.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VDD}
T {4x unit pull-up} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=A}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VSS}
T {4x unit pull-down} 490 -10 0 0 0.2 0.2 {}
