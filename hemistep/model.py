"""Cycle model of the channel: doubler gain, offset and periodic error, and the line's jitter."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from .cycle import BITS, PERIOD, code_of, next_rising_after_fall
from .fine_code import FULL, errors, ideal_code, wrap

LSB = PERIOD / FULL
HARMONICS = 2

# The cycle equations hold for a doubler inside its gain row, so a record outside it is refused.
GAIN_RANGE = (1.98, 2.02)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Doubler:
    """Output width = gain * width + offset + periodic error, whose period is two cell delays."""

    gain: float
    offset: float
    period: float
    cosines: tuple = ()
    sines: tuple = ()

    def error(self, width):
        angle = 2 * np.pi * np.asarray(width, dtype=float) / self.period
        total = np.zeros_like(angle)
        for order, (cosine, sine) in enumerate(zip(self.cosines, self.sines), start=1):
            total = total + cosine * np.cos(order * angle) + sine * np.sin(order * angle)
        return total

    def output(self, width):
        return self.gain * width + self.offset + self.error(width)

    def periodic_rms(self):
        return math.sqrt(sum(c * c + s * s for c, s in zip(self.cosines, self.sines)) / 2)


@dataclass(frozen=True)
class Delays:
    """Delays of the gates around the doublers, and of each doubler from IN to OUT, in seconds."""

    clock: float = 0.0
    clock_to_y: float = 0.0
    stop_to_x: float = 0.0
    x_to_r: float = 0.0
    y_to_r: float = 0.0
    ain_rise: float = 0.0
    ain_fall: float = 0.0
    bin_rise: float = 0.0
    bin_fall: float = 0.0
    tb_to_x: float = 0.0
    doubler: float = 0.0


@dataclass(frozen=True)
class Channel:
    """Doublers A and B, the cell delay, the rms jitter of one cell crossing and the loop's delays."""

    first: Doubler
    second: Doubler
    cell_delay: float
    jitter: float = 0.0
    delays: Delays = Delays()
    period: float = PERIOD
    cycles: int = BITS


@dataclass
class Conversion:
    counts: list
    code: int
    residues: list = field(default_factory=list)
    errors_first: list = field(default_factory=list)
    errors_second: list = field(default_factory=list)


def doubling_jitter(channel, width, rng):
    """A front crosses width / tau cells forward and as many back, each adding its own jitter."""
    if rng is None or channel.jitter == 0:
        return 0.0
    return rng.normal(0.0, channel.jitter * math.sqrt(2 * max(width, 0.0) / channel.cell_delay))


def convert(channel, phase, rng=None):
    """One conversion of a stop at phase (0 to 1) after a rising edge of CLK."""
    period, delay = channel.period, channel.delays

    def following_y(x):
        # Y at the first rising CKG edge at least half a period after X
        return next_rising_after_fall(x, period, delay.clock) + delay.clock_to_y

    x = phase * period + delay.stop_to_x
    y = following_y(x)
    result = Conversion([], 0)
    for _ in range(channel.cycles):
        # R = X xor Y gates AIN, doubled by A
        rise = x + delay.x_to_r + delay.ain_rise
        width_a = y + delay.y_to_r + delay.ain_fall - rise
        end_a = rise + delay.doubler + channel.first.output(width_a) + doubling_jitter(channel, width_a, rng)

        # BIN from the fall of R until A's pulse ends, doubled by B
        rise = y + delay.y_to_r + delay.bin_rise
        width_b = end_a + delay.bin_fall - rise
        end_b = rise + delay.doubler + channel.second.output(width_b) + doubling_jitter(channel, width_b, rng)

        # TB falls and toggles X
        x = end_b + delay.tb_to_x
        following = following_y(x)
        result.counts.append(round((following - y) / period))
        result.residues.append(width_a)
        result.errors_first.append(float(channel.first.error(width_a)))
        result.errors_second.append(float(channel.second.error(width_b)))
        y = following

    result.code = code_of(result.counts)
    return result


def codes(channel, phases, rng=None):
    return [convert(channel, phase, rng).code for phase in phases]


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values**2)))


def code_offset(model_codes, transistor_codes):
    """Mean difference of the transistors' codes from the model's, in LSB, wrapped about zero."""
    differences = [wrap(t - m) for m, t in zip(model_codes, transistor_codes)]
    return sum(differences) / len(differences)


def agreement(model_rms, transistor_rms):
    """Difference of the two fine-code rms errors over the larger of 25 % of the transistors' and 0.5 LSB."""
    allowed = max(0.25 * transistor_rms, 0.5)
    return abs(model_rms - transistor_rms) / allowed


