from bisect import bisect_right

import pytest

from hemistep import logic_bench as bench
from hemistep.cycle import code_of
from hemistep.logic_bench import HALF, PERIOD, Builder, PinModel, check, pack, read_trace, unpack

COUNTS = [3, 3, 3, 4, 4, 4, 4, 4]


def one_case(counts=COUNTS, **options):
    builder = Builder()
    builder.begin("one")
    builder.enable()
    builder.run_until(builder.armed)
    syncs = builder.stop(0.4, counts=counts, **options)
    builder.converted()
    builder.disable()
    builder.rest(2)
    return builder.finish(), syncs


def small_plan():
    builder = Builder()
    bench.sweep(builder, [0.1, 0.52, 0.93], 0, "sweep")
    bench.special(builder)
    return builder.finish()


def timeline(plan, name):
    """Expected value of one output for each period sample, keyed by the rising edge before it."""
    return {moment - PERIOD // 4: outputs[name] for moment, _, outputs in plan.samples}


def perfect_trace(plan, path, change=None):
    """A trace that holds each sample's expected outputs from the change just before it."""
    changes = sorted(plan.changes)
    values = {}
    for moment, _, outputs in plan.samples:
        values[changes[bisect_right(changes, moment) - 1]] = dict(outputs)
    if change:
        change(values)
    lines = [f"0 {0:04x}"] + [f"{moment} {pack(outputs):04x}" for moment, outputs in sorted(values.items())]
    lines.append(f"end {plan.end + 1} {len(plan.events)}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_output_vector_packs_and_unpacks():
    outputs = {"sen": 1, "last": 0, "done": 1, "raw_valid": 0, "raw": 5, "code": 244}
    assert pack(outputs) == 244 << 7 | 5 << 4 | 0b0101
    assert unpack(pack(outputs)) == outputs


def test_known_conversion_timing():
    plan, syncs = one_case()
    done = timeline(plan, "done")
    sen = timeline(plan, "sen")
    last = timeline(plan, "last")
    valid = timeline(plan, "raw_valid")
    ninth = syncs[8] + PERIOD

    # DONE and SEN one period after the ninth edge, SEN back two periods later
    assert (done[ninth - PERIOD], done[ninth]) == (0, 1)
    assert (sen[ninth - PERIOD], sen[ninth], sen[ninth + PERIOD], sen[ninth + 2 * PERIOD]) == (1, 0, 0, 1)

    # LAST from one period after the seventh edge until DONE
    assert (last[syncs[6]], last[syncs[6] + PERIOD], last[ninth - PERIOD], last[ninth]) == (0, 1, 1, 0)

    # one RAW_VALID period after each edge but the first
    assert [moment for moment, level in sorted(valid.items()) if level] == [sync + PERIOD for sync in syncs[1:]]
    assert plan.conversions[0].code == 244
    assert [outputs["code"] for moment, _, outputs in plan.samples if outputs["done"]][0] == 244


def test_y_toggles_after_the_rising_edge():
    plan, syncs = one_case(y_delay=250)
    toggles = [moment for (moment, vector), (_, before) in zip(plan.events[1:], plan.events) if (vector ^ before) & 4]
    # nine edges of the conversion, then SEN falling clears Y 200 ps after DONE
    assert toggles == [sync + 250 for sync in syncs] + [syncs[8] + PERIOD + 200]


def test_model_from_the_cycle_reference():
    builder = Builder()
    builder.begin("reference")
    builder.enable()
    builder.run_until(builder.armed)
    builder.stop(0.25, offset=1500)
    builder.converted()
    conversion = builder.plan.conversions[0]
    codes = [outputs["code"] for _, _, outputs in builder.plan.samples if outputs["done"]]
    assert codes[0] == conversion.code == code_of(conversion.counts)
    assert sum(conversion.counts) > 8 * 2


def test_sweep_gives_every_code():
    builder = Builder()
    bench.sweep(builder, [(index + 0.25) / 256 for index in range(256)], 0, "sweep")
    codes = [conversion.code for conversion in builder.plan.conversions]
    assert sorted(codes) == list(range(256))
    # the ideal code falls by one for each LSB later in the period
    assert codes[0] == 255 and codes[-1] == 0


def test_watchdog_ends_a_long_cycle():
    plan, syncs = one_case(counts=[3, 4, 3, 8, 3, 4, 3, 4], good=False)
    sen = timeline(plan, "sen")
    assert not plan.conversions
    assert not any(timeline(plan, "done").values())
    # the fifth edge would be seen eight periods after the fourth, on the edge where the watchdog ends it
    assert (sen[syncs[3] + 8 * PERIOD], sen[syncs[3] + 9 * PERIOD]) == (1, 0)


@pytest.mark.parametrize("busy_end, first_high", [(17400, 4), (17600, 5)])
def test_busy_keeps_sen_low_after_reset(busy_end, first_high):
    builder = Builder()
    builder.begin("busy")
    builder.busy(0, busy_end)
    builder.enable()
    builder.run(6)
    sen = timeline(builder.plan, "sen")
    # the falling edge at 17.5 ns samples BUSY for the rising edge at 20 ns
    assert [sen[k * PERIOD] for k in range(1, 7)] == [int(k >= first_high) for k in range(1, 7)]


def test_model_ignores_y_outside_armed_and_convert():
    model = PinModel()
    model.fall(1, 0)
    model.rise()
    assert model.state == "armed" and model.outputs["sen"] == 1
    model.reset()
    model.fall(1, 1)
    model.rise()
    model.fall(0, 1)
    model.rise()
    assert model.state == "wait" and model.outputs == dict.fromkeys(bench.SIGNALS, 0)


def test_bad_stops_are_refused():
    builder = Builder()
    builder.begin("bad")
    with pytest.raises(ValueError):
        builder.stop(1.0)
    with pytest.raises(ValueError):
        builder.stop(-0.1)
    with pytest.raises(ValueError):
        builder.stop(0.3, counts=[3, 3, 3, 0, 3, 3, 3, 3])
    with pytest.raises(ValueError):
        builder.stop(0.3, counts=[3, 3, 3])
    with pytest.raises(ValueError):
        builder.stop(0.3, counts=[3, 3, 3, 8, 3, 3, 3, 3])
    with pytest.raises(ValueError):
        builder.stop(0.3, drop=2)
    with pytest.raises(ValueError):
        builder.stop(0.3, y_delay=HALF)


def test_stimulus_file(tmp_path):
    plan, _ = one_case()
    bench.write_stimulus(plan, tmp_path / "stimulus.txt")
    lines = (tmp_path / "stimulus.txt").read_text().splitlines()
    times = [int(line.split()[0]) for line in lines]
    assert len(lines) == len(plan.events) and times == sorted(set(times))
    assert lines[0] == f"{PERIOD} 1"


def test_perfect_trace_passes(tmp_path):
    plan = small_plan()
    failures, checks = check(read_trace(perfect_trace(plan, tmp_path / "trace.txt")), plan, len(plan.events))
    assert failures == []
    assert checks == len(plan.names) * 7 + 3 * len(plan.conversions)


def test_wrong_code_fails(tmp_path):
    plan = small_plan()
    target = plan.conversions[1]

    def slip(values):
        for moment, outputs in values.items():
            if target.done <= moment < target.done + 3 * PERIOD:
                outputs["code"] = (outputs["code"] + 1) % 256

    failures, _ = check(read_trace(perfect_trace(plan, tmp_path / "trace.txt", slip)), plan, len(plan.events))
    assert len(failures) == 2
    assert all(f"case {target.case} " in line and "CODE" in line for line in failures)


def test_late_last_fails(tmp_path):
    plan = small_plan()
    target = plan.conversions[0]
    rises = [moment for moment, level in sorted(timeline(plan, "last").items()) if level]

    def slip(values):
        values[rises[0]]["last"] = 0

    failures, _ = check(read_trace(perfect_trace(plan, tmp_path / "trace.txt", slip)), plan, len(plan.events))
    assert failures == [f"case {target.case} (sweep phase 0.10000): LAST is 0 at "
                        f"{(rises[0] + PERIOD // 4) / 1000:.3f} ns, expected 1"]


def test_long_raw_valid_fails(tmp_path):
    plan = small_plan()
    target = plan.conversions[2]
    pulse = [moment for moment, level in sorted(timeline(plan, "raw_valid").items())
             if level and moment > target.first_y][0]

    def slip(values):
        values[pulse + PERIOD]["raw_valid"] = 1

    failures, _ = check(read_trace(perfect_trace(plan, tmp_path / "trace.txt", slip)), plan, len(plan.events))
    assert len(failures) == 1 and "RAW_VALID is 1" in failures[0]


def test_change_off_the_clock_fails(tmp_path):
    plan = small_plan()
    path = perfect_trace(plan, tmp_path / "trace.txt")
    lines = path.read_text().splitlines()
    moment, value = lines[5].split()
    lines.insert(6, f"{int(moment) + HALF} {value}")
    path.write_text("\n".join(lines) + "\n")
    failures, _ = check(read_trace(path), plan, len(plan.events))
    assert len(failures) == 1 and "off a CKG edge" in failures[0]


def test_short_trace_fails(tmp_path):
    plan = small_plan()
    path = perfect_trace(plan, tmp_path / "trace.txt")
    with pytest.raises(ValueError):
        check(read_trace(path), plan, len(plan.events) + 1)
    text = path.read_text().replace(f"end {plan.end + 1} ", f"end {plan.end - PERIOD} ")
    path.write_text(text)
    with pytest.raises(ValueError):
        check(read_trace(path), plan, len(plan.events))


@pytest.mark.parametrize("text", [
    "0 0000\n5000 0001\n",
    "0 0000\n5000 00zz\nend 6000 2\n",
    "0 0000\n5000\nend 6000 2\n",
    "0 0000\n5000 0001\n4000 0000\nend 6000 2\n",
    "0 0000\n5000 10000\nend 6000 2\n",
    "0 0000\nend 6000 2\n5000 0001\n",
    "end 6000 2\n",
])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ValueError):
        read_trace(tmp_path / "none.txt")


def test_failed_build_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "BENCH", tmp_path / "missing_tb.sv")
    with pytest.raises(RuntimeError):
        bench.build(tmp_path / "verilator")
