import re

import numpy as np
import pytest

from hemistep import logic_power
from hemistep.logic_power import (COLUMNS, REPLAYED, armed_window, corners, deck, energy, netlist_ready, read_table,
                                  replay, replay_start)


def test_corners_of_a_trapezoid():
    times = np.linspace(0, 10e-9, 1001)
    values = np.interp(times, [0, 2e-9, 2.2e-9, 6e-9, 6.3e-9, 10e-9], [0, 0, 1.2, 1.2, 0, 0])
    kept = corners(times, values)
    assert 6 <= len(kept) <= 8
    assert np.max(np.abs(np.interp(times, times[kept], values[kept]) - values)) < 2 * logic_power.TOLERANCE


def test_corners_follow_a_noisy_edge_within_twice_the_tolerance():
    generator = np.random.default_rng(3)
    times = np.linspace(0, 5e-9, 2001)
    values = 1.2 / (1 + np.exp(-(times - 2e-9) / 60e-12)) + generator.normal(0, 0.5e-3, times.size)
    kept = corners(times, values)
    assert len(kept) < 200
    assert np.max(np.abs(np.interp(times, times[kept], values[kept]) - values)) <= 2 * logic_power.TOLERANCE


def test_corners_drop_repeated_times_and_refuse_bad_input():
    kept = corners([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 0.5, 2.0])
    assert list(kept) == [0, 3]
    with pytest.raises(ValueError):
        corners([0.0], [1.0])
    with pytest.raises(ValueError):
        corners([0.0, 1.0, 2.0], [0.0, np.nan, 1.0])
    with pytest.raises(ValueError):
        corners([1.0, 1.0], [0.0, 1.0])


def test_replay_reads_back():
    times = np.linspace(0, 4e-9, 401)
    values = np.where(times > 1e-9, 1.2, 0.0)
    text = replay("ckg_src", times, values)
    assert text.startswith("Vckg_src ckg_src 0 PWL(")
    numbers = [float(word) for line in text.splitlines()[1:-1] for word in line[2:].split()]
    points, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(points) > 0)
    assert np.interp(0.5e-9, points, levels) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(3e-9, points, levels) == pytest.approx(1.2, abs=1e-3)
    assert points[-1] == pytest.approx(4e-9)


def channel_like(end=20e-9, enable=5e-9):
    times = np.linspace(0, end, 2001)
    table = {"time": times, "v(en)": np.where(times > enable, 1.2, 0.0)}
    for column in REPLAYED.values():
        table[column] = np.where(times > 5e-9, 1.2, 0.0)
    return table


def test_replay_starts_two_periods_before_enable(tmp_path):
    table = channel_like(end=60e-9, enable=30.02e-9)
    assert replay_start(table) == pytest.approx(20.02e-9, abs=0.02e-9)
    text = deck(table, tmp_path, "/header.spice", "/cells.spice", tmp_path / "logic.spice")
    stop = re.search(r"(?m)^\.tran 20p (\S+) 0 50p uic$", text)
    assert float(stop[1]) == pytest.approx(40e-9 - 0.02e-9, abs=0.02e-9)
    first = re.search(r"(?m)^Vckg ckg 0 PWL\(\n\+ (\S+) (\S+)", text)
    assert float(first[1]) == 0.0 and float(first[2]) == pytest.approx(1.2)

    # the logic run's times come back on the channel's
    path = tmp_path / "logic.txt"
    times = np.linspace(0, 40e-9, 11)
    rows = np.column_stack([times] + [np.zeros_like(times)] * (len(COLUMNS) - 1))
    path.write_text(" ".join(COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))
    assert read_table(path, table)["time"][0] == pytest.approx(20.02e-9, abs=0.02e-9)
    assert read_table(path)["time"][0] == 0.0

    # an enable that starts the run early leaves the start at its beginning, and none fails
    assert replay_start(channel_like(enable=5e-9)) == 0.0
    quiet = channel_like()
    quiet["v(en)"][:] = 0.0
    with pytest.raises(ValueError, match="EN never rises"):
        replay_start(quiet)


def test_deck_holds_every_source_and_no_placeholder(tmp_path):
    text = deck(channel_like(), tmp_path, "/header.spice", "/cells.spice", tmp_path / "logic.spice")
    for name in REPLAYED:
        assert re.search(rf"(?m)^V{name} {name} 0 PWL\(", text)
    assert ".tran 20p 2e-08 0 50p uic" in text
    assert f"wrdata {tmp_path}/logic.txt" in text
    assert "$" not in text
    assert text.rstrip().endswith(".end")


def test_energy_known_answer_and_sign():
    times = np.linspace(0, 10e-9, 11)
    current = np.where(times < 5e-9, -1e-3, -2e-3)
    # at 1.2 V: 1 mA for 0.5 ns, a 1 ns ramp to 2 mA, then 2 mA for 2 ns
    assert energy(times, current, 3.5e-9, 7e-9, 1.2) == pytest.approx(1.2 * (0.5 + 1.5 + 4.0))
    assert energy(times, -current, 1e-9, 2e-9, 1.2) == pytest.approx(-1.2)
    with pytest.raises(ValueError):
        energy(times, current, 5e-9, 11e-9, 1.2)
    with pytest.raises(ValueError):
        energy(times, current, 6e-9, 5e-9, 1.2)


def test_armed_window_starts_after_sen():
    times = np.arange(0, 100e-9, 10e-12)
    table = {"time": times, "v(ckg)": np.where(times % 5e-9 < 2.5e-9, 1.2, 0.0),
             "v(sen)": np.where(times > 41e-9, 1.2, 0.0)}
    start, end = armed_window(table, 30e-9, 1.2)
    assert start == pytest.approx(45e-9, abs=20e-12)
    assert end == pytest.approx(45e-9 + logic_power.ARMED_PERIODS * 5e-9, abs=20e-12)


def test_logic_table_must_be_whole(tmp_path):
    times = np.linspace(0, 1e-9, 11)
    rows = np.column_stack([times] + [np.zeros_like(times)] * (len(COLUMNS) - 1))
    path = tmp_path / "logic.txt"
    path.write_text(" ".join(COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
    assert set(read_table(path)) == set(COLUMNS)
    with pytest.raises(ValueError):
        read_table(tmp_path / "absent.txt")
    renamed = tmp_path / "renamed.txt"
    renamed.write_text(path.read_text().replace("i(vddl)", "i(vdda)", 1))
    with pytest.raises(ValueError):
        read_table(renamed)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e+00", "e+0x", 1))
    with pytest.raises(ValueError):
        read_table(garbled)


def test_netlist_must_be_built(tmp_path):
    with pytest.raises(ValueError):
        netlist_ready(tmp_path / "absent.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        netlist_ready(empty)
    half = tmp_path / "half.spice"
    half.write_text(".subckt hs_logic_cells CKG VDD VSS\n.ends\n")
    with pytest.raises(ValueError, match="hs_logic_pins"):
        netlist_ready(half)
    good = tmp_path / "good.spice"
    good.write_text(".subckt hs_logic_cells CKG VDD VSS\n.ends\n.subckt hs_logic_pins CKG VDD VSS\n.ends\n")
    assert netlist_ready(good) == good
