"""TDC sample patterns, their decode to a code k and the code's phase xi."""

import numpy as np

STEPS = 20
BITS = 10

# COUNT SELECTION
# Codes below CR_FIRST take CN + 1, codes from CN_FIRST on take CN, and CR lies between.
# The switches sit one code later than the sampler timing alone asks for. The tdc decides
# 8 to 23 ps after REF_B, so in REF every switch falls that much earlier than its code.
CR_FIRST = 9
CN_FIRST = 19

# SAMPLER PHASES
# T[i] looks at ring node P(i), T[5+i] at the crossing of P(i) and P(i+1).
PHASES = np.array([(0.6 * i) % 1.0 for i in range(5)]
                  + [(0.6 * i + 0.05) % 1.0 for i in range(5)])


def ideal_bits(theta):
    """T[9:0] as a list of ten 0/1 values (index i is T[i]) for a phase theta in UI."""
    theta = float(theta) % 1.0
    return [int((theta - phase) % 1.0 < 0.5) for phase in PHASES]


def pattern(bits):
    """Pack T[i] values into an integer, T[i] in bit i."""
    bits = list(bits)
    if len(bits) != BITS or any(b not in (0, 1) for b in bits):
        raise ValueError(f"expected ten 0/1 sampler bits, got {bits!r}")
    return sum(b << i for i, b in enumerate(bits))


# PATTERN TABLE
TABLE = [pattern(ideal_bits((k + 0.5) / STEPS)) for k in range(STEPS)]
_CODE = {p: k for k, p in enumerate(TABLE)}


def decode(word):
    """Code k (0..19) of a sampled word T[9:0].

    A word that is not in the table (a bubble from a sampler that resolved late) takes the
    code whose pattern differs from it in the fewest bits, and the lowest such code on a tie.
    """
    if isinstance(word, (bool, np.bool_)) or not isinstance(word, (int, np.integer)):
        raise TypeError(f"sampler word must be an integer, got {word!r}")
    if not 0 <= word < 1 << BITS:
        raise ValueError(f"sampler word {word} is outside T[9:0]")
    word = int(word)
    if word in _CODE:
        return _CODE[word]
    distances = [bin(word ^ p).count("1") for p in TABLE]
    return int(np.argmin(distances))


def xi(k):
    """Phase of code k inside the DCO period, in UI (the middle of its step)."""
    if not 0 <= k < STEPS:
        raise ValueError(f"TDC code {k} is outside 0..{STEPS - 1}")
    return (k + 0.5) / STEPS


def xi_q16(k):
    """xi(k) in Q0.16, as the logic holds it."""
    xi(k)
    return ((2 * k + 1) * 65536 + 20) // 40


def select_count(k, cr, cn):
    """Count C of the DCO edges at the sample, from CR, CN and the TDC code."""
    if k < CR_FIRST:
        return (cn + 1) % 32
    if k < CN_FIRST:
        return cr % 32
    return cn % 32
