"""Type out an xschem leaf schematic from a device list, with net labels placed on the pins."""

import re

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


MOS_PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}
TWO_PINS = {"p": (0, -30), "m": (0, 30)}


def turn(dx, dy, rotation=0, flip=0):
    """A pin offset after xschem's flip, then rotation in quarter turns clockwise."""
    if flip:
        dx = -dx
    for _ in range(rotation):
        dx, dy = -dy, dx
    return dx, dy


def symbol_pins(path):
    """Pin names and offsets of an xschem symbol, in its pin order."""
    pins = {}
    with open(path) as handle:
        for line in handle:
            box = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\S+)", line)
            if box:
                x1, y1, x2, y2 = (float(v) for v in box.groups()[:4])
                pins[box.group(5)] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
    return pins


class Drawing:
    """A leaf schematic drawn with wires: devices at given places, wires given as polylines of one net each.

    Wires are cut wherever a pin or another wire of the same net ends on them, so every joint is an end point,
    and a wire that touches a point of another net is refused.
    """

    def __init__(self, source):
        self.source = source
        self.ports = []
        self.devices = []
        self.wires = []
        self.labels = []
        self.texts = []
        self.pins = []

    def mos(self, kind, name, x, y, nets, w, l, note=None, note_at=None, rotation=0, flip=0):
        model = f"sg13_lv_{kind}"
        self.devices.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} {rotation} {flip} {{name={name} l={l} w={w} ng=1 m=1 model={model} spiceprefix=X}}")
        pins = {pin: (x + dx, y + dy) for pin, (dx, dy) in
                ((pin, turn(dx, dy, rotation, flip)) for pin, (dx, dy) in MOS_PINS[kind].items())}
        for pin, (px, py) in pins.items():
            self.pins.append((px, py, nets[pin], f"{name}.{pin}"))
        if note:
            self.text(note, *(note_at or (x + 30, y - 25)))
        return pins

    def subcircuit(self, symbol, name, x, y, nets, path):
        """An instance of one of our own symbols; path is the symbol file, symbol the name the sheet uses."""
        pins = {pin: (x + dx, y + dy) for pin, (dx, dy) in symbol_pins(path).items()}
        self.devices.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}}}")
        for pin, (px, py) in pins.items():
            self.pins.append((px, py, nets[pin], f"{name}.{pin}"))
        return pins

    def mim(self, name, x, y, p, m, w, l, note=None, note_at=None, flip=0):
        self.devices.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 {flip} {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
        self._two(name, x, y, p, m, note, note_at)

    def capacitor(self, name, x, y, p, m, value, note=None, note_at=None):
        self.devices.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self._two(name, x, y, p, m, note, note_at)

    def _two(self, name, x, y, p, m, note, note_at):
        self.pins.append((x, y - 30, p, f"{name}.p"))
        self.pins.append((x, y + 30, m, f"{name}.m"))
        if note:
            self.text(note, *(note_at or (x + 20, y - 10)))

    def wire(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{net}: wires run horizontally or vertically")
            self.wires.append((x1, y1, x2, y2, net))

    def label(self, x, y, net, left=True):
        """A net label on a pin or a wire end; used for ports and long returns only."""
        self.labels.append(f"C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name=l{len(self.labels) + 1} lab={net}}}")
        self.pins.append((x, y, net, f"label {net}"))

    def port(self, kind, net, x, y, flip=None):
        """A port symbol, placed on a wire end or a pin of its net."""
        self.ports.append((kind, net, x, y, (kind == "opin") if flip is None else flip))
        self.pins.append((x, y, net, f"label {net}"))

    def text(self, note, x, y, size=0.2):
        self.texts.append(f"T {{{note}}} {x} {y} 0 0 {size} {size} {{}}")

    @staticmethod
    def _inside(point, wire):
        x, y = point
        x1, y1, x2, y2, _ = wire
        if x1 == x2 == x:
            return min(y1, y2) < y < max(y1, y2)
        if y1 == y2 == y:
            return min(x1, x2) < x < max(x1, x2)
        return False

    def _cut(self):
        ends = [(x, y, net) for x, y, net, _ in self.pins]
        for x1, y1, x2, y2, net in self.wires:
            ends += [(x1, y1, net), (x2, y2, net)]
        pieces = []
        for wire in self.wires:
            x1, y1, x2, y2, net = wire
            cuts = set()
            for x, y, other in ends:
                if self._inside((x, y), wire) or (x, y) in ((x1, y1), (x2, y2)):
                    if other != net:
                        raise ValueError(f"wire of {net} touches {other} at {x} {y}")
                    if self._inside((x, y), wire):
                        cuts.add((x, y))
            points = sorted(cuts | {(x1, y1), (x2, y2)})
            pieces += [(a, b, net) for a, b in zip(points, points[1:])]
        return pieces

    def _check_pins(self, pieces):
        ends = {}
        for (x1, y1), (x2, y2), net in pieces:
            ends.setdefault((x1, y1), set()).add(net)
            ends.setdefault((x2, y2), set()).add(net)
        for x, y, net, what in self.pins:
            if what.startswith("label"):
                continue
            here = ends.get((x, y), set())
            labelled = any(px == x and py == y and w.startswith("label") and n == net for px, py, n, w in self.pins)
            if here - {net} or not (here or labelled):
                raise ValueError(f"{what} at {x} {y} should join {net}, finds {sorted(here) or 'nothing'}")

    def write(self, path, order=()):
        """Write the sheet; order lists the port names in the subcircuit's pin order."""
        pieces = self._cut()
        self._check_pins(pieces)
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{Drawn by xschem/generate/{self.source}. Edit the script, then run make schematics.}} 0 -260 0 0 0.3 0.3 {{}}"]
        lines += self.texts + self.devices + self.labels
        lines += [f"N {x1} {y1} {x2} {y2} {{lab={net}}}" for (x1, y1), (x2, y2), net in pieces]

        # name every inner net on its longest piece, so the netlist and the probes use the sheet's names
        named = {net for _, _, net, what in self.pins if what.startswith("label")}
        longest = {}
        for (x1, y1), (x2, y2), net in pieces:
            length = abs(x2 - x1) + abs(y2 - y1)
            if net not in named and length > longest.get(net, (0,))[0]:
                longest[net] = (length, (x1 + x2) // 2, (y1 + y2) // 2)
        for k, (net, (_, x, y)) in enumerate(sorted(longest.items())):
            lines.append(f"C {{lab_wire.sym}} {x} {y} 0 0 {{name=w{k + 1} sig_type=std_logic lab={net}}}")
        ports = sorted(self.ports, key=lambda port: list(order).index(port[1]) if port[1] in order else len(order))
        for k, (kind, net, x, y, flip) in enumerate(ports):
            lines.append(f"C {{{kind}.sym}} {x} {y} 0 {int(flip)} {{name=p{k + 1} lab={net}}}")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")


NMOS, PMOS = ("0.15u", "0.13u"), ("0.3u", "0.13u")


class Sheet(Drawing):
    """A drawing with its supply rail at the top and vss at the bottom, and every bulk on its rail's label."""

    def __init__(self, source, supply, vdd, vss):
        super().__init__(source)
        self.supply, self.vdd, self.vss = supply, vdd, vss

    def device(self, kind, name, x, y, nets, size, rotation=0, flip=0, reach=70):
        """A transistor whose bulk goes out past its size text to its rail's label."""
        body = self.supply if kind == "pmos" else "vss"
        pins = self.mos(kind, name, x, y, dict(nets, b=body), *size, rotation=rotation, flip=flip)
        bx, by = pins["b"]
        if rotation == 0:
            end = (bx - reach if flip else bx + reach, by)
            self.wire(body, (bx, by), end)
            self.label(*end, body, left=bool(flip))
        return pins

    def rail(self, pin):
        """Source pin straight up to the supply or down to vss."""
        net, y = (self.supply, self.vdd) if pin[1] < (self.vdd + self.vss) / 2 else ("vss", self.vss)
        self.wire(net, pin, (pin[0], y))

    def inverter(self, names, x, top, bottom, a, y, sizes=(PMOS, NMOS)):
        """A pmos over an nmos, input on the left and output on the right, both at mid height."""
        p = self.device("pmos", names[0], x, top, dict(d=y, g=a, s=self.supply), sizes[0])
        n = self.device("nmos", names[1], x, bottom, dict(d=y, g=a, s="vss"), sizes[1])
        self.rail(p["s"])
        self.rail(n["s"])
        self.wire(a, p["g"], n["g"])
        self.wire(y, p["d"], n["d"])
        middle = (top + bottom) // 2
        return (x - 20, middle), (x + 20, middle)

    def pass_gate(self, names, x, y, left, right, drains, gates, sizes=(PMOS, NMOS)):
        """A transmission gate on its side from left to right, the pmos gate up and the nmos gate down.

        names, drains and gates are (pmos, nmos); drains names the net on each device's drain.
        """
        turned = {("pmos", True): (1, 0), ("pmos", False): (3, 1), ("nmos", True): (3, 0), ("nmos", False): (1, 1)}
        devices = {}
        # placed in name order, which xschem keeps in the netlist
        for kind, name, drain, gate, offset in sorted(zip(("pmos", "nmos"), names, drains, gates, (-120, 120)),
                                                      key=lambda device: int(device[1].lstrip("M"))):
            source = right if drain == left else left
            rotation, flip = turned[kind, drain == left]
            device = self.device(kind, name, x, y + offset, dict(d=drain, g=gate, s=source),
                                 sizes[kind == "nmos"], rotation=rotation, flip=flip)
            bx, by = device["b"]
            body = (bx, by + 80 if kind == "pmos" else by - 80)
            net = self.supply if kind == "pmos" else "vss"
            self.wire(net, device["b"], body)
            self.label(*body, net)
            devices[kind] = {device["d"][0]: device["d"], device["s"][0]: device["s"], "g": device["g"]}
        p, n = devices["pmos"], devices["nmos"]
        self.wire(left, p[x - 30], n[x - 30])
        self.wire(right, p[x + 30], n[x + 30])
        return (x - 30, y), (x + 30, y), p["g"], n["g"]
