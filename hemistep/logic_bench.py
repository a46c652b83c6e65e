"""Logic bench: hs_logic built with Verilator and run on Y edge sequences from the conversion reference."""

import heapq
import os
import resource
import shutil
import subprocess
import sys
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

from .cycle import code_of, convert, next_rising_after_fall

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "hs_logic_tb.sv"
TOP = "hs_logic_tb"

# Times in ps
PERIOD = 5000
HALF = PERIOD // 2
LONGEST = 7
RESET_DELAY = 120
DISABLE_DELAY = 150
CLEAR_DELAY = 200
Y_DELAYS = (100, 150, 200, 250, 300)
GUARD = 50
SIGNALS = ("sen", "last", "done", "raw_valid", "raw", "code")
INPUTS = ("ckg", "rstb", "y", "busy")
LABELS = {"sen": "SEN", "last": "LAST", "done": "DONE", "raw_valid": "RAW_VALID", "raw": "RAW", "code": "CODE"}


def unpack(value):
    """Output fields of the vector {CODE, RAW, RAW_VALID, DONE, LAST, SEN}."""
    return {"sen": value & 1, "last": value >> 1 & 1, "done": value >> 2 & 1, "raw_valid": value >> 3 & 1,
            "raw": value >> 4 & 7, "code": value >> 7 & 255}


def pack(outputs):
    return (outputs["sen"] | outputs["last"] << 1 | outputs["done"] << 2 | outputs["raw_valid"] << 3
            | outputs["raw"] << 4 | outputs["code"] << 7)


