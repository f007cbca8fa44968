import argparse
import fnmatch
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy

from skyspiral.kit import layer

CONFIG = Path(__file__).with_name("matched.toml")

# front-end layers for device recognition
FRONT_END = {name: layer(name) for name in ("Activ", "GatPoly", "Cont", "nSD", "nSD.block", "pSD", "RES",
                                            "SalBlock", "NWell", "ThickGateOx", "EXTBlock", "PolyRes")}

# Metal1 to TopMetal2, the via above each, and the label purposes of each metal
METAL_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIA_NAMES = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
METALS = [layer(name) for name in METAL_NAMES]
VIAS = [layer(name) for name in VIA_NAMES]
LABELS = [[layer(name), layer(f"{name}.pin"), layer(f"{name}.text")] for name in METAL_NAMES]

# the schematic name of each device, which the layout scripts write over its gate
DEVICE_LABELS = layer("TEXT")

LIMIT_KEYS = {"centroid_um", "area_spread", "dummy_gap_um", "ring_contact_reach_um"}
SELECTOR_KEYS = {"gate", "drain", "diode", "name"}
RING_STEP_UM = 0.1


class ConfigError(Exception):
    pass


class GroupError(Exception):
    pass


@dataclass
class Group:
    name: str
    device: str
    sides: list
    select: dict
    split: str
    unit_area: bool
    rows: str


@dataclass
class CellRules:
    name: str
    ports: list
    groups: list
    limits: dict


@dataclass
class Mos:
    kind: str
    gate: int
    diffusion: tuple
    box: kdb.Box
    area: float
    centre: tuple
    axis: int
    name: str = ""
    row: int = -1
    cross_row: int = -1

    @property
    def dummy(self):
        return self.diffusion[0] == self.gate == self.diffusion[1]

    @property
    def diode(self):
        return not self.dummy and self.gate in self.diffusion

    def where(self):
        return f"{self.kind} at ({self.centre[0]:.2f}, {self.centre[1]:.2f})"


@dataclass
class Extraction:
    devices: list
    resistors: kdb.Region
    odd_gates: kdb.Region
    labels: dict
    names: dict
    flat: dict
    dbu: float


class Report:
    def __init__(self):
        self.failed = False

    def line(self, ok, text):
        if not ok:
            self.failed = True
        print(f"{'PASS' if ok else 'FAIL'} {text}", flush=True)


# configuration

def check_keys(table, allowed, where):
    if not isinstance(table, dict):
        raise ConfigError(f"{where} must be a table")
    unknown = set(table) - allowed
    if unknown:
        raise ConfigError(f"{where} has unknown keys {', '.join(sorted(unknown))}")


def parse_limits(table, where):
    check_keys(table, LIMIT_KEYS, where)
    limits = {}
    for key, value in table.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise ConfigError(f"{where}.{key} must be a number of zero or more")
        limits[key] = float(value)
    return limits


def parse_selector(table, ports, where):
    check_keys(table, SELECTOR_KEYS, where)
    if not table:
        raise ConfigError(f"{where} selects nothing")
    for key in ("gate", "drain"):
        if key in table and table[key] not in ports:
            raise ConfigError(f"{where}.{key} names {table[key]!r}, which is no port of the cell")
    if "diode" in table and not isinstance(table["diode"], bool):
        raise ConfigError(f"{where}.diode must be true or false")
    if "name" in table and (not isinstance(table["name"], str) or not table["name"]):
        raise ConfigError(f"{where}.name must be a device name or a pattern of names")
    return dict(table)


def parse_group(table, ports, where):
    check_keys(table, {"name", "device", "sides", "select", "split", "unit_area", "rows"}, where)
    name = table.get("name")
    if not isinstance(name, str) or not name:
        raise ConfigError(f"{where} needs a name")
    where = f"{where} ({name})"
    device = table.get("device")
    if device not in ("nmos", "pmos"):
        raise ConfigError(f"{where}.device must be nmos or pmos")
    select = parse_selector(table["select"], ports, f"{where}.select") if "select" in table else {}
    split = table.get("split", "")
    sides = table.get("sides", [])
    if split and sides:
        raise ConfigError(f"{where} has both sides and split")
    if split:
        if split != "drain":
            raise ConfigError(f"{where}.split must be drain")
    else:
        if not isinstance(sides, list) or len(sides) < 2:
            raise ConfigError(f"{where} needs two sides or more, or split")
        sides = [parse_selector(side, ports, f"{where}.sides[{index}]") for index, side in enumerate(sides)]
    unit_area = table.get("unit_area", False)
    if not isinstance(unit_area, bool):
        raise ConfigError(f"{where}.unit_area must be true or false")
    rows = table.get("rows", "along")
    if rows not in ("along", "across"):
        raise ConfigError(f"{where}.rows must be along or across")
    return Group(name, device, sides, select, split, unit_area, rows)


