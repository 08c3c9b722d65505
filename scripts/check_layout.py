import itertools
import os
import re
import sys

import klayout.db as db

KIT = "sky130A"
DRAWN = ["diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2",
         "met3", "via3", "met4", "via4", "met5", "nwell", "hvi", "nsdm", "psdm", "capm"]
MOS = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}
# the kit's LVS deck value; only the number of capacitors is used here
MIM_AREA_CAP = 2e-15
CLASSES = ["capacitor array", "switched capacitor bank", "switch", "single device", "pair", "mirror", "amplifier",
           "integrator"]


class CheckError(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = os.path.join(root, KIT, "libs.tech", "klayout", "tech", KIT + ".lyp")
    if not os.path.isfile(path):
        raise CheckError(f"no layer properties file at {path}")
    with open(path) as handle:
        text = handle.read()
    numbers = {}
    for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        numbers[name] = (int(layer), int(datatype))
    missing = [name for name in DRAWN if name + ".drawing" not in numbers]
    if missing:
        raise CheckError(f"{path} names no drawing layer for {', '.join(missing)}")
    return {name: numbers[name + ".drawing"] for name in DRAWN}


# Each line of the table is a cell's name and its class.
def read_classes(path):
    if not os.path.isfile(path):
        raise CheckError(f"no class table at {path}")
    classes = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            name, cell_class = words[0], " ".join(words[1:])
            if name in classes:
                raise CheckError(f"{path} line {number} names {name} a second time")
            if cell_class not in CLASSES:
                raise CheckError(f"{path} line {number} gives {name} the class '{cell_class}', "
                                 f"which is none of {', '.join(CLASSES)}")
            classes[name] = cell_class
    return classes


def read_top(path):
    if not os.path.isfile(path):
        raise CheckError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("unreadable GDS: " + str(error).splitlines()[0])
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError("the GDS holds no cell")
    if len(tops) > 1:
        raise CheckError(f"the GDS has {len(tops)} top cells: {' '.join(sorted(cell.name for cell in tops))}")
    top = tops[0]
    stem = os.path.splitext(os.path.basename(path))[0]
    if top.name != stem:
        raise CheckError(f"the file holds cell {top.name}, not {stem}")
    top.flatten(-1, True)
    return layout, top


# The same derivation serves the extraction (hierarchical regions) and the
# geometry checks (flat regions).
def derive(r):
    gate = r["poly"] & r["diff"]
    sd = r["diff"] - r["poly"]
    d = dict(r)
    d["gate"] = gate
    d["sd"] = sd
    d["ngate"] = (gate & r["nsdm"] & r["hvi"]) - r["nwell"]
    d["pgate"] = gate & r["psdm"] & r["hvi"] & r["nwell"]
    d["nsd"] = (sd & r["nsdm"]) - r["nwell"]
    d["psd"] = sd & r["psdm"] & r["nwell"]
    d["ptap"] = (r["tap"] & r["psdm"]) - r["nwell"]
    d["ntap"] = r["tap"] & r["nsdm"] & r["nwell"]
    d["substrate"] = r["area"] - r["nwell"]
    d["via3_plate"] = r["via3"] & r["capm"]
    d["via3_metal"] = r["via3"] - r["capm"]
    return d


class Mos:
    def __init__(self, kind, device, gate):
        self.kind = kind
        self.gate_net = net_of(device, "G")
        self.source = net_of(device, "S")
        self.drain = net_of(device, "D")
        self.body = net_of(device, "B")
        self.gate = gate
        self.box = gate.bbox()

    @property
    def active(self):
        return self.source != self.drain

    @property
    def tied(self):
        return self.gate_net == self.source == self.drain

    @property
    def diffusion(self):
        return frozenset((self.source, self.drain))


def extract(layout, top, numbers):
    index = {name: layout.layer(*numbers[name]) for name in DRAWN}
    index["area"] = layout.layer()
    top.shapes(index["area"]).insert(top.bbox().enlarged(1000, 1000))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    deep = derive({name: l2n.make_polygon_layer(layer, name) for name, layer in index.items()})
    for name in ["ngate", "pgate", "nsd", "psd", "ptap", "ntap", "substrate", "via3_plate", "via3_metal"]:
        l2n.register(deep[name], name)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(MOS["n"]),
                        {"SD": deep["nsd"], "G": deep["ngate"], "P": deep["poly"], "W": deep["substrate"]})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(MOS["p"]),
                        {"SD": deep["psd"], "G": deep["pgate"], "P": deep["poly"], "W": deep["nwell"]})
    l2n.extract_devices(db.DeviceExtractorCapacitor("cap_mim_m3_1", MIM_AREA_CAP),
                        {"P1": deep["met3"], "P2": deep["capm"]})
    joins = [("nsd", "licon1"), ("psd", "licon1"), ("ptap", "licon1"), ("ntap", "licon1"),
             ("poly", "licon1"), ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"),
             ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
             ("met3", "via3_metal"), ("via3_metal", "met4"), ("capm", "via3_plate"),
             ("via3_plate", "met4"), ("met4", "via4"), ("via4", "met5"),
             ("substrate", "ptap"), ("nwell", "ntap")]
    for name in {name for pair in joins for name in pair}:
        l2n.connect(deep[name])
    for a, b in joins:
        l2n.connect(deep[a], deep[b])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    flat = derive({name: db.Region(top.begin_shapes_rec(layer)) for name, layer in index.items()})
    devices = list(circuit.each_device()) if circuit else []
    return l2n, devices, flat


