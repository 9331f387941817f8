"""Types out xschem/bias.sch and xschem/bias.sym from the device list in bias_design.py."""
import sys

import bias_design as design

DX, DY = 480, 270

GROUPS = [
    ("Constant-gm core", 0, 0, [
        ["MPA", "MPB"],
        ["MPCA", "MPCB"],
        ["RCN", "RCP"],
        ["MNCA", "MNCB"],
        ["MN1", "MN2"],
        ["RSH", "RDEG"]]),
    ("Start-up", 2, 0, [
        ["MSUP", "CSU"],
        ["MSTART", "MSENSE"]]),
    ("Constant-gm outputs", 4, 0, [
        ["MPO1", "MPO2"],
        ["MPCO1", "MPCO2"]]),
    ("Reference input and icmfb", 6, 0, [
        ["RCI", "MPI", "MPO3"],
        ["MNCI", "MPCI", "MPCO3"],
        ["MNI", "RCPI", None],
        [None, "MNCM", None],
        [None, "MNM", None]]),
    ("Cascode gate replicas", 0, 7, [
        ["MPN", "MRP"],
        ["MPCN", "MCP"],
        ["RVCN", "RVCP"],
        ["MCN", "MCN2"],
        ["MRN", "MRN2"]]),
    ("Well bias amplifier", 2, 7, [
        ["ML1", "ML2", "MO", None],
        ["MI1", "MI2", "RZ", "CC"],
        ["MT", "MOS", "RW", "CW"],
        [None, "MNCW", "RX", None],
        [None, "MNW", None, None]]),
]

X0, Y0 = 300, 150


def fmt_len(x):
    """metres to a micron string for MOS w/l"""
    return ("%.4g" % (x * 1e6)) + "u"


def fmt_si(x):
    return "%.5ge-6" % (x * 1e6)


class Sch:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def text(self, s, x, y, size=0.25):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")


def place(sch, dv, x, y):
    if dv.kind in ("nmos", "pmos"):
        model = "sg13_hv_" + dv.kind
        props = (f"name={dv.name} l={fmt_len(dv.l)} w={fmt_len(dv.w)} ng={dv.ng} m=1 "
                 f"model={model} spiceprefix=X")
        sch.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{{props}}}")
        d, g, s, b = dv.pins
        top, bottom = (d, s) if dv.kind == "nmos" else (s, d)
        sch.label(x - 20, y, g)
        sch.wire(x + 20, y - 30, x + 20, y - 60, top)
        sch.label(x + 20, y - 60, top, 1)
        sch.wire(x + 20, y + 30, x + 20, y + 60, bottom)
        sch.label(x + 20, y + 60, bottom, 1)
        sch.wire(x + 20, y, x + 100, y, b)
        sch.label(x + 100, y, b, 1)
        note_x = x + 160
    else:
        top, bottom = dv.pins
        if dv.kind in ("rppd", "rhigh"):
            props = (f"name={dv.name} w={fmt_si(dv.w)} l={fmt_si(dv.l)} model={dv.kind} "
                     f"body=vss spiceprefix=X b={dv.b} m=1")
            sch.lines.append(f"C {{sg13g2_pr/{dv.kind}.sym}} {x} {y} 0 0 {{{props}}}")
        else:
            props = f"name={dv.name} model=cap_cmim w={fmt_si(dv.w)} l={fmt_si(dv.l)} m=1 spiceprefix=X"
            sch.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{{props}}}")
        sch.wire(x, y - 30, x, y - 60, top)
        sch.label(x, y - 60, top, 1)
        sch.wire(x, y + 30, x, y + 60, bottom)
        sch.label(x, y + 60, bottom, 1)
        note_x = x + 160
    if dv.note:
        sch.text(dv.note, note_x, y + 40, 0.2)


def schematic(devs, header_notes):
    by_name = {dv.name: dv for dv in devs}
    sch = Sch()
    used = set()
    for title, gc, gr, rows in GROUPS:
        gx = X0 + gc * DX
        gy = Y0 + gr * DY
        sch.text(title, gx - 60, gy - 120, 0.5)
        for r, row in enumerate(rows):
            for c, name in enumerate(row):
                if name is None:
                    continue
                place(sch, by_name[name], gx + c * DX, gy + r * DY)
                used.add(name)
    missing = set(by_name) - used
    if missing:
        raise SystemExit(f"not placed: {sorted(missing)}")

    # cell pins
    for i, port in enumerate(design.PORTS):
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[design.PORT_DIR[port]]
        sch.lines.append(f"C {{{kind}.sym}} {X0 - 200} {Y0 + i * 40} 0 0 {{name=p{i + 1} lab={port}}}")
    for i, (s, x, y) in enumerate(header_notes):
        sch.text(s, x, y, 0.3)

    head = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(head + sch.lines) + "\n"


def symbol():
    left = ["vdd", "vss", "iref", "agnd"]
    right = ["ivtoi", "icccs", "icmfb", "vcp", "vcn", "vwell"]
    h = 20 * (len(right) + 1)
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
           'K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}',
           "V {}", "S {}", "E {}",
           f"L 4 -80 -{h // 2} 80 -{h // 2} {{}}", f"L 4 80 -{h // 2} 80 {h // 2} {{}}",
           f"L 4 80 {h // 2} -80 {h // 2} {{}}", f"L 4 -80 {h // 2} -80 -{h // 2} {{}}"]
    pins = []
    for i, name in enumerate(left):
        y = -h // 2 + 20 * (i + 1)
        pins.append((name, -100, y, -80))
    for i, name in enumerate(right):
        y = -h // 2 + 20 * (i + 1)
        pins.append((name, 100, y, 80))
    order = {n: i for i, n in enumerate(design.PORTS)}
    pins.sort(key=lambda p: order[p[0]])
    for name, x, y, xb in pins:
        out.append(f"L 7 {x} {y} {xb} {y} {{}}")
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={design.PORT_DIR[name]}}}")
        if x < 0:
            out.append(f"T {{{name}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"T {{{name}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -30 -{h // 2 + 20} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} -30 {h // 2 + 5} 0 0 0.25 0.25 {{}}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    p = dict(design.DEFAULT)
    p.update(design.FINAL)
    devs = design.build(p)
    open(sys.argv[1] + "/bias.sch", "w").write(schematic(devs, design.HEADER))
    open(sys.argv[1] + "/bias.sym", "w").write(symbol())
