import json

import pytest

import datasheet

EXTRACTED = "* The cells of bench {bench}\n* ladder, extracted by Magic\n.subckt ladder A B\n.ends\n* slice, extracted by the project\n* slice\n* bias\n"
SCHEMATIC = "* The cells of bench {bench}\n* sample_hold\n* level_shifter\n"

# row: [(where, value)], as a sign-off run writes spec/values.csv
ROWS = {
    "dnl": [("tt", 0.12), ("ss", 0.21), ("ff", 0.05)],
    "inl": [("tt", 0.1), ("ss", 0.2), ("ff", 0.3)],
    "function": [("tt", 0), ("ss", 0), ("ff", 0)],
    "edge_codes": [("tt", 0), ("ss", 0), ("ff", 0)],
    "function_typ": [("tt", 0)],
    "offset": [("ss temp=-40, sigma of 30 samples", 2.4968), ("ss temp=105, sigma of 30 samples", 2.691)],
    "decision_time": [("tt", 0.6637), ("ss", 1.2261), ("ff", 0.4634)],
    "decision_errors": [("tt", 0), ("ss", 0), ("ff", 0)],
    "hold_settling": [("ss", 1.0327)],
    "hold_pedestal": [("ss", 1.3309)],
    "power": [("tt", 4.90771)],
    "model_agreement": [("tt", 0.081)],
    "model_agreement_mismatch": [("tt, sample 1", 0.062), ("tt, sample 2", 0.094)],
    "yield": [("ss, sample 1", 99.7), ("ss, sample 2", 99.9)],
    "sndr": [("tt", 25.3), ("ss", 24.9), ("ff", 25.1)],
    "speed_250": [("tt", 0), ("ss", 0), ("ff", 0)],
    "input_noise": [("tt", 354.42)],
    "logic_bench": [("tt", 0)],
    "logic_reset": [("tt", 0)],
    "flow_violations": [("tt", 0)],
    "setup_slack": [("tt", 1.234)],
    "hold_slack": [("tt", 0.087)],
    "vb_recovery": [("tt", 0.347), ("ss", 0.336), ("ff", 0.362)],
    "vb_recovery_hot": [("ss temp=105", 0.387)],
    "settle_count": [("tt", 0.073), ("ss", 0.084), ("ff", 0.058)],
    "settle_count_hot": [("ss temp=105", 0.033)],
    "vb_wake": [("tt", 0.338), ("ss", 0.328), ("ff", 0.352)],
    "vb_wake_hot": [("ss temp=105", 0.378)],
    "settle_count_wake": [("tt", 0.09), ("ss", 0.1), ("ff", 0.076)],
    "settle_count_wake_hot": [("ss temp=105", 0.05)],
    "wake_up": [("ss", 0.544)],
    "standby": [("tt", 0.147)],
    "standby_hot": [("ff", 2.41)],
    "power_down_tails": [("tt", 0.009), ("ss", 0.009), ("ff", 0.012)],
    "pd_rclk_runt": [("tt", 0.9997), ("ss", 0.999), ("ff", 0.9999)],
    "pd_latb_runt": [("tt", 0.9997), ("ss", 0.999), ("ff", 0.9996)],
    "pd_eval_runt": [("tt", 0.9986), ("ss", 0.9955), ("ff", 0.9998)],
    "pd_stop_state": [("tt", 0), ("ss", 0), ("ff", 0)],
    "pds_timing": [("tt", 2.16), ("ss", 2.01), ("ff", 2.21)],
}
BENCHES = {
    "transfer_dc": ["tt", "ss", "ff"], "converter": ["tt", "ss", "ff"], "converter_sine": ["tt"],
    "slice_offset": ["ss_temp_-40_sample_1", "ss_temp_105_sample_1"], "slice_decision": ["tt", "ss", "ff"],
    "track_hold": ["ss"], "converter_fast": ["tt", "ss", "ff"], "noise": ["tt"],
    "recovery": ["tt", "ss", "ff"], "wake": ["tt", "ss", "ff"], "standby": ["tt", "ff"], "pd_toggle": ["tt", "ss", "ff"],
}
PRINTED = {
    ("converter", "post.log"): {"tt": {"latency_ns": 5.43, "d_after_dclk_ns": 0.143, "d_after_dclk_min_ns": 0.113},
                                "ss": {"latency_ns": 5.61, "d_after_dclk_ns": 0.231, "d_after_dclk_min_ns": 0.187},
                                "ff": {"latency_ns": 5.31, "d_after_dclk_ns": 0.101, "d_after_dclk_min_ns": 0.082}},
    ("converter_sine", "post.log"): {"tt": {"power_vdd_mw": 0.595211, "power_vddh_mw": 4.04032, "power_vrefp_mw": 0.302423,
                                            "power_vrefn_mw": -0.030243, "power_mw": 4.90771}},
    ("noise", "run.log"): {"tt": {"slice_gain": 3.1485, "slice_noise_uv": 342.29, "hold_noise_uv": 91.932,
                                  "hold_cap_pf": 0.75461, "hold_ktc_uv": 74.105, "input_noise_uv": 354.42}},
    ("model", "command.log"): {"tt": {"transition_error_lsb": 0.081, "worst_transition": 9, "aperture_ps": 252.0,
                                      "aperture_spread_ps": 31.0, "pedestal_mv": -1.2, "cpu_s": 610.0}},
    ("logic", "command.log"): {"tt": {"settle_conversions": 520, "bench_valid_after_reset_captures": 520,
                                      "bench_valid_after_restart_captures": 520, "failures": 0}},
    ("standby", "run.log"): {"tt": {"running_ua": 14.86, "standby_ua": 0.147, "standby_zero_ibias_ua": 0.139},
                             "ff": {"running_ua": 19.4, "standby_ua": 2.41, "standby_zero_ibias_ua": 2.37}},
    ("yield", "command.log"): {"ss_sample_1": {"yield_pct": 99.7, "offset_sigma_mv": 2.61, "segment_sigma_pct": 0.48, "worst_dnl_lsb": 0.62},
                               "ss_sample_2": {"yield_pct": 99.9, "offset_sigma_mv": 2.55, "segment_sigma_pct": 0.49, "worst_dnl_lsb": 0.58}},
}
AREAS = {"ladder": 33582.0, "slice": 2066.0, "slice_pair": 4132.0, "front_end": 2010.0, "bias": 3279.0}


