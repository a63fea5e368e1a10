# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, with vref_core, vref_ota, vref_startup and vref_pdsw simulated from their extracted layouts and vref_ctrl from its synthesised netlist, by `make crossings` (tools/crossings.tcl) on 2026-12-26. Every case has its own MOS corner, passive corner (res, cap and hbt together), supply and temperature. The benches run as in sign-off: loop, wake and current at codes 0 and 31, start-up at both temperature ends, both ramps and codes 0 and 31. The wakes after an idle (0.2, 2 and 20 us), after a 200 ns pd glitch 1 and 3 us into a wake and after a pd pulse (10, 50 and 200 ns), and the 1 us supply ramps between 1.08 and 1.32 V, run at codes 0 and 31 as well. The trim case reads VREF at code 16 and 27 C, takes the code from the committed trim table, and compares the trimmed VREF with the case's own target, the VREF at 27 C that puts the inflection at 30 C for that case's corners and supply.

Rows that the specification bounds are listed under each case as signoff judged them against the specification's limits.

## ff_bcs_hot_low

ff MOS, bcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 67.991, dc_gain_db = 61.006, ugf_hz = 3.6641e+05 |
| loop | trim_code=31 | pm_deg = 74.282, dc_gain_db = 61.028, ugf_hz = 3.1924e+05 |
| wake | trim_code=0 | t_wake_us = 5.6147, overshoot_pct = 0.01918, drive_v = 0.0044443, vref_v = 0.46902 |
| wake | trim_code=31 | t_wake_us = 5.7653, overshoot_pct = 0.016203, drive_v = 0.0044444, vref_v = 0.5553 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.6076, overshoot_pct = 0.019017, vref_v = 0.46902 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.7585, overshoot_pct = 0.015735, vref_v = 0.5553 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.6146, overshoot_pct = 0.019141, vref_v = 0.46902 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.7652, overshoot_pct = 0.016067, vref_v = 0.5553 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.6148, overshoot_pct = 0.019174, vref_v = 0.46902 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.7651, overshoot_pct = 0.01618, vref_v = 0.5553 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.607, overshoot_pct = 0.0192, vref_v = 0.46902 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.7574, overshoot_pct = 0.016206, vref_v = 0.5553 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.6073, overshoot_pct = 0.019174, vref_v = 0.46902 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.7579, overshoot_pct = 0.016015, vref_v = 0.5553 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.6835, overshoot_pct = 0.018904, vref_v = 0.46902 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.835, overshoot_pct = 0.015518, vref_v = 0.5553 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.6434, overshoot_pct = 0.018903, vref_v = 0.46902 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.7949, overshoot_pct = 0.015536, vref_v = 0.5553 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.6076, overshoot_pct = 0.019017, vref_v = 0.46902 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.7585, overshoot_pct = 0.015735, vref_v = 0.5553 |
| supply_step | trim_code=0 | excursion_pct = 3.901 |
| supply_step | trim_code=31 | excursion_pct = 4.1904 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00012352, error_pct = 0.00011715, vref_v = 0.48263..0.48263 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.0001235, error_pct = 0.00019232, vref_v = 0.55001..0.55001 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0044443, error_pct = 5.5897e-05, vref_v = 0.46902..0.46902 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0044444, error_pct = 1.4791e-05, vref_v = 0.5553..0.5553 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00012352, error_pct = 0.00011715, vref_v = 0.48263..0.48263 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00012351, error_pct = 0.00019232, vref_v = 0.55001..0.55001 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0044443, error_pct = 5.5897e-05, vref_v = 0.46902..0.46902 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0044444, error_pct = 1.4791e-05, vref_v = 0.5553..0.5553 |
| current | trim_code=0 | idd_ua = 8.5338, ipd_na = 55.56 |
| current | trim_code=31 | idd_ua = 9.3093, ipd_na = 76.561 |
| trim | temp=27 | error_pct = 0.04115, vref_mid_v = 0.51451, code = 24, vref_v = 0.53522, tc_ppm = 60.987, t_inflect_c = 37.684 |
| trim | against own target | own target = 0.53018 V, error = 0.951 % |

- vref_trim_typical, met on the schematic: 0.04115021 % (at least -1, at most 1) at ff_bcs_hot_low temp=27
- vref_trim, met on the schematic: 0.04115021 % (at least -1, at most 1) at ff_bcs_hot_low temp=27
- tc, met on the schematic: 60.98711 ppm/C (at most 150) at ff_bcs_hot_low temp=27
- tc_stretch, missed on the schematic: 60.98711 ppm/C (at most 60) at ff_bcs_hot_low temp=27
- inflection, met on the schematic: 37.68401 C (at least 20, at most 40) at ff_bcs_hot_low temp=27
- wake, met on the schematic: 5.765289 us (at most 10) at ff_bcs_hot_low trim_code=31; 2 values from 5.6147 to 5.7653
- wake_stretch, missed on the schematic: 5.765289 us (at most 3) at ff_bcs_hot_low trim_code=31; 2 values from 5.6147 to 5.7653, 2 outside
- startup, met on the schematic: 0.000192316 % (at most 1) at ff_bcs_hot_low ramp=1e-06 temp=-20 trim_code=31; 8 values from 1.4791e-05 to 0.00019232
- phase_margin, met on the schematic: 67.991 deg (at least 50) at ff_bcs_hot_low trim_code=0; 2 values from 67.991 to 74.282
- idd_active, met on the schematic: 9.30926 uA (at most 12) at ff_bcs_hot_low trim_code=31; 2 values from 8.5338 to 9.3093
- idd_powerdown, met on the schematic: 76.5611 nA (at most 100) at ff_bcs_hot_low trim_code=31; 2 values from 55.56 to 76.561
- loop_gain, met on the schematic: 61.00569 dB (at least 60) at ff_bcs_hot_low trim_code=0; 2 values from 61.006 to 61.028
- wake_overshoot, met on the schematic: 0.01917954 % (at most 5) at ff_bcs_hot_low trim_code=0; 2 values from 0.016203 to 0.01918
- wake_idle, met on the schematic: 5.765222 us (at most 10) at ff_bcs_hot_low idle=2e-06 trim_code=31; 6 values from 5.6076 to 5.7652
- wake_idle_overshoot, met on the schematic: 0.01917377 % (at most 5) at ff_bcs_hot_low idle=2e-05 trim_code=0; 6 values from 0.015735 to 0.019174
- wake_glitch, met on the schematic: 5.75789 us (at most 10) at ff_bcs_hot_low glitch_at=3e-06 trim_code=31; 4 values from 5.607 to 5.7579
- wake_glitch_overshoot, met on the schematic: 0.01919998 % (at most 5) at ff_bcs_hot_low glitch_at=1e-06 trim_code=0; 4 values from 0.016015 to 0.0192
- wake_pulse, met on the schematic: 5.834966 us (at most 10) at ff_bcs_hot_low pulse=1e-08 trim_code=31; 6 values from 5.6076 to 5.835
- wake_pulse_overshoot, met on the schematic: 0.01901658 % (at most 5) at ff_bcs_hot_low pulse=2e-07 trim_code=0; 6 values from 0.015518 to 0.019017
- supply_step, met on the schematic: 4.19043 % (at most 5) at ff_bcs_hot_low trim_code=31; 2 values from 3.901 to 4.1904
- startup_released, met on the schematic: 0.00444445 V (at most 0.1) at ff_bcs_hot_low ramp=0.001 temp=85 trim_code=31; 8 values from 0.0001235 to 0.0044444

## ss_bcs_cold_low

