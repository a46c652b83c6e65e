"""Channel bench: four stops, one ngspice run each and at tt a logic run each, judged with one common offset."""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import logic_power
from .cycle import PERIOD, next_rising_after_fall
from .edges import crossings as edge_crossings, read_table as read_wrdata
from .fine_code import errors, fine_code_error, good_conversions, ready_error, stop_phase

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "channel.sp"
LIBRARY = ROOT / "build" / "logic" / "hs_logic.so"
STOPS = 4
GOLDEN = 0.6180339887
CLOCK_START = 1e-9
# After the supply ramp a line's power-up front can take two passes of the line, 41.5 ns at ss_hot,
# and BUSY holds SEN low until it has died out. SEN rises two periods after EN, 47.5 ns in.
ENABLE = CLOCK_START + 7.3 * PERIOD
COMPARATOR_DELAY = 0.15e-9
LONGEST = 45
TAIL = 6.5
COLUMNS = ["time", "v(clk)", "v(en)", "v(stop)", "v(ckg)", "v(rstb)", "v(y)", "v(busy)", "v(sen)", "v(done)", "v(rv)",
           "v(raw0)", "v(raw1)", "v(raw2)"] + [f"v(code{bit})" for bit in range(8)] + ["i(vdda)"]
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unable to open|cannot open|undefined parameter|could not find|failed to load", re.I | re.M)


def phases(group):
    return [(0.1 + GOLDEN * (STOPS * group + index)) % 1.0 for index in range(STOPS)]


@dataclass
class Plan:
    index: int
    stop: float
    enable: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    end: float = 0.0


def stop_after(enable_time, phase):
    """Trigger time for a stop at phase, at least three periods after EN rises."""
    earliest = enable_time + 3 * PERIOD
    start = CLOCK_START + PERIOD * math.floor((earliest - CLOCK_START) / PERIOD)
    return start + phase * PERIOD - COMPARATOR_DELAY if start + phase * PERIOD >= earliest else \
        start + (1 + phase) * PERIOD - COMPARATOR_DELAY


def plan(index, phase):
    """Stimulus of one run: EN edges, avalanche gate windows and the longest simulated time.

    Run 0 adds a second STOP inside its conversion and a STOP held high across the re-arm. Run 1 first
    has a conversion cut short by a 5 ns disable while B's front is 7.5 ns into its line, and its stop
    follows the re-enable. A conversion takes at most LONGEST periods from its stop to DONE, and the
    deck ends a run TAIL periods after DONE (run_end), so a run may last LONGEST + TAIL periods after
    its stop and one more is spare. Run 0's long STOP rises 17 periods after the stop, before the
    earliest possible DONE, and falls 50 periods after it, after the latest re-arm at LONGEST + 2, so
    the re-arm always finds STOP high.
    """
    end = (LONGEST + TAIL + 1) * PERIOD
    if index == 1:
        first = stop_after(ENABLE, 0.55)
        sync = next_rising_after_fall(first + COMPARATOR_DELAY, PERIOD, CLOCK_START)
        off = sync + 7.5e-9
        again = off + 5e-9
        stop = stop_after(again, phase)
        return Plan(index, stop, [(ENABLE, 1), (off, 0), (again, 1)], [(first, 1e-9), (stop, 1e-9)], stop + end)

    stop = stop_after(ENABLE, phase)
    run = Plan(index, stop, [(ENABLE, 1)], [(stop, 1e-9)], stop + end)
    if index == 0:
        run.gates.append((stop + 4.1 * PERIOD, 1e-9))
        run.gates.append((stop + 17 * PERIOD, 33 * PERIOD))
    return run


def run_end(run, done):
    """Moment at which the deck ends a run whose DONE rises at done: TAIL periods later, or at run.end."""
    return min(run.end, done + TAIL * PERIOD)


def pwl(points, high):
    """PWL text of a logic source with 50 ps edges through the given (time, 0 or 1) changes."""
    levels = ["0", high]
    words, value = ["0", "0"], 0
    for moment, new in points:
        if new != value:
            words += [f"{moment:.6g}", levels[value], f"{moment + 50e-12:.6g}", levels[new]]
            value = new
    return " ".join(words)


