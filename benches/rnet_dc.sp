* rnet_dc: scamp_rnet R1..R4, R2/R1, 1 + R4/R3 and X/INP by DC operating point

* 0.1 V across each resistor keeps the model's voltage term under 1e-6 (17 mV a
* unit); ends near mid-rail put its substrate term where the amplifier works.
* The bench has no supply, so the corner's supply plays no part.
.param vlo = 1.60
.param vhi = 1.70

* every port driven: each source's current flows through one resistor alone
Vinp  inp  0 {vhi}
Vx    x    0 {vlo}
Vv0   v0   0 {vhi}
Vout  out  0 {vhi}
Vm    m    0 {vlo}
Vref  ref  0 {vhi}
Xr inp x v0 out m ref 0 scamp_rnet

* the R1-R2 divider as the AddAmp loop sees it, X free and V0 its reference
Vdinp dinp 0 {vhi}
Vdv0  dv0  0 {vlo}
Vdout dout 0 {vlo}
Vdm   dm   0 {vlo}
Vdref dref 0 {vlo}
Xd dinp dx dv0 dout dm dref 0 scamp_rnet

.control
op

* a source that drives current into the network reads negative
let r1_ohm = (v(inp) - v(x)) / (-i(Vinp))
let r2_ohm = (v(v0) - v(x)) / (-i(Vv0))
let r4_ohm = (v(out) - v(m)) / (-i(Vout))
let r3_ohm = (v(ref) - v(m)) / (-i(Vref))
let r2_over_r1 = r2_ohm / r1_ohm
let g_main = 1 + r4_ohm / r3_ohm
let x_over_inp = (v(dx) - v(dv0)) / (v(dinp) - v(dv0))
print r1_ohm
print r2_ohm
print r3_ohm
print r4_ohm
print r2_over_r1
print g_main
print x_over_inp
.endc
.end
