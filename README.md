# GODA

GODA is a 4-bit, 200 MS/s flash ADC hard macro on IHP SG13G2 for the error channel of a digital DC-DC
controller. It converts 0.1 V to 1.0 V between the bench references VREFN and VREFP (1 LSB = 56.25 mV),
with its core on 1.08 V to 1.32 V and its front end on 3.0 V to 3.6 V, over -40 C to 105 C.

An hv NMOS switch with half-size dummies samples VIN on a MIM hold capacitor. Fifteen slices compare the
held voltage with the taps of a 16-segment rppd ladder. Each slice is an hv PMOS preamplifier with rppd
loads, an lv StrongARM latch and a NAND SR latch. The thermometer code goes to 15 three-input boundary
gates, each of which drives one row of a precharged 15-by-4 NOR ROM only when C(k-1) and C(k) are high and
C(k+1) is low, so a single bubble next to the transition still selects one row. The output logic
goda_logic, synthesised onto the PDK's standard cells, registers the code on RCLK and raises VALID 109
captures after RST_N rises, once the preamplifier bias has recovered. IBIAS must be applied no later than
RST_N rises. The PD pin (active high) stops the clocks at the start of a track phase, turns off the
preamplifier tails and the bias mirror, and lowers VALID. After PD falls, VALID rises again 109 captures
after the clocks restart. CLK must keep running for three periods after PD rises, so that the synchroniser
in clock_gen takes it. IBIAS may stay applied in standby, where the bias draws only the pin's own current, or
it may be removed while PD is high, but it must be back at its full value no later than PD falls.

```
VIN -50R-> sample_hold --VH--+--> slice 1 ... slice 15 --C,CB--> coder --B[3:0]--> goda_logic --> D[3:0] VALID
             ^ TRKH/TRKHB    |       ^ tap k (ladder)    ^ LATB       ^ EVAL           ^ RCLK
     level_shifter <-TRK- clock_gen <- CLK, PD           bias <- IBIAS   (VB to 15 tails)
                              |  PDS (synchronised PD) to bias and goda_logic
```

## Results

