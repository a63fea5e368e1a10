import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sheet, params  # noqa: E402

P=params(dict(mtr_w="80u", rtr_n=14, mtd="4u 4u", mt="4u 4u", msi="4u 4u", mbi="4u 4u", mbn="0.6u 32.5u", msd="4u 30u", ms="4u 30u",
       mc="2u 15u", mm="3u 12u", mk="4u 1u", mbp2="2u 20u", mbp1="1u 30u", mp="25u 2u", mp_n=4, mp_bulk="vdd", mo="4u 1u",
       cc="21.0e-6", rz_l="1000e-6"))
sheet=Sheet(__file__,-820,-760)
A=sheet.add
A("""T {BIAS} -820 -520 0 0 0.4 0.4 {}
T {MTR: a stack like M1 at 80 u segments of 0.2 u, over 14 rppd units
(RTR), so the bias follows the core current. The degeneration keeps
this second path from node A into the first stage weak.} -820 -480 0 0 0.25 0.25 {}
T {MBN 0.6 u / 32.5 u: a wide-swing diode at a higher current density
than the cascodes, so the folding nodes track the sinks' saturation voltage} -820 220 0 0 0.25 0.25 {}
T {FIRST STAGE} -80 -560 0 0 0.4 0.4 {}
T {MPA, MPB: four 25 u / 2 u fingers a side, as drawn. The kit gives a
100 u finger a threshold 0.17 V higher. Bulk on VDD for headroom at
ff, 85 C.} -80 -520 0 0 0.25 0.25 {}
T {MSA, MSB 4 u / 30 u in strong inversion, so their mismatch reaches
the inputs scaled down by their gm against the pair's} -80 160 0 0 0.25 0.25 {}
T {MO 4 u / 1 u keeps VG2 low enough for the PMOS cascodes} 1000 -520 0 0 0.25 0.25 {}
T {RZ 1000 u of rppd puts the zero of CC in the left half plane near
the crossover. 1000 u gave 65 to 69 degrees with 10.6 dB of gain margin
on the extracted OTA and core, 1200 u only 9.2 dB.} 1000 -40 0 0 0.25 0.25 {}""")
pins=[("iopin","vdd"),("iopin","vss"),("ipin","inp"),("ipin","inn"),("ipin","a"),("iopin","vref"),("iopin","vg2"),("iopin","ntr"),("iopin","ntrs")]
sheet.pins(pins,-820,-700)
mos=sheet.mos
res=sheet.rppd
n=int(P["rtr_n"])
# bias from node A
mos("nmos",-600,-300,"MTR[15:1]","ntr,mtrn[14:1]","a","mtrn[14:1],ntrx","vss",P["mtr_w"]+" 0.2u")
res(-580,-200,f"RTR[{n}:1]",f"ntrx,rtrn[{n-1}:1]" if n>1 else "ntrx",f"rtrn[{n-1}:1],ntrs" if n>1 else "ntrs","24e-6")
mos("pmos",-600,-420,"MTD","ntr","ntr","vdd","vdd",P["mtd"])
mos("pmos",-400,-420,"MT[2:1]","tail","ntr","vdd","vdd",P["mt"])
mos("pmos",-400,-40,"MSI[2:1]","nsd","ntr","vdd","vdd",P["msi"])
mos("nmos",-400,140,"MSD","nsd","nsd","vss","vss",P["msd"])
mos("pmos",-200,-40,"MBI","vbn","ntr","vdd","vdd",P["mbi"])
mos("nmos",-200,140,"MBN","vbn","vbn","vss","vss",P["mbn"])
# pair, sinks, cascodes, mirror
n=int(P["mp_n"])
mos("pmos",-40,-400,f"MPA[{n}:1]","fa","inp","tail",P["mp_bulk"],P["mp"])
mos("pmos",160,-400,f"MPB[{n}:1]","fb","inn","tail",P["mp_bulk"],P["mp"])
mos("nmos",-40,60,"MSA","fa","nsd","vss","vss",P["ms"])
mos("nmos",160,60,"MSB","fb","nsd","vss","vss",P["ms"])
mos("nmos",400,-80,"MCA","vg2","vbn","fa","vss",P["mc"])
mos("nmos",600,-80,"MCB","x","vbn","fb","vss",P["mc"])
mos("pmos",400,-420,"MMA[2:1]","ya","x","vdd","vdd",P["mm"])
mos("pmos",600,-420,"MMB[2:1]","yb","x","vdd","vdd",P["mm"])
mos("pmos",400,-260,"MKA[2:1]","vg2","vbp","ya","vdd",P["mk"])
mos("pmos",600,-260,"MKB[2:1]","x","vbp","yb","vdd",P["mk"])
mos("pmos",800,-420,"MBP2","vbp","vbp","vdd","vdd",P["mbp2"])
mos("nmos",800,-280,"MBP1","vbp","nsd","vss","vss",P["mbp1"])
# output stage
mos("pmos",1060,-420,"MO","vref","vg2","vdd","vdd",P["mo"])
sheet.cmim(1060,-240,"CC","vg2","nz",P["cc"])
res(1060,-120,"RZ","nz","vref",P["rz_l"])
sheet.write(P,"vref_ota.sch")
