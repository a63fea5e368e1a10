# Release ratio, attempt 1: detector pull-up length

Row: release_ratio (wake.release_ratio, 0.1 to 0.3 at codes 0 and 31, every corner).

Change: the detector's pull-up MW (0.15 um wide, gate on pd) was made 80, 72, 60 and 50 um long in place of 90 um, in a scratch copy of the project, so that it trips at a larger share of the M1 current.

Runs: signoff sim of the wake bench at tt, ss_cold and ff_hot, codes 0 and 31, with vref_core and vref_ota from their extracted layouts, 2026-12-25.

| MW length | ratio at ff_hot, code 31 | overshoot at ff_hot, code 0 |
|---|---|---|
| 90 um (the design) | 0.091 | 3.8 % |
| 80 um | 0.096 | 2.8 % |
| 72 um | 0.098 | 4.6 % |
| 60 um | 0.094 | 13 % |
| 50 um | 0.077 | 24 % |

Result: no length reached 0.1 at ff_hot. At ff_hot the detector falls about 1 us after the pd release, on a short rise of node A, before node A is half way up; a stronger pull-up holds the kick on longer, and VREF overshoots instead. The design keeps 90 um.