The ladder, the slice, the front end (sample-and-hold and level shifter) and the bias are drawn (`make
layout`) and extracted with their wiring capacitance (`make pex`). The extraction lists every finger of a
device as a device of its own, while the kit draws its length and width errors once for each device, so
`make pex` also merges the fingers of each drawn PCell instance back into one device, keeping every
extracted capacitance (`layout/merge_fingers.py`). Every testbench that holds a drawn cell simulates that
merged extraction, for the ladder, all 15 slices, the front end and the bias, and every other block from
its schematic (xschem leaves netlisted with the kit's junction areas and estimated wire loads): clock_gen,
the coder and the output logic. The hold rows of the specification are judged on the schematic front end,
as the specification names it, and repeated as project rows on the extracted front end and slices. The
Source column says which. Every figure below is from the run of `signoff run signoff/goda.toml` inside
`bash .ci/run` in a fresh clone of 042a1f4 (24.8 minutes on 8 cores), which leaves them in
`build/signoff/goda/spec/values.csv`. The Run column names the testbench and the columns the corner. The
real-number model and its runs are described in `doc/model.rst`, and the power-down and start-up in
`doc/power_down.rst`. The corners are tt (1.2 V, 3.3 V, 27 C), ss (1.08 V, 3.0 V, -40 C, wcs passives) and
ff (1.32 V, 3.6 V, 105 C, bcs passives).

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| function: wrong mid-level codes, 200 MS/s | 0 | 0 | 0 | 0 | extracted front end, bias, ladder and slices | converter |
| edge_codes: wrong codes 0.3 LSB from a transition | 0 | 0 | 0 | 0 | extracted front end, bias, ladder and slices | converter |
| function_typ: wrong codes of a 64-sample sine | 0 | 0 | | | extracted front end, bias, ladder and slices | converter_sine |
| power at 200 MS/s, VDD, VDDH, VREFP and VREFN | at most 10 mW | 5.34 mW | | | extracted front end, bias, ladder and slices | converter_sine |
| dnl and inl, no mismatch | at most 0.35 LSB | 0.00 | 0.00 | 0.00 | extracted bias, ladder and slices | transfer_dc |
| offset: slice sigma over 30 seeds, mid tap | at most 5 mV | | 1.78 mV at -40 C, 2.02 mV at 105 C | | extracted bias and slice | slice_offset |
| offset at taps 1 and 15, 30 seeds (project rows) | at most 5 mV | | 2.39 and 2.05 mV at -40 C, 2.56 and 2.34 mV at 105 C | | extracted bias and slice | slice_offset |
| slice_sigma, mid tap (project row) | at most 3.5 mV | | 1.78 mV at -40 C, 2.02 mV at 105 C | | extracted bias and slice | slice_offset |
| decision_time at 2 mV overdrive | at most 2.5 ns | 0.68 ns | 1.26 ns | 0.48 ns | extracted bias and slice | slice_decision |
| decision_errors | 0 | 0 | 0 | 0 | extracted bias and slice | slice_decision |
| hold_settling after a full-scale step | at most 10 mV | | 1.06 mV | | schematic front end and preamplifiers, CLK through clock_gen | track_hold |
| hold_pedestal | at most 10 mV | | 0.25 mV | | schematic front end and preamplifiers | track_hold |
| held error under a 50 mV VDDH step (project row) | at most 6.4 mV | | 2.17 mV | | schematic front end and preamplifiers | track_hold |
| settling, pedestal and VDDH step on the drawn core (project rows) | at most 10, 10 and 6.4 mV | | 0.64, 3.21 and 2.50 mV | | extracted front end, bias, ladder and slices | track_hold_drawn |
| level shifter delay and skew (project rows) | at most 0.5 ns, 50 ps | 0.265 ns, 23.6 ps | 0.355 ns, 16.4 ps; 0.439 ns at 105 C, 0.456 ns at 105 C and 3.6 V | 0.232 ns, 18.1 ps | extracted front end | level_shifter |
| speed_250 (stretch): wrong codes at 250 MS/s | 0 | 0 | 0 | 0 | extracted front end, bias, ladder and slices | converter_fast |
| hold margin of B at the register (project row) | at least 0.1 ns | 1.17 ns | 1.64 ns | 0.75 ns | extracted front end, bias, ladder and slices | converter |
| setup margin of B at 250 MS/s (project row) | at least 0.3 ns | 0.85 ns | 0.32 ns | 1.06 ns | extracted front end, bias, ladder and slices | converter_fast |
| setup margin of B at 250 MS/s, ss at 105 C (project row, not met) | at least 0.3 ns | | no code registers | | extracted front end, bias, ladder and slices | converter_fast |
| ladder tap error at LATB fall after a full-scale step (project row) | at most 2.8 mV | 1.53 mV | 1.95 mV | 1.06 mV | extracted front end, bias, ladder and slices | ladder |
| LU.b, worst N+ to tie distance (project row) | at most 20 um | 7.9 um | | | drawn GDS | layout_rules |
| wide-line spacing, worst margin (project row) | at least 0 um | 0.01 um | | | drawn GDS | layout_rules |
| input_noise, input-referred rms, .noise estimate (project row) | at most 5.6 mV | 0.404 mV | | | extracted bias, ladder and slice, schematic sample_hold | noise |
| model_agreement: model against transistor transitions | at most 0.15 LSB | 0.021 LSB (ideal converter 0.056) | | | model, and extracted front end, bias, ladder and slices | model |
| model against transistors on two mismatch samples (project row) | at most 0.15 LSB | 0.025 and 0.022 LSB (ideal converter 0.131 in both) | | | model, and extracted front end, bias, ladder and slices | model_mismatch |
| yield: model instances with abs(DNL) at most 0.5 LSB | at least 99 % | | 100 % and 100 % (two samples) | | model, mismatch of the extracted slices and ladders | yield |
| sndr (stretch): model, sine near fs/8 | at least 25 dB | 25.54 dB | 25.57 dB | 25.53 dB | model | model_sine |
| logic_bench and logic_reset: failures, unknown outputs | 0 | 0, 0 | | | model and RTL, and gate netlist for reset, in Icarus | logic |
| flow: routed violations, setup and hold slack | 0, at least 0 ns | 0, 0.383 ns, 0.199 ns | | | gate netlist, stock OpenROAD flow | flow |
| VB recovery after the IBIAS step (project rows) | at most 0.5 us | 0.353 us | 0.341 us, 0.395 us at 105 C | 0.371 us | extracted bias, ladder and slices | recovery |
| VB recovery after PD falls (project rows) | at most 0.5 us | 0.332 us | 0.324 us, 0.371 us at 105 C | 0.345 us | extracted bias, ladder and slices | wake |
| start-up count at 250 MS/s less two captures and the recovery, IBIAS and PD (project rows) | at least 0 us | 0.075, 0.096 us | 0.087, 0.104 us; 0.033, 0.057 us at 105 C | 0.057, 0.083 us | RTL in Icarus, extracted bias, ladder and slices | recovery, wake |
| wake-up, PD falling to VALID at 200 MS/s (project row) | at most 2 us | | 0.559 us | | RTL in Icarus, extracted bias, ladder and slices | wake |
| standby current, VDD and VDDH, CLK stopped, IBIAS applied, its pin current left out (project rows) | at most 1 uA at tt, 20 uA at ff | 0.217 uA | | 2.42 uA | extracted front end, bias, ladder and slices | standby |
| shortest RCLK, LATB and EVAL pulse over nominal with PD toggling (project rows) | at least 0.8 | 0.998 | 0.994 | 0.998 | extracted front end, rest schematic | pd_toggle |

The power splits into 4.27 mW from VDDH, 0.71 mW from VDD, 0.39 mW from VREFP and -0.04 mW from VREFN,
which absorbs the ladder current. The dnl and inl rows are run on nominal devices, so they show only the
ladder's systematic error. The yield row takes the mismatch of 30 extracted slices and 30 extracted ladders
in each sample at -40 C and 105 C and reports the worse temperature, 105 C in both samples, whose fitted
offset sigmas are 2.66 mV and 3.08 mV and whose worst abs(DNL) over 1000 model instances is 0.27 LSB in the
first sample (`doc/yield.rst`). The offset rows draw their mismatch after that of the bias, whose merged
extraction holds more instances than its schematic, so their draws changed when the bias was drawn and the
mid-tap sigma fell from 2.53 mV and 2.96 mV to 1.78 mV and 2.02 mV, with the slice unchanged. The fitted
sigmas of the yield row, from 30 slices a sample, are the better estimate of the slice's spread. The
ladder, the slice, the two-slice cell, the front end and the bias each pass DRC and LVS in their own
configurations (`signoff/ladder.toml`, `signoff/slice.toml`, `signoff/slice_pair.toml`,
`signoff/front_end.toml`, `signoff/bias.toml`).

The standby rows are taken with IBIAS applied and its own pin current left out. With IBIAS at zero as well,
the converter draws 0.078 uA at tt and 2.32 uA at ff, and with PD high and CLK still running it draws
18.7 uA at tt and 23.2 uA at ff (`standby`, same run). IBIAS may stay applied or be removed in standby, and
must be back in full no later than PD falls (`doc/power_down.rst`). The whole converter through its
start-up at ss, -40 C and 200 MS/s (`make startup`, outside CI) raised VALID 0.543 us after RST_N and read
all 21 codes right once VALID was high. Its wake-up from a PD release at ss, 105 C and 250 MS/s raised
VALID 0.447 us after PD fell, but read 23 of 24 codes wrong after it, because the converter registers no
code at 250 MS/s and ss, 105 C even without any power-down (`doc/power_down.rst`, failure note "Wrong
codes at 250 MS/s and ss, 105 C").

The output logic, its reset test and testbench in Icarus, and its run through the stock OpenROAD flow are
described in `doc/logic.rst` with the figures of each run. Every transistor run of the converter
simulates its synthesised netlist of kit cells.

`make corners` on the drawn core read every code right at the three corners in an earlier run, before the
power-down, the merged netlists, the longer pair and the drawn front end and bias (`doc/corners.rst`), and
it was not run again. `make mc SEED=7` on the merged netlists of the ladder and slices read every code
right in all eight mismatch instances, the levels 0.3 LSB from a transition included (`doc/corners.rst`),
before the front end and bias were drawn. Each block's shortest testbench ran at seven crossings of the
corners in an earlier run (`make crossings`, `doc/crossings.rst`), which was not repeated on this design;
the level shifter's testbench ran again at every crossing on its new topology (failure note "Level shifter
delay at ss, 105 C").

The noise row is an estimate from .noise at tt, because ngspice has no periodic noise analysis. Its figure
is from the CI run: 389 uV from the slice at the mid tap (preamplifier, loads and ladder tap, referred to
the input by its gain of 2.80) and 106 uV from the hold node in track. At 200 MS/s and tt, D moves 0.09 ns
to 0.10 ns after DCLK rises, VALID moves with it, and the code of a sample is complete on D 5.43 ns after
its hold instant (`converter` at tt). `make datasheet` writes `doc/datasheet.rst` and its plots from the
last sign-off run, with the timing at every corner, the power by rail, the noise, the yield, the
power-down rows and the areas of the drawn cells.

The rows that are not met are listed in `signoff/pending`, which CI prints. Every binding row of the
specification is met. The preamplifier gain misses its project budget at every corner after three
recorded attempts (3.30 at ss, -40 C, against 4 to 8, shown out of reach by the bound in the failure note
"Preamplifier gain below budget"). At 250 MS/s and ss, 105 C, a crossing that no locked row names, the
converter registers no code, because B is complete only 0.15 ns before RCLK, and the project row
b_setup_fast_hot stays listed until the capture timing is reworked (failure note "Wrong codes at 250 MS/s
and ss, 105 C"). The planted fault that sizes the start-up count at tt is not caught, because the count's
margin covers the spread of this bias, and it stays listed. The held value under a VDDH step and the level
shifter delay at ss, 105 C, missed before, are met by the filtered pair wells of the redrawn slice and the
mirror-driven level shifter (failure notes "Held value moved by a VDDH step" and "Level shifter delay at
ss, 105 C"). The sign-off run ends SIGNOFF OPEN, so GODA is not signed off.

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
make startup      # the whole converter from RST_N at ss, -40 C and from PD at ss, 105 C until after VALID, outside CI
make test         # the tests of the measurement scripts
make datasheet    # doc/datasheet.rst and doc/plots from the last sign-off run in build/signoff/goda
```

`make layout` draws the ladder, the slice, the two-slice cell, the front end and the bias into `build/layout`,
and `make pex` extracts the capacitance of the ladder, the slice, the front end and the bias into
`build/extracted` and merges the fingers of each drawn instance into `build/merged`, which the testbenches
simulate. `make netlist` writes the leaf
netlists and the synthesised output logic into `build/netlist`, `bash flow/run.sh` takes the output logic
through the stock OpenROAD flow in `build/flow`, `make sim DECK=benches/NAME.sp` runs one deck at tt by hand, and
`make signoff` runs the whole sign-off. `make typ` and `make test` install NumPy and pytest when they are
missing. `make typ` simulates the extracted ladder and slices and converts 136 samples on a ramp of 1/8 LSB
a conversion, in eight pieces that run in parallel, so its transitions are known to 1/16 LSB. Its run at tt,
made before the power-down, the merged netlists and the longer pair and not repeated, put every transition within 1/8 LSB of the ideal one, with |DNL| and |INL| at most one step of that grid,
and took 4.7 minutes of wall time on 8 cores (`doc/cpu_time.rst`). `.ci/run` installs what it uses, builds
from source (`make netlist layout pex`), runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints the
pending list.

## Files

| Folder | Contents |
|---|---|
| design | xschem leaf cells, and the hand-written SPICE of slice, front_end, coder and the top level goda |
| layout | the KLayout scripts that draw the ladder, the slice, the two-slice cell, the front end and the bias, one file a cell, the script that merges the extracted fingers of each drawn instance, and the rule script (LU.b and wide-line spacing) |
| model | the real-number SystemVerilog model of the converter, its Icarus testbenches, and the scripts of its block runs and its sign-off testbench |
| benches | ngspice testbenches, the Icarus testbenches of the output logic, with the generators of the longer stimuli, and the configurations of the crossings and the mismatch set |
| rtl | the output logic in SystemVerilog, the script that writes its synthesised netlist as SPICE, and the runner of its Icarus testbench and reset test |
| flow | the configuration, constraints, run script and report reader of the stock OpenROAD flow for the output logic |
| tools | Python measurements: codes to CSV, transitions, DNL and endpoint INL, SNDR from a sine fit, wrong codes, pin timing, power, the summaries of run sets, the VB recovery and start-up count, the power-down pulses, the start-up run, the datasheet and its plots |
| tests | pytest tests of the measurements, their input cases, and the planted faults |
| signoff | the sign-off configurations of the converter and of the drawn cells, the locked limits and the pending list |
| doc | design review, layout notes, failure notes, CPU times, the records of the crossings, corner and mismatch runs, and the plots of the datasheet |
