# Sigma of the code-16 reading, attempt 2: folding sinks of 4 um by 30 um

Row: vref_mid_sigma (sigma of trim.vref_mid_v over 40 mismatch samples, at most 4 mV at every corner).

Change: folding sinks of 4 um by 30 um, four times the gate area of attempt 1.

Runs: the trim bench at tt with 40 samples on the schematic; the same with the OTA's mismatch switched off.

Result: 6.0 mV against 4 mV. With the OTA's mismatch off the core alone gave 4.4 mV, so the core stacks and resistors already exceeded 4 mV, and halving the OTA's share could not reach the row.
