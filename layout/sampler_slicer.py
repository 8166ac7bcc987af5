# =============================================================================
# sampler_slicer.py            StrongARM slicer with trim banks
# =============================================================================

import os

try:
    import pya
except ImportError:
    import klayout.db as pya

# -----------------------------------------------------------------------------
# Layers and rules (nm)
# -----------------------------------------------------------------------------

ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}

VIA_SIZE     = 190
PAD_M1       = 290
PAD_MN       = 400
TRACK        = 300
UNIT_CAP     = 1150
CAP_PITCH    = 1750
PLATE_MARGIN = 600
PLATE_GAP    = 500

# -----------------------------------------------------------------------------
# Floorplan (nm)
# -----------------------------------------------------------------------------

VDD_RAIL   = (170, 610)
VSS_RAIL   = (3950, 4390)
STD_TOP    = 4170
BAND_NWELL = 2420
BIT_LEVEL  = [500, 1100, 1700, 2300, 2900, 3500]

N1_BOTTOM  = 6500
P2_BOTTOM  = 14100
P1_BOTTOM  = 22300

R3 = {"out": 6000, "x": 5400, "clkb": 4800}
R2 = {"clk_n": 9400, "clkb_n": 10000, "outn_n": 10600, "outp_n": 11200,
      "clkb": 11800, "out": 12400, "vdd": 13000, "x": 13600}
R1 = {"clk": 17000, "vdd_low": 17600, "outn": 18200, "outp": 18800, "vdd": 19400,
      "xn": 20000, "xp": 20600, "vdd_top": 21200, "tail": 21800}
TOPTRACK = {"vdd_low": 26700, "inp": 27300, "vdd_mid": 27900, "inn": 28500, "vdd_top": 29100,
            "clkb": 29700}

BANK_WIDTH = 16500
CENTER     = BANK_WIDTH + 500 + 9950
WIDTH      = 2 * CENTER
ARRAY_Y    = 4700

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------


