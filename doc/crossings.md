# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, with vref_core, vref_ota, vref_startup and vref_pdsw simulated from their extracted layouts and vref_ctrl from its synthesised netlist, by `make crossings` (tools/crossings.tcl) on 2026-12-26. Every case has its own MOS corner, passive corner (res, cap and hbt together), supply and temperature. The benches run as in sign-off: loop, wake and current at codes 0 and 31, start-up at both temperature ends, both ramps and codes 0 and 31. The wakes after an idle (0.2, 2 and 20 us), after a 200 ns pd glitch 1 and 3 us into a wake and after a pd pulse (10, 50 and 200 ns), and the 1 us supply ramps between 1.08 and 1.32 V, run at codes 0 and 31 as well. The trim case reads VREF at code 16 and 27 C, takes the code from the committed trim table, and compares the trimmed VREF with the case's own target, the VREF at 27 C that puts the inflection at 30 C for that case's corners and supply.

Rows that the specification bounds are listed under each case as signoff judged them against the specification's limits.

## ff_bcs_hot_low

ff MOS, bcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 66.931, dc_gain_db = 61.006, ugf_hz = 3.9967e+05 |
| loop | trim_code=31 | pm_deg = 73.726, dc_gain_db = 61.028, ugf_hz = 3.4795e+05 |
| supply_step | trim_code=0 | excursion_pct = 3.5657 |
| supply_step | trim_code=31 | excursion_pct = 3.9604 |

- phase_margin, met on the schematic: 66.9309 deg (at least 50) at ff_bcs_hot_low trim_code=0; 2 values from 66.931 to 73.726
- loop_gain, met on the schematic: 61.00569 dB (at least 60) at ff_bcs_hot_low trim_code=0; 2 values from 61.006 to 61.028
- supply_step, met on the schematic: 3.9604 % (at most 5) at ff_bcs_hot_low trim_code=31; 2 values from 3.5657 to 3.9604

## ss_bcs_cold_low

ss MOS, bcs passives, 1.08 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 63.888, dc_gain_db = 64.797, ugf_hz = 4.595e+05 |
| loop | trim_code=31 | pm_deg = 71.763, dc_gain_db = 64.035, ugf_hz = 3.9615e+05 |
| supply_step | trim_code=0 | excursion_pct = 1.7751 |
| supply_step | trim_code=31 | excursion_pct = 2.3421 |

- phase_margin, met on the schematic: 63.888 deg (at least 50) at ss_bcs_cold_low trim_code=0; 2 values from 63.888 to 71.763
- loop_gain, met on the schematic: 64.03535 dB (at least 60) at ss_bcs_cold_low trim_code=31; 2 values from 64.035 to 64.797
- supply_step, met on the schematic: 2.34214 % (at most 5) at ss_bcs_cold_low trim_code=31; 2 values from 1.7751 to 2.3421

## ss_bcs_cold_high

ss MOS, bcs passives, 1.32 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 55.162, dc_gain_db = 68.818, ugf_hz = 6.498e+05 |
| loop | trim_code=31 | pm_deg = 65.741, dc_gain_db = 68.121, ugf_hz = 5.6277e+05 |
| supply_step | trim_code=0 | excursion_pct = 1.7751 |
| supply_step | trim_code=31 | excursion_pct = 2.3421 |

- phase_margin, met on the schematic: 55.1624 deg (at least 50) at ss_bcs_cold_high trim_code=0; 2 values from 55.162 to 65.741
- loop_gain, met on the schematic: 68.12111 dB (at least 60) at ss_bcs_cold_high trim_code=31; 2 values from 68.121 to 68.818
- supply_step, met on the schematic: 2.34214 % (at most 5) at ss_bcs_cold_high trim_code=31; 2 values from 1.7751 to 2.3421

## ss_bcs_hot_low

ss MOS, bcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 68.989, dc_gain_db = 61.547, ugf_hz = 3.4698e+05 |
| loop | trim_code=31 | pm_deg = 75.194, dc_gain_db = 60.599, ugf_hz = 2.9977e+05 |
| supply_step | trim_code=0 | excursion_pct = 3.9523 |
| supply_step | trim_code=31 | excursion_pct = 4.2805 |

- phase_margin, met on the schematic: 68.9888 deg (at least 50) at ss_bcs_hot_low trim_code=0; 2 values from 68.989 to 75.194
- loop_gain, met on the schematic: 60.59916 dB (at least 60) at ss_bcs_hot_low trim_code=31; 2 values from 60.599 to 61.547
- supply_step, met on the schematic: 4.28053 % (at most 5) at ss_bcs_hot_low trim_code=31; 2 values from 3.9523 to 4.2805

## ss_bcs_hot_high

ss MOS, bcs passives, 1.32 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 62.465, dc_gain_db = 65.883, ugf_hz = 4.8235e+05 |
| loop | trim_code=31 | pm_deg = 70.808, dc_gain_db = 65.357, ugf_hz = 4.1771e+05 |
| supply_step | trim_code=0 | excursion_pct = 3.9523 |
| supply_step | trim_code=31 | excursion_pct = 4.2805 |

- phase_margin, met on the schematic: 62.465 deg (at least 50) at ss_bcs_hot_high trim_code=0; 2 values from 62.465 to 70.808
- loop_gain, met on the schematic: 65.35712 dB (at least 60) at ss_bcs_hot_high trim_code=31; 2 values from 65.357 to 65.883
- supply_step, met on the schematic: 4.28053 % (at most 5) at ss_bcs_hot_high trim_code=31; 2 values from 3.9523 to 4.2805

## ff_wcs_cold_low

