# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, with vref_core and vref_ota simulated from their extracted layouts and the other blocks from their schematics, by `make crossings` (tools/crossings.tcl) on 2026-12-25. Every case has its own MOS corner, passive corner (res, cap and hbt together), supply and temperature. The benches run as in sign-off: loop and wake at codes 0 and 31, start-up at both temperature ends, both ramps and codes 0 and 31, current at codes 0 and 31. The trim case reads VREF at code 16 and 27 C, takes the code from the committed trim table, and compares the trimmed VREF with the case's own target, the VREF at 27 C that puts the inflection at 30 C for that case's corners and supply.

Rows that the specification bounds are listed under each case as signoff judged them against the specification's limits.

## ff_bcs_hot_low

ff MOS, bcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 58.957, dc_gain_db = 60.489, ugf_hz = 3.7232e+05 |
| loop | trim_code=31 | pm_deg = 63.688, dc_gain_db = 60.624, ugf_hz = 3.7179e+05 |
| wake | trim_code=0 | t_wake_us = 5.7445, overshoot_pct = 6.6915, det_v = 0.0013628, vref_v = 0.46803 |
| wake | trim_code=31 | t_wake_us = 4.8046, overshoot_pct = 6.3602, det_v = 0.0010849, vref_v = 0.55447 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | det_v = 0.0022404, error_pct = 9.9673e-05, vref_v = 0.48154..0.48154 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | det_v = 0.0017554, error_pct = 9.8155e-05, vref_v = 0.54898..0.54898 |
| startup | ramp=1e-06 temp=85 trim_code=0 | det_v = 0.0013628, error_pct = 3.4921e-05, vref_v = 0.46802..0.46802 |
| startup | ramp=1e-06 temp=85 trim_code=31 | det_v = 0.0010849, error_pct = 6.9313e-05, vref_v = 0.55446..0.55446 |
| startup | ramp=0.001 temp=-20 trim_code=0 | det_v = 0.0022404, error_pct = 9.9673e-05, vref_v = 0.48154..0.48154 |
| startup | ramp=0.001 temp=-20 trim_code=31 | det_v = 0.0017554, error_pct = 9.8155e-05, vref_v = 0.54898..0.54898 |
| startup | ramp=0.001 temp=85 trim_code=0 | det_v = 0.0013628, error_pct = 3.4921e-05, vref_v = 0.46802..0.46802 |
| startup | ramp=0.001 temp=85 trim_code=31 | det_v = 0.0010849, error_pct = 6.9313e-05, vref_v = 0.55446..0.55446 |
| current | trim_code=0 | idd_ua = 9.4387, ipd_na = 49.206 |
| current | trim_code=31 | idd_ua = 10.808, ipd_na = 70.195 |
| trim | temp=27 | error_pct = 0.098721, vref_mid_v = 0.51355, code = 24, vref_v = 0.53427, tc_ppm = 63.041, t_inflect_c = 38.266 |
| trim | against own target | own target = 0.52873 V, error = 1.048 % |

- vref_trim_typical, met on the schematic: 0.09872093 % (at least -1, at most 1) at ff_bcs_hot_low temp=27
- vref_trim, met on the schematic: 0.09872093 % (at least -1, at most 1) at ff_bcs_hot_low temp=27
- tc, met on the schematic: 63.04141 ppm/C (at most 150) at ff_bcs_hot_low temp=27
- tc_stretch, missed on the schematic: 63.04141 ppm/C (at most 60) at ff_bcs_hot_low temp=27
- inflection, met on the schematic: 38.26605 C (at least 20, at most 40) at ff_bcs_hot_low temp=27
- wake, met on the schematic: 5.744512 us (at most 10) at ff_bcs_hot_low trim_code=0; 2 values from 4.8046 to 5.7445
- wake_stretch, missed on the schematic: 5.744512 us (at most 3) at ff_bcs_hot_low trim_code=0; 2 values from 4.8046 to 5.7445, 2 outside
- startup, met on the schematic: 9.96734e-05 % (at most 1) at ff_bcs_hot_low ramp=1e-06 temp=-20 trim_code=0; 8 values from 3.4921e-05 to 9.9673e-05
- phase_margin, met on the schematic: 58.9571 deg (at least 50) at ff_bcs_hot_low trim_code=0; 2 values from 58.957 to 63.688
- idd_active, met on the schematic: 10.8082 uA (at most 12) at ff_bcs_hot_low trim_code=31; 2 values from 9.4387 to 10.808
- idd_powerdown, met on the schematic: 70.1948 nA (at most 100) at ff_bcs_hot_low trim_code=31; 2 values from 49.206 to 70.195
- loop_gain, met on the schematic: 60.48878 dB (at least 60) at ff_bcs_hot_low trim_code=0; 2 values from 60.489 to 60.624
- wake_overshoot, missed on the schematic: 6.691486 % (at most 5) at ff_bcs_hot_low trim_code=0; 2 values from 6.3602 to 6.6915, 2 outside
- startup_released, met on the schematic: 0.00224038 V (at most 0.1) at ff_bcs_hot_low ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.0010849 to 0.0022404
- release_ratio, missed on the schematic: 0.0414204 (at least 0.1, at most 0.3) at ff_bcs_hot_low trim_code=31; 2 values from 0.04142 to 0.052478, 2 outside

## ss_bcs_cold_low

ss MOS, bcs passives, 1.08 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 55.576, dc_gain_db = 65.037, ugf_hz = 4.1324e+05 |
| loop | trim_code=31 | pm_deg = 61.367, dc_gain_db = 64.571, ugf_hz = 4.0861e+05 |
| wake | trim_code=0 | t_wake_us = 6.7209, overshoot_pct = 0.57771, det_v = 0.0017356, vref_v = 0.56866 |
| wake | trim_code=31 | t_wake_us = 6.5692, overshoot_pct = 0.36172, det_v = 0.001356, vref_v = 0.63099 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | det_v = 0.0017355, error_pct = 2.3831e-05, vref_v = 0.56865..0.56865 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | det_v = 0.001356, error_pct = 7.7278e-05, vref_v = 0.63097..0.63097 |
| startup | ramp=1e-06 temp=85 trim_code=0 | det_v = 0.0010051, error_pct = 1.6336e-05, vref_v = 0.5638 |
| startup | ramp=1e-06 temp=85 trim_code=31 | det_v = 0.00079939, error_pct = 2.8618e-05, vref_v = 0.64536..0.64536 |
| startup | ramp=0.001 temp=-20 trim_code=0 | det_v = 0.0017355, error_pct = 2.3831e-05, vref_v = 0.56865..0.56865 |
| startup | ramp=0.001 temp=-20 trim_code=31 | det_v = 0.001356, error_pct = 7.7278e-05, vref_v = 0.63097..0.63097 |
| startup | ramp=0.001 temp=85 trim_code=0 | det_v = 0.0010051, error_pct = 1.6336e-05, vref_v = 0.5638..0.5638 |
| startup | ramp=0.001 temp=85 trim_code=31 | det_v = 0.00079939, error_pct = 2.8618e-05, vref_v = 0.64536..0.64536 |
| current | trim_code=0 | idd_ua = 7.0812, ipd_na = 0.71902 |
| current | trim_code=31 | idd_ua = 8.083, ipd_na = 0.69397 |
| trim | temp=27 | error_pct = 0.081543, vref_mid_v = 0.60068, code = 10, vref_v = 0.58742, tc_ppm = 26.902, t_inflect_c = 35.855 |
| trim | against own target | own target = 0.58557 V, error = 0.316 % |

