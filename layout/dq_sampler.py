# =============================================================================
# dq_sampler.py                Preamplifier and slicer pair layout
# =============================================================================

import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from sampler_slicer import draw_sampler_slicer, port_locations  # noqa: E402

STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

ACTIV   = (1, 0)
POLY    = (5, 0)
PSD     = (14, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
TEXT    = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

VIA     = 0.19
CUT     = 0.16
TRACK   = 0.3


class Drawing:
    """Shapes in um on one cell of a layout."""

    def __init__(self, layout, cell, dx=0.0, dy=0.0):
        self.layout = layout
        self.cell = cell
        self.dx, self.dy = dx, dy

    def moved(self, dx, dy):
        """The same cell drawn with its origin moved to (dx, dy)."""
        return Drawing(self.layout, self.cell, self.dx + dx, self.dy + dy)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        x1, x2, y1, y2 = x1 + self.dx, x2 + self.dx, y1 + self.dy, y2 + self.dy
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, layer, x1, x2, y, width=TRACK):
        x1, x2, y = snap(x1), snap(x2), snap(y)
        self.box(layer, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=TRACK):
        x, y1, y2 = snap(x), snap(y1), snap(y2)
        self.box(layer, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.box(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.box(VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def label(self, layer, name, x, y):
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(pya.DText(name, x + self.dx, y + self.dy))

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x + self.dx, y + self.dy)))

    def ring(self, x1, y1, x2, y2, width, implant=None):
        """Tap ring of Activ, contacts and Metal1, outer edge on the box given."""
        sides = ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                 (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2))
        for side in sides:
            self.box(ACTIV, *side)
            self.box(METAL1, *side)
            if implant:
                self.box(implant, side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
        pitch = 0.4
        middle = width / 2
        for x in frange(x1 + width + 0.1, x2 - width - 0.1, pitch):
            self.cut(x, y1 + middle)
            self.cut(x, y2 - middle)
        for y in frange(y1 + middle, y2 - middle, pitch):
            self.cut(x1 + middle, y)
            self.cut(x2 - middle, y)

    def cut(self, x, y):
        self.box(CONT, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def snap(value):
    return round(value / 0.005) * 0.005


def frange(start, stop, step):
    count = int((stop - start) / step + 1e-6)
    return [start + i * step for i in range(count + 1)]


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

class Mos:
    """A kit PCell placed with its active's lower left corner at (x, y)."""

    def __init__(self, drawing, kind, w, l, ng, x, y):
        self.drawing = drawing
        self.l = l
        self.finger_w = w / ng
        self.ng = ng
        self.x, self.y = x, y
        self.pitch = l + 0.38
        cell = drawing.layout.create_cell(kind, "SG13_dev",
                                          {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        drawing.place(cell, x, y)
        self.top = y + self.finger_w

    def column(self, index):
        return self.x + 0.15 + index * self.pitch

    def finger(self, index):
        return self.x + 0.34 + self.l / 2 + index * self.pitch

    def gate_bar(self, above):
        """Join every finger by a contacted poly bar and Metal1 over it; returns its centre y."""
        y1 = self.top + 0.18 if above else self.y - 0.5
        y2 = y1 + 0.32
        left = self.finger(0) - max(self.l / 2, 0.15)
        right = self.finger(self.ng - 1) + max(self.l / 2, 0.15)
        self.drawing.box(POLY, left, y1, right, y2)
        self.drawing.box(METAL1, left, y1, right, y2)
        for index in range(self.ng):
            self.drawing.cut(self.finger(index), (y1 + y2) / 2)
        return (y1 + y2) / 2

    def extend(self, index, y):
        """Metal1 column carried on to y beyond the active."""
        x = self.column(index)
        self.drawing.box(METAL1, x - 0.08, self.y if y < self.y else self.top, x + 0.08, y)


def standard_cell(layout, name):
    if layout.has_cell(name):
        return layout.cell(name)
    library = pya.Layout()
    library.read(STDCELL_GDS)
    index = layout.add_cell(name)
    layout.cell(index).copy_tree(library.cell(name))
    return layout.cell(index)


# -----------------------------------------------------------------------------
# Front end
# -----------------------------------------------------------------------------

def draw_front_end(d):
    """Changeover, switches and preamplifier above y = 0, centred on x = 0.

    Returns the points where the front end's nets leave it."""
    ports = {}

    # rings
    top_y = 18.8
    d.ring(-30.6, 0.0, 18.2, top_y, 0.6, implant=PSD)
    d.box(NWELL, -10.83, 1.6, 10.83, 13.95)
    d.ring(-10.43, 2.0, 10.43, 13.55, 0.6)

    # tail row, with the bias device beside the tail so the mirror pair shares
    # the row's gradients
    tail = Mos(d, "pmos", 40, 0.5, 10, -4.55, 3.6)
    bias = Mos(d, "pmos", 2, 0.5, 1, -6.73, 3.6)
    pbias_y = tail.gate_bar(above=False)
    bias.gate_bar(above=False)
    d.box(METAL1, bias.x, pbias_y - 0.16, tail.finger(9) + 0.25, pbias_y + 0.16)
    bias.extend(1, pbias_y)
    vdd_y = tail.y + 1.0
    d.hwire(METAL2, -10.13, 10.13, vdd_y)
    for x in (-10.13, 10.13, bias.column(0)):
        d.via1(x, vdd_y)
    for index in range(0, 11, 2):
        d.via1(tail.column(index), vdd_y)
    ptail_y = tail.top + 0.46
    for index in range(1, 10, 2):
        tail.extend(index, ptail_y)

    # input pair, A B B A with a dummy at each end; both halves of each side
    # share one centroid on the block's axis
    pair_y = tail.top + 1.0
    xs = (-9.03, -7.62, -3.66, 0.30, 4.26, 8.22)
    dummies = (Mos(d, "pmos", 2, 0.13, 1, xs[0], pair_y), Mos(d, "pmos", 2, 0.13, 1, xs[5], pair_y))
    side_p = (Mos(d, "pmos", 12, 0.13, 6, xs[1], pair_y), Mos(d, "pmos", 12, 0.13, 6, xs[4], pair_y))
    side_m = (Mos(d, "pmos", 12, 0.13, 6, xs[2], pair_y), Mos(d, "pmos", 12, 0.13, 6, xs[3], pair_y))
    d.box(METAL1, xs[1], ptail_y - 0.16, xs[4] + 3.36, ptail_y + 0.16)

    # one implant over the row, the gaps being narrower than pSD.b
    d.box(PSD, xs[0] - 0.18, pair_y - 0.3, xs[5] + 0.99, pair_y + 2.3)
    pre_n_y, pre_p_y = pair_y + 0.5, pair_y + 1.5
    in_p_y, in_m_y = pair_y + 3.0, pair_y + 3.7
    for devices, drain_y, gate_y in ((side_p, pre_n_y, in_p_y), (side_m, pre_p_y, in_m_y)):
        for device in devices:
            for index in range(0, 7, 2):
                device.extend(index, ptail_y)
            for index in range(1, 6, 2):
                d.via1(device.column(index), drain_y)
            bar_y = device.gate_bar(above=True)
            middle = device.x + 1.68
            d.vwire(METAL1, middle, bar_y, gate_y)
            d.via1(middle, gate_y)
    d.hwire(METAL2, side_p[0].x + 1.68, side_p[1].x + 1.68, in_p_y)
    d.hwire(METAL2, side_m[0].x - 2.28, side_m[1].x + 3.96, in_m_y)

    # dummies tied to vdd through the ring
    for dummy, ring_x in ((dummies[0], -9.83), (dummies[1], 9.83)):
        bar_y = dummy.gate_bar(above=True)
        dummy.extend(0, bar_y)
        dummy.extend(1, bar_y)
        d.box(METAL1, ring_x, bar_y - 0.16, dummy.x + (0.74 if ring_x < 0 else 0.07), bar_y + 0.16)

    # loads side by side, outside the well
    loads = {}
    for net, x in (("pre_p", 11.8), ("pre_n", 14.7)):
        load = d.layout.create_cell("rppd", "SG13_dev", {"w": "2u", "l": "8.5u"})
        d.place(load, x, 2.2)
        d.box(METAL1, x + 0.02, 0.3, x + 1.98, 2.2 - 0.13)
        loads[net] = (x + 1.0, 2.2 + 8.78)
    # Both drain tracks run the same length, pre_p's on to the left by what
    # pre_n runs on to its farther load, so the outputs carry equal wiring.
    extra = loads["pre_n"][0] - loads["pre_p"][0]
    d.hwire(METAL2, side_p[0].column(1) - extra, loads["pre_p"][0], pre_p_y)
    d.vwire(METAL2, loads["pre_p"][0], pre_p_y, loads["pre_p"][1])
    d.via1(*loads["pre_p"])
    d.hwire(METAL2, side_p[0].column(1), loads["pre_n"][0], pre_n_y)
    d.vwire(METAL2, loads["pre_n"][0], pre_n_y, loads["pre_n"][1])
    d.via1(*loads["pre_n"])

    # bias resistor, its pbias end low beside the mirror
    rbias = d.layout.create_cell("rhigh", "SG13_dev", {"w": "1u", "l": "15u"})
    d.place(rbias, -12.83, 2.1)
    d.via1(-12.33, 2.1 - 0.28)
    d.hwire(METAL2, -12.33, -6.3, 2.1 - 0.28)
    d.vwire(METAL2, -6.3, 2.1 - 0.28, pbias_y)
    d.via1(-6.3, pbias_y)
    d.box(METAL1, -12.81, 2.1 + 15.15, -11.85, top_y - 0.3)

    # outputs leave downwards on Metal3 either side of the axis
    for net, x, y in (("pre_p", -0.6, pre_p_y), ("pre_n", 0.6, pre_n_y)):
        d.via2(x, y)
        d.vwire(METAL3, x, 0.0, y)
        ports[net] = (x, 0.0)

    # The changeover and its switches sit left of the bias resistor, level
    # with the preamplifier, drawn in their own frame moved by (-21, -11).
    shift_x, shift_y = -21.0, -11.0
    d = d.moved(shift_x, shift_y)
    ring_x = -30.0 - shift_x
    top_y -= shift_y
    in_p_y, in_m_y = in_p_y - shift_y, in_m_y - shift_y

    # input switches, in_p and in_m running side by side to the pair over equal
    # lengths
    switch_y = 15.0
    switches = {}
    for name, x in (("dq", -4.0), ("vr", -2.2), ("ref", 1.39), ("off", 3.19)):
        switches[name] = Mos(d, "nmos", 4, 0.13, 1, x, switch_y)
    in_y, out_y, vref_y, dq_y = switch_y + 0.6, switch_y + 1.3, switch_y + 2.0, switch_y + 3.4
    for name, index, y in (("dq", 1, in_y), ("vr", 0, in_y), ("ref", 1, out_y), ("off", 0, out_y),
                           ("vr", 1, vref_y), ("ref", 0, vref_y), ("off", 1, vref_y),
                           ("dq", 0, dq_y)):
        d.via1(switches[name].column(index), y)
    d.hwire(METAL2, switches["dq"].column(1), 5.6, in_y)
    d.hwire(METAL2, switches["ref"].column(1), 6.4, out_y)
    d.hwire(METAL2, switches["vr"].column(1), 4.6, vref_y)
    d.hwire(METAL2, -8.0, switches["dq"].column(0), dq_y)
    for x, y_switch, y_pair in ((5.6, in_y, in_p_y), (6.4, out_y, in_m_y)):
        d.via2(x, y_switch)
        d.via2(x, y_pair)
        d.vwire(METAL3, x, y_switch, y_pair)
        d.hwire(METAL2, x, -shift_x - 5.94, y_pair)
    gate = {name: (device.finger(0), device.gate_bar(above=True)) for name, device in switches.items()}

    # changeover logic
    row_y = 24.0
    cells = {"inv": ("sg13g2_inv_1", -6.0), "nordq": ("sg13g2_nor2_1", -4.56),
             "norvr": ("sg13g2_nor2_1", -2.64)}
    for name, x in cells.values():
        d.place(standard_cell(d.layout, name), x, row_y)

    # The row's rails run on to the fixed switch gates and the rings.
    d.box(METAL1, ring_x, row_y - 0.22, 3.8, row_y + 0.22)
    d.box(METAL1, -6.0, row_y + 3.56, -shift_x - 9.98, row_y + 4.0)

    # via points inside each pin's Metal1, from the cell's origin
    def pin(cell, offset_x, offset_y):
        return cells[cell][1] + offset_x, row_y + offset_y

    # Inputs and the inverter's output drop to Metal3 tracks under the row.
    # Each nor output steps right first, past its own B input.
    tracks = {"dq_on": 20.2, "vr_on": 20.8, "calb": 21.4, "cal_en": 22.0}
    drops = {"cal_en": [pin("inv", 0.4675, 1.685), pin("nordq", 0.515, 1.685)],
             "calb": [pin("inv", 0.97, 1.0), pin("norvr", 0.515, 1.685)],
             "vr_on": [pin("nordq", 1.4125, 1.685)],
             "dq_on": [pin("norvr", 1.4125, 1.685)]}
    for net, points in drops.items():
        for x, y in points:
            d.via1(x, y)
            d.vwire(METAL2, x, tracks[net], y, width=0.2)
            d.via2(x, tracks[net])
    for net, cell, x_drop in (("dq_on", "nordq", -2.6), ("vr_on", "norvr", -0.5)):
        x, y = pin(cell, 1.41, 2.7)
        d.via1(x, y)
        d.hwire(METAL2, x, x_drop, y)
        d.vwire(METAL2, x_drop, tracks[net], y, width=0.2)
        d.via2(x_drop, tracks[net])
        drops[net].append((x_drop, y))

    # switch gates
    for net, name in (("dq_on", "dq"), ("vr_on", "vr")):
        x, y = gate[name]
        d.via1(x, y)
        d.vwire(METAL2, x, y, tracks[net])
        d.via2(x, tracks[net])
        drops[net].append((x, y))
    x, y = gate["ref"]
    d.via1(x, y)
    d.vwire(METAL2, x, y, row_y + 3.78)
    d.via1(x, row_y + 3.78)
    x, y = gate["off"]
    d.vwire(METAL1, x, y, row_y)

    for net, points in drops.items():
        along = [x for x, _ in points]
        d.hwire(METAL3, min(along), max(along), tracks[net])

    # logic supply to the well ring
    well_x, well_y = -shift_x - 10.13, 13.25 - shift_y
    d.via1(well_x, row_y + 3.78)
    d.via1(well_x, well_y)
    d.vwire(METAL2, well_x, well_y, row_y + 3.78)

    # pad side ports
    d.via2(-8.0, dq_y)
    d.vwire(METAL3, -8.0, dq_y, top_y)
    d.hwire(METAL3, -7.0, drops["cal_en"][0][0], tracks["cal_en"])
    d.vwire(METAL3, -7.0, tracks["cal_en"], top_y)
    d.via2(4.6, vref_y)
    d.vwire(METAL3, 4.6, vref_y, top_y)
    ports.update({"dq": (-8.0 + shift_x, top_y + shift_y), "cal_en": (-7.0 + shift_x, top_y + shift_y),
                  "vref": (4.6 + shift_x, top_y + shift_y), "vss": (-30.3, 9.0), "vdd": (-10.13, 8.0)})
    return ports


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------

METALS  = (METAL1, METAL2, METAL3)
GAP     = 4.0
CHANNEL = {"cover": -0.4, "pre_p": -1.2, "pre_n": -2.0, "shield": -2.8, "clk": -4.0, "slicer": -5.5}


def stack(d, layer_a, layer_b, x, y):
    low, high = sorted((METALS.index(layer_a), METALS.index(layer_b)))
    for level in range(low, high):
        (d.via1, d.via2)[level](x, y)
    for level in range(low + 1, high):
        d.box(METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def span_at(layout, cell, layer, point, edge):
    """Extent along the edge of the slicer's own shape under a port label.

    edge is ("x", value) for a vertical edge or ("y", value) for a horizontal one."""
    dbu = layout.dbu
    shapes = pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    centre = pya.Point.from_dpoint(point * (1 / dbu))
    probe = pya.Region(pya.Box(centre, centre).enlarged(1))
    wire = shapes.interacting(probe)
    box = cell.bbox()
    axis, value = edge
    at = int(round(value / dbu))
    if axis == "y":
        band = pya.Box(box.left, at - 10, box.right, at + 10)
    else:
        band = pya.Box(at - 10, box.bottom, at + 10, box.top)
    hit = (wire & pya.Region(band)).bbox()
    if hit.empty():
        raise ValueError(f"no {layer} shape under the label at {point} reaches the edge {edge}")
    if axis == "y":
        return hit.left * dbu, hit.right * dbu
    return hit.bottom * dbu, hit.top * dbu


def draw_dq_sampler(layout):
    top = layout.create_cell("dq_sampler")
    d = Drawing(layout, top)
    front = draw_front_end(d)

    # slicers, the odd one mirrored about the block's axis
    slicer = draw_sampler_slicer(layout)
    pins = {name: ((layer, 0), point) for name, (layer, _, point) in port_locations(slicer).items()}
    width, height = slicer.dbbox().right, slicer.dbbox().top
    top_y = CHANNEL["slicer"]
    bottom_y = top_y - height
    sides = {"even": pya.DCplxTrans(1, 0, False, -GAP / 2 - width, bottom_y),
             "odd": pya.DCplxTrans(1, 180, True, GAP / 2 + width, bottom_y)}
    for trans in sides.values():
        top.insert(pya.DCellInstArray(slicer.cell_index(), trans))
    left, right = -GAP / 2 - width, GAP / 2 + width

    # channel between the front end and the slicers
    for net in ("pre_p", "pre_n"):
        x, y = front[net]
        d.vwire(METAL3, x, CHANNEL[net], y)
        d.via2(x, CHANNEL[net])
    spans = {}
    for side, trans in sides.items():
        for name in ("inp", "inn", "clk"):
            layer, point = pins[name]
            x1, x2 = span_at(layout, slicer, layer, point, ("y", height))
            ends = sorted((trans * pya.DPoint(x1, 0)).x for x1 in (x1, x2))
            x = snap((ends[0] + ends[1]) / 2)
            net = {"inp": "pre_p", "inn": "pre_n", "clk": "clk"}[name]
            d.box(layer, ends[0], top_y - 0.1, ends[1], top_y + 0.6)
            if layer != METAL3:
                stack(d, layer, METAL3, x, top_y + 0.45)
            d.vwire(METAL3, x, top_y + 0.45, CHANNEL[net])
            d.via2(x, CHANNEL[net])
            spans.setdefault(net, []).append(x)

    # pre_p and pre_n run symmetrically to both slicers
    for net in ("pre_p", "pre_n"):
        d.hwire(METAL2, min(spans[net] + [front[net][0]]), max(spans[net] + [front[net][0]]), CHANNEL[net])

    # clocks leave at the block's sides, away from the preamplifier
    even_clk, odd_clk = sorted(spans["clk"])
    d.hwire(METAL2, left, even_clk, CHANNEL["clk"])
    d.hwire(METAL2, odd_clk, right, CHANNEL["clk"])
    d.label(METAL2, "clk_e", left, CHANNEL["clk"])
    d.label(METAL2, "clk_o", right, CHANNEL["clk"])

    # Grounded Metal2 tracks lie either side of pre_p and pre_n, the lower one
    # over a substrate strip, so that both outputs have the same neighbours
    # and the clock tracks stay off them.
    reach = max(spans["pre_p"]) + 1.0
    d.hwire(METAL2, -reach, reach, CHANNEL["cover"])
    strip = CHANNEL["shield"]
    d.box(ACTIV, left, strip - 0.3, right, strip + 0.3)
    d.box(PSD, left - 0.1, strip - 0.4, right + 0.1, strip + 0.4)
    d.box(METAL1, left, strip - 0.3, right, strip + 0.3)
    for x in frange(left + 0.3, right - 0.3, 0.4):
        d.cut(x, strip)
    d.hwire(METAL2, left, right, strip)
    for x in frange(left + 1.0, right - 1.0, 4.0):
        d.via1(x, strip)

    # trim codes and outputs below the slicers
    for side, trans in sides.items():
        for name in ("t5", "t4", "t3", "t2", "t1", "t0", "q"):
            layer, point = pins[name]
            x1, x2 = span_at(layout, slicer, layer, point, ("y", 0))
            ends = sorted((trans * pya.DPoint(x1, 0)).x for x1 in (x1, x2))
            d.box(layer, ends[0], bottom_y + 0.1, ends[1], bottom_y - 1.0)
            port = ("q_" + side) if name == "q" else ("t" + side[0] + name[1])
            d.label(layer, port, (ends[0] + ends[1]) / 2, bottom_y - 0.8)

    # supplies: rails joined across the gap, spines up to the front end's rings
    for net in ("vdd", "vss"):
        layer, point = pins[net]
        y1, y2 = span_at(layout, slicer, layer, point, ("x", width))
        y1, y2 = y1 + bottom_y, y2 + bottom_y
        d.box(layer, -GAP / 2 - 0.1, y1, GAP / 2 + 0.1, y2)
        y = snap((y1 + y2) / 2)
        spines = (0.0,) if net == "vdd" else (-1.2, 1.2)
        for x in spines:
            if layer != METAL3:
                stack(d, layer, METAL3, x, y)
            top_end = 2.3 if net == "vdd" else 0.3
            d.vwire(METAL3, x, y, top_end)
            stack(d, METAL3, METAL1, x, top_end)
            if net == "vss":
                d.via2(x, strip)
                d.via2(x, CHANNEL["cover"])

    # ports of the front end
    for net in ("dq", "cal_en", "vref"):
        d.label(METAL3, net, *front[net])
    for net in ("vdd", "vss"):
        d.label(METAL1, net, *front[net])
    return top


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    draw_dq_sampler(layout)
    out = os.path.join(ROOT, "build", "layout")
    os.makedirs(out, exist_ok=True)
    layout.write(os.path.join(out, "dq_sampler.gds"))
