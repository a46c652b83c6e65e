import numpy as np
import pytest

from hemistep import doubler_fit

WIDTHS = doubler_fit.bench_widths()


def write_log(path, width_in, width_out, extra="", fixed_pj=0.8, per_ns_pj=0.116):
    """A run log as the doubler bench prints it, with each pulse's energy from a known split."""
    lines = ["Circuit: * doubler", ""]
    for k, (value_in, value_out) in enumerate(zip(width_in, width_out), start=1):
        energy = fixed_pj + per_ns_pj * value_in * 1e9
        lines += [f"win                 =  {value_in:.9e} targ=  1.0e-07 trig=  9.0e-08",
                  f"win{k} = {value_in:.9e}", f"wout{k} = {value_out:.9e}", f"energy{k} = {energy:.6e}"]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_widths_cover_the_fit_range():
    assert len(WIDTHS) == 24
    assert WIDTHS.min() >= 2.5e-9 and WIDTHS.max() <= 7.5e-9
    assert WIDTHS.max() - WIDTHS.min() > 4.5e-9


def test_exact_gain_of_two():
    gain, offset, residual = doubler_fit.fit(WIDTHS, 2 * WIDTHS + 0.35e-9)
    assert gain == pytest.approx(2.0, abs=1e-6)
    assert offset == pytest.approx(0.35e-9, abs=1e-15)
    assert residual < 1e-15


def test_gain_of_1p9_is_read_and_fails_the_row():
    gain, _, _ = doubler_fit.fit(WIDTHS, 1.9 * WIDTHS + 0.2e-9)
    assert gain == pytest.approx(1.9, abs=1e-6)
    assert not 1.98 <= gain <= 2.02


def test_swapped_widths_read_one_half():
    gain, _, _ = doubler_fit.fit(2 * WIDTHS + 0.35e-9, WIDTHS)
    assert gain == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("phase", [0.0, 1.1, 2.3])
def test_periodic_error_of_250_ps_is_not_aliased(phase):
    amplitude = 10e-12
    error = amplitude * np.sin(2 * np.pi * WIDTHS / 250e-12 + phase)
    rms = amplitude / np.sqrt(2)
    _, _, residual = doubler_fit.fit(WIDTHS, 2 * WIDTHS + 0.3e-9 + error)
    assert residual == pytest.approx(rms, rel=0.2)


def test_log_round_trip(tmp_path):
    path = write_log(tmp_path / "run.log", WIDTHS, 2.01 * WIDTHS + 0.4e-9)
    width_in, width_out = doubler_fit.read_widths(path)
    assert np.allclose(width_in, WIDTHS, rtol=1e-8)
    gain, _, _ = doubler_fit.fit(width_in, width_out)
    assert gain == pytest.approx(2.01, abs=1e-6)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_log(tmp_path / "run.log", WIDTHS, 1.9 * WIDTHS + 0.4e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert doubler_fit.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain"]) == pytest.approx(1.9, abs=1e-4)
    assert float(printed["residual_ps"]) < 1e-3
    assert float(printed["energy_fixed_pj"]) == pytest.approx(0.8, abs=1e-3)
    assert float(printed["energy_per_ns_pj"]) == pytest.approx(0.116, abs=1e-4)


def test_energy_split_is_not_swapped(tmp_path, monkeypatch, capsys):
    write_log(tmp_path / "run.log", WIDTHS, 2 * WIDTHS, fixed_pj=0.116, per_ns_pj=0.8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    doubler_fit.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["energy_fixed_pj"]) == pytest.approx(0.116, abs=1e-3)
    assert float(printed["energy_per_ns_pj"]) == pytest.approx(0.8, abs=1e-4)


def test_missing_energy_fails(tmp_path):
    path = write_log(tmp_path / "run.log", WIDTHS, 2 * WIDTHS)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("energy5 ")))
    with pytest.raises(ValueError, match="energy"):
        doubler_fit.read_record(path)


def test_negative_energy_fails(tmp_path):
    path = write_log(tmp_path / "run.log", WIDTHS, 2 * WIDTHS, fixed_pj=-5.0)
    with pytest.raises(ValueError, match="energy"):
        doubler_fit.read_record(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        doubler_fit.read_widths(tmp_path / "run.log")


def test_main_without_a_log_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        doubler_fit.main([])
    assert stop.value.code != 0


def test_garbled_number_fails(tmp_path):
    path = write_log(tmp_path / "run.log", WIDTHS, 2 * WIDTHS)
    path.write_text(path.read_text().replace("wout7 = ", "wout7 = failed", 1))
    with pytest.raises(ValueError, match="wout7"):
        doubler_fit.read_widths(path)


def test_missing_width_fails(tmp_path):
    path = write_log(tmp_path / "run.log", WIDTHS, 2 * WIDTHS)
    text = "\n".join(line for line in path.read_text().splitlines() if not line.startswith("win13 "))
    path.write_text(text)
    with pytest.raises(ValueError, match="13"):
        doubler_fit.read_widths(path)


def test_repeated_width_fails(tmp_path):
    path = write_log(tmp_path / "run.log", WIDTHS, 2 * WIDTHS, extra="wout3 = 1.0e-08\n")
    with pytest.raises(ValueError, match="wout3"):
        doubler_fit.read_widths(path)


def test_short_record_fails(tmp_path):
    path = write_log(tmp_path / "run.log", WIDTHS[:20], 2 * WIDTHS[:20])
    with pytest.raises(ValueError):
        doubler_fit.read_widths(path)


def test_unequal_lists_fail():
    with pytest.raises(ValueError):
        doubler_fit.fit(WIDTHS, 2 * WIDTHS[:-1])
