"""Datasheet plots from the benches' own output in a sign-off build folder."""

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from . import doubler_fit, edges
from .fine_code import FULL

PLOTS = ("doubler", "clock_gate", "code_error")
SIZE = (6.4, 4.0)
DPI = 100
ROOT = Path(__file__).resolve().parent.parent
PICTURE = ROOT / "layout" / "picture.py"
LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# one 200 MHz clock period either side of the enable window
MARGIN = 5e-9
TRANSFER = ("phase", "ideal_code", "model_code", "model_error_lsb")
STOPS = ("stop", "phase", "transistor_code", "model_code", "transistor_error_lsb", "model_error_lsb")
EXTRACTED = ", extracted by Magic"


class PlotError(Exception):
    pass


def read(reader, path, *args):
    """reader(path, *args), with a missing or unreadable file raised as a PlotError that names it."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        return reader(path, *args)
    except (OSError, ValueError) as error:
        text = str(error)
        raise PlotError(text if str(path) in text else f"{path}: {text}") from None


def view(folder, cell):
    """'extracted' or 'schematic', as the bench's cells.spice says the cell entered the bench."""
    path = Path(folder) / "cells.spice"
    lines = read(lambda name: name.read_text().splitlines(), path)
    if f"* {cell}{EXTRACTED}" in lines:
        return "extracted"
    if f"* {cell}" in lines:
        return "schematic"
    raise PlotError(f"{path} does not hold {cell}")


def read_csv(path, names):
    """Named columns of a CSV file with a header row, as float arrays."""
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        header = reader.fieldnames or []
        missing = [name for name in names if name not in header]
        if missing:
            raise ValueError(f"{path} lacks {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path} has no rows")

    columns = {name: [] for name in names}
    for line, row in enumerate(rows, start=2):
        for name in names:
            word = row[name]
            try:
                value = float(word)
            except (TypeError, ValueError):
                raise ValueError(f"{path} line {line}: {name} is not a number: {word!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path} line {line}: {name} is {word}")
            columns[name].append(value)
    return {name: np.array(values) for name, values in columns.items()}


def footnote(figure, label, source):
    figure.text(0.01, 0.015, f"{label}. From {source}.", fontsize=7, color="0.35")


def new_figure(rows=1, ratios=None):
    figure = Figure(figsize=SIZE, dpi=DPI)
    axes = figure.subplots(rows, 1, sharex=True, height_ratios=ratios)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.2, hspace=0.12)
    return figure, axes


def save(figure, path):
    figure.savefig(path)
    return path


# Doubler

def doubler_record(path):
    record = doubler_fit.read_record(path)
    gain, offset, rms = doubler_fit.fit(record["win"], record["wout"])
    return {"win": record["win"], "wout": record["wout"], "gain": gain, "offset": offset, "rms": rms}


def doubler_data(run):
    folder = Path(run) / "spec" / "doubler" / "tt"
    data = read(doubler_record, folder / "run.log")
    data["view"] = view(folder, "hs_delay_line")
    return data


def doubler_plot(data, label, path):
    figure, (transfer, residual) = new_figure(2, [2, 1])
    order = np.argsort(data["win"])
    width_in, width_out = data["win"][order], data["wout"][order]
    line = data["gain"] * width_in + data["offset"]

    transfer.plot(width_in * 1e9, width_out * 1e9, "o", markersize=4, label=f"bench, {len(order)} widths")
    transfer.plot(width_in * 1e9, line * 1e9, "-", linewidth=1,
                  label=f"fit, gain {data['gain']:.4f}, offset {data['offset'] * 1e9:.3f} ns")
    transfer.set_ylabel("output width (ns)")
    transfer.legend(loc="upper left", fontsize=8, frameon=False)
    transfer.grid(alpha=0.3)
    transfer.set_title(f"Doubler at tt, {data['view']} delay line", fontsize=10)

    residual.axhline(0, color="0.5", linewidth=0.8)
    residual.plot(width_in * 1e9, (width_out - line) * 1e12, "o", markersize=4)
    residual.set_xlabel("input width (ns)")
    residual.set_ylabel("residual (ps)")
    residual.text(0.99, 0.92, f"rms {data['rms'] * 1e12:.1f} ps", transform=residual.transAxes,
                  ha="right", va="top", fontsize=8)
    residual.grid(alpha=0.3)

    footnote(figure, label, "spec/doubler/tt/run.log")
    return save(figure, path)


# Clock gate

def narrowest_window(time, clock, enable, supply):
    """The narrowest CKG pulse or gap as edges.narrowest finds it, and the enable span that holds it."""
    width, _ = edges.narrowest(time, clock, enable, supply)
    pulses, gaps = edges.excursions(time, clock, supply)
    spans = edges.enabled_spans(time, enable, supply)
    if not spans:
        raise ValueError("EN never rose")

    found = [(start, end, "pulse") for start, end, size in pulses if size == width]
    found += [(start, end, "gap") for start, end, size in gaps if size == width]
    start, end, kind = min(found)
    middle = 0.5 * (start + end)
    span = min(spans, key=lambda span: max(span[0] - middle, middle - span[1], 0.0))
    return {"start": start, "end": end, "width": width, "kind": kind, "span": span}


def clock_gate_record(path):
    columns = edges.read_table(path, ("time", "v(vdd)", "v(en)", "v(ckg)"))
    supply, columns = edges.settle(columns, path)
    window = narrowest_window(columns["time"], columns["v(ckg)"], columns["v(en)"], supply)
    return {"columns": columns, "supply": supply, "window": window}


def clock_gate_data(run, corner):
    folder = Path(run) / "spec" / "clock_gate" / corner
    data = read(clock_gate_record, folder / edges.FILE)
    data.update(corner=corner, view=view(folder, "hs_clock_rx"))
    return data


