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

## Weak-inversion core too low with long devices

The first weak-inversion core used single long devices (W/L 10 to 20 at L of 3 to 4 um). The long-channel threshold of sg13_lv_nmos is near 0.18 V, so at about 1 uA node A sat near 0.07 V at tt and 27 C and fell to the millivolt range at 85 C. M2's drain-source voltage, A less the 40 mV across R3, vanished and the loop fell into its zero-current state above 60 C in a run with an ideal amplifier. The core devices are now series stacks of fifteen 40 um by 0.2 um segments. A stack keeps the higher threshold of the short gate and has the W/L and area of a 3 um device, and node A sits at 0.18 V at ff, 85 C. In a DC run at 1.2 uA and ff, 85 C, a stack of fifteen 30 um by 0.2 um segments sat at 0.19 V and a single 30 um by 3 um device at 0.05 V.

## OTA bias from a long replica of M1

With the stacked core, node A rose to 0.28 V at tt, and the OTA's bias replica (MTR, 44 um by 2 um with its gate on A) carried several times its planned current. The macro drew 12 to 15 uA. MTR is now a stack like M1, 80 um wide, with 14 rppd units of degeneration, and the macro draws 7 to 11 uA.

## Systematic offset from the PMOS cascode in triode

At ff, 85 C, A and B parted by 0.9 mV with the OTA matched, which alone would have tilted the TC by more than 100 ppm/C. VG2 sat 0.3 V below VDD because the output device was in weak inversion, and MKA was left with 14 mV across it. The output device is now 4 um by 1 um, so VG2 sits lower, and the PMOS cascode bias diode is 2 um by 20 um. The systematic offset is below 0.1 mV at every corner in operating-point runs from -20 to 85 C.

## Folding nodes tracking the wrong voltage

The first cut's NMOS cascode bias, a 1 um by 20 um diode, put the folding nodes of the new core's OTA at 0.31 V at ss_cold and 0.51 V at ff, 85 C, 84 mV below the tail, so the pair left saturation again. A diode with a resistor above the sink bias then gave 0.15 V at ss_cold, below the sinks' saturation, because the weak-inversion cascodes' VGS falls faster with temperature than the sinks' saturation voltage rises. The cascode bias is now a wide-swing diode (MBN) at a higher current density than the cascodes, and the cascodes were shortened from 30 um to 15 um, which also moved the folding-node pole out of the loop's crossover.

## Start-up detector that never let go

A detector whose pull-up mirrors the OTA bias (to track the core current) held DET high at the working point when its M1 copy was a quarter of M1's width. At a few tens of millivolts across it, the stack carries far less than its saturated current. The copy is now as wide as M1, and its pull-up is a small mirror of the OTA bias plus a weak always-on path. An earlier attempt with a strong kick device (a stack of short gates) drove VREF to 1.2 V, where the macro stayed with the detector released.

## Wake overshoot

The first cut's wake overshot by 60 to 80 %. The kick now also pulls the OTA's bias line (MKB), so the OTA is biased while the kick acts, and DET is lifted at the pd release by a small MIM from pd_n. The remaining overshoot comes from node A lagging VREF: its capacitance against R1 gives about 1 us, so the detector sees the core current late and lets go at about 0.8 of the working current. With the OTA of that time, kick devices of 0.15 um by 12 to 24 um were tried in wake transients at the three corners: 12 um overshoots by 44 % at ff_hot, 24 um takes 10.3 us at ss_cold. 0.15 um by 20 um overshot by at most 4.5 % in those runs, with the OTA and core of that time; with the later core and OTA it did not, see the start-up notes below.

## Mismatch of the reading

The sigma of the code-16 reading is 6 mV at tt with folding sinks of 4 um by 30 um, and 8 mV with 2 um by 15 um sinks, against the 4 mV aimed at. A run at tt with the OTA's mismatch switched off gave 4.4 mV from the core alone, so the core stacks and resistors already exceed the aim, and halving the OTA's share would not reach it.

The third attempt came with the weak-inversion core below (stacks of 60 um by 0.17 um, 1.3 times the gate area). The trim bench at tt with 40 samples gave 6.5 mV. Operating points at code 16 over the same 40 seeds, with the kit's mismatch left on in one group of devices at a time (mm_ok), split it into 4.46 mV from M1 and M2, 3.52 mV from the OTA (0.40 mV at its inputs, a gain of 8.75 to VREF) and 0.52 mV from the resistors. A core of 2.5 times the gate area at the same W/L (24 segments of 96 um) would bring the core's share near 2.8 mV, but in loop runs on the schematic its gate load on node B cut the phase margin to 23 to 30 degrees with the present CA and to 36 to 42 degrees with CA scaled with it. The row stays open.

