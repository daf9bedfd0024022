v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* scamp_bias: netlisted apart, build/netlist/scamp_bias.spice"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 7 0 -160 0 -140 {}
L 7 0 140 0 160 {}
L 7 80 -100 100 -100 {}
L 7 80 -80 100 -80 {}
L 7 80 -60 100 -60 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 80 20 100 20 {}
L 7 80 40 100 40 {}
L 7 80 60 100 60 {}
L 7 80 80 100 80 {}
L 7 80 100 100 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=VBN_ADD dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=VBP_ADD dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=VCN_ADD dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VCP_ADD dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VBN_MAIN dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VBP_MAIN dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VCN_MAIN dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VCP_MAIN dir=out}
B 5 97.5 57.5 102.5 62.5 {name=VBN_OUT dir=out}
B 5 97.5 77.5 102.5 82.5 {name=VBP_OUT dir=out}
B 5 97.5 97.5 102.5 102.5 {name=VBF_ADD dir=out}
T {VDD} 4 -136 0 0 0.2 0.2 {}
T {VSS} 4 124 0 0 0.2 0.2 {}
T {VBN_ADD} 75 -106 0 1 0.2 0.2 {}
T {VBP_ADD} 75 -86 0 1 0.2 0.2 {}
T {VCN_ADD} 75 -66 0 1 0.2 0.2 {}
T {VCP_ADD} 75 -46 0 1 0.2 0.2 {}
T {VBN_MAIN} 75 -26 0 1 0.2 0.2 {}
T {VBP_MAIN} 75 -6 0 1 0.2 0.2 {}
T {VCN_MAIN} 75 14 0 1 0.2 0.2 {}
T {VCP_MAIN} 75 34 0 1 0.2 0.2 {}
T {VBN_OUT} 75 54 0 1 0.2 0.2 {}
T {VBP_OUT} 75 74 0 1 0.2 0.2 {}
T {VBF_ADD} 75 94 0 1 0.2 0.2 {}
T {@symname} -40 -170 0 0 0.25 0.25 {}
T {@name} -40 150 0 0 0.25 0.25 {}