def deck(run, folder, header, netlist, tail=TAIL):
    gates = []
    for start, width in run.gates:
        gates += [(start, 1), (start + width, 0)]

    body = DECK.read_text().replace("$ROOT", str(ROOT)).replace("$RUN", str(folder)).replace("$TSTOP", f"{run.end:.6g}")
    body = body.replace("$TAIL", f"{tail * PERIOD:.6g}")
    body = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {(DECK.parent / match[1]).resolve()}", body)

    lines = [f"* hemistep channel, stop {run.index}", f".include {header}", f".include {netlist}",
             f".include {logic_power.kit_cells()}",
             f".param tstop={run.end:.6g}",
             f"Ven en_src 0 PWL({pwl(run.enable, '{vdd}')})",
             f"Vgate gate 0 PWL({pwl(sorted(gates), '1')})"]
    return "\n".join(lines) + "\n" + body.split("\n", 1)[1] + "\n.end\n"


def read_table(path):
    """Columns of a channel run's wrdata file, by name."""
    return read_wrdata(path, COLUMNS)


def crossings(times, values, level, rising=True):
    """Times at which values cross level, going up (or down), linearly interpolated."""
    moments, sense = edge_crossings(times, values, level)
    return moments[sense > 0] if rising else moments[sense < 0]


def sample(table, name, moment):
    return float(np.interp(moment, table["time"], table[name]))


def conversions(table, level):
    """(DONE time, code, raw counts) for each rising edge of DONE, raws taken since the previous one.

    The last RAW_VALID pulse of a conversion rises on the same clock edge as DONE.
    """
    times = table["time"]
    done = crossings(times, table["v(done)"], level)
    valid = crossings(times, table["v(rv)"], level)
    found, since = [], -1.0
    for edge in done:
        code = sum(int(sample(table, f"v(code{bit})", edge + PERIOD / 2) > level) << bit for bit in range(8))
        counts = [sum(int(sample(table, f"v(raw{bit})", moment + PERIOD / 2) > level) << bit for bit in range(3))
                  for moment in valid if since < moment < edge + PERIOD / 4]
        found.append((float(edge), code, counts))
        since = edge + PERIOD / 4
    return found


def planned_stop(table, run, vdd):
    """Time and phase of the run's planned STOP edge, which must be the only one near its plan."""
    level = vdd / 2
    times = table["time"]
    near = [edge for edge in crossings(times, table["v(stop)"], level)
            if abs(edge - run.stop - COMPARATOR_DELAY) < 1e-9]
    if len(near) != 1:
        raise ValueError(f"run {run.index}: the planned stop at {run.stop:.4g} s has {len(near)} STOP edges near it")
    clock = crossings(times, table["v(clk)"], level)
    if not len(clock):
        raise ValueError(f"run {run.index}: CLK never rises")
    return near[0], stop_phase(near[0], clock[0], PERIOD)


def judge(table, run, vdd):
    """Figures of one run: its conversions, the planned stop's code and phase, and its energies.

    The conversion's energy runs from the stop until SEN rises again after DONE and the channel is
    armed for the next stop. The armed energy is taken over the window that
    logic_power.armed_window picks after that.
    """
    level = vdd / 2
    times = table["time"]
    stop, phase = planned_stop(table, run, vdd)
    every = conversions(table, level)
    mine = [item for item in every if item[0] > stop]
    result = {"stop": stop, "phase": phase, "conversions": every, "code": None,
              "done": None, "rearmed": None, "armed": None, "energy_pj": math.nan, "armed_pj": math.nan,
              "strays": 0}

    # SEN falling with DONE clears Y, so only later edges of Y start another conversion.
    if every:
        moments, _ = edge_crossings(times, table["v(y)"], level)
        result["strays"] = int(np.count_nonzero(moments > every[-1][0] + PERIOD / 2))

    # energies of the channel alone
    if mine:
        done, code, _ = mine[0]
        result["code"], result["done"] = code, done
        result["rearmed"] = logic_power.rearmed(table, done, vdd)
        result["energy_pj"] = logic_power.energy(times, table["i(vdda)"], stop, result["rearmed"], vdd)
        result["armed"] = logic_power.armed_window(table, done, vdd)
        armed = logic_power.energy(times, table["i(vdda)"], *result["armed"], vdd)
        result["armed_pj"] = armed / logic_power.ARMED_PERIODS
    return result