## PMOS pair fingers

The kit's PMOS model gives a 100 um finger a threshold about 0.17 V above that of a 25 um finger. The schematic had the pair as one 100 um finger, and the layout drew four 25 um fingers, so the extracted OTA lost its headroom at ff, 85 C (42.9 dB of gain against 71.7 dB). The schematic now carries the fingers as drawn, and the pair's bulk is on VDD, which raises its threshold by body effect and gives the pair 0.17 V at ff, 85 C in an operating-point run.

## Core stacks still in moderate inversion

The 40 um by 0.2 um stacks ran at an inversion coefficient of 0.13 to 0.16 at code 31 (inversion bench on the extracted core). Widening the segments to 80 um at 0.2 um brought it to 0.06, but node A fell to 0.135 V at ff, 85 C, M2 was left with 2.5 UT across it, and VREF at code 16 fell by 14 mV between 25 and 85 C. The segments are now 60 um by 0.17 um. The shorter gate has a higher threshold, so node A stays at 0.18 V at ff, 85 C and the coefficient is 0.06 to 0.09.

## Phase margin with the wider core

With the wider stacks, the node-B pole moved down and the phase margin at code 0 fell to 48 to 49 degrees at tt and ff_hot with the 26 um square CA and 400 um of RZ. Loop runs with CA of 29, 32, 35, 40 and 45 um square gave 49 to 55 degrees at ff_hot, but the larger CA slowed the wake at ss_cold to 9.5, 10.4, 11.1, 12.3 and 13.7 us. CA went back to 26 um square and RZ was lengthened instead, which moves the Miller zero into the left half plane near the crossover: 800 um gave 61 to 69 degrees, 1200 um only 9.2 dB of gain margin, and the 1000 um used gave 64.8 to 73 degrees with at least 10.6 dB in loop runs on the extracted core and OTA at the three corners.

## Operating points that take minutes

gmin stepping never converged on this macro, and ngspice spent one to two minutes on it before it went to source stepping, which did. Every deck now sets gminsteps to zero as a netlist option (the control-language option is not read for the first operating point). The extracted operating point went from about 100 s to 12 s and the trimmed sweep from 531 s to 37 s, with results within 20 uV.

## Trim sweep point lost to a failed operating point

One mismatch sample of the trim bench at tt failed with 25 points of 26. At -15 C and code 18, source stepping and the transient operating point both failed from a cold start. The sweep runner now writes each evenly spaced run of temperatures at one code as one DC temperature sweep, which starts each point from the last, and a test checks the deck it writes.

## Kick held on by the OTA bias

A detector pull-up (MD) that mirrored NTR, so that the trip would follow the core current, held the kick on: MKB pulls NTR during the kick, which raised MD's current with it, and DET stayed high until the core current had overshot its working value. MD was removed. With only a fixed pull-up and a copy of M1 as wide as M1, the kick let go at 0.44 of the working current at tt, 0.80 at ss_cold and 0.35 at ff_hot in wake runs on the schematic, and the wake overshot by 11 % at ff_hot.

## Release ratio read from the wrong current

The wake bench first took the core current at the release from the drop across R1. During the wake that drop also carries the charging current of CA at node A, so the ratio read high. The bench now drives a copy of the M1 stack from node A in the bench (not in the macro) and reads its current at the last fall of DET through half the supply.

## Late release and overshoot

The detector now has a narrower copy of M1 (three 20 um by 0.17 um segments) against a 90 um pull-up, and two inverters between DET and the kick, so the kick lets go at a sharp trip, and MKB takes its gate from a node (KB) that holds the OTA bias for a few microseconds after the release. In wake runs on the schematic (sch_wake runs of signoff sim at tt, ss_cold and ff_hot) the kick lets go at 0.21 to 0.28 of the working current at every corner, the wake takes at most 8.5 us, and the overshoot is 0.1 to 0.9 % at tt and ss_cold but 7.6 % at ff_hot. The hold capacitor CF sets the overshoot at ff_hot, with an optimum near 10 um square: 5, 7, 16 and 25 um gave 10.1, 9.9, 13.1 and 52.7 %, and the smaller plates also stretched the ss_cold wake past 10 us. A weaker kick (0.15 um by 80 um) gave 8.4 % at ff_hot and 9.7 us at ss_cold. The row wake_overshoot stays open at ff_hot.

