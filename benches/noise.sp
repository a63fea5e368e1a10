* output noise of VREF, 2 pF load, and the noise of the kit's rppd and sg13_lv_nmos alone
.param trim_code=16
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
vsup vdd 0 dc {vdd} ac 1
.include $ROOT/benches/trim_pins.spice
vpd pds 0 0
rpd pds pd 1k

xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 vref vref_top
cload vref 0 2p

* DEVICE CHECKS
* One R1 unit, one sg13_lv_nmos fully on and an ideal resistor, each alone
* and fed 1 uA. The ideal resistor gives 4kTR at the deck's temperature, so
* each device's thermal noise is compared with its own resistance from the
* operating point.
icheck_r 0 rcheck dc 1u
xrcheck rcheck 0 0 rppd w=1e-6 l=24e-6 m=1 b=0
icheck_m 0 mcheck dc 1u
vcheck_g gcheck 0 {vdd}
xmcheck mcheck gcheck 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
icheck_i 0 icheck dc 1u
rcheck_ideal icheck 0 10k

* The operating point goes straight to source stepping, because gmin
* stepping fails on this macro and takes minutes before it gives up.
* Where source stepping fails, the optran line below takes the operating
* point from a transient in which the supplies ramp up over 20 us, as at
* power-up.
* KLU gives wrong noise, so the solver is set to Sparse.
.option gminsteps=0 sparse

.control
set num_threads=1
optran 0 0 1 100n 100u 20u

* OPERATING POINT
op
let vref_op = v(vref)
let rppd_ohm = v(rcheck)/1u
let nmos_on_ohm = v(mcheck)/1u
let ideal_ohm = v(icheck)/1u
echo "vref_op_v = $&vref_op"
echo "rppd_ohm = $&rppd_ohm"
echo "nmos_on_ohm = $&nmos_on_ohm"
set rppd_ohm_keep = $&rppd_ohm
set nmos_on_ohm_keep = $&nmos_on_ohm
set ideal_ohm_keep = $&ideal_ohm

* DENSITY
* ptspersum 1 keeps each device's share in the plot. 20 points a decade from
* 0.1 Hz put 1 kHz at index 80.
noise v(vref) vsup dec 20 0.1 10meg 1
set densityplot = $curplot
setplot previous
let index_1khz = 80
let frequency_1khz = frequency[index_1khz]
if abs(frequency_1khz/1k - 1) > 1e-6
  echo "error: point $&index_1khz of the density sweep is not 1 kHz"
  quit 1
end
let density_1khz = onoise_spectrum[index_1khz]
let r3_unit = "onoise_n.xdut.xmacro.xcore.xr3f[5].nr1"
let r3_unit_1khz = r3_unit[index_1khz]
let noise_1khz_nv = density_1khz*1e9
let r3_unit_1khz_nv = r3_unit_1khz*1e9
echo "noise_1khz_nv = $&noise_1khz_nv"
echo "r3_unit_1khz_nv = $&r3_unit_1khz_nv"
write noise.raw onoise_spectrum r3_unit

* INTEGRATED
noise v(vref) vsup dec 20 0.1 10
let noise_01_10hz_uv = onoise_total*1e6
echo "noise_01_10hz_uv = $&noise_01_10hz_uv"
noise v(vref) vsup dec 20 10 1meg
let noise_10hz_1mhz_uv = onoise_total*1e6
echo "noise_10hz_1mhz_uv = $&noise_10hz_1mhz_uv"

* DEVICES ALONE
* At 100 kHz, above the flicker corners of both devices. A run of one point
* gives no integrated plot, so its density plot stays current.
noise v(icheck) vsup lin 1 100k 100k
set ideal_keep = $&onoise_spectrum
noise v(rcheck) vsup lin 1 100k 100k
set rppd_keep = $&onoise_spectrum
noise v(mcheck) vsup lin 1 100k 100k
set nmos_keep = $&onoise_spectrum
let rppd_noise_ratio = $rppd_keep/$ideal_keep*sqrt($ideal_ohm_keep/$rppd_ohm_keep)
let nmos_noise_ratio = $nmos_keep/$ideal_keep*sqrt($ideal_ohm_keep/$nmos_on_ohm_keep)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "nmos_noise_ratio = $&nmos_noise_ratio"
.endc
.end
