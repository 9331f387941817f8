"""Device list of the bias cell, the single source of its schematic and of a flat netlist for quick runs."""
import sys

PORTS = ["vdd", "vss", "iref", "agnd", "ivtoi", "icccs", "icmfb", "vcp", "vcn", "vwell"]
PORT_DIR = {"vdd": "inout", "vss": "inout", "iref": "in", "agnd": "in", "ivtoi": "out",
            "icccs": "out", "icmfb": "out", "vcp": "out", "vcn": "out", "vwell": "out"}


def rppd_len(r, w, b=0):
    """segment length for an rppd of value r with b bends"""
    leff = (r - 35e-6 / w) * (w + 6e-9) / 260.0
    return (leff - b * (1.081 * (w + 6e-9) + 0.18e-6)) / (b + 1)


def rppd_val(w, l, b=0):
    leff = (b + 1) * l + b * (1.081 * (w + 6e-9) + 0.18e-6)
    return 260.0 * leff / (w + 6e-9) + 35e-6 / w


def rhigh_val(w, l):
    return 1360.0 * l / (w - 0.04e-6) + 80e-6 / w


def rhigh_len(r, w):
    return (r - 80e-6 / w) * (w - 0.04e-6) / 1360.0


class Dev:
    def __init__(self, name, kind, pins, w=None, l=None, ng=1, note="", b=0):
        self.name, self.kind, self.pins = name, kind, pins
        self.w, self.l, self.ng, self.note, self.b = w, l, ng, note, b


P = {}  # tunables


