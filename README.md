# quadtrim_subvref

A 0.55 V trimmed voltage reference macro for the receiver and laser-driver bias of an optical-link transceiver, on IHP SG13G2 with sg13_lv devices only. It runs from 1.08 to 1.32 V over -20 to 85 C, wakes from power-down within 10 us into a 2 pF load, and is trimmed once by the tester through five static pins.

The core is the subthreshold-MOS form of Kuijk's reference. M1 and M2 (four unit copies of M1) run in weak inversion, R1 = R2 carry equal currents, and R3 in the source of M2 sets the PTAT current. R3 holds the 5-bit segmented trim. A two-stage Miller OTA with a folded-cascode first stage closes the loop, a start-up circuit kicks the macro out of its zero-current state, and power-down switches hold VREF at VSS.

## Block diagram

```
 pd, trim[4:0] --> vref_ctrl --> seg1 .. seg8c (trim switches), pd_buf, pd_n

                 vref_ota                                vref_core
             +--------------+   VG2                      VREF --+
  A ---------| +            |----+----- MO --+-------------------+---> vref, 2 pF
  B ---------| -  two-stage |    |           |                   RT
             |  Miller OTA  |    |         CC, RZ                +----- T
             +--------------+    |                          +----+----+----+
                                 |                          R1   RB   R2
      vref_startup: kick on VG2 -+                          |    |    |
      vref_pdsw: VG2 to vdd, VREF to vss                    A   vss   B
                                                            M1        M2 (4 units)
                                                            |         |
                                                           vss        R3 + trim
                                                                      |
                                                                     vss
```

| Block | Source | Contents |
|---|---|---|
| vref_core | cells/vref_core.sch (xschem) | scaling divider RT, RB, the core M1, M2, R1, R2, R3 with its trim switches, CA at node A |
| vref_ota | cells/vref_ota.sch (xschem) | PMOS pair, folded cascode with cascoded PMOS mirror, PMOS output stage, Miller CC with RZ, bias from node A |
| vref_startup | cells/vref_startup.sch (xschem) | core-current detector and kick device |
| vref_pdsw | cells/vref_pdsw.sch (xschem) | power-down switches |
| vref_ctrl | rtl/vref_ctrl.sv, synthesised by Yosys to sg13g2 cells | trim decoder and power-down drive |
| vref_top | spice/vref_top.spice | the macro |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| pd | input | power-down, active high |
| trim[4:0] | input | static trim code, mid code 16 |
| vref | output | 0.55 V nominal, 2 pF load, held at vss in power-down |

## Results

Every figure below is from the schematic netlists (junction areas and estimated wire loads, no layout), printed by `signoff run signoff/subvref.toml` through the bench named in the last column. The worst of the three corners (tt, ss_cold, ff_hot) is given unless a row names its corner.

| Row | Limit | Result | Bench |
|---|---|---|---|
| Trimmed VREF error at 27 C, tt | within 1 % | 0.018 % | trim |
| Trimmed VREF error at 27 C, all corners | within 1 % | 0.20 % (ss_cold) | trim |
| Trimmed VREF error, 40 mismatch samples a corner | within 1 % | 0.26 % (ff_hot) | trim |
| Trim range margin, 40 samples a corner | at least 0 % | 2.5 % (ff_hot) | trim |
| Box TC after trim | at most 150 ppm/C | 27 (tt), 19 (ss_cold), **204 (ff_hot), missed** | trim |
| Box TC after trim, 40 samples a corner | at most 150 ppm/C | 136 (tt), 68 (ss_cold), **369 (ff_hot), missed** | trim |
| Wake to 1 % of settled VREF, codes 0 and 31 | at most 10 us | 5.2 us (ss_cold) | wake |
| Start-up, 1 us and 1 ms ramps, -20 and 85 C | at most 1 % | below 1e-4 % | startup |
| Recovery from VREF at VDD and VG2 at VSS | at most 1 % | below 1e-4 % | latch |
| Line regulation, 1.08 to 1.32 V | at most 4 mV/V | 0.87 (tt), **21.5 (ff_hot), missed** | line |
| Net loop phase margin | at least 50 deg | 76.7 deg (tt) | loop |
| Active supply current, tt | at most 12 uA | 10.9 uA | current |
| Power-down current, ff_hot | at most 100 nA | 94.5 nA | current |
| Stretch: TC at tt | at most 60 ppm/C | 27 ppm/C | trim |
| Stretch: wake | at most 3 us | 3.1 to 5.2 us, missed | wake |

The sign-off verdict is SIGNOFF OPEN. The rows that are missed, and every part not built yet (the real-number model, the logic bench and flow, the layout, the planted faults), stand in signoff/pending with their reasons. CI prints that list.

## Scaling of the core (DR-1)

The voltage at which the core's inflection sits near 30 C is set by the process, not by R1/R3. At tt the trim bench prints the core's own output (the tap T that the core hangs from) at the trimmed code as core_v = 0.293 V, with the inflection at 32 C. That is far outside 0.55 V +-3 %, so VREF is scaled up by a divider inside the loop. The OTA drives RT (72 k) from VREF to T and RB (100 k) from T to VSS, both from the same rppd unit as R1 to R3, and VREF = 1.72 V(T) plus the core current in RT. The trim target is the scaled voltage, 0.564 V at tt, 0.612 V at ss_cold and 0.508 V at ff_hot (trim/trim_table.txt). RB carries core_v / RB, about 2.9 uA at tt. The divider also multiplies the offset gain by its ratio, from the plan's 7.9 to about 13.

## Trim

The trim table, trim/trim_table.txt, is the tester's product file. It holds for each corner the VREF at 27 C at code 16, the target and the VREF at 27 C of every code. `make trim-table` builds it from temperature sweeps of all 32 codes at tt, ss_cold and ff_hot (tools/trim_table.tcl), checks that each code curve is monotonic, and rounds to 10 uV so that a rerun gives the same file. CI rebuilds it and fails where it differs from the committed one.

`make trim VMEAS=<volts>` takes one reading at 27 C at code 16 and prints the 5-bit code. A reading outside the table, or a target beyond codes 0 and 31, stops with a message that names the reading and the table's range.

## Running

signoff is a tool that this project needs. It judges the benches against the specification's limits, and only its last line SIGNOFF PASS means signed off. On a fresh machine with the EDA tools and the ihp-sg13g2 kit under PDK_ROOT:

```
make signoff     # netlists from source, then signoff run signoff/subvref.toml
make test        # the Tcl tests, ending in "N passed, N failed"
```

.ci/run does both, rebuilds the trim table and prints signoff/pending.

| Target | Does |
|---|---|
| make netlists | xschem netlists of the leaves and the synthesised vref_ctrl |
| make sim | every bench at tt |
| make mc | the trim bench with 40 mismatch samples at tt |
| make trim-table, make trim-table-check | build the trim table, or build it and compare with the committed one |
| make trim VMEAS=v | the trim code for one reading |
| make layout drc lvs pex model-check datasheet | not built yet, each exits non-zero |
