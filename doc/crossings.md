# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, with vref_core, vref_ota, vref_startup and vref_pdsw simulated from their extracted layouts and vref_ctrl from its synthesised netlist, by `make crossings` (tools/crossings.tcl) on 2026-12-26. Every case has its own MOS corner, passive corner (res, cap and hbt together), supply and temperature. The benches run as in sign-off: loop, wake and current at codes 0 and 31, start-up at both temperature ends, both ramps and codes 0 and 31. The wakes after an idle (0.2, 2 and 20 us), after a 200 ns pd glitch 1 and 3 us into a wake and after a pd pulse (10, 50 and 200 ns), and the 1 us supply ramps between 1.08 and 1.32 V, run at codes 0 and 31 as well. The trim case reads VREF at code 16 and 27 C, takes the code from the committed trim table, and compares the trimmed VREF with the case's own target, the VREF at 27 C that puts the inflection at 30 C for that case's corners and supply.

Rows that the specification bounds are listed under each case as signoff judged them against the specification's limits.

## ff_bcs_hot_low

ff MOS, bcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 67.68, dc_gain_db = 63.39, ugf_hz = 2.7371e+05 |
| loop | trim_code=31 | pm_deg = 71.16, dc_gain_db = 63.731, ugf_hz = 2.4155e+05 |
| wake | trim_code=0 | t_wake_us = 5.8752, overshoot_pct = 0.00511, drive_v = 0.0044443, vref_v = 0.46901 |
| wake | trim_code=31 | t_wake_us = 6.1682, overshoot_pct = 0.00040323, drive_v = 0.0044444, vref_v = 0.55531 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.8639, overshoot_pct = 0.0051377, vref_v = 0.46901 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 6.1475, overshoot_pct = 0.00043002, vref_v = 0.55531 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.8711, overshoot_pct = 0.0051359, vref_v = 0.46901 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 6.1556, overshoot_pct = 0.00042828, vref_v = 0.55531 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.8722, overshoot_pct = 0.0051328, vref_v = 0.46901 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 6.1577, overshoot_pct = 0.00042527, vref_v = 0.55531 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.8661, overshoot_pct = 0.0051178, vref_v = 0.46901 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 6.1557, overshoot_pct = 0.00041209, vref_v = 0.55531 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.8651, overshoot_pct = 0.0051277, vref_v = 0.46901 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 6.1507, overshoot_pct = 0.00042348, vref_v = 0.55531 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.9401, overshoot_pct = 0.0051351, vref_v = 0.46901 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 6.2242, overshoot_pct = 0.00042977, vref_v = 0.55531 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.9, overshoot_pct = 0.005135, vref_v = 0.46901 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 6.1841, overshoot_pct = 0.00042995, vref_v = 0.55531 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.8639, overshoot_pct = 0.0051377, vref_v = 0.46901 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 6.1475, overshoot_pct = 0.00043002, vref_v = 0.55531 |
| supply_step | trim_code=0 | excursion_pct = 2.4891 |
| supply_step | trim_code=31 | excursion_pct = 2.8277 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00012352, error_pct = 0.00016113, vref_v = 0.48262..0.48262 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.0001235, error_pct = 9.5559e-05, vref_v = 0.55001..0.55001 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0044443, error_pct = 5.709e-05, vref_v = 0.46901..0.46901 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0044444, error_pct = 0.00035271, vref_v = 0.55531..0.55531 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00012352, error_pct = 0.00016113, vref_v = 0.48262..0.48262 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00012351, error_pct = 9.5559e-05, vref_v = 0.55001..0.55001 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0044443, error_pct = 5.709e-05, vref_v = 0.46901..0.46901 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0044444, error_pct = 0.00035271, vref_v = 0.55531..0.55531 |
| current | trim_code=0 | idd_ua = 8.5416, ipd_na = 54.574 |
| current | trim_code=31 | idd_ua = 9.3173, ipd_na = 75.576 |
| trim | temp=27 | error_pct = 0.054417, vref_mid_v = 0.51448, code = 24, vref_v = 0.53519, tc_ppm = 61.005, t_inflect_c = 37.74 |
| trim | against own target | own target = 0.53009 V, error = 0.963 % |

- vref_trim_typical, met on the schematic: 0.05441725 % (at least -1, at most 1) at ff_bcs_hot_low temp=27
- vref_trim, met on the schematic: 0.05441725 % (at least -1, at most 1) at ff_bcs_hot_low temp=27
- tc, met on the schematic: 61.00497 ppm/C (at most 150) at ff_bcs_hot_low temp=27
- tc_stretch, missed on the schematic: 61.00497 ppm/C (at most 60) at ff_bcs_hot_low temp=27
- inflection, met on the schematic: 37.74017 C (at least 20, at most 40) at ff_bcs_hot_low temp=27
- wake, met on the schematic: 6.168243 us (at most 10) at ff_bcs_hot_low trim_code=31; 2 values from 5.8752 to 6.1682
- wake_stretch, missed on the schematic: 6.168243 us (at most 3) at ff_bcs_hot_low trim_code=31; 2 values from 5.8752 to 6.1682, 2 outside
- startup, met on the schematic: 0.00035271 % (at most 1) at ff_bcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 5.709e-05 to 0.00035271
- phase_margin, met on the schematic: 67.6803 deg (at least 50) at ff_bcs_hot_low trim_code=0; 2 values from 67.68 to 71.16
- idd_active, met on the schematic: 9.31731 uA (at most 12) at ff_bcs_hot_low trim_code=31; 2 values from 8.5416 to 9.3173
- idd_powerdown, met on the schematic: 75.5757 nA (at most 100) at ff_bcs_hot_low trim_code=31; 2 values from 54.574 to 75.576
- loop_gain, met on the schematic: 63.3898 dB (at least 60) at ff_bcs_hot_low trim_code=0; 2 values from 63.39 to 63.731
- zout_peaking, met on the schematic: 1.11226 (at most 1.5) at ff_bcs_hot_low trim_code=31; 2 values from 1.0744 to 1.1123
- wake_overshoot, met on the schematic: 0.00511003 % (at most 5) at ff_bcs_hot_low trim_code=0; 2 values from 0.00040323 to 0.00511
- wake_idle, met on the schematic: 6.15772 us (at most 10) at ff_bcs_hot_low idle=2e-05 trim_code=31; 6 values from 5.8639 to 6.1577
- wake_idle_overshoot, met on the schematic: 0.005137719 % (at most 5) at ff_bcs_hot_low idle=2e-07 trim_code=0; 6 values from 0.00042527 to 0.0051377
- wake_glitch, met on the schematic: 6.155709 us (at most 10) at ff_bcs_hot_low glitch_at=1e-06 trim_code=31; 4 values from 5.8651 to 6.1557
- wake_glitch_overshoot, met on the schematic: 0.005127656 % (at most 5) at ff_bcs_hot_low glitch_at=3e-06 trim_code=0; 4 values from 0.00041209 to 0.0051277
- wake_pulse, met on the schematic: 6.224182 us (at most 10) at ff_bcs_hot_low pulse=1e-08 trim_code=31; 6 values from 5.8639 to 6.2242
- wake_pulse_overshoot, met on the schematic: 0.005137719 % (at most 5) at ff_bcs_hot_low pulse=2e-07 trim_code=0; 6 values from 0.00042977 to 0.0051377
- supply_step, met on the schematic: 2.82772 % (at most 5) at ff_bcs_hot_low trim_code=31; 2 values from 2.4891 to 2.8277
- startup_released, met on the schematic: 0.00444445 V (at most 0.1) at ff_bcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 0.0001235 to 0.0044444

## ss_bcs_cold_low

ss MOS, bcs passives, 1.08 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 66.165, dc_gain_db = 64.763, ugf_hz = 3.1396e+05 |
| loop | trim_code=31 | pm_deg = 70.897, dc_gain_db = 64.028, ugf_hz = 2.7356e+05 |
| wake | trim_code=0 | t_wake_us = 4.7516, overshoot_pct = 0.18578, drive_v = 1.3613e-05, vref_v = 0.56907 |
| wake | trim_code=31 | t_wake_us = 5.3191, overshoot_pct = 0.0041949, drive_v = 1.3612e-05, vref_v = 0.63137 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 4.7001, overshoot_pct = 0.18395, vref_v = 0.56907 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.2565, overshoot_pct = 0.0042911, vref_v = 0.63137 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 4.7148, overshoot_pct = 0.18458, vref_v = 0.56907 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.2739, overshoot_pct = 0.0042735, vref_v = 0.63137 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 4.7233, overshoot_pct = 0.18474, vref_v = 0.56907 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.2845, overshoot_pct = 0.0042546, vref_v = 0.63137 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 4.7693, overshoot_pct = 0.18623, vref_v = 0.56907 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.34, overshoot_pct = 0.0041336, vref_v = 0.63137 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 4.7235, overshoot_pct = 0.185, vref_v = 0.56907 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.2873, overshoot_pct = 0.0042424, vref_v = 0.63137 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 4.8601, overshoot_pct = 0.18393, vref_v = 0.56907 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.4166, overshoot_pct = 0.0042916, vref_v = 0.63137 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 4.82, overshoot_pct = 0.18401, vref_v = 0.56907 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.3762, overshoot_pct = 0.0042916, vref_v = 0.63137 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 4.7001, overshoot_pct = 0.18395, vref_v = 0.56907 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.2565, overshoot_pct = 0.0042911, vref_v = 0.63137 |
| supply_step | trim_code=0 | excursion_pct = 1.4884 |
| supply_step | trim_code=31 | excursion_pct = 1.9488 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 1.3614e-05, error_pct = 0.0030313, vref_v = 0.56907..0.56907 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 1.3613e-05, error_pct = 0.00065346, vref_v = 0.63137..0.63137 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00015129, error_pct = 0.00015389, vref_v = 0.56392 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00015129, error_pct = 0.00074445, vref_v = 0.64499..0.64499 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 1.3615e-05, error_pct = 0.0030313, vref_v = 0.56907..0.56907 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 1.3613e-05, error_pct = 0.00065346, vref_v = 0.63137..0.63137 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00015129, error_pct = 0.00015389, vref_v = 0.56392..0.56392 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00015129, error_pct = 0.00074445, vref_v = 0.64499..0.64499 |
| current | trim_code=0 | idd_ua = 6.5922, ipd_na = 0.94247 |
| current | trim_code=31 | idd_ua = 7.1418, ipd_na = 0.90783 |
| trim | temp=27 | error_pct = -0.029633, vref_mid_v = 0.60102, code = 10, vref_v = 0.58777, tc_ppm = 26.531, t_inflect_c = 32.957 |
| trim | against own target | own target = 0.58722 V, error = 0.093 % |

