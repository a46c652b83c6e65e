import os

import numpy as np
import pytest

from hemistep.channel import COLUMNS, phases, plan
from hemistep.cycle import PERIOD, code_of
from hemistep.logic_power import COLUMNS as LOGIC_COLUMNS, replay_start
from hemistep.replay import main, replay

from test_channel import FAKE_NGSPICE, logic_table, synthetic, write_columns

VDD = 1.2


@pytest.fixture
def record(tmp_path, monkeypatch):
    """Stop 0 of group 0 as a recorded channel run, and an ngspice that hands out its logic run."""
    binary, tables, folder = tmp_path / "bin", tmp_path / "tables", tmp_path / "record" / "stop0"
    for place in (binary, tables, folder):
        place.mkdir(parents=True)
    (binary / "ngspice").write_text(FAKE_NGSPICE)
    (binary / "ngspice").chmod(0o755)

    counts = [3, 4, 2, 5, 3, 3, 4, 2]
    stop = plan(0, phases(0)[0]).stop + 0.15e-9
    table, done = synthetic(stop, counts, code_of(counts))
    table["i(vdda)"][table["time"] > done] = -0.25e-3
    table = {name: values[::5] for name, values in table.items()}
    write_columns(folder / "channel.txt", table, COLUMNS)
    logic = logic_table(table, done, code_of(counts), delay=0.6e-9)
    logic["time"] = logic["time"] - replay_start(table)
    write_columns(tables / "stop0_logic.txt", logic, LOGIC_COLUMNS)

    for name in ("header.spice", "netlist.spice", "init"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_TABLES", str(tables))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return tmp_path, stop, done


def test_replay_reads_the_energies_to_rearming(record):
    place, stop, done = record
    result = replay(place / "record" / "stop0", place / "netlist.spice", place / "header.spice", place / "init",
                    place / "out" / "stop0", VDD)
    end = done + 2 * PERIOD + 0.6e-9
    assert (place / "out" / "stop0" / ".spiceinit").is_file()
    assert result["rearmed"] == pytest.approx(end, abs=0.06e-9)
    assert result["energy_logic_pj"] == pytest.approx(0.6e-3 * (end - stop) * 1e12, abs=0.05)
    assert result["energy_pj"] == pytest.approx(1.2e-3 * (done - stop) * 1e12 + 0.3e-3 * 10.6e3, abs=0.05)


def test_replay_of_a_missing_record_fails(record, capsys):
    place, _, _ = record
    with pytest.raises(ValueError):
        replay(place / "record" / "stop1", place / "netlist.spice", place / "header.spice", place / "init",
               place / "out" / "stop1", VDD)
    with pytest.raises(SystemExit):
        main([str(place / "record" / "stop0")])
