import re
import shutil
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/goda_logic.sv"
RESET = ROOT / "benches/logic_reset.sv"
icarus = pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is not installed")


def test_figures_are_read_once_each():
    log = "unknown output at 3 ns\nunknown_outputs = 3\ncycles = 52\nlogic_reset.sv:62: $finish called at 2 (1ps)\n"
    assert logic.figures(log, ["unknown_outputs", "cycles"]) == {"unknown_outputs": 3, "cycles": 52}


def test_a_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="cycles 0 times"):
        logic.figures("unknown_outputs = 0\n$finish called\n", ["unknown_outputs", "cycles"])


def test_a_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="2 times"):
        logic.figures("failures = 0\nfailures = 1\n$finish called\n", ["failures"])


def test_a_garbled_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.figures("failures = many\n$finish called\n", ["failures"])


def test_a_run_that_never_finishes_fails():
    with pytest.raises(logic.BenchError, match="finish"):
        logic.figures("failures = 0\n", ["failures"])


RESET_FIGURES = ["unknown_outputs", "cycles", "checks", "failures"]
BENCH = ROOT / "benches/logic_bench.sv"
MODEL = ROOT / "model/goda_model.sv"
BENCH_FIGURES = ["failures", "checks", "valid_after_reset_captures", "valid_after_restart_captures"]


def rtl_with(tmp_path, old, new, count=1):
    text = RTL.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "goda_logic.sv"
    path.write_text(text.replace(old, new, count))
    return path


def settle_of(rtl):
    return int(re.search(r"SETTLE_CONVERSIONS = (\d+)", rtl.read_text()).group(1))


def with_count(tmp_path, count):
    return rtl_with(tmp_path, f"SETTLE_CONVERSIONS = {settle_of(RTL)}", f"SETTLE_CONVERSIONS = {count}")


@icarus
def test_count_is_read_from_the_elaborated_rtl(tmp_path):
    assert logic.settle_conversions(RTL, tmp_path) == settle_of(RTL)
    assert logic.settle_conversions(with_count(tmp_path, 7), tmp_path) == 7


@icarus
def test_reset_test_passes_the_rtl(tmp_path):
    settle = settle_of(RTL)
    found = logic.simulate("reset", [RESET, RTL], tmp_path, RESET_FIGURES, [f"+settle={settle}"])
    assert found["unknown_outputs"] == 0 and found["failures"] == 0
    assert found["checks"] > 6 * settle


@icarus
def test_reset_test_needs_the_count(tmp_path):
    with pytest.raises(logic.BenchError, match="vvp ended"):
        logic.simulate("reset", [RESET, RTL], tmp_path, RESET_FIGURES)


@icarus
def test_reset_test_catches_a_register_with_no_reset(tmp_path):
    # the count left out of the reset makes VALID unknown from the first capture on
    broken = rtl_with(tmp_path, "count <= '0;", "")
    found = logic.simulate("reset", [RESET, broken], tmp_path, RESET_FIGURES, [f"+settle={settle_of(RTL)}"])
    assert found["unknown_outputs"] > 100


@icarus
@pytest.mark.parametrize("compare, rise", [("SETTLE_CONVERSIONS - 2", -1), ("SETTLE_CONVERSIONS", 1)])
def test_reset_test_and_bench_catch_valid_one_capture_off(tmp_path, compare, rise):
    broken = rtl_with(tmp_path, "SETTLE_CONVERSIONS - 1)", f"{compare})")
    settle = settle_of(RTL)
    found = logic.simulate("reset", [RESET, broken], tmp_path, RESET_FIGURES, [f"+settle={settle}"])
    assert found["unknown_outputs"] == 0 and found["failures"] == 6
    found = logic.simulate("bench", [BENCH, MODEL, broken], tmp_path, BENCH_FIGURES)
    assert found["failures"] > 2
    assert found["valid_after_reset_captures"] == found["valid_after_restart_captures"] == settle + rise


@icarus
def test_reset_test_catches_a_count_that_ignores_pds(tmp_path):
    broken = rtl_with(tmp_path, "if (PDS) begin", "if (1'b0) begin")
    found = logic.simulate("reset", [RESET, broken], tmp_path, RESET_FIGURES, [f"+settle={settle_of(RTL)}"])
    assert found["failures"] > settle_of(RTL)


@icarus
@pytest.mark.parametrize("count", [1, 5, 8])
def test_benches_follow_another_count(tmp_path, count):
    rtl = with_count(tmp_path, count)
    found = logic.simulate("reset", [RESET, rtl], tmp_path, RESET_FIGURES, [f"+settle={count}"])
    assert found["unknown_outputs"] == 0 and found["failures"] == 0
    found = logic.simulate("bench", [BENCH, MODEL, rtl], tmp_path, BENCH_FIGURES)
    assert found["failures"] == 0
    assert found["valid_after_reset_captures"] == found["valid_after_restart_captures"] == count


@icarus
def test_bench_passes_the_model_and_rtl(tmp_path):
    found = logic.simulate("bench", [BENCH, MODEL, RTL], tmp_path, BENCH_FIGURES)
    assert found["failures"] == 0 and found["checks"] > 20 * settle_of(RTL)
    assert found["valid_after_reset_captures"] == found["valid_after_restart_captures"] == settle_of(RTL)


@icarus
@pytest.mark.parametrize("old, new", [(".PDS   (pds)", ".PDS   (1'b0)"), ("running = !pds;", "running = 1'b1;"),
                                      ("wire pds = sync[SYNC_PERIODS];", "wire pds = sync[1];")])
def test_bench_catches_a_model_that_ignores_power_down(tmp_path, old, new):
    text = MODEL.read_text()
    assert old in text
    model = tmp_path / "goda_model.sv"
    model.write_text(text.replace(old, new))
    assert logic.simulate("bench", [BENCH, model, RTL], tmp_path, BENCH_FIGURES)["failures"] > 0


@icarus
def test_a_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.simulate("reset", [RESET, tmp_path / "absent.sv"], tmp_path, ["unknown_outputs"])


@icarus
def test_a_source_that_does_not_compile_fails(tmp_path):
    garbled = tmp_path / "goda_logic.sv"
    garbled.write_text(RTL.read_text()[:300])
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.simulate("reset", [RESET, garbled], tmp_path, ["unknown_outputs"])


@icarus
def test_missing_gate_netlist_fails_the_whole_bench(tmp_path, capsys):
    assert logic.main([str(tmp_path), "--gates", str(tmp_path / "absent.v")]) == 1
    out = capsys.readouterr().out
    assert "error: reset_gates" in out
    assert "\nunknown_outputs = " not in "\n" + out