- vref_trim_typical, met on the schematic: -0.02963349 % (at least -1, at most 1) at ss_bcs_cold_low temp=27
- vref_trim, met on the schematic: -0.02963349 % (at least -1, at most 1) at ss_bcs_cold_low temp=27
- tc, met on the schematic: 26.53114 ppm/C (at most 150) at ss_bcs_cold_low temp=27
- tc_stretch, met on the schematic: 26.53114 ppm/C (at most 60) at ss_bcs_cold_low temp=27
- inflection, met on the schematic: 32.95696 C (at least 20, at most 40) at ss_bcs_cold_low temp=27
- wake, met on the schematic: 5.319111 us (at most 10) at ss_bcs_cold_low trim_code=31; 2 values from 4.7516 to 5.3191
- wake_stretch, missed on the schematic: 5.319111 us (at most 3) at ss_bcs_cold_low trim_code=31; 2 values from 4.7516 to 5.3191, 2 outside
- startup, met on the schematic: 0.00303134 % (at most 1) at ss_bcs_cold_low ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.00015389 to 0.0030313
- phase_margin, met on the schematic: 66.165 deg (at least 50) at ss_bcs_cold_low trim_code=0; 2 values from 66.165 to 70.897
- idd_active, met on the schematic: 7.14179 uA (at most 12) at ss_bcs_cold_low trim_code=31; 2 values from 6.5922 to 7.1418
- idd_powerdown, met on the schematic: 0.942475 nA (at most 100) at ss_bcs_cold_low trim_code=0; 2 values from 0.90783 to 0.94247
- loop_gain, met on the schematic: 64.0275 dB (at least 60) at ss_bcs_cold_low trim_code=31; 2 values from 64.028 to 64.763
- zout_peaking, met on the schematic: 1.11657 (at most 1.5) at ss_bcs_cold_low trim_code=31; 2 values from 1.0746 to 1.1166
- wake_overshoot, met on the schematic: 0.1857775 % (at most 5) at ss_bcs_cold_low trim_code=0; 2 values from 0.0041949 to 0.18578
- wake_idle, met on the schematic: 5.284471 us (at most 10) at ss_bcs_cold_low idle=2e-05 trim_code=31; 6 values from 4.7001 to 5.2845
- wake_idle_overshoot, met on the schematic: 0.1847434 % (at most 5) at ss_bcs_cold_low idle=2e-05 trim_code=0; 6 values from 0.0042546 to 0.18474
- wake_glitch, met on the schematic: 5.340001 us (at most 10) at ss_bcs_cold_low glitch_at=1e-06 trim_code=31; 4 values from 4.7235 to 5.34
- wake_glitch_overshoot, met on the schematic: 0.186227 % (at most 5) at ss_bcs_cold_low glitch_at=1e-06 trim_code=0; 4 values from 0.0041336 to 0.18623
- wake_pulse, met on the schematic: 5.416594 us (at most 10) at ss_bcs_cold_low pulse=1e-08 trim_code=31; 6 values from 4.7001 to 5.4166
- wake_pulse_overshoot, met on the schematic: 0.1840119 % (at most 5) at ss_bcs_cold_low pulse=5e-08 trim_code=0; 6 values from 0.0042911 to 0.18401
- supply_step, met on the schematic: 1.94883 % (at most 5) at ss_bcs_cold_low trim_code=31; 2 values from 1.4884 to 1.9488
- startup_released, met on the schematic: 0.000151295 V (at most 0.1) at ss_bcs_cold_low ramp=0.001 temp=85 trim_code=0; 8 values from 1.3613e-05 to 0.00015129

## ss_bcs_cold_high

ss MOS, bcs passives, 1.32 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 59.415, dc_gain_db = 69.399, ugf_hz = 4.432e+05 |
| loop | trim_code=31 | pm_deg = 68.655, dc_gain_db = 68.791, ugf_hz = 3.8884e+05 |
| wake | trim_code=0 | t_wake_us = 4.6861, overshoot_pct = 2.4313, drive_v = 2.6584e-05, vref_v = 0.56926 |
| wake | trim_code=31 | t_wake_us = 4.3916, overshoot_pct = 0.0062762, drive_v = 2.6581e-05, vref_v = 0.63189 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 4.6732, overshoot_pct = 2.4074, vref_v = 0.56926 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 4.3891, overshoot_pct = 0.0062873, vref_v = 0.63189 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 4.6801, overshoot_pct = 2.4077, vref_v = 0.56926 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 4.3956, overshoot_pct = 0.0062878, vref_v = 0.63189 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 4.6826, overshoot_pct = 2.4109, vref_v = 0.56926 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 4.3954, overshoot_pct = 0.0062857, vref_v = 0.63189 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 4.6867, overshoot_pct = 2.4392, vref_v = 0.56926 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 4.389, overshoot_pct = 0.0062707, vref_v = 0.63189 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 4.6786, overshoot_pct = 2.4205, vref_v = 0.56926 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 4.3888, overshoot_pct = 0.0062812, vref_v = 0.63189 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 4.7547, overshoot_pct = 2.4063, vref_v = 0.56926 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 4.4719, overshoot_pct = 0.0062908, vref_v = 0.63189 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 4.7145, overshoot_pct = 2.4063, vref_v = 0.56926 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 4.4308, overshoot_pct = 0.0062882, vref_v = 0.63189 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 4.6732, overshoot_pct = 2.4074, vref_v = 0.56926 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 4.3891, overshoot_pct = 0.0062873, vref_v = 0.63189 |
| supply_step | trim_code=0 | excursion_pct = 1.4884 |
| supply_step | trim_code=31 | excursion_pct = 1.9488 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 2.6584e-05, error_pct = 0.002179, vref_v = 0.56926..0.56926 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 2.6584e-05, error_pct = 0.0011442, vref_v = 0.63189..0.63189 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00017252, error_pct = 0.005505, vref_v = 0.56412..0.56412 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00017252, error_pct = 0.014703, vref_v = 0.64566..0.64566 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 2.659e-05, error_pct = 0.002179, vref_v = 0.56926..0.56926 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 2.6589e-05, error_pct = 0.0011442, vref_v = 0.63189..0.63189 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00017253, error_pct = 0.005505, vref_v = 0.56412..0.56412 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00017252, error_pct = 0.014703, vref_v = 0.64566..0.64566 |
| current | trim_code=0 | idd_ua = 8.4019, ipd_na = 1.3919 |
| current | trim_code=31 | idd_ua = 8.9568, ipd_na = 1.3245 |
| trim | temp=27 | error_pct = -0.012465, vref_mid_v = 0.6013, code = 10, vref_v = 0.58804, tc_ppm = 26.324, t_inflect_c = 33.311 |
| trim | against own target | own target = 0.58736 V, error = 0.116 % |

