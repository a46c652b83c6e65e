import os

import numpy as np
import pytest

from hemistep.channel import (COLUMNS, LONGEST, TAIL, Plan, add_logic, crossings, deck, energy_lines, figures,
                              judge, phases, plan, port_delays, pwl, read_table, run_end, simulate)
from hemistep.cycle import PERIOD, code_of
from hemistep.logic_power import ARMED_PERIODS, COLUMNS as LOGIC_COLUMNS, replay_start

VDD = 1.2


def synthetic(stop, counts, code, done_delay=5e-12, energy_current=-1e-3, lead=0):
    """A table as the channel bench writes it: one conversion of a stop at time stop.

    Y first rises lead + 1 periods after the stop, and DONE lead + 1 + sum(counts) periods after it.
    """
    times = np.arange(0, stop + 60 * PERIOD, 10e-12)
    table = {name: np.zeros_like(times) for name in COLUMNS}
    table["time"] = times
    table["v(clk)"] = np.where((times - 1e-9) % PERIOD < PERIOD / 2, VDD, 0.0)
    table["v(ckg)"] = table["v(clk)"].copy()
    table["v(en)"] = np.where(times > 11.3e-9, VDD, 0.0)
    table["v(rstb)"] = np.where(times > 16.15e-9, VDD, 0.0)
    table["v(stop)"] = np.where((times > stop) & (times < stop + 3e-9), VDD, 0.0)
    moment = stop + (1 + lead) * PERIOD
    for count in counts:
        moment += count * PERIOD
        window = (times > moment) & (times < moment + PERIOD)
        table["v(rv)"][window] = VDD
        for bit in range(3):
            table[f"v(raw{bit})"][window] = VDD * (count >> bit & 1)
    # DONE rises on the clock edge that raises the last RAW_VALID
    done = moment + done_delay
    after = times > done
    table["v(done)"][after] = VDD
    for bit in range(8):
        table[f"v(code{bit})"][after] = VDD * (code >> bit & 1)
    # Y toggles nine times, and SEN falling with DONE clears it
    for edge in range(9):
        table["v(y)"][times > stop + (1 + lead + sum(counts[:edge])) * PERIOD] = VDD * ((edge + 1) % 2)
    table["v(y)"][times > done + 0.2e-9] = 0.0
    # SEN drops with DONE and rises two periods later
    table["v(sen)"] = np.where((times > stop - PERIOD) & ((times < done) | (times > done + 2 * PERIOD)), VDD, 0.0)
    table["i(vdda)"][:] = energy_current
    return table, done


def write(path, table):
    rows = np.column_stack([table[name] for name in COLUMNS])
    path.write_text(" ".join(COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))


def test_crossings_tell_rising_from_falling():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(times, values, 0.5) == pytest.approx([0.5])
    assert crossings(times, values, 0.5, rising=False) == pytest.approx([2.5])


def test_one_conversion_reads_back():
    counts = [3, 4, 2, 5, 3, 3, 4, 2]
    code = code_of(counts)
    run = Plan(0, 31.35e-9)
    stop = run.stop + 0.15e-9
    table, done = synthetic(stop, counts, code)
    result = judge(table, run, VDD)
    assert result["code"] == code
    assert result["conversions"][0][2] == counts
    assert result["phase"] == pytest.approx(0.1, abs=0.01)
    # 1 mA at 1.2 V from the stop until SEN rises again, two periods after DONE
    assert result["rearmed"] == pytest.approx(done + 2 * PERIOD, abs=0.02e-9)
    assert result["energy_pj"] == pytest.approx(1.2e-3 * (done + 2 * PERIOD - stop) * 1e12, rel=0.01)


def test_y_edges_after_done_are_strays():
    counts = [3] * 8
    run = Plan(0, 31.35e-9)
    table, done = synthetic(run.stop + 0.15e-9, counts, code_of(counts))
    assert judge(table, run, VDD)["strays"] == 0
    table["v(y)"][table["time"] > done + 3 * PERIOD] = VDD
    assert judge(table, run, VDD)["strays"] == 1


