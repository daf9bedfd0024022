* tests/cases/rnet_r1_7_r2_5.spice: the xschem netlist of xschem/scamp_rnet.sch (L=33.82) with R1 of 7 units and R2 of 5 in place of 6 and 6; it matches tests/cases/rnet_r1_7_r2_5.sizes.json.
.subckt scamp_rnet INP X V0 OUT M REF VSS
*.PININFO INP:B X:B V0:B OUT:B M:B REF:B VSS:B
XR1_1 INP r1_1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR1_2 r1_1 r1_2 VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR1_3 r1_2 r1_3 VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR1_4 r1_3 r1_4 VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR1_5 r1_4 r1_5 VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR1_6 r1_5 r1_6 VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR1_7 r1_6 X VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR2_1 X r2_1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR2_2 r2_1 r2_2 VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR2_3 r2_2 r2_3 VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR2_4 r2_3 r2_4 VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR2_5 r2_4 V0 VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR4_1 OUT M VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR3_1 M r3_1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XR3_2 r3_1 REF VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XD_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XD_2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XD_3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
XD_4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=33.82 mult=1 m=1
.ends
