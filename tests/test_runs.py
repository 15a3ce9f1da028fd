import csv
import math

import pytest

import adc
import runs
from test_convert import converter_waves, write

LSB = 0.05625
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def level(position):
    return 0.1 + position * LSB


def stimulus():
    """Mid levels of all 16 codes and levels 0.3 LSB either side of every transition, in LSB."""
    return sorted([k + 0.5 for k in range(16)] + [k + sign * 0.3 for k in range(1, 16) for sign in (-1, 1)])


def records(transitions):
    """Code records of a converter whose transition k lies at transitions[k - 1] LSB."""
    found = []
    for position in stimulus():
        code = sum(position >= transition for transition in transitions)
        found.append({"vin_v": level(position), "code": code, "expected": adc.ideal_code(level(position)),
                      "edge_lsb": adc.edge_distance(level(position))})
    return found


def shifted(**moves):
    transitions = [float(k) for k in range(1, 16)]
    for name, shift in moves.items():
        transitions[int(name[1:]) - 1] += shift
    return transitions


def test_ideal_brackets_hold_every_transition():
    brackets = runs.transition_brackets(records(shifted()))
    assert [k for k, _, _ in brackets] == list(range(1, 16))
    assert all(below == pytest.approx(-0.3) and above == pytest.approx(0.3) for _, below, above in brackets)
    assert runs.least_shift(brackets) == 0


def test_shift_is_bracketed_and_the_largest_wins_in_both_orders():
    brackets = runs.transition_brackets(records(shifted(k5=0.4, k9=-0.6)))
    assert brackets[4][1:] == pytest.approx((0.3, 0.5))
    assert brackets[8][1:] == pytest.approx((-0.7, -0.5))
    assert runs.least_shift(brackets) == pytest.approx(-0.5)
    brackets = runs.transition_brackets(records(shifted(k5=0.6, k9=-0.4)))
    assert runs.least_shift(brackets) == pytest.approx(0.5)


def test_transition_without_a_level_under_it_is_unbounded():
    brackets = runs.transition_brackets(records(shifted(k1=-0.6)))
    assert brackets[0][1] is None
    assert math.isinf(runs.least_shift(brackets))


def test_bubble_shows_as_not_monotonic(tmp_path):
    found = records(shifted())
    bubble = next(record for record in found if record["vin_v"] == pytest.approx(level(7.5)))
    bubble["code"] = 8
    brackets = runs.transition_brackets(found)
    assert brackets[7][1] > brackets[7][2]
    runs.write_brackets(brackets, tmp_path / "transitions.csv")
    rows = list(csv.DictReader(open(tmp_path / "transitions.csv")))
    assert rows[7]["monotonic"] == "0" and rows[6]["monotonic"] == "1"


def run_folder(tmp_path, name, codes=None, cpu=True):
    """A run folder as sign-off leaves it after the converter deck and its post script."""
    positions = [0.5, 15.5, 4.3, 3.5, 10.7, 12.5, 8.3, 7.7]
    levels = [level(position) for position in positions]
    sim = tmp_path / "runs" / "spec" / "converter" / name
    sim.mkdir(parents=True)
    write(converter_waves(levels, codes), sim)
    records = adc.sample_codes(adc.read_waves(sim / "waves.txt"), 1.2)
    adc.write_codes(records, sim / "codes.csv")
    if cpu:
        with open(tmp_path / "cpu.csv", "a") as stream:
            if stream.tell() == 0:
                stream.write("run,cpu_s,wall_s\n")
            stream.write(f"{sim},{612.5 if name == 'tt' else 700.0},615.0\n")
    return levels


def summary(tmp_path):
    return {row["run"]: row for row in csv.DictReader(open(tmp_path / "summary.csv"))}


def test_summary_counts_wrong_codes_by_kind(tmp_path, capsys):
    levels = [level(position) for position in [0.5, 15.5, 4.3, 3.5, 10.7, 12.5, 8.3, 7.7]]
    codes = [adc.ideal_code(volts) for volts in levels]
    codes[2] -= 1
    codes[3] += 1
    run_folder(tmp_path, "tt", codes)
    run_folder(tmp_path, "ss")
    assert runs.main([str(tmp_path), "--runs", "2"]) == 0
    found = summary(tmp_path)
    assert found["tt"]["wrong_mid_codes"] == "1" and found["tt"]["wrong_edge_codes"] == "1"
    assert found["tt"]["cpu_s"] == "612.5" and found["ss"]["cpu_s"] == "700.0"
    assert found["ss"]["wrong_codes"] == "0" and found["ss"]["status"] == "done"
    assert float(found["tt"]["b_hold_margin_ns"]) == pytest.approx(0.4, abs=0.01)
    assert (tmp_path / "tt_codes.csv").is_file() and (tmp_path / "ss_transitions.csv").is_file()


def test_failed_run_is_recorded_and_fails(tmp_path, capsys):
    run_folder(tmp_path, "tt")
    failed = tmp_path / "runs" / "spec" / "converter" / "ff"
    failed.mkdir()
    (failed / "run.log").write_text("Note: Starting source stepping\nError: Transient op failed, timestep too small\n")
    with open(tmp_path / "cpu.csv", "a") as stream:
        stream.write(f"{failed},42.0,42.0\n")
    assert runs.main([str(tmp_path)]) == 1
    assert summary(tmp_path)["ff"]["status"] == "failed: Error: Transient op failed, timestep too small"
    assert summary(tmp_path)["tt"]["status"] == "done"


def test_wrong_run_count_fails(tmp_path, capsys):
    run_folder(tmp_path, "tt")
    assert runs.main([str(tmp_path), "--runs", "3"]) == 1
    assert "holds 1 runs of converter, not 3" in capsys.readouterr().out


def test_missing_cpu_time_fails(tmp_path, capsys):
    run_folder(tmp_path, "tt", cpu=False)
    assert runs.main([str(tmp_path)]) == 1
    assert "no such CPU time file" in capsys.readouterr().out


def test_run_without_sampled_cpu_time_fails(tmp_path):
    run_folder(tmp_path, "tt")
    (tmp_path / "cpu.csv").write_text("run,cpu_s,wall_s\n")
    assert runs.main([str(tmp_path)]) == 1
    assert summary(tmp_path)["tt"]["status"] == "failed: no CPU time was sampled"


def test_garbled_cpu_time_fails(tmp_path, capsys):
    run_folder(tmp_path, "tt")
    (tmp_path / "cpu.csv").write_text("run,cpu_s,wall_s\nsomewhere,fast,1\n")
    assert runs.main([str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().out


def test_garbled_codes_fail(tmp_path):
    run_folder(tmp_path, "tt")
    sim = tmp_path / "runs" / "spec" / "converter" / "tt"
    (sim / "codes.csv").write_text((CASES / "garbled_codes.csv").read_text())
    assert runs.main([str(tmp_path)]) == 1
    assert summary(tmp_path)["tt"]["status"].startswith("failed")