def load_config(path):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise ConfigError(f"unreadable ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"not TOML ({error})") from error

    common = parse_limits(data.pop("limits", {}), "limits")
    cells = {}
    for name, table in data.items():
        check_keys(table, {"ports", "group", "limits"}, name)
        ports = table.get("ports")
        if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
            raise ConfigError(f"{name}.ports must list the port names")
        limits = dict(common)
        limits.update(parse_limits(table.get("limits", {}), f"{name}.limits"))
        missing = LIMIT_KEYS - set(limits)
        if missing:
            raise ConfigError(f"{name} has no limit {', '.join(sorted(missing))}")
        groups = table.get("group", [])
        if not isinstance(groups, list) or not groups:
            raise ConfigError(f"{name} has no group")
        groups = [parse_group(group, ports, f"{name}.group[{index}]") for index, group in enumerate(groups)]
        cells[name] = CellRules(name, ports, groups, limits)
    return cells


# extraction

def derive(get):
    layers = {name: get(spec) for name, spec in FRONT_END.items()}
    activ = layers["Activ"]
    poly = layers["GatPoly"]
    nwell = layers["NWell"]
    res_mark = layers["PolyRes"] + layers["RES"]

    # the kit's LVS deck drops gates under these
    exclude = layers["nSD"] + layers["SalBlock"] + layers["EXTBlock"] + layers["ThickGateOx"] + res_mark

    gate = (poly & activ) - res_mark
    pactiv = activ & layers["pSD"]
    nactiv = activ - layers["pSD"] - layers["nSD.block"]
    ngate = (nactiv & gate) - nwell - exclude
    pgate = (pactiv & gate & nwell) - exclude
    return {
        "gate": gate,
        "ngate": ngate,
        "pgate": pgate,
        "odd_gate": gate - ngate - pgate,
        "nsd": (nactiv - nwell).interacting(ngate) - ngate,
        "psd": (pactiv & nwell).interacting(pgate) - pgate,
        "ptap": pactiv - nwell - poly,
        "ntap": (nactiv & nwell) - poly,
        "poly": poly - res_mark,
        "resistor": layers["PolyRes"].merged(),
        "cont": layers["Cont"],
        "metals": [get(spec) for spec in METALS],
        "vias": [get(spec) for spec in VIAS],
    }


def contour_moments(points):
    area = moment_x = moment_y = 0.0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        area += cross
        moment_x += (first.x + second.x) * cross
        moment_y += (first.y + second.y) * cross
    return area / 2, moment_x / 6, moment_y / 6


def area_centroid(region):
    total = moment_x = moment_y = 0.0
    for polygon in region.each_merged():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
        for index, points in enumerate(contours):
            area, first, second = contour_moments(points)
            if area == 0:
                continue
            factor = math.copysign(1.0, area) * (1 if index == 0 else -1)
            total += factor * area
            moment_x += factor * first
            moment_y += factor * second
    if total <= 0:
        raise GroupError("a device has no gate area")
    return total, moment_x / total, moment_y / total


def gate_axis(box, diffusion):
    # rows run along x when source and drain sit left and right of the gate
    def touches(edge):
        return not (diffusion & kdb.Region(edge)).is_empty()

    sideways = touches(kdb.Box(box.left - 1, box.bottom, box.left, box.top)) or \
        touches(kdb.Box(box.right, box.bottom, box.right + 1, box.top))
    upright = touches(kdb.Box(box.left, box.bottom - 1, box.right, box.bottom)) or \
        touches(kdb.Box(box.left, box.top, box.right, box.top + 1))
    return 1 if upright and not sideways else 0


def extract(layout, cell):
    cell.flatten(-1, True)
    dbu = layout.dbu

    def flat_layer(spec):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*spec)))

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def deep_layer(spec):
        return l2n.make_layer(layout.layer(*spec), f"l{spec[0]}d{spec[1]}")

    flat = derive(flat_layer)
    deep = derive(deep_layer)
    for name, region in deep.items():
        if name not in ("metals", "vias") and not l2n.is_persisted(region):
            l2n.register(region, name)

    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("nmos"),
                        {"SD": deep["nsd"], "G": deep["ngate"], "tG": deep["poly"]})
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("pmos"),
                        {"SD": deep["psd"], "G": deep["pgate"], "tG": deep["poly"]})

    conductors = [deep[name] for name in ("poly", "cont", "nsd", "psd", "ptap", "ntap")]
    for region in conductors + deep["metals"] + deep["vias"]:
        l2n.connect(region)
    for name in ("poly", "nsd", "psd", "ptap", "ntap"):
        l2n.connect(deep[name], deep["cont"])
    l2n.connect(deep["cont"], deep["metals"][0])
    for lower, via, upper in zip(deep["metals"], deep["vias"], deep["metals"][1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise GroupError(f"no circuit extracted for {cell.name}")

    # port labels on any metal
    labels = {}
    for label_specs, metal in zip(LABELS, deep["metals"]):
        for spec in label_specs:
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for text in kdb.Texts(cell.begin_shapes_rec(index)).each():
                net = l2n.probe_net(metal, kdb.DPoint(text.x * dbu, text.y * dbu))
                entry = labels.setdefault(text.string, {"nets": set(), "loose": []})
                if net is None:
                    entry["loose"].append((text.x * dbu, text.y * dbu))
                else:
                    entry["nets"].add(net.cluster_id)
    names = {}
    for label in sorted(labels):
        for net in labels[label]["nets"]:
            names.setdefault(net, label)

    device_labels = []
    index = layout.find_layer(*DEVICE_LABELS)
    if index is not None:
        device_labels = [(kdb.Point(text.x, text.y), text.string)
                         for text in kdb.Texts(cell.begin_shapes_rec(index)).each()]

    diffusion = flat["nsd"] + flat["psd"]
    devices = []
    for device in circuit.each_device():
        device_class = device.device_class()
        terminals = {}
        for terminal in device_class.terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            if net is None:
                raise GroupError(f"a {device_class.name} has no net on {terminal.name}")
            terminals[terminal.name] = net
        gate_id = device_class.terminal_id("G")
        gate_region = kdb.Region()
        for reference in terminals["G"].each_terminal():
            if reference.device().id() == device.id() and reference.terminal_id() == gate_id:
                for region in l2n.shapes_of_terminal(reference).values():
                    gate_region += region
        area, centre_x, centre_y = area_centroid(gate_region)
        box = gate_region.bbox()
        found = {string for point, string in device_labels
                 if box.contains(point) and any(polygon.inside(point) for polygon in gate_region.each())}
        devices.append(Mos(
            kind=device_class.name,
            gate=terminals["G"].cluster_id,
            diffusion=(terminals["S"].cluster_id, terminals["D"].cluster_id),
            box=box,
            area=area * dbu * dbu,
            centre=(centre_x * dbu, centre_y * dbu),
            axis=gate_axis(box, diffusion),
            name=found.pop() if len(found) == 1 else "",
        ))
    assign_rows(devices)

    return Extraction(devices, flat["resistor"].merged(), flat["odd_gate"].merged(),
                      labels, names, flat, dbu)


def assign_rows(devices):
    # a row is a run of same-kind gates whose spans across the row overlap; units placed
    # side by side across the channel form a cross row, whose gates overlap along it
    number_runs(devices, across, "row")
    number_runs(devices, along, "cross_row")


def number_runs(devices, span, attribute):
    run = 0
    for kind, axis in {(device.kind, device.axis) for device in devices}:
        members = [device for device in devices if device.kind == kind and device.axis == axis]
        members.sort(key=lambda device: span(device)[0])
        end = None
        for device in members:
            low, high = span(device)
            if end is None or low >= end:
                run += 1
                end = high
            end = max(end, high)
            setattr(device, attribute, run)


def across(device):
    box = device.box
    return (box.bottom, box.top) if device.axis == 0 else (box.left, box.right)


def along(device):
    box = device.box
    return (box.left, box.right) if device.axis == 0 else (box.bottom, box.top)


# checks

class CellCheck:
    def __init__(self, report, rules, extraction):
        self.report = report
        self.rules = rules
        self.extraction = extraction
        self.limits = rules.limits
        self.name = rules.name

    def net_name(self, net):
        return self.extraction.names.get(net, f"net{net}")

    def port_net(self, port):
        entry = self.extraction.labels.get(port)
        if entry is None or not entry["nets"]:
            raise GroupError(f"port {port} has no label on metal")
        if len(entry["nets"]) > 1:
            raise GroupError(f"port {port} labels {len(entry['nets'])} separate nets")
        return next(iter(entry["nets"]))

    def run(self):
        self.check_devices()
        self.check_ports()
        for group in self.rules.groups:
            self.check_group(group)
        self.check_ring()

    def check_devices(self):
        devices = self.extraction.devices
        counts = {kind: sum(device.kind == kind for device in devices) for kind in ("nmos", "pmos")}
        odd = self.extraction.odd_gates
        text = (f"{self.name} devices: {counts['nmos']} nmos, {counts['pmos']} pmos, "
                f"{self.extraction.resistors.count()} resistor bodies")
        if not odd.is_empty():
            centre = odd.bbox().center()
            dbu = self.extraction.dbu
            text += (f", {odd.count()} gates that are no LV MOS (first near "
                     f"{centre.x * dbu:.2f}, {centre.y * dbu:.2f})")
        self.report.line(bool(devices) and odd.is_empty(), text)

    def check_ports(self):
        problems = []
        owners = {}
        for port in self.rules.ports:
            entry = self.extraction.labels.get(port)
            if entry is None:
                problems.append(f"{port} has no label")
                continue
            for x, y in entry["loose"]:
                problems.append(f"{port} label at ({x:.2f}, {y:.2f}) is on no metal")
            if len(entry["nets"]) > 1:
                problems.append(f"{port} labels {len(entry['nets'])} separate nets")
            for net in entry["nets"]:
                owners.setdefault(net, []).append(port)
        for ports in owners.values():
            if len(ports) > 1:
                problems.append(f"{' and '.join(ports)} label one net")
        if problems:
            self.report.line(False, f"{self.name} ports: {', '.join(problems)}")
        else:
            self.report.line(True, f"{self.name} ports: {' '.join(self.rules.ports)} each label one net")

    def matches(self, device, selector):
        if "gate" in selector and device.gate != self.port_net(selector["gate"]):
            return False
        if "drain" in selector and self.port_net(selector["drain"]) not in device.diffusion:
            return False
        if "diode" in selector and device.diode != selector["diode"]:
            return False
        if "name" in selector and not fnmatch.fnmatchcase(device.name, selector["name"]):
            return False
        return True

    def describe(self, selector):
        parts = []
        if "gate" in selector:
            parts.append(f"gate {selector['gate']}")
        if "drain" in selector:
            parts.append(f"drain {selector['drain']}")
        if "diode" in selector:
            parts.append("diode" if selector["diode"] else "no diode")
        if "name" in selector:
            parts.append(f"name {selector['name']}")
        return ", ".join(parts) or "any connection"

    def find_sides(self, group):
        pool = [device for device in self.extraction.devices
                if device.kind == group.device and not device.dummy and self.matches(device, group.select)]
        if group.split:
            if not pool:
                raise GroupError(f"no {group.device} with {self.describe(group.select)}")
            sides = {}
            for device in pool:
                sides.setdefault(tuple(sorted(device.diffusion)), []).append(device)
            if len(sides) < 2:
                raise GroupError(f"all {len(pool)} devices share one drain net")
            common = set.intersection(*(set(key) for key in sides))
            named = []
            for key, members in sides.items():
                nets = [self.net_name(net) for net in key if net not in common] or \
                    [self.net_name(net) for net in key]
                named.append((f"drain {'/'.join(nets)}", members))
            return sorted(named, key=lambda side: side[0])

        named = []
        taken = {}
        for selector in group.sides:
            label = self.describe(selector)
            members = [device for device in pool if self.matches(device, selector)]
            if not members:
                raise GroupError(f"no {group.device} with {label}")
            for device in members:
                if id(device) in taken:
                    raise GroupError(f"{device.where()} is on both sides {taken[id(device)]} and {label}")
                taken[id(device)] = label
            named.append((label, members))
        return named

    def check_group(self, group):
        title = f"{self.name} {group.name}"
        try:
            sides = self.find_sides(group)
        except GroupError as error:
            self.report.line(False, f"{title}: {error}")
            return
        self.check_area(title, sides, group.unit_area)
        self.check_centroid(title, sides, self.limits["centroid_um"])
        self.check_dummies(title, [device for _, members in sides for device in members], group.rows == "across")

    def check_area(self, title, sides, unit_area):
        areas = [sum(device.area for device in members) for _, members in sides]
        limit = self.limits["area_spread"]
        listing = ", ".join(f"{label} {area:.3f} um2 in {len(members)}"
                            for (label, members), area in zip(sides, areas))
        # sides of unequal unit counts compare the gate area of every unit instead
        if unit_area:
            areas = [device.area for _, members in sides for device in members]
        spread = (max(areas) - min(areas)) / max(areas)
        what = "unit area spread" if unit_area else "spread"
        self.report.line(spread <= limit,
                         f"{title} area: {listing}, {what} {100 * spread:.2f}% (limit {100 * limit:.2f}%)")

    def check_centroid(self, title, sides, limit):
        centres = []
        for label, members in sides:
            total = sum(device.area for device in members)
            x = sum(device.area * device.centre[0] for device in members) / total
            y = sum(device.area * device.centre[1] for device in members) / total
            centres.append((label, x, y))
        worst = max(itertools.combinations(centres, 2),
                    key=lambda pair: math.hypot(pair[0][1] - pair[1][1], pair[0][2] - pair[1][2]))
        offset = math.hypot(worst[0][1] - worst[1][1], worst[0][2] - worst[1][2])
        where = ", ".join(f"{label} ({x:.3f}, {y:.3f})" for label, x, y in centres)
        text = f"{title} centroid: {where}, "
        if len(centres) > 2:
            text += f"worst {worst[0][0]} to {worst[1][0]} "
        text += f"{offset:.3f} um apart (limit {limit:.3f} um)"
        self.report.line(offset <= limit, text)

    def check_dummies(self, title, matched, cross=False):
        limit = self.limits["dummy_gap_um"]
        dbu = self.extraction.dbu
        chosen = {id(device) for device in matched}
        problems = []
        widest = 0.0
        # a device's place in its row, and where the row lies
        ahead, beside = (across, along) if cross else (along, across)
        row_of = (lambda device: device.cross_row) if cross else (lambda device: device.row)
        rows = sorted({row_of(device) for device in matched})
        for row in rows:
            members = [device for device in self.extraction.devices if row_of(device) == row]
            members.sort(key=lambda device: ahead(device)[0])
            horizontal = (members[0].axis == 0) != cross
            place = (f"row at {'y' if horizontal else 'x'} "
                     f"{0.5 * dbu * sum(beside(members[0])):.2f} um")
            positions = [index for index, device in enumerate(members) if id(device) in chosen]
            ends = (("low", positions[0], -1), ("high", positions[-1], 1))
            for side, index, step in ends:
                neighbour = index + step
                end_name = ("left" if side == "low" else "right") if horizontal else \
                    ("bottom" if side == "low" else "top")
                if not 0 <= neighbour < len(members):
                    problems.append(f"{place} has no dummy at its {end_name} end")
                    continue
                other = members[neighbour]
                first, second = (other, members[index]) if step < 0 else (members[index], other)
                gap = (ahead(second)[0] - ahead(first)[1]) * dbu
                if not other.dummy:
                    problems.append(f"{place} ends {end_name} in {other.where()}, which is no dummy")
                elif gap > limit:
                    problems.append(f"{place} has its {end_name} dummy {gap:.2f} um away")
                else:
                    widest = max(widest, gap)
        if problems:
            self.report.line(False, f"{title} dummies: {', '.join(problems)} (limit {limit:.2f} um)")
        else:
            self.report.line(True, f"{title} dummies: {len(rows)} row{'s' if len(rows) > 1 else ''} "
                                   f"with a dummy at both ends, gap at most {widest:.2f} um "
                                   f"(limit {limit:.2f} um)")

    def check_ring(self):
        flat = self.extraction.flat
        dbu = self.extraction.dbu
        title = f"{self.name} guard ring"
        taps = flat["ptap"].merged()
        devices = flat["gate"].merged() + self.extraction.resistors
        total = devices.count()

        rings = []
        for polygon in taps.each():
            if polygon.holes() == 0:
                continue
            holes = kdb.Region([kdb.Polygon(list(polygon.each_point_hole(index)))
                                for index in range(polygon.holes())])
            outside = devices.not_inside(holes)
            rings.append((total - outside.count(), polygon.area(), polygon, outside))
        if not rings:
            self.report.line(False, f"{title}: no P+ Activ ring with a hole "
                                    f"({taps.count()} P+ tap shapes, none closed)")
            return
        held, _, ring, outside = max(rings, key=lambda entry: entry[:2])
        box = ring.bbox()
        self.report.line(True, f"{title}: closed P+ ring of {box.width() * dbu:.2f} x "
                               f"{box.height() * dbu:.2f} um")
        self.check_ring_contacts(ring)

        if outside.is_empty():
            self.report.line(True, f"{self.name} ring encloses: all {total} gates and resistor bodies")
        else:
            centre = outside.bbox().center()
            self.report.line(False, f"{self.name} ring encloses: {outside.count()} of {total} gates "
                                    f"and resistor bodies lie outside, near "
                                    f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f})")

    def check_ring_contacts(self, ring):
        flat = self.extraction.flat
        dbu = self.extraction.dbu
        limit = self.limits["ring_contact_reach_um"]
        title = f"{self.name} ring contacts"
        contacts = flat["cont"] & kdb.Region(ring) & flat["metals"][0]
        if contacts.is_empty():
            self.report.line(False, f"{title}: no contact under Metal1 on the ring")
            return
        boxes = numpy.array([[box.left, box.bottom, box.right, box.top]
                             for box in (polygon.bbox() for polygon in contacts.each())], dtype=float)

        # sample the outer and inner edges of the ring
        step = RING_STEP_UM / dbu
        points = []
        for edge in ring.each_edge():
            count = max(1, math.ceil(edge.length() / step))
            for index in range(count):
                fraction = index / count
                points.append((edge.p1.x + fraction * (edge.p2.x - edge.p1.x),
                               edge.p1.y + fraction * (edge.p2.y - edge.p1.y)))
        points = numpy.array(points)
        reach = numpy.full(len(points), numpy.inf)
        for start in range(0, len(boxes), 256):
            chunk = boxes[start:start + 256]
            dx = numpy.maximum(numpy.maximum(chunk[:, 0][None, :] - points[:, 0:1], 0.0),
                               points[:, 0:1] - chunk[:, 2][None, :])
            dy = numpy.maximum(numpy.maximum(chunk[:, 1][None, :] - points[:, 1:2], 0.0),
                               points[:, 1:2] - chunk[:, 3][None, :])
            reach = numpy.minimum(reach, numpy.hypot(dx, dy).min(axis=1))
        worst = int(numpy.argmax(reach))
        distance = reach[worst] * dbu
        x, y = points[worst] * dbu
        self.report.line(distance <= limit,
                         f"{title}: {len(boxes)} under Metal1, ring edge at most {distance:.2f} um "
                         f"from one, worst at ({x:.2f}, {y:.2f}) (limit {limit:.2f} um)")


def check_file(report, path, cells, config):
    path = Path(path)
    if not path.is_file():
        report.line(False, f"{path}: no such file")
        return
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        report.line(False, f"{path}: unreadable ({str(error).splitlines()[0]})")
        return
    tops = [cell for cell in layout.top_cells() if not cell.bbox().empty()]
    if not tops:
        report.line(False, f"{path}: holds no drawn cell")
        return
    for cell in tops:
        rules = cells.get(cell.name)
        if rules is None:
            report.line(False, f"{path}: cell {cell.name} is not in {config}")
            continue
        try:
            extraction = extract(layout, cell)
        except GroupError as error:
            report.line(False, f"{path}: {cell.name} extraction failed ({error})")
            continue
        report.line(True, f"{path}: cell {cell.name} read")
        CellCheck(report, rules, extraction).run()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check matched groups, dummies and guard rings of layouts.")
    parser.add_argument("gds", nargs="+", help="GDS files")
    parser.add_argument("--config", default=str(CONFIG), help="matched groups (default: %(default)s)")
    args = parser.parse_args(argv)

    report = Report()
    try:
        cells = load_config(args.config)
    except ConfigError as error:
        report.line(False, f"{args.config}: {error}")
        cells = None
    if cells is not None:
        for path in args.gds:
            try:
                check_file(report, path, cells, args.config)
            except Exception as error:
                report.line(False, f"{path}: check crashed ({type(error).__name__}: {error})")

    print("LAYOUT CHECK FAIL" if report.failed else "LAYOUT CHECK PASS")
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())
