# Drive scaling

The start-up drive into nodes A and B (MIA and MIB in vref_startup) follows the working current only within about 2.4 times over the crossings and codes, so the wake benches were run with both devices at half and at one and a half times their drawn widths. `make drive-scaling` (tools/drive_scaling.tcl) ran them on 2026-12-26 on a copy of the sources for each factor, with vref_core and vref_ota simulated from their extracted layouts and the other blocks from their schematics: the wake, idle, glitch and pulse benches at tt, ss_cold and ff_hot by `signoff sim`, and the same benches at the eleven crossings by tools/crossings.tcl. The full crossing tables are left in build/drive_scaling/.

## Drive at 0.5 times

| Row | Worst at the three corners | Where |
|---|---|---|
| wake | 6.756513 us (met) | ss_cold trim_code=31 |
| wake_stretch | 6.756513 us (missed) | ss_cold trim_code=31 |
| wake_overshoot | 0.3868345 % (met) | ss_cold trim_code=0 |
| wake_idle | 6.271563 us (met) | ss_cold idle=2e-05 trim_code=31 |
| wake_idle_overshoot | 0.3084139 % (met) | ss_cold idle=2e-05 trim_code=0 |
| wake_glitch | 7.32167 us (met) | ss_cold glitch_at=1e-06 trim_code=31 |
| wake_glitch_overshoot | 0.384401 % (met) | ss_cold glitch_at=1e-06 trim_code=0 |
| wake_pulse | 6.034669 us (met) | ss_cold pulse=1e-08 trim_code=31 |
| wake_pulse_overshoot | 0.3018615 % (met) | ff_hot pulse=1e-08 trim_code=0 |

At the crossings:

No case missed a row of the specification or the trim's own-target bound.

## Drive at 1.5 times

| Row | Worst at the three corners | Where |
|---|---|---|
| wake | 5.764253 us (met) | ss_cold trim_code=31 |
| wake_stretch | 5.764253 us (missed) | ss_cold trim_code=31 |
| wake_overshoot | 0.9640208 % (met) | ff_hot trim_code=0 |
| wake_idle | 5.759323 us (met) | ss_cold idle=2e-05 trim_code=31 |
| wake_idle_overshoot | 0.9639649 % (met) | ff_hot idle=2e-06 trim_code=0 |
| wake_glitch | 5.762066 us (met) | ss_cold glitch_at=1e-06 trim_code=31 |
| wake_glitch_overshoot | 0.9638978 % (met) | ff_hot glitch_at=1e-06 trim_code=0 |
| wake_pulse | 5.860373 us (met) | ss_cold pulse=1e-08 trim_code=31 |
| wake_pulse_overshoot | 0.9634988 % (met) | ff_hot pulse=2e-07 trim_code=0 |

At the crossings:

No case missed a row of the specification or the trim's own-target bound.
