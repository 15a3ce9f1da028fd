import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import layout_rules

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)

# a tie and a narrow Metal1 square far from everything, so that every layout has the layers the script needs
BASE = [(ACTIV, (-500, -500, -499, -499)), (PSD, (-500.1, -500.1, -498.9, -498.9)), (METAL1, (-500, -500, -499.8, -499.8))]


def write(path, shapes, top="top", base=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (x1, y1, x2, y2) in (BASE if base else []) + shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def nplus(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size))]


def tie(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1))]


def lines(layer, x, y, width, length, space):
    """Two parallel lines along y, the first at x, the second one space to its right."""
    return [(layer, (x, y, x + width, y + length)), (layer, (x + width + space, y, x + 2 * width + space, y + length))]


def run(capsys, *paths):
    code = layout_rules.main(list(paths))
    out = capsys.readouterr()
    figures = {name: float(value) for name, _, value in (line.partition(" = ") for line in out.out.splitlines()) if value}
    return code, figures, out


# LU.b

def test_tie_at_19_um_passes(tmp_path, capsys):
    code, figures, _ = run(capsys, write(tmp_path / "a.gds", nplus(0, 0) + tie(19, 0)))
    assert code == 0
    assert figures["lub_um"] == pytest.approx(19.0, abs=0.01)
    assert figures["nplus_um2"] == pytest.approx(1.0, abs=0.001)


def test_tie_at_21_um_reads_21(tmp_path, capsys):
    code, figures, out = run(capsys, write(tmp_path / "a.gds", nplus(0, 0) + tie(21, 0)))
    assert code == 0
    assert figures["lub_um"] == pytest.approx(21.0, abs=0.01)
    assert "(0.000, 0.500)" in out.out


def test_distance_is_euclidean(tmp_path, capsys):
    code, figures, _ = run(capsys, write(tmp_path / "a.gds", nplus(0, 0, 0.1) + tie(12.1, 16.1)))
    assert figures["lub_um"] == pytest.approx(math.hypot(12.1, 16.1), abs=0.01)