def build(p):
    d = []
    def nm(n, pins, w, l, ng=1, note=""):
        d.append(Dev(n, "nmos", pins, w, l, ng, note))
    def pm(n, pins, w, l, ng=1, note=""):
        d.append(Dev(n, "pmos", pins, w, l, ng, note))
    def rp(n, pins, r, w=1e-6, note="", b=0):
        d.append(Dev(n, "rppd", pins, w, round(rppd_len(r, w, b) * 1e7) / 1e7, note=note, b=b))
    def rh(n, pins, r, w=0.5e-6, note=""):
        d.append(Dev(n, "rhigh", pins, w, round(rhigh_len(r, w) * 1e7) / 1e7, note=note))
    def cm(n, pins, w, l, note=""):
        d.append(Dev(n, "cmim", pins, w, l, note=note))

    # constant-gm core
    pm("MPA", ("pda", "pg", "vdd", "vdd"), 16e-6, 2e-6, 2, "W/L 8, Vsd 0.36 V at 10 uA, L 2u for match")
    pm("MPCA", ("nc", "pc", "pda", "vdd"), 16e-6, 1e-6, 2, "cascode, same W as MPA")
    rp("RCN", ("nc", "ng"), p["rc"], note="0.4 V at 10 uA biases MNCA/MNCB")
    nm("MNCA", ("ng", "nc", "ns1", "vss"), 8e-6, 1e-6, 1, "cascode, keeps MN1/MN2 Vds 0.43 V")
    nm("MN1", ("ns1", "ng", "vss", "vss"), 8e-6, 4e-6, 1, "W/L 2, Vov 0.32 V at 8.8 uA, L 4u for match")
    rh("RSH", ("ng", "vss"), p["rsh"], note="600k shunt: stable zero state, flattens drift")
    pm("MPB", ("pdb", "pg", "vdd", "vdd"), 16e-6, 2e-6, 2, "matches MPA")
    pm("MPCB", ("pg", "pc", "pdb", "vdd"), 16e-6, 1e-6, 2, "matches MPCA")
    rp("RCP", ("pg", "pc"), p["rc"], note="0.4 V at 10 uA biases the pMOS cascodes")
    nm("MNCB", ("pc", "nc", "ns2", "vss"), 8e-6, 1e-6, 1, "matches MNCA")
    nm("MN2", ("ns2", "ng", "nsr", "vss"), 64e-6, 4e-6, 8, "K = 8 fingers of MN1")
    rp("RDEG", ("nsr", "vss"), p["rdeg"], note="sets 10 uA per branch, 0.17 V")

    # start-up
    nm("MSTART", ("pg", "su", "vss", "vss"), 2e-6, 1e-6, 1, "pulls pg low while su is high")
    pm("MSUP", ("su", "vcn", "vdd", "vdd"), 0.5e-6, p["lsup"], 1, "W/L 1/120: under 0.4 uA once vcn is up")
    nm("MSENSE", ("su", "ng", "vss", "vss"), 4e-6, 4e-6, 1, "half of MN1, pulls su low once the core runs")
    cm("CSU", ("vdd", "su"), 8e-6, 8e-6, note="0.1 pF, su follows a fast ramp")

    # constant-gm outputs
    pm("MPO1", ("po1", "pg", "vdd", "vdd"), 32e-6, 2e-6, 4, "twice MPB: 20 uA")
    pm("MPCO1", ("ivtoi", "pc", "po1", "vdd"), 32e-6, 1e-6, 4, "twice MPCB, same Vsd as core")
    pm("MPO2", ("po2", "pg", "vdd", "vdd"), 32e-6, 2e-6, 4, "twice MPB: 20 uA")
    pm("MPCO2", ("icccs", "pc", "po2", "vdd"), 32e-6, 1e-6, 4, "twice MPCB, same Vsd as core")

    # iref input and mirrors
    rp("RCI", ("iref", "ngi"), p["rci"], note="0.3 V at 20 uA biases MNCI/MNCM/MNCW")
    nm("MNCI", ("ngi", "iref", "nsi", "vss"), 10e-6, 1e-6, 2, "cascode, W/L 10")
    nm("MNI", ("nsi", "ngi", "vss", "vss"), 20e-6, 4e-6, 2, "W/L 5, Vov 0.31 V at 20 uA, L 4u for match")
    nm("MNCM", ("pci", "iref", "nsm", "vss"), 5e-6, 1e-6, 1, "half of MNCI")
    nm("MNM", ("nsm", "ngi", "vss", "vss"), 10e-6, 4e-6, 1, "half of MNI: 10 uA")
    pm("MPI", ("pdi", "pgi", "vdd", "vdd"), 16e-6, 2e-6, 2, "same as MPB at 10 uA")
    pm("MPCI", ("pgi", "pci", "pdi", "vdd"), 16e-6, 1e-6, 2, "same as MPCB")
    rp("RCPI", ("pgi", "pci"), p["rc"], note="same as RCP")
    pm("MPO3", ("po3", "pgi", "vdd", "vdd"), 32e-6, 2e-6, 4, "twice MPI: 20 uA")
    pm("MPCO3", ("icmfb", "pci", "po3", "vdd"), 32e-6, 1e-6, 4, "twice MPCI")

    # vcn replica, 25 uA
    pm("MPN", ("pdn", "pg", "vdd", "vdd"), 40e-6, 2e-6, 5, "5 fingers of MPB: 25 uA")
    pm("MPCN", ("vcn", "pc", "pdn", "vdd"), 40e-6, 1e-6, 5, "5 fingers of MPCB")
    rp("RVCN", ("vcn", "vcnt"), p["rvcn"], note="20k: main Vds about Vov + 0.15 V")
    nm("MCN", ("vcnt", "vcn", "vcnx", "vss"), 5e-6, 0.5e-6, 1, "amplifier nMOS cascode finger")
    nm("MRN", ("vcnx", "vcnt", "vss", "vss"), 5e-6, 2e-6, 1, "amplifier nMOS main finger")

    # vcp replica, 10 uA
    pm("MRP", ("vcpx", "vcpt", "vdd", "vdd"), 4e-6, 1e-6, 1, "amplifier pMOS main, 10u scaled to 10 uA")
    pm("MCP", ("vcpt", "vcp", "vcpx", "vdd"), 4e-6, 0.5e-6, 1, "amplifier pMOS cascode, scaled to 10 uA")
    rp("RVCP", ("vcpt", "vcp"), p["rvcp"], note="63k: main Vsd about Vov + 0.19 V")
    nm("MCN2", ("vcp", "vcn", "vcpy", "vss"), 2e-6, 0.5e-6, 1, "MCN scaled to 10 uA")
    nm("MRN2", ("vcpy", "vcnt", "vss", "vss"), 2e-6, 2e-6, 1, "MRN scaled to 10 uA")

    # vwell amplifier
    nm("MT", ("ot", "vcnt", "vss", "vss"), 1e-6, 2e-6, 1, "MRN scaled to 5 uA tail")
    nm("MI1", ("oa", "fb", "ot", "vss"), p["win"], p["lin"], 1, "W/L 1, gm 20 uS, L 4u for offset")
    nm("MI2", ("ox", "agnd", "ot", "vss"), p["win"], p["lin"], 1, "matches MI1")
    pm("ML1", ("oa", "oa", "vdd", "vdd"), 4e-6, 2e-6, 1, "W/L 2 load at 2.5 uA")
    pm("ML2", ("ox", "oa", "vdd", "vdd"), 4e-6, 2e-6, 1, "matches ML1")
    pm("MO", ("vwell", "ox", "vdd", "vdd"), 24e-6, 2e-6, 6, "6 x ML2: 15 uA at the load density")
    nm("MOS", ("vwell", "vcnt", "vss", "vss"), 1e-6, 2e-6, 1, "5 uA standing sink")
    cm("CC", ("ox", "oz"), p["cc"], p["cc"], note="1.35 pF Miller, unity gain near 2.4 MHz")
    rp("RZ", ("oz", "vwell"), p["rz"], note="8k, near 1/gm of MO")
    rp("RW", ("vwell", "fb"), p["rw"], note="30k: 5 uA share of iref gives 0.15 V")
    rp("RX", ("fb", "vss"), p["rx"], note="11 x RW: agnd/RX gives the other 0.15 V", b=10)
    nm("MNCW", ("fb", "iref", "nsw", "vss"), 2.5e-6, 1e-6, 1, "quarter of MNCI")
    nm("MNW", ("nsw", "ngi", "vss", "vss"), 5e-6, 4e-6, 1, "quarter of MNI: 5 uA")
    cm("CW", ("vwell", "vss"), 36.5e-6, 36.5e-6, note="2 pF well decoupling")
    return d


