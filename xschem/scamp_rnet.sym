v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* scamp_rnet: netlisted apart, build/netlist/scamp_rnet.spice"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 0 -80 0 {}
L 7 -100 60 -80 60 {}
L 7 80 -60 100 -60 {}
L 7 80 0 100 0 {}
L 7 80 60 100 60 {}
L 7 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=X dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=V0 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=M dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=REF dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {INP} -75 -66 0 0 0.2 0.2 {}
T {X} -75 -6 0 0 0.2 0.2 {}
T {V0} -75 54 0 0 0.2 0.2 {}
T {OUT} 75 -66 0 1 0.2 0.2 {}
T {M} 75 -6 0 1 0.2 0.2 {}
T {REF} 75 54 0 1 0.2 0.2 {}
T {VSS} 4 64 0 0 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} -40 90 0 0 0.25 0.25 {}