def net_of(device, terminal):
    net = device.net_for_terminal(device.device_class().terminal_id(terminal))
    return net.cluster_id if net else None


def mos_devices(devices, flat, dbu):
    found = []
    for kind, name in MOS.items():
        gates = list(flat[kind + "gate"].each())
        by_centre = {gate.bbox().center(): gate for gate in gates}
        for device in devices:
            if device.device_class().name != name:
                continue
            centre = device.trans.disp
            point = db.Point(round(centre.x / dbu), round(centre.y / dbu))
            gate = by_centre.get(point)
            if gate is None or not gate.inside(point):
                owners = [gate for gate in gates if gate.inside(point)]
                if len(owners) != 1:
                    raise CheckError(f"{name} device at ({centre.x:.3f}, {centre.y:.3f}) um has "
                                     f"{len(owners)} gate shapes")
                gate = owners[0]
            found.append(Mos(kind, device, gate))
        if len(gates) != sum(1 for mos in found if mos.kind == kind):
            raise CheckError(f"{len(gates)} {name} gate shapes for a different number of extracted devices")
    return found


def count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def lowest(region):
    return min((polygon.bbox() for polygon in region.each()), key=lambda box: (box.bottom, box.left))


class Device:
    def __init__(self, kind, gate_net, diffusion):
        self.kind = kind
        self.gate_net = gate_net
        self.diffusion = diffusion


# Fingers in parallel (same type, gate and diffusion nets) make one device.
def merge(active):
    keys = []
    for mos in active:
        key = (mos.kind, mos.gate_net, mos.diffusion)
        if key not in keys:
            keys.append(key)
    return [Device(*key) for key in keys]


def common_net(devices):
    shared = frozenset.intersection(*[device.diffusion for device in devices])
    return next(iter(shared)) if len(shared) == 1 else None


def transmission_gates(devices, idle):
    groups = {}
    for device in devices:
        groups.setdefault(device.diffusion, []).append(device)
    for group in groups.values():
        gate_nets = {kind: {device.gate_net for device in group if device.kind == kind} for kind in MOS}
        if any(len(nets) != 1 for nets in gate_nets.values()) or gate_nets["n"] == gate_nets["p"]:
            return None
    switch_nets = frozenset.union(*groups)
    for mos in idle:
        if not mos.tied and mos.source not in switch_nets:
            return None
    return list(groups)


def is_pair(devices):
    gate_nets = {device.gate_net for device in devices}
    source = common_net(devices)
    if len(gate_nets) != 2 or source is None:
        return False
    drains = []
    for gate_net in gate_nets:
        nets = {net for device in devices if device.gate_net == gate_net for net in device.diffusion - {source}}
        if len(nets) != 1:
            return False
        drains.extend(nets)
    return drains[0] != drains[1] and not gate_nets & {source, *drains}


# Two devices of one type that form a pair, as in an amplifier's input.
def holds_pair(devices):
    return any(is_pair([first, second]) for first, second in itertools.combinations(devices, 2)
               if first.kind == second.kind)


