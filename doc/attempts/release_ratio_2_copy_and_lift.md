# Release ratio, attempt 2: detector copy and lift capacitor

Row: release_ratio (wake.release_ratio, 0.1 to 0.3 at codes 0 and 31, every corner).

Change, in a scratch copy of the project: the detector's copy of M1 (MC, three 20 um by 0.17 um segments) made 3 x 16 um and 3 x 14 um, so that it trips later; and, separately, the capacitor CK that lifts DET at the pd release made 6 and 8 um square in place of 4 um.

Runs: signoff sim of the wake bench at tt, ss_cold and ff_hot, codes 0 and 31, with vref_core and vref_ota from their extracted layouts, 2026-12-25.

| Change | ratio at ff_hot, code 31 | ratio at ss_cold |
|---|---|---|
| none (the design) | 0.091 | 0.21 to 0.24 |
| MC 3 x 16 um | 0.098 | 0.38 |
| MC 3 x 14 um | 0.076 | 0.53 |
| CK 6 um square | 0.095 | 0.30 |
| CK 8 um square | 0.097 | 0.42 |

Result: none reached 0.1 at ff_hot, and each moved ss_cold towards or past 0.3, because the copy and the lift act on the trip at every corner alike while the miss is at ff_hot alone. The design keeps MC at 3 x 20 um and CK at 4 um.
