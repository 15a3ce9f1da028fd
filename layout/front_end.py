from geometry import Device, box, contact, label, ntap, pcell, ptap, via, via_stack, wire

# rows, bottom to top: guard ring, VIN line, VSS rail, NMOS row, track channel, PMOS row, VDDH rail, guard ring
RING = 1.0
VIN_Y = 2.1
VSS_RAIL = (2.9, 3.7)
NMOS_Y = 4.6
TRACK_Y = 12.4
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.36
PMOS_Y = 22.4
VDDH_RAIL = (29.6, 30.6)
WELL_LEFT = 2.0
HEIGHT = 33.4

# channel tracks on Metal3, one a net; the clock ports leave at the left edge
TRACKS = ["TRK", "TRKB", "TRKH", "TRKHB", "track_input", "track_mirror", "track_drive",
          "hold_input", "hold_mirror", "hold_drive"]
PORT_TRACKS = ["TRK", "TRKB", "TRKH", "TRKHB"]

# level shifter: name, w, l, ng, strip nets, gate net
NMOS = [
    ("M16", 1, 0.45, 1, ["VSS", "TRKHB"], "TRK"),
    ("M1", 10, 0.45, 2, ["VSS", "track_input", "VSS"], "TRK"),
    ("M2", 4, 0.45, 1, ["track_input", "track_mirror"], "TRKHB"),
    ("M6", 6, 0.45, 1, ["VSS", "track_drive"], "TRKB"),
    ("M7", 2, 0.45, 1, ["VSS", "TRKHB"], "track_drive"),
    ("M15", 1, 0.45, 1, ["VSS", "TRKH"], "TRKB"),
    ("M14", 5, 0.45, 1, ["VSS", "TRKH"], "hold_drive"),
    ("M13", 6, 0.45, 1, ["VSS", "hold_drive"], "TRK"),
    ("M9", 4, 0.45, 1, ["hold_input", "hold_mirror"], "TRKH"),
    ("M8", 10, 0.45, 2, ["VSS", "hold_input", "VSS"], "TRKB"),
]
PMOS = [
    ("M18", 0.4, 0.4, 1, ["VDDH", "TRKHB"], "TRKH"),
    ("M3", 1, 0.4, 1, ["VDDH", "track_mirror"], "track_mirror"),
    ("M4", 6, 0.4, 1, ["VDDH", "TRKH"], "track_mirror"),
    ("M5", 2, 0.4, 1, ["VDDH", "track_drive"], "track_mirror"),
    ("M12", 2, 0.4, 1, ["VDDH", "hold_drive"], "hold_mirror"),
    ("M11", 2.75, 0.4, 1, ["VDDH", "TRKHB"], "hold_mirror"),
    ("M10", 1, 0.4, 1, ["VDDH", "hold_mirror"], "hold_mirror"),
    ("M17", 0.4, 0.4, 1, ["VDDH", "TRKH"], "TRKHB"),
]

# sample-and-hold: switch between its two dummies, each dummy the same space from the switch
SWITCH = ("M1", 12, 0.45, 2, ["VIN", "VH", "VIN"], "TRKH")
DUMMIES = [("M2", 6, 0.45, 1, ["VIN", "VIN"], "TRKHB"), ("M3", 5.3, 0.45, 1, ["VH", "VH"], "TRKHB")]
HOLD_MIM = 9.8

# space left of each device for its gate contact, and between devices
GATE_SPACE = 0.9
DEVICE_SPACE = 0.9


def footprint(l, ng):
    """Diffusion width of a PCell transistor, as the kit draws it."""
    return ng * (l + 0.38) + 0.3


