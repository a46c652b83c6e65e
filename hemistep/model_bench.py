"""The model bench, which fits the model to block runs and holds it against the channel."""

import argparse
import dataclasses
import csv
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import channel, logic_power, model, sweep
from .cycle import PERIOD, code_of
from .doubler_fit import read_record
from .fine_code import FULL, errors, ideal_code, wrap

ROOT = Path(__file__).resolve().parent.parent
NOISE_DECK = ROOT / "benches" / "delay_cell_noise.sp"
DOUBLER_DECK = ROOT / "benches" / "doubler.sp"
LOOP_DECK = ROOT / "benches" / "loop_delays.sp"
NOISE_FIGURES = ("vm_v", "noise_mv", "slope_rise_v_per_ns", "slope_fall_v_per_ns", "tau_s")
LOOP_FIGURES = tuple(f"{name}_s" for name in model.Delays.__dataclass_fields__ if name != "doubler")
LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", re.M)
DELAY = re.compile(r"^\s*delay(\d+)\s*=\s*(\S+)", re.M)
TRIALS = 4000
# The last RAW_VALID pulse rises with DONE and is read half a period later.
TAIL = 2


def read_figures(text, names, source):
    """The named figures of a log, each printed exactly once as a finite number."""
    found = {}
    for name, value in LINE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise model.ModelError(f"{source}: {name} is printed more than once")
        try:
            found[name] = float(value)
        except ValueError:
            raise model.ModelError(f"{source}: {name} is not a number: {value}") from None
        if not math.isfinite(found[name]):
            raise model.ModelError(f"{source}: {name} is not finite: {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise model.ModelError(f"{source}: {', '.join(missing)} missing")
    return found


def write_deck(template, place, header, netlist):
    """A run deck from a bench deck: the corner's models and cells first, its own includes resolved."""
    body = template.read_text()
    body = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {(template.parent / match[1]).resolve()}", body)
    title, rest = body.split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}", f".include {logic_power.kit_cells()}"]
    (place / "run.sp").write_text("\n".join(lines) + "\n" + rest + "\n.end\n")


def simulate(place, log_name="run.log"):
    """Run place/run.sp in ngspice and return its log. A failed run raises."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(place / log_name, "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    problem = channel.outcome(place, log_name, code)
    if problem:
        raise RuntimeError(f"ngspice failed: {problem}")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return (place / log_name).read_text(errors="replace"), seconds


def block_runs(folder, header, netlist):
    """Noise run, loop delays and doubler sweep: the figures of one cell, the gates' delays and the doubler's record."""
    places = {name: folder / name for name in ("noise", "loop", "doubler")}
    for name, deck in (("noise", NOISE_DECK), ("loop", LOOP_DECK), ("doubler", DOUBLER_DECK)):
        places[name].mkdir(parents=True, exist_ok=True)
        write_deck(deck, places[name], header, netlist)

    seconds = {}
    text, seconds["noise"] = simulate(places["noise"])
    cell = read_figures(text, NOISE_FIGURES, places["noise"] / "run.log")
    text, seconds["loop"] = simulate(places["loop"])
    loop = read_figures(text, LOOP_FIGURES, places["loop"] / "run.log")
    text, seconds["doubler"] = simulate(places["doubler"])
    record = read_record(places["doubler"] / "run.log")
    loop["doubler_s"] = doubler_delay(text, places["doubler"] / "run.log")
    return cell, loop, record, seconds


def doubler_delay(text, source):
    """Mean delay from IN rising to OUT rising over the doubler sweep's pulses."""
    found = {}
    for index, value in DELAY.findall(text):
        try:
            found[int(index)] = float(value)
        except ValueError:
            raise model.ModelError(f"{source}: delay{index} is not a number: {value}") from None
    if sorted(found) != list(range(1, len(found) + 1)) or len(found) < 3:
        raise model.ModelError(f"{source}: the doubler's delays are missing or out of order")
    values = np.array(list(found.values()))
    if not np.all((values > 0) & np.isfinite(values)):
        raise model.ModelError(f"{source}: a doubler delay is not a positive number")
    return float(values.mean())


def parameters(cell, record, loop=None):
    """The model's channel from the cell's noise and edges, the loop's delays and the doubler's record."""
    doubler, left = model.fit_doubler(record["win"], record["wout"], 2 * cell["tau_s"])
    problems = model.check_doubler(doubler)
    if problems:
        raise model.ModelError("doubler record fails: " + "; ".join(problems))
    jitter = model.stage_jitter(cell["noise_mv"] * 1e-3, cell["slope_rise_v_per_ns"] * 1e9,
                                cell["slope_fall_v_per_ns"] * 1e9)
    delays = model.Delays(**{name[:-2]: value for name, value in (loop or {}).items()})
    # A and B are the same drawn line, so on nominal devices they share one fit.
    return model.Channel(first=doubler, second=doubler, cell_delay=doubler.period / 2, jitter=jitter,
                         delays=delays), left


