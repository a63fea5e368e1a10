* start-up from zero supply, 2 pF load
.param trim_code=16 ramp=1e-6
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
* The operating point takes the DC value, the transient the ramp from zero.
* A ramp source held at the supply fails source stepping in the operating point.
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
.include $ROOT/benches/trim_pins.spice
vpd pds 0 0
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
option method=gear
save v(vref) v(vdd) v(xdut.xmacro.xstartup.tb)

* RAMP FROM ZERO
let tstop = @vsup[pwl][2] + 60e-6
let tstep = tstop/4000
let tmeas = tstop - 2e-6
set tstop_keep = $&tstop
set tstep_keep = $&tstep
set tmeas_keep = $&tmeas
tran $tstep_keep $tstop_keep
meas tran vref_v avg v(vref) from=$tmeas_keep to=$tstop_keep
foreach name vref_v
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end
echo "vref_v = $&vref_v"
set vref_v_keep = $&vref_v
let drive = v(vdd) - v(xdut.xmacro.xstartup.tb)
let drive_end = drive[length(drive) - 1]
echo "drive_v = $&drive_end"

* WORKING OPERATING POINT
* The optran fallback ramps each source's time-zero value, which is zero for
* this supply, so the ramp is flattened to the supply's DC value first.
let supply = @vsup[dc]
let flat = vector(4)
let flat[1] = supply
let flat[2] = 1
let flat[3] = supply
alter @vsup[pwl] = flat
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"

* ERROR
let vref_v = $vref_v_keep
let error_pct = abs(vref_v - vref_op)/vref_op*100
echo "error_pct = $&error_pct"
.endc
.end
