import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import adc
import model_bench
import model_params

LSB = 0.05625
IDEAL = 0.1 + LSB * np.arange(1, 16)
CASES = Path(__file__).parent / "cases"


def corner(**extra):
    return SimpleNamespace(vrefn=0.1, vrefp=1.0, vdd=1.2, lsb=lambda: LSB, **extra)


def step(time, moment, high, edge=20e-12):
    return high * np.clip((time - moment) / edge + 0.5, 0, 1)


# front-end run

HOLD_DELAY = 0.6e-9
TRACK_DELAY = 0.5e-9
APERTURE = 250e-12
PHASES = {"rclk_rise": 0.25e-9, "latb_fall": 0.4e-9, "eval_fall": 0.7e-9, "dclk_rise": 0.3e-9,
          "rclk_fall": 0.2e-9, "latb_rise": 0.35e-9, "eval_rise": 0.65e-9, "dclk_fall": 0.25e-9}


def pedestal(volts):
    return 1e-3 + 2e-3 * (volts - 0.1) / 0.9


def front_end_waves(periods):
    """A front-end run with known delays, a pedestal that grows with VIN and a known aperture delay."""
    start, period = model_params.START, model_params.PERIOD
    time = np.arange(0, start + len(periods) * period, 2e-12)
    waves = {"time": time}
    falls = [start + n * period + period / 2 for n in range(len(periods))]
    rises = [start + n * period for n in range(len(periods) + 1)]
    holds = [fall + HOLD_DELAY for fall in falls]
    tracks = [rise + TRACK_DELAY for rise in rises]
    waves["v(clock)"] = sum(step(time, rises[n], 1.2) - step(time, falls[n], 1.2) for n in range(len(periods)))
    waves["v(trkh)"] = sum(step(time, tracks[n], 3.3) - step(time, holds[n], 3.3) for n in range(len(periods)))
    for name, sign in (("rclk", 1), ("latb", -1), ("eval", -1), ("dclk", 1)):
        edge = "rise" if sign > 0 else "fall"
        other = "fall" if sign > 0 else "rise"
        pulses = sum(step(time, holds[n] + PHASES[f"{name}_{edge}"], 1.2) - step(time, tracks[n + 1] + PHASES[f"{name}_{other}"], 1.2)
                     for n in range(len(periods)))
        waves[f"v({name})"] = pulses if sign > 0 else 1.2 - pulses
    source = np.zeros_like(time)
    vh = np.zeros_like(time)
    for n, (level, slope) in enumerate(periods):
        inside = (time >= rises[n]) & (time < rises[n + 1])
        source[inside] = level + slope * (time[inside] - holds[n])
        held = level - slope * APERTURE + pedestal(level)
        vh[(time >= holds[n]) & (time < tracks[n + 1])] = held
    waves["v(vsrc)"] = source
    waves["v(vh)"] = vh
    return waves


@pytest.fixture
def periods():
    return model_params.hold_levels(corner())


def test_hold_figures_give_known_delays_pedestal_and_aperture(periods):
    timing, found, apertures = model_params.hold_figures(front_end_waves(periods), periods, 1.2)
    assert timing["hold_delay"] == pytest.approx(HOLD_DELAY, abs=2e-12)
    assert timing["track_delay"] == pytest.approx(TRACK_DELAY, abs=2e-12)
    for name, delay in PHASES.items():
        assert timing[name] == pytest.approx(delay, abs=2e-12), name
    assert [volts for volts, _ in found] == pytest.approx(model_params.PEDESTAL_LEVELS, abs=1e-9)
    assert [step for _, step in found] == pytest.approx([pedestal(v) for v in model_params.PEDESTAL_LEVELS], abs=1e-6)
    assert len(apertures) == 2 * len(model_params.APERTURE_LEVELS)
    assert apertures == pytest.approx([APERTURE] * len(apertures), abs=1e-12)
    assert timing["aperture"] == pytest.approx(APERTURE, abs=1e-12)


def test_hold_figures_refuse_a_missing_trace_or_hold(periods):
    waves = front_end_waves(periods)
    del waves["v(eval)"]
    with pytest.raises(adc.MeasurementError, match="v\\(eval\\)"):
        model_params.hold_figures(waves, periods, 1.2)
    with pytest.raises(adc.MeasurementError, match="hold instants"):
        model_params.hold_figures(front_end_waves(periods), periods + [(0.5, 0.0)], 1.2)


