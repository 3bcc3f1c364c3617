"""Writer of xschem schematic and symbol text"""

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

MOS_EXTRA = (
    "nf=1\nmult=1\n"
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0\n"
)

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
}


class Schematic:
    def __init__(self):
        self.lines = []
        self.label_count = 0
        self.pin_count = 0

    def label(self, x, y, net, right=False):
        self.label_count += 1
        rot = 2 if right else 0
        self.lines.append(
            f"C {{devices/lab_pin.sym}} {x} {y} {rot} 0 {{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def port(self, kind, net, x, y):
        self.pin_count += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.pin_count} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def device(self, kind, name, x, y, nets, size, note=None):
        if kind in ("nfet", "pfet"):
            w, l = size
            attrs = f"name={name}\nL={l}\nW={w}\n" + MOS_EXTRA + f"model={kind}_01v8\nspiceprefix=X\n"
            symbol = f"sky130_fd_pr/{kind}_01v8.sym"
        elif kind == "cap":
            w, l = size
            attrs = f"name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X"
            symbol = "sky130_fd_pr/cap_mim_m3_1.sym"
        elif kind == "res":
            w, l = size
            attrs = f"name={name}\nW={w}\nL={l}\nmodel=res_high_po\nspiceprefix=X\nmult=1"
            symbol = "sky130_fd_pr/res_high_po.sym"
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, (dx, dy) in PINS[kind].items():
            self.label(x + dx, y + dy, nets[pin], right=dx > 0)
        if note:
            self.text(x + 60, y - 20, note)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER + "\n".join(self.lines) + "\n")


def symbol(path, ports, parameters=None):
    """ports: list of (name, dir) in subckt order; parameters: dict of defaults."""
    parameters = parameters or {}
    fmt = "@name @pinlist @symname" + "".join(f" {k}=@{k}" for k in parameters)
    template = "name=x1" + "".join(f" {k}={v}" for k, v in parameters.items())
    left = [p for p in ports]
    height = 20 * len(left) + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}",
           "G {}",
           f"K {{type=subcircuit\nformat=\"{fmt}\"\ntemplate=\"{template}\"\n}}",
           "V {}", "S {}", "E {}",
           f"L 4 -60 -20 60 -20 {{}}",
           f"L 4 -60 {height} 60 {height} {{}}",
           f"L 4 -60 -20 -60 {height} {{}}",
           f"L 4 60 -20 60 {height} {{}}"]
    for index, (name, direction) in enumerate(ports):
        y = 20 * index
        out.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={name} dir={direction}}}")
        out.append(f"L 7 -80 {y} -60 {y} {{}}")
        out.append(f"T {{{name}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
    out.append(f"T {{@symname}} -50 {height + 5} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} -50 -40 0 0 0.2 0.2 {{}}")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
