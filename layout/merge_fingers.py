"""Merge the fingers that Magic lists as devices back into one device for each drawn PCell instance.

The kit draws its length and width errors once for each device instance, so an extracted netlist in which
every finger is a device understates the mismatch of the layout. Each finger of the extraction is placed in
the PCell instance of the GDS whose gate (GatPoly), resistor body (PolyRes) or MIM plate holds it, by the
device's kind, and the fingers of one instance become one device: w summed, ng counted, l kept, junction areas
and perimeters summed. Every other line of the extraction, its capacitors among them, is kept as it is.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

# layers that mark where a device lies inside its PCell
GATPOLY = (5, 0)
POLYRES = (128, 0)
MIM = (36, 0)

# each kind of device is placed by its own layer only, because a MIM plate may lie over transistors
KIND_LAYERS = {"mos": "GatPoly", "res": "PolyRes", "cap": "MIM"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
CAPACITOR_MODELS = ("cap_cmim", "cap_rfcmim")


class MergeError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{text!r} is not a SPICE number")
    scale = SUFFIX.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def spice_value(value, unit):
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{value / scale:.6g}{unit}"


# SPICE netlists

class Device:
    def __init__(self, index, name, nodes, model, params):
        self.index, self.name, self.nodes, self.model, self.params = index, name, nodes, model, params

    def value(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise MergeError(f"device {self.name} has no {key}")
            return default
        return number(self.params[key])


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(index, line):
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if len(positional) < 2:
        raise MergeError(f"cannot read the device line {line!r}")
    return Device(index, words[0], positional[:-1], positional[-1], params)


def read_netlist(text):
    """(all logical lines, devices in order of appearance, the line number of each device)."""
    lines = logical_lines(text)
    devices, places = [], []
    subckts = 0
    for number_, line in enumerate(lines):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            subckts += 1
        elif head.startswith("x"):
            devices.append(parse_device(len(devices), line))
            places.append(number_)
    if subckts != 1:
        raise MergeError(f"the netlist holds {subckts} subcircuits, not one")
    if not devices:
        raise MergeError("the netlist holds no device")
    return lines, devices, places


# Magic's .ext file

def quoted(words, start):
    word = words[start]
    if not (word.startswith('"') and word.endswith('"')):
        raise MergeError(f"expected a node name at {word!r}")
    return word[1:-1]


def read_ext(text):
    """(micrometres per ext unit, list of (point in um, coarse signature, fine signature))."""
    unit = None
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "scale":
            unit = float(words[3]) / 100.0
        elif words[0] == "fet":
            raise MergeError("the .ext file uses fet lines, which this script does not read")
        elif words[0] == "device":
            if unit is None:
                raise MergeError("the .ext file has a device before its scale line")
            devices.append(ext_device(words, unit))
    if unit is None:
        raise MergeError("the .ext file has no scale line")
    if not devices:
        raise MergeError("the .ext file lists no device")
    return unit, devices


def ext_device(words, unit):
    kind, model = words[1], words[2]
    x, y = int(words[3]), int(words[4])
    position = 7
    params = {}
    while "=" in words[position]:
        key, _, value = words[position].partition("=")
        params[key] = int(value) * unit
        position += 1
    terminals = []
    rest = words[position:]
    substrate = quoted(rest, 0)
    slot = quoted(rest, 1)
    index = 4
    while index < len(rest):
        node = quoted(rest, index)
        attrs = rest[index + 2]
        if attrs == "0":
            area = perimeter = 0.0
        else:
            area_units, perimeter_units = (int(part) for part in attrs.split(","))
            area, perimeter = area_units * unit * unit, perimeter_units * unit
        terminals.append((node, round(area, 4), round(perimeter, 4)))
        index += 3
    point = ((x + 0.5) * unit, (y + 0.5) * unit)
    w, l = round(params.get("w", 0.0), 4), round(params.get("l", 0.0), 4)
    if kind == "msubckt":
        if len(terminals) != 2:
            raise MergeError(f"MOS device at {point} has {len(terminals)} diffusion terminals")
        coarse = ("mos", model, slot, substrate, w, l, tuple(sorted(node for node, _, _ in terminals)))
        return point, coarse, coarse + (tuple(sorted(terminals)),)
    if kind == "rsubckt":
        coarse = ("res", model, substrate, w, l, tuple(sorted(node for node, _, _ in terminals)))
    elif kind == "csubckt":
        coarse = ("cap", model, w, l, tuple(sorted([slot] + [node for node, _, _ in terminals])))
    else:
        raise MergeError(f"unknown device kind {kind} in the .ext file")
    return point, coarse, coarse


def flat_signature(device):
    """The signatures of a line of Magic's own SPICE, in the same terms as ext_device gives."""
    w, l = round(device.value("w") * 1e6, 4), round(device.value("l") * 1e6, 4)
    if device.model in MOS_MODELS:
        if len(device.nodes) != 4:
            raise MergeError(f"MOS device {device.name} has {len(device.nodes)} nodes")
        drain, gate, source, bulk = device.nodes
        terminals = sorted([
            (source, round(device.value("as", 0.0) * 1e12, 4), round(device.value("ps", 0.0) * 1e6, 4)),
            (drain, round(device.value("ad", 0.0) * 1e12, 4), round(device.value("pd", 0.0) * 1e6, 4)),
        ])
        coarse = ("mos", device.model, gate, bulk, w, l, tuple(sorted((drain, source))))
        return coarse, coarse + (tuple(terminals),)
    if device.model in RESISTOR_MODELS:
        if len(device.nodes) != 3:
            raise MergeError(f"resistor {device.name} has {len(device.nodes)} nodes")
        coarse = ("res", device.model, device.nodes[2], w, l, tuple(sorted(device.nodes[:2])))
        return coarse, coarse
    if device.model in CAPACITOR_MODELS:
        coarse = ("cap", device.model, w, l, tuple(sorted(device.nodes)))
        return coarse, coarse
    raise MergeError(f"device {device.name} has the model {device.model}, which this script does not know")


