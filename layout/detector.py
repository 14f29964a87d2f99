"""Detector layout."""

from draw import METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1, VIA1, VIA2, VIA3, Sheet, snap

# Track geometry: width, pitch and end extension of Metal2 tracks, Metal3 risers and Metal4 trunks
TRACK, TRACK_PITCH, TRACK_END = 0.28, 0.52, 0.145
GATE_TRACK_PITCH = 0.6
RISER, RISER_CLEAR = 0.28, 0.3
TRUNK, TRUNK_PITCH = 0.4, 0.8
DEVICE_GAP, WELL_GAP = 0.6, 2.0
PAD = 1.64
SHORTEST = 2.5


def nmos(name, finger, length, fingers, strips, gate):
    return dict(name=name, kind="nmos", finger=finger, length=length, fingers=fingers, strips=strips, gate=gate)


def pmos(name, finger, length, fingers, strips, gate):
    return dict(name=name, kind="pmos", finger=finger, length=length, fingers=fingers, strips=strips, gate=gate)


# Peak follower and its replica, 4 um fingers: segment 2 is split about the follower for an exact common centroid
PEAK_GROUP = [
    nmos("dummy", 4.0, 0.5, 1, ["vss", "vss"], "vss"),
    nmos("xreplicapeak0", 4.0, 0.5, 2, ["rpeak", "replicapeak1", "rpeak"], "greplica"),
    nmos("xreplicapeak1", 4.0, 0.5, 2, ["replicapeak1", "replicapeak2", "replicapeak1"], "greplica"),
    nmos("xreplicapeak2a", 4.0, 0.5, 1, ["replicapeak2", "replicapeak3"], "greplica"),
    nmos("xfollowpeak", 4.0, 0.5, 2, ["hpeak", "vdd", "hpeak"], "gpeak"),
    nmos("xreplicapeak2b", 4.0, 0.5, 1, ["replicapeak2", "replicapeak3"], "greplica"),
    nmos("xreplicapeak3", 4.0, 0.5, 2, ["replicapeak3", "replicapeak4", "replicapeak3"], "greplica"),
    nmos("xreplicapeak4", 4.0, 0.5, 2, ["replicapeak4", "vdd", "replicapeak4"], "greplica"),
    nmos("dummy", 4.0, 0.5, 1, ["vss", "vss"], "vss"),
]

# Sink stacks: peak and replica interleaved between their enable switches, then the bias sink, all with dummies
SINK_ROW = [
    nmos("xsinkpeakoff", 1.0, 0.13, 1, ["hpeak", "sinkpeak0"], "en"),
    nmos("dummy", 2.0, 0.5, 1, ["vss", "vss"], "vss"),
    nmos("xsinkpeak0", 2.0, 0.5, 1, ["sinkpeak0", "sinkpeak1"], "vbd"),
    nmos("xsinkreplica0", 2.0, 0.5, 1, ["sinkreplica0", "sinkreplica1"], "vbd"),
    nmos("xsinkpeak1", 2.0, 0.5, 1, ["sinkpeak1", "sinkpeak2"], "vbd"),
    nmos("xsinkreplica1", 2.0, 0.5, 1, ["sinkreplica1", "sinkreplica2"], "vbd"),
    nmos("xsinkpeak2", 2.0, 0.5, 1, ["sinkpeak2", "sinkpeak3"], "vbd"),
    nmos("xsinkreplica2", 2.0, 0.5, 1, ["sinkreplica2", "sinkreplica3"], "vbd"),
    nmos("xsinkpeak3", 2.0, 0.5, 1, ["sinkpeak3", "vss"], "vbd"),
    nmos("xsinkreplica3", 2.0, 0.5, 1, ["sinkreplica3", "vss"], "vbd"),
    nmos("dummy", 2.0, 0.5, 1, ["vss", "vss"], "vss"),
    nmos("xsinkreplicaoff", 1.0, 0.13, 1, ["sinkreplica0", "rpeak"], "en"),
    nmos("xsinkbiasoff", 1.0, 0.13, 1, ["pbias", "sinkbias0"], "en"),
    nmos("dummy", 2.0, 0.5, 1, ["vss", "vss"], "vss"),
    nmos("xsinkbias0", 2.0, 0.5, 1, ["sinkbias0", "sinkbias1"], "vbd"),
    nmos("xsinkbias1", 2.0, 0.5, 1, ["sinkbias1", "sinkbias2"], "vbd"),
    nmos("xsinkbias2", 2.0, 0.5, 1, ["sinkbias2", "sinkbias3"], "vbd"),
    nmos("xsinkbias3", 2.0, 0.5, 1, ["sinkbias3", "vss"], "vbd"),
    nmos("dummy", 2.0, 0.5, 1, ["vss", "vss"], "vss"),
    nmos("xtroughoff", 4.0, 0.13, 1, ["troughdrain", "vss"], "en"),
    nmos("xreplicatroughoff", 4.0, 0.13, 1, ["replicatroughdrain", "vss"], "en"),
]


