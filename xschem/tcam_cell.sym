v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
B 5 57.5 -2.5 62.5 2.5 {name=ML dir=inout}
T {ML} 55 -6 0 1 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=SL dir=in}
T {SL} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=SLB dir=in}
T {SLB} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=WL dir=in}
T {WL} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=BLX dir=in}
T {BLX} -55 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=BLXB dir=in}
T {BLXB} -55 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=BLY dir=in}
T {BLY} -55 114 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=BLYB dir=in}
T {BLYB} -55 134 0 0 0.15 0.15 {}
B 5 57.5 157.5 62.5 162.5 {name=VDD dir=inout}
T {VDD} 55 154 0 1 0.15 0.15 {}
B 5 57.5 177.5 62.5 182.5 {name=VSS dir=inout}
T {VSS} 55 174 0 1 0.15 0.15 {}
T {@symname} -40 225 0 0 0.2 0.2 {}
