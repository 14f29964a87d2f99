#!/usr/bin/env python3
"""VCO core layout."""

import argparse
import math
import os
import re

import gdstk

from draw import (METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA1,
                  VIA2, Kit, Sheet, draw_row, finger_nets, row_width, snap)
from comparator import draw_comparator
from detector import draw_detector
from nbias import draw_nbias
from tail_dac import Dac, draw_tail_dac

SCHEMATICS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip")
PAIR_PAD = 5.0


# Cross-coupled pair

def draw_pair(library, kit):
    sheet = Sheet(library, "vco_pair")
    units = "ABBA" * 10

    # Rows, each centred on the tank axis
    pmos_nets = finger_nets(units, "vdd", {"A": "outp", "B": "outn"}, {"A": "outn", "B": "outp"}, "vdd")
    nmos_nets = finger_nets(units, "tail", {"A": "outp", "B": "outn"}, {"A": "gate1", "B": "gate2"}, "tail")
    left = snap(-row_width(len(pmos_nets[0])) / 2)
    right = -left

    pmos_y = 0.0
    pmos_tracks = {"outn": (pmos_y, pmos_y + 1.35), "vdd": (pmos_y + 1.65, pmos_y + 3.35), "outp": (pmos_y + 3.65, pmos_y + 5.0)}
    nmos_y = pmos_y - 6.9 - 1.5
    nmos_tracks = {"outn": (nmos_y, nmos_y + 0.32), "tail": (nmos_y + 0.56, nmos_y + 0.94), "outp": (nmos_y + 1.18, nmos_y + 1.5)}
    pmos_bars = draw_row(sheet, kit, "pmos", 5.0, units, pmos_nets, pmos_tracks, left, pmos_y)
    nmos_bars = draw_row(sheet, kit, "nmos", 1.5, units, nmos_nets, nmos_tracks, left, nmos_y)

    # N-well ties around the PMOS, joined to its source track at the sides
    ring = 0.6
    well_ring = (left - 1.0 - ring, pmos_y - 1.15 - ring, right + 1.0 + ring, pmos_y + 5.0 + 1.15 + ring)
    sheet.ring(*well_ring, ring)
    sheet.box(NWELL, well_ring[0] - 0.5, well_ring[1] - 0.5, well_ring[2] + 0.5, well_ring[3] + 0.5)
    vdd_bottom, vdd_top = pmos_tracks["vdd"]
    sheet.box(METAL2, well_ring[0], vdd_bottom, well_ring[2], vdd_top)
    for x in (well_ring[0], well_ring[2] - ring):
        sheet.cuts(VIA1, x + 0.05, vdd_bottom + 0.05, x + ring - 0.05, vdd_top - 0.05, 0.19, 0.29)

    # Substrate ties around the NMOS
    tie_ring = (left - 1.0 - ring, nmos_y - 1.15 - ring, right + 1.0 + ring, nmos_y + 1.5 + 1.15 + ring)
    sheet.ring(*tie_ring, ring, PSD)

    # Tank straps, mirrored about the axis with outp and outn exchanged
    straps = {"outp": [-16.5, 5.5], "outn": [-5.5, 16.5]}
    top_of_straps = pmos_y + 5.55
    bottom_of_rows = nmos_y - 0.25
    caps_top = tie_ring[1] - 3.8
    for net, centres in straps.items():
        for centre in centres:
            low = caps_top + 0.8 if abs(centre) > 10 else bottom_of_rows
            sheet.box(METAL3, centre - 1.0, low, centre + 1.0, top_of_straps)
            for tracks in (pmos_tracks, nmos_tracks):
                bottom, top = tracks[net]
                margin = min(0.05, (top - bottom - 0.19) / 2)
                sheet.cuts(VIA2, centre - 0.9, bottom + margin, centre + 0.9, top - margin, 0.19, 0.29)
            bar = pmos_bars[net]
            sheet.via(METAL1, METAL3, centre - 1.0, bar[0], centre + 1.0, bar[1])

            # Land the core's spine on a pad over the inner strap, widened away from the axis
            if abs(centre) < 10:
                x0, x1 = sorted((centre - math.copysign(1.0, centre), centre + math.copysign(PAIR_PAD, centre)))
                sheet.via(METAL3, TOPMETAL1, x0, pmos_y, x1, top_of_straps)

    # Gate straps to the coupling caps
    gate_x = {"gate1": 2.5, "gate2": -2.5}
    gate_top = nmos_bars["gate1"][1]
    for net, centre in gate_x.items():
        bar = nmos_bars[net]
        sheet.via(METAL1, METAL4, centre - 1.0, bar[0], centre + 1.0, bar[1])
        sheet.box(METAL4, centre - 1.0, caps_top - 2.0, centre + 1.0, gate_top)

    # Coupling caps, top plate on the tank
    cap = kit.device("cmim", w="20u", l="20u")
    cap_bottom = caps_top - 20.6
    caps = {"gate2": (-22.6, straps["outp"][0]), "gate1": (2.6, straps["outn"][1])}
    for gate, (x, strap) in caps.items():
        sheet.place(cap, x, cap_bottom)

        # Join the top plate to its strap through TopMetal1
        sheet.box(TOPMETAL1, strap - 1.3, cap_bottom + 18.0, strap + 1.3, caps_top + 3.2)
        sheet.via(METAL3, METAL5, strap - 1.3, caps_top + 0.6, strap + 1.3, caps_top + 3.2)
        sheet.cuts(TOPVIA1, strap - 1.3 + 0.42, caps_top + 0.6 + 0.42, strap + 1.3 - 0.42, caps_top + 3.2 - 0.42, 0.42, 0.42)

        # Land the gate strap on a tab of the bottom plate
        inner, outer = max(x - 0.6, gate_x[gate] - 1.0), min(x + 20.6, gate_x[gate] + 1.0)
        sheet.via(METAL4, METAL5, inner, caps_top - 0.6, outer, caps_top + 0.2)

    # Gate bias resistors between the caps, heads level with the gate straps
    length = 3.35
    resistor = kit.device("rhigh", w="0.5u", l=f"{length:g}u")
    resistor_y = caps_top - 2.3 - length
    for net, x in (("gate2", -1.25), ("gate1", 0.75)):
        sheet.place(resistor, x, resistor_y)
        head = resistor_y + length + 0.15
        centre = gate_x[net]
        sheet.box(METAL1, min(x + 0.02, centre - 1.0), head, max(x + 0.48, centre + 1.0), head + 0.26)
        sheet.via(METAL1, METAL4, centre - 1.0, head - 0.5, centre + 1.0, head + 0.5)
    vbn_y = resistor_y - 0.41
    sheet.box(METAL1, -1.23, vbn_y, 1.23, vbn_y + 0.26)

    # Bias and tail ports at the bottom edge
    cell_bottom = cap_bottom - 4.0
    sheet.via(METAL1, METAL2, -0.4, vbn_y, 0.4, vbn_y + 0.26 + 0.3)
    sheet.box(METAL2, -0.4, cell_bottom + 2.6, 0.4, vbn_y + 0.56)
    sheet.label("vbn", METAL2, 0.0, cell_bottom + 2.8)

    tail_bottom, tail_top = nmos_tracks["tail"]
    tail_x = tie_ring[2] + 1.6
    sheet.box(METAL2, -tail_x - 1.0, tail_bottom, tail_x + 1.0, tail_top)
    for centre in (-tail_x, tail_x):
        sheet.box(METAL3, centre - 1.0, cell_bottom, centre + 1.0, tail_top)
        sheet.cuts(VIA2, centre - 0.9, tail_bottom + 0.095, centre + 0.9, tail_top - 0.095, 0.19, 0.29)
    sheet.box(METAL3, -tail_x - 1.0, cell_bottom, tail_x + 1.0, cell_bottom + 2.0)

    # Port labels
    sheet.label("tail", METAL3, 0.0, cell_bottom + 1.0)
    sheet.label("vdd", METAL1, 0.0, well_ring[3] - ring / 2)
    sheet.label("vss", METAL1, 0.0, tie_ring[1] + ring / 2)
    for net, centres in straps.items():
        inner = min(centres, key=abs)
        sheet.label(net, TOPMETAL1, inner + math.copysign((PAIR_PAD - 1.0) / 2, inner), (pmos_y + top_of_straps) / 2)
    return sheet.cell


