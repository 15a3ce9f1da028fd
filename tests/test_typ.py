import pytest

import adc
import typ

DECK = """goda ramp
.param first=0 count=136
vvin vsrc 0 pwl(0 0 1n 1)
.include converter_rig.inc
.include /abs/cells.spice
.end
"""


def test_piece_sets_its_own_conversions_and_absolute_includes(tmp_path):
    deck = tmp_path / "benches" / "ramp.sp"
    deck.parent.mkdir()
    deck.write_text(DECK)
    text = typ.piece_deck(deck, -2, 20)
    assert ".param first=-2 count=20\n" in text
    assert ".param first=0" not in text
    assert f".include {(tmp_path / 'benches' / 'converter_rig.inc').resolve()}\n" in text
    assert ".include /abs/cells.spice\n" in text


def test_deck_without_its_parameter_line_fails(tmp_path):
    deck = tmp_path / "ramp.sp"
    deck.write_text(DECK.replace(".param first=0 count=136\n", ""))
    with pytest.raises(adc.MeasurementError, match="first=N count=N"):
        typ.piece_deck(deck, 0, 20)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        typ.piece_deck(tmp_path / "ramp.sp", 0, 20)
