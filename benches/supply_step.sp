* VREF through fast supply ramps between the ends of the range, 2 pF load
.param trim_code=16
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
* From the working point at 1.32 V, down to 1.08 V in 1 us at 1 us, back up
* in 1 us at 17 us, and held to 33 us.
vsup vdd 0 pwl(0 1.32 1u 1.32 2u 1.08 17u 1.08 18u 1.32 33u 1.32)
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
* trtol of 1: with the default, one wake at ss MOS, bcs passives, -20 C
* stopped on a timestep too small at the pd edge.
option method=gear trtol=1
save v(vref)

* Steps of up to 20 ns, so that each 1 us ramp takes at least 50 steps
tran 5n 33u 0 20n
unlet vref_op_v vref_max vref_min
meas tran vref_op_v find v(vref) at=0
meas tran vref_max max v(vref)
meas tran vref_min min v(vref)

* CHECKS
foreach name vref_op_v vref_max vref_min
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end

* EXCURSION
let rise = vref_max - vref_op_v
let droop = vref_op_v - vref_min
let excursion = rise
if droop > rise
  let excursion = droop
end
let rise_pct = rise/vref_op_v*100
let droop_pct = droop/vref_op_v*100
let excursion_pct = excursion/vref_op_v*100
echo "rise_pct = $&rise_pct"
echo "droop_pct = $&droop_pct"
echo "excursion_pct = $&excursion_pct"
.endc
.end