class Row:
    """Transistors placed left to right, each with its gate contact to its left."""

    def __init__(self, cell, kind, y, gate_below):
        self.cell, self.kind, self.y, self.gate_below = cell, kind, y, gate_below
        self.stubs = []

    def place(self, x, spec, y=None):
        name, w, l, ng, strips, gate = spec
        gate_x = x + 0.3
        x0 = x + GATE_SPACE
        device = Device(self.cell, self.kind, w, l, ng, x0, self.y if y is None else y, self.gate_below)
        yc = self.gate(device, gate_x)
        self.stubs.append((gate, gate_x, yc, "gate"))
        for i, net in enumerate(strips):
            self.stubs.append((net, device.strip(i), device, "strip"))
        return device, x0 + footprint(l, ng) + DEVICE_SPACE

    def gate(self, device, gate_x):
        """Poly bar over every finger on the channel side, run out to a contact left of the device."""
        cell, yc = self.cell, device.gate_y()
        last = device.gate(device.ng - 1) + max(device.l / 2, 0.15)
        box(cell, "GatPoly", gate_x - 0.15, yc - 0.15, last, yc + 0.15)
        edge = device.y if device.gate_below else device.top
        for i in range(device.ng):
            box(cell, "GatPoly", device.gate(i) - device.l / 2, edge, device.gate(i) + device.l / 2, yc)
        contact(cell, gate_x, yc)
        return yc


def track_y(net):
    return TRACK_Y + TRACKS.index(net) * TRACK_PITCH


def draw_level_shifter(cell, x):
    """NMOS row from x with stubs up on Metal2, PMOS row with stubs down on Metal4, both onto Metal3 tracks."""
    reach = {}

    nmos = Row(cell, "nmosHV", NMOS_Y, gate_below=False)
    for spec in NMOS:
        _, x = nmos.place(x, spec)
    right = x
    for net, sx, where, kind in nmos.stubs:
        if net == "VSS":
            where.extend([i for i in range(where.ng + 1) if where.strip(i) == sx][0], sum(VSS_RAIL) / 2)
            continue
        start = where if kind == "gate" else where.top - 0.35
        via(cell, sx, start, 1, 2)
        wire(cell, "Metal2", sx, start, sx, track_y(net), 0.3)
        via(cell, sx, track_y(net), 2, 3)
        reach.setdefault(net, []).append(sx)

    pmos = Row(cell, "pmosHV", PMOS_Y, gate_below=True)
    x = WELL_LEFT + 0.8
    for spec in PMOS:
        _, x = pmos.place(x, spec)
    well_right = x
    for net, sx, where, kind in pmos.stubs:
        if net == "VDDH":
            where.extend([i for i in range(where.ng + 1) if where.strip(i) == sx][0], sum(VDDH_RAIL) / 2)
            continue
        start = where if kind == "gate" else PMOS_Y + 0.2
        via(cell, sx, start, 1, 4)
        wire(cell, "Metal4", sx, start, sx, track_y(net), 0.3)
        via(cell, sx, track_y(net), 3, 4)
        reach.setdefault(net, []).append(sx)
    return reach, right, well_right


def draw_sample_hold(cell, x):
    """Dummy on VIN, switch, dummy on VH, centred on one line, with VIN on Metal2 low and VH on Metal4 high."""
    reach = {}
    row = Row(cell, "nmosHV", NMOS_Y, gate_below=False)
    height = SWITCH[1] / SWITCH[3]
    for spec in (DUMMIES[0], SWITCH, DUMMIES[1]):
        finger = spec[1] / spec[3]
        _, x = row.place(x, spec, y=NMOS_Y + (height - finger) / 2)
    right = x

    vin_y = NMOS_Y + 0.6
    vh_y = NMOS_Y + height - 1.0
    vin_x, vh_x = [], []
    for net, sx, where, kind in row.stubs:
        if kind == "gate":
            via(cell, sx, where, 1, 2)
            wire(cell, "Metal2", sx, where, sx, track_y(net), 0.3)
            via(cell, sx, track_y(net), 2, 3)
            reach.setdefault(net, []).append(sx)
        elif net == "VIN":
            via(cell, sx, vin_y, 1, 2)
            vin_x.append(sx)
        else:
            via(cell, sx, vh_y, 1, 4)
            vh_x.append(sx)

    # VIN: Metal2 bar over its strips, down on Metal3 to the line that leaves at the left edge
    wire(cell, "Metal2", min(vin_x), vin_y, max(vin_x), vin_y, 0.4)
    drop = min(vin_x) - 0.8
    wire(cell, "Metal2", drop, vin_y, min(vin_x), vin_y, 0.4)
    via(cell, drop, vin_y, 2, 3)
    wire(cell, "Metal3", drop, vin_y, drop, VIN_Y, 0.5)
    wire(cell, "Metal3", 0, VIN_Y, drop, VIN_Y, 0.5)
    via(cell, drop, VIN_Y, 2, 3)
    label(cell, "Metal3", "VIN", 0.3, VIN_Y)
    return reach, vh_x, vh_y, right