# Fixed tank capacitors

def caps_side():
    """The fixed caps' side, as the schematic's band-centre trim sets it."""
    with open(os.path.join(SCHEMATICS, "vco_caps.sp")) as stream:
        sizes = set(re.findall(r"cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", stream.read()))
    if len(sizes) != 1 or len({size for pair in sizes for size in pair}) != 1:
        raise SystemExit(f"core: ip/vco_caps.sp must hold square caps of one size, not {sorted(sizes)}")
    return float(sizes.pop()[0])


def draw_caps(library, kit):
    """Two caps side by side. Turning the cell by 180 degrees exchanges outp and outn."""
    sheet = Sheet(library, "vco_caps")
    side, gap = caps_side(), 2.0
    cap = kit.device("cmim", w=f"{side:g}u", l=f"{side:g}u")
    arm_low, arm_high = side + 1.6, side + 4.2

    # Place C1 left (outp on top) and C2 right, turned (outn on top)
    sheet.place(cap, -gap / 2 - side, 0.0)
    sheet.place(cap, gap / 2 + side, side, turned=True)

    def turned(x0, y0, x1, y1):
        return -x1, side - y1, -x0, side - y0

    for net, turn in (("outp", False), ("outn", True)):
        def at(*box):
            return turned(*box) if turn else box

        # Bottom plate of the far cap, carried over the near one on Metal5
        plate_left = gap / 2 - 0.6
        sheet.box(METAL5, *at(plate_left, side + 0.6, plate_left + 2.6, arm_high))
        sheet.box(METAL5, *at(-gap / 2 - side + 0.4, arm_low, plate_left + 2.6, arm_high))

        # Top plate of the near cap, up to the arm
        tab_left = -gap / 2 - side + 0.4
        sheet.box(TOPMETAL1, *at(tab_left, side - 1.0, tab_left + 2.6, arm_high))

        # Cover the arm with TopMetal1, so that the spine above it reaches both plates
        sheet.box(TOPMETAL1, *at(tab_left, arm_low, plate_left + 2.6, arm_high))
        sheet.cuts(TOPVIA1, *at(tab_left + 0.42, arm_low + 0.42, plate_left + 2.6 - 0.42, arm_high - 0.42), 0.42, 0.42)

        x0, y0, x1, y1 = at(plate_left, arm_high - 2.6, plate_left + 2.6, arm_high)
        sheet.label(net, METAL5, (x0 + x1) / 2, (y0 + y1) / 2)
    return sheet.cell


