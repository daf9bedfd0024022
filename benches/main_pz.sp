* main_pz: scamp_main under the DC servo, the operating point that the pole-zero run holds its inputs at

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

Vin inp 0 {vdd/2}

* servo
Lservo out inn 1e9
Cservo inn 0 1

.control
set numdgt=12
op
let out_servo = v(out)
let inn_servo = v(inn)
let vbn_servo = v(vbn)
let vbp_servo = v(vbp)
let vcp_servo = v(vcp)
let vbno_servo = v(vbno)
let vbpo_servo = v(vbpo)
* The post script reads the values from files, because ngspice's notes can land inside a printed line. It
* starts its held decks from every node voltage of this solution.
print out_servo inn_servo vbn_servo vbp_servo vcp_servo vbno_servo vbpo_servo > main_pz_op.txt
print all > main_pz_nodes.txt
print out_servo inn_servo
.endc
.end
