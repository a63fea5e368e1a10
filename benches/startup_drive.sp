* start-up drive of vref_startup into nodes A and B held at their working point
.param t_release=2u

* SUPPLY AND CONTROL
vsup vdd 0 {vdd}
vpds pds 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 10n} 0)
vpdn pd_n 0 pwl(0 0 {t_release} 0 {t_release + 10n} {vdd})

* LOADS
* A and B sit at their tt working point in the macro, so the current into
* each source is the drive.
va a 0 0.276
vb b 0 0.276
* MTD of the OTA on NTR, MSS of vref_pdsw on NTRS
xmtd ntr ntr vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xmss ntrs pd_n 0 0 sg13_lv_nmos w=0.3u l=2u ng=1 m=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6
cvg2 vg2 0 1p

xdut vdd 0 a b vg2 ntr ntrs pds pd_n vref_startup

* Source stepping alone, as in the macro's decks, where gmin stepping fails
* and takes minutes before it gives up.
.option gminsteps=0

.control
set num_threads=1
optran 0 0 1 100n 100u 20u
option method=gear
save v(xdut.tb) i(va) i(vb)

* RELEASE AT 2 US
tran 5n 40u 0 20n
let drive_a = i(va)
let drive_b = i(vb)
let drive_sum = drive_a + drive_b
meas tran drive_a_peak max drive_a from=2u to=40u
meas tran drive_b_peak max drive_b from=2u to=40u
meas tran drive_end avg drive_sum from=38u to=40u
meas tran tb_end find v(xdut.tb) at=40u
meas tran tb_earlier find v(xdut.tb) at=30u

* CHECKS
foreach name drive_a_peak drive_b_peak drive_end tb_end tb_earlier
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end

* TB still moving at the end would leave the drive half released.
let tb_drift = abs(tb_end - tb_earlier)
if tb_drift > 1e-3
  echo "error: TB moved by $&tb_drift V over the last 10 us and has not settled"
  quit 1
end

* FIGURES
let drive_a_peak_ua = drive_a_peak * 1e6
let drive_b_peak_ua = drive_b_peak * 1e6
let drive_off_na = abs(drive_end) * 1e9
echo "drive_a_peak_ua = $&drive_a_peak_ua"
echo "drive_b_peak_ua = $&drive_b_peak_ua"
echo "drive_off_na = $&drive_off_na"
echo "tb_end_v = $&tb_end"
.endc
.end
