import pya

from geometry import PITCH, Device, box, contact, label, ntap, ptap, via, wire
from slice import C_X, CB_X

GATES = 15
HEIGHT = 16.0

# rails and rows of one gate, bottom to top
VSS_TIE = (0.3, 1.3)
NMOS_TOP = 3.0
PMOS_BOTTOM = 4.8
VDD_TIE = (6.6, 7.6)
WELL = (4.2, 8.0)
INPUT_Y = 3.9
OUTPUT_Y = 2.5

# tracks of C and CB between gates
CB_TRACK = 8.6
C_TRACK = 9.4

# gate columns in the pitch
A_X = 15.2
B_X = C_X
CN_X = 18.7
CN_DROP = 22.9
NWL_X = 19.6
INVERTER_X = 20.2
RISER_X = INVERTER_X + 0.66

# sizes as in boundary_gate.sch
PULL_UP = 0.8
STACK = 0.9
INVERTER_W = 2.0
INVERTER_NG = 2

# word lines, WL1 on top, and their fan-out to the rom rows
WL_TOP = 15.1
WL_PITCH = 1.0
WL_WIDTH = 0.3
ROM_PITCH = 1.8
FAN_STEP = 0.8
FAN_START = -1.0
LEFT_EDGE = -7.4


def wl_y(k):
    return WL_TOP - (k - 1) * WL_PITCH


def rom_y(k):
    """Word line k at the left edge, at the row pitch of the rom, with WL8 straight through."""
    return wl_y(8) + (8 - k) * ROM_PITCH


def gate_contact(cell, device, x):
    """Poly bar over every finger, run out to one contact at x."""
    yc = device.gate_y()
    ends = [device.gate(0) - max(device.l / 2, 0.15), device.gate(device.ng - 1) + max(device.l / 2, 0.15)]
    box(cell, "GatPoly", min(ends + [x - 0.15]), yc - 0.15, max(ends + [x + 0.15]), yc + 0.15)
    edge = device.y if device.gate_below else device.top
    for i in range(device.ng):
        box(cell, "GatPoly", device.gate(i) - device.l / 2, edge, device.gate(i) + device.l / 2, yc)
    contact(cell, x, yc)


def draw_gate(layout):
    """One boundary gate in the slice pitch, with its rails, ties and the vias for its inputs and output."""
    cell = layout.create_cell("boundary_gate")

    # The ntap runs the full pitch, because the buried layer that the PDK draws around it may leave no gap
    # between two gates.
    ptap(cell, 0, VSS_TIE[0], PITCH, VSS_TIE[1])
    box(cell, "Metal1", 0, VSS_TIE[0] + 0.1, PITCH, VSS_TIE[1] - 0.1)
    ntap(cell, 0, VDD_TIE[0], PITCH, VDD_TIE[1])
    box(cell, "Metal1", 0, VDD_TIE[0] + 0.1, PITCH, VDD_TIE[1] - 0.1)
    box(cell, "NWell", 0, WELL[0], PITCH, WELL[1])
    vss = sum(VSS_TIE) / 2
    vdd = sum(VDD_TIE) / 2

    # nand3
    columns = (A_X, B_X, CN_X)
    pmos = [Device(cell, "pmos", PULL_UP, 0.13, 1, x - 0.405, PMOS_BOTTOM, gate_below=True) for x in columns]
    nmos = [Device(cell, "nmos", STACK, 0.13, 1, x - 0.405, NMOS_TOP - STACK) for x in columns]
    for device in pmos + nmos:
        device.gate_bar()
    for x in columns:
        wire(cell, "Metal1", x, NMOS_TOP + 0.4, x, PMOS_BOTTOM - 0.4, 0.3)

    # pull-ups onto nwl
    nwl_y = PMOS_BOTTOM + PULL_UP / 2
    drains = []
    for device, source in zip(pmos, (0, 1, 0)):
        device.extend(source, vdd)
        drains.append(device.strip(1 - source))
    for x in drains:
        via(cell, x, nwl_y, 1, 2)

    # stack nodes
    stack_y = NMOS_TOP - STACK / 2
    wire(cell, "Metal1", nmos[0].strip(1), stack_y, nmos[1].strip(0), stack_y, 0.3)
    wire(cell, "Metal1", nmos[1].strip(1), stack_y, nmos[2].strip(0), stack_y, 0.3)
    nmos[2].extend(1, vss)
    nwl_left = A_X - 1.0
    wire(cell, "Metal1", nwl_left, stack_y, nmos[0].strip(0), stack_y, 0.3)
    wire(cell, "Metal1", nwl_left, stack_y, nwl_left, nwl_y, 0.3)
    via(cell, nwl_left, nwl_y, 1, 2)

    # inverter
    p = Device(cell, "pmos", INVERTER_W, 0.13, INVERTER_NG, INVERTER_X, PMOS_BOTTOM, gate_below=True)
    n = Device(cell, "nmos", INVERTER_W, 0.13, INVERTER_NG, INVERTER_X, NMOS_TOP - INVERTER_W / INVERTER_NG)
    for device in (p, n):
        gate_contact(cell, device, NWL_X)
    wire(cell, "Metal1", NWL_X, NMOS_TOP + 0.4, NWL_X, nwl_y, 0.3)
    via(cell, NWL_X, nwl_y, 1, 2)
    wire(cell, "Metal2", nwl_left, nwl_y, NWL_X, nwl_y, 0.3)
    for i in range(0, INVERTER_NG + 1, 2):
        p.extend(i, vdd)
        n.extend(i, vss)
    wire(cell, "Metal1", RISER_X, n.y, RISER_X, p.top, 0.16)
    via(cell, RISER_X, OUTPUT_Y, 1, 3)

    # input vias
    via(cell, A_X, INPUT_Y, 1, 3)
    via(cell, B_X, INPUT_Y, 1, 3)
    via(cell, CN_X, INPUT_Y, 1, 2)
    wire(cell, "Metal2", CN_X, INPUT_Y, CN_DROP, INPUT_Y, 0.3)
    via(cell, CN_DROP, INPUT_Y, 2, 3)
    return cell


