from coder_strip import gate_contact
from geometry import Device, box, contact, label, ntap, ptap, via, wire

ROWS = 15
BITS = 4

# array
COLUMN = 6.5
ROW_PITCH = 1.8
ROW_BASE = 4.0
CELL_W = 0.5
FOOT_X = -1.0

# footer
FOOTER_W = 4.0
FOOTER_NG = 4
FOOTER_Y = 2.0
BOTTOM_TIE = (0.0, 1.0)

# periphery, one slot a bit line
TOP_TIE = (30.8, 31.8)
NMOS_Y = 32.4
GATE_N = NMOS_Y + CELL_W + 0.4
EVAL_Y = GATE_N + 0.7
GATE_P = GATE_N + 1.4
PMOS_Y = GATE_P + 0.4
BIT_Y = PMOS_Y + 0.5
WELL = (34.3, 38.2)
VDD_TIE = (36.8, 37.8)
OUTPUT_TRACKS = [38.6, 39.2, 39.8, 40.4]

PRECHARGE = (0.9, 1.3)
KEEPER = (2.6, 3.0)
INVERTER = (4.6, 5.0)

# the 0.15 um keeper has wider contact heads than the Device helper assumes
KEEPER_STRIPS = (0.15, 1.09)
KEEPER_GATE = 0.62
KEEPER_L = 0.5

LEFT_EDGE = -4.0
VSS_SPINE = -3.4
EVAL_SPINE = -2.2


def row_y(k):
    return ROW_BASE + (ROWS - k) * ROW_PITCH


def wl_y(k):
    return row_y(k) + CELL_W + 0.4


def right_edge():
    return (BITS - 1) * COLUMN + 7.0


def draw_array(cell):
    right = right_edge()
    for k in range(1, ROWS + 1):
        y = row_y(k)

        # cells
        bits = [j for j in range(BITS) if k >> j & 1]
        for j in bits:
            device = Device(cell, "nmos", CELL_W, 0.13, 1, j * COLUMN, y)
            device.gate_bar()
            device.extend(1, y - 0.35)
            via(cell, device.strip(0), y + CELL_W / 2, 1, 2)

        # The foot rail stops at the last cell of its row and the word line at the first, because the two
        # run side by side and the foot carries the discharge of every bit line.
        wire(cell, "Metal1", FOOT_X, y - 0.35, max(bits) * COLUMN + 0.66, y - 0.35, 0.3)
        wire(cell, "Metal1", min(bits) * COLUMN + 0.25, wl_y(k), right - 0.5, wl_y(k), 0.3)
        via(cell, right - 0.5, wl_y(k), 1, 4)
        wire(cell, "Metal4", right - 0.5, wl_y(k), right, wl_y(k), 0.3)
        label(cell, "Metal4", f"WL{k}", right - 0.2, wl_y(k))

    wire(cell, "Metal1", FOOT_X, FOOTER_Y + 0.5, FOOT_X, row_y(1) - 0.35, 0.3)
    for j in range(BITS):
        wire(cell, "Metal2", j * COLUMN + 0.15, row_y(ROWS) + CELL_W / 2, j * COLUMN + 0.15, BIT_Y, 0.2)


def draw_footer(cell):
    footer = Device(cell, "nmos", FOOTER_W, 0.13, FOOTER_NG, 0.0, FOOTER_Y, gate_below=True)
    gate_contact(cell, footer, -0.6)
    rail = sum(BOTTOM_TIE) / 2
    for i in range(0, FOOTER_NG + 1, 2):
        footer.extend(i, rail)
    top = FOOTER_Y + 0.5
    for i in range(1, FOOTER_NG, 2):
        via(cell, footer.strip(i), top, 1, 2)
    via(cell, FOOT_X, top, 1, 2)
    wire(cell, "Metal2", FOOT_X, top, footer.strip(FOOTER_NG - 1), top, 0.3)

    # EVAL to the footer
    via(cell, -0.6, footer.gate_y(), 1, 3)
    wire(cell, "Metal3", EVAL_SPINE, footer.gate_y(), -0.6, footer.gate_y(), 0.3)


