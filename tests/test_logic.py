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


@icarus
def test_reset_test_passes_the_rtl(tmp_path):
    found = logic.simulate("reset", [RESET, RTL], tmp_path, ["unknown_outputs", "cycles"])
    assert found == {"unknown_outputs": 0, "cycles": 52}


@icarus
def test_reset_test_catches_a_register_with_no_reset(tmp_path):
    # the first-capture flag left out of the reset makes VALID unknown at the first capture
    broken = tmp_path / "goda_logic.sv"
    broken.write_text(RTL.read_text().replace("started <= 1'b0;", ""))
    found = logic.simulate("reset", [RESET, broken], tmp_path, ["unknown_outputs", "cycles"])
    assert found["unknown_outputs"] == 1
    assert found["cycles"] == 52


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
