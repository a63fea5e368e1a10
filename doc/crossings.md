# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, with vref_core and vref_ota simulated from their extracted layouts and the other blocks from their schematics, by `make crossings` (tools/crossings.tcl) on 2026-12-26. Every case has its own MOS corner, passive corner (res, cap and hbt together), supply and temperature. The benches run as in sign-off: loop, wake and current at codes 0 and 31, start-up at both temperature ends, both ramps and codes 0 and 31. The wakes after an idle (0.2, 2 and 20 us), after a 200 ns pd glitch 1 and 3 us into a wake and after a pd pulse (10, 50 and 200 ns), and the 1 us supply ramps between 1.08 and 1.32 V, run at codes 0 and 31 as well. The trim case reads VREF at code 16 and 27 C, takes the code from the committed trim table, and compares the trimmed VREF with the case's own target, the VREF at 27 C that puts the inflection at 30 C for that case's corners and supply.

Rows that the specification bounds are listed under each case as signoff judged them against the specification's limits.

## ff_bcs_hot_low

ff MOS, bcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 62.548, dc_gain_db = 61.04, ugf_hz = 3.2654e+05 |
| loop | trim_code=31 | pm_deg = 68.927, dc_gain_db = 61.065, ugf_hz = 2.8729e+05 |
| wake | trim_code=0 | t_wake_us = 5.2621, overshoot_pct = 0.12101, drive_v = 0.0044469, vref_v = 0.46902 |
| wake | trim_code=31 | t_wake_us = 5.4324, overshoot_pct = 0.030149, drive_v = 0.004447, vref_v = 0.5553 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.2573, overshoot_pct = 0.12105, vref_v = 0.46902 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.4282, overshoot_pct = 0.030135, vref_v = 0.5553 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.2612, overshoot_pct = 0.12102, vref_v = 0.46902 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.4318, overshoot_pct = 0.030147, vref_v = 0.5553 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.2613, overshoot_pct = 0.12099, vref_v = 0.46902 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.4325, overshoot_pct = 0.030148, vref_v = 0.5553 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.2571, overshoot_pct = 0.121, vref_v = 0.46902 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.4281, overshoot_pct = 0.030139, vref_v = 0.5553 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.2573, overshoot_pct = 0.12103, vref_v = 0.46902 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.428, overshoot_pct = 0.030143, vref_v = 0.5553 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.311, overshoot_pct = 0.12106, vref_v = 0.46902 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.482, overshoot_pct = 0.030123, vref_v = 0.5553 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.2693, overshoot_pct = 0.12106, vref_v = 0.46902 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.4383, overshoot_pct = 0.030116, vref_v = 0.5553 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.2573, overshoot_pct = 0.12105, vref_v = 0.46902 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.4282, overshoot_pct = 0.030135, vref_v = 0.5553 |
| supply_step | trim_code=0 | excursion_pct = 3.8639 |
| supply_step | trim_code=31 | excursion_pct = 4.0309 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00012438, error_pct = 6.3621e-05, vref_v = 0.48263..0.48263 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00012436, error_pct = 3.9128e-05, vref_v = 0.55001..0.55001 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0044469, error_pct = 0.0095828, vref_v = 0.46902..0.46902 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.004447, error_pct = 0.054657, vref_v = 0.5553 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00012438, error_pct = 6.3621e-05, vref_v = 0.48263..0.48263 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00012436, error_pct = 3.9128e-05, vref_v = 0.55001..0.55001 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0044469, error_pct = 0.0095828, vref_v = 0.46902..0.46902 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.004447, error_pct = 0.054657, vref_v = 0.5553 |
| current | trim_code=0 | idd_ua = 8.5335, ipd_na = 55.253 |
| current | trim_code=31 | idd_ua = 9.309, ipd_na = 76.276 |
| trim | temp=27 | error_pct = 0.040907, vref_mid_v = 0.51451, code = 24, vref_v = 0.53521, tc_ppm = 60.951, t_inflect_c = 37.677 |
| trim | against own target | own target = 0.53021 V, error = 0.943 % |

- vref_trim_typical, met on the schematic: 0.04090659 % (at least -1, at most 1) at ff_bcs_hot_low temp=27
- vref_trim, met on the schematic: 0.04090659 % (at least -1, at most 1) at ff_bcs_hot_low temp=27
- tc, met on the schematic: 60.95149 ppm/C (at most 150) at ff_bcs_hot_low temp=27
- tc_stretch, missed on the schematic: 60.95149 ppm/C (at most 60) at ff_bcs_hot_low temp=27
- inflection, met on the schematic: 37.67725 C (at least 20, at most 40) at ff_bcs_hot_low temp=27
- wake, met on the schematic: 5.432355 us (at most 10) at ff_bcs_hot_low trim_code=31; 2 values from 5.2621 to 5.4324
- wake_stretch, missed on the schematic: 5.432355 us (at most 3) at ff_bcs_hot_low trim_code=31; 2 values from 5.2621 to 5.4324, 2 outside
- startup, met on the schematic: 0.0546572 % (at most 1) at ff_bcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 3.9128e-05 to 0.054657
- phase_margin, met on the schematic: 62.5482 deg (at least 50) at ff_bcs_hot_low trim_code=0; 2 values from 62.548 to 68.927
- idd_active, met on the schematic: 9.30898 uA (at most 12) at ff_bcs_hot_low trim_code=31; 2 values from 8.5335 to 9.309
- idd_powerdown, met on the schematic: 76.2764 nA (at most 100) at ff_bcs_hot_low trim_code=31; 2 values from 55.253 to 76.276
- loop_gain, met on the schematic: 61.04045 dB (at least 60) at ff_bcs_hot_low trim_code=0; 2 values from 61.04 to 61.065
- wake_overshoot, met on the schematic: 0.1210115 % (at most 5) at ff_bcs_hot_low trim_code=0; 2 values from 0.030149 to 0.12101
- wake_idle, met on the schematic: 5.432472 us (at most 10) at ff_bcs_hot_low idle=2e-05 trim_code=31; 6 values from 5.2573 to 5.4325
- wake_idle_overshoot, met on the schematic: 0.1210525 % (at most 5) at ff_bcs_hot_low idle=2e-07 trim_code=0; 6 values from 0.030135 to 0.12105
- wake_glitch, met on the schematic: 5.428061 us (at most 10) at ff_bcs_hot_low glitch_at=1e-06 trim_code=31; 4 values from 5.2571 to 5.4281
- wake_glitch_overshoot, met on the schematic: 0.1210345 % (at most 5) at ff_bcs_hot_low glitch_at=3e-06 trim_code=0; 4 values from 0.030139 to 0.12103
- wake_pulse, met on the schematic: 5.48204 us (at most 10) at ff_bcs_hot_low pulse=1e-08 trim_code=31; 6 values from 5.2573 to 5.482
- wake_pulse_overshoot, met on the schematic: 0.1210569 % (at most 5) at ff_bcs_hot_low pulse=1e-08 trim_code=0; 6 values from 0.030116 to 0.12106
- supply_step, met on the schematic: 4.0309 % (at most 5) at ff_bcs_hot_low trim_code=31; 2 values from 3.8639 to 4.0309
- startup_released, met on the schematic: 0.00444697 V (at most 0.1) at ff_bcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00012436 to 0.004447

## ss_bcs_cold_low

ss MOS, bcs passives, 1.08 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 59.298, dc_gain_db = 64.761, ugf_hz = 3.7059e+05 |
| loop | trim_code=31 | pm_deg = 66.725, dc_gain_db = 64.201, ugf_hz = 3.2286e+05 |
| wake | trim_code=0 | t_wake_us = 4.3112, overshoot_pct = 1.461, drive_v = 1.3685e-05, vref_v = 0.56905 |
| wake | trim_code=31 | t_wake_us = 3.8938, overshoot_pct = 0.24011, drive_v = 1.3683e-05, vref_v = 0.63134 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 3.5887, overshoot_pct = 0.84222, vref_v = 0.56905 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 3.8496, overshoot_pct = 0.17519, vref_v = 0.63134 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 3.5982, overshoot_pct = 0.87348, vref_v = 0.56905 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 3.8609, overshoot_pct = 0.18997, vref_v = 0.63134 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 3.6059, overshoot_pct = 0.91025, vref_v = 0.56905 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 3.8694, overshoot_pct = 0.20354, vref_v = 0.63134 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 4.1384, overshoot_pct = 1.0525, vref_v = 0.56905 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 3.8885, overshoot_pct = 0.24233, vref_v = 0.63134 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 3.5989, overshoot_pct = 0.89682, vref_v = 0.56905 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 3.8571, overshoot_pct = 0.18934, vref_v = 0.63134 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 3.6894, overshoot_pct = 0.8369, vref_v = 0.56905 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 3.9498, overshoot_pct = 0.1717, vref_v = 0.63134 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 3.6505, overshoot_pct = 0.83695, vref_v = 0.56905 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 3.9115, overshoot_pct = 0.17101, vref_v = 0.63134 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 3.5887, overshoot_pct = 0.84222, vref_v = 0.56905 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 3.8496, overshoot_pct = 0.17519, vref_v = 0.63134 |
| supply_step | trim_code=0 | excursion_pct = 1.769 |
| supply_step | trim_code=31 | excursion_pct = 2.2767 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 1.368e-05, error_pct = 1.3163e-05, vref_v = 0.56905..0.56905 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 1.3678e-05, error_pct = 4.7688e-05, vref_v = 0.63134..0.63134 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00015151, error_pct = 0.00077235, vref_v = 0.5639..0.5639 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0001515, error_pct = 0.0041964, vref_v = 0.64496..0.64496 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 1.3683e-05, error_pct = 1.3163e-05, vref_v = 0.56905..0.56905 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 1.368e-05, error_pct = 4.7688e-05, vref_v = 0.63134..0.63134 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00015151, error_pct = 0.00077235, vref_v = 0.5639..0.5639 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0001515, error_pct = 0.0041964, vref_v = 0.64496..0.64496 |
| current | trim_code=0 | idd_ua = 6.5956, ipd_na = 0.58128 |
| current | trim_code=31 | idd_ua = 7.1452, ipd_na = 0.55429 |
| trim | temp=27 | error_pct = -0.034313, vref_mid_v = 0.60113, code = 10, vref_v = 0.58784, tc_ppm = 26.224, t_inflect_c = 32.981 |
| trim | against own target | own target = 0.58705 V, error = 0.134 % |

