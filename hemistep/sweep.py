"""Stop-group bench of the 32-stop sweep at tt, and the sweep's figures with one offset over all its stops."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import channel
from .fine_code import FULL, errors

GROUPS = range(1, 9)
BENCH = "sweep"
LOG = "command.log"
POINT = re.compile(r"_stop_group_(\d+)(?:\.0+)?$")
FIGURE = re.compile(r"^(\w+) = (.*)$")
FAILED = re.compile(r"bench failed|Traceback|^\w*Error\b", re.M)
# At tt a stop's measured phase lies about 0.014 periods (70 ps) below its planned phase,
# and a stop of another group lies at least 0.056 periods from it, so 0.03 tells a
# misfiled log from a real one.
PHASE_SLACK = 0.03


class SweepError(Exception):
    pass


@dataclass
class Stop:
    group: int
    index: int
    phase: float
    code: int

    @property
    def name(self):
        return f"group {self.group} stop{self.index}"


def group_of(text):
    """Stop group from SIGNOFF_STOP_GROUP, which is 3 from the row's list and 3.0 from --at."""
    value = float(text)
    if not value.is_integer() or value < 0:
        raise ValueError(f"stop group {text!r} is not a whole number")
    return int(value)


def bench():
    group = group_of(os.environ["SIGNOFF_STOP_GROUP"])
    lines = channel.run_group(group, with_logic=False)
    print(f"stop_group = {group}")
    print("\n".join(lines))


def read_figures(text, where):
    """Figures printed as 'name = number', by name. A repeated name or a value that is no number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SweepError(f"{where}: unreadable line {line.strip()!r}") from None
        if name in found:
            raise SweepError(f"{where}: {name} is printed twice")
        found[name] = value
    return found


def read_group(folder, group):
    """The four stops and the good conversions of one group's log."""
    where = f"group {group}"
    log = folder / LOG
    if not log.is_file():
        raise SweepError(f"{where}: no {LOG} in {folder}")
    text = log.read_text(errors="replace")
    if failure := FAILED.search(text):
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
        raise SweepError(f"{where}: the run failed ({line.strip()[:300]})")

    values = read_figures(text, where)
    if not values:
        raise SweepError(f"{where}: the run printed no figures, so it failed or was cut short")
    if values.get("stop_group") != group:
        raise SweepError(f"{where}: the log is of stop group {values.get('stop_group', 'none')}")

    # each stop's code and phase
    stops, missing = [], []
    for index, planned in enumerate(channel.phases(group)):
        code, phase = values.get(f"stop{index}_code"), values.get(f"stop{index}_phase")
        if code is None or phase is None:
            missing.append(f"stop{index} has no {'code' if code is None else 'phase'}")
            continue
        if not (code.is_integer() and 0 <= code < FULL):
            raise SweepError(f"{where}: stop{index}_code = {code:g} is no {FULL}-step code")
        if not 0 <= phase < 1 or abs((phase - planned + 0.5) % 1 - 0.5) > PHASE_SLACK:
            raise SweepError(f"{where}: stop{index}_phase = {phase:g} is not near its planned {planned:.5f}")
        stops.append(Stop(group, index, phase, int(code)))
    if missing:
        raise SweepError(f"{where}: " + ", ".join(missing))

    good = values.get("good_conversions")
    if good is None or not good.is_integer():
        raise SweepError(f"{where}: no good_conversions")
    return stops, int(good)


def read_sweep(out):
    """Stops and good conversions of every group under a signoff sim output folder.

    Also returns what went wrong, as (group or None, text) pairs.
    """
    runs = Path(out) / "spec" / BENCH
    folders, problems = {}, []
    for folder in sorted(runs.glob("*")) if runs.is_dir() else []:
        match = POINT.search(folder.name)
        if not folder.is_dir() or not match or int(match[1]) not in GROUPS:
            problems.append((None, f"{folder} is no stop group of the sweep"))
        elif int(match[1]) in folders:
            problems.append((int(match[1]), f"group {match[1]} has two folders, {folders[int(match[1])].name} and {folder.name}"))
        else:
            folders[int(match[1])] = folder

    stops, good = [], 0
    for group in GROUPS:
        if group not in folders:
            problems.append((group, f"group {group}: no output in {runs}"))
            continue
        try:
            found, count = read_group(folders[group], group)
        except SweepError as error:
            problems.append((group, str(error)))
            continue
        stops += found
        good += count
    return stops, good, problems


def sweep_figures(stops):
    """Each stop's error after one offset over all stops, and the worst stop."""
    spread = errors([stop.code for stop in stops], [stop.phase for stop in stops])
    worst = max(range(len(stops)), key=lambda index: abs(spread[index]))
    return spread, abs(spread[worst]), stops[worst]


def collect(out):
    stops, good, problems = read_sweep(out)
    expected = len(GROUPS) * channel.STOPS

    if len(stops) == expected and not problems:
        spread, worst_error, worst = sweep_figures(stops)
        for stop, error in zip(stops, spread):
            print(f"{stop.name}: phase {stop.phase:.5f}, code {stop.code}, error {error:+.3f} LSB")
        print(f"fine_code_error_lsb = {worst_error:.3f}")
        print(f"worst_group = {worst.group}")
        print(f"worst_stop = {worst.index}")
        print(f"good_conversions = {good}")
        print(f"stops = {expected}")
        print("no group failed")
        return 0

    # no figures from part of the sweep, since its offset would not be the sweep's
    for stop in stops:
        print(f"{stop.name}: phase {stop.phase:.5f}, code {stop.code}")
    failed = sorted({group for group, _ in problems if group is not None})
    for _, problem in problems:
        print(problem, file=sys.stderr)
    print(f"sweep not collected: {len(stops)} of {expected} stops read, groups failed: "
          f"{', '.join(map(str, failed)) or 'none'}", file=sys.stderr)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hemistep.sweep")
    parser.add_argument("--collect", metavar="OUT", help="the --out folder of signoff sim over the stop groups")
    args = parser.parse_args(argv)
    if args.collect:
        return collect(args.collect)
    try:
        bench()
    except (ValueError, RuntimeError, KeyError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
