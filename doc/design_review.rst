Review table
============

Each case of every review of the plan stands below as one row, with its severity (high when a binding row or the
sign-off fails, medium when a margin or a later release is lost), its fix and the test or run that covers it. A case
moves to shown only with a named test or run, and until then its row reads not built yet with the step of the order
of work ("lizampsizer: architecture", section 9) that will build it.

First review
------------

The cases of "Design review of the plan", its first table. Sections in the fix column are those of
"lizampsizer: architecture".

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 31 31

   * - Case
     - Finding
     - Severity
     - Fix
     - Covered by
   * - O1
     - MainAmp gain budget reached 87.5 dB, not 90
     - high
     - Summing node at 90 dB at tt and 88 dB or more at every corner (section 2). R1 and R2 revise the output
       stage's part.
     - Shown on the schematic. `lizampsizer size main` predicts the summing node and the output stage apart at
       every corner, and mainamp (the main_gain bench, scamp_main fed from scamp_bias) gives 94.9 dB at least over
       the corners (ff) and 93.1 dB at the crossings (ff_hot_3v0), the summing node 88.9 to 94.8 dB
       (doc/scamp_main.md, `make main-report` and `make main-crossings`). The nfet fold is gain-boosted because
       the quiescent VGS of the output nfet (0.75 V at ff) leaves its cascode no room for gain.
       ``tests/test_main_report.py::test_summing_node_and_output_stage_gains_against_the_prediction`` holds the
       tool to ngspice. The extracted row waits for the layout (scamp:spec:main_gain).
   * - O2
     - pred_poles compared with poles that .pz never prints
     - high
     - Closed-loop roots of 1 + F A_M(s) = 0 against .pz of the closed MainAmp, pM2 against open-loop .pz under a
       DC servo, pM1 against F times the unity-gain frequency (section 3).
     - Not built yet. Step 5 (row scamp:spec:pred_poles).
   * - O3
     - Rs sweep read a margin from a loop with a right-half-plane pole
     - high
     - For each Rs, the right-half-plane pole count of T from .pz, the closed-loop poles and the recovery from a
       clipping burst. A Tian margin is read only where T has no such pole (sections 1 and 5).
     - Theory part shown. lizampsizer/paper.py derives the threshold (R1 + R2)/(A_A0 - 1) and the poles of T.
       ``tests/test_paper.py::test_loop_gain_poles_hand`` checks them by hand, and
       ``tests/test_paper_spice.py::test_loop_poles_across_threshold`` finds no right-half-plane pole of T in an
       ngspice .pz at 0.8 times the threshold and one at 1.25 times, with ideal amplifiers. Not built yet: the
       same .pz on the drawn cells (step 5) and the Rs-sweep study (step 7, brief:bench-rs-sweep).
   * - O4
     - Swing search could not bisect with a post script
     - high
     - Fixed list of 2.4, 2.6, 2.7, 2.8 and 2.9 Vpp, one record each, interpolated in dB by the post script
       (section 5, benches/README.md).
     - Not built yet. Step 6 (row scamp:spec:swing).
   * - O5
     - Preamp trnoise sized from a .noise that reads low
     - medium
     - trnoise from .noise of the core without the switches, plus 4kT R_on of each switch by hand (section 9).
     - Not built yet. Step 10 (brief:preamp-trnoise).
   * - L1
     - pred_zero failed on a correct AddAmp, and the Fig. 1 deck railed
     - high
     - Two-pole model of A_A in the tool with eq. 9 printed beside it, a DC servo in the Fig. 1 deck, and the
       unequal ratios kept to catch the R1/R2 swap (section 3).
     - Theory part shown. ``tests/test_paper.py::test_zeros_two_pole_hand`` and
       ``tests/test_paper_spice.py::test_zeros_two_pole`` check the two-pole zeros at R2 = R1, 2 R1 and R1/2, and
       ``tests/test_paper.py::test_two_pole_zero_departs_from_eq9`` shows eq. 9 off by 12.7 % and 38 %. The fault
       swap_r1_r2_zero of signoff/scamp.toml is caught by
       ``tests/test_paper.py::test_zero_one_pole_unequal_ratios_hand``. The predict bench (lizampsizer/bench/predict.py)
       holds V0 by a DC servo for the op and INN at the servo's voltage for .pz and .ac, and takes the
       simulated zero that a rational fit of the .ac confirms (``tests/test_predict.py``). pred_zero/schematic is
       met at tt, ss and ff (13.0, 12.9 and 15.9 %, doc/scamp_add.md); the extracted row waits for the layout.
   * - L2
     - Bias start-up never exercised, so a dead bias passed iq
     - high
     - thd and swing power up from 0 V with uic, and the supply bench ramps in 10 us and 1 ms (section 5).
     - Part shown. bias_start ramps VDD from 0 V in 10 us and in 1 ms with uic on scamp_bias, and its record
       fails unless the reference settles within 10 % of its op value (doc/scamp_bias.md, section "Start-up",
       ``tests/test_bias_report.py::test_oscillating_record_at_tt_fails``). It found the first start-up latching
       dead on the slow ramp and the loop through NA oscillating at about 6 MHz; the start-up was redrawn and NA
       got a MIM capacitor, and every corner and crossing now settles. The supply bench ramps the whole scamp
       the same way and prints no iq_ua unless both ramps start (second review, case 1): it is met on the
       schematic at every corner and crossing (doc/scamp.md), and the fault supply_no_startup of
       signoff/scamp.toml (scamp_bias without its start-up kick) is caught by the faults check. thd and swing
       are not built yet (step 9).
   * - L3
     - A wide pending row hid a met row that regressed
     - high
     - signoff/pending lists only narrow rows for what still fails. The locked list bounds it and narrows at each
       review (section 8).
     - Shown. signoff/pending holds only narrow rows (scamp:spec:ROW, preamp:spec:ROW and brief: rows), and
       ``signoff run signoff/scamp.toml`` in .ci/run passes drc, lvs and pex of scamp_rnet with no pending row
       over them, so a regression there fails CI.
   * - L4
     - Two planted faults could pass (wrapped phase, schematic-only patch)
     - high
     - Unwrapped phase at the last 0 dB crossing, negative when unstable, tested on a hand-built three-pole loop.
       Device faults patch the sizes file and rebuild both views (sections 5 and 6).
     - Part shown. The schematic of scamp_rnet takes its unit length from design/scamp_rnet.sizes.json and the
       netlist check holds its counts to that file
       (``tests/test_netlist_check.py::test_real_netlist_passes``,
       ``tests/test_netlist_check.py::test_sizes_fault_fails``). The layout places and wires what the file lists
       (``tests/test_layout_views.py::test_layout_follows_the_orders``). A fault patched into the sizes file
       therefore reaches both views or fails the netlist check. For scamp_bias a copy of the schematic is netlisted
       again from an edited copy of its sizes file, and the wider device shows in the netlist
       (``tests/test_bias_netlist.py::test_schematic_follows_sizes_file``). The loop bench takes each margin from
       the unwrapped phase at the last 0 dB crossing (lizampsizer/bench/loop_post.py): a three-pole loop of
       controlled sources reads -25.1 deg against -25.15 deg by hand
       (``tests/test_loop_post.py``), and the fault miller_cap_removed (CM1 and CM2 taken out of the sizes file
       and the schematic) reads the MainAmp loop at -43.6 to -47.9 deg over the corners and is caught on
       phase_margin/schematic. The layout faults wait for the layouts (step 11, brief:fault-* rows).
   * - L5
     - Rs threshold could not come from a Tian margin
     - high
     - As O3.
     - As O3.
   * - B1
     - Quiescent current over 400 uA at ff
     - high
     - tt budget 240 uA and worst corner 360 uA, with iq printed at every corner by the tool (section 2). The
       Revision chose a VGS/R reference for scamp_bias.
     - Reference chosen and shown on scamp_bias alone. ngspice 45 applies no tc1 to the res_xhigh_po body
       (doc/scamp_rnet.md, section "Temperature"), so `lizampsizer size bias` predicts the total at every corner
       as simulated and with the kit's tc applied by hand. Its worst is 294.3 uA for VGS/R (ff, hand tc)
       against 704.9 uA for a constant-gm reference of the same current, so VGS/R with 3 resistor units is
       drawn (doc/scamp_bias.md, section "Choice of reference", ``tests/test_bias_sizing.py::test_vgs_r_beats_constant_gm``).
       bias_op with replica loads gives 294.6 uA at fs at the corners and 357.9 uA at the crossing ss_res_low,
       and bias_tc (the hand tc simulated) 304.8 uA at most, under the 360 uA hold
       (``tests/test_bias_report.py::test_bias_op_at_tt``). The iq row itself waits for the supply bench of the
       whole scamp (step 6, row scamp:spec:iq).
   * - B2
     - Outer-loop margin spent before the AddAmp's second pole
     - medium
     - GBW_A 250 kHz, the second pole at 8 GBW_A or more, the X pole at 10 times the crossover or more, and a
       60 deg target (section 2).
     - Shown on the schematic. The AddAmp's second pole sits at 8.07 GBW_A or more over the corners (doc/scamp_add_benches.md),
       and the loop bench gives the system loop 66.3 deg or more over the corners and crossings, with its
       crossover at 89.9 to 425 kHz (doc/scamp.md). The MainAmp loop keeps 46.1 deg at the crossing ss_res_low,
       under the plan's 55 deg target. The extracted row waits for the layouts (scamp:spec:phase_margin).
   * - B3
     - Swing margin assumed a gate drive the class-AB stage cannot give
     - medium
     - Output devices sized with the gate 2 Vdsat + 0.1 V from the rail and the extracted wiring, keeping the
       30 % margin (section 2). R1 moves the sizing point to ss, 85 C, 3.0 V.
     - Sizing shown. `lizampsizer size main` takes each gate limit from the Vdsat of the fold devices that pull
       it (``tests/test_main_sizing.py::test_drive_corner_is_the_hot_slow_crossing``) and stands in 10 % more
       width for the wiring until the layout is extracted. The swing row itself waits for the swing bench (step
       9, row scamp:spec:swing).
   * - B4
     - THD budget left out the AddAmp's n/p handover
     - medium
     - Handover step budgeted at 3 sigma, thd on the 40 offset seeds as an own report, and a miss listed if area
       cannot reach it (section 2). R5 revises the budget.
     - Coefficient part shown. The bench gmid_mismatch fits A_VT and A_beta of both devices to the kit's
       mismatch models at tt (doc/devices.md). ``tests/test_mismatch.py::test_a_vt_against_model_file`` holds
       A_VT to the model file's coefficient, and ``tests/test_mismatch.py::test_pelgrom_against_pairs`` holds the
       sigma of a pair at W/L = 10/2 um to a direct run of 100 pairs on another seed. Not built yet: the thd run
       on the 40 offset seeds at tt (step 6, brief:handover). Since the fold was redrawn with degenerated sources
       (issue 17), the sizing of scamp_add prints the step term by term, with the top mirror's share counted once per
       region (``tests/test_add_sizing.py::test_step_counts_the_top_mirror_once_per_region``), and its greatest
       sigma over the corners (2.43 mV at 3 sigma, -65.2 dB) beside the area that the budget needs
       (doc/scamp_add.md, brief:handover). `make add-offset` runs scamp_add alone over 40 mismatch samples at
       tt and measures a step of 0.77 mV at 1 sigma against the tool's 0.79 mV, and
       ``tests/test_add_offset.py::test_committed_record_agrees_with_the_sizer`` holds the two within 20 %.
   * - B5
     - CI time undercounted
     - medium
     - 100 CPU-minutes for the whole of .ci/run with a share for each bench, the swing short form in one
       process, and the CPU time of each step printed by ``make`` (section 8).
     - The CPU-time table of README.md, section "CI time" (each part of .ci/run with its budget in CPU-minutes
       and its CPU time measured in the last clean-clone run), and the cpu-time line that ``make`` prints for
       each step.