- vref_trim_typical, met on the schematic: -0.03431329 % (at least -1, at most 1) at ss_bcs_cold_low temp=27
- vref_trim, met on the schematic: -0.03431329 % (at least -1, at most 1) at ss_bcs_cold_low temp=27
- tc, met on the schematic: 26.22386 ppm/C (at most 150) at ss_bcs_cold_low temp=27
- tc_stretch, met on the schematic: 26.22386 ppm/C (at most 60) at ss_bcs_cold_low temp=27
- inflection, met on the schematic: 32.98101 C (at least 20, at most 40) at ss_bcs_cold_low temp=27
- wake, met on the schematic: 4.311249 us (at most 10) at ss_bcs_cold_low trim_code=0; 2 values from 3.8938 to 4.3112
- wake_stretch, missed on the schematic: 4.311249 us (at most 3) at ss_bcs_cold_low trim_code=0; 2 values from 3.8938 to 4.3112, 2 outside
- startup, met on the schematic: 0.00419644 % (at most 1) at ss_bcs_cold_low ramp=1e-06 temp=85 trim_code=31; 8 values from 1.3163e-05 to 0.0041964
- phase_margin, met on the schematic: 59.2981 deg (at least 50) at ss_bcs_cold_low trim_code=0; 2 values from 59.298 to 66.725
- idd_active, met on the schematic: 7.14516 uA (at most 12) at ss_bcs_cold_low trim_code=31; 2 values from 6.5956 to 7.1452
- idd_powerdown, met on the schematic: 0.581278 nA (at most 100) at ss_bcs_cold_low trim_code=0; 2 values from 0.55429 to 0.58128
- loop_gain, met on the schematic: 64.2012 dB (at least 60) at ss_bcs_cold_low trim_code=31; 2 values from 64.201 to 64.761
- wake_overshoot, met on the schematic: 1.460985 % (at most 5) at ss_bcs_cold_low trim_code=0; 2 values from 0.24011 to 1.461
- wake_idle, met on the schematic: 3.869399 us (at most 10) at ss_bcs_cold_low idle=2e-05 trim_code=31; 6 values from 3.5887 to 3.8694
- wake_idle_overshoot, met on the schematic: 0.9102466 % (at most 5) at ss_bcs_cold_low idle=2e-05 trim_code=0; 6 values from 0.17519 to 0.91025
- wake_glitch, met on the schematic: 4.138358 us (at most 10) at ss_bcs_cold_low glitch_at=1e-06 trim_code=0; 4 values from 3.5989 to 4.1384
- wake_glitch_overshoot, met on the schematic: 1.05253 % (at most 5) at ss_bcs_cold_low glitch_at=1e-06 trim_code=0; 4 values from 0.18934 to 1.0525
- wake_pulse, met on the schematic: 3.94981 us (at most 10) at ss_bcs_cold_low pulse=1e-08 trim_code=31; 6 values from 3.5887 to 3.9498
- wake_pulse_overshoot, met on the schematic: 0.8422244 % (at most 5) at ss_bcs_cold_low pulse=2e-07 trim_code=0; 6 values from 0.17101 to 0.84222
- supply_step, met on the schematic: 2.27675 % (at most 5) at ss_bcs_cold_low trim_code=31; 2 values from 1.769 to 2.2767
- startup_released, met on the schematic: 0.000151507 V (at most 0.1) at ss_bcs_cold_low ramp=1e-06 temp=85 trim_code=0; 8 values from 1.3678e-05 to 0.00015151

## ss_bcs_cold_high

ss MOS, bcs passives, 1.32 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 50.562, dc_gain_db = 68.816, ugf_hz = 4.9878e+05 |
| loop | trim_code=31 | pm_deg = 59.835, dc_gain_db = 68.228, ugf_hz = 4.3858e+05 |
| wake | trim_code=0 | t_wake_us = 3.7089, overshoot_pct = 0.48678, drive_v = 2.6703e-05, vref_v = 0.56924 |
| wake | trim_code=31 | t_wake_us = 3.8783, overshoot_pct = 0.23789, drive_v = 2.6699e-05, vref_v = 0.63187 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 3.719, overshoot_pct = 0.47432, vref_v = 0.56924 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 3.8777, overshoot_pct = 0.2423, vref_v = 0.63187 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 3.7319, overshoot_pct = 0.47373, vref_v = 0.56924 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 3.8809, overshoot_pct = 0.24113, vref_v = 0.63187 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 3.7212, overshoot_pct = 0.47672, vref_v = 0.56924 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 3.8786, overshoot_pct = 0.24008, vref_v = 0.63187 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 3.7082, overshoot_pct = 0.4829, vref_v = 0.56924 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 3.8748, overshoot_pct = 0.23857, vref_v = 0.63187 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 3.7156, overshoot_pct = 0.476, vref_v = 0.56924 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 3.877, overshoot_pct = 0.24158, vref_v = 0.63187 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 3.7699, overshoot_pct = 0.47429, vref_v = 0.56924 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 3.9288, overshoot_pct = 0.24265, vref_v = 0.63187 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 3.7305, overshoot_pct = 0.47415, vref_v = 0.56924 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 3.8886, overshoot_pct = 0.24256, vref_v = 0.63187 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 3.719, overshoot_pct = 0.47432, vref_v = 0.56924 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 3.8777, overshoot_pct = 0.2423, vref_v = 0.63187 |
| supply_step | trim_code=0 | excursion_pct = 1.769 |
| supply_step | trim_code=31 | excursion_pct = 2.2767 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 2.6701e-05, error_pct = 0.00011334, vref_v = 0.56924..0.56924 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 2.6697e-05, error_pct = 4.2927e-05, vref_v = 0.63187..0.63187 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00017288, error_pct = 1.9817e-05, vref_v = 0.5641..0.5641 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00017287, error_pct = 1.4308e-05, vref_v = 0.64564..0.64564 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 2.67e-05, error_pct = 0.00011334, vref_v = 0.56924..0.56924 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 2.67e-05, error_pct = 4.2927e-05, vref_v = 0.63187..0.63187 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00017288, error_pct = 1.9817e-05, vref_v = 0.5641..0.5641 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00017287, error_pct = 1.4308e-05, vref_v = 0.64564..0.64564 |
| current | trim_code=0 | idd_ua = 8.4038, ipd_na = 0.97305 |
| current | trim_code=31 | idd_ua = 8.9586, ipd_na = 0.90939 |
| trim | temp=27 | error_pct = -0.017284, vref_mid_v = 0.60131, code = 10, vref_v = 0.58805, tc_ppm = 26.373, t_inflect_c = 33.295 |
| trim | against own target | own target = 0.58721 V, error = 0.143 % |

