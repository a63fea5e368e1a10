* power-down supply current by block, 2 pF load
.param trim_code=16

* SUPPLY AND PINS
* One source a block, all at the supply. The core has no supply pin.
vctrl vdd_ctrl 0 {vdd}
vota vdd_ota 0 {vdd}
vstartup vdd_startup 0 {vdd}
vpdsw vdd_pdsw 0 {vdd}
vsup vdd 0 {vdd}
.include $ROOT/benches/trim_pins.spice
* pd asserted at 40 us with a 10 ns edge from a 1 k source. The source has a
* node of its own, since the blocks sit at the top level here and pds is the
* stretcher's output.
vpd pd_source 0 pwl(0 0 40u 0 40.01u {vdd})
rpd pd_source pd 1k

* BLOCKS
* Joined as in vref_open, with the supplies apart.
xctrl pds trim0 trim1 trim2 trim3 trim4 seg1 seg2 seg4 seg8a seg8b seg8c pd_n vdd_ctrl 0 vref_ctrl
xcore vref a b 0 seg1 seg2 seg4 seg8a seg8b seg8c vref_core
xota vdd_ota 0 a b vref vg2 ntr nsd vbn vbp x nz vg2 vref_ota
xstartup vdd_startup 0 a b vg2 ntr ntrs pds pd_n vref_startup
xpdsw vdd_pdsw 0 pd pds pd_n vg2 vref a b ntr ntrs nsd vbn vbp x nz vref_pdsw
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
save v(vref) i(vctrl) i(vota) i(vstartup) i(vpdsw)

* The averages start 100 us after the edge, as in the current bench.
* Steps of up to 0.2 us, as in the current bench.
tran 10n 160u 0 0.2u
meas tran vref_op_v find v(vref) at=0
meas tran ctrl avg i(vctrl) from=140u to=160u
meas tran ota avg i(vota) from=140u to=160u
meas tran startup avg i(vstartup) from=140u to=160u
meas tran pdsw avg i(vpdsw) from=140u to=160u

* CHECKS
foreach name vref_op_v ctrl ota startup pdsw
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end
let ipd_ctrl_na = -ctrl*1e9
let ipd_ota_na = -ota*1e9
let ipd_startup_na = -startup*1e9
let ipd_pdsw_na = -pdsw*1e9
echo "ipd_ctrl_na = $&ipd_ctrl_na"
echo "ipd_ota_na = $&ipd_ota_na"
echo "ipd_startup_na = $&ipd_startup_na"
echo "ipd_pdsw_na = $&ipd_pdsw_na"
.endc
.end
