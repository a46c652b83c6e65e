"""Logic on transistors, replaying the boundary signals of a channel run."""

import math
import os
import re
from pathlib import Path

import numpy as np

from .cycle import PERIOD
from .edges import crossings, read_table as read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "logic_power.sp"
NETLIST = ROOT / "build" / "logic" / "hs_logic_routed.spice"
REPLAYED = {"ckg": "v(ckg)", "rstb": "v(rstb)", "y": "v(y)", "busy": "v(busy)"}
COLUMNS = ["time", "v(sen)", "v(done)"] + [f"v(code{bit})" for bit in range(8)] + ["i(vddl)"]
# A replayed edge stays within 30 mV of the channel's, under 3 ps on a 100 ps edge.
TOLERANCE = 15e-3
ARMED_PERIODS = 3
DONE_SLIP = PERIOD / 2


def corners(times, values, tolerance=TOLERANCE):
    """Indices of the points of a piecewise-linear curve that stays within twice tolerance of values.

    Each segment is grown point by point while one straight line from its first point can still
    pass within tolerance of every point it covers (the swinging-door method). Repeated time points
    are dropped first, since a PWL source needs rising times.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    if len(times) < 2 or len(times) != len(values) or not np.all(np.isfinite(times) & np.isfinite(values)):
        raise ValueError("a waveform to replay needs two or more finite points")
    order = [0]
    for index in range(1, len(times)):
        if times[index] > times[order[-1]]:
            order.append(index)
    if len(order) < 2:
        raise ValueError("a waveform to replay needs rising times")

    kept, anchor = [order[0]], order[0]
    low, high = -math.inf, math.inf
    previous = anchor
    for index in order[1:]:
        span = times[index] - times[anchor]
        lowest = max(low, (values[index] - tolerance - values[anchor]) / span)
        highest = min(high, (values[index] + tolerance - values[anchor]) / span)
        if lowest > highest:
            kept.append(previous)
            anchor = previous
            span = times[index] - times[anchor]
            low = (values[index] - tolerance - values[anchor]) / span
            high = (values[index] + tolerance - values[anchor]) / span
        else:
            low, high = lowest, highest
        previous = index
    kept.append(order[-1])
    return np.array(kept)


def replay(name, times, values, tolerance=TOLERANCE):
    """A PWL voltage source from name to ground that replays a waveform, eight points a line."""
    chosen = corners(times, values, tolerance)
    pairs = [f"{times[index]:.6e} {values[index]:.5g}" for index in chosen]
    lines = [f"V{name} {name} 0 PWL("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def replay_start(channel):
    """Moment two periods before EN first rises, where a logic run starts.

    The logic is held in reset until RSTB rises a period after EN, so nothing before that moment
    bears on its state or on the energy window.
    """
    times, enable = channel["time"], channel["v(en)"]
    rises = rising(times, enable, enable.max() / 2)
    if not len(rises):
        raise ValueError("EN never rises in the channel run")
    return max(float(times[0]), float(rises[0]) - 2 * PERIOD)


def deck(channel, folder, header, cells, netlist=NETLIST):
    """Run deck of one logic run over one channel run's table, from replay_start on, time shifted to 0."""
    start = replay_start(channel)
    times = channel["time"]
    kept = times > start
    moments = np.concatenate(([start], times[kept])) - start
    body = DECK.read_text().replace("$RUN", str(folder)).replace("$TSTOP", f"{moments[-1]:.6g}")
    lines = [f"* hemistep logic on transistors, {Path(folder).name}, from {start:.6g} s of the channel run",
             f".include {header}", f".include {cells}", f".include {netlist}"]
    for name, column in REPLAYED.items():
        values = np.concatenate(([np.interp(start, times, channel[column])], channel[column][kept]))
        lines.append(replay(name, moments, values))
    return "\n".join(lines) + "\n" + body.split("\n", 1)[1] + "\n.end\n"


def read_table(path, channel=None):
    """Columns of a logic run's wrdata file, by name, on the channel run's time when it is given."""
    table = read_wrdata(path, COLUMNS)
    if channel is not None:
        table["time"] = table["time"] + replay_start(channel)
    return table


def energy(times, current, start, end, vdd):
    """Energy in pJ drawn from a supply source between start and end, both interpolated.

    A source's current is negative while it delivers power, as ngspice gives it.
    """
    if not times[0] <= start < end <= times[-1]:
        raise ValueError(f"the window {start:.4g} to {end:.4g} s is not inside the run")
    inside = (times > start) & (times < end)
    moments = np.concatenate(([start], times[inside], [end]))
    values = np.interp(moments, times, current)
    return float(-np.trapezoid(values, moments) * vdd * 1e12)


def rising(times, values, level):
    moments, sense = crossings(times, values, level)
    return moments[sense > 0]


def rearmed(table, done, vdd):
    """Time at which SEN rises again after DONE, which ends a conversion's energy window."""
    sen = rising(table["time"], table["v(sen)"], vdd / 2)
    sen = sen[sen > done]
    if not len(sen):
        raise ValueError(f"SEN never rises after DONE at {done:.4g} s, so the channel is not armed again")
    return float(sen[0])


def armed_window(table, done, vdd):
    """Start and end of the armed periods that follow a conversion.

    SEN falls with DONE and rises again two periods later. The window is the three whole periods of
    CKG from the first rising CKG edge after that, so it holds no edge of SEN. A channel run ends
    6.5 periods after DONE, half a period after the window's last edge.
    """
    sen = rearmed(table, done, vdd)
    clock = rising(table["time"], table["v(ckg)"], vdd / 2)
    clock = clock[clock > sen]
    if len(clock) < ARMED_PERIODS + 1:
        raise ValueError(f"the run ends {len(clock)} CKG edges after SEN rises, short of {ARMED_PERIODS + 1}")
    return float(clock[0]), float(clock[ARMED_PERIODS])


def check(logic, done, code, vdd):
    """The logic on transistors must raise DONE with the channel's and hold the same code."""
    level = vdd / 2
    times = logic["time"]
    edges = rising(times, logic["v(done)"], level)
    near = edges[np.abs(edges - done) < DONE_SLIP]
    if len(near) != 1:
        raise ValueError(f"the logic on transistors raised DONE {len(near)} times within "
                         f"{DONE_SLIP * 1e9:.1f} ns of the channel's DONE at {done:.4g} s")
    moment = near[0] + PERIOD / 2
    if moment > times[-1]:
        raise ValueError("the logic run ends before its code can be read")
    found = sum(int(np.interp(moment, times, logic[f"v(code{bit})"]) > level) << bit for bit in range(8))
    if found != code:
        raise ValueError(f"the logic on transistors read code {found} where the channel read {code}")
    return float(near[0])


def netlist_ready(path=None):
    path = Path(path or NETLIST)
    if not path.is_file():
        raise ValueError(f"{path} is missing: make netlist builds it")
    text = path.read_text()
    for name in ("hs_logic_cells", "hs_logic_pins"):
        if not re.search(rf"(?m)^\.subckt {name}\b", text):
            raise ValueError(f"{path} holds no {name} subcircuit")
    return path


def kit_cells():
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
