#!/usr/bin/env python3
"""Magic extraction with the kit's varactors put back and the tank nets' resistance."""

import argparse
import collections
import os
import re
import subprocess
import sys

import klayout.db as kdb
import klayout.pex as pex
import numpy

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MAGICRC = os.path.join(PDK, "libs.tech", "magic", "ihp-sg13g2.magicrc")
VARACTOR_MODEL = "sg13_hv_svaricap"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}

# GDS layers of the SG13G2 layer table, from the substrate ties up
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL1_PIN = (8, 0), (8, 2)
STACK = [METAL1, (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (133, 0), (134, 0)]
LABELLED = {8: METAL1, 10: (10, 0), 30: (30, 0), 50: (50, 0), 67: (67, 0), 126: (126, 0), 134: (134, 0)}

MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read {gds}
load {top}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {top}.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


def fail(message):
    print(f"extract: {message}", file=sys.stderr)
    sys.exit(1)


def schematic_ports(path, cell):
    text = open(path).read().replace("\n+", " ")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not match:
        fail(f"{path} has no .subckt {cell}")
    return [word for word in match[1].split() if "=" not in word]


# The PCell's cell as layout/draw.py names it after its sizes
VARACTOR_CELL = re.compile(r"SVaricap_Nx(\d+)_l(\d+(?:p\d+)?)_w(\d+(?:p\d+)?)")


def varactor_cells(layout):
    return {cell.cell_index() for cell in layout.each_cell() if VARACTOR_CELL.fullmatch(cell.name)}


def flatten(layout, cell, path, labels, name=None):
    """Write the cell flattened, with the given labels only (text, layer, x, y in dbu)."""
    flat = kdb.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(name or cell.name)
    top.copy_tree(cell)
    for part in flat.each_cell():
        for index in flat.layer_indexes():
            part.shapes(index).clear(kdb.Shapes.STexts)
    top.flatten(True)
    for text, layer, x, y in labels:
        top.shapes(flat.layer(*layer)).insert(kdb.Text(text, x, y))
    flat.write(path)


def run_magic(gds, top, folder):
    script = os.path.join(folder, f"{top}.tcl")
    with open(script, "w") as stream:
        stream.write(MAGIC_SCRIPT.format(gds=gds, top=top))
    log = os.path.join(folder, f"{top}.log")
    with open(log, "w") as stream:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, check=False)
    text = open(log).read()
    spice = os.path.join(folder, f"{top}.spice")
    if "SCRIPT FINISHED" not in text or not os.path.isfile(spice):
        fail(f"Magic stopped early; see {log}")
    return spice


def read_magic(spice):
    """Magic's devices as (name, nodes, model, values) and its capacitors as (node, node, farads)."""
    devices, capacitors = [], []
    for line in open(spice).read().replace("\n+", " ").split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "Cc" and len(words) >= 4 and "=" not in words[3]:
            match = re.fullmatch(r"([-+\d.eE]+)([fpnuma]?)", words[3])
            if not match:
                fail(f"cannot read the value in '{line.strip()}'")
            capacitors.append((words[1], words[2], float(match[1]) * SCALE[match[2]]))
        elif words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            values = [word for word in words[1:] if "=" in word]
            devices.append((words[0], nodes[:-1], nodes[-1], values))
        else:
            fail(f"Magic wrote a line that is not read: '{line.strip()}'")
    return devices, capacitors


class Tracer:
    """Nets of the metal stack and the substrate ties, named after the top cell's labels."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.tracer = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        make = lambda layer: self.tracer.make_layer(layout.layer(*layer), f"l{layer[0]}_{layer[1]}")
        stack = [make(layer) for layer in STACK]
        stack[0] = stack[0] + make(METAL1_PIN)
        active, implant, well, contact = (make(layer) for layer in (ACTIV, PSD, NWELL, CONT))
        self.ties = (active & implant) - well
        self.tracer.register(self.ties, "ties")
        self.tracer.register(stack[0], "metal1")
        self.layer_of = dict(zip(STACK, stack))
        self.metals = {STACK[0]: stack[0]}
        for number, layer in enumerate(stack):
            self.tracer.connect(layer)
            if number % 2 == 0:
                self.metals[STACK[number]] = layer
        for below, cut, above in [(self.ties, contact, stack[0])] + [(stack[n], stack[n + 1], stack[n + 2]) for n in range(0, len(stack) - 2, 2)]:
            self.tracer.connect(below, cut)
            self.tracer.connect(cut, above)
        self.tracer.extract_netlist()

        self.names = {}
        for text, layer, x, y in labels_of(layout, cell):
            net = self.tracer.probe_net(self.metals[layer], kdb.Point(x, y))
            if net is None:
                fail(f"the label {text} at ({x / 1000:g}, {y / 1000:g}) is on no metal")
            if self.names.setdefault(self.key(net), text) != text:
                fail(f"the labels {self.names[self.key(net)]} and {text} are on one net")

    @staticmethod
    def key(net):
        """A net's circuit and cluster, since a net inside a leaf has a cluster number of its own circuit."""
        return net.circuit().name, net.cluster_id

    def label_at(self, layer, point):
        """The label of the net on the metal at the point, or None for a net with no label."""
        net = self.tracer.probe_net(self.metals[layer], point)
        return None if net is None else self.names.get(self.key(net))

    def name_at(self, region, point, what):
        net = self.tracer.probe_net(region, point)
        if net is None or self.key(net) not in self.names:
            fail(f"{what} at ({point.x / 1000:g}, {point.y / 1000:g}) reaches no labelled net")
        return self.names[self.key(net)]

    def substrate(self):
        """The labelled net of the substrate ties.

        KLayout's probe on the derived tie layer finds nothing once the layout holds
        kit cells turned by a quarter, so the tie is read through the Metal1 over it.
        """
        for tie in self.ties.each():
            point = tie.bbox().center()
            for region in (self.ties, self.metals[METAL1]):
                net = self.tracer.probe_net(region, point)
                if net is not None and self.key(net) in self.names:
                    return self.names[self.key(net)]
        fail("no substrate tie reaches a labelled net")