# drawn instances

def instance_regions(gds, cell_name):
    """(name, region in um) of every leaf instance under the cell that holds a gate, a resistor body or a plate."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    if top is None:
        raise MergeError(f"{gds} holds no cell {cell_name}")
    layers = {name: layout.find_layer(*spec) for name, spec in
              (("GatPoly", GATPOLY), ("PolyRes", POLYRES), ("MIM", MIM))}
    regions = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = layout.cell(iterator.inst_cell().cell_index())
        if cell.child_cells() == 0:
            transform = iterator.trans() * iterator.inst_trans()
            shapes = {}
            for kind, key in KIND_LAYERS.items():
                if layers[key] is not None:
                    shapes[kind] = db.Region(cell.begin_shapes_rec(layers[key])).transformed(transform).merged()
            if any(not region.is_empty() for region in shapes.values()):
                origin = transform * db.Point(0, 0)
                name = f"{cell.name} at ({origin.x * layout.dbu:g}, {origin.y * layout.dbu:g})"
                regions.append((name, shapes, layout.dbu))
        iterator.next()
    if not regions:
        raise MergeError(f"cell {cell_name} in {gds} holds no drawn device instance")
    return regions


def owner(regions, point, kind):
    x, y = point
    found = []
    for number_, (name, shapes, dbu) in enumerate(regions):
        probe = db.Region(db.Box(int(round(x / dbu)) - 1, int(round(y / dbu)) - 1,
                                 int(round(x / dbu)) + 1, int(round(y / dbu)) + 1))
        if kind in shapes and not (probe & shapes[kind]).is_empty():
            found.append(number_)
    if len(found) != 1:
        raise MergeError(f"the device at ({x:g}, {y:g}) um lies in {len(found)} drawn instances, not one")
    return found[0]


# merging

def group_devices(ext_devices, flat_devices, regions):
    """Indices of the netlist's devices, grouped by the drawn instance that holds each."""
    # Magic gives the junction area of a node to one device where the .ext file gives none, so a finger
    # whose areas differ is matched on its nodes and size alone, after every exact match is taken
    owners = [owner(regions, point, coarse[0]) for point, coarse, _ in ext_devices]
    free = set(range(len(ext_devices)))
    found = {}
    for level in (2, 1):
        for device in flat_devices:
            if device.index in found:
                continue
            wanted = flat_signature(device)[level - 1]
            for number_ in sorted(free):
                if ext_devices[number_][level] == wanted:
                    found[device.index] = number_
                    free.discard(number_)
                    break
    missing = [device.name for device in flat_devices if device.index not in found]
    if missing:
        raise MergeError(f"devices {', '.join(missing)} of Magic's netlist have no device of the same kind, nodes "
                         "and size in the .ext file")
    groups = defaultdict(list)
    for index, number_ in found.items():
        groups[owners[number_]].append(index)
    return sorted(sorted(members) for members in groups.values())


def drawn_size(device, key):
    """The size that Magic's own netlist gives a device of the extracted one."""
    if key != "l" or device.model not in RESISTOR_MODELS:
        return device.value(key)
    # sign-off writes a bent resistor as b bends of l, Magic as one length that crosses each bend once
    bends = device.value("b", 0.0)
    return (bends + 1) * device.value("l") + bends * (2 * device.value("w") + device.value("ps", 0.0))


def check_order(flat_devices, devices):
    """Sign-off's netlist keeps the order of Magic's own and renames its nets; map each net across."""
    if len(flat_devices) != len(devices):
        raise MergeError(f"Magic's netlist has {len(flat_devices)} devices and the extracted one {len(devices)}")
    names = {}
    for flat, device in zip(flat_devices, devices):
        if flat.model != device.model or len(flat.nodes) != len(device.nodes):
            raise MergeError(f"device {device.name} of the extracted netlist is not {flat.name} of Magic's")
        for key in ("w", "l"):
            if abs(flat.value(key) - drawn_size(device, key)) > 1e-12:
                raise MergeError(f"device {device.name} differs in {key} from {flat.name} of Magic's netlist")
        for raw, named in zip(flat.nodes, device.nodes):
            if names.setdefault(raw, named) != named:
                raise MergeError(f"Magic's node {raw} is both {names[raw]} and {named} in the extracted netlist")


