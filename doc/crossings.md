# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, with vref_core and vref_ota simulated from their extracted layouts and the other blocks from their schematics, by `make crossings` (tools/crossings.tcl) on 2026-12-26. Every case has its own MOS corner, passive corner (res, cap and hbt together), supply and temperature. The benches run as in sign-off: loop, wake and current at codes 0 and 31, start-up at both temperature ends, both ramps and codes 0 and 31. The wakes after an idle (0.2, 2 and 20 us), after a 200 ns pd glitch 1 and 3 us into a wake and after a pd pulse (10, 50 and 200 ns), and the 1 us supply ramps between 1.08 and 1.32 V, run at codes 0 and 31 as well. The trim case reads VREF at code 16 and 27 C, takes the code from the committed trim table, and compares the trimmed VREF with the case's own target, the VREF at 27 C that puts the inflection at 30 C for that case's corners and supply.

Rows that the specification bounds are listed under each case as signoff judged them against the specification's limits.

## ff_bcs_hot_low

ff MOS, bcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 62.581, dc_gain_db = 60.996, ugf_hz = 3.2556e+05 |
| loop | trim_code=31 | pm_deg = 68.947, dc_gain_db = 61.036, ugf_hz = 2.8663e+05 |
| wake | trim_code=0 | t_wake_us = 5.2707, overshoot_pct = 0.12207, drive_v = 0.0044468, vref_v = 0.4681 |
| wake | trim_code=31 | t_wake_us = 5.4457, overshoot_pct = 0.030319, drive_v = 0.0044469, vref_v = 0.55442 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.2768, overshoot_pct = 0.12212, vref_v = 0.4681 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.4402, overshoot_pct = 0.030315, vref_v = 0.55442 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.2712, overshoot_pct = 0.12209, vref_v = 0.4681 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.4407, overshoot_pct = 0.03032, vref_v = 0.55442 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.2708, overshoot_pct = 0.12209, vref_v = 0.4681 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.4432, overshoot_pct = 0.030322, vref_v = 0.55442 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.2673, overshoot_pct = 0.1221, vref_v = 0.4681 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.4386, overshoot_pct = 0.030319, vref_v = 0.55442 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.2746, overshoot_pct = 0.12212, vref_v = 0.4681 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.4399, overshoot_pct = 0.030319, vref_v = 0.55442 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.3183, overshoot_pct = 0.12211, vref_v = 0.4681 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.4925, overshoot_pct = 0.030295, vref_v = 0.55442 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.2804, overshoot_pct = 0.12209, vref_v = 0.4681 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.4493, overshoot_pct = 0.030291, vref_v = 0.55442 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.2768, overshoot_pct = 0.12212, vref_v = 0.4681 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.4402, overshoot_pct = 0.030315, vref_v = 0.55442 |
| supply_step | trim_code=0 | excursion_pct = 3.9112 |
| supply_step | trim_code=31 | excursion_pct = 4.0677 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00012438, error_pct = 3.6165e-05, vref_v = 0.48156..0.48156 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | run failed: the post of bench startup exited with 1: check_op: operating point 6.55898e-17 V at code 31, -20.0 C and 1.08 V is 100.00 % from the trim table's 0.55455 V for corner ff_bcs_hot_low, outside the 4.85 % window; see build/crossings/ff_bcs_hot_low/spec/startup/ff_bcs_hot_low_ramp_1e-06_temp_-20_trim_code_31/post.log |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0044468, error_pct = 0.021871, vref_v = 0.4681..0.4681 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0044469, error_pct = 0.054519, vref_v = 0.55442..0.55442 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00012438, error_pct = 3.6165e-05, vref_v = 0.48156..0.48156 |
| startup | ramp=0.001 temp=-20 trim_code=31 | run failed: the post of bench startup exited with 1: check_op: operating point 6.55898e-17 V at code 31, -20.0 C and 1.08 V is 100.00 % from the trim table's 0.55455 V for corner ff_bcs_hot_low, outside the 4.85 % window; see build/crossings/ff_bcs_hot_low/spec/startup/ff_bcs_hot_low_ramp_0.001_temp_-20_trim_code_31/post.log |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0044468, error_pct = 0.021871, vref_v = 0.4681..0.4681 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0044469, error_pct = 0.054519, vref_v = 0.55442..0.55442 |
| current | trim_code=0 | idd_ua = 8.5226, ipd_na = 55.249 |
| current | trim_code=31 | idd_ua = 9.298, ipd_na = 76.273 |
| trim | temp=27 | error_pct = 0.20763, vref_mid_v = 0.51356, code = 24, vref_v = 0.53427, tc_ppm = 63.202, t_inflect_c = 38.322 |
| trim | against own target | own target = 0.52867 V, error = 1.060 % |

- vref_trim_typical, met on the schematic: 0.2076278 % (at least -1, at most 1) at ff_bcs_hot_low temp=27
- vref_trim, met on the schematic: 0.2076278 % (at least -1, at most 1) at ff_bcs_hot_low temp=27
- tc, met on the schematic: 63.20156 ppm/C (at most 150) at ff_bcs_hot_low temp=27
- tc_stretch, missed on the schematic: 63.20156 ppm/C (at most 60) at ff_bcs_hot_low temp=27
- inflection, met on the schematic: 38.3219 C (at least 20, at most 40) at ff_bcs_hot_low temp=27
- wake, met on the schematic: 5.445671 us (at most 10) at ff_bcs_hot_low trim_code=31; 2 values from 5.2707 to 5.4457
- wake_stretch, missed on the schematic: 5.445671 us (at most 3) at ff_bcs_hot_low trim_code=31; 2 values from 5.2707 to 5.4457, 2 outside
- startup, not measured: 2 of 8 runs gave no value: at ff_bcs_hot_low ramp=1e-06 temp=-20 trim_code=31, the post of bench startup exited with 1: check_op: operating point 6.55898e-17 V at code 31, -20.0 C and 1.08 V is 100.00 % from the trim table's 0.55455 V for corner ff_bcs_hot_low, outside the 4.85 % window; see build/crossings/ff_bcs_hot_low/spec/startup/ff_bcs_hot_low_ramp_1e-06_temp_-20_trim_code_31/post.log
- phase_margin, met on the schematic: 62.5811 deg (at least 50) at ff_bcs_hot_low trim_code=0; 2 values from 62.581 to 68.947
- idd_active, met on the schematic: 9.298 uA (at most 12) at ff_bcs_hot_low trim_code=31; 2 values from 8.5226 to 9.298
- idd_powerdown, met on the schematic: 76.2727 nA (at most 100) at ff_bcs_hot_low trim_code=31; 2 values from 55.249 to 76.273
- loop_gain, met on the schematic: 60.99634 dB (at least 60) at ff_bcs_hot_low trim_code=0; 2 values from 60.996 to 61.036
- wake_overshoot, met on the schematic: 0.1220738 % (at most 5) at ff_bcs_hot_low trim_code=0; 2 values from 0.030319 to 0.12207
- wake_idle, met on the schematic: 5.443248 us (at most 10) at ff_bcs_hot_low idle=2e-05 trim_code=31; 6 values from 5.2708 to 5.4432
- wake_idle_overshoot, met on the schematic: 0.122121 % (at most 5) at ff_bcs_hot_low idle=2e-07 trim_code=0; 6 values from 0.030315 to 0.12212
- wake_glitch, met on the schematic: 5.439882 us (at most 10) at ff_bcs_hot_low glitch_at=3e-06 trim_code=31; 4 values from 5.2673 to 5.4399
- wake_glitch_overshoot, met on the schematic: 0.1221175 % (at most 5) at ff_bcs_hot_low glitch_at=3e-06 trim_code=0; 4 values from 0.030319 to 0.12212
- wake_pulse, met on the schematic: 5.492503 us (at most 10) at ff_bcs_hot_low pulse=1e-08 trim_code=31; 6 values from 5.2768 to 5.4925
- wake_pulse_overshoot, met on the schematic: 0.122121 % (at most 5) at ff_bcs_hot_low pulse=2e-07 trim_code=0; 6 values from 0.030291 to 0.12212
- supply_step, met on the schematic: 4.06766 % (at most 5) at ff_bcs_hot_low trim_code=31; 2 values from 3.9112 to 4.0677
- startup_released, not measured: 2 of 8 runs gave no value: at ff_bcs_hot_low ramp=1e-06 temp=-20 trim_code=31, the post of bench startup exited with 1: check_op: operating point 6.55898e-17 V at code 31, -20.0 C and 1.08 V is 100.00 % from the trim table's 0.55455 V for corner ff_bcs_hot_low, outside the 4.85 % window; see build/crossings/ff_bcs_hot_low/spec/startup/ff_bcs_hot_low_ramp_1e-06_temp_-20_trim_code_31/post.log

## ss_bcs_cold_low

