"""Runs the Icarus testbenches of goda_logic and prints their figures as name = number.

The reset test runs on the RTL and on the synthesised gate netlist with the kit's Verilog cell models, and
takes the start-up count from the RTL as elaborated. The self-checking testbench runs the real-number
model, which holds the RTL of goda_logic.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


class BenchError(Exception):
    pass


def figures(log, names):
    """{name: integer} for each name, which must be printed exactly once as 'name = N'."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (-?\d+)\s*$", log)
        if len(values) != 1:
            raise BenchError(f"the log prints {name} {len(values)} times, not once")
        found[name] = int(values[0])
    if "$finish called" not in log:
        raise BenchError("the simulation stopped before the testbench called $finish")
    return found


def simulate(label, sources, folder, names, plusargs=()):
    """Compile and run one testbench in Icarus; its figures, from the log that it leaves in the folder."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{label}: {source} is missing")
    binary = folder.resolve() / f"{label}.vvp"
    log = folder / f"{label}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    # the kit's models draw a 'sorry' for every specify path, which Icarus then skips
    notes = "\n".join(line for line in compiled.stderr.splitlines()
                      if "sorry: ifnone" not in line and "Timing checks are not supported" not in line)
    if compiled.returncode:
        log.write_text(compiled.stderr)
        raise BenchError(f"{label}: iverilog failed: {notes.strip()[:2000]}")
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=folder)
    log.write_text(notes + run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"{label}: vvp ended with status {run.returncode}")
    try:
        return figures(run.stdout, names)
    except BenchError as error:
        raise BenchError(f"{label}: {error}") from None


PROBE = """module settle_probe;
    goda_logic dut (.RCLK(1'b0), .RST_N(1'b0), .PDS(1'b0), .B(4'd0), .D(), .VALID());
    initial begin
        $display("settle_conversions = %0d", dut.SETTLE_CONVERSIONS);
        $finish;
    end
endmodule
"""


def settle_conversions(rtl, folder):
    """SETTLE_CONVERSIONS of goda_logic as Icarus elaborates the RTL, for benches that run the gate netlist."""
    probe = folder / "settle_probe.sv"
    probe.write_text(PROBE)
    count = simulate("settle_probe", [probe, rtl], folder, ["settle_conversions"])["settle_conversions"]
    if count < 1:
        raise BenchError(f"{rtl} sets SETTLE_CONVERSIONS to {count}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path, nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--gates", type=Path, default=ROOT / "build/netlist/goda_logic.v")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    models = args.pdk_root / CELL_MODELS
    rtl = ROOT / "rtl/goda_logic.sv"
    reset = ROOT / "benches/logic_reset.sv"
    status = 0
    unknown, failures = {}, {}
    try:
        settle = settle_conversions(rtl, args.folder)
        print(f"settle_conversions = {settle}")
    except BenchError as error:
        print(f"error: {error}")
        settle, status = None, 1
    for label, sources in (("reset_rtl", [reset, rtl]),
                           ("reset_gates", [reset, args.gates, models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"])):
        if settle is None:
            break
        try:
            found = simulate(label, sources, args.folder, ["unknown_outputs", "cycles", "checks", "failures"],
                             [f"+settle={settle}"])
            unknown[label] = found["unknown_outputs"]
            failures[label] = found["failures"]
            for name in ("cycles", "checks", "unknown_outputs", "failures"):
                print(f"{label}_{name} = {found[name]}")
        except BenchError as error:
            print(f"error: {error}")
            status = 1
    if len(unknown) == 2:
        print(f"unknown_outputs = {sum(unknown.values())}")
    try:
        found = simulate("bench", [ROOT / "benches/logic_bench.sv", ROOT / "model/goda_model.sv", rtl], args.folder,
                         ["failures", "checks", "valid_after_reset_captures", "valid_after_restart_captures"])
        failures["bench"] = found["failures"]
        for name in ("checks", "failures", "valid_after_reset_captures", "valid_after_restart_captures"):
            print(f"bench_{name} = {found[name]}")
    except BenchError as error:
        print(f"error: {error}")
        status = 1
    if len(failures) == 3:
        print(f"failures = {sum(failures.values())}")
    return status


if __name__ == "__main__":
    sys.exit(main())