## Wake slower on the extracted blocks

With the kick of two 0.15 um by 60 um devices, the models run on the extracted core and OTA took 10.6 and 10.9 us to wake at ss_cold (codes 0 and 31), against 8.4 and 8.5 us on the schematic. The kick let go 1.8 us later than on the schematic (7.7 against 5.9 us after the pd release). In the transient, VREF jumps to about 0.4 V while node A lags behind it under CA, and the OTA, biased through MKB, pulls VG2 back up until node A catches up. Wake runs of the extracted netlists with other kick lengths, at tt, ss_cold and ff_hot at code 0: 30 um woke in 7.0 us at ss_cold but overshot by 14 % there and 9.7 % at ff_hot; 40 um woke in 8.7 us at ss_cold but overshot by 12 % at tt; 50 um overshot by 0.16 % at tt but took 9.9 us at ss_cold. 45 um woke in 8.6 to 8.7 us at ss_cold but overshot by 4.5 % at tt (4.95 % with the 20 ns step below); 47 um let go at 0.32 of the working current at ss_cold. 48 um woke in 9.0 us at ss_cold and overshot by 1.0 % at tt and 3.8 % at ff_hot, and is the design. Neither figure varies smoothly with the kick (the overshoot at tt was 0.2, 12, 4.5, 2.3, 1.0 and 0.16 % at 60, 40, 45, 47, 48 and 50 um), so the margins at the crossings are small.

## Transients that ran into the time-out

The current bench at tt had not finished after 30 minutes in the models run, and a run of it alone took more than 25 minutes. ngspice takes the print step (10 ns) as the largest step when none is given, so the 160 us run on the extracted core and OTA took more than 16000 steps. With a largest step of 1 us the same run took 35 s and gave the same figures (7.49 uA active, 1.97 nA in power-down at tt, code 0). The current, power-down split, latch and wake decks now set their largest step.

## Wake and release at the crossings

The crossings run on the extracted core and OTA found the wake overshooting where the MOS and the passives sit at opposite corners: 51 and 34 % at ff MOS with wcs passives, -20 C, 1.32 V (codes 0 and 31), 33 and 17 % at the same corners and 1.08 V, 28 and 29 % at ss MOS with bcs passives, -20 C, 1.32 V, 7.7 to 13.8 % with ss and bcs at 85 C, and 6.4 to 6.7 % at ff, 85 C, 1.08 V with bcs passives. The release ratio leaves its band at several of the same cases (0.09 to 0.47). The kick's current and the detector's trip follow the MOS corner, while the working core current follows R3, so at these crossings the kick lets go too early or too late; and in every case VREF runs ahead of node A while the kick acts. The three corners of the models run meet wake, wake_overshoot and release_ratio, and the crossing cases stay listed in signoff/pending. A kick that bounds the slew of VREF and a detector that compares the core current with a current made by a resistor of the same rppd were tried next, and not kept ("Detector referenced to a resistor current").

## Loop gain at ss MOS with bcs passives, 85 C, 1.08 V

The net loop gain at code 31 is 55.3 dB at this crossing against 60 dB, in the crossings run on the extracted core and OTA; every other case and code gives 60.5 dB or more, and every OTA device keeps its headroom there. An output device of 8 um by 2 um in place of 4 um by 1 um did not raise it. The case stays listed in signoff/pending.

## Model with one curvature for every code

The first model held c fixed at the mean of its fits at codes 0 and 31, as the ideal core has it (R3 moves only the PTAT term). At ff_hot the fits put c 5 % apart between the end codes, and the curve at 85 C departs from the three-term form by 0.6 mV, so at the trimmed code 24 the model missed the extracted core and OTA by 15.5 mV (model bench, 2026-12-25). At tt the same model was within 1.1 mV. The model now takes a, b and c each along the conductance of R3 between the two fits, and the model bench gives 0.40 to 0.71 mV at code 16 and at the trimmed code (`make model-check`, 2026-12-25).

## Benches slow on the extracted blocks

