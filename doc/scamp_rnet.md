# scamp_rnet over corners: schematic and extracted

Written by `make rnet-report` (lizampsizer/report/rnet.py, bench benches/rnet_dc.sp); do not edit, run it again.
The corner figures come from that command: `signoff sim signoff/scamp.toml rnet_dc --corner NAME` once per corner, with
`--schematic` and without, one ngspice 45 run each on one core, in build/rnet_report/scamp/. The crossings' figures come
from `make rnet-crossings` (below) and the temperature table from one run of a unit, build/runs/rnet_tc-*.

Netlists: the schematic build/netlist/scamp_rnet.spice (xschem), and the layout as `signoff sim` extracts it
(Magic, flat, wiring capacitances only, so DC sees the devices' l). Each run's netlist is
spec/rnet_dc/CORNER/cells.spice in its folder, and its .subckt ports are checked against the bench's order.
Sizes: sky130_fd_pr__res_xhigh_po_1p41, unit l = 33.82 um, 50004.2 ohm (tt, 27 C, 0.1 V across, r1 end and body
at 0 V); units R1 6, R2 6, R3 2, R4 1.

Bias: 0.1 V across each resistor, its ends at 1.60 and 1.70 V, VSS (body) at 0 V. R1..R4 come from one op
with every port driven (X and M at 1.60 V, INP, V0, OUT and REF at 1.70 V), each from the current of the
source at its outer end, so each resistor is measured alone. X/INP comes from a second instance with X free,
INP at 1.70 V and V0 at 1.60 V: (V(X) - V(V0)) / (V(INP) - V(V0)), V0 the divider's 0. The model's substrate
term makes a unit -0.085% off the sizes fit, which had one end and the body at 0 V;
its voltage term is under 1e-6 at 17 mV a unit.

## Corners

| corner | fets | res, cap | temp (C) | supply (V) |
|---|---|---|---|---|
| tt | tt | nominal | 27 | 3.3 |
| ss | ss | high, high | -40 | 3 |
| ff | ff | low, low | 85 | 3.6 |
| sf | sf | nominal | 27 | 3.3 |
| fs | fs | nominal | 27 | 3.3 |

The models are those that `signoff sim` supplies for each corner: the fet corner's files of the kit's combined
library with the res and cap parameter and rescap files of the corner's res and cap (nominal where the
corner names none). Each run's deck, spec/rnet_dc/CORNER/run.sp, lists them. The supply plays no part,
because the bench has no supply, only the bias above. `signoff sim` refuses such a bench over corners of
different supplies in one call, so each corner runs in a call of its own.

## Figures

All from `make rnet-report`, read from each run's log at ten digits and checked against the five that
`signoff sim` prints. R in ohm; G = 1 + R4/R3; X/INP with V0 as its 0.

| corner, netlist | R1 | R2 | R3 | R4 | R2/R1 | G | X/INP |
|---|---|---|---|---|---|---|---|
| hand, sizes file (tt, 27 C) | 300025 | 300025 | 100008 | 50004 | 1.000000 | 1.50000 | 0.500000 |
| tt, schematic | 299765 | 299763 | 99920 | 49962 | 0.999991 | 1.50002 | 0.500007 |
| tt, extracted | 299764 | 299764 | 99921 | 49959 | 1.000000 | 1.49999 | 0.500007 |
| ss, schematic | 344686 | 344683 | 114893 | 57449 | 0.999991 | 1.50002 | 0.500007 |
| ss, extracted | 344684 | 344684 | 114895 | 57446 | 1.000000 | 1.49999 | 0.500007 |
| ff, schematic | 254770 | 254767 | 84922 | 42462 | 0.999991 | 1.50002 | 0.500007 |
| ff, extracted | 254768 | 254768 | 84923 | 42460 | 1.000000 | 1.49999 | 0.500007 |
| sf, schematic | 299765 | 299763 | 99920 | 49962 | 0.999991 | 1.50002 | 0.500007 |
| sf, extracted | 299764 | 299764 | 99921 | 49959 | 1.000000 | 1.49999 | 0.500007 |
| fs, schematic | 299765 | 299763 | 99920 | 49962 | 0.999991 | 1.50002 | 0.500007 |
| fs, extracted | 299764 | 299764 | 99921 | 49959 | 1.000000 | 1.49999 | 0.500007 |

