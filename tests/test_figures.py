import numpy as np
import pytest

from mystic_tick import figures
from mystic_tick.figures import lock_error_ui, step_mismatch_pct

N = np.arange(64)
MODEL = 0.5 * (1 - N / 32) * np.exp(-N / 32)


def test_lock_error_constant():
    assert lock_error_ui(np.full(180, -0.02)) == pytest.approx(0.02)


def test_lock_error_takes_worst_window():
    phi_e = np.zeros(180)
    phi_e[170] = 0.8
    assert lock_error_ui(phi_e) == pytest.approx(0.05)


def test_lock_error_window_ends_both_orders():
    early = np.zeros(180)
    early[148:164] = 0.04
    early[164:180] = 0.01
    late = np.zeros(180)
    late[148:164] = 0.01
    late[164:180] = 0.04
    assert lock_error_ui(early) == pytest.approx(0.04)
    assert lock_error_ui(late) == pytest.approx(0.04)


def test_lock_error_ignores_earlier_cycles():
    phi_e = np.zeros(180)
    phi_e[147] = 10.0
    phi_e[180 - 32] = 0.32
    assert lock_error_ui(phi_e) == pytest.approx(0.02)


def test_lock_error_uses_first_cycles_only():
    phi_e = np.zeros(200)
    phi_e[185] = 5.0
    assert lock_error_ui(phi_e, 180) == 0


@pytest.mark.parametrize("bad", [np.zeros(179), np.r_[np.zeros(170), np.nan, np.zeros(9)],
                                 np.zeros((180, 2)), []])
def test_lock_error_bad_input_raises(bad):
    with pytest.raises(ValueError):
        lock_error_ui(bad)


def test_mismatch_review_cases():
    double = 0.5 * (1.207 * np.exp(-0.107 * N) - 0.207 * np.exp(-0.0183 * N))
    half = 0.5 * np.exp(-N / 64) * (np.cos(N / 64) - np.sin(N / 64))
    assert step_mismatch_pct(MODEL, double) == pytest.approx(42, abs=3)
    assert step_mismatch_pct(MODEL, half) == pytest.approx(57, abs=3)


def test_mismatch_known_scales():
    assert step_mismatch_pct(MODEL, MODEL) == 0
    assert step_mismatch_pct(MODEL, 2 * MODEL) == pytest.approx(100)
    assert step_mismatch_pct(2 * MODEL, MODEL) == pytest.approx(50)
    assert step_mismatch_pct(MODEL, -MODEL) == pytest.approx(200)


def test_mismatch_uses_64_cycles():
    loop = np.r_[MODEL, np.full(100, 9.0)]
    assert step_mismatch_pct(np.r_[MODEL, np.zeros(100)], loop) == 0


@pytest.mark.parametrize("bad", [MODEL[:63], np.r_[MODEL[:10], np.nan, MODEL[11:]]])
def test_mismatch_bad_input_raises(bad):
    with pytest.raises(ValueError):
        step_mismatch_pct(MODEL, bad)
    with pytest.raises(ValueError):
        step_mismatch_pct(bad, MODEL)


def test_mismatch_zero_model_raises():
    with pytest.raises(ValueError):
        step_mismatch_pct(np.zeros(64), MODEL)


# COUNT AND CORRECTION OF A SHORT RUN
def test_count_slips_finds_whole_ui_jumps():
    clean = 0.5 * np.exp(-np.arange(10) / 8)
    assert figures.count_slips(clean, 10) == 0
    slipped = clean.copy()
    slipped[4:] += 1.0
    assert figures.count_slips(slipped, 10) == 1
    slipped[7:] -= 1.0
    assert figures.count_slips(slipped, 10) == 2


def test_count_slips_ignores_later_cycles_and_fails_on_short_trace():
    trace = np.zeros(12)
    trace[11] = 1.0
    assert figures.count_slips(trace, 10) == 0
    with pytest.raises(ValueError):
        figures.count_slips(np.zeros(5), 10)
    with pytest.raises(ValueError):
        figures.count_slips([0.0, np.nan] + [0.0] * 8, 10)


def test_correction_sign():
    falling = 0.5 * np.exp(-np.arange(10) / 8)
    assert figures.correction_ui(falling, 10) == pytest.approx(0.5 - 0.5 * np.exp(-9 / 8))
    assert figures.correction_ui(-falling, 10) < 0
    assert figures.correction_ui(falling[::-1], 10) < 0


def test_sign_ok_both_orders():
    falling = 0.5 * np.exp(-np.arange(10) / 8)
    assert figures.sign_ok(falling, 0.9 * falling, 10) == 1
    assert figures.sign_ok(falling, falling[::-1], 10) == 0
    assert figures.sign_ok(-falling, -falling, 10) == 1
    assert figures.sign_ok(-falling, falling, 10) == 0
    assert figures.sign_ok(falling, np.full(10, 0.5), 10) == 0
    with pytest.raises(ValueError):
        figures.sign_ok(np.full(10, 0.5), falling, 10)


def test_rms_difference():
    base = np.zeros(12)
    other = np.r_[np.full(10, 0.02), np.full(2, 5.0)]
    assert figures.rms_difference_ui(base, other, 10) == pytest.approx(0.02)
    assert figures.rms_difference_ui(other, base, 10) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        figures.rms_difference_ui(base[:9], other, 10)