The whole models run took 43 minutes of eight cores, of which the trim searches took 2.6 hours of CPU and one line transient 10 minutes. Each operating point spent about 8 s in source stepping on the extracted core and OTA with ngspice's Sparse solver. With KLU (`options = "klu"` in the models configuration and in the trim table's sweeps), a trim run took 7 s instead of 29 s, the line bench at tt 28 s for both codes, and the operating points agreed to the printed digit. The trim table moved by 0.00001 V in one entry and in three own targets, and was built again. The noise deck of the datasheet keeps Sparse, because .noise breaks with KLU.

## Polarity fault that no row could catch

With the OTA inputs exchanged, VREF latches near the supply, and every deck's operating-point check refuses the run before it prints its figure. signoff counts a run that stops as a crash, not a catch, so a row fault on phase_margin or vref_trim_typical gives nothing. The fault is an own test instead: `make model-check` must fail with the trim procedure's refusal of the reading (about 1.17 V at tt against a table from 0.48 to 0.63 V). With the OTA biased from RB and the resets of the wake redesign, the exchanged inputs leave VREF at 0.02 to 0.09 V instead (make model-check on a patched copy, 2026-12-26), which the procedure refuses in the same way.

## Flow timing its own synthesis

The stock flow first synthesised the RTL itself, with a plain inverter for pd_n where syn/vref_ctrl.tcl maps a NOR3 with tied inputs for its stacked leakage, so the routed logic was not the netlist that the SPICE benches simulate. The flow now takes build/syn/vref_ctrl.v through SYNTH_NETLIST_FILES, and the flow bench refuses a netlist older than the RTL or the synthesis script.

## Release ratio read from a moving probe

The wake deck took the M1 current from a copy of the M1 stack whose gate and drain followed node A through a controlled source. During the wake that copy also carried the charging current of its own gate and junctions, so the figure at ss_cold moved from 0.21 to 0.31 with the largest transient step (10 and 20 ns) and from 0.24 to 0.31 between the Sparse and KLU solvers, and the first CI run with KLU failed the row at 0.309. The copy now sits on its own source, and after the transient two operating points give its DC current at the node-A voltages where DET falls and where VREF has settled. The figures became 0.143 to 0.236 at tt and ss_cold and 0.091 to 0.116 at ff_hot, below the row's 0.1 at code 31. At ff_hot the kick lets go about 1 us after the pd release, before node A is half way up, and neither a stronger pull-up MW (80 to 50 um long) nor a weaker copy MC (3 x 16 um, 3 x 14 um), nor a larger lift capacitor CK (6 and 8 um square) moved the ratio there above 0.098 without a larger overshoot at ff_hot or a ratio far above 0.3 at ss_cold (signoff sim of the wake bench at the three corners, extracted core and OTA, 2026-12-25). The row stands in signoff/pending with these attempts. The crossings run was made again with the new probe, and the ratio misses at six crossings (0.041 to 0.40).

## Detector referenced to a resistor current

The kick's trip was taken from a current set by rppd, so that it would follow the working core current (which R3 sets) rather than the MOS corner. Two references were tried in a scratch copy of the start-up, each with wake runs on the schematic at tt, ss_cold and ff_hot (signoff sim of the wake bench, 2026-12-25 and 2026-12-26): an rppd of 2400 to 3000 um by 0.5 um from the supply into a PMOS diode, and a PTAT reference (two NMOS of 1 and 8 units on 700 um of rppd, a PMOS mirror and a weak start device). A PMOS mirror of the reference pulled DET up, with a second mirror switched in while the kick acts so that DET snaps, against a copy of M1 on node A. Copies narrower than the M1 segments follow M1 poorly, because the per-width current of a 0.17 um segment grows with the width up to 60 um in the kit's models: at equal gate voltage a 15 x 12 um stack carried 0.053 to 0.093 of the M1 current over the MOS corners and -20 to 85 C, a 3 x 20 um stack 0.86 to 1.24, and a 6 x 60 um stack 2.74 to 2.93. With the 6 x 60 um or 6 x 40 um copy, each sizing moved the ratio little between the three corners (0.20 to 0.28 at codes 0 and 31 with the rppd from the supply and a kick of an eighth of its current), and one sizing gave 0.096 to 0.37 at the crossings (wake runs at the crossings on the schematic), where the supply still moves the trip.