ss MOS, bcs passives, 1.08 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 65.109, dc_gain_db = 64.797, ugf_hz = 4.2011e+05 |
| loop | trim_code=31 | pm_deg = 72.369, dc_gain_db = 64.035, ugf_hz = 3.6296e+05 |
| wake | trim_code=0 | t_wake_us = 4.1497, overshoot_pct = 0.41433, drive_v = 1.3613e-05, vref_v = 0.56905 |
| wake | trim_code=31 | t_wake_us = 4.4212, overshoot_pct = 0.34143, drive_v = 1.3613e-05, vref_v = 0.63134 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 4.1261, overshoot_pct = 0.39007, vref_v = 0.56905 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 4.3905, overshoot_pct = 0.32177, vref_v = 0.63134 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 4.1356, overshoot_pct = 0.39475, vref_v = 0.56905 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 4.4037, overshoot_pct = 0.32642, vref_v = 0.63134 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 4.1394, overshoot_pct = 0.40029, vref_v = 0.56905 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 4.41, overshoot_pct = 0.33172, vref_v = 0.63134 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 4.1478, overshoot_pct = 0.42786, vref_v = 0.56905 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 4.4251, overshoot_pct = 0.35033, vref_v = 0.63134 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 4.1303, overshoot_pct = 0.40059, vref_v = 0.56905 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 4.3976, overshoot_pct = 0.3277, vref_v = 0.63134 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 4.2865, overshoot_pct = 0.39032, vref_v = 0.56905 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 4.551, overshoot_pct = 0.32094, vref_v = 0.63134 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 4.2461, overshoot_pct = 0.3903, vref_v = 0.56905 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 4.5106, overshoot_pct = 0.32146, vref_v = 0.63134 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 4.1261, overshoot_pct = 0.39007, vref_v = 0.56905 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 4.3905, overshoot_pct = 0.32177, vref_v = 0.63134 |
| supply_step | trim_code=0 | excursion_pct = 1.9206 |
| supply_step | trim_code=31 | excursion_pct = 2.411 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 1.3613e-05, error_pct = 0.0061773, vref_v = 0.56905..0.56905 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 1.3613e-05, error_pct = 0.00063087, vref_v = 0.63134..0.63134 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00015129, error_pct = 7.7698e-05, vref_v = 0.5639..0.5639 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00015129, error_pct = 2.3947e-05, vref_v = 0.64496..0.64497 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 1.3614e-05, error_pct = 0.0061773, vref_v = 0.56905..0.56905 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 1.3614e-05, error_pct = 0.00063087, vref_v = 0.63134..0.63134 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00015129, error_pct = 7.7698e-05, vref_v = 0.5639..0.5639 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00015129, error_pct = 2.3947e-05, vref_v = 0.64496..0.64497 |
| current | trim_code=0 | idd_ua = 6.5957, ipd_na = 0.75124 |
| current | trim_code=31 | idd_ua = 7.1453, ipd_na = 0.72481 |
| trim | temp=27 | error_pct = -0.034876, vref_mid_v = 0.60103, code = 10, vref_v = 0.58778, tc_ppm = 26.873, t_inflect_c = 33.047 |
| trim | against own target | own target = 0.58724 V, error = 0.092 % |

- vref_trim_typical, met on the schematic: -0.03487596 % (at least -1, at most 1) at ss_bcs_cold_low temp=27
- vref_trim, met on the schematic: -0.03487596 % (at least -1, at most 1) at ss_bcs_cold_low temp=27
- tc, met on the schematic: 26.87264 ppm/C (at most 150) at ss_bcs_cold_low temp=27
- tc_stretch, met on the schematic: 26.87264 ppm/C (at most 60) at ss_bcs_cold_low temp=27
- inflection, met on the schematic: 33.04714 C (at least 20, at most 40) at ss_bcs_cold_low temp=27
- wake, met on the schematic: 4.421207 us (at most 10) at ss_bcs_cold_low trim_code=31; 2 values from 4.1497 to 4.4212
- wake_stretch, missed on the schematic: 4.421207 us (at most 3) at ss_bcs_cold_low trim_code=31; 2 values from 4.1497 to 4.4212, 2 outside
- startup, met on the schematic: 0.00617735 % (at most 1) at ss_bcs_cold_low ramp=1e-06 temp=-20 trim_code=0; 8 values from 2.3947e-05 to 0.0061773
- phase_margin, met on the schematic: 65.1089 deg (at least 50) at ss_bcs_cold_low trim_code=0; 2 values from 65.109 to 72.369
- idd_active, met on the schematic: 7.14529 uA (at most 12) at ss_bcs_cold_low trim_code=31; 2 values from 6.5957 to 7.1453
- idd_powerdown, met on the schematic: 0.75124 nA (at most 100) at ss_bcs_cold_low trim_code=0; 2 values from 0.72481 to 0.75124
- loop_gain, met on the schematic: 64.03533 dB (at least 60) at ss_bcs_cold_low trim_code=31; 2 values from 64.035 to 64.797
- wake_overshoot, met on the schematic: 0.4143321 % (at most 5) at ss_bcs_cold_low trim_code=0; 2 values from 0.34143 to 0.41433
- wake_idle, met on the schematic: 4.41003 us (at most 10) at ss_bcs_cold_low idle=2e-05 trim_code=31; 6 values from 4.1261 to 4.41
- wake_idle_overshoot, met on the schematic: 0.4002856 % (at most 5) at ss_bcs_cold_low idle=2e-05 trim_code=0; 6 values from 0.32177 to 0.40029
- wake_glitch, met on the schematic: 4.425051 us (at most 10) at ss_bcs_cold_low glitch_at=1e-06 trim_code=31; 4 values from 4.1303 to 4.4251
- wake_glitch_overshoot, met on the schematic: 0.4278632 % (at most 5) at ss_bcs_cold_low glitch_at=1e-06 trim_code=0; 4 values from 0.3277 to 0.42786
- wake_pulse, met on the schematic: 4.551041 us (at most 10) at ss_bcs_cold_low pulse=1e-08 trim_code=31; 6 values from 4.1261 to 4.551
- wake_pulse_overshoot, met on the schematic: 0.3903185 % (at most 5) at ss_bcs_cold_low pulse=1e-08 trim_code=0; 6 values from 0.32094 to 0.39032
- supply_step, met on the schematic: 2.41098 % (at most 5) at ss_bcs_cold_low trim_code=31; 2 values from 1.9206 to 2.411
- startup_released, met on the schematic: 0.000151294 V (at most 0.1) at ss_bcs_cold_low ramp=0.001 temp=85 trim_code=0; 8 values from 1.3613e-05 to 0.00015129

## ss_bcs_cold_high

ss MOS, bcs passives, 1.32 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 57.099, dc_gain_db = 68.818, ugf_hz = 5.8761e+05 |
| loop | trim_code=31 | pm_deg = 66.715, dc_gain_db = 68.121, ugf_hz = 5.1049e+05 |
| wake | trim_code=0 | t_wake_us = 3.926, overshoot_pct = 0.25353, drive_v = 2.6583e-05, vref_v = 0.56924 |
| wake | trim_code=31 | t_wake_us = 4.1754, overshoot_pct = 0.098952, drive_v = 2.6582e-05, vref_v = 0.63187 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 3.9196, overshoot_pct = 0.24839, vref_v = 0.56924 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 4.1679, overshoot_pct = 0.091798, vref_v = 0.63187 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 3.9252, overshoot_pct = 0.24979, vref_v = 0.56924 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 4.1751, overshoot_pct = 0.09383, vref_v = 0.63187 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 3.9258, overshoot_pct = 0.25166, vref_v = 0.56924 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 4.1758, overshoot_pct = 0.096021, vref_v = 0.63187 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 3.9215, overshoot_pct = 0.2561, vref_v = 0.56924 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 4.1701, overshoot_pct = 0.1001, vref_v = 0.63187 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 3.9205, overshoot_pct = 0.25161, vref_v = 0.56924 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 4.1695, overshoot_pct = 0.094768, vref_v = 0.63187 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 4.002, overshoot_pct = 0.24828, vref_v = 0.56924 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 4.2499, overshoot_pct = 0.092533, vref_v = 0.63187 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 3.9614, overshoot_pct = 0.24852, vref_v = 0.56924 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 4.2098, overshoot_pct = 0.092413, vref_v = 0.63187 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 3.9196, overshoot_pct = 0.24839, vref_v = 0.56924 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 4.1679, overshoot_pct = 0.091798, vref_v = 0.63187 |
| supply_step | trim_code=0 | excursion_pct = 1.9206 |
| supply_step | trim_code=31 | excursion_pct = 2.411 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 2.6584e-05, error_pct = 0.0023744, vref_v = 0.56924..0.56924 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 2.6584e-05, error_pct = 0.00098409, vref_v = 0.63187..0.63187 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00017252, error_pct = 0.011226, vref_v = 0.5641..0.5641 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00017252, error_pct = 0.021799, vref_v = 0.64564..0.64564 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 2.6588e-05, error_pct = 0.0025501, vref_v = 0.56924..0.56924 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 2.6588e-05, error_pct = 0.00098409, vref_v = 0.63187..0.63187 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00017252, error_pct = 0.011226, vref_v = 0.5641 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00017252, error_pct = 0.021799, vref_v = 0.64564..0.64564 |
| current | trim_code=0 | idd_ua = 8.4039, ipd_na = 1.1814 |
| current | trim_code=31 | idd_ua = 8.9588, ipd_na = 1.1165 |
| trim | temp=27 | error_pct = -0.01746, vref_mid_v = 0.60132, code = 10, vref_v = 0.58805, tc_ppm = 26.308, t_inflect_c = 33.281 |
| trim | against own target | own target = 0.58741 V, error = 0.109 % |

