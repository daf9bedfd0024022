* predict_cells: scamp_bias, scamp_add and scamp_rnet in the Fig. 1 configuration, the cells of the predict bench
.subckt predict_cells VDD VSS INP INN X V0 OUT M REF
xbias VDD VSS vbn vbp vcn vcp vbn_main vbp_main vcn_main vcp_main vbn_out vbp_out vbf scamp_bias
xadd VDD VSS INP INN V0 REF vbn vbp vcn vcp vbf scamp_add
xrnet INP X V0 OUT M REF VSS scamp_rnet
.ends predict_cells
