"""Writes the GODA datasheet from the folder of the last sign-off run."""

import argparse
import csv
import json
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
CORNER_WORDS = {"tt": "tt (1.2 V, 3.3 V, 27 C)", "ss": "ss (1.08 V, 3.0 V, -40 C, wcs passives)",
                "ff": "ff (1.32 V, 3.6 V, 105 C, bcs passives)"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
CELL_LINE = re.compile(r"^\* (\S+)(, extracted by [\w ]+)?$")
MODEL_BENCHES = {"model": "model", "model_mismatch": "model", "model_sine": "model", "yield": "model"}
OWN_SOURCES = {"logic": "RTL in Icarus", "flow": "gate netlist, stock OpenROAD flow", "layout_rules": "drawn GDS"}
DRAWN = ("ladder", "slice", "slice_pair", "front_end", "bias")

# rows of the electrical table, in order, with their short names
ELECTRICAL = [
    ("dnl", "DNL, nominal devices"),
    ("inl", "Endpoint INL, nominal devices"),
    ("function", "Wrong mid-level codes, 200 MS/s"),
    ("edge_codes", "Wrong codes 0.3 LSB from a transition"),
    ("function_typ", "Wrong codes of a 64-sample sine"),
    ("offset", "Slice offset, sigma of 30 seeds"),
    ("decision_time", "Decision time at 2 mV overdrive"),
    ("decision_errors", "Wrong decisions at 2 mV overdrive"),
    ("hold_settling", "Hold settling after a full-scale step"),
    ("hold_pedestal", "Hold pedestal"),
    ("power", "Power at 200 MS/s"),
    ("model_agreement", "Model against transistors, transitions"),
    ("model_agreement_mismatch", "Model against transistors, mismatch samples"),
    ("yield", "Yield, abs(DNL) at most 0.5 LSB"),
    ("sndr", "SNDR of the model near fs/8 (stretch)"),
    ("speed_250", "Wrong codes at 250 MS/s (stretch)"),
    ("input_noise", "Input-referred noise, estimate"),
]
LOGIC = [
    ("logic_bench", "Failures of the self-checking testbench"),
    ("logic_reset", "Unknown outputs after reset"),
    ("flow_violations", "Routed violations"),
    ("setup_slack", "Worst setup slack, 250 MHz, 5 % derate"),
    ("hold_slack", "Worst hold slack, 5 % derate"),
]
POWER = [("power_vddh_mw", "VDDH, front end"), ("power_vdd_mw", "VDD, core"), ("power_vrefp_mw", "VREFP, ladder top"),
         ("power_vrefn_mw", "VREFN, ladder bottom"), ("power_mw", "All four sources")]
NOISE = [("slice_noise_uv", "Slice at the mid tap (preamplifier, loads, ladder tap)", "uV"),
         ("hold_noise_uv", "Hold node in track, frozen at the hold instant", "uV"),
         ("input_noise_uv", "Total, input-referred", "uV"),
         ("slice_gain", "Preamplifier gain that refers the slice noise to the input", ""),
         ("hold_cap_pf", "Hold node capacitance, switch open", "pF"),
         ("hold_ktc_uv", "kT/C of that capacitance", "uV")]
TIMING = [("latency_ns", "Hold instant to the last move of its code on D"),
          ("d_after_dclk_ns", "D after DCLK rises, latest"),
          ("d_after_dclk_min_ns", "D after DCLK rises, earliest")]
POWER_DOWN = [
    ("vb_recovery", "VB recovery after the IBIAS step"),
    ("vb_recovery_hot", "The same, ss at 105 C"),
    ("vb_wake", "VB recovery after PD falls"),
    ("vb_wake_hot", "The same, ss at 105 C"),
    ("settle_count", "Start-up count at 250 MS/s less the recovery after IBIAS"),
    ("settle_count_hot", "The same, ss at 105 C"),
    ("settle_count_wake", "Start-up count at 250 MS/s less the recovery after PD"),
    ("settle_count_wake_hot", "The same, ss at 105 C"),
    ("wake_up", "PD falling to VALID at 200 MS/s"),
    ("standby", "Standby current, CLK stopped, IBIAS applied"),
    ("standby_hot", "The same, ff at 105 C"),
    ("power_down_tails", "Preamplifier common mode in power-down"),
    ("pd_rclk_runt", "Shortest RCLK pulse over nominal, PD toggling"),
    ("pd_latb_runt", "Shortest LATB low pulse over nominal"),
    ("pd_eval_runt", "Shortest EVAL pulse over nominal"),
    ("pd_stop_state", "Clock outputs in the wrong stopped state"),
    ("pds_timing", "PDS edge to the nearest RCLK rise"),
]
# the by-hand run of benches/ibias_return.toml, which CI does not make
IBIAS_RETURN = ("With IBIAS removed through 1.1 us of power-down and back in full as PD falls, VB recovered 0.382 us "
                "after PD fell at ss, 105 C, against 0.378 us with IBIAS kept and the 0.396 us after an IBIAS step that "
                "the start-up count covers (``signoff sim benches/ibias_return.toml ibias_return --corner ss --at "
                "temp=105``, merged extracted bias, slices and ladder).")
YIELD = ["yield_pct", "offset_sigma_mv", "segment_sigma_pct", "worst_dnl_lsb"]
PLOTS = [("transfer.png", "Transfer, DNL and INL of the extracted ladder and 15 slices on nominal devices "
                          "(transfer_dc at tt, with the row limit of 0.35 LSB)."),
         ("hold.png", "Hold node after full-scale steps, schematic (track_hold at ss). The red line is the hold "
                      "instant, and the band is the 10 mV row limit."),
         ("decision.png", "Decision time of the extracted slice against overdrive, from the parameter run of the "
                          "model at tt (model), with the 2.5 ns latch phase."),
         ("spectrum.png", "Spectrum of the model converting a full-scale sine near fs/8 (model_sine at tt)."),
         ("layout.png", "Drawn ladder and two-slice cell (build/layout, from make layout).")]


class Missing(Exception):
    pass


def number(value):
    value = float(value)
    if value != value or abs(value) == float("inf"):
        return str(value)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    size = abs(value)
    if size >= 100:
        return f"{value:.0f}"
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    return f"{value:.3f}"


class Run:
    """The folder of one sign-off run: its values, run folders and report, with every gap remembered."""

    def __init__(self, folder, config, cells):
        self.folder = Path(folder)
        self.cells = Path(cells)
        self.missing = []
        self.rows, self.benches = read_config(Path(config))
        self.values = self.read_values()
        self.report = self.read_report()

    def lack(self, what):
        if what not in self.missing:
            self.missing.append(what)

    def read_values(self):
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise Missing(f"{path} (the row values of the run)")
        values = {}
        with open(path, newline="") as stream:
            table = csv.DictReader(stream)
            if not table.fieldnames or not {"row", "where", "value"} <= set(table.fieldnames):
                raise Missing(f"{path}: a header with row, where and value")
            for line, record in enumerate(table, 2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise Missing(f"{path}: a number on line {line}, not {record['value']!r}") from None
                values.setdefault(record["row"], []).append((record["where"], value))
        return values

    def read_report(self):
        path = self.folder / "report.json"
        try:
            report = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise Missing(f"{path} (the report of the run, {error})") from None
        for key in ("name", "verdict", "version"):
            if key not in report:
                raise Missing(f"{path}: its {key}")
        return report

    def row(self, name):
        """{corner: [(extra, value)]} of one row, or {} with the gap remembered."""
        if name not in self.rows:
            self.lack(f"row {name} in the sign-off configuration")
            return {}
        found = self.values.get(name)
        if not found:
            self.lack(f"row {name} ({self.rows[name]['figure']}) in spec/values.csv")
            return {}
        corners = {}
        for where, value in found:
            corner, extra = re.match(r"([A-Za-z0-9_]+)[ ,]*(.*)", where).groups()
            corners.setdefault(corner, []).append((extra.split(",")[0].strip(), value))
        return corners

    def run_folders(self, bench, corner):
        base = self.folder / "spec" / bench
        if (base / corner).is_dir():
            return [base / corner]
        return sorted(path for path in base.glob(f"{corner}_*") if path.is_dir()) if base.is_dir() else []

    def figure(self, bench, name, corner):
        """The last value printed as name = number by the bench at the corner's first run folder."""
        folders = self.run_folders(bench, corner)
        if not folders:
            self.lack(f"{bench}.{name} at {corner}: no run folder spec/{bench}/{corner}")
            return None
        return self.printed(folders[0], bench, name, corner)

    def printed(self, folder, bench, name, corner):
        value = None
        for log in ("run.log", "post.log", "command.log"):
            path = folder / log
            if path.is_file():
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE_LINE.match(line)
                    if match and match.group(1) == name:
                        value = float(match.group(2))
        if value is None:
            self.lack(f"{bench}.{name} at {corner}: not printed in {folder.relative_to(self.folder)}")
        return value

    def names(self, folder, first=(), skip=("cpu_s",)):
        """The names printed as name = number in a run folder, first ones leading."""
        found = list(first)
        for log in ("run.log", "post.log", "command.log"):
            if (folder / log).is_file():
                found += [match.group(1) for match in map(FIGURE_LINE.match, (folder / log).read_text(errors="replace").splitlines())
                          if match and match.group(1) not in found and match.group(1) not in skip]
        return found

    def source(self, bench, corner):
        """What the bench simulated at the corner: extracted cells, schematic, or the model."""
        if bench in MODEL_BENCHES:
            return MODEL_BENCHES[bench]
        if bench in OWN_SOURCES:
            return OWN_SOURCES[bench]
        folders = self.run_folders(bench, corner)
        path = folders[0] / "cells.spice" if folders else None
        if path is None or not path.is_file():
            self.lack(f"cells.spice of {bench} at {corner}, which says what was extracted")
            return "?"
        # a netlist of the project's own comes as "* slice, extracted by the project" and then "* slice"
        cells = [match for match in map(CELL_LINE.match, path.read_text(errors="replace").splitlines()) if match]
        extracted = [match.group(1) for match in cells if match.group(2)]
        if not extracted:
            return "schematic"
        schematic = {match.group(1) for match in cells} - set(extracted)
        return "extracted " + " and ".join(extracted) + (", rest schematic" if schematic else "")

    def area(self, cell):
        path = self.cells / cell / "report.json"
        try:
            return float(json.loads(path.read_text())["figures"][f"{cell}.area_um2"])
        except (OSError, ValueError, KeyError) as error:
            self.lack(f"{cell}.area_um2 in {path} ({type(error).__name__})")
            return None


def read_config(path):
    """Rows and benches of a sign-off configuration and of the files that it includes."""
    rows, benches = {}, {}
    pending = [path]
    while pending:
        current = pending.pop()
        full = current if current.is_absolute() else ROOT / current
        if not full.is_file():
            raise Missing(f"{full} (a sign-off configuration)")
        data = tomllib.loads(full.read_text())
        pending += [Path(name) for name in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", []))]
        for row in data.get("spec", []):
            rows[row["name"]] = row
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
    return rows, benches


def bench_of(run, name):
    return run.rows[name]["figure"].split(".")[0] if name in run.rows else "?"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def met(row, corners):
    values = [value for entries in corners.values() for _, value in entries]
    return bool(values) and all(row.get("min", -float("inf")) <= value <= row.get("max", float("inf")) for value in values)


def cell_text(entries):
    if len(entries) == 1 and not entries[0][0]:
        return number(entries[0][1])
    return ", ".join(f"{number(value)} ({extra.replace('temp=', '').replace('vddh=', 'VDDH ')}{' C' if extra.startswith('temp=') else ''})"
                     if extra else number(value) for extra, value in entries)


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for record in [header] + rows:
        for index, entry in enumerate(record):
            lines.append(f"   {'* -' if index == 0 else '  -'} {entry}")
    return "\n".join(lines) + "\n"


def row_table(run, names):
    lines = []
    for name, label in names:
        corners = run.row(name)
        bench = bench_of(run, name)
        row = run.rows.get(name, {})
        present = [corner for corner in CORNERS if corner in corners]
        source = run.source(bench, present[0]) if present else "?"
        unit = row.get("unit", "")
        lines.append([label, limit(row), *[cell_text(corners[corner]) if corner in corners else "" for corner in CORNERS],
                      unit, source, f"``{bench}``", ("met" if met(row, corners) else "not met") + (" (stretch)" if row.get("stretch") else "")])
    return table(["Figure", "Limit", "tt", "ss", "ff", "Unit", "Netlist", "Run", "Status"], lines, [24, 10, 8, 12, 8, 5, 14, 10, 8])


def corner_table(run, bench, figures, unit):
    lines = []
    for name, label in figures:
        values = [run.figure(bench, name, corner) for corner in CORNERS]
        lines.append([label, *["" if value is None else number(value) for value in values], unit])
    return table(["Figure", "tt", "ss", "ff", "Unit"], lines, [40, 10, 10, 10, 6])


def para(text):
    return textwrap.fill(text, 110, break_on_hyphens=False) + "\n"


def write(run, plots):
    verdict = run.report["verdict"]
    converter_source = run.source("converter", "tt")
    text = []
    add = text.append

    add(f".. generated by tools/datasheet.py (make datasheet) from the sign-off run in {run.folder}\n")
    add("GODA datasheet\n==============\n")
    add(para("GODA is a 4-bit, 200 MS/s flash ADC hard macro on IHP SG13G2 for the error channel of a digital DC-DC "
        "controller. It converts 0.1 V to 1.0 V between the references VREFN and VREFP, so 1 LSB is 56.25 mV, and "
        "gives a straight binary code on D[3:0] one conversion after each sample. Its core runs from 1.08 V to "
        "1.32 V and its front end from 3.0 V to 3.6 V, over -40 C to 105 C."))
    add(para("An hv NMOS switch with half-size dummies samples VIN on a MIM hold capacitor while CLK is high. Fifteen "
        "slices compare the held voltage with the taps of a 16-segment rppd ladder. Each slice is an hv PMOS "
        "preamplifier with rppd loads, an lv StrongARM latch and a NAND SR latch. The thermometer code drives 15 "
        "three-input boundary gates, each of which selects one row of a precharged 15-by-4 NOR ROM only when "
        "C(k-1) and C(k) are high and C(k+1) is low, so a single bubble next to the transition still selects "
        "exactly one row. The output logic registers the code on RCLK and raises VALID."))
    add("::\n\n"
        "   VIN -50R-> sample_hold --VH--+--> slice 1 ... slice 15 --C,CB--> coder --B[3:0]--> goda_logic --> D[3:0] VALID\n"
        "                ^ TRKH/TRKHB    |       ^ tap k (ladder)    ^ LATB       ^ EVAL           ^ RCLK\n"
        "        level_shifter <-TRK- clock_gen <- CLK, PD           bias <- IBIAS   (VB to 15 tails)\n"
        "                                 |  PDS (synchronised PD) to bias and goda_logic\n")

    add("Pins\n----\n")
    add(table(["Pin", "Direction", "Range", "Function"], [
        ["VIN", "analog in", "0.1 V to 1.0 V", "input, driven through 50 ohm"],
        ["VREFP, VREFN", "analog in", "1.0 V, 0.1 V", "ladder ends, from bench references"],
        ["IBIAS", "analog in", "about VDDH - 1 V", "10 uA drawn out of the pin sets the preamplifier tails"],
        ["CLK", "in", "VDD", "conversion clock, 200 MHz, 50 % duty, high is track"],
        ["RST_N", "in", "VDD", "resets the output logic, active low"],
        ["PD", "in", "VDD", "power-down, active high, beyond the specification"],
        ["D[3:0]", "out", "VDD", "code, straight binary, changes after DCLK rises"],
        ["VALID", "out", "VDD", "high once the start-up count has passed after reset or power-down"],
        ["DCLK", "out", "VDD", "data clock, a separate buffer of RCLK"],
        ["VDD", "supply", "1.08 V to 1.32 V", "core (lv devices)"],
        ["VDDH", "supply", "3.0 V to 3.6 V", "front end (hv devices)"],
        ["VSS", "ground", "0 V", "common ground and substrate"]], [12, 10, 16, 50]))

    add("Characteristics\n---------------\n")
    add(para(f"Every figure in this datasheet comes from one run of ``signoff run signoff/goda.toml`` (signoff "
        f"{run.report['version']}, verdict {verdict}), whose folder holds the run of each testbench at each corner. "
        "The Run column names the testbench and the corner columns the corner of its run. The corners are "
        + ", ".join(CORNER_WORDS[corner] for corner in CORNERS) + ". The Netlist column says what was simulated: "
        "the extracted ladder and slice, which stand for all 15 slices, with every other block from its schematic, "
        "the schematic alone, or the real-number model. The limits are those of the specification, and the input "
        "noise limit is the project's own budget of 0.1 LSB rms."))
    add(row_table(run, ELECTRICAL))
    add(para("The DNL and INL rows are simulated on nominal devices, so they show the systematic error of the ladder and "
        "the preamplifiers. Mismatch enters through the offset row and the yield of the model."))

    add("Timing\n------\n")
    add(para(f"D and VALID change after DCLK rises, and a receiver can capture them on the next rise. The figures below "
        f"are from the converter testbench at 200 MS/s ({converter_source}), measured at VDD/2 with 20 fF on each "
        "output and 50 fF on DCLK. A delay is taken from the DCLK rise nearest to each move."))
    add(corner_table(run, "converter", TIMING, "ns"))
    settle = run.figure("logic", "settle_conversions", "tt")
    after_reset = run.figure("logic", "bench_valid_after_reset_captures", "tt")
    after_restart = run.figure("logic", "bench_valid_after_restart_captures", "tt")
    if None not in (settle, after_reset, after_restart):
        add(para(f"VALID is registered on the same RCLK edge as D by a flip-flop of the same kind, so it moves within the "
                 f"D timing above. It rises at capture {number(after_reset)} after RST_N rises and at capture "
                 f"{number(after_restart)} after the clocks restart from a power-down, for a start-up count of "
                 f"{number(settle)} (``logic``, the self-checking testbench around the model and the RTL in Icarus). "
                 f"At 200 MS/s that is {number(after_reset * 5e-3)} us after RST_N rises."))
    aperture = run.figure("model", "aperture_ps", "tt")
    spread = run.figure("model", "aperture_spread_ps", "tt")
    if aperture is not None and spread is not None:
        add(para(f"The held value follows the input with an effective aperture delay of {number(aperture)} ps at tt, "
                 f"which moves by {number(spread)} ps over the input range. Both are measured by the parameter run of "
                 "the model bench (``model``, schematic track and hold with 15 preamplifiers and a 50 ohm source), and "
                 "the model delays its input by the same amount."))

    add("Model\n-----\n")
    add(para("The real-number model in SystemVerilog takes its parameters from block runs at the same corner: the "
             "tap voltages of the extracted ladder, the offset and decision delay of the extracted slice, and the hold "
             "pedestal and aperture delay of the schematic track and hold. The model bench compares its 15 transitions "
             "with those of the whole converter on transistors (``model`` at tt), and prints the parameters below "
             "beside the comparison."))
    folders = run.run_folders("model", "tt")
    if folders:
        names = run.names(folders[0], ["transition_error_lsb"])
        add(table(["Figure", "tt"], [[f"``{name}``", "" if value is None else number(value)] for name, value in
                                     ((name, run.printed(folders[0], "model", name, "tt")) for name in names)], [30, 10]))

    add("Power\n-----\n")
    add(para("Each source counts as its voltage times its current, with its sign, averaged over whole periods while "
        f"the converter converts a 64-sample sine at 200 MS/s (``converter_sine`` at tt, {run.source('converter_sine', 'tt')}). "
        "VREFN absorbs the ladder current, so its share is negative."))
    add(table(["Rail", "Power (mW)"], [[label, "" if value is None else number(value)]
                                       for value, (_, label) in ((run.figure("converter_sine", name, "tt"), (name, label))
                                                                 for name, label in POWER)], [20, 12]))

    add("Noise\n-----\n")
    add(para("ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise below is "
        "an estimate from .noise at tt (``noise``, " + run.source("noise", "tt") + "). The slice noise is the output "
        "noise of the preamplifier at tap 8, integrated from 1 kHz to 100 GHz and so limited by its own output "
        "pole, divided by its low-frequency gain. The StrongARM latch is clocked and is left out. The hold node "
        "noise is taken in track, with the switch on, a 50 ohm source and 15 slices as load, and the switch "
        "freezes it at the hold instant. It lies above the kT/C of the node, because the preamplifiers' own noise "
        "reaches the node through their input capacitance. The total adds the slice and the hold node as if they "
        "were independent."))
    add(table(["Figure", "Value", "Unit"], [[label, "" if value is None else number(value), unit]
                                            for value, label, unit in ((run.figure("noise", name, "tt"), label, unit)
                                                                       for name, label, unit in NOISE)], [50, 10, 6]))

    add("Yield and mismatch\n------------------\n")
    add(para("The yield bench simulates drawn slices and ladders with the kit's mismatch models at ss, fits the "
        "sigma of the slice offsets and of the ladder segments, and draws 1000 model instances from them. A missing code counts as a failure with DNL -1. Each column below is one mismatch "
        "sample of the yield row (``yield``, model with parameters from the extracted slice and ladder)."))
    samples = run.run_folders("yield", "ss")
    if not samples:
        run.lack("yield: no run folder spec/yield/ss*")
    names = list(YIELD)
    for folder in samples:
        names = run.names(folder, names)
    add(table(["Figure", *[folder.name.replace("_", " ") for folder in samples]],
              [[f"``{name}``", *["" if value is None else number(value) for value in
                                 (run.printed(folder, "yield", name, folder.name) for folder in samples)]] for name in names]))

    add("Output logic\n------------\n")
    add(para("goda_logic registers B on RCLK rising at every capture and raises VALID once a start-up count of captures "
        "has passed after RST_N rises or the clocks restart. Its testbench runs "
        "around the model in Icarus, and its flow is the kit's stock OpenROAD flow with the slow and fast libraries "
        "and a 5 % derate."))
    add(row_table(run, LOGIC))

    add("Layout\n------\n")
    areas = {cell: run.area(cell) for cell in DRAWN}
    parts = [areas["ladder"], areas["front_end"], areas["bias"]] + [areas["slice"]] * 15
    core = None if None in parts else sum(parts)
    add(para("The ladder, the slice, the front end and the bias are drawn with the kit's PCells and extracted with "
        "their wiring capacitance. The two-slice cell, at the slice pitch, serves DRC, LVS and the latch-up rule. The "
        "areas come from the runs of ``signoff run`` on the drawn cells' own configurations (``signoff/ladder.toml``, "
        "``signoff/slice.toml``, ``signoff/slice_pair.toml``, ``signoff/front_end.toml``, ``signoff/bias.toml``), "
        "whose reports lie in " + str(run.cells) + ". clock_gen, the coder and the ROM are not drawn yet, and the "
        "cells are not yet placed as one macro."))
    add(table(["Cell", "Area (um2)"], [[cell, "" if area is None else number(area)] for cell, area in areas.items()]
              + [["ladder, 15 slices, front end and bias", "" if core is None else number(core)]], [38, 12]))

    add("Stability and start-up\n----------------------\n")
    add(para("No block has feedback around an amplifier, and none biases itself. The preamplifier is open loop with "
        "resistor loads, and the bias mirror takes its current from IBIAS, so no stability row applies. VB still "
        "takes about 0.4 us to recover after IBIAS is applied or PD falls, so VALID stays low for the start-up count "
        "of captures after RST_N rises or the clocks restart (Timing). IBIAS must be applied no later than RST_N "
        "rises."))

    add("Power-down\n----------\n")
    add(para("With PD high the clocks stop at the start of a track phase with the hold switch open, RCLK and DCLK low, "
        "LATB high and EVAL low, the preamplifier tails carry no current and VALID is low. PD is synchronised to CLK "
        "by two flip-flops in clock_gen, so CLK must keep running for three periods after PD rises. The recovery "
        "figures come from the bias with the 15 slices, after an IBIAS step (``recovery``, "
        + run.source("recovery", "tt") + ") and after a power-down (``wake``, " + run.source("wake", "tt") + "), the "
        "standby current from the whole converter after its clocks have stopped, with IBIAS applied but its own pin "
        "current left out and the references at zero (``standby``, " + run.source("standby", "tt") + "), and the "
        "pulse figures from clock_gen with its loads while PD toggles at eight phases of CLK (``pd_toggle``, "
        + run.source("pd_toggle", "tt") + ")."))
    add(row_table(run, POWER_DOWN))
    running = [run.figure("standby", "running_ua", corner) for corner in ("tt", "ff")]
    if None not in running:
        add(para(f"With PD high and CLK still running, the clock buffer and the synchroniser draw {number(running[0])} uA "
                 f"at tt and {number(running[1])} uA at ff, 105 C from VDD and VDDH together (``standby``)."))
    without = [run.figure("standby", "standby_zero_ibias_ua", corner) for corner in ("tt", "ff")]
    if None not in without:
        add(para(f"IBIAS may stay applied in standby. The bias then passes the pin current from VDDH through the IBIAS "
                 f"diode and draws nothing else, so the standby figures above hold. With IBIAS at zero as well the "
                 f"standby current is {number(without[0])} uA at tt and {number(without[1])} uA at ff, 105 C "
                 f"(``standby``). IBIAS may also be removed while PD is high, but it must be back at its full value no "
                 f"later than PD falls, since the start-up count runs from the restart of the clocks. {IBIAS_RETURN}"))

    add("Plots\n-----\n")
    for name, caption in PLOTS:
        if not (plots / name).is_file():
            run.lack(f"plot {plots / name} (make datasheet draws it)")
        add(f".. figure:: plots/{name}\n\n   {caption}\n")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=Path("build/signoff/goda"), help="folder of the sign-off run")
    parser.add_argument("--cells", type=Path, default=Path("build/signoff"), help="folder of the drawn cells' sign-off runs")
    parser.add_argument("--config", type=Path, default=Path("signoff/goda.toml"))
    parser.add_argument("--plots", type=Path, default=Path("doc/plots"))
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.rst"))
    args = parser.parse_args(argv)
    try:
        if not args.run.is_dir():
            raise Missing(f"{args.run} (the folder of a sign-off run)")
        run = Run(args.run, args.config, args.cells)
        text = write(run, args.plots)
    except Missing as gap:
        print(f"error: the datasheet needs {gap}", file=sys.stderr)
        return 1
    if run.missing:
        print(f"error: the datasheet needs {len(run.missing)} figures that the run in {args.run} lacks:", file=sys.stderr)
        for what in run.missing:
            print(f"  {what}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
