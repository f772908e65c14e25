v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch  Match-line bias mirrors and reference ladder
============================================================} -600 -600 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=IREF}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=BIAS_EN}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=TRIM}
C {opin.sym} -600 -310 0 0 {name=p3 lab=VBP}
C {opin.sym} -600 -280 0 0 {name=p4 lab=VBC}
C {opin.sym} -600 -250 0 0 {name=p5 lab=VBS}
C {opin.sym} -600 -220 0 0 {name=p6 lab=VREF}
C {opin.sym} -600 -190 0 0 {name=p7 lab=VTRIP}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=VDDML}
C {iopin.sym} -600 -130 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -100 0 0 {name=p10 lab=VSS}
T {mirror and enable} 0 -200 0 0 0.3 0.3 {}
T {tail line} 600 -200 0 0 0.3 0.3 {}
T {reference ladder} 1200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MDIO l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=lMDIOS lab=VDDML}
C {lab_pin.sym} -20 0 2 0 {name=lMDIOG lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=lMDIOD lab=NDIO}
C {lab_pin.sym} 20 0 0 0 {name=lMDIOB lab=VDDML}
T {MDIO 0.8/1: copies carry 0.9 of the 25 uA plan, which keeps power under 1.2 mW} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCIR l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.544p ad=0.544p ps=3.88u pd=3.88u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 0 {name=lMCIRS lab=NDIO}
C {lab_pin.sym} -20 200 2 0 {name=lMCIRG lab=VBC}
C {lab_pin.sym} 20 230 0 0 {name=lMCIRD lab=VBP}
C {lab_pin.sym} 20 200 0 0 {name=lMCIRB lab=NDIO}
T {MCIR 1.6/0.3: cascode copy, MDIO sees the ML source VSD} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MEN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 0 {name=lMEND lab=VBP}
C {lab_pin.sym} -20 400 2 0 {name=lMENG lab=BIAS_EN}
C {lab_pin.sym} 20 430 0 0 {name=lMENS lab=IREF}
C {lab_pin.sym} 20 400 0 0 {name=lMENB lab=VSS}
T {MEN 1/0.5: long, opens the IREF leg} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPUP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 0 {name=lMPUPS lab=VDDML}
C {lab_pin.sym} 280 0 2 0 {name=lMPUPG lab=BIAS_EN}
C {lab_pin.sym} 320 30 0 0 {name=lMPUPD lab=VBP}
C {lab_pin.sym} 320 0 0 0 {name=lMPUPB lab=VDDML}
T {MPUP 0.5/0.13: pull-up, no current path} 390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPUC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 170 0 0 {name=lMPUCS lab=VDDML}
C {lab_pin.sym} 280 200 2 0 {name=lMPUCG lab=BIAS_EN}
C {lab_pin.sym} 320 230 0 0 {name=lMPUCD lab=VBC}
C {lab_pin.sym} 320 200 0 0 {name=lMPUCB lab=VDDML}
T {MPUC 0.5/0.13: pull-up, no current path} 390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPUS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 370 0 0 {name=lMPUSS lab=VDDML}
C {lab_pin.sym} 280 400 2 0 {name=lMPUSG lab=BIAS_EN}
C {lab_pin.sym} 320 430 0 0 {name=lMPUSD lab=VBS}
C {lab_pin.sym} 320 400 0 0 {name=lMPUSB lab=VDDML}
T {MPUS 0.5/0.13: pull-up, no current path} 390 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MCPY l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 0 {name=lMCPYS lab=VDDML}
C {lab_pin.sym} 580 0 2 0 {name=lMCPYG lab=VBP}
C {lab_pin.sym} 620 30 0 0 {name=lMCPYD lab=NB}
C {lab_pin.sym} 620 0 0 0 {name=lMCPYB lab=VDDML}
T {MCPY 0.4/1: 6 uA into the NMOS diode} 690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MND l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 0 {name=lMNDD lab=NB}
C {lab_pin.sym} 580 200 2 0 {name=lMNDG lab=NB}
C {lab_pin.sym} 620 230 0 0 {name=lMNDS lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=lMNDB lab=VSS}
T {MND 0.5/1: NMOS diode, long for match} 690 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=lMNCD lab=VBC}
C {lab_pin.sym} -20 600 2 0 {name=lMNCG lab=BIAS_EN}
C {lab_pin.sym} 20 630 0 0 {name=lMNCS lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=lMNCB lab=VSS}
T {MNC 1/0.13: stiff ground under cascode kick} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNS l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 170 0 0 {name=lMNSD lab=VBS}
C {lab_pin.sym} 880 200 2 0 {name=lMNSG lab=NB}
C {lab_pin.sym} 920 230 0 0 {name=lMNSS lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=lMNSB lab=VSS}
T {MNS 1/1: 11 uA into the tail diode} 990 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MDS l=1u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.323p ad=0.323p ps=2.58u pd=2.58u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 0 {name=lMDSS lab=VDDML}
C {lab_pin.sym} 880 0 2 0 {name=lMDSG lab=VBS}
C {lab_pin.sym} 920 30 0 0 {name=lMDSD lab=VBS}
C {lab_pin.sym} 920 0 0 0 {name=lMDSB lab=VDDML}
T {MDS 0.95/1: 10 uA, 0.4/1 tails take 5 uA} 990 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSRL l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 0 {name=lMSRLS lab=VDDML}
C {lab_pin.sym} 1180 0 2 0 {name=lMSRLG lab=VBP}
C {lab_pin.sym} 1220 30 0 0 {name=lMSRLD lab=LCAS}
C {lab_pin.sym} 1220 0 0 0 {name=lMSRLB lab=VDDML}
T {MSRL 2/1: copy of the ML source, 25 uA} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MCSL l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 170 0 0 {name=lMCSLS lab=LCAS}
C {lab_pin.sym} 1180 200 2 0 {name=lMCSLG lab=VBC}
C {lab_pin.sym} 1220 230 0 0 {name=lMCSLD lab=VTRIP}
C {lab_pin.sym} 1220 200 0 0 {name=lMCSLB lab=LCAS}
T {MCSL 4/0.3: copy of the ML cascode, well on source} 1290 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MTRM l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 570 0 0 {name=lMTRMD lab=R1M}
C {lab_pin.sym} 1480 600 2 0 {name=lMTRMG lab=TRIM}
C {lab_pin.sym} 1520 630 0 0 {name=lMTRMS lab=STK}
C {lab_pin.sym} 1520 600 0 0 {name=lMTRMB lab=VSS}
T {MTRM 4/0.13: wide, low on-resistance} 1590 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MST1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 970 0 0 {name=lMST1D lab=STK}
C {lab_pin.sym} 1180 1000 2 0 {name=lMST1G lab=VDD}
C {lab_pin.sym} 1220 1030 0 0 {name=lMST1S lab=STKM}
C {lab_pin.sym} 1220 1000 0 0 {name=lMST1B lab=VSS}
T {MST1 0.5/0.13: cell data device} 1290 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MST2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @@D @@G @@S @@B @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1170 0 0 {name=lMST2D lab=STKM}
C {lab_pin.sym} 1180 1200 2 0 {name=lMST2G lab=VDD}
C {lab_pin.sym} 1220 1230 0 0 {name=lMST2S lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=lMST2B lab=VSS}
T {MST2 0.5/0.13: cell search device} 1290 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R2
w=0.5u
l=9.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 370 0 0 {name=lR2P lab=VTRIP}
C {lab_pin.sym} 1200 430 0 0 {name=lR2M lab=VREF}
T {R2 0.5/9.85: 5.2 kOhm, VTRIP step} 1290 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R1A
w=0.5u
l=3.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 570 0 0 {name=lR1AP lab=VREF}
C {lab_pin.sym} 1200 630 0 0 {name=lR1AM lab=R1M}
T {R1A 0.5/3.5: 1.95 kOhm, fixed part of R1} 1290 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R1B
w=0.5u
l=3.7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 770 0 0 {name=lR1BP lab=R1M}
C {lab_pin.sym} 1200 830 0 0 {name=lR1BM lab=STK}
T {R1B 0.5/3.7: 2.05 kOhm, shorted by TRIM} 1290 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CREF
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=lCREFP lab=VREF}
C {lab_pin.sym} 1800 430 0 0 {name=lCREFM lab=VSS}
T {CREF 18x18: 0.49 pF, holds VREF at SENSE} 1890 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CTRP
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=lCTRPP lab=VTRIP}
C {lab_pin.sym} 1800 30 0 0 {name=lCTRPM lab=VSS}
T {CTRP 18x18: 0.49 pF, holds VTRIP at SENSE} 1890 -10 0 0 0.2 0.2 {}
T {VBP sits only 0.16-0.45 V above ground, so the cascode gates go to ground: that leaves the ML source the most compliance and keeps it saturated} 0 750 0 0 0.2 0.2 {}
T {TRIM shorts R1B; the switch sits at 0.1-0.25 V, so an NMOS alone passes it} 1500 700 0 0 0.2 0.2 {}