- vref_trim_typical, met on the schematic: -0.01745962 % (at least -1, at most 1) at ss_bcs_cold_high temp=27
- vref_trim, met on the schematic: -0.01745962 % (at least -1, at most 1) at ss_bcs_cold_high temp=27
- tc, met on the schematic: 26.30849 ppm/C (at most 150) at ss_bcs_cold_high temp=27
- tc_stretch, met on the schematic: 26.30849 ppm/C (at most 60) at ss_bcs_cold_high temp=27
- inflection, met on the schematic: 33.28079 C (at least 20, at most 40) at ss_bcs_cold_high temp=27
- wake, met on the schematic: 4.175435 us (at most 10) at ss_bcs_cold_high trim_code=31; 2 values from 3.926 to 4.1754
- wake_stretch, missed on the schematic: 4.175435 us (at most 3) at ss_bcs_cold_high trim_code=31; 2 values from 3.926 to 4.1754, 2 outside
- startup, met on the schematic: 0.021799 % (at most 1) at ss_bcs_cold_high ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00098409 to 0.021799
- phase_margin, met on the schematic: 57.0988 deg (at least 50) at ss_bcs_cold_high trim_code=0; 2 values from 57.099 to 66.715
- idd_active, met on the schematic: 8.9588 uA (at most 12) at ss_bcs_cold_high trim_code=31; 2 values from 8.4039 to 8.9588
- idd_powerdown, met on the schematic: 1.18144 nA (at most 100) at ss_bcs_cold_high trim_code=0; 2 values from 1.1165 to 1.1814
- loop_gain, met on the schematic: 68.12109 dB (at least 60) at ss_bcs_cold_high trim_code=31; 2 values from 68.121 to 68.818
- wake_overshoot, met on the schematic: 0.2535299 % (at most 5) at ss_bcs_cold_high trim_code=0; 2 values from 0.098952 to 0.25353
- wake_idle, met on the schematic: 4.175809 us (at most 10) at ss_bcs_cold_high idle=2e-05 trim_code=31; 6 values from 3.9196 to 4.1758
- wake_idle_overshoot, met on the schematic: 0.2516638 % (at most 5) at ss_bcs_cold_high idle=2e-05 trim_code=0; 6 values from 0.091798 to 0.25166
- wake_glitch, met on the schematic: 4.170106 us (at most 10) at ss_bcs_cold_high glitch_at=1e-06 trim_code=31; 4 values from 3.9205 to 4.1701
- wake_glitch_overshoot, met on the schematic: 0.2560963 % (at most 5) at ss_bcs_cold_high glitch_at=1e-06 trim_code=0; 4 values from 0.094768 to 0.2561
- wake_pulse, met on the schematic: 4.249855 us (at most 10) at ss_bcs_cold_high pulse=1e-08 trim_code=31; 6 values from 3.9196 to 4.2499
- wake_pulse_overshoot, met on the schematic: 0.2485153 % (at most 5) at ss_bcs_cold_high pulse=5e-08 trim_code=0; 6 values from 0.091798 to 0.24852
- supply_step, met on the schematic: 2.41098 % (at most 5) at ss_bcs_cold_high trim_code=31; 2 values from 1.9206 to 2.411
- startup_released, met on the schematic: 0.000172523 V (at most 0.1) at ss_bcs_cold_high ramp=1e-06 temp=85 trim_code=0; 8 values from 2.6584e-05 to 0.00017252

## ss_bcs_hot_low

ss MOS, bcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 70.029, dc_gain_db = 61.547, ugf_hz = 3.1854e+05 |
| loop | trim_code=31 | pm_deg = 75.764, dc_gain_db = 60.599, ugf_hz = 2.7567e+05 |
| wake | trim_code=0 | t_wake_us = 5.7813, overshoot_pct = 0.013673, drive_v = 0.00015129, vref_v = 0.5639 |
| wake | trim_code=31 | t_wake_us = 5.9552, overshoot_pct = 0.013586, drive_v = 0.00015128, vref_v = 0.64496 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.7703, overshoot_pct = 0.013658, vref_v = 0.5639 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.9466, overshoot_pct = 0.013342, vref_v = 0.64496 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.7811, overshoot_pct = 0.01366, vref_v = 0.5639 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.9578, overshoot_pct = 0.013423, vref_v = 0.64496 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.7816, overshoot_pct = 0.013665, vref_v = 0.5639 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.9581, overshoot_pct = 0.01347, vref_v = 0.64496 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.7695, overshoot_pct = 0.013662, vref_v = 0.5639 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.9431, overshoot_pct = 0.013592, vref_v = 0.64496 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.7703, overshoot_pct = 0.013655, vref_v = 0.5639 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.9468, overshoot_pct = 0.013447, vref_v = 0.64496 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.943, overshoot_pct = 0.013659, vref_v = 0.5639 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 6.1195, overshoot_pct = 0.013341, vref_v = 0.64496 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.9031, overshoot_pct = 0.013658, vref_v = 0.5639 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 6.0794, overshoot_pct = 0.013347, vref_v = 0.64496 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.7703, overshoot_pct = 0.013658, vref_v = 0.5639 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.9466, overshoot_pct = 0.013342, vref_v = 0.64496 |
| supply_step | trim_code=0 | excursion_pct = 4.2535 |
| supply_step | trim_code=31 | excursion_pct = 4.5225 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 1.3613e-05, error_pct = 0.0061773, vref_v = 0.56905..0.56905 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 1.3613e-05, error_pct = 0.00063087, vref_v = 0.63134..0.63134 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00015129, error_pct = 7.7698e-05, vref_v = 0.5639..0.5639 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00015129, error_pct = 2.3947e-05, vref_v = 0.64496..0.64497 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 1.3614e-05, error_pct = 0.0061773, vref_v = 0.56905..0.56905 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 1.3614e-05, error_pct = 0.00063087, vref_v = 0.63134..0.63134 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00015129, error_pct = 7.7698e-05, vref_v = 0.5639..0.5639 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00015129, error_pct = 2.3947e-05, vref_v = 0.64496..0.64497 |
| current | trim_code=0 | idd_ua = 7.5426, ipd_na = 4.7278 |
| current | trim_code=31 | idd_ua = 8.2457, ipd_na = 5.0236 |
| trim | temp=27 | error_pct = -0.034876, vref_mid_v = 0.60103, code = 10, vref_v = 0.58778, tc_ppm = 26.873, t_inflect_c = 33.047 |
| trim | against own target | own target = 0.58724 V, error = 0.092 % |

- vref_trim_typical, met on the schematic: -0.03487596 % (at least -1, at most 1) at ss_bcs_hot_low temp=27
- vref_trim, met on the schematic: -0.03487596 % (at least -1, at most 1) at ss_bcs_hot_low temp=27
- tc, met on the schematic: 26.87264 ppm/C (at most 150) at ss_bcs_hot_low temp=27
- tc_stretch, met on the schematic: 26.87264 ppm/C (at most 60) at ss_bcs_hot_low temp=27
- inflection, met on the schematic: 33.04714 C (at least 20, at most 40) at ss_bcs_hot_low temp=27
- wake, met on the schematic: 5.955218 us (at most 10) at ss_bcs_hot_low trim_code=31; 2 values from 5.7813 to 5.9552
- wake_stretch, missed on the schematic: 5.955218 us (at most 3) at ss_bcs_hot_low trim_code=31; 2 values from 5.7813 to 5.9552, 2 outside
- startup, met on the schematic: 0.00617735 % (at most 1) at ss_bcs_hot_low ramp=1e-06 temp=-20 trim_code=0; 8 values from 2.3947e-05 to 0.0061773
- phase_margin, met on the schematic: 70.0287 deg (at least 50) at ss_bcs_hot_low trim_code=0; 2 values from 70.029 to 75.764
- idd_active, met on the schematic: 8.24575 uA (at most 12) at ss_bcs_hot_low trim_code=31; 2 values from 7.5426 to 8.2457
- idd_powerdown, met on the schematic: 5.0236 nA (at most 100) at ss_bcs_hot_low trim_code=31; 2 values from 4.7278 to 5.0236
- loop_gain, met on the schematic: 60.59916 dB (at least 60) at ss_bcs_hot_low trim_code=31; 2 values from 60.599 to 61.547
- wake_overshoot, met on the schematic: 0.01367263 % (at most 5) at ss_bcs_hot_low trim_code=0; 2 values from 0.013586 to 0.013673
- wake_idle, met on the schematic: 5.958128 us (at most 10) at ss_bcs_hot_low idle=2e-05 trim_code=31; 6 values from 5.7703 to 5.9581
- wake_idle_overshoot, met on the schematic: 0.01366519 % (at most 5) at ss_bcs_hot_low idle=2e-05 trim_code=0; 6 values from 0.013342 to 0.013665
- wake_glitch, met on the schematic: 5.946811 us (at most 10) at ss_bcs_hot_low glitch_at=3e-06 trim_code=31; 4 values from 5.7695 to 5.9468
- wake_glitch_overshoot, met on the schematic: 0.01366182 % (at most 5) at ss_bcs_hot_low glitch_at=1e-06 trim_code=0; 4 values from 0.013447 to 0.013662
- wake_pulse, met on the schematic: 6.119531 us (at most 10) at ss_bcs_hot_low pulse=1e-08 trim_code=31; 6 values from 5.7703 to 6.1195
- wake_pulse_overshoot, met on the schematic: 0.01365861 % (at most 5) at ss_bcs_hot_low pulse=1e-08 trim_code=0; 6 values from 0.013341 to 0.013659
- supply_step, met on the schematic: 4.52248 % (at most 5) at ss_bcs_hot_low trim_code=31; 2 values from 4.2535 to 4.5225
- startup_released, met on the schematic: 0.000151294 V (at most 0.1) at ss_bcs_hot_low ramp=0.001 temp=85 trim_code=0; 8 values from 1.3613e-05 to 0.00015129

## ss_bcs_hot_high

