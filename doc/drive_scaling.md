# Drive scaling

The start-up drive into nodes A and B (MIA and MIB in vref_startup) follows the working current only within about 2.4 times over the crossings and codes, so the wake benches were run with both devices at half and at one and a half times their drawn widths. `make drive-scaling` (tools/drive_scaling.tcl) ran them on 2026-12-26 on a copy of the sources for each factor, with vref_core, vref_ota and vref_pdsw simulated from their extracted layouts, vref_startup from its scaled schematic and vref_ctrl from its synthesised netlist: the wake, idle, glitch and pulse benches at tt, ss_cold and ff_hot by `signoff sim`, and the same benches at the eleven crossings by tools/crossings.tcl. The full crossing tables are left in build/drive_scaling/.

## Drive at 0.5 times

| Row | Worst at the three corners | Where |
|---|---|---|
| wake | 6.868313 us (met) | ss_cold trim_code=31 |
| wake_stretch | 6.868313 us (missed) | ss_cold trim_code=31 |
| wake_overshoot | 0.1095113 % (met) | ss_cold trim_code=0 |
| wake_idle | 6.452373 us (met) | ss_cold idle=2e-05 trim_code=31 |
| wake_idle_overshoot | 0.1163059 % (met) | ss_cold idle=2e-05 trim_code=31 |
| wake_glitch | 7.322088 us (met) | ss_cold glitch_at=1e-06 trim_code=31 |
| wake_glitch_overshoot | 0.1551001 % (met) | ss_cold glitch_at=1e-06 trim_code=0 |
| wake_pulse | 6.338686 us (met) | ss_cold pulse=1e-08 trim_code=31 |
| wake_pulse_overshoot | 0.08399335 % (met) | ss_cold pulse=5e-08 trim_code=31 |

At the crossings:

No case missed a row of the specification or the trim's own-target bound.

## Drive at 1.5 times

| Row | Worst at the three corners | Where |
|---|---|---|
| wake | 6.069272 us (met) | ss_cold trim_code=31 |
| wake_stretch | 6.069272 us (missed) | ss_cold trim_code=31 |
| wake_overshoot | 0.5459602 % (met) | ff_hot trim_code=0 |
| wake_idle | 6.02499 us (met) | ss_cold idle=2e-05 trim_code=31 |
| wake_idle_overshoot | 0.5475384 % (met) | ff_hot idle=2e-07 trim_code=0 |
| wake_glitch | 6.078271 us (met) | ss_cold glitch_at=1e-06 trim_code=31 |
| wake_glitch_overshoot | 0.5477257 % (met) | ff_hot glitch_at=3e-06 trim_code=0 |
| wake_pulse | 6.195694 us (met) | ss_cold pulse=1e-08 trim_code=31 |
| wake_pulse_overshoot | 0.547629 % (met) | ff_hot pulse=5e-08 trim_code=0 |

At the crossings:

- ff_wcs_cold_high: wake_overshoot, missed on the schematic: 5.306377 % (at most 5) at ff_wcs_cold_high trim_code=0; 2 values from 3.1444 to 5.3064, 1 outside
- ff_wcs_cold_high: wake_idle_overshoot, missed on the schematic: 5.338893 % (at most 5) at ff_wcs_cold_high idle=2e-05 trim_code=0; 6 values from 3.0936 to 5.3389, 3 outside
- ff_wcs_cold_high: wake_glitch_overshoot, missed on the schematic: 5.331917 % (at most 5) at ff_wcs_cold_high glitch_at=3e-06 trim_code=0; 4 values from 3.1095 to 5.3319, 2 outside
- ff_wcs_cold_high: wake_pulse_overshoot, missed on the schematic: 5.332098 % (at most 5) at ff_wcs_cold_high pulse=1e-08 trim_code=0; 6 values from 3.1139 to 5.3321, 3 outside