def draw_coder_strip(layout):
    cell = layout.create_cell("coder_strip")
    gate = draw_gate(layout)
    vdd = sum(VDD_TIE) / 2

    for k in range(1, GATES + 1):
        x0 = (k - 1) * PITCH
        cell.insert(pya.DCellInstArray(gate.cell_index(), pya.DTrans(pya.DVector(x0, 0))))

        # C to this gate and the next
        wire(cell, "Metal3", x0 + C_X, INPUT_Y, x0 + C_X, HEIGHT, 0.3)
        label(cell, "Metal3", f"C{k}", x0 + C_X, HEIGHT - 0.2)
        if k < GATES:
            via(cell, x0 + C_X, C_TRACK, 2, 3)
            wire(cell, "Metal2", x0 + C_X, C_TRACK, x0 + PITCH + A_X, C_TRACK, 0.3)

        # CB to the gate before
        if k > 1:
            wire(cell, "Metal3", x0 + CB_X, CB_TRACK, x0 + CB_X, HEIGHT, 0.3)
            via(cell, x0 + CB_X, CB_TRACK, 2, 3)
            wire(cell, "Metal2", x0 + CB_X, CB_TRACK, x0 - PITCH + CN_DROP, CB_TRACK, 0.3)
            label(cell, "Metal3", f"CB{k}", x0 + CB_X, HEIGHT - 0.2)

        # A and CN, from VDD at the ends
        if k == 1:
            via(cell, x0 + A_X, vdd, 1, 3)
            wire(cell, "Metal3", x0 + A_X, INPUT_Y, x0 + A_X, vdd, 0.3)
        else:
            via(cell, x0 + A_X, C_TRACK, 2, 3)
            wire(cell, "Metal3", x0 + A_X, INPUT_Y, x0 + A_X, C_TRACK, 0.3)
        if k == GATES:
            via(cell, x0 + CN_DROP, vdd, 1, 3)
            wire(cell, "Metal3", x0 + CN_DROP, INPUT_Y, x0 + CN_DROP, vdd, 0.3)
        else:
            via(cell, x0 + CN_DROP, CB_TRACK, 2, 3)
            wire(cell, "Metal3", x0 + CN_DROP, INPUT_Y, x0 + CN_DROP, CB_TRACK, 0.3)

        # word line
        x = x0 + RISER_X
        y = wl_y(k)
        # A short riser is as wide as its via pads, because a narrower one leaves a notch between them.
        wire(cell, "Metal3", x, OUTPUT_Y, x, y, 0.4 if abs(y - OUTPUT_Y) < 1.0 else 0.3)
        via(cell, x, y, 3, 4)
        draw_word_line(cell, k, x)

    # rails out to the left edge
    for y, net in ((sum(VSS_TIE) / 2, "VSS"), (vdd, "VDD")):
        box(cell, "Metal1", LEFT_EDGE, y - 0.4, 0, y + 0.4)
        label(cell, "Metal1", net, LEFT_EDGE + 0.3, y)
    return cell


def draw_word_line(cell, k, x):
    """Metal4 from the riser to the fan-out, a Metal3 jog to the row pitch of the rom, and on to the left edge."""
    y = wl_y(k)
    target = rom_y(k)
    if k == 8:
        wire(cell, "Metal4", LEFT_EDGE, y, x, y, WL_WIDTH)
    else:
        # the outer lines turn first, so no jog crosses a line that has already turned
        jog = FAN_START - (7 - abs(8 - k)) * FAN_STEP
        wire(cell, "Metal4", jog, y, x, y, WL_WIDTH)
        via(cell, jog, y, 3, 4)
        wire(cell, "Metal3", jog, y, jog, target, 0.3)
        via(cell, jog, target, 3, 4)
        wire(cell, "Metal4", LEFT_EDGE, target, jog, target, WL_WIDTH)
    label(cell, "Metal4", f"WL{k}", LEFT_EDGE + 0.3, target)
