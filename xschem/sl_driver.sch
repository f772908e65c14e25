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
C {tcam_dff.sym} 0 0 0 0 {name=xkey}
C {lab_pin.sym} -80 -30 0 0 {name=l10 lab=KEY}
C {lab_pin.sym} -80 -10 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} -80 10 0 0 {name=l12 lab=VDDDRV}
C {lab_pin.sym} 80 -30 0 0 {name=l13 lab=KQ}
C {lab_pin.sym} 80 -10 0 0 {name=l14 lab=KQN}
C {lab_pin.sym} 80 10 0 0 {name=l15 lab=VDDDRV}
C {lab_pin.sym} 80 30 0 0 {name=l16 lab=VSS}
T {SL gate and driver} -100 190 0 0 0.3 0.3 {}
C {tcam_nand2.sym} 0 300 0 0 {name=xgsl1}
C {lab_pin.sym} -80 280 0 0 {name=l19 lab=SRCH}
C {lab_pin.sym} -80 300 0 0 {name=l20 lab=KQ}
C {lab_pin.sym} 80 280 0 0 {name=l21 lab=SLN}
C {lab_pin.sym} 80 300 0 0 {name=l22 lab=VDDDRV}
C {lab_pin.sym} 80 320 0 0 {name=l23 lab=VSS}
T {2 in parallel to drive 12x} -60 395 0 0 0.2 0.2 {}
C {tcam_nand2.sym} 400 300 0 0 {name=xgsl2}
C {lab_pin.sym} 320 280 0 0 {name=l26 lab=SRCH}
C {lab_pin.sym} 320 300 0 0 {name=l27 lab=KQ}
C {lab_pin.sym} 480 280 0 0 {name=l28 lab=SLN}
C {lab_pin.sym} 480 300 0 0 {name=l29 lab=VDDDRV}
C {lab_pin.sym} 480 320 0 0 {name=l30 lab=VSS}
T {2 in parallel to drive 12x} 340 395 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 300 0 0 {name=xdsl1}
C {lab_pin.sym} 720 280 0 0 {name=l33 lab=SLN}
C {lab_pin.sym} 880 280 0 0 {name=l34 lab=SL}
C {lab_pin.sym} 880 300 0 0 {name=l35 lab=VDDDRV}
C {lab_pin.sym} 880 320 0 0 {name=l36 lab=VSS}
T {12x total for 45 fF in 150 ps} 740 395 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 300 0 0 {name=xdsl2}
C {lab_pin.sym} 1120 280 0 0 {name=l39 lab=SLN}
C {lab_pin.sym} 1280 280 0 0 {name=l40 lab=SL}
C {lab_pin.sym} 1280 300 0 0 {name=l41 lab=VDDDRV}
C {lab_pin.sym} 1280 320 0 0 {name=l42 lab=VSS}
T {12x total for 45 fF in 150 ps} 1140 395 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 300 0 0 {name=xdsl3}
C {lab_pin.sym} 1520 280 0 0 {name=l45 lab=SLN}
C {lab_pin.sym} 1680 280 0 0 {name=l46 lab=SL}
C {lab_pin.sym} 1680 300 0 0 {name=l47 lab=VDDDRV}
C {lab_pin.sym} 1680 320 0 0 {name=l48 lab=VSS}
T {12x total for 45 fF in 150 ps} 1540 395 0 0 0.2 0.2 {}
T {SLB gate and driver} -100 490 0 0 0.3 0.3 {}
C {tcam_nand2.sym} 0 600 0 0 {name=xgslb1}
C {lab_pin.sym} -80 580 0 0 {name=l52 lab=SRCH}
C {lab_pin.sym} -80 600 0 0 {name=l53 lab=KQN}
C {lab_pin.sym} 80 580 0 0 {name=l54 lab=SLBN}
C {lab_pin.sym} 80 600 0 0 {name=l55 lab=VDDDRV}
C {lab_pin.sym} 80 620 0 0 {name=l56 lab=VSS}
T {2 in parallel to drive 12x} -60 695 0 0 0.2 0.2 {}
C {tcam_nand2.sym} 400 600 0 0 {name=xgslb2}
C {lab_pin.sym} 320 580 0 0 {name=l59 lab=SRCH}
C {lab_pin.sym} 320 600 0 0 {name=l60 lab=KQN}
C {lab_pin.sym} 480 580 0 0 {name=l61 lab=SLBN}
C {lab_pin.sym} 480 600 0 0 {name=l62 lab=VDDDRV}
C {lab_pin.sym} 480 620 0 0 {name=l63 lab=VSS}
T {2 in parallel to drive 12x} 340 695 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 600 0 0 {name=xdslb1}
C {lab_pin.sym} 720 580 0 0 {name=l66 lab=SLBN}
C {lab_pin.sym} 880 580 0 0 {name=l67 lab=SLB}
C {lab_pin.sym} 880 600 0 0 {name=l68 lab=VDDDRV}
C {lab_pin.sym} 880 620 0 0 {name=l69 lab=VSS}
T {12x total for 45 fF in 150 ps} 740 695 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 600 0 0 {name=xdslb2}
C {lab_pin.sym} 1120 580 0 0 {name=l72 lab=SLBN}
C {lab_pin.sym} 1280 580 0 0 {name=l73 lab=SLB}
C {lab_pin.sym} 1280 600 0 0 {name=l74 lab=VDDDRV}
C {lab_pin.sym} 1280 620 0 0 {name=l75 lab=VSS}
T {12x total for 45 fF in 150 ps} 1140 695 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 600 0 0 {name=xdslb3}
C {lab_pin.sym} 1520 580 0 0 {name=l78 lab=SLBN}
C {lab_pin.sym} 1680 580 0 0 {name=l79 lab=SLB}
C {lab_pin.sym} 1680 600 0 0 {name=l80 lab=VDDDRV}
C {lab_pin.sym} 1680 620 0 0 {name=l81 lab=VSS}
T {12x total for 45 fF in 150 ps} 1540 695 0 0 0.2 0.2 {}
