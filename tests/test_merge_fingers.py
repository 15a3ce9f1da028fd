import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parent.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

# two PMOS instances of two fingers each (gates at x 1 to 2 and 3 to 4 um inside the cell) and one resistor
EXT = """\
timestamp 1
version 8.3
tech ihp-sg13g2
scale 1000 1 0.5
device msubckt sg13_hv_pmos 200 0 201 1 l=200 w=1000 "w" "g" 400 0 "t" 1000 38000,1076 "a" 1000 68000,2136
device msubckt sg13_hv_pmos 600 0 601 1 l=200 w=1000 "w" "g" 400 0 "a" 1000 38000,1076 "t" 1000 68000,2136
device msubckt sg13_hv_pmos 2200 0 2201 1 l=200 w=1000 "w" "h" 400 0 "t" 1000 38000,1076 "b" 1000 68000,2136
device msubckt sg13_hv_pmos 2600 0 2601 1 l=200 w=1000 "w" "h" 400 0 "b" 1000 38000,1076 "t" 1000 68000,2136
device rsubckt rppd 0 2000 1 2001 w=200 l=2000 "s" "body" 0 0 "a" 200 17200,572 "s" 200 17200,572
"""

FLAT = """\
* NGSPICE file created from flat.ext - technology: ihp-sg13g2

.subckt flat
X0 a g t w sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u
X1 t h b w sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u
X2 s a s rppd l=10u w=1u
X3 b h t w sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u
X4 t g a w sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u
C0 a t 1f
.ends
"""

EXTRACTED = """\
* pair, extracted by Magic
.subckt pair OUTA OUTB INA INB TAIL VDD VSS
X0 OUTA INA TAIL VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 TAIL INB OUTB VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 VSS OUTA VSS rppd l=10u w=1u b=0
X3 OUTB INB TAIL VDD sg13_hv_pmos ad=1.7p pd=10.68u
+ as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X4 TAIL INA OUTA VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
Cw0 OUTA TAIL 1e-15
.ends pair
"""


def write_gds(path, second_x=10.0, plate=False):
    layout = db.Layout()
    layout.dbu = 0.001
    gate = layout.layer(5, 0)
    body = layout.layer(128, 0)
    mos = layout.create_cell("pmosHV")
    for x in (1.0, 3.0):
        mos.shapes(gate).insert(db.DBox(x, -0.2, x + 1.0, 5.2))
    resistor = layout.create_cell("rppd")
    resistor.shapes(body).insert(db.DBox(0, 0, 10.0, 1.0))
    top = layout.create_cell("pair")
    for x in (0.0, second_x):
        top.insert(db.DCellInstArray(mos.cell_index(), db.DTrans(db.DVector(x, 0))))
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(0, 10.0))))
    if plate:
        mim = layout.create_cell("cmim")
        mim.shapes(layout.layer(36, 0)).insert(db.DBox(0, -1.0, 20.0, 6.0))
        top.insert(db.DCellInstArray(mim.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def run(tmp_path, ext=EXT, flat=FLAT, extracted=EXTRACTED, second_x=10.0):
    return merge_fingers.merge(write_gds(tmp_path / "pair.gds", second_x), "pair", ext, flat, extracted)


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_fingers_of_each_instance_become_one_device(tmp_path):
    text, fingers, instances = run(tmp_path)
    assert (fingers, instances) == (5, 3)
    merged = devices(text)
    assert merged[0].split()[:6] == ["X0", "OUTA", "INA", "TAIL", "VDD", "sg13_hv_pmos"]
    assert "w=10u" in merged[0] and "l=1u" in merged[0] and "ng=2" in merged[0]
    # the second finger is turned, so its drain area counts on OUTA's side
    assert "ad=2.65p" in merged[0] and "as=2.65p" in merged[0]
    assert merged[1].split()[:6] == ["X1", "TAIL", "INB", "OUTB", "VDD", "sg13_hv_pmos"]
    assert "pre_layout=0" in merged[1]
    assert merged[2] == "X2 VSS OUTA VSS rppd l=10u w=1u b=0"
    assert len(merged) == 3
    assert "Cw0 OUTA TAIL 1e-15" in text
    assert text.splitlines()[0].startswith("* pair:")


def test_command_writes_the_merged_netlist(tmp_path):
    folder = tmp_path / "cells" / "pair"
    folder.mkdir(parents=True)
    (folder / "flat.ext").write_text(EXT)
    (folder / "flat.spice").write_text(FLAT)
    (tmp_path / "pair.spice").write_text(EXTRACTED)
    gds = write_gds(tmp_path / "pair.gds")
    out = tmp_path / "merged" / "pair.spice"
    assert merge_fingers.main([str(gds), "pair", str(folder), str(tmp_path / "pair.spice"), str(out)]) == 0
    assert len(devices(out.read_text())) == 3


def test_missing_ext_file_fails(tmp_path, capsys):
    folder = tmp_path / "cells"
    folder.mkdir()
    (folder / "flat.spice").write_text(FLAT)
    (tmp_path / "pair.spice").write_text(EXTRACTED)
    gds = write_gds(tmp_path / "pair.gds")
    out = tmp_path / "out.spice"
    assert merge_fingers.main([str(gds), "pair", str(folder), str(tmp_path / "pair.spice"), str(out)]) == 1
    assert "flat.ext is missing" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_ext_line_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError):
        run(tmp_path, ext=EXT.replace('"w" "h" 400 0 "b"', 'w h 400 0 b'))


def test_ext_without_scale_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError, match="scale"):
        run(tmp_path, ext=EXT.replace("scale 1000 1 0.5\n", ""))


