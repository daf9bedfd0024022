* loop_two_pole: a two-pole amplifier in unity feedback and a three-pole loop, broken as in benches/loop.sp

* The amplifier's output resistance RO drives the load RIN on INN, so the break sees impedance on both sides.
.param a1=3333.3333333333 g2=3 r1=1.5915494309e6 c1=1e-9 r2=212.20659079 c2=1e-9 ro=1e3 rin=1e3
.param am=4 rm=159.15494309 cm=1e-9
.include loop_two_pole_amp.sp

* system loop: the two-pole amplifier as a follower, broken between OUT and INN
Vin inp 0 dc 0 ac 0
xdut inp inn out two_pole
Vprobe_system inn out dc 0 ac 0
Iprobe_system 0 inn dc 0 ac 0
Rin inn 0 {rin}

* main loop: three equal poles and an inverting gain AM, broken between MM and MINN
Em1 m1 0 0 minn {am}
Rm1 m1 m2 {rm}
Cm1 m2 0 {cm}
Em2 m3 0 m2 0 1
Rm2 m3 m4 {rm}
Cm2 m4 0 {cm}
Em3 m5 0 m4 0 1
Rm3 m5 m6 {rm}
Cm3 m6 0 {cm}
Em4 mm 0 m6 0 1
Vprobe_main minn mm dc 0 ac 0
Iprobe_main 0 minn dc 0 ac 0
Rmin minn 0 {rin}

.control
set numdgt=10
set wr_singlescale
set wr_vecnames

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
.endc
.end
