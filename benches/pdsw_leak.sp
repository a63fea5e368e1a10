* leakage of the extracted power-down switches into the nodes they reset, pd low

* SUPPLY AND CONTROLS
* pd_n as vref_ctrl drives it while the macro is active
vsup vdd 0 {vdd}
vpd pd 0 0
vpdn pd_n 0 {vdd}

* HELD NODES
* The working point of the macro at tt, used at every corner so that each
* corner's figure is the switches' own.
vvg2 vg2 0 0.744
vvref vref 0 0.558
va a 0 0.276
vb b 0 0.276
vntr ntr 0 0.749
vntrs ntrs 0 0.013
vnsd nsd 0 0.409
vvbn vbn 0 0.636
vvbp vbp 0 0.600
vx x 0 0.695
vnz nz 0 0.558

xdut vdd 0 pd pds pd_n vg2 vref a b ntr ntrs nsd vbn vbp x nz vref_pdsw
cpds pds 0 10f

* The operating point goes straight to source stepping, as in the macro's
* decks. Where that fails, optran takes it from a 20 us supply ramp.
.option gminsteps=0

.control
set num_threads=1
optran 0 0 1 100n 100u 20u
option method=gear

* OPERATING POINT
* A source's current is what the block drives into its node.
op
let pds_v = v(pds)
let vdd_v = v(vdd)
let leak_vref_na = i(vvref) * 1e9
let leak_a_na = i(va) * 1e9
let leak_b_na = i(vb) * 1e9
let leak_vg2_na = i(vvg2) * 1e9
let leak_ntr_na = i(vntr) * 1e9
let leak_nsd_na = i(vnsd) * 1e9
let leak_vbn_na = i(vvbn) * 1e9
let leak_vbp_na = i(vvbp) * 1e9
let leak_x_na = i(vx) * 1e9
let leak_nz_na = i(vnz) * 1e9

* MSS is on while pd is low and carries RB's current, so ntrs stands apart.
let ntrs_sink_na = -i(vntrs) * 1e9

* CHECKS
foreach name pds_v leak_vref_na leak_a_na leak_b_na leak_vg2_na leak_ntr_na leak_nsd_na leak_vbn_na leak_vbp_na leak_x_na leak_nz_na ntrs_sink_na
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end

* FIGURES
* A leak into VREF, A or B moves VREF directly, one into a bias node only
* through the OTA.
let leak_max_na = 0
foreach name leak_vref_na leak_a_na leak_b_na
  if abs($name) > leak_max_na
    let leak_max_na = abs($name)
  end
end
let leak_bias_max_na = 0
foreach name leak_ntr_na leak_nsd_na leak_vbn_na leak_vbp_na leak_x_na leak_nz_na
  if abs($name) > leak_bias_max_na
    let leak_bias_max_na = abs($name)
  end
end
echo "pds_v = $&pds_v"
echo "leak_vref_na = $&leak_vref_na"
echo "leak_a_na = $&leak_a_na"
echo "leak_b_na = $&leak_b_na"
echo "leak_vg2_na = $&leak_vg2_na"
echo "leak_ntr_na = $&leak_ntr_na"
echo "leak_nsd_na = $&leak_nsd_na"
echo "leak_vbn_na = $&leak_vbn_na"
echo "leak_vbp_na = $&leak_vbp_na"
echo "leak_x_na = $&leak_x_na"
echo "leak_nz_na = $&leak_nz_na"
echo "leak_max_na = $&leak_max_na"
echo "leak_bias_max_na = $&leak_bias_max_na"
echo "ntrs_sink_na = $&ntrs_sink_na"

if pds_v > 0.1 * vdd_v
  echo "error: pds is at $&pds_v V with pd low"
  quit 1
end
.endc
.end
