# GODA

GODA is a 4-bit, 200 MS/s flash ADC hard macro on IHP SG13G2 for the error channel of a digital DC-DC
controller. It converts 0.1 V to 1.0 V between the bench references VREFN and VREFP (1 LSB = 56.25 mV),
with its core on 1.08 V to 1.32 V and its front end on 3.0 V to 3.6 V, over -40 C to 105 C.

An hv NMOS switch with half-size dummies samples VIN on a MIM hold capacitor. Fifteen slices compare the
held voltage with the taps of a 16-segment rppd ladder. Each slice is an hv PMOS preamplifier with rppd
loads, an lv StrongARM latch and a NAND SR latch. The thermometer code goes to 15 three-input boundary
gates, each of which drives one row of a precharged 15-by-4 NOR ROM only when C(k-1) and C(k) are high and
C(k+1) is low, so a single bubble next to the transition still selects one row. The output logic
goda_logic, synthesised onto the PDK's standard cells, registers the code on RCLK and raises VALID 106
captures after RST_N rises, once the preamplifier bias has recovered. IBIAS must be applied no later than
RST_N rises. The PD pin (active high) stops the clocks at the start of a track phase, turns off the
preamplifier tails and lowers VALID. After PD falls, VALID rises again 106 captures after the clocks restart.
CLK must keep running for three periods after PD rises, so that the synchroniser in clock_gen takes it.

```
VIN -50R-> sample_hold --VH--+--> slice 1 ... slice 15 --C,CB--> coder --B[3:0]--> goda_logic --> D[3:0] VALID
             ^ TRKH/TRKHB    |       ^ tap k (ladder)    ^ LATB       ^ EVAL           ^ RCLK
     level_shifter <-TRK- clock_gen <- CLK, PD           bias <- IBIAS   (VB to 15 tails)
                              |  PDS (synchronised PD) to bias and goda_logic
```

## Results