def build(tmp_path, rows=ROWS, printed=PRINTED):
    run = tmp_path / "goda"
    (run / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f'{row},"{where}",{value},,schematic' for row, entries in rows.items() for where, value in entries]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (run / "report.json").write_text(json.dumps({"version": "1.6c", "name": "goda", "verdict": "OPEN", "figures": {}}))
    for bench, corners in BENCHES.items():
        for corner in corners:
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            cells = SCHEMATIC if bench == "track_hold" else EXTRACTED
            (folder / "cells.spice").write_text(cells.format(bench=bench))
            (folder / "run.log").write_text("Note: No compatibility mode selected!\n")
    for (bench, log), corners in printed.items():
        for corner, figures in corners.items():
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            with open(folder / log, "a") as stream:
                stream.write("".join(f"{name} = {value}\n" for name, value in figures.items()))
    cells = tmp_path / "cells"
    for cell, area in AREAS.items():
        (cells / cell).mkdir(parents=True)
        (cells / cell / "report.json").write_text(json.dumps({"figures": {f"{cell}.area_um2": area}}))
    plots = tmp_path / "plots"
    plots.mkdir()
    for name, _ in datasheet.PLOTS:
        (plots / name).write_bytes(b"png")
    return run


def generate(tmp_path, run, capsys):
    out = tmp_path / "datasheet.rst"
    status = datasheet.main([str(run), "--cells", str(tmp_path / "cells"), "--plots", str(tmp_path / "plots"),
                             "--out", str(out)])
    captured = capsys.readouterr()
    return status, out.read_text() if out.is_file() else "", captured.err


def entries(text, label):
    """The cells of the list-table record that starts with label."""
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    found = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        found.append(line[len("     - "):])
    return found


def test_complete_run_gives_every_section(tmp_path, capsys):
    status, text, error = generate(tmp_path, build(tmp_path), capsys)
    assert status == 0, error
    for heading in ("Pins", "Characteristics", "Timing", "Model", "Power", "Noise", "Yield and mismatch", "Output logic",
                    "Layout", "Stability and start-up", "Power-down", "Plots"):
        assert f"\n{heading}\n{'-' * len(heading)}\n" in text
    words = " ".join(text.split())
    assert "(signoff 1.6c, verdict OPEN)" in words


