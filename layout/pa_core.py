"""Draws tx_pa_core: run as `python layout/pa_core.py OUT.gds` with $PDK_ROOT set."""

import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# devices as in the schematic: (width of one instance um, length um, fingers, instances); the driver's
# nmos and pmos rows each keep one finger width, so that their buses line up
M1 = (94.23, 0.13, 38, 13)
M2 = (147.0, 0.45, 29, 25)
SINK = (7.0, 1.0, 7, 1)
HOLD = (10.0, 0.45, 10, 1)
HOLD_N = (1.0, 0.45, 1, 1)
HOLD_P = (0.5, 2.0, 1, 1)
N5A = (460.0, 0.13, 92, 1)
N5B = (460.0, 0.13, 92, 1)
P5A = (60.0, 0.13, 12, 1)
P5B = (800.0, 0.13, 160, 1)
N6 = (460.0, 0.13, 92, 1)
P6 = (840.0, 0.13, 168, 1)

# capacitor units: (side um, count)
C1 = (6.27, 1)
C2 = (13.58, 1)
C3 = (13.33, 3)
DECAP = (50.0, 10)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, space and enclosure (nm); arrays use the larger space of big arrays
VIA_RULES = {
    "Via1": (190, 290, 50), "Via2": (190, 290, 50), "Via3": (190, 290, 50), "Via4": (190, 290, 50),
    "TopVia1": (420, 420, 420),
}

