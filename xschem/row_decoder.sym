v {xschem version=3.4.7 file_version=1.2
* ============================================================
* row_decoder.sym  Word-line decoder with address flops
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
L 4 -60 -190 60 -190 {}
L 4 -60 190 60 190 {}
L 4 -60 -190 -60 190 {}
L 4 60 -190 60 190 {}
L 4 -80 -170 -60 -170 {}
L 4 -80 -150 -60 -150 {}
L 4 -80 -130 -60 -130 {}
L 4 -80 -110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 60 -170 80 -170 {}
L 4 60 -150 80 -150 {}
L 4 60 -130 80 -130 {}
L 4 60 -110 80 -110 {}
L 4 60 -90 80 -90 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 60 70 80 70 {}
L 4 60 90 80 90 {}
L 4 60 110 80 110 {}
L 4 60 130 80 130 {}
L 4 60 150 80 150 {}
L 4 60 170 80 170 {}
B 5 -82.5 -172.5 -77.5 -167.5 {name=CLK dir=in}
B 5 -82.5 -152.5 -77.5 -147.5 {name=A0 dir=in}
B 5 -82.5 -132.5 -77.5 -127.5 {name=A1 dir=in}
B 5 -82.5 -112.5 -77.5 -107.5 {name=A2 dir=in}
B 5 -82.5 -92.5 -77.5 -87.5 {name=A3 dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=WLEN dir=in}
B 5 77.5 -172.5 82.5 -167.5 {name=WL0 dir=out}
B 5 77.5 -152.5 82.5 -147.5 {name=WL1 dir=out}
B 5 77.5 -132.5 82.5 -127.5 {name=WL2 dir=out}
B 5 77.5 -112.5 82.5 -107.5 {name=WL3 dir=out}
B 5 77.5 -92.5 82.5 -87.5 {name=WL4 dir=out}
B 5 77.5 -72.5 82.5 -67.5 {name=WL5 dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=WL6 dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=WL7 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=WL8 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=WL9 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=WL10 dir=out}
B 5 77.5 47.5 82.5 52.5 {name=WL11 dir=out}
B 5 77.5 67.5 82.5 72.5 {name=WL12 dir=out}
B 5 77.5 87.5 82.5 92.5 {name=WL13 dir=out}
B 5 77.5 107.5 82.5 112.5 {name=WL14 dir=out}
B 5 77.5 127.5 82.5 132.5 {name=WL15 dir=out}
B 5 77.5 147.5 82.5 152.5 {name=VDD dir=inout}
B 5 77.5 167.5 82.5 172.5 {name=VSS dir=inout}
T {CLK} -55 -176 0 0 0.2 0.2 {}
T {A0} -55 -156 0 0 0.2 0.2 {}
T {A1} -55 -136 0 0 0.2 0.2 {}
T {A2} -55 -116 0 0 0.2 0.2 {}
T {A3} -55 -96 0 0 0.2 0.2 {}
T {WLEN} -55 -76 0 0 0.2 0.2 {}
T {WL0} 55 -176 0 1 0.2 0.2 {}
T {WL1} 55 -156 0 1 0.2 0.2 {}
T {WL2} 55 -136 0 1 0.2 0.2 {}
T {WL3} 55 -116 0 1 0.2 0.2 {}
T {WL4} 55 -96 0 1 0.2 0.2 {}
T {WL5} 55 -76 0 1 0.2 0.2 {}
T {WL6} 55 -56 0 1 0.2 0.2 {}
T {WL7} 55 -36 0 1 0.2 0.2 {}
T {WL8} 55 -16 0 1 0.2 0.2 {}
T {WL9} 55 4 0 1 0.2 0.2 {}
T {WL10} 55 24 0 1 0.2 0.2 {}
T {WL11} 55 44 0 1 0.2 0.2 {}
T {WL12} 55 64 0 1 0.2 0.2 {}
T {WL13} 55 84 0 1 0.2 0.2 {}
T {WL14} 55 104 0 1 0.2 0.2 {}
T {WL15} 55 124 0 1 0.2 0.2 {}
T {VDD} 55 144 0 1 0.2 0.2 {}
T {VSS} 55 164 0 1 0.2 0.2 {}
T {@symname} 0 195 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -210 0 0 0.25 0.25 {hcenter=true}