- vref_trim_typical, met on the schematic: -0.01246473 % (at least -1, at most 1) at ss_bcs_cold_high temp=27
- vref_trim, met on the schematic: -0.01246473 % (at least -1, at most 1) at ss_bcs_cold_high temp=27
- tc, met on the schematic: 26.32392 ppm/C (at most 150) at ss_bcs_cold_high temp=27
- tc_stretch, met on the schematic: 26.32392 ppm/C (at most 60) at ss_bcs_cold_high temp=27
- inflection, met on the schematic: 33.31101 C (at least 20, at most 40) at ss_bcs_cold_high temp=27
- wake, met on the schematic: 4.686073 us (at most 10) at ss_bcs_cold_high trim_code=0; 2 values from 4.3916 to 4.6861
- wake_stretch, missed on the schematic: 4.686073 us (at most 3) at ss_bcs_cold_high trim_code=0; 2 values from 4.3916 to 4.6861, 2 outside
- startup, met on the schematic: 0.0147033 % (at most 1) at ss_bcs_cold_high ramp=1e-06 temp=85 trim_code=31; 8 values from 0.0011442 to 0.014703
- phase_margin, met on the schematic: 59.4152 deg (at least 50) at ss_bcs_cold_high trim_code=0; 2 values from 59.415 to 68.655
- idd_active, met on the schematic: 8.9568 uA (at most 12) at ss_bcs_cold_high trim_code=31; 2 values from 8.4019 to 8.9568
- idd_powerdown, met on the schematic: 1.39189 nA (at most 100) at ss_bcs_cold_high trim_code=0; 2 values from 1.3245 to 1.3919
- loop_gain, met on the schematic: 68.7909 dB (at least 60) at ss_bcs_cold_high trim_code=31; 2 values from 68.791 to 69.399
- zout_peaking, met on the schematic: 1.12866 (at most 1.5) at ss_bcs_cold_high trim_code=31; 2 values from 1.084 to 1.1287
- wake_overshoot, met on the schematic: 2.431258 % (at most 5) at ss_bcs_cold_high trim_code=0; 2 values from 0.0062762 to 2.4313
- wake_idle, met on the schematic: 4.682618 us (at most 10) at ss_bcs_cold_high idle=2e-05 trim_code=0; 6 values from 4.3891 to 4.6826
- wake_idle_overshoot, met on the schematic: 2.410881 % (at most 5) at ss_bcs_cold_high idle=2e-05 trim_code=0; 6 values from 0.0062857 to 2.4109
- wake_glitch, met on the schematic: 4.686716 us (at most 10) at ss_bcs_cold_high glitch_at=1e-06 trim_code=0; 4 values from 4.3888 to 4.6867
- wake_glitch_overshoot, met on the schematic: 2.439223 % (at most 5) at ss_bcs_cold_high glitch_at=1e-06 trim_code=0; 4 values from 0.0062707 to 2.4392
- wake_pulse, met on the schematic: 4.754709 us (at most 10) at ss_bcs_cold_high pulse=1e-08 trim_code=0; 6 values from 4.3891 to 4.7547
- wake_pulse_overshoot, met on the schematic: 2.407375 % (at most 5) at ss_bcs_cold_high pulse=2e-07 trim_code=0; 6 values from 0.0062873 to 2.4074
- supply_step, met on the schematic: 1.94883 % (at most 5) at ss_bcs_cold_high trim_code=31; 2 values from 1.4884 to 1.9488
- startup_released, met on the schematic: 0.000172525 V (at most 0.1) at ss_bcs_cold_high ramp=0.001 temp=85 trim_code=0; 8 values from 2.6584e-05 to 0.00017253

## ss_bcs_hot_low

ss MOS, bcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 69.235, dc_gain_db = 62.658, ugf_hz = 2.3487e+05 |
| loop | trim_code=31 | pm_deg = 73.259, dc_gain_db = 61.865, ugf_hz = 2.0559e+05 |
| wake | trim_code=0 | t_wake_us = 6.1448, overshoot_pct = 0.005726, drive_v = 0.00015129, vref_v = 0.56392 |
| wake | trim_code=31 | t_wake_us = 6.6286, overshoot_pct = 0.0020045, drive_v = 0.00015128, vref_v = 0.64499 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 6.124, overshoot_pct = 0.0057436, vref_v = 0.56392 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 6.5797, overshoot_pct = 0.0021242, vref_v = 0.64499 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 6.1359, overshoot_pct = 0.0057413, vref_v = 0.56392 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 6.5965, overshoot_pct = 0.0021049, vref_v = 0.64499 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 6.1379, overshoot_pct = 0.0057379, vref_v = 0.56392 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 6.6037, overshoot_pct = 0.0020832, vref_v = 0.64499 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 6.1341, overshoot_pct = 0.0057223, vref_v = 0.56392 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 6.6197, overshoot_pct = 0.0019949, vref_v = 0.64499 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 6.1287, overshoot_pct = 0.0057341, vref_v = 0.56392 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 6.6001, overshoot_pct = 0.0020602, vref_v = 0.64499 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 6.2965, overshoot_pct = 0.005743, vref_v = 0.56392 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 6.7527, overshoot_pct = 0.0021257, vref_v = 0.64499 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 6.2563, overshoot_pct = 0.0057422, vref_v = 0.56392 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 6.7124, overshoot_pct = 0.0021236, vref_v = 0.64499 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 6.124, overshoot_pct = 0.0057436, vref_v = 0.56392 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 6.5797, overshoot_pct = 0.0021242, vref_v = 0.64499 |
| supply_step | trim_code=0 | excursion_pct = 2.4388 |
| supply_step | trim_code=31 | excursion_pct = 2.8386 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 1.3614e-05, error_pct = 0.0030313, vref_v = 0.56907..0.56907 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 1.3613e-05, error_pct = 0.00065346, vref_v = 0.63137..0.63137 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00015129, error_pct = 0.00015389, vref_v = 0.56392 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00015129, error_pct = 0.00074445, vref_v = 0.64499..0.64499 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 1.3615e-05, error_pct = 0.0030313, vref_v = 0.56907..0.56907 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 1.3613e-05, error_pct = 0.00065346, vref_v = 0.63137..0.63137 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00015129, error_pct = 0.00015389, vref_v = 0.56392..0.56392 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00015129, error_pct = 0.00074445, vref_v = 0.64499..0.64499 |
| current | trim_code=0 | idd_ua = 7.5443, ipd_na = 4.9034 |
| current | trim_code=31 | idd_ua = 8.2476, ipd_na = 5.2002 |
| trim | temp=27 | error_pct = -0.029633, vref_mid_v = 0.60102, code = 10, vref_v = 0.58777, tc_ppm = 26.531, t_inflect_c = 32.957 |
| trim | against own target | own target = 0.58722 V, error = 0.093 % |

- vref_trim_typical, met on the schematic: -0.02963349 % (at least -1, at most 1) at ss_bcs_hot_low temp=27
- vref_trim, met on the schematic: -0.02963349 % (at least -1, at most 1) at ss_bcs_hot_low temp=27
- tc, met on the schematic: 26.53114 ppm/C (at most 150) at ss_bcs_hot_low temp=27
- tc_stretch, met on the schematic: 26.53114 ppm/C (at most 60) at ss_bcs_hot_low temp=27
- inflection, met on the schematic: 32.95696 C (at least 20, at most 40) at ss_bcs_hot_low temp=27
- wake, met on the schematic: 6.628635 us (at most 10) at ss_bcs_hot_low trim_code=31; 2 values from 6.1448 to 6.6286
- wake_stretch, missed on the schematic: 6.628635 us (at most 3) at ss_bcs_hot_low trim_code=31; 2 values from 6.1448 to 6.6286, 2 outside
- startup, met on the schematic: 0.00303134 % (at most 1) at ss_bcs_hot_low ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.00015389 to 0.0030313
- phase_margin, met on the schematic: 69.2352 deg (at least 50) at ss_bcs_hot_low trim_code=0; 2 values from 69.235 to 73.259
- idd_active, met on the schematic: 8.24761 uA (at most 12) at ss_bcs_hot_low trim_code=31; 2 values from 7.5443 to 8.2476
- idd_powerdown, met on the schematic: 5.20021 nA (at most 100) at ss_bcs_hot_low trim_code=31; 2 values from 4.9034 to 5.2002
- loop_gain, met on the schematic: 61.8648 dB (at least 60) at ss_bcs_hot_low trim_code=31; 2 values from 61.865 to 62.658
- zout_peaking, met on the schematic: 1.08627 (at most 1.5) at ss_bcs_hot_low trim_code=31; 2 values from 1.0526 to 1.0863
- wake_overshoot, met on the schematic: 0.005725955 % (at most 5) at ss_bcs_hot_low trim_code=0; 2 values from 0.0020045 to 0.005726
- wake_idle, met on the schematic: 6.603688 us (at most 10) at ss_bcs_hot_low idle=2e-05 trim_code=31; 6 values from 6.124 to 6.6037
- wake_idle_overshoot, met on the schematic: 0.00574364 % (at most 5) at ss_bcs_hot_low idle=2e-07 trim_code=0; 6 values from 0.0020832 to 0.0057436
- wake_glitch, met on the schematic: 6.619732 us (at most 10) at ss_bcs_hot_low glitch_at=1e-06 trim_code=31; 4 values from 6.1287 to 6.6197
- wake_glitch_overshoot, met on the schematic: 0.005734095 % (at most 5) at ss_bcs_hot_low glitch_at=3e-06 trim_code=0; 4 values from 0.0019949 to 0.0057341
- wake_pulse, met on the schematic: 6.752733 us (at most 10) at ss_bcs_hot_low pulse=1e-08 trim_code=31; 6 values from 6.124 to 6.7527
- wake_pulse_overshoot, met on the schematic: 0.00574364 % (at most 5) at ss_bcs_hot_low pulse=2e-07 trim_code=0; 6 values from 0.0021236 to 0.0057436
- supply_step, met on the schematic: 2.83865 % (at most 5) at ss_bcs_hot_low trim_code=31; 2 values from 2.4388 to 2.8386
- startup_released, met on the schematic: 0.000151295 V (at most 0.1) at ss_bcs_hot_low ramp=0.001 temp=85 trim_code=0; 8 values from 1.3613e-05 to 0.00015129

## ss_bcs_hot_high