- vref_trim_typical, met on the schematic: -0.01728428 % (at least -1, at most 1) at ss_bcs_cold_high temp=27
- vref_trim, met on the schematic: -0.01728428 % (at least -1, at most 1) at ss_bcs_cold_high temp=27
- tc, met on the schematic: 26.37334 ppm/C (at most 150) at ss_bcs_cold_high temp=27
- tc_stretch, met on the schematic: 26.37334 ppm/C (at most 60) at ss_bcs_cold_high temp=27
- inflection, met on the schematic: 33.29486 C (at least 20, at most 40) at ss_bcs_cold_high temp=27
- wake, met on the schematic: 3.878254 us (at most 10) at ss_bcs_cold_high trim_code=31; 2 values from 3.7089 to 3.8783
- wake_stretch, missed on the schematic: 3.878254 us (at most 3) at ss_bcs_cold_high trim_code=31; 2 values from 3.7089 to 3.8783, 2 outside
- startup, met on the schematic: 0.000113339 % (at most 1) at ss_bcs_cold_high ramp=1e-06 temp=-20 trim_code=0; 8 values from 1.4308e-05 to 0.00011334
- phase_margin, met on the schematic: 50.5617 deg (at least 50) at ss_bcs_cold_high trim_code=0; 2 values from 50.562 to 59.835
- idd_active, met on the schematic: 8.95863 uA (at most 12) at ss_bcs_cold_high trim_code=31; 2 values from 8.4038 to 8.9586
- idd_powerdown, met on the schematic: 0.973045 nA (at most 100) at ss_bcs_cold_high trim_code=0; 2 values from 0.90939 to 0.97305
- loop_gain, met on the schematic: 68.22788 dB (at least 60) at ss_bcs_cold_high trim_code=31; 2 values from 68.228 to 68.816
- wake_overshoot, met on the schematic: 0.486783 % (at most 5) at ss_bcs_cold_high trim_code=0; 2 values from 0.23789 to 0.48678
- wake_idle, met on the schematic: 3.88091 us (at most 10) at ss_bcs_cold_high idle=2e-06 trim_code=31; 6 values from 3.719 to 3.8809
- wake_idle_overshoot, met on the schematic: 0.4767209 % (at most 5) at ss_bcs_cold_high idle=2e-05 trim_code=0; 6 values from 0.24008 to 0.47672
- wake_glitch, met on the schematic: 3.876953 us (at most 10) at ss_bcs_cold_high glitch_at=3e-06 trim_code=31; 4 values from 3.7082 to 3.877
- wake_glitch_overshoot, met on the schematic: 0.4829012 % (at most 5) at ss_bcs_cold_high glitch_at=1e-06 trim_code=0; 4 values from 0.23857 to 0.4829
- wake_pulse, met on the schematic: 3.928843 us (at most 10) at ss_bcs_cold_high pulse=1e-08 trim_code=31; 6 values from 3.719 to 3.9288
- wake_pulse_overshoot, met on the schematic: 0.4743195 % (at most 5) at ss_bcs_cold_high pulse=2e-07 trim_code=0; 6 values from 0.2423 to 0.47432
- supply_step, met on the schematic: 2.27675 % (at most 5) at ss_bcs_cold_high trim_code=31; 2 values from 1.769 to 2.2767
- startup_released, met on the schematic: 0.000172881 V (at most 0.1) at ss_bcs_cold_high ramp=1e-06 temp=85 trim_code=0; 8 values from 2.6697e-05 to 0.00017288

## ss_bcs_hot_low

ss MOS, bcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 65.331, dc_gain_db = 61.536, ugf_hz = 2.8444e+05 |
| loop | trim_code=31 | pm_deg = 71.233, dc_gain_db = 60.599, ugf_hz = 2.4778e+05 |
| wake | trim_code=0 | t_wake_us = 5.4467, overshoot_pct = 0.0093047, drive_v = 0.0001515, vref_v = 0.5639 |
| wake | trim_code=31 | t_wake_us = 5.6248, overshoot_pct = 0.0087535, drive_v = 0.0001515, vref_v = 0.64496 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.4488, overshoot_pct = 0.0092916, vref_v = 0.5639 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.6202, overshoot_pct = 0.0087585, vref_v = 0.64496 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.4526, overshoot_pct = 0.0092952, vref_v = 0.5639 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.6253, overshoot_pct = 0.0087575, vref_v = 0.64496 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.4518, overshoot_pct = 0.0092949, vref_v = 0.5639 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.6257, overshoot_pct = 0.0087568, vref_v = 0.64496 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.4412, overshoot_pct = 0.0093035, vref_v = 0.5639 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.6186, overshoot_pct = 0.0087541, vref_v = 0.64496 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.4465, overshoot_pct = 0.0092964, vref_v = 0.5639 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.6201, overshoot_pct = 0.0087577, vref_v = 0.64496 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.5591, overshoot_pct = 0.0092904, vref_v = 0.5639 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.7317, overshoot_pct = 0.0087586, vref_v = 0.64496 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.5104, overshoot_pct = 0.0092913, vref_v = 0.5639 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.6926, overshoot_pct = 0.0087599, vref_v = 0.64496 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.4488, overshoot_pct = 0.0092916, vref_v = 0.5639 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.6202, overshoot_pct = 0.0087585, vref_v = 0.64496 |
| supply_step | trim_code=0 | excursion_pct = 4.2628 |
| supply_step | trim_code=31 | excursion_pct = 4.4148 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 1.368e-05, error_pct = 1.3163e-05, vref_v = 0.56905..0.56905 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 1.3678e-05, error_pct = 4.7688e-05, vref_v = 0.63134..0.63134 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00015151, error_pct = 0.00077235, vref_v = 0.5639..0.5639 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0001515, error_pct = 0.0041964, vref_v = 0.64496..0.64496 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 1.3683e-05, error_pct = 1.3163e-05, vref_v = 0.56905..0.56905 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 1.368e-05, error_pct = 4.7688e-05, vref_v = 0.63134..0.63134 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00015151, error_pct = 0.00077235, vref_v = 0.5639..0.5639 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0001515, error_pct = 0.0041964, vref_v = 0.64496..0.64496 |
| current | trim_code=0 | idd_ua = 7.5423, ipd_na = 4.4253 |
| current | trim_code=31 | idd_ua = 8.2454, ipd_na = 4.7224 |
| trim | temp=27 | error_pct = -0.034313, vref_mid_v = 0.60113, code = 10, vref_v = 0.58784, tc_ppm = 26.224, t_inflect_c = 32.981 |
| trim | against own target | own target = 0.58705 V, error = 0.134 % |

- vref_trim_typical, met on the schematic: -0.03431329 % (at least -1, at most 1) at ss_bcs_hot_low temp=27
- vref_trim, met on the schematic: -0.03431329 % (at least -1, at most 1) at ss_bcs_hot_low temp=27
- tc, met on the schematic: 26.22386 ppm/C (at most 150) at ss_bcs_hot_low temp=27
- tc_stretch, met on the schematic: 26.22386 ppm/C (at most 60) at ss_bcs_hot_low temp=27
- inflection, met on the schematic: 32.98101 C (at least 20, at most 40) at ss_bcs_hot_low temp=27
- wake, met on the schematic: 5.624755 us (at most 10) at ss_bcs_hot_low trim_code=31; 2 values from 5.4467 to 5.6248
- wake_stretch, missed on the schematic: 5.624755 us (at most 3) at ss_bcs_hot_low trim_code=31; 2 values from 5.4467 to 5.6248, 2 outside
- startup, met on the schematic: 0.00419644 % (at most 1) at ss_bcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 1.3163e-05 to 0.0041964
- phase_margin, met on the schematic: 65.3307 deg (at least 50) at ss_bcs_hot_low trim_code=0; 2 values from 65.331 to 71.233
- idd_active, met on the schematic: 8.24541 uA (at most 12) at ss_bcs_hot_low trim_code=31; 2 values from 7.5423 to 8.2454
- idd_powerdown, met on the schematic: 4.72239 nA (at most 100) at ss_bcs_hot_low trim_code=31; 2 values from 4.4253 to 4.7224
- loop_gain, met on the schematic: 60.59886 dB (at least 60) at ss_bcs_hot_low trim_code=31; 2 values from 60.599 to 61.536
- wake_overshoot, met on the schematic: 0.009304705 % (at most 5) at ss_bcs_hot_low trim_code=0; 2 values from 0.0087535 to 0.0093047
- wake_idle, met on the schematic: 5.625729 us (at most 10) at ss_bcs_hot_low idle=2e-05 trim_code=31; 6 values from 5.4488 to 5.6257
- wake_idle_overshoot, met on the schematic: 0.00929521 % (at most 5) at ss_bcs_hot_low idle=2e-06 trim_code=0; 6 values from 0.0087568 to 0.0092952
- wake_glitch, met on the schematic: 5.620093 us (at most 10) at ss_bcs_hot_low glitch_at=3e-06 trim_code=31; 4 values from 5.4412 to 5.6201
- wake_glitch_overshoot, met on the schematic: 0.009303521 % (at most 5) at ss_bcs_hot_low glitch_at=1e-06 trim_code=0; 4 values from 0.0087541 to 0.0093035
- wake_pulse, met on the schematic: 5.73165 us (at most 10) at ss_bcs_hot_low pulse=1e-08 trim_code=31; 6 values from 5.4488 to 5.7317
- wake_pulse_overshoot, met on the schematic: 0.009291606 % (at most 5) at ss_bcs_hot_low pulse=2e-07 trim_code=0; 6 values from 0.0087585 to 0.0092916
- supply_step, met on the schematic: 4.41481 % (at most 5) at ss_bcs_hot_low trim_code=31; 2 values from 4.2628 to 4.4148
- startup_released, met on the schematic: 0.000151507 V (at most 0.1) at ss_bcs_hot_low ramp=1e-06 temp=85 trim_code=0; 8 values from 1.3678e-05 to 0.00015151

## ss_bcs_hot_high