def draw_hold_mim(cell, x, vh_x, vh_y):
    """Hold MIM with its top plate on VH and its Metal5 plate tied down to the guard ring."""
    plate_x = x + 3.0
    plate_y = NMOS_Y
    pcell(cell, "cmim", {"w": f"{HOLD_MIM}u", "l": f"{HOLD_MIM}u"}, plate_x, plate_y)

    # VH: Metal4 from the strips past the plate to the right edge, up to TopMetal1 beside the plate
    right = plate_x + HOLD_MIM + 2.0
    wire(cell, "Metal4", min(vh_x), vh_y, right + RING, vh_y, 0.6)
    via_stack(cell, "Metal4", "TopMetal1", x + 0.8, vh_y)
    box(cell, "TopMetal1", x + 0.8 - 0.82, vh_y - 1.0, plate_x + 1.0, vh_y + 1.0)
    label(cell, "Metal4", "VH", right + RING - 0.3, vh_y)

    # bottom plate down to the ring
    centre = plate_x + HOLD_MIM / 2
    box(cell, "Metal5", centre - 1.5, RING / 2, centre + 1.5, plate_y)
    via_stack(cell, "Metal1", "Metal5", centre, RING / 2, columns=4)
    return right


def draw_tracks(cell, reach, left):
    for net in TRACKS:
        if net not in reach:
            continue
        y = track_y(net)
        start = left if net in PORT_TRACKS else min(reach[net])
        wire(cell, "Metal3", start, y, max(reach[net]), y, TRACK_WIDTH)
        if net in PORT_TRACKS:
            label(cell, "Metal3", net, left + 0.3, y)


def draw_ring(cell, width):
    for x1, y1, x2, y2 in ((0, 0, width, RING), (0, HEIGHT - RING, width, HEIGHT),
                           (0, RING + 0.5, RING, HEIGHT - RING - 0.5),
                           (width - RING, RING + 0.5, width, HEIGHT - RING - 0.5)):
        pcell(cell, "ptap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)
        box(cell, "Metal1", x1, y1, x2, y2)
    for x in (0, width - RING):
        box(cell, "Metal1", x, 0, x + RING, HEIGHT)
    label(cell, "Metal1", "VSS", 0.5, HEIGHT / 2)


def draw_front_end(layout):
    cell = layout.create_cell("front_end")
    reach, right, well_right = draw_level_shifter(cell, 2.0)
    hold_reach, vh_x, vh_y, right = draw_sample_hold(cell, right + 1.0)
    for net, xs in hold_reach.items():
        reach.setdefault(net, []).extend(xs)
    right = draw_hold_mim(cell, right, vh_x, vh_y)
    width = right + RING

    # VSS rail on the NMOS ties, strapped to the ring at both ends
    ptap(cell, RING + 1.0, VSS_RAIL[0], width - RING - 1.0, VSS_RAIL[1])
    box(cell, "Metal1", RING, VSS_RAIL[0] + 0.1, width - RING, VSS_RAIL[1] - 0.1)

    # VDDH rail on the well ties, out to the left edge on Metal3
    ntap(cell, WELL_LEFT + 0.8, VDDH_RAIL[0], well_right, VDDH_RAIL[1])
    rail = sum(VDDH_RAIL) / 2
    via(cell, WELL_LEFT + 1.4, rail, 1, 3, columns=2)
    wire(cell, "Metal3", 0, rail, WELL_LEFT + 1.4, rail, 0.8)
    label(cell, "Metal3", "VDDH", 0.3, rail)
    box(cell, "NWell", WELL_LEFT, PMOS_Y - 1.3, well_right + 0.8, VDDH_RAIL[1] + 0.8)

    # thick oxide over every device
    box(cell, "ThickGateOx", RING + 0.6, NMOS_Y - 0.52, width - RING - 0.6, VDDH_RAIL[1] + 1.2)

    draw_tracks(cell, reach, 0)
    draw_ring(cell, width)
    return cell