ss MOS, bcs passives, 1.32 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 64.434, dc_gain_db = 65.881, ugf_hz = 4.3219e+05 |
| loop | trim_code=31 | pm_deg = 71.559, dc_gain_db = 65.357, ugf_hz = 3.8153e+05 |
| wake | trim_code=0 | t_wake_us = 5.4475, overshoot_pct = 0.016609, drive_v = 0.00017252, vref_v = 0.5641 |
| wake | trim_code=31 | t_wake_us = 5.5865, overshoot_pct = 0.017958, drive_v = 0.00017252, vref_v = 0.64564 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.4414, overshoot_pct = 0.016619, vref_v = 0.5641 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.5751, overshoot_pct = 0.017604, vref_v = 0.64564 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.4493, overshoot_pct = 0.016615, vref_v = 0.5641 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.5837, overshoot_pct = 0.017682, vref_v = 0.64564 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.4494, overshoot_pct = 0.016621, vref_v = 0.5641 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.5846, overshoot_pct = 0.01772, vref_v = 0.64564 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.4408, overshoot_pct = 0.016612, vref_v = 0.5641 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.5778, overshoot_pct = 0.017848, vref_v = 0.64564 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.4412, overshoot_pct = 0.016618, vref_v = 0.5641 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.5759, overshoot_pct = 0.017689, vref_v = 0.64564 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.5467, overshoot_pct = 0.01662, vref_v = 0.5641 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.6804, overshoot_pct = 0.017614, vref_v = 0.64564 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.5066, overshoot_pct = 0.016619, vref_v = 0.5641 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.6404, overshoot_pct = 0.017619, vref_v = 0.64564 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.4414, overshoot_pct = 0.016619, vref_v = 0.5641 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.5751, overshoot_pct = 0.017604, vref_v = 0.64564 |
| supply_step | trim_code=0 | excursion_pct = 4.2535 |
| supply_step | trim_code=31 | excursion_pct = 4.5225 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 2.6584e-05, error_pct = 0.0023744, vref_v = 0.56924..0.56924 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 2.6584e-05, error_pct = 0.00098409, vref_v = 0.63187..0.63187 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00017252, error_pct = 0.011226, vref_v = 0.5641..0.5641 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00017252, error_pct = 0.021799, vref_v = 0.64564..0.64564 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 2.6588e-05, error_pct = 0.0025501, vref_v = 0.56924..0.56924 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 2.6588e-05, error_pct = 0.00098409, vref_v = 0.63187..0.63187 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00017252, error_pct = 0.011226, vref_v = 0.5641 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00017252, error_pct = 0.021799, vref_v = 0.64564..0.64564 |
| current | trim_code=0 | idd_ua = 9.2873, ipd_na = 6.0695 |
| current | trim_code=31 | idd_ua = 9.9986, ipd_na = 6.397 |
| trim | temp=27 | error_pct = -0.01746, vref_mid_v = 0.60132, code = 10, vref_v = 0.58805, tc_ppm = 26.308, t_inflect_c = 33.281 |
| trim | against own target | own target = 0.58741 V, error = 0.109 % |

- vref_trim_typical, met on the schematic: -0.01745962 % (at least -1, at most 1) at ss_bcs_hot_high temp=27
- vref_trim, met on the schematic: -0.01745962 % (at least -1, at most 1) at ss_bcs_hot_high temp=27
- tc, met on the schematic: 26.30849 ppm/C (at most 150) at ss_bcs_hot_high temp=27
- tc_stretch, met on the schematic: 26.30849 ppm/C (at most 60) at ss_bcs_hot_high temp=27
- inflection, met on the schematic: 33.28079 C (at least 20, at most 40) at ss_bcs_hot_high temp=27
- wake, met on the schematic: 5.586539 us (at most 10) at ss_bcs_hot_high trim_code=31; 2 values from 5.4475 to 5.5865
- wake_stretch, missed on the schematic: 5.586539 us (at most 3) at ss_bcs_hot_high trim_code=31; 2 values from 5.4475 to 5.5865, 2 outside
- startup, met on the schematic: 0.021799 % (at most 1) at ss_bcs_hot_high ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00098409 to 0.021799
- phase_margin, met on the schematic: 64.4341 deg (at least 50) at ss_bcs_hot_high trim_code=0; 2 values from 64.434 to 71.559
- idd_active, met on the schematic: 9.99858 uA (at most 12) at ss_bcs_hot_high trim_code=31; 2 values from 9.2873 to 9.9986
- idd_powerdown, met on the schematic: 6.39697 nA (at most 100) at ss_bcs_hot_high trim_code=31; 2 values from 6.0695 to 6.397
- loop_gain, met on the schematic: 65.3571 dB (at least 60) at ss_bcs_hot_high trim_code=31; 2 values from 65.357 to 65.881
- wake_overshoot, met on the schematic: 0.01795804 % (at most 5) at ss_bcs_hot_high trim_code=31; 2 values from 0.016609 to 0.017958
- wake_idle, met on the schematic: 5.584618 us (at most 10) at ss_bcs_hot_high idle=2e-05 trim_code=31; 6 values from 5.4414 to 5.5846
- wake_idle_overshoot, met on the schematic: 0.01772022 % (at most 5) at ss_bcs_hot_high idle=2e-05 trim_code=31; 6 values from 0.016615 to 0.01772
- wake_glitch, met on the schematic: 5.577805 us (at most 10) at ss_bcs_hot_high glitch_at=1e-06 trim_code=31; 4 values from 5.4408 to 5.5778
- wake_glitch_overshoot, met on the schematic: 0.01784797 % (at most 5) at ss_bcs_hot_high glitch_at=1e-06 trim_code=31; 4 values from 0.016612 to 0.017848
- wake_pulse, met on the schematic: 5.68039 us (at most 10) at ss_bcs_hot_high pulse=1e-08 trim_code=31; 6 values from 5.4414 to 5.6804
- wake_pulse_overshoot, met on the schematic: 0.01761932 % (at most 5) at ss_bcs_hot_high pulse=5e-08 trim_code=31; 6 values from 0.016619 to 0.017619
- supply_step, met on the schematic: 4.52248 % (at most 5) at ss_bcs_hot_high trim_code=31; 2 values from 4.2535 to 4.5225
- startup_released, met on the schematic: 0.000172523 V (at most 0.1) at ss_bcs_hot_high ramp=1e-06 temp=85 trim_code=0; 8 values from 2.6584e-05 to 0.00017252

## ff_wcs_cold_low

ff MOS, wcs passives, 1.08 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 71.347, dc_gain_db = 65.893, ugf_hz = 3.5984e+05 |
| loop | trim_code=31 | pm_deg = 77.574, dc_gain_db = 65.24, ugf_hz = 3.0954e+05 |
| wake | trim_code=0 | t_wake_us = 5.6656, overshoot_pct = 0.025826, drive_v = 0.00013696, vref_v = 0.47733 |
| wake | trim_code=31 | t_wake_us = 5.9479, overshoot_pct = 0.054025, drive_v = 0.00013695, vref_v = 0.54082 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.6508, overshoot_pct = 0.024697, vref_v = 0.47733 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.9192, overshoot_pct = 0.050729, vref_v = 0.54082 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.66, overshoot_pct = 0.025163, vref_v = 0.47733 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.935, overshoot_pct = 0.052097, vref_v = 0.54082 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.6628, overshoot_pct = 0.025494, vref_v = 0.47733 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.9423, overshoot_pct = 0.053681, vref_v = 0.54082 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.6629, overshoot_pct = 0.026748, vref_v = 0.47733 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.9521, overshoot_pct = 0.056074, vref_v = 0.54082 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.6579, overshoot_pct = 0.025674, vref_v = 0.47733 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.935, overshoot_pct = 0.053589, vref_v = 0.54082 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.7228, overshoot_pct = 0.02454, vref_v = 0.47733 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.9887, overshoot_pct = 0.050505, vref_v = 0.54082 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.6826, overshoot_pct = 0.024548, vref_v = 0.47733 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.9486, overshoot_pct = 0.050413, vref_v = 0.54082 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.6508, overshoot_pct = 0.024697, vref_v = 0.47733 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.9192, overshoot_pct = 0.050729, vref_v = 0.54082 |
| supply_step | trim_code=0 | excursion_pct = 1.5315 |
| supply_step | trim_code=31 | excursion_pct = 2.0755 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00013697, error_pct = 0.00022312, vref_v = 0.47733..0.47733 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00013695, error_pct = 7.5552e-05, vref_v = 0.54082..0.54082 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0049659, error_pct = 0.00037616, vref_v = 0.46054..0.46054 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0049661, error_pct = 6.8972e-07, vref_v = 0.54242 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00013697, error_pct = 0.00022312, vref_v = 0.47733..0.47733 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00013696, error_pct = 7.5552e-05, vref_v = 0.54082..0.54082 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0049659, error_pct = 0.00037616, vref_v = 0.46054..0.46054 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0049661, error_pct = 6.8972e-07, vref_v = 0.54242 |
| current | trim_code=0 | idd_ua = 6.3013, ipd_na = 3.2708 |
| current | trim_code=31 | idd_ua = 6.7739, ipd_na = 3.3624 |
| trim | temp=27 | error_pct = 0.21108, vref_mid_v = 0.50665, code = 26, vref_v = 0.5313, tc_ppm = 82.111, t_inflect_c = 29.049 |
| trim | against own target | own target = 0.53453 V, error = -0.604 % |

