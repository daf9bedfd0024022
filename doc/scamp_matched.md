Written by `python3 -m lizampsizer.report.layout --out doc/scamp_matched.md` (lizampsizer/report/layout.py); do not edit, run it again.

# scamp_inquad and scamp_cmiller as drawn

scamp_inquad holds the MainAmp's input quad, an n pair and a p pair. Each pair has fingers of side A (gate INP)
and side B (gate INN) in two rows of a common-centroid order, with a dummy at each end of a row. scamp_cmiller
holds the Miller capacitors C1 and C2 as MIM units in a checkerboard inside a ring of dummies. Both take their
sizes from design/scamp_main.sizes.json (devices MN1, MP1, CM1 and CM2).

## Input quad

Source: build/gds/scamp_inquad.gds (cell scamp_inquad), against design/scamp_inquad.sizes.json. A gate is poly
(66/20) over diff (65/20). It takes the net of its poly, traced through licon, li1, mcon, met1, via, met2, via2
and met3 and through the source, drain and tap diffusion that licon joins. The net takes its name from the
labels of the cell itself (not of its subcells) on the layers 67/5, 67/16, 68/5, 68/16, 69/5, 69/16, 70/5,
70/16. The implant over the gate tells the pairs apart (nsdm 93/44 for the n pair, psdm 94/20 for the p pair).
Centroids are those of the gate area, in um from the cell's origin.

| pair | side | gate net | gates | gate area (um2) | x (um) | y (um) |
|---|---|---|---|---|---|---|
| n (sky130_fd_pr__nfet_g5v0d10v5) | A | INP | 4 | 80.000 | 16.4100 | 13.7250 |
| n (sky130_fd_pr__nfet_g5v0d10v5) | B | INN | 4 | 80.000 | 16.4100 | 13.7250 |
| p (sky130_fd_pr__pfet_g5v0d10v5) | A | INP | 8 | 160.000 | 16.4100 | 42.0700 |
| p (sky130_fd_pr__pfet_g5v0d10v5) | B | INN | 8 | 160.000 | 16.4100 | 42.0700 |

A pair passes when the centroids of A and B agree within 5 nm (the layout grid) in x and in y, and when each
side and the dummies have as many gates as the sizes file's rows place.

| pair | x, A - B (nm) | y, A - B (nm) | dummy gates | verdict |
|---|---|---|---|---|
| n | +0.0 | +0.0 | 4 | passes |
| p | +0.0 | +0.0 | 4 | passes |

## Miller capacitors

Source: build/signoff/scamp/netlists/scamp_cmiller.spice, the netlist of scamp_cmiller that `signoff run
signoff/scamp.toml --only drc,lvs,pex` extracts, against design/scamp_cmiller.sizes.json. Each unit is an
instance of sky130_fd_pr__cap_mim_m3_1. Its capacitance is the kit model's C = ca (W + dw)(L + dw), times m,
with the nominal ca = 2 fF/um2 and dw = 0.15 um of sky130A's parameters_cap_nom.spice. The model has no
perimeter term. A unit must have its top plate (the first node) on the capacitor's top net. The wiring column
holds the extracted wiring capacitance directly between the two plates' nets (the netlist's other capacitors).

| capacitor | top, bottom | units | W x L (um) | MIM (pF) | sizes file (pF) | MIM against sizes | wiring (fF) | MIM and wiring (pF) |
|---|---|---|---|---|---|---|---|---|
| C1 | C1T, C1B | 8 | 19.44 x 19.44 | 6.1403 | 6.1403 | -0.000% | 264.81 | 6.4051 |
| C2 | C2T, C2B | 8 | 19.44 x 19.44 | 6.1403 | 6.1403 | -0.000% | 264.47 | 6.4048 |

The MIM sum of each capacitor must lie within 1% of the sizes file. The netlist also holds 20 dummy units with
both plates on VSS. A simulation of the extracted netlist sees the MIM and the wiring together, and the wiring
between the plates adds +4.31% to C1 and +4.31% to C2.

## Checks

tests/test_layout_report.py (`python3 -m pytest -q tests/test_layout_report.py`) runs the centroid reading on
GDS files that it draws (a symmetric placement, one finger moved, a centroid just inside and just past the grid,
unequal arrays in both orders, a missing cell or file, a missing label, a gate on an unlabelled net, on two
labels' net or on another port's net) and the capacitance reading on a netlist of unequal capacitors (a missing
or garbled W, m or wiring capacitor, a missing capacitor, a reversed unit, a unit on other nets, a missing
file). It also checks this page's two sources as they are now built.
