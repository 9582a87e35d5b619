import re
from pathlib import Path

import numpy as np
import pytest

from mystic_tick import tdc_code


def rtl_pattern(code):
    # Independent port of the logic's table: sampler i switches at 12*i/20 UI, 5+i at (12*i+1)/20
    bits = 0
    for i in range(10):
        edge = (12 * i) % 20 if i < 5 else (12 * (i - 5) + 1) % 20
        bits |= int((code + 20 - edge) % 20 < 10) << i
    return bits


def test_table_matches_logic():
    assert tdc_code.TABLE == [rtl_pattern(k) for k in range(20)]


def test_known_pattern():
    # theta = 0.025: T0, T1, T3, T6, T8 high
    assert tdc_code.TABLE[0] == 0b0101001011


def test_fine_grid_decodes_to_floor():
    for theta in np.arange(0.0005, 1, 0.001):
        word = tdc_code.pattern(tdc_code.ideal_bits(theta))
        assert tdc_code.decode(word) == int(np.floor(20 * theta))


def test_swapped_bit_order_is_caught():
    wrong = 0
    for k, word in enumerate(tdc_code.TABLE):
        reversed_word = int(f"{word:010b}"[::-1], 2)
        wrong += tdc_code.decode(reversed_word) != k
    assert wrong >= 15


def test_single_bubble_stays_near():
    for k, word in enumerate(tdc_code.TABLE):
        for bit in range(10):
            bubbled = word ^ (1 << bit)
            decoded = tdc_code.decode(bubbled)
            distances = [bin(bubbled ^ p).count("1") for p in tdc_code.TABLE]
            assert decoded == distances.index(min(distances))
            assert (decoded - k) % 20 in (0, 1, 2, 18, 19)


def test_tie_takes_lowest_code():
    # All-zero and all-one words are nearest to several codes at once
    for word in (0, 1023):
        distances = [bin(word ^ p).count("1") for p in tdc_code.TABLE]
        assert tdc_code.decode(word) == distances.index(min(distances))
    assert tdc_code.decode(0) == 3
    assert tdc_code.decode(1023) == 1


@pytest.mark.parametrize("word", [-1, 1024, 3.0, "12", None, True])
def test_garbage_word_raises(word):
    with pytest.raises((ValueError, TypeError)):
        tdc_code.decode(word)


@pytest.mark.parametrize("bits", [[1] * 9, [0, 1, 2, 0, 1, 0, 1, 0, 1, 0]])
def test_garbage_bits_raise(bits):
    with pytest.raises(ValueError):
        tdc_code.pattern(bits)


def test_xi():
    assert tdc_code.xi(0) == pytest.approx(0.025)
    assert tdc_code.xi(19) == pytest.approx(0.975)
    assert tdc_code.xi_q16(0) == 1638
    assert tdc_code.xi_q16(19) == 63898
    with pytest.raises(ValueError):
        tdc_code.xi(20)


def test_count_selection():
    assert tdc_code.select_count(0, cr=9, cn=31) == 0
    assert tdc_code.select_count(8, cr=9, cn=4) == 5
    assert tdc_code.select_count(9, cr=9, cn=4) == 9
    assert tdc_code.select_count(18, cr=9, cn=4) == 9
    assert tdc_code.select_count(19, cr=9, cn=4) == 4


def test_rtl_compares_at_the_same_codes():
    source = (Path(__file__).parent.parent / "rtl" / "adpll_phase_detect.sv").read_text()
    compares = [int(value) for value in re.findall(r"tdc_code_o < 5'd(\d+)", source)]
    assert compares == [tdc_code.CR_FIRST, tdc_code.CN_FIRST]