def rect(cell, layer, x0, y0, x1, y1):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(
        pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def via_stack(cell, x, y, low, high):
    """Vias from metal low to metal high at (x, y), with pads on every metal."""
    for level in range(low, high + 1):
        if level == 1:
            rect(cell, METAL[1], x - 145, y - 165, x + 145, y + 165)
        else:
            square(cell, METAL[level], x, y, PAD_MN)
    for level in range(low, high):
        square(cell, VIA[level], x, y, VIA_SIZE)


class Device:
    """A kit MOSFET placed with its Activ corner at (x, y)."""

    def __init__(self, cell, kind, w, ng, x, y):
        layout = cell.layout()
        pcell = layout.create_cell(kind, "SG13_dev",
                                   {"w": w, "l": "0.13u", "ng": str(ng)})
        cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(x, y)))
        strips = {(b.left, b.right, b.bottom, b.top) for b in self._boxes(pcell, METAL[1])}
        fingers = {(b.left, b.right, b.bottom, b.top) for b in self._boxes(pcell, POLY)}
        activ = max(self._boxes(pcell, ACTIV), key=lambda b: b.area())
        self.cell = cell
        self.strips = [x + (s[0] + s[1]) // 2 for s in sorted(strips)]
        self.fingers = [(x + f[0], x + f[1]) for f in sorted(fingers)]
        self.bottom = y + activ.bottom
        self.top = y + activ.top
        self.poly_top = y + max(f[3] for f in fingers)

    @staticmethod
    def _boxes(pcell, layer):
        layout = pcell.layout()
        return [s.bbox() for s in pcell.each_shape(layout.layer(*layer)) if not s.is_text()]

    def gate(self, contact_x):
        """Poly bar above the fingers with one contact; returns the contact y."""
        x0 = min(self.fingers[0][0], contact_x - 150)
        x1 = max(self.fingers[-1][1], contact_x + 150)
        y0 = self.poly_top - 10
        rect(self.cell, POLY, x0, y0, x1, y0 + 360)
        yc = self.poly_top + 200
        square(self.cell, CONT, contact_x, yc, 160)
        rect(self.cell, METAL[1], contact_x - 145, yc - 170, contact_x + 145, yc + 170)
        return yc

    def down(self, index, level):
        """Strip index carried down on Metal1 to a Metal2 track at level."""
        x = self.strips[index]
        rect(self.cell, METAL[1], x - 80, level, x + 80, self.bottom + 10)
        via_stack_m1m2(self.cell, x, level)
        return x


def via_stack_m1m2(cell, x, y):
    square(cell, METAL[1], x, y, PAD_M1)
    square(cell, VIA[1], x, y, VIA_SIZE)


def gate_up(cell, x, y_contact, level):
    """Gate contact pad carried up on Metal1 to a Metal2 track at level."""
    rect(cell, METAL[1], x - 80, y_contact, x + 80, level)
    via_stack_m1m2(cell, x, level)


class Tracks:
    """Horizontal Metal2 tracks, each spanning the points put on it."""

    def __init__(self):
        self.points = {}

    def add(self, net, level, x):
        self.points.setdefault((net, level), []).append(x)

    def draw(self, cell):
        by_level = {}
        for (net, level), xs in self.points.items():
            x0, x1 = min(xs) - TRACK // 2, max(xs) + TRACK // 2
            if x1 - x0 < 500:
                x0, x1 = (x0 + x1) // 2 - 250, (x0 + x1) // 2 + 250
            rect(cell, METAL[2], x0, level - TRACK // 2, x1, level + TRACK // 2)
            by_level.setdefault(level, []).append((x0, x1, net))
        for level, spans in by_level.items():
            spans.sort()
            for (a0, a1, na), (b0, b1, nb) in zip(spans, spans[1:]):
                assert b0 - a1 >= 210, "tracks %s and %s meet at y=%d" % (na, nb, level)


def column(cell, tracks, net, x, levels, y0=None, y1=None):
    """Metal3 column joining the tracks of one net at the given levels."""
    low = min(levels + [y0] if y0 is not None else levels)
    high = max(levels + [y1] if y1 is not None else levels)
    rect(cell, METAL[3], x - TRACK // 2, low - TRACK // 2, x + TRACK // 2, high + TRACK // 2)
    for level in levels:
        square(cell, VIA[2], x, level, VIA_SIZE)
        tracks.add(net, level, x)


def label(cell, level, name, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*TEXT[level])).insert(pya.Text(name, pya.Trans(x, y)))


# -----------------------------------------------------------------------------
# Trim bank (xp side as drawn; the xn side is its mirror image)
# -----------------------------------------------------------------------------

SWITCHES = {0: ("0.3u", 1), 1: ("0.6u", 1), 2: ("1.2u", 1),
            3: ("2.4u", 1), 4: ("4.8u", 2), 5: ("9.6u", 4)}


def plate_span(units):
    return units * CAP_PITCH - 600 + 2 * PLATE_MARGIN


def plan_plates():
    """Metal5 plates as {bank: (x0, y0, columns, rows)}; bank None holds vss."""
    plates = {}
    y = ARRAY_Y
    for bank, rows in ((5, 4), (4, 2), (3, 1)):
        plates[bank] = (300, y, 8, rows)
        y += plate_span(rows) + PLATE_GAP
    # the small banks in one column at the outer edge, the fixed load beside them
    plates[None] = (300 + plate_span(2) + PLATE_GAP, y, 0, 0)
    for bank, columns, rows in ((2, 2, 2), (1, 2, 1), (0, 1, 1)):
        plates[bank] = (300, y, columns, rows)
        y += plate_span(rows) + PLATE_GAP
    return plates, y - PLATE_GAP


PLATES, HEIGHT = plan_plates()


def cap_unit(cell, x, y, size="1.15u"):
    layout = cell.layout()
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": size, "l": size})
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(x, y)))


