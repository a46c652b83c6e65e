import os

import pytest
from test_channel import FAKE_NGSPICE, synthetic, write_columns

from hemistep import channel
from hemistep.channel import COLUMNS, phases, plan
from hemistep.cycle import code_of
from hemistep.fine_code import ideal_code
from hemistep.sweep import GROUPS, collect, group_of, main, read_sweep, sweep_figures


def on_grid(phase):
    """A planned phase moved onto the code grid, so that its ideal code is a whole number."""
    return round(phase * 256) % 256 / 256


def log_text(group, planted, offset=5, good=4):
    """A group's log, its stops measured 0.014 periods early as at tt."""
    lines = [f"stop_group = {group}"]
    for index, phase in enumerate(phases(group)):
        phase = on_grid(phase - 0.014)
        code = int(ideal_code(phase) + offset + planted.get((group, index), 0)) % 256
        lines += [f"stop{index}_phase = {phase:.8f}", f"stop{index}_cpu_s = 512.0", f"stop{index}_code = {code}"]
    lines += [f"good_conversions = {good}", "done_pulses = 4", "fine_code_error_lsb = 0.000", "wall_s = 530.0"]
    return "\n".join(lines) + "\n"


def sweep_folder(root, planted=None, offset=5, suffix=""):
    """A signoff sim output folder with every group's command log."""
    for group in GROUPS:
        folder = root / "spec" / "sweep" / f"tt_stop_group_{group}{suffix}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log_text(group, planted or {}, offset))
    return root


def log_of(root, group):
    return next((root / "spec" / "sweep").glob(f"tt_stop_group_{group}*")) / "command.log"


def worst(root):
    stops, good, problems = read_sweep(root)
    assert not problems
    assert len(stops) == 32 and good == 32
    _, error, stop = sweep_figures(stops)
    return error, stop.group, stop.index


def test_group_from_the_environment():
    assert group_of("3") == 3
    assert group_of("3.0") == 3
    with pytest.raises(ValueError):
        group_of("2.5")


def test_one_stop_off_after_common_offset(tmp_path):
    # 2 LSB on one of 32 stops leaves 2 - 2/32 after the mean is removed
    error, group, index = worst(sweep_folder(tmp_path, {(6, 1): 2}, offset=5))
    assert error == pytest.approx(1.9375, abs=0.01)
    assert (group, index) == (6, 1)


def test_shifted_group_is_not_hidden_by_its_own_offset(tmp_path):
    planted = {(3, index): 2 for index in range(4)}
    error, group, _ = worst(sweep_folder(tmp_path, planted, offset=-7))
    assert error == pytest.approx(1.75, abs=0.01)
    assert group == 3


def test_worst_is_picked_in_either_order(tmp_path):
    error, group, index = worst(sweep_folder(tmp_path / "a", {(2, 0): 3, (7, 3): -4}))
    assert error == pytest.approx(4 - 1 / 32, abs=0.01)
    assert (group, index) == (7, 3)
    error, group, index = worst(sweep_folder(tmp_path / "b", {(2, 0): -4, (7, 3): 3}))
    assert error == pytest.approx(4 - 1 / 32, abs=0.01)
    assert (group, index) == (2, 0)


def test_folders_named_from_at_are_read(tmp_path):
    error, _, _ = worst(sweep_folder(tmp_path, {(1, 2): 2}, suffix=".0"))
    assert error == pytest.approx(1.9375, abs=0.01)


def test_complete_sweep_prints_its_figures(tmp_path, capsys):
    assert collect(sweep_folder(tmp_path, {(4, 2): -3})) == 0
    out = capsys.readouterr().out
    assert "fine_code_error_lsb = 2.906" in out
    assert "worst_group = 4" in out and "worst_stop = 2" in out
    assert "good_conversions = 32" in out


def test_missing_group_fails(tmp_path, capsys):
    root = sweep_folder(tmp_path)
    log_of(root, 5).unlink()
    log_of(root, 5).parent.rmdir()
    assert collect(root) != 0
    assert "groups failed: 5" in capsys.readouterr().err


