# Crude layouts for tests/test_layout_check.py, with no regard for DRC.
# Each terminal climbs on its own Metal2 column to its net's Metal1 track above
# the rows, so the rows are staggered in x to keep the columns apart. A row
# drawn across has its devices side by side across the channel, and a number
# among a row's entries leaves that much empty space.

from dataclasses import dataclass, field

import klayout.db as kdb

from skyspiral.kit import layer

ACTIV = layer("Activ")
GATPOLY = layer("GatPoly")
CONT = layer("Cont")
METAL1 = layer("Metal1")
METAL1_TEXT = layer("Metal1.text")
TEXT = layer("TEXT")
METAL2 = layer("Metal2")
PSD = layer("pSD")
VIA1 = layer("Via1")
NWELL = layer("NWell")

PORTS = ["INP", "INN", "OUT", "VBN", "VDD", "VSS"]
SD_LENGTH = 0.8
ISLAND_SPACE = 0.6
ROW_SPACE = 3.0
TRACK_PITCH = 1.0
GATE_REACH = 0.9


@dataclass
class Device:
    gate: str
    left: str
    right: str
    w: float
    l: float
    name: str = ""


@dataclass
class Row:
    kind: str
    tokens: str
    devices: dict
    across: bool = False


@dataclass
class Case:
    rows: list
    ring: bool = True
    ring_gap: bool = False
    ring_contacts: bool = True
    outside: bool = False
    labels: list = field(default_factory=lambda: list(PORTS))
    cell: str = "ota_lin"


def ota_lin_case(pair="D A B B A D", tail="D T U U T D", mirror="D P Q Q P D", **options):
    rows = [
        Row("nmos", tail, {
            "T": Device("VBN", "VSS", "S1", 4.0, 4.0),
            "U": Device("VBN", "VSS", "S2", 4.0, 4.0),
            "V": Device("VBN", "VSS", "S3", 3.6, 4.0),
            "D": Device("VSS", "VSS", "VSS", 4.0, 4.0),
        }),
        Row("nmos", pair, {
            "A": Device("INP", "S1", "D1", 5.0, 2.0),
            "a": Device("INP", "S1", "D1", 4.5, 2.0),
            "B": Device("INN", "S2", "OUT", 5.0, 2.0),
            "b": Device("INN", "S2", "OUT", 4.5, 2.0),
            "D": Device("VSS", "VSS", "VSS", 5.0, 2.0),
        }),
        Row("pmos", mirror, {
            "P": Device("D1", "VDD", "D1", 10.0, 2.0),
            "Q": Device("D1", "VDD", "OUT", 10.0, 2.0),
            "D": Device("VDD", "VDD", "VDD", 10.0, 2.0),
        }),
    ]
    return Case([row for row in rows if row.tokens], **options)