def precision(channel, trials=4000, seed=1):
    """Single-shot rms error of a Start and Stop pair in seconds, and of one channel.

    Each trial draws the two stop phases and the jitter of every doubling. A channel's error is its
    code against the ideal, so quantization, periodic error and jitter are all in it.
    """
    rng = np.random.default_rng(seed)
    phases = rng.random((trials, 2))
    found = np.empty((trials, 2))
    for trial in range(trials):
        for side in range(2):
            phase = phases[trial, side]
            found[trial, side] = wrap(convert(channel, phase, rng).code - ideal_code(phase))
    pair = (found[:, 1] - found[:, 0]) * LSB
    single = (found[:, 0] - found[:, 0].mean()) * LSB
    return float(np.std(pair)), float(np.std(single))


def transfer(channel, steps=16):
    """Codes at steps phases an LSB, with the DNL and INL of each code in LSB.

    A code's width is the share of phases that give it. The INL of a code is the running sum of the
    DNL, taken from the top code down because the code falls as the stop comes later.
    """
    count = FULL * steps
    phases = (np.arange(count) + 0.5) / count
    found = np.array(codes(channel, phases))
    widths = np.bincount(found, minlength=FULL) / steps
    dnl = widths - 1
    order = np.arange(FULL - 1, -1, -1)
    inl = np.cumsum(dnl[order])
    inl = inl - inl.mean()
    return phases, found, dnl, dict(zip(order, inl))


def phase_errors(channel, phases):
    """Code error of each phase against the ideal after one offset over all, in LSB."""
    return errors(codes(channel, phases), list(phases))


def correlation(channel, phases):
    """Correlation of A's and B's periodic errors over every cycle of the given stops."""
    first, second = [], []
    for phase in phases:
        result = convert(channel, phase)
        first += result.errors_first
        second += result.errors_second
    if np.std(first) == 0 or np.std(second) == 0:
        return 0.0
    return float(np.corrcoef(first, second)[0, 1])


# Parameters from block simulations

def fit_doubler(width_in, width_out, period_guess, span=0.3, harmonics=HARMONICS):
    """Gain, offset and periodic error of a doubler record, with the rms left after the fit.

    The period is searched within span of period_guess, two cell delays of the schematic cell,
    first on a grid and then by scipy's bounded search around the best grid point.
    """
    width_in = np.asarray(width_in, dtype=float)
    width_out = np.asarray(width_out, dtype=float)
    if width_in.shape != width_out.shape or width_in.ndim != 1 or len(width_in) < 2 * harmonics + 4:
        raise ModelError(f"a doubler record needs two equal lists of at least {2 * harmonics + 4} widths")
    if not (np.all(np.isfinite(width_in)) and np.all(np.isfinite(width_out))):
        raise ModelError("a doubler record holds a width that is not a number")
    if np.any(width_in <= 0) or np.any(width_out <= 0):
        raise ModelError("a doubler record holds a zero or negative width")
    if not period_guess > 0:
        raise ModelError(f"the period guess {period_guess} is not positive")

    def design(period):
        angle = 2 * np.pi * width_in / period
        columns = [width_in, np.ones_like(width_in)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(order * angle), np.sin(order * angle)]
        return np.column_stack(columns)

    def solve(period):
        matrix = design(period)
        scale = np.abs(matrix).max(axis=0)
        coefficients, *_ = np.linalg.lstsq(matrix / scale, width_out, rcond=None)
        coefficients = coefficients / scale
        return coefficients, rms(width_out - matrix @ coefficients)

    grid = np.linspace((1 - span) * period_guess, (1 + span) * period_guess, 601)
    misfits = [solve(period)[1] for period in grid]
    best = int(np.argmin(misfits))
    step = grid[1] - grid[0]
    # searched in units of the guess, because the search's tolerance is absolute
    search = optimize.minimize_scalar(lambda share: solve(share * period_guess)[1], method="bounded",
                                      bounds=((grid[best] - step) / period_guess, (grid[best] + step) / period_guess),
                                      options={"xatol": 1e-7})
    period = float(search.x) * period_guess
    coefficients, left = solve(period)
    doubler = Doubler(gain=float(coefficients[0]), offset=float(coefficients[1]), period=period,
                      cosines=tuple(float(c) for c in coefficients[2::2]),
                      sines=tuple(float(s) for s in coefficients[3::2]))
    return doubler, left


def check_doubler(doubler):
    """Problems that keep the cycle equations from holding for this doubler, as plain text."""
    problems = []
    low, high = GAIN_RANGE
    if not low <= doubler.gain <= high:
        problems.append(f"doubler gain {doubler.gain:.4f} is outside {low} to {high}")
    if not doubler.period > 0:
        problems.append(f"period of the periodic error {doubler.period} is not positive")
    return problems


def stage_jitter(noise_v, slope_rise, slope_fall):
    """Jitter of one cell crossing, output noise over the edge's slope, rms of the two edges.

    An estimate: ngspice has no periodic noise analysis, so the noise is taken with the stage held
    at its switching point, where its gain and its noise are highest.
    """
    if not (noise_v > 0 and slope_rise > 0 and slope_fall > 0):
        raise ModelError("noise and slopes must be positive numbers")
    return math.sqrt(((noise_v / slope_rise) ** 2 + (noise_v / slope_fall) ** 2) / 2)