ss MOS, bcs passives, 1.08 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 59.316, dc_gain_db = 64.741, ugf_hz = 3.6997e+05 |
| loop | trim_code=31 | pm_deg = 66.739, dc_gain_db = 64.185, ugf_hz = 3.2241e+05 |
| wake | trim_code=0 | t_wake_us = 4.1428, overshoot_pct = 1.0335, drive_v = 1.3684e-05, vref_v = 0.56865 |
| wake | trim_code=31 | t_wake_us = 3.913, overshoot_pct = 0.23687, drive_v = 1.3684e-05, vref_v = 0.63095 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 3.6053, overshoot_pct = 0.84322, vref_v = 0.56865 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 3.8613, overshoot_pct = 0.17514, vref_v = 0.63095 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 3.6185, overshoot_pct = 0.86523, vref_v = 0.56865 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 3.881, overshoot_pct = 0.1816, vref_v = 0.63095 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 3.6276, overshoot_pct = 0.90016, vref_v = 0.56865 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 3.883, overshoot_pct = 0.2036, vref_v = 0.63095 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 4.1397, overshoot_pct = 1.0394, vref_v = 0.56865 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 3.9052, overshoot_pct = 0.24185, vref_v = 0.63095 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 3.6113, overshoot_pct = 0.89355, vref_v = 0.56865 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 3.8718, overshoot_pct = 0.18729, vref_v = 0.63095 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 3.7001, overshoot_pct = 0.83017, vref_v = 0.56865 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 3.9542, overshoot_pct = 0.16808, vref_v = 0.63095 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 3.6468, overshoot_pct = 0.84347, vref_v = 0.56865 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 3.9071, overshoot_pct = 0.1694, vref_v = 0.63095 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 3.6053, overshoot_pct = 0.84322, vref_v = 0.56865 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 3.8613, overshoot_pct = 0.17514, vref_v = 0.63095 |
| supply_step | trim_code=0 | excursion_pct = 1.7847 |
| supply_step | trim_code=31 | excursion_pct = 2.2921 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 1.3679e-05, error_pct = 1.8725e-05, vref_v = 0.56865..0.56865 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 1.3678e-05, error_pct = 5.6633e-06, vref_v = 0.63095..0.63095 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0001515, error_pct = 0.00064864, vref_v = 0.56351..0.56351 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0001515, error_pct = 0.0041202, vref_v = 0.64458 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 1.3683e-05, error_pct = 1.8725e-05, vref_v = 0.56865..0.56865 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 1.3682e-05, error_pct = 5.6633e-06, vref_v = 0.63095..0.63095 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00015151, error_pct = 0.00064864, vref_v = 0.56351..0.56351 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0001515, error_pct = 0.0041202, vref_v = 0.64458 |
| current | trim_code=0 | idd_ua = 6.5906, ipd_na = 0.58006 |
| current | trim_code=31 | idd_ua = 7.1402, ipd_na = 0.55301 |
| trim | temp=27 | error_pct = -0.094237, vref_mid_v = 0.60074, code = 10, vref_v = 0.58744, tc_ppm = 26.323, t_inflect_c = 33.002 |
| trim | against own target | own target = 0.58665 V, error = 0.134 % |

- vref_trim_typical, met on the schematic: -0.09423708 % (at least -1, at most 1) at ss_bcs_cold_low temp=27
- vref_trim, met on the schematic: -0.09423708 % (at least -1, at most 1) at ss_bcs_cold_low temp=27
- tc, met on the schematic: 26.32262 ppm/C (at most 150) at ss_bcs_cold_low temp=27
- tc_stretch, met on the schematic: 26.32262 ppm/C (at most 60) at ss_bcs_cold_low temp=27
- inflection, met on the schematic: 33.00206 C (at least 20, at most 40) at ss_bcs_cold_low temp=27
- wake, met on the schematic: 4.142822 us (at most 10) at ss_bcs_cold_low trim_code=0; 2 values from 3.913 to 4.1428
- wake_stretch, missed on the schematic: 4.142822 us (at most 3) at ss_bcs_cold_low trim_code=0; 2 values from 3.913 to 4.1428, 2 outside
- startup, met on the schematic: 0.00412025 % (at most 1) at ss_bcs_cold_low ramp=1e-06 temp=85 trim_code=31; 8 values from 5.6633e-06 to 0.0041202
- phase_margin, met on the schematic: 59.3159 deg (at least 50) at ss_bcs_cold_low trim_code=0; 2 values from 59.316 to 66.739
- idd_active, met on the schematic: 7.14018 uA (at most 12) at ss_bcs_cold_low trim_code=31; 2 values from 6.5906 to 7.1402
- idd_powerdown, met on the schematic: 0.580056 nA (at most 100) at ss_bcs_cold_low trim_code=0; 2 values from 0.55301 to 0.58006
- loop_gain, met on the schematic: 64.1854 dB (at least 60) at ss_bcs_cold_low trim_code=31; 2 values from 64.185 to 64.741
- wake_overshoot, met on the schematic: 1.033476 % (at most 5) at ss_bcs_cold_low trim_code=0; 2 values from 0.23687 to 1.0335
- wake_idle, met on the schematic: 3.883033 us (at most 10) at ss_bcs_cold_low idle=2e-05 trim_code=31; 6 values from 3.6053 to 3.883
- wake_idle_overshoot, met on the schematic: 0.9001588 % (at most 5) at ss_bcs_cold_low idle=2e-05 trim_code=0; 6 values from 0.17514 to 0.90016
- wake_glitch, met on the schematic: 4.139726 us (at most 10) at ss_bcs_cold_low glitch_at=1e-06 trim_code=0; 4 values from 3.6113 to 4.1397
- wake_glitch_overshoot, met on the schematic: 1.039361 % (at most 5) at ss_bcs_cold_low glitch_at=1e-06 trim_code=0; 4 values from 0.18729 to 1.0394
- wake_pulse, met on the schematic: 3.954246 us (at most 10) at ss_bcs_cold_low pulse=1e-08 trim_code=31; 6 values from 3.6053 to 3.9542
- wake_pulse_overshoot, met on the schematic: 0.8434701 % (at most 5) at ss_bcs_cold_low pulse=5e-08 trim_code=0; 6 values from 0.16808 to 0.84347
- supply_step, met on the schematic: 2.29213 % (at most 5) at ss_bcs_cold_low trim_code=31; 2 values from 1.7847 to 2.2921
- startup_released, met on the schematic: 0.000151508 V (at most 0.1) at ss_bcs_cold_low ramp=0.001 temp=85 trim_code=0; 8 values from 1.3678e-05 to 0.00015151

## ss_bcs_cold_high

ss MOS, bcs passives, 1.32 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 50.597, dc_gain_db = 68.785, ugf_hz = 4.9753e+05 |
| loop | trim_code=31 | pm_deg = 59.857, dc_gain_db = 68.204, ugf_hz = 4.3772e+05 |
| wake | trim_code=0 | t_wake_us = 3.7149, overshoot_pct = 0.52618, drive_v = 2.6702e-05, vref_v = 0.56866 |
| wake | trim_code=31 | t_wake_us = 3.8963, overshoot_pct = 0.23997, drive_v = 2.6699e-05, vref_v = 0.63131 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 3.7272, overshoot_pct = 0.50402, vref_v = 0.56866 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 3.8901, overshoot_pct = 0.24353, vref_v = 0.63131 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 3.7441, overshoot_pct = 0.50123, vref_v = 0.56866 |
| wake_idle | idle=2e-06 trim_code=31 | run failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.00449e-06, timestep = 2.5e-20: trouble with node "trim3", tran simulation(s) aborted and 1 more; see build/crossings/ss_bcs_cold_high/spec/wake_idle/ss_bcs_cold_high_idle_2e-06_trim_code_31/run.log |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 3.7291, overshoot_pct = 0.50922, vref_v = 0.56866 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 3.9148, overshoot_pct = 0.24336, vref_v = 0.63131 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 3.7383, overshoot_pct = 0.50991, vref_v = 0.56866 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 3.8922, overshoot_pct = 0.24043, vref_v = 0.63131 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 3.7439, overshoot_pct = 0.50148, vref_v = 0.56866 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 3.9009, overshoot_pct = 0.24358, vref_v = 0.63131 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 3.7785, overshoot_pct = 0.50211, vref_v = 0.56866 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 3.9361, overshoot_pct = 0.2441, vref_v = 0.63131 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 3.7338, overshoot_pct = 0.50327, vref_v = 0.56866 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 3.9015, overshoot_pct = 0.2441, vref_v = 0.63131 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 3.7272, overshoot_pct = 0.50402, vref_v = 0.56866 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 3.8901, overshoot_pct = 0.24353, vref_v = 0.63131 |
| supply_step | trim_code=0 | excursion_pct = 1.7847 |
| supply_step | trim_code=31 | excursion_pct = 2.2921 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 2.6701e-05, error_pct = 2.5826e-05, vref_v = 0.56866..0.56866 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 2.6697e-05, error_pct = 6.5508e-05, vref_v = 0.63131..0.63131 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00017288, error_pct = 2.9714e-05, vref_v = 0.56354..0.56354 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00017287, error_pct = 9.7657e-05, vref_v = 0.6451..0.6451 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 2.6701e-05, error_pct = 2.5826e-05, vref_v = 0.56866..0.56866 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 2.67e-05, error_pct = 6.5508e-05, vref_v = 0.63131..0.63131 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00017288, error_pct = 2.9714e-05, vref_v = 0.56354 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00017287, error_pct = 9.7657e-05, vref_v = 0.6451..0.6451 |
| current | trim_code=0 | idd_ua = 8.3966, ipd_na = 0.97179 |
| current | trim_code=31 | idd_ua = 8.9514, ipd_na = 0.90811 |
| trim | temp=27 | error_pct = -0.088742, vref_mid_v = 0.60075, code = 10, vref_v = 0.58749, tc_ppm = 26.658, t_inflect_c = 33.493 |
| trim | against own target | own target = 0.58656 V, error = 0.159 % |