- vref_trim_typical, met on the schematic: 0.2110794 % (at least -1, at most 1) at ff_wcs_cold_low temp=27
- vref_trim, met on the schematic: 0.2110794 % (at least -1, at most 1) at ff_wcs_cold_low temp=27
- tc, met on the schematic: 82.11051 ppm/C (at most 150) at ff_wcs_cold_low temp=27
- tc_stretch, missed on the schematic: 82.11051 ppm/C (at most 60) at ff_wcs_cold_low temp=27
- inflection, met on the schematic: 29.04926 C (at least 20, at most 40) at ff_wcs_cold_low temp=27
- wake, met on the schematic: 5.947926 us (at most 10) at ff_wcs_cold_low trim_code=31; 2 values from 5.6656 to 5.9479
- wake_stretch, missed on the schematic: 5.947926 us (at most 3) at ff_wcs_cold_low trim_code=31; 2 values from 5.6656 to 5.9479, 2 outside
- startup, met on the schematic: 0.000376158 % (at most 1) at ff_wcs_cold_low ramp=1e-06 temp=85 trim_code=0; 8 values from 6.8972e-07 to 0.00037616
- phase_margin, met on the schematic: 71.3473 deg (at least 50) at ff_wcs_cold_low trim_code=0; 2 values from 71.347 to 77.574
- idd_active, met on the schematic: 6.77392 uA (at most 12) at ff_wcs_cold_low trim_code=31; 2 values from 6.3013 to 6.7739
- idd_powerdown, met on the schematic: 3.36241 nA (at most 100) at ff_wcs_cold_low trim_code=31; 2 values from 3.2708 to 3.3624
- loop_gain, met on the schematic: 65.24027 dB (at least 60) at ff_wcs_cold_low trim_code=31; 2 values from 65.24 to 65.893
- wake_overshoot, met on the schematic: 0.05402464 % (at most 5) at ff_wcs_cold_low trim_code=31; 2 values from 0.025826 to 0.054025
- wake_idle, met on the schematic: 5.942264 us (at most 10) at ff_wcs_cold_low idle=2e-05 trim_code=31; 6 values from 5.6508 to 5.9423
- wake_idle_overshoot, met on the schematic: 0.05368051 % (at most 5) at ff_wcs_cold_low idle=2e-05 trim_code=31; 6 values from 0.024697 to 0.053681
- wake_glitch, met on the schematic: 5.95214 us (at most 10) at ff_wcs_cold_low glitch_at=1e-06 trim_code=31; 4 values from 5.6579 to 5.9521
- wake_glitch_overshoot, met on the schematic: 0.05607355 % (at most 5) at ff_wcs_cold_low glitch_at=1e-06 trim_code=31; 4 values from 0.025674 to 0.056074
- wake_pulse, met on the schematic: 5.98871 us (at most 10) at ff_wcs_cold_low pulse=1e-08 trim_code=31; 6 values from 5.6508 to 5.9887
- wake_pulse_overshoot, met on the schematic: 0.05072921 % (at most 5) at ff_wcs_cold_low pulse=2e-07 trim_code=31; 6 values from 0.02454 to 0.050729
- supply_step, met on the schematic: 2.07553 % (at most 5) at ff_wcs_cold_low trim_code=31; 2 values from 1.5315 to 2.0755
- startup_released, met on the schematic: 0.00496606 V (at most 0.1) at ff_wcs_cold_low ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00013695 to 0.0049661

## ff_wcs_cold_high

ff MOS, wcs passives, 1.32 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 66.077, dc_gain_db = 69.58, ugf_hz = 4.7791e+05 |
| loop | trim_code=31 | pm_deg = 73.943, dc_gain_db = 69.023, ugf_hz = 4.1544e+05 |
| wake | trim_code=0 | t_wake_us = 6.4129, overshoot_pct = 1.6506, drive_v = 0.00029015, vref_v = 0.47763 |
| wake | trim_code=31 | t_wake_us = 5.8784, overshoot_pct = 0.028406, drive_v = 0.00029013, vref_v = 0.5413 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 6.4073, overshoot_pct = 1.6476, vref_v = 0.47763 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.8687, overshoot_pct = 0.026449, vref_v = 0.5413 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 6.4128, overshoot_pct = 1.6551, vref_v = 0.47763 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.8752, overshoot_pct = 0.027267, vref_v = 0.5413 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 6.4127, overshoot_pct = 1.6545, vref_v = 0.47763 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.8767, overshoot_pct = 0.027931, vref_v = 0.5413 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 6.4063, overshoot_pct = 1.6707, vref_v = 0.47763 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.8725, overshoot_pct = 0.029146, vref_v = 0.5413 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 6.4061, overshoot_pct = 1.6562, vref_v = 0.47763 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.8712, overshoot_pct = 0.028397, vref_v = 0.5413 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 6.4549, overshoot_pct = 1.6496, vref_v = 0.47763 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.9155, overshoot_pct = 0.026219, vref_v = 0.5413 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 6.415, overshoot_pct = 1.6491, vref_v = 0.47763 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.875, overshoot_pct = 0.026232, vref_v = 0.5413 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 6.4073, overshoot_pct = 1.6476, vref_v = 0.47763 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.8687, overshoot_pct = 0.026449, vref_v = 0.5413 |
| supply_step | trim_code=0 | excursion_pct = 1.5315 |
| supply_step | trim_code=31 | excursion_pct = 2.0755 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00029015, error_pct = 0.00054228, vref_v = 0.47763 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00029013, error_pct = 5.6863e-05, vref_v = 0.5413..0.5413 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0050167, error_pct = 8.8083e-05, vref_v = 0.46097..0.46097 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.005017, error_pct = 0.00019216, vref_v = 0.54311..0.54311 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00029016, error_pct = 0.00054228, vref_v = 0.47763 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00029014, error_pct = 5.6863e-05, vref_v = 0.5413..0.5413 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0050167, error_pct = 8.8083e-05, vref_v = 0.46097..0.46097 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.005017, error_pct = 0.00019216, vref_v = 0.54311..0.54311 |
| current | trim_code=0 | idd_ua = 7.8273, ipd_na = 7.65 |
| current | trim_code=31 | idd_ua = 8.3332, ipd_na = 7.3889 |
| trim | temp=27 | error_pct = 0.22758, vref_mid_v = 0.50678, code = 26, vref_v = 0.53147, tc_ppm = 80.322, t_inflect_c = 28.947 |
| trim | against own target | own target = 0.53475 V, error = -0.613 % |

- vref_trim_typical, met on the schematic: 0.2275812 % (at least -1, at most 1) at ff_wcs_cold_high temp=27
- vref_trim, met on the schematic: 0.2275812 % (at least -1, at most 1) at ff_wcs_cold_high temp=27
- tc, met on the schematic: 80.3217 ppm/C (at most 150) at ff_wcs_cold_high temp=27
- tc_stretch, missed on the schematic: 80.3217 ppm/C (at most 60) at ff_wcs_cold_high temp=27
- inflection, met on the schematic: 28.94701 C (at least 20, at most 40) at ff_wcs_cold_high temp=27
- wake, met on the schematic: 6.412941 us (at most 10) at ff_wcs_cold_high trim_code=0; 2 values from 5.8784 to 6.4129
- wake_stretch, missed on the schematic: 6.412941 us (at most 3) at ff_wcs_cold_high trim_code=0; 2 values from 5.8784 to 6.4129, 2 outside
- startup, met on the schematic: 0.000542284 % (at most 1) at ff_wcs_cold_high ramp=1e-06 temp=-20 trim_code=0; 8 values from 5.6863e-05 to 0.00054228
- phase_margin, met on the schematic: 66.0774 deg (at least 50) at ff_wcs_cold_high trim_code=0; 2 values from 66.077 to 73.943
- idd_active, met on the schematic: 8.33325 uA (at most 12) at ff_wcs_cold_high trim_code=31; 2 values from 7.8273 to 8.3332
- idd_powerdown, met on the schematic: 7.65001 nA (at most 100) at ff_wcs_cold_high trim_code=0; 2 values from 7.3889 to 7.65
- loop_gain, met on the schematic: 69.02277 dB (at least 60) at ff_wcs_cold_high trim_code=31; 2 values from 69.023 to 69.58
- wake_overshoot, met on the schematic: 1.650635 % (at most 5) at ff_wcs_cold_high trim_code=0; 2 values from 0.028406 to 1.6506
- wake_idle, met on the schematic: 6.41277 us (at most 10) at ff_wcs_cold_high idle=2e-06 trim_code=0; 6 values from 5.8687 to 6.4128
- wake_idle_overshoot, met on the schematic: 1.655076 % (at most 5) at ff_wcs_cold_high idle=2e-06 trim_code=0; 6 values from 0.026449 to 1.6551
- wake_glitch, met on the schematic: 6.406282 us (at most 10) at ff_wcs_cold_high glitch_at=1e-06 trim_code=0; 4 values from 5.8712 to 6.4063
- wake_glitch_overshoot, met on the schematic: 1.670666 % (at most 5) at ff_wcs_cold_high glitch_at=1e-06 trim_code=0; 4 values from 0.028397 to 1.6707
- wake_pulse, met on the schematic: 6.454876 us (at most 10) at ff_wcs_cold_high pulse=1e-08 trim_code=0; 6 values from 5.8687 to 6.4549
- wake_pulse_overshoot, met on the schematic: 1.649592 % (at most 5) at ff_wcs_cold_high pulse=1e-08 trim_code=0; 6 values from 0.026219 to 1.6496
- supply_step, met on the schematic: 2.07553 % (at most 5) at ff_wcs_cold_high trim_code=31; 2 values from 1.5315 to 2.0755
- startup_released, met on the schematic: 0.00501697 V (at most 0.1) at ff_wcs_cold_high ramp=0.001 temp=85 trim_code=31; 8 values from 0.00029013 to 0.005017

