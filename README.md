# lizampsizer

lizampsizer sizes the system-corrected audio amplifier of "A New Structure for a CMOS Audio Power AMP with Extremely
Low THD and Low Power Consumption" (Journal of Semiconductors, 2006): the paper's relations in sympy, gm/ID lookups of
the kit's devices, and sizing by gm/ID. It is a Python package (numpy, scipy, sympy; pytest for its tests).

The tool is proved by a real block: `scamp`, that amplifier on SKY130 (sky130A) at 3.3 V with nfet_g5v0d10v5,
pfet_g5v0d10v5, res_xhigh_po and cap_mim_m3_1, signed off over corners, mismatch and extraction; then `preamp`, a
chopper preamp in front of it. The specification is the locked copy in signoff/scamp.limits.toml and
signoff/preamp.limits.toml.

## On a fresh machine

    make          # sizes, netlists, layouts, then `signoff run` on scamp and preamp
    make test     # the tests: python3 -m pytest -q tests
    make lookups          # gm/ID tables of every corner and the Pelgrom fit at tt, in build/gmid/
    make devices-report   # doc/devices.md with its plots, from those tables
    make rnet-report      # scamp_rnet over corners, schematic and extracted: doc/scamp_rnet.md
    make bias-report      # scamp_bias over corners, with the crossings read back: doc/scamp_bias.md
    make bias-crossings   # the same, with the crossings run again (outside CI)
    make layout-report    # centroids of scamp_inquad and the capacitors of scamp_cmiller: doc/scamp_matched.md,
                          # after `signoff run signoff/scamp.toml`, whose extraction it reads
    make rnet-crossings   # the same, with the crossings of signoff/scamp_crossings.toml run again (outside CI)
    make main-report      # scamp_main over corners (gain, poles, closed loop, quiescent currents, drive): doc/scamp_main.md
    make main-crossings   # the same, with the crossings run again (outside CI)
    make scamp-report     # the assembled scamp (loops, supply, the tool's loop gains): doc/scamp.md, from the
                          # committed record doc/scamp.runs.csv
    make scamp-runs       # the same, with loop and supply run again at the corners and crossings (outside CI)