- vref_trim_typical, met on the schematic: -0.08874177 % (at least -1, at most 1) at ss_bcs_cold_high temp=27
- vref_trim, met on the schematic: -0.08874177 % (at least -1, at most 1) at ss_bcs_cold_high temp=27
- tc, met on the schematic: 26.65832 ppm/C (at most 150) at ss_bcs_cold_high temp=27
- tc_stretch, met on the schematic: 26.65832 ppm/C (at most 60) at ss_bcs_cold_high temp=27
- inflection, met on the schematic: 33.49336 C (at least 20, at most 40) at ss_bcs_cold_high temp=27
- wake, met on the schematic: 3.896294 us (at most 10) at ss_bcs_cold_high trim_code=31; 2 values from 3.7149 to 3.8963
- wake_stretch, missed on the schematic: 3.896294 us (at most 3) at ss_bcs_cold_high trim_code=31; 2 values from 3.7149 to 3.8963, 2 outside
- startup, met on the schematic: 9.76567e-05 % (at most 1) at ss_bcs_cold_high ramp=1e-06 temp=85 trim_code=31; 8 values from 2.5826e-05 to 9.7657e-05
- phase_margin, met on the schematic: 50.5967 deg (at least 50) at ss_bcs_cold_high trim_code=0; 2 values from 50.597 to 59.857
- idd_active, met on the schematic: 8.95137 uA (at most 12) at ss_bcs_cold_high trim_code=31; 2 values from 8.3966 to 8.9514
- idd_powerdown, met on the schematic: 0.971789 nA (at most 100) at ss_bcs_cold_high trim_code=0; 2 values from 0.90811 to 0.97179
- loop_gain, met on the schematic: 68.20409 dB (at least 60) at ss_bcs_cold_high trim_code=31; 2 values from 68.204 to 68.785
- wake_overshoot, met on the schematic: 0.5261797 % (at most 5) at ss_bcs_cold_high trim_code=0; 2 values from 0.23997 to 0.52618
- wake_idle, not measured: 1 of 6 runs gave no value: at ss_bcs_cold_high idle=2e-06 trim_code=31, ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.00449e-06, timestep = 2.5e-20: trouble with node "trim3", tran simulation(s) aborted and 1 more; see build/crossings/ss_bcs_cold_high/spec/wake_idle/ss_bcs_cold_high_idle_2e-06_trim_code_31/run.log
- wake_idle_overshoot, not measured: 1 of 6 runs gave no value: at ss_bcs_cold_high idle=2e-06 trim_code=31, ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.00449e-06, timestep = 2.5e-20: trouble with node "trim3", tran simulation(s) aborted and 1 more; see build/crossings/ss_bcs_cold_high/spec/wake_idle/ss_bcs_cold_high_idle_2e-06_trim_code_31/run.log
- wake_glitch, met on the schematic: 3.900895 us (at most 10) at ss_bcs_cold_high glitch_at=3e-06 trim_code=31; 4 values from 3.7383 to 3.9009
- wake_glitch_overshoot, met on the schematic: 0.5099119 % (at most 5) at ss_bcs_cold_high glitch_at=1e-06 trim_code=0; 4 values from 0.24043 to 0.50991
- wake_pulse, met on the schematic: 3.936081 us (at most 10) at ss_bcs_cold_high pulse=1e-08 trim_code=31; 6 values from 3.7272 to 3.9361
- wake_pulse_overshoot, met on the schematic: 0.5040249 % (at most 5) at ss_bcs_cold_high pulse=2e-07 trim_code=0; 6 values from 0.24353 to 0.50402
- supply_step, met on the schematic: 2.29213 % (at most 5) at ss_bcs_cold_high trim_code=31; 2 values from 1.7847 to 2.2921
- startup_released, met on the schematic: 0.000172881 V (at most 0.1) at ss_bcs_cold_high ramp=0.001 temp=85 trim_code=0; 8 values from 2.6697e-05 to 0.00017288

## ss_bcs_hot_low

ss MOS, bcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 65.344, dc_gain_db = 61.521, ugf_hz = 2.8404e+05 |
| loop | trim_code=31 | pm_deg = 71.24, dc_gain_db = 60.589, ugf_hz = 2.4752e+05 |
| wake | trim_code=0 | t_wake_us = 5.4573, overshoot_pct = 0.0093695, drive_v = 0.0001515, vref_v = 0.56351 |
| wake | trim_code=31 | t_wake_us = 5.6309, overshoot_pct = 0.0088114, drive_v = 0.0001515, vref_v = 0.64458 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.4627, overshoot_pct = 0.0093573, vref_v = 0.56351 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.6265, overshoot_pct = 0.0088167, vref_v = 0.64458 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.4636, overshoot_pct = 0.0093595, vref_v = 0.56351 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.6361, overshoot_pct = 0.0088157, vref_v = 0.64458 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.4634, overshoot_pct = 0.0093609, vref_v = 0.56351 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.6322, overshoot_pct = 0.008814, vref_v = 0.64458 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.4496, overshoot_pct = 0.0093689, vref_v = 0.56351 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.6283, overshoot_pct = 0.0088113, vref_v = 0.64458 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.4606, overshoot_pct = 0.0093588, vref_v = 0.56351 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.6284, overshoot_pct = 0.0088151, vref_v = 0.64458 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.5659, overshoot_pct = 0.0093577, vref_v = 0.56351 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.7466, overshoot_pct = 0.0088171, vref_v = 0.64458 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.5164, overshoot_pct = 0.0093586, vref_v = 0.56351 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.6972, overshoot_pct = 0.0088162, vref_v = 0.64458 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.4627, overshoot_pct = 0.0093573, vref_v = 0.56351 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.6265, overshoot_pct = 0.0088167, vref_v = 0.64458 |
| supply_step | trim_code=0 | excursion_pct = 4.2988 |
| supply_step | trim_code=31 | excursion_pct = 4.4448 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 1.3679e-05, error_pct = 1.8725e-05, vref_v = 0.56865..0.56865 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 1.3678e-05, error_pct = 5.6633e-06, vref_v = 0.63095..0.63095 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0001515, error_pct = 0.00064864, vref_v = 0.56351..0.56351 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0001515, error_pct = 0.0041202, vref_v = 0.64458 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 1.3683e-05, error_pct = 1.8725e-05, vref_v = 0.56865..0.56865 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 1.3682e-05, error_pct = 5.6633e-06, vref_v = 0.63095..0.63095 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00015151, error_pct = 0.00064864, vref_v = 0.56351..0.56351 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0001515, error_pct = 0.0041202, vref_v = 0.64458 |
| current | trim_code=0 | idd_ua = 7.5374, ipd_na = 4.4237 |
| current | trim_code=31 | idd_ua = 8.2405, ipd_na = 4.7205 |
| trim | temp=27 | error_pct = -0.094237, vref_mid_v = 0.60074, code = 10, vref_v = 0.58744, tc_ppm = 26.323, t_inflect_c = 33.002 |
| trim | against own target | own target = 0.58665 V, error = 0.134 % |

- vref_trim_typical, met on the schematic: -0.09423708 % (at least -1, at most 1) at ss_bcs_hot_low temp=27
- vref_trim, met on the schematic: -0.09423708 % (at least -1, at most 1) at ss_bcs_hot_low temp=27
- tc, met on the schematic: 26.32262 ppm/C (at most 150) at ss_bcs_hot_low temp=27
- tc_stretch, met on the schematic: 26.32262 ppm/C (at most 60) at ss_bcs_hot_low temp=27
- inflection, met on the schematic: 33.00206 C (at least 20, at most 40) at ss_bcs_hot_low temp=27
- wake, met on the schematic: 5.630888 us (at most 10) at ss_bcs_hot_low trim_code=31; 2 values from 5.4573 to 5.6309
- wake_stretch, missed on the schematic: 5.630888 us (at most 3) at ss_bcs_hot_low trim_code=31; 2 values from 5.4573 to 5.6309, 2 outside
- startup, met on the schematic: 0.00412025 % (at most 1) at ss_bcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 5.6633e-06 to 0.0041202
- phase_margin, met on the schematic: 65.3442 deg (at least 50) at ss_bcs_hot_low trim_code=0; 2 values from 65.344 to 71.24
- idd_active, met on the schematic: 8.24054 uA (at most 12) at ss_bcs_hot_low trim_code=31; 2 values from 7.5374 to 8.2405
- idd_powerdown, met on the schematic: 4.72047 nA (at most 100) at ss_bcs_hot_low trim_code=31; 2 values from 4.4237 to 4.7205
- loop_gain, met on the schematic: 60.58889 dB (at least 60) at ss_bcs_hot_low trim_code=31; 2 values from 60.589 to 61.521
- wake_overshoot, met on the schematic: 0.009369489 % (at most 5) at ss_bcs_hot_low trim_code=0; 2 values from 0.0088114 to 0.0093695
- wake_idle, met on the schematic: 5.636112 us (at most 10) at ss_bcs_hot_low idle=2e-06 trim_code=31; 6 values from 5.4627 to 5.6361
- wake_idle_overshoot, met on the schematic: 0.009360866 % (at most 5) at ss_bcs_hot_low idle=2e-05 trim_code=0; 6 values from 0.008814 to 0.0093609
- wake_glitch, met on the schematic: 5.628404 us (at most 10) at ss_bcs_hot_low glitch_at=3e-06 trim_code=31; 4 values from 5.4496 to 5.6284
- wake_glitch_overshoot, met on the schematic: 0.009368895 % (at most 5) at ss_bcs_hot_low glitch_at=1e-06 trim_code=0; 4 values from 0.0088113 to 0.0093689
- wake_pulse, met on the schematic: 5.746572 us (at most 10) at ss_bcs_hot_low pulse=1e-08 trim_code=31; 6 values from 5.4627 to 5.7466
- wake_pulse_overshoot, met on the schematic: 0.009358593 % (at most 5) at ss_bcs_hot_low pulse=5e-08 trim_code=0; 6 values from 0.0088162 to 0.0093586
- supply_step, met on the schematic: 4.44478 % (at most 5) at ss_bcs_hot_low trim_code=31; 2 values from 4.2988 to 4.4448
- startup_released, met on the schematic: 0.000151508 V (at most 0.1) at ss_bcs_hot_low ramp=0.001 temp=85 trim_code=0; 8 values from 1.3678e-05 to 0.00015151

