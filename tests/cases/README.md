# Test inputs

| file | what | made by |
|---|---|---|
| rnet_r1_5_r2_7.sizes.json, rnet_r1_7_r2_5.sizes.json and their .spice | scamp_rnet with unequal unit counts, in both orders | written for the tests |
| paper_fig1_pz.sp, paper_fig1_two_pole_pz.sp | Fig. 1 of the paper with ideal one-pole and two-pole AddAmps, .pz from INP to X | written for the tests |
| paper_closed.sp, paper_broken.sp | Fig. 2 with ideal one-pole amplifiers, the loop closed at INN and broken there | written for the tests |
| gmid/tt.npz | the tt gm/ID table cut to L = 1 and 2 um, VSB = 0 and 0.5 V, VDS = 0.5, 1.5 and 2.5 V, in float32 | `python3 -m lizampsizer lookup fixture` from build/gmid/tt.npz; the command is also in the table's meta |
| gmid/tt_units.npz | the tt table of the unit devices (nfet 1.55 um, pfet 4.07 um wide) cut to L = 2 and 4 um, VSB = 0 and 0.5 V, VDS = 0.2, 0.3, 0.4, 0.5, 1.6 and 1.7 V, in float32 | `python3 -m lizampsizer.gmid unit-fixture` from build/gmid/tt_units.npz; the command is also in the table's meta |
| mismatch_sky130A.json | mismatch coefficients in the format of build/gmid/mismatch.json, with the A_vt of the kit's model file (11.6 and 17.0 mV um), made-up A_beta (0.5 and 2.0 % um) and the sigmas at 10/2 that follow from them | written for the tests |
| bias_op_tt.txt | run.log of bias_op at tt, the add current outputs on their loads | `signoff sim signoff/scamp.toml bias_op --corner tt --schematic -j 1 --out build/bias_report/scamp/tt-bias_op` on build/netlist/scamp_bias.spice, run by `make bias-crossings` |
| bias_tc_tt.txt | command.log of bias_tc at tt | the same command with bias_tc |
| bias_start_tt.txt | run.log of bias_start at tt (the start-up record does not settle) | `signoff sim signoff/scamp.toml bias_start --corner tt --schematic -j 1 --out build/bias_report/scamp/tt-bias_start` on build/netlist/scamp_bias.spice |
| bias_start_settled.txt | a settled start-up record: ngspice's log of bias_start's tt deck (run.sp of the run above) with 1 pF added from xdut.na to 0 | `ngspice -b run.sp` on that copy |
| cmiller_unequal.spice | an extracted netlist of scamp_cmiller in the form that the sign-off's extraction writes, with unequal C1 (3 units of 11.03 x 11.03 um) and C2 (6.85 x 9.85 um, once and with m=2), a continued card, dummies and wiring capacitors | written for the tests |
| predict_pz_tt.txt, predict_ac_tt.txt | the pz and ac results of the predict bench's held run at tt, R2 = R1 | `signoff sim signoff/scamp.toml predict --corner tt --schematic -j 1 --out build/predict_try/tt` on the scratch AddAmp netlist of that day |
| predict_pz_aborted.txt, predict_pz_gave_up.txt | ngspice logs of a pz that was aborted and of one that gave up (iteration limit) | the same runs |
| predict_pz_garbled.txt | a zero line that ngspice printed with a note written into it | the same runs |
| predict_pz_missing.txt, predict_pz_none.txt | a zero without its conjugate, and a pz result with no zeros | written for the tests |
| predict_add.sizes.json | a scamp_add sizes file with made-up model numbers per corner | written for the tests |
| main_sizes.json | a scamp_main sizes file with made-up predictions per corner, for the report's tests | written for the tests |
| add_offset_small.csv, add_offset_missing_figure.csv, add_offset_garbled.csv, add_offset_missing_sample.csv | a made-up 4-sample offset record of scamp_add, and the same with an empty step, a step written "3 mV" and sample 3 removed | written for the tests |
| loop_tt_voltage.txt, loop_tt_current.txt, loop_tt_closed.txt | the three tables of the loop bench at tt: the Tian probes under voltage and current injection, and the closed driver driven at INP | `signoff sim signoff/scamp.toml loop --corner tt --schematic --out /tmp/w18/runs/loop_tt` on an interim hand netlist of scamp with the four cells wired as xschem/scamp.sch, before scamp_main had its input clamps |
| loop_two_pole.sp, loop_two_pole_amp.sp, loop_two_pole_open.sp, loop_three_pole.sp | loops of controlled sources broken by the loop bench's probes: a two-pole amplifier with an output resistance into a load, a three-pole loop of gain 4, the same amplifier opened at its input, and an unstable three-pole loop of gain 20 | written for the tests |
| supply_tt.txt | run.log of the supply bench at tt | `signoff sim signoff/scamp.toml supply --corner tt --schematic -j 1` on the xschem netlist of scamp |
| supply_no_startup_tt.txt | run.log of the supply bench at tt with tests/faults/supply_no_startup.patch applied: the bias stays dead and OUT does not follow | the same command in a copy of the project with the patch applied and build/netlist/scamp_bias.spice made again |
| loop_first_op_refused.patch, loop_no_op_kept.patch | deliberate test bugs in a copy of benches/loop.sp: the first op refused whatever it is, and a supply current of over 1 A asked for, so that no op is kept | written for the tests |
| scamp_report_add.sizes.json, scamp_report_main.sizes.json, scamp_report_rnet.sizes.json | made-up sizes files of a two-pole case with R2 = 2 R1 and R3 = 2 R4 | written for the tests |
| scamp_report_loop_tt_post.txt, scamp_report_supply_tt_run.txt, scamp_report_supply_tt_post.txt, scamp_report_tt_stdout.txt | post.log and run.log files of a loop and a supply run at tt, and what signoff printed | `signoff sim signoff/scamp.toml loop supply --corner tt --schematic -j 2 --out /tmp/w18/runs/rep_tt` |
| scamp_report_supply_nostart_run.txt, scamp_report_supply_nostart_post.txt, scamp_report_nostart_stdout.txt | the same for a supply run at tt in which scamp_bias does not start | `signoff sim signoff/scamp.toml supply --corner tt --schematic` on a copy of the project with tests/faults/supply_no_startup.patch applied |
