* rnet_dc: scamp_rnet R1..R4, R2/R1, 1 + R4/R3 and X/INP by DC operating point
*
* Run folder: rnet_dut.spice beside this deck holds the corner's models, .temp and
* the .include of the netlist under test (lizampsizer/rnet_report.py writes it;
* `make rnet-report`). The netlist defines .subckt scamp_rnet INP X V0 OUT M REF VSS.
*
* Bias: 0.1 V across each resistor, its ends at 1.60 and 1.70 V, body (VSS) at 0 V.
* The kit model has a voltage term in v(t1,t2) and a substrate term in v(sub,r1);
* 0.1 V keeps the first under 1e-6 (17 mV a unit), and ends near mid-rail put the second
* where the amplifier works (about -0.09 % against ends on the body's potential).
.include rnet_dut.spice

.param vlo = 1.60
.param vhi = 1.70

* Xr: every port driven, so each source current flows through one resistor
* alone. X and M sit low, the four outer ends high: R1 and R2 (R3 and R4) see
* the same voltages, and their ratio a substrate-term difference under 1e-5.
Vinp  inp  0 {vhi}
Vx    x    0 {vlo}
Vv0   v0   0 {vhi}
Vout  out  0 {vhi}
Vm    m    0 {vlo}
Vref  ref  0 {vhi}
Xr inp x v0 out m ref 0 scamp_rnet

* Xd: the R1-R2 divider as the AddAmp loop sees it, X free, V0 the reference.
* OUT, M and REF held, so the second row draws no current.
Vdinp dinp 0 {vhi}
Vdv0  dv0  0 {vlo}
Vdout dout 0 {vlo}
Vdm   dm   0 {vlo}
Vdref dref 0 {vlo}
Xd dinp dx dv0 dout dm dref 0 scamp_rnet

.control
op
* A source's current is positive into its + node, so a source that drives
* current into the network reads negative.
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
