# quadtrim_subvref

A trimmed voltage reference near 0.55 V for the receiver and laser-driver bias of an optical-link transceiver, on IHP SG13G2 with sg13_lv devices only. It runs from 1.08 to 1.32 V over -20 to 85 C, wakes from power-down within 10 us into a 2 pF load, and is trimmed once by the tester through five static pins.

The core is the subthreshold-MOS form of Kuijk's reference. M1 and M2 (four unit copies of M1) are stacks of fifteen 60 um by 0.17 um segments in weak inversion, R1 = R2 carry equal currents, and R3 in the source of M2 sets the PTAT current. R3 holds the 5-bit segmented trim. A two-stage Miller OTA with a folded-cascode first stage closes the loop, its Miller capacitor returning into the middle of a split-length output cascode so that the Miller loop is fast and the output stage's gate follows the supply. The OTA takes its bias from a resistor from the supply, so it is biased from the pd release on. A start-up circuit drives the core's own nodes toward their working point while the output stage is held off, then hands over to the loop on a timer, and power-down switches put every node that holds state at a rail. VREF is the core's own output: there is no scaling divider (see the design review, DR-1).

## Block diagram

```
 pd --> vref_pdsw (minimum power-down) --> pds --> vref_ctrl --> seg1 .. seg8c, pd_n
 trim[4:0] ---------------------------------------> vref_ctrl

                 vref_ota                              vref_core
             +--------------+   VG2                    VREF ---+-----------+
  A ---------| +            |----+----- MO ------------+        |           |
  B ---------| -  two-stage |    |                     |        R1          R2
             |  folded      |    CVG, RD + CD to vdd   |        |           |
             |  cascode     |-- MA -- CC -- RZ --------+        A -- CA     B
             +--------------+                    vref, 2 pF     |           |
                   | NTR                                        M1          M2 (4 units)
      vref_startup: RB bias, wake timer,                        |           |
        VG2 hold, drive into A and B                           vss          R3 + trim
      vref_pdsw: resets of VREF, A, B, VG2 and the OTA's bias nodes         |
                                                                           vss
```

| Block | Source | Contents | In the sign-off |
|---|---|---|---|
| vref_core | cells/vref_core.sch (xschem), layout/vref_core.tcl (Magic) | M1, M2, R1, R2, R3 with its trim switches, CA at node A | extracted layout |
| vref_ota | cells/vref_ota.sch (xschem), layout/vref_ota.tcl (Magic) | PMOS pair, folded cascode with split-length NMOS cascodes and a cascoded PMOS mirror, PMOS output stage MO, CC with RZ into the middle of the output cascode and CH on the other one's, CVG and the damping RD with CD from VG2 to VDD | extracted layout |
| vref_startup | cells/vref_startup.sch (xschem), layout/vref_startup.tcl (Magic) | bias resistor RB, wake timer, bias boost, VG2 hold, drive into A and B, leak into A | extracted layout |
| vref_pdsw | cells/vref_pdsw.sch (xschem), layout/vref_pdsw.tcl (Magic) | minimum power-down (pd stretcher), reset switches | extracted layout |
| vref_ctrl | rtl/vref_ctrl.sv, synthesised by Yosys to sg13g2 cells | trim decoder and power-down drive | synthesised netlist |
| vref_top | spice/vref_top.spice | the macro | |
| vref_model | model/vref_model.sv | real-number model of the macro | fitted at each corner by the model bench |

Every leaf schematic is its block's source and is edited in xschem, with each sizing note beside its device.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| pd | input | power-down, active high |
| trim[4:0] | input | static trim code, mid code 16 |
| vref | output | 2 pF load, held at vss in power-down |

## Results

Every figure in this table is from the models run `signoff run signoff/subvref.toml` of 2026-12-26 on the circuit of commit 6af8223, in which vref_core, vref_ota, vref_startup and vref_pdsw are simulated from their extracted layouts (capacitance only) and vref_ctrl from its synthesised netlist, with the wire loads between the blocks of the floorplan below. signoff's own table calls this run "on the schematic", since the logic is not a drawn block. Every analog figure in the table is therefore from the extracted blocks. The worst of the three corners (tt; ss_cold: ss, -20 C, 1.08 V, wcs passives; ff_hot: ff, 85 C, 1.32 V, bcs passives) is given with its corner, and the last column names the bench.