- Extracted against schematic, largest relative difference over corners: R 5.3e-05, R2/R1 8.9e-06,
  G 2.2e-05, X/INP 6.0e-10. The extracted netlist names some units' terminals the other way round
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

## Crossings

The crossings of the specification's ranges are corners of signoff/scamp_crossings.toml, which includes signoff/scamp.toml.
Each changes one thing against a corner of the specification: the supply, the temperature, or the res
and cap corner against the fets.

| crossing | fets | res, cap | temp (C) | supply (V) |
|---|---|---|---|---|
| ss_cold_3v6 | ss | high, high | -40 | 3.6 |
| ss_hot_3v0 | ss | high, high | 85 | 3 |
| ff_hot_3v0 | ff | low, low | 85 | 3 |
| ss_res_low | ss | low, low | -40 | 3 |
| ff_res_high | ff | high, high | 85 | 3.6 |

Figures from `make rnet-crossings`, which runs `signoff sim signoff/scamp_crossings.toml rnet_dc --corner NAME`
with `--schematic` and without and keeps the figures in doc/scamp_rnet.crossings.csv. It is run outside CI;
`make rnet-report` renders the table from that file.

| crossing, netlist | R1 | R2 | R3 | R4 | R2/R1 | G | X/INP |
|---|---|---|---|---|---|---|---|
| ss_cold_3v6, schematic | 344686 | 344683 | 114893 | 57449 | 0.999991 | 1.50002 | 0.500007 |
| ss_cold_3v6, extracted | 344684 | 344684 | 114895 | 57446 | 1.000000 | 1.49999 | 0.500007 |
| ss_hot_3v0, schematic | 344644 | 344641 | 114879 | 57442 | 0.999991 | 1.50002 | 0.500007 |
| ss_hot_3v0, extracted | 344642 | 344642 | 114881 | 57439 | 1.000000 | 1.49999 | 0.500007 |
| ff_hot_3v0, schematic | 254770 | 254767 | 84922 | 42462 | 0.999991 | 1.50002 | 0.500007 |
| ff_hot_3v0, extracted | 254768 | 254768 | 84923 | 42460 | 1.000000 | 1.49999 | 0.500007 |
| ss_res_low, schematic | 254802 | 254800 | 84933 | 42468 | 0.999991 | 1.50002 | 0.500007 |
| ss_res_low, extracted | 254801 | 254801 | 84934 | 42466 | 1.000000 | 1.49999 | 0.500007 |
| ff_res_high, schematic | 344644 | 344641 | 114879 | 57442 | 0.999991 | 1.50002 | 0.500007 |
| ff_res_high, extracted | 344642 | 344642 | 114881 | 57439 | 1.000000 | 1.49999 | 0.500007 |

- R1 over crossings and netlists: 254768 to 344686 ohm. Only the res corner moves it, as at the corners.
- G over crossings and netlists: 1.49999 to 1.50002, inside main_cl_gain (1.47 to 1.53 V/V) with 0.030 V/V to spare.

## Temperature

One run at tt (`make rnet-report`, build/runs/rnet_tc-*): one unit, l = 33.82 um, ends at 1.70 and 1.60 V,
body at 0 V, at -40, 27 and 85 C, on the kit's own tt section. It is no bench of `signoff sim`, which runs
only benches that hold a cell. The kit gives the unit's body (models_resistors.spice, `.model resbody`)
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

tests/test_rnet_report.py (`python3 -m pytest -q tests/test_rnet_report.py`), each at tt through `signoff sim`:
the schematic against units times the unit's r_ohm (1 %) and G against 1.5 (0.5 %), which a swap of R3 and R4
fails (G = 3); a network of unequal counts (R1 4, R2 8, R3 3, R4 1 units) in a configuration of its own,
each resistor against its own count, which a swapped R1/R2 or R3/R4 sense in the bench or its ports fails;
the extracted netlist against the same hand values and against the schematic. The reading of `signoff sim`
fails on a missing or garbled printed figure, a printed figure that disagrees with the log, a missing log, a
log cut short, garbled or at another temperature, a failed run, and a netlist of another port order. The
crossings file fails when missing, garbled, short of a crossing or holding one twice.
