# kirtrim device rows and trunk channel

import pya

from cells import snap

SLOT = 0.6           # pitch of the stubs' x places, and of the trunks
S_BUS = -0.6         # centre of the source bus below the active
BUS = 0.28           # height of the Metal1 buses


class Mos:
    """One placed MOS PCell with its three buses"""

    def __init__(self, block, kind, width, length, fingers, x, y, nets, name=""):
        self.device = block.sheet.device(kind, width, length, fingers)
        self.kind, self.x, self.y, self.nets, self.name = kind, x, y, nets, name
        self.fw = self.device.width
        # the PCell draws some Metal1 columns twice, so take each place once
        self.columns = sorted({round(centre, 4) for centre in self.device.columns})
        assert len(self.columns) == fingers + 1, f"{name}: {len(self.columns)} columns for {fingers} fingers"
        self.length = self.device.length
        block.mos.append(self)
        self.draw(block)

    def draw(self, block):
        sheet, device, x, y, fw = block.sheet, self.device, self.x, self.y, self.fw
        device.place(pya.DTrans(pya.DVector(x, y)))
        rect = sheet.rect
        # Gate strap in poly above the active, a contact and a Via1 on each gate, and the Metal2 bar
        g_y = y + fw + 0.28
        rect("GatPoly", x + device.gates[0][0], y + fw + 0.1, x + device.gates[-1][1], y + fw + 0.46)
        for low, high in device.gates:
            middle = x + (low + high) / 2
            rect("Cont", middle - 0.30, g_y - 0.08, middle - 0.14, g_y + 0.08)
            rect("Metal1", middle - 0.45, g_y - 0.13, middle + 0.45, g_y + 0.13)
            sheet.via(1, middle + 0.2, g_y)
        sheet.hline(2, x + 0.15, x + self.length - 0.15, g_y)
        # Sources down to the bus below, drains up past the strap to the bus above
        d_y = y + fw + 0.95
        s_y = y + S_BUS
        for number, centre in enumerate(self.columns):
            cx = x + centre
            if number % 2 == 0:
                rect("Metal1", cx - 0.08, s_y, cx + 0.08, y + fw / 2)
            else:
                rect("Metal1", cx - 0.08, y + fw / 2, cx + 0.08, d_y)
        rect("Metal1", x, s_y - BUS / 2, x + self.length, s_y + BUS / 2)
        rect("Metal1", x, d_y - BUS / 2, x + self.length, d_y + BUS / 2)
        if self.name == "DUMMY":
            # A dummy has all three on one rail: its gate bar and drain bus join its source bus on a
            # strap left of the device, and only the source bus takes a stub
            assert len(set(self.nets)) == 1, "a dummy's drain, gate and source are one net"
            rect("Metal1", x - 0.45, s_y - BUS / 2, x - 0.2, d_y + BUS / 2)
            rect("Metal1", x - 0.45, s_y - BUS / 2, x, s_y + BUS / 2)
            rect("Metal1", x - 0.45, d_y - BUS / 2, x, d_y + BUS / 2)
            sheet.hline(2, x - 0.325, x + 0.3, g_y)
            sheet.via(1, x - 0.325, g_y)
            block.bus(self.nets[2], x, x + self.length, s_y, 1)
            return
        block.bus(self.nets[2], x, x + self.length, s_y, 1)
        block.bus(self.nets[1], x, x + self.length, g_y, 2)
        block.bus(self.nets[0], x, x + self.length, d_y, 1)

    @property
    def top(self):
        return self.y + self.fw + 0.95 + BUS / 2

    @property
    def bottom(self):
        return self.y + S_BUS - BUS / 2


