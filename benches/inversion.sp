* inversion coefficient of the core stacks M1 and M2 at the operating point
.param trim_code=31
.include $ROOT/spice/vref_top.spice

* SUPPLY AND PINS
vsup vdd 0 {vdd}
.include $ROOT/benches/trim_pins.spice
* pd held low through 1 k
rpd pd 0 1k

xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 vref vref_top
cload vref 0 2p

* UNIT STACK
.include $ROOT/benches/core_stack.spice

* STACK COPIES
* Each copy is set to the bias of its core stack after the first op. The gates
* ride on vstep, which the DC sweep moves down to the weak-inversion reference.
vstep step 0 0

vdrain1 drain1 0 0.3
vbase1 base1 0 0.3
egate1 gate1 base1 step 0 1
vsource1 source1 0 0
xcopy1 drain1 gate1 source1 core_stack

vdrain2 drain2 0 0.3
vbase2 base2 0 0.3
egate2 gate2 base2 step 0 1
vsource2 source2 0 0.04
xcopy2 drain2 gate2 source2 core_stack

* R1 REPLICA
* Thirty-six rppd units between sources at VREF and node A give the branch
* current of M1 without a probe inside the macro.
vtop top 0 0.55
vbottom bottom 0 0.3
xr1u36 top r1n35 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u35 r1n35 r1n34 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u34 r1n34 r1n33 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u33 r1n33 r1n32 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u32 r1n32 r1n31 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u31 r1n31 r1n30 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u30 r1n30 r1n29 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u29 r1n29 r1n28 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u28 r1n28 r1n27 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u27 r1n27 r1n26 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u26 r1n26 r1n25 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u25 r1n25 r1n24 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u24 r1n24 r1n23 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u23 r1n23 r1n22 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u22 r1n22 r1n21 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u21 r1n21 r1n20 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u20 r1n20 r1n19 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u19 r1n19 r1n18 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u18 r1n18 r1n17 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u17 r1n17 r1n16 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u16 r1n16 r1n15 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u15 r1n15 r1n14 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u14 r1n14 r1n13 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u13 r1n13 r1n12 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u12 r1n12 r1n11 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u11 r1n11 r1n10 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u10 r1n10 r1n9 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u9 r1n9 r1n8 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u8 r1n8 r1n7 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u7 r1n7 r1n6 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u6 r1n6 r1n5 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u5 r1n5 r1n4 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u4 r1n4 r1n3 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u3 r1n3 r1n2 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u2 r1n2 r1n1 0 rppd w=1e-6 l=24e-6 m=1 b=0
xr1u1 r1n1 bottom 0 rppd w=1e-6 l=24e-6 m=1 b=0

* TEMPERATURE
btemp celsius 0 v=temper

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

* CORE OPERATING POINT
op
let vref_op = v(vref)
let va = v(xdut.xmacro.a)
let vb = v(xdut.xmacro.b)
let vd = v(xdut.xmacro.xcore.d)
let ut = 1.380649e-23*(v(celsius) + 273.15)/1.602176634e-19
set keep_vref = $&vref_op
set keep_va = $&va
set keep_vb = $&vb
set keep_vd = $&vd
set keep_ut = $&ut

* COPIES AT THE CORE BIAS
alter vdrain1 dc = $keep_va
alter vbase1 dc = $keep_va
alter vdrain2 dc = $keep_vb
alter vbase2 dc = $keep_vb
alter vsource2 dc = $keep_vd
alter vtop dc = $keep_vref
alter vbottom dc = $keep_va

* GATE SWEEP
* vstep = 0 is the core bias. The sweep solves the macro again at every
* step, so node A is read back to catch a jump to another state of the core.
dc vstep -0.35 0.005 1m
let slope1 = deriv(i(vsource1))
let slope2 = deriv(i(vsource2))
meas dc id1 find i(vsource1) at=0
meas dc id2 find i(vsource2) at=0
meas dc gm1 find slope1 at=0
meas dc gm2 find slope2 at=0
meas dc branch find i(vbottom) at=0
meas dc va_sweep find v(xdut.xmacro.a) at=0

foreach name id1 id2 gm1 gm2 branch va_sweep
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end

* SLOPE FACTOR
* n is ID/(gm UT) where each copy carries 1/300 of its current at the core
* bias. At 1/1000 the source junction of the M2 copy leaks enough at 85 C to
* pull n_m2 down by 4 %.
let low1 = id1/300
let low2 = id2/300
set keep_low1 = $&low1
set keep_low2 = $&low2
meas dc gm1_low find slope1 when i(vsource1)=$keep_low1
meas dc gm2_low find slope2 when i(vsource2)=$keep_low2

foreach name gm1_low gm2_low
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "error: measure $name is missing"
    quit 1
  end
end

* CHECKS
let shift_a = abs(va_sweep - $keep_va)
if shift_a > 1e-4
  echo "error: node A moved by $&shift_a V between the operating point and the sweep"
  quit 1
end
let copy1_error = abs(id1/branch - 1)
let copy2_error = abs(4*id2/branch - 1)
if copy1_error > 0.02
  echo "error: the M1 copy carries $&id1 A against $&branch A in R1"
  quit 1
end
if copy2_error > 0.02
  echo "error: four M2 copies carry 4 x $&id2 A against $&branch A in R1"
  quit 1
end

* INVERSION COEFFICIENT
* EKV in saturation: gm n UT / ID = 1/(0.5 + sqrt(0.25 + IC)). The slope
* factor falls slightly as the gate rises, so the n taken lower down makes
* the result read about 0.01 low near IC = 0.1.
let ut = $keep_ut
let n_m1 = low1/(gm1_low*ut)
let n_m2 = low2/(gm2_low*ut)
let ic_m1 = (id1/(gm1*n_m1*ut) - 0.5)^2 - 0.25
let ic_m2 = (id2/(gm2*n_m2*ut) - 0.5)^2 - 0.25
let i_branch_ua = branch*1e6
let ir3_mv = $keep_vd*1e3
let ut_ln4_mv = ut*ln(4)*1e3
echo "vref_op_v = $keep_vref"
echo "ic_m1 = $&ic_m1"
echo "ic_m2 = $&ic_m2"
echo "n_m1 = $&n_m1"
echo "n_m2 = $&n_m2"
echo "i_branch_ua = $&i_branch_ua"
echo "ir3_mv = $&ir3_mv"
echo "ut_ln4_mv = $&ut_ln4_mv"
.endc
.end