def channel_runs(folder, header, netlist, vdd):
    """The channel bench's four stops, one plain conversion each, with the logic in d_cosim.

    Only the code and the counts are read, so a run ends TAIL periods after DONE.
    """
    if not channel.LIBRARY.is_file():
        raise ValueError(f"{channel.LIBRARY} is missing: make logic builds it")
    logic_power.netlist_ready()

    found, seconds = [], 0.0
    for index, phase in enumerate(channel.phases(0)):
        stop = channel.stop_after(channel.ENABLE, phase)
        run = channel.Plan(index, stop, [(channel.ENABLE, 1)], [(stop, 1e-9)],
                           stop + (channel.LONGEST + TAIL + 1) * PERIOD)
        place = folder / f"stop{index}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(channel.deck(run, place, header, netlist, tail=TAIL))
        _, spent = simulate(place)
        seconds += spent
        found.append(conversion(channel.read_table(place / "channel.txt"), run, vdd))
    return found, seconds


def conversion(table, run, vdd):
    """Phase, code and counts of a plain run's one conversion, which must agree with each other."""
    stop, phase = channel.planned_stop(table, run, vdd)
    mine = [item for item in channel.conversions(table, vdd / 2) if item[0] > stop]
    if len(mine) != 1:
        raise RuntimeError(f"stop {run.index}: {len(mine)} conversions after the stop, not one")
    _, code, counts = mine[0]
    if code != code_of(counts):
        raise RuntimeError(f"stop {run.index}: code {code} disagrees with its raw counts {counts}")
    return {"phase": phase, "code": code, "counts": counts}


def loop_delay(delays):
    """Time from an edge of Y to the toggle of X that ends B's pulse, less B's output width."""
    return delays.y_to_r + delays.bin_rise + delays.doubler + delays.tb_to_x


def block_lines(chosen, cell, left):
    doubler = chosen.first
    return [
        f"tau_ps = {cell['tau_s'] * 1e12:.2f}",
        f"noise_mv = {cell['noise_mv']:.3f}",
        f"jitter_stage_ps = {chosen.jitter * 1e12:.3f}",
        f"doubler_gain = {doubler.gain:.5f}",
        f"doubler_offset_ns = {doubler.offset * 1e9:.4f}",
        f"periodic_period_ps = {doubler.period * 1e12:.1f}",
        f"periodic_rms_ps = {doubler.periodic_rms() * 1e12:.2f}",
        f"fit_residual_ps = {left * 1e12:.2f}",
        f"doubler_delay_ps = {chosen.delays.doubler * 1e12:.1f}",
        f"loop_delay_ps = {loop_delay(chosen.delays) * 1e12:.1f}",
        "jitter_stage_ps is an estimate, the output noise of a stage held at its switching point over the "
        "slope of its edge, because ngspice has no periodic noise analysis and its devices are silent in transient",
    ]


