# scamp_add: the AddAmp

scamp_add is the outer error amplifier of the system-corrected structure (paper section 2.1, Fig. 1). Its output
V0 drives R2 to X, so it sees R1 + R2 (600 kOhm) as its load. It is a complementary-input folded cascode
with a current switch (Hogervorst et al. 1994), followed by a class-A second stage with a Miller capacitor of
cap_mim_m3_1. Its bias comes from the add outputs of scamp_bias (VBN, VBP, VCN, VCP), and no ideal source feeds it.

The sizes below are those of `lizampsizer size add --out design/scamp_add.sizes.json` (lizampsizer/size/add.py),
which the schematic xschem/scamp_add.sch reads. xschem/check_devices.py fails the netlist when it differs from
that file.

## Ports

| port | direction | connection |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | input | non-inverting and inverting inputs |
| V0 | output | to R2 |
| REF | input | mid-rail reference, gate of the current switch |
| VBN, VBP, VCN, VCP | input | VBN_ADD, VBP_ADD, VCN_ADD and VCP_ADD of scamp_bias |

## Circuit

The p pair MP1 and MP2 and the switch MSW share the tail PTAIL, and their bodies sit on PTAIL so that body effect
does not move their gm over the input range. MSW is a copy of one p input device with its gate on REF. Below REF the
p pair carries the tail, and above it MSW takes the tail and the mirror MMD and MMO hands it to the n pair. The
handover therefore follows REF at every corner, and its centre lies ln 2 / (gm/ID) above REF because the switch is
one device against the pair's two. In weak inversion gm is the current times gm/ID, so the total gm stays nearly
constant through the handover when the mirror's ratio matches the gm/ID of the two pairs (0.998 here).

The pairs fold into three bias units a side. The sinks MB1 and MB2 and the cascodes MNC1, MNC2, MPC1 and MPC2 are
the unit devices of scamp_bias, so VCN and VCP hold the sinks and the top mirror at the margins that scamp_bias was
sized for. The top mirror MT1 and MT2 converts to one output, OUT1, which drives the pfet units M2 of the second
stage against the nfet units ML. CC (8 units of 29.12 x 29.12 um) is placed from OUT1 (top plate) to V0.

## Sizing

- Tail: 2 pfet units, drawn as one device of L = 4 um with the units' W/L, so that its current moves less with the
  input common mode.
- Input devices: L = 4 um. Their width is the greatest at which fT = gm/(2 pi Cgg) of one device at half the tail
  stays at 12 GBW_A. The gate capacitance of wider devices feeds the signal past their gm, and scratch open-loop
  runs at tt (decks not kept) showed that lag grow with the input area (a p device of 7636 um2 at a tail of 1 uA put the phase at the unity-gain
  frequency at -126 deg, one of 600 um2 at -96 deg). The lag is counted as a pole at 2.7 gm/Cgg of one input device.
- CC: gm of both pairs at mid-rail over 2 pi GBW_A at tt, GBW_A = 250 kHz.
- Second stage: 17 units, enough to hold the Miller zero gm2/CC at 10 GBW_A or more at tt.

| device | role | type | W (um) | L (um) | nf | units | d g s b |
|---|---|---|---|---|---|---|---|
| MT | p tail (gate VBP) | pfet | 16.28 | 4 | 1 | 1 | PTAIL VBP VDD VDD |
| MP1 | p input, INP | pfet | 233.64 | 4 | 12 | 1 | FBR INP PTAIL PTAIL |
| MP2 | p input, INN | pfet | 233.64 | 4 | 12 | 1 | FBL INN PTAIL PTAIL |
| MSW | current switch (gate REF) | pfet | 233.64 | 4 | 12 | 1 | SWD REF PTAIL PTAIL |
| MMD | switch mirror diode | nfet | 4.00 | 4 | 1 | 1 | SWD SWD VSS VSS |
| MMO | switch mirror output, n tail | nfet | 3.99 | 4 | 1 | 1 | NTAIL SWD VSS VSS |
| MN1 | n input, INP | nfet | 156.48 | 4 | 8 | 1 | FTR INP NTAIL VSS |
| MN2 | n input, INN | nfet | 156.48 | 4 | 8 | 1 | FTL INN NTAIL VSS |
| MB1 | fold sink, left (VBN) | nfet | 1.55 | 2 | 1 | 3 | FBL VBN VSS VSS |
| MB2 | fold sink, right (VBN) | nfet | 1.55 | 2 | 1 | 3 | FBR VBN VSS VSS |
| MNC1 | nfet cascode, left (VCN) | nfet | 1.55 | 2 | 1 | 3 | MIR VCN FBL VSS |
| MNC2 | nfet cascode, right (VCN) | nfet | 1.55 | 2 | 1 | 3 | OUT1 VCN FBR VSS |
| MPC1 | pfet cascode, left (VCP) | pfet | 4.07 | 2 | 1 | 3 | MIR VCP FTL VDD |
| MPC2 | pfet cascode, right (VCP) | pfet | 4.07 | 2 | 1 | 3 | OUT1 VCP FTR VDD |
| MT1 | top mirror, left | pfet | 4.07 | 2 | 1 | 3 | FTL MIR VDD VDD |
| MT2 | top mirror, right | pfet | 4.07 | 2 | 1 | 3 | FTR MIR VDD VDD |
| M2 | second stage | pfet | 4.07 | 2 | 1 | 17 | V0 OUT1 VDD VDD |
| ML | second-stage load (VBN) | nfet | 1.55 | 2 | 1 | 17 | V0 VBN VSS VSS |