ss MOS, bcs passives, 1.32 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 63.73, dc_gain_db = 66.716, ugf_hz = 3.2804e+05 |
| loop | trim_code=31 | pm_deg = 71.097, dc_gain_db = 66.194, ugf_hz = 2.8848e+05 |
| wake | trim_code=0 | t_wake_us = 5.6142, overshoot_pct = 0.0076603, drive_v = 0.00017252, vref_v = 0.56412 |
| wake | trim_code=31 | t_wake_us = 5.8922, overshoot_pct = 0.004702, drive_v = 0.00017252, vref_v = 0.64566 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.6099, overshoot_pct = 0.0076742, vref_v = 0.56412 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.8796, overshoot_pct = 0.0047245, vref_v = 0.64566 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.6174, overshoot_pct = 0.0076753, vref_v = 0.56412 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.8882, overshoot_pct = 0.0047213, vref_v = 0.64566 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.6173, overshoot_pct = 0.0076729, vref_v = 0.56412 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.8894, overshoot_pct = 0.0047189, vref_v = 0.64566 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.6046, overshoot_pct = 0.0076541, vref_v = 0.56412 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.886, overshoot_pct = 0.0046951, vref_v = 0.64566 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.608, overshoot_pct = 0.0076672, vref_v = 0.56412 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.8829, overshoot_pct = 0.0047116, vref_v = 0.64566 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.7151, overshoot_pct = 0.0076753, vref_v = 0.56412 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.9851, overshoot_pct = 0.0047241, vref_v = 0.64566 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.6751, overshoot_pct = 0.0076741, vref_v = 0.56412 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.9449, overshoot_pct = 0.0047243, vref_v = 0.64566 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.6099, overshoot_pct = 0.0076742, vref_v = 0.56412 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.8796, overshoot_pct = 0.0047245, vref_v = 0.64566 |
| supply_step | trim_code=0 | excursion_pct = 2.4388 |
| supply_step | trim_code=31 | excursion_pct = 2.8386 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 2.6584e-05, error_pct = 0.002179, vref_v = 0.56926..0.56926 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 2.6584e-05, error_pct = 0.0011442, vref_v = 0.63189..0.63189 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00017252, error_pct = 0.005505, vref_v = 0.56412..0.56412 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00017252, error_pct = 0.014703, vref_v = 0.64566..0.64566 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 2.659e-05, error_pct = 0.002179, vref_v = 0.56926..0.56926 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 2.6589e-05, error_pct = 0.0011442, vref_v = 0.63189..0.63189 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00017253, error_pct = 0.005505, vref_v = 0.56412..0.56412 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00017252, error_pct = 0.014703, vref_v = 0.64566..0.64566 |
| current | trim_code=0 | idd_ua = 9.2906, ipd_na = 6.0486 |
| current | trim_code=31 | idd_ua = 10.002, ipd_na = 6.3807 |
| trim | temp=27 | error_pct = -0.012465, vref_mid_v = 0.6013, code = 10, vref_v = 0.58804, tc_ppm = 26.324, t_inflect_c = 33.311 |
| trim | against own target | own target = 0.58736 V, error = 0.116 % |

- vref_trim_typical, met on the schematic: -0.01246473 % (at least -1, at most 1) at ss_bcs_hot_high temp=27
- vref_trim, met on the schematic: -0.01246473 % (at least -1, at most 1) at ss_bcs_hot_high temp=27
- tc, met on the schematic: 26.32392 ppm/C (at most 150) at ss_bcs_hot_high temp=27
- tc_stretch, met on the schematic: 26.32392 ppm/C (at most 60) at ss_bcs_hot_high temp=27
- inflection, met on the schematic: 33.31101 C (at least 20, at most 40) at ss_bcs_hot_high temp=27
- wake, met on the schematic: 5.892205 us (at most 10) at ss_bcs_hot_high trim_code=31; 2 values from 5.6142 to 5.8922
- wake_stretch, missed on the schematic: 5.892205 us (at most 3) at ss_bcs_hot_high trim_code=31; 2 values from 5.6142 to 5.8922, 2 outside
- startup, met on the schematic: 0.0147033 % (at most 1) at ss_bcs_hot_high ramp=1e-06 temp=85 trim_code=31; 8 values from 0.0011442 to 0.014703
- phase_margin, met on the schematic: 63.7302 deg (at least 50) at ss_bcs_hot_high trim_code=0; 2 values from 63.73 to 71.097
- idd_active, met on the schematic: 10.002 uA (at most 12) at ss_bcs_hot_high trim_code=31; 2 values from 9.2906 to 10.002
- idd_powerdown, met on the schematic: 6.3807 nA (at most 100) at ss_bcs_hot_high trim_code=31; 2 values from 6.0486 to 6.3807
- loop_gain, met on the schematic: 66.1938 dB (at least 60) at ss_bcs_hot_high trim_code=31; 2 values from 66.194 to 66.716
- zout_peaking, met on the schematic: 1.10317 (at most 1.5) at ss_bcs_hot_high trim_code=31; 2 values from 1.0649 to 1.1032
- wake_overshoot, met on the schematic: 0.007660287 % (at most 5) at ss_bcs_hot_high trim_code=0; 2 values from 0.004702 to 0.0076603
- wake_idle, met on the schematic: 5.889395 us (at most 10) at ss_bcs_hot_high idle=2e-05 trim_code=31; 6 values from 5.6099 to 5.8894
- wake_idle_overshoot, met on the schematic: 0.007675342 % (at most 5) at ss_bcs_hot_high idle=2e-06 trim_code=0; 6 values from 0.0047189 to 0.0076753
- wake_glitch, met on the schematic: 5.886024 us (at most 10) at ss_bcs_hot_high glitch_at=1e-06 trim_code=31; 4 values from 5.6046 to 5.886
- wake_glitch_overshoot, met on the schematic: 0.007667169 % (at most 5) at ss_bcs_hot_high glitch_at=3e-06 trim_code=0; 4 values from 0.0046951 to 0.0076672
- wake_pulse, met on the schematic: 5.985116 us (at most 10) at ss_bcs_hot_high pulse=1e-08 trim_code=31; 6 values from 5.6099 to 5.9851
- wake_pulse_overshoot, met on the schematic: 0.007675336 % (at most 5) at ss_bcs_hot_high pulse=1e-08 trim_code=0; 6 values from 0.0047241 to 0.0076753
- supply_step, met on the schematic: 2.83865 % (at most 5) at ss_bcs_hot_high trim_code=31; 2 values from 2.4388 to 2.8386
- startup_released, met on the schematic: 0.000172525 V (at most 0.1) at ss_bcs_hot_high ramp=0.001 temp=85 trim_code=0; 8 values from 2.6584e-05 to 0.00017253

## ff_wcs_cold_low

ff MOS, wcs passives, 1.08 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 69.248, dc_gain_db = 69.132, ugf_hz = 2.8082e+05 |
| loop | trim_code=31 | pm_deg = 63.076, dc_gain_db = 68.492, ugf_hz = 2.426e+05 |
| wake | trim_code=0 | t_wake_us = 6.5183, overshoot_pct = 0.00091498, drive_v = 0.00013696, vref_v = 0.47732 |
| wake | trim_code=31 | t_wake_us = 6.7727, overshoot_pct = 2.4748e-06, drive_v = 0.00013695, vref_v = 0.54082 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 6.4915, overshoot_pct = 0.00097149, vref_v = 0.47732 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 6.7375, overshoot_pct = 2.7288e-06, vref_v = 0.54082 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 6.5038, overshoot_pct = 0.00095551, vref_v = 0.47732 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 6.7526, overshoot_pct = 2.4088e-06, vref_v = 0.54082 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 6.5081, overshoot_pct = 0.00094149, vref_v = 0.47732 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 6.7596, overshoot_pct = 2.0736e-06, vref_v = 0.54082 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 6.5237, overshoot_pct = 0.00086622, vref_v = 0.47732 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 6.785, overshoot_pct = 1.7922e-06, vref_v = 0.54082 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 6.5072, overshoot_pct = 0.00091856, vref_v = 0.47732 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 6.7618, overshoot_pct = 2.165e-06, vref_v = 0.54082 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 6.5642, overshoot_pct = 0.00097792, vref_v = 0.47732 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 6.8066, overshoot_pct = 2.4544e-06, vref_v = 0.54082 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 6.5221, overshoot_pct = 0.00097639, vref_v = 0.47732 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 6.7663, overshoot_pct = 2.0055e-06, vref_v = 0.54082 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 6.4915, overshoot_pct = 0.00097149, vref_v = 0.47732 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 6.7375, overshoot_pct = 2.7288e-06, vref_v = 0.54082 |
| supply_step | trim_code=0 | excursion_pct = 1.3841 |
| supply_step | trim_code=31 | excursion_pct = 1.8912 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00013697, error_pct = 0.00031291, vref_v = 0.47732..0.47732 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00013695, error_pct = 6.8301e-05, vref_v = 0.54082..0.54082 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0049659, error_pct = 0.00045399, vref_v = 0.46054..0.46054 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0049661, error_pct = 0.00096993, vref_v = 0.54244..0.54244 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00013697, error_pct = 0.00031291, vref_v = 0.47732..0.47732 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00013696, error_pct = 6.8301e-05, vref_v = 0.54082..0.54082 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0049659, error_pct = 0.00045399, vref_v = 0.46054..0.46054 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0049661, error_pct = 0.00096993, vref_v = 0.54244..0.54244 |
| current | trim_code=0 | idd_ua = 6.304, ipd_na = 3.4878 |
| current | trim_code=31 | idd_ua = 6.7768, ipd_na = 3.5813 |
| trim | temp=27 | error_pct = 0.22539, vref_mid_v = 0.50661, code = 26, vref_v = 0.53126, tc_ppm = 81.876, t_inflect_c = 29.091 |
| trim | against own target | own target = 0.53440 V, error = -0.588 % |

