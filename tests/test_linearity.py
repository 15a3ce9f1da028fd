import math

import numpy as np
import pytest

import adc
import linearity

LSB = 0.05625
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def ramp(transitions, step=0.0005):
    levels = np.arange(0.1 - 0.5 * step, 1.0, step)
    return [{"vin_v": float(v), "code": int(np.searchsorted(transitions, v, side="right"))} for v in levels]


def ideal_transitions():
    return 0.1 + LSB * np.arange(1, 16)


def widened(code, extra):
    """Code `code` made `extra` LSB wider at its upper end, the next code as much narrower."""
    found = ideal_transitions()
    found[code] += extra * LSB
    return found


def test_ideal_ramp_is_linear():
    dnl, inl = adc.linearity(adc.transitions_from_codes(ramp(ideal_transitions())))
    assert np.max(np.abs(dnl)) < 0.02
    assert np.max(np.abs(inl)) < 0.02


def test_widened_code_gives_its_dnl_and_inl():
    dnl, inl = adc.linearity(adc.transitions_from_codes(ramp(widened(5, 0.5))))
    assert dnl[4] == pytest.approx(0.5, abs=0.02)
    assert dnl[5] == pytest.approx(-0.5, abs=0.02)
    assert inl[5] == pytest.approx(0.5, abs=0.02)
    assert np.max(np.abs(np.delete(dnl, [4, 5]))) < 0.02


def test_narrowed_code_has_negative_dnl():
    dnl, _ = adc.linearity(adc.transitions_from_codes(ramp(widened(9, -0.3))))
    assert dnl[8] == pytest.approx(-0.3, abs=0.02)
    assert dnl[9] == pytest.approx(0.3, abs=0.02)


def test_endpoint_line_removes_gain_and_offset():
    found = 0.1 + 0.002 + 1.04 * LSB * np.arange(1, 16)
    dnl, inl = adc.linearity(found)
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_swapped_references_fail():
    with pytest.raises(adc.MeasurementError, match="swapped"):
        adc.linearity(ideal_transitions(), vrefn=1.0, vrefp=0.1)
    with pytest.raises(adc.MeasurementError, match="swapped"):
        adc.ideal_code(0.5, vrefn=1.0, vrefp=0.1)


def test_falling_transitions_fail():
    with pytest.raises(adc.MeasurementError, match="do not rise"):
        adc.linearity(ideal_transitions()[::-1])


def test_missing_code_gives_dnl_minus_one():
    records = [dict(r, code=8 if r["code"] == 7 else r["code"]) for r in ramp(ideal_transitions())]
    found = adc.transitions_from_codes(records)
    dnl, inl = adc.linearity(found)
    assert dnl[6] == pytest.approx(-1, abs=1e-9)
    assert dnl[7] == pytest.approx(1, abs=0.02)
    assert adc.missing_codes(found) == [7]
    assert adc.reversed_transitions(found) == []


def test_later_transition_below_an_earlier_one():
    found = ideal_transitions()
    found[8] = found[7] - 0.2 * LSB
    dnl, _ = adc.linearity(found)
    assert dnl[7] == pytest.approx(-1.2, abs=1e-6)
    assert dnl[8] == pytest.approx(1.2, abs=1e-6)
    assert adc.reversed_transitions(found) == [(8, 9)]
    assert adc.missing_codes(found) == []
    assert adc.transfer_notes(found) == ["the transfer is not monotonic: transition 9 lies below transition 8"]


def test_code_that_falls_on_a_rising_ramp_is_reported():
    records = ramp(ideal_transitions())
    level = 0.1 + 9.5 * LSB
    records = [dict(r, code=8) if abs(r["vin_v"] - level) < 0.0003 else r for r in records]
    notes = adc.transfer_notes(adc.transitions_from_codes(records), records)
    assert len(notes) == 1 and "the code falls from 9 to 8" in notes[0]


def test_ramp_case_with_missing_code(capsys):
    assert linearity.main([str(CASES / "ramp_missing_code.csv")]) == 0
    captured = capsys.readouterr()
    assert "| 7 | 0.5500 | +1.000 | -1.000 |" in captured.out
    assert "dnl_lsb = 1\n" in captured.out
    assert "code 7 is missing: transitions 7 and 8 coincide" in captured.err


def test_ramp_case_with_widened_code(capsys):
    assert linearity.main([str(CASES / "ramp_widened_code.csv")]) == 0
    captured = capsys.readouterr()
    assert "| 4 | 0.3250 | -0.000 | +0.500 |" in captured.out
    assert "| 5 | 0.4094 | +0.500 | -0.500 |" in captured.out
    assert "dnl_lsb = 0.5\n" in captured.out and "inl_lsb = 0.5\n" in captured.out
    assert captured.err == ""


def test_many_instances_with_missing_codes_are_counted():
    rng = np.random.default_rng(5)
    failures = 0
    for _ in range(200):
        found = np.sort(ideal_transitions() + rng.normal(0, 0.3 * LSB, 15))
        found[3] = found[4] if rng.random() < 0.5 else found[3]
        dnl, _ = adc.linearity(found)
        failures += np.max(np.abs(dnl)) > 0.5
    assert 100 <= failures <= 200


def test_ramp_that_stops_short_fails():
    short = [r for r in ramp(ideal_transitions()) if r["vin_v"] < 0.9]
    with pytest.raises(adc.MeasurementError, match="never crosses transition 15"):
        adc.transitions_from_codes(short)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(adc.MeasurementError, match="no such codes file"):
        adc.read_codes(tmp_path / "absent.csv")


def test_garbled_csv_fails():
    with pytest.raises(adc.MeasurementError, match="garbled"):
        adc.read_codes(CASES / "garbled_codes.csv")
    with pytest.raises(adc.MeasurementError, match="header"):
        adc.read_codes(CASES / "no_header_codes.csv")


def test_command_prints_table_and_worst(tmp_path, capsys):
    records = ramp(widened(5, 0.5))
    path = tmp_path / "codes.csv"
    adc.write_codes([dict(r, sample=i, hold_ns=5.0 * i, expected=0, edge_lsb=0.5) for i, r in enumerate(records)], path)
    assert linearity.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = 0.5" in out and "inl_lsb = 0.5" in out


def test_command_fails_on_swapped_references(tmp_path, capsys):
    path = tmp_path / "codes.csv"
    adc.write_codes([dict(r, sample=i, hold_ns=0.0, expected=0, edge_lsb=0.5) for i, r in enumerate(ramp(ideal_transitions()))], path)
    assert linearity.main([str(path), "--vrefn", "1.0", "--vrefp", "0.1"]) == 1
    assert "swapped" in capsys.readouterr().err


def test_worst_keeps_sign_in_both_orders():
    assert adc.worst([-0.3, 0.2]) == -0.3
    assert adc.worst([0.2, -0.3]) == -0.3
    assert adc.worst([0.4, -0.3]) == 0.4
    assert adc.worst([-0.3, 0.4]) == 0.4


def test_ideal_code_and_edge_distance():
    assert adc.ideal_code(0.1 + 5.5 * LSB) == 5
    assert adc.ideal_code(0.05) == 0
    assert adc.ideal_code(1.2) == 15
    assert adc.edge_distance(0.1 + 7.3 * LSB) == pytest.approx(0.3)
    assert adc.edge_distance(0.1 + 6.7 * LSB) == pytest.approx(0.3)
    assert adc.edge_distance(0.1 + 0.5 * LSB) == pytest.approx(0.5)
    assert math.isclose(adc.lsb(), LSB)
