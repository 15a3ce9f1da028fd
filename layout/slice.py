import pya

from geometry import CENTER, PITCH, Device, box, label, ntap, pcell, ptap, via, via_stack, wire

HEIGHT = 51.65

# Metal4 lines across the pitch, and where the ports leave at the edges
RAILS = {"VDDH": [(0.8, 1.8)], "VB": [(8.1, 8.7)], "VH": [(16.45, 17.15)],
         "VSS": [(26.0, 27.0), (49.75, 50.75)], "VDD": [(39.7, 41.5)], "LATB": [(43.5, 46.05)]}
LINES = {name: (spans[0][0] + spans[0][1]) / 2 for name, spans in RAILS.items()}
C_X = 16.945
CB_X = 22.255
OUTN_X = 34.8
OUTP_X = 35.6

# pair well line above VH, which stops 1 um short of each edge because every slice has a well net of its own
WELL_LINE = (1.0, 18.3, PITCH - 1.0, 19.2)
WELL_Y = 18.75

# preamplifier input pair: each device in two common-centroid halves of PAIR_FINGERS / 2 fingers
PAIR_W = 36.0
PAIR_L = 0.5
PAIR_FINGERS = 8
PAIR_Y = 10.72
PAIR_FINGER = PAIR_W / PAIR_FINGERS
GATE_TRACKS = {"M2": 16.1, "M1": 16.8}
TAIL_Y = 2.4

# well filter: rppd between the tail and pair wells with its heads at the left, MIM over the latch rows
FILTER_X = 5.0
FILTER_Y = 9.65
FILTER_RISER = 4.72
MIM_X = 2.0
MIM_Y = 32.5
MIM_W = 36.0
MIM_L = 18.5
PLATE_X = 3.18


# slice: preamplifier

