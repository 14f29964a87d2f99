"""Tail DAC layout."""

from draw import (ACTIV, CONT, CUTS, METAL1, METAL2, METAL3, METAL5, METALS, NWELL, PSD, TOPMETAL1, TOPVIA1, VIA1, VIA2,
                  Sheet, snap)

# Unit array: rows of the grid, bottom up, by drain net; the bias diode's halves end the middle row
UNIT_FINGER, UNIT_LENGTH, UNIT_FINGERS = 8.0, 0.8, 13
END_FINGERS, EDGE_FINGERS, DUMMY_FINGER = 17, 2, 2.0
GAP = 0.6
GRID = [
    ["d4", "d3", "d4", "d2", "d4", "d1", "d4", "d2", "d4", "d3", "d4"],
    ["d3", "d4", "dkeep", "d4", "d3", "d0", "d3", "d4", "dummy", "d4", "d3"],
    ["d4", "d3", "d4", "d2", "d4", "d1", "d4", "d2", "d4", "d3", "d4"],
]
ROW_TRACKS = [["d4", "d3", "d2", "d1"], ["d4", "d3", "dkeep", "d0"], ["d4", "d3", "d2", "d1"]]
TRACK_PITCH, TRACK_WIDTH = 2.05, 1.25

# Drain buses up the middle column, then channel tracks under the switches (net, width)
BUSES = [("d0", 0.8), ("d1", 0.8), ("d2", 1.0), ("d3", 1.4), ("d4", 2.0), ("dkeep", 0.8)]
CHANNEL = [("d4", 2.0), ("d3", 1.4), ("d2", 1.0), ("d1", 0.8), ("d0", 0.8), ("dkeep", 0.8)]

# Drain switches, left to right: (name, source net, gate net, fingers of 4 um)
SWITCHES = [("xs3", "d3", "s3", 32), ("xs0", "d0", "s0", 4), ("xs4", "d4", "s4", 64),
            ("xskeep", "dkeep", "en", 4), ("xs1", "d1", "s1", 8), ("xs2", "d2", "s2", 16)]
SWITCH_FINGER, SWITCH_LENGTH = 4.0, 0.13
GATE_TRACKS = ["s0", "s1", "s2", "s3", "s4", "en"]

# Bit drivers, left to right, and the input tracks under them, top down
DRIVERS = [("sg13g2_nand2_1", "sg13g2_inv_1"), ("sg13g2_nand2_1", "sg13g2_inv_1"), ("sg13g2_nand2_1", "sg13g2_inv_1"),
           ("sg13g2_nand2_1", "sg13g2_inv_2"), ("sg13g2_nand2_1", "sg13g2_inv_4")]
INPUTS = ["en", "b0", "b1", "b2", "b3", "b4"]
DRIVER_X = 40.0

# Reference copies: 8 sinks, the reference diode, 8 sinks, dummies at the ends (fingers, role)
SINK_ROW = [(1, "dummy"), (8, "sink"), (1, "diode"), (8, "sink"), (1, "dummy")]
SINK_FINGER, SINK_LENGTH = 2.0, 0.5
MIRROR_FINGER, MIRROR_LENGTH, MIRROR_FINGERS = 10.0, 1.0, 16
CASCODE_FINGER, CASCODE_LENGTH, CASCODE_FINGERS = 5.0, 0.5, 8