- vref_trim_typical, met on the schematic: 0.08154339 % (at least -1, at most 1) at ss_bcs_cold_low temp=27
- vref_trim, met on the schematic: 0.08154339 % (at least -1, at most 1) at ss_bcs_cold_low temp=27
- tc, met on the schematic: 26.90243 ppm/C (at most 150) at ss_bcs_cold_low temp=27
- tc_stretch, met on the schematic: 26.90243 ppm/C (at most 60) at ss_bcs_cold_low temp=27
- inflection, met on the schematic: 35.85464 C (at least 20, at most 40) at ss_bcs_cold_low temp=27
- wake, met on the schematic: 6.720937 us (at most 10) at ss_bcs_cold_low trim_code=0; 2 values from 6.5692 to 6.7209
- wake_stretch, missed on the schematic: 6.720937 us (at most 3) at ss_bcs_cold_low trim_code=0; 2 values from 6.5692 to 6.7209, 2 outside
- startup, met on the schematic: 7.72778e-05 % (at most 1) at ss_bcs_cold_low ramp=1e-06 temp=-20 trim_code=31; 8 values from 1.6336e-05 to 7.7278e-05
- phase_margin, met on the schematic: 55.5758 deg (at least 50) at ss_bcs_cold_low trim_code=0; 2 values from 55.576 to 61.367
- idd_active, met on the schematic: 8.08295 uA (at most 12) at ss_bcs_cold_low trim_code=31; 2 values from 7.0812 to 8.083
- idd_powerdown, met on the schematic: 0.719022 nA (at most 100) at ss_bcs_cold_low trim_code=0; 2 values from 0.69397 to 0.71902
- loop_gain, met on the schematic: 64.57125 dB (at least 60) at ss_bcs_cold_low trim_code=31; 2 values from 64.571 to 65.037
- wake_overshoot, met on the schematic: 0.5777102 % (at most 5) at ss_bcs_cold_low trim_code=0; 2 values from 0.36172 to 0.57771
- startup_released, met on the schematic: 0.00173549 V (at most 0.1) at ss_bcs_cold_low ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.00079939 to 0.0017355
- release_ratio, met on the schematic: 0.2133 (at least 0.1, at most 0.3) at ss_bcs_cold_low trim_code=0; 2 values from 0.20095 to 0.2133

## ss_bcs_cold_high

ss MOS, bcs passives, 1.32 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 55.487, dc_gain_db = 68.06, ugf_hz = 4.2445e+05 |
| loop | trim_code=31 | pm_deg = 61.328, dc_gain_db = 67.746, ugf_hz = 4.2057e+05 |
| wake | trim_code=0 | t_wake_us = 5.1253, overshoot_pct = 28.146, det_v = 0.0032654, vref_v = 0.56863 |
| wake | trim_code=31 | t_wake_us = 4.9185, overshoot_pct = 15.409, det_v = 0.0025305, vref_v = 0.63128 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | det_v = 0.0032656, error_pct = 0.0003553, vref_v = 0.56862..0.56862 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | det_v = 0.0025307, error_pct = 6.4669e-05, vref_v = 0.63127..0.63127 |
| startup | ramp=1e-06 temp=85 trim_code=0 | det_v = 0.0017981, error_pct = 4.3322e-05, vref_v = 0.56353..0.56353 |
| startup | ramp=1e-06 temp=85 trim_code=31 | det_v = 0.0014263, error_pct = 3.1094e-05, vref_v = 0.64511..0.64511 |
| startup | ramp=0.001 temp=-20 trim_code=0 | det_v = 0.0032656, error_pct = 0.0003553, vref_v = 0.56862..0.56862 |
| startup | ramp=0.001 temp=-20 trim_code=31 | det_v = 0.0025307, error_pct = 6.4669e-05, vref_v = 0.63127..0.63127 |
| startup | ramp=0.001 temp=85 trim_code=0 | det_v = 0.0017981, error_pct = 4.3322e-05, vref_v = 0.56353..0.56353 |
| startup | ramp=0.001 temp=85 trim_code=31 | det_v = 0.0014263, error_pct = 3.1094e-05, vref_v = 0.64511..0.64511 |
| current | trim_code=0 | idd_ua = 7.18, ipd_na = 0.83872 |
| current | trim_code=31 | idd_ua = 8.194, ipd_na = 0.77528 |
| trim | temp=27 | error_pct = 0.084093, vref_mid_v = 0.60074, code = 10, vref_v = 0.58747, tc_ppm = 26.805, t_inflect_c = 33.731 |
| trim | against own target | own target = 0.58643 V, error = 0.178 % |

- vref_trim_typical, met on the schematic: 0.08409252 % (at least -1, at most 1) at ss_bcs_cold_high temp=27
- vref_trim, met on the schematic: 0.08409252 % (at least -1, at most 1) at ss_bcs_cold_high temp=27
- tc, met on the schematic: 26.80508 ppm/C (at most 150) at ss_bcs_cold_high temp=27
- tc_stretch, met on the schematic: 26.80508 ppm/C (at most 60) at ss_bcs_cold_high temp=27
- inflection, met on the schematic: 33.73147 C (at least 20, at most 40) at ss_bcs_cold_high temp=27
- wake, met on the schematic: 5.125271 us (at most 10) at ss_bcs_cold_high trim_code=0; 2 values from 4.9185 to 5.1253
- wake_stretch, missed on the schematic: 5.125271 us (at most 3) at ss_bcs_cold_high trim_code=0; 2 values from 4.9185 to 5.1253, 2 outside
- startup, met on the schematic: 0.000355296 % (at most 1) at ss_bcs_cold_high ramp=1e-06 temp=-20 trim_code=0; 8 values from 3.1094e-05 to 0.0003553
- phase_margin, met on the schematic: 55.4869 deg (at least 50) at ss_bcs_cold_high trim_code=0; 2 values from 55.487 to 61.328
- idd_active, met on the schematic: 8.19398 uA (at most 12) at ss_bcs_cold_high trim_code=31; 2 values from 7.18 to 8.194
- idd_powerdown, met on the schematic: 0.838716 nA (at most 100) at ss_bcs_cold_high trim_code=0; 2 values from 0.77528 to 0.83872
- loop_gain, met on the schematic: 67.74583 dB (at least 60) at ss_bcs_cold_high trim_code=31; 2 values from 67.746 to 68.06
- wake_overshoot, missed on the schematic: 28.14628 % (at most 5) at ss_bcs_cold_high trim_code=0; 2 values from 15.409 to 28.146, 2 outside
- startup_released, met on the schematic: 0.00326557 V (at most 0.1) at ss_bcs_cold_high ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.0014263 to 0.0032656
- release_ratio, missed on the schematic: 0.375527 (at least 0.1, at most 0.3) at ss_bcs_cold_high trim_code=0; 2 values from 0.31057 to 0.37553, 2 outside