- vref_trim_typical, met on the schematic: 0.2253869 % (at least -1, at most 1) at ff_wcs_cold_low temp=27
- vref_trim, met on the schematic: 0.2253869 % (at least -1, at most 1) at ff_wcs_cold_low temp=27
- tc, met on the schematic: 81.87634 ppm/C (at most 150) at ff_wcs_cold_low temp=27
- tc_stretch, missed on the schematic: 81.87634 ppm/C (at most 60) at ff_wcs_cold_low temp=27
- inflection, met on the schematic: 29.09104 C (at least 20, at most 40) at ff_wcs_cold_low temp=27
- wake, met on the schematic: 6.772652 us (at most 10) at ff_wcs_cold_low trim_code=31; 2 values from 6.5183 to 6.7727
- wake_stretch, missed on the schematic: 6.772652 us (at most 3) at ff_wcs_cold_low trim_code=31; 2 values from 6.5183 to 6.7727, 2 outside
- startup, met on the schematic: 0.000969927 % (at most 1) at ff_wcs_cold_low ramp=1e-06 temp=85 trim_code=31; 8 values from 6.8301e-05 to 0.00096993
- phase_margin, met on the schematic: 63.0762 deg (at least 50) at ff_wcs_cold_low trim_code=31; 2 values from 63.076 to 69.248
- idd_active, met on the schematic: 6.77676 uA (at most 12) at ff_wcs_cold_low trim_code=31; 2 values from 6.304 to 6.7768
- idd_powerdown, met on the schematic: 3.58132 nA (at most 100) at ff_wcs_cold_low trim_code=31; 2 values from 3.4878 to 3.5813
- loop_gain, met on the schematic: 68.4924 dB (at least 60) at ff_wcs_cold_low trim_code=31; 2 values from 68.492 to 69.132
- zout_peaking, met on the schematic: 1.1928 (at most 1.5) at ff_wcs_cold_low trim_code=31; 2 values from 1.1404 to 1.1928
- wake_overshoot, met on the schematic: 0.0009149813 % (at most 5) at ff_wcs_cold_low trim_code=0; 2 values from 2.4748e-06 to 0.00091498
- wake_idle, met on the schematic: 6.759557 us (at most 10) at ff_wcs_cold_low idle=2e-05 trim_code=31; 6 values from 6.4915 to 6.7596
- wake_idle_overshoot, met on the schematic: 0.0009714949 % (at most 5) at ff_wcs_cold_low idle=2e-07 trim_code=0; 6 values from 2.0736e-06 to 0.00097149
- wake_glitch, met on the schematic: 6.784957 us (at most 10) at ff_wcs_cold_low glitch_at=1e-06 trim_code=31; 4 values from 6.5072 to 6.785
- wake_glitch_overshoot, met on the schematic: 0.0009185629 % (at most 5) at ff_wcs_cold_low glitch_at=3e-06 trim_code=0; 4 values from 1.7922e-06 to 0.00091856
- wake_pulse, met on the schematic: 6.806566 us (at most 10) at ff_wcs_cold_low pulse=1e-08 trim_code=31; 6 values from 6.4915 to 6.8066
- wake_pulse_overshoot, met on the schematic: 0.0009779163 % (at most 5) at ff_wcs_cold_low pulse=1e-08 trim_code=0; 6 values from 2.0055e-06 to 0.00097792
- supply_step, met on the schematic: 1.89115 % (at most 5) at ff_wcs_cold_low trim_code=31; 2 values from 1.3841 to 1.8912
- startup_released, met on the schematic: 0.00496606 V (at most 0.1) at ff_wcs_cold_low ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00013695 to 0.0049661

## ff_wcs_cold_high

ff MOS, wcs passives, 1.32 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 65.911, dc_gain_db = 72.681, ugf_hz = 3.9044e+05 |
| loop | trim_code=31 | pm_deg = 62.169, dc_gain_db = 72.154, ugf_hz = 3.3623e+05 |
| wake | trim_code=0 | t_wake_us = 6.606, overshoot_pct = 0.0004169, drive_v = 0.00029015, vref_v = 0.47762 |
| wake | trim_code=31 | t_wake_us = 6.5638, overshoot_pct = 2.9567e-06, drive_v = 0.00029013, vref_v = 0.5413 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 6.5974, overshoot_pct = 0.00041215, vref_v = 0.47762 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 6.5489, overshoot_pct = 3.1003e-06, vref_v = 0.5413 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 6.6039, overshoot_pct = 0.00041241, vref_v = 0.47762 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 6.5569, overshoot_pct = 4.1816e-06, vref_v = 0.5413 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 6.604, overshoot_pct = 0.0004116, vref_v = 0.47762 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 6.5593, overshoot_pct = 3.078e-06, vref_v = 0.5413 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 6.6001, overshoot_pct = 0.00040817, vref_v = 0.47762 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 6.563, overshoot_pct = 2.8046e-06, vref_v = 0.5413 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 6.5994, overshoot_pct = 0.00040985, vref_v = 0.47762 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 6.5571, overshoot_pct = 2.8534e-06, vref_v = 0.5413 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 6.6452, overshoot_pct = 0.00041322, vref_v = 0.47762 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 6.5954, overshoot_pct = 3.6019e-06, vref_v = 0.5413 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 6.6052, overshoot_pct = 0.00041212, vref_v = 0.47762 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 6.5554, overshoot_pct = 2.9886e-06, vref_v = 0.5413 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 6.5974, overshoot_pct = 0.00041215, vref_v = 0.47762 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 6.5489, overshoot_pct = 3.1003e-06, vref_v = 0.5413 |
| supply_step | trim_code=0 | excursion_pct = 1.3841 |
| supply_step | trim_code=31 | excursion_pct = 1.8912 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00029015, error_pct = 0.00029611, vref_v = 0.47762 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00029013, error_pct = 7.6303e-05, vref_v = 0.5413..0.5413 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0050167, error_pct = 9.0504e-05, vref_v = 0.46097 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.005017, error_pct = 4.4488e-05, vref_v = 0.54312..0.54312 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00029016, error_pct = 0.00029611, vref_v = 0.47762 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00029014, error_pct = 7.6303e-05, vref_v = 0.5413..0.5413 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0050167, error_pct = 9.0504e-05, vref_v = 0.46097 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.005017, error_pct = 4.4488e-05, vref_v = 0.54312..0.54312 |
| current | trim_code=0 | idd_ua = 7.8311, ipd_na = 7.8816 |
| current | trim_code=31 | idd_ua = 8.3371, ipd_na = 7.6244 |
| trim | temp=27 | error_pct = 0.24044, vref_mid_v = 0.50675, code = 26, vref_v = 0.53143, tc_ppm = 80.178, t_inflect_c = 28.979 |
| trim | against own target | own target = 0.53463 V, error = -0.599 % |

- vref_trim_typical, met on the schematic: 0.2404409 % (at least -1, at most 1) at ff_wcs_cold_high temp=27
- vref_trim, met on the schematic: 0.2404409 % (at least -1, at most 1) at ff_wcs_cold_high temp=27
- tc, met on the schematic: 80.17802 ppm/C (at most 150) at ff_wcs_cold_high temp=27
- tc_stretch, missed on the schematic: 80.17802 ppm/C (at most 60) at ff_wcs_cold_high temp=27
- inflection, met on the schematic: 28.97882 C (at least 20, at most 40) at ff_wcs_cold_high temp=27
- wake, met on the schematic: 6.606012 us (at most 10) at ff_wcs_cold_high trim_code=0; 2 values from 6.5638 to 6.606
- wake_stretch, missed on the schematic: 6.606012 us (at most 3) at ff_wcs_cold_high trim_code=0; 2 values from 6.5638 to 6.606, 2 outside
- startup, met on the schematic: 0.00029611 % (at most 1) at ff_wcs_cold_high ramp=1e-06 temp=-20 trim_code=0; 8 values from 4.4488e-05 to 0.00029611
- phase_margin, met on the schematic: 62.1685 deg (at least 50) at ff_wcs_cold_high trim_code=31; 2 values from 62.169 to 65.911
- idd_active, met on the schematic: 8.33712 uA (at most 12) at ff_wcs_cold_high trim_code=31; 2 values from 7.8311 to 8.3371
- idd_powerdown, met on the schematic: 7.88162 nA (at most 100) at ff_wcs_cold_high trim_code=0; 2 values from 7.6244 to 7.8816
- loop_gain, met on the schematic: 72.1544 dB (at least 60) at ff_wcs_cold_high trim_code=31; 2 values from 72.154 to 72.681
- zout_peaking, met on the schematic: 1.20054 (at most 1.5) at ff_wcs_cold_high trim_code=31; 2 values from 1.1459 to 1.2005
- wake_overshoot, met on the schematic: 0.0004168994 % (at most 5) at ff_wcs_cold_high trim_code=0; 2 values from 2.9567e-06 to 0.0004169
- wake_idle, met on the schematic: 6.604025 us (at most 10) at ff_wcs_cold_high idle=2e-05 trim_code=0; 6 values from 6.5489 to 6.604
- wake_idle_overshoot, met on the schematic: 0.000412411 % (at most 5) at ff_wcs_cold_high idle=2e-06 trim_code=0; 6 values from 3.078e-06 to 0.00041241
- wake_glitch, met on the schematic: 6.600101 us (at most 10) at ff_wcs_cold_high glitch_at=1e-06 trim_code=0; 4 values from 6.5571 to 6.6001
- wake_glitch_overshoot, met on the schematic: 0.000409852 % (at most 5) at ff_wcs_cold_high glitch_at=3e-06 trim_code=0; 4 values from 2.8046e-06 to 0.00040985
- wake_pulse, met on the schematic: 6.64517 us (at most 10) at ff_wcs_cold_high pulse=1e-08 trim_code=0; 6 values from 6.5489 to 6.6452
- wake_pulse_overshoot, met on the schematic: 0.0004132152 % (at most 5) at ff_wcs_cold_high pulse=1e-08 trim_code=0; 6 values from 2.9886e-06 to 0.00041322
- supply_step, met on the schematic: 1.89115 % (at most 5) at ff_wcs_cold_high trim_code=31; 2 values from 1.3841 to 1.8912
- startup_released, met on the schematic: 0.00501697 V (at most 0.1) at ff_wcs_cold_high ramp=0.001 temp=85 trim_code=31; 8 values from 0.00029013 to 0.005017