## Predictions per corner

From the gm/ID tables, the unit current that scamp_bias predicts at each corner and the kit's MIM coefficients of
the corner's cap setting. The input is at mid-rail, where MSW and each p input device carry a third of the tail.
p2 is the two-pole model's second pole (Miller and fold poles), the lag pole adds the input devices' feed-forward,
z is the right-half-plane Miller zero, and the centre is that of the handover above REF.

| corner | tail (uA) | supply (uA) | gm1 (uS) | CC (pF) | GBW_A (kHz) | A0 (dB) | p2/GBW_A | lag pole/GBW_A | z/GBW_A | centre (mV) | gm n/p |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.24 | 31.6 | 21.53 | 13.71 | 250 | 113.9 | 155 | 9.9 | 10.0 | 36 | 1.000 |
| ss | 2.57 | 32.0 | 30.67 | 15.38 | 317 | 116.0 | 146 | 10.5 | 8.1 | 29 | 1.030 |
| ff | 2.06 | 31.7 | 16.87 | 12.12 | 222 | 111.2 | 158 | 9.3 | 11.9 | 42 | 1.044 |
| sf | 2.09 | 28.9 | 20.05 | 13.71 | 233 | 113.8 | 157 | 9.9 | 10.1 | 36 | 1.023 |
| fs | 2.39 | 34.2 | 22.95 | 13.71 | 267 | 113.8 | 153 | 9.8 | 10.0 | 36 | 0.986 |

## Handover step

The offset step Vos_n - Vos_p reaches OUT with gain 1. Its sigma comes from the Pelgrom coefficients of the
lookups (A_VT 11.252 mV um for the nfet and 17.661 mV um for the pfet, pair convention) and the
gate areas of one device of each pair, plus the fold sources' mismatch weighted by the difference of the pairs' gm.

| item | value |
|---|---|
| gate area of one n and one p input device | 625.9 and 934.6 um2 |
| area of the input devices with the switch | 4055.5 um2 (allowance 25000 um2, a quarter of the area stretch) |
| sigma of the step | 0.8541 mV (fold part 0.4399 mV) |
| step at 3 sigma | 2.5624 mV, THD -64.69 dB at 2.4 Vpp |
| budget | 0.3 mV at 3 sigma (-83 dB) |
| input area the budget needs | 167191 um2 |

The input area is limited by the input devices' fT, not by the allowance. The step misses its budget and stands
in signoff/pending as brief:handover. The THD is that of a 1.2 V sine with a square wave of half the step added.

## Predicted and simulated zeros and gains

The predict bench (`lizampsizer predict`, lizampsizer/predict.py) builds the Fig. 1 configuration around
scamp_add with bench resistors R1 and R2 (R1 + R2 = 600 kOhm), bias from scamp_bias, and INP at mid-rail. A first
ngspice run holds V0 by a DC servo of 1e9 H and 1 F, and a second holds INN at the servo's voltage and runs .pz
from INP to X and .ac. The simulated zA is the .pz zero nearest the frequency at which |A| = R2/R1 in the .ac. The
model's zeros are the roots of R1 A(s) + R2 = 0 with A(s) = A0 (1 - s/z)/((1 + s/p1)(1 + s/p2)), and eq. 9
(-A0 p1 R1/R2) is printed beside them. Runs: `signoff sim signoff/scamp.toml predict --corner C --schematic -j 1
--out build/scratch/pred_C` on the sizes above.

| corner | R2/R1 | predicted zA (rad/s) | simulated zA (rad/s) | eq. 9 (rad/s) | error |
|---|---|---|---|---|---|
| tt | 1 | -1.759e6 | -1.535e6 | -1.571e6 | 14.6 % |
| tt | 2 | -8.29e5 | -7.08e5 | -7.85e5 | 17.1 % |
| tt | 1/2 | -4.005e6 | -2.948e6 | -3.141e6 | 35.8 % |
| ff | 1 | -1.531e6 | -1.374e6 | -1.392e6 | 11.4 % |
| ff | 2 | -7.29e5 | -6.38e5 | -6.96e5 | 14.3 % |
| ff | 1/2 | -3.409e6 | -3.311e6 | -2.784e6 | 3.0 % |

| corner | A_A0 predicted | A_A0 simulated | error | 1 + R4/R3 simulated |
|---|---|---|---|---|
| tt | 4.93e5 | 3.79e5 | 30.0 % | 1.49999 |
| ff | 3.63e5 | 2.77e5 | 31.1 % | 1.49999 |

H(0) = (A0 R1 + R2)/(R1 + R2) carries the error of A_A0. At ss ngspice's .pz gives up (iteration limit) and the
bench fails. Both rows therefore stay open in signoff/pending with these figures.

## Known limits

- .pz on the transistor netlist prints spurious roots below about 1e3 rad/s and, at most ratios, a second zero
  within about 12 % of the picked one.
- The nfet units of 1.55 um show 1.4 to 3 times the gds of the 10 um tables, which puts A_A0 about 30 % high.
- The fold sources are single bias units. They give about 9 mV of input offset at 1 sigma, which the offset row
  will not allow, so they must be redrawn as long strong-inversion devices.
- The schematic netlist carries no junction areas, so the runs above see no junction capacitance.