Second review
-------------

Cases filed against the plan and the specification, found by reading without simulation. Each is carried as a rule
in the description of the part it concerns and as the reason on its row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 31 31

   * - Case
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 1
     - A start-up that stays dead on the 1 ms ramp passes iq, whose only bound is a maximum
     - high
     - The supply bench prints no iq_ua unless, after each ramp, the current is at least half its sized value and
       OUT follows INP (benches/README.md).
     - Shown on the schematic. benches/supply.sp ramps VDD, REF and INP from 0 V in 10 us and in 1 ms (uic), and
       its post (lizampsizer/bench/supply_post.py) prints iq_ua only when, after each ramp, the current is at least
       half the sized value and OUT follows a 10 mV step at INP by 0.9 to 1.1 (``tests/test_supply_post.py``).
       The fault supply_no_startup is caught, by the follow check: with the bias dead scamp draws 2.86 mA at tt
       and OUT stays at 1.56 V, so the half-current test alone would not have caught it.
   * - 2
     - The over-current shutdown has no access to the output gates, which scamp_main buries
     - medium
     - scamp_main and scamp get output-gate sense pins and a shutdown input with gate turn-off devices before
       scamp_main is drawn. They are tied inactive in the present benches with the sense load in place.
     - Shown. scamp_main has the ports SD, ISP and ISN, the sense replicas MSP and MSN and the shutdown devices
       MSGP, MSGN, MSAP and MSAN (doc/scamp_main.md, ``tests/test_main_netlist.py``). Every bench of scamp_main
       ties SD to VSS and returns ISP and ISN to OUT through 10 kOhm. The shutdown itself is brief:ocp.
   * - 3
     - Preamp output resistance neither budgeted nor measured (1 kOhm against a 60 Ohm threshold)
     - medium
     - The preamp's output resistance is held below (R1+R2)/(A_A0 - 1) at the highest AddAmp gain over corners,
       measured in an own bench, and preamp plus scamp run through a clipping burst (benches/README.md).
     - Not built yet. Step 7 carries the threshold (brief:bench-rs-sweep) and step 10 the preamp's bench (rows
       preamp:spec:gain and preamp:spec:residual_offset).
   * - 4
     - Benches on scamp_main alone hide the 1.5 times bias rise at ff, 85 C (about 1.7 dB of gain)
     - high
     - The mainamp, loop and predict benches feed scamp_main from the scamp_bias netlist at the same corner,
       supply and temperature (benches/README.md).
     - Part shown. mainamp, main_op, main_drive and main_pz instantiate the scamp_bias netlist beside
       scamp_main at the same corner (doc/scamp_main.md); main_pz holds the bias lines at their op voltages only
       for its pz run. The loop bench feeds its MainAmp loop from its own scamp_bias (benches/loop.sp). Not
       built yet: the predict bench of the MainAmp (step 8).

