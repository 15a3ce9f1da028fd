#!/usr/bin/env python3
"""Generates design/ladder.sch, the reference ladder, as xschem text."""

from pathlib import Path

TAPS = 15
SEGMENT = "w=4u l=2.6u"
DECAP = "w=10u l=10u"
WIRE = "10f"

lines = [
    "v {xschem version=3.4.7 file_version=1.2}",
    "G {}",
    "K {}",
    "V {}",
    "S {}",
    "E {}",
    "T {segment 4u x 2.6u: 187 ohm with contacts, 3 k in all, large area for matching} -400 -480 0 0 0.2 0.2 {}",
    "T {end dummies are shorted to their reference and carry no current} -400 -450 0 0 0.2 0.2 {}",
    "T {150 fF mim per tap, kick recovery has margin even at the 74 fF minimum} -400 -420 0 0 0.2 0.2 {}",
    "T {10 fF per tap for the route to its slice} -400 -390 0 0 0.2 0.2 {}",
]

pins = [("ipin", "VREFP"), ("ipin", "VREFN")]
pins += [("opin", f"T{k}") for k in range(1, TAPS + 1)]
pins += [("iopin", "VSS")]
for index, (kind, name) in enumerate(pins):
    lines.append(f"C {{{kind}.sym}} -600 {-400 + 20 * index} 0 0 {{name=p{index + 1} lab={name}}}")

label_count = 0


def label(x, y, net):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label_count} lab={net}}}")


def resistor(name, x, y, top, bottom):
    lines.append(
        f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} {SEGMENT} model=rppd body=VSS spiceprefix=X b=0 m=1}}"
    )
    label(x, y - 30, top)
    label(x, y + 30, bottom)


def two_terminal(symbol, name, x, y, top, bottom, value):
    lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} {value} spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)


# string, VREFN at the bottom
nodes = ["VREFN"] + [f"T{k}" for k in range(1, TAPS + 1)] + ["VREFP"]
for k in range(16):
    resistor(f"R{k + 1}", 0, 400 - 80 * k, nodes[k + 1], nodes[k])

# dummies
resistor("R17", 0, 480, "VREFN", "VREFN")
resistor("R18", 0, 400 - 80 * 16, "VREFP", "VREFP")

# decoupling and wire per tap
for k in range(1, TAPS + 1):
    y = 400 - 80 * k + 40
    two_terminal("cap_cmim", f"C{k}", 200, y, f"T{k}", "VSS", f"model=cap_cmim {DECAP} m=1")
    two_terminal("cap_cpara", f"C{TAPS + k}", 300, y, f"T{k}", "VSS", f"model=cparasitic C={WIRE}")

Path(__file__).with_name("ladder.sch").write_text("\n".join(lines) + "\n")
