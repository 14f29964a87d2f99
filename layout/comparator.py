"""Comparator layout."""

from draw import CONT, CUTS, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, METALS, NWELL, PSD, VIA1, VIA2, VIA3, Sheet, snap

# Cell edges, the supply rails and the well, in um from the axis and the ground rail
EDGE = 7.3
VSS_RAIL = 0.0
VDD_RAIL = -3.78
RAIL_HALF = 0.22
WELL_BOTTOM = 2.6

# NMOS row: latch NMOS under its PMOS, then the reset switches outward, by the left edge's distance from the axis
NMOS_Y = 0.7
LATCH_OUTER = 1.66
RESET_OUTER = {"out": 2.97, "drain": 4.28}
LINK = (0.8, 1.1)
CLKB_LINE = (1.45, 1.75)

# Cross-coupling levels between the rows, drains above and gates below
GATE_LEVEL = (2.1, 2.4)
DRAIN_LEVEL = (2.9, 3.2)
TWIST = 0.6

# PMOS latch row
PMOS_Y = 3.45
SOURCE_LINK = (4.3, 4.7)

# Input pair in two rows of dummy, two fingers of one device, two of the other and dummy, the upper row
# the mirror image of the lower, with the gates contacted in the channel between the rows
PAIR_Y, PAIR_FINGER, PAIR_LENGTH = 6.4, 4.0, 0.5
UPPER_Y = PAIR_Y + PAIR_FINGER + 1.4
ROWS = [
    (PAIR_Y, ["tail", "inp", "inp", "inn", "inn", "tail"], ["tail", "tail", "drainp", "tail", "drainn", "tail", "tail"]),
    (UPPER_Y, ["tail", "inn", "inn", "inp", "inp", "tail"], ["tail", "tail", "drainn", "tail", "drainp", "tail", "tail"]),
]
PAIR_TRACKS = [("tail", 0.3), ("drain", 1.75), ("tail", 3.2)]
TRACK_WIDTH = 0.5
LOWER_BARS = (PAIR_Y + PAIR_FINGER + 0.25, PAIR_Y + PAIR_FINGER + 0.55)
UPPER_BARS = (UPPER_Y - 0.55, UPPER_Y - 0.25)
INPUT_CROSSING = 0.55
DRAIN_CROSSING = (PAIR_Y + 2.0, PAIR_Y + 2.9)

# Tail switch on the axis, the well tie and the strobe line over it
TAIL_Y = UPPER_Y + PAIR_FINGER + 0.6
TIE = (TAIL_Y + 2.9, TAIL_Y + 3.5)
WELL_TOP = TIE[1] + 0.3
CLKB_TOP = (TAIL_Y + 2.25, TAIL_Y + 2.55)

# Side lines, by the distance of their centre from the axis
DRAIN_RISER = 5.3
CLKB_RISER = 6.1
VDD_STRAP = 6.8

# Standard cells upside down under the ground rail, as (name, instance, x of the origin, mirrored)
CELLS = [("sg13g2_nand2_1", "xsetqb", -2.41, True), ("sg13g2_inv_1", "xbufp", -0.97, True),
         ("sg13g2_inv_1", "xclk", -0.97, False), ("sg13g2_inv_1", "xbufn", 0.97, False),
         ("sg13g2_nand2_1", "xsetq", 2.41, False)]
PIN_LEVEL = -1.685
BUFFER_LEVEL = -2.3
LATCH_LEVEL = -2.9