ss MOS, bcs passives, 1.32 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 58.502, dc_gain_db = 65.762, ugf_hz = 3.7876e+05 |
| loop | trim_code=31 | pm_deg = 65.98, dc_gain_db = 65.229, ugf_hz = 3.3196e+05 |
| wake | trim_code=0 | t_wake_us = 5.1072, overshoot_pct = 0.18913, drive_v = 0.00017288, vref_v = 0.5641 |
| wake | trim_code=31 | t_wake_us = 5.2526, overshoot_pct = 0.039719, drive_v = 0.00017287, vref_v = 0.64564 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.1043, overshoot_pct = 0.19046, vref_v = 0.5641 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.2515, overshoot_pct = 0.039937, vref_v = 0.64564 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.1082, overshoot_pct = 0.19037, vref_v = 0.5641 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.2554, overshoot_pct = 0.039883, vref_v = 0.64564 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.1087, overshoot_pct = 0.19025, vref_v = 0.5641 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.2552, overshoot_pct = 0.039836, vref_v = 0.64564 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.1041, overshoot_pct = 0.19008, vref_v = 0.5641 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.2512, overshoot_pct = 0.039784, vref_v = 0.64564 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.1045, overshoot_pct = 0.19035, vref_v = 0.5641 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.2512, overshoot_pct = 0.039902, vref_v = 0.64564 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.1711, overshoot_pct = 0.19046, vref_v = 0.5641 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.3198, overshoot_pct = 0.039942, vref_v = 0.64564 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.1321, overshoot_pct = 0.19045, vref_v = 0.5641 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.28, overshoot_pct = 0.039912, vref_v = 0.64564 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.1043, overshoot_pct = 0.19046, vref_v = 0.5641 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.2515, overshoot_pct = 0.039937, vref_v = 0.64564 |
| supply_step | trim_code=0 | excursion_pct = 4.2628 |
| supply_step | trim_code=31 | excursion_pct = 4.4148 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 2.6701e-05, error_pct = 0.00011334, vref_v = 0.56924..0.56924 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 2.6697e-05, error_pct = 4.2927e-05, vref_v = 0.63187..0.63187 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00017288, error_pct = 1.9817e-05, vref_v = 0.5641..0.5641 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00017287, error_pct = 1.4308e-05, vref_v = 0.64564..0.64564 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 2.67e-05, error_pct = 0.00011334, vref_v = 0.56924..0.56924 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 2.67e-05, error_pct = 4.2927e-05, vref_v = 0.63187..0.63187 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00017288, error_pct = 1.9817e-05, vref_v = 0.5641..0.5641 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00017287, error_pct = 1.4308e-05, vref_v = 0.64564..0.64564 |
| current | trim_code=0 | idd_ua = 9.2869, ipd_na = 5.7016 |
| current | trim_code=31 | idd_ua = 9.9982, ipd_na = 6.0304 |
| trim | temp=27 | error_pct = -0.017284, vref_mid_v = 0.60131, code = 10, vref_v = 0.58805, tc_ppm = 26.373, t_inflect_c = 33.295 |
| trim | against own target | own target = 0.58721 V, error = 0.143 % |

- vref_trim_typical, met on the schematic: -0.01728428 % (at least -1, at most 1) at ss_bcs_hot_high temp=27
- vref_trim, met on the schematic: -0.01728428 % (at least -1, at most 1) at ss_bcs_hot_high temp=27
- tc, met on the schematic: 26.37334 ppm/C (at most 150) at ss_bcs_hot_high temp=27
- tc_stretch, met on the schematic: 26.37334 ppm/C (at most 60) at ss_bcs_hot_high temp=27
- inflection, met on the schematic: 33.29486 C (at least 20, at most 40) at ss_bcs_hot_high temp=27
- wake, met on the schematic: 5.252608 us (at most 10) at ss_bcs_hot_high trim_code=31; 2 values from 5.1072 to 5.2526
- wake_stretch, missed on the schematic: 5.252608 us (at most 3) at ss_bcs_hot_high trim_code=31; 2 values from 5.1072 to 5.2526, 2 outside
- startup, met on the schematic: 0.000113339 % (at most 1) at ss_bcs_hot_high ramp=1e-06 temp=-20 trim_code=0; 8 values from 1.4308e-05 to 0.00011334
- phase_margin, met on the schematic: 58.5025 deg (at least 50) at ss_bcs_hot_high trim_code=0; 2 values from 58.502 to 65.98
- idd_active, met on the schematic: 9.99818 uA (at most 12) at ss_bcs_hot_high trim_code=31; 2 values from 9.2869 to 9.9982
- idd_powerdown, met on the schematic: 6.03037 nA (at most 100) at ss_bcs_hot_high trim_code=31; 2 values from 5.7016 to 6.0304
- loop_gain, met on the schematic: 65.22906 dB (at least 60) at ss_bcs_hot_high trim_code=31; 2 values from 65.229 to 65.762
- wake_overshoot, met on the schematic: 0.1891324 % (at most 5) at ss_bcs_hot_high trim_code=0; 2 values from 0.039719 to 0.18913
- wake_idle, met on the schematic: 5.255436 us (at most 10) at ss_bcs_hot_high idle=2e-06 trim_code=31; 6 values from 5.1043 to 5.2554
- wake_idle_overshoot, met on the schematic: 0.1904587 % (at most 5) at ss_bcs_hot_high idle=2e-07 trim_code=0; 6 values from 0.039836 to 0.19046
- wake_glitch, met on the schematic: 5.25121 us (at most 10) at ss_bcs_hot_high glitch_at=3e-06 trim_code=31; 4 values from 5.1041 to 5.2512
- wake_glitch_overshoot, met on the schematic: 0.1903539 % (at most 5) at ss_bcs_hot_high glitch_at=3e-06 trim_code=0; 4 values from 0.039784 to 0.19035
- wake_pulse, met on the schematic: 5.319843 us (at most 10) at ss_bcs_hot_high pulse=1e-08 trim_code=31; 6 values from 5.1043 to 5.3198
- wake_pulse_overshoot, met on the schematic: 0.1904611 % (at most 5) at ss_bcs_hot_high pulse=1e-08 trim_code=0; 6 values from 0.039912 to 0.19046
- supply_step, met on the schematic: 4.41481 % (at most 5) at ss_bcs_hot_high trim_code=31; 2 values from 4.2628 to 4.4148
- startup_released, met on the schematic: 0.000172881 V (at most 0.1) at ss_bcs_hot_high ramp=1e-06 temp=85 trim_code=0; 8 values from 2.6697e-05 to 0.00017288

## ff_wcs_cold_low

ff MOS, wcs passives, 1.08 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 63.342, dc_gain_db = 65.924, ugf_hz = 3.104e+05 |
| loop | trim_code=31 | pm_deg = 69.697, dc_gain_db = 65.301, ugf_hz = 2.719e+05 |
| wake | trim_code=0 | t_wake_us = 5.3496, overshoot_pct = 0.14362, drive_v = 0.00013793, vref_v = 0.47733 |
| wake | trim_code=31 | t_wake_us = 5.5488, overshoot_pct = 0.0094082, drive_v = 0.0001379, vref_v = 0.54082 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.3455, overshoot_pct = 0.14507, vref_v = 0.47733 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.5445, overshoot_pct = 0.0094073, vref_v = 0.54082 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.3509, overshoot_pct = 0.14459, vref_v = 0.47733 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.5515, overshoot_pct = 0.0094068, vref_v = 0.54082 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.3493, overshoot_pct = 0.14411, vref_v = 0.47733 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.5479, overshoot_pct = 0.0094084, vref_v = 0.54082 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.3452, overshoot_pct = 0.14337, vref_v = 0.47733 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.5433, overshoot_pct = 0.0094088, vref_v = 0.54082 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.3447, overshoot_pct = 0.14425, vref_v = 0.47733 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.5441, overshoot_pct = 0.0094081, vref_v = 0.54082 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.3976, overshoot_pct = 0.14526, vref_v = 0.47733 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.5916, overshoot_pct = 0.0094075, vref_v = 0.54082 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.3608, overshoot_pct = 0.14532, vref_v = 0.47733 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.5531, overshoot_pct = 0.0094083, vref_v = 0.54082 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.3455, overshoot_pct = 0.14507, vref_v = 0.47733 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.5445, overshoot_pct = 0.0094073, vref_v = 0.54082 |
| supply_step | trim_code=0 | excursion_pct = 2.4446 |
| supply_step | trim_code=31 | excursion_pct = 1.8374 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00013793, error_pct = 9.1875e-05, vref_v = 0.47733..0.47733 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00013791, error_pct = 2.3077e-05, vref_v = 0.54082 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0049688, error_pct = 0.0067448, vref_v = 0.46054..0.46054 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0049689, error_pct = 0.013412, vref_v = 0.54242..0.54242 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00013793, error_pct = 9.1875e-05, vref_v = 0.47733..0.47733 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00013791, error_pct = 2.3077e-05, vref_v = 0.54082 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0049688, error_pct = 0.0067448, vref_v = 0.46054..0.46054 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0049689, error_pct = 0.013412, vref_v = 0.54242..0.54242 |
| current | trim_code=0 | idd_ua = 6.3011, ipd_na = 3.1139 |
| current | trim_code=31 | idd_ua = 6.7738, ipd_na = 3.2045 |
| trim | temp=27 | error_pct = 0.21194, vref_mid_v = 0.50665, code = 26, vref_v = 0.5313, tc_ppm = 82.129, t_inflect_c = 29.045 |
| trim | against own target | own target = 0.53457 V, error = -0.612 % |

