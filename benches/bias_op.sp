* bias_op: scamp_bias reference, branch currents, add current outputs, main cascode margins and outputs into replicas

* unit devices and branch counts of the sizes file, checked against it by the bias report
.param nfet_w = 1.55
.param nfet_l = 2.0
.param pfet_w = 4.07
.param pfet_l = 2.0
.param add_units = 36
.param main_units = 64
.param out_units = 72
.param swing = 0.15

* The add current outputs work into scamp_add's diodes. Their loads sit at the voltages that
* design/scamp_add.sizes.json predicts at tt (predicted.tt vcn_v and vbf_v, and vcp_v as its drop below vdd_v),
* checked against that file by the bias report.
.param add_vcn_v = 2.0602
.param add_vbf_v = 1.7132
.param add_vcp_drop_v = 2.0002

Vdd vdd 0 {vdd}
xdut vdd 0 vbn_add vbp_add vcn_add vcp_add vbn_main vbp_main vcn_main vcp_main vbn_out vbp_out vbf_add scamp_bias
Vvcn_add vcn_add 0 {add_vcn_v}
Vvcp_add vcp_add 0 {vdd-add_vcp_drop_v}
Vvbf_add vbf_add 0 {add_vbf_v}

* two more cells on a supply of their own, their add outputs held 0.15 V below and above the loads
Vdds vdds 0 {vdd}
xlow vdds 0 low_vbn_add low_vbp_add low_vcn_add low_vcp_add low_vbn_main low_vbp_main low_vcn_main low_vcp_main
+ low_vbn_out low_vbp_out low_vbf_add scamp_bias
Vvcn_low low_vcn_add 0 {add_vcn_v-swing}
Vvcp_low low_vcp_add 0 {vdd-add_vcp_drop_v-swing}
Vvbf_low low_vbf_add 0 {add_vbf_v-swing}
xhigh vdds 0 high_vbn_add high_vbp_add high_vcn_add high_vcp_add high_vbn_main high_vbp_main high_vcn_main
+ high_vcp_main high_vbn_out high_vbp_out high_vbf_add scamp_bias
Vvcn_high high_vcn_add 0 {add_vcn_v+swing}
Vvcp_high high_vcp_add 0 {vdd-add_vcp_drop_v+swing}
Vvbf_high high_vbf_add 0 {add_vbf_v+swing}

* The pfet replicas draw from a supply of their own, so that i(Vdd) is the cell's current alone.
Vddr vddr 0 {vdd}

* branch replicas, drains at mid-rail
XRN_add dn_add vbn_add 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={add_units*nfet_w} L={nfet_l} nf={add_units} mult=1 m=1
Vdn_add dn_add 0 {vdd/2}
XRP_add dp_add vbp_add vddr vddr sky130_fd_pr__pfet_g5v0d10v5 W={add_units*pfet_w} L={pfet_l} nf={add_units} mult=1 m=1
Vdp_add dp_add 0 {vdd/2}
XRN_main dn_main vbn_main 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={main_units*nfet_w} L={nfet_l} nf={main_units} mult=1 m=1
Vdn_main dn_main 0 {vdd/2}
XRP_main dp_main vbp_main vddr vddr sky130_fd_pr__pfet_g5v0d10v5 W={main_units*pfet_w} L={pfet_l} nf={main_units} mult=1 m=1
Vdp_main dp_main 0 {vdd/2}
XRN_out dn_out vbn_out 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={out_units*nfet_w} L={nfet_l} nf={out_units} mult=1 m=1
Vdn_out dn_out 0 {vdd/2}
XRP_out dp_out vbp_out vddr vddr sky130_fd_pr__pfet_g5v0d10v5 W={out_units*pfet_w} L={pfet_l} nf={out_units} mult=1 m=1
Vdp_out dp_out 0 {vdd/2}

