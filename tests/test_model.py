import json
import math

import numpy as np
import pytest

from hemistep import model, model_bench
from hemistep.doubler_fit import bench_widths

IDEAL = model.Doubler(gain=2.0, offset=0.0, period=0.5e-9)
TAU = 0.25e-9


def record(gain, offset, period, cosines, sines):
    widths = bench_widths()
    return widths, model.Doubler(gain, offset, period, cosines, sines).output(widths)


# parameters of a doubler record

def test_known_residues_come_back():
    widths, out = record(2.004, -0.45e-9, 0.5e-9, (5e-12, -4e-12), (7e-12, 1.3e-12))
    doubler, left = model.fit_doubler(widths, out, 2 * 0.283e-9)
    assert doubler.gain == pytest.approx(2.004, abs=1e-4)
    assert doubler.offset == pytest.approx(-0.45e-9, abs=2e-12)
    assert doubler.period == pytest.approx(0.5e-9, rel=2e-3)
    assert np.allclose(doubler.cosines, (5e-12, -4e-12), atol=0.3e-12)
    assert np.allclose(doubler.sines, (7e-12, 1.3e-12), atol=0.3e-12)
    assert doubler.periodic_rms() == pytest.approx(math.sqrt((25 + 16 + 49 + 1.69) / 2) * 1e-12, rel=0.03)
    assert left < 0.1e-12


def test_gain_of_1_9_fails():
    widths, out = record(1.9, -0.45e-9, 0.5e-9, (5e-12, 0.0), (0.0, 0.0))
    doubler, _ = model.fit_doubler(widths, out, 0.55e-9)
    assert doubler.gain == pytest.approx(1.9, abs=1e-4)
    assert "outside" in " ".join(model.check_doubler(doubler))

    cell = {"tau_s": 0.283e-9, "noise_mv": 4.8, "slope_rise_v_per_ns": 3.1, "slope_fall_v_per_ns": 3.5}
    with pytest.raises(model.ModelError, match="doubler record fails"):
        model_bench.parameters(cell, {"win": widths, "wout": out})


def test_gain_inside_the_row_passes():
    widths, out = record(2.01, -0.45e-9, 0.5e-9, (5e-12, 0.0), (0.0, 0.0))
    doubler, _ = model.fit_doubler(widths, out, 0.55e-9)
    assert model.check_doubler(doubler) == []


@pytest.mark.parametrize("width_in, width_out", [
    ([1e-9] * 5, [2e-9] * 5),
    (bench_widths(), bench_widths()[:-1]),
    (np.r_[bench_widths()[:-1], np.nan], 2 * bench_widths()),
    (np.r_[bench_widths()[:-1], -1e-9], 2 * bench_widths()),
])
def test_bad_doubler_record_fails(width_in, width_out):
    with pytest.raises(model.ModelError):
        model.fit_doubler(width_in, width_out, 0.5e-9)


# cycle equations

def test_conversion_by_hand():
    # stop at 0.3 of the period: residues 3.5, 3, 4, 7, 6, 3, 4 and 7 ns
    result = model.convert(model.Channel(IDEAL, IDEAL, TAU), 0.3)
    assert result.counts == [2, 2, 3, 4, 3, 2, 3, 4]
    assert result.code == 178
    assert np.allclose(result.residues[:4], [3.5e-9, 3e-9, 4e-9, 7e-9])


def test_loop_delay_by_hand():
    # 1 ns from TB's fall to X: residues 3.5, 7, 5, 4, 6, 7, 5 and 4 ns, and every code 17 LSB higher
    delays = model.Delays(tb_to_x=1e-9)
    result = model.convert(model.Channel(IDEAL, IDEAL, TAU, delays=delays), 0.3)
    assert result.counts == [3, 4, 3, 3, 4, 4, 3, 3]
    assert result.code == 195
    assert np.allclose(result.residues[:4], [3.5e-9, 7e-9, 5e-9, 4e-9])


