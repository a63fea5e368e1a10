* open-loop gain of the extracted OTA from inp - inn to vg2, biased by the macro at the mid code
.param trim_code=16
.include $ROOT/build/netlist/vref_core.spice
.include $ROOT/build/netlist/vref_startup.spice
.include $ROOT/build/netlist/vref_pdsw.spice
.include $ROOT/build/netlist/vref_ctrl.spice

* SUPPLY AND PINS
vsup vdd 0 {vdd}
.include $ROOT/benches/trim_pins.spice
rpd pd 0 1k

* MACRO WITH THE OTA INPUTS OPENED
* The blocks are joined as in vref_open, except that inp and inn follow A and
* B only through 1 M, so the operating point is the closed loop's, while above
* the 0.16 uHz corner they follow the drive through 1 F. With 1 G the
* operating point fails at ss_cold.
xctrl pds trim0 trim1 trim2 trim3 trim4 seg1 seg2 seg4 seg8a seg8b seg8c pd_n vdd 0 vref_ctrl
xcore vref a b 0 seg1 seg2 seg4 seg8a seg8b seg8c vref_core
xota vdd 0 inp inn vref vg2 ntr nsd vbn vbp x nz vg2 vref_ota
xstartup vdd 0 a b vg2 ntr ntrs pds pd_n vref_startup
xpdsw vdd 0 pd pds pd_n vg2 vref a b ntr ntrs nsd vbn vbp x nz vref_pdsw
cload vref 0 2p

rinp a inp 1meg
rinn b inn 1meg
cinp inp drivep 1
cinn inn driven 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180

* The operating point goes straight to source stepping, because gmin
* stepping fails on this macro and takes minutes before it gives up.
.option gminsteps=0

.control
set num_threads=1
option method=gear

* OPERATING POINT
op
let input_error = abs(v(inp) - v(a)) + abs(v(inn) - v(b))
let vref_op = v(vref)
let ab_offset_mv = (v(a) - v(b)) * 1000
echo "vref_op_v = $&vref_op"
echo "ab_offset_mv = $&ab_offset_mv"

* A failed operating point falls back to a transient one, in which the 1 F
* capacitors hold the inputs away from A and B. Stop there. The gate leakage
* of the pair drops about 15 uV across each 1 M.
if input_error > 1e-3
  echo "error: the inputs are not at A and B after the operating point"
  quit 1
end

* GAIN
ac dec 20 1m 100meg
let gain = v(vg2) / (v(inp) - v(inn))
let gain_mag_db = db(gain)
meas ac gain_db find gain_mag_db at=1
let pole_level = gain_db - 3
meas ac pole_hz when gain_mag_db=pole_level fall=1

* CHECKS
foreach name gain_db pole_hz
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end
.endc
.end
