"""Measurements of the GODA converter from ngspice waveforms and code records."""

import argparse
import csv
import math
from pathlib import Path

import numpy as np

BITS = 4
CODES = 2 ** BITS
VREFN = 0.1
VREFP = 1.0


class MeasurementError(Exception):
    pass


def print_figures(description, measure, argv=None):
    """Command line of a script that measures one run folder: measure(folder) gives the figures, which are
    printed as name = number. Returns the exit status, 1 on a MeasurementError."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        found = measure(args.folder)
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def lsb(vrefn=VREFN, vrefp=VREFP):
    if not vrefp > vrefn:
        raise MeasurementError(f"VREFP ({vrefp:g} V) must lie above VREFN ({vrefn:g} V); the references look swapped")
    return (vrefp - vrefn) / CODES


# waveform files

def read_waves(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: holds no waveform")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names) or names[0] != scale:
        raise MeasurementError(f"{path}: the first line must name the columns, {scale} first, each once")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: a row is not numeric ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows have other lengths than the {len(names)} named columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: holds a value that is not finite, or its {scale} runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasurementError(f"the waveform has no column {name}; it has {', '.join(sorted(waves))}") from None


def crossings(time, signal, level, edge):
    """Times at which the signal crosses level, rising ("rise") or falling ("fall"), interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    over = (signal - level) * (1 if edge == "rise" else -1)
    index = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    share = over[index] / (over[index] - over[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def midpoint(signal):
    return 0.5 * (float(np.min(signal)) + float(np.max(signal)))


# codes

def ideal_code(volts, vrefn=VREFN, vrefp=VREFP):
    step = lsb(vrefn, vrefp)
    return int(min(CODES - 1, max(0, math.floor((volts - vrefn) / step))))


def edge_distance(volts, vrefn=VREFN, vrefp=VREFP):
    """Distance in LSB from the nearest of the transitions VREFN + k LSB, k = 1 .. 15."""
    step = lsb(vrefn, vrefp)
    return min(abs((volts - vrefn) / step - k) for k in range(1, CODES))


def bits_to_code(levels, threshold):
    return sum(1 << bit for bit, volts in enumerate(levels) if volts > threshold)


def sample_codes(waves, vdd, vrefn=VREFN, vrefp=VREFP, latency=1, strobe=1e-9, first=1):
    """One record for each hold instant whose code reached D: the source level held, the code read and the ideal one.

    The hold instant is TRKH falling. RCLK rises just after it and registers the code of the sample before,
    so the code of hold instant j is read from D at the RCLK rise j + latency, plus strobe. Only codes read
    at RCLK rise first or later are kept. The testbenches start from an operating point with VB settled, so
    D is judged from the second capture after reset, long before the start-up count lets VALID rise.
    """
    time = column(waves, "time")
    holds = crossings(time, column(waves, "trkh"), midpoint(column(waves, "trkh")), "fall")
    clocks = crossings(time, column(waves, "rclk"), vdd / 2, "rise")
    if not len(holds) or not len(clocks):
        raise MeasurementError("TRKH never fell or RCLK never rose, so no conversion happened")
    if len(clocks) <= first:
        raise MeasurementError(f"RCLK rose {len(clocks)} times, so no code was read from capture {first} on")
    records = []
    for number, hold in enumerate(holds):
        after = clocks[clocks > hold]
        if len(after) <= latency:
            break
        strobe_at = after[latency] + strobe
        if strobe_at > time[-1] or strobe_at < clocks[first]:
            continue
        volts = float(np.interp(hold, time, column(waves, "vsrc")))
        code = bits_to_code([np.interp(strobe_at, time, column(waves, f"d{bit}")) for bit in range(BITS)], vdd / 2)
        records.append({"sample": number, "hold_ns": hold * 1e9, "vin_v": volts, "code": code,
                        "expected": ideal_code(volts, vrefn, vrefp), "edge_lsb": edge_distance(volts, vrefn, vrefp)})
    return records


def write_codes(records, path):
    fields = ["sample", "hold_ns", "vin_v", "code", "expected", "edge_lsb"]
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=fields)
        table.writeheader()
        for record in records:
            table.writerow({key: round(value, 6) if isinstance(value, float) else value for key, value in record.items()})


def read_codes(path):
    """Records of a codes CSV, as write_codes writes it."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such codes file")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"vin_v", "code"} <= set(rows[0]):
        raise MeasurementError(f"{path}: needs a header with vin_v and code, and at least one row")
    try:
        return [{"vin_v": float(row["vin_v"]), "code": int(row["code"])} for row in rows]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: a row is garbled ({error})") from None


def wrong_codes(records, nearest=0.0, farthest=math.inf):
    """Wrong codes among records whose level lies more than nearest and at most farthest LSB from every transition."""
    chosen = [record for record in records if nearest < record["edge_lsb"] <= farthest]
    return sum(record["code"] != record["expected"] for record in chosen), len(chosen)


# register timing

def b_margins(waves, vdd):
    """(hold, setup) in s: the shortest time from an RCLK rise to the next move of any B bit, and from a move to the next rise."""
    time = column(waves, "time")
    clocks = crossings(time, column(waves, "rclk"), vdd / 2, "rise")
    moves = np.sort(np.concatenate([crossings(time, column(waves, f"b{bit}"), vdd / 2, edge)
                                    for bit in range(BITS) for edge in ("rise", "fall")]))
    if not len(clocks) or not len(moves):
        raise MeasurementError("RCLK never rose or B never moved")
    hold = [moves[moves > clock][0] - clock for clock in clocks if np.any(moves > clock)]
    setup = [clock - moves[moves < clock][-1] for clock in clocks if np.any(moves < clock)]
    if not hold or not setup:
        raise MeasurementError("no B move lies on both sides of an RCLK rise")
    return min(hold), min(setup)


def output_delays(waves, vdd, clock, output):
    """Delays in s from each rise of clock to the moves of output that follow it, each move taken against the
    nearest clock rise, so an output that moves just before its clock gives a negative delay."""
    time = column(waves, "time")
    clocks = crossings(time, column(waves, clock), vdd / 2, "rise")
    moves = np.sort(np.concatenate([crossings(time, column(waves, output), vdd / 2, edge) for edge in ("rise", "fall")]))
    if len(clocks) < 2:
        raise MeasurementError(f"{clock} rose fewer than twice")
    if not len(moves):
        raise MeasurementError(f"{output} never moved")
    nearest = clocks[np.argmin(np.abs(moves[:, None] - clocks[None, :]), axis=1)]
    return moves - nearest


def pin_timing(waves, vdd):
    """(latest, earliest) move of D0 .. D3 after DCLK rises, in s."""
    delays = np.concatenate([output_delays(waves, vdd, "dclk", f"d{bit}") for bit in range(BITS)])
    return float(np.max(delays)), float(np.min(delays))


def code_latency(waves, vdd, records, latency=1):
    """Longest time in s from a hold instant to the DCLK rise after which its code stands on D."""
    time = column(waves, "time")
    clocks = crossings(time, column(waves, "rclk"), vdd / 2, "rise")
    data_clocks = crossings(time, column(waves, "dclk"), vdd / 2, "rise")
    if not len(records) or not len(data_clocks):
        raise MeasurementError("no conversion reached D, or DCLK never rose")
    delays = []
    for record in records:
        hold = record["hold_ns"] * 1e-9
        register = clocks[clocks > hold][latency]
        delays.append(data_clocks[np.argmin(np.abs(data_clocks - register))] - hold)
    return float(np.max(delays))


# linearity

def transitions_from_codes(records):
    """Transition k (1 .. 15) of a rising ramp: halfway between the last level below code k and the first at or above it."""
    ordered = sorted(records, key=lambda record: record["vin_v"])
    levels = np.array([record["vin_v"] for record in ordered])
    codes = np.array([record["code"] for record in ordered])
    found = []
    for k in range(1, CODES):
        above = np.flatnonzero(codes >= k)
        if not len(above) or above[0] == 0:
            raise MeasurementError(f"the ramp never crosses transition {k}: it must start below code 1 and end in code 15")
        first = above[0]
        found.append(0.5 * (levels[first - 1] + levels[first]))
    return np.array(found)


def linearity(transitions, vrefn=VREFN, vrefp=VREFP):
    """(DNL, INL) in LSB from the 15 transitions, against the endpoint line through the first and last.

    A missing code (two coinciding transitions) has DNL -1, and a later transition below an earlier one gives
    DNL below -1, so both count as failures without stopping a yield count.
    """
    transitions = np.asarray(transitions, dtype=float)
    if transitions.shape != (CODES - 1,):
        raise MeasurementError(f"needs {CODES - 1} transitions, got {transitions.size}")
    if not np.all(np.isfinite(transitions)):
        raise MeasurementError("a transition is not a finite number")
    step = lsb(vrefn, vrefp)
    if transitions[-1] <= transitions[0]:
        raise MeasurementError("the transitions do not rise from the first to the last: the input or the references are swapped")
    if transitions[0] < vrefn - step or transitions[-1] > vrefp + step:
        raise MeasurementError(f"the transitions run from {transitions[0]:.4g} V to {transitions[-1]:.4g} V, outside the references")
    endpoint = (transitions[-1] - transitions[0]) / (CODES - 2)
    dnl = np.diff(transitions) / endpoint - 1
    inl = (transitions - transitions[0]) / endpoint - np.arange(CODES - 1)
    return dnl, inl


def missing_codes(transitions):
    """Codes 1 .. 14 whose two transitions coincide."""
    return [int(k) + 1 for k in np.flatnonzero(np.diff(np.asarray(transitions, dtype=float)) == 0)]


def reversed_transitions(transitions):
    """Transitions k + 1 that lie below transition k, as (k, k + 1) pairs."""
    return [(int(k) + 1, int(k) + 2) for k in np.flatnonzero(np.diff(np.asarray(transitions, dtype=float)) < 0)]


def falling_codes(records):
    """Steps of a rising ramp at which the code falls, as (level in V, code before, code after)."""
    ordered = sorted(records, key=lambda record: record["vin_v"])
    return [(after["vin_v"], before["code"], after["code"])
            for before, after in zip(ordered, ordered[1:]) if after["code"] < before["code"]]


def transfer_notes(transitions, records=()):
    """Plain sentences on the missing codes and the monotonicity of a transfer, none when it is clean."""
    notes = [f"code {code} is missing: transitions {code} and {code + 1} coincide" for code in missing_codes(transitions)]
    notes += [f"the transfer is not monotonic: transition {upper} lies below transition {lower}"
              for lower, upper in reversed_transitions(transitions)]
    notes += [f"the transfer is not monotonic: the code falls from {before} to {after} at {level:.4g} V"
              for level, before, after in falling_codes(records)]
    return notes


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


# sine records

def read_sample_codes(path):
    """(sample, code) arrays of a CSV with columns sample and code, in sample order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such codes file")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"sample", "code"} <= set(rows[0]):
        raise MeasurementError(f"{path}: needs a header with sample and code, and at least one row")
    try:
        pairs = sorted((int(row["sample"]), int(row["code"])) for row in rows)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: a row is garbled ({error})") from None
    samples = np.array([pair[0] for pair in pairs])
    codes = np.array([pair[1] for pair in pairs])
    if np.any(np.diff(samples) == 0):
        raise MeasurementError(f"{path}: sample {samples[np.flatnonzero(np.diff(samples) == 0)[0]]} appears twice")
    if np.any((codes < 0) | (codes >= CODES)):
        raise MeasurementError(f"{path}: a code lies outside 0 to {CODES - 1}")
    return samples, codes


def code_volts(codes, vrefn=VREFN, vrefp=VREFP):
    """Each code as the voltage at the middle of its step."""
    return vrefn + (np.asarray(codes, dtype=float) + 0.5) * lsb(vrefn, vrefp)


def sine_fit(samples, values, fs, fin, iterations=50):
    """Four-parameter fit of values[i] = amplitude cos(2 pi f samples[i] / fs + phase) + offset.

    A three-parameter fit at fin starts the search for the frequency. The fit fails when fin explains less
    than half of the record, or when the frequency moves by more than one bin of the record.
    """
    samples = np.asarray(samples, dtype=float)
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 16 or len(samples) != count:
        raise MeasurementError(f"a sine fit needs at least 16 samples, got {count}")
    if not 0 < fin < fs / 2:
        raise MeasurementError(f"the input frequency {fin:g} Hz must lie between 0 and fs/2 ({fs / 2:g} Hz)")
    span = samples[-1] - samples[0] + 1
    if fin * span / fs < 1:
        raise MeasurementError(f"the record of {span:g} samples holds less than one period of {fin:g} Hz")
    variance = float(np.var(values))
    if variance == 0:
        raise MeasurementError("the record holds one code only, so no sine can be fitted")

    omega = 2 * np.pi * fin / fs
    basis = np.column_stack([np.cos(omega * samples), np.sin(omega * samples), np.ones(count)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    if 0.5 * (a * a + b * b) < 0.5 * variance:
        raise MeasurementError(f"the record holds no sine at {fin:g} Hz with fs {fs:g} Hz; check the frequencies")

    for _ in range(iterations):
        phase = omega * samples
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count),
                                 samples * (b * np.cos(phase) - a * np.sin(phase))])
        (a, b, offset, change), *_ = np.linalg.lstsq(basis, values, rcond=None)
        omega += change
        if abs(change) < 1e-12:
            break
    else:
        raise MeasurementError(f"the sine fit did not converge in {iterations} iterations")

    frequency = omega * fs / (2 * np.pi)
    if abs(frequency - fin) > fs / span:
        raise MeasurementError(f"the record's sine lies at {frequency:g} Hz, not at the given {fin:g} Hz; check the frequencies")
    phase = omega * samples
    fitted = a * np.cos(phase) + b * np.sin(phase) + offset
    return {"amplitude": float(np.hypot(a, b)), "phase": float(np.arctan2(-b, a)), "offset": float(offset),
            "frequency": float(frequency), "residual": values - fitted}


