# Drive scaling

The start-up drive into nodes A and B (MIA and MIB in vref_startup) follows the working current only within about 2.4 times over the crossings and codes, so the wake benches were run with both devices at half and at one and a half times their drawn widths. `make drive-scaling` (tools/drive_scaling.tcl) ran them on 2026-12-26 on a copy of the sources for each factor, with vref_core, vref_ota and vref_pdsw simulated from their extracted layouts, vref_startup from its scaled schematic and vref_ctrl from its synthesised netlist: the wake, idle, glitch and pulse benches at tt, ss_cold and ff_hot by `signoff sim`, and the same benches at the eleven crossings by tools/crossings.tcl. The full crossing tables are left in build/drive_scaling/.

## Drive at 0.5 times

| Row | Worst at the three corners | Where |
|---|---|---|
| wake | 9.139921 us (met) | ss_cold trim_code=31 |
| wake_stretch | 9.139921 us (missed) | ss_cold trim_code=31 |
| wake_overshoot | 0.006776783 % (met) | ff_hot trim_code=0 |
| wake_idle | 8.525106 us (met) | ss_cold idle=2e-05 trim_code=31 |
| wake_idle_overshoot | 0.00675347 % (met) | ff_hot idle=2e-05 trim_code=0 |
| wake_glitch | 10.23581 us (missed) | ss_cold glitch_at=1e-06 trim_code=31 |
| wake_glitch_overshoot | 0.006779194 % (met) | ff_hot glitch_at=1e-06 trim_code=0 |
| wake_pulse | 8.400601 us (met) | ss_cold pulse=1e-08 trim_code=31 |
| wake_pulse_overshoot | 0.006747761 % (met) | ff_hot pulse=5e-08 trim_code=0 |

At the crossings:

- ss_bcs_hot_high wake_pulse pulse=1e-08 trim_code=31: run failed

## Drive at 1.5 times

| Row | Worst at the three corners | Where |
|---|---|---|
| wake | 7.515757 us (met) | ss_cold trim_code=31 |
| wake_stretch | 7.515757 us (missed) | ss_cold trim_code=31 |
| wake_overshoot | 1.079771 % (met) | ff_hot trim_code=0 |
| wake_idle | 7.490989 us (met) | ss_cold idle=2e-05 trim_code=31 |
| wake_idle_overshoot | 1.073715 % (met) | ff_hot idle=2e-05 trim_code=0 |
| wake_glitch | 7.55217 us (met) | ss_cold glitch_at=1e-06 trim_code=31 |
| wake_glitch_overshoot | 1.083463 % (met) | ff_hot glitch_at=1e-06 trim_code=0 |
| wake_pulse | 7.66397 us (met) | ss_cold pulse=1e-08 trim_code=31 |
| wake_pulse_overshoot | 1.074052 % (met) | ff_hot pulse=1e-08 trim_code=0 |

At the crossings:

No case missed a row of the specification or the trim's own-target bound.
