#!/usr/bin/env python3
"""Generates benches/coder.sp, the coder testbench, from the vector list below."""

from pathlib import Path

PERIOD = 5.0
EDGE = 0.05
DATA_EDGE = 0.5
EVAL_RISE = 3.0
EVAL_HIGH = 2.0
LATE = EVAL_RISE - 0.3
SAMPLE = EVAL_RISE + EVAL_HIGH - 0.05


def thermometer(level):
    return [1 if k <= level else 0 for k in range(1, 16)]


# clean codes, alternating ends to force large word line moves
vectors = []
for low, high in zip(range(0, 8), range(15, 7, -1)):
    vectors.append(("clean", thermometer(low), low))
    vectors.append(("clean", thermometer(high), high))

# single bubbles next to the transition: m ones, a zero, a one
for m in range(0, 14):
    bits = thermometer(m)
    bits[m + 1] = 1
    vectors.append(("bubble", bits, m))

# C8 rises 0.3 ns before evaluation
vectors.append(("late", thermometer(7), 8))


def waveform(values, late_index=None, late_value=None):
    points = [(0.0, values[0])]
    for i in range(1, len(values)):
        if values[i] != values[i - 1]:
            start = i * PERIOD + DATA_EDGE
            points += [(start, values[i - 1]), (start + EDGE, values[i])]
    if late_index is not None and late_value != values[late_index]:
        start = late_index * PERIOD + LATE
        points += [(start, values[late_index]), (start + EDGE, late_value)]
    return " ".join(f"{t:g}n {'{vdd}' if v else 0}" for t, v in points)


late_index = len(vectors) - 1
stop = len(vectors) * PERIOD

lines = [
    "GODA coder: clean codes, single bubbles and a late C8 decision",
    ".lib cornerMOSlv.lib mos_tt",
    ".lib cornerMOShv.lib mos_tt",
    ".lib cornerRES.lib res_typ",
    ".lib cornerCAP.lib cap_typ",
    ".include ../design/coder.spice",
    "",
    ".param vdd=1.2 vddh=3.3 vrefp=1.0 vrefn=0.1",
    ".options method=gear reltol=1e-4",
    "",
    "vdd vdd 0 {vdd}",
    "",
    "* evaluation window",
    f"veval eval_source 0 pulse(0 {{vdd}} {EVAL_RISE:g}n {EDGE * 1000:g}p {EDGE * 1000:g}p "
    f"{EVAL_HIGH - EDGE:g}n {PERIOD:g}n)",
    "reval eval_source eval 100",
    "",
    "* slice outputs, 1 k like an sr latch output",
]
for k in range(1, 16):
    column = [bits[k - 1] for _, bits, _ in vectors]
    late = 1 if k == 8 else None
    true_wave = waveform(column, late_index if late else None, late)
    complement = waveform([1 - v for v in column], late_index if late else None, 0 if late else None)
    lines.append(f"vc{k} c{k}_source 0 pwl({true_wave})")
    lines.append(f"rc{k} c{k}_source c{k} 1k")
    lines.append(f"vcb{k} cb{k}_source 0 pwl({complement})")
    lines.append(f"rcb{k} cb{k}_source cb{k} 1k")

lines += [
    "",
    "xcoder " + " ".join(f"c{k}" for k in range(1, 16)),
    "+ " + " ".join(f"cb{k}" for k in range(1, 16)),
    "+ eval b0 b1 b2 b3 vdd 0 coder",
    "",
    "* the output register input and its route",
    "xload0 b0 0 cparasitic C=5f",
    "xload1 b1 0 cparasitic C=5f",
    "xload2 b2 0 cparasitic C=5f",
    "xload3 b3 0 cparasitic C=5f",
    "",
    ".save v(vdd) v(eval) v(b0) v(b1) v(b2) v(b3) " + " ".join(f"v(xcoder.wl{k})" for k in range(1, 16)),
    "",
    ".control",
    f"tran 10p {stop:g}n 0 200p",
    "linearize",
    "let step = time[1] - time[0]",
    "let half = v(vdd)[0] / 2",
    "",
    "* a word line counts as high from vdd/3, where its cells start to conduct",
    "let rows = " + " + ".join(f"(v(xcoder.wl{k}) gt v(vdd)[0] / 3)" for k in range(1, 8)),
    "let rows = rows + " + " + ".join(f"(v(xcoder.wl{k}) gt v(vdd)[0] / 3)" for k in range(8, 16)),
    "",
    "compose expected values " + " ".join(str(code) for _, _, code in vectors),
    f"let late = {late_index}",
    "let wrong_codes = 0",
    "let multiple_rows = 0",
    "let late_c8_wrong = 0",
    "let discharge = 0",
    "let i = 0",
    "while i < length(expected)",
    "",
    "  * code at the end of the window",
    f"  let sample = floor((i * {PERIOD:g}e-9 + {SAMPLE:g}e-9) / step)",
    "  let code = 0",
    "  let weight = 1",
    "  let j = 0",
    "  while j < 4",
    "    let bit = v(b{$&j})",
    "    if bit[sample] > half",
    "      let code = code + weight",
    "    end",
    "    let weight = 2 * weight",
    "    let j = j + 1",
    "  end",
    "  if i = late",
    "    if code ne 7 & code ne 8",
    "      let late_c8_wrong = 1",
    "    end",
    "  else",
    "    if code ne expected[i]",
    "      let wrong_codes = wrong_codes + 1",
    "      echo vector $&i read $&code",
    "    end",
    "  end",
    "",
    "  * rows during evaluation",
    f"  let first = floor((i * {PERIOD:g}e-9 + {EVAL_RISE:g}e-9) / step)",
    f"  let last = floor((i * {PERIOD:g}e-9 + {EVAL_RISE + EVAL_HIGH:g}e-9) / step)",
    "  let window = rows[first,last]",
    "  if vecmax(window) > 1",
    "    let multiple_rows = multiple_rows + 1",
    "    echo vector $&i has more than one row",
    "  end",
    "",
    "  * eval to output crossing of each discharged bit line",
    "  let index = first",
    "  while v(eval)[index] < half",
    "    let index = index + 1",
    "  end",
    "  let start = time[index - 1] + step * (half - v(eval)[index - 1]) / (v(eval)[index] - v(eval)[index - 1])",
    "  let j = 0",
    "  while j < 4",
    "    let bit = v(b{$&j})",
    "    if bit[sample] > half",
    "      let index = first",
    "      while bit[index] < half",
    "        let index = index + 1",
    "      end",
    "      let cross = time[index - 1] + step * (half - bit[index - 1]) / (bit[index] - bit[index - 1])",
    "      if cross - start > discharge",
    "        let discharge = cross - start",
    "      end",
    "    end",
    "    let j = j + 1",
    "  end",
    "  let i = i + 1",
    "end",
    "",
    "let discharge_ns = discharge * 1e9",
    'echo "wrong_codes = $&wrong_codes"',
    'echo "multiple_rows = $&multiple_rows"',
    'echo "late_c8_wrong = $&late_c8_wrong"',
    'echo "discharge_ns = $&discharge_ns"',
    ".endc",
    ".end",
]

Path(__file__).with_name("coder.sp").write_text("\n".join(lines) + "\n")