def test_hold_deck_ramps_pass_their_level_at_the_nominal_hold(periods):
    deck = model_params.hold_deck(corner(includes=lambda stdcells=False: ""), model_params.NOMINAL_HOLD)
    words = deck.split("vvin vsrc 0 pwl(")[1].split(")")[0].split()
    times, volts = np.array(words[0::2], float), np.array(words[1::2], float)
    assert np.all(np.diff(times) > 0)
    for n, (level, slope) in enumerate(periods):
        hold = model_params.START + (n + 0.5) * model_params.PERIOD + model_params.NOMINAL_HOLD
        assert np.interp(hold, times, volts) == pytest.approx(level, abs=1e-6)
        assert np.interp(hold + 0.1e-9, times, volts) - level == pytest.approx(slope * 0.1e-9, abs=1e-6)


# whole-converter bisection

def fake_converter(transitions, calls):
    def convert(name, levels):
        calls.append(list(levels))
        return [int(np.sum(level >= np.asarray(transitions))) for level in levels]
    return convert


def test_bisection_finds_each_transition_within_a_32nd_of_the_bracket():
    truth = IDEAL + LSB * np.array([0.25, -0.25, 0.1, -0.1, 0.05, 0.0, 0.2, -0.2, 0.24, -0.24, 0.01, 0.15, -0.15, 0.07, -0.07])
    calls = []
    found = model_bench.transistor_transitions(corner(), fake_converter(truth, calls))
    assert len(calls) == model_bench.BISECTION_STEPS
    assert all(len(levels) == 16 for levels in calls)
    assert np.all(np.abs(found - truth) <= 2 * model_bench.BRACKET_LSB * LSB / 32 + 1e-12)
    assert np.max(np.abs(found - truth)) > 1e-4


def test_bisection_refuses_a_transition_outside_its_bracket():
    truth = IDEAL.copy()
    truth[4] += 0.4 * LSB
    with pytest.raises(adc.MeasurementError, match="transition 5 "):
        model_bench.transistor_transitions(corner(), fake_converter(truth, []))


def converter_waves(codes):
    start, period = model_params.START, model_params.PERIOD
    time = np.arange(0, start + (len(codes) + 0.7) * period, 5e-12)
    holds = [start + n * period + period / 2 + HOLD_DELAY for n in range(len(codes) + 1)]
    waves = {"time": time, "v(xgoda.trkh)": 3.3 - sum(step(time, hold, 3.3) - step(time, hold + 2.4e-9, 3.3) for hold in holds)}
    holds = holds[:-1]
    for bit in range(4):
        # B of sample n is valid from 3.2 ns after its hold instant to 0.9 ns after the next
        waves[f"v(xgoda.b{bit})"] = sum(step(time, hold + 3.2e-9, 1.2) - step(time, hold + period + 0.9e-9, 1.2)
                                        for hold, code in zip(holds, codes) if code >> bit & 1)
    return waves


def test_codes_are_read_from_b_before_the_next_hold():
    codes = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 9, 6]
    assert model_bench.codes_from_waves(converter_waves(codes), len(codes), 1.2) == codes


def test_codes_refuse_a_run_with_other_hold_count():
    with pytest.raises(adc.MeasurementError, match="hold instants"):
        model_bench.codes_from_waves(converter_waves([3, 4, 5]), 4, 1.2)


def test_converter_deck_takes_the_signoff_cells_and_not_the_schematic_includes(tmp_path):
    stdcells = tmp_path / model_params.STDCELLS
    stdcells.parent.mkdir(parents=True)
    for path in (tmp_path / "header.spice", tmp_path / "cells.spice", stdcells):
        path.write_text("*\n")
    environ = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREFN": "0.1",
               "SIGNOFF_VREFP": "1.0", "PDK_ROOT": str(tmp_path)}
    deck = model_bench.converter_deck(model_params.Corner(environ), list(IDEAL))
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert "build/netlist" not in deck and "slice.spice" not in deck
    assert ".subckt goda " in deck and ".subckt coder " in deck and "xgoda vin" in deck


