* core operating point at the mid code, extracted core with the other blocks as schematics
.param trim_code=16
.include $ROOT/build/netlist/vref_ota.spice
.include $ROOT/build/netlist/vref_startup.spice
.include $ROOT/build/netlist/vref_pdsw.spice
.include $ROOT/build/netlist/vref_ctrl.spice
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
vsup vdd 0 {vdd}
.include $ROOT/benches/trim_pins.spice
* pd held low through 1 k
rpd pd 0 1k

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
op
let vref_op = v(vref)
let ab_offset_mv = (v(xdut.xmacro.a) - v(xdut.xmacro.b)) * 1000
echo "vref_op_v = $&vref_op"
echo "ab_offset_mv = $&ab_offset_mv"
.endc
.end
