"""Reset bench: hs_logic from power-up through a reset in Icarus, and its unknown outputs."""

import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "hs_logic_reset_tb.sv"
TOP = "hs_logic_reset_tb"
RTL = ROOT / "rtl"
SOURCES = ("hs_clock_gate.sv", "hs_counter.sv", "hs_sequencer.sv", "hs_logic.sv")
WIDTH = 15

# out[14:0] from bit 0 up
NAMES = ("SEN", "LAST", "DONE", "RAW_VALID", *(f"RAW[{index}]" for index in range(3)),
         *(f"CODE[{index}]" for index in range(8)))


@dataclass
class Transcript:
    """The testbench's output. samples holds (time, bits) with bit 14 first, and end holds
    (time, samples, unknown bits)."""
    reset: int
    release: int
    samples: list
    end: tuple


def read_transcript(text, source="transcript"):
    """Reads the testbench's output. A line that cannot be read raises ValueError, as do times
    that go back, a missing reset, release or end line, and an end line with the wrong sample count."""
    reset = release = end = None
    samples = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if end is not None or not words:
                raise ValueError
            if words[0] in ("reset", "release") and len(words) == 2:
                moment = int(words[1])
                if words[0] == "reset" and reset is None and not samples:
                    reset = moment
                elif words[0] == "release" and reset is not None and release is None:
                    release = moment
                else:
                    raise ValueError
            elif words[0] == "sample" and len(words) == 3:
                moment, bits = int(words[1]), words[2].lower()
                if reset is None or len(bits) != WIDTH or set(bits) - set("01xz"):
                    raise ValueError
                samples.append((moment, bits))
            elif words[0] == "end" and len(words) == 4:
                end = tuple(int(word) for word in words[1:])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{source}:{number}: cannot read '{line}'") from None
        if len(samples) > 1 and samples[-1][0] <= samples[-2][0] or end and samples and end[0] < samples[-1][0]:
            raise ValueError(f"{source}:{number}: time goes back")
    if end is None:
        raise ValueError(f"{source} has no end line, so the simulation did not finish")
    if reset is None or release is None:
        raise ValueError(f"{source} does not show RSTB falling and rising")
    if not samples or samples[0][0] <= reset or not samples[0][0] < release < samples[-1][0]:
        raise ValueError(f"{source} holds no samples both in reset and after the release")
    if end[1] != len(samples):
        raise ValueError(f"{source} ends after {end[1]} samples but holds {len(samples)}")
    return Transcript(reset, release, samples, end)


def unknown_outputs(transcript):
    """Output bits that are x or z at one or more samples, by name, with the time each was first seen.

    The testbench keeps its own count, and the two must agree."""
    first = {}
    for moment, bits in transcript.samples:
        for index in range(WIDTH):
            if bits[WIDTH - 1 - index] in "xz":
                first.setdefault(NAMES[index], moment)
    if transcript.end[2] != len(first):
        raise ValueError(f"the testbench counts {transcript.end[2]} unknown output bits "
                         f"but its samples show {len(first)}")
    return first


def compile_bench(folder, rtl=RTL):
    """Compiles the testbench and the RTL with Icarus into folder and returns the image."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")

    sources = [Path(rtl) / name for name in SOURCES]
    for path in [*sources, BENCH]:
        if not path.is_file():
            raise RuntimeError(f"{path} is missing")

    # Give every module 1ps/1ps through the command file, because the RTL sets no time unit.
    (folder / "sources.f").write_text("+timescale+1ps/1ps\n")

    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-c", str(folder / "sources.f"), "-s", TOP, "-o", str(image),
               *map(str, sources), str(BENCH)]
    with open(folder / "compile.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status or not image.is_file():
        raise RuntimeError(f"iverilog failed with exit {status}, see {folder / 'compile.log'}")
    return image


def simulate(image, folder):
    """Runs the image and returns its output, which is also kept in folder/transcript.txt."""
    folder = Path(folder)
    with open(folder / "transcript.txt", "w") as transcript, open(folder / "simulation.log", "w") as log:
        status = subprocess.run(["vvp", "-N", str(image)], stdout=transcript, stderr=log,
                                stdin=subprocess.DEVNULL).returncode
    if status:
        raise RuntimeError(f"vvp failed with exit {status}, see {folder / 'simulation.log'}")
    if (folder / "simulation.log").read_text().strip():
        raise RuntimeError(f"vvp wrote to stderr, see {folder / 'simulation.log'}")
    return (folder / "transcript.txt").read_text()


def run(folder, rtl=RTL):
    """Compiles and runs the bench, and returns the transcript and the unknown output bits."""
    folder = Path(folder)
    text = simulate(compile_bench(folder, rtl), folder)
    transcript = read_transcript(text, str(folder / "transcript.txt"))
    return transcript, unknown_outputs(transcript)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise RuntimeError("SIGNOFF_DIR is not set")
    started = children_cpu()
    transcript, unknown = run(os.environ["SIGNOFF_DIR"])
    for name, moment in unknown.items():
        print(f"{name} unknown from {moment / 1000:.3f} ns", file=sys.stderr)
    print(f"samples = {len(transcript.samples)}")
    print(f"cpu_s = {children_cpu() - started:.2f}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
