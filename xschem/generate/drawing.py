"""Wired xschem leaf schematics: devices at given places, wires between their pins, labels for ports only."""

# pin offsets of the kit's symbols, unrotated and unflipped
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "rhigh": {"p": (0, -30), "m": (0, 30)},
    "cap": {"p": (0, -30), "m": (0, 30)},
}


class Drawing:
    def __init__(self, source):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = 0
        self.source = source
        self.ports = {}

    def _name(self):
        self.count += 1
        return f"l{self.count}"

    def mos(self, kind, name, x, y, w, l, ng=1, flip=False):
        """A transistor at (x, y); flip puts its gate on the right. Returns its pin positions."""
        model = f"sg13_lv_{kind}"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 {1 if flip else 0} "
                          f"{{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        return {pin: (x - dx if flip else x + dx, y + dy) for pin, (dx, dy) in PINS[kind].items()}

    def rhigh(self, name, x, y, w, l, body):
        self.lines.append(f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 "
                          f"{{name={name} w={w} l={l} model=rhigh body={body} spiceprefix=X b=0 m=1}}")
        return {pin: (x + dx, y + dy) for pin, (dx, dy) in PINS["rhigh"].items()}

    def wire(self, net, *points):
        """A run of straight wires through the points; a corner between two points goes horizontal first."""
        path = [points[0]]
        for x, y in points[1:]:
            px, py = path[-1]
            if px != x and py != y:
                path.append((x, py))
            path.append((x, y))
        for (x1, y1), (x2, y2) in zip(path, path[1:]):
            if (x1, y1) != (x2, y2):
                self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, net, point, left=False):
        """A net label at a pin or wire end, for ports and long returns only."""
        x, y = point
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name={self._name()} lab={net}}}")

    def port(self, kind, net, point, left=True):
        """A port symbol (ipin, opin, iopin) whose pin sits at point, drawn to its left or right."""
        x, y = point
        flip = (kind == "ipin") != left
        self.ports[net] = f"C {{{kind}.sym}} {x} {y} 0 {1 if flip else 0} {{name=p_{net} lab={net}}}"

    def body(self, net, device, reach=80):
        """A bulk pin taken out to the right past the device's size text, with its rail's label."""
        x, y = device["b"]
        self.wire(net, (x, y), (x + reach, y))
        self.label(net, (x + reach, y))

    def note(self, device, *lines):
        """A reason beside a device, above its size text."""
        x, y = device["g"][0] + 60, device["g"][1] - 80
        for k, line in enumerate(lines):
            self.text(line, x, y + 15 * k)

    def text(self, note, x, y, size=0.2):
        self.lines.append(f"T {{{note}}} {x} {y} 0 0 {size} {size} {{}}")

    def write(self, path, order):
        """The ports are written first, in the subcircuit's port order."""
        self.lines[6:6] = [self.ports[net] for net in order]
        self.text(f"Typed out by xschem/generate/{self.source}. Edit the script, then run make schematics.",
                  -100, -260, 0.3)
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
