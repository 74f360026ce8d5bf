"""Schematic writer for xschem"""

PRIMITIVES = {
    # symbol, pin offsets in symbol order
    "nmos": ("sg13g2_pr/sg13_lv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pmos": ("sg13g2_pr/sg13_lv_pmos.sym", {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}),
}

COLUMN = 320
ROW = 160
PER_ROW = 8


class Sheet:
    def __init__(self, name, ports, title):
        self.name = name
        self.ports = ports
        self.title = title
        self.items = []

    def _add(self, kind, name, pins, attributes, note):
        self.items.append((kind, name, pins, attributes, note))

    def nmos(self, name, d, g, s, b, w, l, ng=1, note=""):
        self._add("nmos", name, {"D": d, "G": g, "S": s, "B": b},
                  f"w={w} l={l} ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X", note)

    def pmos(self, name, d, g, s, b, w, l, ng=1, note=""):
        self._add("pmos", name, {"D": d, "G": g, "S": s, "B": b},
                  f"w={w} l={l} ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X", note)

    def text(self):
        lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        lines.append("T {" + self.title + "} 0 -160 0 0 0.5 0.5 {}")
        lines.append("T {Written by xschem/generate.py. Change the generator, then run make schematics.} "
                     "0 -110 0 0 0.25 0.25 {}")
        for index, (port, direction) in enumerate(self.ports):
            symbol = {"in": "ipin.sym", "out": "opin.sym"}.get(direction, "iopin.sym")
            lines.append(f"C {{{symbol}}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
        label = 0
        for index, (kind, name, pins, attributes, note) in enumerate(self.items):
            x = (index % PER_ROW) * COLUMN
            y = 200 + (index // PER_ROW) * ROW
            symbol, offsets = PRIMITIVES[kind]
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} {attributes}}}")
            for pin, net in pins.items():
                dx, dy = offsets[pin]
                label += 1
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} lab={net}}}")
            if note:
                lines.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.15 0.15 {{}}")
        return "\n".join(lines) + "\n"