# Varactor bank

class Bank:
    """Places of the varactor bank in its own cell, shared by the bank and the assembled core.

    Nine kit cells stand in three columns of three, each turned a quarter so that its
    gate bars run up the column. Four tank lines run between and beside the columns,
    outp, outn, outp, outn from the left, so that the mirror about the tank axis
    exchanges outp and outn. Each line is a Metal2 to Metal5 stack on its bars under
    TopMetal1 and TopMetal2. A TopMetal1 bridge for each net joins its outer line to
    its inner one under the other net's inner line, whose TopMetal1 it cuts.
    """

    gap = 6.0
    slot_gap = 1.5
    rows = 3
    tm1_width = 10.0
    tm2_width = 10.0
    bridge = 8.0
    pin_height = 4.0

    def __init__(self, kit):
        size, count = varactor_size()
        if count != self.rows * 3:
            raise SystemExit(f"core: the bank holds three columns of {self.rows}, not {count} varactors")
        self.cell = kit.device("SVaricap", w=f"{size[0]:g}u", l=f"{size[1]:g}u", Nx=size[2])

        # Kit cell, from its own origin: its length, the gate bars' span along it and their centres across it
        (left, bottom), (right, top) = self.cell.bounding_box()
        pins = sorted((polygon.bounding_box() for polygon in self.cell.polygons if (polygon.layer, polygon.datatype) == (8, 2)),
                      key=lambda box: box[0][1])
        if len(pins) != 3:
            raise SystemExit(f"core: the kit's SVaricap has {len(pins)} Metal1 pins, not 3")
        (bar_left, low_bottom), (bar_right, low_top) = pins[0]
        (_, high_bottom), (_, high_top) = pins[2]
        (well_left, well_bottom), (well_right, well_top) = pins[1]
        self.length = right - left
        self.bar_span = (bar_left - left, bar_right - left)
        self.bar_low, self.bar_high = (low_bottom + low_top) / 2, (high_bottom + high_top) / 2
        self.bar_width = low_top - low_bottom
        self.half_width = max(top - (self.bar_low + self.bar_high) / 2, (self.bar_low + self.bar_high) / 2 - bottom)
        self.well_pin = (well_bottom, well_top, well_left - left, well_right - left)
        self.column_pitch = 2 * self.half_width + self.gap
        self.slot_pitch = self.length + self.slot_gap
        self.height = self.rows * self.length + (self.rows - 1) * self.slot_gap
        offset = (self.bar_high - self.bar_low) / 2
        self.columns = [(-self.column_pitch, -1), (0.0, 1), (self.column_pitch, -1)]

        # Lines: outp on the outer left and the inner right, outn mirrored
        half = self.bar_width / 2
        inner = (offset - half, self.column_pitch - offset + half)
        self.chimney = inner[1] - inner[0]
        outer = (self.column_pitch + offset - half, self.column_pitch + offset - half + self.chimney)
        self.lines = {
            ("outp", "outer"): (-outer[1], -outer[0]),
            ("outn", "inner"): (-inner[1], -inner[0]),
            ("outp", "inner"): inner,
            ("outn", "outer"): outer,
        }

        # Chimneys run from the lowest bar end to the highest
        self.bottom = min(self.slot(0, turn)[1] for _, turn in self.columns)
        self.top = max(self.slot(self.rows - 1, turn)[2] for _, turn in self.columns)

        # Bridges straddle the middle one TopMetal1 space apart, outp's above
        middle = self.height / 2
        self.bridges = {"outp": (middle + 0.82, middle + 0.82 + self.bridge), "outn": (middle - 0.82 - self.bridge, middle - 0.82)}
        # Tie ring, the tuning line's joiner under the cells, and the top of the pins
        self.ring = 0.6
        edge = self.lines[("outn", "outer")][1] + 1.1 + self.ring
        self.ring_box = (-edge, -3.2, edge, self.height + 1.0 + self.ring)
        self.tune = (-1.95, -1.19)
        self.pin_top = self.ring_box[3] + self.pin_height

    def centre(self, key):
        low, high = self.lines[key]
        return (low + high) / 2

    def slot(self, index, turn):
        """A cell's bottom, and its bars' lower and upper ends, up the column."""
        bottom = index * self.slot_pitch
        low, high = self.bar_span
        if turn < 0:
            return bottom, bottom + self.length - high, bottom + self.length - low
        return bottom, bottom + low, bottom + high

    def well(self, index, turn):
        """The well pin's lower and upper edges, at the cell's top end for a clockwise turn and its bottom end otherwise."""
        bottom = index * self.slot_pitch
        _, _, low, high = self.well_pin
        if turn < 0:
            return bottom + self.length - high, bottom + self.length - low
        return bottom + low, bottom + high

    def spans(self, net, role):
        """Pieces of a line's TopMetal1 along the column, less the other net's bridge on the inner line."""
        low, high = self.bottom, self.pin_top if role == "inner" else self.top
        if role == "outer":
            return [(low, high)]
        band_low, band_high = self.bridges["outn" if net == "outp" else "outp"]
        return [(low, band_low - 1.64), (band_high + 1.64, high)]


