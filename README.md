# GODA

GODA is a 4-bit, 200 MS/s flash ADC hard macro on IHP SG13G2 for the error channel of a digital DC-DC
controller. It converts 0.1 V to 1.0 V between the bench references VREFN and VREFP (1 LSB = 56.25 mV),
with its core on 1.08 V to 1.32 V and its front end on 3.0 V to 3.6 V, over -40 C to 105 C.

An hv NMOS switch with half-size dummies samples VIN on a MIM hold capacitor. Fifteen slices compare the
held voltage with the taps of a 16-segment rppd ladder. Each slice is an hv PMOS preamplifier with rppd
loads, an lv StrongARM latch and a NAND SR latch. The thermometer code goes to 15 three-input boundary
gates, each of which drives one row of a precharged 15-by-4 NOR ROM only when C(k-1) and C(k) are high and
C(k+1) is low, so a single bubble next to the transition still selects one row. Kit flip-flops register
the code on RCLK.

```
VIN -50R-> sample_hold --VH--+--> slice 1 ... slice 15 --C,CB--> coder --B[3:0]--> register --> D[3:0] VALID
             ^ TRKH/TRKHB    |       ^ tap k (ladder)    ^ LATB       ^ EVAL           ^ RCLK
     level_shifter <-TRK- clock_gen <- CLK               bias <- IBIAS   (VB to 15 tails)
```

## Results

Every figure below is from the schematic (xschem leaves netlisted with the kit's junction areas and
estimated wire loads), from the run of `signoff run signoff/goda.toml` inside `bash .ci/run` in a fresh
clone, which leaves them in `build/signoff/goda/spec/values.csv`. The Run column names the testbench and
the column the corner. No block is
drawn yet, so no figure comes from an extracted layout, and the real-number model is not built yet.
The corners are tt (1.2 V, 3.3 V, 27 C), ss (1.08 V, 3.0 V, -40 C, wcs passives) and ff (1.32 V, 3.6 V,
105 C, bcs passives).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| function: wrong mid-level codes, 200 MS/s | 0 | 0 | 0 | 0 | converter |
| edge_codes: wrong codes 0.3 LSB from a transition | 0 | 0 | 0 | 0 | converter |
| function_typ: wrong codes of a 64-sample sine | 0 | 0 | | | converter_sine |
| power at 200 MS/s, VDD, VDDH, VREFP and VREFN | at most 10 mW | 4.81 mW | | | converter_sine |
| dnl and inl, no mismatch | at most 0.35 LSB | 0.00 | 0.00 | 0.00 | transfer_dc |
| offset: slice sigma over 30 seeds | at most 5 mV | | 3.89 mV at -40 C, 3.98 mV at 105 C | | slice_offset |
| decision_time at 2 mV overdrive | at most 2.5 ns | 0.56 ns | 1.07 ns | 0.39 ns | slice_decision |
| decision_errors | 0 | 0 | 0 | 0 | slice_decision |
| hold_settling after a full-scale step | at most 10 mV | | 1.03 mV | | track_hold |
| hold_pedestal | at most 10 mV | | 1.33 mV | | track_hold |
| speed_250 (stretch): wrong codes at 250 MS/s | 0 | 0 | 0 | 0 | converter_fast |
| hold margin of B at the register (project row) | at least 0.1 ns | 0.92 ns | 1.33 ns | 0.72 ns | converter |

The power splits into 4.03 mW from VDDH, 0.51 mW from VDD, 0.30 mW from VREFP and -0.03 mW from VREFN,
which absorbs the ladder current. The dnl and inl rows are run on nominal devices, so they show only the
ladder's systematic error. The yield and model rows, which take mismatch, wait for the model.

The rows that are not met, and the parts that are not built yet, are listed in `signoff/pending`, which
CI prints. Three block budgets of the plan are missed: the preamplifier gain at every corner (3.7 at ss,
-40 C, against 4 to 8), the level shifter delay at ss, 105 C (0.55 ns against 0.5 ns), and the slice
sigma (3.98 mV against 3.5 mV, which still meets the 5 mV row).

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI,
xschem, GNU make, Python 3 with NumPy and pytest, and `signoff`, the tested sign-off command of this
machine. `signoff run signoff/goda.toml` judges the design against the rows of the specification. Its last
line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list.

## Use

```
make typ          # the whole converter at tt on a slow ramp: codes to CSV, DNL and INL
make corners      # the whole converter at tt, ss and ff: codes and wrong codes to CSV
make mc SEED=7    # the whole converter with mismatch, eight instances drawn from SEED
make crossings    # each block's shortest testbench at the crossings of the corners
make test         # the tests of the measurement scripts
```

`make layout` draws the slice and the two-slice cell into `build/layout`, and `make pex` extracts
their capacitance into `build/extracted`, which `make typ` simulates for the 15 slices.
`make netlist` writes the leaf netlists into `build/netlist`, `make sim DECK=benches/NAME.sp` runs one
deck at tt by hand, and `make signoff` runs the whole sign-off. `make typ` converts 133 samples on a ramp
of 1/8 LSB a conversion, so its transitions are known to 1/16 LSB. Its run at tt, made before the top level's duplicate wire loads were dropped, put every transition
4 mV above the ideal one, within that grid, with |DNL| and |INL| below the grid's resolution, and read
no wrong code more than 0.3 LSB from a transition. `.ci/run` installs what it uses, builds
from source, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints the
pending list.

## Files

| Folder | Contents |
|---|---|
| design | xschem leaf cells, and the hand-written SPICE of slice, coder and the top level goda |
| benches | ngspice testbenches, with the generators of the longer stimuli, and the configurations of the crossings and the mismatch set |
| tools | Python measurements: codes to CSV, transitions, DNL and endpoint INL, wrong codes, power, and the summaries of run sets |
| tests | pytest tests of the measurements, their input cases, and the planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, design notes, failure notes, CPU times, and the records of the crossings, corner and mismatch runs |