def well_dummy(net, finger=8.0, length=0.13):
    return pmos("dummy", finger, length, 1, [net, net], net)


# Trough follower and its replica, R R F R R by device, each n-well on its own body net
TROUGH_WELLS = [
    ("rtrough", [
        well_dummy("rtrough"),
        pmos("xreplicatrough0", 8.0, 0.13, 2, ["rtrough", "replicatrough1", "rtrough"], "vss"),
        pmos("xreplicatrough1", 8.0, 0.13, 2, ["replicatrough1", "replicatrough2", "replicatrough1"], "vss"),
        well_dummy("rtrough"),
    ]),
    ("htrough", [
        well_dummy("htrough"),
        pmos("xfollowtrough", 8.0, 0.13, 2, ["htrough", "troughdrain", "htrough"], "gtrough"),
        well_dummy("htrough"),
    ]),
    ("rtrough", [
        well_dummy("rtrough"),
        pmos("xreplicatrough2", 8.0, 0.13, 2, ["replicatrough2", "replicatrough3", "replicatrough2"], "vss"),
        pmos("xreplicatrough3", 8.0, 0.13, 2, ["replicatrough3", "replicatroughdrain", "replicatrough3"], "vss"),
        well_dummy("rtrough"),
    ]),
    ("vdd", [
        well_dummy("vdd", 4.0, 1.0),
        pmos("xsourcetrough", 4.0, 1.0, 1, ["htrough", "vdd"], "pbias"),
        pmos("xbiasdiode", 4.0, 1.0, 1, ["pbias", "vdd"], "pbias"),
        pmos("xsourcereplica", 4.0, 1.0, 1, ["rtrough", "vdd"], "pbias"),
        well_dummy("vdd", 4.0, 1.0),
        pmos("xbiasoff", 0.5, 0.13, 1, ["pbias", "vdd"], "en"),
    ]),
]

# Resistors left to right: (name, length, bottom net, top net), the averaging ones A B B A by output
RESISTOR_PITCH = 2.4
BIAS_RESISTORS = [
    ("dummy", 34.0, "vss", "vss"),
    ("xbiasreplica", 10.0, "greplica", "vrefp"),
]
AVERAGE_RESISTORS = [
    ("dummy", 34.0, "vss", "vss"),
    ("xaveragepeak", 34.0, "hpeak", "vpk"),
    ("xaveragereplicapeak", 34.0, "rpeak", "vrep"),
    ("xaveragetrough", 34.0, "htrough", "vrep"),
    ("xaveragereplicatrough", 34.0, "rtrough", "vpk"),
    ("dummy", 34.0, "vss", "vss"),
]

# Trunks in the channel, bottom up
TRUNKS = ["vss", "vdd", "en", "vbd", "pbias", "troughdrain", "replicatroughdrain", "rtrough", "htrough", "rpeak",
          "hpeak", "greplica", "vrefp", "vrefn"]
PORTS = ["vss", "vdd", "en", "vbd", "vrefp", "vrefn"]

# Coupling caps left of the rows, their top plates carried straight to the follower gates
COUPLER_RIGHT = -34.0
COUPLER_PAD = -31.9