## ss_bcs_hot_low

ss MOS, bcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 56.946, dc_gain_db = 60.983, ugf_hz = 3.5615e+05 |
| loop | trim_code=31 | pm_deg = 61.85, dc_gain_db = 55.316, ugf_hz = 3.4654e+05 |
| wake | trim_code=0 | t_wake_us = 5.9773, overshoot_pct = 13.803, det_v = 0.0010051, vref_v = 0.56381 |
| wake | trim_code=31 | t_wake_us = 6.1279, overshoot_pct = 12.469, det_v = 0.00079929, vref_v = 0.64537 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | det_v = 0.0017355, error_pct = 2.3831e-05, vref_v = 0.56865..0.56865 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | det_v = 0.001356, error_pct = 7.7278e-05, vref_v = 0.63097..0.63097 |
| startup | ramp=1e-06 temp=85 trim_code=0 | det_v = 0.0010051, error_pct = 1.6336e-05, vref_v = 0.5638 |
| startup | ramp=1e-06 temp=85 trim_code=31 | det_v = 0.00079939, error_pct = 2.8618e-05, vref_v = 0.64536..0.64536 |
| startup | ramp=0.001 temp=-20 trim_code=0 | det_v = 0.0017355, error_pct = 2.3831e-05, vref_v = 0.56865..0.56865 |
| startup | ramp=0.001 temp=-20 trim_code=31 | det_v = 0.001356, error_pct = 7.7278e-05, vref_v = 0.63097..0.63097 |
| startup | ramp=0.001 temp=85 trim_code=0 | det_v = 0.0010051, error_pct = 1.6336e-05, vref_v = 0.5638..0.5638 |
| startup | ramp=0.001 temp=85 trim_code=31 | det_v = 0.00079939, error_pct = 2.8618e-05, vref_v = 0.64536..0.64536 |
| current | trim_code=0 | idd_ua = 9.0067, ipd_na = 4.3854 |
| current | trim_code=31 | idd_ua = 10.273, ipd_na = 4.6813 |
| trim | temp=27 | error_pct = 0.081543, vref_mid_v = 0.60068, code = 10, vref_v = 0.58742, tc_ppm = 26.902, t_inflect_c = 35.855 |
| trim | against own target | own target = 0.58557 V, error = 0.316 % |

- vref_trim_typical, met on the schematic: 0.08154339 % (at least -1, at most 1) at ss_bcs_hot_low temp=27
- vref_trim, met on the schematic: 0.08154339 % (at least -1, at most 1) at ss_bcs_hot_low temp=27
- tc, met on the schematic: 26.90243 ppm/C (at most 150) at ss_bcs_hot_low temp=27
- tc_stretch, met on the schematic: 26.90243 ppm/C (at most 60) at ss_bcs_hot_low temp=27
- inflection, met on the schematic: 35.85464 C (at least 20, at most 40) at ss_bcs_hot_low temp=27
- wake, met on the schematic: 6.127936 us (at most 10) at ss_bcs_hot_low trim_code=31; 2 values from 5.9773 to 6.1279
- wake_stretch, missed on the schematic: 6.127936 us (at most 3) at ss_bcs_hot_low trim_code=31; 2 values from 5.9773 to 6.1279, 2 outside
- startup, met on the schematic: 7.72778e-05 % (at most 1) at ss_bcs_hot_low ramp=1e-06 temp=-20 trim_code=31; 8 values from 1.6336e-05 to 7.7278e-05
- phase_margin, met on the schematic: 56.9463 deg (at least 50) at ss_bcs_hot_low trim_code=0; 2 values from 56.946 to 61.85
- idd_active, met on the schematic: 10.2733 uA (at most 12) at ss_bcs_hot_low trim_code=31; 2 values from 9.0067 to 10.273
- idd_powerdown, met on the schematic: 4.68126 nA (at most 100) at ss_bcs_hot_low trim_code=31; 2 values from 4.3854 to 4.6813
- loop_gain, missed on the schematic: 55.31573 dB (at least 60) at ss_bcs_hot_low trim_code=31; 2 values from 55.316 to 60.983, 1 outside
- wake_overshoot, missed on the schematic: 13.80256 % (at most 5) at ss_bcs_hot_low trim_code=0; 2 values from 12.469 to 13.803, 2 outside
- startup_released, met on the schematic: 0.00173549 V (at most 0.1) at ss_bcs_hot_low ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.00079939 to 0.0017355
- release_ratio, met on the schematic: 0.174186 (at least 0.1, at most 0.3) at ss_bcs_hot_low trim_code=31; 2 values from 0.17419 to 0.21382

## ss_bcs_hot_high

ss MOS, bcs passives, 1.32 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 57.21, dc_gain_db = 65.693, ugf_hz = 3.7158e+05 |
| loop | trim_code=31 | pm_deg = 62.356, dc_gain_db = 65.34, ugf_hz = 3.6882e+05 |
| wake | trim_code=0 | t_wake_us = 5.3317, overshoot_pct = 7.7238, det_v = 0.001798, vref_v = 0.56354 |
| wake | trim_code=31 | t_wake_us = 5.3334, overshoot_pct = 12.844, det_v = 0.0014262, vref_v = 0.64512 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | det_v = 0.0032656, error_pct = 0.0003553, vref_v = 0.56862..0.56862 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | det_v = 0.0025307, error_pct = 6.4669e-05, vref_v = 0.63127..0.63127 |
| startup | ramp=1e-06 temp=85 trim_code=0 | det_v = 0.0017981, error_pct = 4.3322e-05, vref_v = 0.56353..0.56353 |
| startup | ramp=1e-06 temp=85 trim_code=31 | det_v = 0.0014263, error_pct = 3.1094e-05, vref_v = 0.64511..0.64511 |
| startup | ramp=0.001 temp=-20 trim_code=0 | det_v = 0.0032656, error_pct = 0.0003553, vref_v = 0.56862..0.56862 |
| startup | ramp=0.001 temp=-20 trim_code=31 | det_v = 0.0025307, error_pct = 6.4669e-05, vref_v = 0.63127..0.63127 |
| startup | ramp=0.001 temp=85 trim_code=0 | det_v = 0.0017981, error_pct = 4.3322e-05, vref_v = 0.56353..0.56353 |
| startup | ramp=0.001 temp=85 trim_code=31 | det_v = 0.0014263, error_pct = 3.1094e-05, vref_v = 0.64511..0.64511 |
| current | trim_code=0 | idd_ua = 9.1058, ipd_na = 4.9407 |
| current | trim_code=31 | idd_ua = 10.385, ipd_na = 5.2678 |
| trim | temp=27 | error_pct = 0.084093, vref_mid_v = 0.60074, code = 10, vref_v = 0.58747, tc_ppm = 26.805, t_inflect_c = 33.731 |
| trim | against own target | own target = 0.58643 V, error = 0.178 % |

