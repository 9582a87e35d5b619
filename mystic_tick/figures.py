"""Loop figures from phase-error traces, one value per REF cycle in UI."""

import numpy as np

WINDOW = 16
HELD = 32
COMPARED = 64


def _trace(values, least, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name}: expected one value per REF cycle, got shape {values.shape}")
    if values.size < least:
        raise ValueError(f"{name}: {values.size} cycles, at least {least} needed")
    if not np.all(np.isfinite(values[:least])):
        raise ValueError(f"{name}: trace has NaN or infinite values")
    return values[:least]


def lock_error_ui(phi_e, cycles=180):
    """Largest 16-cycle mean of abs(phi_e) over the last 32 of the first `cycles` cycles.

    Cycle 0 is the first sample after the phase step. The windows start at cycles-32 through
    cycles-16, so all 17 of them lie inside cycles-32 .. cycles-1.
    """
    error = np.abs(_trace(phi_e, cycles, "phi_e"))
    if cycles < HELD:
        raise ValueError(f"cycles must be at least {HELD}")
    held = error[cycles - HELD:]
    means = np.convolve(held, np.ones(WINDOW) / WINDOW, mode="valid")
    return float(means.max())


def step_mismatch_pct(model_phi_e, loop_phi_e):
    """R.m.s. difference of two step responses over cycles 0..63, relative to the model's r.m.s.

    Dividing by the model's own r.m.s. rather than by the step keeps a loop with twice or half
    the gain well above a 20 % limit.
    """
    model = _trace(model_phi_e, COMPARED, "model_phi_e")
    loop = _trace(loop_phi_e, COMPARED, "loop_phi_e")
    scale = np.sqrt(np.mean(model ** 2))
    if scale == 0:
        raise ValueError("model_phi_e is zero over the compared cycles")
    return float(100 * np.sqrt(np.mean((loop - model) ** 2)) / scale)


def count_slips(phi_e, cycles, limit=0.5):
    """Cycles whose phi_e moved by more than `limit` UI from the cycle before.

    A wrong count reads as a jump of a whole UI, far above what the loop corrects in one cycle.
    """
    error = _trace(phi_e, cycles, "phi_e")
    return int(np.count_nonzero(np.abs(np.diff(error)) > limit))


def correction_ui(phi_e, cycles):
    """Fall of phi_e from the first to the last of `cycles` cycles, positive when it corrects."""
    error = _trace(phi_e, cycles, "phi_e")
    return float(error[0] - error[-1])


def sign_ok(model_phi_e, loop_phi_e, cycles):
    """1 when the loop's correction over `cycles` cycles is nonzero and has the model's sign."""
    model = correction_ui(model_phi_e, cycles)
    loop = correction_ui(loop_phi_e, cycles)
    if model == 0:
        raise ValueError("the model makes no correction to compare with")
    return int(loop * model > 0)


def rms_difference_ui(model_phi_e, loop_phi_e, cycles):
    """R.m.s. difference of two traces over their first `cycles` cycles."""
    model = _trace(model_phi_e, cycles, "model_phi_e")
    loop = _trace(loop_phi_e, cycles, "loop_phi_e")
    return float(np.sqrt(np.mean((loop - model) ** 2)))
