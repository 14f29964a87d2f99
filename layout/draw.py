"""Drawing primitives for the VCO core."""

import math
import os
import shutil
import sys
import tempfile

import gdstk

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT = os.path.join(PDK, "libs.tech", "klayout", "python")
STANDARD_CELLS = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as kdb  # noqa: E402

# Load the kit's PCells through a private temporary folder
# The library writes its preprocessed modules under fixed names in the temporary folder and
# deletes them after loading, so two drawings started together remove each other's files.
shared_temporary = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="pycells-")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = shared_temporary

# GDS layers of the SG13G2 layer table
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
LABEL_TYPE = 25

# Cut size, space in arrays, and enclosure by the metal below and above
CUTS = {
    METAL1: (VIA1, 0.19, 0.29, 0.05, 0.05),
    METAL2: (VIA2, 0.19, 0.29, 0.05, 0.05),
    METAL3: (VIA3, 0.19, 0.29, 0.05, 0.05),
    METAL4: (VIA4, 0.19, 0.29, 0.05, 0.05),
    METAL5: (TOPVIA1, 0.42, 0.42, 0.1, 0.42),
    TOPMETAL1: (TOPVIA2, 0.9, 1.06, 0.5, 0.5),
}

GRID = 0.005

# Kit MOS PCells: the first source/drain strip's centre and the first gate's left edge, from the active's
# left edge, and the finger pitch beyond the gate length
STRIP_OFFSET = 0.15
GATE_OFFSET = 0.34
PITCH_OVER_LENGTH = 0.38


def snap(value):
    return round(value / GRID) * GRID