Each installs what it needs from PyPI first (`make install`: the package with numpy, scipy, sympy and pytest). The
EDA tools (ngspice, Magic, netgen, KLayout, xschem, `signoff`) and the kit under $PDK_ROOT (default /opt/pdk) come
with the machine; Python is 3.11.
`bash .ci/run` does all of it from a clean clone: it installs the Debian and Python packages it uses, builds every
view, runs both sign-offs whole, the layout report and `make test` (some tests read the sign-off's extraction),
and prints signoff/pending.

## CI time

`.ci/run` must end within 60 minutes on a 2-core machine, so the whole run is budgeted at 100 CPU-minutes. Each part
has a share of that budget, and `make` and `.ci/run` print a `cpu-time` line for each step. The measured column is
the CPU time (user plus system) of the last run of `.ci/run` on a clean clone.

| part | steps of .ci/run | budget (CPU-min) | measured (CPU-s) |
|---|---|---|---|
| lookups | `make lookups devices-report` (five corners' tables, the Pelgrom fit, the noise fit, doc/devices.md) | 8 | 73.3 (tables 45.6, Pelgrom fit 10.8, noise fit 12.9, report 4.0) |
| builds and pytest | `make install`, `make views` (sizes, the ss_hot_3v0 table, netlists, devices, layouts), `make rnet-report bias-report scamp-report layout-report`, `make test` | 3 | about 281, over its share (bias-sizes 6.7, add-sizes 2.2, ss_hot_3v0 table 11.3, main-sizes 2.7, rnet-report 13.5, bias-report 26.9, scamp-report 2.7, test 209.6) |
| DRC, LVS and extraction | `signoff run signoff/scamp.toml` (drc, lvs and pex of scamp_rnet, scamp_inquad and scamp_cmiller, the rows met on the schematic, the faults) | 8 | 450.6 for the whole run, the benches and faults below included |
| thd | thd bench (not built yet) | 8 | none |
| swing | swing bench (not built yet) | 12 | none |
| supply | the supply bench at five corners, inside the sign-off line | 4 | about 125 (23 to 26 a corner in own runs) |
| mainamp, loop, psrr, noise | `make main-report` (mainamp, main_op, main_drive, main_drive_op, main_pz and main_cl at five corners); the loop bench at five corners inside the sign-off line; psrr and noise not built yet | 6 | 234.5 for the report, and about 60 for loop (about 12 a corner in own runs) |
| offset and predict | offset bench (not built yet), `lizampsizer predict` (inside the sign-off line above) | 8 | see the sign-off line |
| faults | the faults check of `signoff run signoff/scamp.toml` (swap_r1_r2_zero, swap_r1_r2_predict, miller_cap_removed, supply_no_startup) | 23 | 56 s wall, inside the sign-off line |
| preamp | `signoff run signoff/preamp.toml` (lock and spec rows only) | 20 | 0.6 |
| whole run | `.ci/run`, as its closing `times` prints it | 100 | 1046.8 |

The measured column comes from `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of main at commit
94e8bf3, on an 8-core machine (about 590 s wall). The builds' row adds the `cpu-time` lines of its steps; `make
install` prints none. signoff prints the wall time of each check, not its CPU time, so the faults row is a wall
time, and the supply and loop rows are estimates from own `signoff sim` runs of those benches. The builds' row is
over its share of 180 CPU-s because the tests grew to 210 CPU-s, and the mainamp row is over its 360 CPU-s once the
loop bench is counted; the whole run stays within its 100 CPU-minutes.

## Sign-off

`signoff` is a tool this project needs and does not contain: the machine provides it. It judges DRC, LVS, extraction,
the specification's rows over corners and mismatch, and the planted faults. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints; each row
there is an item not met yet, with its reason.

The locked specification is copied by command (`make lock`), never edited.

Own benches such as benches/rnet_dc.sp stand in signoff/scamp.toml without a row and run through
`signoff sim CONFIG BENCH --corner NAME [--schematic]`, which supplies each corner's models, so the project keeps no
corner model set of its own. The gm/ID tables come the same way: the command bench gmid sweeps the test structure
gmid_devices (benches/gmid_devices.spice, one device of each kind) in one ngspice run a corner, and the benches
gmid_mismatch and gmid_pairs run it with the kit's mismatch models at tt, and noise_fit runs .noise on it at tt for the
flicker and thermal coefficients of the sizers' noise tables. signoff/scamp_crossings.toml includes signoff/scamp.toml and adds the crossings of the
specification's ranges as corners, for the runs of each block's shortest bench outside CI.

## Layout of the repository

| folder | what |
|---|---|
| lizampsizer/ | the tool: `lizampsizer size rnet`, `lizampsizer size bias`, `lizampsizer size add` and `lizampsizer size main` (lizampsizer/size/) write design/scamp_rnet.sizes.json, design/scamp_bias.sizes.json, design/scamp_add.sizes.json and design/scamp_main.sizes.json (`lizampsizer size inquad` and `lizampsizer size cmiller` take the matched cells' sizes from the last), `lizampsizer relations [--latex]` prints the paper's relations as lizampsizer/paper.py derives them from the node equations, and `lizampsizer lookup build` and `lizampsizer lookup get` build and read the gm/ID tables (lizampsizer/gmid.py). The kit's model facts that the sizers use (resistor tc, MIM area term) are read in lizampsizer/kit.py |
| lizampsizer/bench/ | command benches and post scripts that signoff runs: `lizampsizer predict` (the AddAmp's zeros and gains against ngspice), bias_tc, rnet_fit, gmid_sweep, mismatch_fit, noise_fit, and the post scripts of add_cm, add_ol, main_pz, loop (Tian's loop gain and the margins) and supply (the start-up rule) |
| lizampsizer/report/ | the reports that render doc/ (`make rnet-report`, `devices-report`, `bias-report`, `add-report`, `add-doc`, `main-report`, `scamp-report`, `layout-report`) |
| design/ | sizes files, written by the tool and committed; schematic and layout both read them |
| xschem/ | schematics, netlisted in batch into build/netlist/ |
| layout/ | Magic Tcl device cells and klayout.db assembly into build/gds/ |
| benches/ | ngspice decks of the specification's benches |
| signoff/ | sign-off configurations, locked limits, the pending list |
| tests/ | pytest; tests/cases/ own inputs, tests/fixtures/ files from elsewhere, tests/faults/ planted faults |
| doc/ | reports and the review table (doc/design_review.rst) |

Built files (netlists, GDS, extraction, logs) live in build/ and are never committed.