def test_stop_far_from_plan_fails():
    table, _ = synthetic(40e-9, [3] * 8, code_of([3] * 8))
    with pytest.raises(ValueError):
        judge(table, Plan(0, 31.35e-9), VDD)


def test_table_round_trip_and_bad_files(tmp_path):
    table, _ = synthetic(31.5e-9, [3] * 8, code_of([3] * 8))
    path = tmp_path / "channel.txt"
    write(path, {name: values[::50] for name, values in table.items()})
    assert set(read_table(path)) == set(COLUMNS)
    with pytest.raises(ValueError):
        read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(ValueError):
        read_table(garbled)
    renamed = tmp_path / "renamed.txt"
    renamed.write_text(path.read_text().replace("v(done)", "v(dome)", 1))
    with pytest.raises(ValueError):
        read_table(renamed)


def test_plans_put_each_stop_three_periods_after_enable():
    for index, phase in enumerate(phases(0)):
        run = plan(index, phase)
        last_enable = max(moment for moment, level in run.enable if level)
        assert 3 * PERIOD <= run.stop + 0.15e-9 - last_enable < 4 * PERIOD
        assert run.end >= run.stop + (LONGEST + TAIL) * PERIOD


def test_the_longest_conversion_is_judged_in_every_run():
    """A conversion of LONGEST periods from its stop to DONE, cut where the deck ends the run."""
    counts = [5] * 8
    for index, phase in enumerate(phases(0)):
        run = plan(index, phase)
        stop = run.stop + 0.15e-9
        table, done = synthetic(stop, counts, code_of(counts), lead=LONGEST - 1 - sum(counts))
        assert done - stop == pytest.approx(LONGEST * PERIOD, abs=0.01e-9)
        end = run_end(run, done)
        cut = {name: values[table["time"] <= end] for name, values in table.items()}
        result = judge(cut, run, VDD)
        assert result["code"] == code_of(counts)
        assert result["rearmed"] == pytest.approx(done + 2 * PERIOD, abs=0.02e-9)
        assert result["armed"][1] <= end
        # 1 mA at 1.2 V over the 47 periods from the stop to re-arming
        assert result["energy_pj"] == pytest.approx(1.2e-3 * (LONGEST + 2) * PERIOD * 1e12, rel=0.01)


def test_the_deck_ends_a_run_tail_periods_after_done(tmp_path):
    run = plan(0, phases(0)[0])
    text = deck(run, tmp_path, "header.spice", "cells.spice")
    assert f"let finish = halted + {TAIL * PERIOD:.6g}" in text
    assert f".param tstop={run.end:.6g}" in text
    assert "$" + "TAIL" not in text and "$" + "TSTOP" not in text
    assert run_end(run, run.stop + 10 * PERIOD) == pytest.approx(run.stop + (10 + TAIL) * PERIOD)
    assert run_end(run, run.end) == run.end


def test_a_run_cut_before_its_armed_periods_fails():
    counts = [5] * 8
    run = plan(2, phases(0)[2])
    stop = run.stop + 0.15e-9
    table, done = synthetic(stop, counts, code_of(counts), lead=LONGEST - 1 - sum(counts))
    short = {name: values[table["time"] <= stop + 48 * PERIOD] for name, values in table.items()}
    with pytest.raises(ValueError, match="short of"):
        judge(short, run, VDD)


def test_stimulus_text():
    assert pwl([(1e-9, 1), (5e-9, 0)], "{vdd}") == "0 0 1e-09 0 1.05e-09 {vdd} 5e-09 {vdd} 5.05e-09 0"
    assert phases(0)[0] == pytest.approx(0.1)
    assert phases(1)[0] == pytest.approx((0.1 + 4 * 0.6180339887) % 1)


