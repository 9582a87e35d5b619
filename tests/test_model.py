import numpy as np
import pytest

from mystic_tick import model
from mystic_tick.figures import lock_error_ui, step_mismatch_pct

K = -1.4e6 / 250e6  # a fine code adds load
G = -1 / K
PRESET = 32.3
NR = 14.4


def settle_cycle(phi_e, limit=0.05):
    """First cycle from which every 16-cycle mean of abs(phi_e) ending there stays below limit."""
    means = np.convolve(np.abs(phi_e), np.ones(16) / 16, mode="valid")
    return int(np.nonzero(means >= limit)[0][-1]) + 16


def test_damping_and_natural_frequency():
    fn, zeta = model.natural_frequency(K, G)
    assert zeta == pytest.approx(1.0)
    assert fn == pytest.approx(250e6 / 32 / (2 * np.pi))


def test_bandwidth_without_delay_matches_plan():
    f3db, peaking = model.bandwidth(K, G, delay=0)
    assert f3db == pytest.approx(3.1e6, rel=0.04)
    assert peaking == pytest.approx(1.3, rel=0.05)


def test_bandwidth_with_loop_delay():
    f3db, peaking = model.bandwidth(K, G)
    assert f3db == pytest.approx(3.43e6, rel=0.02)
    assert peaking == pytest.approx(1.33, rel=0.03)


def test_bandwidth_follows_gain():
    low, _ = model.bandwidth(K, G / 2)
    high, _ = model.bandwidth(K, 2 * G)
    nominal, _ = model.bandwidth(K, G)
    assert low < 0.7 * nominal < nominal < high / 1.4


def test_linear_step_matches_plan():
    phi_e = model.step_response(K, G, PRESET, NR, quantised=False)
    assert phi_e[0] == phi_e[1] == 0.5
    assert phi_e[2] == pytest.approx(0.5 - 0.5 * (model.ALPHA + model.RHO))
    assert phi_e.min() == pytest.approx(-0.072, abs=0.002)
    assert abs(int(phi_e.argmin()) - 60) <= 3
    assert lock_error_ui(phi_e) == pytest.approx(0.014, abs=0.002)
    assert settle_cycle(phi_e) == pytest.approx(101, abs=2)


def test_low_loop_gain_slows_settling():
    slow = model.step_response(K, 0.9 * G, PRESET, NR, quantised=False)
    assert settle_cycle(slow) == pytest.approx(111, abs=2)


def test_doubled_gain_differs_clearly():
    nominal = model.step_response(K, G, PRESET, NR, quantised=False)
    doubled = model.step_response(K, 2 * G, PRESET, NR, quantised=False)
    halved = model.step_response(K, G / 2, PRESET, NR, quantised=False)
    assert step_mismatch_pct(nominal, doubled) > 30
    assert step_mismatch_pct(nominal, halved) > 30


def test_quantised_loop_locks_and_tracks_linear():
    linear = model.step_response(K, G, PRESET, NR, quantised=False)
    for start in (0.0, 0.3, 0.71):
        phi_e = model.step_response(K, G, PRESET, NR, start_phase=start)
        assert lock_error_ui(phi_e) < 0.05
        assert step_mismatch_pct(linear, phi_e) < 20


def test_quantised_loop_takes_up_frequency_error():
    # One code fast at the preset: the loop must add one code of load
    phi_e, rows = model.step_response(K, G, PRESET, NR, n_preset=NR - K, detail=True)
    assert lock_error_ui(phi_e) < 0.05
    assert np.mean([row["fine"] for row in rows[-32:]]) == pytest.approx(PRESET + 1, abs=0.2)


def test_one_cycle_of_arithmetic():
    logic = model.Logic(G=200, fine_preset=32.5, Nr=14.4, phase_offset=0.5)
    assert logic.fine == 32

    # First sample: the reference is placed 0.5 UI ahead, so the code drops to speed up
    row = logic.cycle(k=10, cr=5, cn=4)
    assert row["count"] == 5
    assert row["phi_e"] == 0.5
    assert row["otw"] == 6695  # 32.5 - 200 * (0.5/16 + 0.5/1024) fine codes, Q6.8
    assert row["fine"] == 26

    # Next sample one LSB behind: the proportional step is below one Q6.8 LSB
    row = logic.cycle(k=8, cr=20, cn=19)
    assert logic.phi_r == (5 << 16) + 34406 + 32768 + 943718
    assert row["phi_e"] == -1 / 65536
    assert row["otw"] == 8295
    assert row["fine"] == 32



def test_sigma_delta_carries():
    logic = model.Logic(G=200, fine_preset=32 + 200 / 256, Nr=14.4, phase_offset=0)
    row = logic.cycle(k=10, cr=5, cn=4)
    assert (row["phi_e"], row["otw"], row["fine"]) == (0, 8392, 32)
    row = logic.cycle(k=18, cr=19, cn=18)
    assert (row["phi_e"], row["otw"], row["fine"]) == (-1 / 65536, 8392, 33)