def merged_line(members):
    first = members[0]
    if len(members) == 1:
        return None
    if first.model in MOS_MODELS:
        return merged_mos(members)
    if first.model in RESISTOR_MODELS:
        return merged_resistor(members)
    raise MergeError(f"a drawn instance gave {len(members)} devices of {first.model}, which cannot be merged")


def merged_mos(members):
    first = members[0]
    drain, gate, source, bulk = first.nodes
    ends = sorted((drain, source))
    ignored = {"w", "l", "ng", "ad", "as", "pd", "ps"}
    extra = {key: value for key, value in first.params.items() if key not in ignored}
    width = fingers = 0.0
    areas = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for device in members:
        d, g, s, b = device.nodes
        if device.model != first.model or g != gate or b != bulk or sorted((d, s)) != ends:
            raise MergeError(f"{device.name} and {first.name} lie in one drawn instance but are not parallel")
        if abs(device.value("l") - first.value("l")) > 1e-12:
            raise MergeError(f"{device.name} and {first.name} lie in one drawn instance with different lengths")
        if {key: value for key, value in device.params.items() if key not in ignored} != extra:
            raise MergeError(f"{device.name} and {first.name} differ in their other parameters")
        width += device.value("w")
        fingers += device.value("ng", 1.0)
        swap = d != drain
        areas["ad"] += device.value("as" if swap else "ad", 0.0)
        areas["as"] += device.value("ad" if swap else "as", 0.0)
        areas["pd"] += device.value("ps" if swap else "pd", 0.0)
        areas["ps"] += device.value("pd" if swap else "ps", 0.0)
    words = [first.name, drain, gate, source, bulk, first.model,
             f"w={spice_value(width, 'u')}", f"l={first.params['l']}", f"ng={int(fingers)}",
             f"ad={spice_value(areas['ad'], 'p')}", f"pd={spice_value(areas['pd'], 'u')}",
             f"as={spice_value(areas['as'], 'p')}", f"ps={spice_value(areas['ps'], 'u')}"]
    words += [f"{key}={value}" for key, value in extra.items()]
    return " ".join(words)


def merged_resistor(members):
    # strips of one drawn resistor side by side between the same two nets: their widths add
    first = members[0]
    ends = sorted(first.nodes[:2])
    ignored = {"w"}
    extra = {key: value for key, value in first.params.items() if key not in ignored}
    for device in members:
        if sorted(device.nodes[:2]) != ends or device.nodes[2] != first.nodes[2] or device.model != first.model:
            raise MergeError(f"{device.name} and {first.name} lie in one drawn resistor but are not parallel")
        if {key: value for key, value in device.params.items() if key not in ignored} != extra:
            raise MergeError(f"{device.name} and {first.name} lie in one drawn resistor with different sizes")
    width = sum(device.value("w") for device in members)
    words = [first.name, *first.nodes, first.model, f"w={spice_value(width, 'u')}"]
    words += [f"{key}={value}" for key, value in extra.items()]
    return " ".join(words)


def merge(gds, cell, ext_text, flat_text, extracted_text, source="the extraction"):
    regions = instance_regions(gds, cell)
    _, ext_devices = read_ext(ext_text)
    _, flat_devices, _ = read_netlist(flat_text)
    lines, devices, places = read_netlist(extracted_text)
    check_order(flat_devices, devices)
    if len(ext_devices) != len(devices):
        raise MergeError(f"the .ext file lists {len(ext_devices)} devices and the netlist {len(devices)}")
    groups = group_devices(ext_devices, flat_devices, regions)

    replaced = {}
    for members in groups:
        line = merged_line([devices[index] for index in members])
        if line is not None:
            replaced[places[members[0]]] = line
            for index in members[1:]:
                replaced[places[index]] = None

    output = [f"* {cell}: {source}, with the fingers of each drawn PCell instance merged into one device",
              "* generated by layout/merge_fingers.py; do not edit"]
    for number_, line in enumerate(lines):
        if number_ in replaced:
            if replaced[number_] is not None:
                output.append(replaced[number_])
        else:
            output.append(line)
    return "\n".join(output) + "\n", len(devices), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("extraction", type=Path, help="folder of signoff extract with flat.ext and flat.spice")
    parser.add_argument("netlist", type=Path, help="the netlist that signoff extract wrote")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in (args.extraction / "flat.ext", args.extraction / "flat.spice", args.netlist):
            if not path.is_file():
                raise MergeError(f"{path} is missing")
            texts.append(path.read_text())
        if not args.gds.is_file():
            raise MergeError(f"{args.gds} is missing")
        text, fingers, devices = merge(args.gds, args.cell, *texts, source=f"{args.netlist}")
    except (MergeError, OSError, ValueError, IndexError) as error:
        print(f"error: {args.cell}: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}: {fingers} extracted devices in {devices} drawn instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
