"""xschem sheet writer for the leaf cells"""

PRIMITIVES = "sky130_fd_pr"
JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

# Pin places of each symbol, relative to its origin
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "res": {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}


class Sheet:
    """A schematic whose devices connect through net labels placed on their pins."""

    def __init__(self, title, generator):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.label_count = 0
        self.text(-400, -800, title)
        self.text(-400, -770, f"Written by {generator}. Change the sizes there and run make sheets.")

    def label(self, x, y, net):
        self.label_count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def ports(self, ports, x=-400, y=-600):
        for index, (direction, net) in enumerate(ports):
            self.lines.append(f"C {{devices/{direction}.sym}} {x} {y + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def place(self, kind, symbol, attributes, x, y, nets, note=""):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net)
        if note:
            self.text(x + 60, y - 20, note)

    def mos(self, name, model, width, length, x, y, d, g, s, b, note="", fingers=1, mult=1):
        kind = "pmos" if model.startswith("pfet") else "nmos"
        attributes = f"name={name} L={length} W={width} nf={fingers} mult={mult} {JUNCTIONS} model={model} spiceprefix=X"
        self.place(kind, f"{PRIMITIVES}/{model}.sym", attributes, x, y, {"d": d, "g": g, "s": s, "b": b}, note)

    def gate(self, name, x, y, a, b, enable, enable_b, width, mult=1, length=0.15, nmodel="nfet_01v8", pmodel="pfet_01v8"):
        """A transmission gate of equal NMOS and PMOS."""
        self.mos(f"MN_{name}", nmodel, width, length, x, y, a, enable, b, "vss", mult=mult)
        self.mos(f"MP_{name}", pmodel, width, length, x + 120, y, b, enable_b, a, "vdd", mult=mult)

    def inverter(self, name, x, y, a, out):
        self.mos(f"MP_inv_{name}", "pfet_01v8", 2, 0.15, x, y - 40, out, a, "vdd", "vdd")
        self.mos(f"MN_inv_{name}", "nfet_01v8", 1, 0.15, x, y + 40, out, a, "vss", "vss")

    def mim(self, name, x, y, top, bottom, note="", count=1, side=4):
        """count separate unit instances, each with its own mismatch draw."""
        instance = f"{name}[{count - 1}:0]" if count > 1 else name
        attributes = f"name={instance} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X"
        self.place("mim", f"{PRIMITIVES}/cap_mim_m3_1.sym", attributes, x, y, {"c0": top, "c1": bottom}, note)

    def resistor(self, name, length, x, y, p, m, body, note=""):
        attributes = f"name={name} L={length} model=res_high_po_0p69 spiceprefix=X mult=1"
        self.place("res", f"{PRIMITIVES}/res_high_po_0p69.sym", attributes, x, y, {"p": p, "m": m, "b": body}, note)

    def wire_load(self, name, value, x, y, net, note="wire-load estimate, removed once drawn"):
        self.place("capa", "devices/capa.sym", f"name={name} m=1 value={value}", x, y, {"p": net, "m": "vss"}, note)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
        print(f"wrote {path}")
