* wake from power-down with a pd glitch after the release, 2 pF load
.param trim_code=16 glitch_at=1e-6 pd_high=0
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
vsup vdd 0 {vdd}
.include $ROOT/benches/trim_pins.spice
* The operating point is taken with pd_high at 0, so pd is low whether it
* comes from source stepping or from a transient. The transient then starts
* from pd high, releases it at 1 us, and asserts it again for 200 ns at
* glitch_at after the release, all with 10 ns edges from a 1 k source.
vpd pds 0 pwl(0 {pd_high} 1u {pd_high} 1.01u 0 {1.01u+glitch_at} 0 {1.02u+glitch_at} {vdd}
+ {1.21u+glitch_at} {vdd} {1.22u+glitch_at} 0)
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
save v(vref) v(pd) v(pds)

* WORKING OPERATING POINT
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
set vref_op_keep = $&vref_op

* WAKE WITH A GLITCH
* The transient starts from the DC point with pd high, a long power-down, and
* runs 40 us past the last release, as the wake bench does.
let supply = @vsup[dc]
alterparam pd_high = $&supply
reset
* reset drops the integration method set above.
option method=gear trtol=1
let release = @vpd[pwl][12]
let tstop = release + 40e-6
let tsettle = tstop - 2e-6
set tstop_keep = $&tstop
set tsettle_keep = $&tsettle
* Steps of up to 20 ns, as in the wake bench
tran 5n $tstop_keep 0 20n
unlet vref_v
meas tran vref_v avg v(vref) from=$tsettle_keep to=$tstop_keep

* CHECKS
let found = 0
if length(vref_v) > 0
  let found = 1
end
if found = 0
  echo "error: measure vref_v is missing"
  quit 1
end
let vref_op = $vref_op_keep
let op_error = abs(vref_v - vref_op)/vref_op
if op_error > 0.01
  echo "error: settled VREF $&vref_v V is not within 1% of the operating point $&vref_op V"
  quit 1
end

* WAVEFORM FOR THE POST SCRIPT
write wake.raw v(vref) v(pd) v(pds)
.endc
.end
