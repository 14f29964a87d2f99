"""NMOS pair gate bias layout."""

from draw import (METAL1, METAL2, METAL3, METAL5, NWELL, PSD, TOPMETAL1, TOPVIA1, VIA1, VIA2, Sheet, draw_row,
                  finger_nets, row_width, snap)

RING = 0.6

# Replica: four of the pair's 1.5 um NMOS fingers with a dummy at each end, on the pair's three Metal2 tracks
# The pair's lower drain track has no drain of the replica's on it, so it is held on vbn as a shadow.
REPLICA_FINGER = 1.5
REPLICA_UNITS = "AA"
REPLICA_TRACKS = {"shadow": (0.0, 0.32), "target": (0.56, 0.94), "vbn": (1.18, 1.5)}

# Target resistor, turned to lie along the NMOS row
TARGET_WIDTH, TARGET_LENGTH = 4.0, 17.0

# Sinks: eight copies of the tail DAC's reference diode and a dummy at each end, in one PCell
SINK_FINGER, SINK_LENGTH, SINKS = 2.0, 0.5, 8
SWITCH_FINGER, SWITCH_FINGERS = 4.0, 2

# PMOS mirror: xpdiode (A) and xpsource (B) by finger pairs, a dummy at each end, in one PCell
MIRROR_FINGER, MIRROR_LENGTH = 5.0, 0.5
MIRROR_UNITS = "ABBAABBA"
MIRROR_DRAINS = {"A": "pgate", "B": "vbn"}

CAP_SIDE = 15.0