BUS = 1400
SOURCE_BUS_TOP = -500
TAP = (-3200, -2200)


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit's {name} PCell was not made for {params}")
        return cell

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(
            pya.Box(int(min(x1, x2)), int(min(y1, y2)), int(max(x1, x2)), int(max(y1, y2))))

    def place(self, parent, child, x, y, mirror=False):
        parent.insert(pya.CellInstArray(child.cell_index(),
                                        pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, int(x), int(y))))

    def boxes(self, cell, layer):
        found = []
        shapes = cell.begin_shapes_rec(self.index[layer])
        while not shapes.at_end():
            found.append(shapes.shape().bbox().transformed(shapes.trans()))
            shapes.next()
        return found

    def via(self, cell, name, x1, y1, x2, y2):
        size, space, enclosure = VIA_RULES[name]
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        if x2 - x1 < size + 2 * enclosure or y2 - y1 < size + 2 * enclosure:
            raise ValueError(f"no {name} fits in {x2 - x1} x {y2 - y1} nm at ({x1}, {y1})")
        columns = (x2 - x1 - 2 * enclosure + space) // (size + space)
        rows = (y2 - y1 - 2 * enclosure + space) // (size + space)
        x0 = (x1 + x2 - columns * size - (columns - 1) * space) // 2 // 5 * 5
        y0 = (y1 + y2 - rows * size - (rows - 1) * space) // 2 // 5 * 5
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.box(cell, name, x, y, x + size, y + size)

    def stack(self, cell, bottom, top, x1, y1, x2, y2):
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            self.box(cell, METALS[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.via(cell, VIAS[level], x1, y1, x2, y2)

    def label(self, cell, metal, name, x1, y1, x2, y2):
        number = LAYERS[metal][0]
        cell.shapes(self.layout.layer(number, 2)).insert(pya.Box(int(x1), int(y1), int(x2), int(y2)))
        cell.shapes(self.layout.layer(number, 25)).insert(
            pya.Text(name, pya.Trans(int((x1 + x2) // 2), int((y1 + y2) // 2))))


class Block:
    """A finger array: sources to a Metal2 bus below, drains to one above, gates strapped in Metal3 between."""

    def __init__(self, drawing, parent, device, size, x, y, mirror=False, tap=True, tap_to_source=True):
        width, length, fingers, _ = size
        d = drawing
        cell = d.layout.create_cell(f"{device}_{x}_{y}")
        body = d.pcell(device, w=f"{width:.6g}u", l=f"{length}u", ng=fingers)
        d.place(cell, body, 0, 0)

        strips = sorted({(b.left, b.right, b.bottom, b.top)
                         for b in d.boxes(body, "Metal1") if b.height() > 2 * b.width()})
        gates = sorted({(b.left, b.right) for b in d.boxes(body, "GatPoly")})
        height = strips[0][3]
        low = strips[0][0] - 25
        high = strips[-1][1] + 25

        # gate strap
        d.box(cell, "GatPoly", low, height + 180, high, height + 540)
        for left, right in gates:
            middle = (left + right) // 2
            d.box(cell, "Cont", middle - 80, height + 280, middle + 80, height + 440)
        d.box(cell, "Metal1", low - 50, height + 230, high + 50, height + 490)

        # sources down in metal1 to a bus below, drains up in metal2 to a bus above, so no metal2 source
        # strip runs beside a drain strip
        drain_bus = height + 1130
        for k, (left, right, bottom, top) in enumerate(strips):
            middle = (left + right) // 2
            if k % 2 == 0:
                d.box(cell, "Metal1", middle - 105, SOURCE_BUS_TOP, middle + 105, top)
                # gate tap over the source strip, clear of the drains on both sides
                d.box(cell, "Via1", middle - 95, height + 265, middle + 95, height + 455)
                d.box(cell, "Metal2", middle - 105, height + 215, middle + 105, height + 905)
                d.box(cell, "Via2", middle - 95, height + 265, middle + 95, height + 455)
                continue
            d.box(cell, "Metal1", middle - 105, bottom, middle + 105, top)
            count = max(1, (top - bottom + 120) // 410)
            start = (bottom + top - count * 190 - (count - 1) * 220) // 2 // 5 * 5
            for j in range(count):
                d.box(cell, "Via1", middle - 95, start + j * 410, middle + 95, start + j * 410 + 190)
            d.box(cell, "Metal2", middle - 105, bottom, middle + 105, drain_bus)

        self.local = {
            "S": (low, SOURCE_BUS_TOP - BUS, high, SOURCE_BUS_TOP),
            "D": (low, drain_bus, high, drain_bus + BUS),
            "G": (low, height + 215, high, height + 505),
        }
        d.box(cell, "Metal1", *self.local["S"])
        d.stack(cell, "Metal1", "Metal2", *self.local["S"])
        d.box(cell, "Metal2", *self.local["D"])
        d.box(cell, "Metal3", *self.local["G"])

        # body tap below the source bus; the cascode rows have none of their own and take the ties that
        # ties_along lays beside the switch rows
        if tap:
            tap_width = (high - low) // 100 * 100
            width = f"{tap_width / 1000:.1f}u"
            if device.startswith("pmos"):
                d.place(cell, d.pcell("ntap1", w=width, l="1u"), low, TAP[0])
                margin = 700 if device.endswith("HV") else 400
                d.box(cell, "NWell", low - margin, TAP[0] - margin, high + margin, height + 310)
            else:
                d.place(cell, d.pcell("ptap1", w=width, l="1u"), low, TAP[0])
            # T is the tap's diffusion, B the metal inside it that the body connects through
            self.local["T"] = (low, TAP[0], low + tap_width, TAP[1])
            self.local["B"] = (low + 80, TAP[0] + 80, low + tap_width - 80, TAP[1] - 80)
            if tap_to_source:
                d.box(cell, "Metal1", low + 80, TAP[1] - 100, low + tap_width - 80, SOURCE_BUS_TOP - BUS)
        if device.endswith("HV"):
            d.box(cell, "ThickGateOx", low - 600, SOURCE_BUS_TOP - BUS - 400, high + 600, drain_bus + BUS + 600)

        d.place(parent, cell, x, y, mirror)
        self.x, self.y, self.mirror = x, y, mirror
        self.height = height

    def __getitem__(self, key):
        x1, y1, x2, y2 = self.local[key]
        if self.mirror:
            y1, y2 = -y2, -y1
        return (x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y)


def row(drawing, parent, device, size, x, y, pitch=None, mirror=False, tap=True, tap_to_source=True):
    if pitch is None:
        pitch = size[2] * (830 if device.endswith("HV") else 510) + 300 + 2000
    return [Block(drawing, parent, device, size, x + k * pitch, y, mirror, tap, tap_to_source) for k in range(size[3])]


def span(blocks, key):
    boxes = [block[key] for block in blocks]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def ties_along(drawing, parent, blocks, x1, x2, space=1000):
    """Substrate ties in line with the blocks' own taps, from x1 to x2, in every gap wider than the spaces.

    The switch instances stand at a wider pitch than the cascode instances and their half rows end sooner, so
    without these ties parts of the cascodes' N+ diffusion lie more than the 20 um of the kit's latch-up rule
    LU.b from a tie; a row of ties along the whole stack keeps every part of it within 13 um.
    """
    taps = sorted((block["T"][0], block["T"][2]) for block in blocks)
    bottom = blocks[0]["T"][1]
    cursor = x1
    for left, right in taps + [(x2 + space, x2 + space)]:
        width = (left - space - cursor) // 100 * 100
        if width >= 1000:
            drawing.place(parent, drawing.pcell("ptap1", w=f"{width / 1000:.1f}u", l="1u"), cursor, bottom)
        cursor = max(cursor, right + space)


def caps(drawing, parent, size, x, y, gap=1200):
    side, count = size
    unit = drawing.pcell("cmim", w=f"{side}u", l=f"{side}u")
    pitch = int(side * 1000) + gap
    for k in range(count):
        drawing.place(parent, unit, x + k * pitch, y)
    plate = unit.bbox_per_layer(drawing.index["TopMetal1"])
    plate_bottom = unit.bbox_per_layer(drawing.index["Metal5"])
    top = (x + plate.left, y + plate.bottom, x + (count - 1) * pitch + plate.right, y + plate.top)
    bottom = (x + plate_bottom.left, y + plate_bottom.bottom, x + (count - 1) * pitch + plate_bottom.right,
              y + plate_bottom.top)
    drawing.box(parent, "TopMetal1", *top)
    return top, bottom


def draw():
    d = Drawing()
    top = d.layout.create_cell("tx_pa_core")
    metal = lambda layer, rect: d.box(top, layer, *rect)
    gap = 8000

    # driver: stage 5 and inverter 6, nmos below, pmos mirrored above so that the outputs share one bus;
    # both stage 5 pmos sit over the upper nmos of the stack, whose drain is their output too
    finger = int(round(1000 * N6[0] / N6[2]))
    n5b = row(d, top, "nmos", N5B, 0, 0)
    n5a = row(d, top, "nmos", N5A, span(n5b, "S")[2] + gap, 0, tap_to_source=False)
    p_row = n5a[0]["D"][1] + 1130 + BUS + int(round(1000 * P6[0] / P6[2]))
    p5b = row(d, top, "pmos", P5B, n5a[0]["S"][0], p_row, mirror=True)
    p5a = row(d, top, "pmos", P5A, span(p5b, "S")[2] + 3000, p_row, mirror=True)
    n6_x = max(span(n5a, "S")[2], span(p5a, "S")[2]) + gap
    n6 = row(d, top, "nmos", N6, n6_x, 0)
    p6 = row(d, top, "pmos", P6, n6_x, p_row, mirror=True)
    driver_end = max(span(n6, "S")[2], span(p6, "S")[2])
    if n6[0]["D"] != (n6[0]["D"][0], n5a[0]["D"][1], n6[0]["D"][2], n5a[0]["D"][3]) or finger <= 0:
        raise ValueError("the driver's nmos must share one finger width")

    # switch stack in two halves mirrored about the drain bus, m1 outside, m2 inside
    stack_x = driver_end + 12000
    m2_pitch = M2[2] * 830 + 300 + 1000
    half = (M1[3] + 1) // 2, (M2[3] + 1) // 2
    m1_pitch = m2_pitch * half[1] // half[0]
    m1_low = row(d, top, "nmos", (*M1[:3], half[0]), stack_x, 0, m1_pitch)
    m2_y = m1_low[0]["D"][1] + 500 + BUS
    m2_low = row(d, top, "nmosHV", (*M2[:3], half[1]), stack_x, m2_y, m2_pitch, tap=False)
    drain = m2_low[0]["D"]
    m2_up_y = drain[1] + drain[3] - m2_y
    m2_up = row(d, top, "nmosHV", (*M2[:3], M2[3] - half[1]), stack_x, m2_up_y, m2_pitch, mirror=True,
                tap=False)
    m1_up_y = m2_up[0]["S"][1] + m1_low[0]["D"][3]
    m1_up = row(d, top, "nmos", (*M1[:3], M1[3] - half[0]), stack_x, m1_up_y, m1_pitch, mirror=True)
    stack_end = max(span(m1_low, "S")[2], span(m2_low, "S")[2])
    ties_along(d, top, m1_low, stack_x, stack_end)
    ties_along(d, top, m1_up, stack_x, stack_end)
    sink = row(d, top, "nmosHV", SINK, stack_end + 6000, 0)
    end = span(sink, "S")[2] + 1500

    # vss: source bars, tap bars, a strap at each side up to the capacitors' bottom plates
    low_bus = m1_low[0]["S"]
    high_bus = m1_up[0]["S"]
    vss = (-8000, TAP[0], -5000, low_bus[3])
    metal("Metal2", (vss[0], vss[1], n5b[0]["S"][0], vss[3]))
    metal("Metal2", (n6[0]["S"][0], low_bus[1], stack_x, low_bus[3]))
    d.stack(top, "Metal2", "Metal4", stack_x, low_bus[1], end, low_bus[3])
    d.stack(top, "Metal2", "Metal4", stack_x, high_bus[1], end, high_bus[3])
    d.stack(top, "Metal2", "Metal5", *vss)
    d.stack(top, "Metal4", "Metal5", end - 3000, low_bus[1], end, low_bus[3])
    d.stack(top, "Metal4", "Metal5", end - 3000, high_bus[1], end, high_bus[3])
    tap_bar = n5b[0]["B"]
    metal("Metal1", (vss[0], tap_bar[1], end, tap_bar[3]))
    d.via(top, "Via1", vss[0], tap_bar[1], vss[2], tap_bar[3])
    up_taps = span(m1_up, "B")
    metal("Metal1", (stack_x, up_taps[1], end, up_taps[3]))

    # middle node, both halves joined at the end
    middle_low = (stack_x, m2_low[0]["S"][1], end - 4000, m2_low[0]["S"][3])
    middle_up = (stack_x, m2_up[0]["S"][1], end - 4000, m2_up[0]["S"][3])
    d.stack(top, "Metal2", "Metal4", *middle_low)
    d.stack(top, "Metal2", "Metal4", *middle_up)
    metal("Metal4", (end - 5200, middle_low[1], end - 4000, middle_up[3]))
    metal("Metal2", (sink[0]["D"][0], sink[0]["D"][1], sink[0]["D"][2], middle_low[3]))

    # drain, up to TopMetal1
    d.stack(top, "Metal2", "TopMetal1", stack_x, drain[1], stack_end, drain[3])
    drain_top = (stack_x, drain[1] - 300, stack_end, drain[3] + 300)
    metal("TopMetal1", drain_top)

    # supply of the driver, up to TopMetal1
    supply = (p5b[0]["S"][0], p5b[0]["S"][1], driver_end, p5b[0]["S"][3])
    d.stack(top, "Metal2", "TopMetal1", *supply)
    supply = (supply[0], supply[1], supply[2], supply[3] + 600)
    metal("TopMetal1", supply)

    # late gate on the left, early gate right of stage 5
    late = (-3200, n5b[0]["G"][1], -2000, p5b[0]["G"][3])
    metal("Metal3", late)
    metal("Metal3", (late[0], n5b[0]["G"][1], span(n5b, "G")[2], n5b[0]["G"][3]))
    metal("Metal3", (late[0], p5b[0]["G"][1], p5b[0]["G"][2], p5b[0]["G"][3]))
    x = max(span(n5a, "S")[2], span(p5a, "S")[2]) + 2000
    early = (x, n5a[0]["G"][1], x + 1200, p5a[0]["G"][3])
    metal("Metal3", early)
    metal("Metal3", (n5a[0]["G"][0], n5a[0]["G"][1], x + 1200, n5a[0]["G"][3]))
    metal("Metal3", (p5a[0]["G"][0], p5a[0]["G"][1], x + 1200, p5a[0]["G"][3]))

    # stage 5 series node
    x = span(n5b, "D")[2] + 2000
    metal("Metal2", (n5b[0]["D"][0], n5b[0]["D"][1], x + 1200, n5b[0]["D"][3]))
    metal("Metal2", (x, n5a[0]["S"][1], n5a[-1]["S"][2], n5a[0]["S"][3]))
    metal("Metal2", (x, n5a[0]["S"][1], x + 1200, n5b[0]["D"][3]))

    # stage 5 output to inverter 6
    x = early[2] + 1200
    metal("Metal2", (n5a[0]["D"][0], n5a[0]["D"][1], x + 1200, n5a[0]["D"][3]))
    metal("Metal3", (x, n6[0]["G"][1], x + 1200, p6[0]["G"][3]))
    d.via(top, "Via2", x, n5a[0]["D"][1], x + 1200, n5a[0]["D"][3])
    metal("Metal3", (x, n6[0]["G"][1], span(n6, "G")[2], n6[0]["G"][3]))
    metal("Metal3", (x, p6[0]["G"][1], p6[0]["G"][2], p6[0]["G"][3]))

    # switch gate, to both halves
    x = driver_end + 3000
    metal("Metal2", (n6[0]["D"][0], n6[0]["D"][1], x + 1200, n6[0]["D"][3]))
    metal("Metal2", (x, m1_low[0]["G"][1], x + 1200, n6[0]["D"][3]))
    d.via(top, "Via2", x, m1_low[0]["G"][1], x + 1200, m1_low[0]["G"][3])
    metal("Metal3", (x, m1_low[0]["G"][1], span(m1_low, "G")[2], m1_low[0]["G"][3]))
    metal("Metal3", (x, m1_up[0]["G"][1], span(m1_up, "G")[2], m1_up[0]["G"][3]))
    metal("Metal4", (x, m1_low[0]["G"][1], x + 1200, m1_up[0]["G"][3]))
    d.via(top, "Via3", x, m1_low[0]["G"][1], x + 1200, m1_low[0]["G"][3])
    d.via(top, "Via3", x, m1_up[0]["G"][1], x + 1200, m1_up[0]["G"][3])

    # cascode gate, both halves joined, and the sink bias
    cascode_low = (stack_x, m2_low[0]["G"][1], stack_end + 4000, m2_low[0]["G"][3])
    cascode_up = (stack_x, m2_up[0]["G"][1], stack_end + 4000, m2_up[0]["G"][3])
    metal("Metal3", cascode_low)
    metal("Metal3", cascode_up)
    metal("Metal4", (stack_end + 2800, cascode_low[1], stack_end + 4000, cascode_up[3]))
    d.via(top, "Via3", stack_end + 2800, cascode_low[1], stack_end + 4000, cascode_low[3])
    d.via(top, "Via3", stack_end + 2800, cascode_up[1], stack_end + 4000, cascode_up[3])
    sink_bias = (sink[0]["G"][0], sink[0]["G"][1], end, sink[0]["G"][3])
    metal("Metal3", sink_bias)

    # sleep hold of the switch gate beyond the sink: the pull-down, and the inverter of vgc supplied from d
    hold = row(d, top, "nmosHV", HOLD, end + 4000, 0)
    hold_n = row(d, top, "nmosHV", HOLD_N, span(hold, "S")[2] + 6000, 0)
    hold_end = span(hold_n, "S")[2] + 1500
    d.stack(top, "Metal2", "Metal4", end, low_bus[1], hold_end, low_bus[3])
    metal("Metal1", (end, tap_bar[1], hold_end, tap_bar[3]))
    metal("Metal3", (span(m1_low, "G")[2], m1_low[0]["G"][1], hold[0]["D"][2], m1_low[0]["G"][3]))
    d.via(top, "Via2", hold[0]["D"][0], m1_low[0]["G"][1], hold[0]["D"][2], m1_low[0]["G"][3])
    x = span(hold, "S")[2] + 2000
    metal("Metal3", (hold[0]["G"][0], hold[0]["G"][1], x + 1200, hold[0]["G"][3]))
    metal("Metal2", (x, hold[0]["G"][1], x + 1200, hold_n[0]["D"][3]))
    metal("Metal2", (x, hold_n[0]["D"][1], hold_n[0]["D"][2], hold_n[0]["D"][3]))
    d.via(top, "Via2", x, hold[0]["G"][1], x + 1200, hold[0]["G"][3])
    hold_p = row(d, top, "pmosHV", HOLD_P, hold_end + 3000, drain[1] + 500 + BUS)
    metal("Metal2", (stack_end, drain[1], span(hold_p, "S")[2], drain[3]))

    # vgc to the hold inverter's gates, and its output down to the pull-down
    x = span(hold_p, "S")[2] + 2000
    v = (x, hold_n[0]["G"][1], x + 1200, hold_p[0]["G"][3])
    metal("Metal4", v)
    metal("Metal3", (hold_n[0]["G"][0], hold_n[0]["G"][1], v[2], hold_n[0]["G"][3]))
    metal("Metal3", (hold_p[0]["G"][0], hold_p[0]["G"][1], v[2], hold_p[0]["G"][3]))
    metal("Metal3", (cascode_low[2], cascode_low[1], v[2], cascode_low[3]))
    for rect in (hold_n[0]["G"], hold_p[0]["G"], cascode_low):
        d.via(top, "Via3", v[0], rect[1], v[2], rect[3])
    x = v[2] + 2000
    metal("Metal2", (hold_n[0]["D"][0], hold_n[0]["D"][1], x + 1200, hold_n[0]["D"][3]))
    metal("Metal2", (hold_p[0]["D"][0], hold_p[0]["D"][1], x + 1200, hold_p[0]["D"][3]))
    d.stack(top, "Metal2", "Metal4", x, hold_n[0]["D"][1], x + 1200, hold_n[0]["D"][3])
    d.stack(top, "Metal2", "Metal4", x, hold_p[0]["D"][1], x + 1200, hold_p[0]["D"][3])
    metal("Metal4", (x, hold_n[0]["D"][1], x + 1200, hold_p[0]["D"][3]))

    # capacitors above: the driver's decoupling in two rows over the driver, c1 to c3 over the stack, every
    # bottom plate on one metal5 plate at vss except c3's
    y = high_bus[3] + 3000
    rows = (DECAP[0], (DECAP[1] + 1) // 2), (DECAP[0], DECAP[1] // 2)
    decap_top, decap_bottom = caps(d, top, rows[0], 0, y)
    upper_top, upper_bottom = caps(d, top, rows[1], 0, y + int(DECAP[0] * 1000) + 1200)
    metal("TopMetal1", (decap_top[0], decap_top[1], decap_top[2], upper_top[3]))
    c1_top, c1_bottom = caps(d, top, C1, max(decap_bottom[2] + 4000, stack_x + 600), y)
    c2_top, c2_bottom = caps(d, top, C2, c1_bottom[2] + 4000, y)
    c3_top, c3_bottom = caps(d, top, C3, c2_bottom[2] + 800 + 600, y)
    metal("Metal5", (vss[0], decap_bottom[1], c2_bottom[2], decap_bottom[1] + 2000))
    metal("Metal5", (vss[0], vss[1], vss[2], decap_bottom[3]))
    metal("Metal5", (end - 3000, low_bus[1], end, high_bus[3] + 1500))
    metal("Metal5", (c1_bottom[0], high_bus[3] + 300, end, high_bus[3] + 1500))
    metal("Metal5", (c1_bottom[0], high_bus[3] + 300, c2_bottom[2], decap_bottom[1] + 2000))
    metal("TopMetal1", (supply[0], supply[1], min(supply[2], decap_top[2]), decap_top[1] + 2000))
    metal("TopMetal1", (c1_top[0], drain_top[1], c1_top[2], c1_top[1] + 2000))
    metal("TopMetal1", (c2_top[0], c2_top[1], c3_top[2], max(c2_top[3], c3_top[3])))

    # ports
    d.label(top, "Metal2", "VSS", *vss)
    d.label(top, "TopMetal1", "VDD", *supply)
    d.label(top, "Metal3", "LATE", *late)
    d.label(top, "Metal3", "EARLY", *early)
    d.label(top, "Metal3", "VGC", *cascode_low)
    d.label(top, "Metal3", "VSN", *sink_bias)
    d.label(top, "TopMetal1", "D", *drain_top)
    d.label(top, "TopMetal1", "X", *c3_top)
    d.label(top, "Metal5", "OUT", c3_bottom[0], c3_bottom[1], c3_bottom[2], c3_bottom[1] + 600)
    return d, top


if __name__ == "__main__":
    drawing, cell = draw()
    cell.flatten(-1, True)
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    drawing.layout.write(sys.argv[1])
