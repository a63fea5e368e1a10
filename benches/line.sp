* line regulation over a slow supply ramp, 2 pF load
.param trim_code=16
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
* Starts at the corner's supply, then 1.08 V, then 0.24 V/ms up to 1.32 V.
vsup vdd 0 pwl(0 {vdd} 20u {vdd} 40u 1.08 100u 1.08 1.1m 1.32 1.16m 1.32)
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
save v(vref) v(vdd)

tran 250n 1.16m
meas tran vref_op_v find v(vref) at=0
meas tran vref_low avg v(vref) from=90u to=100u
meas tran vdd_low avg v(vdd) from=90u to=100u
meas tran vref_high avg v(vref) from=1.15m to=1.16m
meas tran vdd_high avg v(vdd) from=1.15m to=1.16m

* CHECKS
foreach name vref_op_v vref_low vdd_low vref_high vdd_high
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end
let line_mv_per_v = abs(vref_high - vref_low)/(vdd_high - vdd_low)*1000
echo "line_mv_per_v = $&line_mv_per_v"
.endc
.end