## ss_bcs_hot_high

ss MOS, bcs passives, 1.32 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 58.524, dc_gain_db = 65.74, ugf_hz = 3.7804e+05 |
| loop | trim_code=31 | pm_deg = 65.991, dc_gain_db = 65.212, ugf_hz = 3.3149e+05 |
| wake | trim_code=0 | t_wake_us = 5.1173, overshoot_pct = 0.18994, drive_v = 0.00017288, vref_v = 0.56354 |
| wake | trim_code=31 | t_wake_us = 5.2645, overshoot_pct = 0.039377, drive_v = 0.00017287, vref_v = 0.6451 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.1135, overshoot_pct = 0.19119, vref_v = 0.56354 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.2636, overshoot_pct = 0.039606, vref_v = 0.6451 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.1172, overshoot_pct = 0.1911, vref_v = 0.56354 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.2756, overshoot_pct = 0.039615, vref_v = 0.6451 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.1178, overshoot_pct = 0.19098, vref_v = 0.56354 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.2652, overshoot_pct = 0.039498, vref_v = 0.6451 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.1177, overshoot_pct = 0.19094, vref_v = 0.56354 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.2646, overshoot_pct = 0.039475, vref_v = 0.6451 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.1145, overshoot_pct = 0.19114, vref_v = 0.56354 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.266, overshoot_pct = 0.039591, vref_v = 0.6451 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.1745, overshoot_pct = 0.19118, vref_v = 0.56354 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.3328, overshoot_pct = 0.039625, vref_v = 0.6451 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.1404, overshoot_pct = 0.19129, vref_v = 0.56354 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.2906, overshoot_pct = 0.039606, vref_v = 0.6451 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.1135, overshoot_pct = 0.19119, vref_v = 0.56354 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.2636, overshoot_pct = 0.039606, vref_v = 0.6451 |
| supply_step | trim_code=0 | excursion_pct = 4.2988 |
| supply_step | trim_code=31 | excursion_pct = 4.4448 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 2.6701e-05, error_pct = 2.5826e-05, vref_v = 0.56866..0.56866 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 2.6697e-05, error_pct = 6.5508e-05, vref_v = 0.63131..0.63131 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00017288, error_pct = 2.9714e-05, vref_v = 0.56354..0.56354 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00017287, error_pct = 9.7657e-05, vref_v = 0.6451..0.6451 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 2.6701e-05, error_pct = 2.5826e-05, vref_v = 0.56866..0.56866 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 2.67e-05, error_pct = 6.5508e-05, vref_v = 0.63131..0.63131 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00017288, error_pct = 2.9714e-05, vref_v = 0.56354 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00017287, error_pct = 9.7657e-05, vref_v = 0.6451..0.6451 |
| current | trim_code=0 | idd_ua = 9.2801, ipd_na = 5.6999 |
| current | trim_code=31 | idd_ua = 9.9913, ipd_na = 6.028 |
| trim | temp=27 | error_pct = -0.088742, vref_mid_v = 0.60075, code = 10, vref_v = 0.58749, tc_ppm = 26.658, t_inflect_c = 33.493 |
| trim | against own target | own target = 0.58656 V, error = 0.159 % |

- vref_trim_typical, met on the schematic: -0.08874177 % (at least -1, at most 1) at ss_bcs_hot_high temp=27
- vref_trim, met on the schematic: -0.08874177 % (at least -1, at most 1) at ss_bcs_hot_high temp=27
- tc, met on the schematic: 26.65832 ppm/C (at most 150) at ss_bcs_hot_high temp=27
- tc_stretch, met on the schematic: 26.65832 ppm/C (at most 60) at ss_bcs_hot_high temp=27
- inflection, met on the schematic: 33.49336 C (at least 20, at most 40) at ss_bcs_hot_high temp=27
- wake, met on the schematic: 5.264513 us (at most 10) at ss_bcs_hot_high trim_code=31; 2 values from 5.1173 to 5.2645
- wake_stretch, missed on the schematic: 5.264513 us (at most 3) at ss_bcs_hot_high trim_code=31; 2 values from 5.1173 to 5.2645, 2 outside
- startup, met on the schematic: 9.76567e-05 % (at most 1) at ss_bcs_hot_high ramp=1e-06 temp=85 trim_code=31; 8 values from 2.5826e-05 to 9.7657e-05
- phase_margin, met on the schematic: 58.524 deg (at least 50) at ss_bcs_hot_high trim_code=0; 2 values from 58.524 to 65.991
- idd_active, met on the schematic: 9.99133 uA (at most 12) at ss_bcs_hot_high trim_code=31; 2 values from 9.2801 to 9.9913
- idd_powerdown, met on the schematic: 6.02801 nA (at most 100) at ss_bcs_hot_high trim_code=31; 2 values from 5.6999 to 6.028
- loop_gain, met on the schematic: 65.21207 dB (at least 60) at ss_bcs_hot_high trim_code=31; 2 values from 65.212 to 65.74
- wake_overshoot, met on the schematic: 0.1899409 % (at most 5) at ss_bcs_hot_high trim_code=0; 2 values from 0.039377 to 0.18994
- wake_idle, met on the schematic: 5.275605 us (at most 10) at ss_bcs_hot_high idle=2e-06 trim_code=31; 6 values from 5.1135 to 5.2756
- wake_idle_overshoot, met on the schematic: 0.1911866 % (at most 5) at ss_bcs_hot_high idle=2e-07 trim_code=0; 6 values from 0.039498 to 0.19119
- wake_glitch, met on the schematic: 5.265969 us (at most 10) at ss_bcs_hot_high glitch_at=3e-06 trim_code=31; 4 values from 5.1145 to 5.266
- wake_glitch_overshoot, met on the schematic: 0.1911434 % (at most 5) at ss_bcs_hot_high glitch_at=3e-06 trim_code=0; 4 values from 0.039475 to 0.19114
- wake_pulse, met on the schematic: 5.332809 us (at most 10) at ss_bcs_hot_high pulse=1e-08 trim_code=31; 6 values from 5.1135 to 5.3328
- wake_pulse_overshoot, met on the schematic: 0.1912936 % (at most 5) at ss_bcs_hot_high pulse=5e-08 trim_code=0; 6 values from 0.039606 to 0.19129
- supply_step, met on the schematic: 4.44478 % (at most 5) at ss_bcs_hot_high trim_code=31; 2 values from 4.2988 to 4.4448
- startup_released, met on the schematic: 0.000172881 V (at most 0.1) at ss_bcs_hot_high ramp=0.001 temp=85 trim_code=0; 8 values from 2.6697e-05 to 0.00017288

## ff_wcs_cold_low

ff MOS, wcs passives, 1.08 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 63.403, dc_gain_db = 65.871, ugf_hz = 3.0896e+05 |
| loop | trim_code=31 | pm_deg = 69.733, dc_gain_db = 65.26, ugf_hz = 2.7091e+05 |
| wake | trim_code=0 | t_wake_us = 5.3675, overshoot_pct = 0.14439, drive_v = 0.00013793, vref_v = 0.47623 |
| wake | trim_code=31 | t_wake_us = 5.5741, overshoot_pct = 0.0095746, drive_v = 0.00013791, vref_v = 0.53976 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.3628, overshoot_pct = 0.14583, vref_v = 0.47623 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.5693, overshoot_pct = 0.0095748, vref_v = 0.53976 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.3672, overshoot_pct = 0.14536, vref_v = 0.47623 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.5763, overshoot_pct = 0.0095735, vref_v = 0.53976 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.3678, overshoot_pct = 0.14483, vref_v = 0.47623 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.5735, overshoot_pct = 0.0095756, vref_v = 0.53976 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.3818, overshoot_pct = 0.14458, vref_v = 0.47623 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.5684, overshoot_pct = 0.0095756, vref_v = 0.53976 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.3669, overshoot_pct = 0.14505, vref_v = 0.47623 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.5655, overshoot_pct = 0.0095751, vref_v = 0.53976 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.4292, overshoot_pct = 0.14647, vref_v = 0.47623 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.6265, overshoot_pct = 0.0095744, vref_v = 0.53976 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.3743, overshoot_pct = 0.14616, vref_v = 0.47623 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.5815, overshoot_pct = 0.0095746, vref_v = 0.53976 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.3628, overshoot_pct = 0.14583, vref_v = 0.47623 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.5693, overshoot_pct = 0.0095748, vref_v = 0.53976 |
| supply_step | trim_code=0 | excursion_pct = 2.4527 |
| supply_step | trim_code=31 | excursion_pct = 1.8667 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00013793, error_pct = 4.1919e-05, vref_v = 0.47623..0.47623 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00013791, error_pct = 1.7474e-05, vref_v = 0.53976..0.53976 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0049688, error_pct = 0.0069261, vref_v = 0.45959..0.45959 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0049689, error_pct = 0.013461, vref_v = 0.54151..0.54151 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00013793, error_pct = 4.1919e-05, vref_v = 0.47623..0.47623 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00013791, error_pct = 1.7474e-05, vref_v = 0.53976..0.53976 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0049688, error_pct = 0.0069261, vref_v = 0.45959..0.45959 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0049689, error_pct = 0.013461, vref_v = 0.54151..0.54151 |
| current | trim_code=0 | idd_ua = 6.29, ipd_na = 3.1115 |
| current | trim_code=31 | idd_ua = 6.7625, ipd_na = 3.2033 |
| trim | temp=27 | error_pct = -0.10465, vref_mid_v = 0.50566, code = 25, vref_v = 0.52766, tc_ppm = 87.785, t_inflect_c = 27.16 |
| trim | against own target | own target = 0.53292 V, error = -0.986 % |

