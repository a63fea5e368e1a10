* net loop gain by Tian's double injection at VREF and at the gate of MO, 2 pF load
.param trim_code=16 av=0 ai=0 gv=1 gi=0
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
vsup vdd 0 {vdd}
.include $ROOT/benches/trim_pins.spice
vpd pds 0 0
rpd pds pd 1k

* PROBES
* At VREF the loop is opened between the output stage with its Miller network
* (vref_drive) and the core with the pin and its load (vref). At the gate of
* MO it is opened between the first stage's output (vg2) and the gate
* (mo_gate), the one point that the Kuijk paths and the Miller loop both
* pass. av and gv inject voltage, ai and gi current; with all four at zero
* the macro is closed.
xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 vref vref_drive vg2 mo_gate vref_open
vprobe vref vref_drive dc 0 ac {av}
iprobe 0 vref dc 0 ac {ai}
vprobeg mo_gate vg2 dc 0 ac {gv}
iprobeg 0 mo_gate dc 0 ac {gi}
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
let ncasc_vds_mv = (v(vg2) - v(xdut.xota.fa))*1000
let pmirror_vsd_mv = (v(vdd) - v(xdut.xota.ya))*1000
let pcasc_vsd_mv = (v(xdut.xota.ya) - v(vg2))*1000
echo "pair_vsd_mv = $&pair_vsd_mv"
echo "sink_vds_mv = $&sink_vds_mv"
echo "ncasc_vds_mv = $&ncasc_vds_mv"
echo "pmirror_vsd_mv = $&pmirror_vsd_mv"
echo "pcasc_vsd_mv = $&pcasc_vsd_mv"

* INJECTION AT THE GATE OF MO
ac dec 40 1 10g
let tvg = -v(vg2)/v(mo_gate)
alterparam gv=0
alterparam gi=1
reset
ac dec 40 1 10g
let tig = i(vprobeg)/(1 - i(vprobeg))
let loopg = (ac1.tvg*tig - 1)/(ac1.tvg + tig + 2)
let gate_db = db(loopg)
let gate_deg = cph(loopg)*180/pi

* INJECTION AT VREF
alterparam gi=0
alterparam av=1
reset
ac dec 40 1 10g
let tv = -v(vref_drive)/v(vref)
alterparam av=0
alterparam ai=1
reset
ac dec 40 1 10g
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi

* OUTPUT IMPEDANCE
* With only the current source at VREF on, the macro is closed and v(vref)
* is its output impedance with the load. The peaking is that impedance over
* the impedance of the 2 pF load alone, which a damped loop holds near 1.
let zout_ratio = mag(v(vref))*2*pi*real(frequency)*2e-12
let zout_peaking = vecmax(zout_ratio)
let zout_peak_ohm = vecmax(mag(v(vref)))
echo "zout_peaking = $&zout_peaking"
echo "zout_peak_ohm = $&zout_peak_ohm"

* MARGINS
* Every unity crossing of either break counts, rising or falling. The phase
* margin at a crossing is 180 degrees plus the phase, taken into -180 to 180,
* and the gain margin at each crossing of an odd multiple of -180 degrees is
* the loss there.
let pm_break = vector(2)
let gm_break = vector(2)
let ugf_break = vector(2)
let crossings = vector(2)
let f = real(frequency)
let b = 0
while b < 2
  if b = 0
    let gain = ac2.gate_db
    let phase = ac2.gate_deg
  else
    let gain = loop_db
    let phase = loop_deg
  end
  let pm_least = 1000
  let gm_least = 1000
  let ugf_first = 0
  let count = 0
  let k = 1
  while k < length(f)
    let g0 = gain[k-1]
    let g1 = gain[k]
    if g0 * g1 <= 0
      if g0 ne g1
        let t = g0/(g0 - g1)
        let ph = phase[k-1] + t*(phase[k] - phase[k-1])
        let pm = 180 + ph
        let pm = pm - 360*floor((pm + 180)/360)
        if pm < pm_least
          let pm_least = pm
        end
        if count = 0
          let ugf_first = f[k-1] + t*(f[k] - f[k-1])
        end
        let count = count + 1
      end
    end
    let w0 = floor((phase[k-1] + 180)/360)
    let w1 = floor((phase[k] + 180)/360)
    if w0 ne w1
      let level = 360*max(w0, w1) - 180
      let t = (phase[k-1] - level)/(phase[k-1] - phase[k])
      let gm = -(g0 + t*(g1 - g0))
      if gm < gm_least
        let gm_least = gm
      end
    end
    let k = k + 1
  end
  let pm_break[b] = pm_least
  let gm_break[b] = gm_least
  let ugf_break[b] = ugf_first
  let crossings[b] = count
  let b = b + 1
end
let dc_gain_db = loop_db[0]

* CHECKS
* A break whose phase stays above -180 degrees up to 10 GHz has no gain
* margin to give, so the gain margin is the least over the crossings found.
foreach b 0 1
  if crossings[$b] = 0
    echo "error: the loop of break $b never crosses 0 dB"
    quit 1
  end
end
let gm_db = min(gm_break[0], gm_break[1])
if gm_db > 999
  echo "error: neither loop crosses -180 degrees"
  quit 1
end
let pm_deg = min(pm_break[0], pm_break[1])
let pm_gate_deg = pm_break[0]
let pm_vref_deg = pm_break[1]
let gm_vref_db = gm_break[1]
let ugf_gate_hz = ugf_break[0]
let ugf_hz = ugf_break[1]
let crossings_gate = crossings[0]
let crossings_vref = crossings[1]
echo "pm_deg = $&pm_deg"
echo "pm_vref_deg = $&pm_vref_deg"
echo "pm_gate_deg = $&pm_gate_deg"
echo "gm_db = $&gm_db"
echo "gm_vref_db = $&gm_vref_db"
echo "ugf_hz = $&ugf_hz"
echo "ugf_gate_hz = $&ugf_gate_hz"
echo "crossings_vref = $&crossings_vref"
echo "crossings_gate = $&crossings_gate"
echo "dc_gain_db = $&dc_gain_db"

* CURVES FOR THE DATASHEET
* The AC plot has a complex frequency scale, so the curves are copied into a
* plot of their own to be written as real data.
set acplot = $curplot
setplot new
let frequency_hz = real({$acplot}.frequency)
let loop_gain_db = {$acplot}.loop_db
let loop_phase_deg = {$acplot}.loop_deg
let gate_gain_db = ac2.gate_db
let gate_phase_deg = ac2.gate_deg
setscale frequency_hz
write loop.raw loop_gain_db loop_phase_deg gate_gain_db gate_phase_deg
.endc
.end
