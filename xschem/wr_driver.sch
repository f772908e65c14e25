v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
wr_driver.sch  Bitline write driver for one data bit
============================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 20 0 0 {name=p2 lab=DIN}
C {ipin.sym} -400 40 0 0 {name=p3 lab=DCARE}
C {opin.sym} -400 60 0 0 {name=p4 lab=BLX}
C {opin.sym} -400 80 0 0 {name=p5 lab=BLXB}
C {opin.sym} -400 100 0 0 {name=p6 lab=BLY}
C {opin.sym} -400 120 0 0 {name=p7 lab=BLYB}
C {iopin.sym} -400 140 0 0 {name=p8 lab=VDDDRV}
C {iopin.sym} -400 160 0 0 {name=p9 lab=VSS}
T {data flops} -100 -110 0 0 0.3 0.3 {}
C {tcam_dff.sym} 0 0 0 0 {name=xdin}
C {lab_pin.sym} -80 -30 0 0 {name=l12 lab=DIN}
C {lab_pin.sym} -80 -10 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} -80 10 0 0 {name=l14 lab=VDDDRV}
C {lab_pin.sym} 80 -30 0 0 {name=l15 lab=DQ}
C {lab_pin.sym} 80 -10 0 0 {name=l16 lab=DQN}
C {lab_pin.sym} 80 10 0 0 {name=l17 lab=VDDDRV}
C {lab_pin.sym} 80 30 0 0 {name=l18 lab=VSS}
C {tcam_dff.sym} 400 0 0 0 {name=xcare}
C {lab_pin.sym} 320 -30 0 0 {name=l20 lab=DCARE}
C {lab_pin.sym} 320 -10 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 320 10 0 0 {name=l22 lab=VDDDRV}
C {lab_pin.sym} 480 -30 0 0 {name=l23 lab=CQ}
C {lab_pin.sym} 480 -10 0 0 {name=l24 lab=CQN}
C {lab_pin.sym} 480 10 0 0 {name=l25 lab=VDDDRV}
C {lab_pin.sym} 480 30 0 0 {name=l26 lab=VSS}
T {X = DIN and DCARE, Y = not DIN and DCARE} -100 190 0 0 0.3 0.3 {}
C {tcam_nand2.sym} 0 300 0 0 {name=xgx}
C {lab_pin.sym} -80 280 0 0 {name=l29 lab=DQ}
C {lab_pin.sym} -80 300 0 0 {name=l30 lab=CQ}
C {lab_pin.sym} 80 280 0 0 {name=l31 lab=XN}
C {lab_pin.sym} 80 300 0 0 {name=l32 lab=VDDDRV}
C {lab_pin.sym} 80 320 0 0 {name=l33 lab=VSS}
C {tcam_inv.sym} 400 300 0 0 {name=xx}
C {lab_pin.sym} 320 280 0 0 {name=l35 lab=XN}
C {lab_pin.sym} 480 280 0 0 {name=l36 lab=X}
C {lab_pin.sym} 480 300 0 0 {name=l37 lab=VDDDRV}
C {lab_pin.sym} 480 320 0 0 {name=l38 lab=VSS}
C {tcam_nand2.sym} 800 300 0 0 {name=xgy}
C {lab_pin.sym} 720 280 0 0 {name=l40 lab=DQN}
C {lab_pin.sym} 720 300 0 0 {name=l41 lab=CQ}
C {lab_pin.sym} 880 280 0 0 {name=l42 lab=YN}
C {lab_pin.sym} 880 300 0 0 {name=l43 lab=VDDDRV}
C {lab_pin.sym} 880 320 0 0 {name=l44 lab=VSS}
C {tcam_inv.sym} 1200 300 0 0 {name=xy}
C {lab_pin.sym} 1120 280 0 0 {name=l46 lab=YN}
C {lab_pin.sym} 1280 280 0 0 {name=l47 lab=Y}
C {lab_pin.sym} 1280 300 0 0 {name=l48 lab=VDDDRV}
C {lab_pin.sym} 1280 320 0 0 {name=l49 lab=VSS}
T {bitline drivers, two inv4 per line} -100 490 0 0 0.3 0.3 {}
C {tcam_inv4.sym} 0 600 0 0 {name=xblx1}
C {lab_pin.sym} -80 580 0 0 {name=l52 lab=XN}
C {lab_pin.sym} 80 580 0 0 {name=l53 lab=BLX}
C {lab_pin.sym} 80 600 0 0 {name=l54 lab=VDDDRV}
C {lab_pin.sym} 80 620 0 0 {name=l55 lab=VSS}
T {8x total for 40 fF bitline} -60 695 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 400 600 0 0 {name=xblx2}
C {lab_pin.sym} 320 580 0 0 {name=l58 lab=XN}
C {lab_pin.sym} 480 580 0 0 {name=l59 lab=BLX}
C {lab_pin.sym} 480 600 0 0 {name=l60 lab=VDDDRV}
C {lab_pin.sym} 480 620 0 0 {name=l61 lab=VSS}
T {8x total for 40 fF bitline} 340 695 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 800 600 0 0 {name=xblxb1}
C {lab_pin.sym} 720 580 0 0 {name=l64 lab=X}
C {lab_pin.sym} 880 580 0 0 {name=l65 lab=BLXB}
C {lab_pin.sym} 880 600 0 0 {name=l66 lab=VDDDRV}
C {lab_pin.sym} 880 620 0 0 {name=l67 lab=VSS}
T {8x total for 40 fF bitline} 740 695 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1200 600 0 0 {name=xblxb2}
C {lab_pin.sym} 1120 580 0 0 {name=l70 lab=X}
C {lab_pin.sym} 1280 580 0 0 {name=l71 lab=BLXB}
C {lab_pin.sym} 1280 600 0 0 {name=l72 lab=VDDDRV}
C {lab_pin.sym} 1280 620 0 0 {name=l73 lab=VSS}
T {8x total for 40 fF bitline} 1140 695 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 1600 600 0 0 {name=xbly1}
C {lab_pin.sym} 1520 580 0 0 {name=l76 lab=YN}
C {lab_pin.sym} 1680 580 0 0 {name=l77 lab=BLY}
C {lab_pin.sym} 1680 600 0 0 {name=l78 lab=VDDDRV}
C {lab_pin.sym} 1680 620 0 0 {name=l79 lab=VSS}
T {8x total for 40 fF bitline} 1540 695 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 2000 600 0 0 {name=xbly2}
C {lab_pin.sym} 1920 580 0 0 {name=l82 lab=YN}
C {lab_pin.sym} 2080 580 0 0 {name=l83 lab=BLY}
C {lab_pin.sym} 2080 600 0 0 {name=l84 lab=VDDDRV}
C {lab_pin.sym} 2080 620 0 0 {name=l85 lab=VSS}
T {8x total for 40 fF bitline} 1940 695 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 0 900 0 0 {name=xblyb1}
C {lab_pin.sym} -80 880 0 0 {name=l88 lab=Y}
C {lab_pin.sym} 80 880 0 0 {name=l89 lab=BLYB}
C {lab_pin.sym} 80 900 0 0 {name=l90 lab=VDDDRV}
C {lab_pin.sym} 80 920 0 0 {name=l91 lab=VSS}
T {8x total for 40 fF bitline} -60 995 0 0 0.2 0.2 {}
C {tcam_inv4.sym} 400 900 0 0 {name=xblyb2}
C {lab_pin.sym} 320 880 0 0 {name=l94 lab=Y}
C {lab_pin.sym} 480 880 0 0 {name=l95 lab=BLYB}
C {lab_pin.sym} 480 900 0 0 {name=l96 lab=VDDDRV}
C {lab_pin.sym} 480 920 0 0 {name=l97 lab=VSS}
T {8x total for 40 fF bitline} 340 995 0 0 0.2 0.2 {}