class Bias:
    def __init__(self, library, kit):
        self.sheet = Sheet(library, "nbias")
        self.kit = kit

    def box(self, layer, *box):
        self.sheet.box(layer, *box)

    def cuts(self, layer, x0, y0, x1, y1):
        self.sheet.cuts(layer, x0, y0, x1, y1, 0.19, 0.29)

    def bar_cuts(self, layer, bar):
        """One row of cuts along a 0.3 um gate bar."""
        self.cuts(layer, bar[0] + 0.1, bar[1] + 0.055, bar[2] - 0.1, bar[3] - 0.055)

    def draw(self):
        self.plan()
        self.nmos_row()
        self.target()
        self.sinks()
        self.mirror()
        self.decoupling()
        self.ports()
        return self.sheet.cell

    # Floor plan

    def plan(self):
        """The NMOS row and its tie ring at the bottom, the PMOS well above at the left, the cap above at the right."""
        self.base = RING + 1.2
        self.switch_x = RING + 1.0
        switch_right = self.switch_x + SWITCH_FINGERS * 0.51 + 0.3
        self.sinks_x = switch_right + 1.5
        self.sinks_right = self.sinks_x + (SINKS + 2) * (SINK_LENGTH + 0.38) + 0.3
        self.replica_x = self.sinks_right + 2.0
        self.replica_right = self.replica_x + row_width(len(REPLICA_UNITS) * 2 + 2)

        # Turned a quarter, the resistor's body runs left from its origin, its implant 0.61 um beyond each end
        self.target_x = self.replica_right + 1.5 + TARGET_LENGTH + 0.61
        self.width = self.target_x + 0.61 + 1.0 + RING
        switch_bar_top = self.base + SWITCH_FINGER + 0.55
        self.nmos_top = max(switch_bar_top, self.base + TARGET_WIDTH + 0.2) + 0.85 + RING

        # Stack the well band over the NMOS ring
        self.well_bottom = self.nmos_top + 1.0
        ring_bottom = self.well_bottom + 0.5
        self.pmos_y = ring_bottom + RING + 1.1
        self.pull_up_x = 0.5 + RING + 1.0
        self.mirror_x = self.pull_up_x + 0.81 + 1.0
        mirror_fingers = len(MIRROR_UNITS) * 2 + 2
        self.mirror_right = self.mirror_x + mirror_fingers * (MIRROR_LENGTH + 0.38) + 0.3
        self.well_ring = (0.5, ring_bottom, self.mirror_right + 1.0 + RING, self.pmos_y + MIRROR_FINGER + 1.15 + RING)
        self.well_right = self.well_ring[2] + 0.5
        self.top = self.well_ring[3] + 0.5

        # Set the mirror's tracks and the vbn line that joins the replica, the mirror and the cap
        self.pgate_plate = (self.pmos_y - 0.55, self.pmos_y + 1.6)
        self.vbn_track = (self.pmos_y + 2.0, self.pmos_y + 3.4)
        self.vbn_line = (self.vbn_track[0], self.vbn_track[0] + 1.7)

        # Put the top plate's via island between the well and the bottom plate, which ends at the cell's right edge
        self.island = (self.well_right + 0.15, self.well_right + 1.15)
        plate_left = self.island[1] + 0.7
        self.cap_x = max(plate_left + 0.6, self.width - CAP_SIDE - 0.6)
        self.width = max(self.width, self.cap_x + CAP_SIDE + 0.6)
        self.cap_y = self.well_ring[3] - CAP_SIDE - 0.6

    # NMOS row: enable switch, sinks, replica

    def nmos_row(self):
        sheet, kit = self.sheet, self.kit
        base = self.base
        sheet.ring(0.0, 0.0, self.width, self.nmos_top, RING, PSD)

        # Draw the replica as the pair's fingers, dummies on the source
        nets = finger_nets(REPLICA_UNITS, "target", {"A": "vbn"}, {"A": "vbn"}, "target")
        tracks = {net: (base + low, base + high) for net, (low, high) in REPLICA_TRACKS.items()}
        bars = draw_row(sheet, kit, "nmos", REPLICA_FINGER, REPLICA_UNITS, nets, tracks, self.replica_x, base)
        self.target_track = tracks["target"]

        # Hold the shadow track on vbn from the row's left end
        x = self.replica_x
        for net in ("shadow", "vbn"):
            low, high = tracks[net]
            self.box(METAL2, x - 0.75, low, x, high)
        self.box(METAL2, x - 0.75, tracks["shadow"][0], x - 0.37, tracks["vbn"][1])

        # Join the gate bar to the drains, and take vbn up on Metal3
        bar_low, bar_high = bars["vbn"]
        middle = snap(x + 0.405 + 0.51 * (len(nets[0]) - 1) / 2)
        self.box(METAL2, middle - 0.19, tracks["vbn"][0], middle + 0.19, bar_high)
        self.box(VIA1, middle - 0.095, bar_low + 0.055, middle + 0.095, bar_high - 0.055)
        self.vbn_x = middle
        self.box(METAL3, middle - 0.19, tracks["vbn"][0], middle + 0.19, self.vbn_line[1])
        self.cuts(VIA2, middle - 0.14, tracks["vbn"][0] + 0.05, middle + 0.14, bar_high - 0.05)

        # Wire the enable switch, sources down to the ring and drain on the sinks' off track
        switch = sheet.mos(kit, "nmos", SWITCH_FINGER, 0.13, SWITCH_FINGERS, self.switch_x, base)
        self.off_track = (base + 0.2, base + 0.8)
        for index in range(SWITCH_FINGERS + 1):
            centre = switch.strip(index)
            if index % 2 == 0:
                self.box(METAL1, centre - 0.13, RING - 0.1, centre + 0.13, switch.top)
            else:
                sheet.strip_via(switch, index, self.off_track[0] + 0.05, self.off_track[1] - 0.05)
        self.en_bar = sheet.gate_bar(switch, "top")
        self.bar_cuts(VIA1, self.en_bar)
        self.off_left = switch.strip(1) - 0.25

    # Target resistor

    def target(self):
        sheet, kit = self.sheet, self.kit
        x, y = self.target_x, self.base
        sheet.place(kit.device("rppd", w=f"{TARGET_WIDTH:g}u", l=f"{TARGET_LENGTH:g}u"), x, y, quarter=1)

        # Land the replica's source track on the near head
        head = x - TARGET_LENGTH - 0.28
        low, high = self.target_track
        self.box(METAL2, self.replica_right, low, head + 0.15, high)
        self.box(VIA1, head - 0.095, (low + high) / 2 - 0.095, head + 0.095, (low + high) / 2 + 0.095)

        # Tie the far head to the ring
        self.box(METAL1, x + 0.13, y + 0.02, self.width - RING + 0.1, y + TARGET_WIDTH - 0.02)

    # Sinks

    def sinks(self):
        sheet, kit = self.sheet, self.kit
        fingers = SINKS + 2
        mos = sheet.mos(kit, "nmos", SINK_FINGER, SINK_LENGTH, fingers, self.sinks_x, self.base)
        off = self.off_track
        self.pgate_track = (self.base + 1.2, self.base + 1.8)

        # Land the sources and the dummies' strips on the off track, the drains on the pgate track
        for index in range(fingers + 1):
            drain = index % 2 == 0 and 0 < index < fingers
            low, high = self.pgate_track if drain else off
            sheet.strip_via(mos, index, low + 0.05, high - 0.05)
        self.box(METAL2, self.off_left, off[0], mos.right, off[1])
        self.box(METAL2, mos.x, self.pgate_track[0], mos.right, self.pgate_track[1])

        # Tie each dummy's gate to its outer strip under the row
        # The tie runs up over the strip's widened part, since a tie that ends at the active's edge leaves a Metal1 notch (M1.b).
        for gate, strip in ((0, 0), (fingers - 1, fingers)):
            bar = sheet.gate_bar(mos, "bottom", gates=[gate])
            centre = mos.strip(strip)
            self.box(METAL1, min(centre - 0.13, bar[0]), bar[1], max(centre + 0.13, bar[2]), bar[3])
            self.box(METAL1, centre - 0.13, bar[1], centre + 0.13, off[1])

        # Join the sinks' gates on the vbd bar
        self.vbd_bar = sheet.gate_bar(mos, "top", gates=range(1, fingers - 1))
        self.bar_cuts(VIA1, self.vbd_bar)

        # Take pgate up to the mirror on Metal3
        riser = snap(mos.x + 3.3)
        self.pgate_x = riser
        self.box(METAL3, riser - 0.19, self.pgate_track[0], riser + 0.19, self.pgate_plate[1])
        self.cuts(VIA2, riser - 0.14, self.pgate_track[0] + 0.05, riser + 0.14, self.pgate_track[1] - 0.05)
        self.cuts(VIA2, riser - 0.14, self.pgate_plate[0] + 0.6, riser + 0.14, self.pgate_plate[1] - 0.05)

    # PMOS mirror and pull-up

    def mirror(self):
        sheet, kit = self.sheet, self.kit
        ring = self.well_ring
        sheet.ring(*ring, RING)
        self.box(NWELL, ring[0] - 0.5, ring[1] - 0.5, ring[2] + 0.5, ring[3] + 0.5)
        supply = ring[3] - RING + 0.1

        units = MIRROR_UNITS
        fingers = len(units) * 2 + 2
        mos = sheet.mos(kit, "pmos", MIRROR_FINGER, MIRROR_LENGTH, fingers, self.mirror_x, self.pmos_y)
        strip_nets = finger_nets(units, "vdd", MIRROR_DRAINS, {"A": "pgate", "B": "pgate"}, "vdd")[1]

        # Take the sources and dummies up to the well ring, the drains to their tracks
        for index, net in enumerate(strip_nets):
            centre = mos.strip(index)
            if net == "vdd":
                self.box(METAL1, centre - 0.13, mos.y, centre + 0.13, supply)
            else:
                low, high = self.pgate_plate if net == "pgate" else self.vbn_track
                sheet.strip_via(mos, index, max(low, mos.y) + 0.05, high - 0.05)
        self.box(METAL2, mos.x, self.pgate_plate[0], mos.right, self.pgate_plate[1])
        self.box(METAL2, mos.x, self.vbn_track[0], mos.right, self.vbn_track[1])

        # Tie each dummy's gate to the source strips beside it
        for gate in (0, fingers - 1):
            sheet.gate_bar(mos, "top", gates=[gate])
            self.box(METAL1, mos.strip(gate) - 0.13, mos.top - 0.1, mos.strip(gate + 1) + 0.13, supply)

        # Join the gates under the row to the pgate plate
        bar = sheet.gate_bar(mos, "bottom", gates=range(1, fingers - 1))
        self.bar_cuts(VIA1, bar)

        # Place the pull-up, source to the ring, drain to the pgate plate and gate on en from below
        pull_up = sheet.mos(kit, "pmos", 1.0, 0.13, 1, self.pull_up_x, self.pmos_y)
        centre = pull_up.strip(0)
        self.box(METAL1, centre - 0.13, pull_up.y, centre + 0.13, supply)
        sheet.strip_via(pull_up, 1, pull_up.y + 0.05, pull_up.top - 0.05)
        self.box(METAL2, pull_up.strip(1) - 0.13, pull_up.y, mos.x + 0.3, pull_up.top)
        self.pull_bar = sheet.gate_bar(pull_up, "bottom")
        self.box(VIA1, *self.centred(self.pull_bar, 0.095))

        # Take vbn across to the cap's via island
        self.box(METAL3, self.vbn_x - 0.19, self.vbn_line[0], self.island[1], self.vbn_line[1])
        self.cuts(VIA2, self.vbn_x - 0.14, self.vbn_track[0] + 0.05, self.vbn_x + 0.14, self.vbn_track[1] - 0.05)

    def centred(self, box, half):
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        return x - half, y - half, x + half, y + half

    # Decoupling cap

    def decoupling(self):
        sheet, kit = self.sheet, self.kit
        x, y = self.cap_x, self.cap_y
        sheet.place(kit.device("cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u"), x, y)

        # Join the top plate to vbn through an island clear of the bottom plate
        low, high = self.vbn_line
        sheet.via(METAL3, METAL5, self.island[0], low, self.island[1], high)
        middle = (self.island[0] + self.island[1]) / 2
        self.box(TOPVIA1, middle - 0.21, (low + high) / 2 - 0.21, middle + 0.21, (low + high) / 2 + 0.21)
        self.box(TOPMETAL1, self.island[0] - 0.2, low, x + 1.0, high)

        # Tie the bottom plate to the NMOS ring's top side
        sheet.via(METAL1, METAL5, x + 2.0, self.nmos_top - RING, x + CAP_SIDE - 2.0, self.nmos_top)

    # Ports

    def ports(self):
        sheet = self.sheet

        # Take vbd and en out to the left edge on Metal2
        self.box(METAL2, 0.0, self.vbd_bar[1], self.vbd_bar[2], self.vbd_bar[3])
        sheet.label("vbd", METAL2, 0.3, (self.vbd_bar[1] + self.vbd_bar[3]) / 2)
        bar = self.en_bar
        self.box(METAL2, 0.0, bar[1], bar[2], bar[3])
        sheet.label("en", METAL2, 0.3, (bar[1] + bar[3]) / 2)

        # Take en up to the pull-up's gate on Metal3
        x = (bar[0] + bar[2]) / 2
        pull = self.pull_bar
        pull_x = (pull[0] + pull[2]) / 2
        self.box(METAL3, x - 0.19, bar[1], pull_x + 0.19, bar[3])
        self.box(METAL3, pull_x - 0.19, bar[1], pull_x + 0.19, pull[3])
        self.box(VIA2, x - 0.095, bar[1] + 0.055, x + 0.095, bar[3] - 0.055)
        self.box(METAL2, pull_x - 0.19, pull[1] - 0.25, pull_x + 0.19, pull[3])
        self.box(VIA2, pull_x - 0.095, pull[1] - 0.2, pull_x + 0.095, pull[1] - 0.01)

        # Take vbn up to the top edge, and label the supplies on their rings
        self.box(METAL3, self.island[0], self.vbn_line[0], self.island[1], self.top)
        sheet.label("vbn", METAL3, (self.island[0] + self.island[1]) / 2, self.top - 0.3)
        sheet.label("vdd", METAL1, self.well_ring[0] + 3.0, self.well_ring[3] - RING / 2)
        sheet.label("vss", METAL1, 3.0, RING / 2)


def draw_nbias(library, kit):
    return Bias(library, kit).draw()