class Comparator:
    def __init__(self, library, kit):
        self.sheet = Sheet(library, "comparator")
        self.kit = kit

    def box(self, layer, *box):
        self.sheet.box(layer, *box)

    def side_box(self, side, layer, u0, y0, u1, y1):
        """A box given by its distances from the axis, on the left (side -1) or the right (side 1)."""
        self.box(layer, side * u0, y0, side * u1, y1)

    def cut(self, layer, x, y):
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stack(self, bottom, top, x, y, flat=(), pin=False):
        """A single-cut via stack centred on a point, long pads upright unless their metal is in flat.

        On a standard cell's pin the cell's own Metal1 carries the lowest cut.
        """
        x, y = snap(x), snap(y)
        metals = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in metals:
            if metal == METAL1:
                if not pin:
                    self.box(metal, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
            elif metal in flat:
                self.box(metal, x - 0.26, y - 0.145, x + 0.26, y + 0.145)
            else:
                self.box(metal, x - 0.145, y - 0.26, x + 0.145, y + 0.26)
        for metal in metals[:-1]:
            self.cut(CUTS[metal][0], x, y)

    def draw(self):
        self.standard_cells()
        self.rails()
        for side in (-1, 1):
            self.latch_side(side)
        self.cross_coupling()
        self.pair()
        self.tail()
        self.supplies()
        self.ports()
        return self.sheet.cell

    # Standard cells

    def standard_cells(self):
        sheet, kit = self.sheet, self.kit
        self.pins = {}
        for name, instance, left, mirrored in CELLS:
            cell = kit.standard(name)
            if mirrored:
                sheet.place(cell, left, VSS_RAIL, turned=True)
            else:
                sheet.place(cell, left, VSS_RAIL, mirrored=True, turned=True)
            for pin, (x0, y0, x1, y1) in kit.pins(name).items():
                xs = sorted((left - x0, left - x1) if mirrored else (left + x0, left + x1))
                self.pins[instance, pin] = (xs[0], VSS_RAIL - y1, xs[1], VSS_RAIL - y0)

        # Fill the well between the strobe inverter and xbufn
        clk_right = self.pins["xclk", "VSS"][2]
        bufn_left = self.pins["xbufn", "VSS"][0]
        self.box(NWELL, clk_right, VSS_RAIL - 4.17, bufn_left, VSS_RAIL - 1.75)

        # Drive each NAND's A input from its buffer, resetb on the left and setb on the right
        for side, buffer, nand in ((-1, "xbufp", "xsetqb"), (1, "xbufn", "xsetq")):
            start = self.centre(buffer, "Y")
            end = self.centre(nand, "A")
            self.cut(VIA1, start, BUFFER_LEVEL)
            self.cut(VIA1, end, PIN_LEVEL)
            low, high = BUFFER_LEVEL - 0.15, BUFFER_LEVEL + 0.15
            self.box(METAL2, start - side * 0.145, low, end + side * 0.1, high)
            self.box(METAL2, end - 0.1, low, end + 0.1, PIN_LEVEL + 0.145)

        # Cross-couple the NAND latch, q on Metal4 and qb on Metal5
        for net, own, other, top, outward in (("q", "xsetq", "xsetqb", METAL4, EDGE), ("qb", "xsetqb", "xsetq", METAL5, -EDGE)):
            out_x = self.centre(own, "Y")
            in_x = self.centre(other, "B")
            self.stack(METAL1, top, out_x, LATCH_LEVEL, flat=(METAL2,), pin=True)
            self.stack(METAL1, top, in_x, PIN_LEVEL, flat=(METAL2,), pin=True)
            low, high = LATCH_LEVEL - 0.15, LATCH_LEVEL + 0.15
            self.box(top, in_x - 0.1, low, in_x + 0.1, PIN_LEVEL + 0.145)
            self.box(top, min(in_x - 0.1, outward), low, max(in_x + 0.1, outward), high)

        # Take clkb up the axis and clk down to the bottom edge
        clkb_x = self.centre("xclk", "Y")
        self.cut(VIA1, clkb_x, -0.9)
        self.box(METAL2, clkb_x - 0.15, -1.045, clkb_x + 0.15, CLKB_LINE[1])
        clk_x = self.centre("xclk", "A")
        self.cut(VIA1, clk_x, PIN_LEVEL)
        self.bottom = VSS_RAIL - 4.17
        self.box(METAL2, clk_x - 0.1, self.bottom, clk_x + 0.1, PIN_LEVEL + 0.145)
        self.clk_x = clk_x

    def centre(self, instance, pin):
        x0, _, x1, _ = self.pins[instance, pin]
        return snap((x0 + x1) / 2)

    def rails(self):
        sheet = self.sheet
        self.box(METAL1, -EDGE, VSS_RAIL - RAIL_HALF, EDGE, VSS_RAIL + RAIL_HALF)
        self.box(METAL1, -EDGE, VDD_RAIL - RAIL_HALF, EDGE, VDD_RAIL + RAIL_HALF)

        # Tie the substrate beyond the standard cells, the implant joined to theirs
        cells_right = self.pins["xsetq", "VSS"][2]
        for side in (-1, 1):
            x0, x1 = sorted((side * (cells_right + 0.3), side * (EDGE - 0.3)))
            sheet.tie(x0, VSS_RAIL - 0.15, x1, VSS_RAIL + 0.15)
            self.box(PSD, side * cells_right, VSS_RAIL - 0.18, side * (cells_right + 0.3), VSS_RAIL + 0.18)

    # Latch halves and reset switches, the right side the mirror image of the left

    def device(self, side, kind, width, outer, y):
        """An ng = 1 MOS of minimum length with its outer edge at a distance from the axis, mirrored on the right."""
        cell = self.kit.device(kind, w=f"{width:g}u", l="0.13u", ng=1)
        self.sheet.place(cell, side * outer, y, mirrored=side > 0)
        return {"outer": outer - 0.15, "inner": outer - 0.66, "gate": (outer - 0.47, outer - 0.34)}

    def strip_via(self, side, strip, level):
        """Widen a strip and land it on Metal2 in the middle of a level."""
        y = sum(level) / 2
        self.side_box(side, METAL1, strip - 0.13, y - 0.16, strip + 0.13, y + 0.16)
        self.cut(VIA1, side * strip, y)

    def top_gate(self, side, gate, top):
        """Contact a reset gate above its active and put it on the clkb line."""
        centre = sum(gate) / 2
        low, high = CLKB_LINE
        self.side_box(side, GATPOLY, gate[0], top, gate[1], low)
        self.side_box(side, GATPOLY, centre - 0.15, low, centre + 0.15, high)
        self.side_box(side, CONT, centre - 0.08, low + 0.07, centre + 0.08, high - 0.07)
        self.side_box(side, METAL1, centre - 0.19, low, centre + 0.19, high)
        self.cut(VIA1, side * centre, (low + high) / 2)

    def latch_side(self, side):
        low_n = self.device(side, "nmos", 1.0, LATCH_OUTER, NMOS_Y)
        out_reset = self.device(side, "nmos", 0.5, RESET_OUTER["out"], NMOS_Y)
        drain_reset = self.device(side, "nmos", 0.5, RESET_OUTER["drain"], NMOS_Y)
        high_p = self.device(side, "pmos", 2.0, LATCH_OUTER, PMOS_Y)
        nmos_top = NMOS_Y + 1.0
        reset_top = NMOS_Y + 0.5

        # Take the sources down to the ground rail
        for strip, top in ((low_n["outer"], nmos_top), (out_reset["outer"], reset_top), (drain_reset["inner"], reset_top)):
            self.side_box(side, METAL1, strip - 0.13, VSS_RAIL, strip + 0.13, top)

        # Join the output's drains and the output reset on Metal2
        for strip in (low_n["inner"], out_reset["inner"]):
            self.strip_via(side, strip, LINK)
        self.side_box(side, METAL2, low_n["inner"] - 0.13, LINK[0], out_reset["inner"] + 0.13, LINK[1])

        # Land the drain reset and the latch PMOS source on the drain riser
        self.strip_via(side, drain_reset["outer"], LINK)
        self.side_box(side, METAL2, drain_reset["outer"] - 0.13, LINK[0], DRAIN_RISER + 0.2, LINK[1])
        self.strip_via(side, high_p["outer"], SOURCE_LINK)
        self.side_box(side, METAL2, high_p["outer"] - 0.13, SOURCE_LINK[0], DRAIN_RISER + 0.2, SOURCE_LINK[1])

        # Contact the reset gates on the clkb line
        for device in (out_reset, drain_reset):
            self.top_gate(side, device["gate"], reset_top)

        # Run the drain column from the NMOS to the PMOS
        drain = low_n["inner"]
        self.side_box(side, METAL1, drain - 0.08, nmos_top, drain + 0.08, PMOS_Y)

        # Join the latch gates with poly and contact them on the gate level
        gate = low_n["gate"]
        self.side_box(side, GATPOLY, gate[0], nmos_top, gate[1], PMOS_Y)
        pad = LATCH_OUTER - 0.2
        self.side_box(side, GATPOLY, gate[0], GATE_LEVEL[0], pad + 0.15, GATE_LEVEL[1])
        self.side_box(side, CONT, pad - 0.08, GATE_LEVEL[0] + 0.07, pad + 0.08, GATE_LEVEL[1] - 0.07)
        self.stack(METAL1, METAL3, side * pad, sum(GATE_LEVEL) / 2, flat=(METAL2, METAL3))
        self.stack(METAL1, METAL3, side * drain, sum(DRAIN_LEVEL) / 2, flat=(METAL2, METAL3))
        self.gate_pad, self.drain_x = pad, drain

        # Take the output down to its buffer's input on Metal3
        buffer = "xbufp" if side < 0 else "xbufn"
        x = self.centre(buffer, "A")
        self.cut(VIA2, x, sum(LINK) / 2)
        self.box(METAL3, x - 0.15, PIN_LEVEL - 0.26, x + 0.15, LINK[1])
        self.stack(METAL1, METAL3, x, PIN_LEVEL, flat=(METAL2,), pin=True)

        # Run the drain riser from the reset up to the pair's drain track
        track = PAIR_Y + dict(PAIR_TRACKS)["drain"]
        self.side_box(side, METAL3, DRAIN_RISER - 0.2, LINK[0], DRAIN_RISER + 0.2, track + TRACK_WIDTH)
        x0, x1 = sorted((side * (DRAIN_RISER - 0.15), side * (DRAIN_RISER + 0.15)))
        for low, high in (LINK, SOURCE_LINK, (track, track + TRACK_WIDTH)):
            self.sheet.cuts(VIA2, x0, low + 0.05, x1, high - 0.05, 0.19, 0.29)

        # Carry clkb out to its riser
        self.side_box(side, METAL2, 0.0, CLKB_LINE[0], CLKB_RISER + 0.145, CLKB_LINE[1])

    def cross_coupling(self):
        """Each output runs from its drains on the upper level to the far gates on the lower, crossing on the axis."""
        drain, pad = self.drain_x, self.gate_pad
        upper, lower = DRAIN_LEVEL, GATE_LEVEL

        # outn stays on Metal3, stepping down on the axis
        self.box(METAL3, -0.15, upper[0], drain + 0.26, upper[1])
        self.box(METAL3, -0.15, lower[0], 0.15, upper[1])
        self.box(METAL3, -pad - 0.26, lower[0], 0.15, lower[1])

        # outp bridges over it on Metal4
        self.box(METAL3, -drain - 0.26, upper[0], -TWIST + 0.145, upper[1])
        self.box(METAL4, -TWIST - 0.145, upper[0], 0.15, upper[1])
        self.box(METAL4, -0.15, lower[0], 0.15, upper[1])
        self.box(METAL4, -0.15, lower[0], TWIST + 0.145, lower[1])
        self.cut(VIA3, -TWIST, sum(upper) / 2)
        self.cut(VIA3, TWIST, sum(lower) / 2)
        self.box(METAL3, TWIST - 0.145, lower[0], pad + 0.26, lower[1])

    # Input pair

    def pair(self):
        sheet = self.sheet
        fingers = len(ROWS[0][1])
        width = fingers * (PAIR_LENGTH + 0.38) + 0.3
        rows = []
        for y, gates, strips in ROWS:
            mos = sheet.mos(self.kit, "pmos", PAIR_FINGER, PAIR_LENGTH, fingers, snap(-width / 2), y)
            rows.append(mos)

            # Widen the strips and land each on the tracks of its net
            for index, net in enumerate(strips):
                centre = mos.strip(index)
                self.box(METAL1, centre - 0.13, y, centre + 0.13, mos.top)
                for track, low in PAIR_TRACKS:
                    if track == net or track == "drain" and net.startswith("drain"):
                        self.cut(VIA1, centre, y + low + TRACK_WIDTH / 2)

            # Draw the tail tracks across the row and the drain track in halves, the lower row's out to the risers
            for net, low in PAIR_TRACKS:
                if net == "tail":
                    self.box(METAL2, mos.x, y + low, mos.right, y + low + TRACK_WIDTH)
                else:
                    end = DRAIN_RISER + 0.2 if y == PAIR_Y else mos.right
                    for side in (-1, 1):
                        self.side_box(side, METAL2, 0.4, y + low, end, y + low + TRACK_WIDTH)

            # Tie each dummy's gate to its outer strip on the side away from the channel
            low, high, edge = (y - 0.55, y - 0.25, y) if y == PAIR_Y else (mos.top + 0.25, mos.top + 0.55, mos.top)
            for index, strip in ((0, 0), (fingers - 1, fingers)):
                start, end = mos.gate(index)
                centre = (start + end) / 2
                self.box(GATPOLY, start, low, end, high)
                self.box(GATPOLY, start, edge, end, low if y == PAIR_Y else high)
                self.box(CONT, centre - 0.08, low + 0.07, centre + 0.08, high - 0.07)
                outer = mos.strip(strip)
                self.box(METAL1, min(outer, centre) - 0.13, low, max(outer, centre) + 0.13, high)
                self.box(METAL1, outer - 0.13, edge, outer + 0.13, high if y == PAIR_Y else low)

            # Contact each device's pair of gates in the channel
            low, high = LOWER_BARS if y == PAIR_Y else UPPER_BARS
            edge = mos.top if y == PAIR_Y else y
            for first in (1, 3):
                (start, _), (_, end) = mos.gate(first), mos.gate(first + 1)
                self.box(GATPOLY, start, low, end, high)
                for index in (first, first + 1):
                    left, right = mos.gate(index)
                    self.box(GATPOLY, left, edge, right, high if y == PAIR_Y else low)
                    centre = (left + right) / 2
                    self.box(CONT, centre - 0.08, low + 0.07, centre + 0.08, high - 0.07)
        lower, upper = rows

        # Join the rows' tails through the outer strips
        for index in (0, fingers):
            centre = lower.strip(index)
            self.box(METAL1, centre - 0.13, lower.top, centre + 0.13, upper.y)

        # Cross the inputs on the axis, inn on Metal1 from the lower right bar to the upper left
        # and inp from the lower left bar to the upper right over a Metal2 bridge
        outer, inner = -lower.gate(1)[0], 0.33
        self.box(METAL1, -outer, LOWER_BARS[0], -inner, LOWER_BARS[1])
        self.box(METAL1, inner, UPPER_BARS[0], outer, UPPER_BARS[1])
        self.box(METAL1, -0.12, LOWER_BARS[0], outer, LOWER_BARS[1])
        self.box(METAL1, -0.12, LOWER_BARS[0], 0.12, UPPER_BARS[1])
        self.box(METAL1, -outer, UPPER_BARS[0], 0.12, UPPER_BARS[1])
        lower_level, upper_level = sum(LOWER_BARS) / 2, sum(UPPER_BARS) / 2
        self.cut(VIA1, -INPUT_CROSSING, lower_level)
        self.cut(VIA1, INPUT_CROSSING, upper_level)
        self.box(METAL2, -EDGE, LOWER_BARS[0], 0.15, LOWER_BARS[1])
        self.box(METAL2, -0.15, LOWER_BARS[0], 0.15, UPPER_BARS[1])
        self.box(METAL2, -0.15, UPPER_BARS[0], INPUT_CROSSING + 0.145, UPPER_BARS[1])

        # Take inn out to the right edge, the mirror image of inp
        inn_x = sum(lower.gate(4)) / 2
        self.cut(VIA1, inn_x, lower_level)
        self.box(METAL2, inn_x - 0.145, LOWER_BARS[0], EDGE, LOWER_BARS[1])

        # Bring each drain down from the upper row on Metal3 and cross them over the lower row,
        # drainp on Metal3 and drainn over it on Metal4
        drain_x = lower.strip(4)
        upper_track = UPPER_Y + dict(PAIR_TRACKS)["drain"] + TRACK_WIDTH / 2
        low, high = DRAIN_CROSSING
        for side in (-1, 1):
            x = side * drain_x
            self.stack(METAL2, METAL3, x, upper_track)
            self.box(METAL3, x - 0.15, high - 0.145, x + 0.15, upper_track)
        self.stack(METAL2, METAL3, -drain_x, low, flat=(METAL3,))
        self.box(METAL3, -drain_x - 0.26, low - 0.145, 0.15, low + 0.145)
        self.box(METAL3, -0.15, low - 0.145, 0.15, high + 0.145)
        self.box(METAL3, -0.15, high - 0.145, drain_x + 0.15, high + 0.145)
        self.stack(METAL2, METAL4, drain_x, low, flat=(METAL3, METAL4))
        self.stack(METAL3, METAL4, -drain_x, high, flat=(METAL3, METAL4))
        self.box(METAL3, -drain_x - 0.26, high - 0.145, -drain_x + 0.15, high + 0.145)
        self.box(METAL4, -drain_x - 0.26, high - 0.145, 0.15, high + 0.145)
        self.box(METAL4, -0.15, low - 0.145, 0.15, high + 0.145)
        self.box(METAL4, -0.15, low - 0.145, drain_x + 0.26, low + 0.145)

    # Tail switch and supplies

    def tail(self):
        sheet = self.sheet
        mos = sheet.mos(self.kit, "pmos", 2.0, 0.13, 2, -0.66, TAIL_Y)

        # Land the tail on the pair's top track, and the sources on risers to the well tie
        top_track = UPPER_Y + PAIR_TRACKS[-1][1]
        sheet.strip_via(mos, 1, TAIL_Y + 0.1, TAIL_Y + 1.5)
        self.box(METAL2, -0.15, top_track, 0.15, TAIL_Y + 1.55)
        for index in (0, 2):
            centre = mos.strip(index)
            sheet.strip_via(mos, index, TAIL_Y + 0.1, TAIL_Y + 1.9)
            self.box(METAL2, centre - 0.13, TAIL_Y + 0.05, centre + 0.13, TIE[1])
            self.cut(VIA1, centre, sum(TIE) / 2)

        # Contact the gate above and bring clkb over the top from the side risers
        bar = sheet.gate_bar(mos, "top")
        self.stack(METAL1, METAL4, 0.0, sum(CLKB_TOP) / 2)
        self.box(METAL4, -CLKB_RISER - 0.15, CLKB_TOP[0], CLKB_RISER + 0.15, CLKB_TOP[1])
        for side in (-1, 1):
            x = side * CLKB_RISER
            self.box(METAL4, x - 0.15, CLKB_LINE[0], x + 0.15, CLKB_TOP[1])
            self.stack(METAL2, METAL4, x, sum(CLKB_LINE) / 2)

    def supplies(self):
        sheet = self.sheet

        # Tie the well along its top, the tie's metal reaching the top edge
        sheet.tie(-EDGE + 0.3, TIE[0], EDGE - 0.3, TIE[1], implant=None)
        self.box(METAL1, -EDGE + 0.3, TIE[0], EDGE - 0.3, WELL_TOP)
        self.box(NWELL, -EDGE, WELL_BOTTOM, EDGE, WELL_TOP)

        # Strap the standard cells' supply rail to the well tie on both sides
        for side in (-1, 1):
            x = side * VDD_STRAP
            self.box(METAL3, x - 0.2, VDD_RAIL - 0.26, x + 0.2, sum(TIE) / 2 + 0.26)
            self.stack(METAL1, METAL3, x, VDD_RAIL)
            self.stack(METAL1, METAL3, x, sum(TIE) / 2)

    def ports(self):
        sheet = self.sheet
        sheet.label("inp", METAL2, -EDGE + 0.1, sum(LOWER_BARS) / 2)
        sheet.label("inn", METAL2, EDGE - 0.1, sum(LOWER_BARS) / 2)
        sheet.label("clk", METAL2, self.clk_x, self.bottom + 0.1)
        sheet.label("q", METAL4, EDGE - 0.1, LATCH_LEVEL)
        sheet.label("qb", METAL5, -EDGE + 0.1, LATCH_LEVEL)
        sheet.label("vdd", METAL1, 0.0, WELL_TOP - 0.1)
        sheet.label("vss", METAL1, -EDGE + 0.1, VSS_RAIL)


def draw_comparator(library, kit):
    return Comparator(library, kit).draw()
