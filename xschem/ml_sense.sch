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
C {ipin.sym} -600 100 0 0 {name=p6 lab=OLE}
C {ipin.sym} -600 120 0 0 {name=p7 lab=MCLR}
C {ipin.sym} -600 140 0 0 {name=p8 lab=VBP}
C {ipin.sym} -600 160 0 0 {name=p9 lab=VBC}
C {ipin.sym} -600 180 0 0 {name=p10 lab=VBS}
C {opin.sym} -600 200 0 0 {name=p11 lab=MATCH}
C {opin.sym} -600 220 0 0 {name=p12 lab=CMP}
C {iopin.sym} -600 240 0 0 {name=p13 lab=VDDML}
C {iopin.sym} -600 260 0 0 {name=p14 lab=VDD}
C {iopin.sym} -600 280 0 0 {name=p15 lab=VSS}
T {match-line source} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSRC l=1u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.816p ad=0.816p ps=5.48u pd=5.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDML}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=NCAS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDML}
T {MSRC 2.4/1: 2.5x bias diode plus narrow-width loss, 22.5 uA} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCAS l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.7u pd=16.7u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=NCAS}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=NSTEER}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=VBC}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=NCAS}
T {MCAS 8/0.3: wide for low drop, well on source} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MON l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=NSTEER}
C {lab_pin.sym} 20 430 0 0 {name=l10 lab=ML}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=GON}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=NSTEER}
T {MON 4/0.13: wide, low gate-source drop for compliance} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MOFF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=NSTEER}
C {lab_pin.sym} 20 630 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=GOFF}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=NSTEER}
T {MOFF 4/0.13: matches MON} 90 590 0 0 0.2 0.2 {}
T {match-line reset} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MRST l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 0 {name=l17 lab=ML}
C {lab_pin.sym} 20 1030 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l19 lab=MLRST}
C {lab_pin.sym} 20 1000 0 0 {name=l20 lab=VSS}
T {MRST 0.15/1: long channel, under 40 uA} 90 990 0 0 0.2 0.2 {}
T {steering drive} 0 1160 0 0 0.3 0.3 {}
T {Skewed for a fast fall so that the switch turning on leads and one switch always conducts} 0 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MGONP l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1370 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l22 lab=GON}
C {lab_pin.sym} -20 1400 0 0 {name=l23 lab=EVAL}
C {lab_pin.sym} 20 1400 0 0 {name=l24 lab=VDD}
T {MGONP 0.22/0.5: weak, slow rise} 90 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MGONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1570 0 0 {name=l25 lab=GON}
C {lab_pin.sym} 20 1630 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 1600 0 0 {name=l27 lab=EVAL}
C {lab_pin.sym} 20 1600 0 0 {name=l28 lab=VSS}
T {MGONN 1/0.13: strong, fast fall} 90 1590 0 0 0.2 0.2 {}
C {tcam_inv.sym} 0 1820 0 0 {name=XEVB}
C {lab_pin.sym} -80 1800 0 0 {name=l29 lab=EVAL}
C {lab_pin.sym} 80 1800 0 0 {name=l30 lab=EVALB}
C {lab_pin.sym} 80 1820 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 80 1840 0 0 {name=l32 lab=VSS}
T {XEVB: unit delay} 150 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MGOFFP l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1970 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 2030 0 0 {name=l34 lab=GOFF}
C {lab_pin.sym} -20 2000 0 0 {name=l35 lab=EVALB}
C {lab_pin.sym} 20 2000 0 0 {name=l36 lab=VDD}
T {MGOFFP 0.22/0.5: weak, slow rise} 90 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MGOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2170 0 0 {name=l37 lab=GOFF}
C {lab_pin.sym} 20 2230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} -20 2200 0 0 {name=l39 lab=EVALB}
C {lab_pin.sym} 20 2200 0 0 {name=l40 lab=VSS}
T {MGOFFN 1/0.13: strong, fast fall} 90 2190 0 0 0.2 0.2 {}
T {preamplifier} 700 -240 0 0 0.3 0.3 {}
T {Runs continuously on its constant tail, so its output follows ML as it crosses REF and VDDML sees no edge} 700 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPT l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 0 {name=l201 lab=VDDML}
C {lab_pin.sym} 720 30 0 0 {name=l202 lab=NPT}
C {lab_pin.sym} 680 0 0 0 {name=l203 lab=VBS}
C {lab_pin.sym} 720 0 0 0 {name=l204 lab=VDDML}
T {MPT 0.8/1: two 0.4/1 tails, 10 uA} 790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPML l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 170 0 0 {name=l205 lab=NPT}
C {lab_pin.sym} 720 230 0 0 {name=l206 lab=PM}
C {lab_pin.sym} 680 200 0 0 {name=l207 lab=ML}
C {lab_pin.sym} 720 200 0 0 {name=l208 lab=NPT}
T {MPML 1.5/0.3: weak inversion, low drain load on PA} 790 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPREF l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 370 0 0 {name=l209 lab=NPT}
C {lab_pin.sym} 720 430 0 0 {name=l210 lab=PA}
C {lab_pin.sym} 680 400 0 0 {name=l211 lab=REF}
C {lab_pin.sym} 720 400 0 0 {name=l212 lab=NPT}
T {MPREF 1.5/0.3: matches MPML} 790 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MPMD l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 570 0 0 {name=l213 lab=PM}
C {lab_pin.sym} 720 630 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 680 600 0 0 {name=l215 lab=PM}
C {lab_pin.sym} 720 600 0 0 {name=l216 lab=VSS}
T {MPMD 0.5/0.3: mirror diode, small gate} 790 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MPMO l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 770 0 0 {name=l217 lab=PA}
C {lab_pin.sym} 720 830 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 680 800 0 0 {name=l219 lab=PM}
C {lab_pin.sym} 720 800 0 0 {name=l220 lab=VSS}
T {MPMO 0.5/0.3: matches MPMD} 790 790 0 0 0.2 0.2 {}
T {conversion to VDD} 1400 -240 0 0 0.3 0.3 {}
T {PA swings from ground to about 0.6 V, so the pull-up is weak and the threshold sits near the NMOS threshold} 1400 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MCVP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=l222 lab=CVN}
C {lab_pin.sym} 1380 0 0 0 {name=l223 lab=PA}
C {lab_pin.sym} 1420 0 0 0 {name=l224 lab=VDD}
T {MCVP 0.15/1: weak pull-up} 1490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MCVN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 170 0 0 {name=l225 lab=CVN}
C {lab_pin.sym} 1420 230 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l227 lab=PA}
C {lab_pin.sym} 1420 200 0 0 {name=l228 lab=VSS}
T {MCVN 0.6/0.13: sets the threshold} 1490 190 0 0 0.2 0.2 {}
C {tcam_inv.sym} 1400 420 0 0 {name=XCMP}
C {lab_pin.sym} 1320 400 0 0 {name=l229 lab=CVN}
C {lab_pin.sym} 1480 400 0 0 {name=l230 lab=CMP}
C {lab_pin.sym} 1480 420 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 1480 440 0 0 {name=l232 lab=VSS}
T {XCMP: drives the trip line} 1550 410 0 0 0.2 0.2 {}
T {output latch} 2800 -240 0 0 0.3 0.3 {}
C {tcam_inv.sym} 2800 20 0 0 {name=XOLB}
C {lab_pin.sym} 2720 0 0 0 {name=l125 lab=OLE}
C {lab_pin.sym} 2880 0 0 0 {name=l126 lab=OLEB}
C {lab_pin.sym} 2880 20 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2880 40 0 0 {name=l128 lab=VSS}
T {XOLB: enable complement} 2950 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MTIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 370 0 0 {name=l133 lab=CVN}
C {lab_pin.sym} 2820 430 0 0 {name=l134 lab=DL}
C {lab_pin.sym} 2780 400 0 0 {name=l135 lab=OLE}
C {lab_pin.sym} 2820 400 0 0 {name=l136 lab=VSS}
T {MTIN 0.3/0.13: input gate} 2890 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MTIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 570 0 0 {name=l137 lab=CVN}
C {lab_pin.sym} 2820 630 0 0 {name=l138 lab=DL}
C {lab_pin.sym} 2780 600 0 0 {name=l139 lab=OLEB}
C {lab_pin.sym} 2820 600 0 0 {name=l140 lab=VDD}
T {MTIP 0.3/0.13: input gate} 2890 590 0 0 0.2 0.2 {}
C {tcam_nor2.sym} 2800 820 0 0 {name=XCLR}
C {lab_pin.sym} 2720 800 0 0 {name=l141 lab=DL}
C {lab_pin.sym} 2720 820 0 0 {name=l142 lab=MCLR}
C {lab_pin.sym} 2880 800 0 0 {name=l143 lab=NQ}
C {lab_pin.sym} 2880 820 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 2880 840 0 0 {name=l145 lab=VSS}
T {XCLR: MCLR clears asynchronously} 2950 810 0 0 0.2 0.2 {}
C {tcam_inv.sym} 2800 1020 0 0 {name=XQB}
C {lab_pin.sym} 2720 1000 0 0 {name=l146 lab=NQ}
C {lab_pin.sym} 2880 1000 0 0 {name=l147 lab=QB}
C {lab_pin.sym} 2880 1020 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 2880 1040 0 0 {name=l149 lab=VSS}
T {XQB: loop inverter} 2950 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MFBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1170 0 0 {name=l150 lab=QB}
C {lab_pin.sym} 2820 1230 0 0 {name=l151 lab=DL}
C {lab_pin.sym} 2780 1200 0 0 {name=l152 lab=OLEB}
C {lab_pin.sym} 2820 1200 0 0 {name=l153 lab=VSS}
T {MFBN 0.15/0.13: keeper gate} 2890 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=MFBP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1370 0 0 {name=l154 lab=QB}
C {lab_pin.sym} 2820 1430 0 0 {name=l155 lab=DL}
C {lab_pin.sym} 2780 1400 0 0 {name=l156 lab=OLE}
C {lab_pin.sym} 2820 1400 0 0 {name=l157 lab=VDD}
T {MFBP 0.15/0.13: keeper gate} 2890 1390 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 2800 1620 0 0 {name=XOUT}
C {lab_pin.sym} 2720 1600 0 0 {name=l158 lab=QB}
C {lab_pin.sym} 2880 1600 0 0 {name=l159 lab=MATCH}
C {lab_pin.sym} 2880 1620 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 2880 1640 0 0 {name=l161 lab=VSS}
T {XOUT: 15 fF load} 2950 1610 0 0 0.2 0.2 {}
