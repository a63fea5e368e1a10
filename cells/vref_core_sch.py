import os, sys

P = dict(r_unit_l="24e-6", r1_units=36, r3f_units=5, lsb_l="0.7e-6", m_w="60u", m_seg="0.17u", m_stack=15,
         sw_w="40u", ng_sw=8, ca_w="26.0e-6", ca_l="26.0e-6")
for arg in sys.argv[1:]:
    key, value = arg.split("=", 1)
    P[key] = value
mos_fmt = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'
lines = []
add = lines.append

# HEADER AND NOTES
add("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}")
add("T {Written by cells/vref_core_sch.py from the sizes at its top: edit the script, not this file.} -420 -780 0 0 0.25 0.25 {}")
add("""T {CORE} -420 -720 0 0 0.4 0.4 {}
T {No scaling divider: with stacked devices the core's own
inflection-target voltage is 0.56 V at tt, inside 0.55 V +-3 %.} -420 -680 0 0 0.25 0.25 {}
T {R1 = R2 = 36 units of 6.24 k (225 k), R1/R3 = 6.4 at mid code} -420 -620 0 0 0.25 0.25 {}
T {M1: 15 segments of 60 u / 0.17 u in series, W/L 23.5 over 153 um2,
inversion coefficient 0.06 to 0.09 at code 31. A single long device
has a threshold near 0.18 V here, so node A would sit near 0.05 V at
ff, 85 C and M2 would lose saturation. The short segments keep the
higher threshold of a short gate with the W/L of a long one. With
0.2 u segments at this W/L node A fell to 0.135 V at ff, 85 C and M2
had 2.5 UT across it. Vth sigma of M1 against M2 is 0.35 mV.} -420 -180 0 0 0.25 0.25 {}
T {M2: four unit copies of M1, S2 = 4 S1} 300 -180 0 0 0.25 0.25 {}
T {CA with the mirror gates on node A puts the node-A pole near the node-B pole} -420 60 0 0 0.25 0.25 {}
T {TRIM} 700 -720 0 0 0.4 0.4 {}
T {R3F: 5 units of 6.24 k, then 31 LSB units of 250 ohm.
A set bit shorts its segment, so a higher code gives
a smaller R3 and a higher VREF. Code 16 gives 35.2 k.} 700 -680 0 0 0.25 0.25 {}
T {Switches 40 u / 0.13 u in eight fingers: about 20 ohm on at ss_cold.
An off switch is in parallel with its segment, and at ff, 85 C it is
still over 1 Mohm, 0.2 % of an 8-unit segment. The sg13_lv threshold
rises at short L, so minimum L gives the best on/off ratio.} 1080 -330 0 0 0.25 0.25 {}""")

# PINS
pins = [("iopin", "vref"), ("iopin", "a"), ("iopin", "b"), ("iopin", "vss")] + \
       [("ipin", s) for s in "seg1 seg2 seg4 seg8a seg8b seg8c".split()]
for i, (kind, net) in enumerate(pins):
    add(f"C {{{kind}.sym}} -560 {-820 + 20 * i} 0 0 {{name=p{i + 1} lab={net}}}")

labels = [0]


def label(x, y, net, flip=0):
    labels[0] += 1
    add(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels[0]} lab={net}}}")


def resistor(x, y, name, top, bottom, w, l):
    add(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)


def nmos(x, y, name, d, g, s, w, l, ng, areas, perimeters):
    add(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X\n{areas}\n{perimeters}\n{mos_fmt}}}")
    label(x + 20, y - 30, d)
    label(x - 20, y, g)
    label(x + 20, y + 30, s)
    label(x + 20, y, "vss", 1)


# RESISTORS
n1, n3 = int(P["r1_units"]), int(P["r3f_units"])
resistor(100, -560, f"R1[{n1}:1]", f"vref,r1n[{n1 - 1}:1]", f"r1n[{n1 - 1}:1],a", "1e-6", P["r_unit_l"])
resistor(360, -560, f"R2[{n1}:1]", f"vref,r2n[{n1 - 1}:1]", f"r2n[{n1 - 1}:1],b", "1e-6", P["r_unit_l"])
resistor(760, -560, f"R3F[{n3}:1]", f"d,r3n[{n3 - 1}:1]", f"r3n[{n3 - 1}:1],u[31]", "1e-6", P["r_unit_l"])
resistor(760, -400, "RU[31:1]", "u[31:1]", "u[30:1],vss", "1e-6", P["lsb_l"])

# CORE DEVICES
# Each segment gets 0.34 um of diffusion a side, perimeter 2 (W + 0.34 um).
k = int(P["m_stack"])
w = float(P["m_w"].rstrip("u"))
areas = f"as={w * 0.34:.4g}e-12 ad={w * 0.34:.4g}e-12"
perimeters = f"ps={2 * (w + 0.34):.4g}e-6 pd={2 * (w + 0.34):.4g}e-6"
nmos(80, -260, f"M1[{k}:1]", f"a,m1n[{k - 1}:1]", "a", f"m1n[{k - 1}:1],vss", P["m_w"], P["m_seg"], 1, areas, perimeters)
for i, unit in enumerate("ABCD"):
    node = f"m2{unit.lower()}n"
    nmos(340 + 100 * i, -260, f"M2{unit}[{k}:1]", f"b,{node}[{k - 1}:1]", "b", f"{node}[{k - 1}:1],d",
         P["m_w"], P["m_seg"], 1, areas, perimeters)
add(f"C {{sg13g2_pr/cap_cmim.sym}} -200 120 0 0 {{name=CA model=cap_cmim w={P['ca_w']} l={P['ca_l']} m=1 spiceprefix=X}}")
label(-200, 90, "a")
label(-200, 150, "vss")

# TRIM SWITCHES
# Eight fingers of 5 um: five source strips and four drain strips.
areas = "as=8.5e-12 ad=6.8e-12"
perimeters = "ps=13.4e-6 pd=2.7e-6"
segments = [("seg8c", "u[31]", "u[23]"), ("seg8b", "u[23]", "u[15]"), ("seg8a", "u[15]", "u[7]"),
            ("seg4", "u[7]", "u[3]"), ("seg2", "u[3]", "u[1]"), ("seg1", "u[1]", "vss")]
for i, (segment, d, s) in enumerate(segments):
    nmos(1000 + 140 * (i % 3), -200 + 140 * (i // 3), "MS" + segment[3:].upper(), d, segment, s,
         P["sw_w"], "0.13u", int(P["ng_sw"]), areas, perimeters)

path = P.get("out", os.path.join(os.path.dirname(os.path.abspath(__file__)), "vref_core.sch"))
with open(path, "w") as channel:
    channel.write("\n".join(lines) + "\n")
