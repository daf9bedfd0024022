v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scamp_main: MainAmp, rail-to-rail input pairs, REF switch, gain-boosted folded cascode and class-AB output stage} -400 -900 0 0 0.5 0.5 {}
T {Written by xschem/draw_scamp_main.py, which places every symbol and wire; change it and run it again.
Every W, L, nf and count comes from design/scamp_main.sizes.json (xschem/sizes.tcl), where a transistor's W
is the finger width times nf. A device or capacitor of count N is drawn once, and its name lists the units
NAME_1 to NAME_N (sizes_instances), so xschem writes one card per unit and the netlist follows the count.
CM1 and CM2 run from OUT to the output gates GP and GN. A capacitor on the gain-boosted fold FB2 would make its
booster loop ring, and cascoded Miller compensation through FT2 left the closed MainAmp oscillating into 300 pF.
MQP1, MQN1, MQP2 and MQN2 are off devices that give each input a junction to each rail. In scamp the inputs
see only res_xhigh_po resistors and gates, and without them an op found a root of the kit's resistor model at
hundreds of volts.
Testbenches tie SD to VSS and return ISP and ISN to OUT through 10 kOhm sense resistors.
xschem/check_devices.py fails the netlist when a unit, a terminal or a size differs from the sizes file.} -400 -840 0 0 0.3 0.3 {}
T {ports} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -380 -520 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -380 -480 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -380 -440 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} -380 -400 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {opin.sym} -380 -360 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {ipin.sym} -380 -320 0 0 {name=p6 lab=REF sim_pinnumber=6}
C {ipin.sym} -380 -280 0 0 {name=p7 lab=VBN sim_pinnumber=7}
C {ipin.sym} -380 -240 0 0 {name=p8 lab=VBP sim_pinnumber=8}
C {ipin.sym} -380 -200 0 0 {name=p9 lab=VCP sim_pinnumber=9}
C {ipin.sym} -380 -160 0 0 {name=p10 lab=VBNO sim_pinnumber=10}
C {ipin.sym} -380 -120 0 0 {name=p11 lab=VBPO sim_pinnumber=11}
C {ipin.sym} -380 -80 0 0 {name=p12 lab=SD sim_pinnumber=12}
C {opin.sym} -380 -40 0 0 {name=p13 lab=ISP sim_pinnumber=13}
C {opin.sym} -380 0 0 0 {name=p14 lab=ISN sim_pinnumber=14}
T {input pairs with bodies on the rails, REF switch and n tail mirror} 0 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -520 0 0 {name="tcleval([sizes_instances scamp_main devices MTP])"
L="tcleval([sizes_get scamp_main devices MTP l_um])"
W="tcleval([sizes_width scamp_main MTP])"
nf="tcleval([sizes_get scamp_main devices MTP nf])"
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
N 320 -520 290 -520 {lab=VBP}
C {lab_pin.sym} 290 -520 0 0 {name=l1 sig_type=std_logic lab=VBP}
N 360 -520 450 -520 {lab=VDD}
C {lab_pin.sym} 450 -520 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 360 -550 360 -580 {lab=VDD}
C {lab_pin.sym} 360 -580 3 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -380 0 0 {name="tcleval([sizes_instances scamp_main devices MP1])"
L="tcleval([sizes_get scamp_main devices MP1 l_um])"
W="tcleval([sizes_width scamp_main MP1])"
nf="tcleval([sizes_get scamp_main devices MP1 nf])"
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
N 60 -380 30 -380 {lab=INP}
C {lab_pin.sym} 30 -380 0 0 {name=l4 sig_type=std_logic lab=INP}
N 100 -380 190 -380 {lab=VDD}
C {lab_pin.sym} 190 -380 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -380 0 0 {name="tcleval([sizes_instances scamp_main devices MP2])"
L="tcleval([sizes_get scamp_main devices MP2 l_um])"
W="tcleval([sizes_width scamp_main MP2])"
nf="tcleval([sizes_get scamp_main devices MP2 nf])"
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
N 320 -380 290 -380 {lab=INN}
C {lab_pin.sym} 290 -380 0 0 {name=l6 sig_type=std_logic lab=INN}
N 360 -380 450 -380 {lab=VDD}
C {lab_pin.sym} 450 -380 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -380 0 0 {name="tcleval([sizes_instances scamp_main devices MSW])"
L="tcleval([sizes_get scamp_main devices MSW l_um])"
W="tcleval([sizes_width scamp_main MSW])"
nf="tcleval([sizes_get scamp_main devices MSW nf])"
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
N 580 -380 550 -380 {lab=REF}
C {lab_pin.sym} 550 -380 0 0 {name=l8 sig_type=std_logic lab=REF}
N 620 -380 710 -380 {lab=VDD}
C {lab_pin.sym} 710 -380 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 360 -490 360 -440 {lab=SP}
N 360 -440 360 -410 {lab=SP}
N 100 -410 100 -440 {lab=SP}
N 100 -440 360 -440 {lab=SP}
N 360 -440 620 -440 {lab=SP}
N 620 -440 620 -410 {lab=SP}
C {lab_wire.sym} 230 -440 0 0 {name=l10 lab=SP}
N 100 -350 100 -320 {lab=FB2}
C {lab_pin.sym} 100 -320 1 1 {name=l11 sig_type=std_logic lab=FB2}
N 360 -350 360 -320 {lab=FB1}
C {lab_pin.sym} 360 -320 1 1 {name=l12 sig_type=std_logic lab=FB1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -220 0 1 {name="tcleval([sizes_instances scamp_main devices MMD])"
L="tcleval([sizes_get scamp_main devices MMD l_um])"
W="tcleval([sizes_width scamp_main MMD])"
nf="tcleval([sizes_get scamp_main devices MMD nf])"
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
N 620 -220 530 -220 {lab=VSS}
C {lab_pin.sym} 530 -220 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -220 0 0 {name="tcleval([sizes_instances scamp_main devices MMO])"
L="tcleval([sizes_get scamp_main devices MMO l_um])"
W="tcleval([sizes_width scamp_main MMO])"
nf="tcleval([sizes_get scamp_main devices MMO nf])"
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
N 880 -220 970 -220 {lab=VSS}
C {lab_pin.sym} 970 -220 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 620 -190 620 -160 {lab=VSS}
C {lab_pin.sym} 620 -160 1 1 {name=l15 sig_type=std_logic lab=VSS}
N 880 -190 880 -160 {lab=VSS}
C {lab_pin.sym} 880 -160 1 1 {name=l16 sig_type=std_logic lab=VSS}
N 620 -350 620 -300 {lab=SWD}
N 620 -300 620 -250 {lab=SWD}
N 620 -300 720 -300 {lab=SWD}
N 720 -300 720 -220 {lab=SWD}
N 660 -220 720 -220 {lab=SWD}
N 720 -220 840 -220 {lab=SWD}
C {lab_wire.sym} 670 -300 0 0 {name=l17 lab=SWD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -380 0 0 {name="tcleval([sizes_instances scamp_main devices MN1])"
L="tcleval([sizes_get scamp_main devices MN1 l_um])"
W="tcleval([sizes_width scamp_main MN1])"
nf="tcleval([sizes_get scamp_main devices MN1 nf])"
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
N 840 -380 810 -380 {lab=INP}
C {lab_pin.sym} 810 -380 0 0 {name=l18 sig_type=std_logic lab=INP}
N 880 -380 970 -380 {lab=VSS}
C {lab_pin.sym} 970 -380 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -380 0 0 {name="tcleval([sizes_instances scamp_main devices MN2])"
L="tcleval([sizes_get scamp_main devices MN2 l_um])"
W="tcleval([sizes_width scamp_main MN2])"
nf="tcleval([sizes_get scamp_main devices MN2 nf])"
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
N 1100 -380 1070 -380 {lab=INN}
C {lab_pin.sym} 1070 -380 0 0 {name=l20 sig_type=std_logic lab=INN}
N 1140 -380 1230 -380 {lab=VSS}
C {lab_pin.sym} 1230 -380 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 880 -410 880 -440 {lab=FT2}
C {lab_pin.sym} 880 -440 3 1 {name=l22 sig_type=std_logic lab=FT2}
N 1140 -410 1140 -440 {lab=FT1}
C {lab_pin.sym} 1140 -440 3 1 {name=l23 sig_type=std_logic lab=FT1}
N 880 -250 880 -300 {lab=SN}
N 880 -300 880 -350 {lab=SN}
N 880 -300 1140 -300 {lab=SN}
N 1140 -300 1140 -350 {lab=SN}
C {lab_wire.sym} 1010 -300 0 0 {name=l24 lab=SN}
T {summing circuit, gain-boosted nfet cascodes, floating source MFP and MFN, class-AB control MAP and MAN} 1360 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -540 0 1 {name="tcleval([sizes_instances scamp_main devices MT1])"
L="tcleval([sizes_get scamp_main devices MT1 l_um])"
W="tcleval([sizes_width scamp_main MT1])"
nf="tcleval([sizes_get scamp_main devices MT1 nf])"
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
N 1700 -540 1610 -540 {lab=VDD}
C {lab_pin.sym} 1610 -540 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -540 0 0 {name="tcleval([sizes_instances scamp_main devices MT2])"
L="tcleval([sizes_get scamp_main devices MT2 l_um])"
W="tcleval([sizes_width scamp_main MT2])"
nf="tcleval([sizes_get scamp_main devices MT2 nf])"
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
N 2600 -540 2690 -540 {lab=VDD}
C {lab_pin.sym} 2690 -540 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 1660 -600 1700 -600 {lab=VDD}
N 1700 -600 2600 -600 {lab=VDD}
C {lab_pin.sym} 1660 -600 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 1700 -600 1700 -570 {lab=VDD}
N 2600 -600 2600 -570 {lab=VDD}
N 1740 -540 2560 -540 {lab=L1}
C {lab_wire.sym} 2150 -540 0 0 {name=l28 lab=L1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -400 0 1 {name="tcleval([sizes_instances scamp_main devices MPC1])"
L="tcleval([sizes_get scamp_main devices MPC1 l_um])"
W="tcleval([sizes_width scamp_main MPC1])"
nf="tcleval([sizes_get scamp_main devices MPC1 nf])"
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
N 1700 -400 1610 -400 {lab=FT1}
C {lab_pin.sym} 1610 -400 0 0 {name=l29 sig_type=std_logic lab=FT1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -400 0 0 {name="tcleval([sizes_instances scamp_main devices MPC2])"
L="tcleval([sizes_get scamp_main devices MPC2 l_um])"
W="tcleval([sizes_width scamp_main MPC2])"
nf="tcleval([sizes_get scamp_main devices MPC2 nf])"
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
N 2600 -400 2690 -400 {lab=FT2}
C {lab_pin.sym} 2690 -400 0 1 {name=l30 sig_type=std_logic lab=FT2}
N 1740 -400 2560 -400 {lab=VCP}
C {lab_wire.sym} 2150 -400 0 0 {name=l31 lab=VCP}
N 1700 -510 1700 -470 {lab=FT1}
N 1700 -470 1700 -430 {lab=FT1}
N 1700 -470 1660 -470 {lab=FT1}
C {lab_pin.sym} 1660 -470 0 0 {name=l32 sig_type=std_logic lab=FT1}
N 2600 -510 2600 -470 {lab=FT2}
N 2600 -470 2600 -430 {lab=FT2}
N 2600 -470 2640 -470 {lab=FT2}
C {lab_pin.sym} 2640 -470 0 1 {name=l33 sig_type=std_logic lab=FT2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -260 0 1 {name="tcleval([sizes_instances scamp_main devices MFP])"
L="tcleval([sizes_get scamp_main devices MFP l_um])"
W="tcleval([sizes_width scamp_main MFP])"
nf="tcleval([sizes_get scamp_main devices MFP nf])"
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
N 1740 -260 1770 -260 {lab=VAP}
C {lab_pin.sym} 1770 -260 0 1 {name=l34 sig_type=std_logic lab=VAP}
N 1700 -260 1610 -260 {lab=L1}
C {lab_pin.sym} 1610 -260 0 0 {name=l35 sig_type=std_logic lab=L1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1940 -260 0 0 {name="tcleval([sizes_instances scamp_main devices MFN])"
L="tcleval([sizes_get scamp_main devices MFN l_um])"
W="tcleval([sizes_width scamp_main MFN])"
nf="tcleval([sizes_get scamp_main devices MFN nf])"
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
N 1920 -260 1890 -260 {lab=VAN}
C {lab_pin.sym} 1890 -260 0 0 {name=l36 sig_type=std_logic lab=VAN}
N 1960 -260 2050 -260 {lab=VSS}
C {lab_pin.sym} 2050 -260 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -260 0 0 {name="tcleval([sizes_instances scamp_main devices MAP])"
L="tcleval([sizes_get scamp_main devices MAP l_um])"
W="tcleval([sizes_width scamp_main MAP])"
nf="tcleval([sizes_get scamp_main devices MAP nf])"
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
N 2560 -260 2530 -260 {lab=VAP}
C {lab_pin.sym} 2530 -260 0 0 {name=l38 sig_type=std_logic lab=VAP}
N 2600 -260 2690 -260 {lab=GP}
C {lab_pin.sym} 2690 -260 0 1 {name=l39 sig_type=std_logic lab=GP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 -260 0 1 {name="tcleval([sizes_instances scamp_main devices MAN])"
L="tcleval([sizes_get scamp_main devices MAN l_um])"
W="tcleval([sizes_width scamp_main MAN])"
nf="tcleval([sizes_get scamp_main devices MAN nf])"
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
N 2380 -260 2410 -260 {lab=VAN}
C {lab_pin.sym} 2410 -260 0 1 {name=l40 sig_type=std_logic lab=VAN}
N 2340 -260 2250 -260 {lab=VSS}
C {lab_pin.sym} 2250 -260 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 1700 -370 1700 -330 {lab=L1}
N 1700 -330 1700 -290 {lab=L1}
N 1700 -330 1960 -330 {lab=L1}
N 1960 -330 1960 -290 {lab=L1}
C {lab_wire.sym} 1830 -330 0 0 {name=l42 lab=L1}
N 1700 -230 1700 -190 {lab=L2}
N 1700 -190 1960 -190 {lab=L2}
N 1960 -190 1960 -230 {lab=L2}
C {lab_wire.sym} 1830 -190 0 0 {name=l43 lab=L2}
N 2600 -370 2600 -330 {lab=GP}
N 2600 -330 2600 -290 {lab=GP}
N 2600 -330 2340 -330 {lab=GP}
N 2340 -330 2340 -290 {lab=GP}
C {lab_wire.sym} 2470 -330 0 0 {name=l44 lab=GP}
N 2600 -230 2600 -190 {lab=GN}
N 2600 -190 2340 -190 {lab=GN}
N 2340 -190 2340 -230 {lab=GN}
C {lab_wire.sym} 2470 -190 0 0 {name=l45 lab=GN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 -120 0 0 {name="tcleval([sizes_instances scamp_main devices MNC1])"
L="tcleval([sizes_get scamp_main devices MNC1 l_um])"
W="tcleval([sizes_width scamp_main MNC1])"
nf="tcleval([sizes_get scamp_main devices MNC1 nf])"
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
N 1700 -120 1790 -120 {lab=VSS}
C {lab_pin.sym} 1790 -120 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2620 -120 0 1 {name="tcleval([sizes_instances scamp_main devices MNC2])"
L="tcleval([sizes_get scamp_main devices MNC2 l_um])"
W="tcleval([sizes_width scamp_main MNC2])"
nf="tcleval([sizes_get scamp_main devices MNC2 nf])"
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
N 2600 -120 2510 -120 {lab=VSS}
C {lab_pin.sym} 2510 -120 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 1700 -190 1700 -150 {lab=L2}
N 2600 -190 2600 -150 {lab=GN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 -190 0 0 {name="tcleval([sizes_instances scamp_main devices MXL1])"
L="tcleval([sizes_get scamp_main devices MXL1 l_um])"
W="tcleval([sizes_width scamp_main MXL1])"
nf="tcleval([sizes_get scamp_main devices MXL1 nf])"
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
N 1400 -190 1370 -190 {lab=VBP}
C {lab_pin.sym} 1370 -190 0 0 {name=l48 sig_type=std_logic lab=VBP}
N 1440 -190 1530 -190 {lab=VDD}
C {lab_pin.sym} 1530 -190 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 -50 0 0 {name="tcleval([sizes_instances scamp_main devices MX1])"
L="tcleval([sizes_get scamp_main devices MX1 l_um])"
W="tcleval([sizes_width scamp_main MX1])"
nf="tcleval([sizes_get scamp_main devices MX1 nf])"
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
N 1400 -50 1370 -50 {lab=FB1}
C {lab_pin.sym} 1370 -50 0 0 {name=l50 sig_type=std_logic lab=FB1}
N 1440 -50 1530 -50 {lab=VSS}
C {lab_pin.sym} 1530 -50 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1440 -220 1440 -250 {lab=VDD}
C {lab_pin.sym} 1440 -250 3 1 {name=l52 sig_type=std_logic lab=VDD}
N 1440 -20 1440 10 {lab=VSS}
C {lab_pin.sym} 1440 10 1 1 {name=l53 sig_type=std_logic lab=VSS}
N 1440 -160 1440 -120 {lab=GB1}
N 1440 -120 1440 -80 {lab=GB1}
N 1440 -120 1660 -120 {lab=GB1}
C {lab_wire.sym} 1550 -120 0 0 {name=l54 lab=GB1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 -190 0 1 {name="tcleval([sizes_instances scamp_main devices MXL2])"
L="tcleval([sizes_get scamp_main devices MXL2 l_um])"
W="tcleval([sizes_width scamp_main MXL2])"
nf="tcleval([sizes_get scamp_main devices MXL2 nf])"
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
N 2900 -190 2930 -190 {lab=VBP}
C {lab_pin.sym} 2930 -190 0 1 {name=l55 sig_type=std_logic lab=VBP}
N 2860 -190 2770 -190 {lab=VDD}
C {lab_pin.sym} 2770 -190 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 -50 0 1 {name="tcleval([sizes_instances scamp_main devices MX2])"
L="tcleval([sizes_get scamp_main devices MX2 l_um])"
W="tcleval([sizes_width scamp_main MX2])"
nf="tcleval([sizes_get scamp_main devices MX2 nf])"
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
N 2900 -50 2930 -50 {lab=FB2}
C {lab_pin.sym} 2930 -50 0 1 {name=l57 sig_type=std_logic lab=FB2}
N 2860 -50 2770 -50 {lab=VSS}
C {lab_pin.sym} 2770 -50 0 0 {name=l58 sig_type=std_logic lab=VSS}
N 2860 -220 2860 -250 {lab=VDD}
C {lab_pin.sym} 2860 -250 3 1 {name=l59 sig_type=std_logic lab=VDD}
N 2860 -20 2860 10 {lab=VSS}
C {lab_pin.sym} 2860 10 1 1 {name=l60 sig_type=std_logic lab=VSS}
N 2860 -160 2860 -120 {lab=GB2}
N 2860 -120 2860 -80 {lab=GB2}
N 2860 -120 2640 -120 {lab=GB2}
C {lab_wire.sym} 2750 -120 0 0 {name=l61 lab=GB2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 100 0 0 {name="tcleval([sizes_instances scamp_main devices MB1])"
L="tcleval([sizes_get scamp_main devices MB1 l_um])"
W="tcleval([sizes_width scamp_main MB1])"
nf="tcleval([sizes_get scamp_main devices MB1 nf])"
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
N 1660 100 1630 100 {lab=VBN}
C {lab_pin.sym} 1630 100 0 0 {name=l62 sig_type=std_logic lab=VBN}
N 1700 100 1790 100 {lab=VSS}
C {lab_pin.sym} 1790 100 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2620 100 0 1 {name="tcleval([sizes_instances scamp_main devices MB2])"
L="tcleval([sizes_get scamp_main devices MB2 l_um])"
W="tcleval([sizes_width scamp_main MB2])"
nf="tcleval([sizes_get scamp_main devices MB2 nf])"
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
N 2640 100 2670 100 {lab=VBN}
C {lab_pin.sym} 2670 100 0 1 {name=l64 sig_type=std_logic lab=VBN}
N 2600 100 2510 100 {lab=VSS}
C {lab_pin.sym} 2510 100 0 0 {name=l65 sig_type=std_logic lab=VSS}
N 1700 -90 1700 -10 {lab=FB1}
N 1700 -10 1700 70 {lab=FB1}
N 1700 -10 1660 -10 {lab=FB1}
C {lab_pin.sym} 1660 -10 0 0 {name=l66 sig_type=std_logic lab=FB1}
N 2600 -90 2600 -10 {lab=FB2}
N 2600 -10 2600 70 {lab=FB2}
N 2600 -10 2640 -10 {lab=FB2}
C {lab_pin.sym} 2640 -10 0 1 {name=l67 sig_type=std_logic lab=FB2}
N 1700 130 1700 160 {lab=VSS}
N 2600 130 2600 160 {lab=VSS}
N 1660 160 1700 160 {lab=VSS}
N 1700 160 2600 160 {lab=VSS}
C {lab_pin.sym} 1660 160 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {class-AB bias, VAN and VAP from stacked diodes fed by bias units} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 440 0 0 {name="tcleval([sizes_instances scamp_main devices MBN])"
L="tcleval([sizes_get scamp_main devices MBN l_um])"
W="tcleval([sizes_width scamp_main MBN])"
nf="tcleval([sizes_get scamp_main devices MBN nf])"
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
N 160 440 130 440 {lab=VBPO}
C {lab_pin.sym} 130 440 0 0 {name=l69 sig_type=std_logic lab=VBPO}
N 200 440 290 440 {lab=VDD}
C {lab_pin.sym} 290 440 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 580 0 1 {name="tcleval([sizes_instances scamp_main devices MDN2])"
L="tcleval([sizes_get scamp_main devices MDN2 l_um])"
W="tcleval([sizes_width scamp_main MDN2])"
nf="tcleval([sizes_get scamp_main devices MDN2 nf])"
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
N 200 580 110 580 {lab=VSS}
C {lab_pin.sym} 110 580 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 720 0 1 {name="tcleval([sizes_instances scamp_main devices MDN1])"
L="tcleval([sizes_get scamp_main devices MDN1 l_um])"
W="tcleval([sizes_width scamp_main MDN1])"
nf="tcleval([sizes_get scamp_main devices MDN1 nf])"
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
N 200 720 110 720 {lab=VSS}
C {lab_pin.sym} 110 720 0 0 {name=l72 sig_type=std_logic lab=VSS}
N 200 410 200 380 {lab=VDD}
C {lab_pin.sym} 200 380 3 1 {name=l73 sig_type=std_logic lab=VDD}
N 200 750 200 780 {lab=VSS}
C {lab_pin.sym} 200 780 1 1 {name=l74 sig_type=std_logic lab=VSS}
N 200 470 200 510 {lab=VAN}
N 200 510 200 550 {lab=VAN}
N 200 510 280 510 {lab=VAN}
N 280 510 280 580 {lab=VAN}
N 280 580 240 580 {lab=VAN}
N 280 510 330 510 {lab=VAN}
C {lab_pin.sym} 330 510 0 1 {name=l75 sig_type=std_logic lab=VAN}
N 200 610 200 650 {lab=DN}
N 200 650 200 690 {lab=DN}
N 200 650 280 650 {lab=DN}
N 280 650 280 720 {lab=DN}
N 280 720 240 720 {lab=DN}
C {lab_wire.sym} 240 650 0 0 {name=l76 lab=DN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 440 0 1 {name="tcleval([sizes_instances scamp_main devices MDP1])"
L="tcleval([sizes_get scamp_main devices MDP1 l_um])"
W="tcleval([sizes_width scamp_main MDP1])"
nf="tcleval([sizes_get scamp_main devices MDP1 nf])"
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
N 560 440 470 440 {lab=VDD}
C {lab_pin.sym} 470 440 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 580 0 1 {name="tcleval([sizes_instances scamp_main devices MDP2])"
L="tcleval([sizes_get scamp_main devices MDP2 l_um])"
W="tcleval([sizes_width scamp_main MDP2])"
nf="tcleval([sizes_get scamp_main devices MDP2 nf])"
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
N 560 580 470 580 {lab=DP}
C {lab_pin.sym} 470 580 0 0 {name=l78 sig_type=std_logic lab=DP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 720 0 0 {name="tcleval([sizes_instances scamp_main devices MBP])"
L="tcleval([sizes_get scamp_main devices MBP l_um])"
W="tcleval([sizes_width scamp_main MBP])"
nf="tcleval([sizes_get scamp_main devices MBP nf])"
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
N 520 720 490 720 {lab=VBNO}
C {lab_pin.sym} 490 720 0 0 {name=l79 sig_type=std_logic lab=VBNO}
N 560 720 650 720 {lab=VSS}
C {lab_pin.sym} 650 720 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 560 410 560 380 {lab=VDD}
C {lab_pin.sym} 560 380 3 1 {name=l81 sig_type=std_logic lab=VDD}
N 560 750 560 780 {lab=VSS}
C {lab_pin.sym} 560 780 1 1 {name=l82 sig_type=std_logic lab=VSS}
N 560 470 560 510 {lab=DP}
N 560 510 560 550 {lab=DP}
N 560 510 640 510 {lab=DP}
N 640 510 640 440 {lab=DP}
N 640 440 600 440 {lab=DP}
C {lab_wire.sym} 600 510 0 0 {name=l83 lab=DP}
N 560 610 560 650 {lab=VAP}
N 560 650 560 690 {lab=VAP}
N 560 650 640 650 {lab=VAP}
N 640 650 640 580 {lab=VAP}
N 640 580 600 580 {lab=VAP}
N 640 650 690 650 {lab=VAP}
C {lab_pin.sym} 690 650 0 1 {name=l84 sig_type=std_logic lab=VAP}
T {output stage, sense replicas and Miller capacitors from OUT to the gates} 880 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 440 0 0 {name="tcleval([sizes_instances scamp_main devices MSP])"
L="tcleval([sizes_get scamp_main devices MSP l_um])"
W="tcleval([sizes_width scamp_main MSP])"
nf="tcleval([sizes_get scamp_main devices MSP nf])"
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
N 960 440 930 440 {lab=GP}
C {lab_pin.sym} 930 440 0 0 {name=l85 sig_type=std_logic lab=GP}
N 1000 440 1090 440 {lab=VDD}
C {lab_pin.sym} 1090 440 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 680 0 0 {name="tcleval([sizes_instances scamp_main devices MSN])"
L="tcleval([sizes_get scamp_main devices MSN l_um])"
W="tcleval([sizes_width scamp_main MSN])"
nf="tcleval([sizes_get scamp_main devices MSN nf])"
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
N 960 680 930 680 {lab=GN}
C {lab_pin.sym} 930 680 0 0 {name=l87 sig_type=std_logic lab=GN}
N 1000 680 1090 680 {lab=VSS}
C {lab_pin.sym} 1090 680 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 1000 410 1000 380 {lab=VDD}
C {lab_pin.sym} 1000 380 3 1 {name=l89 sig_type=std_logic lab=VDD}
N 1000 470 1000 500 {lab=ISP}
C {lab_pin.sym} 1000 500 1 1 {name=l90 sig_type=std_logic lab=ISP}
N 1000 650 1000 620 {lab=ISN}
C {lab_pin.sym} 1000 620 3 1 {name=l91 sig_type=std_logic lab=ISN}
N 1000 710 1000 740 {lab=VSS}
C {lab_pin.sym} 1000 740 1 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 440 0 0 {name="tcleval([sizes_instances scamp_main devices MOP])"
L="tcleval([sizes_get scamp_main devices MOP l_um])"
W="tcleval([sizes_width scamp_main MOP])"
nf="tcleval([sizes_get scamp_main devices MOP nf])"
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
N 1220 440 1190 440 {lab=GP}
C {lab_pin.sym} 1190 440 0 0 {name=l93 sig_type=std_logic lab=GP}
N 1260 440 1350 440 {lab=VDD}
C {lab_pin.sym} 1350 440 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 680 0 0 {name="tcleval([sizes_instances scamp_main devices MON])"
L="tcleval([sizes_get scamp_main devices MON l_um])"
W="tcleval([sizes_width scamp_main MON])"
nf="tcleval([sizes_get scamp_main devices MON nf])"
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
N 1220 680 1190 680 {lab=GN}
C {lab_pin.sym} 1190 680 0 0 {name=l95 sig_type=std_logic lab=GN}
N 1260 680 1350 680 {lab=VSS}
C {lab_pin.sym} 1350 680 0 1 {name=l96 sig_type=std_logic lab=VSS}
N 1260 410 1260 380 {lab=VDD}
C {lab_pin.sym} 1260 380 3 1 {name=l97 sig_type=std_logic lab=VDD}
N 1260 710 1260 740 {lab=VSS}
C {lab_pin.sym} 1260 740 1 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 460 0 0 {name="tcleval([sizes_instances scamp_main capacitors CM1])"
W="tcleval([sizes_get scamp_main capacitors CM1 w_um])"
L="tcleval([sizes_get scamp_main capacitors CM1 l_um])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 460 0 0 {name="tcleval([sizes_instances scamp_main capacitors CM2])"
W="tcleval([sizes_get scamp_main capacitors CM2 w_um])"
L="tcleval([sizes_get scamp_main capacitors CM2 l_um])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 1260 470 1260 560 {lab=OUT}
N 1260 560 1260 650 {lab=OUT}
N 1260 560 1480 560 {lab=OUT}
N 1480 560 1880 560 {lab=OUT}
N 1880 560 1940 560 {lab=OUT}
C {lab_pin.sym} 1940 560 0 1 {name=l99 sig_type=std_logic lab=OUT}
N 1480 490 1480 560 {lab=OUT}
N 1880 490 1880 560 {lab=OUT}
N 1480 430 1480 390 {lab=GP}
N 1480 390 1540 390 {lab=GP}
C {lab_pin.sym} 1540 390 0 1 {name=l100 sig_type=std_logic lab=GP}
N 1880 430 1880 390 {lab=GN}
N 1880 390 1940 390 {lab=GN}
C {lab_pin.sym} 1940 390 0 1 {name=l101 sig_type=std_logic lab=GN}
T {shutdown, SD high pulls GP and VAP to VDD and GN and VAN to VSS} 2180 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2310 440 0 0 {name="tcleval([sizes_instances scamp_main devices MIP])"
L="tcleval([sizes_get scamp_main devices MIP l_um])"
W="tcleval([sizes_width scamp_main MIP])"
nf="tcleval([sizes_get scamp_main devices MIP nf])"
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
N 2330 440 2420 440 {lab=VDD}
C {lab_pin.sym} 2420 440 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2310 680 0 0 {name="tcleval([sizes_instances scamp_main devices MIN])"
L="tcleval([sizes_get scamp_main devices MIN l_um])"
W="tcleval([sizes_width scamp_main MIN])"
nf="tcleval([sizes_get scamp_main devices MIN nf])"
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
N 2330 680 2420 680 {lab=VSS}
C {lab_pin.sym} 2420 680 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 2330 410 2330 380 {lab=VDD}
C {lab_pin.sym} 2330 380 3 1 {name=l104 sig_type=std_logic lab=VDD}
N 2330 710 2330 740 {lab=VSS}
C {lab_pin.sym} 2330 740 1 1 {name=l105 sig_type=std_logic lab=VSS}
N 2290 440 2260 440 {lab=SD}
N 2260 440 2260 560 {lab=SD}
N 2260 560 2260 680 {lab=SD}
N 2260 680 2290 680 {lab=SD}
N 2260 560 2210 560 {lab=SD}
C {lab_pin.sym} 2210 560 0 0 {name=l106 sig_type=std_logic lab=SD}
N 2330 470 2330 560 {lab=SDB}
N 2330 560 2330 650 {lab=SDB}
N 2330 560 2460 560 {lab=SDB}
C {lab_pin.sym} 2460 560 0 1 {name=l107 sig_type=std_logic lab=SDB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2610 440 0 0 {name="tcleval([sizes_instances scamp_main devices MSGP])"
L="tcleval([sizes_get scamp_main devices MSGP l_um])"
W="tcleval([sizes_width scamp_main MSGP])"
nf="tcleval([sizes_get scamp_main devices MSGP nf])"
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
N 2590 440 2560 440 {lab=SDB}
C {lab_pin.sym} 2560 440 0 0 {name=l108 sig_type=std_logic lab=SDB}
N 2630 440 2720 440 {lab=VDD}
C {lab_pin.sym} 2720 440 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2610 680 0 0 {name="tcleval([sizes_instances scamp_main devices MSGN])"
L="tcleval([sizes_get scamp_main devices MSGN l_um])"
W="tcleval([sizes_width scamp_main MSGN])"
nf="tcleval([sizes_get scamp_main devices MSGN nf])"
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
N 2590 680 2560 680 {lab=SD}
C {lab_pin.sym} 2560 680 0 0 {name=l110 sig_type=std_logic lab=SD}
N 2630 680 2720 680 {lab=VSS}
C {lab_pin.sym} 2720 680 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 2630 410 2630 380 {lab=VDD}
C {lab_pin.sym} 2630 380 3 1 {name=l112 sig_type=std_logic lab=VDD}
N 2630 470 2630 500 {lab=GP}
C {lab_pin.sym} 2630 500 1 1 {name=l113 sig_type=std_logic lab=GP}
N 2630 650 2630 620 {lab=GN}
C {lab_pin.sym} 2630 620 3 1 {name=l114 sig_type=std_logic lab=GN}
N 2630 710 2630 740 {lab=VSS}
C {lab_pin.sym} 2630 740 1 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 440 0 0 {name="tcleval([sizes_instances scamp_main devices MSAP])"
L="tcleval([sizes_get scamp_main devices MSAP l_um])"
W="tcleval([sizes_width scamp_main MSAP])"
nf="tcleval([sizes_get scamp_main devices MSAP nf])"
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
N 2860 440 2830 440 {lab=SDB}
C {lab_pin.sym} 2830 440 0 0 {name=l116 sig_type=std_logic lab=SDB}
N 2900 440 2990 440 {lab=VDD}
C {lab_pin.sym} 2990 440 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 680 0 0 {name="tcleval([sizes_instances scamp_main devices MSAN])"
L="tcleval([sizes_get scamp_main devices MSAN l_um])"
W="tcleval([sizes_width scamp_main MSAN])"
nf="tcleval([sizes_get scamp_main devices MSAN nf])"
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
N 2860 680 2830 680 {lab=SD}
C {lab_pin.sym} 2830 680 0 0 {name=l118 sig_type=std_logic lab=SD}
N 2900 680 2990 680 {lab=VSS}
C {lab_pin.sym} 2990 680 0 1 {name=l119 sig_type=std_logic lab=VSS}
N 2900 410 2900 380 {lab=VDD}
C {lab_pin.sym} 2900 380 3 1 {name=l120 sig_type=std_logic lab=VDD}
N 2900 470 2900 500 {lab=VAP}
C {lab_pin.sym} 2900 500 1 1 {name=l121 sig_type=std_logic lab=VAP}
N 2900 650 2900 620 {lab=VAN}
C {lab_pin.sym} 2900 620 3 1 {name=l122 sig_type=std_logic lab=VAN}
N 2900 710 2900 740 {lab=VSS}
C {lab_pin.sym} 2900 740 1 1 {name=l123 sig_type=std_logic lab=VSS}
T {off clamps, a junction from each input to each rail} 3170 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3180 440 0 0 {name="tcleval([sizes_instances scamp_main devices MQP1])"
L="tcleval([sizes_get scamp_main devices MQP1 l_um])"
W="tcleval([sizes_width scamp_main MQP1])"
nf="tcleval([sizes_get scamp_main devices MQP1 nf])"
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
N 3160 440 3130 440 {lab=VDD}
C {lab_pin.sym} 3130 440 0 0 {name=l124 sig_type=std_logic lab=VDD}
N 3200 440 3290 440 {lab=VDD}
C {lab_pin.sym} 3290 440 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 680 0 0 {name="tcleval([sizes_instances scamp_main devices MQN1])"
L="tcleval([sizes_get scamp_main devices MQN1 l_um])"
W="tcleval([sizes_width scamp_main MQN1])"
nf="tcleval([sizes_get scamp_main devices MQN1 nf])"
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
N 3160 680 3130 680 {lab=VSS}
C {lab_pin.sym} 3130 680 0 0 {name=l126 sig_type=std_logic lab=VSS}
N 3200 680 3290 680 {lab=VSS}
C {lab_pin.sym} 3290 680 0 1 {name=l127 sig_type=std_logic lab=VSS}
N 3200 410 3200 380 {lab=VDD}
C {lab_pin.sym} 3200 380 3 1 {name=l128 sig_type=std_logic lab=VDD}
N 3200 470 3200 500 {lab=INP}
C {lab_pin.sym} 3200 500 1 1 {name=l129 sig_type=std_logic lab=INP}
N 3200 650 3200 620 {lab=INP}
C {lab_pin.sym} 3200 620 3 1 {name=l130 sig_type=std_logic lab=INP}
N 3200 710 3200 740 {lab=VSS}
C {lab_pin.sym} 3200 740 1 1 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3450 440 0 0 {name="tcleval([sizes_instances scamp_main devices MQP2])"
L="tcleval([sizes_get scamp_main devices MQP2 l_um])"
W="tcleval([sizes_width scamp_main MQP2])"
nf="tcleval([sizes_get scamp_main devices MQP2 nf])"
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
N 3430 440 3400 440 {lab=VDD}
C {lab_pin.sym} 3400 440 0 0 {name=l132 sig_type=std_logic lab=VDD}
N 3470 440 3560 440 {lab=VDD}
C {lab_pin.sym} 3560 440 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3450 680 0 0 {name="tcleval([sizes_instances scamp_main devices MQN2])"
L="tcleval([sizes_get scamp_main devices MQN2 l_um])"
W="tcleval([sizes_width scamp_main MQN2])"
nf="tcleval([sizes_get scamp_main devices MQN2 nf])"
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
N 3430 680 3400 680 {lab=VSS}
C {lab_pin.sym} 3400 680 0 0 {name=l134 sig_type=std_logic lab=VSS}
N 3470 680 3560 680 {lab=VSS}
C {lab_pin.sym} 3560 680 0 1 {name=l135 sig_type=std_logic lab=VSS}
N 3470 410 3470 380 {lab=VDD}
C {lab_pin.sym} 3470 380 3 1 {name=l136 sig_type=std_logic lab=VDD}
N 3470 470 3470 500 {lab=INN}
C {lab_pin.sym} 3470 500 1 1 {name=l137 sig_type=std_logic lab=INN}
N 3470 650 3470 620 {lab=INN}
C {lab_pin.sym} 3470 620 3 1 {name=l138 sig_type=std_logic lab=INN}
N 3470 710 3470 740 {lab=VSS}
C {lab_pin.sym} 3470 740 1 1 {name=l139 sig_type=std_logic lab=VSS}
