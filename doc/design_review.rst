Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by working concrete cases through it at the worst corner. A second reading of the plan added DR-13 and DR-14. DR-15 to DR-23 came from the first whole sign-off run of the first design and from runs of its benches at the crossings of the ranges. DR-24 to DR-29 came from a review of the drawn design that simulated mode changes no bench made (short idles, pd glitches, supply ramps), and DR-30 to DR-34 from a review of the revised wake plan. Loop-1 came from the loop opened at the gate of MO on the extracted macro. Each finding keeps its failing case, its severity, the fix that went into the design, and the test or run that covers it.

Unless a row says otherwise, the covering run is the sign-off run of 2026-12-26 on commit e282fcc (``signoff run signoff/subvref.toml``, the models run), in which vref_core and vref_ota are simulated from their extracted layouts and the other blocks from their schematics. Crossings are the run of ``make crossings`` recorded in the crossings note, with the same netlists as the models run. Where a covering run is not made yet, or a row is missed, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 28 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - VREF at the inflection is set by the process. If the core's voltage at a 30 C inflection is far from 0.55 V, no trim reaches both.
     - serious
     - The first design scaled a 0.29 V core up by a divider inside the loop. The weak-inversion core of stacked devices (DR-17) has its own inflection-target voltage at 0.562 V at tt, 0.587 V at ss_cold and 0.529 V at ff_hot (the trim table's own targets), so the divider was removed and VREF is the core's own output.
     - The trim table holds each corner's target, built by ``make trim-table`` and checked in CI. Rows vref_trim_typical and vref_trim judge the trimmed VREF against it.
   * - DR-2
     - Offset gain of 7.9, not 5, and 48 ppm/C of tilt a millivolt, so a 0.7 mV sigma misses tc_mismatch.
     - serious
     - M1 a stack of fifteen 60 um by 0.17 um segments (153 um2), M2 four such stacks (612 um2), PMOS pair four 25 um by 2 um fingers a side, folding sinks 4 um by 30 um in strong inversion, PMOS mirror 3 um by 12 um pairs.
     - Rows tc_mismatch and vref_trim_mismatch, 40 samples at each corner. See DR-16 for the reading's sigma.
   * - DR-3
     - Switch resistance with twenty times the resistor's TC, and a step that grows toward code 31.
     - moderate
     - Switches 40 um by 0.13 um in eight fingers, about 20 ohm on at ss_cold against R3 of about 35 k at code 16, and still over 1 Mohm off at ff, 85 C. Wider switches at longer L leaked across their segments at ff_hot and broke the code curve.
     - Trim bench at every corner (range_margin_pct). ``make trim-table`` checks every code curve for monotonicity over seven corner rows.
   * - DR-4
     - A failed measure keeps its old value, so a wake that never settles can print an earlier figure.
     - serious
     - Every deck checks that each measure exists and exits non-zero otherwise. The Tcl library fails on a missing or garbled raw file and on a waveform that never settles.
     - tests/measure.test (raw files, parabola, exponential, never-settling waveform, worst picks in both orders), run by make test.
   * - DR-5
     - The combinational vref_ctrl has no clock, so the flow reports no slack and a script could map it to zero.
     - serious
     - A virtual clock of 20 ns with input and output delays on every pin, and a flow script that fails when it finds no timed path.
     - The flow bench (benches/flow.tcl) routes the Yosys netlist of vref_ctrl with the stock OpenROAD flow, times it at the slow and fast Liberty with a 5 % derate, prints the timed endpoints of each corner, and fails where a report is missing or an output is untimed. Rows flow_slack_slow, flow_slack_fast and flow_violations. tests/flow.test holds a report with no paths, which must fail. Outside CI, the flow with an SDC holding only current_design reported a worst slack of INF, and the bench's reader refused it.
   * - DR-6
     - make trim clamps a dead die's reading to a code and the part ships.
     - moderate
     - make trim prints a code only inside the table and otherwise exits non-zero naming the reading and the table's range. The table checks every code curve for monotonicity.
     - tests/trimtable.test runs tools/trim.tcl at 0 V, 2.0 V and 0.55 V on the committed table and on a synthetic one, and checks targets beyond codes 0 and 31.
   * - DR-7
     - The trim table is product data, and a stale one passes silently.
     - moderate
     - The table is committed with its generator and says so. CI rebuilds it and fails where it differs. The trim bench reads the committed table.
     - make trim-table-check in .ci/run. Row vref_trim_mismatch at every corner.
   * - DR-8
     - Minimum-L devices that are off in power-down leak 60 to 80 nA at ff_hot.
     - moderate
     - Every device with supply voltage across it in power-down has L of 0.5 um or more. The trim switches have minimum L because they see under 13 mV and their gates are low in power-down (DR-21).
     - Row idd_powerdown at codes 0 and 31 at every corner, and the split by block from the pd_split bench (DR-21).
   * - DR-9
     - A pair into an NMOS mirror gives 53 to 59 dB, so line regulation is 9 to 18 mV/V.
     - serious
     - Folded-cascode first stage with a cascoded PMOS mirror, VG2 referred to VDD.
     - Row line at codes 0 and 31 at every corner. Own row loop_gain (DR-15).
   * - DR-10
     - The node-B pole costs twice its simple phase because the net factor is a difference.
     - serious
     - CA, a 26 um by 26 um MIM at node A, which with the stack gates puts the node-A pole near the node-B pole; a larger CA slowed the ss_cold wake past 10 us. The first design's Miller CC on VG2 (21 um square, RZ of 1000 um) gave way to CC from VREF through RZ into the output cascode (DR-30), now 26.5 um square with 800 squares of RZ into the middle of a split-length cascode.
     - Row phase_margin by Tian's double injection at VREF and at the gate of MO, codes 0 and 31, every corner, and at every crossing.
   * - DR-11
     - Wake at ss_cold takes about 4.5 us, so the 3 us stretch fails there.
     - moderate
     - Budget corrected. No precharge is fitted.
     - Row wake at codes 0 and 31, every corner and crossing. wake_stretch is printed and missed at ss_cold.
   * - DR-12
     - Supply current and CI time budgets.
     - minor
     - None needed for the current. The models run was dominated by the 120 mismatch samples of the trim bench and the 24 start-up transients on the extracted core and OTA, 43 minutes of eight cores with ngspice's Sparse solver. Every simulation of the models run and the trim table's sweeps now solve with KLU, which took a trim run from 29 s to 7 s with the same printed operating points. The transient decks set their largest step, since ngspice's default (the print step) took the current bench past the 30-minute time-out.
     - Row idd_active at codes 0 and 31, every corner. The whole .ci/run on a clean clone took 608 s on 8 cores on 2026-12-25, and 662 s on 2026-12-26 with the idle, glitch, pulse and supply-step benches (commit 4e6eac4).
   * - DR-13
     - A tail taken from VG2 can exceed both folding sinks after a late start-up release, so VREF latches at VDD and the detector stays off. The wake row would pass because VDD counts as settled.
     - serious
     - The tail and the folding sinks both mirror NTR, so the tail stays below the sum of the sinks in every state. NTR was first biased from node A through MTR and now draws its current through RB from the supply (DR-32).
     - Bench latch starts with VREF at VDD and VG2 at VSS, at both temperature ends and codes 0 and 31, and is judged by the own row startup_from_rail.
   * - DR-14
     - Start-up and wake rows pass a reference that never reaches its operating point: a signed error of -100 % meets a lone maximum, and the wake time is measured against the run's own settled value.
     - serious
     - The start-up deck prints the magnitude of its error against a second run at the operating point. The wake deck exits non-zero unless its final VREF lies within 1 % of the operating point. A post script checks the operating point of every deck against the trim table (DR-22).
     - Benches startup, wake, latch, line, loop, current and inversion with benches/check_op.tcl, and tests/check_op.test.
   * - DR-15
     - The OTA loses its gain at ff_hot: 32 dB, with 76 mV across the pair at 85 C, which gave tc 204 ppm/C, tc_mismatch 369 and line 21.5 mV/V there.
     - serious
     - The pair's bulk on VDD, the NMOS cascodes biased by a wide-swing diode (MBN) that tracks the sinks' saturation voltage, the output device 4 um by 1 um so that the PMOS cascode keeps its headroom, and the pair drawn in the same 25 um fingers as the schematic.
     - Own row loop_gain (at least 60 dB, codes 0 and 31, every corner). The loop bench prints pair_vsd_mv and sink_vds_mv. Rows tc, tc_mismatch and line at ff_hot. Crossing ff, 85 C, 1.08 V with bcs passives in the crossings run. In the models run 61.4 to 66.3 dB, and at least 60.6 dB at every crossing in the crossings run of 2026-12-26 (the first design gave 55.3 dB at ss MOS with bcs passives, 85 C, 1.08 V, code 31).
   * - DR-16
     - The code-16 reading has a sigma of 7.2 to 7.4 mV, twice its budget.
     - serious
     - Core stacks of 153 um2 (M1) and 612 um2 (M2), folding sinks 4 um by 30 um. At tt on the schematic, operating points over 40 seeds with the kit's mismatch left on in one group at a time split the 6.5 mV into 4.46 mV from M1 and M2, 3.52 mV from the OTA and 0.52 mV from the resistors.
     - Own row vref_mid_sigma (at most 4 mV, 40 samples a corner). Missed: 5.25 to 5.98 mV in the models run (4.93 to 5.39 mV before the OTA took its bias from RB), listed in signoff/pending with its figures and attempts, which the row carries as its out_of_reach record (doc/attempts/).
   * - DR-17
     - M1 and M2 run in moderate inversion (inversion coefficient near 0.7 to 0.9), so R3 moves the curvature as well as the inflection.
     - serious
     - Stacks of fifteen 60 um by 0.17 um segments (W/L 23.5), R1 = R2 = 36 rppd units, R3 of 5 units and the trim, no divider (DR-1). The OTA's bias replica MTR and the start-up detector's copy of M1 were removed with DR-32 and DR-25.
     - Bench inversion prints ic_m1, ic_m2, the slope factor, I R3 and UT ln 4 at the deck's corner and code, judged by the own row core_inversion (at most 0.1 at code 31, every corner): 0.062 to 0.094 in the models run.
   * - DR-18
     - The one-reading trim mistakes a resistor corner for a process shift: a tt die with wcs passives trimmed 4.5 % low, at 237 ppm/C.
     - serious
     - The table's target is a line in the code-16 reading, fitted so that the worst error over seven rows (tt, ss_cold and ff_hot, tt with wcs and with bcs passives, ss with bcs and ff with wcs) is smallest. The line is target = 0.2199 V + 0.6124 x reading (build of 2026-12-26), and it leaves a worst gap of 0.85 % against a row's own target.
     - The trim bench runs the same procedure at every corner. The crossings run takes the one-reading procedure through the committed table at every passive crossing and compares with that crossing's own target: within -0.89 to +0.94 % at every crossing in the crossings run of 2026-12-26, with a TC after trim of at most 82.1 ppm/C (the first run, on the earlier circuit, gave +1.05 % and -1.10 % at two crossings).
   * - DR-19
     - VREF overshoots at every wake, to 1.03 V at ss_cold, because the kick acts while the OTA has no bias.
     - serious
     - First a kick on VG2 released by a detector, with the OTA's bias held for a few microseconds after the release. Replaced (DR-25, DR-32): the OTA is biased from the release on, VG2 is held at VDD while the bias settles and the drive brings A and B near their working voltage, and the drive then fades out under the loop's control.
     - Own row wake_overshoot (at most 5 %, codes 0 and 31, every corner), from the raw file by benches/wake_post.tcl: at most 0.61 % in the models run of 2026-12-26 (commit e282fcc), with the wake at most 5.73 us. The first design overshot by up to 51 % at the crossings; the present one by at most 1.5 % in the crossings run of 2026-12-26.
   * - DR-20
     - The start-up never lets go at a crossing (detector at 0.336 V at ff MOS, -20 C, 1.32 V, wcs), and VREF settles 5 % high.
     - serious
     - First fixed with a detector on node A whose trip stayed near 5 % of the working current, with an own row release_ratio on the core current at the release (0.091 at ff_hot, code 31, against 0.1 to 0.3, carried as out of reach with three attempts). DR-25 and DR-32 replaced the detector: the start-up now lets go on a timer and fades its drive out under the loop's control, so there is no release current to judge, and the row and its attempt records went with the detector. Its history is in doc/failures.md ("Release ratio read from a moving probe", "Detector referenced to a resistor current").
     - The start-up, latch and wake decks print drive_v, the supply less the gate of the drive at the end of the run, judged by the own row startup_released (at most 0.1 V): at most 4.5 mV in the models run of 2026-12-26 (commit e282fcc). benches/check_op.tcl fails any deck whose drive has not let go.
   * - DR-21
     - Power-down current grows with the trim code and misses at code 31 (121 nA at ff_hot).
     - serious
     - The segment lines are low in power-down (seg = trim and not pd), and the buffer that only copied pd is gone.
     - Row idd_powerdown at codes 0 and 31, every corner. The pd_split bench gives the split by block at ff_hot, shown in the README.
   * - DR-22
     - The operating-point check is too tight and too loose, and refuses a code given as "0.0".
     - moderate
     - A window derived from the TC and line limits at the deck's own temperature and supply plus the untrimmed mismatch shift, the start-up drive checked released, and codes read as integers when they are whole.
     - tests/check_op.test, with a code of "0.0", points just inside and just outside the window, and a drive that has not let go.
   * - DR-23
     - The tested measurements are not the ones the benches use.
     - moderate
     - The wake bench's post script reads the deck's raw file with measure::read_raw and takes the wake time and the overshoot with measure::settling_time and measure::overshoot_pct. The deck's own .meas copy is gone.
     - tests/measure.test and tests/wake_post.test, which now guard the figures that rows wake and wake_overshoot judge.
   * - DR-24
     - Power-down pulled only VREF, VG2 and the start-up's nodes, so node A, the OTA's bias diodes and the Miller node kept their charge: after a 0.2 us idle at tt, code 0, VREF peaked at +51 %, and a 200 ns pd glitch 3 us into a wake gave +39 %.
     - serious
     - With the stretched power-down PDS high, vref_pdsw puts VREF, A, B, NSD, VBN and NZ at VSS and VG2, NTR, VBP and X at VDD, and the bias resistor loses its foot. The OTA brings its bias nodes out as pins for these switches.
     - Own rows wake_idle and wake_idle_overshoot (idles of 0.2, 2 and 20 us from the working point), wake_glitch and wake_glitch_overshoot (200 ns glitches 1 and 3 us into a wake), at codes 0 and 31 at every corner: 4.91 to 5.74 us and at most 0.61 % in the models run of 2026-12-26 (commit e282fcc), extracted core and OTA. In the crossings run of 2026-12-26, at most 8.07 us and 1.5 % (ff MOS with wcs passives, 85 C, 1.08 V).
   * - DR-25
     - The wake hung on a weak kick released by a detector on node A, which lags VREF by 1 to 2 us: 9.67 us at ss_cold, 10.9 us after a glitch, and a spike and fall-back at every corner.
     - serious
     - A new start-up on a timer (TB, charged from a copy of the bias after the release). While TB is low the bias is boosted, VG2 is held at VDD and MIA and MIB drive A and B toward their working voltage; the hold ends at a low level of TB, and the drive fades out as TB rises to the supply. Nothing waits for node A.
     - Rows wake and wake_overshoot and the idle, glitch and pulse rows at every corner (at most 5.83 us and 0.61 % in the same run), row startup_released on the drive's gate at the end of the start-up and latch runs. The wake rows of the crossings run: at most 8.07 us and 1.5 % on 2026-12-26.
   * - DR-26
     - VREF followed a 1 us supply ramp by -18.9 / +12.2 % at ff_hot, code 0.
     - moderate
     - See DR-30.
     - Own row supply_step (at most 5 %, codes 0 and 31, every corner): 2.17 to 4.03 % in the models run of 2026-12-26 (commit e282fcc), extracted core and OTA. At most 4.5 % at the crossings in the crossings run of 2026-12-26.
   * - DR-27
     - With gmin stepping off, the trim bench lost its operating point on 2 of 120 mismatch samples outside the fixed set.
     - moderate
     - Every deck keeps gmin stepping off for speed and falls back to an operating point taken from a transient in which the supplies ramp up, and the trim bench's sweeps fall back likewise. That fallback ramps each source's time-zero value, so the start-up deck, whose supply is a ramp from zero, sets the ramp flat at the supply before its working operating point; without that, the fallback at ff_hot, -20 C, code 31 gave 0 V (models run of 149bec6).
     - ``make mc-more`` runs the trim bench on 40 further samples a corner outside CI. On 2026-12-26 all 120 samples simulated (two at tt through the transient fallback) and met the trim, TC and range rows; the README records the figures.
   * - DR-28
     - ``make signoff`` on a fresh clone ran without the GDS of the drawn blocks and ended in SIGNOFF FAIL.
     - moderate
     - Every target builds the netlists and layouts that it reads.
     - The README's two commands on a fresh clone: ``make signoff`` on commit 4e6eac4 built the netlists and layouts and ended in SIGNOFF OPEN on vref_mid_sigma alone, and ``make test`` passed in its CI run (198 passed, 0 failed).
   * - DR-29
     - Three leaf schematics were written by Python scripts with their notes away from the devices, and vref_pdsw was edited in xschem.
     - minor
     - The scripts and their test are gone. Every .sch is its block's source, edited in xschem, with each sizing note beside its device.
     - ``make netlists`` from the .sch files alone in .ci/run.
   * - DR-30
     - A capacitor from VG2 to VDD alone cannot hold VREF through a supply ramp, because the Miller capacitor still asks the OTA for its current while VREF stands still.
     - serious
     - CC returns from VREF through RZ into MA, the middle of the split-length output cascode, CH of the same size holds the other cascode's middle MB, and CVG ties VG2 to VDD. With CC on VG2, a 10 um square CVG left the step at 15.9 %.
     - Own row supply_step at every corner and crossing, and row phase_margin at the crossings. The crossings run and the models run of 6af8223 give the figures in the README.
   * - DR-31
     - No start-up drive both needs no start-up of its own and follows the working current; a drive from an rppd from the supply follows it only within about 2.4 times.
     - serious
     - The drive is a copy of the OTA's bias, which RB sets from the supply, so it has no zero state. It only brings diode-connected nodes near their working voltage, which moves them by n UT ln 2.4 at most, and it fades out under the loop's control.
     - ``make drive-scaling`` runs the wake benches at the three corners and the crossings with MIA and MIB at half and one and a half times their widths, outside CI, recorded in doc/drive_scaling.md, with vref_startup then simulated from its scaled schematic and the other analog blocks extracted. In its run of 2026-12-26 on the circuit of 6af8223 every case at one and a half times the drive met its row at the three corners (at most 7.66 us and 1.08 %) and at every crossing. At half the drive the glitch wake missed at ss_cold, code 31, with 10.24 us against 10 us (7.70 us at the drawn drive), every other row at the three corners was met (at most 9.14 us), and one crossing run, ss MOS with bcs passives, 85 C, 1.32 V, wake_pulse at code 31, stopped on a timestep too small and gave no figure; the other crossings met every row. Both are recorded in doc/failures.md. The drive as drawn meets every row at every corner and crossing.
   * - DR-32
     - The OTA's bias came from node A through MTR, so biasing it during the wake and releasing without waiting for node A contradicted each other.
     - serious
     - MTR and RTR are gone. NTR draws its current through RB (45 units of 50 um by 0.5 um rppd, about 1.2 Mohm) from the supply, and the tail and the folding sinks still mirror NTR (DR-13). Node A lost 240 um2 of gate.
     - The wake rows. Row startup_from_rail (bench latch, VREF at VDD and VG2 at VSS) at both temperature ends and codes 0 and 31: at most 0.045 % in the same run.
   * - DR-33
     - A wake free of overshoot needs about 76 degrees of phase margin.
     - moderate
     - The rows judge the overshoot (at most 5 %) and the settling, not monotonicity. The VG2 hold and the fading drive hand the loop a small error, so the overshoot stays below 1 % at every corner.
     - wake_overshoot and the idle, glitch and pulse overshoot rows.
   * - DR-34
     - A pd pulse shorter than the slowest reset leaves the mixed state of DR-24.
     - moderate
     - vref_pdsw stretches pd to a minimum power-down (PDS) of 76 ns at ff_hot, 108 ns at tt and 206 ns at ss_cold after a 10 ns pulse (pds_width_ns of the wake_pulse bench in the models run of 424b45e, vref_pdsw extracted): PDS rising kicks a MIM node that must bleed away before PDS can fall. Once drawn and extracted, the first sizes lost a 10 ns pulse at ss_cold, because the loop that closes the hold was slower than the pulse; its stages were widened (doc/failures.md, "Stretcher that lost a short pulse once extracted"). The datasheet gives the minimum width.
     - Own rows wake_pulse and wake_pulse_overshoot (pd pulses of 10, 50 and 200 ns from the working point) at every corner, codes 0 and 31. ``signoff sim signoff/subvref.toml wake_pulse --at pulse=0`` (10 ns edges with no flat top) at the three corners on 424b45e gave PDS of 76 to 206 ns and at most 0.56 % overshoot.
   * - Loop-1
     - The Miller loop reached VG2 through a 15 um cascode and rang near 2 MHz, 7.6 to 13.2 degrees at MO's gate.
     - serious
     - Split-length cascodes with CC into their middle, CH opposite, RD with CD on VG2.
     - Rows phase_margin, both breaks, and zout_peaking.
