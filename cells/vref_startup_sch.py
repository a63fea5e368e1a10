import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sheet, params  # noqa: E402

P=params(dict(mc="20u 0.17u", mc_n=3, mw="0.15u 90u", mh="0.3u 0.5u", ck="4e-6", inv_p="0.3u 0.5u", inv_n="0.15u 0.5u", min="0.15u 2u",
       mk="0.15u 48u", mk_n=2, mkb="0.3u 20u", mfp="0.3u 0.5u", mfn="0.15u 60u", mfn_n=3, mfr="0.3u 0.5u", cf="10e-6"))
sheet=Sheet(__file__,-420,-600)
A=sheet.add
A("""T {CORE-CURRENT DETECTOR} -300 -460 0 0 0.4 0.4 {}
T {MC: three 20 u / 0.17 u segments with the gate on node A. In DC it carries
0.85 to 1.15 times the M1 current over the corners, with a fifth of the
segments and a third of the width of an M1 copy, so DET sees far less
stack charge and the A node far less gate load.} -300 -420 0 0 0.25 0.25 {}
T {MW: 0.15 u / 90 u, about 60 nA at tt with DET at mid supply. Like M1,
it draws more at ff_hot and less at ss_cold, so the DC trip stays near
5 % of the working core current at all three corners.} -300 -340 0 0 0.25 0.25 {}
T {CK: 4 u square, lifts DET at the pd release. A 16 u plate loads
DET with about 0.5 pF and makes it fall microseconds late.} -300 -270 0 0 0.25 0.25 {}
T {MH holds DET low in power-down, so MC has no voltage across it
there and its 0.17 u gates do not leak.} -300 120 0 0 0.25 0.25 {}
T {BUFFER} -300 220 0 0 0.4 0.4 {}
T {Two inverters of 0.5 u gates. Their inputs sit at a rail at the working
point and in power-down, so they draw no static current.} -300 260 0 0 0.25 0.25 {}
T {MIN is 0.15 u / 2 u so that the first inverter trips above half the
supply. With a lower trip the kick could fire while DET stayed under the
half-supply mark, and the release was never seen at ff_hot.} -300 500 0 0 0.25 0.25 {}
T {KICK} 200 -460 0 0 0.4 0.4 {}
T {MK: two 0.15 u / 48 u in series, gate on KICK at the full supply.
Nearly flat over the corners. With the extracted core and OTA, 60 u
took 10.6 to 10.9 us to wake at ss_cold and 50 u 9.9 us; 45 u overshot
by 4.5 to 5 % at tt, 40 u by 12 %, 30 u by 14 % at ss_cold.} 200 -420 0 0 0.25 0.25 {}
T {MKB pulls NTR from KB rather than KICK, so the OTA stays biased for a
few microseconds after the release while node A catches up with VREF.
KB is charged by MFP during the kick and drained by MFN, about 0.1 uA,
into CF (10 u square). MFR clears KB in power-down. With MKB on KICK
the wake overshot by 7 to 10 % at tt. CF of 5, 7, 16 and 25 u
square overshot more at ff_hot than 10 u (10 to 53 % against 7.6 %).} 200 -340 0 0 0.25 0.25 {}
T {MFN takes its gate from PD_N, not VDD: its 27 um2 of inverted gate
tunnels about 170 nA at ff_hot, which would swamp the power-down budget.} 200 -220 0 0 0.25 0.25 {}""")
pins=[("iopin","vdd"),("iopin","vss"),("ipin","a"),("iopin","vg2"),("ipin","pd"),("ipin","pd_n"),("iopin","ntr")]
sheet.pins(pins,-420,-540)
lp=sheet.label
mos=sheet.mos
stack=sheet.stack
cap=sheet.cmim

# DETECTOR
mos("pmos",0,-180,"MW","det","pd","vdd","vdd",P["mw"])
stack("nmos",-200,-20,"MC","det","a","vss","vss",P["mc"],int(P["mc_n"]))
mos("nmos",-20,-20,"MH","det","pd","vss","vss",P["mh"])
cap(100,-20,"CK","pd_n","det",P["ck"])
A("C {sg13g2_pr/cap_cpara.sym} 400 60 0 0 {name=CWDET model=cparasitic C=5f spiceprefix=X}")
lp(400,30,"det"); lp(400,90,"vss")

# BUFFER
mos("pmos",-200,320,"MIP","detb","det","vdd","vdd",P["inv_p"])
mos("nmos",-200,420,"MIN","detb","det","vss","vss",P["min"])
mos("pmos",0,320,"MJP","kick","detb","vdd","vdd",P["inv_p"])
mos("nmos",0,420,"MJN","kick","detb","vss","vss",P["inv_n"])

# KICK
stack("nmos",260,-100,"MK","vg2","kick","vss","vss",P["mk"],int(P["mk_n"]))
mos("pmos",460,-260,"MFP","kb","detb","vdd","vdd",P["mfp"])
stack("nmos",460,-100,"MFN","kb","pd_n","vss","vss",P["mfn"],int(P["mfn_n"]))
mos("nmos",640,-100,"MFR","kb","pd","vss","vss",P["mfr"])
cap(800,-100,"CF","kb","vss",P["cf"])
mos("nmos",460,100,"MKB","ntr","kb","vss","vss",P["mkb"])
sheet.write(P,"vref_startup.sch")