def test_nearest_tie_counts_not_the_first(tmp_path, capsys):
    code, figures, _ = run(capsys, write(tmp_path / "a.gds", tie(-40, 0) + nplus(0, 0) + tie(5, 0)))
    assert figures["lub_um"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("far_first", [True, False])
def test_worst_area_is_picked_in_either_order(tmp_path, capsys, far_first):
    near = nplus(0, 0) + tie(19, 0)
    far = nplus(0, 0) + tie(21, 0)
    shift = [(layer, (x1 + 1000, y1, x2 + 1000, y2)) for layer, (x1, y1, x2, y2) in (near if far_first else far)]
    code, figures, out = run(capsys, write(tmp_path / "a.gds", (far if far_first else near) + shift))
    assert figures["lub_um"] == pytest.approx(21.0, abs=0.01)
    assert ("(0.000, 0.500)" if far_first else "(1000.000, 0.500)") in out.out


@pytest.mark.parametrize("far_first", [True, False])
def test_worst_file_is_picked_in_either_order(tmp_path, capsys, far_first):
    near = write(tmp_path / "near.gds", nplus(0, 0) + tie(19, 0))
    far = write(tmp_path / "far.gds", nplus(0, 0) + tie(21, 0))
    code, figures, out = run(capsys, *([far, near] if far_first else [near, far]))
    assert figures["lub_um"] == pytest.approx(21.0, abs=0.01)
    assert "far.gds" in out.out.split("worst LU.b")[1].splitlines()[0]


def test_n_plus_in_nwell_is_left_out(tmp_path, capsys):
    shapes = nplus(0, 0) + [(NWELL, (-1, -1, 2, 2))] + nplus(100, 0) + tie(112, 0)
    code, figures, _ = run(capsys, write(tmp_path / "a.gds", shapes))
    assert figures["lub_um"] == pytest.approx(12.0, abs=0.01)


def test_p_plus_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = nplus(0, 0) + tie(5, 0) + [(NWELL, (4, -1, 7, 2))] + tie(30, 0)
    code, figures, _ = run(capsys, write(tmp_path / "a.gds", shapes))
    assert figures["lub_um"] == pytest.approx(30.0, abs=0.01)


def test_n_plus_without_any_tie_fails(tmp_path, capsys):
    code, _, out = run(capsys, write(tmp_path / "a.gds", nplus(0, 0) + [(PSD, (-500.1, -500.1, -498.9, -498.9)),
                                                                        (METAL1, (0, 0, 0.2, 0.2))], base=False))
    assert code != 0
    assert "no substrate tie" in out.err


# wide-line spacing

@pytest.mark.parametrize("rule, layer, width, length, space, margin", [
    ("M1.e", METAL1, 0.5, 5.0, 0.21, -0.01),
    ("M1.e", METAL1, 0.5, 5.0, 0.23, 0.01),
    ("Mn.e", METAL3, 0.5, 5.0, 0.23, -0.01),
    ("Mn.e", METAL3, 0.5, 5.0, 0.25, 0.01),
    ("M1.f", METAL1, 12.0, 12.0, 0.59, -0.01),
    ("M1.f", METAL1, 12.0, 12.0, 0.61, 0.01),
    ("Mn.f", METAL5, 12.0, 12.0, 0.59, -0.01),
    ("Mn.f", METAL5, 12.0, 12.0, 0.61, 0.01),
    ("TM2.bR", TOPMETAL2, 6.0, 60.0, 4.9, -0.1),
    ("TM2.bR", TOPMETAL2, 6.0, 60.0, 5.1, 0.1),
])
def test_space_just_under_and_over_each_rule(tmp_path, capsys, rule, layer, width, length, space, margin):
    code, figures, out = run(capsys, write(tmp_path / "a.gds", lines(layer, 0, 0, width, length, space)))
    assert code == 0
    assert figures["spacing_margin_um"] == pytest.approx(margin, abs=0.0015)
    assert f"is {rule} on" in out.out


@pytest.mark.parametrize("layer, width, length, space", [
    (METAL1, 0.3, 5.0, 0.2),
    (METAL1, 0.5, 1.0, 0.2),
    (METAL2, 0.39, 5.0, 0.22),
    (TOPMETAL2, 5.0, 60.0, 4.0),
])
def test_narrow_or_short_lines_are_left_out(tmp_path, capsys, layer, width, length, space):
    code, figures, out = run(capsys, write(tmp_path / "a.gds", lines(layer, 0, 0, width, length, space)))
    assert figures["spacing_margin_um"] == pytest.approx(layout_rules.SEARCH_UM)
    assert "no wide line" in out.out


def test_run_just_above_one_um_counts(tmp_path, capsys):
    code, figures, _ = run(capsys, write(tmp_path / "a.gds", lines(METAL1, 0, 0, 0.5, 1.01, 0.2)))
    assert figures["spacing_margin_um"] == pytest.approx(-0.02, abs=0.0015)


def test_short_run_wide_line_keeps_the_lower_rule(tmp_path, capsys):
    code, figures, out = run(capsys, write(tmp_path / "a.gds", lines(METAL1, 0, 0, 12.0, 9.0, 0.5)))
    assert figures["spacing_margin_um"] == pytest.approx(0.28, abs=0.0015)
    assert "is M1.e on" in out.out


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_space_is_picked_in_either_order(tmp_path, capsys, worse_first):
    worse = lines(METAL2, 0, 0, 0.5, 5.0, 0.22)
    better = lines(METAL1, 0, 0, 0.5, 5.0, 0.27)
    moved = [(layer, (x1 + 100, y1, x2 + 100, y2)) for layer, (x1, y1, x2, y2) in (better if worse_first else worse)]
    code, figures, out = run(capsys, write(tmp_path / "a.gds", (worse if worse_first else better) + moved))
    assert figures["spacing_margin_um"] == pytest.approx(-0.02, abs=0.0015)
    assert "is Mn.e on Metal2" in out.out
    assert ("(0.610, 2.500)" if worse_first else "(100.610, 2.500)") in out.out


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_space_over_files_in_either_order(tmp_path, capsys, worse_first):
    worse = write(tmp_path / "worse.gds", lines(METAL3, 0, 0, 0.5, 5.0, 0.20))
    better = write(tmp_path / "better.gds", lines(METAL3, 0, 0, 0.5, 5.0, 0.30))
    code, figures, out = run(capsys, *([worse, better] if worse_first else [better, worse]))
    assert figures["spacing_margin_um"] == pytest.approx(-0.04, abs=0.0015)
    assert "worse.gds" in out.out.split("worst wide-line")[1]


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    code, _, out = run(capsys, str(tmp_path / "absent.gds"))
    assert code != 0
    assert "no such file" in out.err


def test_unreadable_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file" * 4)
    code, _, out = run(capsys, str(path))
    assert code != 0
    assert "not a readable layout" in out.err


def test_layout_without_cells_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.write(str(tmp_path / "empty.gds"))
    code, _, out = run(capsys, str(tmp_path / "empty.gds"))
    assert code != 0
    assert "top cell" in out.err


def test_named_cell_that_is_absent_fails(tmp_path, capsys):
    path = write(tmp_path / "a.gds", nplus(0, 0) + tie(5, 0), top="ladder")
    assert run(capsys, path + ":ladder")[0] == 0
    code, _, out = run(capsys, path + ":slice")
    assert code != 0
    assert "no cell named slice" in out.err


@pytest.mark.parametrize("layer, name", [(ACTIV, "Activ"), (PSD, "pSD"), (METAL1, "Metal1")])
def test_missing_layer_fails(tmp_path, capsys, layer, name):
    shapes = [shape for shape in BASE + lines(METAL1, 0, 0, 0.5, 5, 0.3) if shape[0] != layer]
    code, _, out = run(capsys, write(tmp_path / "a.gds", shapes, base=False))
    assert code != 0
    assert f"layer {name}" in out.err


def test_command_line(tmp_path):
    path = write(tmp_path / "a.gds", nplus(0, 0) + tie(19, 0) + lines(METAL1, 10, 10, 0.5, 5.0, 0.25))
    script = Path(__file__).resolve().parents[1] / "layout" / "layout_rules.py"
    done = subprocess.run([sys.executable, str(script), path], capture_output=True, text=True)
    assert done.returncode == 0
    assert "lub_um = 19.000" in done.stdout
    assert "spacing_margin_um = 0.030" in done.stdout
    failed = subprocess.run([sys.executable, str(script), str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert failed.returncode != 0


def test_narrow_line_beside_a_wide_one_counts(tmp_path, capsys):
    shapes = [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.73, 0, 0.93, 5))]
    code, figures, out = run(capsys, write(tmp_path / "a.gds", shapes))
    assert figures["spacing_margin_um"] == pytest.approx(-0.01, abs=0.0015)