## ff_wcs_hot_low

ff MOS, wcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 75.614, dc_gain_db = 61.049, ugf_hz = 2.6124e+05 |
| loop | trim_code=31 | pm_deg = 80.299, dc_gain_db = 61.106, ugf_hz = 2.281e+05 |
| wake | trim_code=0 | t_wake_us = 8.248, overshoot_pct = 0.0039637, drive_v = 0.0049659, vref_v = 0.46054 |
| wake | trim_code=31 | t_wake_us = 8.4433, overshoot_pct = 0.0022077, drive_v = 0.004966, vref_v = 0.54242 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 8.2384, overshoot_pct = 0.0039361, vref_v = 0.46054 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 8.4337, overshoot_pct = 0.002254, vref_v = 0.54242 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 8.2479, overshoot_pct = 0.00395, vref_v = 0.46054 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 8.4432, overshoot_pct = 0.0022194, vref_v = 0.54242 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 8.2481, overshoot_pct = 0.0039616, vref_v = 0.46054 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 8.4425, overshoot_pct = 0.0022141, vref_v = 0.54242 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 8.2367, overshoot_pct = 0.0039927, vref_v = 0.46054 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 8.4321, overshoot_pct = 0.0021799, vref_v = 0.54242 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 8.2381, overshoot_pct = 0.0039685, vref_v = 0.46054 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 8.4333, overshoot_pct = 0.0021999, vref_v = 0.54242 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 8.3357, overshoot_pct = 0.0039311, vref_v = 0.46054 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 8.5304, overshoot_pct = 0.0022702, vref_v = 0.54242 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 8.2951, overshoot_pct = 0.0039335, vref_v = 0.46054 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 8.4903, overshoot_pct = 0.0022702, vref_v = 0.54242 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 8.2384, overshoot_pct = 0.0039361, vref_v = 0.46054 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 8.4337, overshoot_pct = 0.002254, vref_v = 0.54242 |
| supply_step | trim_code=0 | excursion_pct = 4.4185 |
| supply_step | trim_code=31 | excursion_pct = 4.3377 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00013697, error_pct = 0.00022312, vref_v = 0.47733..0.47733 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00013695, error_pct = 7.5552e-05, vref_v = 0.54082..0.54082 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0049659, error_pct = 0.00037616, vref_v = 0.46054..0.46054 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0049661, error_pct = 6.8972e-07, vref_v = 0.54242 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00013697, error_pct = 0.00022312, vref_v = 0.47733..0.47733 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00013696, error_pct = 7.5552e-05, vref_v = 0.54082..0.54082 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0049659, error_pct = 0.00037616, vref_v = 0.46054..0.46054 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0049661, error_pct = 6.8972e-07, vref_v = 0.54242 |
| current | trim_code=0 | idd_ua = 7.1214, ipd_na = 55.56 |
| current | trim_code=31 | idd_ua = 7.7318, ipd_na = 76.561 |
| trim | temp=27 | error_pct = 0.21108, vref_mid_v = 0.50665, code = 26, vref_v = 0.5313, tc_ppm = 82.111, t_inflect_c = 29.049 |
| trim | against own target | own target = 0.53453 V, error = -0.604 % |

- vref_trim_typical, met on the schematic: 0.2110794 % (at least -1, at most 1) at ff_wcs_hot_low temp=27
- vref_trim, met on the schematic: 0.2110794 % (at least -1, at most 1) at ff_wcs_hot_low temp=27
- tc, met on the schematic: 82.11051 ppm/C (at most 150) at ff_wcs_hot_low temp=27
- tc_stretch, missed on the schematic: 82.11051 ppm/C (at most 60) at ff_wcs_hot_low temp=27
- inflection, met on the schematic: 29.04926 C (at least 20, at most 40) at ff_wcs_hot_low temp=27
- wake, met on the schematic: 8.443305 us (at most 10) at ff_wcs_hot_low trim_code=31; 2 values from 8.248 to 8.4433
- wake_stretch, missed on the schematic: 8.443305 us (at most 3) at ff_wcs_hot_low trim_code=31; 2 values from 8.248 to 8.4433, 2 outside
- startup, met on the schematic: 0.000376158 % (at most 1) at ff_wcs_hot_low ramp=1e-06 temp=85 trim_code=0; 8 values from 6.8972e-07 to 0.00037616
- phase_margin, met on the schematic: 75.614 deg (at least 50) at ff_wcs_hot_low trim_code=0; 2 values from 75.614 to 80.299
- idd_active, met on the schematic: 7.73179 uA (at most 12) at ff_wcs_hot_low trim_code=31; 2 values from 7.1214 to 7.7318
- idd_powerdown, met on the schematic: 76.5615 nA (at most 100) at ff_wcs_hot_low trim_code=31; 2 values from 55.56 to 76.561
- loop_gain, met on the schematic: 61.04855 dB (at least 60) at ff_wcs_hot_low trim_code=0; 2 values from 61.049 to 61.106
- wake_overshoot, met on the schematic: 0.003963653 % (at most 5) at ff_wcs_hot_low trim_code=0; 2 values from 0.0022077 to 0.0039637
- wake_idle, met on the schematic: 8.443219 us (at most 10) at ff_wcs_hot_low idle=2e-06 trim_code=31; 6 values from 8.2384 to 8.4432
- wake_idle_overshoot, met on the schematic: 0.003961566 % (at most 5) at ff_wcs_hot_low idle=2e-05 trim_code=0; 6 values from 0.0022141 to 0.0039616
- wake_glitch, met on the schematic: 8.43326 us (at most 10) at ff_wcs_hot_low glitch_at=3e-06 trim_code=31; 4 values from 8.2367 to 8.4333
- wake_glitch_overshoot, met on the schematic: 0.003992746 % (at most 5) at ff_wcs_hot_low glitch_at=1e-06 trim_code=0; 4 values from 0.0021799 to 0.0039927
- wake_pulse, met on the schematic: 8.530442 us (at most 10) at ff_wcs_hot_low pulse=1e-08 trim_code=31; 6 values from 8.2384 to 8.5304
- wake_pulse_overshoot, met on the schematic: 0.003936093 % (at most 5) at ff_wcs_hot_low pulse=2e-07 trim_code=0; 6 values from 0.002254 to 0.0039361
- supply_step, met on the schematic: 4.41848 % (at most 5) at ff_wcs_hot_low trim_code=0; 2 values from 4.3377 to 4.4185
- startup_released, met on the schematic: 0.00496606 V (at most 0.1) at ff_wcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00013695 to 0.0049661

## ff_wcs_hot_high

