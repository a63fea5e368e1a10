* wake after a short pd pulse during operation, 2 pF load
.param trim_code=16 pulse=50e-9
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
vsup vdd 0 {vdd}
.include $ROOT/benches/trim_pins.spice
* pd asserted at 1 us for the pulse, 10 ns edges from a 1 k source. The pulse
* runs from the start of one edge to the start of the other, so a 10 ns pulse
* is a triangle that just reaches the supply.
vpd pds 0 pwl(0 0 1u 0 1.01u {vdd} {1u+pulse} {vdd} {1.01u+pulse} 0)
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
save v(vref) v(pd) v(pds) v(xdut.xmacro.pds)
let half_supply = @vsup[dc]/2
set half_keep = $&half_supply

* PULSE AND WAKE
* The transient starts from the working point, pd low, and runs 40 us past
* the release, as the wake bench does.
let release = @vpd[pwl][8]
let tstop = release + 40e-6
let tsettle = tstop - 2e-6
set tstop_keep = $&tstop
set tsettle_keep = $&tsettle
* Steps of up to 20 ns, as in the wake bench
tran 5n $tstop_keep 0 20n
unlet vref_op_v vref_v pds_rise pds_fall
meas tran vref_op_v find v(vref) at=0
meas tran vref_v avg v(vref) from=$tsettle_keep to=$tstop_keep
* The stretched power-down inside the macro, which every reset sees.
meas tran pds_rise when v(xdut.xmacro.pds)=$half_keep rise=1
meas tran pds_fall when v(xdut.xmacro.pds)=$half_keep fall=1

* CHECKS
foreach name vref_op_v vref_v pds_rise pds_fall
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end
let op_error = abs(vref_v - vref_op_v)/vref_op_v
if op_error > 0.01
  echo "error: settled VREF $&vref_v V is not within 1% of the operating point $&vref_op_v V"
  quit 1
end

let pds_width_ns = (pds_fall - pds_rise)*1e9
echo "pds_width_ns = $&pds_width_ns"

* WAVEFORM FOR THE POST SCRIPT
write wake.raw v(vref) v(pd) v(pds)
.endc
.end
