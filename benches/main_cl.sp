* main_cl: scamp_main closed at 1 + R4/R3 = 1.5 into 1 kOhm parallel 300 pF, closed-loop ac and a 10 mV step

Vdd vdd 0 {vdd}
Vref ref 0 {vdd/2}
xbias vdd 0 vbn_add vbp_add vcn_add vcp_add vbn vbp vcn vcp vbno vbpo vbf_add scamp_bias
xmain vdd 0 inp m out ref vbn vbp vcp vbno vbpo 0 isp isn scamp_main

* load to mid-rail, over-current sense resistors
Rload out ref 1k
Cload out ref 300p
Rsp isp out 10k
Rsn isn out 10k

* the feedback network at the ratio of scamp_rnet
R4 out m 50k
R3 m ref 100k

Vin inp 0 dc {vdd/2} ac 1 pulse({vdd/2} {vdd/2+0.01} 2u 10n 10n 20u 40u)

.control
ac dec 40 10 100Meg
let gain_db = db(v(out))
meas ac cl_gain_db find gain_db at=100
meas ac cl_peak_db max gain_db
let peaking = cl_peak_db - cl_gain_db
print peaking
meas ac cl_f3db_hz when gain_db=0.5218 fall=1

tran 5n 30u
meas tran out_settled find v(out) at=19u
meas tran out_max max v(out) from=2u to=19u
meas tran out_before find v(out) at=1.9u
let overshoot_pct = (out_max - out_settled) / (out_settled - out_before) * 100
let step_gain = (out_settled - out_before) / 0.01
print overshoot_pct step_gain
.endc
.end