def draw_preamp(cell):
    # tail well on VDDH with its tie row below, pair well on the filtered well net with the tie row above
    # The two wells lie 2.08 um apart, beyond the 1.8 um of NW.b1, and the filter rppd runs between them.
    tail_well = (2.0, 0.1, PITCH - 2.0, TAIL_Y + 5.62)
    pair_well = (8.36, PAIR_Y - 0.62, PITCH - 8.36, 19.3)
    for x1, y1, x2, y2 in (tail_well, pair_well):
        box(cell, "NWell", x1, y1, x2, y2)
        box(cell, "ThickGateOx", x1, y1, x2, y2)
    ntap(cell, 3.0, 0.8, PITCH - 3.0, 1.8)
    ntap(cell, 8.98, 17.6, PITCH - 8.98, 18.6)

    # tail: 14 fingers of 5 um, sources on VDDH below, drains to a Metal2 track, gate bar VB above
    tail = Device(cell, "pmosHV", 70, 2, 14, CENTER - (14 * 2.38 + 0.3) / 2, TAIL_Y)
    drain_y = TAIL_Y + 2.5
    for i in range(0, 15, 2):
        tail.extend(i, 1.7)
    for i in range(1, 15, 2):
        via(cell, tail.strip(i), drain_y, 1, 2)
    wire(cell, "Metal2", tail.strip(1), drain_y, tail.strip(13), drain_y, 0.6)
    yb = tail.gate_bar(range(0, 14, 2))
    wire(cell, "Metal1", tail.gate(0), yb, tail.gate(13), yb, 0.3)

    # input pair: dummy, M1, M2, M2, M1, dummy; M1 reads VH and drives outn, M2 reads TAP and drives outp
    y = PAIR_Y
    gap = 0.88
    half = PAIR_FINGERS // 2
    finger = PAIR_FINGER
    pitch = PAIR_L + 0.38
    widths = {"dummy": 0.3 + pitch, "M1": 0.3 + half * pitch, "M2": 0.3 + half * pitch}
    names = ("dummy", "M1", "M2", "M2", "M1", "dummy")
    x = CENTER - (sum(widths[name] for name in names) + 5 * gap) / 2
    row = []
    for name in names:
        if name == "dummy":
            row.append((name, Device(cell, "pmosHV", finger, PAIR_L, 1, x, y)))
        else:
            row.append((name, Device(cell, "pmosHV", PAIR_W / 2, PAIR_L, half, x, y)))
        x += widths[name] + gap
    pair = [device for name, device in row if name != "dummy"]

    # sources to the tail bar below the row, drains to one Metal2 track each
    sources = range(0, half + 1, 2)
    drains = range(1, half, 2)
    source_y = y - 0.7
    tracks = {"M1": y + 0.25 * finger, "M2": y + 0.75 * finger}
    for device in pair:
        for i in sources:
            device.extend(i, source_y)
    wire(cell, "Metal1", pair[0].strip(0), source_y, pair[-1].strip(half), source_y, 0.4)
    for name, device in row:
        if name == "dummy":
            continue
        for i in drains:
            via(cell, device.strip(i), tracks[name], 1, 2)
    wire(cell, "Metal2", pair[0].strip(1), tracks["M1"], OUTN_X + 0.2, tracks["M1"], 0.5)
    wire(cell, "Metal2", pair[0].strip(1), tracks["M2"], OUTP_X + 0.2, tracks["M2"], 0.5)

    # tail drains up to the pair's source bar
    for x in (tail.strip(5), tail.strip(9)):
        wire(cell, "Metal2", x, drain_y, x, source_y, 0.4)
        via(cell, x, source_y, 1, 2)

    # gates: TAP on a short track over the middle, VH on a track over the whole row, which rises to the
    # Metal4 line above the centre of each M1 half
    centres = {"M1": [], "M2": []}
    for name, device in row:
        yc = device.gate_bar()
        if name == "dummy":
            continue
        wire(cell, "Metal1", device.gate(0), yc, device.gate(half - 1), yc, 0.3)
        xg = (device.gate(half // 2 - 1) + device.gate(half // 2)) / 2
        centres[name].append(xg)
        level = GATE_TRACKS[name]
        wire(cell, "Metal1", xg, yc, xg, level, 0.3)
        via(cell, xg, level, 1, 2)
    for name, (left, right) in centres.items():
        wire(cell, "Metal2", left, GATE_TRACKS[name], right, GATE_TRACKS[name], 0.4)
    for xg in centres["M1"]:
        via(cell, xg, GATE_TRACKS["M1"], 2, 4)

    # dummies: every terminal to the well tie row above
    for name, device in row:
        if name != "dummy":
            continue
        box(cell, "Metal1", device.strip(0) - 0.08, device.top, device.strip(1) + 0.08, device.gate_y() + 0.15)
        wire(cell, "Metal1", device.gate(0), device.gate_y(), device.gate(0), 17.7, 0.3)


def draw_well_filter(cell):
    # rppd of 2 x 29 um turned to run along x, VDDH head below and well head above
    pcell(cell, "rppd", {"w": "0.5u", "l": "29u", "b": "1"}, FILTER_X, FILTER_Y, rotation=3)
    supply_y = FILTER_Y - 0.93
    well_y = FILTER_Y - 0.25
    via(cell, FILTER_RISER, supply_y, 1, 2)
    wire(cell, "Metal2", FILTER_RISER, supply_y, FILTER_RISER, 1.3, 0.4)
    via(cell, FILTER_RISER, 1.3, 1, 2)
    via(cell, FILTER_RISER, well_y, 1, 3)
    wire(cell, "Metal3", FILTER_RISER, well_y, FILTER_RISER, WELL_Y, 0.4)
    via(cell, FILTER_RISER, WELL_Y, 3, 4)

    # MIM over the latch rows, its Metal5 plate on the VSS line through a tab at each side
    pcell(cell, "cmim", {"w": f"{MIM_W}u", "l": f"{MIM_L}u"}, MIM_X, MIM_Y)
    vss_y = sum(RAILS["VSS"][1]) / 2
    for x1, x2, x in ((0.4, MIM_X - 0.5, 0.9), (MIM_X + MIM_W + 0.5, PITCH - 0.4, PITCH - 0.9)):
        box(cell, "Metal5", x1, vss_y - 0.6, x2, vss_y + 0.6)
        via(cell, x, vss_y, 4, 5)

    # top plate down to the well line on TopMetal1, left of the load and latch outputs
    box(cell, "TopMetal1", PLATE_X - 0.82, WELL_Y, PLATE_X + 0.82, MIM_Y + 1.5)
    via_stack(cell, "Metal4", "TopMetal1", PLATE_X, WELL_Y)


def draw_loads(cell):
    # substrate under the loads tied to VSS
    ptap(cell, 3.0, 20.2, PITCH - 3.0, 21.0)

    # dummy, R1 (outn), dummy, R2 (outp), dummy, all turned to run along x with VSS at the left
    for k in range(5):
        y = 22.0 + 2 * k
        pcell(cell, "rppd", {"w": "1u", "l": "32u", "b": "0"}, CENTER + 16.0, y, rotation=1)
        if k % 2 == 0:
            box(cell, "Metal1", 36.13, y + 0.02, 37.1, y + 0.98)
    box(cell, "Metal1", 3.0, 20.2, 3.72, 31.0)
    box(cell, "Metal1", 36.8, 20.2, 37.1, 31.0)
    for x in (3.36, 36.95):
        via(cell, x, 26.5, 1, 4)

    # load ends to the output risers
    for y, x in ((24.5, 34.8), (28.5, 35.6)):
        via(cell, 36.28, y, 1, 2)
        wire(cell, "Metal2", x, y, 36.28, y, 0.4)
        via(cell, x, y, 2, 3)


def draw_latch(cell):
    # StrongARM input pair in its own well on the latch tail, M3 (INN) left and M2 (INP) right
    box(cell, "NWell", 26.9, 33.6, 34.0, 36.5)
    pair = [Device(cell, "pmos", 4, 0.3, 2, x, 34.0, gate_below=True) for x in (27.34, 30.0)]
    ntap(cell, 32.6, 34.0, 33.6, 36.0)
    for device in pair:
        device.gate_bar()
        wire(cell, "Metal1", device.gate(0), 33.6, device.gate(1), 33.6, 0.3)
        for i in (0, 2):
            via(cell, device.strip(i), 35.0, 1, 2)
    via(cell, 33.1, 35.0, 1, 2)
    wire(cell, "Metal2", pair[0].strip(0), 35.0, 33.1, 35.0, 0.4)
    wire(cell, "Metal2", 29.5, 35.0, 29.5, 39.6, 0.4)
    via(cell, 29.5, 39.6, 1, 2)

    # preamplifier outputs onto the pair gates
    wire(cell, "Metal1", 28.17, 33.6, 28.17, 32.6, 0.3)
    via(cell, 28.17, 32.6, 1, 2)
    wire(cell, "Metal2", 28.17, 32.6, 34.8, 32.6, 0.4)
    via(cell, 34.8, 32.6, 2, 3)
    via(cell, 30.83, 33.6, 1, 2)
    wire(cell, "Metal2", 30.83, 33.6, 35.6, 33.6, 0.4)
    via(cell, 35.6, 33.6, 2, 3)
    outn_y = PAIR_Y + 0.25 * PAIR_FINGER
    outp_y = PAIR_Y + 0.75 * PAIR_FINGER
    wire(cell, "Metal3", OUTN_X, outn_y, OUTN_X, 32.6, 0.4)
    wire(cell, "Metal3", OUTP_X, outp_y, OUTP_X, 33.6, 0.4)
    via(cell, OUTN_X, outn_y, 2, 3)
    via(cell, OUTP_X, outp_y, 2, 3)

    # xn and xp run up on Metal1 into the cross-coupled PMOS and on Metal3 to the resets
    for strip, riser in ((28.17, 28.6), (30.83, 30.4)):
        box(cell, "Metal1", strip - 0.08, 36.0, strip + 0.08, 40.6)
        via(cell, strip, 39.2, 1, 2)
        wire(cell, "Metal2", strip, 39.2, riser, 39.2, 0.4)
        via(cell, riser, 39.2, 2, 3)
        wire(cell, "Metal3", riser, 39.2, riser, 47.9, 0.3)

    # VDD well: tail switch M1, cross PMOS M5 and M4, output inverter PMOS M12 and M14, SR latch PMOS
    box(cell, "NWell", 14.4, 40.1, 35.5, 43.0)
    m12 = Device(cell, "pmos", 1, 0.13, 1, 25.89, 40.6)
    m5 = Device(cell, "pmos", 2, 0.13, 1, 27.51, 40.6)
    m1 = Device(cell, "pmos", 4, 0.13, 2, 28.84, 40.6)
    m4 = Device(cell, "pmos", 2, 0.13, 1, 30.68, 40.6)
    m14 = Device(cell, "pmos", 1, 0.13, 1, 32.30, 40.6)
    box(cell, "pSD", 25.71, 40.3, 33.29, 42.9)
    ntap(cell, 34.0, 40.6, 35.0, 41.6)
    via(cell, 34.5, 41.1, 1, 4)
    for device in (m12, m5, m1, m4, m14):
        device.gate_bar()
    wire(cell, "Metal1", m1.gate(0), 43.0, m1.gate(1), 43.0, 0.3)
    m1.extend(1, 39.45)
    for device, i in ((m12, 0), (m14, 1)):
        device.extend(i, 39.85)
        via(cell, device.strip(i), 40.0, 1, 4)
    for i in (0, 2):
        via(cell, m1.strip(i), 41.0, 1, 2)
    wire(cell, "Metal2", m1.strip(0), 41.0, m1.strip(2), 41.0, 0.4)
    via(cell, 29.5, 41.0, 2, 4)
    for x, y in ((26.55, 41.1), (27.66, 42.2), (31.34, 42.2), (32.45, 41.1)):
        via(cell, x, y, 1, 3)
        wire(cell, "Metal3", x, y, x, 47.9, 0.3)

    # channel on Metal2, gates rise or drop on Metal1
    # LATB runs on both sides of the lp and ln tracks, because a clock track beside only one of them
    # gives the latch an offset of several mV. Q and QB share the lp and ln heights left of the StrongARM.
    tracks = {"LATB": 43.8, "lp": 44.45, "ln": 45.1, "LATB2": 45.75, "RB": 46.4, "SB": 47.05, "Q": 44.45, "QB": 45.1}
    gates = [  # x, from, to track
        (29.5, 43.0, "LATB"), (27.915, 43.0, "lp"), (31.085, 43.0, "ln"),
        (28.855, 47.25, "LATB2"), (30.145, 47.25, "LATB2"), (24.995, 47.25, "LATB2"), (34.005, 47.25, "LATB2"),
        (27.37, 47.25, "lp"), (31.63, 47.25, "ln"),
    ]
    for x, y, net in gates:
        wire(cell, "Metal1", x, y, x, tracks[net], 0.3)
        via(cell, x, tracks[net], 1, 2)
    for x, net in ((26.295, "ln"), (32.705, "lp")):
        wire(cell, "Metal1", x, 42.0, x, 47.25, 0.3)
        via(cell, x, tracks[net], 1, 2)
    for net in ("LATB", "LATB2"):
        wire(cell, "Metal2", 24.995, tracks[net], 34.005, tracks[net], 0.4)
        via(cell, 25.5, tracks[net], 2, 4)
    wire(cell, "Metal2", 27.37, tracks["lp"], 32.705, tracks["lp"], 0.4)
    wire(cell, "Metal2", 26.295, tracks["ln"], 31.63, tracks["ln"], 0.4)
    via(cell, 31.34, tracks["lp"], 2, 3)
    via(cell, 27.66, tracks["ln"], 2, 3)

    # NMOS row: resets M11 M9 M8 M10 on LATB, cross NMOS M7 M6, output inverter NMOS M13 M15
    m11 = Device(cell, "nmos", 0.5, 0.13, 1, 24.59, 47.65, gate_below=True)
    m13 = Device(cell, "nmos", 0.5, 0.13, 1, 25.89, 47.65, gate_below=True)
    m7 = Device(cell, "nmos", 1.5, 0.2, 1, 26.93, 47.65, gate_below=True)
    m9 = Device(cell, "nmos", 0.5, 0.13, 1, 28.45, 47.65, gate_below=True)
    m8 = Device(cell, "nmos", 0.5, 0.13, 1, 29.74, 47.65, gate_below=True)
    m6 = Device(cell, "nmos", 1.5, 0.2, 1, 31.19, 47.65, gate_below=True)
    m15 = Device(cell, "nmos", 0.5, 0.13, 1, 32.30, 47.65, gate_below=True)
    m10 = Device(cell, "nmos", 0.5, 0.13, 1, 33.60, 47.65, gate_below=True)
    for device in (m11, m13, m7, m9, m8, m6, m15, m10):
        device.gate_bar()
    for x in (26.55, 27.66, 28.6, 30.4, 31.34, 32.45):
        via(cell, x, 47.9, 1, 3)
    for near, far, j in ((m7.strip(1), m11, 1), (m6.strip(0), m10, 0)):
        far.extend(j, 48.9)
        via(cell, near, 48.75, 1, 2)
        via(cell, far.strip(j), 48.75, 1, 2)
        wire(cell, "Metal2", near, 48.75, far.strip(j), 48.75, 0.4)
    for device, i in ((m11, 0), (m13, 0), (m7, 0), (m9, 1), (m8, 0), (m6, 1), (m15, 1), (m10, 1)):
        device.extend(i, 50.3)

    draw_sr_latch(cell, tracks)

    # VSS rail on Metal1 with the NMOS ties under it
    box(cell, "Metal1", 15.8, 49.9, 35.0, 50.6)
    ptap(cell, 15.8, 49.85, 35.0, 50.65)
    for x in (19.6, 25.5, 30.0, 34.2):
        via(cell, x, 50.25, 1, 4)


def draw_sr_latch(cell, tracks):
    # columns: SB (M1, M3), QB (M2, M4), Q (M6, M8), RB (M5, M7)
    columns = [17.2, 18.8, 20.4, 22.0]
    pmos = [Device(cell, "pmos", 1, 0.13, 1, x - 0.405, 40.6) for x in columns]
    nmos = [Device(cell, "nmos", 1, 0.13, 1, x - 0.405, 47.65, gate_below=True) for x in columns]
    ntap(cell, 15.0, 40.6, 16.0, 41.6)
    via(cell, 15.5, 41.1, 1, 4)
    for x, device in zip(columns, pmos):
        device.gate_bar()
        wire(cell, "Metal1", x, 42.0, x, 47.25, 0.3)
    for device in nmos:
        device.gate_bar()

    # PMOS: VDD on the outer strips, Q and QB joined between the pairs
    for device, i in ((pmos[0], 0), (pmos[1], 1), (pmos[2], 0), (pmos[3], 1)):
        device.extend(i, 39.85)
        via(cell, device.strip(i), 40.0, 1, 4)
    for left, right, x_riser, net in ((pmos[0], pmos[1], 18.0, "Q"), (pmos[2], pmos[3], 21.2, "QB")):
        wire(cell, "Metal1", left.strip(1), 41.1, right.strip(0), 41.1, 0.3)
        via(cell, x_riser, 41.1, 1, 3)
        wire(cell, "Metal3", x_riser, 41.1, x_riser, tracks[net], 0.3)
        via(cell, x_riser, tracks[net], 2, 3)

    # NMOS: two series stacks, Q and QB on the outer strips, VSS in the middle
    for left, right in ((nmos[0], nmos[1]), (nmos[2], nmos[3])):
        wire(cell, "Metal1", left.strip(1), 48.15, right.strip(0), 48.15, 0.3)
    nmos[1].extend(1, 50.3)
    nmos[2].extend(0, 50.3)
    for x, net in ((nmos[0].strip(0), "Q"), (nmos[3].strip(1), "QB")):
        via(cell, x, 48.15, 1, 3)
        via(cell, x, tracks[net], 2, 3)
        box(cell, "Metal3", x - 0.15, tracks[net], x + 0.15, HEIGHT)

    # Q track to the Q column, QB track to the QB column, SB and RB from the StrongARM outputs
    wire(cell, "Metal2", nmos[0].strip(0), tracks["Q"], columns[2], tracks["Q"], 0.4)
    via(cell, columns[2], tracks["Q"], 1, 2)
    wire(cell, "Metal2", columns[1], tracks["QB"], nmos[3].strip(1), tracks["QB"], 0.4)
    via(cell, columns[1], tracks["QB"], 1, 2)
    wire(cell, "Metal2", columns[0], tracks["SB"], 26.55, tracks["SB"], 0.4)
    via(cell, columns[0], tracks["SB"], 1, 2)
    via(cell, 26.55, tracks["SB"], 2, 3)
    wire(cell, "Metal2", columns[3], tracks["RB"], 32.45, tracks["RB"], 0.4)
    via(cell, columns[3], tracks["RB"], 1, 2)
    via(cell, 32.45, tracks["RB"], 2, 3)


def draw_lines(cell):
    """Horizontal Metal4 lines across the whole pitch, so that neighbouring slices join."""
    for name, spans in RAILS.items():
        for y1, y2 in spans:
            box(cell, "Metal4", 0, y1, PITCH, y2)
        label(cell, "Metal4", name, 0.5, LINES[name])

    box(cell, "Metal4", *WELL_LINE)

    # second VSS line strapped on Metal3 at the left edge
    wire(cell, "Metal3", 1.0, 26.5, 1.0, 50.25, 0.4)
    via(cell, 1.0, 26.5, 3, 4)
    via(cell, 1.0, 50.25, 3, 4)

    # preamplifier stacks: VDDH ties, well ties, VB from the tail gate bar, TAP
    for x in (9.0, 16.0, 24.0, 31.0):
        via(cell, x, 1.3, 1, 4)
    for x in (10.0, 16.0, 24.0, 30.0):
        via(cell, x, 18.4, 1, 4)
    gate_y = TAIL_Y + 5.4
    for x in (6.0, 34.0):
        via(cell, x, gate_y, 1, 4)
        box(cell, "Metal4", x - 0.2, gate_y, x + 0.2, LINES["VB"])
    box(cell, "Metal3", CENTER - 0.2, 0, CENTER + 0.2, 16.1)
    via(cell, CENTER, 16.1, 2, 3)
    label(cell, "Metal3", "TAP", CENTER, 0.3)
    label(cell, "Metal3", "C", C_X, HEIGHT - 0.2)
    label(cell, "Metal3", "CB", CB_X, HEIGHT - 0.2)
    label(cell, "Metal3", "outn", 34.8, 20.0)
    label(cell, "Metal3", "outp", 35.6, 20.0)


def draw_slice(layout):
    cell = layout.create_cell("slice")
    draw_preamp(cell)
    draw_well_filter(cell)
    draw_loads(cell)
    draw_latch(cell)
    draw_lines(cell)
    return cell


def draw_slice_pair(layout, slice_cell):
    cell = layout.create_cell("slice_pair")
    for k in range(2):
        cell.insert(pya.DCellInstArray(slice_cell.cell_index(), pya.DTrans(pya.DVector(k * PITCH, 0))))
        label(cell, "Metal3", f"TAP{k + 1}", k * PITCH + CENTER, 0.3)
        label(cell, "Metal3", f"C{k + 1}", k * PITCH + C_X, HEIGHT - 0.2)
        label(cell, "Metal3", f"CB{k + 1}", k * PITCH + CB_X, HEIGHT - 0.2)
    for name, y in LINES.items():
        label(cell, "Metal4", name, 0.5, y)
    return cell
