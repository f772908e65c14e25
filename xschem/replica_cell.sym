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
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
B 5 57.5 -2.5 62.5 2.5 {name=ML dir=inout}
T {ML} 55 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=VDD dir=inout}
T {VDD} 55 14 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=VSS dir=inout}
T {VSS} 55 34 0 1 0.15 0.15 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
