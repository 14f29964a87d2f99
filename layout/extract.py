#!/usr/bin/env python3
"""Magic extraction with the kit's varactors put back."""

import argparse
import collections
import os
import re
import subprocess
import sys

import klayout.db as kdb

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MAGICRC = os.path.join(PDK, "libs.tech", "magic", "ihp-sg13g2.magicrc")
VARACTOR_MODEL = "sg13_hv_svaricap"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}

# GDS layers of the SG13G2 layer table, from the substrate ties up
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL1_PIN = (8, 0), (8, 2)
STACK = [METAL1, (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]
LABELLED = {8: METAL1, 10: (10, 0), 30: (30, 0), 50: (50, 0), 67: (67, 0), 126: (126, 0)}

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
            if self.names.setdefault(net.cluster_id, text) != text:
                fail(f"the labels {self.names[net.cluster_id]} and {text} are on one net")

    def name_at(self, region, point, what):
        net = self.tracer.probe_net(region, point)
        if net is None or net.cluster_id not in self.names:
            fail(f"{what} at ({point.x / 1000:g}, {point.y / 1000:g}) reaches no labelled net")
        return self.names[net.cluster_id]

    def substrate(self):
        tie = next(self.ties.each(), None)
        if tie is None:
            fail("the layout has no substrate tie")
        return self.name_at(self.ties, tie.bbox().center(), "the substrate tie")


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
        box = (where * child.bbox()).center()
        found.append(((round(box.x / 1000), round(box.y / 1000)), nets + [substrate], child))
    if not found:
        fail(f"{cell.name} places no SVaricap")
    return [(nets, child) for _, nets, child in sorted(found, key=lambda item: (-item[0][1], item[0][0]))]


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
    wells = {nets[1] for nets, _ in found}
    kept = [device for device in devices if not (device[2].startswith("sg13_") and device[1][3:4] and device[1][3] in wells)]
    dropped = [device for device in devices if device not in kept]
    strangers = [device for device in dropped if not set(device[1]) <= {net for nets, _ in found for net in nets}]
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
    for child in {child.cell_index(): child for _, child in found}.values():
        coupling = own_coupling(layout, child, folder)[("g1", "g2")]
        print(f"extract: {child.name} alone holds {coupling * 1e15:.4g} fF from G1 to G2")
        for nets, other in found:
            if other.cell_index() == child.cell_index():
                key = tuple(sorted((nets[0], nets[2])))
                take = min(coupling, pairs[key])
                pairs[key] -= take
                removed += take
    print(f"extract: {removed * 1e15:.4g} fF of G1 to G2 coupling inside the kit cells taken out, {(magic_total - removed) * 1e15:.4g} fF kept")

    # Write the netlist
    named = {node: plain(node) for device in kept for node in device[1]}
    named |= {node: plain(node) for pair in pairs for node in pair}
    named |= {port: port for port in ports}
    lines = []
    for name, nodes, model, values in kept:
        extra = ["pre_layout=0"] if re.fullmatch(r"sg13_[lh]v_[np]mos", model) else []
        lines.append(" ".join([name, *(named[node] for node in nodes), model, *values, *extra]))
    for number, (nets, child) in enumerate(found, 1):
        lines.append(f"{args.prefix}xv{number} {' '.join(nets)} {VARACTOR_MODEL} {kit_parameters(child)}")
    capacitors = sorted((named[a], named[b], farads) for (a, b), farads in pairs.items() if farads > 0)
    lines += [f"Cw{number} {a} {b} {farads:.6g}" for number, (a, b, farads) in enumerate(capacitors)]

    # Give metal that only capacitors reach a DC path, and check that every port reaches something
    reached = {named[node] for device in kept for node in device[1]} | {net for nets, _ in found for net in nets}
    loose = sorted({node for a, b, _ in capacitors for node in (a, b)} - reached - set(ports) - {"0"})
    lines += [f"Rfloat{number} {node} 0 1e15" for number, node in enumerate(loose)]
    missing = [port for port in ports if port not in reached | {node for a, b, _ in capacitors for node in (a, b)}]
    if missing:
        fail(f"the ports {' '.join(missing)} reach nothing in the layout")

    with open(args.output, "w") as stream:
        put_back = "with its fingers merged" if args.no_varactors else "with the kit's varactors put back"
        stream.write(f"* {args.cell}, extracted by Magic {put_back}\n")
        stream.write(f".subckt {args.cell} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {args.cell}\n")
    total = sum(farads for *_, farads in capacitors)
    print(f"extract: wrote {args.output}, {len(kept)} devices, {len(found)} varactors, {len(capacitors)} capacitors, {total * 1e15:.4g} fF")


if __name__ == "__main__":
    main()