- vref_trim_typical, met on the schematic: -0.1046473 % (at least -1, at most 1) at ff_wcs_cold_low temp=27
- vref_trim, met on the schematic: -0.1046473 % (at least -1, at most 1) at ff_wcs_cold_low temp=27
- tc, met on the schematic: 87.7853 ppm/C (at most 150) at ff_wcs_cold_low temp=27
- tc_stretch, missed on the schematic: 87.7853 ppm/C (at most 60) at ff_wcs_cold_low temp=27
- inflection, met on the schematic: 27.15975 C (at least 20, at most 40) at ff_wcs_cold_low temp=27
- wake, met on the schematic: 5.574146 us (at most 10) at ff_wcs_cold_low trim_code=31; 2 values from 5.3675 to 5.5741
- wake_stretch, missed on the schematic: 5.574146 us (at most 3) at ff_wcs_cold_low trim_code=31; 2 values from 5.3675 to 5.5741, 2 outside
- startup, met on the schematic: 0.0134611 % (at most 1) at ff_wcs_cold_low ramp=1e-06 temp=85 trim_code=31; 8 values from 1.7474e-05 to 0.013461
- phase_margin, met on the schematic: 63.4034 deg (at least 50) at ff_wcs_cold_low trim_code=0; 2 values from 63.403 to 69.733
- idd_active, met on the schematic: 6.7625 uA (at most 12) at ff_wcs_cold_low trim_code=31; 2 values from 6.29 to 6.7625
- idd_powerdown, met on the schematic: 3.20327 nA (at most 100) at ff_wcs_cold_low trim_code=31; 2 values from 3.1115 to 3.2033
- loop_gain, met on the schematic: 65.26045 dB (at least 60) at ff_wcs_cold_low trim_code=31; 2 values from 65.26 to 65.871
- wake_overshoot, met on the schematic: 0.1443856 % (at most 5) at ff_wcs_cold_low trim_code=0; 2 values from 0.0095746 to 0.14439
- wake_idle, met on the schematic: 5.576313 us (at most 10) at ff_wcs_cold_low idle=2e-06 trim_code=31; 6 values from 5.3628 to 5.5763
- wake_idle_overshoot, met on the schematic: 0.1458286 % (at most 5) at ff_wcs_cold_low idle=2e-07 trim_code=0; 6 values from 0.0095735 to 0.14583
- wake_glitch, met on the schematic: 5.568411 us (at most 10) at ff_wcs_cold_low glitch_at=1e-06 trim_code=31; 4 values from 5.3669 to 5.5684
- wake_glitch_overshoot, met on the schematic: 0.1450475 % (at most 5) at ff_wcs_cold_low glitch_at=3e-06 trim_code=0; 4 values from 0.0095751 to 0.14505
- wake_pulse, met on the schematic: 5.62652 us (at most 10) at ff_wcs_cold_low pulse=1e-08 trim_code=31; 6 values from 5.3628 to 5.6265
- wake_pulse_overshoot, met on the schematic: 0.1464713 % (at most 5) at ff_wcs_cold_low pulse=1e-08 trim_code=0; 6 values from 0.0095744 to 0.14647
- supply_step, met on the schematic: 2.45265 % (at most 5) at ff_wcs_cold_low trim_code=0; 2 values from 1.8667 to 2.4527
- startup_released, met on the schematic: 0.00496891 V (at most 0.1) at ff_wcs_cold_low ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00013791 to 0.0049689

## ff_wcs_cold_high

ff MOS, wcs passives, 1.32 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 56.576, dc_gain_db = 69.435, ugf_hz = 3.9935e+05 |
| loop | trim_code=31 | pm_deg = 64.323, dc_gain_db = 68.971, ugf_hz = 3.533e+05 |
| wake | trim_code=0 | t_wake_us = 5.3073, overshoot_pct = 0.82014, drive_v = 0.0002917, vref_v = 0.47623 |
| wake | trim_code=31 | t_wake_us = 5.4778, overshoot_pct = 0.21312, drive_v = 0.00029167, vref_v = 0.53995 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.3011, overshoot_pct = 0.82101, vref_v = 0.47623 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.4795, overshoot_pct = 0.21316, vref_v = 0.53995 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.3074, overshoot_pct = 0.82091, vref_v = 0.47623 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.4988, overshoot_pct = 0.21321, vref_v = 0.53995 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.3056, overshoot_pct = 0.8205, vref_v = 0.47623 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.4767, overshoot_pct = 0.21302, vref_v = 0.53995 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.307, overshoot_pct = 0.81992, vref_v = 0.47623 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.473, overshoot_pct = 0.21315, vref_v = 0.53995 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.3016, overshoot_pct = 0.8204, vref_v = 0.47623 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.4862, overshoot_pct = 0.2131, vref_v = 0.53995 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.3306, overshoot_pct = 0.82133, vref_v = 0.47623 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.5072, overshoot_pct = 0.21313, vref_v = 0.53995 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.3044, overshoot_pct = 0.82151, vref_v = 0.47623 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.4829, overshoot_pct = 0.21324, vref_v = 0.53995 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.3011, overshoot_pct = 0.82101, vref_v = 0.47623 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.4795, overshoot_pct = 0.21316, vref_v = 0.53995 |
| supply_step | trim_code=0 | excursion_pct = 2.4527 |
| supply_step | trim_code=31 | excursion_pct = 1.8667 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.0002917, error_pct = 5.0349e-05, vref_v = 0.47623..0.47623 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00029168, error_pct = 4.5928e-05, vref_v = 0.53995..0.53995 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0050215, error_pct = 0.0021875, vref_v = 0.45977..0.45977 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0050218, error_pct = 0.0027835, vref_v = 0.54196..0.54196 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.0002917, error_pct = 5.0349e-05, vref_v = 0.47623..0.47623 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00029168, error_pct = 4.5928e-05, vref_v = 0.53995..0.53995 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0050215, error_pct = 0.0021875, vref_v = 0.45977..0.45977 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0050218, error_pct = 0.0027835, vref_v = 0.54196..0.54196 |
| current | trim_code=0 | idd_ua = 7.8129, ipd_na = 7.3466 |
| current | trim_code=31 | idd_ua = 8.3187, ipd_na = 7.0862 |
| trim | temp=27 | error_pct = -0.11421, vref_mid_v = 0.50553, code = 25, vref_v = 0.52753, tc_ppm = 86.013, t_inflect_c = 27.119 |
| trim | against own target | own target = 0.53268 V, error = -0.967 % |

