v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sl_driver.sch  Search-line driver for one key bit
============================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 20 0 0 {name=p2 lab=KEY}
C {ipin.sym} -400 40 0 0 {name=p3 lab=SRCH}
C {opin.sym} -400 60 0 0 {name=p4 lab=SL}
C {opin.sym} -400 80 0 0 {name=p5 lab=SLB}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VDDDRV}
C {iopin.sym} -400 120 0 0 {name=p7 lab=VSS}
T {key flop} -100 -110 0 0 0.3 0.3 {}
C {tcam_key_dff.sym} 0 0 0 0 {name=xkey}
C {lab_pin.sym} -80 -30 0 0 {name=l1 lab=KEY}
C {lab_pin.sym} -80 -10 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 80 -30 0 0 {name=l3 lab=KQ}
C {lab_pin.sym} 80 -10 0 0 {name=l4 lab=KQN}
C {lab_pin.sym} 80 10 0 0 {name=l5 lab=VDDDRV}
C {lab_pin.sym} 80 30 0 0 {name=l6 lab=VSS}
T {search strobe, shared by both lines} -100 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l7 lab=VDDDRV}
C {lab_pin.sym} 20 330 0 0 {name=l8 lab=SRCHB}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=SRCH}
C {lab_pin.sym} 20 300 0 0 {name=l10 lab=VDDDRV}
T {turns the lines off after a search} 90 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 0 {name=l11 lab=SRCHB}
C {lab_pin.sym} 420 330 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l13 lab=SRCH}
C {lab_pin.sym} 420 300 0 0 {name=l14 lab=VSS}
T {one strobe for both lines, off in standby} 490 290 0 0 0.2 0.2 {}
T {SL gate select and driver} -100 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MTSLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l15 lab=GSL}
C {lab_pin.sym} 20 630 0 0 {name=l16 lab=SRCHB}
C {lab_pin.sym} -20 600 0 0 {name=l17 lab=KQ}
C {lab_pin.sym} 20 600 0 0 {name=l18 lab=VSS}
T {passes the strobe to the keyed line} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MTSLP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 570 0 0 {name=l19 lab=SRCHB}
C {lab_pin.sym} 420 630 0 0 {name=l20 lab=GSL}
C {lab_pin.sym} 380 600 0 0 {name=l21 lab=KQN}
C {lab_pin.sym} 420 600 0 0 {name=l22 lab=VDDDRV}
T {restores the gate to VDDDRV} 490 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MKSL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 570 0 0 {name=l23 lab=VDDDRV}
C {lab_pin.sym} 820 630 0 0 {name=l24 lab=GSL}
C {lab_pin.sym} 780 600 0 0 {name=l25 lab=KQ}
C {lab_pin.sym} 820 600 0 0 {name=l26 lab=VDDDRV}
T {holds the other line off} 890 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MDSLP l=0.17u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 570 0 0 {name=l27 lab=VDDDRV}
C {lab_pin.sym} 1220 630 0 0 {name=l28 lab=SL}
C {lab_pin.sym} 1180 600 0 0 {name=l29 lab=GSL}
C {lab_pin.sym} 1220 600 0 0 {name=l30 lab=VDDDRV}
T {3/0.17: a third of the 8/0.25 gate, no more leakage} 1290 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MDSLN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 0 0 {name=l31 lab=SL}
C {lab_pin.sym} 1620 630 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1580 600 0 0 {name=l33 lab=GSL}
C {lab_pin.sym} 1620 600 0 0 {name=l34 lab=VSS}
T {release is not timed} 1690 590 0 0 0.2 0.2 {}
T {SLB gate select and driver} -100 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MTSLBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 0 {name=l35 lab=GSLB}
C {lab_pin.sym} 20 930 0 0 {name=l36 lab=SRCHB}
C {lab_pin.sym} -20 900 0 0 {name=l37 lab=KQN}
C {lab_pin.sym} 20 900 0 0 {name=l38 lab=VSS}
T {passes the strobe to the keyed line} 90 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MTSLBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 870 0 0 {name=l39 lab=SRCHB}
C {lab_pin.sym} 420 930 0 0 {name=l40 lab=GSLB}
C {lab_pin.sym} 380 900 0 0 {name=l41 lab=KQ}
C {lab_pin.sym} 420 900 0 0 {name=l42 lab=VDDDRV}
T {restores the gate to VDDDRV} 490 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MKSLB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 870 0 0 {name=l43 lab=VDDDRV}
C {lab_pin.sym} 820 930 0 0 {name=l44 lab=GSLB}
C {lab_pin.sym} 780 900 0 0 {name=l45 lab=KQN}
C {lab_pin.sym} 820 900 0 0 {name=l46 lab=VDDDRV}
T {holds the other line off} 890 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MDSLBP l=0.17u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 870 0 0 {name=l47 lab=VDDDRV}
C {lab_pin.sym} 1220 930 0 0 {name=l48 lab=SLB}
C {lab_pin.sym} 1180 900 0 0 {name=l49 lab=GSLB}
C {lab_pin.sym} 1220 900 0 0 {name=l50 lab=VDDDRV}
T {3/0.17: a third of the 8/0.25 gate, no more leakage} 1290 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MDSLBN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 870 0 0 {name=l51 lab=SLB}
C {lab_pin.sym} 1620 930 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1580 900 0 0 {name=l53 lab=GSLB}
C {lab_pin.sym} 1620 900 0 0 {name=l54 lab=VSS}
T {release is not timed} 1690 890 0 0 0.2 0.2 {}