class PinModel:
    """What hs_logic must show at its pins, stepped on the falling and rising edges of CKG.

    Y and BUSY are taken on the falling edge. A Y edge is acted on at the next rising edge. RAW is
    only meaningful while RAW_VALID is high and CODE while DONE is high, and the code is taken from
    the raw counts of the conversion.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = "wait"
        self.edges = 0
        self.periods = 0
        self.counts = []
        self.y_sampled = 0
        self.y_previous = 0
        self.busy_sampled = 1
        self.outputs = dict.fromkeys(SIGNALS, 0)

    def fall(self, y, busy):
        self.y_previous, self.y_sampled = self.y_sampled, y
        self.busy_sampled = busy

    def rise(self):
        out = self.outputs
        y_edge = self.y_sampled != self.y_previous
        out["raw_valid"] = 0

        if self.state == "wait":
            if not self.busy_sampled:
                out["sen"] = 1
                self.state = "armed"

        elif self.state == "armed":
            if y_edge:
                out["done"] = 0
                self.edges, self.periods, self.counts = 1, 0, []
                self.state = "convert"

        elif self.state == "convert":
            if self.periods == LONGEST:
                out["sen"] = out["last"] = 0
                self.state = "rest"
            elif y_edge:
                self.counts.append(self.periods + 1)
                out["raw"], out["raw_valid"] = self.periods + 1, 1
                self.edges += 1
                self.periods = 0
                if self.edges == 7:
                    out["last"] = 1
                if self.edges == 9:
                    out["done"], out["code"] = 1, code_of(self.counts)
                    out["sen"] = out["last"] = 0
                    self.state = "rest"
            else:
                self.periods += 1

        else:
            self.state = "wait"


@dataclass
class Conversion:
    """A conversion that the reference says must come out, with its counts, code and DONE edge."""
    case: int
    counts: list
    code: int
    first_y: int
    done: int


@dataclass
class Plan:
    """Stimulus and expectations of a whole run.

    events holds (time, vector) with the input vector {BUSY, Y, RSTB, CKG}. samples holds
    (time, case, outputs) for each period, taken a quarter period after the rising edge, and one for
    each disabled stretch. Outputs may only change at a time in changes.
    """
    events: list = field(default_factory=list)
    samples: list = field(default_factory=list)
    changes: set = field(default_factory=set)
    conversions: list = field(default_factory=list)
    names: list = field(default_factory=list)
    end: int = 0


class Builder:
    """Writes the inputs of hs_logic in time order while a PinModel follows them.

    The model also stands in for the analog side where the logic feeds back, because SEN falling
    or RSTB falling clears the synchronizer and with it Y. Rising edges of CKG lie on multiples of
    the period.
    """

    def __init__(self):
        self.plan = Plan()
        self.model = PinModel()
        self.levels = dict.fromkeys(INPUTS, 0)
        self.busy_count = 0
        self.pending = []
        self.order = 0
        self.next_edge = PERIOD
        self.running = False
        self.case = -1

    # Scheduling
    def schedule(self, moment, signal, change):
        heapq.heappush(self.pending, (moment, self.order, signal, change))
        self.order += 1

    def vector(self):
        return self.levels["busy"] << 3 | self.levels["y"] << 2 | self.levels["rstb"] << 1 | self.levels["ckg"]

    def emit(self, moment, signal, level):
        if self.levels[signal] == level:
            return
        self.levels[signal] = level
        vector = self.vector()
        if self.plan.events and moment < self.plan.events[-1][0]:
            raise RuntimeError(f"input change at {moment} ps comes after one at {self.plan.events[-1][0]} ps")
        if self.plan.events and self.plan.events[-1][0] == moment:
            self.plan.events[-1] = (moment, vector)
        else:
            self.plan.events.append((moment, vector))

    def advance(self, moment):
        """Applies every scheduled change before moment."""
        while self.pending and self.pending[0][0] < moment:
            when, _, signal, change = heapq.heappop(self.pending)
            if signal == "y":
                self.emit(when, "y", 1 - self.levels["y"])
            elif signal == "busy":
                self.busy_count += change
                self.emit(when, "busy", int(self.busy_count > 0))
            elif signal == "rstb":
                self.emit(when, "rstb", change)
                if not change:
                    self.model.reset()
                    self.plan.changes.add(when)
            elif signal == "y_clear":
                self.emit(when, "y", 0)

    def cancel_y(self):
        self.pending = [item for item in self.pending if item[2] != "y"]
        heapq.heapify(self.pending)

    def nudge(self, moment):
        """An asynchronous change that falls within GUARD of a CKG edge is moved past it."""
        offset = moment % HALF
        if offset < GUARD:
            return moment - offset + 2 * GUARD
        if offset > HALF - GUARD:
            return moment - offset + HALF + 2 * GUARD
        return moment

    def busy(self, start, end):
        start, end = self.nudge(start), self.nudge(end)
        if end > start:
            self.schedule(start, "busy", 1)
            self.schedule(end, "busy", -1)

    # Clock
    def period(self):
        """One rising and one falling edge of CKG, with the model stepped and its outputs sampled."""
        if not self.running:
            raise RuntimeError(f"case {self.case}: CKG runs while the channel is disabled")
        rise = self.next_edge
        self.advance(rise)
        self.emit(rise, "ckg", 1)
        self.plan.changes.add(rise)
        if self.levels["rstb"]:
            sen_before = self.model.outputs["sen"]
            self.model.rise()
            if sen_before and not self.model.outputs["sen"]:
                self.cancel_y()
                self.schedule(rise + CLEAR_DELAY, "y_clear", 0)
        self.plan.samples.append((rise + PERIOD // 4, self.case, dict(self.model.outputs)))
        self.advance(rise + HALF)
        self.emit(rise + HALF, "ckg", 0)
        if self.levels["rstb"]:
            self.model.fall(self.levels["y"], self.levels["busy"])
        self.next_edge = rise + PERIOD

    def run(self, periods):
        for _ in range(periods):
            self.period()

    def run_until(self, condition, limit=100):
        for _ in range(limit):
            if condition():
                return
            self.period()
        raise RuntimeError(f"case {self.case}: the channel did not reach the awaited state in {limit} periods")

    def enable(self):
        """The clock receiver starts CKG on a whole period and releases RSTB just after its first edge."""
        if self.running:
            raise RuntimeError("enable while enabled")
        self.running = True
        self.schedule(self.next_edge + RESET_DELAY, "rstb", 1)

    def disable(self):
        """EN falls: CKG stops after its next falling edge, RSTB falls and clears the synchronizer."""
        last_fall = self.next_edge - HALF
        self.cancel_y()
        self.schedule(last_fall + DISABLE_DELAY, "rstb", 0)
        self.schedule(last_fall + DISABLE_DELAY + CLEAR_DELAY, "y_clear", 0)
        self.running = False

    def rest(self, periods):
        """The clock stays stopped for whole periods, and the outputs are sampled once, in reset."""
        if self.running:
            raise RuntimeError(f"case {self.case}: rest while enabled")
        middle = self.next_edge + (periods - 1) * PERIOD // 2
        self.advance(middle)
        self.plan.samples.append((middle, self.case, dict.fromkeys(SIGNALS, 0)))
        self.next_edge += periods * PERIOD

    # Cases
    def begin(self, name):
        self.case += 1
        self.plan.names.append(name)

    def armed(self):
        return self.model.state == "armed" and self.model.outputs["sen"] == 1

    def stop(self, phase, wait=0, offset=0, y_delay=150, counts=None, drop=None, good=True):
        """Y edges of one accepted stop at phase of the period, wait whole periods after the next edge.

        Without counts the cycle reference gives the counts and residues for a loop that doubles
        exactly with offset (in ps) added to each doubled pulse, and BUSY is doubler A's pulse of
        each cycle joined with B's. With counts, BUSY is held from the stop until half a period before
        the ninth edge. drop leaves out one of the nine Y edges (0 to 8).
        """
        if not 0 <= phase < 1:
            raise ValueError(f"stop phase {phase} is outside 0 to 1")
        if y_delay <= 0 or y_delay >= HALF - GUARD:
            raise ValueError(f"Y delay {y_delay} ps is outside the first half period")
        origin = self.next_edge
        local = (wait + phase) * PERIOD
        stop = origin + round(local)
        first = origin + round(next_rising_after_fall(local * 1e-12, PERIOD * 1e-12) * 1e12)
        if counts is None:
            counts, _, residues = convert(local * 1e-12, offset=offset * 1e-12, period=PERIOD * 1e-12)
        else:
            residues = None
        counts = list(counts)
        if len(counts) != 8 or any(not 1 <= int(count) <= 8 or count != int(count) for count in counts):
            raise ValueError(f"counts {counts} are not eight whole periods of 1 to 8")
        if good and (max(counts) > LONGEST or drop is not None):
            raise ValueError(f"counts {counts} hold a cycle that the watchdog ends")
        if not self.armed():
            raise RuntimeError(f"case {self.case}: a stop while SEN is low makes no Y edge")
        syncs = [first]
        for count in counts:
            syncs.append(syncs[-1] + count * PERIOD)
        for index, moment in enumerate(syncs):
            if index != drop:
                self.schedule(moment + y_delay, "y", 1)

        # BUSY
        if residues is None:
            self.busy(stop, syncs[-1] - HALF)
        else:
            start = stop
            for index in range(8):
                width = round(2 * residues[index] * 1e12) + offset
                self.busy(start, start + width)
                self.busy(syncs[index], syncs[index] + width)
                start = syncs[index] + width

        if good:
            code = code_of(counts)
            self.plan.conversions.append(Conversion(self.case, counts, code, syncs[0], syncs[-1] + PERIOD))
        return syncs

    def stray_y(self, width):
        """A Y pulse of width periods that no accepted stop made, starting after the next edge."""
        start = self.next_edge + Y_DELAYS[2]
        self.schedule(start, "y", 1)
        self.schedule(start + width * PERIOD, "y", 1)

    def converted(self):
        """Runs until the conversion just planned has started and the channel is armed again."""
        self.run_until(lambda: not self.armed())
        self.run_until(self.armed)

    def finish(self):
        """Flushes what is still scheduled and ends the run with one more line, after the last sample."""
        self.advance(self.next_edge + PERIOD)
        self.plan.end = self.next_edge + PERIOD
        self.plan.events.append((self.plan.end, self.vector()))
        return self.plan


def sweep(builder, phases, offset, label):
    """One stop a case, each from reset, with the wait and Y delay cycling from case to case."""
    for index, phase in enumerate(phases):
        builder.begin(f"{label} phase {phase:.5f}")
        builder.enable()
        builder.run_until(builder.armed)
        builder.stop(phase, wait=index % 4, offset=offset, y_delay=Y_DELAYS[index % len(Y_DELAYS)])
        builder.converted()
        builder.run(index % 3)
        builder.disable()
        builder.rest(2)


def special(builder):
    """Watchdog, reset, BUSY and range cases, each ending with a conversion that must be good."""

    def start(name):
        builder.begin(name)
        builder.enable()
        builder.run_until(builder.armed)

    def good(phase, wait=1):
        builder.run_until(builder.armed)
        builder.stop(phase, wait=wait, y_delay=200)
        builder.converted()
        builder.run(1)
        builder.disable()
        builder.rest(2)

    # Longest and shortest cycles the logic accepts
    start("counts 7 2 7 3 6 2 5 7")
    builder.stop(0.3, counts=[7, 2, 7, 3, 6, 2, 5, 7])
    builder.converted()
    good(0.8)

    start("counts 2 2 2 2 2 2 2 2")
    builder.stop(0.6, counts=[2] * 8)
    builder.converted()
    good(0.45)

    # Lost Y edges, ended by the watchdog
    for drop in (1, 4, 8):
        start(f"edge {drop + 1} of 9 lost")
        builder.stop(0.37, drop=drop, good=False)
        builder.converted()
        good(0.71)

    start("cycle 4 of 8 periods")
    builder.stop(0.2, counts=[3, 4, 3, 8, 3, 4, 3, 4], good=False)
    builder.converted()
    good(0.12)

    # Reset in mid-conversion, with the doublers still busy after the re-enable
    for edges in (4, 8):
        start(f"reset after edge {edges}")
        syncs = builder.stop(0.55, good=False)
        builder.run_until(lambda: builder.next_edge > syncs[edges - 1] + PERIOD)
        builder.disable()
        builder.busy(builder.next_edge, builder.next_edge + 6 * PERIOD + 700)
        builder.rest(3)
        builder.enable()
        builder.run(3)
        good(0.05)

    # BUSY high after DONE, so SEN waits for it, and a Y pulse meanwhile starts nothing
    start("Y pulse while BUSY is high after DONE")
    syncs = builder.stop(0.9)
    builder.run_until(lambda: builder.next_edge > syncs[-1])
    builder.busy(builder.next_edge + 300, builder.next_edge + 7 * PERIOD + 1100)
    builder.run(2)
    builder.stray_y(2)
    builder.run(3)
    good(0.33, wait=0)

    # Back-to-back stops with no reset between them
    start("eight stops in a row")
    for index in range(8):
        builder.run_until(builder.armed)
        builder.stop((0.07 + 0.618 * index) % 1, wait=index % 3, offset=1000 * index, y_delay=Y_DELAYS[index % 5])
        builder.converted()
    builder.disable()
    builder.rest(2)


def generate():
    """The whole run: every code of the period twice, at two loop offsets, then the special cases.

    A stop in the middle of an LSB puts the eighth doubled residue exactly on a clock edge, so the
    stops sit a quarter of an LSB into each one.
    """
    builder = Builder()
    phases = [(index + 0.25) / 256 for index in range(256)]
    sweep(builder, phases, 0, "sweep")
    sweep(builder, phases, 2900, "sweep with 2.9 ns loop offset")
    special(builder)
    return builder.finish()


def write_stimulus(plan, path):
    Path(path).write_text("".join(f"{moment} {vector:x}\n" for moment, vector in plan.events))


def read_trace(path):
    """Output changes written by the testbench as (times, values), and the testbench's end line.

    A missing file, a line that does not parse, times that go back or a missing end line fail.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    times, values, end = [], [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if words and words[0] == "end" and len(words) == 3:
                end = (int(words[1]), int(words[2]))
                continue
            if end is not None or len(words) != 2:
                raise ValueError
            moment, value = int(words[0]), int(words[1], 16)
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read '{line}'") from None
        if times and moment < times[-1]:
            raise ValueError(f"{path}:{number}: time goes back")
        if value >> 15:
            raise ValueError(f"{path}:{number}: value {words[1]} is wider than 15 bits")
        if times and moment == times[-1]:
            values[-1] = value
        else:
            times.append(moment)
            values.append(value)
    if end is None:
        raise ValueError(f"{path} has no end line, so the simulation did not finish")
    if not times:
        raise ValueError(f"{path} holds no output values")
    return times, values, end


def value_at(trace, moment):
    times, values, _ = trace
    index = bisect_right(times, moment) - 1
    if index < 0:
        raise ValueError(f"the trace starts after {moment} ps")
    return unpack(values[index])


def rising(trace, name, start, end):
    """Times in (start, end] at which an output bit rises."""
    times, values, _ = trace
    moments = []
    for index in range(max(1, bisect_right(times, start)), bisect_right(times, end)):
        if unpack(values[index])[name] and not unpack(values[index - 1])[name]:
            moments.append(times[index])
    return moments


def check(trace, plan, events):
    """Failures, one line each, and the number of checks made.

    Each period is compared with the model, each conversion that the reference expects is read back
    on its own, and every output change must fall on a rising CKG edge or on RSTB falling.
    """
    failures, checks = [], 0
    times, _, (end, applied) = trace
    if end <= plan.end or applied != events:
        raise ValueError(f"the trace ends at {end} ps after {applied} events, the plan at {plan.end} ps after {events}")

    # Period by period
    first = {}
    for moment, case, expected in plan.samples:
        seen = value_at(trace, moment)
        for name in SIGNALS:
            if name == "raw" and not expected["raw_valid"] or name == "code" and not expected["done"]:
                continue
            if seen[name] != expected[name] and (case, name) not in first:
                first[(case, name)] = f"{LABELS[name]} is {seen[name]} at {moment / 1000:.3f} ns, expected {expected[name]}"
    cases = {case for _, case, _ in plan.samples}
    checks += len(cases) * len(SIGNALS)
    for (case, name), text in sorted(first.items()):
        failures.append(f"case {case} ({plan.names[case]}): {text}")

    # Output changes off the clock
    stray = {}
    bounds = [moment for moment, case, _ in plan.samples]
    owners = [case for moment, case, _ in plan.samples]
    for moment in times[1:]:
        if moment not in plan.changes:
            case = owners[max(0, bisect_right(bounds, moment) - 1)]
            stray.setdefault(case, moment)
    checks += len(cases)
    for case, moment in sorted(stray.items()):
        failures.append(f"case {case} ({plan.names[case]}): outputs change at {moment / 1000:.3f} ns, off a CKG edge")

    # Conversions against the reference
    for conversion in plan.conversions:
        checks += 3
        label = f"case {conversion.case} ({plan.names[conversion.case]})"
        done = rising(trace, "done", conversion.first_y, conversion.done + PERIOD // 2)
        if done != [conversion.done]:
            failures.append(f"{label}: DONE rises at {[moment / 1000 for moment in done]} ns, "
                            f"expected {conversion.done / 1000:.3f} ns")
        code = value_at(trace, conversion.done + PERIOD // 4)["code"]
        if code != conversion.code:
            failures.append(f"{label}: CODE {code}, expected {conversion.code} from counts {conversion.counts}")
        valid = rising(trace, "raw_valid", conversion.first_y, conversion.done + PERIOD // 2)
        raws = [value_at(trace, moment + PERIOD // 4)["raw"] for moment in valid]
        if raws != conversion.counts:
            failures.append(f"{label}: RAW {raws} on {len(valid)} RAW_VALID pulses, expected {conversion.counts}")
    return failures, checks


def build(folder):
    """The testbench and the RTL as one Verilator binary in folder. A failed build raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise RuntimeError("verilator is not on PATH")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no RTL in {ROOT / 'rtl'}")
    command = ["verilator", "--binary", "--timing", "--timescale", "1ps/1ps", "-Wall", "-Wno-fatal", "-j", "2",
               "--Mdir", str(folder), "--top-module", TOP, *map(str, sources), str(BENCH)]
    with open(folder / "build.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    binary = folder / f"V{TOP}"
    if status or not binary.is_file():
        raise RuntimeError(f"Verilator build failed with exit {status}, see {folder / 'build.log'}")
    return binary


def simulate(binary, stimulus, trace, log):
    with open(log, "w") as output:
        status = subprocess.run([str(binary), f"+stimulus={stimulus}", f"+trace={trace}"], stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status:
        raise RuntimeError(f"simulation failed with exit {status}, see {log}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    started = children_cpu()
    binary = build(folder / "verilator")
    built = children_cpu()

    plan = generate()
    write_stimulus(plan, folder / "stimulus.txt")
    simulate(binary, folder / "stimulus.txt", folder / "trace.txt", folder / "simulation.log")
    simulated = children_cpu()

    failures, checks = check(read_trace(folder / "trace.txt"), plan, len(plan.events))
    (folder / "failures.log").write_text("".join(line + "\n" for line in failures))
    for line in failures:
        print(line, file=sys.stderr)
    print(f"cases = {len(plan.names)}")
    print(f"conversions = {len(plan.conversions)}")
    print(f"codes = {len({conversion.code for conversion in plan.conversions})}")
    print(f"checks = {checks}")
    print(f"build_cpu_s = {built - started:.1f}")
    print(f"simulation_cpu_s = {simulated - built:.1f}")
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, KeyError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