The wake itself got worse. Node A carries several picofarads behind R1 (225 kohm): CA is about 1 pF, and the M1 and MTR stacks, the OTA pair and the copy add the rest; in the ff_hot ramps it charged as about 8 pF would, so it lags VREF by 1 to 2 us: with the faster kicks VREF passed its target at ff_hot before the DC current at node A's voltage reached 0.1 of its working value, and wherever the ratio there reached 0.1 the overshoot there was 7.5 to 101 %. A kick from the reference (an eighth to a half of its current) or the kick MK of the design gave the same. At ss_cold the OTA, biased through MKB, held VREF near node A for several microseconds, and the wake took 8.6 to 19 us. Biasing the OTA only after the release let VG2 fall by 0.3 to 0.5 V when the bias came on, and overshot by 82 to 112 %; no MKB at all overshot by 25 to 43 %. With the kick from the PTAT reference the ramp of VREF followed the kick through CC (about 0.45 V/us at ff_hot) and the kick let go at VREF = 0.29 V, but the OTA, biased through MKB and node A and still seeing node A above node B, then drove VREF on to 0.70 V (ff_hot, code 0), while the gate of the OTA's PMOS mirror was still settling 2 us after the pd release. The start-up was left as it is. The release ratio stays at 0.091 at ff_hot, code 31, and the row carries the attempts as its out_of_reach record. By this reading, a release at 0.1 or more without overshoot needs VREF to rise slowly enough for node A to follow (about 0.2 V/us, for a margin of about 0.26 V below the target at a ratio of 0.2 and a lag of 1.3 us) and the OTA not to drive it on after the release; no sizing tried here did both within the 10 us wake at ss_cold.

## Wake from any idle: the start-up and power-down redesign

