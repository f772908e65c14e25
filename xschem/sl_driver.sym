v {xschem version=3.4.7 file_version=1.2
* ============================================================
* sl_driver.sym  Search-line driver for one key bit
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
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=CLK dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=KEY dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=SRCH dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=SL dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=SLB dir=out}
B 5 77.5 7.5 82.5 12.5 {name=VDDDRV dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
T {CLK} -55 -36 0 0 0.2 0.2 {}
T {KEY} -55 -16 0 0 0.2 0.2 {}
T {SRCH} -55 4 0 0 0.2 0.2 {}
T {SL} 55 -36 0 1 0.2 0.2 {}
T {SLB} 55 -16 0 1 0.2 0.2 {}
T {VDDDRV} 55 4 0 1 0.2 0.2 {}
T {VSS} 55 24 0 1 0.2 0.2 {}
T {@symname} 0 55 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -70 0 0 0.25 0.25 {hcenter=true}