def test_missing_stop_fails(tmp_path, capsys):
    root = sweep_folder(tmp_path)
    log = log_of(root, 2)
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("stop3_code")))
    assert collect(root) != 0
    err = capsys.readouterr().err
    assert "group 2: stop3 has no code" in err and "groups failed: 2" in err


def test_failed_run_fails(tmp_path, capsys):
    root = sweep_folder(tmp_path)
    log_of(root, 8).write_text("sweep bench failed: ngspice failed: stop2 run.log: exit 1\n")
    assert collect(root) != 0
    assert "group 8: the run failed" in capsys.readouterr().err


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("stop1_code = ", "stop1_code = x"),
    lambda text: text.replace("stop0_phase = 0.", "stop0_phase = 1"),
    lambda text: text[:len(text) // 3],
    lambda text: text + "stop2_code = 17\n",
    lambda text: text.replace("stop_group = 4", "stop_group = 5"),
    lambda text: "",
])
def test_garbled_log_fails(tmp_path, capsys, damage):
    root = sweep_folder(tmp_path)
    log_of(root, 4).write_text(damage(log_of(root, 4).read_text()))
    assert collect(root) != 0
    assert "groups failed: 4" in capsys.readouterr().err


def test_misfiled_log_fails(tmp_path, capsys):
    root = sweep_folder(tmp_path)
    log_of(root, 6).write_text(log_of(root, 7).read_text().replace("stop_group = 7", "stop_group = 6"))
    assert collect(root) != 0
    assert "not near its planned" in capsys.readouterr().err


def test_empty_output_fails(tmp_path, capsys):
    assert collect(tmp_path) != 0
    assert "groups failed: 1, 2, 3, 4, 5, 6, 7, 8" in capsys.readouterr().err


@pytest.fixture
def fake_group(tmp_path, monkeypatch):
    """Group 1's four channel tables, handed out by a stand-in for ngspice."""
    binary, tables = tmp_path / "bin", tmp_path / "tables"
    binary.mkdir()
    tables.mkdir()
    (binary / "ngspice").write_text(FAKE_NGSPICE)
    (binary / "ngspice").chmod(0o755)
    for index, phase in enumerate(phases(1)):
        counts = [3, 4, 2, 5, 3, 3, 4, 2 + index]
        table, _ = synthetic(plan(index, phase).stop + 0.15e-9, counts, code_of(counts))
        write_columns(tables / f"stop{index}_channel.txt", {name: values[::10] for name, values in table.items()}, COLUMNS)
    library = tmp_path / "hs_logic.so"
    library.write_text("")
    netlist = tmp_path / "hs_logic_routed.spice"
    netlist.write_text(".subckt hs_logic_cells CKG VDD VSS\n.ends\n.subckt hs_logic_pins CKG VDD VSS\n.ends\n")

    monkeypatch.setattr(channel, "LIBRARY", library)
    monkeypatch.setattr(channel.logic_power, "NETLIST", netlist)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_TABLES", str(tables))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    for name, value in {"DIR": tmp_path / "run", "STOP_GROUP": "1.0", "VDD": "1.2", "CORNER": "tt",
                        "HEADER": "/header.spice", "NETLIST": "/netlist.spice"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return tmp_path


def test_bench_runs_no_logic_and_its_log_is_read(fake_group, capsys):
    assert main([]) == 0
    printed = capsys.readouterr().out
    assert "stop_group = 1" in printed
    assert not list((fake_group / "run").glob("*/logic.sp"))

    log = fake_group / "out" / "spec" / "sweep" / "tt_stop_group_1.0" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(printed)
    stops, good, problems = read_sweep(fake_group / "out")
    assert [stop.group for stop in stops] == [1] * 4
    assert good == 4
    assert [group for group, _ in problems] == [2, 3, 4, 5, 6, 7, 8]


def test_bench_without_a_group_fails(fake_group, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_STOP_GROUP")
    assert main([]) != 0
    assert "sweep bench failed" in capsys.readouterr().err