- vref_trim_typical, met on the schematic: 0.08409252 % (at least -1, at most 1) at ss_bcs_hot_high temp=27
- vref_trim, met on the schematic: 0.08409252 % (at least -1, at most 1) at ss_bcs_hot_high temp=27
- tc, met on the schematic: 26.80508 ppm/C (at most 150) at ss_bcs_hot_high temp=27
- tc_stretch, met on the schematic: 26.80508 ppm/C (at most 60) at ss_bcs_hot_high temp=27
- inflection, met on the schematic: 33.73147 C (at least 20, at most 40) at ss_bcs_hot_high temp=27
- wake, met on the schematic: 5.333443 us (at most 10) at ss_bcs_hot_high trim_code=31; 2 values from 5.3317 to 5.3334
- wake_stretch, missed on the schematic: 5.333443 us (at most 3) at ss_bcs_hot_high trim_code=31; 2 values from 5.3317 to 5.3334, 2 outside
- startup, met on the schematic: 0.000355296 % (at most 1) at ss_bcs_hot_high ramp=1e-06 temp=-20 trim_code=0; 8 values from 3.1094e-05 to 0.0003553
- phase_margin, met on the schematic: 57.2097 deg (at least 50) at ss_bcs_hot_high trim_code=0; 2 values from 57.21 to 62.356
- idd_active, met on the schematic: 10.3853 uA (at most 12) at ss_bcs_hot_high trim_code=31; 2 values from 9.1058 to 10.385
- idd_powerdown, met on the schematic: 5.26784 nA (at most 100) at ss_bcs_hot_high trim_code=31; 2 values from 4.9407 to 5.2678
- loop_gain, met on the schematic: 65.3402 dB (at least 60) at ss_bcs_hot_high trim_code=31; 2 values from 65.34 to 65.693
- wake_overshoot, missed on the schematic: 12.84414 % (at most 5) at ss_bcs_hot_high trim_code=31; 2 values from 7.7238 to 12.844, 2 outside
- startup_released, met on the schematic: 0.00326557 V (at most 0.1) at ss_bcs_hot_high ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.0014263 to 0.0032656
- release_ratio, missed on the schematic: 0.400986 (at least 0.1, at most 0.3) at ss_bcs_hot_high trim_code=0; 2 values from 0.32501 to 0.40099, 2 outside

## ff_wcs_cold_low

ff MOS, wcs passives, 1.08 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 65.079, dc_gain_db = 65.547, ugf_hz = 3.2758e+05 |
| loop | trim_code=31 | pm_deg = 70.008, dc_gain_db = 65.328, ugf_hz = 3.2273e+05 |
| wake | trim_code=0 | t_wake_us = 5.3325, overshoot_pct = 32.966, det_v = 0.0027397, vref_v = 0.47622 |
| wake | trim_code=31 | t_wake_us = 4.6972, overshoot_pct = 17.112, det_v = 0.0021702, vref_v = 0.53975 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | det_v = 0.0027396, error_pct = 3.8318e-05, vref_v = 0.4762..0.4762 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | det_v = 0.0021702, error_pct = 0.00010031, vref_v = 0.53975..0.53975 |
| startup | ramp=1e-06 temp=85 trim_code=0 | det_v = 0.0016583, error_pct = 0.00060769, vref_v = 0.45946 |
| startup | ramp=1e-06 temp=85 trim_code=31 | det_v = 0.0013325, error_pct = 0.0024707, vref_v = 0.54149..0.54149 |
| startup | ramp=0.001 temp=-20 trim_code=0 | det_v = 0.0027396, error_pct = 3.8318e-05, vref_v = 0.4762..0.4762 |
| startup | ramp=0.001 temp=-20 trim_code=31 | det_v = 0.0021702, error_pct = 0.00010031, vref_v = 0.53975..0.53975 |
| startup | ramp=0.001 temp=85 trim_code=0 | det_v = 0.0016583, error_pct = 0.00060769, vref_v = 0.45946..0.45946 |
| startup | ramp=0.001 temp=85 trim_code=31 | det_v = 0.0013325, error_pct = 0.0024707, vref_v = 0.54149..0.54149 |
| current | trim_code=0 | idd_ua = 6.1433, ipd_na = 1.8389 |
| current | trim_code=31 | idd_ua = 6.987, ipd_na = 1.9268 |
| trim | temp=27 | error_pct = -0.23952, vref_mid_v = 0.50564, code = 25, vref_v = 0.52765, tc_ppm = 88.061, t_inflect_c = 26.963 |
| trim | against own target | own target = 0.53298 V, error = -1.000 % |

- vref_trim_typical, met on the schematic: -0.2395242 % (at least -1, at most 1) at ff_wcs_cold_low temp=27
- vref_trim, met on the schematic: -0.2395242 % (at least -1, at most 1) at ff_wcs_cold_low temp=27
- tc, met on the schematic: 88.06062 ppm/C (at most 150) at ff_wcs_cold_low temp=27
- tc_stretch, missed on the schematic: 88.06062 ppm/C (at most 60) at ff_wcs_cold_low temp=27
- inflection, met on the schematic: 26.96309 C (at least 20, at most 40) at ff_wcs_cold_low temp=27
- wake, met on the schematic: 5.332469 us (at most 10) at ff_wcs_cold_low trim_code=0; 2 values from 4.6972 to 5.3325
- wake_stretch, missed on the schematic: 5.332469 us (at most 3) at ff_wcs_cold_low trim_code=0; 2 values from 4.6972 to 5.3325, 2 outside
- startup, met on the schematic: 0.00247068 % (at most 1) at ff_wcs_cold_low ramp=1e-06 temp=85 trim_code=31; 8 values from 3.8318e-05 to 0.0024707
- phase_margin, met on the schematic: 65.0786 deg (at least 50) at ff_wcs_cold_low trim_code=0; 2 values from 65.079 to 70.008
- idd_active, met on the schematic: 6.987 uA (at most 12) at ff_wcs_cold_low trim_code=31; 2 values from 6.1433 to 6.987
- idd_powerdown, met on the schematic: 1.92684 nA (at most 100) at ff_wcs_cold_low trim_code=31; 2 values from 1.8389 to 1.9268
- loop_gain, met on the schematic: 65.32781 dB (at least 60) at ff_wcs_cold_low trim_code=31; 2 values from 65.328 to 65.547
- wake_overshoot, missed on the schematic: 32.96634 % (at most 5) at ff_wcs_cold_low trim_code=0; 2 values from 17.112 to 32.966, 2 outside
- startup_released, met on the schematic: 0.00273961 V (at most 0.1) at ff_wcs_cold_low ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.0013325 to 0.0027396
- release_ratio, met on the schematic: 0.142002 (at least 0.1, at most 0.3) at ff_wcs_cold_low trim_code=31; 2 values from 0.142 to 0.1854

