Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by working concrete cases through it at the worst corner. A second reading of the plan added DR-13 and DR-14. Each finding keeps its failing case, its severity, the fix that went into the design, and the test or run that covers it. Every run named here is ``signoff run signoff/subvref.toml`` on the schematic netlists unless it says otherwise. Where the covering run is not made yet, the row says so.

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
     - Measured at tt: the core's own output at the trimmed code is 0.293 V with the inflection at 32 C. VREF is scaled up by RT and RB inside the loop, and the target is the scaled voltage.
     - Trim bench prints core_v, vref_mid_v and target_v at every corner. The README gives the figure and the targets.
   * - DR-2
     - Offset gain of 7.9, not 5, and 48 ppm/C of tilt a millivolt, so a 0.7 mV sigma misses tc_mismatch.
     - serious
     - M1 88 um2, M2 four unit copies, pair devices 200 um2 each, folding sinks 4 um by 30 um in strong inversion. The divider multiplies the offset gain by its ratio of 1.72, to about 13.
     - Rows tc_mismatch and vref_trim_mismatch, 40 samples at each corner. tc_mismatch is met at tt (136 ppm/C) and ss_cold (68) and missed at ff_hot (369), listed in signoff/pending.
   * - DR-3
     - Switch resistance with twenty times the resistor's TC, and a step that grows toward code 31.
     - moderate
     - R3 is about 120 k here, so 40 ohm a switch is 0.2 % of R3 at ss_cold. The range was set from the spread. The review's note that switch leakage is small did not hold: wide off switches in parallel with their segments broke the code curve at ff_hot, so the switches are now 20 um by 0.13 um.
     - Trim bench at codes 0 and 31 at every corner (range_margin_pct). make trim-table checks every code curve for monotonicity and prints the largest step, 0.61 % at ff_hot code 29.
   * - DR-4
     - A failed measure keeps its old value, so a wake that never settles can print an earlier figure.
     - serious
     - Every deck checks that each measure exists and exits non-zero otherwise. The Tcl library fails on a missing or garbled raw file and on a waveform that never settles.
     - tests/measure.test (raw files, parabola, exponential, never-settling waveform, worst picks in both orders), run by make test.
   * - DR-5
     - The combinational vref_ctrl has no clock, so the flow reports no slack and a script could map it to zero.
     - serious
     - A virtual clock of 20 ns with input and output delays on every pin, and a flow script that fails when it finds no timed path.
     - Not built yet. Rows flow_slack_slow, flow_slack_fast and flow_violations stand in signoff/pending.
   * - DR-6
     - make trim clamps a dead die's reading to a code and the part ships.
     - moderate
     - make trim prints a code only inside the table and otherwise exits non-zero naming the reading and the table's range. The table checks every code curve for monotonicity.
     - tests/trimtable.test runs tools/trim.tcl at 0 V, 2.0 V and 0.55 V on the committed table and on a synthetic one, and checks targets beyond codes 0 and 31.
   * - DR-7
     - The trim table is product data, and a stale one passes silently.
     - moderate
     - The table is committed with its generator and says so. CI rebuilds it and fails where it differs. The trim bench reads the committed table.
     - make trim-table-check in .ci/run. Row vref_trim_mismatch, met at every corner (worst 0.26 %).
   * - DR-8
     - Minimum-L devices that are off in power-down leak 60 to 80 nA at ff_hot.
     - moderate
     - Every device with supply voltage across it in power-down has L of 0.5 um or more. The trim switches have minimum L because they see under 13 mV, and none in power-down.
     - Row idd_powerdown at ff_hot from a transient with the logic as transistors: 94.5 nA, met with little margin. vref_ctrl alone is about 37 nA, over its 15 nA share.
   * - DR-9
     - A pair into an NMOS mirror gives 53 to 59 dB, so line regulation is 9 to 18 mV/V.
     - serious
     - Folded-cascode first stage with a cascoded PMOS mirror, VG2 referred to VDD.
     - Row line at codes 0 and 31 at every corner: 0.87 mV/V at tt, missed at ff_hot (21.5 mV/V), listed in signoff/pending.
   * - DR-10
     - The node-B pole costs twice its simple phase because the net factor is a difference.
     - serious
     - CA of about 1 pF at node A, which with the mirror gates puts the node-A pole near the node-B pole.
     - Row phase_margin by Tian's double injection at VREF, codes 0 and 31, every corner: worst 76.7 deg at tt.
   * - DR-11
     - Wake at ss_cold takes about 4.5 us, so the 3 us stretch fails there.
     - moderate
     - Budget corrected. No precharge is fitted yet.
     - Row wake at codes 0 and 31, every corner: worst 5.2 us at ss_cold. wake_stretch is printed and missed.
   * - DR-12
     - Supply current and CI time budgets.
     - minor
     - None needed. The divider adds about 2.9 uA at tt, outside the plan's budget.
     - Row idd_active at tt: 10.9 uA at code 31. The whole signoff run took about 2 minutes on 8 cores.
   * - DR-13
     - A tail taken from VG2 can exceed both folding sinks after a late start-up release, so VREF latches at VDD and the detector stays off. The wake row would pass because VDD counts as settled.
     - serious
     - The tail and the folding sinks both mirror MTR, which is biased from node A, so the tail stays below the sum of the sinks in every state.
     - Bench latch starts with VREF at VDD and VG2 at VSS, at both temperature ends and codes 0 and 31, and is judged by the project's own row startup_from_rail. It recovers at every corner, also ss_cold at 1.08 V.
   * - DR-14
     - Start-up and wake rows pass a reference that never reaches its operating point: a signed error of -100 % meets a lone maximum, and the wake time is measured against the run's own settled value.
     - serious
     - The start-up deck prints the magnitude of its error against a second run at the operating point. The wake deck exits non-zero unless its final VREF lies within 1 % of the operating point. A post script checks the operating point of every deck against the trim table's VREF for that corner and code, within 5 %.
     - Benches startup, wake, latch, line, loop and current with benches/check_op.tcl. In a hand run on a copy of the netlists with the kick's gate tied to VSS, VREF stayed near 0 V for 40 us after the pd release at tt and the wake deck exited non-zero. The same copy still started from both supply ramps at tt and at ss_cold, because leakage pulls VG2 down while the supply rises, so the startup row alone does not show the kick at work.
