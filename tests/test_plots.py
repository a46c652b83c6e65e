import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from hemistep import doubler_fit, plots

CASES = Path(__file__).parent / "cases"
LABEL = "synthetic run, tt"
SUPPLY = 1.2
EDGE = 50e-12
STEP = 5e-12
CLOCK_HEADER = "time v(vdd) v(en) v(ckg) v(rstb)"


def trapezoid(time, start, end):
    rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
    fall = np.clip((time - end) / EDGE + 0.5, 0, 1)
    return SUPPLY * (rise - fall)


def write_clock_gate(path, short=(22e-9, 23.2e-9), header=CLOCK_HEADER):
    """EN high from 10 to 31 ns, and four CKG pulses of 2.5 ns in it, one of them short."""
    time = np.arange(0, 40e-9, STEP)
    enable = trapezoid(time, 10e-9, 31e-9)
    spans = [(12e-9, 14.5e-9), (17e-9, 19.5e-9), short, (27e-9, 29.5e-9)]
    clock = sum(trapezoid(time, *span) for span in spans)
    rows = np.column_stack([time, np.full_like(time, SUPPLY), enable, clock, clock])
    with open(path, "w") as data:
        data.write(header + "\n")
        np.savetxt(data, rows)


def write_doubler(path):
    width_in = doubler_fit.bench_widths()
    width_out = 2.0006 * width_in - 0.46e-9 + 6e-12 * np.sin(width_in / 0.3e-9)
    lines = ["Circuit: * doubler", ""]
    for k, (value_in, value_out) in enumerate(zip(width_in, width_out), start=1):
        lines += [f"win{k} = {value_in:.9e}", f"wout{k} = {value_out:.9e}", f"energy{k} = 1.0e+00"]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "run" / "spec"
    doubler, clock_gate, model = spec / "doubler" / "tt", spec / "clock_gate" / "tt", spec / "model" / "tt"
    for folder in (doubler, clock_gate, model):
        folder.mkdir(parents=True)

    write_doubler(doubler / "run.log")
    (doubler / "cells.spice").write_text("* The cells of bench doubler\n* hs_delay_line, extracted by Magic\n")
    write_clock_gate(clock_gate / "clock_gate.txt")
    (clock_gate / "cells.spice").write_text("* The cells of bench clock_gate\n* hs_clock_rx\n")
    for name in ("model_transfer.csv", "model_stops.csv"):
        shutil.copy(CASES / name, model / name)
    return tmp_path / "run"


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def make(run, out, *extra):
    return plots.main([str(run), str(out), "--run", LABEL, *extra])


def test_good_run_writes_every_plot(run, tmp_path):
    out = tmp_path / "out"
    assert make(run, out) == 0
    assert sorted(path.name for path in out.iterdir()) == ["clock_gate.png", "code_error.png", "doubler.png"]
    for path in out.iterdir():
        assert png_size(path) == (640, 400)


def test_one_plot_alone(run, tmp_path):
    out = tmp_path / "out"
    shutil.rmtree(run / "spec" / "model")
    assert make(run, out, "--plot", "doubler") == 0
    assert [path.name for path in out.iterdir()] == ["doubler.png"]


def test_narrowest_window_holds_the_short_pulse(run):
    data = plots.clock_gate_data(run, "tt")
    window = data["window"]
    assert window["kind"] == "pulse"
    assert window["width"] == pytest.approx(1.2e-9, abs=10e-12)
    assert window["start"] == pytest.approx(22e-9, abs=10e-12)
    assert window["span"][0] == pytest.approx(10e-9, abs=10e-12)


def test_caption_follows_the_cells(run):
    assert plots.doubler_data(run)["view"] == "extracted"
    assert plots.clock_gate_data(run, "tt")["view"] == "schematic"
    (run / "spec" / "doubler" / "tt" / "cells.spice").write_text("* hs_delay_line\n")
    assert plots.doubler_data(run)["view"] == "schematic"


def replace(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))


def drop_rows(path, keep):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:keep]) + "\n")