# A mirror's gate net drives two or more devices that share a source, and is
# also a diffusion net in the cell: the reference's own drain, or the drain of
# its cascode. Every other device stacks on a mirror device's drain.
def is_mirror(devices):
    diffusion_nets = {net for device in devices for net in device.diffusion}
    for gate_net in {device.gate_net for device in devices}:
        mirrored = [device for device in devices if device.gate_net == gate_net]
        if len(mirrored) < 2 or gate_net not in diffusion_nets:
            continue
        source = common_net(mirrored)
        # Degenerated devices have sources of their own, and then the cell
        # holds the diode and the mirror devices alone.
        if source is None and all(device.gate_net == gate_net for device in devices):
            return True
        if source is None or source == gate_net:
            continue
        drains = {net for device in mirrored for net in device.diffusion} - {source}
        if all(device.gate_net == gate_net or device.diffusion & drains for device in devices):
            return True
    return False


# An NMOS and a PMOS device on the same two diffusion nets, with gates on
# different nets, as in a transmission gate among other devices.
def holds_transmission_gate(devices):
    return any({first.kind, second.kind} == {"n", "p"} and first.diffusion == second.diffusion
               and first.gate_net != second.gate_net
               for first, second in itertools.combinations(devices, 2))


def classify(mos, capacitors):
    active = [item for item in mos if item.active]
    idle = [item for item in mos if not item.active]
    devices = merge(active)
    kinds = {item.kind for item in mos}
    if capacitors and not mos:
        return "capacitor array", None
    if devices:
        switches = transmission_gates(devices, idle) if kinds == {"n", "p"} else None
        if capacitors and switches:
            return "switched capacitor bank", None
        if not capacitors and switches:
            return "switch", None
        if not capacitors and len(kinds) == 1:
            if len(devices) == 1:
                return "single device", None
            if is_pair(devices):
                return "pair", None
            if is_mirror(devices):
                return "mirror", None
        if kinds == {"n", "p"} and not switches and holds_pair(devices):
            if capacitors and holds_transmission_gate(devices):
                return "integrator", None
            return "amplifier", None
    counts = [f"{sum(1 for item in active if item.kind == kind)} active and "
              f"{sum(1 for item in idle if item.kind == kind)} idle {name} gates"
              for kind, name in MOS.items() if kind in kinds]
    gate_nets = len({device.gate_net for device in devices})
    diffusion_nets = len({net for device in devices for net in device.diffusion})
    return None, (f"fits no class: found {', '.join(counts) or 'no 5 V MOS gate'} "
                  f"({count(len(devices), 'device')} after merging parallel fingers, on "
                  f"{count(gate_nets, 'gate net')} and {count(diffusion_nets, 'diffusion net')}) "
                  f"and {count(capacitors, 'MIM capacitor')}")


def hole_hulls(region):
    hulls = db.Region()
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            hulls.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return hulls


def ring_findings(flat, dbu):
    loops = {"n": [("p-tap", "ptap"), ("local interconnect", "li1"), ("metal 1", "met1")],
             "p": [("n-tap", "ntap"), ("local interconnect", "li1"), ("metal 1", "met1")]}
    findings = []
    for kind, name in MOS.items():
        gates = flat[kind + "gate"]
        for label, layer in loops[kind]:
            open_gates = gates.not_inside(hole_hulls(flat[layer]))
            if open_gates.count():
                findings.append(f"ring: {open_gates.count()} of {gates.count()} {name} gates lie in no closed "
                                f"{label} loop, the first at {where(lowest(open_gates), dbu)}")
    return findings


# A tied dummy must sit on the body net, which joins the well or substrate to
# the taps of its ring. One on a net of its own floats, and LVS drops it.
def body_findings(mos, dbu):
    findings = []
    floating = [item for item in mos if item.tied and item.gate_net != item.body]
    if floating:
        first = min(floating, key=lambda item: (item.box.bottom, item.box.left))
        findings.append(f"dummy: {count(len(floating), 'tied gate')} of {sum(1 for item in mos if item.tied)} "
                        f"lie off the body net of their ring, the first at {where(first.box, dbu)}")
    return findings


