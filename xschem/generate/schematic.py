"""Type out an xschem leaf schematic from a device list, with net labels placed on the pins."""

PIN_OFFSETS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "cap": {"p": (0, -30), "m": (0, 30)},
    "rhigh": {"p": (0, -30), "m": (0, 30)},
}


class Schematic:
    def __init__(self, source, ports=()):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{Typed out by xschem/generate/{source}. Edit the script, then run make schematics.}} -400 -600 0 0 0.3 0.3 {{}}"]
        self.label = 0
        self.count = 0
        self.devices = 0
        self.pins = []
        for kind, net in ports:
            self.pin(kind, net)

    def _lab(self, x, y, net, left):
        self.label += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name=l{self.label} lab={net}}}")

    def _place(self):
        column, row = divmod(self.count, 8)
        self.count += 1
        return 300 + column * 260, row * 200

    def _labels(self, kind, x, y, nets):
        for pin, (dx, dy) in PIN_OFFSETS[kind].items():
            self._lab(x + dx, y + dy, nets[pin], pin == "g")

    def mos(self, kind, name, d, g, s, b, w, l, note=None, ng=1):
        x, y = self._place()
        model = f"sg13_lv_{kind}"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        self._labels(kind, x, y, {"d": d, "g": g, "s": s, "b": b})
        if note:
            self.text(note, x + 40, y - 60)

    def numbered(self, kind, d, g, s, b, w, l, note=None):
        """A transistor named M1, M2 and so on in the order placed."""
        self.devices += 1
        self.mos(kind, f"M{self.devices}", d, g, s, b, w, l, note)

    def cap(self, name, p, m, w, l, note=None):
        x, y = self._place()
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
        self._labels("cap", x, y, {"p": p, "m": m})
        if note:
            self.text(note, x + 40, y - 60)

    def wire(self, name, p, m, value, note=None):
        """An estimated wire load, for simulation until the cell is drawn and extracted."""
        x, y = self._place()
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self._labels("cap", x, y, {"p": p, "m": m})
        if note:
            self.text(note, x + 40, y - 60)

    def rhigh(self, name, p, m, w, l, body, note=None):
        x, y = self._place()
        self.lines.append(f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rhigh body={body} spiceprefix=X b=0 m=1}}")
        self._labels("rhigh", x, y, {"p": p, "m": m})
        if note:
            self.text(note, x + 40, y - 60)

    def text(self, note, x, y):
        self.lines.append(f"T {{{note}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def pin(self, kind, net):
        self.pins.append(net)
        self.label += 1
        self.lines.append(f"C {{{kind}.sym}} -200 {-400 + 20 * len(self.pins)} 0 0 {{name=p{self.label} lab={net}}}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def write(path, ports, devices, notes=(), source="bias_and_input.py"):
    """Ports as (symbol, net); devices as (kind, name, nets, sizes, note)."""
    sheet = Schematic(source)
    for kind, net in ports:
        sheet.pin(kind, net)
    for kind, name, nets, sizes, note in devices:
        if kind in ("nmos", "pmos"):
            sheet.mos(kind, name, nets["d"], nets["g"], nets["s"], nets["b"], sizes["w"], sizes["l"], note, sizes.get("ng", 1))
        elif kind == "cap":
            sheet.cap(name, nets["p"], nets["m"], sizes["w"], sizes["l"], note)
        else:
            sheet.rhigh(name, nets["p"], nets["m"], sizes["w"], sizes["l"], sizes["body"], note)
    for k, text in enumerate(notes):
        sheet.text(text, -400, 200 + 40 * k)
    sheet.write(path)
