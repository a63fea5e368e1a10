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

* The operating point goes straight to source stepping, because gmin
* stepping fails on this macro and takes minutes before it gives up.
* Where source stepping fails, the optran line below takes the operating
* point from a transient in which the supplies ramp up over 20 us, as at
* power-up.
.option gminsteps=0

.control
set num_threads=1
optran 0 0 1 100n 100u 20u
* trtol of 1: with the default, one wake at ss MOS, bcs passives, -20 C
* stopped on a timestep too small at the pd edge.
option method=gear trtol=1

* WORKING OPERATING POINT
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
set vref_op_keep = $&vref_op

* WAKE
let supply = @vsup[dc]
alterparam pd_high = $&supply
reset
* reset drops the integration method set above.
option method=gear trtol=1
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

* START-UP DRIVE AT THE END
let drive = v(vdd) - v(xdut.xmacro.xstartup.tb)
let drive_end = drive[length(drive) - 1]
echo "drive_v = $&drive_end"

* WAVEFORM FOR THE POST SCRIPT
write wake.raw v(vref) v(pd) v(pds)

.endc
.end