- vref_trim_typical, met on the schematic: -0.1142071 % (at least -1, at most 1) at ff_wcs_cold_high temp=27
- vref_trim, met on the schematic: -0.1142071 % (at least -1, at most 1) at ff_wcs_cold_high temp=27
- tc, met on the schematic: 86.0126 ppm/C (at most 150) at ff_wcs_cold_high temp=27
- tc_stretch, missed on the schematic: 86.0126 ppm/C (at most 60) at ff_wcs_cold_high temp=27
- inflection, met on the schematic: 27.11854 C (at least 20, at most 40) at ff_wcs_cold_high temp=27
- wake, met on the schematic: 5.477761 us (at most 10) at ff_wcs_cold_high trim_code=31; 2 values from 5.3073 to 5.4778
- wake_stretch, missed on the schematic: 5.477761 us (at most 3) at ff_wcs_cold_high trim_code=31; 2 values from 5.3073 to 5.4778, 2 outside
- startup, met on the schematic: 0.00278346 % (at most 1) at ff_wcs_cold_high ramp=1e-06 temp=85 trim_code=31; 8 values from 4.5928e-05 to 0.0027835
- phase_margin, met on the schematic: 56.5758 deg (at least 50) at ff_wcs_cold_high trim_code=0; 2 values from 56.576 to 64.323
- idd_active, met on the schematic: 8.31872 uA (at most 12) at ff_wcs_cold_high trim_code=31; 2 values from 7.8129 to 8.3187
- idd_powerdown, met on the schematic: 7.34664 nA (at most 100) at ff_wcs_cold_high trim_code=0; 2 values from 7.0862 to 7.3466
- loop_gain, met on the schematic: 68.97139 dB (at least 60) at ff_wcs_cold_high trim_code=31; 2 values from 68.971 to 69.435
- wake_overshoot, met on the schematic: 0.8201375 % (at most 5) at ff_wcs_cold_high trim_code=0; 2 values from 0.21312 to 0.82014
- wake_idle, met on the schematic: 5.498815 us (at most 10) at ff_wcs_cold_high idle=2e-06 trim_code=31; 6 values from 5.3011 to 5.4988
- wake_idle_overshoot, met on the schematic: 0.8210105 % (at most 5) at ff_wcs_cold_high idle=2e-07 trim_code=0; 6 values from 0.21302 to 0.82101
- wake_glitch, met on the schematic: 5.486222 us (at most 10) at ff_wcs_cold_high glitch_at=3e-06 trim_code=31; 4 values from 5.3016 to 5.4862
- wake_glitch_overshoot, met on the schematic: 0.8203994 % (at most 5) at ff_wcs_cold_high glitch_at=3e-06 trim_code=0; 4 values from 0.2131 to 0.8204
- wake_pulse, met on the schematic: 5.507208 us (at most 10) at ff_wcs_cold_high pulse=1e-08 trim_code=31; 6 values from 5.3011 to 5.5072
- wake_pulse_overshoot, met on the schematic: 0.8215063 % (at most 5) at ff_wcs_cold_high pulse=5e-08 trim_code=0; 6 values from 0.21313 to 0.82151
- supply_step, met on the schematic: 2.45265 % (at most 5) at ff_wcs_cold_high trim_code=0; 2 values from 1.8667 to 2.4527
- startup_released, met on the schematic: 0.00502175 V (at most 0.1) at ff_wcs_cold_high ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00029168 to 0.0050218

## ff_wcs_hot_low

ff MOS, wcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 69.111, dc_gain_db = 61.033, ugf_hz = 2.3111e+05 |
| loop | trim_code=31 | pm_deg = 74.065, dc_gain_db = 61.116, ugf_hz = 2.0405e+05 |
| wake | trim_code=0 | t_wake_us = 7.8119, overshoot_pct = 0.0085763, drive_v = 0.0049688, vref_v = 0.45959 |
| wake | trim_code=31 | t_wake_us = 8.0373, overshoot_pct = 0.0025922, drive_v = 0.0049689, vref_v = 0.54151 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 7.7975, overshoot_pct = 0.0085747, vref_v = 0.45959 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 8.0233, overshoot_pct = 0.0025925, vref_v = 0.54151 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 7.8046, overshoot_pct = 0.008576, vref_v = 0.45959 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 8.0277, overshoot_pct = 0.0025933, vref_v = 0.54151 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 7.8123, overshoot_pct = 0.0085763, vref_v = 0.45959 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 8.0376, overshoot_pct = 0.0025915, vref_v = 0.54151 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 7.7985, overshoot_pct = 0.0085756, vref_v = 0.45959 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 8.0221, overshoot_pct = 0.0025926, vref_v = 0.54151 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 7.7952, overshoot_pct = 0.0085758, vref_v = 0.45959 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 8.0231, overshoot_pct = 0.0025922, vref_v = 0.54151 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 7.859, overshoot_pct = 0.0085751, vref_v = 0.45959 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 8.0939, overshoot_pct = 0.0025919, vref_v = 0.54151 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 7.8265, overshoot_pct = 0.0085745, vref_v = 0.45959 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 8.052, overshoot_pct = 0.0025926, vref_v = 0.54151 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 7.7975, overshoot_pct = 0.0085747, vref_v = 0.45959 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 8.0233, overshoot_pct = 0.0025925, vref_v = 0.54151 |
| supply_step | trim_code=0 | excursion_pct = 4.6184 |
| supply_step | trim_code=31 | excursion_pct = 4.4986 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00013793, error_pct = 4.1919e-05, vref_v = 0.47623..0.47623 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00013791, error_pct = 1.7474e-05, vref_v = 0.53976..0.53976 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0049688, error_pct = 0.0069261, vref_v = 0.45959..0.45959 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0049689, error_pct = 0.013461, vref_v = 0.54151..0.54151 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00013793, error_pct = 4.1919e-05, vref_v = 0.47623..0.47623 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00013791, error_pct = 1.7474e-05, vref_v = 0.53976..0.53976 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0049688, error_pct = 0.0069261, vref_v = 0.45959..0.45959 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0049689, error_pct = 0.013461, vref_v = 0.54151..0.54151 |
| current | trim_code=0 | idd_ua = 7.1118, ipd_na = 55.25 |
| current | trim_code=31 | idd_ua = 7.7221, ipd_na = 76.274 |
| trim | temp=27 | error_pct = -0.10465, vref_mid_v = 0.50566, code = 25, vref_v = 0.52766, tc_ppm = 87.785, t_inflect_c = 27.16 |
| trim | against own target | own target = 0.53292 V, error = -0.986 % |

- vref_trim_typical, met on the schematic: -0.1046473 % (at least -1, at most 1) at ff_wcs_hot_low temp=27
- vref_trim, met on the schematic: -0.1046473 % (at least -1, at most 1) at ff_wcs_hot_low temp=27
- tc, met on the schematic: 87.7853 ppm/C (at most 150) at ff_wcs_hot_low temp=27
- tc_stretch, missed on the schematic: 87.7853 ppm/C (at most 60) at ff_wcs_hot_low temp=27
- inflection, met on the schematic: 27.15975 C (at least 20, at most 40) at ff_wcs_hot_low temp=27
- wake, met on the schematic: 8.037293 us (at most 10) at ff_wcs_hot_low trim_code=31; 2 values from 7.8119 to 8.0373
- wake_stretch, missed on the schematic: 8.037293 us (at most 3) at ff_wcs_hot_low trim_code=31; 2 values from 7.8119 to 8.0373, 2 outside
- startup, met on the schematic: 0.0134611 % (at most 1) at ff_wcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 1.7474e-05 to 0.013461
- phase_margin, met on the schematic: 69.1111 deg (at least 50) at ff_wcs_hot_low trim_code=0; 2 values from 69.111 to 74.065
- idd_active, met on the schematic: 7.72214 uA (at most 12) at ff_wcs_hot_low trim_code=31; 2 values from 7.1118 to 7.7221
- idd_powerdown, met on the schematic: 76.2737 nA (at most 100) at ff_wcs_hot_low trim_code=31; 2 values from 55.25 to 76.274
- loop_gain, met on the schematic: 61.03335 dB (at least 60) at ff_wcs_hot_low trim_code=0; 2 values from 61.033 to 61.116
- wake_overshoot, met on the schematic: 0.008576308 % (at most 5) at ff_wcs_hot_low trim_code=0; 2 values from 0.0025922 to 0.0085763
- wake_idle, met on the schematic: 8.037553 us (at most 10) at ff_wcs_hot_low idle=2e-05 trim_code=31; 6 values from 7.7975 to 8.0376
- wake_idle_overshoot, met on the schematic: 0.008576334 % (at most 5) at ff_wcs_hot_low idle=2e-05 trim_code=0; 6 values from 0.0025915 to 0.0085763
- wake_glitch, met on the schematic: 8.023145 us (at most 10) at ff_wcs_hot_low glitch_at=3e-06 trim_code=31; 4 values from 7.7952 to 8.0231
- wake_glitch_overshoot, met on the schematic: 0.008575815 % (at most 5) at ff_wcs_hot_low glitch_at=3e-06 trim_code=0; 4 values from 0.0025922 to 0.0085758
- wake_pulse, met on the schematic: 8.093893 us (at most 10) at ff_wcs_hot_low pulse=1e-08 trim_code=31; 6 values from 7.7975 to 8.0939
- wake_pulse_overshoot, met on the schematic: 0.008575076 % (at most 5) at ff_wcs_hot_low pulse=1e-08 trim_code=0; 6 values from 0.0025919 to 0.0085751
- supply_step, met on the schematic: 4.61839 % (at most 5) at ff_wcs_hot_low trim_code=0; 2 values from 4.4986 to 4.6184
- startup_released, met on the schematic: 0.00496891 V (at most 0.1) at ff_wcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00013791 to 0.0049689

## ff_wcs_hot_high