class Kit:
    """The kit's PCells, each made alone in KLayout and read into the gdstk library, and its standard cells."""

    def __init__(self, library, folder):
        self.library = library
        self.folder = folder
        self.made = {}

    def device(self, kind, **params):
        words = [kind] + [f"{key}{str(value).removesuffix('u')}" for key, value in sorted(params.items())]
        name = "_".join(words).replace(".", "p")
        if name in self.made:
            return self.made[name]

        # Make one PCell in a layout of its own
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(kind, "SG13_dev", {key: value if key == "Nx" else str(value) for key, value in params.items()})
        if cell is None:
            raise SystemExit(f"draw: the kit has no PCell {kind}")
        options = kdb.SaveLayoutOptions()
        options.write_context_info = False
        path = os.path.join(self.folder, name + ".gds")
        layout.write(path, options)

        # Copy it in under a name that tells its sizes
        self.made[name] = self._copy(path, name, lambda part: f"{name}_{part}")
        print(f"draw: made {kind} {params}")
        return self.made[name]

    def standard(self, name):
        """A standard cell from the kit's GDS, under its own name."""
        if name in self.made:
            return self.made[name]
        path = os.path.join(self.folder, name + ".gds")
        layout = kdb.Layout()
        layout.read(STANDARD_CELLS)
        if not layout.has_cell(name):
            raise SystemExit(f"draw: the kit has no standard cell {name}")
        keep = layout.cell(name).cell_index()
        for cell in list(layout.top_cells()):
            if cell.cell_index() != keep:
                cell.prune_cell()
        layout.write(path)
        self.made[name] = self._copy(path, name, lambda part: f"{name}_{part}")
        print(f"draw: placed standard cell {name}")
        return self.made[name]

    def pins(self, name):
        """A standard cell's Metal1 pin boxes by their labels, from its own origin."""
        cell = self.standard(name)
        boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (8, 2)]
        found = {}
        for label in cell.labels:
            x, y = label.origin
            inside = [box for box in boxes if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
            if inside:
                (x0, y0), (x1, y1) = inside[0]
                found[label.text] = (x0, y0, x1, y1)
        return found

    def _copy(self, path, name, rename):
        found = gdstk.read_gds(path)
        top = [cell for cell in found.top_level() if cell.name == name or len(found.top_level()) == 1]
        if len(top) != 1:
            raise SystemExit(f"draw: {path} holds {len(found.top_level())} top cells")
        for part in top[0].dependencies(True):
            part.name = rename(part.name)
            self.library.add(part)
        top[0].name = name
        self.library.add(top[0])
        return top[0]


class Mos:
    """A placed MOS PCell: its strips, gates and active, in the sheet's um."""

    def __init__(self, x, y, finger_width, length, fingers):
        self.x, self.y = x, y
        self.height = finger_width
        self.length = length
        self.fingers = fingers
        self.pitch = length + PITCH_OVER_LENGTH
        self.width = fingers * self.pitch + 0.3

    @property
    def right(self):
        return self.x + self.width

    @property
    def top(self):
        return self.y + self.height

    def strip(self, index):
        return self.x + STRIP_OFFSET + index * self.pitch

    def gate(self, index):
        left = self.x + GATE_OFFSET + index * self.pitch
        return left, left + self.length

    @property
    def strips(self):
        return [self.strip(index) for index in range(self.fingers + 1)]


class Sheet:
    """One drawn cell, in um."""

    def __init__(self, library, name):
        self.cell = gdstk.Cell(name)
        library.add(self.cell)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """An array of cuts centred in the box. The box must hold at least one."""
        pitch = size + space
        columns = int((x1 - x0 + space + 1e-6) // pitch)
        rows = int((y1 - y0 + space + 1e-6) // pitch)
        if columns < 1 or rows < 1:
            raise SystemExit(f"draw: no {layer} cut fits in ({x0:g}, {y0:g}; {x1:g}, {y1:g})")
        left = snap((x0 + x1 - columns * pitch + space) / 2)
        bottom = snap((y0 + y1 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def via(self, bottom, top, x0, y0, x1, y1):
        """A via stack from one metal to another over the box, with a pad on every metal between."""
        first, last = METALS.index(bottom), METALS.index(top)
        for index in range(first, last + 1):
            self.box(METALS[index], x0, y0, x1, y1)
        for metal in METALS[first:last]:
            cut, size, space, below, above = CUTS[metal]
            margin = max(below, above)
            self.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)

    def label(self, net, layer, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))

    def place(self, cell, x, y, mirrored=False, turned=False, quarter=0):
        """Place a cell, mirrored left to right, turned by 180 degrees, or turned by quarters anticlockwise, about its own origin."""
        rotation = (math.pi if mirrored != turned else 0) + quarter * math.pi / 2
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirrored))

    def ring(self, x0, y0, x1, y1, width, implant=None):
        """A tie ring of active, contacts and Metal1 whose outer edge is the box."""
        sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
        for number, (a, b, c, d) in enumerate(sides):
            self.box(ACTIV, a, b, c, d)
            self.box(METAL1, a, b, c, d)
            if number < 2:
                self.cuts(CONT, a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.16, 0.2)
            else:
                self.cuts(CONT, a + 0.12, b + 0.3, c - 0.12, d - 0.3, 0.16, 0.2)
        if implant:
            outer = gdstk.rectangle((snap(x0 - 0.1), snap(y0 - 0.1)), (snap(x1 + 0.1), snap(y1 + 0.1)))
            inner = gdstk.rectangle((snap(x0 + width + 0.1), snap(y0 + width + 0.1)), (snap(x1 - width - 0.1), snap(y1 - width - 0.1)))
            self.cell.add(*gdstk.boolean(outer, inner, "not", layer=implant[0], datatype=implant[1]))

    def tie(self, x0, y0, x1, y1, implant=PSD):
        """A straight tie of active, contacts and Metal1 over the box, p+ by default."""
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(METAL1, x0, y0, x1, y1)
        self.cuts(CONT, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, 0.16, 0.2)
        if implant:
            self.box(implant, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)

    def mos(self, kit, kind, finger_width, length, fingers, x, y):
        """A MOS PCell with its active's lower left corner at (x, y)."""
        device = kit.device(kind, w=f"{snap(finger_width * fingers):g}u", l=f"{length:g}u", ng=fingers)
        self.place(device, x, y)
        return Mos(x, y, finger_width, length, fingers)

    def gate_bar(self, mos, side="top", gates=None):
        """Join the gates on one side with a contacted poly bar and a Metal1 bar, and return the Metal1 bar's box."""
        gates = range(mos.fingers) if gates is None else gates
        if side == "top":
            low, high = mos.top + 0.25, mos.top + 0.55
            stub = (mos.top, low)
        else:
            low, high = mos.y - 0.55, mos.y - 0.25
            stub = (high, mos.y)
        spans = [mos.gate(index) for index in gates]
        pad_left = min(spans[0][0], sum(spans[0]) / 2 - 0.15)
        pad_right = max(spans[-1][1], sum(spans[-1]) / 2 + 0.15)
        for start, end in spans:
            self.box(GATPOLY, start, stub[0], end, stub[1])
            centre = (start + end) / 2
            self.box(CONT, centre - 0.08, low + 0.07, centre + 0.08, high - 0.07)
        self.box(GATPOLY, pad_left - 0.02, low, pad_right + 0.02, high)
        box = (pad_left - 0.04, low, pad_right + 0.04, high)
        self.box(METAL1, *box)
        return box

    def strip_via(self, mos, index, y0, y1):
        """Widen one strip and land it on Metal2 between y0 and y1."""
        centre = mos.strip(index)
        self.box(METAL1, centre - 0.13, max(y0 - 0.05, mos.y), centre + 0.13, min(y1 + 0.05, mos.top))
        self.cuts(VIA1, centre - 0.095, max(y0, mos.y + 0.05), centre + 0.095, min(y1, mos.top - 0.05), 0.19, 0.22)


# Interdigitated rows of minimum-length fingers

ROW_LENGTH = 0.13
ROW_PITCH = ROW_LENGTH + PITCH_OVER_LENGTH


def row_width(fingers):
    return ROW_PITCH * fingers + 0.3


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
    strip_centres = [x0 + 0.15 + ROW_PITCH * index for index in range(fingers + 1)]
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
        centre = x0 + GATE_OFFSET + ROW_LENGTH / 2 + ROW_PITCH * index
        if index in (0, fingers - 1):
            side = above
        else:
            side = above if units[(index - 1) // 2] == "A" else below
        stripe_end = y0 + height + 0.18 if side is above else y0 - 0.18
        sheet.box(GATPOLY, centre - ROW_LENGTH / 2, stripe_end, centre + ROW_LENGTH / 2, side[1] if side is above else side[0])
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
            if centre is not None and centre - group[-1] < ROW_PITCH * 1.5:
                group.append(centre)
                continue
            sheet.box(GATPOLY, group[0] - 0.15, side[0], group[-1] + 0.15, side[1])
            if centre is not None:
                group = [centre]
    return {net: side for net, (side, _) in sides.items()}