## ff_wcs_cold_high

ff MOS, wcs passives, 1.32 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 65.088, dc_gain_db = 68.226, ugf_hz = 3.352e+05 |
| loop | trim_code=31 | pm_deg = 70.043, dc_gain_db = 68.071, ugf_hz = 3.3052e+05 |
| wake | trim_code=0 | t_wake_us = 4.2528, overshoot_pct = 51.306, det_v = 0.0045327, vref_v = 0.47619 |
| wake | trim_code=31 | t_wake_us = 4.3703, overshoot_pct = 33.497, det_v = 0.003563, vref_v = 0.53992 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | det_v = 0.0045329, error_pct = 6.6879e-05, vref_v = 0.47618..0.47618 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | det_v = 0.0035632, error_pct = 7.5171e-06, vref_v = 0.53991..0.53991 |
| startup | ramp=1e-06 temp=85 trim_code=0 | det_v = 0.0026541, error_pct = 2.3428e-05, vref_v = 0.45944..0.45944 |
| startup | ramp=1e-06 temp=85 trim_code=31 | det_v = 0.0021256, error_pct = 7.5155e-05, vref_v = 0.54171..0.54171 |
| startup | ramp=0.001 temp=-20 trim_code=0 | det_v = 0.0045329, error_pct = 6.6879e-05, vref_v = 0.47618..0.47618 |
| startup | ramp=0.001 temp=-20 trim_code=31 | det_v = 0.0035632, error_pct = 7.5171e-06, vref_v = 0.53991..0.53991 |
| startup | ramp=0.001 temp=85 trim_code=0 | det_v = 0.0026541, error_pct = 2.3428e-05, vref_v = 0.45944..0.45944 |
| startup | ramp=0.001 temp=85 trim_code=31 | det_v = 0.0021256, error_pct = 7.5155e-05, vref_v = 0.54171..0.54171 |
| current | trim_code=0 | idd_ua = 6.2776, ipd_na = 3.0272 |
| current | trim_code=31 | idd_ua = 7.1589, ipd_na = 2.7619 |
| trim | temp=27 | error_pct = -0.25369, vref_mid_v = 0.50547, code = 25, vref_v = 0.52746, tc_ppm = 89.359, t_inflect_c = 26.432 |
| trim | against own target | own target = 0.53333 V, error = -1.100 % |

- vref_trim_typical, met on the schematic: -0.2536853 % (at least -1, at most 1) at ff_wcs_cold_high temp=27
- vref_trim, met on the schematic: -0.2536853 % (at least -1, at most 1) at ff_wcs_cold_high temp=27
- tc, met on the schematic: 89.35901 ppm/C (at most 150) at ff_wcs_cold_high temp=27
- tc_stretch, missed on the schematic: 89.35901 ppm/C (at most 60) at ff_wcs_cold_high temp=27
- inflection, met on the schematic: 26.43169 C (at least 20, at most 40) at ff_wcs_cold_high temp=27
- wake, met on the schematic: 4.370342 us (at most 10) at ff_wcs_cold_high trim_code=31; 2 values from 4.2528 to 4.3703
- wake_stretch, missed on the schematic: 4.370342 us (at most 3) at ff_wcs_cold_high trim_code=31; 2 values from 4.2528 to 4.3703, 2 outside
- startup, met on the schematic: 7.51552e-05 % (at most 1) at ff_wcs_cold_high ramp=1e-06 temp=85 trim_code=31; 8 values from 7.5171e-06 to 7.5155e-05
- phase_margin, met on the schematic: 65.0885 deg (at least 50) at ff_wcs_cold_high trim_code=0; 2 values from 65.088 to 70.043
- idd_active, met on the schematic: 7.15888 uA (at most 12) at ff_wcs_cold_high trim_code=31; 2 values from 6.2776 to 7.1589
- idd_powerdown, met on the schematic: 3.02719 nA (at most 100) at ff_wcs_cold_high trim_code=0; 2 values from 2.7619 to 3.0272
- loop_gain, met on the schematic: 68.07144 dB (at least 60) at ff_wcs_cold_high trim_code=31; 2 values from 68.071 to 68.226
- wake_overshoot, missed on the schematic: 51.30553 % (at most 5) at ff_wcs_cold_high trim_code=0; 2 values from 33.497 to 51.306, 2 outside
- startup_released, met on the schematic: 0.00453289 V (at most 0.1) at ff_wcs_cold_high ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.0021256 to 0.0045329
- release_ratio, missed on the schematic: 0.397134 (at least 0.1, at most 0.3) at ff_wcs_cold_high trim_code=0; 2 values from 0.31187 to 0.39713, 2 outside

## ff_wcs_hot_low