def logic_table(table, done, code, delay=0.3e-9, current=-0.5e-3):
    """A logic run's table over the same span, DONE and SEN late by delay, holding code after DONE."""
    times = table["time"]
    logic = {name: np.zeros_like(times) for name in LOGIC_COLUMNS}
    logic["time"] = times
    after = times > done + delay
    logic["v(done)"][after] = VDD
    logic["v(sen)"] = np.where((times < done + delay) | (times > done + delay + 2 * PERIOD), VDD, 0.0)
    for bit in range(8):
        logic[f"v(code{bit})"][after] = VDD * (code >> bit & 1)
    logic["i(vddl)"][:] = current
    return logic


def converted(current_after=-0.25e-3):
    counts = [3, 4, 2, 5, 3, 3, 4, 2]
    run = Plan(0, 31.35e-9)
    table, done = synthetic(run.stop + 0.15e-9, counts, code_of(counts))
    table["i(vdda)"][table["time"] > done] = current_after
    return run, table, done, code_of(counts)


def test_armed_energy_is_per_period_after_sen_returns():
    run, table, done, _ = converted()
    result = judge(table, run, VDD)
    start, end = result["armed"]
    # SEN rises two periods after DONE, and the window starts on the next CKG edge
    sen = done + 2 * PERIOD
    assert start == pytest.approx(1e-9 + PERIOD * np.ceil((sen - 1e-9) / PERIOD), abs=0.05e-9)
    assert end - start == pytest.approx(ARMED_PERIODS * PERIOD, abs=0.05e-9)
    # 0.25 mA at 1.2 V for one 5 ns period
    assert result["armed_pj"] == pytest.approx(1.5, rel=0.01)
    # 1 mA to DONE, then 0.25 mA for the two periods until SEN rises
    assert result["energy_pj"] == pytest.approx(1.2e-3 * (done - result["stop"]) * 1e12 + 3.0, rel=0.01)


def test_a_record_with_no_rearming_fails():
    run, table, done, code = converted()
    late = table.copy()
    late["v(sen)"] = np.where(table["time"] < done, VDD, 0.0)
    with pytest.raises(ValueError, match="not armed again"):
        judge(late, run, VDD)
    result = judge(table, run, VDD)
    asleep = logic_table(table, done, code)
    asleep["v(sen)"] = np.where(table["time"] < done, VDD, 0.0)
    with pytest.raises(ValueError, match="not armed again"):
        add_logic(result, asleep, table, VDD)


def test_armed_window_needs_enough_periods():
    run, table, done, _ = converted()
    short = {name: values[table["time"] < done + 5 * PERIOD] for name, values in table.items()}
    with pytest.raises(ValueError):
        judge(short, run, VDD)


def test_logic_energy_runs_to_the_later_rearming_on_both_supplies():
    run, table, done, code = converted()
    result = add_logic(judge(table, run, VDD), logic_table(table, done, code, delay=0.6e-9), table, VDD)
    # The logic's SEN rises 0.6 ns after the channel's, at DONE + 10.6 ns, and both windows end there:
    # the logic's 0.5 mA from the stop, the channel's 1 mA to DONE and 0.25 mA after it.
    end = done + 2 * PERIOD + 0.6e-9
    assert result["rearmed"] == pytest.approx(end, abs=0.02e-9)
    assert result["energy_logic_pj"] == pytest.approx(0.6e-3 * (end - result["stop"]) * 1e12, abs=0.02)
    assert result["energy_pj"] == pytest.approx(1.2e-3 * (done - result["stop"]) * 1e12 + 0.3e-3 * 10.6e3,
                                                abs=0.02)
    assert result["armed_logic_pj"] == pytest.approx(3.0, rel=0.01)