- vref_trim_typical, met on the schematic: 0.2119389 % (at least -1, at most 1) at ff_wcs_cold_low temp=27
- vref_trim, met on the schematic: 0.2119389 % (at least -1, at most 1) at ff_wcs_cold_low temp=27
- tc, met on the schematic: 82.12855 ppm/C (at most 150) at ff_wcs_cold_low temp=27
- tc_stretch, missed on the schematic: 82.12855 ppm/C (at most 60) at ff_wcs_cold_low temp=27
- inflection, met on the schematic: 29.04498 C (at least 20, at most 40) at ff_wcs_cold_low temp=27
- wake, met on the schematic: 5.548815 us (at most 10) at ff_wcs_cold_low trim_code=31; 2 values from 5.3496 to 5.5488
- wake_stretch, missed on the schematic: 5.548815 us (at most 3) at ff_wcs_cold_low trim_code=31; 2 values from 5.3496 to 5.5488, 2 outside
- startup, met on the schematic: 0.0134118 % (at most 1) at ff_wcs_cold_low ramp=1e-06 temp=85 trim_code=31; 8 values from 2.3077e-05 to 0.013412
- phase_margin, met on the schematic: 63.3424 deg (at least 50) at ff_wcs_cold_low trim_code=0; 2 values from 63.342 to 69.697
- idd_active, met on the schematic: 6.77376 uA (at most 12) at ff_wcs_cold_low trim_code=31; 2 values from 6.3011 to 6.7738
- idd_powerdown, met on the schematic: 3.20446 nA (at most 100) at ff_wcs_cold_low trim_code=31; 2 values from 3.1139 to 3.2045
- loop_gain, met on the schematic: 65.30113 dB (at least 60) at ff_wcs_cold_low trim_code=31; 2 values from 65.301 to 65.924
- wake_overshoot, met on the schematic: 0.1436181 % (at most 5) at ff_wcs_cold_low trim_code=0; 2 values from 0.0094082 to 0.14362
- wake_idle, met on the schematic: 5.551467 us (at most 10) at ff_wcs_cold_low idle=2e-06 trim_code=31; 6 values from 5.3455 to 5.5515
- wake_idle_overshoot, met on the schematic: 0.1450673 % (at most 5) at ff_wcs_cold_low idle=2e-07 trim_code=0; 6 values from 0.0094068 to 0.14507
- wake_glitch, met on the schematic: 5.544071 us (at most 10) at ff_wcs_cold_low glitch_at=3e-06 trim_code=31; 4 values from 5.3447 to 5.5441
- wake_glitch_overshoot, met on the schematic: 0.1442534 % (at most 5) at ff_wcs_cold_low glitch_at=3e-06 trim_code=0; 4 values from 0.0094081 to 0.14425
- wake_pulse, met on the schematic: 5.591557 us (at most 10) at ff_wcs_cold_low pulse=1e-08 trim_code=31; 6 values from 5.3455 to 5.5916
- wake_pulse_overshoot, met on the schematic: 0.1453151 % (at most 5) at ff_wcs_cold_low pulse=5e-08 trim_code=0; 6 values from 0.0094073 to 0.14532
- supply_step, met on the schematic: 2.44461 % (at most 5) at ff_wcs_cold_low trim_code=0; 2 values from 1.8374 to 2.4446
- startup_released, met on the schematic: 0.00496893 V (at most 0.1) at ff_wcs_cold_low ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00013791 to 0.0049689

## ff_wcs_cold_high

ff MOS, wcs passives, 1.32 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 56.483, dc_gain_db = 69.506, ugf_hz = 4.0173e+05 |
| loop | trim_code=31 | pm_deg = 64.271, dc_gain_db = 69.026, ugf_hz = 3.5487e+05 |
| wake | trim_code=0 | t_wake_us = 5.2866, overshoot_pct = 0.80256, drive_v = 0.0002917, vref_v = 0.47763 |
| wake | trim_code=31 | t_wake_us = 5.4577, overshoot_pct = 0.21194, drive_v = 0.00029167, vref_v = 0.5413 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 5.2826, overshoot_pct = 0.80321, vref_v = 0.47763 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 5.454, overshoot_pct = 0.21188, vref_v = 0.5413 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 5.2856, overshoot_pct = 0.80246, vref_v = 0.47763 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 5.4568, overshoot_pct = 0.2118, vref_v = 0.5413 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 5.2856, overshoot_pct = 0.80255, vref_v = 0.47763 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 5.4573, overshoot_pct = 0.21179, vref_v = 0.5413 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 5.2824, overshoot_pct = 0.80249, vref_v = 0.47763 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 5.4535, overshoot_pct = 0.21177, vref_v = 0.5413 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 5.2824, overshoot_pct = 0.8028, vref_v = 0.47763 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 5.4537, overshoot_pct = 0.21191, vref_v = 0.5413 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 5.3172, overshoot_pct = 0.80317, vref_v = 0.47763 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 5.4887, overshoot_pct = 0.21199, vref_v = 0.5413 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 5.2775, overshoot_pct = 0.80327, vref_v = 0.47763 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 5.4487, overshoot_pct = 0.21199, vref_v = 0.5413 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 5.2826, overshoot_pct = 0.80321, vref_v = 0.47763 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 5.454, overshoot_pct = 0.21188, vref_v = 0.5413 |
| supply_step | trim_code=0 | excursion_pct = 2.4446 |
| supply_step | trim_code=31 | excursion_pct = 1.8374 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.0002917, error_pct = 6.4382e-05, vref_v = 0.47763..0.47763 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00029168, error_pct = 5.0806e-05, vref_v = 0.5413..0.5413 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0050215, error_pct = 0.0022468, vref_v = 0.46097..0.46097 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0050218, error_pct = 0.0027878, vref_v = 0.54311..0.54311 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.0002917, error_pct = 6.4382e-05, vref_v = 0.47763..0.47763 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00029167, error_pct = 5.0806e-05, vref_v = 0.5413..0.5413 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0050215, error_pct = 0.0022468, vref_v = 0.46097..0.46097 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0050218, error_pct = 0.0027878, vref_v = 0.54311..0.54311 |
| current | trim_code=0 | idd_ua = 7.8271, ipd_na = 7.3479 |
| current | trim_code=31 | idd_ua = 8.3331, ipd_na = 7.0877 |
| trim | temp=27 | error_pct = 0.2273, vref_mid_v = 0.50678, code = 26, vref_v = 0.53146, tc_ppm = 80.34, t_inflect_c = 28.939 |
| trim | against own target | own target = 0.53474 V, error = -0.614 % |

- vref_trim_typical, met on the schematic: 0.2272966 % (at least -1, at most 1) at ff_wcs_cold_high temp=27
- vref_trim, met on the schematic: 0.2272966 % (at least -1, at most 1) at ff_wcs_cold_high temp=27
- tc, met on the schematic: 80.3397 ppm/C (at most 150) at ff_wcs_cold_high temp=27
- tc_stretch, missed on the schematic: 80.3397 ppm/C (at most 60) at ff_wcs_cold_high temp=27
- inflection, met on the schematic: 28.93898 C (at least 20, at most 40) at ff_wcs_cold_high temp=27
- wake, met on the schematic: 5.457718 us (at most 10) at ff_wcs_cold_high trim_code=31; 2 values from 5.2866 to 5.4577
- wake_stretch, missed on the schematic: 5.457718 us (at most 3) at ff_wcs_cold_high trim_code=31; 2 values from 5.2866 to 5.4577, 2 outside
- startup, met on the schematic: 0.00278779 % (at most 1) at ff_wcs_cold_high ramp=1e-06 temp=85 trim_code=31; 8 values from 5.0806e-05 to 0.0027878
- phase_margin, met on the schematic: 56.4825 deg (at least 50) at ff_wcs_cold_high trim_code=0; 2 values from 56.483 to 64.271
- idd_active, met on the schematic: 8.33305 uA (at most 12) at ff_wcs_cold_high trim_code=31; 2 values from 7.8271 to 8.3331
- idd_powerdown, met on the schematic: 7.34785 nA (at most 100) at ff_wcs_cold_high trim_code=0; 2 values from 7.0877 to 7.3479
- loop_gain, met on the schematic: 69.026 dB (at least 60) at ff_wcs_cold_high trim_code=31; 2 values from 69.026 to 69.506
- wake_overshoot, met on the schematic: 0.802557 % (at most 5) at ff_wcs_cold_high trim_code=0; 2 values from 0.21194 to 0.80256
- wake_idle, met on the schematic: 5.457285 us (at most 10) at ff_wcs_cold_high idle=2e-05 trim_code=31; 6 values from 5.2826 to 5.4573
- wake_idle_overshoot, met on the schematic: 0.8032137 % (at most 5) at ff_wcs_cold_high idle=2e-07 trim_code=0; 6 values from 0.21179 to 0.80321
- wake_glitch, met on the schematic: 5.453683 us (at most 10) at ff_wcs_cold_high glitch_at=3e-06 trim_code=31; 4 values from 5.2824 to 5.4537
- wake_glitch_overshoot, met on the schematic: 0.8027986 % (at most 5) at ff_wcs_cold_high glitch_at=3e-06 trim_code=0; 4 values from 0.21177 to 0.8028
- wake_pulse, met on the schematic: 5.488703 us (at most 10) at ff_wcs_cold_high pulse=1e-08 trim_code=31; 6 values from 5.2775 to 5.4887
- wake_pulse_overshoot, met on the schematic: 0.80327 % (at most 5) at ff_wcs_cold_high pulse=5e-08 trim_code=0; 6 values from 0.21188 to 0.80327
- supply_step, met on the schematic: 2.44461 % (at most 5) at ff_wcs_cold_high trim_code=0; 2 values from 1.8374 to 2.4446
- startup_released, met on the schematic: 0.00502176 V (at most 0.1) at ff_wcs_cold_high ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00029167 to 0.0050218

## ff_wcs_hot_low