The ladder and the slices are drawn (`make layout`) and extracted with their wiring capacitance. Every
testbench that holds them simulates the extraction for the ladder and all 15 slices, and every other block
from its schematic (xschem leaves netlisted with the kit's junction areas and estimated wire loads). The
Source column says which. Every figure below is from the run of `signoff run signoff/goda.toml` inside
`bash .ci/run` in a fresh clone, which leaves them in `build/signoff/goda/spec/values.csv`. The Run column
names the testbench and the columns the corner. The real-number model and its runs are described in
`doc/model.rst`. The corners are tt (1.2 V, 3.3 V, 27 C), ss (1.08 V, 3.0 V, -40 C, wcs passives) and
ff (1.32 V, 3.6 V, 105 C, bcs passives).

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| function: wrong mid-level codes, 200 MS/s | 0 | 0 | 0 | 0 | extracted ladder and slices | converter |
| edge_codes: wrong codes 0.3 LSB from a transition | 0 | 0 | 0 | 0 | extracted ladder and slices | converter |
| function_typ: wrong codes of a 64-sample sine | 0 | 0 | | | extracted ladder and slices | converter_sine |
| power at 200 MS/s, VDD, VDDH, VREFP and VREFN | at most 10 mW | 4.91 mW | | | extracted ladder and slices | converter_sine |
| dnl and inl, no mismatch | at most 0.35 LSB | 0.00 | 0.00 | 0.00 | extracted ladder and slices | transfer_dc |
| offset: slice sigma over 30 seeds | at most 5 mV | | 2.50 mV at -40 C, 2.69 mV at 105 C | | extracted slice | slice_offset |
| decision_time at 2 mV overdrive | at most 2.5 ns | 0.66 ns | 1.23 ns | 0.46 ns | extracted slice | slice_decision |
| decision_errors | 0 | 0 | 0 | 0 | extracted slice | slice_decision |
| hold_settling after a full-scale step | at most 10 mV | | 1.03 mV | | schematic | track_hold |
| hold_pedestal | at most 10 mV | | 1.33 mV | | schematic | track_hold |
| speed_250 (stretch): wrong codes at 250 MS/s | 0 | 0 | 0 | 0 | extracted ladder and slices | converter_fast |
| hold margin of B at the register (project row) | at least 0.1 ns | 1.11 ns | 1.55 ns | 0.72 ns | extracted ladder and slices | converter |
| setup margin of B at 250 MS/s (project row) | at least 0.3 ns | 0.84 ns | 0.40 ns | 1.04 ns | extracted ladder and slices | converter_fast |
| LU.b, worst N+ to tie distance (project row) | at most 20 um | 2.2 um | | | drawn GDS | layout_rules |
| wide-line spacing, worst margin (project row) | at least 0 um | 0.01 um | | | drawn GDS | layout_rules |
| input_noise, input-referred rms, .noise estimate (project row) | at most 5.6 mV | 0.354 mV | | | extracted ladder and slice, schematic sample_hold | noise (signoff sim) |
| model_agreement: model against transistor transitions | at most 0.15 LSB | 0.029 LSB | | | model, and extracted ladder and slices | model |
| yield: model instances with abs(DNL) at most 0.5 LSB | at least 99 % | | 100 % and 100 % (two samples) | | model, mismatch of the extracted slices and ladders | yield |
| sndr (stretch): model, sine near fs/8 | at least 25 dB | 25.62 dB | 25.64 dB | 25.63 dB | model | model_sine |
| logic_bench and logic_reset: failures, unknown outputs | 0 | 0 of 232 checks, 0 | | | model and RTL, and gate netlist for reset, in Icarus | logic |
| flow: routed violations, setup and hold slack | 0, at least 0 ns | 0, 0.339 ns, 0.118 ns | | | gate netlist, stock OpenROAD flow | flow |

The power splits into 4.04 mW from VDDH, 0.60 mW from VDD, 0.30 mW from VREFP and -0.03 mW from VREFN,
which absorbs the ladder current. The dnl and inl rows are run on nominal devices, so they show only the
ladder's systematic error. The yield row takes the mismatch of 30 extracted slices and 30 extracted ladders in each sample, whose fitted offset sigmas are 2.39 mV and 2.77 mV and whose worst abs(DNL) over 1000 model instances is 0.24 and 0.31 LSB (`doc/yield.rst`). The
extracted slice has a lower offset sigma than its schematic (3.89 mV and 3.98 mV), because the kit draws
its mismatch once for each device and the extraction lists every finger as a device (see
`doc/layout.rst`). The ladder, the slice and the two-slice cell each pass DRC and LVS in their own
configurations (`signoff/ladder.toml`, `signoff/slice.toml`, `signoff/slice_pair.toml`).

The output logic, its reset test and testbench in Icarus, and its run through the stock OpenROAD flow are
described in `doc/logic.rst` with the figures of each run. Every transistor run of the converter
simulates its synthesised netlist of kit cells.

`make corners` and `make mc SEED=7` on the drawn core read every code right at the three corners and in
all eight mismatch instances (`doc/corners.rst`), and each block's shortest testbench runs at seven
crossings of the corners (`make crossings`, `doc/crossings.rst`).

The noise row is an estimate from .noise at tt, because ngspice has no periodic noise analysis. Its figure
is from `signoff sim signoff/goda.toml noise --corner tt`: 342 uV from the slice at the mid tap (preamplifier,
loads and ladder tap, referred to the input by its gain of 3.15) and 92 uV from the hold node in track, whose
0.75 pF alone would give a kT/C of 74 uV. At 200 MS/s and tt, D moves 0.11 ns to 0.14 ns after DCLK
rises and VALID 0.14 ns after it, and the code of a sample is complete on D 5.45 ns after its hold instant
(`signoff sim signoff/goda.toml converter --corner tt`, extracted ladder and slices). At 250 MS/s the pin
delays are the same within 1 ps (`converter_fast`, tt). `make datasheet` writes `doc/datasheet.rst` and its plots from the last sign-off run, with the
timing at every corner, the power by rail, the noise, the yield and the areas of the drawn cells.

The rows that are not met are listed in `signoff/pending`, which CI prints. Every binding row of the
specification is met. Two block budgets of the plan are missed after three recorded attempts each: the
preamplifier gain at every corner (3.69 at ss, -40 C, against 4 to 8; `doc/failures/preamp_gain.rst`) and the
level shifter delay at ss, 105 C (0.55 ns against 0.5 ns; `doc/failures/level_shifter_hot.rst`). The sign-off
run ends SIGNOFF OPEN because of them, so GODA is not signed off.

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI,
xschem, KLayout with its Python module, Yosys with read_slang, Icarus Verilog, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, GNU make, Python 3.11 with NumPy, pytest and Matplotlib, and `signoff`,
the tested sign-off command of this machine. The Python packages are installed, and the tests run, by

```
python3 -m pip install numpy pytest klayout matplotlib
make test
```

`signoff run signoff/goda.toml` judges the design against the rows of the specification. Its last
line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list.

## Use

```
make typ          # the whole converter at tt on a slow ramp: codes to CSV, DNL and INL
make corners      # the whole converter at tt, ss and ff: codes and wrong codes to CSV
make mc SEED=7    # the whole converter with mismatch, eight instances drawn from SEED
make crossings    # each block's shortest testbench at the crossings of the corners
make model        # the model's parameters from the block runs of CORNER (default tt), its transitions and a sine
make test         # the tests of the measurement scripts
make datasheet    # doc/datasheet.rst and doc/plots from the last sign-off run in build/signoff/goda
```

`make layout` draws the ladder, the slice and the two-slice cell into `build/layout`, and `make pex`
extracts the capacitance of the ladder and the slice into `build/extracted`. `make netlist` writes the leaf
netlists and the synthesised output logic into `build/netlist`, `bash flow/run.sh` takes the output logic
through the stock OpenROAD flow in `build/flow`, `make sim DECK=benches/NAME.sp` runs one deck at tt by hand, and
`make signoff` runs the whole sign-off. `make typ` and `make test` install NumPy and pytest when they are
missing. `make typ` simulates the extracted ladder and slices and converts 136 samples on a ramp of 1/8 LSB
a conversion, in eight pieces that run in parallel, so its transitions are known to 1/16 LSB. Its run at tt
put every transition within 1/8 LSB of the ideal one, with |DNL| and |INL| at most one step of that grid,
and took 4.7 minutes of wall time on 8 cores (`doc/cpu_time.rst`). `.ci/run` installs what it uses, builds
from source, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints the
pending list.

## Files

| Folder | Contents |
|---|---|
| design | xschem leaf cells, and the hand-written SPICE of slice, coder and the top level goda |
| layout | the KLayout script that draws the ladder, the slice and the two-slice cell |
| model | the real-number SystemVerilog model of the converter and its Icarus testbenches |
| benches | ngspice testbenches, the Icarus testbenches of the output logic, with the generators of the longer stimuli, and the configurations of the crossings and the mismatch set |
| rtl | the output logic in SystemVerilog, and the script that writes its synthesised netlist as SPICE |
| flow | the configuration, constraints and run script of the stock OpenROAD flow for the output logic |
| tools | Python measurements: codes to CSV, transitions, DNL and endpoint INL, SNDR from a sine fit, wrong codes, pin timing, power, the summaries of run sets, the datasheet and its plots |
| tests | pytest tests of the measurements, their input cases, and the planted faults |
| signoff | the sign-off configurations of the converter and of the drawn cells, the locked limits and the pending list |
| doc | design review, layout notes, failure notes, CPU times, the records of the crossings, corner and mismatch runs, and the plots of the datasheet |