class Drawing:
    def __init__(self, cell_name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name)
        self.columns = []

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def contact(self, x, y):
        self.square(CONT, x, y, 0.08)
        self.square(METAL1, x, y, 0.2)

    def terminal(self, net, x, y):
        self.contact(x, y)
        self.square(VIA1, x, y, 0.095)
        self.columns.append((net, x, y))

    def device(self, kind, device, x, y):
        gate_x = x + SD_LENGTH + device.l / 2
        right = x + 2 * SD_LENGTH + device.l
        self.box(ACTIV, x, y, right, y + device.w)
        self.box(GATPOLY, x + SD_LENGTH, y - 0.2, x + SD_LENGTH + device.l, y + device.w + 0.9)
        self.terminal(device.left, x + SD_LENGTH / 2, y + device.w / 2)
        self.terminal(device.right, right - SD_LENGTH / 2, y + device.w / 2)
        self.terminal(device.gate, gate_x, y + device.w + 0.6)
        if kind == "pmos":
            self.box(PSD, x - 0.2, y - 0.2, right + 0.2, y + device.w + 0.2)
        if device.name:
            self.cell.shapes(self.layout.layer(*TEXT)).insert(kdb.DText(device.name, gate_x, y + device.w / 2))
        return right + ISLAND_SPACE

    def device_across(self, kind, device, x, y):
        # channel along y, source below, drain above, gate contact to the right
        top = y + 2 * SD_LENGTH + device.l
        gate_y = y + SD_LENGTH + device.l / 2
        self.box(ACTIV, x, y, x + device.w, top)
        self.box(GATPOLY, x - 0.2, y + SD_LENGTH, x + device.w + GATE_REACH, y + SD_LENGTH + device.l)
        self.terminal(device.left, x + device.w / 4, y + SD_LENGTH / 2)
        self.terminal(device.right, x + 3 * device.w / 4, top - SD_LENGTH / 2)
        self.terminal(device.gate, x + device.w + GATE_REACH - 0.3, gate_y)
        if kind == "pmos":
            self.box(PSD, x - 0.2, y - 0.2, x + device.w + 0.2, top + 0.2)
        return x + device.w + GATE_REACH + ISLAND_SPACE

    def ring(self, x1, y1, x2, y2, gap, contacts):
        width = 0.6
        pieces = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2)]
        middle = (y1 + y2) / 2
        if gap:
            pieces += [(x2 - width, y1, x2, middle - 0.5), (x2 - width, middle + 0.5, x2, y2)]
        else:
            pieces.append((x2 - width, y1, x2, y2))
        for piece in pieces:
            self.box(ACTIV, *piece)
            self.box(PSD, piece[0] - 0.1, piece[1] - 0.1, piece[2] + 0.1, piece[3] + 0.1)
            self.box(METAL1, *piece)
            if not contacts and piece[0] == x2 - width:
                continue
            along_x = piece[2] - piece[0] > piece[3] - piece[1]
            length = (piece[2] - piece[0]) if along_x else (piece[3] - piece[1])
            for index in range(int((length - 0.4) / 0.5) + 1):
                offset = 0.3 + 0.5 * index
                if along_x:
                    self.square(CONT, piece[0] + offset, (piece[1] + piece[3]) / 2, 0.08)
                else:
                    self.square(CONT, (piece[0] + piece[2]) / 2, piece[1] + offset, 0.08)


def draw(case):
    drawing = Drawing(case.cell)
    x = 0.0
    y = 0.0
    for row in case.rows:
        entries = [row.devices[token] for token in row.tokens.split()]
        devices = [entry for entry in entries if isinstance(entry, Device)]
        height = max(2 * SD_LENGTH + device.l if row.across else device.w for device in devices)
        start = x
        for entry in entries:
            if not isinstance(entry, Device):
                x += entry
            elif row.across:
                x = drawing.device_across(row.kind, entry, x, y)
            else:
                x = drawing.device(row.kind, entry, x, y)
        if row.kind == "pmos":
            drawing.box(NWELL, start - 1.0, y - 1.0, x + 0.4, y + height + 1.5)
        y += height + ROW_SPACE
        x += 2.0

    # one Metal1 track per net above the rows
    nets = sorted({net for net, _, _ in drawing.columns}, key=lambda net: (net not in PORTS, net))
    left = -0.5
    right = x
    tracks = {net: y + TRACK_PITCH * index for index, net in enumerate(nets)}
    for net, track in tracks.items():
        drawing.box(METAL1, left, track - 0.2, right, track + 0.2)
        if net in case.labels:
            drawing.cell.shapes(drawing.layout.layer(*METAL1_TEXT)).insert(kdb.DText(net, left + 0.3, track))
    for net, column_x, column_y in drawing.columns:
        drawing.box(METAL2, column_x - 0.15, column_y - 0.2, column_x + 0.15, tracks[net] + 0.2)
        drawing.square(VIA1, column_x, tracks[net], 0.095)

    top = y + TRACK_PITCH * len(nets)
    if case.ring:
        drawing.ring(left - 3.0, -3.0, right + 3.0, top + 3.0, case.ring_gap, case.ring_contacts)
    if case.outside:
        drawing.device("nmos", Device("VSS", "VSS", "VSS", 2.0, 1.0), right + 8.0, 0.0)
    return drawing.layout


def write(case, path):
    draw(case).write(str(path))
    return path