ff MOS, wcs passives, 1.08 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 70.814, dc_gain_db = 65.893, ugf_hz = 3.9737e+05 |
| loop | trim_code=31 | pm_deg = 77.63, dc_gain_db = 65.24, ugf_hz = 3.4075e+05 |
| supply_step | trim_code=0 | excursion_pct = 1.6803 |
| supply_step | trim_code=31 | excursion_pct = 1.8863 |

- phase_margin, met on the schematic: 70.8139 deg (at least 50) at ff_wcs_cold_low trim_code=0; 2 values from 70.814 to 77.63
- loop_gain, met on the schematic: 65.2403 dB (at least 60) at ff_wcs_cold_low trim_code=31; 2 values from 65.24 to 65.893
- supply_step, met on the schematic: 1.88633 % (at most 5) at ff_wcs_cold_low trim_code=31; 2 values from 1.6803 to 1.8863

## ff_wcs_cold_high

ff MOS, wcs passives, 1.32 V, -20 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 64.556, dc_gain_db = 69.581, ugf_hz = 5.4124e+05 |
| loop | trim_code=31 | pm_deg = 73.728, dc_gain_db = 69.023, ugf_hz = 4.6326e+05 |
| supply_step | trim_code=0 | excursion_pct = 1.6803 |
| supply_step | trim_code=31 | excursion_pct = 1.8863 |

- phase_margin, met on the schematic: 64.5559 deg (at least 50) at ff_wcs_cold_high trim_code=0; 2 values from 64.556 to 73.728
- loop_gain, met on the schematic: 69.02279 dB (at least 60) at ff_wcs_cold_high trim_code=31; 2 values from 69.023 to 69.581
- supply_step, met on the schematic: 1.88633 % (at most 5) at ff_wcs_cold_high trim_code=31; 2 values from 1.6803 to 1.8863

## ff_wcs_hot_low

ff MOS, wcs passives, 1.08 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 75.231, dc_gain_db = 61.049, ugf_hz = 2.8618e+05 |
| loop | trim_code=31 | pm_deg = 80.315, dc_gain_db = 61.106, ugf_hz = 2.4934e+05 |
| supply_step | trim_code=0 | excursion_pct = 4.0004 |
| supply_step | trim_code=31 | excursion_pct = 3.9106 |

- phase_margin, met on the schematic: 75.231 deg (at least 50) at ff_wcs_hot_low trim_code=0; 2 values from 75.231 to 80.315
- loop_gain, met on the schematic: 61.04856 dB (at least 60) at ff_wcs_hot_low trim_code=0; 2 values from 61.049 to 61.106
- supply_step, met on the schematic: 4.00037 % (at most 5) at ff_wcs_hot_low trim_code=0; 2 values from 3.9106 to 4.0004

## ff_wcs_hot_high

ff MOS, wcs passives, 1.32 V, 85 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 71.105, dc_gain_db = 61.966, ugf_hz = 3.7805e+05 |
| loop | trim_code=31 | pm_deg = 77.704, dc_gain_db = 63.416, ugf_hz = 3.306e+05 |
| supply_step | trim_code=0 | excursion_pct = 4.0004 |
| supply_step | trim_code=31 | excursion_pct = 3.9106 |

- phase_margin, met on the schematic: 71.1047 deg (at least 50) at ff_wcs_hot_high trim_code=0; 2 values from 71.105 to 77.704
- loop_gain, met on the schematic: 61.96577 dB (at least 60) at ff_wcs_hot_high trim_code=0; 2 values from 61.966 to 63.416
- supply_step, met on the schematic: 4.00037 % (at most 5) at ff_wcs_hot_high trim_code=0; 2 values from 3.9106 to 4.0004

## tt_wcs_27

tt MOS, wcs passives, 1.2 V, 27 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 71.598, dc_gain_db = 66.315, ugf_hz = 3.7102e+05 |
| loop | trim_code=31 | pm_deg = 78.088, dc_gain_db = 65.748, ugf_hz = 3.2064e+05 |
| supply_step | trim_code=0 | excursion_pct = 2.6098 |
| supply_step | trim_code=31 | excursion_pct = 3.0069 |

- phase_margin, met on the schematic: 71.5979 deg (at least 50) at tt_wcs_27 trim_code=0; 2 values from 71.598 to 78.088
- loop_gain, met on the schematic: 65.74823 dB (at least 60) at tt_wcs_27 trim_code=31; 2 values from 65.748 to 66.315
- supply_step, met on the schematic: 3.00688 % (at most 5) at tt_wcs_27 trim_code=31; 2 values from 2.6098 to 3.0069

## tt_bcs_27

tt MOS, bcs passives, 1.2 V, 27 C.

| Bench | Setting | Figures |
|---|---|---|
| loop | trim_code=0 | pm_deg = 61.935, dc_gain_db = 66.206, ugf_hz = 5.1195e+05 |
| loop | trim_code=31 | pm_deg = 70.41, dc_gain_db = 65.577, ugf_hz = 4.4322e+05 |
| supply_step | trim_code=0 | excursion_pct = 2.4594 |
| supply_step | trim_code=31 | excursion_pct = 3.0294 |

- phase_margin, met on the schematic: 61.9352 deg (at least 50) at tt_bcs_27 trim_code=0; 2 values from 61.935 to 70.41
- loop_gain, met on the schematic: 65.57739 dB (at least 60) at tt_bcs_27 trim_code=31; 2 values from 65.577 to 66.206
- supply_step, met on the schematic: 3.02943 % (at most 5) at tt_bcs_27 trim_code=31; 2 values from 2.4594 to 3.0294

## Misses

No case missed a row of the specification or the trim's own-target bound.
