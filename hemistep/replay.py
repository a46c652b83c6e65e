"""Replay of one recorded channel run through a logic netlist on transistors, while designing."""

import argparse
import shutil
import sys
from pathlib import Path

from . import channel, logic_power
from .cycle import PERIOD


def replay(record, netlist, header, init, out, vdd):
    """Energies of one channel run of group 0, whose folder is named stopN, with netlist as its logic.

    init is the .spiceinit that loads the kit's device models, which ngspice reads from its folder.
    """
    record, out = Path(record), Path(out)
    netlist, header = Path(netlist).resolve(), Path(header).resolve()
    index = int(record.name.removeprefix("stop"))
    run = channel.plan(index, channel.phases(0)[index])
    table = channel.read_table(record / "channel.txt")
    result = channel.judge(table, run, vdd)

    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(init, out / ".spiceinit")
    (out / "logic.sp").write_text(logic_power.deck(table, out, header, logic_power.kit_cells(), netlist))
    process = channel.start(out, "logic.sp", "logic.log")
    problem = channel.outcome(out, "logic.log", process.wait())
    if problem:
        raise RuntimeError(problem)
    return channel.add_logic(result, logic_power.read_table(out / "logic.txt", table), table, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="folder of one channel run (stop0 to stop3 of group 0), with channel.txt")
    parser.add_argument("--netlist", default=str(logic_power.NETLIST))
    parser.add_argument("--header", required=True, help="the models header of the run, header.spice")
    parser.add_argument("--init", required=True, help="the .spiceinit of the run, in the spice folder of its output")
    parser.add_argument("--out", required=True)
    parser.add_argument("--vdd", type=float, default=1.2)
    options = parser.parse_args(argv)

    result = replay(options.record, options.netlist, options.header, options.init, options.out, options.vdd)
    print(f"window_periods = {(result['rearmed'] - result['stop']) / PERIOD:.2f}")
    print(f"energy_channel_pj = {result['energy_pj']:.3f}")
    print(f"energy_logic_pj = {result['energy_logic_pj']:.3f}")
    print(f"energy_pj = {result['energy_pj'] + result['energy_logic_pj']:.3f}")
    print(f"armed_logic_per_period_pj = {result['armed_logic_pj']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError) as error:
        print(f"replay failed: {error}", file=sys.stderr)
        sys.exit(1)
