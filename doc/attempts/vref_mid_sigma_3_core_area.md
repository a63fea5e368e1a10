# Sigma of the code-16 reading, attempt 3: core stacks in weak inversion at larger area

Row: vref_mid_sigma (sigma of trim.vref_mid_v over 40 mismatch samples, at most 4 mV at every corner).

Change: the core redrawn in weak inversion with M1 and M2 stacks of fifteen 60 um by 0.17 um segments, 1.3 times the earlier gate area; and, in loop runs only, a core of 2.5 times that area (24 segments of 96 um).

Runs: the trim bench at tt with 40 samples on the schematic; operating points at code 16 over the same 40 seeds with the kit's mismatch left on in one group of devices at a time; loop runs of the larger core on the schematic; the models run of signoff on the extracted core and OTA.

Result: 6.5 mV at tt on the schematic, of which 4.46 mV from M1 and M2, 3.52 mV from the OTA and 0.52 mV from the resistors; 4.93 to 5.39 mV at the three corners in the models run. The core of 2.5 times the area would bring the core's share near 2.8 mV, but its gate load on node B cut the phase margin to 23 to 30 degrees with the present CA and to 36 to 42 degrees with CA scaled with it, against 50 degrees, and the lower crossover it would need takes the ss_cold wake past 10 us.