def sndr(samples, codes, fs, fin, vrefn=VREFN, vrefp=VREFP):
    """(SNDR in dB, ENOB, fit) of a codes record, against a four-parameter sine fit of the mid-code voltages."""
    fit = sine_fit(samples, code_volts(codes, vrefn, vrefp), fs, fin)
    error = float(np.sqrt(np.mean(fit["residual"] ** 2)))
    if error == 0:
        raise MeasurementError("the codes fit the sine exactly, which no quantised record does")
    ratio = 20 * math.log10(fit["amplitude"] / math.sqrt(2) / error)
    return ratio, (ratio - 1.76) / 6.02, fit


# power

def power(waves, sources, start, stop):
    """Average power delivered by each named source over [start, stop], in W, from its voltage and its branch current.

    ngspice's branch current flows into the source's positive node from the circuit, so a supply that delivers
    power has a negative current, and a reference that absorbs current delivers negative power.
    """
    time = column(waves, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:g} s to {stop:g} s is not inside the run ({time[0]:g} s to {time[-1]:g} s)")
    grid = np.linspace(start, stop, 20001)
    delivered = {}
    for source, node in sources.items():
        volts = np.interp(grid, time, column(waves, f"v({node})"))
        amperes = np.interp(grid, time, column(waves, f"i({source})"))
        delivered[source] = float(np.trapezoid(-volts * amperes, grid) / (stop - start))
    return delivered