def labels_of(layout, cell):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25 and info.layer in LABELLED:
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                found.append((shape.text.string, LABELLED[info.layer], shape.text.x, shape.text.y))
    return found


def pins_of(layout, child):
    """The kit cell's G1, W and G2 pins: G1 along the bottom, G2 along the top and W at the side."""
    pins = [shape.bbox() for shape in child.shapes(layout.layer(*METAL1_PIN)).each()]
    if len(pins) != 3:
        fail(f"{child.name} has {len(pins)} Metal1 pins, not 3")
    return sorted(pins, key=lambda box: box.center().y)


def varactors(layout, cell, tracer):
    """Each varactor with its G1, W, G2 and substrate nets, sizes and kit cell, in order of place."""
    substrate = tracer.substrate()
    found = []
    kinds = varactor_cells(layout)
    for instance in cell.begin_instances_rec():
        child = layout.cell(instance.inst_cell().cell_index())
        if child.cell_index() not in kinds:
            continue
        where = instance.trans() * instance.inst_trans()
        nets = [tracer.name_at(tracer.metals[METAL1], where * pin.center(), f"pin {role} of {child.name}")
                for role, pin in zip(("G1", "W", "G2"), pins_of(layout, child))]
        box = where * child.bbox()
        found.append(((round(box.center().x / 1000), round(box.center().y / 1000)), nets + [substrate], child, box))
    if not found:
        fail(f"{cell.name} places no SVaricap")
    return [(nets, child, box) for _, nets, child, box in sorted(found, key=lambda item: (-item[0][1], item[0][0]))]


def kit_parameters(child):
    """w, l and Nx of a kit SVaricap, as its cell's name tells them."""
    count, length, width = VARACTOR_CELL.fullmatch(child.name).groups()
    length, width = length.replace("p", "."), width.replace("p", ".")
    return f"w={width}u l={length}u Nx={count}"


def own_coupling(layout, child, folder):
    """Magic's capacitance between the pins of one kit varactor cell alone: {(G1, W): farads, ...}."""
    roles = ("g1", "w", "g2")
    labels = [(role, METAL1, pin.center().x, pin.center().y) for role, pin in zip(roles, pins_of(layout, child))]
    path = os.path.join(folder, "varactor_alone.gds")
    flatten(layout, child, path, labels, "varactor_alone")
    _, capacitors = read_magic(run_magic(path, "varactor_alone", folder))
    coupling = collections.Counter()
    for a, b, farads in capacitors:
        if a in roles and b in roles and a != b:
            coupling[tuple(sorted((a, b)))] += farads
    return coupling


def parse_value(word):
    match = re.fullmatch(r"([-+\d.eE]+)([fpnuma]?)", word)
    if not match:
        fail(f"cannot read the value {word}")
    return float(match[1]) * SCALE[match[2]]


