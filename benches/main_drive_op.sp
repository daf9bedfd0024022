* main_drive_op: main_drive's two readings 0.2 V from the rails, each as an op of its own

.param side = 1
.param overdrive = 0.1

Vdd vdd 0 {vdd}
Vref ref 0 {vdd/2}
xbias vdd 0 vbn_add vbp_add vcn_add vcp_add vbn vbp vcn vcp vbno vbpo vbf_add scamp_bias
xmain vdd 0 inp inn out ref vbn vbp vcp vbno vbpo 0 isp isn scamp_main

* load to mid-rail
Rload out ref 1k
Cload out ref 300p

* over-current sense resistors
Rsp isp out 10k
Rsn isn out 10k

* side 1: INP above INN and OUT at VDD - 0.2 V, side -1: INP below INN and OUT at 0.2 V
Vinp inp 0 {vdd/2 + side*overdrive}
Vinn inn 0 {vdd/2}
Vforce out 0 {side > 0 ? vdd - 0.2 : 0.2}

.control
set numdgt=10
op
let src_op_ma = @m.xmain.xmop.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e3
let src_op_sense_ua = (v(isp) - v(out)) / @rsp[resistance] * 1e6
print src_op_ma
print src_op_sense_ua

alterparam side = -1
reset
op
let snk_op_ma = @m.xmain.xmon.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e3
let snk_op_sense_ua = (v(out) - v(isn)) / @rsn[resistance] * 1e6
print snk_op_ma
print snk_op_sense_ua
.endc
.end