| Row | Limit | Result | Bench |
|---|---|---|---|
| Trimmed VREF at 27 C against the table's target, all corners | within 1 % | +0.19 % (tt) | trim |
| Trimmed VREF, 40 mismatch samples a corner | within 1 % | 0.46 % (ff_hot) | trim |
| Trim range margin, 40 samples a corner | at least 0 % | 3.00 % (ss_cold) | trim |
| Box TC after trim, -20 to 85 C | at most 150 ppm/C | 59.4 (ff_hot); 30.4 at tt | trim |
| Box TC after trim, 40 samples a corner | at most 150 ppm/C | 78.7 (ff_hot) | trim |
| Wake to 1 % of settled VREF from a long power-down, codes 0 and 31 | at most 10 us | 7.64 us (ss_cold), 5.40 us at ff_hot | wake |
| Start-up, 1 us and 1 ms ramps, -20 and 85 C | at most 1 % | 0.0028 % | startup |
| Line regulation, 1.08 to 1.32 V | at most 4 mV/V | 3.03 mV/V (ff_hot, code 31) | line |
| Net loop phase margin, least of the breaks at VREF and at the gate of MO and of every unity crossing, codes 0 and 31 | at least 50 deg | 62.9 deg (ff_hot, code 0, at VREF) | loop |
| Active supply current | at most 12 uA | 8.24 uA (tt, code 31) | current |
| Power-down current, codes 0 and 31 | at most 100 nA | 93.2 nA (ff_hot, code 31), 67.9 nA at code 0 | current |
| Own row: recovery from VREF at VDD and VG2 at VSS | at most 1 % | 0.0028 % | latch |
| Own row: net loop gain at 1 Hz, codes 0 and 31 | at least 60 dB | 62.5 dB (ff_hot) | loop |
| Own row: peak of the closed macro's output impedance over that of the 2 pF load, codes 0 and 31 | at most 1.5 | 1.17 (ss_cold, code 31) | loop |
| Own row: wake overshoot, codes 0 and 31 | at most 5 % | 0.010 % (ff_hot) | wake |
| Own rows: wake after an idle of 0.2, 2 and 20 us from operation | at most 10 us, 5 % | 7.60 us (ss_cold), 0.010 % (ff_hot) | wake_idle |
| Own rows: wake after a 200 ns pd glitch 1 or 3 us into a wake | at most 10 us, 5 % | 7.70 us (ss_cold), 0.010 % (ff_hot) | wake_glitch |
| Own rows: wake after a pd pulse of 10, 50 or 200 ns from operation | at most 10 us, 5 % | 7.75 us (ss_cold), 0.010 % (ff_hot) | wake_pulse |
| Own row: VREF excursion during 1 us supply ramps between 1.32 and 1.08 V | at most 5 % | 2.83 % (ff_hot, code 31) | supply_step |
| Own row: start-up drive off at the end of the ramp (supply less its gate) | at most 0.1 V | 4.5 mV | startup |
| Own row: sigma of the code-16 reading, 40 samples a corner | at most 4 mV | **4.83 mV (ss_cold), missed** | trim |
| Own row: inversion coefficient of M1 at code 31 | at most 0.1 | 0.094 (ss_cold) | inversion |
| Own rows: LU.b and wide-line spacing on the four GDS | kit rules | all met (LU.b 4.7 um core, 7.5 um OTA, 3.0 um start-up, 2.2 um switches, against 20 um) | kit_rules_core, kit_rules_ota, kit_rules_startup, kit_rules_pdsw |
| Stretch: TC at tt | at most 60 ppm/C | 30.4 ppm/C | trim |
| Stretch: wake | at most 3 us | 5.4 to 7.6 us, missed | wake |
| Real-number model against the transistors, -20 to 85 C, code 16 and the trimmed code | at most 2 mV | 0.70 mV (ff_hot), 0.40 at tt | model |
| Logic testbench around the model (607 checks) | no failure | 0 | logic |
| Reset test, RTL and Yosys netlist | no unknown output | 0 | logic |
| Worst slack of the routed logic, slow and fast Liberty, 5 % derate | at least 0 ns | 8.65 ns slow, 8.27 ns fast | flow |
| Routing violations of the logic | none | 0 | flow |

