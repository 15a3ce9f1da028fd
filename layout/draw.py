import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from bias import draw_bias  # noqa: E402
from coder_strip import draw_coder_strip  # noqa: E402
from front_end import draw_front_end  # noqa: E402
from ladder import draw_ladder  # noqa: E402
from rom import draw_rom  # noqa: E402
from slice import draw_slice, draw_slice_pair  # noqa: E402

OUT = "build/layout"


def write(layout, cell, name):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(OUT, f"{name}.gds"), options)


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    slice_cell = draw_slice(layout)
    pair = draw_slice_pair(layout, slice_cell)
    write(layout, draw_ladder(layout), "ladder")
    write(layout, slice_cell, "slice")
    write(layout, pair, "slice_pair")
    write(layout, draw_bias(layout), "bias")
    write(layout, draw_front_end(layout), "front_end")
    write(layout, draw_coder_strip(layout), "coder_strip")
    write(layout, draw_rom(layout), "rom")


main()