ff MOS, wcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 66.165, dc_gain_db = 60.933, ugf_hz = 2.7747e+05 |
| loop | trim_code=31 | pm_deg = 70.51, dc_gain_db = 61.255, ugf_hz = 2.7588e+05 |
| wake | trim_code=0 | t_wake_us = 5.8906, overshoot_pct = 3.1996, det_v = 0.0016583, vref_v = 0.45947 |
| wake | trim_code=31 | t_wake_us = 5.8163, overshoot_pct = 2.3941, det_v = 0.0013325, vref_v = 0.5415 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | det_v = 0.0027396, error_pct = 3.8318e-05, vref_v = 0.4762..0.4762 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | det_v = 0.0021702, error_pct = 0.00010031, vref_v = 0.53975..0.53975 |
| startup | ramp=1e-06 temp=85 trim_code=0 | det_v = 0.0016583, error_pct = 0.00060769, vref_v = 0.45946 |
| startup | ramp=1e-06 temp=85 trim_code=31 | det_v = 0.0013325, error_pct = 0.0024707, vref_v = 0.54149..0.54149 |
| startup | ramp=0.001 temp=-20 trim_code=0 | det_v = 0.0027396, error_pct = 3.8318e-05, vref_v = 0.4762..0.4762 |
| startup | ramp=0.001 temp=-20 trim_code=31 | det_v = 0.0021702, error_pct = 0.00010031, vref_v = 0.53975..0.53975 |
| startup | ramp=0.001 temp=85 trim_code=0 | det_v = 0.0016583, error_pct = 0.00060769, vref_v = 0.45946..0.45946 |
| startup | ramp=0.001 temp=85 trim_code=31 | det_v = 0.0013325, error_pct = 0.0024707, vref_v = 0.54149..0.54149 |
| current | trim_code=0 | idd_ua = 7.7729, ipd_na = 49.161 |
| current | trim_code=31 | idd_ua = 8.844, ipd_na = 70.15 |
| trim | temp=27 | error_pct = -0.23952, vref_mid_v = 0.50564, code = 25, vref_v = 0.52765, tc_ppm = 88.061, t_inflect_c = 26.963 |
| trim | against own target | own target = 0.53298 V, error = -1.000 % |

- vref_trim_typical, met on the schematic: -0.2395242 % (at least -1, at most 1) at ff_wcs_hot_low temp=27
- vref_trim, met on the schematic: -0.2395242 % (at least -1, at most 1) at ff_wcs_hot_low temp=27
- tc, met on the schematic: 88.06062 ppm/C (at most 150) at ff_wcs_hot_low temp=27
- tc_stretch, missed on the schematic: 88.06062 ppm/C (at most 60) at ff_wcs_hot_low temp=27
- inflection, met on the schematic: 26.96309 C (at least 20, at most 40) at ff_wcs_hot_low temp=27
- wake, met on the schematic: 5.890567 us (at most 10) at ff_wcs_hot_low trim_code=0; 2 values from 5.8163 to 5.8906
- wake_stretch, missed on the schematic: 5.890567 us (at most 3) at ff_wcs_hot_low trim_code=0; 2 values from 5.8163 to 5.8906, 2 outside
- startup, met on the schematic: 0.00247068 % (at most 1) at ff_wcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 3.8318e-05 to 0.0024707
- phase_margin, met on the schematic: 66.1649 deg (at least 50) at ff_wcs_hot_low trim_code=0; 2 values from 66.165 to 70.51
- idd_active, met on the schematic: 8.84398 uA (at most 12) at ff_wcs_hot_low trim_code=31; 2 values from 7.7729 to 8.844
- idd_powerdown, met on the schematic: 70.1495 nA (at most 100) at ff_wcs_hot_low trim_code=31; 2 values from 49.161 to 70.15
- loop_gain, met on the schematic: 60.93252 dB (at least 60) at ff_wcs_hot_low trim_code=0; 2 values from 60.933 to 61.255
- wake_overshoot, met on the schematic: 3.199642 % (at most 5) at ff_wcs_hot_low trim_code=0; 2 values from 2.3941 to 3.1996
- startup_released, met on the schematic: 0.00273961 V (at most 0.1) at ff_wcs_hot_low ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.0013325 to 0.0027396
- release_ratio, missed on the schematic: 0.0518882 (at least 0.1, at most 0.3) at ff_wcs_hot_low trim_code=31; 2 values from 0.051888 to 0.064905, 2 outside

## ff_wcs_hot_high

ff MOS, wcs passives, 1.32 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 65.63, dc_gain_db = 62.756, ugf_hz = 2.9731e+05 |
| loop | trim_code=31 | pm_deg = 70.174, dc_gain_db = 63.524, ugf_hz = 2.9498e+05 |
| wake | trim_code=0 | t_wake_us = 5.3586, overshoot_pct = 1.1288e-06, det_v = 0.0026541, vref_v = 0.45944 |
| wake | trim_code=31 | t_wake_us = 5.3002, overshoot_pct = 1.3197e-06, det_v = 0.0021254, vref_v = 0.54172 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | det_v = 0.0045329, error_pct = 6.6879e-05, vref_v = 0.47618..0.47618 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | det_v = 0.0035632, error_pct = 7.5171e-06, vref_v = 0.53991..0.53991 |
| startup | ramp=1e-06 temp=85 trim_code=0 | det_v = 0.0026541, error_pct = 2.3428e-05, vref_v = 0.45944..0.45944 |
| startup | ramp=1e-06 temp=85 trim_code=31 | det_v = 0.0021256, error_pct = 7.5155e-05, vref_v = 0.54171..0.54171 |
| startup | ramp=0.001 temp=-20 trim_code=0 | det_v = 0.0045329, error_pct = 6.6879e-05, vref_v = 0.47618..0.47618 |
| startup | ramp=0.001 temp=-20 trim_code=31 | det_v = 0.0035632, error_pct = 7.5171e-06, vref_v = 0.53991..0.53991 |
| startup | ramp=0.001 temp=85 trim_code=0 | det_v = 0.0026541, error_pct = 2.3428e-05, vref_v = 0.45944..0.45944 |
| startup | ramp=0.001 temp=85 trim_code=31 | det_v = 0.0021256, error_pct = 7.5155e-05, vref_v = 0.54171..0.54171 |
| current | trim_code=0 | idd_ua = 8.1886, ipd_na = 54.153 |
| current | trim_code=31 | idd_ua = 9.3277, ipd_na = 79.453 |
| trim | temp=27 | error_pct = -0.25369, vref_mid_v = 0.50547, code = 25, vref_v = 0.52746, tc_ppm = 89.359, t_inflect_c = 26.432 |
| trim | against own target | own target = 0.53333 V, error = -1.100 % |

