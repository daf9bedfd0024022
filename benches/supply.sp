* supply: scamp as a unity follower powered up from 0 V in 10 us and in 1 ms, its supply current and a step at INP

* Each transient starts from 0 V on every node (uic, no op), so a start-up that cannot fire leaves the amplifier
* dead. A healthy amplifier settled to 0.5 mV within 5 us of the end of the 10 us ramp and followed the step to 1 %
* within 2 us, at tt and ss (signoff sim of a longer record of this deck, the step 100 us after the ramp), so
* settle and follow hold four and five times that.
.param ramp = 10u
.param settle = 20u
.param window = 5u
.param follow = 10u
.param step = 10m
.param rise = 100n
.csparam window_start = {ramp + settle}
.csparam step_start = {ramp + settle + window}
.csparam follow_end = {ramp + settle + window + follow}
.csparam record_end = {ramp + settle + window + follow + 1u}

Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vref ref 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
Vin inp 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2} {ramp+settle+window} {vdd/2} {ramp+settle+window+rise} {vdd/2+step})
xdut vdd 0 inp out out ref 0 isp isn scamp

* load to mid-rail, over-current sense resistors
Rload out ref 1k
Cload out ref 300p
Rsp isp out 10k
Rsn isn out 10k

.control
set numdgt=10

* 10 us ramp
save i(vdd) v(inp) v(out)
tran 20n $&record_end 0 20n uic
meas tran supply_avg avg i(vdd) from=$&window_start to=$&step_start
meas tran inp_before find v(inp) at=$&step_start
meas tran out_before find v(out) at=$&step_start
meas tran inp_after find v(inp) at=$&follow_end
meas tran out_after find v(out) at=$&follow_end
let supply_10us_ua = -supply_avg * 1e6
let follow_10us = (out_after - out_before) / (inp_after - inp_before)
print supply_10us_ua follow_10us

* 1 ms ramp, at a longer step limit to keep the record short
alterparam ramp = 1m
reset
save i(vdd) v(inp) v(out)
tran 100n $&record_end 0 100n uic
meas tran supply_avg avg i(vdd) from=$&window_start to=$&step_start
meas tran inp_before find v(inp) at=$&step_start
meas tran out_before find v(out) at=$&step_start
meas tran inp_after find v(inp) at=$&follow_end
meas tran out_after find v(out) at=$&follow_end
let supply_1ms_ua = -supply_avg * 1e6
let follow_1ms = (out_after - out_before) / (inp_after - inp_before)
print supply_1ms_ua follow_1ms
.endc
.end