def test_gate_delays_move_the_widths():
    # AIN 0.1 ns narrower than R, and BIN from R's fall 0.1 ns later: A doubles 3.4 ns, B gets 3.3 ns
    delays = model.Delays(x_to_r=0.05e-9, ain_rise=0.1e-9, y_to_r=0.05e-9, bin_rise=0.1e-9)
    wavy = model.Doubler(2.0, 0.0, 1.0, (1e-12,), (0.0,))
    result = model.convert(model.Channel(wavy, wavy, TAU, cycles=1, delays=delays), 0.3)
    assert result.residues[0] == pytest.approx(3.4e-9)
    assert result.errors_second[0] == pytest.approx(1e-12 * math.cos(2 * math.pi * 3.3e-9))


def test_ideal_doubler_quantizes_only():
    phases = (np.arange(64) + 0.37) / 64
    errors = model.phase_errors(model.Channel(IDEAL, IDEAL, TAU), phases)
    assert max(abs(value) for value in errors) <= 0.5 + 1e-9


def test_later_stop_gives_lower_code():
    channel = model.Channel(IDEAL, IDEAL, TAU)
    assert model.convert(channel, 0.2).code - model.convert(channel, 0.3).code == pytest.approx(25.6, abs=1)


def test_offset_moves_every_code_alike():
    shifted = model.Doubler(2.0, -0.46e-9, 0.5e-9)
    phases = [(0.1 + 0.618 * k) % 1 for k in range(8)]
    plain = model.phase_errors(model.Channel(IDEAL, IDEAL, TAU), phases)
    moved = model.phase_errors(model.Channel(shifted, shifted, TAU), phases)
    assert np.allclose(plain, moved, atol=1.0 + 1e-9)


def test_periodic_error_of_the_first_cycle_moves_the_code():
    # an error e in TA reaches TB twice and moves the code by 128 * 2e / T
    error = 10e-12
    lumped = model.Doubler(2.0, 0.0, 1.0, (error,), (0.0,))
    result = model.convert(model.Channel(lumped, IDEAL, TAU, cycles=1), 0.3)
    plain = model.convert(model.Channel(IDEAL, IDEAL, TAU, cycles=1), 0.3)
    assert result.residues == plain.residues
    assert result.errors_first[0] == pytest.approx(error * math.cos(2 * math.pi * 3.5e-9))


def test_jitter_of_one_doubling():
    channel = model.Channel(IDEAL, IDEAL, TAU, jitter=1e-12)
    rng = np.random.default_rng(3)
    draws = [model.doubling_jitter(channel, 5e-9, rng) for _ in range(20000)]
    assert np.std(draws) == pytest.approx(1e-12 * math.sqrt(40), rel=0.03)
    assert model.doubling_jitter(channel, 5e-9, None) == 0.0


def test_precision_of_quantization_alone():
    pair, single = model.precision(model.Channel(IDEAL, IDEAL, TAU), trials=3000)
    lsb = model.LSB
    assert single == pytest.approx(lsb / math.sqrt(12), rel=0.08)
    assert pair == pytest.approx(lsb / math.sqrt(6), rel=0.08)


def test_jitter_adds_to_precision():
    quiet, _ = model.precision(model.Channel(IDEAL, IDEAL, TAU), trials=1500)
    noisy, _ = model.precision(model.Channel(IDEAL, IDEAL, TAU, jitter=1.5e-12), trials=1500)
    assert noisy > quiet * 1.5


def test_transfer_of_an_ideal_channel():
    _, found, dnl, inl = model.transfer(model.Channel(IDEAL, IDEAL, TAU))
    assert len(found) == 256 * 16
    assert np.abs(dnl).max() <= 1 / 16 + 1e-9
    assert max(abs(value) for value in inl.values()) <= 0.1


