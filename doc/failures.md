# Design failures

Each failure met while the first cut was designed, with its cause and the fix that went into the schematics.

## Start-up kick never released

The first detector PMOS was sized so strong that the M1 copy could never sink its current at the working point. The detector node stayed high, the kick held VG2 low, and VREF sat near the rail. The cause was a release ratio above one. The PMOS is now 0.15 um by 30 um. DC sweeps of the start-up block against the core current put the release at 0.29 to 0.44 of the working core current over the three corners.

## Offset from the folding sinks

With the folding sinks in weak inversion at short L, their mismatch appeared at the OTA input almost unattenuated. An early mismatch run of the macro at tt gave a sigma of 41 mV at VREF. The sinks are now 4 um by 30 um in strong inversion. The trim bench at tt (40 samples in `signoff run`) now gives a sigma of 7.3 mV for the reading at code 16, with the offset gain raised by the scaling divider.

## Loop-gain shelf from the node-A bias

Biasing the OTA tail straight from node A added a second path from VREF into the first stage. The loop gain showed a shelf near the crossover and the margin fell. The tail bias device MTR now has an rppd in its source (RTR), which turns that path into a weak, degenerated one.

## Slow folding bias on wake

Large strong-inversion sink devices loaded the nsd node so heavily that it charged slowly after power-down, and wake stalled for several microseconds at ss_cold. The bias branch was resized so that nsd charges well inside the wake budget.

## PMOS series switch in the tail bias

A PMOS switch in series with the tail bias diode took so much headroom at ss_cold that the tail was starved and the first stage lost its gain. The bias branch is now switched by an NMOS at its source (MSS) and a PMOS pull-up on ntr. Precharging the tail during the kick was also tried and made the wake slower.

## Control logic leakage

The first synthesis of vref_ctrl drew 160 nA at ff, 85 C in power-down, more than the whole power-down budget. It is now eight kit cells with the pd drivers from NOR and NAND gates. A leakage run of the synthesised netlist alone at ff, 85 C and 1.32 V gave about 37 nA, still above the 15 nA share of the budget, with a floor of about 36 nA for the kit's cells. The whole macro draws 94.5 nA there (current bench in `signoff run`), inside the 100 nA limit.

## Trim switches leaking across their segments

The first trim switches were 150 um by 0.5 um in 30 fingers, sized for a few ohms on. At ff, 85 C an off switch leaked several hundred nanoamps at a few millivolts, in parallel with its segment, so an open 8-unit segment counted as 4 to 6 units. The code curve fell at the 7 to 8, 15 to 16 and 23 to 24 steps, and make trim-table stopped on its monotonic check. The switches are now 20 um by 0.13 um in four fingers. A DC run of that device gave about 40 ohm on at ss_cold and about 2.8 Mohm off at ff_hot, both at 5 mV across it. The sg13_lv threshold rises at short L, so minimum L gives the best ratio of on to off resistance. Every switch sees less than 13 mV, so it draws nothing from the supply in power-down.

## Pair headroom at ff_hot

In the first whole `signoff run`, tc at ff_hot came out at 204 ppm/C and line at ff_hot at 21.5 mV/V. An operating-point run at ff, 1.32 V over 27 to 85 C showed the cause of the TC. Nodes A and B fall with temperature while the folding nodes rise, and at 85 C the folding nodes sit within 80 mV of the tail, so the PMOS pair leaves saturation. A and B then part by 1.9 mV and VREF turns up by about 11 mV between 70 and 85 C at code 10. The line failure at ff_hot is not analysed yet. Neither is fixed yet, and both rows stand in signoff/pending.

## Sweep points lost to ngspice notes

One mismatch sample of the trim bench at ff_hot failed with 25 operating points of 26. ngspice had written a gmin-stepping note on stderr into the middle of a printed POINT line, because both streams shared one pipe. The sweep runner now reads stderr from its own file, and a test keeps the split line as a failure.
