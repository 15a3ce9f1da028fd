import importlib.util
from pathlib import Path

import numpy as np
import pytest

import adc

spec = importlib.util.spec_from_file_location("yield_bench", Path(__file__).parent.parent / "benches" / "yield.py")
yield_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yield_bench)

LSB = adc.lsb()
IDEAL = adc.VREFN + LSB * np.arange(1, adc.CODES)


def log_of(offsets, taps):
    """Echo lines of a run, offsets shape temperatures x slices and taps temperatures x ladders x 15."""
    lines = []
    for number, (row_offsets, row_taps) in enumerate(zip(np.atleast_2d(offsets), np.atleast_3d(taps)), 1):
        lines += [f"offset {number} {k} {volts:.6g}" for k, volts in enumerate(row_offsets, 1)]
        lines += [f"tap {number} {ladder} {j} {volts:.6g}" for ladder, row in enumerate(row_taps, 1)
                  for j, volts in enumerate(row, 1)]
    return "ngspice noise\n" + "\n".join(lines) + "\n"


def test_deck_holds_every_slice_and_ladder():
    text = yield_bench.deck("/h.spice", "/n.spice", (-40, 105), slices=4, ladders=3, steps=2, hot_steps=3)
    assert text.splitlines()[0].startswith("yield")
    assert text.count(" slice\n") == 4
    assert text.count(" ladder\n") == 3
    assert "xs4 vh4 tap4 vb1 latb c4 cb4 vddh vdd 0 slice" in text
    assert text.index("option temp=-40") < text.index("while step < 2") < text.index("option temp=105")
    assert text.index("option temp=105") < text.index("while step < 3")
    assert "echo offset 2 4 $&volts" in text and "echo tap 2 3 15 $&volts" in text
    assert f"let low4 = centre4 - {yield_bench.HOT_WINDOW}" in text


def test_parse_reads_offsets_and_taps_of_both_temperatures():
    offsets = np.array([[1e-3, -2e-3, 0.5e-3], [1.2e-3, -2.1e-3, 0.4e-3]])
    taps = np.stack([np.vstack([IDEAL, IDEAL + 1e-4]), np.vstack([IDEAL + 2e-4, IDEAL])])
    found_offsets, found_taps = yield_bench.parse(log_of(offsets, taps), 2, slices=3, ladders=2)
    assert np.allclose(found_offsets, offsets)
    assert np.allclose(found_taps, taps)


def test_parse_fails_on_missing_line():
    log = log_of([[1e-3, 2e-3]], [[IDEAL]]).replace("offset 1 2 0.002\n", "")
    with pytest.raises(adc.MeasurementError, match="1 of 2 offsets"):
        yield_bench.parse(log, 1, slices=2, ladders=1)


def test_parse_fails_on_missing_temperature():
    log = log_of([[1e-3]], [[IDEAL]])
    with pytest.raises(adc.MeasurementError, match="1 of 2 offsets"):
        yield_bench.parse(log, 2, slices=1, ladders=1)


def test_parse_fails_on_garbled_value():
    log = log_of([[1e-3]], [[IDEAL]]).replace("offset 1 1 0.001", "offset 1 1 nan(x)")
    with pytest.raises(adc.MeasurementError):
        yield_bench.parse(log, 1, slices=1, ladders=1)


def test_parse_fails_on_unknown_temperature():
    log = log_of([[1e-3]], [[IDEAL]]).replace("offset 1 1 0.001", "offset 3 1 0.001")
    with pytest.raises(adc.MeasurementError, match="unexpected"):
        yield_bench.parse(log, 2, slices=1, ladders=1)


def test_parse_fails_on_offset_at_window_edge():
    with pytest.raises(adc.MeasurementError, match="edge"):
        yield_bench.parse(log_of([[yield_bench.WINDOW]], [[IDEAL]]), 1, slices=1, ladders=1)


def test_parse_fails_on_offset_at_edge_of_hot_window():
    moved = [[1e-3], [1e-3 + yield_bench.HOT_WINDOW]]
    with pytest.raises(adc.MeasurementError, match="between two temperatures"):
        yield_bench.parse(log_of(moved, [[IDEAL], [IDEAL]]), 2, slices=1, ladders=1)
    inside = [[1e-3], [1e-3 + yield_bench.HOT_WINDOW / 2]]
    assert yield_bench.parse(log_of(inside, [[IDEAL], [IDEAL]]), 2, slices=1, ladders=1)[0].shape == (2, 1)