Revision
--------

The cases of "Design review of the plan", its "Revision". Sections in the fix column are those of
"lizampsizer: architecture".

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 31 31

   * - Case
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R1
     - Output devices sized at the wrong temperature (about 2.35 Vpp at ss, 85 C, 3.0 V)
     - high
     - Output devices sized at ss, 85 C, 3.0 V with the gate limit taken there, and that point added to the
       crossings (sections 2 and 5).
     - Shown on the schematic. `lizampsizer size main` sizes MOP and MON from the gm/ID table of the crossing
       ss_hot_3v0 (built through ``signoff sim signoff/scamp_crossings.toml gmid``) with the gate limits taken
       there (``tests/test_main_sizing.py::test_drive_hold_just_under_fails_just_over_passes``). main_drive gives
       2.15 mA sourced at VDD - 0.2 V and 2.64 mA sunk at 0.2 V at ss_hot_3v0, the least of every corner and
       crossing, against 1.69 mA (doc/scamp_main.md, `make main-crossings`). The extracted wiring is not in yet.
   * - R2
     - MainAmp gain budget credited 3 dB to the output stage, which gives 0.5 to 1.8 dB
     - high
     - The tool computes the output stage's gain per corner from the lookups, and the summing node makes up the
       rest with 0.5 dB to spare (section 2).
     - Shown on the schematic. The tool computes the output stage's gain per corner, with GN following GP by
       gm(MAP)/(gm + gmbs)(MAN): 5.6 to 6.9 dB predicted, 5.0 to 6.2 dB simulated, and the summing node makes up
       the rest (doc/scamp_main.md, ``tests/test_main_report.py::test_summing_node_and_output_stage_gains_against_the_prediction``).
   * - R3
     - Replica sense devices read gate drive, not current
     - medium
     - ISP and ISN return to OUT through the sense resistors of the ocp, so each replica's drain follows OUT. The
       benches do the same (section 1).
     - Shown. main_drive returns ISP and ISN to OUT through 10 kOhm. At tt the replica carries 0.0039 of a
       legitimate 1.3 mA source current (5.1 uA) and 0.0088 of the 16.3 mA of a short to VSS (144 uA), a
       separation of 28 (doc/scamp_main.md). The trip level belongs to the ocp (brief:ocp).
   * - R4
     - CI budget left out benches and builds (120 to 125 CPU-minutes)
     - medium
     - Every part budgeted within 100 CPU-minutes, both ramps in one process a corner, lookups only as fine as
       needed, and the two sign-offs side by side (section 8).
     - The CPU-time table of README.md, section "CI time" (each part of .ci/run with its budget in CPU-minutes
       and its CPU time measured in the last clean-clone run), and the cpu-time line that ``make`` prints for
       each step.
   * - R5
     - Handover THD budget 2 to 3 dB optimistic
     - medium
     - Current switch referenced to REF so the handover sits at mid-rail. The AddAmp is sized within a quarter of
       the area stretch (about 0.75 mV at 3 sigma, -75 dB), the miss is listed, and a handover-free input is the
       study that follows (section 2).
     - Switch part shown. MSW of scamp_add has its gate on REF, and the common-mode sweep add_cm puts the
       handover 28 to 46 mV above REF with the total gm within 8.1 % from 0.2 V to VDD - 0.2 V at the five
       corners and the five crossings (doc/scamp_add_benches.md, `make add-crossings`, after the fold was
       redrawn in issue 17). The step itself misses its budget (brief:handover).

Cases filed as issues
---------------------

Cases found in the project's own work and filed as issues, numbered by their issue.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 31 31

   * - Case
     - Finding
     - Severity
     - Fix
     - Covered by
   * - I28
     - thd_1k fails on the assembled scamp at ss and the crossing ss_res_low
     - high
     - None yet; the cause stands on scamp:spec:thd_1k in signoff/pending
     - Not built yet: benches/thd.sp (step 9). Listed as scamp:spec:thd_1k
