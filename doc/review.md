# Review table

Each finding of the plan's design review ("Design review of the plan", one round before any work was filed) and of
its second review (the cases filed against the plan and the specification), with the test or run that shows it
fixed, or the step that will build it while it is not built. Step numbers are those of the plan's order of work
(architecture, section 9). A row moves from "to build" to "shown" only with a named test or run.

## First review

| id | finding | status | shown by, or built in |
|---|---|---|---|
| O1 | MainAmp gain budget reached 87.5 dB, not 90 | to build | step 5: scamp_main sized with 90 dB at the summing node at tt, 88 dB or more at every corner; row main_gain (scamp:spec:main_gain pending) |
| O2 | pred_poles compared with poles that .pz never prints | to build | step 5: closed-loop roots of 1 + F A_M(s) = 0 against .pz of the closed MainAmp, pM2 against open-loop .pz; row pred_poles (pending) |
| O3 | The Rs sweep read a margin from a loop with a right-half-plane pole | to build | issue "The paper's relations in sympy", step 5 (the Rs threshold, .pz on both sides of it); step 7, the Rs-sweep study (brief:bench-rs-sweep) |
| O4 | The swing search could not bisect with a post script | to build | step 6: swing at the fixed list 2.4 to 2.9 Vpp, interpolated in dB (benches/README.md); row swing (pending) |
| O5 | The preamp's trnoise was sized from a .noise that reads low | to build | step 10: trnoise from .noise of the core without switches, plus 4kT R_on a switch (brief:preamp-trnoise) |
| L1 | pred_zero failed on a correct AddAmp, and the Fig. 1 deck railed | to build | issue "The paper's relations in sympy": two-pole zeros and the R1/R2-swap fault tested at R2 != R1; step 4: the predict bench with a DC servo (row pred_zero pending) |
| L2 | The bias start-up was never exercised; a dead bias passed iq | to build | steps 4 and 6: thd and swing power up from 0 V with uic; supply bench ramps in 10 us and 1 ms, with the rule of the second review's case 1 (benches/README.md; row iq pending) |
| L3 | A wide pending row hid a met row that regressed | shown | signoff/pending holds only narrow rows (scamp:spec:ROW, preamp:spec:ROW and brief: rows); `signoff run signoff/scamp.toml` in .ci/run passes drc, lvs and pex of scamp_rnet with no row covering them, so a regression there fails CI |
| L4 | Two planted faults could pass (wrapped phase; schematic-only patch) | part shown | schematic and layout of scamp_rnet both read design/scamp_rnet.sizes.json: the schematic's unit length through tcleval (xschem/sizes.tcl), checked with its counts by xschem/check_netlist.py (tests/test_netlist_check.py); the layout places and wires whatever the file lists (tests/test_layout_views.py, rows of 5 and 7 units in both orders). A fault patched into the sizes file therefore reaches both views. The unwrapped-phase loop bench and the faults come in step 8 (brief:fault-* rows) |
| L5 | The Rs threshold could not come from a Tian margin | to build | as O3 |
| B1 | Quiescent current over 400 uA at ff | to build | step 4: scamp_bias sized, `lizampsizer size` prints iq at all five corners, worst held to 360 uA; row iq (pending) |
| B2 | Outer-loop margin spent before the AddAmp's second pole | to build | steps 4 to 6: GBW_A 250 kHz, second pole 8 GBW_A or more, X pole 10 times the crossover; row phase_margin (pending) |
| B3 | The swing margin assumed a gate drive the class-AB stage cannot give | to build | step 5: output devices sized with the gate 2 Vdsat + 0.1 V from the rail and the extracted wiring, 30 % margin; row swing (pending) |
| B4 | The THD budget left out the AddAmp's n/p handover | to build | issue "gm/ID lookup tables": Pelgrom coefficients of both devices; step 6: thd on the 40 offset seeds at tt as an own report |
| B5 | CI time was undercounted | part shown | `make` prints the CPU time of each step (Makefile, CPUTIME); the closing note of each issue gives the CPU time of the whole .ci/run; the per-bench budgets are measured as the benches come |

## Second review

Cases found by reading the plan and the specification; nothing was simulated. Each held for the plan; none of the
parts it concerns is built yet, so each is carried as a rule in the description of the part and as a reason on its
row of signoff/pending.

| case | finding | status | carried in |
|---|---|---|---|
| 1 | A start-up that stays dead on the 1 ms ramp passes iq, whose only bound is a maximum | to build | supply bench rule: no iq_ua unless, after each ramp, the current is at least half its sized value and OUT follows INP (benches/README.md; scamp:spec:iq) |
| 2 | The signed-off scamp gives the over-current shutdown no access: its pins are only VDD, VSS, INP, INN, OUT, REF, and the output gates are buried in scamp_main | to build | before scamp_main is drawn (step 5), scamp_main and scamp get output-gate sense pins and a shutdown input with gate turn-off devices, tied inactive in the present benches with the sense load in place (brief:ocp) |
| 3 | The preamp's output resistance is neither budgeted nor measured: 1 kOhm gives the AddAmp's inner positive loop a gain of about 10000 / 601 = 17, against a threshold of (R1+R2)/(A_A0 - 1) = 60 Ohm at 80 dB | to build | the preamp's output resistance held below the threshold at the highest AddAmp gain over corners, measured in an own bench, and preamp plus scamp run through a clipping burst (benches/README.md; brief:bench-rs-sweep, preamp rows) |
| 4 | Benches on scamp_main alone don't say what biases it: ideal nominal currents hide the 1.5 times rise at ff, 85 C, about 1.7 dB of gain | to build | mainamp, loop and predict benches feed scamp_main from the scamp_bias netlist at the same corner, supply and temperature (benches/README.md; scamp:spec:main_gain, phase_margin, pred_poles) |