def varactor_size():
    """The varactors' w, l and Nx, and their count, as the schematic's band trim sets them."""
    with open(os.path.join(SCHEMATICS, "vco_varactor.sp")) as stream:
        sizes = re.findall(r"sg13_hv_svaricap\s+w=([\d.]+)u\s+l=([\d.]+)u\s+Nx=(\d+)", stream.read())
    if len(set(sizes)) != 1:
        raise SystemExit(f"core: ip/vco_varactor.sp must hold varactors of one size, not {sorted(set(sizes))}")
    w, l, fingers = sizes[0]
    return (float(w), float(l), int(fingers)), len(sizes)


def draw_varactor(library, kit):
    """Nine varactors in three columns of three, between four tank lines."""
    sheet = Sheet(library, "vco_varactor")
    bank = Bank(kit)

    # Place the cells, and land each gate bar on its line with a row of Via1
    offset = (bank.bar_high - bank.bar_low) / 2
    for centre, turn in bank.columns:
        for index in range(bank.rows):
            bottom, low, high = bank.slot(index, turn)
            if turn < 0:
                sheet.place(bank.cell, centre - offset - bank.bar_low, bottom + bank.length, quarter=-1)
            else:
                sheet.place(bank.cell, centre + offset + bank.bar_low, bottom, quarter=1)
            for side in (-1, 1):
                x = centre + side * offset
                sheet.cuts(VIA1, x - 0.095, low + 0.05, x + 0.095, high - 0.05, 0.19, 0.22)

            # Widen the well pin for a via to the tuning line
            well_low, well_high = bank.well(index, turn)
            middle = (well_low + well_high) / 2
            pin_low, pin_high = bank.well_pin[0] - offset - bank.bar_low, bank.well_pin[1] - offset - bank.bar_low
            sheet.box(METAL1, centre + pin_low, middle - 0.3, centre + pin_high, middle + 0.3)
            sheet.via(METAL1, METAL3, centre - 0.38, middle - 0.3, centre + 0.38, middle + 0.3)

        # Run the tuning line down the column to the joiner under the bank
        top = max(sum(bank.well(index, turn)) / 2 for index in range(bank.rows)) + 0.3
        sheet.box(METAL3, centre - 0.38, bank.tune[0], centre + 0.38, top)

    # Join the tuning lines under the bank
    sheet.box(METAL3, bank.ring_box[0] + 0.3, bank.tune[0], bank.columns[-1][0] + 0.38, bank.tune[1])

    # Stack Metal2 to Metal5 over each line's bars, under TopMetal1 and TopMetal2
    for (net, role), (x0, x1) in bank.lines.items():
        sheet.via(METAL2, METAL5, x0, bank.bottom, x1, bank.top)
        centre = bank.centre((net, role))
        spans = bank.spans(net, role)
        for low, high in spans:
            sheet.box(TOPMETAL1, centre - bank.tm1_width / 2, low, centre + bank.tm1_width / 2, high)
            sheet.cuts(TOPVIA1, x0 + 0.42, max(low, bank.bottom) + 0.42, x1 - 0.42, min(high, bank.top) - 0.42, 0.42, 0.42)
            sheet.cuts(TOPVIA2, centre - bank.tm2_width / 2 + 0.5, low + 0.5, centre + bank.tm2_width / 2 - 0.5, high - 0.5, 0.9, 1.06)
        sheet.box(TOPMETAL2, centre - bank.tm2_width / 2, bank.bottom, centre + bank.tm2_width / 2, spans[-1][1])

    # Bridge each outer line to its inner one
    for net, (low, high) in bank.bridges.items():
        ends = [bank.centre((net, role)) for role in ("outer", "inner")]
        sheet.box(TOPMETAL1, min(ends) - bank.tm1_width / 2, low, max(ends) + bank.tm1_width / 2, high)

    # Substrate ties around the bank
    sheet.ring(*bank.ring_box, bank.ring, PSD)

    # Port labels, the coil's pins at the top of the inner lines
    for net in ("outp", "outn"):
        sheet.label(net, TOPMETAL2, bank.centre((net, "inner")), bank.pin_top - 1.0)
    sheet.label("vtune", METAL3, bank.ring_box[0] + 0.7, sum(bank.tune) / 2)
    sheet.label("vss", METAL1, 0.0, bank.ring_box[1] + bank.ring / 2)
    return sheet.cell


