# Benches

The specification's benches, one plain ngspice deck each (deck names BENCH.FIGURE are fixed by the lock). Of these,
mainamp.sp, loop.sp and supply.sp are written; each row that a missing bench feeds stands in signoff/pending.
This page holds the rules each bench must keep, from the plan (section 5) and from its reviews (doc/design_review.rst). The own benches of the
cells (rnet_dc, bias_op, bias_start, add_cm, add_ol, main_op, main_drive, main_pz and the command benches) are
listed in signoff/scamp.toml and reported in doc/.

| bench | figure | rules it must keep |
|---|---|---|
| thd | thd_db | VDD ramped from 0 V with uic and no .op, so a dead start-up fails; 1 kHz, 2.4 Vpp at OUT; coherent record, numpy FFT, harmonics 2 to 10 |
| swing | vpp_thd60 | fixed list 2.4, 2.6, 2.7, 2.8, 2.9 Vpp in one ngspice process, one record a level; post script interpolates in dB between the last pass and the first fail |
| supply | iq_ua | VDD ramped from 0 in 10 us and in 1 ms (uic). After each ramp the supply current must be at least half its sized value and OUT must follow INP; otherwise the bench fails and prints no iq_ua (second review, case 1) |
| mainamp | dc_gain_db | scamp_main open loop into 1 kOhm parallel 300 pF, DC servo through a large L/C; scamp_main fed from the scamp_bias netlist at the same corner, supply and temperature, never from ideal currents (second review, case 4) |
| loop | pm_deg, main_cl_gain | Tian probe at INN and in the MainAmp loop; margin from the unwrapped phase at the last 0 dB crossing, negative when unstable; scamp_main fed from scamp_bias as above; the op is kept only when both bias cells draw current and both followers sit at mid-rail, because the reference's dead state and roots of the kit's res_xhigh_po at hundreds of volts are DC solutions too, and otherwise comes from a transient whose sources ramp from 0 |
| offset | vos_mv | op over 40 fixed-seed mismatch samples |
| psrr | psrr_1k_db | ac from VDD ripple to OUT |
| noise | vn_uvrms | .noise at OUT, 20 Hz to 20 kHz |
| predict | zero_err_pct, pole_err_pct, gain_err_pct | `lizampsizer predict` on the extracted cells, .pz and .ac; scamp_main fed from scamp_bias as above |
| preamp gain, offset | gain_db, vos_uv | preamp into scamp's input; the preamp's output resistance is measured in an own bench and held below (R1+R2)/(A_A0 - 1) at the highest AddAmp gain over corners, and preamp plus scamp run through a clipping burst (second review, case 3) |
