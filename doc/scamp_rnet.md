# scamp_rnet over corners: schematic and extracted

Written by `make rnet-report` (lizampsizer/rnet_report.py, bench benches/rnet_dc.sp); do not edit, run it again.
Every number below comes from that command: one ngspice 45 run per corner and netlist, one thread, each in
build/runs/rnet_dc-*, and one run build/runs/rnet_tc-* for the temperature table.

Netlists: schematic build/netlist/scamp_rnet.spice (xschem); extracted build/extracted/scamp_rnet.spice
(`signoff extract signoff/scamp.toml scamp_rnet`, flat, wiring capacitances only, so DC sees the devices' l).
Sizes: sky130_fd_pr__res_xhigh_po_1p41, unit l = 33.82 um, 50004.2 ohm (tt, 27 C, 0.1 V across, r1 end and body
at 0 V); units R1 6, R2 6, R3 2, R4 1.

Bias: 0.1 V across each resistor, its ends at 1.60 and 1.70 V, VSS (body) at 0 V. R1..R4 come from one op
with every port driven (X and M at 1.60 V, INP, V0, OUT and REF at 1.70 V), each from the current of the
source at its outer end, so each resistor is measured alone. X/INP comes from a second instance with X free,
INP at 1.70 V and V0 at 1.60 V: (V(X) - V(V0)) / (V(INP) - V(V0)), V0 the divider's 0. The model's substrate
term makes a unit -0.085% off the sizes fit, which had one end and the body at 0 V;
its voltage term is under 1e-6 at 17 mV a unit.

## Corners

| corner | temp (C) | models |
|---|---|---|
| tt | 27 | fets tt, res and cap nominal: kit section tt |
| ss | -40 | fets ss, res high, cap high: kit section ss with the res_high and cap_high files |
| ff | 85 | fets ff, res low, cap low: kit section ff with the res_low and cap_low files |
| sf | 27 | fets sf, res and cap nominal: kit section sf |
| fs | 27 | fets fs, res and cap nominal: kit section fs |

The corners' supplies play no part: the bench has no supply, only the bias above.

The specification wants ss with res and cap high and ff with res and cap low. The kit's combined library has
no such section: its ss and ff carry nominal res and cap, and hh and ll carry high or low res and cap with tt
fets. Each kit section is the same list of files: fet parameters, res and cap parameters, the models, the fet
corner's legacy files, the rescap files. The report takes the kit's own ss (ff) section and swaps
parameters_res_nom, parameters_cap_nom and rescap/res_typical__cap_typical(__lin) for the high (low) files,
each swap hitting exactly one line (else it fails). Loading hh after ss instead would define every model and
parameter twice, and ss or hh alone is the wrong corner for a bench with fets. For these resistors only the
res files count (sw_polycd of the fet file moves weff by 1e-8 um): ss with res high gives the hh section's
R1..R4 to the ohm (`python3 -m lizampsizer.rnet_report --compare-kit-sections`), ff with res low the ll
section's, and the fets stay the ss (ff) section's own lines.

## Figures

All from `make rnet-report`. R in ohm; G = 1 + R4/R3; X/INP with V0 as its 0.

| corner, netlist | R1 | R2 | R3 | R4 | R2/R1 | G | X/INP |
|---|---|---|---|---|---|---|---|
| hand, sizes file (tt, 27 C) | 300025 | 300025 | 100008 | 50004 | 1.000000 | 1.50000 | 0.500000 |
| tt, schematic | 299765 | 299762 | 99920 | 49962 | 0.999991 | 1.50002 | 0.500007 |
| tt, extracted | 299764 | 299764 | 99921 | 49959 | 1.000000 | 1.49999 | 0.500007 |
| ss, schematic | 344686 | 344683 | 114893 | 57449 | 0.999991 | 1.50002 | 0.500007 |
| ss, extracted | 344684 | 344684 | 114895 | 57446 | 1.000000 | 1.49999 | 0.500007 |
| ff, schematic | 254770 | 254767 | 84922 | 42462 | 0.999991 | 1.50002 | 0.500007 |
| ff, extracted | 254768 | 254768 | 84923 | 42460 | 1.000000 | 1.49999 | 0.500007 |
| sf, schematic | 299765 | 299762 | 99920 | 49962 | 0.999991 | 1.50002 | 0.500007 |
| sf, extracted | 299764 | 299764 | 99921 | 49959 | 1.000000 | 1.49999 | 0.500007 |
| fs, schematic | 299765 | 299762 | 99920 | 49962 | 0.999991 | 1.50002 | 0.500007 |
| fs, extracted | 299764 | 299764 | 99921 | 49959 | 1.000000 | 1.49999 | 0.500007 |

- Extracted against schematic, largest relative difference over corners: R 5.3e-05, R2/R1 8.9e-06,
  G 2.3e-05, X/INP 0.0e+00. The extracted netlist names some units' terminals the other way round
  (r1 on the higher end), which moves the substrate term by that much; the wiring adds no DC resistance.
- tt schematic against the hand value: R1 -0.087%, R3 -0.088%, R4 -0.085% (the substrate term).
- R1 over corners and netlists: 254768 to 344686 ohm (-15.1% to +14.9%);
  R2, R3 and R4 move by the same factor, so the ratios hold.
- G over corners and netlists: 1.49999 to 1.50002, inside main_cl_gain (1.47 to 1.53 V/V) with 0.030 V/V to spare.

| figure | specification row it feeds |
|---|---|
| G = 1 + R4/R3 | main_cl_gain, 1.47 to 1.53 V/V: the network's part; the row itself is loop.main_cl_gain, X to OUT at 1 kHz, G times 1/(1 + 1/(A_M F)) of the MainAmp's loop |
| G, X/INP | pred_gains (1 + R4/R3 and H(0) among the tool's predicted DC gains) |
| R2/R1 | pred_zero (the zero of H at -w0 R1/R2) |
| R1 + R2 | none: the source-resistance threshold (R1 + R2)/(A_A0 - 1) of the Rs-sweep report |

## Temperature

One run at tt (`make rnet-report`, build/runs/rnet_tc-*): one unit, l = 33.82 um, ends at 1.70 and 1.60 V,
body at 0 V, at -40, 27 and 85 C. The kit gives the unit's body (models_resistors.spice, `.model resbody`)
tc1 = -1.47e-3 - 5e-7 rs = -2.470e-03/K at rs = 2000 ohm/sq, tc2 = 2.7e-06/K^2, tnom = 25 C,
and its two heads tc1 = -0.00043/K, tc2 = -1.3e-05/K^2. Hand value: body and heads at tnom, each times its
1 + tc1 dT + tc2 dT^2. Beside the unit, in the same run, two resistors of the sizes' unit value
(50004.2 ohm) with the body's tc as their model: a plain one, and one whose r is an expression of a
node voltage, r = {R (1 + 0 v(q))}.

| temp (C) | unit, ngspice | its body, ngspice | unit, hand with tc | plain R, ngspice | plain R, hand | expression R, ngspice |
|---|---|---|---|---|---|---|
| -40 | 49958.4 | 49825.9 | 58526 | 58603 | 58603 | 50004 |
| 27 | 49961.9 | 49825.9 | 49716 | 49758 | 49758 | 50004 |
| 85 | 49952.2 | 49825.9 | 43052 | 43080 | 43080 | 50004 |

- ngspice moves the unit by -3.5 ohm at -40 C and -9.8 ohm at 85 C against 27 C;
  the heads' tc alone gives -3.5 and -9.8 ohm. The body moves by 0.0 ohm at most.
- With the body's tc the unit would read 58526 ohm at -40 C (+17.7% against 27 C) and 43052 ohm at 85 C (-13.4%).
- Why: the body is `rbody t1 t2 resbody r = {... v(t1,t2) ... v(sub,r1) ...}`. ngspice 45 applies a model's
  tc1 and tc2 to a resistor of fixed value (the plain R meets its hand value) but not to one whose r
  depends on a node voltage (the expression R stays flat). The kit's tracker holds the same report,
  "ngspice does not apply tc1, tc2 to resistors with equation for r".
- Meaning: in simulation the corners' temperature does not move these resistors; the res high and low
  parameters do (rs 2000 to 2300 or 1700 ohm/sq, the +15 % and -15 % of the figures). R2/R1 and R4/R3 do
  not depend on it, since all units share one body model and one temperature. Absolute values do, and
  with them the current into R1 + R2 and the AddAmp's load: with the body's tc they would read -14%
  at 85 C and +17% at -40 C against what is simulated, on top of the res corner.

## Checks

tests/test_rnet_report.py (`python3 -m pytest -q tests/test_rnet_report.py`): the schematic at tt against
units times the unit's r_ohm (1 %) and G against 1.5 (0.5 %), which a swap of R3 and R4 fails (G = 3);
a network of unequal counts (R1 4, R2 8, R3 3, R4 1 units) through the same bench, each resistor against its
own count, which a swapped R1/R2 or R3/R4 sense in the bench or its ports fails; the extracted netlist
after its own `signoff extract`, against the same hand values and against the schematic; the file lists of
the composed ss and ff corners against the kit's hh and ll sections; the parser failing on a missing figure,
a garbled value, an error line and a wrong temperature; a missing netlist and a netlist of another port order
failing.
