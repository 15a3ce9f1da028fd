"""Plots of the datasheet, from the run folders of a sign-off run and the drawn GDS."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

import adc

PLOTS = ("transfer", "hold", "decision", "spectrum", "layout")
FS = 200e6

# drawn layers: (layer, datatype), name, colour
LAYERS = [((31, 0), "NWell", "#c8c8a0"), ((1, 0), "Activ", "#3fa34d"), ((128, 0), "PolyRes", "#e0a030"),
          ((5, 0), "GatPoly", "#d62728"), ((8, 0), "Metal1", "#1f77b4"), ((10, 0), "Metal2", "#9467bd"),
          ((30, 0), "Metal3", "#17becf"), ((36, 0), "MIM", "#8c564b")]

# drawn cells below the ladder in the layout plot
BLOCKS = ("slice_pair", "front_end", "bias")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 100, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def need(path):
    path = Path(path)
    if not path.is_file():
        raise adc.MeasurementError(f"{path}: missing, so its plot can't be drawn")
    return path


def read_table(path, columns):
    with open(need(path), newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not set(columns) <= set(rows[0]):
        raise adc.MeasurementError(f"{path}: needs a header with {', '.join(columns)} and at least one row")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in columns}
    except (TypeError, ValueError) as error:
        raise adc.MeasurementError(f"{path}: a row is garbled ({error})") from None


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    import matplotlib.pyplot as plt
    plt.close(figure)


# transfer with DNL and INL

def transfer(run, out):
    plt = pyplot()
    table = read_table(run / "spec/transfer_dc/tt/transitions.csv", ["k", "transition_v"])
    found = table["transition_v"][np.argsort(table["k"])]
    dnl, inl = adc.linearity(found)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), height_ratios=[3, 2])
    ideal = adc.VREFN + adc.lsb() * np.arange(1, adc.CODES)
    edges = np.concatenate([[adc.VREFN], found, [adc.VREFP]])
    top.stairs(np.arange(adc.CODES), edges, baseline=None, label="extracted, transfer_dc at tt", color="C0")
    top.stairs(np.arange(adc.CODES), np.concatenate([[adc.VREFN], ideal, [adc.VREFP]]), baseline=None,
               label="ideal", color="0.6", linestyle="--")
    top.set_xlabel("input (V)")
    top.set_ylabel("code")
    top.legend(loc="upper left")
    bottom.bar(np.arange(1, adc.CODES - 1) - 0.2, dnl, width=0.4, label="DNL of code k")
    bottom.bar(np.arange(1, adc.CODES) + 0.2, inl, width=0.4, label="INL at transition k")
    bottom.axhline(0.35, color="C3", linewidth=0.8)
    bottom.axhline(-0.35, color="C3", linewidth=0.8)
    bottom.set_ylim(-0.4, 0.4)
    bottom.set_xlabel("k")
    bottom.set_ylabel("LSB")
    bottom.legend(loc="lower right", ncols=2)
    save(figure, out / "transfer.png")
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


# hold settling

def hold(run, out):
    plt = pyplot()
    waves = adc.read_waves(need(run / "spec/track_hold/ss/hold.txt"))
    time = adc.column(waves, "time")
    held, source, gate = adc.column(waves, "vh"), adc.column(waves, "vin"), adc.column(waves, "trkh")
    holds = adc.crossings(time, gate, adc.midpoint(gate), "fall")
    if len(holds) < 3:
        raise adc.MeasurementError("track_hold: TRKH falls fewer than three times in hold.txt")
    figure, axes = plt.subplots(2, 2, figsize=(7, 4.4), sharex="col")
    for column, (start, label) in enumerate(((10e-9, "step up"), (20e-9, "step down"))):
        window = (time >= start) & (time <= start + 5e-9)
        instant = holds[(holds > start) & (holds < start + 5e-9)][0]
        level = float(np.interp(instant - 0.2e-9, time, source))
        shown = (time[window] - start) * 1e9
        axes[0, column].plot(shown, source[window], label="VIN", color="0.5")
        axes[0, column].plot(shown, held[window], label="VH", color="C0")
        axes[0, column].set_title(f"full-scale {label}, track_hold at ss")
        axes[0, column].set_ylabel("V")
        axes[1, column].plot(shown, 1e3 * (held[window] - level), color="C0")
        axes[1, column].set_ylim(-15, 15)
        axes[1, column].axhspan(-10, 10, color="C2", alpha=0.1)
        axes[1, column].set_ylabel("VH less VIN at hold (mV)")
        axes[1, column].set_xlabel("time in the period (ns)")
        for axis in axes[:, column]:
            axis.axvline((instant - start) * 1e9, color="C3", linewidth=0.8)
    axes[0, 0].legend(loc="center right")
    save(figure, out / "hold.png")
    return len(holds)


# decision time against overdrive

def decision(run, out):
    plt = pyplot()
    table = read_table(run / "spec/model/tt/decision.csv", ["overdrive_mv", "decision_ns"])
    order = np.argsort(table["overdrive_mv"])
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.semilogx(table["overdrive_mv"][order], table["decision_ns"][order], marker="o", color="C0")
    axis.axhline(2.5, color="C3", linewidth=0.8)
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("decision time (ns)")
    axis.set_title("extracted slice, model parameter run at tt")
    save(figure, out / "decision.png")
    return float(np.max(table["decision_ns"]))


# sine spectrum of the model

def spectrum(run, out, corner="tt", fin=None):
    plt = pyplot()
    samples, codes = adc.read_sample_codes(need(run / f"spec/model_sine/{corner}/sine_codes.csv"))
    count = len(codes)
    volts = adc.code_volts(codes)
    power = np.abs(np.fft.rfft(volts - np.mean(volts))) ** 2
    signal_bin = int(np.argmax(power))
    fin = fin or signal_bin * FS / count
    ratio, bits, _ = adc.sndr(samples, codes, FS, fin)
    full_scale = (count * (adc.VREFP - adc.VREFN) / 2 / 2) ** 2
    frequency = np.arange(len(power)) * FS / count
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency[1:] / 1e6, 10 * np.log10(np.maximum(power[1:], 1e-30) / full_scale), color="C0", linewidth=0.7)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"model, model_sine at {corner}: {count} samples, SNDR {ratio:.1f} dB, ENOB {bits:.2f}")
    save(figure, out / "spectrum.png")
    return ratio


# drawn core

def draw_cell(axis, path, legend=False):
    import klayout.db as db
    from matplotlib.collections import PolyCollection
    drawn = db.Layout()
    drawn.read(str(need(path)))
    top = drawn.top_cell()
    for (layer, datatype), label, colour in LAYERS:
        index = drawn.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = []
        region = db.Region(top.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            points = [(point.x * drawn.dbu, point.y * drawn.dbu) for point in polygon.to_simple_polygon().each_point()]
            shapes.append(points)
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=label))
    box = top.dbbox()
    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom, box.top)
    axis.set_aspect("equal")
    axis.grid(False)
    axis.set_title(f"{top.name}, {box.width():.1f} um by {box.height():.1f} um")
    axis.set_xlabel("um")


def layout(folder, out):
    plt = pyplot()
    figure = plt.figure(figsize=(8, 4.2))
    grid = figure.add_gridspec(2, len(BLOCKS), height_ratios=[1, 1.5])
    draw_cell(figure.add_subplot(grid[0, :]), Path(folder) / "ladder.gds")
    axes = [figure.add_subplot(grid[1, column]) for column in range(len(BLOCKS))]
    for axis, name in zip(axes, BLOCKS):
        draw_cell(axis, Path(folder) / f"{name}.gds")
    axes[-1].legend(loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize=7)
    save(figure, out / "layout.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off folder, e.g. build/signoff/goda")
    parser.add_argument("--layout", type=Path, default=Path("build/layout"), help="folder of the drawn GDS")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in args.only:
        try:
            if name == "layout":
                layout(args.layout, args.out)
            else:
                globals()[name](args.run, args.out)
        except adc.MeasurementError as error:
            failed.append(f"{name}: {error}")
    for message in failed:
        print(f"error: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
