* mainamp: scamp_main open loop into 1 kOhm parallel 300 pF, DC servo from OUT to INN, ac from 1 mHz to 100 MHz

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

Vin inp 0 dc {vdd/2} ac 1

* servo
Lservo out inn 1e9
Cservo inn 0 1

.control
set numdgt=10
ac dec 20 1m 100Meg

* Each gain is taken over INP - INN, so the part of OUT that the servo still returns to INN at low frequency
* does not count as gain.
let gain = v(out) / (v(inp) - v(inn))
let sum_gain = v(xmain.gp) / (v(inp) - v(inn))
let gain_db = db(gain)
let sum_db = db(sum_gain)
let out_db = gain_db - sum_db
let servo_return = mag(v(inn) / v(inp))
let phase_deg = cph(gain) * 180 / pi
let gn_over_gp = mag(v(xmain.gn) / v(xmain.gp))

* The gain is read at 0.1 Hz, well above the servo's corner (a few mHz) and well below the dominant pole.
meas ac dc_gain_db find gain_db at=0.1
meas ac sum_gain_db find sum_db at=0.1
meas ac out_gain_db find out_db at=0.1
meas ac dc_phase_deg find phase_deg at=0.1
meas ac dc_servo_return find servo_return at=0.1
meas ac gate_ratio find gn_over_gp at=0.1
meas ac gbw_hz when gain_db=0 fall=1

set wr_singlescale
set wr_vecnames
wrdata mainamp.txt gain sum_gain
.endc
.end