## Wake and power-down

Power-down comes from the pin pd through a stretcher in vref_pdsw, whose output PDS drives the logic and every switch. PDS rises with pd and cannot fall before a MIM node, kicked up by PDS, has bled away through a diode, so a pd pulse of any width gives at least the minimum power-down of the table below. With PDS high, every node that holds state goes to a rail: VREF, A, B, NSD, VBN and NZ to VSS, VG2, NTR, VBP and X to VDD, and the bias resistor RB loses its foot (MSS). A wake therefore starts from the same state after any idle, pulse or glitch.

The OTA's bias comes from RB (about 1.2 Mohm of rppd from NTR to the switch) through the PMOS diode MTD, so it has no zero-current state and is valid from the release on. After the release a copy of that bias charges the timer node TB, and the start-up steps end at rising levels of its ramp:
- While TB is below about 0.3 V, MBK roughly triples the bias, so the OTA's bias nodes charge from their rails, and MHV holds VG2 at VDD, so the output stage stays off.
- MIA and MIB drive copies of the bias into A and B (B gets 1.5 times A's current), so M1 and M2 reach their working gate voltage while VG2 is held and the loop later finds A and B near their final values.
- The switches of that drive take TB itself as their gate, so the drive fades out as TB approaches the supply and the loop follows it to the working point.

MLK, a 0.15 um by 40 um PMOS on NTR, leaks a few nA into node A at all times, so the zero-current state is no DC solution and every operating point finds the working point; without it one operating point at ff MOS, bcs passives, -20 C, 1.08 V settled at VREF = 0 V. It raises VREF by 0.4 to 1.1 mV, which the trim table takes as process.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Minimum power-down after a 10 ns pd pulse (pds_width_ns, wake_pulse bench, code 0, models run of 2026-12-26 on the circuit of commit 6af8223) | 109 ns | 206 ns | 76 ns |

## Power-down current by block

The bench pd_split (benches/pd_split.sp) gives each block its own supply source and averages each current from 100 to 120 us after pd rises, in one transient at ff_hot (ff MOS, bcs passives, 85 C, 1.32 V) and code 16, with all four analog blocks extracted (`signoff sim signoff/subvref.toml pd_split --corner ff_hot`, run on 2026-12-26 on the circuit of commit 6af8223). pd reaches the macro only through its pin and a 1 kohm source, so the stretcher's output PDS drives every block as it does in the macro. The core has no supply pin: it hangs from VREF, which the switches hold at VSS.

| Block | Power-down current at ff_hot, code 16 |
|---|---|
| vref_ctrl | 30.1 nA |
| vref_pdsw | 29.6 nA |
| vref_startup | 12.6 nA |
| vref_ota | 5.1 nA |
| total | 77.4 nA |

The logic's share is leakage of the synthesised sg13g2 cells, whose segment outputs are low in power-down (DR-21). It grows with the trim code, and the current bench gives 67.9 nA at code 0 and 93.2 nA at code 31. Of vref_pdsw's share, 14.6 nA is the gate current of the devices that PDS drives in every block, which the stretcher's output supplies: the same run with the pd source tied onto PDS gives 15.0 nA for vref_pdsw and leaves the other blocks unchanged. The other 15.0 nA is what vref_pdsw draws for itself with PDS held by that source.

## Layout

Every analog block is drawn by a short Magic script (layout/vref_core.tcl, vref_ota.tcl, vref_startup.tcl and vref_pdsw.tcl) that places the kit's own device generators and wires them in bands of devices with metal 2 tracks and metal 3 trunks. The scripts take their drawing primitives and band-track helpers from layout/draw.tcl. `make layout` writes the four GDS into build/gds, `make drc` and `make lvs` run DRC and LVS through each block's analog configuration (signoff/vref_core.toml, vref_ota.toml, vref_startup.toml and vref_pdsw.toml), and `make pex` extracts capacitance only. The sign-off simulates all four from their extracted netlists.

| Block | Size | Area | Own row of its configuration |
|---|---|---|---|
| vref_core | 119.1 x 114.8 um | 13667 um2 | core_vref_mid: VREF at code 16 against the trim table |
| vref_ota | 130.4 x 127.0 um | 16558 um2 | ota_dc_gain: open-loop gain at 1 Hz |
| vref_startup | 80.5 x 76.3 um | 6134 um2 | startup_drive_on and startup_drive_off: drive into A and B held at 0.276 V, while it acts and after it lets go |
| vref_pdsw | 37.4 x 43.9 um | 1640 um2 | pdsw_leak: leakage into VREF, A and B at the working point with pd low |

The areas are the figures of `signoff run signoff/BLOCK.toml` of 2026-12-26.

![vref_core layout](doc/vref_core_layout.png)

![vref_ota layout](doc/vref_ota_layout.png)

![vref_startup layout](doc/vref_startup_layout.png)

![vref_pdsw layout](doc/vref_pdsw_layout.png)

The pictures are written by `make layout-plots` (layout/plot_gds.py) from the GDS of `make layout`.

- vref_core: M1 and the four M2 stacks in common centroid with dummy stacks on both sides, one orientation and gate direction; R1, R2 and the fixed part of R3 as equal rppd units interdigitated in one array with dummies at both ends, the trim units beside it, CA beside node A.
- vref_ota: the input pair as an ABBA array of 25 um fingers with dummies, the folding sinks and the PMOS mirror interleaved, each split-length cascode as two gates on one diffusion beside its sink, RZ, CC and CVG beside the pair, and CH, CD and RD in a band of their own on the far side from the pair. The bias nodes NSD, VBN, VBP, X and NZ are pins for the reset switches of vref_pdsw. The gate of MO is the pin mo_gate, which vref_top ties to VG2, so that the loop bench can open the loop there.
- vref_startup: RB as one array of 45 rppd units in a guard ring with CTB beside it, the timer and boost logic above CTB with MBK beside the NTR trunk and MHV beside the VG2 trunk, and MIA and MIB as one array of 0.5 um fingers (B A B A B drain-sharing pairs, a dummy at each end) between their switches MSA and MSB, with MTB and MLK in the same well.
- vref_pdsw: the reset switches in one row, each beside the trunk of the node that it resets, which runs straight to its pin; MRA and MRB drawn alike side by side; the stretcher and CTM apart from them.
- layout/kit_rules.py measures LU.b and the wide-line spacing rules on each drawn GDS; its figures are own rows of the models run (tests in tests/kit_rules.test).
- The layout fault of signoff/vref_core.toml (tests/faults/core_ms1_wrong_segment.patch) wires the seg1 trim switch across the three lowest ladder units instead of one, and LVS of the analog configuration refuses it.

### Floorplan and wire loads

The wire loads between the blocks in spice/vref_top.spice are estimated from this floorplan of the four drawn blocks and the routed logic (vref_ctrl, 100 x 100 um with its power ring), in macro coordinates with the origin at the lower left:

| Block | Placed at | Orientation | Pins |
|---|---|---|---|
| vref_core | (0, 0) to (119, 115) | as drawn | A and B near (72, 51), VREF on the left edge, segment lines on the bottom edge |
| vref_ota | (0, 120) to (130, 247) | mirrored top to bottom | inputs at its lower right, near the core, bias and output pins on its right-hand trunks near its lower edge |
| vref_pdsw | (125, 70) to (162, 114) | mirrored, pins on the top edge | every pin on the top edge |
| vref_startup | (132, 120) to (213, 197) | turned 180 degrees | every pin near its lower left corner |
| vref_ctrl | (170, 0) to (270, 100) | as routed | |

The macro is 270 x 247 um. Each net's route is the Manhattan length between its pins, and 0.1 fF/um is taken for a 0.4 um wide route on Metal 3 or 4: Magic's extraction tables give about 0.07 fF/um of area and fringe capacitance to the substrate, and the rest stands for the neighbours in a bus.

| Nets | Route | Load |
|---|---|---|
| A, B (core, OTA inputs, start-up, switches) | 145 to 147 um | 15 fF each |
| VREF, core side (core, switch, pin) | 195 um | 20 fF |
| VREF, OTA side | 41 um | 4 fF |
| seg1 to seg8c (logic to core) | 130 um | 13 fF each |
| PDS, PD_N (logic, switches, start-up) | 107 um | 11 fF each |
| NTR, VG2 (OTA, start-up, switches) | 83 and 61 um | 8 and 6 fF |
| NSD, VBN, VBP, X, NZ (OTA to switches) | 58 to 85 um | 6 to 9 fF |
| PD (pin to switches) | 50 um | 5 fF |
| NTRS (start-up to MSS) | 10 um | 1 fF |

The band of CH, CD and RD lies on the far side of vref_ota from the core, and its pins lie within 3 um of where they were before that band was added, so the routes and loads above stand. MO's gate (mo_gate) is tied to VG2 beside the OTA's pins and carries no load of its own.

## Trim

The trim table, trim/trim_table.txt, is the tester's product file. `make trim-table` builds it from temperature sweeps of all 32 codes (tools/trim_table.tcl) and says so in its first line. It holds for each row the VREF at 27 C at code 16 (the reading), the target, and the VREF at 27 C of every code. CI rebuilds it and fails where it differs from the committed one.

One reading at 27 C cannot tell a resistor corner from a MOS corner, so the target is not looked up by corner. It is a line in the reading, fitted so that the worst gap to the rows' own targets is smallest over seven rows: tt, ss_cold and ff_hot, and tt with wcs and with bcs passives, ss MOS with bcs passives and ff MOS with wcs passives. A row's own target is the VREF at 27 C that puts the inflection of its curve at 30 C. The table's build (`make trim-table`, 2026-12-26) fitted target = 0.219893 V + 0.612425 x reading. Against the rows' own targets it leaves gaps from -0.84 % (ff MOS with wcs passives) to +0.85 % (ff_hot), -0.27 % at tt and -0.68 % at ss_cold, so a die trims to within about 0.85 % of its own inflection target plus half a code step (at most 0.29 %) at these rows. The crossings run checks the procedure at the other crossings.

`make trim VMEAS=<volts>` takes the reading at 27 C and code 16 and prints the 5-bit code: the code whose VREF at 27 C lies nearest the target, interpolated between the table's rows. A reading outside the table, or a target beyond codes 0 and 31, stops with a message that names the reading and the table's range. The tester reads at 27 C at the part's own supply; the table's rows were simulated at their corner's supply (1.08 V for ss, 1.2 V for tt, 1.32 V for ff), and with a line regulation of at most 3.06 mV/V in the models run, a reading at 1.2 V instead moves by at most 0.37 mV (0.07 %).

## Model

model/vref_model.sv is a real-number SystemVerilog model of the macro. It takes pd, the six segment lines of vref_ctrl and the temperature, and gives

VREF(T) = a + b T - c T ln T, with T in kelvin,

where each of a, b and c is taken at its share of the way from code 0 to code 31 in the conductance 1/R3, since R3 sets the PTAT current. R3 is rebuilt from the segment lines with the schematic's units (31.2 kohm fixed, 250 ohm a step). VREF is 0 V while pd is high, and after the release it settles exponentially with the time constant that puts it within 1 % at the fitted wake time.

The model bench (benches/model.tcl, a command bench of the models configuration) simulates the macro through the sign-off's own header and netlists at each corner: codes 0 and 31 over -20 to 85 C every 5 C, which it fits with measure::fit_abc, and one wake transient at code 16, whose wake time it takes with measure::settling_time. It then reads code 16 at 27 C, picks the code through the committed trim table as the tester would, runs the model in Icarus with the fitted parameters, and prints max_error_mv, the largest gap between model and transistors over temperature at code 16 and at the picked code, which the fit never saw. `make model-check` runs it at the three corners and writes the tt fit into model/vref_model_tt.svh, the defaults that the logic testbench reads.

## Control logic

vref_ctrl decodes trim[4:3] into the thermometer lines seg8a to seg8c, passes trim[2:0] to seg1, seg2 and seg4, holds every segment line low in power-down and drives pd_n. It has no clock.

- The logic bench (benches/logic.tcl) runs tb/vref_ctrl_tb.sv in Icarus around vref_ctrl and the model: every code with pd low and high, each segment line against the code, VREF rising with the code, 0 V in power-down and settled at the fitted wake time. It prints failures and the number of checks.
- The reset test (tb/vref_ctrl_reset_tb.sv) holds every trim input unknown with pd high, then steps through every code with pd low, and counts unknown outputs of the RTL and of the Yosys netlist with the kit's cell models.
- The flow bench (benches/flow.tcl, flow/) places and routes the Yosys netlist with the kit's stock OpenROAD flow against a 20 ns virtual clock with input and output delays on every pin, at the slow and fast Liberty with a 5 % derate. It prints the worst slack of each corner, the number of timed endpoints and the router's violations, and fails where a report is missing or an output is untimed.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| core_ms1_wrong_segment (signoff/vref_core.toml) | the seg1 switch drawn across three ladder units | LVS of vref_core |
| startup_drive_b_tied_off | the gate of MSB, the start-up drive's switch into node B, on vdd in the schematic and the layout | row wake_overshoot: 32 to 110 % at the three corners |
| ota_inputs_swapped | the OTA's inputs exchanged in vref_top, so the net feedback of the loop is positive | `make model-check`, whose trim procedure refuses a reading of 0.02 to 0.09 V |
| ctrl_thermometer_slip | seg8b decoded as coarse > 2 | row logic_bench: 9 failures |

With the inputs exchanged VREF leaves its working point, and every deck's operating-point check stops the run before it prints a figure. signoff counts such a stop as a crash, not a catch, so that fault is judged by an own test.

## Further mismatch samples

`make mc-more MC_JOBS=8` ran the trim bench on 40 further samples a corner (seeds 10001 to 10040, outside the sign-off's seeds 1 to 40) on 2026-12-26 on commit e282fcc's circuit, with vref_core and vref_ota extracted. All 120 samples simulated; two at tt took their operating point from the ramped transient fallback. The trimmed VREF landed within -0.28 to +0.74 % of the table's target, the TC after trim was at most 95.0 ppm/C (ff_hot), and the range margin at least 2.39 % (ff_hot), so these samples meet the rows that the fixed set judges. The sigma of the code-16 reading was 6.3, 6.8 and 6.1 mV at tt, ss_cold and ff_hot, above the fixed set's 5.25 to 5.98 mV and the 4 mV of the own row that stays open. The figures were in build/mc_more/figures.txt of that run. It was not repeated once vref_startup and vref_pdsw were drawn and the OTA's cascodes and compensation changed. The models run simulates its own 40 samples a corner on the present circuit.

## Crossings

`make crossings` (outside CI) runs the loop, wake, idle, glitch, pulse, supply-step, start-up, current and trim benches at eleven crossings of the ranges: ff at 85 C and 1.08 V with bcs passives, ss MOS with bcs passives and ff MOS with wcs passives each at -20 and 85 C and at 1.08 and 1.32 V, and tt with wcs and with bcs passives at 27 C and 1.2 V. doc/crossings.md holds every case with its figures and the run. In the run of 2026-12-26 on the circuit of commit 6af8223, with every analog block extracted, no case missed a row: the one-reading trim landed within -0.88 to +0.96 % of each crossing's own target with a TC after trim of at most 81.9 ppm/C, the loop gain was at least 61.9 dB and the phase margin, the least of both breaks, at least 59.4 degrees (ss MOS with bcs passives, -20 C, 1.32 V, code 0), the output impedance peaked at most 1.20 times that of the 2 pF load, every wake took at most 9.23 us (ff MOS with wcs passives, 85 C, 1.08 V, where RB gives the least bias against the largest core current) with at most 2.44 % overshoot, the supply ramps moved VREF by at most 2.90 %, and the power-down current was at most 93.3 nA.

## Release check

`signoff run signoff/subvref.toml --release` was run on commit 890df8c on 2026-12-26, with vref_core, vref_ota, vref_startup and vref_pdsw simulated from their extracted layouts. It ends in SIGNOFF OPEN (exit 0), which is not a sign-off: the lock and the three planted faults pass, and 56 of the 57 spec items pass. The one that fails is vref_mid_sigma (4.83 mV at ss_cold against at most 4 mV), the row in signoff/pending, which carries an out_of_reach list naming the records of its three attempts in doc/attempts/, so the release bars let it stand, printed as unmet. The commit after it (c15644a) changed only this paragraph, and its CI run on a clean clone with an empty HOME was green in 510 s on 8 cores: 198 tests passed, the rebuilt trim table matched the committed one, the models configuration ended in the same SIGNOFF OPEN with the three faults caught, and the four analog configurations each ended in SIGNOFF PASS.

## Running

signoff is a tool that this project needs. It judges the benches against the specification's limits, and only its last line SIGNOFF PASS means signed off. On a fresh machine with the EDA tools and the ihp-sg13g2 kit under PDK_ROOT:

```
make signoff     # netlists and layouts from source, then signoff run signoff/subvref.toml
make test        # the tests, ending in "N passed, N failed"
```

.ci/run installs what it uses, runs the tests, rebuilds the trim table and compares it with the committed one, runs the sign-off and prints signoff/pending. Every target builds the netlists and layouts that it reads.

Every deck takes its operating point by source stepping alone (`.option gminsteps=0`), because gmin stepping fails on this macro and takes minutes to do so. Where source stepping fails, ngspice takes the operating point from a transient in which the supplies ramp up over 20 us (`optran`), and a sweep deck of tcl/vrefsim.tcl that still fails is run once more with its temperature sweeps walked out from 25 C.

| Target | Does |
|---|---|
| make netlists | xschem netlists of the leaves and the synthesised vref_ctrl |
| make sim | every bench at tt |
| make mc | the trim bench with 40 mismatch samples at tt |
| make mc-more | outside CI: the trim bench on 40 further mismatch samples a corner (tt, ss_cold, ff_hot), seeds 10001 to 10040 (signoff's --seed draw MC_DRAW, default 1) outside the sign-off's seeds 1 to 40; figures and failures into build/mc_more/figures.txt, failing where a sample does not simulate |
| make trim-table, make trim-table-check | build the trim table, or build it and compare with the committed one |
| make trim VMEAS=v | the trim code for one reading |
| make layout, drc, lvs, pex | the GDS of vref_core, vref_ota, vref_startup and vref_pdsw, then DRC, LVS or extraction through their analog configurations |
| make layout-plots | the four layout pictures in doc/ |
| make crossings | the crossings run into doc/crossings.md |
| make drive-scaling | the wake benches at the three corners and the crossings with the start-up drive at half and one and a half times its width, vref_startup then simulated from its scaled schematic, into doc/drive_scaling.md |
| make model-check | the model bench at the three corners, and the tt fit into model/vref_model_tt.svh |
| make datasheet | doc/datasheet.md and its plots, from the last sign-off run (made first if missing) and hand runs at tt; installs gnuplot-nox where gnuplot is missing |

## Documents

- doc/design_review.rst: the reviews of the plan, of the first design, of the drawn design and of the revised wake plan, each finding with its fix and the test or run that covers it.
- doc/failures.md: each design failure met on the way, with its cause and fix.
- doc/crossings.md: the crossings run.
- doc/drive_scaling.md: the wake benches with the start-up drive scaled.
- doc/attempts/: one record for each of the three attempts at vref_mid_sigma, the row that stays missed, named by its out_of_reach list in signoff/subvref.toml.
- doc/datasheet.md: the datasheet, written by `make datasheet`.
- signoff/pending: every figure not met yet and every part not built yet, with its best figure and the attempts made.
