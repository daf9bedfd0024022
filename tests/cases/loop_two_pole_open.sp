* loop_two_pole_open: the amplifier of loop_two_pole.sp with its loop opened at its input, which draws no current

* In the closed loop OUT and INN are one node with RIN on it, so RIN stays on OUT here and INN is driven alone.
.param a1=3333.3333333333 g2=3 r1=1.5915494309e6 c1=1e-9 r2=212.20659079 c2=1e-9 ro=1e3 rin=1e3
.include loop_two_pole_amp.sp

Vin inp 0 dc 0 ac 0
Vdrive inn 0 dc 0 ac 1
xdut inp inn out two_pole
Rin out 0 {rin}

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
ac dec 40 1 1G
wrdata loop_open.txt v(inn) v(out)
.endc
.end