def test_power_down_gives_standby_at_both_corners_and_with_the_clock_running(tmp_path, capsys):
    _, text, _ = generate(tmp_path, build(tmp_path), capsys)
    assert entries(text, "Standby current, CLK stopped, IBIAS applied")[1:4] == ["0.147", "", ""]
    assert entries(text, "The same, ff at 105 C")[1:4] == ["", "", "2.41"]
    assert entries(text, "PD falling to VALID at 200 MS/s")[1:4] == ["", "0.544", ""]
    words = " ".join(text.split())
    assert "draw 14.9 uA at tt and 19.4 uA at ff, 105 C" in words
    assert "With IBIAS at zero as well the standby current is 0.139 uA at tt and 2.37 uA at ff, 105 C" in words


def test_missing_standby_run_fails(tmp_path, capsys):
    run = build(tmp_path)
    (run / "spec" / "standby" / "ff" / "run.log").write_text("Note: No compatibility mode selected!\n")
    status, _, error = generate(tmp_path, run, capsys)
    assert status == 1
    assert "standby.running_ua at ff" in error


def test_rows_keep_their_corners_and_sources(tmp_path, capsys):
    _, text, _ = generate(tmp_path, build(tmp_path), capsys)
    assert entries(text, "DNL, nominal devices") == ["at most 0.35", "0.120", "0.210", "0.050", "LSB",
                                                     "extracted ladder and slice, rest schematic", "``transfer_dc``", "met"]
    assert entries(text, "Slice offset, sigma of 30 seeds")[1:5] == ["", "2.50 (-40 C), 2.69 (105 C)", "", "mV"]
    assert entries(text, "Hold pedestal")[5] == "schematic"
    assert entries(text, "Model against transistors, transitions")[1] == "0.081"
    assert entries(text, "Model against transistors, transitions")[5] == "model"
    assert entries(text, "Yield, abs(DNL) at most 0.5 LSB")[2] == "99.7 (sample 1), 99.9 (sample 2)"
    assert entries(text, "Model against transistors, mismatch samples")[1:3] == ["0.062 (sample 1), 0.094 (sample 2)", ""]
    assert entries(text, "Model against transistors, mismatch samples")[5] == "model"
    assert entries(text, "SNDR of the model near fs/8 (stretch)")[-1] == "not met (stretch)"
    assert entries(text, "Worst setup slack, 250 MHz, 5 % derate")[1] == "1.23"


def test_timing_power_noise_and_area(tmp_path, capsys):
    _, text, _ = generate(tmp_path, build(tmp_path), capsys)
    assert entries(text, "D after DCLK rises, latest") == ["0.143", "0.231", "0.101", "ns"]
    assert entries(text, "Hold instant to the last move of its code on D") == ["5.43", "5.61", "5.31", "ns"]
    assert "aperture delay of 252 ps at tt, which moves by 31 ps" in " ".join(text.split())
    words = " ".join(text.split())
    assert "It rises at capture 520 after RST_N rises and at capture 520 after the clocks restart" in words
    assert "At 200 MS/s that is 2.60 us after RST_N rises." in words
    assert entries(text, "``worst_transition``") == ["9"]
    assert entries(text, "``pedestal_mv``") == ["-1.20"]
    assert "``cpu_s``" not in text
    assert entries(text, "VDDH, front end") == ["4.04"]
    assert entries(text, "VREFN, ladder bottom") == ["-0.030"]
    assert entries(text, "All four sources") == ["4.91"]
    assert entries(text, "Total, input-referred") == ["354", "uV"]
    assert entries(text, "Hold node in track, frozen at the hold instant") == ["91.9", "uV"]
    assert entries(text, "Hold node capacitance, switch open") == ["0.755", "pF"]
    assert entries(text, "``offset_sigma_mv``") == ["2.61", "2.55"]
    assert entries(text, "``worst_dnl_lsb``") == ["0.620", "0.580"]
    assert entries(text, "ladder, 15 slices, front end and bias") == ["69861"]


