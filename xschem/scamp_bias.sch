v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scamp_bias: VGS/R current reference with start-up, and the bias outputs of the add, main and out branches} -400 -300 0 0 0.5 0.5 {}
T {Every W, L and nf comes from design/scamp_bias.sizes.json (sizes_get and sizes_width, xschem/sizes.tcl),
where a transistor's W is the finger width times nf. The start-up pull-down stack and the reference resistor are
drawn unit by unit. xschem/check_devices.py fails the netlist when a count or a size differs from the sizes file.} -400 -240 0 0 0.3 0.3 {}
T {ports} -400 -70 0 0 0.4 0.4 {}
C {iopin.sym} -380 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -380 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {opin.sym} -380 80 0 0 {name=p3 lab=VBN_ADD sim_pinnumber=3}
C {opin.sym} -380 120 0 0 {name=p4 lab=VBP_ADD sim_pinnumber=4}
C {opin.sym} -380 160 0 0 {name=p5 lab=VCN_ADD sim_pinnumber=5}
C {opin.sym} -380 200 0 0 {name=p6 lab=VCP_ADD sim_pinnumber=6}
C {opin.sym} -380 240 0 0 {name=p7 lab=VBN_MAIN sim_pinnumber=7}
C {opin.sym} -380 280 0 0 {name=p8 lab=VBP_MAIN sim_pinnumber=8}
C {opin.sym} -380 320 0 0 {name=p9 lab=VCN_MAIN sim_pinnumber=9}
C {opin.sym} -380 360 0 0 {name=p10 lab=VCP_MAIN sim_pinnumber=10}
C {opin.sym} -380 400 0 0 {name=p11 lab=VBN_OUT sim_pinnumber=11}
C {opin.sym} -380 440 0 0 {name=p12 lab=VBP_OUT sim_pinnumber=12}
C {opin.sym} -380 480 0 0 {name=p13 lab=VBF_ADD sim_pinnumber=13}
T {reference core} 0 -70 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 100 0 1 {name=MP2
L="tcleval([sizes_get scamp_bias devices MP2 l_um])"
W="tcleval([sizes_width scamp_bias MP2])"
nf="tcleval([sizes_get scamp_bias devices MP2 nf])"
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 0 {name=MP1
L="tcleval([sizes_get scamp_bias devices MP1 l_um])"
W="tcleval([sizes_width scamp_bias MP1])"
nf="tcleval([sizes_get scamp_bias devices MP1 nf])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 200 0 1 {name=MN2
L="tcleval([sizes_get scamp_bias devices MN2 l_um])"
W="tcleval([sizes_width scamp_bias MN2])"
nf="tcleval([sizes_get scamp_bias devices MN2 nf])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MN1
L="tcleval([sizes_get scamp_bias devices MN1 l_um])"
W="tcleval([sizes_width scamp_bias MN1])"
nf="tcleval([sizes_get scamp_bias devices MN1 nf])"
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
N 40 40 80 40 {lab=VDD}
N 80 40 320 40 {lab=VDD}
N 80 40 80 70 {lab=VDD}
N 320 40 320 70 {lab=VDD}
C {lab_pin.sym} 40 40 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 80 100 40 100 {lab=VDD}
C {lab_pin.sym} 40 100 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 320 100 360 100 {lab=VDD}
C {lab_pin.sym} 360 100 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 280 100 200 100 {lab=PD}
N 200 100 120 100 {lab=PD}
N 200 100 200 150 {lab=PD}
N 200 150 80 150 {lab=PD}
N 80 130 80 150 {lab=PD}
N 80 150 80 170 {lab=PD}
C {lab_wire.sym} 250 100 0 0 {name=l4 lab=PD}
N 320 130 320 200 {lab=NA}
N 320 200 320 270 {lab=NA}
N 320 200 120 200 {lab=NA}
C {lab_wire.sym} 230 200 0 0 {name=l5 lab=NA}
N 80 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 80 230 80 300 {lab=NR}
N 80 300 80 330 {lab=NR}
N 80 300 280 300 {lab=NR}
C {lab_wire.sym} 190 300 0 0 {name=l7 lab=NR}
N 320 330 320 360 {lab=VSS}
C {lab_pin.sym} 320 360 1 0 {name=l8 sig_type=std_logic lab=VSS}
N 320 300 360 300 {lab=VSS}
C {lab_pin.sym} 360 300 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 80 360 2 0 {name=RREF_1
L="tcleval([sizes_get scamp_bias reference resistor l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 80 460 2 0 {name=RREF_2
L="tcleval([sizes_get scamp_bias reference resistor l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 80 560 2 0 {name=RREF_3
L="tcleval([sizes_get scamp_bias reference resistor l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 80 390 80 430 {lab=nr_1}
C {lab_wire.sym} 80 410 1 0 {name=l10 lab=nr_1}
N 80 490 80 530 {lab=nr_2}
C {lab_wire.sym} 80 510 1 0 {name=l11 lab=nr_2}
N 80 590 80 620 {lab=VSS}
N 80 620 140 620 {lab=VSS}
N 100 360 140 360 {lab=VSS}
N 100 460 140 460 {lab=VSS}
N 100 560 140 560 {lab=VSS}
N 140 360 140 460 {lab=VSS}
N 140 460 140 560 {lab=VSS}
N 140 560 140 620 {lab=VSS}
N 80 620 80 650 {lab=VSS}
C {lab_pin.sym} 80 650 1 0 {name=l12 sig_type=std_logic lab=VSS}
N 320 200 440 200 {lab=NA}
N 440 200 440 210 {lab=NA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 240 0 0 {name=C1
W="tcleval([sizes_get scamp_bias compensation w_um])"
L="tcleval([sizes_get scamp_bias compensation l_um])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 440 270 440 300 {lab=VSS}
C {lab_pin.sym} 440 300 1 0 {name=l79 sig_type=std_logic lab=VSS}
T {start-up} 600 -70 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 100 0 0 {name=MSP
L="tcleval([sizes_get scamp_bias devices MSP l_um])"
W="tcleval([sizes_width scamp_bias MSP])"
nf="tcleval([sizes_get scamp_bias devices MSP nf])"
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
N 720 70 720 40 {lab=VDD}
C {lab_pin.sym} 720 40 3 0 {name=l13 sig_type=std_logic lab=VDD}
N 680 100 650 100 {lab=PD}
C {lab_pin.sym} 650 100 0 0 {name=l14 sig_type=std_logic lab=PD}
N 720 100 760 100 {lab=VDD}
C {lab_pin.sym} 760 100 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 720 130 720 160 {lab=SU}
N 720 160 720 190 {lab=SU}
N 720 160 860 160 {lab=SU}
N 860 160 860 100 {lab=SU}
N 860 100 880 100 {lab=SU}
C {lab_wire.sym} 800 160 0 0 {name=l16 lab=SU}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 220 0 0 {name=MSN_1
L="tcleval([sizes_get scamp_bias devices MSN l_um])"
W="tcleval([sizes_width scamp_bias MSN])"
nf="tcleval([sizes_get scamp_bias devices MSN nf])"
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
N 680 220 650 220 {lab=VDD}
C {lab_pin.sym} 650 220 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 720 220 760 220 {lab=VSS}
C {lab_pin.sym} 760 220 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 720 250 720 290 {lab=sd_1}
C {lab_wire.sym} 720 270 1 0 {name=l19 lab=sd_1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 320 0 0 {name=MSN_2
L="tcleval([sizes_get scamp_bias devices MSN l_um])"
W="tcleval([sizes_width scamp_bias MSN])"
nf="tcleval([sizes_get scamp_bias devices MSN nf])"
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
N 680 320 650 320 {lab=VDD}
C {lab_pin.sym} 650 320 0 0 {name=l20 sig_type=std_logic lab=VDD}
N 720 320 760 320 {lab=VSS}
C {lab_pin.sym} 760 320 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 720 350 720 390 {lab=sd_2}
C {lab_wire.sym} 720 370 1 0 {name=l22 lab=sd_2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 420 0 0 {name=MSN_3
L="tcleval([sizes_get scamp_bias devices MSN l_um])"
W="tcleval([sizes_width scamp_bias MSN])"
nf="tcleval([sizes_get scamp_bias devices MSN nf])"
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
N 680 420 650 420 {lab=VDD}
C {lab_pin.sym} 650 420 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 720 420 760 420 {lab=VSS}
C {lab_pin.sym} 760 420 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 720 450 720 490 {lab=sd_3}
C {lab_wire.sym} 720 470 1 0 {name=l25 lab=sd_3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 520 0 0 {name=MSN_4
L="tcleval([sizes_get scamp_bias devices MSN l_um])"
W="tcleval([sizes_width scamp_bias MSN])"
nf="tcleval([sizes_get scamp_bias devices MSN nf])"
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
N 680 520 650 520 {lab=VDD}
C {lab_pin.sym} 650 520 0 0 {name=l26 sig_type=std_logic lab=VDD}
N 720 520 760 520 {lab=VSS}
C {lab_pin.sym} 760 520 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 720 550 720 580 {lab=VSS}
C {lab_pin.sym} 720 580 1 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 100 0 0 {name=MS1
L="tcleval([sizes_get scamp_bias devices MS1 l_um])"
W="tcleval([sizes_width scamp_bias MS1])"
nf="tcleval([sizes_get scamp_bias devices MS1 nf])"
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
N 920 70 920 40 {lab=VDD}
C {lab_pin.sym} 920 40 3 0 {name=l29 sig_type=std_logic lab=VDD}
N 920 100 960 100 {lab=VDD}
C {lab_pin.sym} 960 100 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 920 130 920 160 {lab=NA}
C {lab_pin.sym} 920 160 1 0 {name=l31 sig_type=std_logic lab=NA}
T {add branch, current outputs on the right} 1100 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 100 0 0 {name=MPN_add
L="tcleval([sizes_get scamp_bias devices MPN_add l_um])"
W="tcleval([sizes_width scamp_bias MPN_add])"
nf="tcleval([sizes_get scamp_bias devices MPN_add nf])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 200 0 1 {name=MNB_add
L="tcleval([sizes_get scamp_bias devices MNB_add l_um])"
W="tcleval([sizes_width scamp_bias MNB_add])"
nf="tcleval([sizes_get scamp_bias devices MNB_add nf])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 200 0 0 {name=MNP_add
L="tcleval([sizes_get scamp_bias devices MNP_add l_um])"
W="tcleval([sizes_width scamp_bias MNP_add])"
nf="tcleval([sizes_get scamp_bias devices MNP_add nf])"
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 100 0 0 {name=MPB_add
L="tcleval([sizes_get scamp_bias devices MPB_add l_um])"
W="tcleval([sizes_width scamp_bias MPB_add])"
nf="tcleval([sizes_get scamp_bias devices MPB_add nf])"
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
N 1180 50 1220 50 {lab=VDD}
N 1220 50 1480 50 {lab=VDD}
N 1220 50 1220 70 {lab=VDD}
N 1480 50 1480 70 {lab=VDD}
C {lab_pin.sym} 1180 50 0 0 {name=l32 sig_type=std_logic lab=VDD}
N 1180 100 1140 100 {lab=PD}
C {lab_pin.sym} 1140 100 0 0 {name=l33 sig_type=std_logic lab=PD}
N 1220 100 1260 100 {lab=VDD}
C {lab_pin.sym} 1260 100 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 1480 100 1520 100 {lab=VDD}
C {lab_pin.sym} 1520 100 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 1220 130 1220 150 {lab=VBN_ADD}
N 1220 150 1220 170 {lab=VBN_ADD}
N 1220 150 1320 150 {lab=VBN_ADD}
N 1320 150 1320 200 {lab=VBN_ADD}
N 1260 200 1320 200 {lab=VBN_ADD}
N 1320 200 1440 200 {lab=VBN_ADD}
C {lab_wire.sym} 1380 200 0 0 {name=l36 lab=VBN_ADD}
N 1480 130 1480 150 {lab=VBP_ADD}
N 1480 150 1480 170 {lab=VBP_ADD}
N 1480 150 1420 150 {lab=VBP_ADD}
N 1420 150 1420 100 {lab=VBP_ADD}
N 1420 100 1440 100 {lab=VBP_ADD}
C {lab_wire.sym} 1450 150 0 0 {name=l37 lab=VBP_ADD}
N 1220 200 1180 200 {lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 1480 200 1520 200 {lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 1220 230 1220 260 {lab=VSS}
N 1480 230 1480 260 {lab=VSS}
N 1180 260 1220 260 {lab=VSS}
N 1220 260 1480 260 {lab=VSS}
C {lab_pin.sym} 1180 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 100 0 0 {name=MPC_add
L="tcleval([sizes_get scamp_bias devices MPC_add l_um])"
W="tcleval([sizes_width scamp_bias MPC_add])"
nf="tcleval([sizes_get scamp_bias devices MPC_add nf])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 200 0 0 {name=MNQ_add
L="tcleval([sizes_get scamp_bias devices MNQ_add l_um])"
W="tcleval([sizes_width scamp_bias MNQ_add])"
nf="tcleval([sizes_get scamp_bias devices MNQ_add nf])"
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 100 0 0 {name=MPF_add
L="tcleval([sizes_get scamp_bias devices MPF_add l_um])"
W="tcleval([sizes_width scamp_bias MPF_add])"
nf="tcleval([sizes_get scamp_bias devices MPF_add nf])"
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
N 1680 50 1720 50 {lab=VDD}
N 1720 50 2220 50 {lab=VDD}
N 1720 50 1720 70 {lab=VDD}
N 2220 50 2220 70 {lab=VDD}
C {lab_pin.sym} 1680 50 0 0 {name=l41 sig_type=std_logic lab=VDD}
N 1680 100 1640 100 {lab=PD}
C {lab_pin.sym} 1640 100 0 0 {name=l42 sig_type=std_logic lab=PD}
N 1720 100 1760 100 {lab=VDD}
C {lab_pin.sym} 1760 100 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 1720 130 1720 170 {lab=VCN_ADD}
C {lab_pin.sym} 1720 170 1 0 {name=l45 sig_type=std_logic lab=VCN_ADD}
N 1940 200 1900 200 {lab=VBN_ADD}
C {lab_pin.sym} 1900 200 0 0 {name=l46 sig_type=std_logic lab=VBN_ADD}
N 1980 170 1980 130 {lab=VCP_ADD}
C {lab_pin.sym} 1980 130 3 0 {name=l47 sig_type=std_logic lab=VCP_ADD}
N 1980 200 2020 200 {lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 1980 230 1980 260 {lab=VSS}
C {lab_pin.sym} 1980 260 1 0 {name=l50 sig_type=std_logic lab=VSS}
N 2180 100 2140 100 {lab=PD}
C {lab_pin.sym} 2140 100 0 0 {name=l80 sig_type=std_logic lab=PD}
N 2220 100 2260 100 {lab=VDD}
C {lab_pin.sym} 2260 100 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 2220 130 2220 170 {lab=VBF_ADD}
C {lab_pin.sym} 2220 170 1 0 {name=l81 sig_type=std_logic lab=VBF_ADD}
T {main branch, cascode bias on the right} 1100 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 430 0 0 {name=MPN_main
L="tcleval([sizes_get scamp_bias devices MPN_main l_um])"
W="tcleval([sizes_width scamp_bias MPN_main])"
nf="tcleval([sizes_get scamp_bias devices MPN_main nf])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 530 0 1 {name=MNB_main
L="tcleval([sizes_get scamp_bias devices MNB_main l_um])"
W="tcleval([sizes_width scamp_bias MNB_main])"
nf="tcleval([sizes_get scamp_bias devices MNB_main nf])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 530 0 0 {name=MNP_main
L="tcleval([sizes_get scamp_bias devices MNP_main l_um])"
W="tcleval([sizes_width scamp_bias MNP_main])"
nf="tcleval([sizes_get scamp_bias devices MNP_main nf])"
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 430 0 0 {name=MPB_main
L="tcleval([sizes_get scamp_bias devices MPB_main l_um])"
W="tcleval([sizes_width scamp_bias MPB_main])"
nf="tcleval([sizes_get scamp_bias devices MPB_main nf])"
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
N 1180 380 1220 380 {lab=VDD}
N 1220 380 1480 380 {lab=VDD}
N 1220 380 1220 400 {lab=VDD}
N 1480 380 1480 400 {lab=VDD}
C {lab_pin.sym} 1180 380 0 0 {name=l51 sig_type=std_logic lab=VDD}
N 1180 430 1140 430 {lab=PD}
C {lab_pin.sym} 1140 430 0 0 {name=l52 sig_type=std_logic lab=PD}
N 1220 430 1260 430 {lab=VDD}
C {lab_pin.sym} 1260 430 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 1480 430 1520 430 {lab=VDD}
C {lab_pin.sym} 1520 430 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 1220 460 1220 480 {lab=VBN_MAIN}
N 1220 480 1220 500 {lab=VBN_MAIN}
N 1220 480 1320 480 {lab=VBN_MAIN}
N 1320 480 1320 530 {lab=VBN_MAIN}
N 1260 530 1320 530 {lab=VBN_MAIN}
N 1320 530 1440 530 {lab=VBN_MAIN}
C {lab_wire.sym} 1380 530 0 0 {name=l55 lab=VBN_MAIN}
N 1480 460 1480 480 {lab=VBP_MAIN}
N 1480 480 1480 500 {lab=VBP_MAIN}
N 1480 480 1420 480 {lab=VBP_MAIN}
N 1420 480 1420 430 {lab=VBP_MAIN}
N 1420 430 1440 430 {lab=VBP_MAIN}
C {lab_wire.sym} 1450 480 0 0 {name=l56 lab=VBP_MAIN}
N 1220 530 1180 530 {lab=VSS}
C {lab_pin.sym} 1180 530 0 0 {name=l57 sig_type=std_logic lab=VSS}
N 1480 530 1520 530 {lab=VSS}
C {lab_pin.sym} 1520 530 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 1220 560 1220 590 {lab=VSS}
N 1480 560 1480 590 {lab=VSS}
N 1180 590 1220 590 {lab=VSS}
N 1220 590 1480 590 {lab=VSS}
C {lab_pin.sym} 1180 590 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 430 0 0 {name=MPC_main
L="tcleval([sizes_get scamp_bias devices MPC_main l_um])"
W="tcleval([sizes_width scamp_bias MPC_main])"
nf="tcleval([sizes_get scamp_bias devices MPC_main nf])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 530 0 1 {name=MNC_main
L="tcleval([sizes_get scamp_bias devices MNC_main l_um])"
W="tcleval([sizes_width scamp_bias MNC_main])"
nf="tcleval([sizes_get scamp_bias devices MNC_main nf])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 530 0 0 {name=MNQ_main
L="tcleval([sizes_get scamp_bias devices MNQ_main l_um])"
W="tcleval([sizes_width scamp_bias MNQ_main])"
nf="tcleval([sizes_get scamp_bias devices MNQ_main nf])"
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 430 0 0 {name=MPQ_main
L="tcleval([sizes_get scamp_bias devices MPQ_main l_um])"
W="tcleval([sizes_width scamp_bias MPQ_main])"
nf="tcleval([sizes_get scamp_bias devices MPQ_main nf])"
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
N 1680 380 1720 380 {lab=VDD}
N 1720 380 1980 380 {lab=VDD}
N 1720 380 1720 400 {lab=VDD}
N 1980 380 1980 400 {lab=VDD}
C {lab_pin.sym} 1680 380 0 0 {name=l60 sig_type=std_logic lab=VDD}
N 1680 430 1640 430 {lab=PD}
C {lab_pin.sym} 1640 430 0 0 {name=l61 sig_type=std_logic lab=PD}
N 1720 430 1760 430 {lab=VDD}
C {lab_pin.sym} 1760 430 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 1980 430 2020 430 {lab=VDD}
C {lab_pin.sym} 2020 430 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 1720 460 1720 480 {lab=VCN_MAIN}
N 1720 480 1720 500 {lab=VCN_MAIN}
N 1720 480 1820 480 {lab=VCN_MAIN}
N 1820 480 1820 530 {lab=VCN_MAIN}
N 1760 530 1820 530 {lab=VCN_MAIN}
C {lab_wire.sym} 1780 480 0 0 {name=l64 lab=VCN_MAIN}
N 1940 530 1900 530 {lab=VBN_MAIN}
C {lab_pin.sym} 1900 530 0 0 {name=l65 sig_type=std_logic lab=VBN_MAIN}
N 1980 460 1980 480 {lab=VCP_MAIN}
N 1980 480 1980 500 {lab=VCP_MAIN}
N 1980 480 1920 480 {lab=VCP_MAIN}
N 1920 480 1920 430 {lab=VCP_MAIN}
N 1920 430 1940 430 {lab=VCP_MAIN}
C {lab_wire.sym} 1950 480 0 0 {name=l66 lab=VCP_MAIN}
N 1720 530 1680 530 {lab=VSS}
C {lab_pin.sym} 1680 530 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 1980 530 2020 530 {lab=VSS}
C {lab_pin.sym} 2020 530 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 1720 560 1720 590 {lab=VSS}
N 1980 560 1980 590 {lab=VSS}
N 1680 590 1720 590 {lab=VSS}
N 1720 590 1980 590 {lab=VSS}
C {lab_pin.sym} 1680 590 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {out branch} 1100 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 760 0 0 {name=MPN_out
L="tcleval([sizes_get scamp_bias devices MPN_out l_um])"
W="tcleval([sizes_width scamp_bias MPN_out])"
nf="tcleval([sizes_get scamp_bias devices MPN_out nf])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 860 0 1 {name=MNB_out
L="tcleval([sizes_get scamp_bias devices MNB_out l_um])"
W="tcleval([sizes_width scamp_bias MNB_out])"
nf="tcleval([sizes_get scamp_bias devices MNB_out nf])"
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 860 0 0 {name=MNP_out
L="tcleval([sizes_get scamp_bias devices MNP_out l_um])"
W="tcleval([sizes_width scamp_bias MNP_out])"
nf="tcleval([sizes_get scamp_bias devices MNP_out nf])"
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 760 0 0 {name=MPB_out
L="tcleval([sizes_get scamp_bias devices MPB_out l_um])"
W="tcleval([sizes_width scamp_bias MPB_out])"
nf="tcleval([sizes_get scamp_bias devices MPB_out nf])"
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
N 1180 710 1220 710 {lab=VDD}
N 1220 710 1480 710 {lab=VDD}
N 1220 710 1220 730 {lab=VDD}
N 1480 710 1480 730 {lab=VDD}
C {lab_pin.sym} 1180 710 0 0 {name=l70 sig_type=std_logic lab=VDD}
N 1180 760 1140 760 {lab=PD}
C {lab_pin.sym} 1140 760 0 0 {name=l71 sig_type=std_logic lab=PD}
N 1220 760 1260 760 {lab=VDD}
C {lab_pin.sym} 1260 760 0 1 {name=l72 sig_type=std_logic lab=VDD}
N 1480 760 1520 760 {lab=VDD}
C {lab_pin.sym} 1520 760 0 1 {name=l73 sig_type=std_logic lab=VDD}
N 1220 790 1220 810 {lab=VBN_OUT}
N 1220 810 1220 830 {lab=VBN_OUT}
N 1220 810 1320 810 {lab=VBN_OUT}
N 1320 810 1320 860 {lab=VBN_OUT}
N 1260 860 1320 860 {lab=VBN_OUT}
N 1320 860 1440 860 {lab=VBN_OUT}
C {lab_wire.sym} 1380 860 0 0 {name=l74 lab=VBN_OUT}
N 1480 790 1480 810 {lab=VBP_OUT}
N 1480 810 1480 830 {lab=VBP_OUT}
N 1480 810 1420 810 {lab=VBP_OUT}
N 1420 810 1420 760 {lab=VBP_OUT}
N 1420 760 1440 760 {lab=VBP_OUT}
C {lab_wire.sym} 1450 810 0 0 {name=l75 lab=VBP_OUT}
N 1220 860 1180 860 {lab=VSS}
C {lab_pin.sym} 1180 860 0 0 {name=l76 sig_type=std_logic lab=VSS}
N 1480 860 1520 860 {lab=VSS}
C {lab_pin.sym} 1520 860 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 1220 890 1220 920 {lab=VSS}
N 1480 890 1480 920 {lab=VSS}
N 1180 920 1220 920 {lab=VSS}
N 1220 920 1480 920 {lab=VSS}
C {lab_pin.sym} 1180 920 0 0 {name=l78 sig_type=std_logic lab=VSS}