# the model in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def parameters(offsets=None, pedestal_points=((0.1, 0.002), (1.0, 0.002))):
    return {"vrefn": 0.1, "vrefp": 1.0, "taps": IDEAL.copy(), "offsets": np.zeros(15) if offsets is None else offsets,
            "pedestal": list(pedestal_points), "decisions": {2e-3: 0.7e-9, 0.1: 0.3e-9},
            "timing": {"hold_delay": 0.4e-9, "aperture": 0.2e-9},
            "hold_node": np.full(15, 0.7e-12), "hold_shared": np.full(15, 0.75e-12)}


def test_icarus_is_present():
    assert shutil.which("iverilog") and shutil.which("vvp"), "the model testbenches need Icarus Verilog"


@needs_icarus
def test_model_transitions_follow_taps_offsets_and_pedestal(tmp_path):
    offsets = np.zeros(15)
    offsets[2] = 5e-3
    offsets[9] = -3e-3
    model_params.write_params(parameters(offsets), tmp_path / "params.txt")
    found = model_bench.model_transitions(tmp_path, tmp_path / "params.txt")
    assert found == pytest.approx(IDEAL + offsets - 2e-3, abs=2e-6)


@needs_icarus
def test_model_without_parameters_is_ideal(tmp_path):
    (tmp_path / "params.txt").write_text("# nothing but ideal\nvrefn 0.1\n")
    assert model_bench.model_transitions(tmp_path, tmp_path / "params.txt") == pytest.approx(IDEAL, abs=2e-6)


@needs_icarus
def test_model_drops_a_code_at_a_bubble_next_to_the_transition(tmp_path):
    offsets = np.zeros(15)
    offsets[7] = 1.2 * LSB
    model_params.write_params(parameters(offsets, ((0.5, 0.0),)), tmp_path / "params.txt")
    found = model_bench.model_transitions(tmp_path, tmp_path / "params.txt")

    # slice 8 turns above slice 9: C8 low with C9 high selects row 7 alone, so code 8 is missing
    assert found[7] == pytest.approx(IDEAL[7] + 1.2 * LSB, abs=2e-6)
    assert found[8] == pytest.approx(IDEAL[7] + 1.2 * LSB, abs=2e-6)
    assert found[6] == pytest.approx(IDEAL[6], abs=2e-6)


@needs_icarus
def test_model_merges_two_rows_of_a_far_bubble(tmp_path):
    offsets = np.zeros(15)
    offsets[4] = 3.5 * LSB
    model_params.write_params(parameters(offsets, ((0.5, 0.0),)), tmp_path / "params.txt")
    found = model_bench.model_transitions(tmp_path, tmp_path / "params.txt")

    # with C5 low, rows 4 and 7 give code 7 from tap 7 and rows 4 and 8 give code 12 from tap 8
    assert found[4:7] == pytest.approx([IDEAL[6]] * 3, abs=2e-6)
    assert found[7:12] == pytest.approx([IDEAL[7]] * 5, abs=2e-6)
    assert found[12:] == pytest.approx(IDEAL[12:], abs=2e-6)


@needs_icarus
@pytest.mark.parametrize("text", ["tap 3\n", "offset 16 0.001\n", "gain 4\n", "pedestal 0.5 0.001\npedestal 0.2 0.001\n",
                                  "vrefn 1.0\nvrefp 0.1\n"])
def test_model_refuses_a_garbled_parameter_file(tmp_path, text):
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(adc.MeasurementError):
        model_bench.model_transitions(tmp_path, tmp_path / "params.txt")


@needs_icarus
def test_model_refuses_a_missing_parameter_file(tmp_path):
    with pytest.raises(adc.MeasurementError, match="can't open"):
        model_bench.model_transitions(tmp_path, tmp_path / "absent.txt")


def test_transitions_file_must_hold_fifteen_numbers(tmp_path):
    path = tmp_path / "transitions.csv"
    path.write_text("instance," + ",".join(f"t{k}" for k in range(1, 16)) + "\n1," + ",".join(["0.5"] * 14) + "\n")
    with pytest.raises(adc.MeasurementError, match="garbled"):
        model_bench.read_transitions(path)
    path.write_text("instance,t1\n")
    with pytest.raises(adc.MeasurementError, match="no instance"):
        model_bench.read_transitions(path)


# figures and files