def test_transfer_sees_a_periodic_error():
    wavy = model.Doubler(2.0, 0.0, 0.5e-9, (15e-12,), (0.0,))
    _, _, dnl, _ = model.transfer(model.Channel(wavy, wavy, TAU))
    assert np.abs(dnl).max() > 0.2


def test_correlation_of_one_line_in_both_doublers():
    wavy = model.Doubler(2.0, 0.0, 0.5e-9, (8e-12,), (0.0,))
    phases = (np.arange(64) + 0.5) / 64
    same = model.correlation(model.Channel(wavy, wavy, TAU), phases)
    assert -1 <= same <= 1
    assert model.correlation(model.Channel(IDEAL, IDEAL, TAU), phases) == 0.0


# figures

def test_agreement_in_both_orders():
    assert model.agreement(0.3, 0.44) == pytest.approx(0.28)
    assert model.agreement(1.0, 3.0) == pytest.approx(2 / 0.75)
    assert model.agreement(3.0, 1.0) == pytest.approx(2 / 0.5)


def test_code_offset_wraps():
    assert model.code_offset([250, 5], [2, 13]) == 8
    assert model.code_offset([2, 13], [250, 5]) == -8
    assert model.code_offset([10, 20], [11, 23]) == 2


def test_stage_jitter():
    assert model.stage_jitter(1e-3, 1e9, 2e9) == pytest.approx(math.sqrt((1 + 0.25) / 2) * 1e-12)
    assert model.stage_jitter(1e-3, 2e9, 1e9) == pytest.approx(math.sqrt((1 + 0.25) / 2) * 1e-12)
    with pytest.raises(model.ModelError):
        model.stage_jitter(1e-3, -1e9, 1e9)


NOISE_LOG = """slope_fall_v_per_ns = 3.46455
slope_rise_v_per_ns = 3.13058
tau_s = 2.8276E-10
vm_v = 0.568604
noise_mv = 4.83166
"""


def test_noise_figures_read():
    found = model_bench.read_figures(NOISE_LOG, model_bench.NOISE_FIGURES, "log")
    assert found["noise_mv"] == pytest.approx(4.83166)
    assert found["tau_s"] == pytest.approx(2.8276e-10)


@pytest.mark.parametrize("text", [
    NOISE_LOG.replace("noise_mv = 4.83166\n", ""),
    NOISE_LOG.replace("4.83166", "nan"),
    NOISE_LOG.replace("4.83166", "4.8x"),
    NOISE_LOG + "tau_s = 2.8e-10\n",
    "",
])
def test_missing_or_garbled_noise_log_fails(text):
    with pytest.raises(model.ModelError):
        model_bench.read_figures(text, model_bench.NOISE_FIGURES, "log")


def test_parameters_round_trip(tmp_path):
    doubler = model.Doubler(2.001, -0.46e-9, 0.502e-9, (5e-12, -4e-12), (7e-12, 1e-12))
    chosen = model.Channel(doubler, doubler, 0.251e-9, 1.4e-12, model.Delays(tb_to_x=0.32e-9, doubler=0.74e-9))
    model_bench.save_parameters(chosen, {"noise_mv": 4.8}, tmp_path, code_offset=37)
    assert model_bench.load_parameters(tmp_path / "model_parameters.json") == (chosen, 37)

    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps({"gain": 2.0}))
    with pytest.raises(model.ModelError):
        model_bench.load_parameters(broken)
    with pytest.raises(model.ModelError):
        model_bench.load_parameters(tmp_path / "absent.json")


# make sweep against the model