def clock_gate_plot(data, label, path):
    figure, (enable, clock) = new_figure(2, [1, 2])
    window, columns = data["window"], data["columns"]
    first, last = window["span"][0] - MARGIN, window["span"][1] + MARGIN
    shown = (columns["time"] >= first) & (columns["time"] <= last)
    time = columns["time"][shown] * 1e9

    enable.plot(time, columns["v(en)"][shown], linewidth=1)
    enable.set_ylabel("EN (V)")
    enable.grid(alpha=0.3)
    enable.set_title(f"Clock gate at {data['corner']}, {data['view']} clock receiver", fontsize=10)

    clock.plot(time, columns["v(ckg)"][shown], linewidth=1)
    clock.axhline(0.5 * data["supply"], color="0.5", linewidth=0.8, linestyle=":")
    clock.axvspan(window["start"] * 1e9, window["end"] * 1e9, color="tab:orange", alpha=0.25)
    clock.text(0.5 * (window["start"] + window["end"]) * 1e9, 0.5 * data["supply"],
               f"narrowest {window['kind']}\n{window['width'] * 1e9:.3f} ns",
               ha="center", va="center", fontsize=8,
               bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1})
    clock.set_xlabel("time (ns)")
    clock.set_ylabel("CKG (V)")
    clock.grid(alpha=0.3)
    for axes in (enable, clock):
        axes.set_ylim(-0.1 * data["supply"], 1.15 * data["supply"])

    footnote(figure, label, f"spec/clock_gate/{data['corner']}/{edges.FILE}")
    return save(figure, path)


# Code error

def code_error_data(run):
    folder = Path(run) / "spec" / "model" / "tt"
    transfer = read(read_csv, folder / "model_transfer.csv", TRANSFER)
    stops = read(read_csv, folder / "model_stops.csv", STOPS)
    if len(transfer["phase"]) != FULL:
        raise PlotError(f"{folder / 'model_transfer.csv'} has {len(transfer['phase'])} rows, not {FULL}")
    for name, table in (("model_transfer.csv", transfer), ("model_stops.csv", stops)):
        if np.any(table["phase"] < 0) or np.any(table["phase"] >= 1):
            raise PlotError(f"{folder / name}: a phase lies outside 0 to 1")
    return {"transfer": transfer, "stops": stops}


def code_error_plot(data, label, path):
    figure, axes = new_figure()
    transfer, stops = data["transfer"], data["stops"]
    order = np.argsort(transfer["phase"])

    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.plot(transfer["phase"][order], transfer["model_error_lsb"][order], linewidth=1,
              label=f"model, {len(order)} phases")
    axes.plot(stops["phase"], stops["transistor_error_lsb"], "o", markersize=5,
              label=f"transistors, {len(stops['phase'])} stops")
    axes.set_xlim(0, 1)
    axes.set_xlabel("stop phase (reference periods)")
    axes.set_ylabel("code error (LSB)")
    axes.legend(fontsize=8, frameon=False)
    axes.grid(alpha=0.3)
    axes.set_title("Fine-code error at tt, model and transistors", fontsize=10)

    footnote(figure, label, "spec/model/tt/model_transfer.csv and model_stops.csv")
    return save(figure, path)


# Layout picture

def layout_command(gds, layers, out):
    python = os.environ.get("PYTHON_EXE", "")
    if not python:
        raise PlotError("set PYTHON_EXE to a Python with the klayout module for --layout")
    if layers is None:
        if not os.environ.get("PDK_ROOT"):
            raise PlotError("set PDK_ROOT, or give --layers, for the layout picture")
        layers = Path(os.environ["PDK_ROOT"]) / LAYERS
    for path in (gds, layers):
        if not Path(path).is_file():
            raise PlotError(f"{path} is missing")
    return [python, str(PICTURE), str(gds), str(layers), str(Path(out) / "hs_delay_line.png")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hemistep.plots", description=__doc__)
    parser.add_argument("run_dir", help="sign-off build folder, such as build/signoff/hemistep")
    parser.add_argument("out_dir", help="folder for the PNG files")
    parser.add_argument("--run", required=True, help='run named on every plot, such as "CI run of commit 9318ca1, tt"')
    parser.add_argument("--corner", default="tt", help="corner of the clock gate plot")
    parser.add_argument("--plot", action="append", choices=PLOTS, help="make only this plot, can be repeated")
    parser.add_argument("--layout", metavar="GDS", help="also draw hs_delay_line.png from this GDS")
    parser.add_argument("--layers", help="KLayout layer properties, the kit's by default")
    args = parser.parse_args(argv)

    try:
        if not args.run.strip():
            raise PlotError("--run must name the run")
        if not Path(args.run_dir).is_dir():
            raise PlotError(f"{args.run_dir} is not a folder")
        picture = layout_command(args.layout, args.layers, args.out_dir) if args.layout else None

        # read every input before the first PNG is written, so a bad one leaves no plot behind
        chosen = args.plot or PLOTS
        data = {}
        if "doubler" in chosen:
            data["doubler"] = doubler_data(args.run_dir)
        if "clock_gate" in chosen:
            data["clock_gate"] = clock_gate_data(args.run_dir, args.corner)
        if "code_error" in chosen:
            data["code_error"] = code_error_data(args.run_dir)

        out = Path(args.out_dir)
        out.mkdir(parents=True, exist_ok=True)
        drawers = {"doubler": doubler_plot, "clock_gate": clock_gate_plot, "code_error": code_error_plot}
        for name, values in data.items():
            print(drawers[name](values, args.run.strip(), out / f"{name}.png"))

        if picture:
            if subprocess.run(picture).returncode != 0:
                raise PlotError(f"{PICTURE.name} drew no layout picture")
            print(picture[-1])
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