class Dac:
    def __init__(self, library, kit):
        self.sheet = Sheet(library, "tail_dac")
        self.kit = kit

    def box(self, layer, *box):
        self.sheet.box(layer, *box)

    def cuts(self, layer, x0, y0, x1, y1):
        self.sheet.cuts(layer, x0, y0, x1, y1, 0.19, 0.29)

    def stack(self, bottom, top, x, y):
        """A single-cut via stack centred on a point, its pads long enough for the metals' least area."""
        x, y = snap(x), snap(y)
        metals = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in metals:
            half = 0.16 if metal == METAL1 else 0.26
            self.box(metal, x - 0.145, y - half, x + 0.145, y + half)
        for metal in metals[:-1]:
            cut = CUTS[metal][0]
            self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pin_stack(self, top, x, y):
        """A via stack on a standard cell's pin, which keeps the cell's own Metal1."""
        x, y = snap(x), snap(y)
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.stack(METAL2, top, x, y)

    def draw(self):
        self.array()
        self.plan_switches()
        self.drivers()
        self.switches()
        self.bias()
        self.supplies()
        return self.sheet.cell

    # Unit array

    def columns(self):
        """(left edge, fingers, column) across a row; the end columns are -2, -1 and beyond the grid."""
        widths = [EDGE_FINGERS, END_FINGERS] + [UNIT_FINGERS] * len(GRID[0]) + [END_FINGERS, EDGE_FINGERS]
        x, found = 0.0, []
        for number, fingers in enumerate(widths):
            found.append((x, fingers, number - 2))
            x += fingers * (UNIT_LENGTH + 0.38) + 0.3 + GAP
        return found, x - GAP

    def array(self):
        sheet, kit = self.sheet, self.kit
        columns, width = self.columns()
        self.width, self.centre = width, width / 2
        heights = [DUMMY_FINGER, UNIT_FINGER, UNIT_FINGER, UNIT_FINGER, DUMMY_FINGER]
        rails, bottoms = [], []
        y = 0.95
        for height in heights:
            rails.append(y - 0.95)
            bottoms.append(y)
            y += height + 2.0
        rails.append(y - 0.95)
        self.rails, self.bottoms = rails, bottoms
        self.array_top = rails[-1] + 0.5

        # Tie the substrate under and over every row, and up both sides
        left, right = -1.5, width + 1.0
        for rail in rails:
            sheet.tie(left, rail, right + 0.5, rail + 0.5)
        for x in (left, right):
            self.box(ACTIV, x, rails[0], x + 0.5, rails[-1] + 0.5)
            self.box(METAL1, x, rails[0], x + 0.5, rails[-1] + 0.5)
            self.box(PSD, x - 0.1, rails[0] - 0.1, x + 0.6, rails[-1] + 0.6)
            for low, high in zip(rails, rails[1:]):
                sheet.cuts(CONT, x + 0.17, low + 0.8, x + 0.33, high - 0.3, 0.16, 0.2)

        # Draw the rows of units, the diode's halves and the dummies
        unit_right = columns[-3][0] + UNIT_FINGERS * (UNIT_LENGTH + 0.38) + 0.3
        self.vbt_tracks = []
        for row, (bottom, height) in enumerate(zip(bottoms, heights)):
            unit_row = row - 1 if 0 < row < len(heights) - 1 else None
            tracks = {}
            if unit_row is not None:
                for number, net in enumerate(ROW_TRACKS[unit_row]):
                    low = bottom + 0.3 + number * TRACK_PITCH
                    tracks[net] = (low, low + TRACK_WIDTH)
                    self.box(METAL2, columns[2][0], low, unit_right, low + TRACK_WIDTH)
                vbt = (bottom + height + 0.15, bottom + height + 0.65)
                self.vbt_tracks.append(vbt)
                self.box(METAL2, 0.0, vbt[0], width + 2.8, vbt[1])
            for x, fingers, column in columns:
                if unit_row is None or column in (-2, len(GRID[0]) + 1):
                    role = "dummy"
                elif column in (-1, len(GRID[0])):
                    role = "diode" if unit_row == 1 else "dummy"
                else:
                    role = GRID[unit_row][column]
                mos = sheet.mos(kit, "nmos", height, UNIT_LENGTH, fingers, x, bottom)
                self.array_device(mos, role, tracks, rails[row + 1])
        self.buses()

    def array_device(self, mos, role, tracks, rail_above):
        sheet = self.sheet
        bar = sheet.gate_bar(mos, "top")
        dummy = role == "dummy"

        # Take the sources, and every strip of a dummy, down to the tie under the row
        for index, centre in enumerate(mos.strips):
            if dummy or index % 2 == 0:
                self.box(METAL1, centre - 0.13, mos.y - 0.5, centre + 0.13, mos.top)
        if dummy:
            self.box(METAL1, bar[0], bar[1], bar[2], rail_above + 0.1)
            return

        # Put the gate bar on the row's bias track
        for index in range(mos.fingers):
            centre = sum(mos.gate(index)) / 2
            self.box(VIA1, centre - 0.095, bar[1] + 0.055, centre + 0.095, bar[1] + 0.245)

        # Land the drains on their track, or for the diode on a plate joined to the bias track
        if role == "diode":
            self.box(METAL2, mos.x, mos.y + 0.3, mos.right, mos.top + 0.65)
            for index in range(1, mos.fingers + 1, 2):
                sheet.strip_via(mos, index, mos.y + 0.35, mos.top - 0.35)
            return
        low, high = tracks[role]
        for index in range(1, mos.fingers + 1, 2):
            sheet.strip_via(mos, index, low + 0.05, high - 0.05)

    def buses(self):
        """Drain buses up the middle column to the channel tracks, and the bias bus up the right side."""
        x = self.centre - (sum(width for _, width in BUSES) + 0.5 * (len(BUSES) - 1)) / 2
        self.bus_x = {}
        for net, width in BUSES:
            self.bus_x[net] = (x, x + width)
            x += width + 0.5

        y = self.array_top + 1.1
        self.channel = {}
        for net, width in CHANNEL:
            self.channel[net] = (y, y + width)
            y += width + 0.6
        self.channel_top = y - 0.6

        for net, (left, right) in self.bus_x.items():
            lows = [self.bottoms[row + 1] + 0.3 + tracks.index(net) * TRACK_PITCH for row, tracks in enumerate(ROW_TRACKS) if net in tracks]
            self.box(METAL3, left, min(lows), right, self.channel[net][1])
            for low in lows:
                self.cuts(VIA2, left + 0.05, low + 0.1, right - 0.05, low + TRACK_WIDTH - 0.1)
            low, high = self.channel[net]
            self.cuts(VIA2, left + 0.05, low + 0.05, right - 0.05, high - 0.05)

        self.vbt_x = (self.width + 1.8, self.width + 2.8)
        for low, high in self.vbt_tracks:
            self.cuts(VIA2, self.vbt_x[0] + 0.05, low + 0.05, self.vbt_x[1] - 0.05, high - 0.05)

    # Switches

    def plan_switches(self):
        pitch = SWITCH_LENGTH + 0.38
        self.switch_widths = {name: fingers * pitch + 0.3 for name, _, _, fingers in SWITCHES}
        middle = next(index for index, (name, *_) in enumerate(SWITCHES) if name == "xs4")
        x = self.centre - self.switch_widths["xs4"] / 2
        for name, *_ in SWITCHES[:middle]:
            x -= self.switch_widths[name] + 1.0
        self.switch_left = x
        self.switch_x = {}
        for name, *_ in SWITCHES:
            self.switch_x[name] = x
            x += self.switch_widths[name] + 1.0
        self.switch_right = x - 1.0
        self.switch_bottom = self.channel_top + 2.1
        self.switch_rail = self.switch_bottom - 0.95
        self.gate_tracks = {}
        for number, net in enumerate(GATE_TRACKS):
            low = self.switch_bottom + SWITCH_FINGER + 1.0 + number * 0.9
            self.gate_tracks[net] = (low, low + 0.5)
        self.top = self.gate_tracks["en"][1] + 2.0
        self.vdd_line = (self.top - 1.6, self.top - 0.8)
        self.bias_en_x = self.switch_right + 3.0

    def switches(self):
        sheet, kit = self.sheet, self.kit
        bottom = self.switch_bottom
        sheet.tie(self.switch_left - 1.0, self.switch_rail, self.switch_right + 1.0, self.switch_rail + 0.5)
        for net, (low, high) in self.channel.items():
            self.box(METAL2, self.switch_left - 0.5, low, self.switch_right + 0.5, high)

        bus_left = min(left for left, _ in self.bus_x.values())
        bus_right = max(right for _, right in self.bus_x.values())
        ends = {}
        for name, source, gate, fingers in SWITCHES:
            mos = sheet.mos(kit, "nmos", SWITCH_FINGER, SWITCH_LENGTH, fingers, self.switch_x[name], bottom)

            # Land the sources on the lower Metal2 track and the drains on the upper
            self.box(METAL2, mos.x, bottom + 0.3, mos.right, bottom + 1.7)
            self.box(METAL2, mos.x, bottom + 2.3, mos.right, bottom + 3.7)
            for index in range(fingers + 1):
                low, high = (bottom + 0.35, bottom + 1.65) if index % 2 == 0 else (bottom + 2.35, bottom + 3.65)
                sheet.strip_via(mos, index, low, high)
            self.cuts(VIA2, mos.x + 0.1, bottom + 2.4, mos.right - 0.1, bottom + 3.6)

            # Lift the gate bar to its gate track
            bar = sheet.gate_bar(mos, "top")
            low, high = self.gate_tracks[gate]
            middle = (bar[0] + bar[2]) / 2
            self.box(METAL1, middle - 0.2, bar[1], middle + 0.2, high)
            self.box(VIA1, middle - 0.095, low + 0.155, middle + 0.095, high - 0.155)
            ends[gate] = max(ends.get(gate, 0.0), middle + 0.3)

            # Take the source track down to its channel track, clear of the drain buses
            width = dict(CHANNEL)[source]
            spots = [mos.x + 0.2 + width / 2, mos.right - 0.2 - width / 2] if name == "xs4" else [(mos.x + mos.right) / 2]
            for spot in spots:
                left, right = spot - width / 2, spot + width / 2
                if left < bus_right + 0.5 and right > bus_left - 0.5:
                    raise SystemExit(f"tail_dac: the source jog of {name} would cross the drain buses")
                low, high = self.channel[source]
                self.box(METAL3, left, low, right, bottom + 1.7)
                self.cuts(VIA2, left + 0.05, low + 0.05, right - 0.05, high - 0.05)
                self.cuts(VIA2, left + 0.05, bottom + 0.4, right - 0.05, bottom + 1.6)

        # Cover the row with the tail plate, up to the cell's top edge
        self.box(METAL3, self.switch_left - 0.5, bottom + 2.3, self.switch_right + 0.5, self.top)
        sheet.label("tail", METAL3, self.centre, self.top - 0.5)

        # Run the gate tracks from the drivers
        ends["en"] = self.bias_en_x + 0.25
        for net, (low, high) in self.gate_tracks.items():
            self.box(METAL2, self.risers[net][0] - 0.25, low, ends[net], high)

    # Bit drivers

    def cell_width(self, name):
        return self.kit.pins(name)["VSS"][2]

    def drivers(self):
        sheet, kit = self.sheet, self.kit
        x, y = DRIVER_X, self.switch_rail + 0.25
        self.driver_y = y
        self.risers, inputs = {}, {}
        for bit, (nand, inverter) in enumerate(DRIVERS):
            nand_pins, inverter_pins = kit.pins(nand), kit.pins(inverter)
            sheet.place(kit.standard(nand), x, y)
            inverter_x = x + self.cell_width(nand)
            sheet.place(kit.standard(inverter), inverter_x, y)

            # Join the NAND output to the inverter input on Metal2
            out = nand_pins["Y"]
            out_x, out_y = x + (out[0] + out[2]) / 2, y + 2.35
            into = inverter_pins["A"]
            into_x, into_y = inverter_x + into[0] + 0.145, y + (into[1] + into[3]) / 2
            self.pin_stack(METAL2, out_x, out_y)
            self.pin_stack(METAL2, into_x, into_y)
            self.box(METAL2, out_x - 0.145, out_y - 0.145, into_x + 0.145, out_y + 0.145)
            self.box(METAL2, into_x - 0.145, into_y, into_x + 0.145, out_y + 0.145)

            # Collect the inputs for their tracks
            for pin, net in (("A", f"b{bit}"), ("B", "en")):
                box = nand_pins[pin]
                pin_x, pin_y = x + (box[0] + box[2]) / 2, y + (box[1] + box[3]) / 2
                self.pin_stack(METAL2, pin_x, pin_y)
                inputs.setdefault(net, []).append((pin_x, pin_y))

            # Lift the output to Metal3 for its gate track
            box = inverter_pins["Y"]
            pin_x, pin_y = inverter_x + (box[0] + box[2]) / 2, y + (box[1] + box[3]) / 2
            self.pin_stack(METAL3, pin_x, pin_y)
            self.risers[f"s{bit}"] = (pin_x, pin_y)
            x = inverter_x + self.cell_width(inverter)

        # Run the input tracks under the row, each from the left edge to its pins
        self.left_edge = -3.5
        top = y - 0.22 - 0.9
        self.input_tracks = {}
        for number, net in enumerate(INPUTS):
            high = top - number * 0.9
            low = high - 0.5
            self.input_tracks[net] = (low, high)
            end = max(pin_x for pin_x, _ in inputs[net]) + 0.145
            self.box(METAL3, self.left_edge, low, end, high)
            sheet.label(net, METAL3, self.left_edge + 0.3, (low + high) / 2)
            for pin_x, pin_y in inputs[net]:
                self.box(METAL2, pin_x - 0.145, low, pin_x + 0.145, pin_y + 0.145)
                self.cuts(VIA2, pin_x - 0.095, low + 0.155, pin_x + 0.095, high - 0.155)

        # Lift the outputs to the gate tracks, and the enable up the left of the row
        for net, (pin_x, pin_y) in self.risers.items():
            low, high = self.gate_tracks[net]
            self.box(METAL3, pin_x - 0.145, pin_y - 0.145, pin_x + 0.145, high)
            self.cuts(VIA2, pin_x - 0.095, low + 0.155, pin_x + 0.095, high - 0.155)
        en_x = DRIVER_X - 3.75
        low, high = self.gate_tracks["en"]
        self.box(METAL3, en_x - 0.25, self.input_tracks["en"][0], en_x + 0.25, high)
        self.cuts(VIA2, en_x - 0.095, low + 0.155, en_x + 0.095, high - 0.155)
        self.risers["en"] = (en_x, None)

    # Reference copies, cascode, mirror, filter and decoupling

    def bias(self):
        sheet, kit = self.sheet, self.kit
        left = self.switch_right + 12.0
        bottom = self.array_top + 0.45
        en_x = self.bias_en_x
        en_track = self.gate_tracks["en"]

        # Place the cascode's bias diode and the cascode on the array's top tie
        cascode_diode = sheet.mos(kit, "nmos", 0.8, 2.0, 1, left - 1.0, bottom)
        cascode = sheet.mos(kit, "nmos", CASCODE_FINGER, CASCODE_LENGTH, CASCODE_FINGERS, cascode_diode.right + 1.0, bottom)

        # Place the sinks and the reference diode in one row, then the sinks' enable switch
        x = cascode.right + 1.0
        row = []
        for fingers, role in SINK_ROW:
            row.append((sheet.mos(kit, "nmos", SINK_FINGER, SINK_LENGTH, fingers, x, bottom), role))
            x += fingers * (SINK_LENGTH + 0.38) + 0.3 + GAP
        sink_right = x - GAP
        sink_enable = sheet.mos(kit, "nmos", 4.0, 0.13, 4, sink_right + 1.0, bottom)

        # Levels over the row, bottom up
        off = (bottom + 0.2, bottom + 0.8)
        drain = (bottom + 1.2, bottom + 1.8)
        vbd = (bottom + SINK_FINGER + 0.15, bottom + SINK_FINGER + 0.65)
        bridge = (vbd[1] + 0.45, vbd[1] + 0.95)
        vcas = (cascode.top + 0.15, cascode.top + 0.65)
        en_level = (vcas[1] + 0.7, vcas[1] + 1.2)
        iref_level = (en_level[1] + 0.5, en_level[1] + 1.0)

        # Wire the sinks, sources to the off track and drains to the drain track
        # Both groups end on drain strips. The first is xsink1's drain, which lands on a feed
        # stub where the off track stops short, so the drain track passes over it to the cascode.
        first_sink = row[1][0]
        feed_x = first_sink.strip(0)
        self.box(METAL2, feed_x - 0.3, off[0], feed_x + 0.3, off[1])
        self.box(METAL2, first_sink.strip(1) - 0.25, off[0], sink_enable.right, off[1])
        self.box(METAL2, cascode.x, drain[0], row[3][0].right, drain[1])
        for mos, role in row:
            bar = sheet.gate_bar(mos, "top")
            if role == "dummy":
                for centre in mos.strips:
                    self.box(METAL1, centre - 0.13, mos.y - 0.5, centre + 0.13, mos.top)
                self.box(METAL1, mos.strip(0) - 0.13, mos.top, mos.strip(1) + 0.13, bar[3])
            elif role == "diode":
                centre = mos.strip(0)
                self.box(METAL1, centre - 0.13, mos.y - 0.5, centre + 0.13, mos.top)
                centre = mos.strip(1)
                self.box(METAL1, centre - 0.13, mos.y, centre + 0.13, bar[3])
                self.box(METAL1, bar[0], bar[1], centre + 0.13, bar[3])
                diode_bar = bar
            else:
                for index in range(mos.fingers + 1):
                    track = off if index % 2 == 1 or mos is first_sink and index == 0 else drain
                    sheet.strip_via(mos, index, track[0] + 0.05, track[1] - 0.05)
                self.box(METAL2, mos.x, vbd[0], mos.right, vbd[1])
                self.cuts(VIA1, bar[0] + 0.1, bar[1] + 0.055, bar[2] - 0.1, bar[3] - 0.055)
                end = mos.x if mos.x < row[2][0].x else mos.right - 0.5
                self.box(METAL2, end, vbd[0], end + 0.5, bridge[1])

        # Wire the enable switch, sources to the tie and drains to the off track
        for index in range(sink_enable.fingers + 1):
            if index % 2 == 0:
                centre = sink_enable.strip(index)
                self.box(METAL1, centre - 0.13, sink_enable.y - 0.5, centre + 0.13, sink_enable.top)
            else:
                sheet.strip_via(sink_enable, index, off[0] + 0.05, off[1] - 0.05)
        enable_bar = sheet.gate_bar(sink_enable, "top")
        self.box(METAL2, enable_bar[0], enable_bar[1] - 0.1, enable_bar[2], en_level[1])
        self.cuts(VIA1, enable_bar[0] + 0.1, enable_bar[1] + 0.055, enable_bar[2] - 0.1, enable_bar[3] - 0.055)

        # Wire the cascode, sources to the drain track, drains to a feed plate and gate to the vcas line
        plate = (drain[1] + 0.6, cascode.top - 0.4)
        self.box(METAL2, cascode.x, plate[0], cascode.right, plate[1])
        for index in range(CASCODE_FINGERS + 1):
            track = drain if index % 2 == 0 else plate
            sheet.strip_via(cascode, index, track[0] + 0.05, track[1] - 0.05)
        bar = sheet.gate_bar(cascode, "top")
        self.cuts(VIA1, bar[0] + 0.1, bar[1] + 0.055, bar[2] - 0.1, bar[3] - 0.055)

        # Connect the cascode's bias diode and run the vcas line to the cascode's gate
        bar = sheet.gate_bar(cascode_diode, "top")
        centre = cascode_diode.strip(0)
        self.box(METAL1, centre - 0.13, cascode_diode.y - 0.5, centre + 0.13, cascode_diode.top)
        centre = cascode_diode.strip(1)
        self.box(METAL1, centre - 0.13, cascode_diode.y, centre + 0.13, bar[3])
        self.box(METAL1, bar[0], bar[1], centre + 0.13, bar[3])
        vcas_x = (bar[0] + bar[2]) / 2
        self.stack(METAL1, METAL2, vcas_x, (bar[1] + bar[3]) / 2)
        self.box(METAL2, vcas_x - 0.145, (bar[1] + bar[3]) / 2, vcas_x + 0.145, vcas[1])
        self.box(METAL2, vcas_x - 0.145, vcas[0], cascode.right, vcas[1])

        # Place the mirror, the cascode's bias source and the enable pull-up in a tied n-well under the supply line
        mirror_bottom = self.vdd_line[1] - 0.4 - 1.75 - MIRROR_FINGER
        cascode_source = sheet.mos(kit, "pmos", 10.0, 1.0, 1, left, mirror_bottom)
        diode = sheet.mos(kit, "pmos", MIRROR_FINGER, MIRROR_LENGTH, MIRROR_FINGERS, cascode_source.right + 1.0, mirror_bottom)
        source = sheet.mos(kit, "pmos", MIRROR_FINGER, MIRROR_LENGTH, MIRROR_FINGERS, diode.right + 1.0, mirror_bottom)
        pull_up = sheet.mos(kit, "pmos", 1.0, 0.13, 1, source.right + 1.0, mirror_bottom)
        ring = (left - 1.6, mirror_bottom - 1.75, pull_up.right + 1.6, diode.top + 1.75)
        sheet.ring(*ring, 0.6)
        self.box(NWELL, ring[0] - 0.5, ring[1] - 0.5, ring[2] + 0.5, ring[3] + 0.5)
        for mos in (cascode_source, diode, source, pull_up):
            for index in range(0, mos.fingers + 1, 2):
                centre = mos.strip(index)
                self.box(METAL1, centre - 0.13, mos.top - 0.1, centre + 0.13, ring[3] - 0.5)
        feed_bar = sheet.gate_bar(diode, "bottom")
        source_bar = sheet.gate_bar(source, "bottom")
        cascode_bar = sheet.gate_bar(cascode_source, "bottom")
        self.box(METAL1, cascode_bar[0], feed_bar[1], source_bar[2], feed_bar[3])
        pull_bar = sheet.gate_bar(pull_up, "bottom")

        # Join the feed from the diode, the pull-up, xsink1 and the cascode
        self.box(METAL2, diode.x, feed_bar[1] - 0.1, diode.right, diode.y + 4.5)
        for index in range(1, MIRROR_FINGERS, 2):
            sheet.strip_via(diode, index, diode.y + 0.05, diode.y + 4.45)
        self.cuts(VIA1, feed_bar[0] + 0.1, feed_bar[1] + 0.055, feed_bar[2] - 0.1, feed_bar[3] - 0.055)
        self.box(METAL2, diode.x, diode.y + 0.1, pull_up.right, diode.y + 0.9)
        sheet.strip_via(pull_up, 1, diode.y + 0.15, diode.y + 0.85)
        for riser, low, high in (((feed_x - 0.3, feed_x + 0.3), off[0], off[1]),
                                 ((cascode.x + 3.0, cascode.x + 3.8), plate[0], plate[1])):
            self.box(METAL3, riser[0], low, riser[1], diode.y + 1.4)
            self.cuts(VIA2, riser[0] + 0.05, low + 0.05, riser[1] - 0.05, high - 0.05)
            self.cuts(VIA2, riser[0] + 0.05, diode.y + 0.15, riser[1] - 0.05, diode.y + 1.35)

        # Take the bias source's drain down to the vcas line
        centre = cascode_source.strip(1)
        tap = (cascode_source.y + 2.0, cascode_source.top - 0.4)
        self.box(METAL2, centre - 0.4, tap[0], centre + 0.4, tap[1])
        sheet.strip_via(cascode_source, 1, tap[0] + 0.05, tap[1] - 0.05)
        self.box(METAL3, centre - 0.4, vcas[0], centre + 0.4, tap[1])
        self.cuts(VIA2, centre - 0.35, vcas[0] + 0.05, centre + 0.35, vcas[1] - 0.05)
        self.cuts(VIA2, centre - 0.35, tap[0] + 0.05, centre + 0.35, tap[1] - 0.05)

        # Take the source's drains to the bias bus
        vbt = (source.y + 2.0, source.top - 0.4)
        self.box(METAL2, source.x, vbt[0], self.vbt_x[1], vbt[1])
        for index in range(1, MIRROR_FINGERS, 2):
            sheet.strip_via(source, index, vbt[0] + 0.05, vbt[1] - 0.05)
        self.box(METAL3, self.vbt_x[0], self.vbt_tracks[0][0], self.vbt_x[1], vbt[1])
        self.cuts(VIA2, self.vbt_x[0] + 0.05, vbt[0] + 0.05, self.vbt_x[1] - 0.05, vbt[1] - 0.05)

        # Bring the enable down to its own level, then to the sink switch and the pull-up
        self.box(METAL3, en_x - 0.25, en_level[0], en_x + 0.25, en_track[1])
        self.cuts(VIA2, en_x - 0.095, en_track[0] + 0.155, en_x + 0.095, en_track[1] - 0.155)
        self.cuts(VIA2, en_x - 0.095, en_level[0] + 0.155, en_x + 0.095, en_level[1] - 0.155)
        pull = (pull_bar[0] + pull_bar[2]) / 2
        self.box(METAL2, en_x - 0.25, en_level[0], pull + 0.145, en_level[1])
        self.box(METAL2, pull - 0.145, en_level[0], pull + 0.145, pull_bar[3] + 0.045)
        self.box(VIA1, pull - 0.095, pull_bar[1] + 0.055, pull + 0.095, pull_bar[3] - 0.055)

        # Place the filter resistor between the reference and the bias line
        resistor_x, resistor_y = sink_enable.right + 2.5, bottom + 1.0
        sheet.place(kit.device("rppd", w="2u", l="1u"), resistor_x, resistor_y)
        head_low = (resistor_y - 0.43, resistor_y - 0.13)
        head_high = (resistor_y + 1.13, resistor_y + 1.43)

        # Route the reference from the diode up on Metal3, across and down to the resistor's lower head
        diode_x = (diode_bar[0] + diode_bar[2]) / 2 - 0.1
        self.stack(METAL1, METAL3, diode_x, (diode_bar[1] + diode_bar[3]) / 2)
        self.box(METAL3, diode_x - 0.145, diode_bar[1], diode_x + 0.145, iref_level[1])
        head_x = resistor_x + 0.5
        self.box(METAL3, diode_x - 0.145, iref_level[0], self.width, iref_level[1])
        self.box(METAL3, head_x - 0.145, sum(head_low) / 2, head_x + 0.145, iref_level[1])
        self.stack(METAL1, METAL3, head_x, sum(head_low) / 2)
        self.iref_level = sum(iref_level) / 2
        sheet.label("iref", METAL3, self.width - 0.5, self.iref_level)

        # Route the bias line to the sinks' gates, the resistor's upper head and the decoupling cap
        cap_left = self.width - 21.0
        self.box(METAL2, row[1][0].x, bridge[0], cap_left - 1.2, bridge[1])
        head_x = resistor_x + 1.5
        self.stack(METAL1, METAL2, head_x, sum(head_high) / 2)
        self.box(METAL2, head_x - 0.145, sum(head_high) / 2, head_x + 0.145, bridge[1])
        self.vbd_label = (cap_left - 4.3, sum(bridge) / 2)
        sheet.label("vbd", METAL2, *self.vbd_label)

        # Place the decoupling cap, top plate on the bias line, bottom plate on the array's top tie
        # The cap overlaps the mirror's well, which it may because it uses only Metal5 and above.
        # Its bottom plate is tied at the far corner, to keep the via stack clear of the reference line.
        cap_bottom = self.array_top + 1.7
        sheet.place(kit.device("cmim", w="20u", l="20u"), cap_left, cap_bottom)
        pad = (cap_left - 3.8, bridge[0], cap_left - 1.2, bridge[0] + 2.6)
        self.box(TOPMETAL1, pad[0], pad[1], cap_left + 2.0, pad[3])
        sheet.via(METAL2, METAL5, *pad)
        sheet.cuts(TOPVIA1, pad[0] + 0.42, pad[1] + 0.42, pad[2] - 0.42, pad[3] - 0.42, 0.42, 0.42)
        tie = (cap_left + 18.0, cap_left + 20.0)
        sheet.via(METAL1, METAL5, tie[0], cap_bottom - 0.5, tie[1], cap_bottom + 0.6)
        self.box(METAL1, tie[0], self.rails[-1], tie[1], cap_bottom + 0.6)
        self.mirror_ring = ring

    # Supplies

    def supplies(self):
        sheet = self.sheet

        # Join the drivers' ground rail to the switch tie and the array's side tie
        rail = (self.driver_y - 0.22, self.driver_y + 0.22)
        self.box(METAL1, -1.5, rail[0], self.switch_left - 0.5, rail[1])
        self.box(METAL1, -1.5, self.rails[-1], -1.0, rail[1])
        sheet.label("vss", METAL1, -1.25, self.rails[0] + 0.25)

        # Run the supply line along the top, to the drivers' rail and the mirror's well ring
        low, high = self.vdd_line
        self.box(METAL2, DRIVER_X - 1.5, low, self.mirror_ring[2], high)
        rail = (self.driver_y + 3.78 - 0.22, self.driver_y + 3.78 + 0.22)
        self.box(METAL1, DRIVER_X - 1.5, rail[0], DRIVER_X, rail[1])
        self.box(METAL1, DRIVER_X - 1.5, rail[0], DRIVER_X - 0.5, high)
        self.cuts(VIA1, DRIVER_X - 1.45, low + 0.05, DRIVER_X - 0.55, high - 0.05)
        ring = self.mirror_ring
        self.box(METAL2, ring[0], ring[3] - 0.6, ring[2], high)
        self.cuts(VIA1, ring[0] + 0.1, ring[3] - 0.55, ring[2] - 0.1, ring[3] - 0.05)
        sheet.label("vdd", METAL2, DRIVER_X, (low + high) / 2)


def draw_tail_dac(library, kit):
    return Dac(library, kit).draw()
