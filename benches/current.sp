* supply current, active and in power-down, 2 pF load
.param trim_code=16
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
vsup vdd 0 {vdd}
.include $ROOT/benches/trim_pins.spice
* pd asserted at 40 us with a 10 ns edge from a 1 k source
vpd pds 0 pwl(0 0 40u 0 40.01u {vdd})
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
* trtol of 1, as in the wake decks: with the default, tt MOS with bcs passives,
* code 31 stopped on a timestep too small at the pd edge.
option method=gear trtol=1
save v(vref) i(vsup)

* The power-down average starts 100 us after the edge, once VG2, VREF and the
* core nodes have discharged.
* Steps of up to 0.2 us: with ngspice's default, one print step, the run on
* the extracted core and OTA took 20 to 30 minutes for the same averages, and
* with 1 us it stopped on a timestep too small at the pd edge at tt with wcs
* passives, code 31.
tran 10n 160u 0 0.2u
meas tran vref_op_v find v(vref) at=0
meas tran supply_active avg i(vsup) from=30u to=40u
meas tran supply_pd avg i(vsup) from=140u to=160u
meas tran vref_pd find v(vref) at=160u

* CHECKS
foreach name vref_op_v supply_active supply_pd vref_pd
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end
let idd_ua = -supply_active*1e6
let ipd_na = -supply_pd*1e9
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"
.endc
.end