def model_lines(chosen, folder):
    """Precision, linearity and the correlation of A's and B's errors, with the 256-phase transfer."""
    pair, single = model.precision(chosen, TRIALS)
    quiet = dataclasses.replace(chosen, jitter=0.0)
    pair_quiet, _ = model.precision(quiet, TRIALS)
    _, _, dnl, inl = model.transfer(chosen)
    centres = (np.arange(FULL) + 0.5) / FULL
    with open(folder / "model_transfer.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["phase", "ideal_code", "model_code", "model_error_lsb"])
        found = model.codes(chosen, centres)
        for phase, code, error in zip(centres, found, errors(found, list(centres))):
            writer.writerow([f"{phase:.6f}", f"{ideal_code(phase):.3f}", code, f"{error:.4f}"])
    return [
        f"precision_ps = {pair * 1e12:.2f}",
        f"precision_channel_ps = {single * 1e12:.2f}",
        f"precision_without_jitter_ps = {pair_quiet * 1e12:.2f}",
        f"dnl_lsb = {np.abs(dnl).max():.3f}",
        f"inl_lsb = {max(abs(value) for value in inl.values()):.3f}",
        f"missing_codes = {int(np.count_nonzero(dnl <= -1))}",
        f"periodic_correlation = {model.correlation(chosen, centres):.3f}",
    ]


def agreement_lines(chosen, stops, folder):
    """Each stop's code from the transistors and from the model, and the agreement of their rms errors.

    Returns the lines and the mean difference of the transistors' codes from the model's.
    """
    phases = [stop["phase"] for stop in stops]
    measured = [stop["code"] for stop in stops]
    predicted = [model.convert(chosen, phase) for phase in phases]
    codes = [item.code for item in predicted]
    measured_errors, model_errors = errors(measured, phases), errors(codes, phases)

    lines = []
    with open(folder / "model_stops.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["stop", "phase", "transistor_code", "model_code", "transistor_error_lsb", "model_error_lsb"])
        for index, stop in enumerate(stops):
            writer.writerow([index, f"{stop['phase']:.5f}", measured[index], codes[index],
                             f"{measured_errors[index]:.4f}", f"{model_errors[index]:.4f}"])
            lines += [f"stop{index}_phase = {stop['phase']:.5f}",
                      f"stop{index}_code = {measured[index]}",
                      f"stop{index}_code_model = {codes[index]}",
                      f"stop{index}_error_lsb = {measured_errors[index]:.3f}",
                      f"stop{index}_error_model_lsb = {model_errors[index]:.3f}",
                      f"stop{index} counts {' '.join(map(str, stop['counts']))}, "
                      f"model {' '.join(map(str, predicted[index].counts))}"]

    offset = model.code_offset(codes, measured)
    measured_rms, model_rms = model.rms(measured_errors), model.rms(model_errors)
    lines += [f"code_offset_lsb = {offset:.2f}",
              f"rms_error_lsb = {measured_rms:.3f}",
              f"rms_error_model_lsb = {model_rms:.3f}",
              f"agreement = {model.agreement(model_rms, measured_rms):.3f}"]
    return lines, offset


def save_parameters(chosen, cell, folder, code_offset=None):
    doubler = chosen.first
    data = {"gain": doubler.gain, "offset_s": doubler.offset, "period_s": doubler.period,
            "cosines_s": list(doubler.cosines), "sines_s": list(doubler.sines),
            "cell_delay_s": chosen.cell_delay, "jitter_s": chosen.jitter,
            "delays_s": dataclasses.asdict(chosen.delays), "noise_cell": cell, "code_offset_lsb": code_offset}
    (folder / "model_parameters.json").write_text(json.dumps(data, indent=1) + "\n")


def load_parameters(path):
    """The model's channel and code offset from a model_parameters.json that the bench wrote."""
    try:
        data = json.loads(Path(path).read_text())
        doubler = model.Doubler(data["gain"], data["offset_s"], data["period_s"], tuple(data["cosines_s"]),
                                tuple(data["sines_s"]))
        delays = model.Delays(**data["delays_s"])
        return (model.Channel(doubler, doubler, data["cell_delay_s"], data["jitter_s"], delays),
                data["code_offset_lsb"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise model.ModelError(f"{path}: {error}") from None


def compare_sweep(parameters_path, out):
    """The model's code at each stop of a make sweep record beside the recorded one.

    Each side's errors take one offset over the 32 stops, as make sweep's figure does.
    """
    chosen, _ = load_parameters(parameters_path)
    stops, good, problems = sweep.read_sweep(out)
    if problems or len(stops) != len(sweep.GROUPS) * channel.STOPS:
        raise model.ModelError("the sweep record is incomplete: " + "; ".join(text for _, text in problems))

    phases = [stop.phase for stop in stops]
    recorded = [stop.code for stop in stops]
    predicted = model.codes(chosen, phases)
    recorded_errors, model_errors = errors(recorded, phases), errors(predicted, phases)
    lines = []
    for stop, code, recorded_error, model_error in zip(stops, predicted, recorded_errors, model_errors):
        lines.append(f"{stop.name}: phase {stop.phase:.5f}, code {stop.code}, model {code}, "
                     f"difference {int(wrap(code - stop.code)):+d}, error {recorded_error:+.3f} LSB, "
                     f"model {model_error:+.3f} LSB")
    differences = [wrap(code - stop.code) for code, stop in zip(predicted, stops)]
    apart = [wrap(m - r) for m, r in zip(model_errors, recorded_errors)]
    lines += [f"good_conversions = {good}",
              f"largest_difference_lsb = {max(abs(value) for value in differences):.0f}",
              f"mean_difference_lsb = {np.mean(differences):.3f}",
              f"largest_error_difference_lsb = {max(abs(value) for value in apart):.3f}",
              f"fine_code_error_lsb = {max(abs(value) for value in recorded_errors):.3f}",
              f"fine_code_error_model_lsb = {max(abs(value) for value in model_errors):.3f}",
              f"rms_error_lsb = {model.rms(recorded_errors):.3f}",
              f"rms_error_model_lsb = {model.rms(model_errors):.3f}",
              f"agreement = {model.agreement(model.rms(model_errors), model.rms(recorded_errors)):.3f}"]
    return lines


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--blocks", action="store_true", help="the noise run and the doubler sweep alone")
    options.add_argument("--sweep", nargs=2, metavar=("PARAMETERS", "OUT"),
                         help="compare a make sweep record (its --out folder) with the model of a model bench run")
    arguments = options.parse_args(argv)
    if arguments.sweep:
        print("\n".join(compare_sweep(*arguments.sweep)))
        return 0

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    cell, loop, record, seconds = block_runs(folder, header, netlist)
    chosen, left = parameters(cell, record, loop)
    lines = block_lines(chosen, cell, left) + model_lines(chosen, folder)
    offset = None
    if not arguments.blocks:
        stops, seconds["channel"] = channel_runs(folder, header, netlist, vdd)
        more, offset = agreement_lines(chosen, stops, folder)
        lines += more
    save_parameters(chosen, cell, folder, offset)
    lines += [f"{name}_cpu_s = {value:.1f}" for name, value in seconds.items()]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