def test_figures_keep_the_sign_of_the_worst_in_either_order():
    for offsets in ([1e-3, -3e-3] + [0.0] * 13, [-3e-3, 1e-3] + [0.0] * 13):
        found = model_params.figures(parameters(np.array(offsets), ((0.1, 1e-3), (1.0, -2e-3))) | {"apertures": [0.2e-9, 0.3e-9]})
        assert found["offset_mv"] == pytest.approx(-3.0)
        assert found["pedestal_mv"] == pytest.approx(-2.0)
        assert found["aperture_spread_ps"] == pytest.approx(100.0)
        assert found["decision_ns"] == pytest.approx(0.7)


def test_decision_file_lists_overdrive_in_mv_and_time_in_ns(tmp_path):
    model_params.write_decisions({5e-3: 0.5e-9, 2e-3: 0.66e-9}, tmp_path / "decision.csv")
    assert (tmp_path / "decision.csv").read_text().splitlines() == ["overdrive_mv,decision_ns", "2,0.6600", "5,0.5000"]


def test_corner_needs_the_signoff_environment():
    with pytest.raises(adc.MeasurementError, match="SIGNOFF_HEADER"):
        model_params.Corner({"SIGNOFF_DIR": "/tmp"})


CLOCKED_BENCH = """`timescale 1ns / 1ps
module clocked;
    real vin = 0.5;
    logic clk = 1'b1;
    logic rst_n = 1'b0;
    wire [3:0] d;
    wire valid, dclk;
    goda_model model (.VIN(vin), .CLK(clk), .RST_N(rst_n), .PD(1'b0), .D(d), .VALID(valid), .DCLK(dclk));
    real levels [0:LAST];
    always #2.5 clk = ~clk;
    always @(negedge dclk) if (rst_n) $display("code %0d", d);
    initial begin
LEVELS
        #7 rst_n = 1'b1;
    end
    // each level is set as CLK rises; a decoy follows 0.3 ns after CLK falls, after the sampling instant
    initial begin
        for (int n = 0; n <= LAST; n++) begin
            @(posedge clk) vin = levels[n] < 0.0 ? model.tap[8] : levels[n];
            @(negedge clk) #0.3 vin = 1.5;
        end
        repeat (4) @(posedge clk);
        $finish;
    end
endmodule
"""


def clocked_codes(folder, params, levels):
    """Codes of a level each period through the clocked model, read from D after reset whatever VALID says, as
    the start-up count holds VALID low for longer than these runs; a negative level stands for tap 8 exactly."""
    lines = "\n".join(f"        levels[{n}] = {float(level):.9f};" for n, level in enumerate(levels))
    bench = folder / "clocked.sv"
    bench.write_text(CLOCKED_BENCH.replace("LAST", str(len(levels) - 1)).replace("LEVELS", lines))
    printed = model_bench.icarus(folder, "clocked", [bench, *model_bench.MODEL], [f"+params={params}"], "clocked")
    return [int(line.split()[1]) for line in printed.splitlines() if line.startswith("code ")]


def follows(codes, expected):
    """Whether expected appears in codes, in order and unbroken."""
    return any(codes[start:start + len(expected)] == expected for start in range(len(codes)))


@needs_icarus
def test_clocked_model_samples_before_the_hold_and_adds_the_pedestal(tmp_path):
    model_params.write_params(parameters(pedestal_points=((0.5, -2e-3),)), tmp_path / "params.txt")

    # 1 mV above a tap reads one code lower with a -2 mV pedestal, and the decoy after the sampling
    # instant is never converted
    levels = [0.128, IDEAL[4] + 1e-3, IDEAL[4] + 3e-3, 0.5, IDEAL[9] + 1e-3, IDEAL[9] + 3e-3]
    assert follows(clocked_codes(tmp_path, tmp_path / "params.txt", levels), [0, 4, 5, 7, 9, 10])


