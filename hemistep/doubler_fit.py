"""Doubler gain and residual from the widths that the doubler bench measures."""

import os
import re
import sys

import numpy as np

COUNT = 24
GOLDEN = 0.6180339887
LINE = re.compile(r"^\s*(win|wout|energy)(\d+)\s*=\s*(\S+)", re.MULTILINE)


def bench_widths(count=COUNT):
    """Input widths of the bench in seconds, 2.5 ns + 5 ns * frac(k * 0.618), k = 1 to count."""
    return np.array([2.5e-9 + 5e-9 * ((k * GOLDEN) % 1.0) for k in range(1, count + 1)])


def fit(width_in, width_out):
    """Straight-line fit of output against input width: gain, offset and rms residual."""
    width_in = np.asarray(width_in, dtype=float)
    width_out = np.asarray(width_out, dtype=float)
    if width_in.shape != width_out.shape or width_in.ndim != 1 or len(width_in) < 3:
        raise ValueError("need two equal lists of at least 3 widths")
    if not (np.all(np.isfinite(width_in)) and np.all(np.isfinite(width_out))):
        raise ValueError("widths must be finite numbers")

    design = np.column_stack([width_in, np.ones_like(width_in)])
    (gain, offset), *_ = np.linalg.lstsq(design, width_out, rcond=None)
    residual = width_out - (gain * width_in + offset)
    return gain, offset, float(np.sqrt(np.mean(residual**2)))


def read_record(path, count=COUNT):
    """Input and output widths (seconds) and pulse energies (pJ) from a run log, index 1 to count, each once."""
    with open(path) as log:
        text = log.read()

    found = {"win": {}, "wout": {}, "energy": {}}
    for name, index, value in LINE.findall(text):
        index = int(index)
        if index in found[name]:
            raise ValueError(f"{name}{index} appears more than once in {path}")
        try:
            found[name][index] = float(value)
        except ValueError:
            raise ValueError(f"{name}{index} is not a number in {path}: {value}") from None

    wanted = set(range(1, count + 1))
    for name, values in found.items():
        missing = sorted(wanted - set(values))
        extra = sorted(set(values) - wanted)
        if missing or extra:
            raise ValueError(f"{path}: {name} missing {missing}, unexpected {extra}")

    record = {name: np.array([values[k] for k in range(1, count + 1)]) for name, values in found.items()}
    if np.any(record["win"] <= 0) or np.any(record["wout"] <= 0):
        raise ValueError(f"{path}: a width is zero or negative")
    if np.any(record["energy"] <= 0):
        raise ValueError(f"{path}: a pulse energy is zero or negative")
    return record


def read_widths(path, count=COUNT):
    """Input and output widths (seconds) from a run log."""
    record = read_record(path, count)
    return record["win"], record["wout"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        raise SystemExit("give a run log, or set SIGNOFF_DIR")

    record = read_record(path)
    gain, offset, residual = fit(record["win"], record["wout"])
    print(f"gain = {gain:.5f}")
    print(f"residual_ps = {residual * 1e12:.3f}")
    print(f"offset_ns = {offset * 1e9:.4f}")

    # energy of one doubling, a fixed part and a part that grows with the residue
    per_second, fixed, _ = fit(record["win"], record["energy"])
    print(f"energy_fixed_pj = {fixed:.4f}")
    print(f"energy_per_ns_pj = {per_second * 1e-9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