ff MOS, wcs passives, 1.32 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 63.846, dc_gain_db = 61.917, ugf_hz = 2.9664e+05 |
| loop | trim_code=31 | pm_deg = 69.97, dc_gain_db = 63.392, ugf_hz = 2.6337e+05 |
| wake | trim_code=0 | t_wake_us = 7.3209, overshoot_pct = 0.074037, drive_v = 0.0050215, vref_v = 0.45977 |
| wake | trim_code=31 | t_wake_us = 7.5273, overshoot_pct = 0.013403, drive_v = 0.0050218, vref_v = 0.54196 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 7.3035, overshoot_pct = 0.074021, vref_v = 0.45977 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 7.5247, overshoot_pct = 0.013403, vref_v = 0.54196 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 7.3153, overshoot_pct = 0.074011, vref_v = 0.45977 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 7.5343, overshoot_pct = 0.013402, vref_v = 0.54196 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 7.316, overshoot_pct = 0.074011, vref_v = 0.45977 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 7.5263, overshoot_pct = 0.013403, vref_v = 0.54196 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 7.301, overshoot_pct = 0.074012, vref_v = 0.45977 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 7.5194, overshoot_pct = 0.013403, vref_v = 0.54196 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 7.303, overshoot_pct = 0.074016, vref_v = 0.45977 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 7.5221, overshoot_pct = 0.013404, vref_v = 0.54196 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 7.3526, overshoot_pct = 0.074028, vref_v = 0.45977 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 7.5687, overshoot_pct = 0.0134, vref_v = 0.54196 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 7.3135, overshoot_pct = 0.074016, vref_v = 0.45977 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 7.5389, overshoot_pct = 0.013403, vref_v = 0.54196 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 7.3035, overshoot_pct = 0.074021, vref_v = 0.45977 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 7.5247, overshoot_pct = 0.013403, vref_v = 0.54196 |
| supply_step | trim_code=0 | excursion_pct = 4.6184 |
| supply_step | trim_code=31 | excursion_pct = 4.4986 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.0002917, error_pct = 5.0349e-05, vref_v = 0.47623..0.47623 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00029168, error_pct = 4.5928e-05, vref_v = 0.53995..0.53995 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0050215, error_pct = 0.0021875, vref_v = 0.45977..0.45977 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0050218, error_pct = 0.0027835, vref_v = 0.54196..0.54196 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.0002917, error_pct = 5.0349e-05, vref_v = 0.47623..0.47623 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00029168, error_pct = 4.5928e-05, vref_v = 0.53995..0.53995 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0050215, error_pct = 0.0021875, vref_v = 0.45977..0.45977 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0050218, error_pct = 0.0027835, vref_v = 0.54196..0.54196 |
| current | trim_code=0 | idd_ua = 8.5947, ipd_na = 68.031 |
| current | trim_code=31 | idd_ua = 9.2683, ipd_na = 93.393 |
| trim | temp=27 | error_pct = -0.11421, vref_mid_v = 0.50553, code = 25, vref_v = 0.52753, tc_ppm = 86.013, t_inflect_c = 27.119 |
| trim | against own target | own target = 0.53268 V, error = -0.967 % |

- vref_trim_typical, met on the schematic: -0.1142071 % (at least -1, at most 1) at ff_wcs_hot_high temp=27
- vref_trim, met on the schematic: -0.1142071 % (at least -1, at most 1) at ff_wcs_hot_high temp=27
- tc, met on the schematic: 86.0126 ppm/C (at most 150) at ff_wcs_hot_high temp=27
- tc_stretch, missed on the schematic: 86.0126 ppm/C (at most 60) at ff_wcs_hot_high temp=27
- inflection, met on the schematic: 27.11854 C (at least 20, at most 40) at ff_wcs_hot_high temp=27
- wake, met on the schematic: 7.527328 us (at most 10) at ff_wcs_hot_high trim_code=31; 2 values from 7.3209 to 7.5273
- wake_stretch, missed on the schematic: 7.527328 us (at most 3) at ff_wcs_hot_high trim_code=31; 2 values from 7.3209 to 7.5273, 2 outside
- startup, met on the schematic: 0.00278346 % (at most 1) at ff_wcs_hot_high ramp=1e-06 temp=85 trim_code=31; 8 values from 4.5928e-05 to 0.0027835
- phase_margin, met on the schematic: 63.8464 deg (at least 50) at ff_wcs_hot_high trim_code=0; 2 values from 63.846 to 69.97
- idd_active, met on the schematic: 9.26834 uA (at most 12) at ff_wcs_hot_high trim_code=31; 2 values from 8.5947 to 9.2683
- idd_powerdown, met on the schematic: 93.3928 nA (at most 100) at ff_wcs_hot_high trim_code=31; 2 values from 68.031 to 93.393
- loop_gain, met on the schematic: 61.91739 dB (at least 60) at ff_wcs_hot_high trim_code=0; 2 values from 61.917 to 63.392
- wake_overshoot, met on the schematic: 0.07403652 % (at most 5) at ff_wcs_hot_high trim_code=0; 2 values from 0.013403 to 0.074037
- wake_idle, met on the schematic: 7.534287 us (at most 10) at ff_wcs_hot_high idle=2e-06 trim_code=31; 6 values from 7.3035 to 7.5343
- wake_idle_overshoot, met on the schematic: 0.07402125 % (at most 5) at ff_wcs_hot_high idle=2e-07 trim_code=0; 6 values from 0.013402 to 0.074021
- wake_glitch, met on the schematic: 7.522123 us (at most 10) at ff_wcs_hot_high glitch_at=3e-06 trim_code=31; 4 values from 7.301 to 7.5221
- wake_glitch_overshoot, met on the schematic: 0.07401574 % (at most 5) at ff_wcs_hot_high glitch_at=3e-06 trim_code=0; 4 values from 0.013403 to 0.074016
- wake_pulse, met on the schematic: 7.568684 us (at most 10) at ff_wcs_hot_high pulse=1e-08 trim_code=31; 6 values from 7.3035 to 7.5687
- wake_pulse_overshoot, met on the schematic: 0.07402764 % (at most 5) at ff_wcs_hot_high pulse=1e-08 trim_code=0; 6 values from 0.0134 to 0.074028
- supply_step, met on the schematic: 4.61839 % (at most 5) at ff_wcs_hot_high trim_code=0; 2 values from 4.4986 to 4.6184
- startup_released, met on the schematic: 0.00502175 V (at most 0.1) at ff_wcs_hot_high ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00029168 to 0.0050218

## tt_wcs_27

tt MOS, wcs passives, 1.2 V, 27 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 64.501, dc_gain_db = 66.273, ugf_hz = 2.9127e+05 |
| loop | trim_code=31 | pm_deg = 70.635, dc_gain_db = 65.713, ugf_hz = 2.5551e+05 |
| wake | trim_code=0 | t_wake_us = 6.4446, overshoot_pct = 0.038646, drive_v = 0.0001413, vref_v = 0.52073 |
| wake | trim_code=31 | t_wake_us = 6.6443, overshoot_pct = 0.0081322, drive_v = 0.00014129, vref_v = 0.59144 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 6.4458, overshoot_pct = 0.038702, vref_v = 0.52073 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 6.653, overshoot_pct = 0.0081306, vref_v = 0.59144 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 6.4489, overshoot_pct = 0.038669, vref_v = 0.52073 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 6.6576, overshoot_pct = 0.0081298, vref_v = 0.59144 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 6.4472, overshoot_pct = 0.038665, vref_v = 0.52073 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 6.6427, overshoot_pct = 0.0081307, vref_v = 0.59144 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 6.4408, overshoot_pct = 0.038608, vref_v = 0.52073 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 6.6332, overshoot_pct = 0.0081303, vref_v = 0.59144 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 6.4535, overshoot_pct = 0.03866, vref_v = 0.52073 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 6.6421, overshoot_pct = 0.0081314, vref_v = 0.59144 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 6.5013, overshoot_pct = 0.038699, vref_v = 0.52073 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 6.7083, overshoot_pct = 0.0081311, vref_v = 0.59144 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 6.453, overshoot_pct = 0.038709, vref_v = 0.52073 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 6.6676, overshoot_pct = 0.0081301, vref_v = 0.59144 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 6.4458, overshoot_pct = 0.038702, vref_v = 0.52073 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 6.653, overshoot_pct = 0.0081306, vref_v = 0.59144 |
| supply_step | trim_code=0 | excursion_pct = 3.0393 |
| supply_step | trim_code=31 | excursion_pct = 3.3075 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 5.9694e-05, error_pct = 2.0329e-05, vref_v = 0.5239 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 5.9685e-05, error_pct = 0.00011304, vref_v = 0.58649..0.58649 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00098165, error_pct = 0.0058177, vref_v = 0.51285..0.51285 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00098164, error_pct = 0.021149, vref_v = 0.59362..0.59362 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 5.9693e-05, error_pct = 2.0329e-05, vref_v = 0.5239..0.5239 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 5.9685e-05, error_pct = 0.00011304, vref_v = 0.58649..0.58649 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00098164, error_pct = 0.0058177, vref_v = 0.51285..0.51285 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00098163, error_pct = 0.021149, vref_v = 0.59362..0.59362 |
| current | trim_code=0 | idd_ua = 7.0061, ipd_na = 2.7994 |
| current | trim_code=31 | idd_ua = 7.5224, ipd_na = 2.9257 |
| trim | temp=27 | error_pct = -0.040319, vref_mid_v = 0.55361, code = 18, vref_v = 0.55814, tc_ppm = 42.008, t_inflect_c = 23.641 |
| trim | against own target | own target = 0.56292 V, error = -0.849 % |