def test_segment_errors_of_one_long_segment():
    long = np.concatenate([np.ones(8), [1.5], np.ones(7)])
    edges = adc.VREFN + (adc.VREFP - adc.VREFN) * np.cumsum(long)[:-1] / long.sum()
    errors = yield_bench.segment_errors(np.vstack([IDEAL, edges]), adc.VREFN, adc.VREFP)
    assert np.allclose(errors[0], 0, atol=1e-12)
    assert errors[1, 8] == pytest.approx(1.5 / (16.5 / 16) - 1)
    assert errors[1, 0] == pytest.approx(1 / (16.5 / 16) - 1)


def test_segment_errors_fail_on_swapped_references():
    with pytest.raises(adc.MeasurementError):
        yield_bench.segment_errors(np.vstack([IDEAL]), adc.VREFP, adc.VREFN)


def test_fit_known_spread():
    offsets = np.array([-3e-3, -1e-3, 1e-3, 3e-3]) + 2e-3
    errors = np.zeros((3, 16))
    errors[:, 4] = [0.01, 0.02, 0.03]
    errors[:, 5] = -errors[:, 4]
    fitted = yield_bench.fit(offsets, errors)
    assert fitted["offset_mean"] == pytest.approx(2e-3)
    assert fitted["offset_sigma"] == pytest.approx(np.std([-3, -1, 1, 3], ddof=1) * 1e-3)
    assert fitted["segment_mean"][4] == pytest.approx(0.02)
    assert fitted["segment_mean"][5] == pytest.approx(-0.02)
    assert fitted["segment_sigma"] == pytest.approx(np.sqrt(4 * 0.01 ** 2 / (2 * 15)))


def test_draw_is_seeded_and_recovers_the_fit():
    fitted = {"offset_mean": 1e-3, "offset_sigma": 4e-3, "segment_mean": np.zeros(16), "segment_sigma": 0.0}
    taps, offsets = yield_bench.draw(fitted, seed=11, instances=2000)
    again, _ = yield_bench.draw(fitted, seed=11, instances=2000)
    assert np.array_equal(taps, again)
    assert np.allclose(taps, IDEAL)
    assert np.mean(offsets) == pytest.approx(1e-3, abs=2e-4)
    assert np.std(offsets) == pytest.approx(4e-3, rel=0.05)
    other, _ = yield_bench.draw(dict(fitted, segment_sigma=0.01), seed=12, instances=2)
    assert not np.allclose(other, IDEAL)


def test_yield_counts_wide_codes_in_both_orders():
    wide = IDEAL.copy()
    wide[8:] += 0.6 * LSB
    share, worst = yield_bench.yield_figures([IDEAL, wide])
    assert share == pytest.approx(50.0)
    assert worst > 0.5
    share_swapped, worst_swapped = yield_bench.yield_figures([wide, IDEAL])
    assert (share_swapped, worst_swapped) == (share, worst)
    assert yield_bench.yield_figures([IDEAL, IDEAL]) == (100.0, pytest.approx(0, abs=1e-9))


def test_worse_temperature_is_the_lower_yield_then_the_larger_dnl():
    assert yield_bench.worse([(100.0, 0.3, "cold"), (99.5, 0.2, "hot")])[2] == "hot"
    assert yield_bench.worse([(100.0, 0.3, "cold"), (100.0, 0.25, "hot")])[2] == "cold"


def test_model_instances_turn_at_tap_plus_offset(tmp_path):
    taps = np.vstack([IDEAL, IDEAL + 1e-3])
    offsets = np.zeros((2, 15))
    offsets[1, 7] = 0.02
    found = yield_bench.model_transitions(taps, offsets, tmp_path)
    assert np.allclose(found[0], IDEAL, atol=2e-6)
    expected = IDEAL + 1e-3
    expected[7] += 0.02
    assert np.allclose(found[1], expected, atol=2e-6)


def test_model_instance_with_a_missing_code(tmp_path):
    offsets = np.zeros((1, 15))
    offsets[0, 4] = LSB
    found = yield_bench.model_transitions(IDEAL[np.newaxis], offsets, tmp_path)
    assert found[0, 4] == pytest.approx(found[0, 5], abs=2e-6)
