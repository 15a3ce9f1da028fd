from geometry import Device, box, label, pcell, ntap, ptap, via, via_stack, wire

# hv PMOS row on VDDH at y = 0 with its drain tracks below, hv NMOS row above with gates facing down,
# so the channel between the rows carries every gate net
PMOS_Y = 0.0
NMOS_Y = 12.0
GAP = 1.2
TRACK = 0.8
JOIN_PITCH = 1.2

LOW_TRACKS = ["IBIAS", "mirror_top", "VB", "mirror", "pd_high_n", "pd_high"]
CHANNEL_TRACKS = ["IBIAS", "VB", "pd_high_n", "pd_high", "mirror", "PD", "pd_n"]
HIGH_TRACKS = ["mirror", "VB", "pd_high_n", "pd_high"]

MIM_SIDE = 26.0
LEFT_EDGE = -12.0


class Rows:
    """Metal2 tracks of the three channels, and the points on each that a net must reach."""

    def __init__(self, cell):
        self.cell = cell
        self.y = {}
        for k, net in enumerate(LOW_TRACKS):
            self.y[("low", net)] = PMOS_Y - 0.9 - k * TRACK
        for k, net in enumerate(CHANNEL_TRACKS):
            self.y[("channel", net)] = 6.2 + k * TRACK
        for k, net in enumerate(HIGH_TRACKS):
            self.y[("high", net)] = NMOS_Y + 4.0 + 0.9 + k * TRACK
        self.points = {key: [] for key in self.y}

    def drop(self, device, strip, channel, net):
        """Run a source or drain strip on Metal1 to its track and put a via there."""
        y = self.y[(channel, net)]
        device.extend(strip, y)
        via(self.cell, device.strip(strip), y, 1, 2)
        self.points[(channel, net)].append(device.strip(strip))

    def gate(self, device, net):
        """Gate bar across every finger, and one Metal1 riser from its middle to the channel track."""
        yc = device.gate_bar()
        wire(self.cell, "Metal1", device.gate(0), yc, device.gate(device.ng - 1), yc, 0.3)
        x = device.gate(device.ng // 2)
        y = self.y[("channel", net)]
        wire(self.cell, "Metal1", x, yc, x, y, 0.3)
        via(self.cell, x, y, 1, 2)
        self.points[("channel", net)].append(x)

    def join(self, net, x):
        """A Metal3 column at x through every track of the net."""
        ys = [y for (channel, name), y in self.y.items() if name == net and self.points[(channel, name)]]
        if len(ys) < 2:
            return
        wire(self.cell, "Metal3", x, min(ys), x, max(ys), 0.4)
        for (channel, name), y in self.y.items():
            if name == net and self.points[(channel, name)]:
                via(self.cell, x, y, 2, 3)
                self.points[(channel, name)].append(x)

    def draw(self):
        for (channel, net), xs in self.points.items():
            if len(xs) > 1:
                wire(self.cell, "Metal2", min(xs), self.y[(channel, net)], max(xs), self.y[(channel, net)], 0.4)


def tie_dummy(cell, device, rail_y):
    """Short a one-finger dummy's gate, source and drain together and run both strips to the rail."""
    yc = device.gate_bar()
    edge = device.y if device.gate_below else device.top
    box(cell, "Metal1", device.strip(0) - 0.08, edge, device.strip(1) + 0.08, yc + (-0.15 if device.gate_below else 0.15))
    for i in (0, 1):
        device.extend(i, rail_y)


def draw_bias(layout):
    cell = layout.create_cell("bias")
    rows = Rows(cell)

    # hv PMOS row, every source and body on VDDH: dummy, M1, M2, dummy, M5, M6, M14, M10, M11
    rail_low = PMOS_Y - 0.9 - len(LOW_TRACKS) * TRACK - 0.6
    x = 2.0
    placed = {}
    for name, w, l, ng in (("dummy_left", 5, 2, 1), ("M1", 10, 2, 2), ("M2", 9.8, 2, 2), ("dummy_right", 5, 2, 1),
                           ("M5", 40, 2, 8), ("M6", 4, 0.5, 1), ("M14", 2, 0.5, 1), ("M10", 0.5, 2, 1),
                           ("M11", 0.5, 2, 1)):
        placed[name] = Device(cell, "pmosHV", w, l, ng, x, PMOS_Y)
        x += 0.3 + ng * (l + 0.38) + (0.3 if name in ("M1", "M2", "dummy_left") else GAP)
    pmos_right = x - GAP

    for name in ("dummy_left", "dummy_right"):
        tie_dummy(cell, placed[name], rail_low)
    for name, ng in (("M1", 2), ("M2", 2), ("M5", 8), ("M6", 1), ("M10", 1), ("M11", 1)):
        for i in range(0, ng + 1, 2):
            placed[name].extend(i, rail_low)
    rows.drop(placed["M1"], 1, "low", "IBIAS")
    rows.drop(placed["M2"], 1, "low", "mirror_top")
    for i in range(1, 8, 2):
        rows.drop(placed["M5"], i, "low", "VB")
    rows.drop(placed["M6"], 1, "low", "VB")
    rows.drop(placed["M14"], 0, "low", "mirror_top")
    rows.drop(placed["M14"], 1, "low", "mirror")
    rows.drop(placed["M10"], 1, "low", "pd_high_n")
    rows.drop(placed["M11"], 1, "low", "pd_high")
    for name, net in (("M1", "IBIAS"), ("M2", "IBIAS"), ("M5", "VB"), ("M6", "pd_high_n"), ("M14", "pd_high"),
                      ("M10", "pd_high"), ("M11", "pd_high_n")):
        rows.gate(placed[name], net)

    # VDDH ties along the bottom, under one well with the whole row
    ntap(cell, 1.0, rail_low - 0.5, pmos_right + 1.0, rail_low + 0.5)
    box(cell, "NWell", 0.3, rail_low - 1.2, pmos_right + 1.7, PMOS_Y + 5.0 + 0.62)

    # hv NMOS row, sources and substrate on VSS: dummy, M3, M4, dummy, M7, M12, M13
    rail_high = rows.y[("high", HIGH_TRACKS[-1])] + 1.1
    x = 2.0
    for name, w, l, ng in (("dummy_bottom", 4, 4, 1), ("M3", 4, 4, 1), ("M4", 16, 4, 4), ("dummy_top", 4, 4, 1),
                           ("M7", 1, 0.5, 1), ("M12", 2, 0.5, 1), ("M13", 2, 0.5, 1)):
        placed[name] = Device(cell, "nmosHV", w, l, ng, x, NMOS_Y, gate_below=True)
        x += 0.3 + ng * (l + 0.38) + (0.3 if name in ("dummy_bottom", "M3", "M4") else GAP)
    nmos_right = x - GAP

    for name in ("dummy_bottom", "dummy_top"):
        tie_dummy(cell, placed[name], rail_high)
    for name, ng in (("M3", 1), ("M4", 4), ("M7", 1), ("M12", 1), ("M13", 1)):
        for i in range(0, ng + 1, 2):
            placed[name].extend(i, rail_high)
    rows.drop(placed["M3"], 1, "high", "mirror")
    for i in (1, 3):
        rows.drop(placed["M4"], i, "high", "VB")
    rows.drop(placed["M7"], 1, "high", "mirror")
    rows.drop(placed["M12"], 1, "high", "pd_high_n")
    rows.drop(placed["M13"], 1, "high", "pd_high")
    for name, net in (("M3", "mirror"), ("M4", "mirror"), ("M7", "pd_high"), ("M12", "PD"), ("M13", "pd_n")):
        rows.gate(placed[name], net)
    ptap(cell, 1.0, rail_high - 0.5, nmos_right + 1.0, rail_high + 0.5)

    # thick oxide over both hv rows
    right = max(pmos_right, nmos_right) + 1.6
    box(cell, "ThickGateOx", 0.3, rail_low - 1.2, right + 0.1, rail_high + 1.1)

    # columns joining each net's tracks, right of the rows
    columns = {}
    for k, net in enumerate(("IBIAS", "mirror_top", "mirror", "pd_high_n", "pd_high", "VB")):
        columns[net] = right + 1.5 + k * JOIN_PITCH
        rows.join(net, columns[net])

    # PD inverter in lv devices, left of the hv rows
    draw_inverter(cell, rows, rail_high)

    # VB filter MIM right of the columns, bottom plate on VB, top plate on VDDH down to the tie rail
    mim_x = columns["VB"] + 3.0
    mim_y = PMOS_Y - 2.0
    middle = mim_y + MIM_SIDE / 2
    pcell(cell, "cmim", {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"}, mim_x, mim_y)
    wire(cell, "Metal3", columns["VB"], max(rows.y[("high", "VB")], middle), columns["VB"], middle, 0.4)
    via_stack(cell, "Metal3", "Metal5", columns["VB"], middle)
    box(cell, "Metal5", columns["VB"] - 0.5, middle - 0.5, mim_x, middle + 0.5)
    supply_x = mim_x + MIM_SIDE / 2
    box(cell, "Metal1", pmos_right, rail_low - 0.47, supply_x + 1.0, rail_low + 0.47)
    via_stack(cell, "Metal1", "TopMetal1", supply_x, rail_low)
    box(cell, "TopMetal1", supply_x - 1.0, rail_low - 1.0, supply_x + 1.0, mim_y + 2.0)

    # ports at the edges
    edge = LEFT_EDGE
    box(cell, "Metal1", edge, rail_low - 0.47, 1.2, rail_low + 0.47)
    label(cell, "Metal1", "VDDH", edge + 0.3, rail_low)
    box(cell, "Metal1", edge, rail_high - 0.47, 1.2, rail_high + 0.47)
    label(cell, "Metal1", "VSS", edge + 0.3, rail_high)
    for net in ("IBIAS", "PD"):
        rows.points[("channel", net)].append(edge + 0.2)
        label(cell, "Metal2", net, edge + 0.3, rows.y[("channel", net)])
    label(cell, "Metal5", "VB", mim_x + MIM_SIDE + 0.3, middle)

    rows.draw()
    return cell


def draw_inverter(cell, rows, rail_high):
    """PD to pd_n on VDD, one lv PMOS in its own well and one lv NMOS, left of the thick oxide."""
    pmos = Device(cell, "pmos", 1, 0.13, 1, -10.0, 2.0)
    nmos = Device(cell, "nmos", 0.5, 0.13, 1, -6.5, 2.0)
    box(cell, "NWell", -11.0, -0.4, -8.3, 3.7)
    ntap(cell, -10.6, 0.0, -8.6, 1.0)
    ptap(cell, -7.0, 0.0, -5.2, 1.0)
    for device in (pmos, nmos):
        device.extend(0, 0.5)
        device.extend(1, 1.5)
        via(cell, device.strip(1), 1.5, 1, 2)
        rows.gate(device, "PD")

    # pd_n up to its channel track on Metal3
    column = -4.5
    wire(cell, "Metal2", pmos.strip(1), 1.5, column, 1.5, 0.4)
    via(cell, column, 1.5, 2, 3)
    wire(cell, "Metal3", column, 1.5, column, rows.y[("channel", "pd_n")], 0.4)
    via(cell, column, rows.y[("channel", "pd_n")], 2, 3)
    rows.points[("channel", "pd_n")].append(column)

    # VDD to the left edge, VSS up to the NMOS tie rail
    box(cell, "Metal1", LEFT_EDGE, 0.2, -10.44, 0.8)
    label(cell, "Metal1", "VDD", LEFT_EDGE + 0.3, 0.5)
    wire(cell, "Metal1", -6.9, 0.5, -6.9, rail_high, 0.4)