ff MOS, wcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 69.079, dc_gain_db = 61.079, ugf_hz = 2.3186e+05 |
| loop | trim_code=31 | pm_deg = 74.047, dc_gain_db = 61.148, ugf_hz = 2.0456e+05 |
| wake | trim_code=0 | t_wake_us = 7.7882, overshoot_pct = 0.0084132, drive_v = 0.0049688, vref_v = 0.46054 |
| wake | trim_code=31 | t_wake_us = 8.011, overshoot_pct = 0.0026292, drive_v = 0.0049689, vref_v = 0.54242 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 7.7823, overshoot_pct = 0.0084129, vref_v = 0.46054 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 8.0053, overshoot_pct = 0.0026281, vref_v = 0.54242 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 7.7878, overshoot_pct = 0.008414, vref_v = 0.46054 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 8.0108, overshoot_pct = 0.0026287, vref_v = 0.54242 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 7.7886, overshoot_pct = 0.0084133, vref_v = 0.46054 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 8.0112, overshoot_pct = 0.0026287, vref_v = 0.54242 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 7.7812, overshoot_pct = 0.0084124, vref_v = 0.46054 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 8.0042, overshoot_pct = 0.0026288, vref_v = 0.54242 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 7.7815, overshoot_pct = 0.0084141, vref_v = 0.46054 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 8.0048, overshoot_pct = 0.0026286, vref_v = 0.54242 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 7.8495, overshoot_pct = 0.0084126, vref_v = 0.46054 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 8.0716, overshoot_pct = 0.0026287, vref_v = 0.54242 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 7.8086, overshoot_pct = 0.008413, vref_v = 0.46054 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 8.0339, overshoot_pct = 0.0026292, vref_v = 0.54242 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 7.7823, overshoot_pct = 0.0084129, vref_v = 0.46054 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 8.0053, overshoot_pct = 0.0026281, vref_v = 0.54242 |
| supply_step | trim_code=0 | excursion_pct = 4.5463 |
| supply_step | trim_code=31 | excursion_pct = 4.4471 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.00013793, error_pct = 9.1875e-05, vref_v = 0.47733..0.47733 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00013791, error_pct = 2.3077e-05, vref_v = 0.54082 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0049688, error_pct = 0.0067448, vref_v = 0.46054..0.46054 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0049689, error_pct = 0.013412, vref_v = 0.54242..0.54242 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.00013793, error_pct = 9.1875e-05, vref_v = 0.47733..0.47733 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00013791, error_pct = 2.3077e-05, vref_v = 0.54082 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0049688, error_pct = 0.0067448, vref_v = 0.46054..0.46054 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0049689, error_pct = 0.013412, vref_v = 0.54242..0.54242 |
| current | trim_code=0 | idd_ua = 7.1212, ipd_na = 55.254 |
| current | trim_code=31 | idd_ua = 7.7315, ipd_na = 76.277 |
| trim | temp=27 | error_pct = 0.21194, vref_mid_v = 0.50665, code = 26, vref_v = 0.5313, tc_ppm = 82.129, t_inflect_c = 29.045 |
| trim | against own target | own target = 0.53457 V, error = -0.612 % |

- vref_trim_typical, met on the schematic: 0.2119389 % (at least -1, at most 1) at ff_wcs_hot_low temp=27
- vref_trim, met on the schematic: 0.2119389 % (at least -1, at most 1) at ff_wcs_hot_low temp=27
- tc, met on the schematic: 82.12855 ppm/C (at most 150) at ff_wcs_hot_low temp=27
- tc_stretch, missed on the schematic: 82.12855 ppm/C (at most 60) at ff_wcs_hot_low temp=27
- inflection, met on the schematic: 29.04498 C (at least 20, at most 40) at ff_wcs_hot_low temp=27
- wake, met on the schematic: 8.011008 us (at most 10) at ff_wcs_hot_low trim_code=31; 2 values from 7.7882 to 8.011
- wake_stretch, missed on the schematic: 8.011008 us (at most 3) at ff_wcs_hot_low trim_code=31; 2 values from 7.7882 to 8.011, 2 outside
- startup, met on the schematic: 0.0134118 % (at most 1) at ff_wcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 2.3077e-05 to 0.013412
- phase_margin, met on the schematic: 69.0788 deg (at least 50) at ff_wcs_hot_low trim_code=0; 2 values from 69.079 to 74.047
- idd_active, met on the schematic: 7.73151 uA (at most 12) at ff_wcs_hot_low trim_code=31; 2 values from 7.1212 to 7.7315
- idd_powerdown, met on the schematic: 76.2774 nA (at most 100) at ff_wcs_hot_low trim_code=31; 2 values from 55.254 to 76.277
- loop_gain, met on the schematic: 61.07904 dB (at least 60) at ff_wcs_hot_low trim_code=0; 2 values from 61.079 to 61.148
- wake_overshoot, met on the schematic: 0.008413151 % (at most 5) at ff_wcs_hot_low trim_code=0; 2 values from 0.0026292 to 0.0084132
- wake_idle, met on the schematic: 8.011234 us (at most 10) at ff_wcs_hot_low idle=2e-05 trim_code=31; 6 values from 7.7823 to 8.0112
- wake_idle_overshoot, met on the schematic: 0.008414048 % (at most 5) at ff_wcs_hot_low idle=2e-06 trim_code=0; 6 values from 0.0026281 to 0.008414
- wake_glitch, met on the schematic: 8.00482 us (at most 10) at ff_wcs_hot_low glitch_at=3e-06 trim_code=31; 4 values from 7.7812 to 8.0048
- wake_glitch_overshoot, met on the schematic: 0.008414101 % (at most 5) at ff_wcs_hot_low glitch_at=3e-06 trim_code=0; 4 values from 0.0026286 to 0.0084141
- wake_pulse, met on the schematic: 8.071559 us (at most 10) at ff_wcs_hot_low pulse=1e-08 trim_code=31; 6 values from 7.7823 to 8.0716
- wake_pulse_overshoot, met on the schematic: 0.008413038 % (at most 5) at ff_wcs_hot_low pulse=5e-08 trim_code=0; 6 values from 0.0026281 to 0.008413
- supply_step, met on the schematic: 4.54627 % (at most 5) at ff_wcs_hot_low trim_code=0; 2 values from 4.4471 to 4.5463
- startup_released, met on the schematic: 0.00496893 V (at most 0.1) at ff_wcs_hot_low ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00013791 to 0.0049689

## ff_wcs_hot_high

ff MOS, wcs passives, 1.32 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 63.8, dc_gain_db = 61.997, ugf_hz = 2.9783e+05 |
| loop | trim_code=31 | pm_deg = 69.943, dc_gain_db = 63.446, ugf_hz = 2.6418e+05 |
| wake | trim_code=0 | t_wake_us = 7.2918, overshoot_pct = 0.072122, drive_v = 0.0050215, vref_v = 0.46097 |
| wake | trim_code=31 | t_wake_us = 7.5088, overshoot_pct = 0.013247, drive_v = 0.0050218, vref_v = 0.54311 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 7.2871, overshoot_pct = 0.072122, vref_v = 0.46097 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 7.5048, overshoot_pct = 0.013249, vref_v = 0.54311 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 7.292, overshoot_pct = 0.072115, vref_v = 0.46097 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 7.5087, overshoot_pct = 0.013248, vref_v = 0.54311 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 7.2917, overshoot_pct = 0.072129, vref_v = 0.46097 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 7.5088, overshoot_pct = 0.013247, vref_v = 0.54311 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 7.2866, overshoot_pct = 0.072135, vref_v = 0.46097 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 7.5036, overshoot_pct = 0.013248, vref_v = 0.54311 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 7.2868, overshoot_pct = 0.072126, vref_v = 0.46097 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 7.5038, overshoot_pct = 0.013247, vref_v = 0.54311 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 7.3322, overshoot_pct = 0.072119, vref_v = 0.46097 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 7.5503, overshoot_pct = 0.013248, vref_v = 0.54311 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 7.299, overshoot_pct = 0.072106, vref_v = 0.46097 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 7.5158, overshoot_pct = 0.013249, vref_v = 0.54311 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 7.2871, overshoot_pct = 0.072122, vref_v = 0.46097 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 7.5048, overshoot_pct = 0.013249, vref_v = 0.54311 |
| supply_step | trim_code=0 | excursion_pct = 4.5463 |
| supply_step | trim_code=31 | excursion_pct = 4.4471 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 0.0002917, error_pct = 6.4382e-05, vref_v = 0.47763..0.47763 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 0.00029168, error_pct = 5.0806e-05, vref_v = 0.5413..0.5413 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.0050215, error_pct = 0.0022468, vref_v = 0.46097..0.46097 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0050218, error_pct = 0.0027878, vref_v = 0.54311..0.54311 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 0.0002917, error_pct = 6.4382e-05, vref_v = 0.47763..0.47763 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 0.00029167, error_pct = 5.0806e-05, vref_v = 0.5413..0.5413 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.0050215, error_pct = 0.0022468, vref_v = 0.46097..0.46097 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0050218, error_pct = 0.0027878, vref_v = 0.54311..0.54311 |
| current | trim_code=0 | idd_ua = 8.6066, ipd_na = 68.036 |
| current | trim_code=31 | idd_ua = 9.2802, ipd_na = 93.397 |
| trim | temp=27 | error_pct = 0.2273, vref_mid_v = 0.50678, code = 26, vref_v = 0.53146, tc_ppm = 80.34, t_inflect_c = 28.939 |
| trim | against own target | own target = 0.53474 V, error = -0.614 % |

