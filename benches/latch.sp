* start from VREF at VDD and VG2 at VSS, 2 pF load
.param trim_code=16
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
vsup vdd 0 {vdd}
.include $ROOT/benches/trim_pins.spice
vpd pds 0 0
rpd pds pd 1k

xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 vref vref_top
cload vref 0 2p

* The output stage fully on and VREF at the rail, the state that a late
* start-up release leaves. The transient holds these nodes for its initial
* solution only.
.ic v(vref)={vdd} v(xdut.vg2)=0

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
save v(vref) v(xdut.vg2) v(vdd) v(xdut.xmacro.xstartup.tb)

* RELEASE FROM THE RAIL
* Steps of up to 200 ns: the deck reads only the settled VREF and the drive.
tran 10n 60u 0 200n
meas tran vref_v avg v(vref) from=58u to=60u
meas tran vref_start find v(vref) at=0
meas tran vg2_start find v(xdut.vg2) at=0
foreach name vref_v vref_start vg2_start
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
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"

* ERROR
let vref_v = $vref_v_keep
let error_pct = abs(vref_v - vref_op)/vref_op*100
echo "error_pct = $&error_pct"
.endc
.end
