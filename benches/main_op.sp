* main_op: scamp_main operating point under the DC servo, branch currents, supply current, node voltages and margins

Vdd vdd 0 {vdd}
Vref ref 0 {vdd/2}
xmain vdd 0 inp inn out ref vbn vbp vcp vbno vbpo 0 isp isn scamp_main

* scamp_bias draws from a supply of its own, so that i(Vdd) is the current of scamp_main alone.
Vddb vddb 0 {vdd}
xbias vddb 0 vbn_add vbp_add vcn_add vcp_add vbn vbp vcn vcp vbno vbpo vbf_add scamp_bias

* load to mid-rail
Rload out ref 1k
Cload out ref 300p

* over-current sense resistors
Rsp isp out 10k
Rsn isn out 10k

Vin inp 0 {vdd/2}

* servo
Lservo out inn 1e9
Cservo inn 0 1

.control
set numdgt=10
op

* drain currents
let i_mop_ua = @m.xmain.xmop.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
let i_mon_ua = @m.xmain.xmon.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let i_man_ua = @m.xmain.xman.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let i_map_ua = @m.xmain.xmap.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
let i_mfp_ua = @m.xmain.xmfp.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
let i_mfn_ua = @m.xmain.xmfn.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let supply_ua = -i(Vdd) * 1e6

* quiescent replica currents, from the sense resistors
let isp_ua = (v(isp) - v(out)) / @rsp[resistance] * 1e6
let isn_ua = (v(out) - v(isn)) / @rsn[resistance] * 1e6

* small-signal parameters of the input and output devices
let gm_mn1_us = @m.xmain.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let gm_mp1_us = @m.xmain.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm] * 1e6
let gm_mop_us = @m.xmain.xmop.msky130_fd_pr__pfet_g5v0d10v5[gm] * 1e6
let gm_mon_us = @m.xmain.xmon.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let gds_mop = @m.xmain.xmop.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_mon = @m.xmain.xmon.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_out_us = (gds_mop + gds_mon) * 1e6

* node voltages
let out_v = v(out)
let gp_v = v(xmain.gp)
let gn_v = v(xmain.gn)
let fb2_v = v(xmain.fb2)
let ft2_v = v(xmain.ft2)
let van_v = v(xmain.van)
let vap_v = v(xmain.vap)

* drain-source voltage of each device against its Vdsat
let mb2_margin_v = v(xmain.fb2) - abs(@m.xmain.xmb2_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mnc2_margin_v = v(xmain.gn) - v(xmain.fb2) - abs(@m.xmain.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mt2_margin_v = v(vdd) - v(xmain.ft2) - abs(@m.xmain.xmt2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mpc2_margin_v = v(xmain.ft2) - v(xmain.gp) - abs(@m.xmain.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])

print i_mop_ua
print i_mon_ua
print i_man_ua
print i_map_ua
print i_mfp_ua
print i_mfn_ua
print supply_ua
print isp_ua
print isn_ua
print gm_mn1_us
print gm_mp1_us
print gm_mop_us
print gm_mon_us
print gds_out_us
print out_v
print gp_v
print gn_v
print fb2_v
print ft2_v
print van_v
print vap_v
print mb2_margin_v
print mnc2_margin_v
print mt2_margin_v
print mpc2_margin_v
.endc
.end