# Gates whose diffusion lies left and right of them, grouped by overlapping
# height into rows, numbered from the bottom.
def dummy_findings(mos, flat, dbu):
    findings = []
    across = []
    for item in mos:
        box = item.box
        left = db.Region(db.Box(box.left - 1, box.bottom + 1, box.left, box.top - 1))
        if flat["sd"].interacting(left).count():
            across.append(item)
        else:
            findings.append(f"dummy: the gate at {where(box, dbu)} has its channel along y, "
                            f"and rows are read along x only")
    rows = []
    row_top = None
    for item in sorted(across, key=lambda item: (item.box.bottom, item.box.left)):
        if rows and item.box.bottom < row_top:
            rows[-1].append(item)
            row_top = max(row_top, item.box.top)
        else:
            rows.append([item])
            row_top = item.box.top
    for number, row in enumerate(rows, 1):
        height = min(item.box.bottom for item in row) * dbu
        ends = [("left", min(row, key=lambda item: item.box.left)),
                ("right", max(row, key=lambda item: item.box.right))]
        for side, item in ends:
            if not item.tied:
                findings.append(f"dummy: row {number} of {len(rows)} at y = {height:.3f} um has no dummy at "
                                f"its {side} end, where the gate at {where(item.box, dbu)} is not tied to its "
                                f"source and drain")
    return findings


def check(path, expected=None):
    name = os.path.splitext(os.path.basename(path))[0]
    numbers = kit_layers()
    try:
        layout, top = read_top(path)
    except CheckError as error:
        return name, None, [], f"{path}: {error}"
    name = top.name
    # The devices belong to the extractor's netlist, so it is kept alive here.
    l2n, devices, flat = extract(layout, top, numbers)
    dbu = layout.dbu
    mos = mos_devices(devices, flat, dbu)
    capacitors = sum(1 for device in devices if device.device_class().name == "cap_mim_m3_1")
    findings = []
    stray = flat["gate"] - flat["ngate"] - flat["pgate"]
    if stray.count():
        findings.append(f"device: {count(stray.count(), 'gate')} of neither {MOS['n']} nor {MOS['p']} "
                        f"(thick oxide, implant and well), the first at {where(lowest(stray), dbu)}")
    counts = [f"{sum(1 for item in mos if item.kind == kind)} {device} gates "
              f"({sum(1 for item in mos if item.kind == kind and item.tied)} tied dummies)"
              for kind, device in MOS.items() if any(item.kind == kind for item in mos)]
    print(f"{name}: found {', '.join(counts) or 'no 5 V MOS gate'} and {count(capacitors, 'MIM capacitor')}")
    cell_class, reason = classify(mos, capacitors)
    if cell_class is None:
        return name, None, findings + [reason], "fits no class"
    if expected is not None and cell_class != expected:
        return name, cell_class, findings, f"is a {cell_class}, where its class is {expected}"
    if mos:
        findings += ring_findings(flat, dbu)
        findings += body_findings(mos, dbu)
    if cell_class in ("pair", "mirror"):
        findings += dummy_findings(mos, flat, dbu)
    return name, cell_class, findings, None


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "--classes":
        table, path = arguments[1:]
    elif len(arguments) == 1 and not arguments[0].startswith("-"):
        table, path = None, arguments[0]
    else:
        print("layout check: FAIL usage: check_layout.py [--classes TABLE] CELL.gds")
        return 2
    name = os.path.splitext(os.path.basename(path))[0]
    try:
        expected = None
        if table is not None:
            classes = read_classes(table)
            if name not in classes:
                raise CheckError(f"{table} states no class for it")
            expected = classes[name]
        name, cell_class, findings, reason = check(path, expected)
    except CheckError as error:
        print(f"layout check: FAIL {name}: {error}")
        return 1
    except Exception as error:
        print(f"layout check: FAIL {name}: {type(error).__name__}: {error}")
        return 1
    for finding in findings:
        print(f"{name}: {finding}")
    if reason:
        print(f"layout check: FAIL {name}: {reason}")
        return 1
    if findings:
        print(f"layout check: FAIL {name} ({cell_class}): {count(len(findings), 'finding')}")
        return 1
    print(f"layout check: pass {name} ({cell_class})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