- vref_trim_typical, met on the schematic: 0.2272966 % (at least -1, at most 1) at ff_wcs_hot_high temp=27
- vref_trim, met on the schematic: 0.2272966 % (at least -1, at most 1) at ff_wcs_hot_high temp=27
- tc, met on the schematic: 80.3397 ppm/C (at most 150) at ff_wcs_hot_high temp=27
- tc_stretch, missed on the schematic: 80.3397 ppm/C (at most 60) at ff_wcs_hot_high temp=27
- inflection, met on the schematic: 28.93898 C (at least 20, at most 40) at ff_wcs_hot_high temp=27
- wake, met on the schematic: 7.508829 us (at most 10) at ff_wcs_hot_high trim_code=31; 2 values from 7.2918 to 7.5088
- wake_stretch, missed on the schematic: 7.508829 us (at most 3) at ff_wcs_hot_high trim_code=31; 2 values from 7.2918 to 7.5088, 2 outside
- startup, met on the schematic: 0.00278779 % (at most 1) at ff_wcs_hot_high ramp=1e-06 temp=85 trim_code=31; 8 values from 5.0806e-05 to 0.0027878
- phase_margin, met on the schematic: 63.8 deg (at least 50) at ff_wcs_hot_high trim_code=0; 2 values from 63.8 to 69.943
- idd_active, met on the schematic: 9.28022 uA (at most 12) at ff_wcs_hot_high trim_code=31; 2 values from 8.6066 to 9.2802
- idd_powerdown, met on the schematic: 93.3975 nA (at most 100) at ff_wcs_hot_high trim_code=31; 2 values from 68.036 to 93.397
- loop_gain, met on the schematic: 61.99669 dB (at least 60) at ff_wcs_hot_high trim_code=0; 2 values from 61.997 to 63.446
- wake_overshoot, met on the schematic: 0.07212168 % (at most 5) at ff_wcs_hot_high trim_code=0; 2 values from 0.013247 to 0.072122
- wake_idle, met on the schematic: 7.508784 us (at most 10) at ff_wcs_hot_high idle=2e-05 trim_code=31; 6 values from 7.2871 to 7.5088
- wake_idle_overshoot, met on the schematic: 0.07212912 % (at most 5) at ff_wcs_hot_high idle=2e-05 trim_code=0; 6 values from 0.013247 to 0.072129
- wake_glitch, met on the schematic: 7.503767 us (at most 10) at ff_wcs_hot_high glitch_at=3e-06 trim_code=31; 4 values from 7.2866 to 7.5038
- wake_glitch_overshoot, met on the schematic: 0.07213534 % (at most 5) at ff_wcs_hot_high glitch_at=1e-06 trim_code=0; 4 values from 0.013247 to 0.072135
- wake_pulse, met on the schematic: 7.550289 us (at most 10) at ff_wcs_hot_high pulse=1e-08 trim_code=31; 6 values from 7.2871 to 7.5503
- wake_pulse_overshoot, met on the schematic: 0.07212203 % (at most 5) at ff_wcs_hot_high pulse=2e-07 trim_code=0; 6 values from 0.013248 to 0.072122
- supply_step, met on the schematic: 4.54627 % (at most 5) at ff_wcs_hot_high trim_code=0; 2 values from 4.4471 to 4.5463
- startup_released, met on the schematic: 0.00502176 V (at most 0.1) at ff_wcs_hot_high ramp=1e-06 temp=85 trim_code=31; 8 values from 0.00029167 to 0.0050218

## tt_wcs_27

tt MOS, wcs passives, 1.2 V, 27 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 64.469, dc_gain_db = 66.303, ugf_hz = 2.9204e+05 |
| loop | trim_code=31 | pm_deg = 70.614, dc_gain_db = 65.736, ugf_hz = 2.5608e+05 |
| wake | trim_code=0 | t_wake_us = 6.4296, overshoot_pct = 0.038433, drive_v = 0.00014131, vref_v = 0.52142 |
| wake | trim_code=31 | t_wake_us = 6.6264, overshoot_pct = 0.0080358, drive_v = 0.00014129, vref_v = 0.59211 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 6.424, overshoot_pct = 0.038473, vref_v = 0.52142 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 6.6212, overshoot_pct = 0.0080339, vref_v = 0.59211 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 6.4284, overshoot_pct = 0.038468, vref_v = 0.52142 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 6.6256, overshoot_pct = 0.0080372, vref_v = 0.59211 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 6.4292, overshoot_pct = 0.038448, vref_v = 0.52142 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 6.626, overshoot_pct = 0.0080346, vref_v = 0.59211 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 6.4241, overshoot_pct = 0.038401, vref_v = 0.52142 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 6.6207, overshoot_pct = 0.0080352, vref_v = 0.59211 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 6.4241, overshoot_pct = 0.038451, vref_v = 0.52142 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 6.6205, overshoot_pct = 0.0080352, vref_v = 0.59211 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 6.4862, overshoot_pct = 0.038489, vref_v = 0.52142 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 6.6833, overshoot_pct = 0.0080354, vref_v = 0.59211 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 6.4465, overshoot_pct = 0.038483, vref_v = 0.52142 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 6.6532, overshoot_pct = 0.0080359, vref_v = 0.59211 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 6.424, overshoot_pct = 0.038473, vref_v = 0.52142 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 6.6212, overshoot_pct = 0.0080339, vref_v = 0.59211 |
| supply_step | trim_code=0 | excursion_pct = 2.9988 |
| supply_step | trim_code=31 | excursion_pct = 3.2766 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 5.9694e-05, error_pct = 7.6241e-05, vref_v = 0.52464..0.52464 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 5.9683e-05, error_pct = 0.00011524, vref_v = 0.5872..0.5872 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00098165, error_pct = 0.0057532, vref_v = 0.51352..0.51352 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.00098164, error_pct = 0.021144, vref_v = 0.59427..0.59427 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 5.9692e-05, error_pct = 7.6241e-05, vref_v = 0.52464..0.52464 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 5.9683e-05, error_pct = 0.00011524, vref_v = 0.5872..0.5872 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00098165, error_pct = 0.0057532, vref_v = 0.51352..0.51352 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.00098163, error_pct = 0.021144, vref_v = 0.59427..0.59427 |
| current | trim_code=0 | idd_ua = 7.0131, ipd_na = 2.8012 |
| current | trim_code=31 | idd_ua = 7.5295, ipd_na = 2.9253 |
| trim | temp=27 | error_pct = -0.094534, vref_mid_v = 0.55429, code = 18, vref_v = 0.55882, tc_ppm = 42.434, t_inflect_c = 23.124 |
| trim | against own target | own target = 0.56384 V, error = -0.891 % |

- vref_trim_typical, met on the schematic: -0.09453414 % (at least -1, at most 1) at tt_wcs_27 temp=27
- vref_trim, met on the schematic: -0.09453414 % (at least -1, at most 1) at tt_wcs_27 temp=27
- tc, met on the schematic: 42.43444 ppm/C (at most 150) at tt_wcs_27 temp=27
- tc_stretch, met on the schematic: 42.43444 ppm/C (at most 60) at tt_wcs_27 temp=27
- inflection, met on the schematic: 23.12431 C (at least 20, at most 40) at tt_wcs_27 temp=27
- wake, met on the schematic: 6.626434 us (at most 10) at tt_wcs_27 trim_code=31; 2 values from 6.4296 to 6.6264
- wake_stretch, missed on the schematic: 6.626434 us (at most 3) at tt_wcs_27 trim_code=31; 2 values from 6.4296 to 6.6264, 2 outside
- startup, met on the schematic: 0.0211437 % (at most 1) at tt_wcs_27 ramp=1e-06 temp=85 trim_code=31; 8 values from 7.6241e-05 to 0.021144
- phase_margin, met on the schematic: 64.4694 deg (at least 50) at tt_wcs_27 trim_code=0; 2 values from 64.469 to 70.614
- idd_active, met on the schematic: 7.52951 uA (at most 12) at tt_wcs_27 trim_code=31; 2 values from 7.0131 to 7.5295
- idd_powerdown, met on the schematic: 2.92535 nA (at most 100) at tt_wcs_27 trim_code=31; 2 values from 2.8012 to 2.9253
- loop_gain, met on the schematic: 65.73644 dB (at least 60) at tt_wcs_27 trim_code=31; 2 values from 65.736 to 66.303
- wake_overshoot, met on the schematic: 0.03843274 % (at most 5) at tt_wcs_27 trim_code=0; 2 values from 0.0080358 to 0.038433
- wake_idle, met on the schematic: 6.625987 us (at most 10) at tt_wcs_27 idle=2e-05 trim_code=31; 6 values from 6.424 to 6.626
- wake_idle_overshoot, met on the schematic: 0.03847324 % (at most 5) at tt_wcs_27 idle=2e-07 trim_code=0; 6 values from 0.0080339 to 0.038473
- wake_glitch, met on the schematic: 6.620747 us (at most 10) at tt_wcs_27 glitch_at=1e-06 trim_code=31; 4 values from 6.4241 to 6.6207
- wake_glitch_overshoot, met on the schematic: 0.03845126 % (at most 5) at tt_wcs_27 glitch_at=3e-06 trim_code=0; 4 values from 0.0080352 to 0.038451
- wake_pulse, met on the schematic: 6.683327 us (at most 10) at tt_wcs_27 pulse=1e-08 trim_code=31; 6 values from 6.424 to 6.6833
- wake_pulse_overshoot, met on the schematic: 0.03848857 % (at most 5) at tt_wcs_27 pulse=1e-08 trim_code=0; 6 values from 0.0080339 to 0.038489
- supply_step, met on the schematic: 3.27659 % (at most 5) at tt_wcs_27 trim_code=31; 2 values from 2.9988 to 3.2766
- startup_released, met on the schematic: 0.000981653 V (at most 0.1) at tt_wcs_27 ramp=1e-06 temp=85 trim_code=0; 8 values from 5.9683e-05 to 0.00098165

