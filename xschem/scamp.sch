v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scamp: system-corrected driver, AddAmp and MainAmp around the resistor network, with their bias} -400 -900 0 0 0.5 0.5 {}
T {The AddAmp (xadd) compares INP with INN and drives V0. R1 and R2 of xrnet join INP and V0 at X, the
non-inverting input of the MainAmp (xmain), and R4 and R3 from OUT through M to REF set its gain of 1 + R4/R3.
X, V0 and M are labelled nets of this cell, so that testbenches can probe them (v(xdut.x)).
Testbenches close the system loop from OUT to INN outside the cell.
Each cell is netlisted apart into build/netlist/CELL.spice, and its symbol carries spice_sym_def, so the
netlist of scamp holds only the .subckt scamp and signoff supplies the cells.
scamp_bias also drives vcn_main, which scamp_main does not take because its cascodes are gain-boosted.
The net is labelled and left open.
xschem/check_top.py fails the netlist when a port, an instance or a net differs from its table, or when
a cell's port list in design/CELL.sizes.json no longer matches that table.} -400 -840 0 0 0.3 0.3 {}
T {ports} -400 -340 0 0 0.4 0.4 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -380 -260 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -380 -220 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {iopin.sym} -380 -180 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {iopin.sym} -380 -140 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {iopin.sym} -380 -100 0 0 {name=p6 lab=REF sim_pinnumber=6}
C {iopin.sym} -380 -60 0 0 {name=p7 lab=SD sim_pinnumber=7}
C {iopin.sym} -380 -20 0 0 {name=p8 lab=ISP sim_pinnumber=8}
C {iopin.sym} -380 20 0 0 {name=p9 lab=ISN sim_pinnumber=9}

T {bias} -40 -240 0 0 0.4 0.4 {}
C {scamp_bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} 0 -160 3 1 {name=bias_vdd lab=VDD}
C {lab_pin.sym} 0 160 1 1 {name=bias_vss lab=VSS}
C {lab_pin.sym} 100 -100 0 1 {name=bias_vbn_add lab=vbn_add}
C {lab_pin.sym} 100 -80 0 1 {name=bias_vbp_add lab=vbp_add}
C {lab_pin.sym} 100 -60 0 1 {name=bias_vcn_add lab=vcn_add}
C {lab_pin.sym} 100 -40 0 1 {name=bias_vcp_add lab=vcp_add}
C {lab_pin.sym} 100 -20 0 1 {name=bias_vbn_main lab=vbn_main}
C {lab_pin.sym} 100 0 0 1 {name=bias_vbp_main lab=vbp_main}
C {lab_pin.sym} 100 20 0 1 {name=bias_vcn_main lab=vcn_main}
C {lab_pin.sym} 100 40 0 1 {name=bias_vcp_main lab=vcp_main}
C {lab_pin.sym} 100 60 0 1 {name=bias_vbn_out lab=vbn_out}
C {lab_pin.sym} 100 80 0 1 {name=bias_vbp_out lab=vbp_out}
C {lab_pin.sym} 100 100 0 1 {name=bias_vbf_add lab=vbf_add}

T {AddAmp} 460 -560 0 0 0.4 0.4 {}
C {scamp_add.sym} 500 -300 0 0 {name=xadd}
C {lab_pin.sym} 500 -440 3 1 {name=add_vdd lab=VDD}
C {lab_pin.sym} 500 -160 1 1 {name=add_vss lab=VSS}
C {lab_pin.sym} 400 -380 0 0 {name=add_inp lab=INP}
C {lab_pin.sym} 400 -360 0 0 {name=add_inn lab=INN}
C {lab_pin.sym} 600 -380 0 1 {name=add_v0 lab=V0}
C {lab_pin.sym} 400 -340 0 0 {name=add_ref lab=REF}
C {lab_pin.sym} 400 -280 0 0 {name=add_vbn lab=vbn_add}
C {lab_pin.sym} 400 -260 0 0 {name=add_vbp lab=vbp_add}
C {lab_pin.sym} 400 -240 0 0 {name=add_vcn lab=vcn_add}
C {lab_pin.sym} 400 -220 0 0 {name=add_vcp lab=vcp_add}
C {lab_pin.sym} 400 -200 0 0 {name=add_vbf lab=vbf_add}

T {MainAmp} 460 40 0 0 0.4 0.4 {}
C {scamp_main.sym} 500 300 0 0 {name=xmain}
C {lab_pin.sym} 500 140 3 1 {name=main_vdd lab=VDD}
C {lab_pin.sym} 500 460 1 1 {name=main_vss lab=VSS}
C {lab_pin.sym} 400 200 0 0 {name=main_inp lab=X}
C {lab_pin.sym} 400 220 0 0 {name=main_inn lab=M}
C {lab_pin.sym} 600 200 0 1 {name=main_out lab=OUT}
C {lab_pin.sym} 400 240 0 0 {name=main_ref lab=REF}
C {lab_pin.sym} 400 320 0 0 {name=main_vbn lab=vbn_main}
C {lab_pin.sym} 400 340 0 0 {name=main_vbp lab=vbp_main}
C {lab_pin.sym} 400 360 0 0 {name=main_vcp lab=vcp_main}
C {lab_pin.sym} 400 380 0 0 {name=main_vbno lab=vbn_out}
C {lab_pin.sym} 400 400 0 0 {name=main_vbpo lab=vbp_out}
C {lab_pin.sym} 400 260 0 0 {name=main_sd lab=SD}
C {lab_pin.sym} 600 220 0 1 {name=main_isp lab=ISP}
C {lab_pin.sym} 600 240 0 1 {name=main_isn lab=ISN}

T {R1 to R4} 960 -180 0 0 0.4 0.4 {}
C {scamp_rnet.sym} 1000 0 0 0 {name=xrnet}
C {lab_pin.sym} 900 -60 0 0 {name=rnet_inp lab=INP}
C {lab_pin.sym} 900 0 0 0 {name=rnet_x lab=X}
C {lab_pin.sym} 900 60 0 0 {name=rnet_v0 lab=V0}
C {lab_pin.sym} 1100 -60 0 1 {name=rnet_out lab=OUT}
C {lab_pin.sym} 1100 0 0 1 {name=rnet_m lab=M}
C {lab_pin.sym} 1100 60 0 1 {name=rnet_ref lab=REF}
C {lab_pin.sym} 1000 100 1 1 {name=rnet_vss lab=VSS}
