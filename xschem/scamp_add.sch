v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scamp_add: AddAmp, p and n input pairs, REF switch, folded cascode and Miller-compensated second stage} -400 -760 0 0 0.5 0.5 {}
T {Every W, L, nf and count comes from design/scamp_add.sizes.json (xschem/sizes.tcl), where a transistor's W
is the finger width times nf. A device, resistor or capacitor of count N is drawn once, and its name lists the
units NAME_1 to NAME_N (sizes_instances), so xschem writes one card per unit and the netlist follows the count.
A resistor unit is a res_xhigh_po_1p41 of the kit's fixed W with the L of the resistors section, and the units
of one resistor sit in parallel between its two ends.
The fold sinks MB1 and MB2 and the top mirror MT1 and MT2 sit over resistors to their rails, and the wells of
MT1, MT2 and MCP are on VDD, so that a junction holds each of their sources within a diode of the rail. The diodes MBR, MCD and MCP set VBF, VCN and VCP from the
currents that scamp_bias feeds into them, each over its own resistor.
The nulling device MRZ is a pfet in triode, its gate on VSS and its well on OUT1.
xschem/check_devices.py fails the netlist when a unit, a terminal or a size differs from the sizes file.} -400 -700 0 0 0.3 0.3 {}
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
C {ipin.sym} -380 100 0 0 {name=p11 lab=VBF sim_pinnumber=11}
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
T {folded cascode, degenerated sinks and mirror, bias diodes} 1180 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -240 0 1 {name="tcleval([sizes_instances scamp_add devices MT1])"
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 -240 0 0 {name="tcleval([sizes_instances scamp_add devices MT2])"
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
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1500 -340 2 1 {name="tcleval([sizes_instances scamp_add resistors RT1])"
L="tcleval([sizes_get scamp_add resistors RT1 l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 -340 2 0 {name="tcleval([sizes_instances scamp_add resistors RT2])"
L="tcleval([sizes_get scamp_add resistors RT2 l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
N 1450 -390 1500 -390 {lab=VDD}
N 1500 -390 1800 -390 {lab=VDD}
C {lab_pin.sym} 1450 -390 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 1500 -390 1500 -370 {lab=VDD}
N 1480 -340 1460 -340 {lab=VSS}
C {lab_pin.sym} 1460 -340 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 1500 -310 1500 -290 {lab=STL}
N 1500 -290 1500 -270 {lab=STL}
N 1500 -240 1470 -240 {lab=VDD}
C {lab_wire.sym} 1470 -240 2 0 {name=l27a lab=VDD}
C {lab_wire.sym} 1500 -280 1 0 {name=l27 lab=STL}
N 1800 -390 1800 -370 {lab=VDD}
N 1820 -340 1840 -340 {lab=VSS}
C {lab_pin.sym} 1840 -340 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1800 -310 1800 -290 {lab=STR}
N 1800 -290 1800 -270 {lab=STR}
N 1800 -240 1830 -240 {lab=VDD}
C {lab_wire.sym} 1830 -240 0 0 {name=l29a lab=VDD}
C {lab_wire.sym} 1800 -280 1 0 {name=l29 lab=STR}
N 1540 -240 1600 -240 {lab=MIR}
N 1600 -240 1760 -240 {lab=MIR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -100 0 1 {name="tcleval([sizes_instances scamp_add devices MPC1])"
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 -100 0 0 {name="tcleval([sizes_instances scamp_add devices MPC2])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 40 0 1 {name="tcleval([sizes_instances scamp_add devices MNC1])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 40 0 0 {name="tcleval([sizes_instances scamp_add devices MNC2])"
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
N 1500 -210 1500 -170 {lab=FTL}
N 1500 -170 1500 -130 {lab=FTL}
N 1500 -170 1460 -170 {lab=FTL}
C {lab_pin.sym} 1460 -170 0 0 {name=l30 sig_type=std_logic lab=FTL}
N 1500 -100 1470 -100 {lab=FTL}
C {lab_pin.sym} 1470 -100 0 0 {name=l31 sig_type=std_logic lab=FTL}
N 1500 -70 1500 -30 {lab=MIR}
N 1500 -30 1500 10 {lab=MIR}
N 1500 40 1470 40 {lab=VSS}
C {lab_pin.sym} 1470 40 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 1500 70 1500 110 {lab=FBL}
N 1500 110 1500 150 {lab=FBL}
N 1500 110 1460 110 {lab=FBL}
C {lab_pin.sym} 1460 110 0 0 {name=l33 sig_type=std_logic lab=FBL}
N 1800 -210 1800 -170 {lab=FTR}
N 1800 -170 1800 -130 {lab=FTR}
N 1800 -170 1840 -170 {lab=FTR}
C {lab_pin.sym} 1840 -170 0 1 {name=l34 sig_type=std_logic lab=FTR}
N 1800 -100 1830 -100 {lab=FTR}
C {lab_pin.sym} 1830 -100 0 1 {name=l35 sig_type=std_logic lab=FTR}
N 1800 -70 1800 -30 {lab=OUT1}
N 1800 -30 1800 10 {lab=OUT1}
N 1800 40 1830 40 {lab=VSS}
C {lab_pin.sym} 1830 40 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1800 70 1800 110 {lab=FBR}
N 1800 110 1800 150 {lab=FBR}
N 1800 110 1840 110 {lab=FBR}
C {lab_pin.sym} 1840 110 0 1 {name=l37 sig_type=std_logic lab=FBR}
N 1540 -100 1680 -100 {lab=VCP}
N 1680 -100 1760 -100 {lab=VCP}
N 1680 -100 1680 -120 {lab=VCP}
C {lab_pin.sym} 1680 -120 3 0 {name=l38 sig_type=std_logic lab=VCP}
N 1540 40 1680 40 {lab=VCN}
N 1680 40 1760 40 {lab=VCN}
N 1680 40 1680 20 {lab=VCN}
C {lab_pin.sym} 1680 20 3 0 {name=l39 sig_type=std_logic lab=VCN}
N 1500 -30 1600 -30 {lab=MIR}
N 1600 -30 1600 -240 {lab=MIR}
C {lab_wire.sym} 1560 -30 0 0 {name=l40 lab=MIR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 180 0 1 {name="tcleval([sizes_instances scamp_add devices MB1])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1630 220 0 0 {name="tcleval([sizes_instances scamp_add devices MBR])"
L="tcleval([sizes_get scamp_add devices MBR l_um])"
W="tcleval([sizes_width scamp_add MBR])"
nf="tcleval([sizes_get scamp_add devices MBR nf])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 180 0 0 {name="tcleval([sizes_instances scamp_add devices MB2])"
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
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1500 300 2 1 {name="tcleval([sizes_instances scamp_add resistors RB1])"
L="tcleval([sizes_get scamp_add resistors RB1 l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1650 300 2 0 {name="tcleval([sizes_instances scamp_add resistors RBR])"
L="tcleval([sizes_get scamp_add resistors RBR l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1800 300 2 0 {name="tcleval([sizes_instances scamp_add resistors RB2])"
L="tcleval([sizes_get scamp_add resistors RB2 l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
N 1500 180 1470 180 {lab=VSS}
C {lab_pin.sym} 1470 180 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 1500 210 1500 270 {lab=SBL}
C {lab_wire.sym} 1500 240 1 0 {name=l42 lab=SBL}
N 1480 300 1460 300 {lab=VSS}
C {lab_pin.sym} 1460 300 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 1500 330 1500 360 {lab=VSS}
N 1800 180 1830 180 {lab=VSS}
C {lab_pin.sym} 1830 180 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 1800 210 1800 270 {lab=SBR}
C {lab_wire.sym} 1800 240 1 0 {name=l45 lab=SBR}
N 1820 300 1840 300 {lab=VSS}
C {lab_pin.sym} 1840 300 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 1800 330 1800 360 {lab=VSS}
N 1540 180 1590 180 {lab=VBF}
N 1590 180 1650 180 {lab=VBF}
N 1650 180 1710 180 {lab=VBF}
N 1710 180 1760 180 {lab=VBF}
N 1590 180 1590 220 {lab=VBF}
N 1590 220 1610 220 {lab=VBF}
N 1650 180 1650 190 {lab=VBF}
N 1710 180 1710 160 {lab=VBF}
C {lab_pin.sym} 1710 160 3 0 {name=l47 sig_type=std_logic lab=VBF}
N 1650 220 1680 220 {lab=VSS}
C {lab_pin.sym} 1680 220 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 1650 250 1650 270 {lab=SBF}
C {lab_wire.sym} 1650 260 1 0 {name=l49 lab=SBF}
N 1670 300 1690 300 {lab=VSS}
C {lab_pin.sym} 1690 300 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1650 330 1650 360 {lab=VSS}
N 1450 360 1500 360 {lab=VSS}
N 1500 360 1650 360 {lab=VSS}
N 1650 360 1800 360 {lab=VSS}
C {lab_pin.sym} 1450 360 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1230 -100 0 0 {name="tcleval([sizes_instances scamp_add devices MCP])"
L="tcleval([sizes_get scamp_add devices MCP l_um])"
W="tcleval([sizes_width scamp_add MCP])"
nf="tcleval([sizes_get scamp_add devices MCP nf])"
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
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1250 -190 2 1 {name="tcleval([sizes_instances scamp_add resistors RCP])"
L="tcleval([sizes_get scamp_add resistors RCP l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
N 1250 -220 1250 -240 {lab=VDD}
C {lab_pin.sym} 1250 -240 3 0 {name=l52 sig_type=std_logic lab=VDD}
N 1230 -190 1210 -190 {lab=VSS}
C {lab_pin.sym} 1210 -190 0 0 {name=l53 sig_type=std_logic lab=VSS}
N 1250 -160 1250 -145 {lab=SCP}
N 1250 -145 1250 -130 {lab=SCP}
N 1250 -100 1280 -100 {lab=VDD}
C {lab_wire.sym} 1280 -100 0 0 {name=l54a lab=VDD}
C {lab_wire.sym} 1250 -150 1 0 {name=l54 lab=SCP}
N 1250 -70 1250 -50 {lab=VCP}
N 1210 -100 1190 -100 {lab=VCP}
N 1190 -100 1190 -50 {lab=VCP}
N 1190 -50 1250 -50 {lab=VCP}
N 1250 -50 1280 -50 {lab=VCP}
C {lab_pin.sym} 1280 -50 0 1 {name=l55 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1230 40 0 0 {name="tcleval([sizes_instances scamp_add devices MCD])"
L="tcleval([sizes_get scamp_add devices MCD l_um])"
W="tcleval([sizes_width scamp_add MCD])"
nf="tcleval([sizes_get scamp_add devices MCD nf])"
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
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1250 130 2 1 {name="tcleval([sizes_instances scamp_add resistors RCN])"
L="tcleval([sizes_get scamp_add resistors RCN l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
N 1250 10 1250 -10 {lab=VCN}
N 1210 40 1190 40 {lab=VCN}
N 1190 40 1190 -10 {lab=VCN}
N 1190 -10 1250 -10 {lab=VCN}
N 1250 -10 1280 -10 {lab=VCN}
C {lab_pin.sym} 1280 -10 0 1 {name=l56 sig_type=std_logic lab=VCN}
N 1250 40 1280 40 {lab=VSS}
C {lab_pin.sym} 1280 40 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 1250 70 1250 100 {lab=SCN}
C {lab_wire.sym} 1250 85 1 0 {name=l58 lab=SCN}
N 1230 130 1210 130 {lab=VSS}
C {lab_pin.sym} 1210 130 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 1250 160 1250 180 {lab=VSS}
C {lab_pin.sym} 1250 180 1 0 {name=l60 sig_type=std_logic lab=VSS}
N 1800 -30 2110 -30 {lab=OUT1}
C {lab_wire.sym} 1960 -30 0 0 {name=l61 lab=OUT1}
T {second stage, MRZ and CC in series from OUT1 to V0} 2090 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2250 -150 0 0 {name="tcleval([sizes_instances scamp_add devices M2])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2250 30 0 0 {name="tcleval([sizes_instances scamp_add devices ML])"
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
N 2270 -180 2270 -210 {lab=VDD}
C {lab_pin.sym} 2270 -210 3 0 {name=l62 sig_type=std_logic lab=VDD}
N 2270 -150 2300 -150 {lab=VDD}
C {lab_pin.sym} 2300 -150 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 2270 60 2270 90 {lab=VSS}
C {lab_pin.sym} 2270 90 1 0 {name=l64 sig_type=std_logic lab=VSS}
N 2270 30 2300 30 {lab=VSS}
C {lab_pin.sym} 2300 30 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 2230 30 2200 30 {lab=VBN}
C {lab_pin.sym} 2200 30 0 0 {name=l66 sig_type=std_logic lab=VBN}
N 2110 -30 2110 -150 {lab=OUT1}
N 2110 -150 2230 -150 {lab=OUT1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2090 30 0 0 {name="tcleval([sizes_instances scamp_add devices MRZ])"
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
N 2110 -30 2110 0 {lab=OUT1}
N 2110 30 2140 30 {lab=OUT1}
C {lab_pin.sym} 2140 30 0 1 {name=l67 sig_type=std_logic lab=OUT1}
N 2070 30 2050 30 {lab=VSS}
C {lab_pin.sym} 2050 30 0 0 {name=l68 sig_type=std_logic lab=VSS}
N 2110 60 2110 120 {lab=CT}
C {lab_wire.sym} 2110 90 0 0 {name=l69 lab=CT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2110 150 0 0 {name="tcleval([sizes_instances scamp_add capacitors CC])"
W="tcleval([sizes_get scamp_add capacitors CC w_um])"
L="tcleval([sizes_get scamp_add capacitors CC l_um])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 2270 -120 2270 -60 {lab=V0}
N 2270 -60 2270 0 {lab=V0}
N 2270 -60 2390 -60 {lab=V0}
C {lab_pin.sym} 2390 -60 0 1 {name=l70 sig_type=std_logic lab=V0}
N 2110 180 2110 210 {lab=V0}
N 2110 210 2190 210 {lab=V0}
C {lab_pin.sym} 2190 210 0 1 {name=l71 sig_type=std_logic lab=V0}
T {junction clamps: each node between a resistor and a source device gets the drain of an off device to the far rail} 1200 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 580 0 0 {name="tcleval([sizes_instances scamp_add devices MQB1])"
L="tcleval([sizes_get scamp_add devices MQB1 l_um])"
W="tcleval([sizes_width scamp_add MQB1])"
nf="tcleval([sizes_get scamp_add devices MQB1 nf])"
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
C {lab_pin.sym} 1280 610 0 1 {name=l900 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 1240 580 0 0 {name=l901 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 550 0 1 {name=l902 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 580 0 1 {name=l903 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 580 0 0 {name="tcleval([sizes_instances scamp_add devices MQB2])"
L="tcleval([sizes_get scamp_add devices MQB2 l_um])"
W="tcleval([sizes_width scamp_add MQB2])"
nf="tcleval([sizes_get scamp_add devices MQB2 nf])"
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
C {lab_pin.sym} 1470 610 0 1 {name=l904 sig_type=std_logic lab=SBR}
C {lab_pin.sym} 1430 580 0 0 {name=l905 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 550 0 1 {name=l906 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 580 0 1 {name=l907 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 580 0 0 {name="tcleval([sizes_instances scamp_add devices MQBR])"
L="tcleval([sizes_get scamp_add devices MQBR l_um])"
W="tcleval([sizes_width scamp_add MQBR])"
nf="tcleval([sizes_get scamp_add devices MQBR nf])"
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
C {lab_pin.sym} 1660 610 0 1 {name=l908 sig_type=std_logic lab=SBF}
C {lab_pin.sym} 1620 580 0 0 {name=l909 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 550 0 1 {name=l910 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 580 0 1 {name=l911 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1830 580 0 0 {name="tcleval([sizes_instances scamp_add devices MQCN])"
L="tcleval([sizes_get scamp_add devices MQCN l_um])"
W="tcleval([sizes_width scamp_add MQCN])"
nf="tcleval([sizes_get scamp_add devices MQCN nf])"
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
C {lab_pin.sym} 1850 610 0 1 {name=l912 sig_type=std_logic lab=SCN}
C {lab_pin.sym} 1810 580 0 0 {name=l913 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1850 550 0 1 {name=l914 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1850 580 0 1 {name=l915 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 580 0 0 {name="tcleval([sizes_instances scamp_add devices MQT1])"
L="tcleval([sizes_get scamp_add devices MQT1 l_um])"
W="tcleval([sizes_width scamp_add MQT1])"
nf="tcleval([sizes_get scamp_add devices MQT1 nf])"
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
C {lab_pin.sym} 2040 550 0 1 {name=l916 sig_type=std_logic lab=STL}
C {lab_pin.sym} 2000 580 0 0 {name=l917 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 610 0 1 {name=l918 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 580 0 1 {name=l919 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2210 580 0 0 {name="tcleval([sizes_instances scamp_add devices MQT2])"
L="tcleval([sizes_get scamp_add devices MQT2 l_um])"
W="tcleval([sizes_width scamp_add MQT2])"
nf="tcleval([sizes_get scamp_add devices MQT2 nf])"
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
C {lab_pin.sym} 2230 550 0 1 {name=l920 sig_type=std_logic lab=STR}
C {lab_pin.sym} 2190 580 0 0 {name=l921 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2230 610 0 1 {name=l922 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2230 580 0 1 {name=l923 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 580 0 0 {name="tcleval([sizes_instances scamp_add devices MQCP])"
L="tcleval([sizes_get scamp_add devices MQCP l_um])"
W="tcleval([sizes_width scamp_add MQCP])"
nf="tcleval([sizes_get scamp_add devices MQCP nf])"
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
C {lab_pin.sym} 2420 550 0 1 {name=l924 sig_type=std_logic lab=SCP}
C {lab_pin.sym} 2380 580 0 0 {name=l925 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 610 0 1 {name=l926 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 580 0 1 {name=l927 sig_type=std_logic lab=VSS}