def test_finger_outside_every_instance_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError, match="0 drawn instances"):
        run(tmp_path, second_x=20.0)


def test_device_missing_from_the_netlist_fails(tmp_path):
    shorter = EXTRACTED.replace("X2 VSS OUTA VSS rppd l=10u w=1u b=0\n", "")
    with pytest.raises(merge_fingers.MergeError, match="devices"):
        run(tmp_path, extracted=shorter)


def test_netlist_that_is_not_the_extraction_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError, match="differs in w"):
        run(tmp_path, extracted=EXTRACTED.replace("X1 TAIL INB OUTB VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p "
                                                  "ps=5.38u w=5u", "X1 TAIL INB OUTB VDD sg13_hv_pmos ad=1.7p "
                                                  "pd=10.68u as=0.95p ps=5.38u w=6u"))


def test_fingers_of_one_instance_on_other_nets_fail(tmp_path):
    # the second finger of the first instance drives b instead of a
    ext = EXT.replace('"w" "g" 400 0 "a" 1000 38000,1076 "t"', '"w" "g" 400 0 "b" 1000 38000,1076 "t"')
    flat = FLAT.replace("X4 t g a w", "X4 t g b w")
    extracted = EXTRACTED.replace("X4 TAIL INA OUTA VDD", "X4 TAIL INA OUTB VDD")
    with pytest.raises(merge_fingers.MergeError, match="not parallel"):
        run(tmp_path, ext=ext, flat=flat, extracted=extracted)


def test_garbled_number_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError, match="not a SPICE number"):
        run(tmp_path, extracted=EXTRACTED.replace("w=5u l=1u pre_layout=0\nX1", "w=5u l=1x0 pre_layout=0\nX1"))


def test_bent_resistor_matches_its_length_across_the_bend(tmp_path):
    # Magic gives one length of 10 um, sign-off two strips of 3.91 um joined by a bend of 2 w plus ps
    bent = EXTRACTED.replace("X2 VSS OUTA VSS rppd l=10u w=1u b=0", "X2 VSS OUTA VSS rppd l=3.91u w=1u b=1 ps=0.18u")
    text, _, _ = run(tmp_path, extracted=bent)
    assert devices(text)[2] == "X2 VSS OUTA VSS rppd l=3.91u w=1u b=1 ps=0.18u"


def test_bent_resistor_of_another_length_fails(tmp_path):
    bent = EXTRACTED.replace("X2 VSS OUTA VSS rppd l=10u w=1u b=0", "X2 VSS OUTA VSS rppd l=4u w=1u b=1 ps=0.18u")
    with pytest.raises(merge_fingers.MergeError, match="differs in l"):
        run(tmp_path, extracted=bent)


def test_mim_plate_over_the_fingers_leaves_them_to_their_gates(tmp_path):
    gds = write_gds(tmp_path / "pair.gds", plate=True)
    text, fingers, instances = merge_fingers.merge(gds, "pair", EXT, FLAT, EXTRACTED)
    assert (fingers, instances) == (5, 3)
