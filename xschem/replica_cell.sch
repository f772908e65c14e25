v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_cell.sch   Match-line load of one stored care bit} -600 -600 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=ML}
C {iopin.sym} -600 -370 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MDX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=lMDXD lab=ML}
C {lab_pin.sym} -20 0 2 0 {name=lMDXG lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=lMDXS lab=NX}
C {lab_pin.sym} 20 0 0 0 {name=lMDXB lab=VSS}
T {as MDX of tcam_cell, held on} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 0 {name=lMSXD lab=NX}
C {lab_pin.sym} -20 200 2 0 {name=lMSXG lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=lMSXS lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=lMSXB lab=VSS}
T {as MSX of tcam_cell, held off} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MDY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 0 {name=lMDYD lab=ML}
C {lab_pin.sym} 280 0 2 0 {name=lMDYG lab=VSS}
C {lab_pin.sym} 320 30 0 0 {name=lMDYS lab=NY}
C {lab_pin.sym} 320 0 0 0 {name=lMDYB lab=VSS}
T {as MDY of tcam_cell, held off} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MSY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 170 0 0 {name=lMSYD lab=NY}
C {lab_pin.sym} 280 200 2 0 {name=lMSYG lab=VSS}
C {lab_pin.sym} 320 230 0 0 {name=lMSYS lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=lMSYB lab=VSS}
T {as MSY of tcam_cell, held off} 340 180 0 0 0.2 0.2 {}