@needs_icarus
def test_clocked_model_keeps_an_undecided_slice(tmp_path):
    slow = parameters(pedestal_points=((0.5, 0.0),)) | {"decisions": {1e-3: 3e-9, 0.1: 0.3e-9}}
    model_params.write_params(slow, tmp_path / "params.txt")

    # at 1 mV slice 8 needs 3 ns, past the end of the latch phase, so it keeps its previous output;
    # at 3 mV it decides; exactly on its threshold it never does
    levels = [0.99, IDEAL[7] - 1e-3, 0.11, IDEAL[7] - 1e-3, 0.99, IDEAL[7] + 1e-3, 0.11, IDEAL[7] + 1e-3,
              0.99, IDEAL[7] - 3e-3, 0.99, -1.0, 0.11, -1.0]
    assert follows(clocked_codes(tmp_path, tmp_path / "params.txt", levels), [15, 8, 0, 7, 15, 8, 0, 7, 15, 7, 15, 8, 0, 7])


POWER_DOWN_BENCH = """`timescale 1ns / 1ps
module power_down;
    real vin = 0.5;
    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic pd = 1'b0;
    wire [3:0] d;
    wire valid, dclk;
    goda_model #(.SYNC_PERIODS(LATENCY)) model (.VIN(vin), .CLK(clk), .RST_N(rst_n), .PD(pd), .D(d), .VALID(valid),
                                               .DCLK(dclk));
    always #2.5 clk = ~clk;
    always @(posedge clk) $display("clk %0.3f", $realtime);
    always @(model.pds) $display("pds %0.3f %b", $realtime, model.pds);
    always @(model.trkh) $display("trkh %0.3f %b", $realtime, model.trkh);
    always @(posedge model.rclk) $display("capture %0.3f %b", $realtime, model.pds);
    always @(dclk) $display("dclk %0.3f %b", $realtime, dclk);
    always @(negedge clk) #1.5 $display("levels %0.3f %b%b%b%b%b", $realtime, model.trkh, model.latb, model.eval_clock,
                                        model.rclk, dclk);
    initial begin
        #7 rst_n = 1'b1;
        #(23.0 + PHASE) pd = 1'b1;
        #(STOPPED) pd = 1'b0;
        #40 $finish;
    end
endmodule
"""


def power_down_events(folder, latency, phase, stopped=30.0):
    """Events of the model around one PD pulse that starts PHASE ns after a CLK rise, as (kind, time, value)."""
    text = POWER_DOWN_BENCH.replace("LATENCY", str(latency)).replace("PHASE", f"{phase:g}").replace("STOPPED", f"{stopped:g}")
    bench = folder / "power_down.sv"
    bench.write_text(text)
    printed = model_bench.icarus(folder, "power_down", [bench, *model_bench.MODEL], [], "power_down")
    events = []
    for line in printed.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] in ("clk", "pds", "trkh", "capture", "dclk", "levels"):
            events.append((words[0], float(words[1]), words[2] if len(words) > 2 else ""))
    return events


def times(events, kind, value=None):
    return np.array([time for name, time, level in events if name == kind and (value is None or level == value)])


@needs_icarus
@pytest.mark.parametrize("latency, phase", [(1, 0.2), (2, 0.2), (2, 4.9), (3, 2.6)])
def test_power_down_follows_the_synchroniser_and_stops_at_a_track_phase(tmp_path, latency, phase):
    events = power_down_events(tmp_path, latency, phase)
    clocks = times(events, "clk")
    pd_rise, pd_fall = 30.0 + phase, 60.0 + phase
    first_high = clocks[clocks > pd_rise][0]
    first_low = clocks[clocks > pd_fall][0]

    # PDS moves at the LATENCY-th CLK rise that sees the new PD level
    rises, falls = times(events, "pds", "1"), times(events, "pds", "0")
    assert rises == pytest.approx([first_high + 5.0 * (latency - 1)])
    assert falls == pytest.approx([first_low + 5.0 * (latency - 1)])

    # every capture sees a steady PDS, high at the last before the stop and low at the first after the restart
    captures = [(time, level) for name, time, level in events if name == "capture"]
    before = [level for time, level in captures if time < rises[0] + 5.0]
    after = [level for time, level in captures if time > rises[0] + 5.0]
    assert before[-1] == "1" and before[:-1] == ["0"] * (len(before) - 1)
    assert after[0] == "0" and after.count("1") == 0

    # the clocks stop at the CLK rise after PDS rose and restart at the one after it fell, both with TRKH low
    track = times(events, "trkh", "1")
    hold = times(events, "trkh", "0")
    stop, restart = rises[0] + 5.0, falls[0] + 5.0
    assert not np.any((track > stop) & (track < restart))
    assert not np.any((hold > stop) & (hold < restart))
    assert np.min(track[track > restart]) - restart == pytest.approx(0.44, abs=1e-3)
    assert np.max(hold[hold < stop]) < stop

    # forced levels while stopped: TRKH low, LATB high, EVAL low, RCLK and DCLK low
    levels = [(time, word) for name, time, word in events if name == "levels"]
    stopped = [word for time, word in levels if stop < time < restart]
    assert stopped and set(stopped) == {"01000"}
    running = [word for time, word in levels if time < stop - 5.0 or time > restart + 5.0]
    assert set(running) == {"00011"}