## tt_bcs_27

tt MOS, bcs passives, 1.2 V, 27 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 57, dc_gain_db = 66.195, ugf_hz = 4.0808e+05 |
| loop | trim_code=31 | pm_deg = 64.778, dc_gain_db = 65.566, ugf_hz = 3.5746e+05 |
| wake | trim_code=0 | t_wake_us = 4.3891, overshoot_pct = 0.3327, drive_v = 0.00012658, vref_v = 0.5275 |
| wake | trim_code=31 | t_wake_us = 4.5144, overshoot_pct = 0.10123, drive_v = 0.00012657, vref_v = 0.60234 |
| wake_idle | idle=2e-07 trim_code=0 | t_wake_us = 4.3846, overshoot_pct = 0.3368, vref_v = 0.5275 |
| wake_idle | idle=2e-07 trim_code=31 | t_wake_us = 4.5149, overshoot_pct = 0.1034, vref_v = 0.60234 |
| wake_idle | idle=2e-06 trim_code=0 | t_wake_us = 4.3879, overshoot_pct = 0.3351, vref_v = 0.5275 |
| wake_idle | idle=2e-06 trim_code=31 | t_wake_us = 4.5174, overshoot_pct = 0.1031, vref_v = 0.60234 |
| wake_idle | idle=2e-05 trim_code=0 | t_wake_us = 4.3885, overshoot_pct = 0.33332, vref_v = 0.5275 |
| wake_idle | idle=2e-05 trim_code=31 | t_wake_us = 4.5174, overshoot_pct = 0.10282, vref_v = 0.60234 |
| wake_glitch | glitch_at=1e-06 trim_code=0 | t_wake_us = 4.385, overshoot_pct = 0.33265, vref_v = 0.5275 |
| wake_glitch | glitch_at=1e-06 trim_code=31 | t_wake_us = 4.514, overshoot_pct = 0.10271, vref_v = 0.60234 |
| wake_glitch | glitch_at=3e-06 trim_code=0 | t_wake_us = 4.3846, overshoot_pct = 0.33546, vref_v = 0.5275 |
| wake_glitch | glitch_at=3e-06 trim_code=31 | t_wake_us = 4.5143, overshoot_pct = 0.10324, vref_v = 0.60234 |
| wake_pulse | pulse=1e-08 trim_code=0 | t_wake_us = 4.4344, overshoot_pct = 0.33761, vref_v = 0.5275 |
| wake_pulse | pulse=1e-08 trim_code=31 | t_wake_us = 4.565, overshoot_pct = 0.10354, vref_v = 0.60234 |
| wake_pulse | pulse=5e-08 trim_code=0 | t_wake_us = 4.3999, overshoot_pct = 0.33757, vref_v = 0.5275 |
| wake_pulse | pulse=5e-08 trim_code=31 | t_wake_us = 4.5302, overshoot_pct = 0.10349, vref_v = 0.60234 |
| wake_pulse | pulse=2e-07 trim_code=0 | t_wake_us = 4.3846, overshoot_pct = 0.3368, vref_v = 0.5275 |
| wake_pulse | pulse=2e-07 trim_code=31 | t_wake_us = 4.5149, overshoot_pct = 0.1034, vref_v = 0.60234 |
| supply_step | trim_code=0 | excursion_pct = 2.539 |
| supply_step | trim_code=31 | excursion_pct = 2.9529 |
| startup | ramp=1e-06 temp=-20 trim_code=0 | drive_v = 5.3562e-05, error_pct = 0.00010568, vref_v = 0.52997..0.52997 |
| startup | ramp=1e-06 temp=-20 trim_code=31 | drive_v = 5.3556e-05, error_pct = 0.00019063, vref_v = 0.59643..0.59643 |
| startup | ramp=1e-06 temp=85 trim_code=0 | drive_v = 0.00087752, error_pct = 0.0098191, vref_v = 0.52094 |
| startup | ramp=1e-06 temp=85 trim_code=31 | drive_v = 0.0008775, error_pct = 0.0013483, vref_v = 0.60617..0.60617 |
| startup | ramp=0.001 temp=-20 trim_code=0 | drive_v = 5.3563e-05, error_pct = 0.00010568, vref_v = 0.52997..0.52997 |
| startup | ramp=0.001 temp=-20 trim_code=31 | drive_v = 5.3556e-05, error_pct = 0.00019063, vref_v = 0.59643..0.59643 |
| startup | ramp=0.001 temp=85 trim_code=0 | drive_v = 0.00087752, error_pct = 0.0098191, vref_v = 0.52094 |
| startup | ramp=0.001 temp=85 trim_code=31 | drive_v = 0.0008775, error_pct = 0.0013483, vref_v = 0.60617..0.60617 |
| current | trim_code=0 | idd_ua = 8.4222, ipd_na = 2.7393 |
| current | trim_code=31 | idd_ua = 9.0857, ipd_na = 2.8643 |
| trim | temp=27 | error_pct = 0.048008, vref_mid_v = 0.56212, code = 17, vref_v = 0.56442, tc_ppm = 30.805, t_inflect_c = 36.309 |
| trim | against own target | own target = 0.56260 V, error = 0.324 % |

- vref_trim_typical, met on the schematic: 0.04800827 % (at least -1, at most 1) at tt_bcs_27 temp=27
- vref_trim, met on the schematic: 0.04800827 % (at least -1, at most 1) at tt_bcs_27 temp=27
- tc, met on the schematic: 30.80474 ppm/C (at most 150) at tt_bcs_27 temp=27
- tc_stretch, met on the schematic: 30.80474 ppm/C (at most 60) at tt_bcs_27 temp=27
- inflection, met on the schematic: 36.30883 C (at least 20, at most 40) at tt_bcs_27 temp=27
- wake, met on the schematic: 4.514388 us (at most 10) at tt_bcs_27 trim_code=31; 2 values from 4.3891 to 4.5144
- wake_stretch, missed on the schematic: 4.514388 us (at most 3) at tt_bcs_27 trim_code=31; 2 values from 4.3891 to 4.5144, 2 outside
- startup, met on the schematic: 0.00981914 % (at most 1) at tt_bcs_27 ramp=1e-06 temp=85 trim_code=0; 8 values from 0.00010568 to 0.0098191
- phase_margin, met on the schematic: 56.9999 deg (at least 50) at tt_bcs_27 trim_code=0; 2 values from 57 to 64.778
- idd_active, met on the schematic: 9.08572 uA (at most 12) at tt_bcs_27 trim_code=31; 2 values from 8.4222 to 9.0857
- idd_powerdown, met on the schematic: 2.86428 nA (at most 100) at tt_bcs_27 trim_code=31; 2 values from 2.7393 to 2.8643
- loop_gain, met on the schematic: 65.56606 dB (at least 60) at tt_bcs_27 trim_code=31; 2 values from 65.566 to 66.195
- wake_overshoot, met on the schematic: 0.332703 % (at most 5) at tt_bcs_27 trim_code=0; 2 values from 0.10123 to 0.3327
- wake_idle, met on the schematic: 4.517422 us (at most 10) at tt_bcs_27 idle=2e-06 trim_code=31; 6 values from 4.3846 to 4.5174
- wake_idle_overshoot, met on the schematic: 0.3368009 % (at most 5) at tt_bcs_27 idle=2e-07 trim_code=0; 6 values from 0.10282 to 0.3368
- wake_glitch, met on the schematic: 4.514322 us (at most 10) at tt_bcs_27 glitch_at=3e-06 trim_code=31; 4 values from 4.3846 to 4.5143
- wake_glitch_overshoot, met on the schematic: 0.3354604 % (at most 5) at tt_bcs_27 glitch_at=3e-06 trim_code=0; 4 values from 0.10271 to 0.33546
- wake_pulse, met on the schematic: 4.565027 us (at most 10) at tt_bcs_27 pulse=1e-08 trim_code=31; 6 values from 4.3846 to 4.565
- wake_pulse_overshoot, met on the schematic: 0.3376083 % (at most 5) at tt_bcs_27 pulse=1e-08 trim_code=0; 6 values from 0.1034 to 0.33761
- supply_step, met on the schematic: 2.95294 % (at most 5) at tt_bcs_27 trim_code=31; 2 values from 2.539 to 2.9529
- startup_released, met on the schematic: 0.000877517 V (at most 0.1) at tt_bcs_27 ramp=0.001 temp=85 trim_code=0; 8 values from 5.3556e-05 to 0.00087752

## Misses

No case missed a row of the specification or the trim's own-target bound.
