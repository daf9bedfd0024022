* add_cm: scamp_add as a unity follower into R1 + R2, input swept rail to rail, gm of the n and p input devices

Vdd vdd 0 {vdd}
Vref ref 0 {vdd/2}
xbias vdd 0 vbn vbp vcn vcp vbn_main vbp_main vcn_main vcp_main vbn_out vbp_out vbf scamp_bias
xadd vdd 0 inp v0 v0 ref vbn vbp vcn vcp vbf scamp_add

* R1 + R2 of scamp_rnet
Rload v0 ref 600k

Vin inp 0 {vdd/2}
.dc Vin 0.1 {vdd-0.1} 0.01
.save v(inp) v(v0) @m.xadd.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xadd.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]

.control
run
let gm_n = @m.xadd.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_p = @m.xadd.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_total = gm_n + gm_p
let follow_error = v(v0) - v(inp)
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata add_cm.txt gm_n gm_p gm_total follow_error
.endc
.end