## ff_wcs_hot_low

ff MOS, wcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 72.129, dc_gain_db = 63.714, ugf_hz = 1.9794e+05 |
| loop | trim_code=31 | pm_deg = 65.695, dc_gain_db = 64.059, ugf_hz = 1.7477e+05 |
| wake | trim_code=0 | t_wake_us = 8.8421, overshoot_pct = 1.1726e-06, drive_v = 0.0049659, vref_v = 0.46054 |
| wake | trim_code=31 | t_wake_us = 9.1624, overshoot_pct = 1.2022e-06, drive_v = 0.004966, vref_v = 0.54244 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 8.8222, overshoot_pct = 1.5637e-07, vref_v = 0.46054 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 9.13, overshoot_pct = 9.2974e-07, vref_v = 0.54244 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 8.8332, overshoot_pct = 1.2245e-06, vref_v = 0.46054 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 9.1426, overshoot_pct = 1.4749e-06, vref_v = 0.54244 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 8.8361, overshoot_pct = 5.0497e-07, vref_v = 0.46054 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 9.1476, overshoot_pct = 1.0443e-06, vref_v = 0.54244 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 8.8333, overshoot_pct = 1.1978e-06, vref_v = 0.46054 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 9.1485, overshoot_pct = 4.286e-07, vref_v = 0.54244 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 8.8298, overshoot_pct = 1.2417e-06, vref_v = 0.46054 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 9.1436, overshoot_pct = 4.5637e-07, vref_v = 0.54244 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 8.9189, overshoot_pct = 1.0513e-06, vref_v = 0.46054 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 9.2274, overshoot_pct = 7.1844e-07, vref_v = 0.54244 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 8.8785, overshoot_pct = 2.9269e-07, vref_v = 0.46054 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 9.1867, overshoot_pct = 1.4198e-06, vref_v = 0.54244 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 8.8222, overshoot_pct = 1.5637e-07, vref_v = 0.46054 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 9.13, overshoot_pct = 9.2974e-07, vref_v = 0.54244 |
| supply_step | trim_code=0 | excursion_pct = 2.6416 |
| supply_step | trim_code=31 | excursion_pct = 2.9008 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00013697, error_pct = 0.00031291, vref_v = 0.47732..0.47732 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00013695, error_pct = 6.8301e-05, vref_v = 0.54082..0.54082 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0049659, error_pct = 0.00045399, vref_v = 0.46054..0.46054 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0049661, error_pct = 0.00096993, vref_v = 0.54244..0.54244 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00013697, error_pct = 0.00031291, vref_v = 0.47732..0.47732 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00013696, error_pct = 6.8301e-05, vref_v = 0.54082..0.54082 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0049659, error_pct = 0.00045399, vref_v = 0.46054..0.46054 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0049661, error_pct = 0.00096993, vref_v = 0.54244..0.54244 |
| current | trim_code=0 | idd_ua = 7.1281, ipd_na = 54.594 |
| current | trim_code=31 | idd_ua = 7.7387, ipd_na = 75.597 |
| trim | temp=27 | error_pct = 0.22539, vref_mid_v = 0.50661, code = 26, vref_v = 0.53126, tc_ppm = 81.876, t_inflect_c = 29.091 |
| trim | against own target | own target = 0.53440 V, error = -0.588 % |

- vref_trim_typical, met on the schematic: 0.2253869 % (at least -1, at most 1) at ff_wcs_hot_low temp=27
- vref_trim, met on the schematic: 0.2253869 % (at least -1, at most 1) at ff_wcs_hot_low temp=27
- tc, met on the schematic: 81.87634 ppm/C (at most 150) at ff_wcs_hot_low temp=27
- tc_stretch, missed on the schematic: 81.87634 ppm/C (at most 60) at ff_wcs_hot_low temp=27
- inflection, met on the schematic: 29.09104 C (at least 20, at most 40) at ff_wcs_hot_low temp=27
- wake, met on the schematic: 9.162355 us (at most 10) at ff_wcs_hot_low trim_code=31; 2 values from 8.8421 to 9.1624
- wake_stretch, missed on the schematic: 9.162355 us (at most 3) at ff_wcs_hot_low trim_code=31; 2 values from 8.8421 to 9.1624, 2 outside
- startup, met on the schematic: 0.000969927 % (at most 1) at ff_wcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 6.8301e-05 to 0.00096993
- phase_margin, met on the schematic: 65.6948 deg (at least 50) at ff_wcs_hot_low trim_code=31; 2 values from 65.695 to 72.129
- idd_active, met on the schematic: 7.73866 uA (at most 12) at ff_wcs_hot_low trim_code=31; 2 values from 7.1281 to 7.7387
- idd_powerdown, met on the schematic: 75.5968 nA (at most 100) at ff_wcs_hot_low trim_code=31; 2 values from 54.594 to 75.597
- loop_gain, met on the schematic: 63.714 dB (at least 60) at ff_wcs_hot_low trim_code=0; 2 values from 63.714 to 64.059
- zout_peaking, met on the schematic: 1.15773 (at most 1.5) at ff_wcs_hot_low trim_code=31; 2 values from 1.1124 to 1.1577
- wake_overshoot, met on the schematic: 1.202242e-06 % (at most 5) at ff_wcs_hot_low trim_code=31; 2 values from 1.1726e-06 to 1.2022e-06
- wake_idle, met on the schematic: 9.147563 us (at most 10) at ff_wcs_hot_low idle=2e-05 trim_code=31; 6 values from 8.8222 to 9.1476
- wake_idle_overshoot, met on the schematic: 1.474941e-06 % (at most 5) at ff_wcs_hot_low idle=2e-06 trim_code=31; 6 values from 1.5637e-07 to 1.4749e-06
- wake_glitch, met on the schematic: 9.14849 us (at most 10) at ff_wcs_hot_low glitch_at=1e-06 trim_code=31; 4 values from 8.8298 to 9.1485
- wake_glitch_overshoot, met on the schematic: 1.241666e-06 % (at most 5) at ff_wcs_hot_low glitch_at=3e-06 trim_code=0; 4 values from 4.286e-07 to 1.2417e-06
- wake_pulse, met on the schematic: 9.227448 us (at most 10) at ff_wcs_hot_low pulse=1e-08 trim_code=31; 6 values from 8.8222 to 9.2274
- wake_pulse_overshoot, met on the schematic: 1.419787e-06 % (at most 5) at ff_wcs_hot_low pulse=5e-08 trim_code=31; 6 values from 1.5637e-07 to 1.4198e-06
- supply_step, met on the schematic: 2.90083 % (at most 5) at ff_wcs_hot_low trim_code=31; 2 values from 2.6416 to 2.9008
- startup_released, met on the schematic: 0.00496606 V (at most 0.1) at ff_wcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00013695 to 0.0049661

## ff_wcs_hot_high