def draw_bank(layout, name, with_fix):
    cell = layout.create_cell(name)

    # unit arrays
    plate_box = {}
    top_mim = 0
    for bank, (x0, y0, columns, rows) in PLATES.items():
        if bank is None:
            continue
        x1, y1 = x0 + plate_span(columns), y0 + plate_span(rows)
        rect(cell, METAL[5], x0, y0, x1, y1)
        plate_box[bank] = (x0, y0, x1, y1)
        for column_index in range(columns):
            for row in range(rows):
                cap_unit(cell, x0 + PLATE_MARGIN + column_index * CAP_PITCH,
                         y0 + PLATE_MARGIN + row * CAP_PITCH)
        top_mim = max(top_mim, y1 - PLATE_MARGIN)

    # fixed load; the extra unit on xp balances the nodes at code 0
    fixed = 6000
    x0, y0, _, _ = PLATES[None]
    cap_unit(cell, x0 + PLATE_MARGIN, y0 + PLATE_MARGIN, "6u")
    x1 = x0 + 2 * PLATE_MARGIN + fixed
    if with_fix:
        cap_unit(cell, x1, y0 + PLATE_MARGIN)
    # The xn side keeps the plate of the missing unit, so that both top-plate
    # sheets lie over the same Metal5 area.
    x1 += UNIT_CAP + PLATE_MARGIN
    rect(cell, METAL[5], x0, y0, x1, y0 + fixed + 2 * PLATE_MARGIN)
    y_rail = (VSS_RAIL[0] + VSS_RAIL[1]) // 2
    x_vss = x1 - 400
    via_stack(cell, x_vss, y_rail, 1, 4)
    rect(cell, METAL[4], x_vss - 150, y_rail, x_vss + 150, y0 + 300)
    via_stack(cell, x_vss, y0 + 300, 4, 5)

    # Each switch sits under its own plate, its drains stacked straight up
    # into a row of the plate that holds no MIM, to keep the floating
    # bottom plates small.
    strap = (300, 600)
    rect(cell, METAL[1], strap[0], VSS_RAIL[0], strap[1],
         plate_box[0][1] + 300)
    gate_x = {}
    for bank, (w, ng) in SWITCHES.items():
        py0 = plate_box[bank][1]
        y_link = py0 + PLATE_MARGIN + UNIT_CAP + 300 if bank == 5 else py0 + 300
        height = int(round(float(w[:-1]) * 1000)) // ng
        dev = Device(cell, "nmos", w, ng, 900, y_link - height // 2)
        for d in dev.strips[1::2]:
            via_stack(cell, d, y_link, 1, 5)
        bar = dev.bottom - 350
        rect(cell, METAL[1], strap[0], bar - 150, dev.strips[-1] + 80, bar + 150)
        for source in dev.strips[0::2]:
            rect(cell, METAL[1], source - 80, bar, source + 80, dev.bottom + 10)

        # gate out beside the device, then down its own column to the band
        gx = dev.strips[-1] + 700
        yc = dev.gate(gx)
        via_stack(cell, gx, yc, 1, 2)
        column_x = 4600 + 700 * (5 - bank)
        rect(cell, METAL[2], gx - 145, yc - 145, column_x + 145, yc + 145)
        square(cell, VIA[2], column_x, yc, VIA_SIZE)
        level = BIT_LEVEL[bank]
        rect(cell, METAL[3], column_x - 150, level - 150, column_x + 150, yc + 150)
        via_stack(cell, column_x, level, 3, 4)
        gate_x[bank] = column_x

    # substrate ties on the rail and on the strap
    for tx in (900, 4300, 8700):
        layout_ptap(cell, tx, 3400)
    for ty in (15000, 22800):
        layout_ptap(cell, 300, ty)

    # top plates: one TopMetal1 sheet over every unit, down to xp beside the array
    island_x = 15300
    island_y = R2["x"]
    rect(cell, METAL[5], island_x, island_y - 500, island_x + 1000, island_y + 500)
    ix = island_x + 500
    square(cell, TOPVIA1, ix, island_y, 420)
    via_stack(cell, ix, island_y, 2, 5)
    rect(cell, TOPMETAL1, 300 + PLATE_MARGIN - 55, ARRAY_Y + PLATE_MARGIN - 55,
         BANK_WIDTH, top_mim + 55)
    return cell, gate_x, ix


def layout_ptap(cell, x, y):
    layout = cell.layout()
    pcell = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(x, y)))


def layout_ntap(cell, x, y):
    layout = cell.layout()
    pcell = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(x - 500, y - 500)))
    rect(cell, METAL[1], x - 420, y - 470, x + 420, y + 470)


# -----------------------------------------------------------------------------
# Slicer
# -----------------------------------------------------------------------------