MODEL = Path("spec/model/tt")
FAULTS = {
    "missing stops": (lambda run: (run / MODEL / "model_stops.csv").unlink(), "model_stops.csv is missing"),
    "missing log": (lambda run: (run / "spec/doubler/tt/run.log").unlink(), "run.log is missing"),
    "missing cells": (lambda run: (run / "spec/clock_gate/tt/cells.spice").unlink(), "cells.spice is missing"),
    "missing corner": (lambda run: shutil.rmtree(run / "spec/clock_gate/tt"), "clock_gate.txt is missing"),
    "empty log": (lambda run: (run / "spec/doubler/tt/run.log").write_text(""), "win missing [1, 2"),
    "word in log": (lambda run: replace(run / "spec/doubler/tt/run.log", "wout3 = ", "wout3 = x"),
                    "wout3 is not a number"),
    "word in waveform": (lambda run: replace(run / "spec/clock_gate/tt/clock_gate.txt", "e-09", "e-0x"),
                         "clock_gate.txt"),
    "no ckg column": (lambda run: write_clock_gate(run / "spec/clock_gate/tt/clock_gate.txt",
                                                   header="time v(vdd) v(en) v(out) v(rstb)"), "lacks v(ckg)"),
    "empty waveform": (lambda run: drop_rows(run / "spec/clock_gate/tt/clock_gate.txt", 1), "no usable rows"),
    "word in transfer": (lambda run: replace(run / MODEL / "model_transfer.csv", ",0.1683\n", ",n/a\n"),
                         "model_error_lsb is not a number"),
    "nan in stops": (lambda run: replace(run / MODEL / "model_stops.csv", "0.6000", "nan"),
                     "transistor_error_lsb is nan"),
    "short row": (lambda run: replace(run / MODEL / "model_stops.csv", ",0.6000,0.5074", ""),
                  "is not a number: None"),
    "no error column": (lambda run: replace(run / MODEL / "model_transfer.csv", "model_error_lsb", "error"),
                        "lacks model_error_lsb"),
    "header only": (lambda run: drop_rows(run / MODEL / "model_transfer.csv", 1), "has no rows"),
    "empty stops": (lambda run: (run / MODEL / "model_stops.csv").write_text(""), "lacks stop, phase"),
    "rows short": (lambda run: drop_rows(run / MODEL / "model_transfer.csv", 200), "not 256"),
}


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("fault", FAULTS)
def test_bad_input_fails_with_no_plot(run, tmp_path, capsys, fault):
    spoil, message = FAULTS[fault]
    spoil(run)
    out = tmp_path / "out"
    assert make(run, out) == 1
    assert message in capsys.readouterr().err
    assert not out.exists() or not list(out.iterdir())


def test_empty_label_fails(run, tmp_path, capsys):
    assert plots.main([str(run), str(tmp_path / "out"), "--run", " "]) == 1
    assert "--run" in capsys.readouterr().err


def test_layout_needs_python_exe(run, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    gds = tmp_path / "line.gds"
    gds.write_bytes(b"")
    out = tmp_path / "out"
    assert make(run, out, "--layout", str(gds), "--layers", str(gds)) == 1
    assert "PYTHON_EXE" in capsys.readouterr().err
    assert not out.exists()


def test_layout_runs_the_picture_script(run, tmp_path, monkeypatch):
    python = tmp_path / "python"
    python.write_text('#!/bin/sh\necho "$@" > "$(dirname "$0")/arguments"\n')
    python.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(python))
    gds, layers = tmp_path / "line.gds", tmp_path / "layers.lyp"
    gds.write_bytes(b"")
    layers.write_text("")
    out = tmp_path / "out"

    assert make(run, out, "--plot", "doubler", "--layout", str(gds), "--layers", str(layers)) == 0
    arguments = (tmp_path / "arguments").read_text().split()
    assert arguments == [str(plots.PICTURE), str(gds), str(layers), str(out / "hs_delay_line.png")]


def test_failed_picture_fails(run, tmp_path, monkeypatch):
    python = tmp_path / "python"
    python.write_text("#!/bin/sh\necho 'picture: no klayout' >&2\nexit 1\n")
    python.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(python))
    gds = tmp_path / "line.gds"
    gds.write_bytes(b"")
    assert make(run, tmp_path / "out", "--plot", "doubler", "--layout", str(gds), "--layers", str(gds)) == 1