- vref_trim_typical, met on the schematic: -0.2536853 % (at least -1, at most 1) at ff_wcs_hot_high temp=27
- vref_trim, met on the schematic: -0.2536853 % (at least -1, at most 1) at ff_wcs_hot_high temp=27
- tc, met on the schematic: 89.35901 ppm/C (at most 150) at ff_wcs_hot_high temp=27
- tc_stretch, missed on the schematic: 89.35901 ppm/C (at most 60) at ff_wcs_hot_high temp=27
- inflection, met on the schematic: 26.43169 C (at least 20, at most 40) at ff_wcs_hot_high temp=27
- wake, met on the schematic: 5.358647 us (at most 10) at ff_wcs_hot_high trim_code=0; 2 values from 5.3002 to 5.3586
- wake_stretch, missed on the schematic: 5.358647 us (at most 3) at ff_wcs_hot_high trim_code=0; 2 values from 5.3002 to 5.3586, 2 outside
- startup, met on the schematic: 7.51552e-05 % (at most 1) at ff_wcs_hot_high ramp=1e-06 temp=85 trim_code=31; 8 values from 7.5171e-06 to 7.5155e-05
- phase_margin, met on the schematic: 65.6303 deg (at least 50) at ff_wcs_hot_high trim_code=0; 2 values from 65.63 to 70.174
- idd_active, met on the schematic: 9.3277 uA (at most 12) at ff_wcs_hot_high trim_code=31; 2 values from 8.1886 to 9.3277
- idd_powerdown, met on the schematic: 79.4534 nA (at most 100) at ff_wcs_hot_high trim_code=31; 2 values from 54.153 to 79.453
- loop_gain, met on the schematic: 62.75626 dB (at least 60) at ff_wcs_hot_high trim_code=0; 2 values from 62.756 to 63.524
- wake_overshoot, met on the schematic: 1.319745e-06 % (at most 5) at ff_wcs_hot_high trim_code=31; 2 values from 1.1288e-06 to 1.3197e-06
- startup_released, met on the schematic: 0.00453289 V (at most 0.1) at ff_wcs_hot_high ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.0021256 to 0.0045329
- release_ratio, met on the schematic: 0.113687 (at least 0.1, at most 0.3) at ff_wcs_hot_high trim_code=31; 2 values from 0.11369 to 0.14322

## tt_wcs_27

tt MOS, wcs passives, 1.2 V, 27 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 64.872, dc_gain_db = 66.059, ugf_hz = 3.067e+05 |
| loop | trim_code=31 | pm_deg = 69.725, dc_gain_db = 65.822, ugf_hz = 3.0224e+05 |
| wake | trim_code=0 | t_wake_us = 5.7729, overshoot_pct = 0.13821, det_v = 0.0024506, vref_v = 0.52071 |
| wake | trim_code=31 | t_wake_us = 5.7512, overshoot_pct = 0.052873, det_v = 0.0019527, vref_v = 0.59143 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | det_v = 0.0032571, error_pct = 3.8095e-06, vref_v = 0.52387..0.52387 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | det_v = 0.0025699, error_pct = 7.7456e-05, vref_v = 0.58646..0.58646 |
| startup | ramp=1e-06 temp=85 trim_code=0 | det_v = 0.0018774, error_pct = 7.5683e-05, vref_v = 0.51282..0.51282 |
| startup | ramp=1e-06 temp=85 trim_code=31 | det_v = 0.0015084, error_pct = 0.00023532, vref_v = 0.59364..0.59364 |
| startup | ramp=0.001 temp=-20 trim_code=0 | det_v = 0.0032571, error_pct = 3.8095e-06, vref_v = 0.52387 |
| startup | ramp=0.001 temp=-20 trim_code=31 | det_v = 0.0025699, error_pct = 7.7456e-05, vref_v = 0.58646..0.58646 |
| startup | ramp=0.001 temp=85 trim_code=0 | det_v = 0.0018774, error_pct = 7.5683e-05, vref_v = 0.51282..0.51282 |
| startup | ramp=0.001 temp=85 trim_code=31 | det_v = 0.0015084, error_pct = 0.00023532, vref_v = 0.59364..0.59364 |
| current | trim_code=0 | idd_ua = 6.8239, ipd_na = 1.9729 |
| current | trim_code=31 | idd_ua = 7.7474, ipd_na = 2.097 |
| trim | temp=27 | error_pct = -0.011227, vref_mid_v = 0.5536, code = 18, vref_v = 0.55813, tc_ppm = 41.804, t_inflect_c = 23.718 |
| trim | against own target | own target = 0.56267 V, error = -0.806 % |

- vref_trim_typical, met on the schematic: -0.01122749 % (at least -1, at most 1) at tt_wcs_27 temp=27
- vref_trim, met on the schematic: -0.01122749 % (at least -1, at most 1) at tt_wcs_27 temp=27
- tc, met on the schematic: 41.80369 ppm/C (at most 150) at tt_wcs_27 temp=27
- tc_stretch, met on the schematic: 41.80369 ppm/C (at most 60) at tt_wcs_27 temp=27
- inflection, met on the schematic: 23.71799 C (at least 20, at most 40) at tt_wcs_27 temp=27
- wake, met on the schematic: 5.77287 us (at most 10) at tt_wcs_27 trim_code=0; 2 values from 5.7512 to 5.7729
- wake_stretch, missed on the schematic: 5.77287 us (at most 3) at tt_wcs_27 trim_code=0; 2 values from 5.7512 to 5.7729, 2 outside
- startup, met on the schematic: 0.000235324 % (at most 1) at tt_wcs_27 ramp=1e-06 temp=85 trim_code=31; 8 values from 3.8095e-06 to 0.00023532
- phase_margin, met on the schematic: 64.872 deg (at least 50) at tt_wcs_27 trim_code=0; 2 values from 64.872 to 69.725
- idd_active, met on the schematic: 7.7474 uA (at most 12) at tt_wcs_27 trim_code=31; 2 values from 6.8239 to 7.7474
- idd_powerdown, met on the schematic: 2.09703 nA (at most 100) at tt_wcs_27 trim_code=31; 2 values from 1.9729 to 2.097
- loop_gain, met on the schematic: 65.82195 dB (at least 60) at tt_wcs_27 trim_code=31; 2 values from 65.822 to 66.059
- wake_overshoot, met on the schematic: 0.1382073 % (at most 5) at tt_wcs_27 trim_code=0; 2 values from 0.052873 to 0.13821
- startup_released, met on the schematic: 0.00325708 V (at most 0.1) at tt_wcs_27 ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.0015084 to 0.0032571
- release_ratio, missed on the schematic: 0.0932486 (at least 0.1, at most 0.3) at tt_wcs_27 trim_code=31; 2 values from 0.093249 to 0.10414, 1 outside

## tt_bcs_27