@needs_icarus
def test_power_down_pulse_missed_by_every_clk_rise_leaves_the_clocks_running(tmp_path):
    events = power_down_events(tmp_path, 2, 0.5, stopped=3.0)
    assert len(times(events, "pds", "1")) == 0
    assert np.all(np.diff(times(events, "trkh", "0")) == pytest.approx(5.0))


# mismatch draws and the hold node

EXTRACTED_CELLS = """.subckt slice VH TAP VB LATB C CB VDDH VDD VSS
X0 a b c VDD sg13_lv_pmos w=2u l=0.13u
X1 xpreamp_tail TAP outp VDDH sg13_hv_pmos w=5u l=0.4u
X7 xpreamp_tail VH outn VDDH sg13_hv_pmos ad=1.7p
+ w=5u l=0.4u
.ends
.subckt bias IBIAS VB VDDH VSS
XM1 IBIAS IBIAS VDDH VDDH sg13_hv_pmos w=10u l=2u ng=2 m=1
.ends
"""
SCHEMATIC_CELLS = """.subckt preamp INP INN OUTP OUTN VB VDDH VSS
XM3 tail VB VDDH VDDH sg13_hv_pmos w=70u l=2u ng=14 m=1
XM2 OUTP INN tail VDDH sg13_hv_pmos w=40u l=0.4u ng=8 m=1
XM1 OUTN INP tail VDDH sg13_hv_pmos w=40u l=0.4u ng=8 m=1
.ends
.subckt slice VH TAP VB LATB C CB VDDH VDD VSS
xpreamp VH TAP outp outn VB VDDH VSS preamp
.ends
.subckt bias IBIAS VB VDDH VSS
XM1 IBIAS IBIAS VDDH VDDH sg13_hv_pmos w=10u l=2u ng=2 m=1
.ends
"""


@pytest.mark.parametrize("text, inner", [(EXTRACTED_CELLS, "x7"), (SCHEMATIC_CELLS, "xpreamp.xm1")])
def test_draw_probes_find_the_input_device_of_each_netlist(tmp_path, text, inner):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    probes = model_params.draw_probes(path)
    assert probes == {"delvto_slice1": f"xslice1.{inner}", "delvto_slice8": f"xslice8.{inner}",
                      "delvto_slice15": f"xslice15.{inner}", "delvto_bias": "xbias.xm1"}
    lines = model_params.draw_lines({"delvto_slice8": probes["delvto_slice8"]}, "xgoda.").splitlines()
    assert lines[0] == f"let delvto_slice8 = @n.xgoda.xslice8.{inner}.nsg13_hv_pmos[delvto]"


def test_draw_probes_refuse_a_slice_without_an_input_device(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED_CELLS.replace(" VH outn", " TAP outn"))
    with pytest.raises(adc.MeasurementError, match="gate on vh"):
        model_params.draw_probes(path)


def drawn(blocks, printed_shifts, taps, printed_taps):
    names = ["delvto_slice1", "delvto_slice8", "delvto_slice15", "delvto_bias"]
    parameters = {"probes": dict.fromkeys(names, ""), "draws": dict(zip(names, blocks)), "taps": np.asarray(taps)}
    printed = dict(zip(names, printed_shifts)) | {f"tap{k}": volts for k, volts in enumerate(printed_taps, start=1)}
    return parameters, printed


def test_same_draws_pass_equal_shifts_and_taps():
    shifts = [-1.82937e-3, 1.10645e-3, 3.73713e-3, 1.38469e-3]
    parameters, printed = drawn(shifts, shifts, IDEAL, IDEAL + 5e-6)
    found = model_bench.same_draws(parameters, printed)
    assert found["draw_difference_v"] == 0.0
    assert found["tap_difference_v"] == pytest.approx(5e-6)
    assert found["delvto_slice8_v"] == pytest.approx(1.10645e-3)


