from geometry import CENTER, PITCH, box, label, path, pcell, via_stack, wire

# ladder: one row of equal segments under the slices, taps fanned out to the slice pitch
SEGMENTS = 16
SEGMENT_W = 4.6
SEGMENT_L = 2.3
HEAD = 0.43
GAP = 1.04
DECAP = 10.0
DECAP_GAP = 3.0
TAP_WIDTH = 1.0
REF_WIDTH = 2.0
TRACK_Y = 10.0
TRACK_PITCH = 4.0
RING_BOTTOM = -4.0
RING_TOP = 7.6
RING_MARGIN = 3.0
DECAP_Y = 40.0
EDGE_BOTTOM = -6.0


def segment(cell, x, length):
    # turned so that current runs along x and the heads of neighbours face each other
    pcell(cell, "rppd", {"w": f"{SEGMENT_W}u", "l": f"{length}u", "b": "0"}, x + HEAD + length, 0, rotation=1)
    return x + length + 2 * HEAD + GAP


def ladder_tie(cell, x1, y1, x2, y2):
    pcell(cell, "ptap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)
    box(cell, "Metal1", x1, y1, x2, y2)


def tap_x(k):
    return (k - 1) * PITCH + CENTER


def draw_ladder(layout):
    cell = layout.create_cell("ladder")
    lengths = [SEGMENT_L] * (SEGMENTS + 2)

    # row start puts the mid junction under tap 8
    start = tap_x(8) - sum(lengths[:9]) - 9 * (2 * HEAD + GAP) + GAP / 2
    edges = [start]
    for length in lengths:
        edges.append(segment(cell, edges[-1], length))
    junctions = [edge - GAP / 2 for edge in edges[1:-1]]

    # junction straps, VREFN at 0, taps 1 to 15, VREFP at 16
    for x in junctions:
        box(cell, "Metal1", x - GAP / 2 - 0.3, 0.02, x + GAP / 2 + 0.3, SEGMENT_W - 0.02)
        via_stack(cell, "Metal1", "Metal2", x, SEGMENT_W / 2, rows=4)

    # end dummies shorted to their reference under the row
    low = -1.5
    for pad, inner, junction in ((edges[0], edges[0] + 0.3, junctions[0]),
                                 (edges[-1] - GAP, edges[-1] - GAP - 0.3, junctions[-1])):
        box(cell, "Metal1", pad, low, inner, 0.02)
        box(cell, "Metal1", pad, low, junction, low + 0.6)
        box(cell, "Metal1", junction - 0.82, low, junction + 0.82, 0.02)

    # references leave at the bottom edge
    for name, x in (("VREFN", junctions[0]), ("VREFP", junctions[-1])):
        wire(cell, "Metal2", x, SEGMENT_W / 2, x, EDGE_BOTTOM + REF_WIDTH / 2, REF_WIDTH)
        label(cell, "Metal2", name, x, EDGE_BOTTOM + 0.5)

    # substrate ring
    left, right = edges[0] - RING_MARGIN, edges[-1] - GAP + RING_MARGIN
    ladder_tie(cell, left, RING_BOTTOM, right, RING_BOTTOM + 1)
    ladder_tie(cell, left, RING_TOP - 1, right, RING_TOP)
    for x in (left, right - 1):
        ladder_tie(cell, x, RING_BOTTOM + 1.5, x + 1, RING_TOP - 1.5)
        box(cell, "Metal1", x, RING_BOTTOM, x + 1, RING_TOP)

    # decap bottom plates on a VSS rail, tied down to the ring
    top = DECAP_Y + DECAP + 2.0
    rail = DECAP_Y - 2.0
    box(cell, "Metal3", tap_x(1) - 3, rail - 1, tap_x(SEGMENTS - 1) + DECAP_GAP + DECAP + 3, rail + 1)
    label(cell, "Metal3", "VSS", tap_x(1) - 2, rail)
    for x in (left + 0.5, right - 0.5):
        via_stack(cell, "Metal1", "Metal3", x, RING_TOP - 0.5)
        wire(cell, "Metal3", x, RING_TOP - 0.5, x, rail, 1.0)

    # taps fan out to the slice pitch, the outer ones on the lower tracks
    for k in range(1, SEGMENTS):
        x = tap_x(k)
        level = min(k, SEGMENTS - k) - 1
        track = TRACK_Y + level * TRACK_PITCH
        path(cell, "Metal2", TAP_WIDTH, [(junctions[k], SEGMENT_W / 2), (junctions[k], track), (x, track),
                                         (x, top - TAP_WIDTH / 2)])
        label(cell, "Metal2", f"T{k}", x, top - 0.5)

        # decap beside the tap, top plate on the tap
        plate = x + DECAP_GAP
        pcell(cell, "cmim", {"w": f"{DECAP}u", "l": f"{DECAP}u"}, plate, DECAP_Y)
        middle = DECAP_Y + DECAP / 2
        via_stack(cell, "Metal2", "TopMetal1", x, middle)
        box(cell, "TopMetal1", x - 0.82, middle - 1.0, plate + 1.0, middle + 1.0)
        centre = plate + DECAP / 2
        box(cell, "Metal5", centre - 2, rail - 1, centre + 2, DECAP_Y)
        via_stack(cell, "Metal3", "Metal5", centre, rail, columns=4)

    return cell