def eng(x):
    for s, f in (("u", 1e-6), ("n", 1e-9)):
        if abs(x) >= f:
            v = x / f
            return ("%.4g" % v) + s
    return "%.4g" % x


def inst_line(dv):
    if dv.kind in ("nmos", "pmos"):
        model = "sg13_hv_" + dv.kind
        return f"X{dv.name} {' '.join(dv.pins)} {model} w={eng(dv.w)} l={eng(dv.l)} ng={dv.ng} m=1"
    if dv.kind in ("rppd", "rhigh"):
        return f"X{dv.name} {dv.pins[0]} {dv.pins[1]} vss {dv.kind} w={dv.w:.4g} l={dv.l:.4g} m=1 b={dv.b}"
    if dv.kind == "cmim":
        return f"X{dv.name} {dv.pins[0]} {dv.pins[1]} cap_cmim w={dv.w:.4g} l={dv.l:.4g} m=1"


def spice(devs, omit=()):
    out = [".subckt bias " + " ".join(PORTS)]
    for dv in devs:
        if dv.name in omit:
            continue
        out.append(inst_line(dv))
    out.append(".ends")
    return "\n".join(out) + "\n"


DEFAULT = dict(rc=40e3, rsh=600e3, rdeg=16e3, lsup=60e-6, rci=15e3, rvcn=20e3, rvcp=20e3,
               win=4e-6, lin=4e-6, cc=30e-6, rz=8e3, rw=30e3, rx=330e3)

FINAL = dict(rdeg=16.6e3, rvcp=63e3)

HEADER = [
    ("Typed out by xschem/generate/bias_schematic.py from xschem/generate/bias_design.py: change sizes there, not here.", 240, -140),
    ("RSH keeps the zero-current state stable, so the core needs MSTART to come up.", 240, -80),
    ("MSUP is weak once vcn is up, and MSENSE then holds su low.", 1200, -80),
    ("Half of the 0.3 V well offset is the iref share across RW, the other half is agnd across RW/RX.", 1200, 1740),
    ("The first moves with the rppd sheet resistance and the second with the supply.", 1200, 1770),
]

if __name__ == "__main__":
    p = dict(DEFAULT)
    p.update(FINAL)
    if len(sys.argv) > 1:
        p.update(eval(sys.argv[1]))
    sys.stdout.write(spice(build(p)))