# Caps: hold and filter caps mirrored about the axis, vpk on the left and vrep on the right
LANE = 2.0
CAP_GAP = 3.0


class Detector:
    def __init__(self, library, kit):
        self.sheet = Sheet(library, "detector")
        self.kit = kit
        self.risers = []
        self.pins = []

    def box(self, layer, *box):
        self.sheet.box(layer, *box)

    def draw(self):
        self.row_a = self.row(PEAK_GROUP + SINK_ROW, -30.0, 1.3, [("vss", None, len(PEAK_GROUP + SINK_ROW))])
        wells = []
        devices = []
        for net, group in TROUGH_WELLS:
            wells.append((net, True, len(group)))
            devices += group
        self.row_b = self.row(devices, -14.0, self.row_a["top"] + 2.3, wells)
        self.couplers()
        self.channel = self.row_b["top"] + 1.2
        self.trunk_y = {net: self.channel + 0.4 + number * TRUNK_PITCH for number, net in enumerate(TRUNKS)}
        self.resistor_y = self.channel + 0.4 + len(TRUNKS) * TRUNK_PITCH + 1.2
        self.resistors()
        self.caps()
        self.route()
        self.ports()
        return self.sheet.cell

    # Rows of transistors

    def row(self, devices, x, y, groups):
        """Devices bottom-aligned from x, each group over its own tie rail; strips to Metal2 tracks, gates to tracks above."""
        sheet, kit = self.sheet, self.kit
        placed = []
        group_of = []
        for number, (net, well, count) in enumerate(groups):
            group_of += [number] * count
        previous = None
        for device, group in zip(devices, group_of):
            if previous is not None:
                x += WELL_GAP + 1.0 if group != previous else DEVICE_GAP
            previous = group
            mos = sheet.mos(kit, device["kind"], device["finger"], device["length"], device["fingers"], x, y)
            placed.append((device, mos, group))
            x = mos.right
        height = max(mos.height for _, mos, _ in placed)
        top = y + height

        # Tie each group, with an n-well around a PMOS group
        rail = (y - 1.3, y - 0.8)
        spans = {}
        for device, mos, group in placed:
            low, high = spans.get(group, (mos.x, mos.right))
            spans[group] = (min(low, mos.x), max(high, mos.right))
        for number, (net, well, _) in enumerate(groups):
            left, right = spans[number]
            sheet.tie(left - 0.2, rail[0], right + 0.2, rail[1], None if well else PSD)
            if well:
                self.box(NWELL, left - 0.5, rail[0] - 0.4, right + 0.5, top + 0.31)

                # Fill the implant between the devices, which would leave notches under 0.31 um
                for device, mos, group in placed:
                    if group == number:
                        self.box(PSD, mos.x - 0.18, y - 0.3, min(mos.right + DEVICE_GAP, right) + 0.18, mos.top + 0.3)
            self.box(METAL2, left - 0.2, rail[0], right + 0.2, rail[1])
            sheet.cuts(VIA1, left - 0.1, rail[0] + 0.05, right + 0.1, rail[1] - 0.05, 0.19, 0.22)
            self.pins.append((net, left - 0.2, rail[0], right + 0.2, rail[1]))

        # Widen the strips, and take those on the rail's net down to it
        tracks = {}
        for device, mos, group in placed:
            rail_net = groups[group][0]
            for index, net in enumerate(device["strips"]):
                centre = mos.strip(index)
                if net == rail_net:
                    self.box(METAL1, centre - 0.13, rail[1] - 0.1, centre + 0.13, mos.top)
                else:
                    self.box(METAL1, centre - 0.13, mos.y, centre + 0.13, mos.top)
                    tracks.setdefault(net, []).append((centre, mos))
        tracks = self.clusters(tracks)

        # Land the strips on tracks inside the active, lowest free level first
        levels = self.assign(tracks, lambda mos: int((mos.height - 0.06 - TRACK - 0.12) // TRACK_PITCH) + 1)
        for net, (level, left, right) in levels.items():
            low = y + 0.12 + level * TRACK_PITCH
            self.box(METAL2, left, low, right, low + TRACK)
            for centre, _ in tracks[net]:
                self.box(VIA1, centre - 0.095, low + 0.045, centre + 0.095, low + TRACK - 0.045)
            self.pins.append((net[0] if isinstance(net, tuple) else net, left, low, right, low + TRACK))

        # Contact the gates above, and tie a dummy's gate to its outer strip
        gates = {}
        for device, mos, group in placed:
            bar = sheet.gate_bar(mos, "top")
            net = device["gate"]
            if net == groups[group][0] and device["strips"][0] == net:
                centre = mos.strip(0)
                self.box(METAL1, centre - 0.13, mos.top - 0.1, centre + 0.13, bar[3])
                self.box(METAL1, centre - 0.13, bar[1], bar[2], bar[3])
                continue
            gates.setdefault(net, []).append(((bar[0] + bar[2]) / 2, mos, bar))

        # Run each gate net on a Metal2 track over the row
        levels = self.assign({net: [(centre, mos) for centre, mos, _ in found] for net, found in gates.items()},
                             lambda mos: 99, end=0.3)
        for net, (level, left, right) in levels.items():
            low = top + 0.9 + level * GATE_TRACK_PITCH
            for centre, mos, bar in gates[net]:
                self.box(METAL1, centre - 0.13, bar[1], centre + 0.13, low + TRACK + 0.03)
                self.box(VIA1, centre - 0.095, low + 0.045, centre + 0.095, low + TRACK - 0.045)
            self.box(METAL2, left, low, right, low + TRACK)
            self.pins.append((net, left, low, right, low + TRACK))
        gate_top = top + 0.9 + (max((level for level, _, _ in levels.values()), default=0) + 1) * GATE_TRACK_PITCH
        gate_tracks = {net: (top + 0.9 + level * GATE_TRACK_PITCH, left, right) for net, (level, left, right) in levels.items()}
        return {"top": gate_top, "gates": gate_tracks}

    @staticmethod
    def clusters(tracks):
        """Split a trunk net's strips into separate tracks where they lie far apart, since the trunk joins them."""
        found = {}
        for net, strips in tracks.items():
            strips = sorted(strips, key=lambda strip: strip[0])
            if net not in TRUNKS:
                found[net] = strips
                continue
            part = 0
            for number, strip in enumerate(strips):
                if number and strip[0] - strips[number - 1][0] > 8.0:
                    part += 1
                found.setdefault((net, part), []).append(strip)
        return found

    @staticmethod
    def assign(tracks, capacity, end=TRACK_END):
        """Interval colouring of nets to levels; a net may only use levels that all its devices can hold."""
        spans = []
        for net, found in tracks.items():
            centres = [centre for centre, _ in found]
            limit = min(capacity(mos) for _, mos in found)
            middle = (min(centres) + max(centres)) / 2
            half = max((max(centres) - min(centres)) / 2 + end, 0.3)
            spans.append((middle - half, middle + half, net, limit))
        spans.sort(key=lambda span: (span[0], span[1]))
        used = {}
        levels = {}
        for left, right, net, limit in spans:
            for level in range(limit):
                if all(right + 0.22 < other_left or left > other_right + 0.22 for other_left, other_right, _ in used.get(level, [])):
                    used.setdefault(level, []).append((left, right, net))
                    levels[net] = (level, left, right)
                    break
            else:
                raise SystemExit(f"detector: no track level left for {net}")

        # Lengthen a short track of a trunk net where its level leaves room, to give its riser a choice of places
        for net, (level, left, right) in levels.items():
            trunk = net[0] if isinstance(net, tuple) else net
            if trunk not in TRUNKS or right - left >= SHORTEST:
                continue
            others = [(a, b) for a, b, other in used[level] if other != net]
            grow = (SHORTEST - (right - left)) / 2
            floor = max([b + 0.22 for a, b in others if b < left] + [left - grow])
            ceiling = min([a - 0.22 for a, b in others if a > right] + [right + grow])
            levels[net] = (level, floor, ceiling)
            used[level] = [(a, b, other) if other != net else (floor, ceiling, net) for a, b, other in used[level]]
        return levels

    # Resistors

    def resistors(self):
        sheet, kit = self.sheet, self.kit
        y = self.resistor_y
        names = BIAS_RESISTORS + AVERAGE_RESISTORS
        middle = len(BIAS_RESISTORS) + len(AVERAGE_RESISTORS) / 2
        self.axis = 0.0
        head_top = {}
        top_heads = {}
        for number, (name, length, bottom_net, top_net) in enumerate(names):
            x = self.axis + (number - middle) * RESISTOR_PITCH + (RESISTOR_PITCH - 0.5) / 2
            sheet.place(kit.device("rhigh", w="0.5u", l=f"{length:g}u", b=0), x, y)
            centre = x + 0.25
            low = (y - 0.41, y - 0.15)
            high = (y + length + 0.15, y + length + 0.41)

            # Land the lower head on a pad for its riser
            self.box(VIA1, centre - 0.095, low[0] + 0.035, centre + 0.095, low[1] - 0.035)
            self.box(METAL2, centre - 0.3, low[0] - 0.02, centre + 0.3, low[1] + 0.02)
            self.pins.append((bottom_net, centre - 0.3, low[0] - 0.02, centre + 0.3, low[1] + 0.02))

            # Tie a dummy's upper head down beside its body
            if name == "dummy":
                self.box(METAL1, centre - 0.23, high[0], centre + 1.1, high[1])
                self.box(METAL1, centre + 0.8, low[0], centre + 1.1, high[1])
                self.box(METAL1, centre + 0.2, low[0], centre + 1.1, low[1])
                continue
            if top_net in ("vpk", "vrep"):
                top_heads.setdefault(top_net, []).append(centre)
                head_top[top_net] = high
                continue

            # Carry the upper head to a pad beside the body
            self.box(VIA1, centre - 0.095, high[0] + 0.035, centre + 0.095, high[1] - 0.035)
            self.box(METAL2, centre - 0.3, high[0] - 0.02, centre + 1.6, high[1] + 0.02)
            self.pins.append((top_net, centre + 0.7, high[0] - 0.02, centre + 1.6, high[1] + 0.02))
        self.resistor_top = y + max(length for _, length, _, _ in names) + 0.41

        # Join each output's heads on a bar of equal length, vpk below vrep
        every = sorted(centre for centres in top_heads.values() for centre in centres)
        self.bars = {}
        for number, net in enumerate(("vpk", "vrep")):
            low = head_top[net][1] + 0.5 + number * 0.6
            self.bars[net] = (low, low + 0.3)
            self.box(METAL2, every[0] - 0.2, low, every[-1] + 0.2, low + 0.3)
            for centre in top_heads[net]:
                self.box(METAL1, centre - 0.13, head_top[net][0], centre + 0.13, low + 0.3)
                self.box(VIA1, centre - 0.095, low + 0.055, centre + 0.095, low + 0.245)

    # Capacitors

    def plate_stack(self, bottom, x, y, top=METAL5):
        """A square via stack from a metal up to Metal5 or TopMetal1."""
        box = (x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.sheet.via(bottom, METAL5, *box)
        if top == TOPMETAL1:
            self.sheet.via(METAL5, TOPMETAL1, *box)
        return box

    def cap(self, side, x, y, top_net, lane=None):
        """A MIM cap with its lower left corner at (x, y), its plates carried out on tabs.

        The top plate goes down to a pad, or across to a lane given as (x, y); the bottom plate goes down to a pad.
        """
        self.sheet.place(self.kit.device("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)
        pad_y = y - 0.6 - 1.0 - PAD / 2

        # Carry the top plate out on TopMetal1
        if lane is None:
            tab_x = x + side * 0.3
            self.box(TOPMETAL1, tab_x - PAD / 2, pad_y - PAD / 2, tab_x + PAD / 2, y + 2.0)
            box = self.plate_stack(METAL2, tab_x, pad_y, TOPMETAL1)
            self.pins.append((top_net, box[0], box[1], box[2], box[3], True))
            self.risers.append((box[0], box[1], box[2], box[3], top_net, True))
        else:
            lane_x, middle = lane
            self.box(TOPMETAL1, min(lane_x, x + side / 2) - PAD / 2, middle - PAD / 2,
                     max(lane_x, x + side / 2) + PAD / 2, middle + PAD / 2)
            box = self.plate_stack(METAL3, lane_x, middle, TOPMETAL1)
            self.risers.append((box[0], box[1], box[2], box[3], top_net, True))

        # Carry the bottom plate down on Metal5 to a pad on vss
        tab_x = x + side * 0.7
        self.box(METAL5, tab_x - PAD / 2, pad_y - PAD / 2, tab_x + PAD / 2, y)
        box = self.plate_stack(METAL2, tab_x, pad_y)
        self.pins.append(("vss", box[0], box[1], box[2], box[3], True))
        self.risers.append((box[0], box[1], box[2], box[3], "vss", True))

    def couplers(self):
        """Coupling caps in a column left of the rows, each with its gate's bias resistors beside the pad."""
        sheet, kit = self.sheet, self.kit
        gpeak = self.row_a["gates"]["gpeak"]
        gtrough = self.row_b["gates"]["gtrough"]
        peak_y = gpeak[0] + TRACK / 2
        trough_y = gtrough[0] + TRACK / 2
        peak_bottom = -1.0
        trough_bottom = max(trough_y - 3.0, peak_bottom + 18.0 + 2.4)
        self.sheet.place(kit.device("cmim", w="18u", l="18u"), COUPLER_RIGHT - 18.0, peak_bottom)
        self.sheet.place(kit.device("cmim", w="13u", l="13u"), COUPLER_RIGHT - 13.0, trough_bottom)
        edge = COUPLER_RIGHT - 18.0 - 0.6

        # Carry each top plate to a pad, then along the gate track's level to the follower
        for (low, left, _), middle in ((gpeak, peak_y), (gtrough, trough_y)):
            self.box(TOPMETAL1, COUPLER_RIGHT - 2.0, middle - PAD / 2, COUPLER_PAD + PAD / 2, middle + PAD / 2)
            self.plate_stack(METAL2, COUPLER_PAD, middle, TOPMETAL1)
            self.box(METAL2, COUPLER_PAD, low, left + 0.1, low + TRACK)
            self.risers.append((COUPLER_PAD - PAD / 2, middle - PAD / 2, COUPLER_PAD + PAD / 2, middle + PAD / 2, "gate", True))

        # Take the bottom plates to the left edge
        self.box(METAL5, edge, trough_bottom + 2.0, COUPLER_RIGHT - 13.0, trough_bottom + 2.0 + PAD)
        sheet.label("outp", METAL5, edge + 0.3, peak_bottom + 9.0)
        sheet.label("outn", METAL5, edge + 0.3, trough_bottom + 2.0 + PAD / 2)

        # Bias the peak gate from vrefn, and divide vrefn for the trough gate, beside the pads
        # The peak gate's resistor hangs below its pad, clear of the trough gate's pad above it.
        resistors = [("xbiaspeak", 10.0, COUPLER_PAD, peak_y, "vrefn", -1),
                     ("xdividetop", 12.82, COUPLER_PAD + 1.9, trough_y, "vrefn", 1),
                     ("xdividebottom", 45.45, COUPLER_PAD + 4.3, trough_y, "vss", 1)]
        for name, length, centre, middle, far_net, side in resistors:
            y = middle + PAD / 2 + 0.8 if side > 0 else middle - PAD / 2 - 0.8 - length
            sheet.place(kit.device("rhigh", w="0.5u", l=f"{length:g}u", b=0), centre - 0.25, y)
            heads = [(y - 0.41, y - 0.15), (y + length + 0.15, y + length + 0.41)]
            near, far = heads if side > 0 else heads[::-1]
            for head in heads:
                self.box(VIA1, centre - 0.095, head[0] + 0.035, centre + 0.095, head[1] - 0.035)
            self.box(METAL2, centre - 0.15, min(middle - 0.14, near[0] - 0.02), centre + 0.15, max(middle + 0.14, near[1] + 0.02))
            self.box(METAL2, centre - 0.3, far[0] - 0.02, centre + 1.6, far[1] + 0.02)
            self.pins.append((far_net, centre + 0.7, far[0] - 0.02, centre + 1.6, far[1] + 0.02))

    def caps(self):
        axis = self.axis
        y = self.resistor_top + 6.0
        self.top = y + 18.0 + 1.6

        # Run vpk and vrep up from their bars to the top edge as mirrored lanes
        # Both lanes start at the lower bar, so that each has the same length and crosses the other's bar once.
        start = min(low for low, _ in self.bars.values())
        for net, side in (("vpk", -1), ("vrep", 1)):
            x = axis + side * LANE
            low, high = self.bars[net]
            self.box(METAL3, x - 0.15, start, x + 0.15, self.top)
            self.box(VIA2, x - 0.095, low + 0.055, x + 0.095, high - 0.055)
            self.risers.append((x - 0.15, start, x + 0.15, self.top, net, False))
            self.sheet.label(net, METAL3, x, self.top - 0.3)

        # Filters beside the lanes, holds beyond them
        filter_edge = LANE + PAD / 2 + 1.0 + 0.6
        hold_edge = filter_edge + 5.8 + 0.6 + CAP_GAP + 0.6
        self.cap(5.8, axis - filter_edge - 5.8, y, "vpk", lane=(axis - LANE, y + 2.9))
        self.cap(5.8, axis + filter_edge, y, "vrep", lane=(axis + LANE, y + 2.9))
        self.cap(18.0, axis - hold_edge - 18.0, y, "hpeak")
        self.cap(18.0, axis + hold_edge, y, "htrough")

    # Routing through the channel

    def free(self, x0, y0, x1, y1, net):
        for a0, b0, a1, b1, other, stack in self.risers:
            if other == net and stack:
                continue
            if x0 < a1 + RISER_CLEAR and a0 < x1 + RISER_CLEAR and y0 < b1 + RISER_CLEAR and b0 < y1 + RISER_CLEAR:
                return False
        return True

    def route(self):
        """A Metal3 riser from every pin to its net's Metal4 trunk."""
        reach = {}
        for net, x0, y0, x1, y1, *stacked in sorted(self.pins, key=lambda pin: pin[3] - pin[1]):
            if net not in self.trunk_y:
                continue
            trunk = self.trunk_y[net]
            middle = (y0 + y1) / 2
            low, high = (middle - 0.15, trunk + TRUNK + 0.1) if middle < trunk else (trunk - 0.1, middle + 0.15)
            left, right = x0 + 0.145, x1 - 0.145
            centre = (left + right) / 2
            steps = int((right - left) / 0.05) + 1
            candidates = sorted((left + step * 0.05 for step in range(steps)), key=lambda x: abs(x - centre))
            for x in candidates:
                if self.free(x - RISER / 2, low, x + RISER / 2, high, net):
                    break
            else:
                raise SystemExit(f"detector: no room for a riser of {net} from ({x0:.2f}, {y0:.2f})")
            x, middle, level = snap(x), snap(middle), snap(trunk + TRUNK / 2)
            self.box(METAL3, x - RISER / 2, low, x + RISER / 2, high)
            if not stacked:
                self.box(VIA2, x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
            self.box(VIA3, x - 0.095, level - 0.095, x + 0.095, level + 0.095)
            self.risers.append((x - RISER / 2, low, x + RISER / 2, high, net, False))
            spread = reach.setdefault(net, [x, x])
            spread[0], spread[1] = min(spread[0], x), max(spread[1], x)
        self.reach = reach

    def ports(self):
        _, (right, _) = self.sheet.cell.bounding_box()
        for net, (x0, x1) in self.reach.items():
            y = self.trunk_y[net]
            end = right if net in PORTS else x1 + 0.25
            self.box(METAL4, x0 - 0.25, y, end, y + TRUNK)
            if net in PORTS:
                self.sheet.label(net, METAL4, right - 0.3, y + TRUNK / 2)


def draw_detector(library, kit):
    return Detector(library, kit).draw()