* the add nfet replica again, its drain 0.15 V below and above mid-rail
XRN_add_low dl_add vbn_add 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={add_units*nfet_w} L={nfet_l} nf={add_units} mult=1 m=1
Vdl_add dl_add 0 {vdd/2-swing}
XRN_add_high dh_add vbn_add 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={add_units*nfet_w} L={nfet_l} nf={add_units} mult=1 m=1
Vdh_add dh_add 0 {vdd/2+swing}

* cascoded unit pairs of main
XSN_main sn_main vbn_main 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={nfet_w} L={nfet_l} nf=1 mult=1 m=1
XCN_main cn_main vcn_main sn_main 0 sky130_fd_pr__nfet_g5v0d10v5 W={nfet_w} L={nfet_l} nf=1 mult=1 m=1
Vcn_main cn_main 0 {vdd/2}
XSP_main sp_main vbp_main vddr vddr sky130_fd_pr__pfet_g5v0d10v5 W={pfet_w} L={pfet_l} nf=1 mult=1 m=1
XCP_main cp_main vcp_main sp_main vddr sky130_fd_pr__pfet_g5v0d10v5 W={pfet_w} L={pfet_l} nf=1 mult=1 m=1
Vcp_main cp_main 0 {vdd/2}

.control
set numdgt=10
op

* MN2 carries the current of the resistor chain, and its gate draws none
let i_ref_ua = @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6

* a source that takes current from a drain reads negative
let add_n_ua = -i(Vdn_add) * 1e6
let add_p_ua = i(Vdp_add) * 1e6
let main_n_ua = -i(Vdn_main) * 1e6
let main_p_ua = i(Vdp_main) * 1e6
let out_n_ua = -i(Vdn_out) * 1e6
let out_p_ua = i(Vdp_out) * 1e6
let add_n_swing_pct = (i(Vdh_add) / i(Vdl_add) - 1) * 100

* add current outputs, and their change over 0.3 V of output voltage
let add_vcn_ua = i(Vvcn_add) * 1e6
let add_vcp_ua = -i(Vvcp_add) * 1e6
let add_vbf_ua = i(Vvbf_add) * 1e6
let add_vcn_swing_pct = (i(Vvcn_high) / i(Vvcn_low) - 1) * 100
let add_vcp_swing_pct = (i(Vvcp_high) / i(Vvcp_low) - 1) * 100
let add_vbf_swing_pct = (i(Vvbf_high) / i(Vvbf_low) - 1) * 100

* VCP_ADD sinks its current from scamp_add, which draws it from the supply, so it is counted with the cell.
let bias_ua = -i(Vdd) * 1e6 + add_vcp_ua
let total_ua = bias_ua + add_n_ua + main_n_ua + out_n_ua

* drain of each source device against its Vdsat
let main_vcn_margin_v = v(sn_main) - @m.xsn_main.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let main_vcp_margin_v = v(vddr) - v(sp_main) - abs(@m.xsp_main.msky130_fd_pr__pfet_g5v0d10v5[vdsat])

let vbn_add_v = v(vbn_add)
let vbp_add_v = v(vbp_add)
let vbn_main_v = v(vbn_main)
let vbp_main_v = v(vbp_main)
let vcn_main_v = v(vcn_main)
let vcp_main_v = v(vcp_main)
let vbn_out_v = v(vbn_out)
let vbp_out_v = v(vbp_out)

print i_ref_ua
print bias_ua
print add_n_ua
print add_p_ua
print main_n_ua
print main_p_ua
print out_n_ua
print out_p_ua
print total_ua
print add_n_swing_pct
print add_vcn_ua
print add_vcp_ua
print add_vbf_ua
print add_vcn_swing_pct
print add_vcp_swing_pct
print add_vbf_swing_pct
print main_vcn_margin_v
print main_vcp_margin_v
print vbn_add_v
print vbp_add_v
print vbn_main_v
print vbp_main_v
print vcn_main_v
print vcp_main_v
print vbn_out_v
print vbp_out_v
.endc
.end
