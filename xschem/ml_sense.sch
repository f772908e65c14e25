v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ml_sense.sch  Match-line source, comparator and output latch
============================================================} 0 -600 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=ML}
C {ipin.sym} -600 20 0 0 {name=p2 lab=REF}
C {ipin.sym} -600 40 0 0 {name=p3 lab=EVAL}
C {ipin.sym} -600 60 0 0 {name=p4 lab=MLRST}
C {ipin.sym} -600 80 0 0 {name=p5 lab=OLE}
C {ipin.sym} -600 100 0 0 {name=p6 lab=MCLR}
C {ipin.sym} -600 120 0 0 {name=p7 lab=VBP}
C {ipin.sym} -600 140 0 0 {name=p8 lab=VBC}
C {ipin.sym} -600 160 0 0 {name=p9 lab=VBS}
C {opin.sym} -600 180 0 0 {name=p10 lab=MATCH}
C {opin.sym} -600 200 0 0 {name=p11 lab=CMP}
C {iopin.sym} -600 220 0 0 {name=p12 lab=VDDML}
C {iopin.sym} -600 240 0 0 {name=p13 lab=VDD}
C {iopin.sym} -600 260 0 0 {name=p14 lab=VSS}
T {match-line source} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSRC l=1u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.448p ad=2.448p ps=15.08u pd=15.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDML}
C {lab_pin.sym} -20 0 2 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=NCAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDML}
T {MSRC 7.2/1: 2.25 times the 3.2/1 bias diode, 22.5 uA} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCAS l=0.3u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.448p ad=2.448p ps=15.08u pd=15.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=NCAS}
C {lab_pin.sym} -20 200 2 0 {name=l6 lab=VBC}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=NSTEER}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=NCAS}
T {MCAS 7.2/0.3: same density as the diode cascode, well on source} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MON l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=NSTEER}
C {lab_pin.sym} -20 400 2 0 {name=l10 lab=GON}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=ML}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=NSTEER}
T {MON 1.2/0.13: 60 mV drop, little channel charge into ML as it turns on} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MOFF l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=NSTEER}
C {lab_pin.sym} -20 600 2 0 {name=l14 lab=GOFF}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=NSTEER}
T {MOFF: matches MON} 90 590 0 0 0.2 0.2 {}
T {match-line reset} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MRST l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 0 {name=l17 lab=ML}
C {lab_pin.sym} -20 1000 2 0 {name=l18 lab=MLRST}
C {lab_pin.sym} 20 1030 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l20 lab=VSS}
T {MRST 0.15/0.6: under 40 uA at fast, empties ML within the cycle at slow} 90 990 0 0 0.2 0.2 {}
T {steering drive} 0 1160 0 0 0.3 0.3 {}
T {Skewed for a fast fall so that the switch turning on leads and one switch always conducts} 0 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MGONP l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1370 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 1400 2 0 {name=l22 lab=EVAL}
C {lab_pin.sym} 20 1430 0 0 {name=l23 lab=GON}
C {lab_pin.sym} 20 1400 0 0 {name=l24 lab=VDD}
T {MGONP 0.22/0.5: weak, slow rise} 90 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MGONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1570 0 0 {name=l25 lab=GON}
C {lab_pin.sym} -20 1600 2 0 {name=l26 lab=EVAL}
C {lab_pin.sym} 20 1630 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l28 lab=VSS}
T {MGONN 1/0.13: strong, fast fall} 90 1590 0 0 0.2 0.2 {}
C {tcam_inv.sym} 0 1820 0 0 {name=XEVB}
C {lab_pin.sym} -80 1800 0 0 {name=l29 lab=EVAL}
C {lab_pin.sym} 80 1800 0 0 {name=l30 lab=EVALB}
C {lab_pin.sym} 80 1820 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 80 1840 0 0 {name=l32 lab=VSS}
T {XEVB: unit delay} 150 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MGOFFP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1970 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 2000 2 0 {name=l34 lab=EVALB}
C {lab_pin.sym} 20 2030 0 0 {name=l35 lab=GOFF}
C {lab_pin.sym} 20 2000 0 0 {name=l36 lab=VDD}
T {MGOFFP 0.3/0.13: short overlap at EVAL rise, so ML starts at once} 90 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MGOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2170 0 0 {name=l37 lab=GOFF}
C {lab_pin.sym} -20 2200 2 0 {name=l38 lab=EVALB}
C {lab_pin.sym} 20 2230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l40 lab=VSS}
T {MGOFFN 1/0.13: strong, fast fall} 90 2190 0 0 0.2 0.2 {}
T {preamplifier} 700 -240 0 0 0.3 0.3 {}
T {Runs continuously on its constant tail, so its output follows ML as it crosses REF and VDDML sees no edge} 700 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPT l=1u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.088p ad=1.088p ps=7.08u pd=7.08u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 0 {name=l41 lab=VDDML}
C {lab_pin.sym} 680 0 2 0 {name=l42 lab=VBS}
C {lab_pin.sym} 720 30 0 0 {name=l43 lab=NPT}
C {lab_pin.sym} 720 0 0 0 {name=l44 lab=VDDML}
T {MPT 3.2/1: 0.6 of the 5.33/1 tail diode, 6 uA} 790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPML l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 170 0 0 {name=l45 lab=NPT}
C {lab_pin.sym} 680 200 2 0 {name=l46 lab=ML}
C {lab_pin.sym} 720 230 0 0 {name=l47 lab=PM}
C {lab_pin.sym} 720 200 0 0 {name=l48 lab=NPT}
T {MPML 1.5/0.3: small drain on PA, leaves 0.1 V above VTRIP at cold} 790 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPREF l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 370 0 0 {name=l49 lab=NPT}
C {lab_pin.sym} 680 400 2 0 {name=l50 lab=REF}
C {lab_pin.sym} 720 430 0 0 {name=l51 lab=PA}
C {lab_pin.sym} 720 400 0 0 {name=l52 lab=NPT}
T {MPREF: matches MPML} 790 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MPMD l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 570 0 0 {name=l53 lab=PM}
C {lab_pin.sym} 680 600 2 0 {name=l54 lab=PM}
C {lab_pin.sym} 720 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 720 600 0 0 {name=l56 lab=VSS}
T {MPMD 0.6/0.3: mirror diode, keeps the ML-side input saturated at 0.1 V at slow} 790 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MPMO l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 770 0 0 {name=l57 lab=PA}
C {lab_pin.sym} 680 800 2 0 {name=l58 lab=PM}
C {lab_pin.sym} 720 830 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 720 800 0 0 {name=l60 lab=VSS}
T {MPMO: matches MPMD} 790 790 0 0 0.2 0.2 {}
T {conversion to VDD} 1400 -240 0 0 0.3 0.3 {}
T {PA swings from ground to about 0.6 V at fast, so the pull-up is weak and the threshold sits near the NMOS threshold} 1400 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MCVS l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -30 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} 1080 0 2 0 {name=l301 lab=VSS}
C {lab_pin.sym} 1120 30 0 0 {name=l302 lab=NCV}
C {lab_pin.sym} 1120 0 0 0 {name=l303 lab=VDD}
T {MCVS 0.15/0.6: always on, starves the pull-up} 1190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MCVP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 0 {name=l61 lab=NCV}
C {lab_pin.sym} 1380 0 2 0 {name=l62 lab=PA}
C {lab_pin.sym} 1420 30 0 0 {name=l63 lab=CVN}
C {lab_pin.sym} 1420 0 0 0 {name=l64 lab=VDD}
T {MCVP 0.15/0.13: the only pull-up gate on PA, kept small because PA sets the comparator delay} 1490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MCVN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 170 0 0 {name=l65 lab=CVN}
C {lab_pin.sym} 1380 200 2 0 {name=l66 lab=PA}
C {lab_pin.sym} 1420 230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l68 lab=VSS}
T {MCVN 0.8/0.13: threshold well under the ceiling of PA at fast, where the offset came from} 1490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MCMPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 370 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1380 400 2 0 {name=l70 lab=CVN}
C {lab_pin.sym} 1420 430 0 0 {name=l71 lab=CMP}
C {lab_pin.sym} 1420 400 0 0 {name=l72 lab=VDD}
T {MCMPP 2/0.13: drives the 20 fF trip line} 1490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MCMPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 570 0 0 {name=l73 lab=CMP}
C {lab_pin.sym} 1380 600 2 0 {name=l74 lab=CVN}
C {lab_pin.sym} 1420 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l76 lab=VSS}
T {MCMPN 1/0.13: half of p} 1490 590 0 0 0.2 0.2 {}
T {output latch} 2800 -240 0 0 0.3 0.3 {}
T {While OLE is high, DL is pulled down by an NMOS stack on OLE and CMP, or pulled up by one PMOS whose gate UPB takes a low CMP through MUPN, so both edges start from OLE itself. UPB floats high for a match while OLE is high. CVN carries no latch gate because its rise is slow. MATCH is an inverter of DL. MCLR clears through the latch NOR and the keeper, which is closed whenever MCLR can rise} 2800 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MUPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -30 0 0 {name=l200 lab=UPB}
C {lab_pin.sym} 2780 0 2 0 {name=l201 lab=OLE}
C {lab_pin.sym} 2820 30 0 0 {name=l202 lab=CMP}
C {lab_pin.sym} 2820 0 0 0 {name=l203 lab=VSS}
T {MUPN 1/0.13: passes a low CMP onto UPB while OLE is high} 2890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MUPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 370 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 2780 400 2 0 {name=l209 lab=OLE}
C {lab_pin.sym} 2820 430 0 0 {name=l210 lab=UPB}
C {lab_pin.sym} 2820 400 0 0 {name=l211 lab=VDD}
T {MUPP 0.3/0.13: releases the pull-up as OLE falls} 2890 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MDP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 770 0 0 {name=l216 lab=VDD}
C {lab_pin.sym} 2780 800 2 0 {name=l217 lab=UPB}
C {lab_pin.sym} 2820 830 0 0 {name=l218 lab=DL}
C {lab_pin.sym} 2820 800 0 0 {name=l219 lab=VDD}
T {MDP 2.5/0.13: data pull-up, one device} 2890 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=MDN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 970 0 0 {name=l220 lab=DL}
C {lab_pin.sym} 2780 1000 2 0 {name=l221 lab=OLE}
C {lab_pin.sym} 2820 1030 0 0 {name=l222 lab=NDN}
C {lab_pin.sym} 2820 1000 0 0 {name=l223 lab=VSS}
T {MDN2 1.5/0.13: enable, next to DL} 2890 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MDN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1170 0 0 {name=l224 lab=NDN}
C {lab_pin.sym} 2780 1200 2 0 {name=l225 lab=CMP}
C {lab_pin.sym} 2820 1230 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 2820 1200 0 0 {name=l227 lab=VSS}
T {MDN1 1.5/0.13: data pull-down} 2890 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=MOUTP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1370 0 0 {name=l228 lab=VDD}
C {lab_pin.sym} 2780 1400 2 0 {name=l229 lab=DL}
C {lab_pin.sym} 2820 1430 0 0 {name=l230 lab=MATCH}
C {lab_pin.sym} 2820 1400 0 0 {name=l231 lab=VDD}
T {MOUTP 3/0.13: raises MATCH as fast as MOUTN drops it} 2890 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MOUTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1570 0 0 {name=l232 lab=MATCH}
C {lab_pin.sym} 2780 1600 2 0 {name=l233 lab=DL}
C {lab_pin.sym} 2820 1630 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 2820 1600 0 0 {name=l235 lab=VSS}
T {MOUTN 2/0.13: drops MATCH, 15 fF} 2890 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=MCLRPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1770 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} 2780 1800 2 0 {name=l237 lab=MCLR}
C {lab_pin.sym} 2820 1830 0 0 {name=l238 lab=NCLR}
C {lab_pin.sym} 2820 1800 0 0 {name=l239 lab=VDD}
T {MCLRPB 0.6/0.13: latch NOR, MCLR side} 2890 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2000 0 0 {name=MCLRPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1970 0 0 {name=l240 lab=NCLR}
C {lab_pin.sym} 2780 2000 2 0 {name=l241 lab=DL}
C {lab_pin.sym} 2820 2030 0 0 {name=l242 lab=NQ}
C {lab_pin.sym} 2820 2000 0 0 {name=l243 lab=VDD}
T {MCLRPA 0.6/0.13: latch NOR, small load on DL} 2890 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2200 0 0 {name=MCLRNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 2170 0 0 {name=l244 lab=NQ}
C {lab_pin.sym} 2780 2200 2 0 {name=l245 lab=DL}
C {lab_pin.sym} 2820 2230 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 2820 2200 0 0 {name=l247 lab=VSS}
T {MCLRNA 0.3/0.13: latch NOR} 2890 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=MCLRNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 2370 0 0 {name=l248 lab=NQ}
C {lab_pin.sym} 2780 2400 2 0 {name=l249 lab=MCLR}
C {lab_pin.sym} 2820 2430 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 2820 2400 0 0 {name=l251 lab=VSS}
T {MCLRNB 0.3/0.13: MCLR clears asynchronously} 2890 2390 0 0 0.2 0.2 {}
C {tcam_inv.sym} 2800 2620 0 0 {name=XQB}
C {lab_pin.sym} 2720 2600 0 0 {name=l252 lab=NQ}
C {lab_pin.sym} 2880 2600 0 0 {name=l253 lab=QB}
C {lab_pin.sym} 2880 2620 0 0 {name=l254 lab=VDD}
C {lab_pin.sym} 2880 2640 0 0 {name=l255 lab=VSS}
T {XQB: loop inverter} 2950 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2800 0 0 {name=MFBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 2770 0 0 {name=l256 lab=QB}
C {lab_pin.sym} 2780 2800 2 0 {name=l257 lab=UPB}
C {lab_pin.sym} 2820 2830 0 0 {name=l258 lab=DL}
C {lab_pin.sym} 2820 2800 0 0 {name=l259 lab=VSS}
T {MFBN 0.15/0.13: keeper gate, off while UPB pulls DL up} 2890 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=MFBP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 2970 0 0 {name=l260 lab=QB}
C {lab_pin.sym} 2780 3000 2 0 {name=l261 lab=OLE}
C {lab_pin.sym} 2820 3030 0 0 {name=l262 lab=DL}
C {lab_pin.sym} 2820 3000 0 0 {name=l263 lab=VDD}
T {MFBP 0.15/0.13: keeper gate} 2890 2990 0 0 0.2 0.2 {}