@pytest.mark.parametrize("printed_shifts, printed_taps", [
    ([-1.82937e-3, 1.10645e-3, 3.73713e-3, 1.38469e-3], IDEAL + np.r_[np.zeros(14), 1e-3]),
    ([1.10645e-3, -1.82937e-3, 3.73713e-3, 1.38469e-3], IDEAL),
    ([0.0, 0.0, 0.0, 0.0], IDEAL)])
def test_same_draws_refuse_other_shifts_or_taps(printed_shifts, printed_taps):
    parameters, printed = drawn([-1.82937e-3, 1.10645e-3, 3.73713e-3, 1.38469e-3], printed_shifts, IDEAL, printed_taps)
    with pytest.raises(adc.MeasurementError, match="different mismatch"):
        model_bench.same_draws(parameters, printed)


def test_same_draws_refuse_a_run_that_printed_no_shift():
    parameters, printed = drawn([0.0] * 4, [0.0] * 4, IDEAL, IDEAL)
    del printed["delvto_bias"]
    with pytest.raises(adc.MeasurementError, match="delvto_bias"):
        model_bench.same_draws(parameters, printed)


def test_compare_gives_the_model_and_the_ideal_converter_in_either_order():
    transistor = IDEAL + LSB * np.r_[0.02, np.zeros(13), -0.05]
    for model, worst in ((IDEAL + LSB * np.r_[0.1, np.zeros(14)], 1), (IDEAL + LSB * np.r_[np.zeros(14), 0.1], 15)):
        found = model_bench.compare(model, transistor, IDEAL, LSB)
        assert found["worst_transition"] == worst
        assert found["ideal_error_lsb"] == pytest.approx(0.05)
        assert found["ideal_worst_transition"] == 15
    found = model_bench.compare(IDEAL + LSB * np.r_[0.1, np.zeros(14)], transistor, IDEAL, LSB)
    assert found["transition_error_lsb"] == pytest.approx(0.08)


def test_hold_node_deck_probes_each_tap_level():
    deck = model_params.hold_node_deck(corner(includes=lambda stdcells=False: ""), IDEAL)
    assert deck.count("alter vlevel dc = ") == 15
    assert f"alter vlevel dc = {IDEAL[7]:.7f}" in deck
    assert sum(line.startswith("xslice") and line.split()[1] == "vh" for line in deck.splitlines()) == 15
    assert "xfront vin vh trk trkb trkh trkhb vddh 0 front_end" in deck
    alone = model_params.hold_node_deck(corner(includes=lambda stdcells=False: ""), IDEAL, shared=False)
    assert f"vlevel8 level8 0 dc {IDEAL[7]:.7f}" in alone and "iprobe8 0 vs8 dc 0 ac 1" in alone
    assert alone.count("ac lin 1 ") == 1 and "front_end" not in alone


def test_hold_node_is_the_shared_node_less_the_slice_itself(tmp_path, monkeypatch):
    shared = 0.69e-12 + 1e-14 * np.arange(15)
    printed = {f"shared{k}": shared[k - 1] for k in range(1, 16)} | {f"own{k}": 40e-15 for k in range(1, 16)}
    monkeypatch.setattr(model_params, "run", lambda corner, name, deck: printed)
    rest, found = model_params.measure_hold_node(corner(includes=lambda stdcells=False: ""), IDEAL)
    assert rest == pytest.approx(shared - 40e-15)
    assert found == pytest.approx(shared)
    printed["own3"] = 0.9e-12
    with pytest.raises(adc.MeasurementError, match="hold node run"):
        model_params.measure_hold_node(corner(includes=lambda stdcells=False: ""), IDEAL)


def test_slice_decks_keep_the_converters_order_ahead_of_the_slices():
    deck = model_params.offset_deck(corner(includes=lambda stdcells=False: ""), IDEAL, np.full(15, 0.7e-12))
    order = [line.split()[-1] for line in deck.splitlines() if line.startswith("x")][:20]
    assert order == ["front_end", "clock_gen", "bias", "ladder"] + ["slice"] * 15
    assert "chold8 vh8 st8 7.00000e-13" in deck