ff MOS, wcs passives, 1.32 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 71.413, dc_gain_db = 63.483, ugf_hz = 2.6457e+05 |
| loop | trim_code=31 | pm_deg = 65.019, dc_gain_db = 65.379, ugf_hz = 2.3394e+05 |
| wake | trim_code=0 | t_wake_us = 8.3263, overshoot_pct = 3.5246e-07, drive_v = 0.0050167, vref_v = 0.46097 |
| wake | trim_code=31 | t_wake_us = 8.5823, overshoot_pct = 2.7434e-07, drive_v = 0.005017, vref_v = 0.54312 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 8.3151, overshoot_pct = 1.2799e-06, vref_v = 0.46097 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 8.5699, overshoot_pct = 1.6537e-06, vref_v = 0.54312 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 8.3241, overshoot_pct = 7.8771e-07, vref_v = 0.46097 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 8.5791, overshoot_pct = 1.1045e-06, vref_v = 0.54312 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 8.3241, overshoot_pct = 4.3548e-07, vref_v = 0.46097 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 8.5797, overshoot_pct = 1.559e-06, vref_v = 0.54312 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 8.3204, overshoot_pct = 6.4929e-07, vref_v = 0.46097 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 8.576, overshoot_pct = 3.1264e-07, vref_v = 0.54312 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 8.3184, overshoot_pct = 7.1685e-07, vref_v = 0.46097 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 8.5738, overshoot_pct = 4.7964e-07, vref_v = 0.54312 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 8.3849, overshoot_pct = 1.7822e-06, vref_v = 0.46097 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 8.6394, overshoot_pct = 9.9006e-07, vref_v = 0.54312 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 8.3446, overshoot_pct = 8.7675e-07, vref_v = 0.46097 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 8.5991, overshoot_pct = 2.998e-06, vref_v = 0.54312 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 8.3151, overshoot_pct = 1.2799e-06, vref_v = 0.46097 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 8.5699, overshoot_pct = 1.6537e-06, vref_v = 0.54312 |
| supply_step | trim_code=0 | excursion_pct = 2.6416 |
| supply_step | trim_code=31 | excursion_pct = 2.9008 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00029015, error_pct = 0.00029611, vref_v = 0.47762 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00029013, error_pct = 7.6303e-05, vref_v = 0.5413..0.5413 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0050167, error_pct = 9.0504e-05, vref_v = 0.46097 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.005017, error_pct = 4.4488e-05, vref_v = 0.54312..0.54312 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00029016, error_pct = 0.00029611, vref_v = 0.47762 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00029014, error_pct = 7.6303e-05, vref_v = 0.5413..0.5413 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0050167, error_pct = 9.0504e-05, vref_v = 0.46097 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.005017, error_pct = 4.4488e-05, vref_v = 0.54312..0.54312 |
| current | trim_code=0 | idd_ua = 8.615, ipd_na = 67.933 |
| current | trim_code=31 | idd_ua = 9.2888, ipd_na = 93.258 |
| trim | temp=27 | error_pct = 0.24044, vref_mid_v = 0.50675, code = 26, vref_v = 0.53143, tc_ppm = 80.178, t_inflect_c = 28.979 |
| trim | against own target | own target = 0.53463 V, error = -0.599 % |

- vref_trim_typical, met on the schematic: 0.2404409 % (at least -1, at most 1) at ff_wcs_hot_high temp=27
- vref_trim, met on the schematic: 0.2404409 % (at least -1, at most 1) at ff_wcs_hot_high temp=27
- tc, met on the schematic: 80.17802 ppm/C (at most 150) at ff_wcs_hot_high temp=27
- tc_stretch, missed on the schematic: 80.17802 ppm/C (at most 60) at ff_wcs_hot_high temp=27
- inflection, met on the schematic: 28.97882 C (at least 20, at most 40) at ff_wcs_hot_high temp=27
- wake, met on the schematic: 8.582262 us (at most 10) at ff_wcs_hot_high trim_code=31; 2 values from 8.3263 to 8.5823
- wake_stretch, missed on the schematic: 8.582262 us (at most 3) at ff_wcs_hot_high trim_code=31; 2 values from 8.3263 to 8.5823, 2 outside
- startup, met on the schematic: 0.00029611 % (at most 1) at ff_wcs_hot_high ramp=1e-06 temp=-20 trim_code=0; 8 values from 4.4488e-05 to 0.00029611
- phase_margin, met on the schematic: 65.0187 deg (at least 50) at ff_wcs_hot_high trim_code=31; 2 values from 65.019 to 71.413
- idd_active, met on the schematic: 9.28877 uA (at most 12) at ff_wcs_hot_high trim_code=31; 2 values from 8.615 to 9.2888
- idd_powerdown, met on the schematic: 93.2578 nA (at most 100) at ff_wcs_hot_high trim_code=31; 2 values from 67.933 to 93.258
- loop_gain, met on the schematic: 63.4832 dB (at least 60) at ff_wcs_hot_high trim_code=0; 2 values from 63.483 to 65.379
- zout_peaking, met on the schematic: 1.17212 (at most 1.5) at ff_wcs_hot_high trim_code=31; 2 values from 1.1228 to 1.1721
- wake_overshoot, met on the schematic: 3.524646e-07 % (at most 5) at ff_wcs_hot_high trim_code=0; 2 values from 2.7434e-07 to 3.5246e-07
- wake_idle, met on the schematic: 8.579687 us (at most 10) at ff_wcs_hot_high idle=2e-05 trim_code=31; 6 values from 8.3151 to 8.5797
- wake_idle_overshoot, met on the schematic: 1.653653e-06 % (at most 5) at ff_wcs_hot_high idle=2e-07 trim_code=31; 6 values from 4.3548e-07 to 1.6537e-06
- wake_glitch, met on the schematic: 8.576021 us (at most 10) at ff_wcs_hot_high glitch_at=1e-06 trim_code=31; 4 values from 8.3184 to 8.576
- wake_glitch_overshoot, met on the schematic: 7.168506e-07 % (at most 5) at ff_wcs_hot_high glitch_at=3e-06 trim_code=0; 4 values from 3.1264e-07 to 7.1685e-07
- wake_pulse, met on the schematic: 8.639366 us (at most 10) at ff_wcs_hot_high pulse=1e-08 trim_code=31; 6 values from 8.3151 to 8.6394
- wake_pulse_overshoot, met on the schematic: 2.998003e-06 % (at most 5) at ff_wcs_hot_high pulse=5e-08 trim_code=31; 6 values from 8.7675e-07 to 2.998e-06
- supply_step, met on the schematic: 2.90083 % (at most 5) at ff_wcs_hot_high trim_code=31; 2 values from 2.6416 to 2.9008
- startup_released, met on the schematic: 0.00501697 V (at most 0.1) at ff_wcs_hot_high ramp=0.001 temp=85 trim_code=31; 8 values from 0.00029013 to 0.005017

## tt_wcs_27

tt MOS, wcs passives, 1.2 V, 27 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 70.901, dc_gain_db = 68.299, ugf_hz = 2.5927e+05 |
| loop | trim_code=31 | pm_deg = 64.574, dc_gain_db = 67.743, ugf_hz = 2.2659e+05 |
| wake | trim_code=0 | t_wake_us = 7.3497, overshoot_pct = 0.0020427, drive_v = 0.00014069, vref_v = 0.52143 |
| wake | trim_code=31 | t_wake_us = 7.6394, overshoot_pct = 5.4135e-05, drive_v = 0.00014068, vref_v = 0.59212 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 7.3303, overshoot_pct = 0.0020695, vref_v = 0.52143 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 7.616, overshoot_pct = 5.9833e-05, vref_v = 0.59212 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 7.3417, overshoot_pct = 0.0020619, vref_v = 0.52143 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 7.6291, overshoot_pct = 5.7398e-05, vref_v = 0.59212 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 7.3447, overshoot_pct = 0.0020527, vref_v = 0.52143 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 7.6335, overshoot_pct = 5.4683e-05, vref_v = 0.59212 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 7.3561, overshoot_pct = 0.0019937, vref_v = 0.52143 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 7.6508, overshoot_pct = 4.446e-05, vref_v = 0.59212 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 7.3414, overshoot_pct = 0.0020371, vref_v = 0.52143 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 7.6315, overshoot_pct = 5.2199e-05, vref_v = 0.59212 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 7.4287, overshoot_pct = 0.0020713, vref_v = 0.52143 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 7.714, overshoot_pct = 5.9519e-05, vref_v = 0.59212 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 7.3887, overshoot_pct = 0.0020715, vref_v = 0.52143 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 7.6742, overshoot_pct = 5.934e-05, vref_v = 0.59212 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 7.3303, overshoot_pct = 0.0020695, vref_v = 0.52143 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 7.616, overshoot_pct = 5.9833e-05, vref_v = 0.59212 |
| supply_step | trim_code=0 | excursion_pct = 1.9573 |
| supply_step | trim_code=31 | excursion_pct = 2.3717 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 5.9339e-05, error_pct = 0.0028297, vref_v = 0.52464..0.52465 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 5.9333e-05, error_pct = 0.00026127, vref_v = 0.58721 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00098055, error_pct = 0.00014452, vref_v = 0.51353..0.51353 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00098054, error_pct = 0.00017109, vref_v = 0.59429..0.59429 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 5.934e-05, error_pct = 0.0028297, vref_v = 0.52464..0.52465 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 5.9334e-05, error_pct = 0.00026127, vref_v = 0.58721 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00098055, error_pct = 0.00014452, vref_v = 0.51353..0.51353 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00098054, error_pct = 0.00017109, vref_v = 0.59429..0.59429 |
| current | trim_code=0 | idd_ua = 7.0156, ipd_na = 3.2592 |
| current | trim_code=31 | idd_ua = 7.532, ipd_na = 3.3874 |
| trim | temp=27 | error_pct = -0.086838, vref_mid_v = 0.55427, code = 18, vref_v = 0.5588, tc_ppm = 42.382, t_inflect_c = 23.077 |
| trim | against own target | own target = 0.56377 V, error = -0.881 % |