class Block:
    """A sheet with MOS rows, buses and one channel of trunks

    Every device gets three buses across its whole length: the sources on Metal1 below the
    active, the gates strapped in poly and joined on a Metal2 bar above it, and the drains on
    Metal1 above the strap. Every net has one Metal4 trunk in the channel, and every bus reaches
    it on a Metal3 stub at an x of its own in the whole block, so that no two stubs meet however
    far they run over other devices. Nothing in the devices uses Metal3 or Metal4.
    """

    def __init__(self, sheet):
        self.sheet = sheet
        self.mos = []
        self.buses = []      # (net, x0, x1, y, level)
        self.extra = {}      # net: x places that its trunk must reach
        self.used = []       # (x, y0, y1) of every stub drawn
        self.trunks = {}

    def bus(self, net, x0, x1, y, level):
        """A horizontal bus on Metal1 or Metal2 that a stub may take anywhere between x0 and x1"""
        self.buses.append((net, x0, x1, y, level))

    def row(self, kind, y, devices, x=0.0, gap=1.0):
        """Devices (width, length, fingers, (drain, gate, source), name) left to right from x"""
        placed = []
        for width, length, fingers, nets, name in devices:
            device = Mos(self, kind, width, length, fingers, x, y, nets, name)
            placed.append(device)
            x += device.length + gap
        return placed

    def route(self, nets, y0, x_start, ports=()):
        """One trunk a net, upwards from y0 in the order given, and a stub from every bus. Each
        port's trunk reaches the left end, x_start + 0.3, and carries its label there."""
        for net in ports:
            self.extra.setdefault(net, []).append(x_start + 0.3)
        self.trunks = {net: snap(y0 + 0.3 + SLOT * number) for number, net in enumerate(nets)}
        taken = []
        reach = {net: list(self.extra.get(net, [])) for net in nets}
        # Buses with the least room choose first
        for net, x0, x1, y, level in sorted(self.buses, key=lambda bus: bus[2] - bus[1]):
            if net not in self.trunks:
                raise ValueError(f"net {net} has no trunk")
            first = int((x0 + 0.3 - x_start) // SLOT) + 1
            last = int((x1 - 0.3 - x_start) // SLOT) + 1
            places = [snap(x_start + SLOT * k, 0.005) for k in range(first - 1, last + 1)]
            places = [p for p in places if x0 + 0.3 <= p <= x1 - 0.3 and all(abs(p - q) >= SLOT - 1e-6 for q in taken)]
            if not places:
                raise ValueError(f"no stub place left on the {net} bus at y {y:.2f} from x {x0:.2f} to {x1:.2f}")
            middle = (x0 + x1) / 2
            place = min(places, key=lambda p: abs(p - middle))
            taken.append(place)
            trunk = self.trunks[net]
            if level == 1:
                self.sheet.stack(place, y, 1, 3)
            else:
                self.sheet.via(2, place, y)
            self.sheet.vline(3, place, y, trunk)
            self.sheet.via(3, place, trunk)
            reach[net].append(place)
        for net, places in reach.items():
            if places:
                self.sheet.hline(4, min(places), max(places), self.trunks[net])
        for net in ports:
            self.sheet.label(4, net, x_start + 0.3, self.trunks[net])
        return self.trunks

    def channel_height(self, count):
        return SLOT * count + 0.3


def nwell_tap(sheet, block, x0, x1, y, net="VDD"):
    """An N+ tap strip on Metal1 in the NWell, with a bus for its net"""
    sheet.rect("Activ", x0, y - 0.18, x1, y + 0.18)
    sheet.rect("Metal1", x0 + 0.05, y - 0.14, x1 - 0.05, y + 0.14)
    position = x0 + 0.1
    while position + 0.16 <= x1 - 0.1:
        sheet.rect("Cont", position, y - 0.08, position + 0.16, y + 0.08)
        position += 0.36
    block.bus(net, x0, x1, y, 1)


def sub_tap(sheet, block, x0, x1, y, net="VSS"):
    """A substrate tie strip along x, centred at y, with a bus for its net"""
    sheet.tie(x0, y - 0.18, x1, y + 0.18)
    sheet.rect("Metal1", x0 + 0.05, y - 0.14, x1 - 0.05, y + 0.14)
    block.bus(net, x0, x1, y, 1)


def resistor_along_x(sheet, kind, width, length, x_left, y):
    """A poly resistor PCell turned to lie along x, its body from x_left to x_left + length and from
    y to y + width. Returns the centres of its left and right Metal1 pins and their y."""
    cell = sheet.pcell(kind, w=f"{width:g}u", l=f"{length:g}u", b=0, ps="0.18u")
    sheet.place(cell, pya.DTrans(pya.DVector(x_left + length, y)) * pya.DTrans.R90)
    return x_left - 0.28, x_left + length + 0.28, y + width / 2


def mim(sheet, block, side, x, y, bottom_trunk, top_trunk, bottom_net, top_net):
    """A cap_cmim of side um with its MIM from (x, y). The bottom plate (Metal5) reaches its net's
    trunk on a Metal5 tongue to the left and Via4; the top plate (TopMetal1) reaches its net's trunk
    on a TopMetal1 tongue to the right, TopVia1 onto a Metal5 pad and Via4. The trunks must run
    under the tongues' ends, which block.extra asks of the router."""
    cap = sheet.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    sheet.place(cap, pya.DTrans(pya.DVector(x, y)))
    bottom_x = x - 0.6 - 1.5
    sheet.rect("Metal5", bottom_x - 0.3, bottom_trunk - 0.5, x, bottom_trunk + 0.5)
    sheet.via(4, bottom_x, bottom_trunk)
    top_x = x + side + 0.6 + 1.6
    sheet.rect("TopMetal1", x + side - 1.0, top_trunk - 0.9, top_x + 0.9, top_trunk + 0.9)
    sheet.rect("TopVia1", top_x - 0.21, top_trunk - 0.21, top_x + 0.21, top_trunk + 0.21)
    sheet.rect("Metal5", top_x - 0.6, top_trunk - 0.6, top_x + 0.6, top_trunk + 0.6)
    sheet.via(4, top_x, top_trunk)
    block.extra.setdefault(bottom_net, []).append(bottom_x)
    block.extra.setdefault(top_net, []).append(top_x)
