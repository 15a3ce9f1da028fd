#!/usr/bin/env python3
"""Generates design/rom.sch, the 15-by-4 precharged NOR ROM, as xschem text.

Row k stores the binary value of k, so a cell sits on bit line j of row k
wherever bit j of k is set.
"""

from pathlib import Path

ROWS = 15
BITS = 4

CELL = "l=0.13u w=0.5u ng=1"
FOOTER = "l=0.13u w=4u ng=4"
PRECHARGE = "l=0.13u w=1u ng=1"
KEEPER = "l=0.5u w=0.15u ng=1"
INVERTER_P = "l=0.13u w=1u ng=1"
INVERTER_N = "l=0.13u w=0.5u ng=1"

lines = [
    "v {xschem version=3.4.7 file_version=1.2}",
    "G {}",
    "K {}",
    "V {}",
    "S {}",
    "E {}",
    "T {cells 0.5u: b rises 0.5 ns after eval at ss, half the 1 ns budget} -200 -300 0 0 0.2 0.2 {}",
    "T {footer 4u sinks row 15, which discharges all four bit lines} -200 -270 0 0 0.2 0.2 {}",
    "T {keeper 0.15u/0.5u only replaces leakage, so a single cell wins easily} -200 -240 0 0 0.2 0.2 {}",
    "T {precharge 1u refills a bit line long before eval rises} -200 -180 0 0 0.2 0.2 {}",
    "T {output inverter 1u/0.5u drives the register input and its route} -200 -150 0 0 0.2 0.2 {}",
    "T {wire: bit line 15f, cell sources 20f, eval 10f, outputs 10f} -200 -210 0 0 0.2 0.2 {}",
]

pins = [("ipin", f"WL{k}") for k in range(1, ROWS + 1)]
pins += [("ipin", "EVAL")]
pins += [("opin", f"B{j}") for j in range(BITS)]
pins += [("iopin", "VDD"), ("iopin", "VSS")]
for index, (kind, name) in enumerate(pins):
    lines.append(f"C {{{kind}.sym}} -400 {-300 + 20 * index} 0 0 {{name=p{index + 1} lab={name}}}")

label_count = 0
device_count = 0
cap_count = 0


def label(x, y, net):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label_count} lab={net}}}")


def mos(kind, x, y, size, drain, gate, source, bulk):
    """kind is nmos or pmos; the pmos symbol has its source on top."""
    global device_count
    device_count += 1
    lines.append(
        f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 "
        f"{{name=M{device_count} {size} m=1 model=sg13_lv_{kind} spiceprefix=X}}"
    )
    top, bottom = (drain, source) if kind == "nmos" else (source, drain)
    label(x + 20, y - 30, top)
    label(x - 20, y, gate)
    label(x + 20, y + 30, bottom)
    label(x + 20, y, bulk)


def wire(x, y, net, value):
    global cap_count
    cap_count += 1
    lines.append(
        f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name=C{cap_count} model=cparasitic C={value} spiceprefix=X}}"
    )
    label(x, y - 30, net)
    label(x, y + 30, "VSS")


# cell array
for k in range(1, ROWS + 1):
    for j in range(BITS):
        if k >> j & 1:
            mos("nmos", 200 * j, 100 * k, CELL, f"bl{j}", f"WL{k}", "foot", "VSS")

# footer
mos("nmos", 1000, 1700, FOOTER, "foot", "EVAL", "VSS", "VSS")

# precharge, keeper and output inverter per bit line
for j in range(BITS):
    x = 200 * j
    mos("pmos", x, -100, PRECHARGE, f"bl{j}", "EVAL", "VDD", "VDD")
    mos("pmos", x + 1000, -100, KEEPER, f"bl{j}", f"B{j}", "VDD", "VDD")
    mos("pmos", x + 2000, -100, INVERTER_P, f"B{j}", f"bl{j}", "VDD", "VDD")
    mos("nmos", x + 2000, 50, INVERTER_N, f"B{j}", f"bl{j}", "VSS", "VSS")

# wire loads
for j in range(BITS):
    wire(3000 + 100 * j, 0, f"bl{j}", "15f")
    wire(3000 + 100 * j, 200, f"B{j}", "10f")
wire(3000, 400, "foot", "20f")
wire(3100, 400, "EVAL", "10f")

Path(__file__).with_name("rom.sch").write_text("\n".join(lines) + "\n")
