v {xschem version=3.4.7 file_version=1.2
* ============================================================
* timing.sym  Search, write and ready sequencing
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
L 4 -80 -90 80 -90 {}
L 4 -80 110 80 110 {}
L 4 -80 -90 -80 110 {}
L 4 80 -90 80 110 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=CLK dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=SE dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=WE dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=BIAS_EN dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIP dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=SFAR dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=EVAL dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=SRCH dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=SENSE dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=MLRST dir=out}
B 5 97.5 7.5 102.5 12.5 {name=WLEN dir=out}
B 5 97.5 27.5 102.5 32.5 {name=OLE dir=out}
B 5 97.5 47.5 102.5 52.5 {name=MCLR dir=out}
B 5 97.5 67.5 102.5 72.5 {name=READY dir=out}
B 5 97.5 87.5 102.5 92.5 {name=WCLK dir=out}
B 5 -102.5 47.5 -97.5 52.5 {name=VDD dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=VSS dir=inout}
L 4 -100 -70 -80 -70 {}
T {CLK} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {SE} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {WE} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {BIAS_EN} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {TRIP} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {SFAR} -75 24 0 0 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {EVAL} 75 -76 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {SRCH} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {SENSE} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {MLRST} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {WLEN} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {OLE} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {MCLR} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {READY} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {WCLK} 75 84 0 1 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {VDD} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {VSS} -75 64 0 0 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -115 0 0 0.25 0.25 {hcenter=true}
