#!/usr/bin/env python3
"""VCO core layout."""

import argparse
import os
import re

import gdstk

from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1, TOPVIA1,
                  VIA1, VIA2, Kit, Sheet, snap)
from tail_dac import Dac, draw_tail_dac

SCHEMATICS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip")
FINGER_PITCH = 0.51
GATE_OFFSET = 0.34
GATE_LENGTH = 0.13


# Cross-coupled pair

def row_width(fingers):
    return FINGER_PITCH * fingers + 0.3


def finger_nets(units, source, drains, gates, dummy):
    """Gate and source/drain nets along a row: a dummy at each end, then two fingers per unit."""
    gate_nets = [dummy] + [gates[unit] for unit in units for _ in range(2)] + [dummy]
    strip_nets = [dummy, source]
    for unit in units:
        strip_nets += [drains[unit], source]
    strip_nets.append(dummy)
    return gate_nets, strip_nets


def draw_row(sheet, kit, kind, finger_width, units, nets, tracks, x0, y0):
    """One interdigitated row from a single PCell, its fingers wired by gate bars and Metal2 tracks.

    Unit A gates are contacted above the active and unit B gates below, so each
    side carries one gate net on a Metal1 bar. Dummies tie to their own outer strip.
    """
    gate_nets, strip_nets = nets
    fingers = len(gate_nets)
    device = kit.device(kind, w=f"{snap(finger_width * fingers):g}u", l="0.13u", ng=fingers)
    sheet.place(device, x0, y0)
    height = finger_width

    # Widen every strip for its vias
    strip_centres = [x0 + 0.15 + FINGER_PITCH * index for index in range(fingers + 1)]
    for centre in strip_centres:
        sheet.box(METAL1, centre - 0.13, y0, centre + 0.13, y0 + height)

    # Land each strip on the track of its net
    for centre, net in zip(strip_centres, strip_nets):
        bottom, top = tracks[net]
        low = max(bottom + 0.005, y0 + 0.06)
        high = min(top - 0.005, y0 + height - 0.06)
        sheet.cuts(VIA1, centre - 0.095, low, centre + 0.095, high, 0.19, 0.22)

    # Draw the tracks across the row
    for net, (bottom, top) in tracks.items():
        sheet.box(METAL2, x0, bottom, x0 + row_width(fingers), top)

    # Contact the gates on their side
    above = (y0 + height + 0.25, y0 + height + 0.55)
    below = (y0 - 0.55, y0 - 0.25)
    sides = {}
    for index, net in enumerate(gate_nets):
        centre = x0 + GATE_OFFSET + GATE_LENGTH / 2 + FINGER_PITCH * index
        if index in (0, fingers - 1):
            side = above
        else:
            side = above if units[(index - 1) // 2] == "A" else below
        stripe_end = y0 + height + 0.18 if side is above else y0 - 0.18
        sheet.box(GATPOLY, centre - GATE_LENGTH / 2, stripe_end, centre + GATE_LENGTH / 2, side[1] if side is above else side[0])
        sheet.box(GATPOLY, centre - 0.15, side[0], centre + 0.15, side[1])
        sheet.box(CONT, centre - 0.08, side[0] + 0.07, centre + 0.08, side[1] - 0.07)
        sheet.box(METAL1, centre - 0.13, side[0], centre + 0.13, side[1])
        if index in (0, fingers - 1):
            outer = strip_centres[0] if index == 0 else strip_centres[-1]
            sheet.box(METAL1, outer - 0.13, y0 + height - 0.1, outer + 0.13, side[1])
            sheet.box(METAL1, min(outer, centre) - 0.13, side[0], max(outer, centre) + 0.13, side[1])
        else:
            sides.setdefault(net, (side, []))[1].append(centre)

    # Join each gate net into one bar, and close the poly pads of a group
    for net, (side, centres) in sides.items():
        sheet.box(METAL1, centres[0] - 0.13, side[0], centres[-1] + 0.13, side[1])
        group = [centres[0]]
        for centre in centres[1:] + [None]:
            if centre is not None and centre - group[-1] < FINGER_PITCH * 1.5:
                group.append(centre)
                continue
            sheet.box(GATPOLY, group[0] - 0.15, side[0], group[-1] + 0.15, side[1])
            if centre is not None:
                group = [centre]
    return {net: side for net, (side, _) in sides.items()}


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
    sheet.label("outp", METAL3, straps["outp"][0], top_of_straps - 0.5)
    sheet.label("outn", METAL3, straps["outn"][1], top_of_straps - 0.5)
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
        sheet.cuts(TOPVIA1, *at(tab_left + 0.42, arm_low + 0.42, tab_left + 2.6 - 0.42, arm_high - 0.42), 0.42, 0.42)

        x0, y0, x1, y1 = at(plate_left, arm_high - 2.6, plate_left + 2.6, arm_high)
        sheet.label(net, METAL5, (x0 + x1) / 2, (y0 + y1) / 2)
    return sheet.cell


# Varactor bank

def draw_varactor(library, kit):
    """Nine varactors in a row, those left of the axis mirrored."""
    sheet = Sheet(library, "vco_varactor")
    varactor = kit.device("SVaricap", w="9.74u", l="0.8u", Nx=10)
    width, gap = 22.05, 1.5
    pitch = width + gap
    count = 9

    # Pins of the kit's cell, from its own origin
    g1_bar, g2_bar, well_pin = (0.01, 0.27), (10.5, 10.76), (4.905, 5.865)
    well_x = 0.39

    for index in range(count):
        offset = index - count // 2
        left = offset * pitch - width / 2
        mirrored = offset < 0
        origin = left + width if mirrored else left
        sheet.place(varactor, origin, 0.0, mirrored)

        # Widen the well contact for a via to the tuning line
        centre = origin - well_x if mirrored else origin + well_x
        sheet.box(METAL1, centre - 0.3, well_pin[0], centre + 0.3, well_pin[1])
        sheet.via(METAL1, METAL3, centre - 0.3, well_pin[0] + 0.1, centre + 0.3, well_pin[1] - 0.1)

        # Land both gate bars on their tank lines
        bar_left, bar_right = (origin - 21.46, origin - 0.75) if mirrored else (origin + 0.75, origin + 21.46)
        for bar in (g1_bar, g2_bar):
            sheet.cuts(VIA1, bar_left + 0.3, bar[0] + 0.035, bar_right - 0.3, bar[1] - 0.035, 0.19, 0.29)

    # Tank lines below and above, tuning line along the middle
    span = count * pitch / 2
    sheet.box(METAL2, -span, -1.2, span, g1_bar[1])
    sheet.box(METAL2, -span, g2_bar[0], span, 11.97)
    sheet.box(METAL3, -span, well_pin[0] + 0.1, span, well_pin[1] - 0.1)

    # Substrate ties around the bank
    ring = 0.6
    tie_ring = (-span - 1.6, -1.2 - 1.0 - ring, span + 1.6, 11.97 + 1.0 + ring)
    sheet.ring(*tie_ring, ring, PSD)

    # Port labels
    sheet.label("outp", METAL2, 0.0, -0.6)
    sheet.label("outn", METAL2, 0.0, 11.4)
    sheet.label("vtune", METAL3, 0.0, (well_pin[0] + well_pin[1]) / 2)
    sheet.label("vss", METAL1, 0.0, tie_ring[1] + ring / 2)
    return sheet.cell


# Assembled core

# Places in the leaves' own coordinates: the pair's inner tank straps, supply track, ground ring
# and bias line, and the varactor bank's lines
PAIR_STRAP_X, PAIR_STRAP_TOP = 5.5, 5.55
PAIR_SUPPLY = (1.65, 3.35)
PAIR_RING = (22.66, -10.15, -9.55)
PAIR_BIAS_END = (0.4, -35.95)
BANK_SPAN = 105.975
BANK_LINES = {"outp": (-1.2, 0.27), "outn": (10.5, 11.97)}
BANK_TUNE = (5.005, 5.765)
BANK_RING = (107.575, -2.8, -2.2)
BANK_PITCH, BANK_COUNT = 23.55, 9


def draw_core(library, kit):
    """The pair at the origin, the fixed caps and the varactor bank above it, the DAC under it."""
    sheet = Sheet(library, "vco_core")
    pair = draw_pair(library, kit)
    caps = draw_caps(library, kit)
    bank = draw_varactor(library, kit)
    dac = Dac(library, kit)
    dac_cell = dac.draw()

    # Place the leaves on the tank axis, the caps turned so that their arms face the pair's inner straps
    (_, pair_bottom), (_, pair_top) = pair.bounding_box()
    sheet.place(pair, 0.0, 0.0)
    cap_side = caps_side()
    arm = (cap_side / 2 + 1.6, cap_side / 2 + 4.2)
    caps_y = pair_top + 0.75 + cap_side + 1.6
    sheet.place(caps, -cap_side / 2, caps_y, quarter=-1)
    bank_y = caps_y + cap_side + 1.6 + 1.0 + 2.9
    sheet.place(bank, 0.0, bank_y)
    dac_x, dac_y = -dac.centre, pair_bottom + 0.5 - dac.top
    sheet.place(dac_cell, dac_x, dac_y)
    (_, bank_bottom), (_, bank_top) = bank.bounding_box()
    left, right = dac_x + dac.left_edge - 2.8, -(dac_x + dac.left_edge - 2.8)

    # Run the tank spines on Metal5 as mirror images, each from its inner pair strap along the caps' arm
    # and across the bank to its own line, with Metal4 along both lines
    spine_top = bank_y + bank_top + 1.0
    for net, side in (("outp", 1), ("outn", -1)):
        x0, x1 = sorted((side * arm[0], side * arm[1]))
        strap = sorted((side * (PAIR_STRAP_X - 1.0), side * (PAIR_STRAP_X + 1.0)))
        sheet.box(METAL5, x0, 2.0, x1, spine_top)
        sheet.via(METAL3, METAL5, max(x0, strap[0]), 2.0, min(x1, strap[1]), PAIR_STRAP_TOP)
        low, high = (bank_y + value for value in BANK_LINES[net])
        sheet.via(METAL2, METAL5, x0, low, x1, high)
        sheet.box(METAL4, -BANK_SPAN, low, BANK_SPAN, high)
        for number in range(BANK_COUNT):
            centre = (number - BANK_COUNT // 2) * BANK_PITCH
            sheet.via(METAL2, METAL4, centre - 1.0, low, centre + 1.0, high)
        sheet.label(net, METAL5, (x0 + x1) / 2, spine_top - 0.5)

    # Take the tuning line out to the left edge
    low, high = (bank_y + value for value in BANK_TUNE)
    sheet.box(METAL3, left, low, -BANK_SPAN, high)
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
        top = bank_y + BANK_RING[2]
        sheet.box(METAL2, x0, bottom, x1, top)
        tie = dac_x + (-1.5 if side < 0 else dac.width + 1.0)
        for rail in dac.rails:
            y = dac_y + rail
            sheet.box(METAL1, min(x0, tie), y, max(x1, tie + 0.5), y + 0.5)
            sheet.cuts(VIA1, x0 + 0.05, y + 0.05, x1 - 0.05, y + 0.45, 0.19, 0.29)
        for ring, low, high in ((PAIR_RING[0], PAIR_RING[1], PAIR_RING[2]), (BANK_RING[0], bank_y + BANK_RING[1], bank_y + BANK_RING[2])):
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