- vref_trim_typical, met on the schematic: -0.08683807 % (at least -1, at most 1) at tt_wcs_27 temp=27
- vref_trim, met on the schematic: -0.08683807 % (at least -1, at most 1) at tt_wcs_27 temp=27
- tc, met on the schematic: 42.38229 ppm/C (at most 150) at tt_wcs_27 temp=27
- tc_stretch, met on the schematic: 42.38229 ppm/C (at most 60) at tt_wcs_27 temp=27
- inflection, met on the schematic: 23.07653 C (at least 20, at most 40) at tt_wcs_27 temp=27
- wake, met on the schematic: 7.639396 us (at most 10) at tt_wcs_27 trim_code=31; 2 values from 7.3497 to 7.6394
- wake_stretch, missed on the schematic: 7.639396 us (at most 3) at tt_wcs_27 trim_code=31; 2 values from 7.3497 to 7.6394, 2 outside
- startup, met on the schematic: 0.00282968 % (at most 1) at tt_wcs_27 ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.00014452 to 0.0028297
- phase_margin, met on the schematic: 64.5741 deg (at least 50) at tt_wcs_27 trim_code=31; 2 values from 64.574 to 70.901
- idd_active, met on the schematic: 7.53205 uA (at most 12) at tt_wcs_27 trim_code=31; 2 values from 7.0156 to 7.532
- idd_powerdown, met on the schematic: 3.3874 nA (at most 100) at tt_wcs_27 trim_code=31; 2 values from 3.2592 to 3.3874
- loop_gain, met on the schematic: 67.7433 dB (at least 60) at tt_wcs_27 trim_code=31; 2 values from 67.743 to 68.299
- zout_peaking, met on the schematic: 1.17469 (at most 1.5) at tt_wcs_27 trim_code=31; 2 values from 1.1252 to 1.1747
- wake_overshoot, met on the schematic: 0.00204271 % (at most 5) at tt_wcs_27 trim_code=0; 2 values from 5.4135e-05 to 0.0020427
- wake_idle, met on the schematic: 7.633475 us (at most 10) at tt_wcs_27 idle=2e-05 trim_code=31; 6 values from 7.3303 to 7.6335
- wake_idle_overshoot, met on the schematic: 0.002069453 % (at most 5) at tt_wcs_27 idle=2e-07 trim_code=0; 6 values from 5.4683e-05 to 0.0020695
- wake_glitch, met on the schematic: 7.650847 us (at most 10) at tt_wcs_27 glitch_at=1e-06 trim_code=31; 4 values from 7.3414 to 7.6508
- wake_glitch_overshoot, met on the schematic: 0.002037113 % (at most 5) at tt_wcs_27 glitch_at=3e-06 trim_code=0; 4 values from 4.446e-05 to 0.0020371
- wake_pulse, met on the schematic: 7.714025 us (at most 10) at tt_wcs_27 pulse=1e-08 trim_code=31; 6 values from 7.3303 to 7.714
- wake_pulse_overshoot, met on the schematic: 0.00207147 % (at most 5) at tt_wcs_27 pulse=5e-08 trim_code=0; 6 values from 5.934e-05 to 0.0020715
- supply_step, met on the schematic: 2.37172 % (at most 5) at tt_wcs_27 trim_code=31; 2 values from 1.9573 to 2.3717
- startup_released, met on the schematic: 0.000980548 V (at most 0.1) at tt_wcs_27 ramp=1e-06 temp=85 trim_code=0; 8 values from 5.9333e-05 to 0.00098055

## tt_bcs_27

tt MOS, bcs passives, 1.2 V, 27 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 63.986, dc_gain_db = 68.079, ugf_hz = 3.5382e+05 |
| loop | trim_code=31 | pm_deg = 70.289, dc_gain_db = 67.468, ugf_hz = 3.1005e+05 |
| wake | trim_code=0 | t_wake_us = 4.7151, overshoot_pct = 0.0083113, drive_v = 0.00012604, vref_v = 0.5275 |
| wake | trim_code=31 | t_wake_us = 5.1548, overshoot_pct = 0.0055308, drive_v = 0.00012603, vref_v = 0.60235 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 4.7115, overshoot_pct = 0.0083351, vref_v = 0.5275 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.1394, overshoot_pct = 0.005568, vref_v = 0.60235 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 4.7168, overshoot_pct = 0.0083298, vref_v = 0.5275 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.1479, overshoot_pct = 0.0055578, vref_v = 0.60235 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 4.7158, overshoot_pct = 0.0083223, vref_v = 0.5275 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.1505, overshoot_pct = 0.0055493, vref_v = 0.60235 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 4.7035, overshoot_pct = 0.0082908, vref_v = 0.5275 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.152, overshoot_pct = 0.0055065, vref_v = 0.60235 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 4.707, overshoot_pct = 0.0083126, vref_v = 0.5275 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.1459, overshoot_pct = 0.005536, vref_v = 0.60235 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 4.7902, overshoot_pct = 0.0083362, vref_v = 0.5275 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.2175, overshoot_pct = 0.0055709, vref_v = 0.60235 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 4.75, overshoot_pct = 0.0083353, vref_v = 0.5275 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.1773, overshoot_pct = 0.0055703, vref_v = 0.60235 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 4.7115, overshoot_pct = 0.0083351, vref_v = 0.5275 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.1394, overshoot_pct = 0.005568, vref_v = 0.60235 |
| supply_step | trim_code=0 | excursion_pct = 1.831 |
| supply_step | trim_code=31 | excursion_pct = 2.3139 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 5.3246e-05, error_pct = 0.0024367, vref_v = 0.52997..0.52997 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 5.3243e-05, error_pct = 0.00016455, vref_v = 0.59644..0.59644 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00087654, error_pct = 0.00012477, vref_v = 0.52094..0.52095 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00087654, error_pct = 0.00016158, vref_v = 0.60619..0.60619 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 5.3249e-05, error_pct = 0.0024367, vref_v = 0.52997..0.52997 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 5.3243e-05, error_pct = 0.00016455, vref_v = 0.59644..0.59644 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00087654, error_pct = 0.00012477, vref_v = 0.52094..0.52095 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00087654, error_pct = 0.00016158, vref_v = 0.60619..0.60619 |
| current | trim_code=0 | idd_ua = 8.4257, ipd_na = 3.1489 |
| current | trim_code=31 | idd_ua = 9.0893, ipd_na = 3.2809 |
| trim | temp=27 | error_pct = 0.05681, vref_mid_v = 0.5621, code = 17, vref_v = 0.5644, tc_ppm = 30.517, t_inflect_c = 36.31 |
| trim | against own target | own target = 0.56253 V, error = 0.333 % |

- vref_trim_typical, met on the schematic: 0.05680963 % (at least -1, at most 1) at tt_bcs_27 temp=27
- vref_trim, met on the schematic: 0.05680963 % (at least -1, at most 1) at tt_bcs_27 temp=27
- tc, met on the schematic: 30.51721 ppm/C (at most 150) at tt_bcs_27 temp=27
- tc_stretch, met on the schematic: 30.51721 ppm/C (at most 60) at tt_bcs_27 temp=27
- inflection, met on the schematic: 36.31004 C (at least 20, at most 40) at tt_bcs_27 temp=27
- wake, met on the schematic: 5.154781 us (at most 10) at tt_bcs_27 trim_code=31; 2 values from 4.7151 to 5.1548
- wake_stretch, missed on the schematic: 5.154781 us (at most 3) at tt_bcs_27 trim_code=31; 2 values from 4.7151 to 5.1548, 2 outside
- startup, met on the schematic: 0.00243666 % (at most 1) at tt_bcs_27 ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.00012477 to 0.0024367
- phase_margin, met on the schematic: 63.986 deg (at least 50) at tt_bcs_27 trim_code=0; 2 values from 63.986 to 70.289
- idd_active, met on the schematic: 9.08935 uA (at most 12) at tt_bcs_27 trim_code=31; 2 values from 8.4257 to 9.0893
- idd_powerdown, met on the schematic: 3.28086 nA (at most 100) at tt_bcs_27 trim_code=31; 2 values from 3.1489 to 3.2809
- loop_gain, met on the schematic: 67.4678 dB (at least 60) at tt_bcs_27 trim_code=31; 2 values from 67.468 to 68.079
- zout_peaking, met on the schematic: 1.1251 (at most 1.5) at tt_bcs_27 trim_code=31; 2 values from 1.084 to 1.1251
- wake_overshoot, met on the schematic: 0.008311297 % (at most 5) at tt_bcs_27 trim_code=0; 2 values from 0.0055308 to 0.0083113
- wake_idle, met on the schematic: 5.150473 us (at most 10) at tt_bcs_27 idle=2e-05 trim_code=31; 6 values from 4.7115 to 5.1505
- wake_idle_overshoot, met on the schematic: 0.008335067 % (at most 5) at tt_bcs_27 idle=2e-07 trim_code=0; 6 values from 0.0055493 to 0.0083351
- wake_glitch, met on the schematic: 5.152002 us (at most 10) at tt_bcs_27 glitch_at=1e-06 trim_code=31; 4 values from 4.7035 to 5.152
- wake_glitch_overshoot, met on the schematic: 0.008312572 % (at most 5) at tt_bcs_27 glitch_at=3e-06 trim_code=0; 4 values from 0.0055065 to 0.0083126
- wake_pulse, met on the schematic: 5.217505 us (at most 10) at tt_bcs_27 pulse=1e-08 trim_code=31; 6 values from 4.7115 to 5.2175
- wake_pulse_overshoot, met on the schematic: 0.008336176 % (at most 5) at tt_bcs_27 pulse=1e-08 trim_code=0; 6 values from 0.005568 to 0.0083362
- supply_step, met on the schematic: 2.31389 % (at most 5) at tt_bcs_27 trim_code=31; 2 values from 1.831 to 2.3139
- startup_released, met on the schematic: 0.000876541 V (at most 0.1) at tt_bcs_27 ramp=1e-06 temp=85 trim_code=0; 8 values from 5.3243e-05 to 0.00087654

## Misses

No case missed a row of the specification or the trim's own-target bound.