def test_sweep_compared_stop_by_stop(tmp_path):
    from test_sweep import sweep_folder

    chosen = model.Channel(IDEAL, IDEAL, TAU)
    model_bench.save_parameters(chosen, {}, tmp_path, code_offset=0)
    out = sweep_folder(tmp_path / "sweep", {(3, 2): 3}, offset=0)
    lines = model_bench.compare_sweep(tmp_path / "model_parameters.json", out)
    stops = {line.split(":")[0]: int(line.split("difference ")[1].split(",")[0]) for line in lines
             if line.startswith("group ")}
    assert len(stops) == 32
    # the ideal model quantizes a stop on the code grid to its code or the one below
    planted = stops.pop("group 3 stop2")
    assert all(value in (0, -1) for value in stops.values())
    assert planted in (-3, -4)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["largest_difference_lsb"]) == abs(planted)
    assert float(figures["fine_code_error_lsb"]) > 2.5
    assert float(figures["fine_code_error_model_lsb"]) <= 0.6


def test_incomplete_sweep_fails(tmp_path):
    from test_sweep import log_of, sweep_folder

    model_bench.save_parameters(model.Channel(IDEAL, IDEAL, TAU), {}, tmp_path, code_offset=0)
    out = sweep_folder(tmp_path / "sweep")
    log_of(out, 4).write_text("stop_group = 4\nstop0_code = 12x\n")
    with pytest.raises(model.ModelError, match="incomplete"):
        model_bench.compare_sweep(tmp_path / "model_parameters.json", out)


def test_doubler_delay_is_the_mean():
    text = "delay1 = 3.0e-10\ndelay2 = 5.0e-10\ndelay3 = 4.0e-10\n"
    assert model_bench.doubler_delay(text, "log") == pytest.approx(4e-10)


@pytest.mark.parametrize("text", [
    "delay1 = 3.0e-10\ndelay3 = 4.0e-10\ndelay4 = 4.0e-10\n",
    "delay1 = 3.0e-10\ndelay2 = -5.0e-10\ndelay3 = 4.0e-10\n",
    "delay1 = 3.0e-10\ndelay2 = 5.0e-1x\ndelay3 = 4.0e-10\n",
    "",
])
def test_missing_or_garbled_doubler_delays_fail(text):
    with pytest.raises(model.ModelError):
        model_bench.doubler_delay(text, "log")


def test_loop_figures_named_after_the_delays():
    assert "tb_to_x_s" in model_bench.LOOP_FIGURES
    assert "doubler_s" not in model_bench.LOOP_FIGURES
    with pytest.raises(model.ModelError):
        model_bench.read_figures("clock_s = 1e-10\n", model_bench.LOOP_FIGURES, "log")


# the model bench's plain channel runs

def plain_run(index=2):
    from hemistep import channel

    phase = channel.phases(0)[index]
    stop = channel.stop_after(channel.ENABLE, phase)
    return channel.Plan(index, stop, [(channel.ENABLE, 1)], [(stop, 1e-9)], stop + 54 * 5e-9)


def test_plain_run_read():
    from test_channel import synthetic

    run = plain_run()
    counts = [3, 4, 3, 4, 4, 3, 3, 3]
    table, _ = synthetic(run.stop + 0.15e-9, counts, 183)
    found = model_bench.conversion(table, run, 1.2)
    assert found["code"] == 183 and found["counts"] == counts
    assert found["phase"] == pytest.approx((run.stop + 0.15e-9 - 1e-9) / 5e-9 % 1, abs=1e-3)


def test_plain_run_with_a_wrong_code_fails():
    from test_channel import synthetic

    run = plain_run()
    table, _ = synthetic(run.stop + 0.15e-9, [3, 4, 3, 4, 4, 3, 3, 3], 184)
    with pytest.raises(RuntimeError, match="disagrees"):
        model_bench.conversion(table, run, 1.2)


def test_plain_run_with_no_conversion_fails():
    from test_channel import synthetic

    run = plain_run()
    table, _ = synthetic(run.stop + 0.15e-9, [3, 4, 3, 4, 4, 3, 3, 3], 183)
    table["v(done)"][:] = 0
    with pytest.raises(RuntimeError, match="0 conversions"):
        model_bench.conversion(table, run, 1.2)
