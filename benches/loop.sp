* net loop gain at VREF by Tian's double injection, 2 pF load
.param trim_code=16 sw=0
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
vsup vdd 0 {vdd}
.include $ROOT/benches/trim_pins.spice
vpd pds 0 0
rpd pds pd 1k

* PROBE
* The loop is opened between the output stage and Miller network (vref_drive)
* and the core with the pin and its load (vref). sw = 0 injects voltage,
* sw = 1 current.
xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 vref vref_drive vref_open
vprobe vref vref_drive dc 0 ac {1-sw}
iprobe 0 vref dc 0 ac {sw}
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
option itl1=1000

* OPERATING POINT
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"

* FIRST-STAGE HEADROOM
* Drain-source voltages at the operating point, in mV: the input pair (tail
* to the higher folding node), the folding sinks, the NMOS cascodes, and the
* PMOS mirror and its cascodes on the output side.
let pair_vsd_mv = (v(xdut.xota.tail) - max(v(xdut.xota.fa), v(xdut.xota.fb)))*1000
let sink_vds_mv = min(v(xdut.xota.fa), v(xdut.xota.fb))*1000
let ncasc_vds_mv = (v(xdut.vg2) - v(xdut.xota.fa))*1000
let pmirror_vsd_mv = (v(vdd) - v(xdut.xota.ya))*1000
let pcasc_vsd_mv = (v(xdut.xota.ya) - v(xdut.vg2))*1000
echo "pair_vsd_mv = $&pair_vsd_mv"
echo "sink_vds_mv = $&sink_vds_mv"
echo "ncasc_vds_mv = $&ncasc_vds_mv"
echo "pmirror_vsd_mv = $&pmirror_vsd_mv"
echo "pcasc_vsd_mv = $&pcasc_vsd_mv"

* VOLTAGE AND CURRENT INJECTION
ac dec 40 1 10g
let tv = -v(vref_drive)/v(vref)
alterparam sw=1
reset
ac dec 40 1 10g
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi

* MARGINS
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1
meas ac f180 when loop_deg=-180 cross=1
meas ac gain180 find loop_db when loop_deg=-180 cross=1
meas ac dc_gain_db find loop_db at=1

* CHECKS
foreach name ugf_hz phase_ugf f180 gain180 dc_gain_db
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end
let pm_deg = 180 + phase_ugf
let gm_db = -gain180
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
.endc
.end