def test_an_early_logic_sen_leaves_the_channels_window():
    run, table, done, code = converted()
    alone = judge(table, run, VDD)
    early = logic_table(table, done, code, delay=0.3e-9)
    early["v(sen)"] = np.where(table["time"] > done + 1.5 * PERIOD, VDD, 0.0)
    result = add_logic(judge(table, run, VDD), early, table, VDD)
    assert result["rearmed"] == pytest.approx(alone["rearmed"])
    assert result["energy_pj"] == pytest.approx(alone["energy_pj"])
    assert result["energy_logic_pj"] == pytest.approx(0.6e-3 * (done + 2 * PERIOD - result["stop"]) * 1e12,
                                                      abs=0.02)


def test_logic_that_disagrees_fails():
    run, table, done, code = converted()
    result = judge(table, run, VDD)
    with pytest.raises(ValueError):
        add_logic(result, logic_table(table, done, code ^ 0x10), table, VDD)
    with pytest.raises(ValueError):
        add_logic(result, logic_table(table, done, code, delay=PERIOD + 0.3e-9), table, VDD)
    silent = logic_table(table, done, code)
    silent["v(done)"][:] = 0.0
    with pytest.raises(ValueError):
        add_logic(result, silent, table, VDD)


def parts(channel, logic, armed_channel=1.0, armed_logic=0.5):
    return {"energy_pj": channel, "energy_logic_pj": logic, "armed_pj": armed_channel, "armed_logic_pj": armed_logic,
            "stop": 0.0, "rearmed": 170e-9}


def figure(lines, name):
    found = [float(line.split("=")[1]) for line in lines if line.split("=")[0].strip() == name]
    assert len(found) == 1, name
    return found[0]


def test_worst_stop_is_taken_on_the_sum_in_either_order():
    runs = [Plan(0, 0.0), Plan(1, 0.0)]
    first, second = parts(10.0, 5.0, 1.0, 0.75), parts(12.0, 1.0, 1.5, 0.1)
    for order in ([first, second], [second, first]):
        lines = energy_lines(runs, order, True)
        assert figure(lines, "energy_pj") == pytest.approx(15.0)
        assert figure(lines, "energy_channel_pj") == pytest.approx(10.0)
        assert figure(lines, "energy_logic_pj") == pytest.approx(5.0)
        assert figure(lines, "armed_energy_per_period_pj") == pytest.approx(1.75)


def test_other_corners_print_no_energy_row():
    runs = [Plan(0, 0.0), Plan(1, 0.0)]
    lines = energy_lines(runs, [parts(10.0, 0.0), parts(12.0, 0.0)], False)
    assert not [line for line in lines if line.startswith("energy_pj")]
    assert figure(lines, "energy_channel_pj") == pytest.approx(12.0)
    assert not [line for line in lines if "logic" in line]


FAKE_NGSPICE = """#!/usr/bin/env python3
import os, shutil, sys, time
from pathlib import Path
deck = sys.argv[-1]
kind = "logic" if deck == "logic.sp" else "channel"
if os.environ.get("FAKE_FAIL") == kind:
    print("Error: fake failure")
    sys.exit(1)
source = Path(os.environ["FAKE_TABLES"]) / f"{Path.cwd().name}_{kind}.txt"
live = Path(os.environ["FAKE_TABLES"]) / f"live_{kind}"
if kind == "channel":
    try:
        live.mkdir()
    except FileExistsError:
        print("Error: two channel runs at once")
        sys.exit(1)
    time.sleep(0.05)
if source.exists():
    shutil.copy(source, f"{kind}.txt")
if kind == "channel":
    live.rmdir()
print("Note: fake run")
"""


def write_columns(path, table, names):
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))


@pytest.fixture
def fake_runs(tmp_path, monkeypatch):
    """Four runs' tables and an ngspice on PATH that hands them out instead of simulating.

    The fake ngspice fails when a channel run starts while another is still going.
    """
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "ngspice").write_text(FAKE_NGSPICE)
    (binary / "ngspice").chmod(0o755)
    tables = tmp_path / "tables"
    tables.mkdir()
    for index, phase in enumerate(phases(0)):
        counts = [3, 4, 2, 5, 3, 3, 4, 2 + index]
        table, done = synthetic(plan(index, phase).stop + 0.15e-9, counts, code_of(counts))
        table = {name: values[::10] for name, values in table.items()}
        write_columns(tables / f"stop{index}_channel.txt", table, COLUMNS)
        logic = logic_table(table, done, code_of(counts))
        logic["time"] = logic["time"] - replay_start(table)
        write_columns(tables / f"stop{index}_logic.txt", logic, LOGIC_COLUMNS)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_TABLES", str(tables))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return tmp_path / "runs", tables


