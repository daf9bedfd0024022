v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* scamp_add: netlisted apart, build/netlist/scamp_add.spice"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 7 0 -140 0 -120 {}
L 7 0 120 0 140 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 80 -80 100 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 -100 60 -80 60 {}
L 7 -100 80 -80 80 {}
L 7 -100 100 -80 100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INN dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=V0 dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=REF dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VBN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VBP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VCN dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=VCP dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VBF dir=in}
T {VDD} 4 -116 0 0 0.2 0.2 {}
T {VSS} 4 104 0 0 0.2 0.2 {}
T {INP} -75 -86 0 0 0.2 0.2 {}
T {INN} -75 -66 0 0 0.2 0.2 {}
T {V0} 75 -86 0 1 0.2 0.2 {}
T {REF} -75 -46 0 0 0.2 0.2 {}
T {VBN} -75 14 0 0 0.2 0.2 {}
T {VBP} -75 34 0 0 0.2 0.2 {}
T {VCN} -75 54 0 0 0.2 0.2 {}
T {VCP} -75 74 0 0 0.2 0.2 {}
T {VBF} -75 94 0 0 0.2 0.2 {}
T {@symname} -40 -150 0 0 0.25 0.25 {}
T {@name} -40 130 0 0 0.25 0.25 {}
