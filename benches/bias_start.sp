* bias_start: scamp_bias reference current after VDD ramps from 0 V in 10 us and in 1 ms

* The op takes the dc value. Each transient starts from 0 V on every node (uic) and follows the ramp.
.param ramp = 10u
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xdut vdd 0 vbn_add vbp_add vcn_add vcp_add vbn_main vbp_main vcn_main vcp_main vbn_out vbp_out vbf_add scamp_bias

.control
set numdgt=10
* half the sized reference current, and the band around the op's value
let least_ua = 2.5
let tolerance = 0.1

op
let i_ref_op_ua = @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
print i_ref_op_ua
* A transient's plot sees the const plot and the vectors made before the first analysis, not the op's plot,
* so the op's current is copied to the const plot.
setplot const
let reference_ua = op1.i_ref_op_ua
setplot op1

* The step of the fast ramp is held at 10 ns, so that an oscillation of the reference (it rang at about 6 MHz
* before NA had its capacitor) shows in the last 10 us of the record. The slow ramp checks that the reference
* starts at all, and is held at 100 ns to keep its 1.2 ms record short.
* reset drops the op's solution before each ramp.
reset
save @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n 60u 0 10n uic
meas tran i_ref_end find @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] at=60u
meas tran i_ref_low min @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] from=50u to=60u
meas tran i_ref_high max @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] from=50u to=60u
let i_ref_10us_low_ua = i_ref_low * 1e6
let i_ref_10us_high_ua = i_ref_high * 1e6
print i_ref_10us_low_ua
print i_ref_10us_high_ua
let settled = reference_ua ge least_ua
let settled = settled and abs(i_ref_low * 1e6 / reference_ua - 1) le tolerance
let settled = settled and abs(i_ref_high * 1e6 / reference_ua - 1) le tolerance
if settled
  let i_ref_10us_ua = i_ref_end * 1e6
  print i_ref_10us_ua
else
  echo "error: after the 10 us ramp the reference current spans $&i_ref_10us_low_ua to $&i_ref_10us_high_ua uA, the op gives $&reference_ua uA"
end

alterparam ramp = 1m
reset
save @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 100n 1.2m 1.19m 100n uic
meas tran i_ref_end find @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] at=1.2m
meas tran i_ref_low min @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] from=1.19m to=1.2m
meas tran i_ref_high max @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] from=1.19m to=1.2m
let i_ref_1ms_low_ua = i_ref_low * 1e6
let i_ref_1ms_high_ua = i_ref_high * 1e6
print i_ref_1ms_low_ua
print i_ref_1ms_high_ua
let settled = reference_ua ge least_ua
let settled = settled and abs(i_ref_low * 1e6 / reference_ua - 1) le tolerance
let settled = settled and abs(i_ref_high * 1e6 / reference_ua - 1) le tolerance
if settled
  let i_ref_1ms_ua = i_ref_end * 1e6
  print i_ref_1ms_ua
else
  echo "error: after the 1 ms ramp the reference current spans $&i_ref_1ms_low_ua to $&i_ref_1ms_high_ua uA, the op gives $&reference_ua uA"
end
.endc
.end
