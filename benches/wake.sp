* wake from power-down, 2 pF load
.param trim_code=16 pd_high=0
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
vsup vdd 0 {vdd}
.include $ROOT/benches/trim_pins.spice
* pd released at 20 us with a 10 ns edge from a 1 k source
vpd pds 0 pwl(0 {pd_high} 20u {pd_high} 20.01u 0)
rpd pds pd 1k

xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 vref vref_top
cload vref 0 2p

.control
set num_threads=1
option method=gear

* WORKING OPERATING POINT
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
set vref_op_keep = $&vref_op

* WAKE
let supply = @vsup[dc]
alterparam pd_high = $&supply
let det_half = supply/2
set det_half_keep = $&det_half
reset
tran 5n 60u
meas tran vref_v avg v(vref) from=58u to=60u
let found = 0
if length(vref_v) > 0
  let found = 1
end
if found = 0
  echo "error: measure vref_v is missing"
  quit 1
end

* CHECKS
let vref_op = $vref_op_keep
let op_error = abs(vref_v - vref_op)/vref_op
if op_error > 0.01
  echo "error: settled VREF $&vref_v V is not within 1% of the operating point $&vref_op V"
  quit 1
end

* START-UP DETECTOR AT THE END
let det = v(xdut.xmacro.xstartup.det)
let det_end = det[length(det) - 1]
echo "det_v = $&det_end"

* RELEASE
* The core current is (VREF - A)/R1. The kick lets go where DET last falls
* through half the supply; the ratio compares the current there with the
* settled one.
let core_drop = v(vref) - v(xdut.xmacro.a)
meas tran t_release when v(xdut.xmacro.xstartup.det)=$det_half_keep fall=last
meas tran drop_release find core_drop when v(xdut.xmacro.xstartup.det)=$det_half_keep fall=last
meas tran drop_settled avg core_drop from=58u to=60u
let found = 0
if length(drop_release) > 0
  let found = 1
end
if found = 0
  echo "error: the start-up detector never released"
  quit 1
end
let release_ratio = drop_release/drop_settled
let t_release_us = (t_release - 20.01e-6)*1e6
echo "release_ratio = $&release_ratio"
echo "t_release_us = $&t_release_us"

* WAVEFORM FOR THE POST SCRIPT
write wake.raw v(vref)
.endc
.end
