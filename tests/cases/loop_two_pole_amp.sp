* two_pole: the amplifier of loop_two_pole.sp and loop_two_pole_open.sp, included by both

* Each pole is an RC behind a controlled source, so that no stage loads another. X is the first pole's output,
* and the output resistance RO drives OUT.
.subckt two_pole inp inn out
E1 y 0 inp inn {a1}
R1 y x {r1}
C1 x 0 {c1}
E2 z 0 x 0 {g2}
R2 z w {r2}
C2 w 0 {c2}
E3 v 0 w 0 1
Ro v out {ro}
.ends