def draw_slot(cell, j):
    sx = j * COLUMN
    nmos = Device(cell, "nmos", CELL_W, 0.13, 1, sx + INVERTER[1], NMOS_Y)
    gate_contact(cell, nmos, sx + INVERTER[0])
    nmos.extend(1, sum(TOP_TIE) / 2)

    precharge = Device(cell, "pmos", 1.0, 0.13, 1, sx + PRECHARGE[1], PMOS_Y, gate_below=True)
    gate_contact(cell, precharge, sx + PRECHARGE[0])
    inverter = Device(cell, "pmos", 1.0, 0.13, 1, sx + INVERTER[1], PMOS_Y, gate_below=True)
    gate_contact(cell, inverter, sx + INVERTER[0])
    vdd = sum(VDD_TIE) / 2
    precharge.extend(1, vdd)
    inverter.extend(1, vdd)

    # keeper
    keeper = Device(cell, "pmos", 0.15, KEEPER_L, 1, sx + KEEPER[1], PMOS_Y, gate_below=True)
    gate_x = sx + KEEPER[1] + KEEPER_GATE
    box(cell, "GatPoly", sx + KEEPER[0] - 0.15, GATE_P - 0.15, gate_x + KEEPER_L / 2, GATE_P + 0.15)
    box(cell, "GatPoly", gate_x - KEEPER_L / 2, GATE_P, gate_x + KEEPER_L / 2, PMOS_Y)
    contact(cell, sx + KEEPER[0], GATE_P)
    supply_x = sx + KEEPER[1] + KEEPER_STRIPS[0]
    bit_x = sx + KEEPER[1] + KEEPER_STRIPS[1]
    box(cell, "Metal1", supply_x - 0.08, keeper.y + 0.1, supply_x + 0.08, vdd)
    box(cell, "Metal1", bit_x - 0.08, keeper.y + 0.1, bit_x + 0.08, BIT_Y + 0.15)

    # bit line
    line_x = sx + 0.15
    wire(cell, "Metal2", line_x, BIT_Y, bit_x, BIT_Y, 0.3)
    via(cell, precharge.strip(0), BIT_Y, 1, 2)
    via(cell, bit_x, BIT_Y, 1, 2)
    wire(cell, "Metal1", sx + INVERTER[0], GATE_N, sx + INVERTER[0], GATE_P, 0.3)
    wire(cell, "Metal2", line_x, GATE_N, sx + INVERTER[0], GATE_N, 0.3)
    via(cell, sx + INVERTER[0], GATE_N, 1, 2)

    # output
    out_x = nmos.strip(0)
    wire(cell, "Metal1", out_x, NMOS_Y, out_x, PMOS_Y + 1.0, 0.16)
    via(cell, out_x, GATE_P, 1, 3)
    via(cell, sx + KEEPER[0], GATE_P, 1, 2)
    wire(cell, "Metal2", sx + KEEPER[0], GATE_P, out_x, GATE_P, 0.3)
    track = OUTPUT_TRACKS[j]
    wire(cell, "Metal3", out_x, GATE_P, out_x, track, 0.3)
    wire(cell, "Metal3", LEFT_EDGE, track, out_x, track, 0.3)
    label(cell, "Metal3", f"B{j}", LEFT_EDGE + 0.3, track)

    # precharge gate
    wire(cell, "Metal1", sx + PRECHARGE[0], EVAL_Y, sx + PRECHARGE[0], GATE_P, 0.3)
    via(cell, sx + PRECHARGE[0], EVAL_Y, 1, 3)


def draw_rom(layout):
    cell = layout.create_cell("rom")
    right = right_edge()
    draw_array(cell)
    draw_footer(cell)
    for j in range(BITS):
        draw_slot(cell, j)

    # VSS rails
    for y1, y2 in (BOTTOM_TIE, TOP_TIE):
        ptap(cell, LEFT_EDGE + 0.2, y1, right - 1.0, y2)
        box(cell, "Metal1", LEFT_EDGE, y1 + 0.1, right - 1.0, y2 - 0.1)
    wire(cell, "Metal1", VSS_SPINE, sum(BOTTOM_TIE) / 2, VSS_SPINE, sum(TOP_TIE) / 2, 0.6)
    label(cell, "Metal1", "VSS", LEFT_EDGE + 0.3, sum(BOTTOM_TIE) / 2)

    # VDD rail
    box(cell, "NWell", 0.3, WELL[0], right - 0.7, WELL[1])
    ntap(cell, 0.6, VDD_TIE[0], right - 1.0, VDD_TIE[1])
    box(cell, "Metal1", LEFT_EDGE, VDD_TIE[0] + 0.1, right - 1.0, VDD_TIE[1] - 0.1)
    label(cell, "Metal1", "VDD", LEFT_EDGE + 0.3, sum(VDD_TIE) / 2)

    # EVAL line and spine
    wire(cell, "Metal3", LEFT_EDGE, EVAL_Y, (BITS - 1) * COLUMN + PRECHARGE[0], EVAL_Y, 0.3)
    wire(cell, "Metal3", EVAL_SPINE, FOOTER_Y - 0.4, EVAL_SPINE, EVAL_Y, 0.3)
    label(cell, "Metal3", "EVAL", LEFT_EDGE + 0.3, EVAL_Y)
    return cell
