* loop: the system loop of scamp and the MainAmp loop of the cells, each broken by a Tian probe, and X to OUT

* Each loop is broken between the node that drives it and the input that it returns to. A voltage source carries
* the voltage injection, its + side on the input, and a current source injects into the same input. Run 1 drives
* the voltage sources, run 2 the current sources, run 3 INP. The post script forms each loop gain from runs 1 and 2.
Vref ref 0 {vdd/2}

* system loop: scamp as a unity follower, broken between OUT and INN
Vdd vdd 0 {vdd}
Vin inp 0 dc {vdd/2} ac 0
xdut vdd 0 inp inn out ref 0 isp isn scamp
Vprobe_system inn out dc 0 ac 0
Iprobe_system 0 inn dc 0 ac 0
Rload out ref 1k
Cload out ref 300p
Rsp isp out 10k
Rsn isn out 10k

* MainAmp loop: scamp_main with scamp_rnet, fed from its own scamp_bias, broken between M and the MainAmp's INN
Vddm vddm 0 {vdd}
Vmid mid 0 {vdd/2}
xmbias vddm 0 mvbn_add mvbp_add mvcn_add mvcp_add mvbn mvbp mvcn mvcp mvbno mvbpo mvbf_add scamp_bias
xmmain vddm 0 mx minn mout ref mvbn mvbp mvcp mvbno mvbpo 0 misp misn scamp_main
xmrnet mid mx mid mout mm ref 0 scamp_rnet
Vprobe_main minn mm dc 0 ac 0
Iprobe_main 0 minn dc 0 ac 0
Rmload mout ref 1k
Cmload mout ref 300p
Rmsp misp mout 10k
Rmsn misn mout 10k

* The op starts from the followers at mid-rail and the bias lines near their values. From zero the bias lines
* converge on the reference's dead state, and gmin stepping on roots of the kit's res_xhigh_po at hundreds of volts
* (M at -311 V at ss_hot_3v0). Both are DC solutions, so the control block checks the op before it is used.
.nodeset v(out)={vdd/2} v(inn)={vdd/2} v(xdut.x)={vdd/2} v(xdut.m)={vdd/2} v(xdut.v0)={vdd/2}
.nodeset v(mout)={vdd/2} v(minn)={vdd/2} v(mm)={vdd/2}
.nodeset v(xdut.vbn_add)=0.95 v(xdut.vbn_main)=0.95 v(xdut.vbn_out)=0.95
.nodeset v(xdut.vbp_add)={vdd-1.2} v(xdut.vbp_main)={vdd-1.2} v(xdut.vbp_out)={vdd-1.2}
.nodeset v(mvbn)=0.95 v(mvbno)=0.95 v(mvbp)={vdd-1.2} v(mvbpo)={vdd-1.2}
.csparam supply = {vdd}

.control
set numdgt=10
set wr_singlescale
set wr_vecnames

* An op is kept when both bias cells draw their current, both bias lines sit away from the rails and both followers
* have settled at mid-rail. Otherwise every op is taken from a transient whose sources ramp from 0 over 100 us, as
* at power-up. That is not the first choice because an unstable loop oscillates through it.
let healthy = 0
let tries = 0
while tries lt 2
  op
  let system_ua = -i(vdd) * 1e6
  let main_ua = -i(vddm) * 1e6
  let biased = v(xdut.vbn_add) gt 0.5 and v(xdut.vbp_add) lt supply - 0.5 and v(mvbn) gt 0.5 and v(mvbp) lt supply - 0.5
  let drawing = system_ua gt 100 and system_ua lt 500 and main_ua gt 80 and main_ua lt 400
  let settled = abs(v(out) - v(inp)) lt 0.02 and abs(v(xdut.x) - v(inp)) lt 0.02 and abs(v(xdut.v0) - v(inp)) lt 0.1
  let settled = settled and abs(v(mout) - v(mid)) lt 0.02 and abs(v(mx) - v(mid)) lt 0.02
  if biased and drawing and settled
    let healthy = 1
    break
  end
  if tries eq 0
    echo "loop: the op by Newton's method is not kept: system $&system_ua uA, MainAmp $&main_ua uA, OUT $&v(out) V"
  else
    echo "loop: the op by transient is not kept: system $&system_ua uA, MainAmp $&main_ua uA, OUT $&v(out) V"
  end
  optran 0 0 0 1u 200u 100u
  let tries = tries + 1
end

if healthy
  alter @vprobe_system[acmag] = 1
  alter @vprobe_main[acmag] = 1
  ac dec 40 1 1G
  wrdata loop_voltage.txt v(inn) i(vprobe_system) v(minn) i(vprobe_main)

  alter @vprobe_system[acmag] = 0
  alter @vprobe_main[acmag] = 0
  alter @iprobe_system[acmag] = 1
  alter @iprobe_main[acmag] = 1
  ac dec 40 1 1G
  wrdata loop_current.txt v(inn) i(vprobe_system) v(minn) i(vprobe_main)

  alter @iprobe_system[acmag] = 0
  alter @iprobe_main[acmag] = 0
  alter @vin[acmag] = 1
  ac dec 40 1 1G
  wrdata loop_closed.txt v(inp) v(xdut.x) v(out)
else
  echo "loop: no op is kept, so no table is written"
end
.endc
.end
