# kirtrim layout helpers

import pya

# SG13G2 drawing layers (the kit's layer map), and their label datatype
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "NWell": (31, 0), "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
          "TopMetal2": (134, 0), "prBoundary": (189, 4)}
METAL = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LABEL_DATATYPE = 25

# Via cut and the narrowest track used for signals, in um
CUT = 0.19
TRACK = 0.3


def snap(value, grid=0.05):
    return round(value / grid) * grid


class Device:
    """One PCell variant of a MOS device, and where its source/drain columns and gates lie"""

    def __init__(self, sheet, kind, width, length, fingers):
        self.cell = sheet.pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        boxes = {name: [shape.dbbox() for shape in self.cell.each_shape(sheet.index(name))]
                 for name in ("Metal1", "GatPoly", "Activ")}
        self.columns = sorted(box.center().x for box in boxes["Metal1"])
        self.gates = sorted((box.left, box.right) for box in boxes["GatPoly"])
        self.length = max(box.right for box in boxes["Activ"])
        self.width = width / fingers
        self.sheet = sheet

    def place(self, trans):
        self.sheet.place(self.cell, trans)


class Sheet:
    """One top cell of a new layout in the kit's technology, with its shapes and substrate ties"""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {}
        for layer in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "Via1", "Metal2", "Via2", "Metal3",
                      "Via3", "Metal4", "Via4", "Metal5"):
            self.index(layer)
        self.ties = []

    def index(self, name):
        if name not in self.layers:
            self.layers[name] = self.layout.layer(*LAYERS[name])
        return self.layers[name]

    # Shapes
    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index(layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, level, text, x, y):
        """A port's name on metal level, in the top cell"""
        self.top.shapes(self.layout.layer(LAYERS[METAL[level]][0], LABEL_DATATYPE)).insert(pya.DText(text, x, y))

    def hline(self, level, x0, x1, y, width=TRACK):
        self.rect(METAL[level], min(x0, x1) - 0.15, y - width / 2, max(x0, x1) + 0.15, y + width / 2)

    def vline(self, level, x, y0, y1, width=TRACK):
        self.rect(METAL[level], x - width / 2, min(y0, y1) - 0.15, x + width / 2, max(y0, y1) + 0.15)

    def via(self, level, x, y):
        self.rect(f"Via{level}", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high, with a pad on each metal between"""
        for level in range(low, high):
            self.via(level, x, y)
            if level > low:
                self.rect(METAL[level], x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    # Devices
    def pcell(self, kind, **parameters):
        """A variant of one of the kit's PCells (library SG13_dev), parameters as the kit's strings"""
        cell = self.layout.create_cell(kind, "SG13_dev", parameters)
        if cell is None:
            raise ValueError(f"the kit has no PCell {kind}")
        return cell

    def device(self, kind, width, length, fingers=1):
        return Device(self, kind, width, length, fingers)

    def place(self, cell, trans):
        """One instance of cell at trans (a DTrans), in the top cell"""
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    # Substrate ties
    def tie(self, x0, y0, x1, y1):
        """A substrate tie strip, given by its pSD box; drawn by draw_ties"""
        self.ties.append(pya.DBox(x0, y0, x1, y1))

    def draw_ties(self):
        """Draw every tie strip: pSD, Activ, Metal1 and a row of contacts that keeps 0.3 um clear of
        every other strip, so that none crowd at a junction"""
        for box in self.ties:
            self.rect("pSD", box.left, box.bottom, box.right, box.top)
            self.rect("Activ", box.left + 0.03, box.bottom + 0.03, box.right - 0.03, box.top - 0.03)
            self.rect("Metal1", box.left + 0.1, box.bottom + 0.1, box.right - 0.1, box.top - 0.1)
            along_x = box.width() > box.height()
            start, stop = (box.left, box.right) if along_x else (box.bottom, box.top)
            middle = box.center().y if along_x else box.center().x
            others = [other.enlarged(pya.DVector(0.3, 0.3)) for other in self.ties if other is not box]
            position = start + 0.1
            while position + 0.16 <= stop - 0.1:
                contact = pya.DBox(position, middle - 0.08, position + 0.16, middle + 0.08) if along_x else \
                    pya.DBox(middle - 0.08, position, middle + 0.08, position + 0.16)
                if not any(other.overlaps(contact) for other in others):
                    self.rect("Cont", contact.left, contact.bottom, contact.right, contact.top)
                position += 0.36

    def write(self, path):
        """Write the layout and print the top cell's size"""
        self.layout.write(path)
        box = self.top.dbbox()
        name = self.top.name
        print(f"wrote {path}: {name} {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


# Assembly: leaves read from their GDS, and their port labels
def read_leaf(sheet, path):
    """The top cell of a leaf's GDS, copied into the sheet's layout as a cell of its own"""
    source = pya.Layout()
    source.read(path)
    cell = sheet.layout.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    return cell


def leaf_pins(sheet, cell):
    """Each port label of a leaf's top cell: name -> [(metal level, DPoint)]"""
    levels = {LAYERS[name][0]: level for level, name in enumerate(METAL) if name}
    pins = {}
    for index in sheet.layout.layer_indexes():
        info = sheet.layout.get_info(index)
        if info.datatype != LABEL_DATATYPE or info.layer not in levels:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                pins.setdefault(text.string, []).append((levels[info.layer], pya.DPoint(text.x, text.y)))
    return pins


def wire(sheet, points, levels, width=TRACK):
    """A wire through points, each segment straight on its own metal level, with a via stack
    wherever the level changes"""
    for (start, end), level in zip(zip(points, points[1:]), levels):
        if start.y == end.y:
            sheet.hline(level, start.x, end.x, start.y, width)
        else:
            sheet.vline(level, start.x, start.y, end.y, width)
    for point, low, high in zip(points[1:-1], levels, levels[1:]):
        if low != high:
            sheet.stack(point.x, point.y, min(low, high), max(low, high))


def ladder_section(sheet, section, x, y, ties, dummy):
    """Place a ladder section turned so that its fingers run across the row, its left edge at x and
    its bottom at y, and strap its gates in poly on its right-hand side. A dummy's gate, source and
    drain go to the tie columns at the two x places of ties, its own and the next column's.
    Returns the lower and upper end of the strap's contacts."""
    width, height = section.width, section.length
    section.place(pya.DTrans(pya.DVector(x + width, y)) * pya.DTrans.R90)

    # Strap the gates on the right-hand side
    sheet.rect("GatPoly", x + width + 0.1, y + section.gates[0][0], x + width + 0.46, y + section.gates[-1][1])
    contacts = [y + snap(low + (high - low) * share) for low, high in section.gates for share in (0.2, 0.5, 0.8)]
    for contact in contacts:
        sheet.rect("Cont", x + width + 0.22, contact - 0.08, x + width + 0.38, contact + 0.08)
    strap = min(contacts) - 0.13, max(contacts) + 0.13

    # Short a dummy's gate, source and drain to the tie columns beside it
    if dummy:
        own, following = ties
        sheet.rect("Metal1", x + width + 0.22, strap[0], x + width + 0.38, strap[1])
        sheet.rect("Metal1", x + width + 0.22, y + height / 2 - 0.08, following + 0.08, y + height / 2 + 0.08)
        sheet.rect("Metal1", x, y, x + 0.16, y + height)
        sheet.rect("Metal1", own - 0.08, y + height / 2 - 0.08, x + 0.16, y + height / 2 + 0.08)
    return strap


def section_bar(sheet, section, left, bar, y, parity):
    """Join every other source/drain strip of a turned section (parity 0 the end strips, 1 the
    middle ones) on a Metal2 bar of width bar from x = left, with Via1 along each strip"""
    sheet.rect("Metal2", left, y + section.columns[0] - 0.145, left + bar, y + section.columns[-1] + 0.145)
    for number, centre in enumerate(section.columns):
        if number % 2 == parity:
            sheet.rect("Metal1", left + 0.005, y + centre - 0.105, left + bar - 0.005, y + centre + 0.105)
            for step in range(int((bar + 0.11) / 0.41)):
                sheet.via(1, left + 0.15 + 0.41 * step, y + centre)
