v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* scamp_main: netlisted apart, build/netlist/scamp_main.spice"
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
L 7 -100 -100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 80 -100 100 -100 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 -100 60 -80 60 {}
L 7 -100 80 -80 80 {}
L 7 -100 100 -80 100 {}
L 7 -100 -40 -80 -40 {}
L 7 80 -80 100 -80 {}
L 7 80 -60 100 -60 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INP dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INN dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=OUT dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=REF dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VBN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VBP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VCP dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=VBNO dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VBPO dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SD dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=ISP dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=ISN dir=out}
T {VDD} 4 -136 0 0 0.2 0.2 {}
T {VSS} 4 124 0 0 0.2 0.2 {}
T {INP} -75 -106 0 0 0.2 0.2 {}
T {INN} -75 -86 0 0 0.2 0.2 {}
T {OUT} 75 -106 0 1 0.2 0.2 {}
T {REF} -75 -66 0 0 0.2 0.2 {}
T {VBN} -75 14 0 0 0.2 0.2 {}
T {VBP} -75 34 0 0 0.2 0.2 {}
T {VCP} -75 54 0 0 0.2 0.2 {}
T {VBNO} -75 74 0 0 0.2 0.2 {}
T {VBPO} -75 94 0 0 0.2 0.2 {}
T {SD} -75 -46 0 0 0.2 0.2 {}
T {ISP} 75 -86 0 1 0.2 0.2 {}
T {ISN} 75 -66 0 1 0.2 0.2 {}
T {@symname} -40 -170 0 0 0.25 0.25 {}
T {@name} -40 150 0 0 0.25 0.25 {}
