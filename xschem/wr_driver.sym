v {xschem version=3.4.7 file_version=1.2
* ============================================================
* wr_driver.sym  Bitline write driver for one data bit
* ============================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=CLK dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=DIN dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=DCARE dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=EN dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ENB dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=BLX dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=BLXB dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=BLY dir=out}
B 5 77.5 7.5 82.5 12.5 {name=BLYB dir=out}
B 5 77.5 27.5 82.5 32.5 {name=VDDDRV dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
T {CLK} -55 -56 0 0 0.2 0.2 {}
T {DIN} -55 -36 0 0 0.2 0.2 {}
T {DCARE} -55 -16 0 0 0.2 0.2 {}
T {EN} -55 4 0 0 0.2 0.2 {}
T {ENB} -55 24 0 0 0.2 0.2 {}
T {BLX} 55 -56 0 1 0.2 0.2 {}
T {BLXB} 55 -36 0 1 0.2 0.2 {}
T {BLY} 55 -16 0 1 0.2 0.2 {}
T {BLYB} 55 4 0 1 0.2 0.2 {}
T {VDDDRV} 55 24 0 1 0.2 0.2 {}
T {VSS} 55 44 0 1 0.2 0.2 {}
T {@symname} 0 75 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -90 0 0 0.25 0.25 {hcenter=true}
