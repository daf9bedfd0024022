* main_drive: scamp_main overdriven each way with OUT forced from 0 V to VDD, output drive and sense replica currents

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

Vinp inp 0 {vdd/2 + overdrive}
Vinn inn 0 {vdd/2}
Vforce out 0 {vdd/2}
.dc Vforce 0 {vdd} 0.01

.control
set numdgt=10
let rsense = @rsp[resistance]
let peak_a = 1.3m

* OUT swept with INP above INN: MOP sources, ISP carries its replica current
save v(vdd) v(out) v(isp) v(isn) @m.xmain.xmop.msky130_fd_pr__pfet_g5v0d10v5[id]
run
let i_src = @m.xmain.xmop.msky130_fd_pr__pfet_g5v0d10v5[id]
let i_sense = (v(isp) - v(out)) / rsense
let near_vdd = v(vdd)[0] - 0.2
meas dc src_a find i_src at=$&near_vdd
meas dc src_sense_a find i_sense at=$&near_vdd
meas dc src_peak_v when i_src=$&peak_a fall=last
meas dc src_peak_sense_a find i_sense when i_src=$&peak_a fall=last
let src_short_a = i_src[0]
let src_short_sense_a = i_sense[0]
let src_short_v = v(out)[0]
let src_ma = src_a * 1e3
let src_sense_ua = src_sense_a * 1e6
let src_ratio = src_sense_a / src_a
let src_peak_sense_ua = src_peak_sense_a * 1e6
let src_peak_ratio = src_peak_sense_a / peak_a
let src_short_ma = src_short_a * 1e3
let src_short_sense_ua = src_short_sense_a * 1e6
let src_short_ratio = src_short_sense_a / src_short_a
print src_ma
print src_sense_ua
print src_ratio
print src_peak_v
print src_peak_sense_ua
print src_peak_ratio
print src_short_v
print src_short_ma
print src_short_sense_ua
print src_short_ratio

* the same with INP below INN: MON sinks, ISN carries its replica current
alterparam overdrive = -0.1
reset
save v(vdd) v(out) v(isp) v(isn) @m.xmain.xmon.msky130_fd_pr__nfet_g5v0d10v5[id]
run
let i_snk = @m.xmain.xmon.msky130_fd_pr__nfet_g5v0d10v5[id]
let i_sense = (v(out) - v(isn)) / rsense
let last = length(i_snk) - 1
meas dc snk_a find i_snk at=0.2
meas dc snk_sense_a find i_sense at=0.2
meas dc snk_peak_v when i_snk=$&peak_a rise=1
meas dc snk_peak_sense_a find i_sense when i_snk=$&peak_a rise=1
let snk_short_a = i_snk[last]
let snk_short_sense_a = i_sense[last]
let snk_short_v = v(out)[last]
let snk_ma = snk_a * 1e3
let snk_sense_ua = snk_sense_a * 1e6
let snk_ratio = snk_sense_a / snk_a
let snk_peak_sense_ua = snk_peak_sense_a * 1e6
let snk_peak_ratio = snk_peak_sense_a / peak_a
let snk_short_ma = snk_short_a * 1e3
let snk_short_sense_ua = snk_short_sense_a * 1e6
let snk_short_ratio = snk_short_sense_a / snk_short_a
print snk_ma
print snk_sense_ua
print snk_ratio
print snk_peak_v
print snk_peak_sense_ua
print snk_peak_ratio
print snk_short_v
print snk_short_ma
print snk_short_sense_ua
print snk_short_ratio
.endc
.end