# Assembled core

# Places in the leaves' own coordinates: the pair's supply track, ground ring and bias line
PAIR_SUPPLY = (1.65, 3.35)
PAIR_RING = (22.66, -10.15, -9.55)
PAIR_BIAS_END = (0.4, -35.95)


def draw_core(library, kit):
    """The pair at the origin, the fixed caps and the varactor bank above it, the DAC under it."""
    sheet = Sheet(library, "vco_core")
    pair = draw_pair(library, kit)
    caps = draw_caps(library, kit)
    bank_cell = draw_varactor(library, kit)
    bank = Bank(kit)
    dac = Dac(library, kit)
    dac_cell = dac.draw()

    # Place the leaves on the tank axis, the caps turned so that their arms face the pair's inner straps
    (_, pair_bottom), (_, pair_top) = pair.bounding_box()
    sheet.place(pair, 0.0, 0.0)
    cap_side = caps_side()
    arm = (cap_side / 2 + 1.6, cap_side / 2 + 4.2)
    caps_y = pair_top + 0.75 + cap_side + 1.6
    sheet.place(caps, -cap_side / 2, caps_y, quarter=-1)
    (caps_left, _), (caps_right, _) = caps.bounding_box()
    bank_y = caps_y + max(-caps_left, caps_right) + 1.0 - bank.ring_box[1]
    sheet.place(bank_cell, 0.0, bank_y)
    dac_x, dac_y = -dac.centre, pair_bottom + 0.5 - dac.top
    sheet.place(dac_cell, dac_x, dac_y)
    left, right = dac_x + dac.left_edge - 2.8, -(dac_x + dac.left_edge - 2.8)

    # Run the tank spines down from the bank's inner lines as mirror images, over the caps' arms to the
    # pads on the pair's inner straps, on TopMetal2 and TopMetal1
    # They carry only the current of the caps and the pair, so they are kept narrow to add little capacitance.
    spine_top = bank_y + bank.bottom + 1.0
    for net, side in (("outp", 1), ("outn", -1)):
        x0, x1 = sorted((side * arm[0], side * (arm[1] + 0.9)))
        sheet.box(TOPMETAL1, x0, 0.0, x1, spine_top)
        wide = sorted((side * (arm[0] - 0.5), side * (arm[1] + 0.9)))
        sheet.box(TOPMETAL2, wide[0], 0.0, wide[1], spine_top)
        sheet.cuts(TOPVIA2, x0 + 0.5, 0.5, x1 - 0.5, bank_y + bank.ring_box[1] - 0.5, 0.9, 1.06)
        sheet.label(net, TOPMETAL2, bank.centre((net, "inner")), bank_y + bank.pin_top - 1.0)

    # Take the tuning line out to the left edge
    low, high = (bank_y + value for value in bank.tune)
    sheet.box(METAL3, left, low, bank.ring_box[0] + 1.0, high)
    sheet.label("vtune", METAL3, left + 0.3, (low + high) / 2)

    # Take the pair bias out to the left edge on Metal4, clear of the supply and ground lines
    x, y = PAIR_BIAS_END
    sheet.via(METAL2, METAL4, -x, y, x, y + 0.6)
    sheet.box(METAL4, left, y, x, y + 0.6)
    sheet.label("vbn", METAL4, left + 0.3, y + 0.3)

    # Take the pair's source track out to both sides and down to the DAC's supply line
    vdd_low, vdd_high = (dac_y + value for value in dac.vdd_line)
    for side in (-1, 1):
        x0, x1 = sorted((side * PAIR_RING[0], side * 41.0))
        sheet.box(METAL2, x0, PAIR_SUPPLY[0], x1, PAIR_SUPPLY[1])
        x0, x1 = sorted((side * 39.0, side * 41.0))
        sheet.box(METAL3, x0, vdd_low, x1, PAIR_SUPPLY[1])
        sheet.cuts(VIA2, x0 + 0.05, PAIR_SUPPLY[0] + 0.05, x1 - 0.05, PAIR_SUPPLY[1] - 0.05, 0.19, 0.29)
        sheet.cuts(VIA2, x0 + 0.05, vdd_low + 0.05, x1 - 0.05, vdd_high - 0.05, 0.19, 0.29)
    sheet.label("vdd", METAL2, 40.0, sum(PAIR_SUPPLY) / 2)

    # Run ground spines up both sides, on the DAC's ties, the pair's ring and the bank's ring
    spine = (right - 1.0, right)
    for side in (-1, 1):
        x0, x1 = sorted((side * spine[0], side * spine[1]))
        bottom = dac_y + dac.rails[0]
        top = bank_y + bank.ring_box[1] + bank.ring + 1.6
        sheet.box(METAL2, x0, bottom, x1, top)
        tie = dac_x + (-1.5 if side < 0 else dac.width + 1.0)
        for rail in dac.rails:
            y = dac_y + rail
            sheet.box(METAL1, min(x0, tie), y, max(x1, tie + 0.5), y + 0.5)
            sheet.cuts(VIA1, x0 + 0.05, y + 0.05, x1 - 0.05, y + 0.45, 0.19, 0.29)
        bank_ring = bank_y + bank.ring_box[1] + bank.ring + 1.0
        for ring, low, high in ((PAIR_RING[0], PAIR_RING[1], PAIR_RING[2]), (bank.ring_box[2], bank_ring, bank_ring + 0.6)):
            inner, outer = sorted((side * (ring - 0.6), side * spine[1]))
            sheet.box(METAL2, inner, low, outer, high)
            ring_x = sorted((side * (ring - 0.6), side * ring))
            sheet.cuts(VIA1, ring_x[0] + 0.05, low + 0.05, ring_x[1] - 0.05, high - 0.05, 0.19, 0.29)
    sheet.label("vss", METAL2, -spine[0] - 0.5, dac_y + dac.rails[0] + 0.5)

    # Take the code and enable tracks out to the left edge, and label the references where they end
    for net, (low, high) in dac.input_tracks.items():
        sheet.box(METAL3, left, dac_y + low, dac_x + dac.left_edge + 0.5, dac_y + high)
        sheet.label(net, METAL3, left + 0.3, dac_y + (low + high) / 2)
    sheet.label("iref", METAL3, dac_x + dac.width - 0.5, dac_y + dac.iref_level)
    sheet.label("vbd", METAL2, dac_x + dac.vbd_label[0], dac_y + dac.vbd_label[1])
    return sheet.cell


CELLS = {
    "vco_pair": draw_pair,
    "vco_caps": draw_caps,
    "vco_varactor": draw_varactor,
    "tail_dac": draw_tail_dac,
    "vco_core": draw_core,
    "detector": draw_detector,
    "comparator": draw_comparator,
    "nbias": draw_nbias,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells to draw (default: all)")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("--work", default="build/layout", help="folder for the PCells' own GDS files")
    args = parser.parse_args()
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name}; the cells are {', '.join(CELLS)}")
    os.makedirs(args.out, exist_ok=True)
    pcells = os.path.join(args.work, "pcells")
    os.makedirs(pcells, exist_ok=True)

    # Draw each cell into a library of its own
    for name in args.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = CELLS[name](library, Kit(library, pcells))
        path = os.path.join(args.out, f"{name}.gds")
        library.write_gds(path)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"core: wrote {path}, {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