def standard_cell(layout, name):
    index = layout.cell_by_name(name) if layout.has_cell(name) else None
    if index is None:
        library = pya.Layout()
        library.read(os.path.join(os.environ["PDK_ROOT"],
                                  "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
        index = layout.add_cell(name)
        layout.cell(index).copy_tree(library.cell(name))
    return index


def draw_sampler_slicer(layout):
    top = layout.create_cell("sampler_slicer")
    tracks = Tracks()
    xc = CENTER

    # rails
    rect(top, METAL[1], 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    rect(top, METAL[1], 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    y_vdd = (VDD_RAIL[0] + VDD_RAIL[1]) // 2
    y_vss = (VSS_RAIL[0] + VSS_RAIL[1]) // 2

    # ---- input row: tail halves beside the common-centroid pair --------------
    pair_x = xc - 4740
    dummy_left = Device(top, "pmos", "2u", 1, pair_x, P1_BOTTOM)
    units = []
    # ABBABAAB keeps the common centroid and puts one unit of each side next
    # to a dummy, so that the layout mirror maps one side onto the other.
    for k, side in enumerate("ABBABAAB"):
        units.append((side, Device(top, "pmos", "4u", 2, pair_x + 510 + 1020 * k, P1_BOTTOM)))
    dummy_right = Device(top, "pmos", "2u", 1, pair_x + 8670, P1_BOTTOM)

    # Dummy fingers sit at both ends of the pair so every active finger sees
    # the same poly neighbours; their gate, source and drain are all on tail.
    for dummy, outer in ((dummy_left, 0), (dummy_right, 1)):
        sx = dummy.strips[outer]
        yc = dummy.gate(sx)
        rect(top, METAL[1], sx - 80, dummy.top - 10, sx + 80, yc)
        for index in (0, 1):
            tracks.add("tail", R1["tail"], dummy.down(index, R1["tail"]))

    for side, unit in units:
        net, gate_net = ("xp", "inp") if side == "A" else ("xn", "inn")
        for index in (0, 2):
            tracks.add("tail", R1["tail"], unit.down(index, R1["tail"]))
        tracks.add(net, R1[net], unit.down(1, R1[net]))
        yc = unit.gate(unit.strips[1])
        gate_up(top, unit.strips[1], yc, TOPTRACK[gate_net])
        tracks.add(gate_net, TOPTRACK[gate_net], unit.strips[1])

    for tail_x in (xc - 7880, xc + 5540):
        tail = Device(top, "pmos", "16u", 4, tail_x, P1_BOTTOM)
        for index in (0, 2, 4):
            tracks.add("vdd", R1["vdd_top"], tail.down(index, R1["vdd_top"]))
        for index in (1, 3):
            tracks.add("tail", R1["tail"], tail.down(index, R1["tail"]))
        yc = tail.gate(tail.strips[2])
        gate_up(top, tail.strips[2], yc, TOPTRACK["clkb"])
        tracks.add("clkb", TOPTRACK["clkb"], tail.strips[2])

    # ---- latch PMOS and clock PMOS ---------------------------------------------
    # (source, drain, gate, x of Activ, width, fingers); the clock PMOS is
    # centred on the axis, its gate contact over the middle vdd strip
    p2 = [("xp", "outn", "outp", xc - 4320, "4u", 2), ("vdd", "clkb", "clk", xc - 1170, "8u", 4),
          ("xn", "outp", "outn", xc + 3000, "4u", 2)]
    for source, drain, gate_net, x, w, ng in p2:
        dev = Device(top, "pmos", w, ng, x, P2_BOTTOM)
        source_level = R2["x"] if source in ("xp", "xn") else R2["vdd"]
        drain_level = R2["clkb"] if drain == "clkb" else R2["out"]
        for index in range(0, ng + 1, 2):
            tracks.add(source, source_level, dev.down(index, source_level))
        for index in range(1, ng, 2):
            tracks.add(drain, drain_level, dev.down(index, drain_level))
        gx = dev.strips[ng // 2]
        yc = dev.gate(gx)
        gate_up(top, gx, yc, R1[gate_net])
        tracks.add(gate_net, R1[gate_net], gx)

    # ---- latch NMOS, resets and clock NMOS ------------------------------------
    # (drain, gate, x of Activ, width, fingers); the right half mirrors the
    # left. The xp reset goes outermost, next to the xp column, so that its
    # drain track stays short and off the out and clkb tracks.
    n1 = [("xp", "clkb", -6010, "4u", 2), ("outn", "clkb", -4000, "0.5u", 1),
          ("outn", "outp", -2510, "2u", 1)]
    n1_levels = {"outn": R3["out"], "outp": R3["out"], "xp": R3["x"], "xn": R3["x"]}
    gate_levels = {"clkb": R2["clkb_n"], "outp": R2["outp_n"], "outn": R2["outn_n"]}
    swap = {"outn": "outp", "outp": "outn", "xp": "xn", "clkb": "clkb"}
    for drain, gate_net, dx, w, ng in n1:
        span = 300 + 510 * ng
        for mirrored in (False, True):
            d_net = swap[drain] if mirrored else drain
            g_net = swap[gate_net] if mirrored else gate_net
            x = xc - dx - span if mirrored else xc + dx
            dev = Device(top, "nmos", w, ng, x, N1_BOTTOM)
            if ng == 1:
                s_indexes, d_index = ((1,), 0) if mirrored else ((0,), 1)
                gx = (dev.fingers[0][0] + dev.fingers[0][1]) // 2
            else:
                s_indexes, d_index = (0, 2), 1
                gx = x + span // 2
            for s_index in s_indexes:
                sx = dev.strips[s_index]
                rect(top, METAL[1], sx - 80, VSS_RAIL[0], sx + 80, dev.bottom + 10)
            tracks.add(d_net, n1_levels[d_net], dev.down(d_index, n1_levels[d_net]))
            yc = dev.gate(gx)
            gate_up(top, gx, yc, gate_levels[g_net])
            tracks.add(g_net, gate_levels[g_net], gx)

    # two 2 um fingers put the clkb drain on the axis
    clock_n = Device(top, "nmos", "4u", 2, xc - 660, N1_BOTTOM)
    for sx in clock_n.strips[0::2]:
        rect(top, METAL[1], sx - 80, VSS_RAIL[0], sx + 80, clock_n.bottom + 10)
    tracks.add("clkb", R3["clkb"], clock_n.down(1, R3["clkb"]))
    yc = clock_n.gate(xc)
    gate_up(top, xc, yc, R2["clk_n"])

    # ---- well ties --------------------------------------------------------------
    rect(top, NWELL, xc - 9600, P2_BOTTOM - 600, xc + 9600, HEIGHT)
    for nx in (xc - 8800, xc + 8800):
        layout_ntap(top, nx, R1["vdd"])
        via_stack_m1m2(top, nx, R1["vdd"])
        tracks.add("vdd", R1["vdd"], nx)

    # ---- SR latch, output buffer and trim bit inverters ---------------------------
    # The row is flipped so that its vss rail is the one the slicer NMOS sit
    # on; the NOR inputs then fall at xc -/+ 960, symmetric about the axis.
    latch_x = xc - 1475
    for name, dx in (("sg13g2_nor2_1", 0), ("sg13g2_nor2_1", 1920), ("sg13g2_buf_2", 3840)):
        index = standard_cell(layout, name)
        top.insert(pya.CellInstArray(index, pya.Trans(pya.Trans.M0, latch_x + dx, STD_TOP)))

    def pin(dx, y):
        return latch_x + dx, STD_TOP - y

    nor_q_a, nor_q_b, nor_q_y = pin(515, 1685), pin(1410, 1685), pin(1410, 2370)
    nor_qb_a, nor_qb_b, nor_qb_y = pin(2435, 1685), pin(3330, 1685), pin(3330, 3020)
    buf_a, buf_x = pin(5785, 1680), pin(4790, 1685)
    for x, y in (nor_q_a, nor_q_b, nor_q_y, nor_qb_a, nor_qb_b, nor_qb_y, buf_a, buf_x):
        square(top, VIA[1], x, y, VIA_SIZE)
    for x, y in (nor_q_a, nor_q_b, nor_qb_a, nor_qb_y, buf_x):
        rect(top, METAL[2], x - 145, y - 250, x + 145, y + 250)

    # qi on Metal2 below the input pins
    qi_y = nor_q_y[1]
    rect(top, METAL[2], nor_q_y[0] - 145, qi_y - 150, buf_a[0] + 145, qi_y + 150)
    rect(top, METAL[2], nor_qb_b[0] - 145, qi_y, nor_qb_b[0] + 145, nor_qb_b[1] + 145)
    rect(top, METAL[2], buf_a[0] - 145, qi_y, buf_a[0] + 145, buf_a[1] + 145)
    # qib on Metal3 across it
    qib_y = nor_qb_y[1]
    for x, y in (nor_qb_y, nor_q_b):
        square(top, VIA[2], x, y, VIA_SIZE)
    rect(top, METAL[3], nor_q_b[0] - 145, qib_y - 145, nor_qb_y[0] + 145, qib_y + 145)
    rect(top, METAL[3], nor_q_b[0] - 145, qib_y - 145, nor_q_b[0] + 145, nor_q_b[1] + 250)
    # q down to the bottom edge
    square(top, VIA[2], buf_x[0], buf_x[1], VIA_SIZE)
    rect(top, METAL[3], buf_x[0] - 150, 0, buf_x[0] + 150, buf_x[1] + 250)
    label(top, 3, "q", buf_x[0], 150)

    # latch outputs up from the NOR inputs
    for net, (x, y) in (("outn", nor_q_a), ("outp", nor_qb_a)):
        square(top, VIA[2], x, y, VIA_SIZE)
        levels = [R3["out"], R2[net + "_n"], R2["out"], R1[net]]
        column(top, tracks, net, x, levels, y0=y, y1=R1["outp"])

    # bit inverters: bits 5 4 3 left of the latch, 2 1 0 right of the buffer
    slots = {5: latch_x - 4700, 4: latch_x - 3200, 3: latch_x - 1700,
             2: latch_x + 6740, 1: latch_x + 8240, 0: latch_x + 9740}
    rect(top, NWELL, slots[5] - 200, 0, slots[0] + 1500, BAND_NWELL)
    bit_ends = {}
    for bit, slot in slots.items():
        x = slot + 300
        pmos = Device(top, "pmos", "0.3u", 1, x, 1200)
        nmos = Device(top, "nmos", "0.15u", 1, x - 30, 2900)
        # bit 5 keeps its source on the left so that t5 leaves on the left
        s_index = 0 if bit == 5 else 1
        d_index = 1 - s_index
        xs = (pmos.strips[s_index] + nmos.strips[s_index]) // 2
        xd = (pmos.strips[d_index] + nmos.strips[d_index]) // 2
        rect(top, METAL[1], pmos.strips[s_index] - 80, VDD_RAIL[0], pmos.strips[s_index] + 80, pmos.bottom + 10)
        rect(top, METAL[1], nmos.strips[s_index] - 80, nmos.top - 10, nmos.strips[s_index] + 80, VSS_RAIL[1])
        rect(top, METAL[1], xd - 80, pmos.bottom + 20, xd + 80, nmos.top - 20)
        yc = 2180
        finger = pmos.fingers[0]
        rect(top, POLY, finger[0], pmos.poly_top - 10, finger[1], nmos.bottom - 170)
        rect(top, POLY, min(finger[0], xs - 150), yc - 150, max(finger[1], xs + 150), yc + 150)
        square(top, CONT, xs, yc, 160)
        rect(top, METAL[1], xs - 145, yc - 170, xs + 145, yc + 170)
        rect(top, METAL[1], xd - 145, yc - 145, xd + 145, yc + 145)
        for px in (xs, xd):
            square(top, VIA[1], px, yc, VIA_SIZE)
            square(top, VIA[2], px, yc, VIA_SIZE)
            rect(top, METAL[2], px - 145, yc - 250, px + 145, yc + 250)
        level = BIT_LEVEL[bit]
        rect(top, METAL[3], xs - 145, 0, xs + 145, max(yc + 250, level + 150))
        rect(top, METAL[3], xd - 145, min(yc - 250, level - 150), xd + 145, max(yc + 250, level + 150))
        for px in (xs, xd):
            square(top, VIA[3], px, level, VIA_SIZE)
        label(top, 3, "t%d" % bit, xs, 150)
        # left end carries the xp-side gate, right end the xn-side gate
        bit_ends[bit] = (xs, xd) if bit == 5 else (xd, xs)

    # ---- trim banks -----------------------------------------------------------------
    bank_p, gate_x, island_x = draw_bank(layout, "sampler_slicer_bank_p", True)
    bank_n, _, _ = draw_bank(layout, "sampler_slicer_bank_n", False)
    top.insert(pya.CellInstArray(bank_p.cell_index(), pya.Trans(0, 0)))
    top.insert(pya.CellInstArray(bank_n.cell_index(), pya.Trans(pya.Trans.M90, WIDTH, 0)))
    # trim bits on Metal4 under the band to the switch gate columns
    for bit, (left, right) in bit_ends.items():
        level = BIT_LEVEL[bit]
        rect(top, METAL[4], gate_x[bit] - 200, level - 150, left + 145, level + 150)
        rect(top, METAL[4], right - 145, level - 150, WIDTH - gate_x[bit] + 200, level + 150)
    tracks.add("xp", R2["x"], island_x)
    tracks.add("xn", R2["x"], WIDTH - island_x)

    # ---- vertical joins ----------------------------------------------------------------
    column(top, tracks, "clk", xc, [R2["clk_n"], R1["clk"]], y1=HEIGHT - 150)
    for x in (xc - 1500, xc + 1500):
        column(top, tracks, "clkb", x, [R3["clkb"], R2["clkb_n"], R2["clkb"], TOPTRACK["clkb"]])
    column(top, tracks, "inp", xc - 600, [TOPTRACK["inp"]], y1=HEIGHT - 150)
    # inn runs down as far as inp does, for the same length beside clk
    column(top, tracks, "inn", xc + 600, [TOPTRACK["inn"]], y0=TOPTRACK["inp"], y1=HEIGHT - 150)
    column(top, tracks, "xp", xc - 6800, [R3["x"], R2["x"], R1["xp"]])
    column(top, tracks, "xn", xc + 6800, [R3["x"], R2["x"], R1["xn"]])
    for x in (xc - 9800, xc + 9800):
        # the input gate tracks run between vdd shields, away from clkb
        column(top, tracks, "vdd", x, [R2["vdd"], R1["vdd_low"], R1["vdd"], R1["vdd_top"],
                                       TOPTRACK["vdd_low"], TOPTRACK["vdd_mid"], TOPTRACK["vdd_top"]],
               y0=y_vdd)
        via_stack(top, x, y_vdd, 1, 3)

    # The xn track takes the mirror image of the xp span, and the upper clkb
    # track is widened over the outp gate track as the lower one lies over
    # outn, so that both nodes of a pair see the same neighbours.
    tracks.add("xn", R1["xn"], 2 * xc - max(tracks.points[("xp", R1["xp"])]))
    for x in (xc - 2300, xc + 2300):
        tracks.add("clkb", R2["clkb"], x)
    tracks.draw(top)

    # ---- port labels ------------------------------------------------------------------
    label(top, 3, "inp", xc - 600, HEIGHT - 150)
    label(top, 3, "inn", xc + 600, HEIGHT - 150)
    label(top, 3, "clk", xc, HEIGHT - 150)
    label(top, 1, "vdd", 200, y_vdd)
    label(top, 1, "vss", 200, y_vss)
    return top


def port_locations(cell):
    """Port labels as {name: (layer, datatype, DPoint in um)}.

    The layer and datatype are those of the label (text, datatype 25); the
    wire under it is on datatype 0 of the same layer.
    """
    layout = cell.layout()
    ports = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in cell.each_shape(index):
            if shape.is_text():
                position = shape.text_pos
                ports[shape.text_string] = (info.layer, info.datatype,
                                            pya.DPoint(position.x * layout.dbu, position.y * layout.dbu))
    return ports


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = draw_sampler_slicer(layout)
    here = os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else "layout"
    root = os.path.dirname(os.path.abspath(here))
    out = os.path.join(root, "build", "layout", "sampler_slicer.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    box = cell.dbbox()
    print("sampler_slicer %.2f x %.2f um -> %s" % (box.width(), box.height(), out))
