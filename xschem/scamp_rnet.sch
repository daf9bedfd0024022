v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scamp_rnet: R1 R2 (INP-X-V0) and R3 R4 (OUT-M-REF) of one unit resistor} -80 -260 0 0 0.5 0.5 {}
T {Each unit's L comes from design/scamp_rnet.sizes.json (sizes_get, xschem/sizes.tcl).
Unit and dummy counts are drawn here; xschem/check_netlist.py fails the netlist when they
differ from the sizes file. Bodies and dummies sit on VSS so every unit sees the same substrate.} -80 -200 0 0 0.3 0.3 {}
N 0 -30 0 -50 {lab=INP}
N 0 -50 -80 -50 {lab=INP}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 0 2 0 {name=R1_1
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 30 0 70 {lab=r1_1}
C {lab_wire.sym} 0 50 0 0 {name=l1 lab=r1_1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 100 2 0 {name=R1_2
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 130 0 170 {lab=r1_2}
C {lab_wire.sym} 0 150 0 0 {name=l2 lab=r1_2}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 200 2 0 {name=R1_3
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 230 0 270 {lab=r1_3}
C {lab_wire.sym} 0 250 0 0 {name=l3 lab=r1_3}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 300 2 0 {name=R1_4
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 330 0 370 {lab=r1_4}
C {lab_wire.sym} 0 350 0 0 {name=l4 lab=r1_4}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 400 2 0 {name=R1_5
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 430 0 470 {lab=r1_5}
C {lab_wire.sym} 0 450 0 0 {name=l5 lab=r1_5}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 500 2 0 {name=R1_6
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 530 0 550 {lab=X}
N 0 550 0 570 {lab=X}
N 0 550 -80 550 {lab=X}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 600 2 0 {name=R2_1
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 630 0 670 {lab=r2_1}
C {lab_wire.sym} 0 650 0 0 {name=l6 lab=r2_1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 700 2 0 {name=R2_2
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 730 0 770 {lab=r2_2}
C {lab_wire.sym} 0 750 0 0 {name=l7 lab=r2_2}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 800 2 0 {name=R2_3
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 830 0 870 {lab=r2_3}
C {lab_wire.sym} 0 850 0 0 {name=l8 lab=r2_3}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 900 2 0 {name=R2_4
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 930 0 970 {lab=r2_4}
C {lab_wire.sym} 0 950 0 0 {name=l9 lab=r2_4}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1000 2 0 {name=R2_5
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 1030 0 1070 {lab=r2_5}
C {lab_wire.sym} 0 1050 0 0 {name=l10 lab=r2_5}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1100 2 0 {name=R2_6
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 1130 0 1150 {lab=V0}
N 0 1150 -80 1150 {lab=V0}
N 20 0 60 0 {lab=VSS}
N 20 100 60 100 {lab=VSS}
N 20 200 60 200 {lab=VSS}
N 20 300 60 300 {lab=VSS}
N 20 400 60 400 {lab=VSS}
N 20 500 60 500 {lab=VSS}
N 20 600 60 600 {lab=VSS}
N 20 700 60 700 {lab=VSS}
N 20 800 60 800 {lab=VSS}
N 20 900 60 900 {lab=VSS}
N 20 1000 60 1000 {lab=VSS}
N 20 1100 60 1100 {lab=VSS}
N 60 0 60 100 {lab=VSS}
N 60 100 60 200 {lab=VSS}
N 60 200 60 300 {lab=VSS}
N 60 300 60 400 {lab=VSS}
N 60 400 60 500 {lab=VSS}
N 60 500 60 600 {lab=VSS}
N 60 600 60 700 {lab=VSS}
N 60 700 60 800 {lab=VSS}
N 60 800 60 900 {lab=VSS}
N 60 900 60 1000 {lab=VSS}
N 60 1000 60 1100 {lab=VSS}
N 60 0 60 -40 {lab=VSS}
C {lab_pin.sym} 60 -40 0 1 {name=l11 lab=VSS}
N 400 -30 400 -50 {lab=OUT}
N 400 -50 320 -50 {lab=OUT}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 0 2 0 {name=R4_1
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 400 30 400 50 {lab=M}
N 400 50 400 70 {lab=M}
N 400 50 320 50 {lab=M}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 100 2 0 {name=R3_1
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 400 130 400 170 {lab=r3_1}
C {lab_wire.sym} 400 150 0 0 {name=l12 lab=r3_1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 200 2 0 {name=R3_2
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 400 230 400 250 {lab=REF}
N 400 250 320 250 {lab=REF}
N 420 0 460 0 {lab=VSS}
N 420 100 460 100 {lab=VSS}
N 420 200 460 200 {lab=VSS}
N 460 0 460 100 {lab=VSS}
N 460 100 460 200 {lab=VSS}
N 460 0 460 -40 {lab=VSS}
C {lab_pin.sym} 460 -40 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 0 2 0 {name=D_1
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 800 -30 800 -60 {lab=VSS}
N 800 30 800 60 {lab=VSS}
N 820 0 840 0 {lab=VSS}
C {lab_pin.sym} 840 0 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 0 2 0 {name=D_2
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 900 -30 900 -60 {lab=VSS}
N 900 30 900 60 {lab=VSS}
N 920 0 940 0 {lab=VSS}
C {lab_pin.sym} 940 0 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 0 2 0 {name=D_3
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 1000 -30 1000 -60 {lab=VSS}
N 1000 30 1000 60 {lab=VSS}
N 1020 0 1040 0 {lab=VSS}
C {lab_pin.sym} 1040 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1100 0 2 0 {name=D_4
L="tcleval([sizes_get scamp_rnet unit l_um])"
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 1100 -30 1100 -60 {lab=VSS}
N 1100 30 1100 60 {lab=VSS}
N 1120 0 1140 0 {lab=VSS}
C {lab_pin.sym} 1140 0 0 1 {name=l17 lab=VSS}
N 760 -60 800 -60 {lab=VSS}
N 800 -60 900 -60 {lab=VSS}
N 900 -60 1000 -60 {lab=VSS}
N 1000 -60 1100 -60 {lab=VSS}
C {lab_pin.sym} 760 -60 0 0 {name=l18 lab=VSS}
N 760 60 800 60 {lab=VSS}
N 800 60 900 60 {lab=VSS}
N 900 60 1000 60 {lab=VSS}
N 1000 60 1100 60 {lab=VSS}
C {lab_pin.sym} 760 60 0 0 {name=l19 lab=VSS}
N 720 200 760 200 {lab=VSS}
C {lab_pin.sym} 760 200 0 1 {name=l20 lab=VSS}
C {iopin.sym} -80 -50 0 1 {name=p1 lab=INP sim_pinnumber=1}
C {iopin.sym} -80 550 0 1 {name=p2 lab=X sim_pinnumber=2}
C {iopin.sym} -80 1150 0 1 {name=p3 lab=V0 sim_pinnumber=3}
C {iopin.sym} 320 -50 0 1 {name=p4 lab=OUT sim_pinnumber=4}
C {iopin.sym} 320 50 0 1 {name=p5 lab=M sim_pinnumber=5}
C {iopin.sym} 320 250 0 1 {name=p6 lab=REF sim_pinnumber=6}
C {iopin.sym} 720 200 0 1 {name=p7 lab=VSS sim_pinnumber=7}
