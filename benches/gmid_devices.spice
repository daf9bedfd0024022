* gmid_devices: one nfet_g5v0d10v5 and one pfet_g5v0d10v5, the test structure of the gm/ID tables and mismatch fits
.subckt gmid_devices DN GN SN BN DP GP SP BP w=10 l=1 wn={w} wp={w}
xn DN GN SN BN sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} nf=1
xp DP GP SP BP sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} nf=1
.ends gmid_devices