def merge_fingers(devices):
    """Drop MOS whose four terminals share one net, and merge MOS fingers in parallel into one device.

    Magic writes each finger as a device of its own. The kit's MOS wrapper expects an
    extractor to give one device with ng fingers and the diffusion totals, as merged
    here. PSP treats shared fingers differently from separate devices, so the merged
    pair reads about 20% less device capacitance than Magic's split one.
    """
    merged, order, dead = {}, [], 0
    for name, nodes, model, values in devices:
        if not re.fullmatch(r"sg13_[lh]v_[np]mos", model):
            order.append((name, nodes, model, values))
            continue
        if len(set(nodes)) == 1:
            dead += 1
            continue
        drain, gate, source, bulk = nodes
        sizes = dict(value.split("=", 1) for value in values)
        key = (model, tuple(sorted((drain, source))), gate, bulk, sizes["l"])
        if key not in merged:
            merged[key] = {"name": name, "nodes": [key[1][0], gate, key[1][1], bulk], "w": 0.0, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        entry = merged[key]
        flipped = drain != key[1][0]
        entry["w"] += parse_value(sizes["w"].removesuffix("u") + "u")
        entry["ng"] += int(sizes.get("ng", "1"))
        for side, other in (("d", "s"), ("s", "d")):
            into = other if flipped else side
            entry[f"a{into}"] += parse_value(sizes.get(f"a{side}", "0"))
            entry[f"p{into}"] += parse_value(sizes.get(f"p{side}", "0"))
    result = []
    for item in order:
        if isinstance(item, tuple) and len(item) == 4 and isinstance(item[1], list):
            result.append(item)
            continue
        entry, model, length = merged[item], item[0], item[4]
        values = [f"w={entry['w'] * 1e6:.6g}u", f"l={length}", f"ng={entry['ng']}",
                  f"ad={entry['ad']:.6g}", f"as={entry['as']:.6g}", f"pd={entry['pd']:.6g}", f"ps={entry['ps']:.6g}"]
        result.append((entry["name"], entry["nodes"], model, values))
    return result, dead


# Sheet resistance (ohm a square) at the kit's lowest, target and highest figures, and its temperature coefficient
# From the kit's SG13G2 Process Specification Rev. 1.2, section 2.13
# "Resistances, Line Width Deltas, Temperature Coefficients": RSMET1 to RSMET5, RSTM1, RSTM2 and TC1RSMET1 to TC1RSTM2.
GATPOLY, MIM, VMIM = (5, 0), (36, 0), (129, 0)
TOPMETAL1, METAL5 = (126, 0), (67, 0)
SHEETS = {
    (8, 0): (0.085, 0.110, 0.135, 3400e-6),
    (10, 0): (0.073, 0.088, 0.103, 3500e-6),
    (30, 0): (0.073, 0.088, 0.103, 3500e-6),
    (50, 0): (0.073, 0.088, 0.103, 3500e-6),
    (67, 0): (0.073, 0.088, 0.103, 3500e-6),
    (126, 0): (0.015, 0.018, 0.021, 3700e-6),
    (134, 0): (0.0075, 0.011, 0.0145, 3800e-6),
}

# Cut resistance (ohm a cut) at the same three figures, with the cut's side (um) and the metals it joins
# From section 2.14 "Contact & Via Resistances" of the same specification: RVIA1 to RVIA4, RTV1 and RTV2.
# The specification gives the vias no temperature coefficient, so they take the one of Metal2 to Metal5.
VIAS = {
    (19, 0): ((8, 0), (10, 0), 0.19, (5.0, 9.0, 20.0)),
    (29, 0): ((10, 0), (30, 0), 0.19, (5.0, 9.0, 20.0)),
    (49, 0): ((30, 0), (50, 0), 0.19, (5.0, 9.0, 20.0)),
    (66, 0): ((50, 0), (67, 0), 0.19, (5.0, 9.0, 20.0)),
    (125, 0): ((67, 0), (126, 0), 0.42, (1.0, 2.2, 4.0)),
    (133, 0): ((126, 0), (134, 0), 0.9, (0.5, 1.1, 2.2)),
}
VIA_TC = 3500e-6

# Rise from the netlist's 27 C to 85 C, for the temperature coefficient (K)
HOT = 58.0

# Figures that a netlist carries. signoff reads plain values only, so one set is written, the target by
# default, and the temperature enters through TC1.
FIGURES = ("low", "typical", "high")

# Tiles that gather cuts into one via, and device contacts into one tap, and the step of the taps on a
# MIM cap's bottom plate (um)
VIA_TILE = 2.0
TAP_TILE = 1.0
PLATE_STEP = 2.0
MOS_CELL = re.compile(r"([np])mos_l[\dp]+_ng\d+_w[\dp]+")
CAP_CELL = re.compile(r"cmim_l([\dp]+)_w([\dp]+)")


def tiles(points, size):
    """Weighted points gathered by square tiles: (x, y, weight, members) at each tile's centroid, in dbu."""
    groups = collections.defaultdict(list)
    step = round(size * 1000)
    for x, y, weight in points:
        groups[(x // step, y // step)].append((x, y, weight))
    found = []
    for members in groups.values():
        total = sum(weight for *_, weight in members)
        found.append((round(sum(x * weight for x, _, weight in members) / total),
                      round(sum(y * weight for _, y, weight in members) / total), total, members))
    return found


def covered(region, points):
    """Which of the points lie on the region."""
    marks = kdb.Region([kdb.Box(x - 1, y - 1, x + 1, y + 1) for x, y in points])
    inside = {(shape.bbox().center().x, shape.bbox().center().y) for shape in marks.inside(region).each()}
    return [(x, y) in inside for x, y in points]


def gathered(region, points, size):
    """Points gathered by tile where the tile's centroid lies on the region, and one by one elsewhere."""
    groups = tiles(points, size)
    on = covered(region, [(x, y) for x, y, *_ in groups])
    found = []
    for (x, y, weight, members), good in zip(groups, on):
        found += [(x, y, weight)] if good else members
    return found


class Routing:
    """The resistor network of one net, from its pin to the terminals of the devices on it.

    KLayout's square-counting extractor reads every metal of the net. Cuts are gathered into one via a
    tile, and device contacts into one tap a tile. A terminal drives its taps in proportion to their
    contacts, which holds for the equal fingers of a MOS and the even gate of a varactor. The network is
    reduced to the pin and one node a terminal, for the kit's lowest, target and highest figures and
    once hot for the temperature coefficient.
    """

    def __init__(self, layout, cell, tracer, net, found):
        self.layout, self.cell, self.net = layout, cell, net
        label = [item for item in labels_of(layout, cell) if item[0] == net]
        if len(label) != 1:
            fail(f"the net {net} needs exactly one label for its pin, not {len(label)}")
        _, pin_layer, pin_x, pin_y = label[0]
        handle = tracer.tracer.probe_net(tracer.metals[pin_layer], kdb.Point(pin_x, pin_y))
        self.shapes = {}
        for layer in list(SHEETS) + list(VIAS):
            region = tracer.tracer.shapes_of_net(handle, tracer.layer_of[layer], True)
            region.merge()
            self.shapes[layer] = region

        # Pin: the label, where the coil's lead lands
        if not self.shapes[pin_layer].interacting(kdb.Region(kdb.Box(pin_x - 1, pin_y - 1, pin_x + 1, pin_y + 1))).count():
            fail(f"the label of {net} lies on none of its metal")
        self.pin = (pin_layer, kdb.Point(pin_x, pin_y))

        # Terminals: contacts on the net's Metal1 and the plates of MIM caps, each as weighted taps
        self.terminals = collections.defaultdict(list)
        self.contacts(found)
        self.capacitors(tracer)
        if not self.terminals:
            fail(f"no device terminal lies on {net}")

    def flat(self, layer):
        return kdb.Region(self.cell.begin_shapes_rec(self.layout.layer(*layer)))

    def contacts(self, found):
        """Contacts on the net's Metal1, by the terminal that they feed: a varactor's gate, a MOS gate, or a MOS source or drain."""
        contacts = self.flat(CONT).inside(self.shapes[METAL1])
        gates = {shape.bbox().center() for shape in contacts.interacting(self.flat(GATPOLY)).each()}
        mos = []
        for instance in self.cell.begin_instances_rec():
            child = self.layout.cell(instance.inst_cell().cell_index())
            match = MOS_CELL.fullmatch(child.name)
            if match:
                mos.append((f"{match[1]}mos", instance.trans() * instance.inst_trans() * child.bbox()))
        points = collections.defaultdict(list)
        for shape in contacts.each():
            centre = shape.bbox().center()
            key = next((("varactor", number) for number, (*_, box) in enumerate(found) if box.contains(centre)), None)
            if key is None and centre in gates:
                key = ("gate",)
            if key is None:
                kinds = {kind for kind, box in mos if box.contains(centre)}
                if len(kinds) != 1:
                    fail(f"the contact at ({centre.x / 1000:g}, {centre.y / 1000:g}) on {self.net} lies in no single MOS, varactor or gate")
                key = ("sd", kinds.pop())
            points[key].append((centre.x, centre.y, 1))
        for key, members in points.items():
            self.terminals[key] += [(METAL1, *tap) for tap in gathered(self.shapes[METAL1], members, TAP_TILE)]

    def capacitors(self, tracer):
        """Taps on the plates of the MIM caps on the net: the top plate's cuts, and a grid on the bottom plate under the MIM."""
        step = round(PLATE_STEP * 1000)
        for instance in self.cell.begin_instances_rec():
            child = self.layout.cell(instance.inst_cell().cell_index())
            match = CAP_CELL.fullmatch(child.name)
            if not match:
                continue
            where = instance.trans() * instance.inst_trans()
            dielectric = kdb.Region(child.begin_shapes_rec(self.layout.layer(*MIM))).transformed(where).bbox()
            nets = [tracer.label_at(layer, dielectric.center()) for layer in (TOPMETAL1, METAL5)]
            key = ("cmim", match[1].replace("p", "."), match[2].replace("p", "."), *nets)
            if nets[0] == self.net:
                cuts = kdb.Region(child.begin_shapes_rec(self.layout.layer(*VMIM))).transformed(where)
                points = [(shape.bbox().center().x, shape.bbox().center().y, 1) for shape in cuts.each()]
                self.terminals[key + ("top",)] += [(TOPMETAL1, *tap) for tap in gathered(self.shapes[TOPMETAL1], points, PLATE_STEP)]
            if nets[1] == self.net:
                points = [(x, y, 1) for x in range(dielectric.left + step // 2, dielectric.right, step)
                          for y in range(dielectric.bottom + step // 2, dielectric.top, step)]
                self.terminals[key + ("bottom",)] += [(METAL5, *tap) for tap in points]

    def vias(self):
        """Each via layer's cuts gathered by tile, as one square of the tile's total cut area."""
        found = {}
        for layer, (below, above, side, _) in VIAS.items():
            cuts = []
            for shape in self.shapes[layer].each():
                count = round(shape.area() / 1e6 / (side * side))
                if count < 1:
                    fail(f"a cut of {self.net} on layer {layer[0]} at {shape.bbox().center()} is smaller than the kit's")
                cuts.append((shape.bbox().center().x, shape.bbox().center().y, count))
            both = self.shapes[below] & self.shapes[above]
            squares = []
            for x, y, count in gathered(both, cuts, VIA_TILE):
                half = round(side * 1000 * count ** 0.5 / 2)
                squares.append(kdb.Box(x - half, y - half, x + half, y + half))
            found[layer] = squares
        return found

    def extract(self):
        """The raw network: node count, the pin's node, the terminals' weighted nodes and the branches with their layer."""
        ids = {layer: number for number, layer in enumerate(list(SHEETS) + list(VIAS))}
        tech = pex.RExtractorTech()

        # Keep the extractor from joining resistors in series, which would mix metals and vias whose figures scale apart
        tech.skip_simplify = True
        for layer in SHEETS:
            conductor = pex.RExtractorTechConductor()
            conductor.layer, conductor.resistance = ids[layer], 1.0
            conductor.algorithm = pex.Algorithm.SquareCounting
            tech.add_conductor(conductor)
        geometry = {ids[layer]: self.shapes[layer] for layer in SHEETS}
        for layer, squares in self.vias().items():
            below, above, side, _ = VIAS[layer]
            via = pex.RExtractorTechVia()
            via.cut_layer, via.bottom_conductor, via.top_conductor = ids[layer], ids[below], ids[above]
            via.resistance = side * side
            tech.add_via(via)
            geometry[ids[layer]] = kdb.Region(squares)

        # Ports: the pin, then every tap, as vertices on their metals
        pin_layer, pin_point = self.pin
        vertex = collections.defaultdict(list)
        vertex[ids[pin_layer]].append(pin_point)
        taps = []
        for key, members in self.terminals.items():
            for layer, x, y, weight in members:
                taps.append((key, ids[layer], len(vertex[ids[layer]]), weight))
                vertex[ids[layer]].append(kdb.Point(x, y))
        network = pex.RNetExtractor(self.layout.dbu).extract(tech, geometry, dict(vertex), {})

        # Join the nodes that the extractor shorts, then number the rest
        nodes = list(network.each_node())
        index = {node.object_id(): number for number, node in enumerate(nodes)}
        parent = list(range(len(nodes)))

        def root(number):
            while parent[number] != number:
                parent[number] = parent[parent[number]]
                number = parent[number]
            return number

        elements = list(network.each_element())
        for element in elements:
            if element.resistance() == 0:
                parent[root(index[element.a().object_id()])] = root(index[element.b().object_id()])
        # The top plate of a MIM cap is one conductor over the dielectric, so its taps are joined
        tapped = collections.defaultdict(list)
        position = {(item.layer(), item.port_index()): index[item.object_id()] for item in nodes if item.type() == pex.RNodeType.VertexPort}
        for key, layer, port, _ in taps:
            if key[0] == "cmim" and key[-1] == "top" and (layer, port) in position:
                tapped[key].append(position[(layer, port)])
        for members in tapped.values():
            for member in members[1:]:
                parent[root(member)] = root(members[0])
        roots = sorted({root(number) for number in range(len(nodes))})
        number_of = {node_root: number for number, node_root in enumerate(roots)}
        node = [number_of[root(number)] for number in range(len(nodes))]
        layers = {number: layer for layer, number in ids.items()}

        at = {(item.layer(), item.port_index()): node[index[item.object_id()]] for item in nodes if item.type() == pex.RNodeType.VertexPort}
        if (ids[pin_layer], 0) not in at:
            fail(f"the pin of {self.net} reaches no metal")
        pins = {at[(ids[pin_layer], 0)]}
        weights = collections.defaultdict(collections.Counter)
        for key, layer, port, weight in taps:
            if (layer, port) not in at:
                fail(f"a tap of {key} on {self.net} reaches no metal")
            weights[key][at[(layer, port)]] += weight
        via_of = {frozenset((below, above)): layer for layer, (below, above, *_) in VIAS.items()}
        branches = []
        for element in elements:
            a, b = (node[index[end.object_id()]] for end in (element.a(), element.b()))
            if element.resistance() == 0 or a == b:
                continue
            ends = {layers[end.layer()] for end in (element.a(), element.b())}
            kind = ends.pop() if len(ends) == 1 else via_of[frozenset(ends)]
            branches.append((a, b, 1.0 / element.resistance(), kind))
        if len(pins) != 1:
            fail(f"the pin of {self.net} forms {len(pins)} nodes")
        return len(roots), pins.pop(), dict(weights), branches

    def reduce(self):
        """Resistors between the pin (None) and the terminals: (end, end, lowest, target, highest ohm, TC1)."""
        count, pin, weights, branches = self.extract()
        keys = sorted(weights, key=str)
        ends = numpy.array([(a, b) for a, b, *_ in branches])
        squares = numpy.array([value for _, _, value, _ in branches])
        kinds = [kind for *_, kind in branches]
        keep = [number for number in range(count) if number != pin]
        position = {number: place for place, number in enumerate(keep)}
        feeds = numpy.zeros((len(keep), len(keys)))
        for column, key in enumerate(keys):
            total = sum(weights[key].values())
            for number, weight in weights[key].items():
                if number == pin:
                    fail(f"a tap of {key} on {self.net} lies on the pin")
                feeds[position[number], column] += weight / total

        admittances = {}
        for corner, scale in (("low", 0), ("typical", 1), ("high", 2), ("hot", 1)):
            warm = corner == "hot"
            ohms = {layer: values[scale] * (1 + coefficient * HOT if warm else 1) for layer, (*values, coefficient) in SHEETS.items()}
            ohms |= {layer: values[scale] * (1 + VIA_TC * HOT if warm else 1) for layer, (*_, values) in VIAS.items()}
            conductance = squares / numpy.array([ohms[kind] for kind in kinds])

            # Nodal matrix with the pin grounded, each terminal driving its taps in proportion
            matrix = numpy.zeros((count, count))
            numpy.add.at(matrix, (ends[:, 0], ends[:, 0]), conductance)
            numpy.add.at(matrix, (ends[:, 1], ends[:, 1]), conductance)
            numpy.add.at(matrix, (ends[:, 0], ends[:, 1]), -conductance)
            numpy.add.at(matrix, (ends[:, 1], ends[:, 0]), -conductance)
            try:
                response = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], feeds)
            except numpy.linalg.LinAlgError:
                fail(f"part of {self.net} reaches no pin")
            admittances[corner] = numpy.linalg.inv(feeds.T @ response)

        # Branches of the reduced network, the pin as None
        # Averaged taps can leave a small negative branch. It is dropped, and a resistor in series with the
        # terminal gives back the resistance that the terminal saw to the pin.
        pairs = [(first, second) for first in range(len(keys)) for second in [None] + list(range(first + 1, len(keys)))]
        branch = {}
        for first, second in pairs:
            branch[(first, second)] = {corner: admittance[first].sum() if second is None else -admittance[first, second]
                                       for corner, admittance in admittances.items()}
        dropped = {pair for pair, values in branch.items() if min(values.values()) <= 0 or all(abs(value) < 1e-6 for value in values.values())}
        series = {}
        for corner, admittance in admittances.items():
            passive = admittance.copy()
            for first, second in dropped:
                value = branch[(first, second)][corner]
                if second is None:
                    passive[first, first] -= value
                else:
                    passive[first, first] -= value
                    passive[second, second] -= value
                    passive[first, second] += value
                    passive[second, first] += value
            full = numpy.diag(numpy.linalg.inv(admittance))
            lost = full - numpy.diag(numpy.linalg.inv(passive))
            series[corner] = numpy.where(lost > 1e-3 * full, lost, 0.0) if corner == "typical" else numpy.maximum(lost, 1e-6)
        resistors = []
        for (first, second), values in branch.items():
            if (first, second) in dropped:
                continue
            ohm = {corner: 1.0 / value for corner, value in values.items()}
            resistors.append((None if second is None else ("network", keys[second]), ("network", keys[first]),
                              ohm["low"], ohm["typical"], ohm["high"], (ohm["hot"] / ohm["typical"] - 1) / HOT))
        for number, key in enumerate(keys):
            ohm = {corner: float(values[number]) for corner, values in series.items()}
            if ohm["typical"] > 0:
                resistors.append((("network", key), key, ohm["low"], ohm["typical"], ohm["high"], (ohm["hot"] / ohm["typical"] - 1) / HOT))
        self.series = {key for _, key, *_ in resistors if not (isinstance(key, tuple) and key[0] == "network")}
        self.keys = keys
        self.impedance = {corner: numpy.linalg.inv(admittance) for corner, admittance in admittances.items()}
        self.dropped = len(dropped)
        return resistors


def terminal_node(net, key):
    """The netlist node of a terminal on a routed net."""
    if key[0] == "varactor":
        return f"{net}_var{key[1] + 1}"
    if key[0] == "cmim":
        return f"{net}_cap_{key[1]}x{key[2]}_{key[5]}".replace(".", "p")
    return f"{net}_{key[-1]}"


def network_node(net, key, series):
    """The netlist node of one end of a routing resistor: a terminal, or the network's side of a terminal's series resistor."""
    if key[0] != "network":
        return terminal_node(net, key)
    return terminal_node(net, key[1]) + ("_net" if key[1] in series else "")


def device_terminal(model, nodes, values, index, ports):
    """The layout terminal key of one Magic device terminal, as Routing names it."""
    if re.fullmatch(r"sg13_[lh]v_[np]mos", model):
        if index == 1:
            return ("gate",)
        if index in (0, 2):
            return ("sd", model[-4:])
    if model == "cap_cmim":
        sizes = dict(value.split("=", 1) for value in values)
        labels = [node if node in ports else None for node in nodes]
        return ("cmim", sizes["l"].removesuffix("u"), sizes["w"].removesuffix("u"), *labels, ("top", "bottom")[index])
    fail(f"a {model} terminal lies on a routed net, and no layout terminal is known for it")


def plain(node):
    word = re.sub(r"\W", "_", node)
    return word if re.fullmatch(r"[A-Za-z]\w*", word) and node == word else "n_" + word.strip("_")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--schematic", required=True, help="SPICE file with the cell's .subckt, for its ports")
    parser.add_argument("--work", default="build/layout/extract", help="folder for Magic's files")
    parser.add_argument("--prefix", default="", help="prefix of the varactors' names, as a flattened schematic gives them")
    parser.add_argument("--no-varactors", action="store_true", help="the cell holds no varactor, so only merge Magic's fingers")
    parser.add_argument("--routing", nargs="+", default=[], metavar="NET", help="nets whose resistance from their pin to the devices is added")
    parser.add_argument("--figures", choices=FIGURES, default="typical", help="the kit's sheet and via figures for the routing (default: typical)")
    args = parser.parse_args()

    layout = kdb.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        fail(f"cannot read {args.gds}: {str(error).splitlines()[0]}")
    if not layout.has_cell(args.cell):
        fail(f"{args.gds} has no cell {args.cell}")
    cell = layout.cell(args.cell)
    ports = schematic_ports(args.schematic, args.cell)
    folder = os.path.abspath(os.path.join(args.work, args.cell))
    os.makedirs(folder, exist_ok=True)

    # Trace the varactors to the labelled nets
    tracer = Tracer(layout, cell)
    found = [] if args.no_varactors else varactors(layout, cell, tracer)
    print(f"extract: {len(found)} varactors traced in {args.gds}")

    # Extract the whole cell with Magic
    flat = os.path.join(folder, f"{args.cell}.gds")
    flatten(layout, cell, flat, labels_of(layout, cell))
    devices, capacitors = read_magic(run_magic(flat, args.cell, folder))
    print(f"extract: Magic found {len(devices)} devices and {len(capacitors)} capacitors, {sum(c for *_, c in capacitors) * 1e15:.4g} fF")

    # Drop what Magic reads in the varactors' wells, which it takes for PMOS
    wells = {nets[1] for nets, *_ in found}
    kept = [device for device in devices if not (device[2].startswith("sg13_") and device[1][3:4] and device[1][3] in wells)]
    dropped = [device for device in devices if device not in kept]
    strangers = [device for device in dropped if not set(device[1]) <= {net for nets, *_ in found for net in nets}]
    if strangers:
        fail(f"{strangers[0][0]} lies in a varactor well but reaches other nets: {' '.join(strangers[0][1])}")
    print(f"extract: dropped {len(dropped)} devices that Magic found in the varactor wells")
    count = len(kept)
    kept, dead = merge_fingers(kept)
    print(f"extract: dropped {dead} dummies with every terminal on one net, merged {count - dead} devices into {len(kept)}")

    # Take out the coupling inside each kit cell, which the kit's model already holds
    pairs = collections.Counter()
    for a, b, farads in capacitors:
        if a != b:
            pairs[tuple(sorted((a, b)))] += farads
    magic_total = sum(pairs.values())
    removed = 0.0
    for child in {child.cell_index(): child for _, child, _ in found}.values():
        coupling = own_coupling(layout, child, folder)[("g1", "g2")]
        print(f"extract: {child.name} alone holds {coupling * 1e15:.4g} fF from G1 to G2")
        for nets, other, _ in found:
            if other.cell_index() == child.cell_index():
                key = tuple(sorted((nets[0], nets[2])))
                take = min(coupling, pairs[key])
                pairs[key] -= take
                removed += take
    print(f"extract: {removed * 1e15:.4g} fF of G1 to G2 coupling inside the kit cells taken out, {(magic_total - removed) * 1e15:.4g} fF kept")

    # Extract the routing of the tank nets, and move each device terminal on them to its own node
    routed = {}
    for net in args.routing:
        if net not in ports:
            fail(f"the routed net {net} is no port of {args.cell}")
        routing = Routing(layout, cell, tracer, net, found)
        routed[net] = (routing, routing.reduce())
        keys = routing.keys
        varactor = numpy.array([key[0] == "varactor" for key in keys], dtype=float)
        shares = ", ".join(f"{corner} {float(varactor @ impedance @ varactor) / varactor.sum() ** 2 * 1e3:.1f}"
                           for corner, impedance in routing.impedance.items() if varactor.any())
        print(f"extract: {net} routing, {len(routed[net][1])} resistors to {len(keys)} terminals, {routing.dropped} negative branches dropped" +
              (f"; the varactors see {shares} mohm in common" if shares else ""))
    moved = []
    for name, nodes, model, values in kept:
        terminals = []
        for index, node in enumerate(nodes):
            if node in routed:
                key = device_terminal(model, nodes, values, index, ports)
                if key not in routed[node][0].keys:
                    fail(f"{name} ({model}) has a terminal on {node} that no layout terminal {key} matches")
                node = terminal_node(node, key)
            terminals.append(node)
        moved.append((name, terminals, model, values))
    used = {node for _, nodes, _, _ in moved for node in nodes}
    varactor_nets = []
    for number, (nets, child, _) in enumerate(found):
        varactor_nets.append([terminal_node(net, ("varactor", number)) if net in routed and index != 1 else net for index, net in enumerate(nets)])
    used |= {node for nets in varactor_nets for node in nets}
    for net, (routing, _) in routed.items():
        unused = [key for key in routing.keys if terminal_node(net, key) not in used]
        if unused:
            fail(f"the layout terminal {unused[0]} on {net} reaches no device in the netlist")

    # Write the netlist
    named = {node: plain(node) for device in moved for node in device[1]}
    named |= {node: plain(node) for pair in pairs for node in pair}
    named |= {port: port for port in ports}
    lines = []
    for name, nodes, model, values in moved:
        extra = ["pre_layout=0"] if re.fullmatch(r"sg13_[lh]v_[np]mos", model) else []
        lines.append(" ".join([name, *(named[node] for node in nodes), model, *values, *extra]))
    for number, (nets, child, _) in enumerate(found, 1):
        lines.append(f"{args.prefix}xv{number} {' '.join(varactor_nets[number - 1])} {VARACTOR_MODEL} {kit_parameters(child)}")
    capacitors = sorted((named[a], named[b], farads) for (a, b), farads in pairs.items() if farads > 0)
    lines += [f"Cw{number} {a} {b} {farads:.6g}" for number, (a, b, farads) in enumerate(capacitors)]
    for net, (_, resistors) in routed.items():
        for number, (first, second, *values, coefficient) in enumerate(resistors):
            ends = [net if key is None else network_node(net, key, routed[net][0].series) for key in (first, second)]
            lines.append(f"Rr{net}{number} {ends[0]} {ends[1]} {values[FIGURES.index(args.figures)]:.6g} tc1={coefficient:.4g}")

    # Give metal that only capacitors reach a DC path, and check that every port reaches something
    reached = {named[node] for device in moved for node in device[1]} | {net for nets, *_ in found for net in nets}
    loose = sorted({node for a, b, _ in capacitors for node in (a, b)} - reached - set(ports) - {"0"})
    lines += [f"Rfloat{number} {node} 0 1e15" for number, node in enumerate(loose)]
    missing = [port for port in ports if port not in reached | {node for a, b, _ in capacitors for node in (a, b)}]
    if missing:
        fail(f"the ports {' '.join(missing)} reach nothing in the layout")

    with open(args.output, "w") as stream:
        put_back = "with its fingers merged" if args.no_varactors else "with the kit's varactors put back"
        resistance = f", and the resistance of {' and '.join(routed)} at the kit's {args.figures} figures" if routed else ""
        stream.write(f"* {args.cell}, extracted by Magic {put_back}{resistance}\n")
        stream.write(f".subckt {args.cell} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {args.cell}\n")
    total = sum(farads for *_, farads in capacitors)
    print(f"extract: wrote {args.output}, {len(kept)} devices, {len(found)} varactors, {len(capacitors)} capacitors, {total * 1e15:.4g} fF")


if __name__ == "__main__":
    main()