ff MOS, wcs passives, 1.32 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 71.744, dc_gain_db = 61.966, ugf_hz = 3.422e+05 |
| loop | trim_code=31 | pm_deg = 77.744, dc_gain_db = 63.416, ugf_hz = 3.0001e+05 |
| wake | trim_code=0 | t_wake_us = 7.8089, overshoot_pct = 0.0073053, drive_v = 0.0050167, vref_v = 0.46097 |
| wake | trim_code=31 | t_wake_us = 8.0013, overshoot_pct = 0.0025842, drive_v = 0.005017, vref_v = 0.54311 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 7.8013, overshoot_pct = 0.0072986, vref_v = 0.46097 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 7.9931, overshoot_pct = 0.0026337, vref_v = 0.54311 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 7.8092, overshoot_pct = 0.0073023, vref_v = 0.46097 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 8.0011, overshoot_pct = 0.0026097, vref_v = 0.54311 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 7.809, overshoot_pct = 0.0073002, vref_v = 0.46097 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 8.001, overshoot_pct = 0.0025862, vref_v = 0.54311 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 7.8008, overshoot_pct = 0.0073071, vref_v = 0.46097 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 7.9927, overshoot_pct = 0.0025535, vref_v = 0.54311 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 7.8003, overshoot_pct = 0.0073063, vref_v = 0.46097 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 7.9926, overshoot_pct = 0.0025802, vref_v = 0.54311 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 7.8712, overshoot_pct = 0.0072953, vref_v = 0.46097 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 8.0631, overshoot_pct = 0.0026455, vref_v = 0.54311 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 7.8309, overshoot_pct = 0.0072972, vref_v = 0.46097 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 8.0227, overshoot_pct = 0.0026457, vref_v = 0.54311 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 7.8013, overshoot_pct = 0.0072986, vref_v = 0.46097 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 7.9931, overshoot_pct = 0.0026337, vref_v = 0.54311 |
| supply_step | trim_code=0 | excursion_pct = 4.4185 |
| supply_step | trim_code=31 | excursion_pct = 4.3377 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00029015, error_pct = 0.00054228, vref_v = 0.47763 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00029013, error_pct = 5.6863e-05, vref_v = 0.5413..0.5413 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0050167, error_pct = 8.8083e-05, vref_v = 0.46097..0.46097 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.005017, error_pct = 0.00019216, vref_v = 0.54311..0.54311 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00029016, error_pct = 0.00054228, vref_v = 0.47763 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00029014, error_pct = 5.6863e-05, vref_v = 0.5413..0.5413 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0050167, error_pct = 8.8083e-05, vref_v = 0.46097..0.46097 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.005017, error_pct = 0.00019216, vref_v = 0.54311..0.54311 |
| current | trim_code=0 | idd_ua = 8.6072, ipd_na = 68.74 |
| current | trim_code=31 | idd_ua = 9.2809, ipd_na = 94.061 |
| trim | temp=27 | error_pct = 0.22758, vref_mid_v = 0.50678, code = 26, vref_v = 0.53147, tc_ppm = 80.322, t_inflect_c = 28.947 |
| trim | against own target | own target = 0.53475 V, error = -0.613 % |

- vref_trim_typical, met on the schematic: 0.2275812 % (at least -1, at most 1) at ff_wcs_hot_high temp=27
- vref_trim, met on the schematic: 0.2275812 % (at least -1, at most 1) at ff_wcs_hot_high temp=27
- tc, met on the schematic: 80.3217 ppm/C (at most 150) at ff_wcs_hot_high temp=27
- tc_stretch, missed on the schematic: 80.3217 ppm/C (at most 60) at ff_wcs_hot_high temp=27
- inflection, met on the schematic: 28.94701 C (at least 20, at most 40) at ff_wcs_hot_high temp=27
- wake, met on the schematic: 8.001308 us (at most 10) at ff_wcs_hot_high trim_code=31; 2 values from 7.8089 to 8.0013
- wake_stretch, missed on the schematic: 8.001308 us (at most 3) at ff_wcs_hot_high trim_code=31; 2 values from 7.8089 to 8.0013, 2 outside
- startup, met on the schematic: 0.000542284 % (at most 1) at ff_wcs_hot_high ramp=1e-06 temp=-20 trim_code=0; 8 values from 5.6863e-05 to 0.00054228
- phase_margin, met on the schematic: 71.744 deg (at least 50) at ff_wcs_hot_high trim_code=0; 2 values from 71.744 to 77.744
- idd_active, met on the schematic: 9.28087 uA (at most 12) at ff_wcs_hot_high trim_code=31; 2 values from 8.6072 to 9.2809
- idd_powerdown, met on the schematic: 94.0607 nA (at most 100) at ff_wcs_hot_high trim_code=31; 2 values from 68.74 to 94.061
- loop_gain, met on the schematic: 61.96575 dB (at least 60) at ff_wcs_hot_high trim_code=0; 2 values from 61.966 to 63.416
- wake_overshoot, met on the schematic: 0.007305291 % (at most 5) at ff_wcs_hot_high trim_code=0; 2 values from 0.0025842 to 0.0073053
- wake_idle, met on the schematic: 8.001146 us (at most 10) at ff_wcs_hot_high idle=2e-06 trim_code=31; 6 values from 7.8013 to 8.0011
- wake_idle_overshoot, met on the schematic: 0.007302289 % (at most 5) at ff_wcs_hot_high idle=2e-06 trim_code=0; 6 values from 0.0025862 to 0.0073023
- wake_glitch, met on the schematic: 7.992657 us (at most 10) at ff_wcs_hot_high glitch_at=1e-06 trim_code=31; 4 values from 7.8003 to 7.9927
- wake_glitch_overshoot, met on the schematic: 0.007307078 % (at most 5) at ff_wcs_hot_high glitch_at=1e-06 trim_code=0; 4 values from 0.0025535 to 0.0073071
- wake_pulse, met on the schematic: 8.063107 us (at most 10) at ff_wcs_hot_high pulse=1e-08 trim_code=31; 6 values from 7.8013 to 8.0631
- wake_pulse_overshoot, met on the schematic: 0.007298585 % (at most 5) at ff_wcs_hot_high pulse=2e-07 trim_code=0; 6 values from 0.0026337 to 0.0072986
- supply_step, met on the schematic: 4.41848 % (at most 5) at ff_wcs_hot_high trim_code=0; 2 values from 4.3377 to 4.4185
- startup_released, met on the schematic: 0.00501697 V (at most 0.1) at ff_wcs_hot_high ramp=0.001 temp=85 trim_code=31; 8 values from 0.00029013 to 0.005017

## tt_wcs_27

tt MOS, wcs passives, 1.2 V, 27 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 72.173, dc_gain_db = 66.315, ugf_hz = 3.3615e+05 |
| loop | trim_code=31 | pm_deg = 78.084, dc_gain_db = 65.748, ugf_hz = 2.9152e+05 |
| wake | trim_code=0 | t_wake_us = 6.8113, overshoot_pct = 0.012285, drive_v = 0.00014069, vref_v = 0.52142 |
| wake | trim_code=31 | t_wake_us = 6.9549, overshoot_pct = 0.017772, drive_v = 0.00014068, vref_v = 0.59211 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 6.7999, overshoot_pct = 0.012202, vref_v = 0.52142 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 6.9522, overshoot_pct = 0.017593, vref_v = 0.59211 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 6.8093, overshoot_pct = 0.01224, vref_v = 0.52142 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 6.9571, overshoot_pct = 0.017692, vref_v = 0.59211 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 6.8104, overshoot_pct = 0.012273, vref_v = 0.52142 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 6.9551, overshoot_pct = 0.017701, vref_v = 0.59211 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 6.8029, overshoot_pct = 0.012395, vref_v = 0.52142 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 6.9447, overshoot_pct = 0.017901, vref_v = 0.59211 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 6.8015, overshoot_pct = 0.012291, vref_v = 0.52142 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 6.9457, overshoot_pct = 0.017754, vref_v = 0.59211 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 6.8992, overshoot_pct = 0.0122, vref_v = 0.52142 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 7.0524, overshoot_pct = 0.017581, vref_v = 0.59211 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 6.859, overshoot_pct = 0.012198, vref_v = 0.52142 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 7.0123, overshoot_pct = 0.017582, vref_v = 0.59211 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 6.7999, overshoot_pct = 0.012202, vref_v = 0.52142 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 6.9522, overshoot_pct = 0.017593, vref_v = 0.59211 |
| supply_step | trim_code=0 | excursion_pct = 2.9634 |
| supply_step | trim_code=31 | excursion_pct = 3.317 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 5.9338e-05, error_pct = 0.0031322, vref_v = 0.52464..0.52464 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 5.9333e-05, error_pct = 0.0003411, vref_v = 0.5872..0.5872 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00098055, error_pct = 7.4602e-05, vref_v = 0.51352..0.51352 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00098054, error_pct = 4.2913e-05, vref_v = 0.59427..0.59427 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 5.9339e-05, error_pct = 0.0031322, vref_v = 0.52464..0.52464 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 5.9333e-05, error_pct = 0.0003411, vref_v = 0.5872..0.5872 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00098055, error_pct = 7.4602e-05, vref_v = 0.51352..0.51352 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00098054, error_pct = 4.2913e-05, vref_v = 0.59427..0.59427 |
| current | trim_code=0 | idd_ua = 7.0134, ipd_na = 3.04 |
| current | trim_code=31 | idd_ua = 7.5297, ipd_na = 3.1658 |
| trim | temp=27 | error_pct = -0.095836, vref_mid_v = 0.55429, code = 18, vref_v = 0.55882, tc_ppm = 42.451, t_inflect_c = 23.05 |
| trim | against own target | own target = 0.56384 V, error = -0.890 % |