def test_positive_and_negative_errors_move_apart():
    ahead = model.Logic(G=200, fine_preset=32.5, Nr=14.4, phase_offset=0.5)
    behind = model.Logic(G=200, fine_preset=32.5, Nr=14.4, phase_offset=-0.5)
    assert ahead.cycle(k=10, cr=5, cn=4)["otw"] == 8320 - 1625
    assert behind.cycle(k=10, cr=5, cn=4)["otw"] == 8320 + 1625


def test_rails_hold():
    high = model.Logic(G=400, fine_preset=60, Nr=14.4, phase_offset=-15.9)
    row = high.cycle(k=0, cr=0, cn=0)
    assert row["otw"] == (1 << 14) - 1 and row["fine"] == 63
    assert high.integral == (64 << high.INTEGRAL_BITS) - 1
    row = high.cycle(k=0, cr=1, cn=0)
    assert row["otw"] == (1 << 14) - 1 and row["fine"] == 64

    low = model.Logic(G=400, fine_preset=2, Nr=14.4, phase_offset=15.9)
    row = low.cycle(k=0, cr=0, cn=0)
    assert row["otw"] == 0 and row["fine"] == 0 and low.integral == 0


def test_wrap_error():
    assert model.wrap_error(16 << 16) == -(16 << 16)
    assert model.wrap_error((16 << 16) - 1) == (16 << 16) - 1
    assert model.wrap_error(-(17 << 16)) == 15 << 16


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        model.step_response(K, G, PRESET, NR, ratios=np.ones(64))
    with pytest.raises(ValueError):
        model.Logic(G=600, fine_preset=32, Nr=14.4)


# MEASURED TDC EDGES
IDEAL_EDGES = np.arange(20) / 20
PHASES = np.arange(0.0025, 1, 0.005)  # never on an ideal edge


def codes(edges):
    return [model.sample(theta, edges)[0] for theta in PHASES]


def test_ideal_edges_give_the_ideal_codes():
    assert codes(IDEAL_EDGES) == codes(None)
    assert codes(None)[::10] == list(range(20))


def test_shifted_edge_moves_one_boundary():
    edges = IDEAL_EDGES.copy()
    edges[5] += 0.02
    assert model.sample(0.26, None)[0] == 5
    assert model.sample(0.26, edges)[0] == 4
    assert model.sample(0.275, edges)[0] == 5
    changed = [theta for theta, a, b in zip(PHASES, codes(None), codes(edges)) if a != b]
    assert min(changed) > 0.25 and max(changed) < 0.27


def test_swapped_edges_are_caught():
    edges = IDEAL_EDGES.copy()
    edges[[3, 4]] = edges[[4, 3]]
    assert model.sample(0.175, edges)[0] != 3
    assert codes(edges) != codes(None)
    ideal = model.step_response(K, G, PRESET, NR, edges=IDEAL_EDGES, start_phase=0.3)
    swapped = model.step_response(K, G, PRESET, NR, edges=edges, start_phase=0.3)
    assert not np.array_equal(ideal, swapped)


def test_common_edge_shift_reads_as_a_phase_offset():
    # All edges 0.03 UI late: sampling at theta reads like the ideal TDC at theta - 0.03
    edges = IDEAL_EDGES + 0.03
    assert [model.sample(t, edges)[0] for t in PHASES] == \
        [model.sample((t - 0.03) % 1, None)[0] for t in PHASES]


def test_step_response_with_ideal_edges_matches_ideal_path():
    for start in (0.0125, 0.3125, 0.7125):
        ideal = model.step_response(K, G, PRESET, NR, start_phase=start)
        measured = model.step_response(K, G, PRESET, NR, start_phase=start, edges=IDEAL_EDGES)
        assert np.array_equal(ideal, measured)


def test_code_phase():
    assert model.code_phase(0) == 0.025
    assert model.code_phase(19) == 0.975
    edges = IDEAL_EDGES.copy()
    edges[0], edges[1], edges[19] = 0.01, 0.07, 0.96
    assert model.code_phase(0, edges) == pytest.approx(0.04)
    assert model.code_phase(19, edges) == pytest.approx(0.985)
    with pytest.raises(ValueError):
        model.code_phase(20, edges)


@pytest.mark.parametrize("bad", [IDEAL_EDGES[:19], np.r_[IDEAL_EDGES[:19], np.nan],
                                 IDEAL_EDGES + np.r_[np.zeros(19), 0.2], np.ones((20, 2))])
def test_garbled_edges_raise(bad):
    with pytest.raises(ValueError):
        model.measured_edges(bad)
    with pytest.raises(ValueError):
        model.step_response(K, G, PRESET, NR, edges=bad)


def test_step_response_runs_the_given_logic():
    calls = []

    class Recording(model.Logic):
        def cycle(self, k, cr, cn):
            calls.append((k, cr, cn))
            return super().cycle(k, cr, cn)

    phi_e = model.step_response(K, G, PRESET, NR, cycles=12, logic=Recording)
    assert len(calls) == 12
    assert np.array_equal(phi_e, model.step_response(K, G, PRESET, NR, cycles=12))
