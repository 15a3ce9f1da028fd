import numpy as np
import pytest

import adc
import plots

LSB = 0.05625


def transitions(folder, shift=None):
    spec = folder / "spec" / "transfer_dc" / "tt"
    spec.mkdir(parents=True)
    found = 0.1 + LSB * np.arange(1, 16)
    if shift:
        found[shift[0] - 1] += shift[1] * LSB
    spec.joinpath("transitions.csv").write_text("k,transition_v,error_lsb\n" + "".join(
        f"{k},{volts:.6f},0\n" for k, volts in enumerate(found, 1)))


def small(path):
    return path.is_file() and 1000 < path.stat().st_size < 100_000


def test_transfer_plot_shows_the_tool_figures(tmp_path):
    transitions(tmp_path, (6, 0.2))
    worst_dnl, worst_inl = plots.transfer(tmp_path, tmp_path)
    assert worst_dnl == pytest.approx(0.2, abs=0.002)
    assert worst_inl == pytest.approx(0.2, abs=0.002)
    assert small(tmp_path / "transfer.png")


def test_hold_plot_finds_its_hold_instants(tmp_path):
    folder = tmp_path / "spec" / "track_hold" / "ss"
    folder.mkdir(parents=True)
    time = np.arange(0, 61e-9, 10e-12)
    phase = np.mod(time, 5e-9)
    gate = np.where((phase > 0.5e-9) & (phase < 3.5e-9), 3.0, 0.0)
    source = np.where((time > 10.5e-9) & (time < 20.5e-9), 1.0, 0.1)
    held = source + 0.001
    np.savetxt(folder / "hold.txt", np.column_stack([time, held, source, gate]), header="time vh vin trkh", comments="")
    assert plots.hold(tmp_path, tmp_path) == 12
    assert small(tmp_path / "hold.png")


def test_decision_plot_takes_the_slowest(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "decision.csv").write_text("overdrive_mv,decision_ns\n10,0.6\n2,1.1\n50,0.4\n")
    assert plots.decision(tmp_path, tmp_path) == pytest.approx(1.1)
    assert small(tmp_path / "decision.png")


def test_spectrum_plot_finds_the_tone(tmp_path):
    folder = tmp_path / "spec" / "model_sine" / "tt"
    folder.mkdir(parents=True)
    count, cycles = 4096, 509
    samples = np.arange(count)
    volts = 0.55 + 8 * LSB * np.sin(2 * np.pi * cycles * samples / count)
    codes = np.searchsorted(0.1 + LSB * np.arange(1, 16), volts, side="right")
    (folder / "sine_codes.csv").write_text("sample,code\n" + "".join(f"{s},{c}\n" for s, c in zip(samples, codes)))
    assert plots.spectrum(tmp_path, tmp_path) == pytest.approx(25.84, abs=0.3)
    assert small(tmp_path / "spectrum.png")


def test_layout_plot_of_small_cells(tmp_path):
    import klayout.db as db
    for name in ("ladder", *plots.BLOCKS):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 20000, 5000))
        cell.shapes(layout.layer(8, 0)).insert(db.Box(1000, 1000, 3000, 4000))
        layout.write(str(tmp_path / f"{name}.gds"))
    plots.layout(tmp_path, tmp_path)
    assert small(tmp_path / "layout.png")


def test_missing_inputs_fail_by_name(tmp_path, capsys):
    assert plots.main([str(tmp_path), "--layout", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    for name in ("transitions.csv", "hold.txt", "decision.csv", "sine_codes.csv", "ladder.gds"):
        assert name in error


def test_garbled_decision_table_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "decision.csv").write_text("overdrive_mv,decision_ns\n10,fast\n")
    with pytest.raises(adc.MeasurementError, match="garbled"):
        plots.decision(tmp_path, tmp_path)
