* add_ol: scamp_add open loop into R1 + R2, DC servo from V0 to INN, ac from 1 mHz to 100 MHz

Vdd vdd 0 {vdd}
Vref ref 0 {vdd/2}
xbias vdd 0 vbn vbp vcn vcp vbn_main vbp_main vcn_main vcp_main vbn_out vbp_out vbf scamp_bias
xadd vdd 0 inp inn v0 ref vbn vbp vcn vcp vbf scamp_add

* R1 + R2 of scamp_rnet
Rload v0 ref 600k

Vin inp 0 dc {vdd/2} ac 1

* servo
Lservo v0 inn 1e9
Cservo inn 0 1

.control
op
let gm_n_op = @m.xadd.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_p_op = @m.xadd.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let v0_op = v(v0)
* drain of each fold source device above its Vdsat, the lesser side
let sink_l = v(xadd.fbl) - v(xadd.sbl) - @m.xadd.xmb1_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let sink_r = v(xadd.fbr) - v(xadd.sbr) - @m.xadd.xmb2_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let top_l = v(xadd.stl) - v(xadd.ftl) - abs(@m.xadd.xmt1_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let top_r = v(xadd.str) - v(xadd.ftr) - abs(@m.xadd.xmt2_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let sink_margin_v = (sink_l + sink_r - abs(sink_l - sink_r)) / 2
let top_margin_v = (top_l + top_r - abs(top_l - top_r)) / 2
let vcn_op = v(vcn)
let vcp_op = v(vcp)
let vbf_op = v(vbf)
print gm_n_op gm_p_op v0_op sink_margin_v top_margin_v vcn_op vcp_op vbf_op

ac dec 20 1m 100Meg
* The servo still returns 1/39500 of V0 to INN at 1 mHz, which is a large part of the input there, so the gain
* is taken over the differential input and not over INP alone.
let gain = v(v0) / (v(inp) - v(inn))
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata add_ol.txt gain
.endc
.end
