"""Types out xschem schematics of the kit's devices for the generators beside
this file (vref_ota_sch.py, vref_startup_sch.py). Each generator takes its
sizes as name=value arguments over its defaults, and out=PATH to write
elsewhere than beside it."""
import os
import sys

MOS_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def params(defaults):
    """The defaults, overridden by name=value arguments."""
    values = dict(defaults)
    for arg in sys.argv[1:]:
        if "=" not in arg:
            sys.exit(f"{os.path.basename(sys.argv[0])}: argument '{arg}' is not name=value")
        key, value = arg.split("=", 1)
        values[key] = value
    return values


def microns(size):
    return float(size.rstrip("u"))


class Sheet:
    """A schematic that names its generator in a note at x, y."""
    def __init__(self, generator, x, y):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"]
        self.labels = 0
        self.generator = generator
        self.add(f"T {{Written by cells/{os.path.basename(generator)} from the sizes at its top: "
                 f"edit the script, not this file.}} {x} {y} 0 0 0.25 0.25 {{}}")

    def add(self, line):
        self.lines.append(line)

    def pins(self, pins, x, y):
        """Pins as (kind, net) pairs, one below the other from x, y."""
        for index, (kind, net) in enumerate(pins):
            self.add(f"C {{{kind}.sym}} {x} {y + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.add(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def mos(self, kind, x, y, name, d, g, s, b, wl, ng=1):
        """An sg13_lv MOS with junction areas and perimeters for a 0.34 um
        source or drain; wl is "W L"."""
        w, l = wl.split()
        width = microns(w)
        areas = f"as={width * 0.34:.4g}e-12 ad={width * 0.34:.4g}e-12"
        perimeters = f"ps={2 * (width + 0.34):.4g}e-6 pd={2 * (width + 0.34):.4g}e-6"
        self.add(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                 f"model=sg13_lv_{kind} spiceprefix=X\n{areas}\n{perimeters}\n{MOS_FORMAT}}}")
        top, bottom = (s, d) if kind == "pmos" else (d, s)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, b, 1)

    def stack(self, kind, x, y, name, d, g, s, b, wl, n):
        """n devices in series, drawn as one bus instance."""
        if n == 1:
            self.mos(kind, x, y, name, d, g, s, b, wl)
        else:
            inner = name.lower() + "n"
            self.mos(kind, x, y, f"{name}[{n}:1]", f"{d},{inner}[{n - 1}:1]", g, f"{inner}[{n - 1}:1],{s}", b, wl)

    def rppd(self, x, y, name, top, bottom, l, w="1e-6"):
        self.add(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def cmim(self, x, y, name, top, bottom, side):
        self.add(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={side} l={side} m=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def write(self, values, name):
        path = values.get("out", os.path.join(os.path.dirname(os.path.abspath(self.generator)), name))
        with open(path, "w") as sheet:
            sheet.write("\n".join(self.lines) + "\n")
