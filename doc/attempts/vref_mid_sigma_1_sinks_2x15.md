# Sigma of the code-16 reading, attempt 1: folding sinks of 2 um by 15 um

Row: vref_mid_sigma (sigma of trim.vref_mid_v over 40 mismatch samples, at most 4 mV at every corner).

Change: the OTA's folding sinks moved to strong inversion at 2 um by 15 um, after sinks in weak inversion at short length had given a sigma of 41 mV at VREF.

Run: the trim bench at tt with 40 samples on the schematic of the first-cut macro.

Result: 8 mV against 4 mV. The sinks' mismatch still reached the OTA input nearly unattenuated.
