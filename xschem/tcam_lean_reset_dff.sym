v {xschem version=3.4.7 file_version=1.2
* ============================================================
* tcam_lean_reset_dff.sym  Leakage-sized flip-flop with reset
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
B 5 -82.5 -32.5 -77.5 -27.5 {name=D dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=CLK dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=RN dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=Q dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=QN dir=out}
B 5 77.5 7.5 82.5 12.5 {name=VDD dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
T {D} -55 -36 0 0 0.2 0.2 {}
T {CLK} -55 -16 0 0 0.2 0.2 {}
T {RN} -55 4 0 0 0.2 0.2 {}
T {Q} 55 -36 0 1 0.2 0.2 {}
T {QN} 55 -16 0 1 0.2 0.2 {}
T {VDD} 55 4 0 1 0.2 0.2 {}
T {VSS} 55 24 0 1 0.2 0.2 {}
T {@symname} 0 55 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -70 0 0 0.25 0.25 {hcenter=true}