- vref_trim_typical, met on the schematic: -0.04031905 % (at least -1, at most 1) at tt_wcs_27 temp=27
- vref_trim, met on the schematic: -0.04031905 % (at least -1, at most 1) at tt_wcs_27 temp=27
- tc, met on the schematic: 42.00798 ppm/C (at most 150) at tt_wcs_27 temp=27
- tc_stretch, met on the schematic: 42.00798 ppm/C (at most 60) at tt_wcs_27 temp=27
- inflection, met on the schematic: 23.64053 C (at least 20, at most 40) at tt_wcs_27 temp=27
- wake, met on the schematic: 6.644278 us (at most 10) at tt_wcs_27 trim_code=31; 2 values from 6.4446 to 6.6443
- wake_stretch, missed on the schematic: 6.644278 us (at most 3) at tt_wcs_27 trim_code=31; 2 values from 6.4446 to 6.6443, 2 outside
- startup, met on the schematic: 0.0211487 % (at most 1) at tt_wcs_27 ramp=1e-06 temp=85 trim_code=31; 8 values from 2.0329e-05 to 0.021149
- phase_margin, met on the schematic: 64.5005 deg (at least 50) at tt_wcs_27 trim_code=0; 2 values from 64.501 to 70.635
- idd_active, met on the schematic: 7.52244 uA (at most 12) at tt_wcs_27 trim_code=31; 2 values from 7.0061 to 7.5224
- idd_powerdown, met on the schematic: 2.92571 nA (at most 100) at tt_wcs_27 trim_code=31; 2 values from 2.7994 to 2.9257
- loop_gain, met on the schematic: 65.71316 dB (at least 60) at tt_wcs_27 trim_code=31; 2 values from 65.713 to 66.273
- wake_overshoot, met on the schematic: 0.03864647 % (at most 5) at tt_wcs_27 trim_code=0; 2 values from 0.0081322 to 0.038646
- wake_idle, met on the schematic: 6.657618 us (at most 10) at tt_wcs_27 idle=2e-06 trim_code=31; 6 values from 6.4458 to 6.6576
- wake_idle_overshoot, met on the schematic: 0.03870187 % (at most 5) at tt_wcs_27 idle=2e-07 trim_code=0; 6 values from 0.0081298 to 0.038702
- wake_glitch, met on the schematic: 6.642099 us (at most 10) at tt_wcs_27 glitch_at=3e-06 trim_code=31; 4 values from 6.4408 to 6.6421
- wake_glitch_overshoot, met on the schematic: 0.03865966 % (at most 5) at tt_wcs_27 glitch_at=3e-06 trim_code=0; 4 values from 0.0081303 to 0.03866
- wake_pulse, met on the schematic: 6.708283 us (at most 10) at tt_wcs_27 pulse=1e-08 trim_code=31; 6 values from 6.4458 to 6.7083
- wake_pulse_overshoot, met on the schematic: 0.03870862 % (at most 5) at tt_wcs_27 pulse=5e-08 trim_code=0; 6 values from 0.0081301 to 0.038709
- supply_step, met on the schematic: 3.30753 % (at most 5) at tt_wcs_27 trim_code=31; 2 values from 3.0393 to 3.3075
- startup_released, met on the schematic: 0.000981653 V (at most 0.1) at tt_wcs_27 ramp=1e-06 temp=85 trim_code=0; 8 values from 5.9685e-05 to 0.00098165

## tt_bcs_27

tt MOS, bcs passives, 1.2 V, 27 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 57.032, dc_gain_db = 66.165, ugf_hz = 4.0703e+05 |
| loop | trim_code=31 | pm_deg = 64.798, dc_gain_db = 65.543, ugf_hz = 3.5675e+05 |
| wake | trim_code=0 | t_wake_us = 4.4038, overshoot_pct = 0.33418, drive_v = 0.00012658, vref_v = 0.5268 |
| wake | trim_code=31 | t_wake_us = 4.535, overshoot_pct = 0.10269, drive_v = 0.00012657, vref_v = 0.60167 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 4.3987, overshoot_pct = 0.33881, vref_v = 0.5268 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 4.5312, overshoot_pct = 0.1033, vref_v = 0.60167 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 4.4007, overshoot_pct = 0.33657, vref_v = 0.5268 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 4.529, overshoot_pct = 0.10297, vref_v = 0.60167 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 4.4003, overshoot_pct = 0.33447, vref_v = 0.5268 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 4.5309, overshoot_pct = 0.10273, vref_v = 0.60167 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 4.3986, overshoot_pct = 0.33403, vref_v = 0.5268 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 4.5257, overshoot_pct = 0.10262, vref_v = 0.60167 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 4.3976, overshoot_pct = 0.33687, vref_v = 0.5268 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 4.5265, overshoot_pct = 0.10315, vref_v = 0.60167 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 4.4391, overshoot_pct = 0.33857, vref_v = 0.5268 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 4.5699, overshoot_pct = 0.10329, vref_v = 0.60167 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 4.4003, overshoot_pct = 0.33856, vref_v = 0.5268 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 4.5311, overshoot_pct = 0.10336, vref_v = 0.60167 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 4.3987, overshoot_pct = 0.33881, vref_v = 0.5268 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 4.5312, overshoot_pct = 0.1033, vref_v = 0.60167 |
| supply_step | trim_code=0 | excursion_pct = 2.5634 |
| supply_step | trim_code=31 | excursion_pct = 2.9717 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 5.3563e-05, error_pct = 8.7382e-05, vref_v = 0.52923..0.52923 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 5.3557e-05, error_pct = 0.00018417, vref_v = 0.59572..0.59572 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00087751, error_pct = 0.0097113, vref_v = 0.52028..0.52028 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0008775, error_pct = 0.001304, vref_v = 0.60553 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 5.3564e-05, error_pct = 0.00010157, vref_v = 0.52923..0.52923 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 5.3556e-05, error_pct = 0.00018417, vref_v = 0.59572..0.59572 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00087752, error_pct = 0.0097113, vref_v = 0.52028..0.52028 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0008775, error_pct = 0.001304, vref_v = 0.60553 |
| current | trim_code=0 | idd_ua = 8.4137, ipd_na = 2.7381 |
| current | trim_code=31 | idd_ua = 9.0772, ipd_na = 2.8627 |
| trim | temp=27 | error_pct = 0.080751, vref_mid_v = 0.56144, code = 17, vref_v = 0.56374, tc_ppm = 31.687, t_inflect_c = 36.868 |
| trim | against own target | own target = 0.56165 V, error = 0.372 % |

- vref_trim_typical, met on the schematic: 0.08075091 % (at least -1, at most 1) at tt_bcs_27 temp=27
- vref_trim, met on the schematic: 0.08075091 % (at least -1, at most 1) at tt_bcs_27 temp=27
- tc, met on the schematic: 31.68742 ppm/C (at most 150) at tt_bcs_27 temp=27
- tc_stretch, met on the schematic: 31.68742 ppm/C (at most 60) at tt_bcs_27 temp=27
- inflection, met on the schematic: 36.86804 C (at least 20, at most 40) at tt_bcs_27 temp=27
- wake, met on the schematic: 4.53497 us (at most 10) at tt_bcs_27 trim_code=31; 2 values from 4.4038 to 4.535
- wake_stretch, missed on the schematic: 4.53497 us (at most 3) at tt_bcs_27 trim_code=31; 2 values from 4.4038 to 4.535, 2 outside
- startup, met on the schematic: 0.00971132 % (at most 1) at tt_bcs_27 ramp=1e-06 temp=85 trim_code=0; 8 values from 8.7382e-05 to 0.0097113
- phase_margin, met on the schematic: 57.0321 deg (at least 50) at tt_bcs_27 trim_code=0; 2 values from 57.032 to 64.798
- idd_active, met on the schematic: 9.07716 uA (at most 12) at tt_bcs_27 trim_code=31; 2 values from 8.4137 to 9.0772
- idd_powerdown, met on the schematic: 2.86272 nA (at most 100) at tt_bcs_27 trim_code=31; 2 values from 2.7381 to 2.8627
- loop_gain, met on the schematic: 65.54343 dB (at least 60) at tt_bcs_27 trim_code=31; 2 values from 65.543 to 66.165
- wake_overshoot, met on the schematic: 0.3341782 % (at most 5) at tt_bcs_27 trim_code=0; 2 values from 0.10269 to 0.33418
- wake_idle, met on the schematic: 4.531235 us (at most 10) at tt_bcs_27 idle=2e-07 trim_code=31; 6 values from 4.3987 to 4.5312
- wake_idle_overshoot, met on the schematic: 0.3388115 % (at most 5) at tt_bcs_27 idle=2e-07 trim_code=0; 6 values from 0.10273 to 0.33881
- wake_glitch, met on the schematic: 4.526474 us (at most 10) at tt_bcs_27 glitch_at=3e-06 trim_code=31; 4 values from 4.3976 to 4.5265
- wake_glitch_overshoot, met on the schematic: 0.3368702 % (at most 5) at tt_bcs_27 glitch_at=3e-06 trim_code=0; 4 values from 0.10262 to 0.33687
- wake_pulse, met on the schematic: 4.569912 us (at most 10) at tt_bcs_27 pulse=1e-08 trim_code=31; 6 values from 4.3987 to 4.5699
- wake_pulse_overshoot, met on the schematic: 0.3388115 % (at most 5) at tt_bcs_27 pulse=2e-07 trim_code=0; 6 values from 0.10329 to 0.33881
- supply_step, met on the schematic: 2.97172 % (at most 5) at tt_bcs_27 trim_code=31; 2 values from 2.5634 to 2.9717
- startup_released, met on the schematic: 0.000877518 V (at most 0.1) at tt_bcs_27 ramp=0.001 temp=85 trim_code=0; 8 values from 5.3556e-05 to 0.00087752

## Misses

- ff_bcs_hot_low startup ramp=1e-06 temp=-20 trim_code=31: run failed
- ff_bcs_hot_low startup ramp=0.001 temp=-20 trim_code=31: run failed
- ff_bcs_hot_low trim: error 1.06 % against the own target, TC 63.2 ppm/C
- ss_bcs_cold_high wake_idle idle=2e-06 trim_code=31: run failed
