* loop_three_pole: an unstable loop of three equal poles and a one-pole loop, broken as in benches/loop.sp

.param a=20 r=159.15494309 c=1e-9 am=10 rm=159.15494309 cm=1e-9 rin=1e3

* X is the first pole's output.
.subckt three_pole inp inn out
E1 y 0 inp inn {a}
R1 y x {r}
C1 x 0 {c}
E2 z 0 x 0 1
R2 z w {r}
C2 w 0 {c}
E3 v 0 w 0 1
R3 v u {r}
C3 u 0 {c}
E4 out 0 u 0 1
.ends

* system loop: the three-pole amplifier as a follower, broken between OUT and INN
Vin inp 0 dc 0 ac 0
xdut inp inn out three_pole
Vprobe_system inn out dc 0 ac 0
Iprobe_system 0 inn dc 0 ac 0
Rin inn 0 {rin}

* main loop: one pole and an inverting gain AM, broken between MM and MINN
Em1 m1 0 0 minn {am}
Rm1 m1 m2 {rm}
Cm1 m2 0 {cm}
Em2 mm 0 m2 0 1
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
