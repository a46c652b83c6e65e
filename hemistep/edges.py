"""Narrowest CKG pulse and gap from the clock_gate bench's waveform file."""

import os
import sys
from pathlib import Path

import numpy as np

FILE = "clock_gate.txt"
COLUMNS = ("time", "v(vdd)", "v(en)", "v(ckg)")


def read_columns(path, names=COLUMNS):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as data:
        header = data.readline().split()
        rows = np.loadtxt(data, ndmin=2)
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    if rows.shape[0] < 3 or rows.shape[1] != len(header):
        raise ValueError(f"{path} has no usable rows")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} holds a value that is not a number")
    return {name: rows[:, header.index(name)] for name in names}


def read_table(path, names):
    """Named columns of a wrdata file. A missing file, a missing column or a non-number fails."""
    if not Path(path).is_file():
        raise ValueError(f"{path} is missing")
    return read_columns(path, names)


def crossings(time, value, level):
    """Times where value crosses level, interpolated, with +1 for rising and -1 for falling."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    when = time[index] + fraction * (time[index + 1] - time[index])
    return when, np.where(above[index + 1], 1, -1)


def excursions(time, value, supply):
    """High pulses and low gaps of a logic waveform as (start, end, width) lists.

    Widths are taken at half the supply. A pulse whose top stays below 90 % of the supply,
    or a gap whose bottom stays above 10 %, is a runt and gets width 0. So does a bump
    through 10 % (or a dip through 90 %) that turns back before half the supply.
    """
    half, low, high = 0.5 * supply, 0.1 * supply, 0.9 * supply
    edges, sense = crossings(time, value, half)
    bounds = np.concatenate(([time[0]], edges, [time[-1]]))
    starts_high = value[0] > half
    pulses, gaps = [], []

    for k in range(len(bounds) - 1):
        start, end = bounds[k], bounds[k + 1]
        inside = (time > start) & (time < end)
        is_high = starts_high if k == 0 else sense[k - 1] > 0
        whole = 0 < k < len(bounds) - 2

        # full-swing check and turn-backs inside the segment
        if is_high:
            reached = np.any(value[inside] >= high)
            turns, turn_sense = crossings(time, value, high)
            back = -1
        else:
            reached = np.any(value[inside] <= low)
            turns, turn_sense = crossings(time, value, low)
            back = 1
        chosen = (turns > start) & (turns < end)
        pattern = turn_sense[chosen]
        turned = np.any((pattern[:-1] == back) & (pattern[1:] == -back))

        if turned:
            (gaps if is_high else pulses).append((start, end, 0.0))
        if whole:
            width = end - start if reached else 0.0
            (pulses if is_high else gaps).append((start, end, width))
    return pulses, gaps


def enabled_spans(time, enable, supply):
    """Intervals during which the enable input is above half the supply."""
    edges, sense = crossings(time, enable, 0.5 * supply)
    spans, start = [], time[0] if enable[0] > 0.5 * supply else None
    for when, direction in zip(edges, sense):
        if direction > 0:
            start = when
        elif start is not None:
            spans.append((start, when))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    return spans


def narrowest(time, clock, enable, supply):
    """Narrowest CKG high pulse, and low gap lying wholly inside an enabled span, in seconds."""
    pulses, gaps = excursions(time, clock, supply)
    spans = enabled_spans(time, enable, supply)
    widths = [width for start, end, width in pulses]
    widths += [width for start, end, width in gaps
               if width == 0.0 or any(first <= start and end <= last for first, last in spans)]
    if not pulses:
        raise ValueError("CKG never pulsed")
    return min(widths), len(pulses)


def settle(columns, where):
    """Supply as settled at the end of the run, and the columns from the end of its ramp."""
    supply = float(columns["v(vdd)"][-1])
    if not 0.9 < supply < 1.5:
        raise ValueError(f"supply of {supply} V at the end of {where}")

    # skip the supply ramp, during which every node rises with VDD
    start = np.argmax(columns["v(vdd)"] > 0.99 * supply)
    return supply, {name: values[start:] for name, values in columns.items()}


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, FILE)
    supply, columns = settle(read_columns(path), path)
    time, clock, enable = (columns[name] for name in ("time", "v(ckg)", "v(en)"))

    width, count = narrowest(time, clock, enable, supply)
    print(f"ckg_pulses = {count}")
    print(f"min_pulse_ns = {width * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
