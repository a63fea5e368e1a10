* supply rejection of VREF over frequency, 2 pF load
.param trim_code=16
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
* The trim straps follow vdd, so they carry the supply ripple as a strapped
* die would.
vsup vdd 0 dc {vdd} ac 1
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

* OPERATING POINT
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"

* REJECTION
ac dec 20 1 100meg
let psrr_db = -db(v(vref))
meas ac psrr_1hz_db find psrr_db at=1
meas ac psrr_1khz_db find psrr_db at=1k
meas ac psrr_100khz_db find psrr_db at=100k
meas ac psrr_1mhz_db find psrr_db at=1meg
meas ac psrr_min_db min psrr_db

* CHECKS
foreach name psrr_1hz_db psrr_1khz_db psrr_100khz_db psrr_1mhz_db psrr_min_db
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end
echo "psrr_1hz_db = $&psrr_1hz_db"
echo "psrr_1khz_db = $&psrr_1khz_db"
echo "psrr_100khz_db = $&psrr_100khz_db"
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_min_db = $&psrr_min_db"

* FREQUENCY OF THE LEAST REJECTION
let f = real(frequency)
let least = psrr_db[0]
let psrr_min_hz = f[0]
let k = 1
while k < length(f)
  if psrr_db[k] < least
    let least = psrr_db[k]
    let psrr_min_hz = f[k]
  end
  let k = k + 1
end
echo "psrr_min_hz = $&psrr_min_hz"

* CURVE FOR THE DATASHEET
* The AC plot has a complex frequency scale, so the curve is copied into a
* plot of its own to be written as real data.
set acplot = $curplot
setplot new
let frequency_hz = real({$acplot}.frequency)
let psrr_db = {$acplot}.psrr_db
setscale frequency_hz
write psrr.raw psrr_db
.endc
.end
