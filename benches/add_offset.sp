* add_offset: scamp_add as a unity follower into R1 + R2, input offset at REF and on both sides of the handover

Vdd vdd 0 {vdd}
Vref ref 0 {vdd/2}
xbias vdd 0 vbn vbp vcn vcp vbn_main vbp_main vcn_main vcp_main vbn_out vbp_out vbf scamp_bias
xadd vdd 0 inp v0 v0 ref vbn vbp vcn vcp vbf scamp_add

* R1 + R2 of scamp_rnet
Rload v0 ref 600k

* input at REF plus Vstep
Vmid mid 0 {vdd/2}
Vstep inp mid 0

* Gmin stepping carried one sample (seed 37) into the kit's res_xhigh_po model at 1e155 V in scamp_bias's reference
* chain, which voids the run, so the op starts by source stepping alone.
.option gminsteps=0

* Ten points from REF - 0.4 V to REF + 0.5 V: the low point is the first, REF the fifth, the high point the last.
.dc Vstep -0.4 0.5 0.1
.save v(inp) v(v0) @m.xadd.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xadd.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]

.control
run
let vos = 1e3 * (v(v0) - v(inp))
let gm_n = @m.xadd.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_p = @m.xadd.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let vos_low_mv = vos[0]
let vos_mid_mv = vos[4]
let vos_high_mv = vos[9]
let step_mv = vos_high_mv - vos_low_mv
let gm_n_high_us = 1e6 * gm_n[9]
let gm_p_low_us = 1e6 * gm_p[0]
print vos_mid_mv
print vos_high_mv
print vos_low_mv
print step_mv
print gm_n_high_us
print gm_p_low_us
.endc
.end