tt MOS, bcs passives, 1.2 V, 27 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 57.075, dc_gain_db = 66.063, ugf_hz = 4.0858e+05 |
| loop | trim_code=31 | pm_deg = 62.399, dc_gain_db = 65.708, ugf_hz = 4.0561e+05 |
| wake | trim_code=0 | t_wake_us = 4.6429, overshoot_pct = 5.864, det_v = 0.0020088, vref_v = 0.52679 |
| wake | trim_code=31 | t_wake_us = 4.593, overshoot_pct = 0.35404, det_v = 0.0015838, vref_v = 0.60168 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | det_v = 0.0026552, error_pct = 4.2001e-05, vref_v = 0.5292..0.5292 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | det_v = 0.0020723, error_pct = 8.2723e-05, vref_v = 0.5957..0.5957 |
| startup | ramp=1e-06 temp=85 trim_code=0 | det_v = 0.0015436, error_pct = 0.0023205, vref_v = 0.52026..0.52026 |
| startup | ramp=1e-06 temp=85 trim_code=31 | det_v = 0.001228, error_pct = 0.0073433, vref_v = 0.60557..0.60557 |
| startup | ramp=0.001 temp=-20 trim_code=0 | det_v = 0.0026552, error_pct = 4.2001e-05, vref_v = 0.5292..0.5292 |
| startup | ramp=0.001 temp=-20 trim_code=31 | det_v = 0.0020723, error_pct = 8.2723e-05, vref_v = 0.5957..0.5957 |
| startup | ramp=0.001 temp=85 trim_code=0 | det_v = 0.0015436, error_pct = 0.0023205, vref_v = 0.52026..0.52026 |
| startup | ramp=0.001 temp=85 trim_code=31 | det_v = 0.001228, error_pct = 0.0073433, vref_v = 0.60557..0.60557 |
| current | trim_code=0 | idd_ua = 8.3019, ipd_na = 1.974 |
| current | trim_code=31 | idd_ua = 9.4949, ipd_na = 2.0988 |
| trim | temp=27 | error_pct = 0.13389, vref_mid_v = 0.56143, code = 17, vref_v = 0.56373, tc_ppm = 31.874, t_inflect_c = 37.092 |
| trim | against own target | own target = 0.56141 V, error = 0.413 % |

- vref_trim_typical, met on the schematic: 0.1338906 % (at least -1, at most 1) at tt_bcs_27 temp=27
- vref_trim, met on the schematic: 0.1338906 % (at least -1, at most 1) at tt_bcs_27 temp=27
- tc, met on the schematic: 31.87356 ppm/C (at most 150) at tt_bcs_27 temp=27
- tc_stretch, met on the schematic: 31.87356 ppm/C (at most 60) at tt_bcs_27 temp=27
- inflection, met on the schematic: 37.09199 C (at least 20, at most 40) at tt_bcs_27 temp=27
- wake, met on the schematic: 4.642889 us (at most 10) at tt_bcs_27 trim_code=0; 2 values from 4.593 to 4.6429
- wake_stretch, missed on the schematic: 4.642889 us (at most 3) at tt_bcs_27 trim_code=0; 2 values from 4.593 to 4.6429, 2 outside
- startup, met on the schematic: 0.00734331 % (at most 1) at tt_bcs_27 ramp=1e-06 temp=85 trim_code=31; 8 values from 4.2001e-05 to 0.0073433
- phase_margin, met on the schematic: 57.0748 deg (at least 50) at tt_bcs_27 trim_code=0; 2 values from 57.075 to 62.399
- idd_active, met on the schematic: 9.49489 uA (at most 12) at tt_bcs_27 trim_code=31; 2 values from 8.3019 to 9.4949
- idd_powerdown, met on the schematic: 2.09878 nA (at most 100) at tt_bcs_27 trim_code=31; 2 values from 1.974 to 2.0988
- loop_gain, met on the schematic: 65.70805 dB (at least 60) at tt_bcs_27 trim_code=31; 2 values from 65.708 to 66.063
- wake_overshoot, missed on the schematic: 5.864046 % (at most 5) at tt_bcs_27 trim_code=0; 2 values from 0.35404 to 5.864, 1 outside
- startup_released, met on the schematic: 0.00265523 V (at most 0.1) at tt_bcs_27 ramp=1e-06 temp=-20 trim_code=0; 8 values from 0.001228 to 0.0026552
- release_ratio, met on the schematic: 0.281861 (at least 0.1, at most 0.3) at tt_bcs_27 trim_code=0; 2 values from 0.23459 to 0.28186

## Misses

- ff_bcs_hot_low trim: error 1.05 % against the own target, TC 63.0 ppm/C
- ff_bcs_hot_low: wake_overshoot, missed on the schematic: 6.691486 % (at most 5) at ff_bcs_hot_low trim_code=0; 2 values from 6.3602 to 6.6915, 2 outside
- ff_bcs_hot_low: release_ratio, missed on the schematic: 0.0414204 (at least 0.1, at most 0.3) at ff_bcs_hot_low trim_code=31; 2 values from 0.04142 to 0.052478, 2 outside
- ss_bcs_cold_high: wake_overshoot, missed on the schematic: 28.14628 % (at most 5) at ss_bcs_cold_high trim_code=0; 2 values from 15.409 to 28.146, 2 outside
- ss_bcs_cold_high: release_ratio, missed on the schematic: 0.375527 (at least 0.1, at most 0.3) at ss_bcs_cold_high trim_code=0; 2 values from 0.31057 to 0.37553, 2 outside
- ss_bcs_hot_low: loop_gain, missed on the schematic: 55.31573 dB (at least 60) at ss_bcs_hot_low trim_code=31; 2 values from 55.316 to 60.983, 1 outside
- ss_bcs_hot_low: wake_overshoot, missed on the schematic: 13.80256 % (at most 5) at ss_bcs_hot_low trim_code=0; 2 values from 12.469 to 13.803, 2 outside
- ss_bcs_hot_high: wake_overshoot, missed on the schematic: 12.84414 % (at most 5) at ss_bcs_hot_high trim_code=31; 2 values from 7.7238 to 12.844, 2 outside
- ss_bcs_hot_high: release_ratio, missed on the schematic: 0.400986 (at least 0.1, at most 0.3) at ss_bcs_hot_high trim_code=0; 2 values from 0.32501 to 0.40099, 2 outside
- ff_wcs_cold_low: wake_overshoot, missed on the schematic: 32.96634 % (at most 5) at ff_wcs_cold_low trim_code=0; 2 values from 17.112 to 32.966, 2 outside
- ff_wcs_cold_high trim: error -1.10 % against the own target, TC 89.4 ppm/C
- ff_wcs_cold_high: wake_overshoot, missed on the schematic: 51.30553 % (at most 5) at ff_wcs_cold_high trim_code=0; 2 values from 33.497 to 51.306, 2 outside
- ff_wcs_cold_high: release_ratio, missed on the schematic: 0.397134 (at least 0.1, at most 0.3) at ff_wcs_cold_high trim_code=0; 2 values from 0.31187 to 0.39713, 2 outside
- ff_wcs_hot_low: release_ratio, missed on the schematic: 0.0518882 (at least 0.1, at most 0.3) at ff_wcs_hot_low trim_code=31; 2 values from 0.051888 to 0.064905, 2 outside
- ff_wcs_hot_high trim: error -1.10 % against the own target, TC 89.4 ppm/C
- tt_wcs_27: release_ratio, missed on the schematic: 0.0932486 (at least 0.1, at most 0.3) at tt_wcs_27 trim_code=31; 2 values from 0.093249 to 0.10414, 1 outside
- tt_bcs_27: wake_overshoot, missed on the schematic: 5.864046 % (at most 5) at tt_bcs_27 trim_code=0; 2 values from 0.35404 to 5.864, 1 outside
