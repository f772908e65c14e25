v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tcam_cell.sch   Ternary CAM bit, two latches and compare stacks} -600 -600 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=ML}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=SL}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=SLB}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=WL}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=BLX}
C {ipin.sym} -600 -250 0 0 {name=p5 lab=BLXB}
C {ipin.sym} -600 -220 0 0 {name=p6 lab=BLY}
C {ipin.sym} -600 -190 0 0 {name=p7 lab=BLYB}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -130 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPX1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=lMPX1S lab=VDD}
C {lab_pin.sym} -20 0 2 0 {name=lMPX1G lab=XB}
C {lab_pin.sym} 20 30 0 0 {name=lMPX1D lab=X}
C {lab_pin.sym} 20 0 0 0 {name=lMPX1B lab=VDD}
T {long and weak: leakage, writable} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNX1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 0 {name=lMNX1D lab=X}
C {lab_pin.sym} -20 200 2 0 {name=lMNX1G lab=XB}
C {lab_pin.sym} 20 230 0 0 {name=lMNX1S lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=lMNX1B lab=VSS}
T {minimum: never read through access} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPX2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 0 {name=lMPX2S lab=VDD}
C {lab_pin.sym} 280 0 2 0 {name=lMPX2G lab=X}
C {lab_pin.sym} 320 30 0 0 {name=lMPX2D lab=XB}
C {lab_pin.sym} 320 0 0 0 {name=lMPX2B lab=VDD}
T {long and weak: leakage, writable} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNX2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 170 0 0 {name=lMNX2D lab=XB}
C {lab_pin.sym} 280 200 2 0 {name=lMNX2G lab=X}
C {lab_pin.sym} 320 230 0 0 {name=lMNX2S lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=lMNX2B lab=VSS}
T {minimum: never read through access} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MAX1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=lMAX1D lab=BLX}
C {lab_pin.sym} 580 0 2 0 {name=lMAX1G lab=WL}
C {lab_pin.sym} 620 30 0 0 {name=lMAX1S lab=X}
C {lab_pin.sym} 620 0 0 0 {name=lMAX1B lab=VSS}
T {minimum, beats the 0.15/0.5 pull-up} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MAX2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 0 {name=lMAX2D lab=BLXB}
C {lab_pin.sym} 580 200 2 0 {name=lMAX2G lab=WL}
C {lab_pin.sym} 620 230 0 0 {name=lMAX2S lab=XB}
C {lab_pin.sym} 620 200 0 0 {name=lMAX2B lab=VSS}
T {minimum, beats the 0.15/0.5 pull-up} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPY1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 0 {name=lMPY1S lab=VDD}
C {lab_pin.sym} 1180 0 2 0 {name=lMPY1G lab=YB}
C {lab_pin.sym} 1220 30 0 0 {name=lMPY1D lab=Y}
C {lab_pin.sym} 1220 0 0 0 {name=lMPY1B lab=VDD}
T {long and weak: leakage, writable} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNY1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 170 0 0 {name=lMNY1D lab=Y}
C {lab_pin.sym} 1180 200 2 0 {name=lMNY1G lab=YB}
C {lab_pin.sym} 1220 230 0 0 {name=lMNY1S lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=lMNY1B lab=VSS}
T {minimum: never read through access} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPY2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -30 0 0 {name=lMPY2S lab=VDD}
C {lab_pin.sym} 1480 0 2 0 {name=lMPY2G lab=Y}
C {lab_pin.sym} 1520 30 0 0 {name=lMPY2D lab=YB}
C {lab_pin.sym} 1520 0 0 0 {name=lMPY2B lab=VDD}
T {long and weak: leakage, writable} 1540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNY2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 170 0 0 {name=lMNY2D lab=YB}
C {lab_pin.sym} 1480 200 2 0 {name=lMNY2G lab=Y}
C {lab_pin.sym} 1520 230 0 0 {name=lMNY2S lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=lMNY2B lab=VSS}
T {minimum: never read through access} 1540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MAY1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 0 {name=lMAY1D lab=BLY}
C {lab_pin.sym} 1780 0 2 0 {name=lMAY1G lab=WL}
C {lab_pin.sym} 1820 30 0 0 {name=lMAY1S lab=Y}
C {lab_pin.sym} 1820 0 0 0 {name=lMAY1B lab=VSS}
T {minimum, beats the 0.15/0.5 pull-up} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MAY2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 170 0 0 {name=lMAY2D lab=BLYB}
C {lab_pin.sym} 1780 200 2 0 {name=lMAY2G lab=WL}
C {lab_pin.sym} 1820 230 0 0 {name=lMAY2S lab=YB}
C {lab_pin.sym} 1820 200 0 0 {name=lMAY2B lab=VSS}
T {minimum, beats the 0.15/0.5 pull-up} 1840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MDX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 470 0 0 {name=lMDXD lab=ML}
C {lab_pin.sym} -20 500 2 0 {name=lMDXG lab=X}
C {lab_pin.sym} 20 530 0 0 {name=lMDXS lab=NX}
C {lab_pin.sym} 20 500 0 0 {name=lMDXB lab=VSS}
T {0.5u halves the miss level, keeps VTRIP low} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MSX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 0 {name=lMSXD lab=NX}
C {lab_pin.sym} -20 700 2 0 {name=lMSXG lab=SLB}
C {lab_pin.sym} 20 730 0 0 {name=lMSXS lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=lMSXB lab=VSS}
T {search device at ground, no SL kick on ML} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MDY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 470 0 0 {name=lMDYD lab=ML}
C {lab_pin.sym} 280 500 2 0 {name=lMDYG lab=Y}
C {lab_pin.sym} 320 530 0 0 {name=lMDYS lab=NY}
C {lab_pin.sym} 320 500 0 0 {name=lMDYB lab=VSS}
T {0.5u halves the miss level, keeps VTRIP low} 340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MSY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 670 0 0 {name=lMSYD lab=NY}
C {lab_pin.sym} 280 700 2 0 {name=lMSYG lab=SL}
C {lab_pin.sym} 320 730 0 0 {name=lMSYS lab=VSS}
C {lab_pin.sym} 320 700 0 0 {name=lMSYB lab=VSS}
T {search device at ground, no SL kick on ML} 340 680 0 0 0.2 0.2 {}