def port_delays(table, vdd):
    """Delays of Y's edges and of RSTB rising from the rising CKG edge before each, in ns.

    Only the synchronizer's edges of Y are timed, which come while SEN is high. SEN falling clears Y
    in REST, two periods before the logic reads Y again. RSTB falls with EN asynchronously, as a
    reset is asserted, so only its release is timed.
    """
    level = vdd / 2
    times = table["time"]
    clock = crossings(times, table["v(ckg)"], level)
    y = edge_crossings(times, table["v(y)"], level)[0]
    y = y[np.interp(y, times, table["v(sen)"]) > level]
    found = {}
    for name, moments in (("y", y), ("rstb", crossings(times, table["v(rstb)"], level))):
        moments = moments[moments > clock[0]] if len(clock) else moments
        if not len(moments):
            raise ValueError(f"{name.upper()} has no edge after the first rising CKG edge")
        before = clock[np.searchsorted(clock, moments) - 1]
        found[name] = (moments - before) * 1e9
    return found


def add_logic(result, logic, table, vdd):
    """Add the energies of the logic on transistors to a run's result, on one window for both.

    The logic's cells raise DONE and SEN some 0.6 ns after d_cosim does, so the window ends when the
    later of the two SENs rises, and the channel's energy is taken again over it. The armed window
    is the channel's.
    """
    if result["done"] is None:
        raise ValueError("the run has no conversion of its stop to add the logic's energy to")
    done = logic_power.check(logic, result["done"], result["code"], vdd)
    result["rearmed"] = max(result["rearmed"], logic_power.rearmed(logic, done, vdd))
    window = (result["stop"], result["rearmed"])
    result["energy_pj"] = logic_power.energy(table["time"], table["i(vdda)"], *window, vdd)
    times = logic["time"]
    result["energy_logic_pj"] = logic_power.energy(times, logic["i(vddl)"], *window, vdd)
    result["armed_logic_pj"] = (logic_power.energy(times, logic["i(vddl)"], *result["armed"], vdd)
                                / logic_power.ARMED_PERIODS)
    return result


def start(place, deck_name, log_name):
    log = open(place / log_name, "w")
    process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL)
    log.close()
    return process


def outcome(place, log_name, code):
    """Failure text of one ngspice run, or None when it ran clean."""
    text = (place / log_name).read_text(errors="replace")
    if code or ERROR.search(text):
        found = "; ".join(match.group(0) for match in ERROR.finditer(text))
        return f"{place.name} {log_name}: exit {code}, {found[:300]}"
    return None


def simulate(group, folder, header, netlist, with_logic):
    """Run the four channel runs one after another, and each one's logic run as soon as it ends.

    signoff gives the command one core, so one channel run goes at a time. A finished run's logic
    run goes beside the next channel run. Returns the runs, their folders, the CPU seconds of each
    channel and each logic run, and the wall time.
    """
    folder = Path(folder)
    runs = [plan(index, phase) for index, phase in enumerate(phases(group))]
    places = [folder / f"stop{run.index}" for run in runs]
    waiting = list(zip(runs, places))
    jobs, started = {}, time.time()

    def next_channel_run():
        run, place = waiting.pop(0)
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(deck(run, place, header, netlist))
        process = start(place, "run.sp", "run.log")
        jobs[process.pid] = ("channel", run, place, process)

    # reap whichever ends first; a finished channel run starts the next one and its own logic run
    failed, seconds, logic_seconds = [], {}, {}
    next_channel_run()
    while jobs:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in jobs:
            continue
        kind, run, place, process = jobs.pop(pid)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        (seconds if kind == "channel" else logic_seconds)[run.index] = usage.ru_utime + usage.ru_stime
        if kind == "channel" and waiting:
            next_channel_run()

        problem = outcome(place, "run.log" if kind == "channel" else "logic.log", code)
        if problem:
            failed.append(problem)
            continue

        if kind == "channel" and with_logic:
            try:
                text = logic_power.deck(read_table(place / "channel.txt"), place, header, logic_power.kit_cells())
            except ValueError as error:
                failed.append(f"{place.name}: {error}")
                continue
            (place / "logic.sp").write_text(text)
            process = start(place, "logic.sp", "logic.log")
            jobs[process.pid] = ("logic", run, place, process)

    if failed:
        raise RuntimeError("ngspice failed: " + " | ".join(failed))
    return runs, places, seconds, logic_seconds, time.time() - started