def test_each_channel_run_is_followed_by_its_logic_run(fake_runs):
    folder, _ = fake_runs
    runs, places, seconds, logic_seconds, _ = simulate(0, folder, "/header.spice", "/netlist.spice", True)
    assert sorted(seconds) == sorted(logic_seconds) == [0, 1, 2, 3]
    assert all((place / "logic.sp").is_file() for place in places)
    lines = figures(runs, places, seconds, VDD, logic_seconds)
    assert "good_conversions = 4" in lines
    assert figure(lines, "energy_logic_pj") > 0
    assert figure(lines, "stop3_logic_cpu_s") >= 0


def test_other_corners_run_no_logic(fake_runs):
    folder, _ = fake_runs
    runs, places, seconds, logic_seconds, _ = simulate(0, folder, "/header.spice", "/netlist.spice", False)
    assert not logic_seconds
    assert not any((place / "logic.sp").exists() for place in places)
    lines = figures(runs, places, seconds, VDD)
    assert not [line for line in lines if line.startswith("energy_pj") or "logic" in line]


def test_failed_or_silent_logic_run_fails_the_bench(fake_runs, monkeypatch):
    folder, tables = fake_runs
    monkeypatch.setenv("FAKE_FAIL", "logic")
    with pytest.raises(RuntimeError):
        simulate(0, folder / "failed", "/header.spice", "/netlist.spice", True)

    monkeypatch.delenv("FAKE_FAIL")
    (tables / "stop2_logic.txt").unlink()
    runs, places, seconds, logic_seconds, _ = simulate(0, folder / "silent", "/header.spice", "/netlist.spice", True)
    with pytest.raises(ValueError):
        figures(runs, places, seconds, VDD, logic_seconds)


def test_port_delays_count_from_the_rising_ckg_edge_before():
    times = np.arange(0, 40e-9, 5e-12)
    clock = np.where((times - 1e-9) % PERIOD < PERIOD / 2, VDD, 0.0)
    # Y rises 0.2 ns after the edge at 11 ns and falls 0.45 ns after the one at 21 ns. RSTB falls
    # asynchronously at 3.7 ns, which is not timed, and is released 0.15 ns after the edge at 6 ns.
    # A third edge at 31.6 ns comes while SEN is low, as the clear in REST, and is not timed.
    y = np.where(((times > 11.2e-9) & (times < 21.45e-9)) | (times > 31.6e-9), VDD, 0.0)
    for order in (y, VDD - y):
        table = {"time": times, "v(ckg)": clock, "v(y)": order, "v(sen)": np.where(times < 30e-9, VDD, 0.0),
                 "v(rstb)": np.where((times < 3.7e-9) | (times > 6.15e-9), VDD, 0.0)}
        found = port_delays(table, VDD)
        assert sorted(found["y"]) == pytest.approx([0.2, 0.45], abs=0.01)
        assert list(found["rstb"]) == pytest.approx([0.15], abs=0.01)


def test_port_delays_need_an_edge():
    times = np.arange(0, 20e-9, 5e-12)
    table = {"time": times, "v(ckg)": np.where((times - 1e-9) % PERIOD < PERIOD / 2, VDD, 0.0),
             "v(y)": np.zeros_like(times), "v(sen)": np.full_like(times, VDD),
             "v(rstb)": np.where(times > 6.15e-9, VDD, 0.0)}
    with pytest.raises(ValueError, match="Y has no edge"):
        port_delays(table, VDD)