The runs below are wake transients from the working point or from a long power-down at tt, ss_cold and ff_hot, codes 0 and 31, on the extracted core with the OTA, start-up and power-down switches as schematics (scratch decks with the benches' sources and 2 pF load, 2026-12-26), unless a note names a sign-off bench.

### Stretcher with two DC solutions

The first minimum-power-down circuit was an SR latch set by pd and reset by a timer node. Its operating point with pd low came out at the latch's midpoint (q at 0.54 V at tt and ff_hot), which holds the macro in power-down in every deck that starts from an operating point. The hold is now taken from a MIM kicked by PDS itself and bled by a diode, so in DC the hold is low and PDS equals pd, with one solution.

### Timer node kicked below ground

The fall of PDS kicked TM through CTM to -0.57 V, where the diode MTMN does not conduct, so the next pd pulse started from another level and gave a shorter hold. MTMR, on PD_N, now returns TM to VSS after each release.

### Zero-current state with the OTA biased on its own

With the OTA biased from RB and the drive into A and B released after about 0.4 us, the wake at ss_cold stopped at 0.04 to 0.07 V: with A and B near VSS the OTA sees only millivolts between them and its offset holds VG2 high. The drive now lasts until the timer ramp has passed, 1.5 to 2 us, and the zero state is left while it acts.

### Drive with the OTA free to act

Driving A and B while the OTA acted overshot by 44 to 117 %. Whenever the OTA's bias came up with A above B (with equal currents the wider M2 leaves B lower), VG2 fell to 0.4 to 0.5 V and VREF reached 1.0 to 1.1 V within 0.2 us; only the core then pulls VREF down. MHV now holds VG2 at VDD during the first step, while the bias settles and the drive brings A and B to their working voltage. A 1 um MHV could not hold VG2 against the boosted first stage.

### Hand-over under a boosted bias

Ending the bias boost and the VG2 hold together, and the drive with them, left the PMOS mirror gate (X) 0.17 V low. VG2 stayed near 1.0 V for 1.3 us while X recovered, A and B sagged without their drive, and VREF then overshot by 7 % at tt and 14 % at ff_hot. The drive now outlasts the hold: each ends at its own level of the timer ramp.

### Drive that stops at once

Stopping the drive at a fixed level of the ramp left the loop a step of about 60 mV (12 %) from the equilibrium with the drive on to the working point, and the wake took 6.5 us. The switches of the drive take their gate from the ramp itself, so the drive fades over about a microsecond and the loop follows it.

### Equal drive into A and B

With equal currents into A and B, B stays below A at the hand-over and the OTA slammed VG2 at tt when the timer ran faster (CTB charged by a 0.5 um by 5 um mirror): 21 to 41 % at tt, while ss_cold and ff_hot stayed below 1 %. B now gets 1.5 times A's current. Twice A's current put the equilibrium with the drive on within 1.5 % of the target but overshot by 43 to 66 % at the hand-over.

### Drive scaled by a half and one and a half

With the drive devices at half their widths, the first sizing (MIA 1.6 um, MIB 2.4 um) woke in 11.1 us at ss_cold. At 2 um and 3 um the wake at half and one and a half times the widths stays at 8.3 to 8.5 us and 5.1 us at ss_cold and ff_hot with at most 1.4 % overshoot, and 3.6 um and 5.4 um (one and a half times 2.4 and 3.6 um) overshot by 5.8 % at ff_hot.

After RZ, CC and CVG changed for the extracted blocks (f95aec9), one and a half times the drive overshot by 5.31 to 5.34 % at ff MOS with wcs passives, -20 C, 1.32 V, code 0 (`make drive-scaling` on 1059ece), where the drawn drive gives 1.65 % and the run before the change met 5 % at every case. Which of the three changes moved it was not isolated. The drawn drive meets every row at every crossing, so the design was left as it is, and the case stands in doc/drive_scaling.md.

With the split-length cascodes, CH and the damping RD and CD (6af8223), one and a half times the drive meets every row at the corners and crossings, but half the drive wakes more slowly: after a glitch at ss_cold, code 31, in 10.24 us against 10 us, where the drawn drive takes 7.70 us, and one crossing run at half the drive (ss MOS with bcs passives, 85 C, 1.32 V, wake_pulse, code 31) stopped on a timestep too small at the pd pulse and gave no figure, which counts as a failed case. By reading the circuit, the slower wake comes from VG2, which now carries CD through RD, so the first stage must move about 0.6 pF more when VG2 falls from VDD after the release; no run isolated it. It was not mended here, since the drawn drive meets every row with at least 2.25 us to spare at the corners and 0.77 us at the crossings; both cases stand in doc/drive_scaling.md.

### Power-down current of the new switches

The first complete version drew 215 nA in power-down at ff_hot, code 31 (operating points with a supply source for each block). The bias resistor's switch MSS (4 um by 0.5 um) had the full supply across it, because RB now holds its drain at VDD, and leaked about 100 nA; it is now 0.3 um by 2 um. An NMOS gate on VDD tunnels about 8 nA/um2 at ff_hot, so the stretcher's bleed is a diode rather than a device with its gate on VDD, the resets are as small as their nodes allow, and logic that was only buffering went. The macro draws 93.4 nA there (current bench, 2026-12-26), against 79.5 nA before the resets.

### Phase margin after the bias change

With the OTA biased from RB instead of MTR, the phase margin at ff_hot, code 0 fell from 58.2 to 45.6 degrees (loop bench on the extracted core and OTA). Moving CC from VG2 to the folding node FA (loop bench with the OTA as a schematic): 21 um square gave 44.5 degrees, 26 um 59.6 and 30 um 68.3 degrees, while the supply-step excursion grew with CC from 7 to 21 and 25 %. 15 um gave 17 degrees. RZ of 200 um with CC on FA gave 48.9 degrees and a 24 % step, and 1000 um oscillated.

### Supply step

With CC on VG2, a 1 us supply ramp between 1.32 and 1.08 V moved VREF by up to 16 % (supply_step bench, 2026-12-26), and a 10 um square MIM from VG2 to VDD left it at 15.9 %, as the plan's review predicted. With CC on FA (26 um square) the same MIM brought the worst case to 3.3 % on the schematic OTA and 4.1 % on the extracted one at ff_hot, code 31, with the phase margin at 56.2 degrees.

### Reading's sigma after the bias change

With the OTA biased from RB, the sigma of the code-16 reading rose from 4.93 to 5.39 mV to 5.25 to 5.98 mV (models run, 2026-12-26, ss_cold worst). RB of 45 units of 40 um in place of 50 um, a fifth more bias, gave 5.90 mV at ss_cold (trim bench, 40 samples, OTA as a schematic) but left 50.8 degrees of phase margin and 57.7 dB of loop gain at ff_hot, below the loop_gain row, so RB was kept. The row stays open with its out_of_reach record.

### Zero-current state as a DC solution

The crossings run of 2026-12-26 stopped the start-up deck at ff MOS, bcs passives, -20 C, 1.08 V, code 31: its transient settled at 0.549 V, but the operating point that it compares with, taken from a ramped transient after source stepping failed, settled at VREF = 0 V. With the start-up acting on a timer, nothing in DC drew the macro out of its zero-current state, so it was a second DC solution, and a brown-out without a pd pulse could also have left the part there. MLK, a 0.15 um by 40 um PMOS on NTR, now leaks a few nA into node A at all times. The same operating point then settles at 0.550 V, and VREF moves by 0.4 to 1.1 mV at the three corners, which the rebuilt trim table takes up.

### Timestep too small at the pd edge

At ss MOS, bcs passives, -20 C, 1.32 V, code 31, the wake after a 2 us idle stopped on a timestep too small at the falling pd edge (crossings run, 2026-12-26). A reltol of 1e-4, a largest step of 5 ns and trtol of 1 each passed that case. reltol of 1e-4 set before the operating point made source stepping fail at ss_cold in the wake, idle, glitch, pulse and supply-step decks, whose operating points then came from ngspice's transient fallback (13 runs of the models run of 2026-12-26), so these decks run with trtol of 1 instead, with which source stepping converges there. The crossings run of f95aec9 met the same stop in the current deck at tt with wcs passives, 27 C, code 31, 40 us into the run at the pd edge, and trtol of 1 did not pass it there. Steps of at most 0.2 us in place of 1 us did, so the current and power-down split decks take those.

### Supply rejection at low frequency

The datasheet's hand run at tt gave a PSRR of 59.5 dB at 1 Hz against 93.6 dB before the redesign, and the line regulation at ff_hot, code 31 rose from 2.08 to 3.06 mV/V when MLK came in (models runs of 2026-12-26). The OTA's bias and the leak of MLK both follow (VDD less a PMOS gate voltage) over RB, so they move by about 16 % across the supply range. The line row keeps a quarter of its limit, and the PSRR at 100 kHz rose from 16.1 to 31.7 dB with CC on the folding node.

### Stretcher that lost a short pulse once extracted

With vref_pdsw drawn and extracted, a 10 ns pd pulse at ss_cold gave a PDS of 7.5 ns instead of the 134 ns of the schematic, and VREF overshot by 6.9 to 7.6 % in the wake that followed (wake_pulse bench, extracted vref_pdsw, 2026-12-26). The hold closes only once H2 rises, so the loop from pd through Q_N, PDS, TM and HOLD_N to H2 must be shorter than the pulse. IQP (0.6 um) charged CTM's 16 um square top plate slowly, and PDS reached 0.9 V only 6 ns after Q_N fell, by which time pd was already falling. IQP is now 2 um, NQNA and ITMN 0.3 um and the NH stack 1.2 um. The extracted block then holds from a pulse with no flat top at all (10 ns edges), where the first sizes lost a 10 ns pulse and held a 20 ns one, and the minimum power-down became 76, 108 and 206 ns at ff_hot, tt and ss_cold. The power-down current at ff_hot, code 31 rose by 0.6 nA.

### Contacts on 0.15 um devices

The band script of vref_ota draws its diffusion contacts across the full width, which a 0.15 um device cannot hold. vref_startup and vref_pdsw widen the diffusion to 0.3 um at each contact, 0.07 um clear of the gate, as the kit's generator does. Their extracted source and drain areas are about twice the schematic's (0.1 pF against 0.051 pF), which moved no figure of the leakage bench.

### Start-up drive in narrow fingers

MIA and MIB cannot share their drains in one strip as 1 um fingers (two and three) with a dummy at each end, since every device but the last needs an even count. They are drawn as 0.5 um fingers, four and six. The kit's PMOS gives four 0.5 um fingers 17 % more current than one 2 um device, and the extracted drive at tt was 19 % above the schematic's, so the schematic now carries the fingers (ng 4 and 6) as the OTA's pair does.

### Coupling between the timer's tracks

The first layout of vref_startup ran the metal 2 tracks of TB, TLB, TLH, BST1 and BST1_N side by side across the block, with 41 fF between TB and TLB alone and 757 fF of wiring in all. Ending the logic bands against their trunks brought the wiring to 528 fF, and the compact layout, with those tracks between vdd and vss tracks, to 448 fF, with 7.5 fF between the five nets in all.

### Maximum of negative figures in an ngspice deck

`compose` read a list of negative currents as one subtraction, so the first leakage bench of vref_pdsw printed 0.19 nA as the largest leak where the largest was 0.076 nA. The bench takes the maximum in a loop instead.

### Figures moved by the extracted start-up and switches

Against the models run of e282fcc, in which vref_startup and vref_pdsw were schematics with estimated wire loads, the run of 424b45e with all four blocks extracted moved two rows by more than a tenth of their margin. The supply-step excursion at ff_hot, code 31 rose from 4.03 to 4.43 % against 5 %. The floorplan's wire loads gave 0.12 % of it (4.15 % with vref_startup and vref_pdsw as schematics), and the extracted vref_startup the other 0.28 %. Its node A tracks ran beside vdd tracks under MLK and the drive array, 10 fF in all and 0.10 % of the step when removed from the netlist. With node A's tracks moved away from vdd and spaced 1.1 um, that coupling is 4.8 fF and the step 4.37 %. The rest comes from NTR, with 18 fF to vdd and 12 fF to vss (0.07 % for the latter), and from VG2 (0.06 %); with every capacitance of the extracted vref_startup removed the step is 4.15 %. With the loop changed for the crossings (below), the models run of f95aec9 gives a step of 4.19 % and a phase margin of at least 62.6 degrees. The power-down current at ff_hot, code 31 rose from 93.4 to 94.1 nA against 100, 0.6 nA of it from the faster stretcher. Every other row moved by less than a tenth of its margin. The wake at ss_cold went from 5.73 to 5.88 us, and the start-up and latch errors fell from 0.045 to 0.003 %.

### Transient fallback on a ramped supply

In the models run of 149bec6 the start-up deck stopped at ff_hot, -20 C, code 31 with a working operating point of 0 V. Its transient from zero had settled at 0.5505 V, but source stepping failed in the operating point that followed it, and ngspice's optran fallback ramps each source's time-zero value, which is 0 V for the deck's supply ramp, so the whole macro came out unpowered. The deck now sets the ramp flat at the supply's DC value before that operating point. With the fallback forced, the same case gives 0.5505 V.

### Phase margin and supply step at the crossings

The crossings run with all four blocks extracted (e180330) missed two rows that the schematic start-up and switches had met: 49.7 degrees of phase margin at ss MOS with bcs passives, -20 C, 1.32 V, code 0, and a 5.11 % supply step at ff MOS with wcs passives, 85 C, code 0, against 50 degrees and 5 %. Shorter routes to A and B, with the OTA mirrored so that its inputs face the core, gave 49.8 degrees and 5.01 %. The worst of the crossings, from `tclsh tools/crossings.tcl 8 "loop supply_step"` on the extracted OTA:

| CC | CVG | RZ | Phase margin | Supply step |
|---|---|---|---|---|
| 26 um | 10 um | 50 um | 49.8 deg | 5.01 % |
| 26 um | 13 um | 50 um | 48.1 deg | 5.07 % |
| 26 um | 8 um | 50 um | 50.7 deg | 5.00 % |
| 26 um | 4 um | 50 um | 52.1 deg | 5.09 % |
| 28 um | 10 um | 50 um | 55.9 deg | 5.60 % |
| 26 um | 8 um | 200 um | 55.3 deg | 4.87 % |
| 26 um | 8 um | 400 um | 60.9 deg | 4.73 % |
| 25 um | 8 um | 400 um | 57.1 deg | 4.52 % |
| 24 um | 8 um | 400 um | 53.0 deg | 4.31 % |

CC trades phase margin against the step, CVG helps neither beyond 8 um, and RZ helps both. The design then took CC 25 um, CVG 8 um and RZ 400 um (16 units of 25 um), which left the margin and the step about equally far from their limits, until the Miller loop below changed the compensation.

### Miller loop that rang near 2 MHz

The loop bench opened the loop only at VREF, where the Miller loop (CC and RZ into the output cascode, VG2, MO) stays closed inside the measurement, so the phase-margin row was met while the loop at the gate of MO had 7.6 to 13.2 degrees near 2 MHz and the closed macro's output impedance peaked at 3.6 to 6.1 times that of the 2 pF load. Cause: CC's current reached VG2 through the source of MCA, a 15 um channel too slow for the Miller loop's crossover. Fix: split-length cascodes whose 2 um upper halves pass the Miller current from their middle MA, CH on the other cascode's middle MB so that a supply step stays common to both sides, and RD with CD from VG2 to VDD to damp the Miller loop. The bench now opens the loop at both points and judges every unity crossing, and the own row zout_peaking judges the closed loop.
