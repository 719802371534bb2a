"""Drawing helpers for the cell scripts: kit symbols, wires, pins and labels in xschem's format."""

# pin offsets of the kit symbols, unflipped
OFFSETS = {
    "sg13_lv_pmos": {"S": (20, -30), "D": (20, 30), "G": (-20, 0), "B": (20, 0)},
    "sg13_lv_nmos": {"D": (20, -30), "S": (20, 30), "G": (-20, 0), "B": (20, 0)},
    "cap_cmim": {"top": (0, -30), "bottom": (0, 30)},
    "capa": {"top": (0, -30), "bottom": (0, 30)},
}

PITCH = 80


class Sheet:
    def __init__(self, title):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.text(title, -940, -620, 0.4)

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, *points, net=None):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")
        if net:
            self.labels += 1
            x, y = points[1]
            self.lines.append(f"C {{lab_wire.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def label(self, x, y, net, right=True):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def ports(self, ports):
        for number, (kind, net) in enumerate(ports, 1):
            self.lines.append(f"C {{{kind}.sym}} -900 {-560 + 40 * number} 0 0 {{name=p{number} lab={net}}}")

    def mos(self, kind, name, x, y, w, l):
        self.lines.append(f"C {{sg13g2_pr/{kind}.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={l} w={w} ng=1 m=1 model={kind} spiceprefix=X}}")
        return {pin: (x + dx, y + dy) for pin, (dx, dy) in OFFSETS[kind].items()}

    def cap(self, name, x, y, w, l, upside_down=False):
        turn = 2 if upside_down else 0
        sign = -1 if upside_down else 1
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} {turn} 0 "
                          f"{{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
        return {pin: (x + sign * dx, y + sign * dy) for pin, (dx, dy) in OFFSETS["cap_cmim"].items()}

    def load(self, name, x, y, value):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        return {pin: (x + dx, y + dy) for pin, (dx, dy) in OFFSETS["capa"].items()}

    def stack(self, name, x, top, count, w, l, gate_net=None):
        """NMOS devices in series from top to bottom; returns (drain, source, gate) of the whole."""
        devices = [self.mos("sg13_lv_nmos", f"{name}{chr(65 + n)}", x, top + PITCH * n, w, l)
                   for n in range(count)]
        for upper, lower in zip(devices, devices[1:]):
            self.wire(upper["S"], lower["D"])
            self.wire(upper["G"], lower["G"])
        self.body(devices, "VSS")
        if gate_net:
            self.label(*devices[0]["G"], gate_net, right=False)
        return devices[0]["D"], devices[-1]["S"], devices[0]["G"]

    def body(self, devices, net):
        """bulk pins joined by a line beside the devices, labelled once at its foot"""
        taps = [(pins["B"][0] + 20, pins["B"][1]) for pins in devices]
        for pins, tap in zip(devices, taps):
            self.wire(pins["B"], tap)
        if len(taps) > 1:
            self.wire(*taps)
        self.label(*taps[-1], net)

    def write(self):
        return "\n".join(self.lines) + "\n"
