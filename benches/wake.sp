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

* M1 CURRENT PROBE
* A copy of the M1 stack on its own source gives the DC current of M1 at a
* node-A voltage taken from the transient. A copy that followed node A in the
* transient carried its own gate charging current as well, and the ratio at
* ss_cold moved from 0.21 to 0.31 with the largest step.
.include $ROOT/benches/core_stack.spice
vprobe probe 0 0
xprobe probe probe 0 core_stack

* The operating point goes straight to source stepping, because gmin
* stepping fails on this macro and takes minutes before it gives up.
.option gminsteps=0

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
* Steps of up to 20 ns, against 5 ns by ngspice's default: the wake takes
* microseconds, and the run on the extracted core and OTA took 10 minutes.
tran 5n 60u 0 20n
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
* The kick lets go where DET last falls through half the supply. The ratio
* compares the M1 current at node A's voltage there with the settled one.
meas tran t_release when v(xdut.xmacro.xstartup.det)=$det_half_keep fall=last
meas tran va_release find v(xdut.xmacro.a) when v(xdut.xmacro.xstartup.det)=$det_half_keep fall=last
meas tran va_settled avg v(xdut.xmacro.a) from=58u to=60u
let found = 0
if length(va_release) > 0
  let found = 1
end
if found = 0
  echo "error: the start-up detector never released"
  quit 1
end
let t_release_us = (t_release - 20.01e-6)*1e6
echo "t_release_us = $&t_release_us"
echo "va_release_v = $&va_release"
set va_release_keep = $&va_release
set va_settled_keep = $&va_settled

* WAVEFORM FOR THE POST SCRIPT
write wake.raw v(vref)

* M1 CURRENT AT THOSE VOLTAGES
* Each operating point is the power-down state, since pd starts high.
alter vprobe dc = $va_release_keep
op
let current_release = -i(vprobe)
set current_release_keep = $&current_release
alter vprobe dc = $va_settled_keep
op
let current_settled = -i(vprobe)
let current_release = $current_release_keep
let release_ratio = current_release/current_settled
let m1_settled_ua = current_settled*1e6
echo "release_ratio = $&release_ratio"
echo "m1_settled_ua = $&m1_settled_ua"
.endc
.end