def test_missed_limit_is_not_met_in_either_order(tmp_path, capsys):
    for values in ([("tt", 0.4), ("ss", 0.1), ("ff", 0.1)], [("tt", 0.1), ("ss", 0.1), ("ff", 0.4)]):
        rows = dict(ROWS, dnl=values)
        status, text, _ = generate(tmp_path / str(values[0][1]), build(tmp_path / str(values[0][1]), rows), capsys)
        assert status == 0
        assert entries(text, "DNL, nominal devices")[-1] == "not met"
        assert entries(text, "Endpoint INL, nominal devices")[-1] == "met"
    rows = dict(ROWS, setup_slack=[("tt", -0.05)])
    _, text, _ = generate(tmp_path / "slack", build(tmp_path / "slack", rows), capsys)
    assert entries(text, "Worst setup slack, 250 MHz, 5 % derate")[-1] == "not met"


def test_missing_figures_are_named(tmp_path, capsys):
    printed = dict(PRINTED)
    printed[("model", "command.log")] = {"tt": {"transition_error_lsb": 0.081, "aperture_spread_ps": 31.0}}
    rows = {name: value for name, value in ROWS.items() if name != "sndr"}
    run = build(tmp_path, rows, printed)
    status, text, error = generate(tmp_path, run, capsys)
    assert status == 1 and text == ""
    assert "needs 2 figures" in error
    assert "model.aperture_ps at tt: not printed in spec/model/tt" in error
    assert "row sndr (model_sine.sndr_db) in spec/values.csv" in error


def test_missing_run_folder_and_plot_are_named(tmp_path, capsys):
    run = build(tmp_path)
    for path in (run / "spec" / "noise" / "tt").iterdir():
        path.unlink()
    (run / "spec" / "noise" / "tt").rmdir()
    (tmp_path / "plots" / "spectrum.png").unlink()
    status, _, error = generate(tmp_path, run, capsys)
    assert status == 1
    assert "noise.input_noise_uv at tt: no run folder spec/noise/tt" in error
    assert "spectrum.png (make datasheet draws it)" in error


def test_missing_area_is_named(tmp_path, capsys):
    run = build(tmp_path)
    (tmp_path / "cells" / "slice" / "report.json").write_text(json.dumps({"figures": {}}))
    status, _, error = generate(tmp_path, run, capsys)
    assert status == 1 and "slice.area_um2" in error


def test_missing_or_garbled_run_fails(tmp_path, capsys):
    status, _, error = generate(tmp_path, tmp_path / "absent", capsys)
    assert status == 1 and "the folder of a sign-off run" in error
    run = build(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.12,", "0.1x2,"))
    status, _, error = generate(tmp_path, run, capsys)
    assert status == 1 and "a number on line 2, not '0.1x2'" in error
    values.write_text("name,value\ndnl,0.1\n")
    status, _, error = generate(tmp_path, run, capsys)
    assert status == 1 and "a header with row, where and value" in error
    values.write_text("row,where,value\n")
    (run / "report.json").write_text("{")
    status, _, error = generate(tmp_path, run, capsys)
    assert status == 1 and "report.json" in error


def test_numbers_keep_three_figures():
    assert datasheet.number(0) == "0"
    assert datasheet.number(1.05e-06) == "0.000"
    assert datasheet.number(0.1432) == "0.143"
    assert datasheet.number(4.90771) == "4.91"
    assert datasheet.number(25.34) == "25.3"
    assert datasheet.number(354.42) == "354"
    assert datasheet.number(-0.030243) == "-0.030"
    assert datasheet.number(float("inf")) == "inf"


def test_valid_timing_comes_from_the_logic_bench(tmp_path, capsys):
    printed = dict(PRINTED)
    printed[("logic", "command.log")] = {"tt": {"settle_conversions": 64, "bench_valid_after_reset_captures": 63,
                                                "bench_valid_after_restart_captures": 64}}
    _, text, _ = generate(tmp_path, build(tmp_path, ROWS, printed), capsys)
    assert "It rises at capture 63 after RST_N rises and at capture 64 after the clocks restart" in " ".join(text.split())


def test_missing_valid_timing_fails(tmp_path, capsys):
    printed = {key: value for key, value in PRINTED.items() if key[0] != "logic"}
    status, text, error = generate(tmp_path, build(tmp_path, ROWS, printed), capsys)
    assert status == 1 and text == ""
    assert "logic.settle_conversions at tt: no run folder spec/logic/tt" in error
