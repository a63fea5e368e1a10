# Release ratio, attempt 3: trip referenced to a resistor current

Row: release_ratio (wake.release_ratio, 0.1 to 0.3 at codes 0 and 31, every corner).

Change, in a scratch copy of the start-up only: the detector's trip was mirrored from a current set by rppd, so that it would follow the working core current, which R3 sets, instead of the MOS corner. Two references: 2400 to 3000 um of 0.5 um rppd from the supply into a PMOS diode; and a PTAT reference (NMOS of 1 and 8 units on 700 um of rppd, a PMOS mirror, a weak start device and a start capacitor from pd). A PMOS mirror pulled DET up, with a second mirror switched in while the kick acts, against a copy of M1 of six 60 um or six 40 um segments on node A. The kick came from the same reference (an eighth to a half of its current, through an NMOS mirror) or was the design's MK; the OTA's bias during the kick came from MKB as in the design, from MKB only after the release, from a mirror of the reference, or not at all.

Runs: signoff sim of the wake bench at tt, ss_cold and ff_hot, codes 0 and 31, all blocks from their schematics, 2026-12-25 and 2026-12-26; one sizing also at the eleven crossings of make crossings.

Trip and kick are given as fractions of the reference current.

| Sizing | ratio, three corners | overshoot at ff_hot | ss_cold wake |
|---|---|---|---|
| rppd from supply, trip 1, kick 1/2 | 0.30 to 0.40 | 67 to 87 % | 8.6 to 8.7 us |
| rppd from supply, trip 1/2, kick 1/8 | 0.20 to 0.28 | 42 to 58 % | 18.6 to 18.9 us |
| rppd from supply, trip 1/2, kick 1/4 | 0.10 to 0.26 | 50 to 68 % | 12.9 to 13.1 us |
| the same, MKB of 0.3 um by 40 um | 0.17 to 0.33 | 20 to 40 % | 14.8 to 15.1 us |
| the same, OTA bias after the release only | 0.19 to 0.25 | 82 to 101 % | 11.0 us, 80 % over (code 31 stopped on a time step) |
| the same, no MKB | 0.19 to 0.25 | 28 to 43 % | 9.1 to 9.8 us, 25 to 28 % over |
| rppd from supply, trip 1/2, kick MK | 0.10 to 0.27 | 48 to 67 % | 8.6 to 11.3 us |
| rppd from supply, trip 1/4, kick MK | 0.086 to 0.13 | 0.8 to 7.5 % | 11.0 to 11.2 us |
| PTAT reference, eight sizings of trip, kick, start and OTA bias | 0.098 to 0.71 | 34 to 77 %, or never released | 9.6 to 17.8 us |

At the crossings (rppd from supply, kick a quarter) the ratio was 0.096 to 0.37, with overshoots up to 56 %.

Result: the DC trip follows the working current better than a MOS pull-up (0.20 to 0.28 over the three corners for one sizing), but node A, with several picofarads behind R1, lags VREF by 1 to 2 us. Wherever the ratio at ff_hot reached 0.1, VREF overshot there by 7.5 to 101 %, having passed its target while the kick acted or been driven on by the OTA after the release; where the overshoot stayed small, the ratio fell below 0.1 or the ss_cold wake passed 10 us. With the kick from the PTAT reference, VREF rose with the kick through CC (about 0.45 V/us at ff_hot) and the kick let go at VREF = 0.29 V; the OTA, biased through MKB and node A and still seeing node A above node B, then drove VREF on to 0.70 V (ff_hot, code 0). The start-up was left as it is (doc/failures.md, "Detector referenced to a resistor current").