- vref_trim_typical, met on the schematic: -0.09583559 % (at least -1, at most 1) at tt_wcs_27 temp=27
- vref_trim, met on the schematic: -0.09583559 % (at least -1, at most 1) at tt_wcs_27 temp=27
- tc, met on the schematic: 42.45141 ppm/C (at most 150) at tt_wcs_27 temp=27
- tc_stretch, met on the schematic: 42.45141 ppm/C (at most 60) at tt_wcs_27 temp=27
- inflection, met on the schematic: 23.05041 C (at least 20, at most 40) at tt_wcs_27 temp=27
- wake, met on the schematic: 6.954948 us (at most 10) at tt_wcs_27 trim_code=31; 2 values from 6.8113 to 6.9549
- wake_stretch, missed on the schematic: 6.954948 us (at most 3) at tt_wcs_27 trim_code=31; 2 values from 6.8113 to 6.9549, 2 outside
- startup, met on the schematic: 0.00313215 % (at most 1) at tt_wcs_27 ramp=1e-06 temp=-20 trim_code=0; 8 values from 4.2913e-05 to 0.0031322
- phase_margin, met on the schematic: 72.1731 deg (at least 50) at tt_wcs_27 trim_code=0; 2 values from 72.173 to 78.084
- idd_active, met on the schematic: 7.52975 uA (at most 12) at tt_wcs_27 trim_code=31; 2 values from 7.0134 to 7.5297
- idd_powerdown, met on the schematic: 3.16583 nA (at most 100) at tt_wcs_27 trim_code=31; 2 values from 3.04 to 3.1658
- loop_gain, met on the schematic: 65.74821 dB (at least 60) at tt_wcs_27 trim_code=31; 2 values from 65.748 to 66.315
- wake_overshoot, met on the schematic: 0.01777247 % (at most 5) at tt_wcs_27 trim_code=31; 2 values from 0.012285 to 0.017772
- wake_idle, met on the schematic: 6.957074 us (at most 10) at tt_wcs_27 idle=2e-06 trim_code=31; 6 values from 6.7999 to 6.9571
- wake_idle_overshoot, met on the schematic: 0.01770106 % (at most 5) at tt_wcs_27 idle=2e-05 trim_code=31; 6 values from 0.012202 to 0.017701
- wake_glitch, met on the schematic: 6.945703 us (at most 10) at tt_wcs_27 glitch_at=3e-06 trim_code=31; 4 values from 6.8015 to 6.9457
- wake_glitch_overshoot, met on the schematic: 0.01790059 % (at most 5) at tt_wcs_27 glitch_at=1e-06 trim_code=31; 4 values from 0.012291 to 0.017901
- wake_pulse, met on the schematic: 7.05241 us (at most 10) at tt_wcs_27 pulse=1e-08 trim_code=31; 6 values from 6.7999 to 7.0524
- wake_pulse_overshoot, met on the schematic: 0.01759293 % (at most 5) at tt_wcs_27 pulse=2e-07 trim_code=31; 6 values from 0.012198 to 0.017593
- supply_step, met on the schematic: 3.31701 % (at most 5) at tt_wcs_27 trim_code=31; 2 values from 2.9634 to 3.317
- startup_released, met on the schematic: 0.000980548 V (at most 0.1) at tt_wcs_27 ramp=1e-06 temp=85 trim_code=0; 8 values from 5.9333e-05 to 0.00098055

## tt_bcs_27

tt MOS, bcs passives, 1.2 V, 27 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 63.288, dc_gain_db = 66.206, ugf_hz = 4.6656e+05 |
| loop | trim_code=31 | pm_deg = 71.069, dc_gain_db = 65.577, ugf_hz = 4.0483e+05 |
| wake | trim_code=0 | t_wake_us = 4.6608, overshoot_pct = 0.02045, drive_v = 0.00012604, vref_v = 0.5275 |
| wake | trim_code=31 | t_wake_us = 4.7734, overshoot_pct = 0.024663, drive_v = 0.00012603, vref_v = 0.60234 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 4.6522, overshoot_pct = 0.018549, vref_v = 0.5275 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 4.7628, overshoot_pct = 0.024555, vref_v = 0.60234 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 4.6592, overshoot_pct = 0.01922, vref_v = 0.5275 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 4.7714, overshoot_pct = 0.024632, vref_v = 0.60234 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 4.6601, overshoot_pct = 0.020081, vref_v = 0.5275 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 4.7724, overshoot_pct = 0.024675, vref_v = 0.60234 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 4.6539, overshoot_pct = 0.021279, vref_v = 0.5275 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 4.7673, overshoot_pct = 0.024772, vref_v = 0.60234 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 4.653, overshoot_pct = 0.01955, vref_v = 0.5275 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 4.7639, overshoot_pct = 0.024648, vref_v = 0.60234 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 4.7307, overshoot_pct = 0.018437, vref_v = 0.5275 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 4.8409, overshoot_pct = 0.024548, vref_v = 0.60234 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 4.6903, overshoot_pct = 0.01848, vref_v = 0.5275 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 4.8009, overshoot_pct = 0.024543, vref_v = 0.60234 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 4.6522, overshoot_pct = 0.018549, vref_v = 0.5275 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 4.7628, overshoot_pct = 0.024555, vref_v = 0.60234 |
| supply_step | trim_code=0 | excursion_pct = 2.6712 |
| supply_step | trim_code=31 | excursion_pct = 3.1291 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 5.3247e-05, error_pct = 0.0027863, vref_v = 0.52997..0.52997 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 5.3242e-05, error_pct = 0.0002264, vref_v = 0.59643..0.59643 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00087654, error_pct = 0.000194, vref_v = 0.52094..0.52094 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00087654, error_pct = 0.000179, vref_v = 0.60617..0.60617 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 5.3249e-05, error_pct = 0.0027863, vref_v = 0.52997..0.52997 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 5.3245e-05, error_pct = 0.0002264, vref_v = 0.59643..0.59643 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00087654, error_pct = 0.000194, vref_v = 0.52094..0.52094 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00087654, error_pct = 0.000179, vref_v = 0.60617..0.60617 |
| current | trim_code=0 | idd_ua = 8.4224, ipd_na = 2.9662 |
| current | trim_code=31 | idd_ua = 9.086, ipd_na = 3.0912 |
| trim | temp=27 | error_pct = 0.049741, vref_mid_v = 0.56212, code = 17, vref_v = 0.56442, tc_ppm = 30.467, t_inflect_c = 36.282 |
| trim | against own target | own target = 0.56260 V, error = 0.324 % |

- vref_trim_typical, met on the schematic: 0.04974128 % (at least -1, at most 1) at tt_bcs_27 temp=27
- vref_trim, met on the schematic: 0.04974128 % (at least -1, at most 1) at tt_bcs_27 temp=27
- tc, met on the schematic: 30.4669 ppm/C (at most 150) at tt_bcs_27 temp=27
- tc_stretch, met on the schematic: 30.4669 ppm/C (at most 60) at tt_bcs_27 temp=27
- inflection, met on the schematic: 36.28162 C (at least 20, at most 40) at tt_bcs_27 temp=27
- wake, met on the schematic: 4.773399 us (at most 10) at tt_bcs_27 trim_code=31; 2 values from 4.6608 to 4.7734
- wake_stretch, missed on the schematic: 4.773399 us (at most 3) at tt_bcs_27 trim_code=31; 2 values from 4.6608 to 4.7734, 2 outside
- startup, met on the schematic: 0.00278632 % (at most 1) at tt_bcs_27 ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.000179 to 0.0027863
- phase_margin, met on the schematic: 63.2877 deg (at least 50) at tt_bcs_27 trim_code=0; 2 values from 63.288 to 71.069
- idd_active, met on the schematic: 9.08595 uA (at most 12) at tt_bcs_27 trim_code=31; 2 values from 8.4224 to 9.086
- idd_powerdown, met on the schematic: 3.09116 nA (at most 100) at tt_bcs_27 trim_code=31; 2 values from 2.9662 to 3.0912
- loop_gain, met on the schematic: 65.57738 dB (at least 60) at tt_bcs_27 trim_code=31; 2 values from 65.577 to 66.206
- wake_overshoot, met on the schematic: 0.02466349 % (at most 5) at tt_bcs_27 trim_code=31; 2 values from 0.02045 to 0.024663
- wake_idle, met on the schematic: 4.772413 us (at most 10) at tt_bcs_27 idle=2e-05 trim_code=31; 6 values from 4.6522 to 4.7724
- wake_idle_overshoot, met on the schematic: 0.02467477 % (at most 5) at tt_bcs_27 idle=2e-05 trim_code=31; 6 values from 0.018549 to 0.024675
- wake_glitch, met on the schematic: 4.767318 us (at most 10) at tt_bcs_27 glitch_at=1e-06 trim_code=31; 4 values from 4.653 to 4.7673
- wake_glitch_overshoot, met on the schematic: 0.02477202 % (at most 5) at tt_bcs_27 glitch_at=1e-06 trim_code=31; 4 values from 0.01955 to 0.024772
- wake_pulse, met on the schematic: 4.840867 us (at most 10) at tt_bcs_27 pulse=1e-08 trim_code=31; 6 values from 4.6522 to 4.8409
- wake_pulse_overshoot, met on the schematic: 0.02455456 % (at most 5) at tt_bcs_27 pulse=2e-07 trim_code=31; 6 values from 0.018437 to 0.024555
- supply_step, met on the schematic: 3.12909 % (at most 5) at tt_bcs_27 trim_code=31; 2 values from 2.6712 to 3.1291
- startup_released, met on the schematic: 0.000876541 V (at most 0.1) at tt_bcs_27 ramp=1e-06 temp=85 trim_code=0; 8 values from 5.3242e-05 to 0.00087654

## Misses

No case missed a row of the specification or the trim's own-target bound.
