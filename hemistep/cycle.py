"""Cycle-level description of one conversion, as the channel performs it."""

import math

PERIOD = 5e-9
BITS = 8


def next_rising_after_fall(time, period=PERIOD, clock_delay=0.0):
    """Edge at which Y follows X: the first falling edge after time, then the rising edge after it.

    Rising edges lie at clock_delay + k * period, falling edges half a period later.
    """
    fall = clock_delay + period / 2 + period * math.floor((time - clock_delay - period / 2) / period + 1)
    return fall + period / 2


def convert(stop, gain=2.0, offset=0.0, period=PERIOD, cycles=BITS, clock_delay=0.0):
    """Counts N_1..N_cycles and the code for a stop at time stop.

    Each residue is doubled to gain * residue + offset, and the end of that pulse starts the next cycle.
    """
    sync = next_rising_after_fall(stop, period, clock_delay)
    residues, counts = [sync - stop], []
    for _ in range(cycles):
        end = sync + gain * residues[-1] + offset
        following = next_rising_after_fall(end, period, clock_delay)
        counts.append(round((following - sync) / period))
        residues.append(following - end)
        sync = following
    return counts, code_of(counts), residues


def code_of(counts):
    """CODE = sum of (-1)^(i-1) N_i 2^(8-i), modulo 256."""
    total = sum((-1) ** index * count * 2 ** (BITS - 1 - index) for index, count in enumerate(counts))
    return total % 2**BITS
