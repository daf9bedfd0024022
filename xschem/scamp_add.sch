v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scamp_add: AddAmp, p and n input pairs, REF switch, folded cascode and Miller-compensated second stage} -400 -660 0 0 0.5 0.5 {}
T {Every W, L, nf and count comes from design/scamp_add.sizes.json (xschem/sizes.tcl), where a transistor's W
is the finger width times nf. A device or capacitor of count N is drawn once, and its name lists the units
NAME_1 to NAME_N (sizes_instances), so xschem writes one card per unit and the netlist follows the count.
The nulling device MRZ is a pfet in triode, its gate on VSS and its well on OUT1.
xschem/check_devices.py fails the netlist when a unit, a terminal or a size differs from the sizes file.} -400 -600 0 0 0.3 0.3 {}
T {ports} -400 -340 0 0 0.4 0.4 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -380 -260 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -380 -220 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} -380 -180 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {opin.sym} -380 -140 0 0 {name=p5 lab=V0 sim_pinnumber=5}
C {ipin.sym} -380 -100 0 0 {name=p6 lab=REF sim_pinnumber=6}
C {ipin.sym} -380 -60 0 0 {name=p7 lab=VBN sim_pinnumber=7}
C {ipin.sym} -380 -20 0 0 {name=p8 lab=VBP sim_pinnumber=8}
C {ipin.sym} -380 20 0 0 {name=p9 lab=VCN sim_pinnumber=9}
C {ipin.sym} -380 60 0 0 {name=p10 lab=VCP sim_pinnumber=10}
T {input pairs on their own tails as bodies, REF switch and n tail mirror} 20 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -340 0 0 {name="tcleval([sizes_instances scamp_add devices MT])"
L="tcleval([sizes_get scamp_add devices MT l_um])"
W="tcleval([sizes_width scamp_add MT])"
nf="tcleval([sizes_get scamp_add devices MT nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 320 -370 320 -400 {lab=VDD}
C {lab_pin.sym} 320 -400 3 0 {name=l1 sig_type=std_logic lab=VDD}
N 280 -340 250 -340 {lab=VBP}
C {lab_pin.sym} 250 -340 0 0 {name=l2 sig_type=std_logic lab=VBP}
N 320 -340 350 -340 {lab=VDD}
C {lab_pin.sym} 350 -340 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -200 0 0 {name="tcleval([sizes_instances scamp_add devices MP1])"
L="tcleval([sizes_get scamp_add devices MP1 l_um])"
W="tcleval([sizes_width scamp_add MP1])"
nf="tcleval([sizes_get scamp_add devices MP1 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 80 -200 50 -200 {lab=INP}
C {lab_pin.sym} 50 -200 0 0 {name=l4 sig_type=std_logic lab=INP}
N 120 -200 150 -200 {lab=PTAIL}
C {lab_pin.sym} 150 -200 0 1 {name=l5 sig_type=std_logic lab=PTAIL}
N 120 -170 120 -140 {lab=FBR}
C {lab_pin.sym} 120 -140 1 0 {name=l6 sig_type=std_logic lab=FBR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name="tcleval([sizes_instances scamp_add devices MP2])"
L="tcleval([sizes_get scamp_add devices MP2 l_um])"
W="tcleval([sizes_width scamp_add MP2])"
nf="tcleval([sizes_get scamp_add devices MP2 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 280 -200 250 -200 {lab=INN}
C {lab_pin.sym} 250 -200 0 0 {name=l7 sig_type=std_logic lab=INN}
N 320 -200 350 -200 {lab=PTAIL}
C {lab_pin.sym} 350 -200 0 1 {name=l8 sig_type=std_logic lab=PTAIL}
N 320 -170 320 -140 {lab=FBL}
C {lab_pin.sym} 320 -140 1 0 {name=l9 sig_type=std_logic lab=FBL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -200 0 0 {name="tcleval([sizes_instances scamp_add devices MSW])"
L="tcleval([sizes_get scamp_add devices MSW l_um])"
W="tcleval([sizes_width scamp_add MSW])"
nf="tcleval([sizes_get scamp_add devices MSW nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 480 -200 450 -200 {lab=REF}
C {lab_pin.sym} 450 -200 0 0 {name=l10 sig_type=std_logic lab=REF}
N 520 -200 550 -200 {lab=PTAIL}
C {lab_pin.sym} 550 -200 0 1 {name=l11 sig_type=std_logic lab=PTAIL}
N 120 -260 120 -230 {lab=PTAIL}
N 320 -260 320 -230 {lab=PTAIL}
N 520 -260 520 -230 {lab=PTAIL}
N 320 -310 320 -260 {lab=PTAIL}
N 120 -260 320 -260 {lab=PTAIL}
N 320 -260 520 -260 {lab=PTAIL}
C {lab_wire.sym} 220 -260 0 0 {name=l12 lab=PTAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 -60 0 1 {name="tcleval([sizes_instances scamp_add devices MMD])"
L="tcleval([sizes_get scamp_add devices MMD l_um])"
W="tcleval([sizes_width scamp_add MMD])"
nf="tcleval([sizes_get scamp_add devices MMD nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -60 0 0 {name="tcleval([sizes_instances scamp_add devices MMO])"
L="tcleval([sizes_get scamp_add devices MMO l_um])"
W="tcleval([sizes_width scamp_add MMO])"
nf="tcleval([sizes_get scamp_add devices MMO nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 520 -170 520 -120 {lab=SWD}
N 520 -120 520 -90 {lab=SWD}
N 520 -120 600 -120 {lab=SWD}
N 600 -120 600 -60 {lab=SWD}
N 560 -60 600 -60 {lab=SWD}
N 600 -60 680 -60 {lab=SWD}
C {lab_wire.sym} 520 -150 1 0 {name=l13 lab=SWD}
N 520 -60 490 -60 {lab=VSS}
C {lab_pin.sym} 490 -60 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 520 -30 520 0 {lab=VSS}
C {lab_pin.sym} 520 0 1 0 {name=l15 sig_type=std_logic lab=VSS}
N 720 -60 750 -60 {lab=VSS}
C {lab_pin.sym} 750 -60 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 720 -30 720 0 {lab=VSS}
C {lab_pin.sym} 720 0 1 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name="tcleval([sizes_instances scamp_add devices MN1])"
L="tcleval([sizes_get scamp_add devices MN1 l_um])"
W="tcleval([sizes_width scamp_add MN1])"
nf="tcleval([sizes_get scamp_add devices MN1 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 680 -200 650 -200 {lab=INP}
C {lab_pin.sym} 650 -200 0 0 {name=l18 sig_type=std_logic lab=INP}
N 720 -200 750 -200 {lab=NTAIL}
C {lab_pin.sym} 750 -200 0 1 {name=l19 sig_type=std_logic lab=NTAIL}
N 720 -230 720 -260 {lab=FTR}
C {lab_pin.sym} 720 -260 3 0 {name=l20 sig_type=std_logic lab=FTR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -200 0 0 {name="tcleval([sizes_instances scamp_add devices MN2])"
L="tcleval([sizes_get scamp_add devices MN2 l_um])"
W="tcleval([sizes_width scamp_add MN2])"
nf="tcleval([sizes_get scamp_add devices MN2 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 880 -200 850 -200 {lab=INN}
C {lab_pin.sym} 850 -200 0 0 {name=l21 sig_type=std_logic lab=INN}
N 920 -200 950 -200 {lab=NTAIL}
C {lab_pin.sym} 950 -200 0 1 {name=l22 sig_type=std_logic lab=NTAIL}
N 920 -230 920 -260 {lab=FTL}
C {lab_pin.sym} 920 -260 3 0 {name=l23 sig_type=std_logic lab=FTL}
N 720 -170 720 -130 {lab=NTAIL}
N 920 -170 920 -130 {lab=NTAIL}
N 720 -130 920 -130 {lab=NTAIL}
N 720 -130 720 -90 {lab=NTAIL}
C {lab_wire.sym} 820 -130 0 0 {name=l24 lab=NTAIL}
T {folded cascode, MT1 and MT2 mirror on MIR} 1140 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 -300 0 1 {name="tcleval([sizes_instances scamp_add devices MT1])"
L="tcleval([sizes_get scamp_add devices MT1 l_um])"
W="tcleval([sizes_width scamp_add MT1])"
nf="tcleval([sizes_get scamp_add devices MT1 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -300 0 0 {name="tcleval([sizes_instances scamp_add devices MT2])"
L="tcleval([sizes_get scamp_add devices MT2 l_um])"
W="tcleval([sizes_width scamp_add MT2])"
nf="tcleval([sizes_get scamp_add devices MT2 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1240 -300 1300 -300 {lab=MIR}
N 1300 -300 1460 -300 {lab=MIR}
N 1200 -300 1170 -300 {lab=VDD}
C {lab_pin.sym} 1170 -300 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 1500 -300 1530 -300 {lab=VDD}
C {lab_pin.sym} 1530 -300 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 -180 0 1 {name="tcleval([sizes_instances scamp_add devices MPC1])"
L="tcleval([sizes_get scamp_add devices MPC1 l_um])"
W="tcleval([sizes_width scamp_add MPC1])"
nf="tcleval([sizes_get scamp_add devices MPC1 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -180 0 0 {name="tcleval([sizes_instances scamp_add devices MPC2])"
L="tcleval([sizes_get scamp_add devices MPC2 l_um])"
W="tcleval([sizes_width scamp_add MPC2])"
nf="tcleval([sizes_get scamp_add devices MPC2 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1240 -180 1380 -180 {lab=VCP}
N 1380 -180 1460 -180 {lab=VCP}
N 1380 -180 1380 -200 {lab=VCP}
C {lab_pin.sym} 1380 -200 3 0 {name=l27 sig_type=std_logic lab=VCP}
N 1200 -180 1170 -180 {lab=FTL}
C {lab_pin.sym} 1170 -180 0 0 {name=l28 sig_type=std_logic lab=FTL}
N 1500 -180 1530 -180 {lab=FTR}
C {lab_pin.sym} 1530 -180 0 1 {name=l29 sig_type=std_logic lab=FTR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -60 0 1 {name="tcleval([sizes_instances scamp_add devices MNC1])"
L="tcleval([sizes_get scamp_add devices MNC1 l_um])"
W="tcleval([sizes_width scamp_add MNC1])"
nf="tcleval([sizes_get scamp_add devices MNC1 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -60 0 0 {name="tcleval([sizes_instances scamp_add devices MNC2])"
L="tcleval([sizes_get scamp_add devices MNC2 l_um])"
W="tcleval([sizes_width scamp_add MNC2])"
nf="tcleval([sizes_get scamp_add devices MNC2 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1240 -60 1380 -60 {lab=VCN}
N 1380 -60 1460 -60 {lab=VCN}
N 1380 -60 1380 -80 {lab=VCN}
C {lab_pin.sym} 1380 -80 3 0 {name=l30 sig_type=std_logic lab=VCN}
N 1200 -60 1170 -60 {lab=VSS}
C {lab_pin.sym} 1170 -60 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 1500 -60 1530 -60 {lab=VSS}
C {lab_pin.sym} 1530 -60 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 60 0 1 {name="tcleval([sizes_instances scamp_add devices MB1])"
L="tcleval([sizes_get scamp_add devices MB1 l_um])"
W="tcleval([sizes_width scamp_add MB1])"
nf="tcleval([sizes_get scamp_add devices MB1 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 60 0 0 {name="tcleval([sizes_instances scamp_add devices MB2])"
L="tcleval([sizes_get scamp_add devices MB2 l_um])"
W="tcleval([sizes_width scamp_add MB2])"
nf="tcleval([sizes_get scamp_add devices MB2 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1240 60 1380 60 {lab=VBN}
N 1380 60 1460 60 {lab=VBN}
N 1380 60 1380 40 {lab=VBN}
C {lab_pin.sym} 1380 40 3 0 {name=l33 sig_type=std_logic lab=VBN}
N 1200 60 1170 60 {lab=VSS}
C {lab_pin.sym} 1170 60 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 1500 60 1530 60 {lab=VSS}
C {lab_pin.sym} 1530 60 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1200 -330 1200 -350 {lab=VDD}
N 1200 -270 1200 -240 {lab=FTL}
N 1200 -240 1200 -210 {lab=FTL}
N 1200 -150 1200 -120 {lab=MIR}
N 1200 -120 1200 -90 {lab=MIR}
N 1200 -30 1200 0 {lab=FBL}
N 1200 0 1200 30 {lab=FBL}
N 1200 90 1200 110 {lab=VSS}
N 1200 -240 1160 -240 {lab=FTL}
C {lab_pin.sym} 1160 -240 0 0 {name=l36 sig_type=std_logic lab=FTL}
N 1200 0 1160 0 {lab=FBL}
C {lab_pin.sym} 1160 0 0 0 {name=l37 sig_type=std_logic lab=FBL}
N 1500 -330 1500 -350 {lab=VDD}
N 1500 -270 1500 -240 {lab=FTR}
N 1500 -240 1500 -210 {lab=FTR}
N 1500 -150 1500 -120 {lab=OUT1}
N 1500 -120 1500 -90 {lab=OUT1}
N 1500 -30 1500 0 {lab=FBR}
N 1500 0 1500 30 {lab=FBR}
N 1500 90 1500 110 {lab=VSS}
N 1500 -240 1540 -240 {lab=FTR}
C {lab_pin.sym} 1540 -240 0 1 {name=l38 sig_type=std_logic lab=FTR}
N 1500 0 1540 0 {lab=FBR}
C {lab_pin.sym} 1540 0 0 1 {name=l39 sig_type=std_logic lab=FBR}
N 1200 -350 1500 -350 {lab=VDD}
N 1150 -350 1200 -350 {lab=VDD}
C {lab_pin.sym} 1150 -350 0 0 {name=l40 sig_type=std_logic lab=VDD}
N 1200 110 1500 110 {lab=VSS}
N 1150 110 1200 110 {lab=VSS}
C {lab_pin.sym} 1150 110 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 1200 -120 1300 -120 {lab=MIR}
N 1300 -120 1300 -300 {lab=MIR}
C {lab_wire.sym} 1270 -120 0 0 {name=l42 lab=MIR}
N 1500 -120 1760 -120 {lab=OUT1}
C {lab_wire.sym} 1620 -120 0 0 {name=l43 lab=OUT1}
T {second stage, MRZ and CC in series from OUT1 to V0} 1740 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -240 0 0 {name="tcleval([sizes_instances scamp_add devices M2])"
L="tcleval([sizes_get scamp_add devices M2 l_um])"
W="tcleval([sizes_width scamp_add M2])"
nf="tcleval([sizes_get scamp_add devices M2 nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -60 0 0 {name="tcleval([sizes_instances scamp_add devices ML])"
L="tcleval([sizes_get scamp_add devices ML l_um])"
W="tcleval([sizes_width scamp_add ML])"
nf="tcleval([sizes_get scamp_add devices ML nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1920 -270 1920 -300 {lab=VDD}
C {lab_pin.sym} 1920 -300 3 0 {name=l44 sig_type=std_logic lab=VDD}
N 1920 -240 1950 -240 {lab=VDD}
C {lab_pin.sym} 1950 -240 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 1920 -30 1920 0 {lab=VSS}
C {lab_pin.sym} 1920 0 1 0 {name=l46 sig_type=std_logic lab=VSS}
N 1920 -60 1950 -60 {lab=VSS}
C {lab_pin.sym} 1950 -60 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1880 -60 1850 -60 {lab=VBN}
C {lab_pin.sym} 1850 -60 0 0 {name=l48 sig_type=std_logic lab=VBN}
N 1760 -120 1760 -240 {lab=OUT1}
N 1760 -240 1880 -240 {lab=OUT1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 -60 0 0 {name="tcleval([sizes_instances scamp_add devices MRZ])"
L="tcleval([sizes_get scamp_add devices MRZ l_um])"
W="tcleval([sizes_width scamp_add MRZ])"
nf="tcleval([sizes_get scamp_add devices MRZ nf])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1760 -120 1760 -90 {lab=OUT1}
N 1760 -60 1790 -60 {lab=OUT1}
C {lab_pin.sym} 1790 -60 0 1 {name=l51 sig_type=std_logic lab=OUT1}
N 1720 -60 1700 -60 {lab=VSS}
C {lab_pin.sym} 1700 -60 0 0 {name=l94 sig_type=std_logic lab=VSS}
N 1760 -30 1760 30 {lab=CT}
C {lab_wire.sym} 1760 0 0 0 {name=l52 lab=CT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 60 0 0 {name="tcleval([sizes_instances scamp_add capacitors CC])"
W="tcleval([sizes_get scamp_add capacitors CC w_um])"
L="tcleval([sizes_get scamp_add capacitors CC l_um])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 1920 -210 1920 -150 {lab=V0}
N 1920 -150 1920 -90 {lab=V0}
N 1920 -150 2040 -150 {lab=V0}
C {lab_pin.sym} 2040 -150 0 1 {name=l49 sig_type=std_logic lab=V0}
N 1760 90 1760 120 {lab=V0}
N 1760 120 1840 120 {lab=V0}
C {lab_pin.sym} 1840 120 0 1 {name=l50 sig_type=std_logic lab=V0}
