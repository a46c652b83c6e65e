import shutil

import pytest

from hemistep import reset_bench as bench
from hemistep.reset_bench import read_transcript, unknown_outputs

CLEAN = "0" * 15


def transcript(samples, unknown_bits=None, end=True):
    """Testbench output with one sample each half period from 1.25 ns and the release halfway."""
    lines = ["reset 1000"]
    for index, bits in enumerate(samples):
        if index == len(samples) // 2:
            lines.append(f"release {1250 + index * 2500 - 1000}")
        lines.append(f"sample {1250 + index * 2500} {bits}")
    if unknown_bits is None:
        unknown_bits = sum(any(bits[position] in "xz" for bits in samples) for position in range(15))
    if end:
        lines.append(f"end {len(samples) * 2500} {len(samples)} {unknown_bits}")
    return "\n".join(lines) + "\n"


def count(text):
    return len(unknown_outputs(read_transcript(text)))


def test_clean_transcript_gives_zero():
    assert count(transcript([CLEAN] * 6)) == 0


def test_two_unknown_bits_give_two():
    # DONE x twice, CODE[7] z once
    samples = [CLEAN, "000000000000x00", "000000000000x00", "z00000000000000", CLEAN, CLEAN]
    unknown = unknown_outputs(read_transcript(transcript(samples)))
    assert unknown == {"DONE": 3750, "CODE[7]": 8750}


def test_count_that_disagrees_with_the_testbench_fails():
    samples = [CLEAN, "x0000000000000x", CLEAN, CLEAN]
    with pytest.raises(ValueError, match="counts 1"):
        count(transcript(samples, unknown_bits=1))


def test_missing_end_line_fails():
    with pytest.raises(ValueError, match="no end line"):
        read_transcript(transcript([CLEAN] * 4, end=False))


@pytest.mark.parametrize("text", [
    "",
    "reset 1000\nsample 2250 000\nend 3000 1 0\n",
    "reset 1000\nsample 2250 " + "0" * 14 + "q\nend 3000 1 0\n",
    transcript([CLEAN] * 4).replace("release", "releas"),
    transcript([CLEAN] * 4) + "a.sv:1: $finish called at 10000 (1ps)\n",
    transcript([CLEAN] * 4).replace("sample 3750", "sample 1000"),
    transcript([CLEAN] * 4).replace("end 10000 4", "end 10000 5"),
    transcript([CLEAN] * 4).replace("reset 1000\n", ""),
])
def test_garbled_transcript_fails(text):
    with pytest.raises(ValueError):
        read_transcript(text)


def test_no_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="not on PATH"):
        bench.compile_bench(tmp_path / "run")


def test_failed_compile_raises(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(bench.RTL, rtl)
    (rtl / "hs_counter.sv").write_text((rtl / "hs_counter.sv").read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError, match="iverilog failed"):
        bench.run(tmp_path / "run", rtl)


def test_rtl_has_no_unknown_output_after_reset(tmp_path):
    transcript, unknown = bench.run(tmp_path)
    assert unknown == {}
    assert len(transcript.samples) > 40


def test_register_without_reset_is_seen(tmp_path):
    # Without its reset DONE stays unknown while the channel waits for a stop
    rtl = tmp_path / "rtl"
    shutil.copytree(bench.RTL, rtl)
    path = rtl / "hs_sequencer.sv"
    text = path.read_text()
    reset = "      last  <= 1'b0;\n      done  <= 1'b0;\n"
    assert text.count(reset) == 1
    path.write_text(text.replace(reset, "      last  <= 1'b0;\n"))
    _, unknown = bench.run(tmp_path / "run", rtl)
    assert len(unknown) > 0
    assert list(unknown) == ["DONE"]