def energy_lines(runs, results, with_logic):
    """Energy figures: the worst stop's conversion and armed period, with each stop's parts."""
    lines = []
    for run, result in zip(runs, results):
        lines.append(f"stop{run.index}_window_periods = {(result['rearmed'] - result['stop']) / PERIOD:.2f}")
        lines.append(f"stop{run.index}_energy_channel_pj = {result['energy_pj']:.3f}")
        if with_logic:
            lines.append(f"stop{run.index}_energy_logic_pj = {result['energy_logic_pj']:.3f}")
        lines.append(f"stop{run.index}_armed_channel_per_period_pj = {result['armed_pj']:.3f}")
        if with_logic:
            lines.append(f"stop{run.index}_armed_logic_per_period_pj = {result['armed_logic_pj']:.3f}")

    if not with_logic:
        lines.append(f"energy_channel_pj = {max(result['energy_pj'] for result in results):.3f}")
        lines.append(f"armed_energy_channel_per_period_pj = {max(result['armed_pj'] for result in results):.3f}")
        return lines

    totals = [result["energy_pj"] + result["energy_logic_pj"] for result in results]
    worst = results[int(np.argmax(totals))]
    lines.append(f"energy_channel_pj = {worst['energy_pj']:.3f}")
    lines.append(f"energy_logic_pj = {worst['energy_logic_pj']:.3f}")
    lines.append(f"energy_pj = {max(totals):.3f}")
    armed = max(result["armed_pj"] + result["armed_logic_pj"] for result in results)
    lines.append(f"armed_energy_per_period_pj = {armed:.3f}")
    return lines


def figures(runs, folders, seconds, vdd, logic_seconds=None):
    """Figures of the four runs. With logic_seconds given, each folder's logic run is added."""
    with_logic = logic_seconds is not None
    tables = [read_table(place / "channel.txt") for place in folders]
    results = [judge(table, run, vdd) for table, run in zip(tables, runs)]
    delays = [port_delays(table, vdd) for table in tables]
    if with_logic:
        for result, table, place in zip(results, tables, folders):
            add_logic(result, logic_power.read_table(place / "logic.txt", table), table, vdd)

    # each stop
    lines = []
    for run, result in zip(runs, results):
        lines.append(f"stop{run.index}_phase = {result['phase']:.5f}")
        lines.append(f"stop{run.index}_cpu_s = {seconds[run.index]:.1f}")
        if with_logic:
            lines.append(f"stop{run.index}_logic_cpu_s = {logic_seconds[run.index]:.1f}")
        if result["code"] is not None:
            lines.append(f"stop{run.index}_code = {result['code']}")

    # conversions, where a conversion that starts with no stop counts as one more, so a phantom
    # takes the figure past 4
    every = [(code, counts) for result in results for _, code, counts in result["conversions"]]
    strays = sum(result["strays"] for result in results)
    phantoms = sum(result["strays"] > 0 for result in results)
    lines.append(f"good_conversions = {good_conversions(every) + phantoms}")
    lines.append(f"done_pulses = {len(every)}")
    lines.append(f"stray_y_edges = {strays}")

    # port delays that the logic's constraints assume
    for name in ("y", "rstb"):
        values = np.concatenate([delay[name] for delay in delays])
        lines.append(f"{name}_delay_max_ns = {values.max():.3f}")
        lines.append(f"{name}_delay_min_ns = {values.min():.3f}")

    # code errors and energies, once every stop has its code
    if all(result["code"] is not None for result in results):
        codes = [result["code"] for result in results]
        measured = [result["phase"] for result in results]
        for index, error in enumerate(errors(codes, measured)):
            lines.append(f"stop{index}_error_lsb = {error:.3f}")
        lines.append(f"fine_code_error_lsb = {fine_code_error(codes, measured):.3f}")
        lines.append(f"ready_error_lsb = {ready_error(codes, measured):.3f}")
        lines += energy_lines(runs, results, with_logic)
    return lines


def run_group(group, with_logic):
    """Convert one stop group in $SIGNOFF_DIR, and return its figure lines with the wall time last."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # ngspice runs on when d_cosim finds no library, so a missing one is caught here
    if not LIBRARY.is_file():
        raise ValueError(f"{LIBRARY} is missing: make logic builds it")

    # The routed netlist's pins load the channel at every corner, and its cells run at tt.
    logic_power.netlist_ready()

    runs, folders, seconds, logic_seconds, wall = simulate(group, folder, os.environ["SIGNOFF_HEADER"],
                                                           os.environ["SIGNOFF_NETLIST"], with_logic)
    return figures(runs, folders, seconds, vdd, logic_seconds if with_logic else None) + [f"wall_s = {wall:.1f}"]


def main():
    group = int(os.environ.get("SIGNOFF_STOP_GROUP", "0"))
    # The energy row holds at tt on the nominal circuit, so mismatch samples skip the logic run.
    with_logic = os.environ["SIGNOFF_CORNER"] == "tt" and not os.environ.get("SIGNOFF_SEED")
    print("\n".join(run_group(group, with_logic)))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, KeyError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
