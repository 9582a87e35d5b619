import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import behavioural_loop as behavioural  # noqa: E402

VDD = 0.7


# PERIOD LAW
def test_period_law_recovers_a_quadratic():
    t0, tf, tf2 = 270e-12, 0.12e-12, 0.5e-15
    codes = np.array([16, 41, 48])
    law = behavioural.fit_period_law(codes, 1 / (t0 + tf * codes + tf2 * codes ** 2))
    assert law["t0"] == pytest.approx(t0, rel=1e-9)
    assert law["tf"] == pytest.approx(tf, rel=1e-6)
    assert law["tf2"] == pytest.approx(tf2, rel=1e-5)
    assert law["ratios"][30] == pytest.approx(1 / ((t0 + 30 * tf + 900 * tf2) * 250e6))
    assert law["ratios"].shape == (65,)


def test_period_law_order_does_not_matter_and_two_codes_give_a_line():
    frequencies = [3.66e9, 3.60e9, 3.61e9]
    a = behavioural.fit_period_law([16, 41, 48], frequencies)
    b = behavioural.fit_period_law([48, 16, 41], frequencies[::-1][:1] + frequencies[:2])
    assert a["tf"] == pytest.approx(b["tf"]) and a["tf2"] == pytest.approx(b["tf2"])
    line = behavioural.fit_period_law([16, 48], [3.66e9, 3.61e9])
    assert line["tf2"] == 0
    assert line["tf"] == pytest.approx((1 / 3.61e9 - 1 / 3.66e9) / 32)


@pytest.mark.parametrize("codes, frequencies", [([16], [3.6e9]), ([16, 16], [3.6e9, 3.5e9]),
                                                ([16, 48], [3.6e9, np.nan]),
                                                ([16, 48], [3.6e9, 0.0]), ([16, 48], [3.6e9])])
def test_period_law_garbled_input_raises(codes, frequencies):
    with pytest.raises(ValueError):
        behavioural.fit_period_law(codes, frequencies)


# COUNTER FIT
PERIOD = 280e-12
STEP = 0.25e-12


def ramp(time_s, starts, rising, duration):
    """0/VDD wave with linear edges of the given duration starting at each time."""
    wave = np.zeros_like(time_s) if rising[0] else np.full_like(time_s, VDD)
    for start, up in zip(starts, rising):
        shape = np.clip((time_s - start) / duration, 0, 1)
        wave = np.where(time_s >= start, VDD * shape if up else VDD * (1 - shape), wave)
    return wave


def counter_waves(delays, ramp_s=10e-12, lag=(30e-12, 24e-12), cycles=8):
    time_s = np.arange(0, (cycles + 1) * PERIOD, STEP)
    edges = 50e-12 + PERIOD * np.arange(cycles)
    clock_ramp = 20e-12
    clock_starts = np.sort(np.r_[edges, edges + PERIOD / 2])
    clock = ramp(time_s, clock_starts, [n % 2 == 0 for n in range(clock_starts.size)], clock_ramp)

    # P0 crosses mid-rail lag before the clock does, with a slower edge
    source_ramp = 40e-12
    source_starts = np.sort(np.r_[edges - lag[0], edges + PERIOD / 2 - lag[1]]) \
        + clock_ramp / 2 - source_ramp / 2
    source = ramp(time_s, source_starts, [n % 2 == 0 for n in range(source_starts.size)],
                  source_ramp)

    # Output midpoints sit `delay` after the clock's midpoint
    crossing = edges + clock_ramp / 2
    outputs = []
    for bit, delay in enumerate(delays):
        toggles = crossing[(np.arange(cycles) % (1 << bit)) == 0] + delay - ramp_s / 2
        outputs.append(ramp(time_s, toggles, [n % 2 == 0 for n in range(len(toggles))], ramp_s))
    return time_s, source, clock, np.array(outputs)


def test_counter_fit_known_delays_both_orders():
    for delays, lag in (([12e-12, 9e-12, 15e-12], (30e-12, 24e-12)),
                        ([15e-12, 12e-12, 9e-12], (24e-12, 30e-12))):
        fit = behavioural.fit_counter(*counter_waves(delays, lag=lag), VDD)
        assert fit["delay"] == pytest.approx(delays, abs=0.3e-12)
        assert fit["tedge"] == pytest.approx(10e-12, rel=0.05)
        assert fit["tclk"] == pytest.approx([d - 1e-12 - fit["tedge"] / 2 for d in delays])
        assert fit["lag"][True] == pytest.approx(lag[0], abs=0.3e-12)
        assert fit["lag"][False] == pytest.approx(lag[1], abs=0.3e-12)
        assert fit["ckv_edge"] == pytest.approx(20e-12, rel=0.05)
        assert fit["lag_rise"] == pytest.approx(lag[0] - fit["ckv_edge"] / 2)
        assert fit["period"] == pytest.approx(PERIOD, rel=1e-3)


def test_counter_fit_fails_on_a_dead_output_or_a_dead_clock():
    time_s, source, clock, outputs = counter_waves([12e-12, 9e-12])
    dead = outputs.copy()
    dead[1] = 0.0
    with pytest.raises(ValueError):
        behavioural.fit_counter(time_s, source, clock, dead, VDD)
    with pytest.raises(ValueError):
        behavioural.fit_counter(time_s, source, np.zeros_like(clock), outputs, VDD)
    with pytest.raises(ValueError):
        behavioural.fit_counter(time_s, np.zeros_like(source), clock, outputs, VDD)


def test_counter_fit_rejects_an_output_late_by_half_a_period():
    time_s, source, clock, outputs = counter_waves([12e-12, 0.6 * PERIOD])
    with pytest.raises(ValueError):
        behavioural.fit_counter(time_s, source, clock, outputs, VDD)


# DEVICE COUNT
def test_finfet_count_follows_the_hierarchy(tmp_path):
    cell = tmp_path / "pair.spice"
    cell.write_text(".subckt pair a b\nN1 a b 0 0 nmos_lvt\nN2 a b 1 1 pmos_lvt\n.ends\n")
    deck = f"""* test
.include "{cell}"
.subckt quad a b
x1 a b pair
x2 a
+ b pair
.ends
xtop 1 2 quad
x3 1 2 pair
Nalone 1 2 0 0 nmos_lvt
* N9 commented out
a1 [1] [2] bridge
"""
    assert behavioural.finfet_count(deck) == 7
    assert behavioural.xspice_count(deck) == 1


# LOOP BENCH
def loop_bench():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
    spec = importlib.util.spec_from_file_location("loop_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_band_sweep_guesses_from_the_corner_law(monkeypatch, tmp_path):
    from mystic_tick import dco_runs, plant
    bench = loop_bench()
    law = plant.BandLaw.slow()
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    seen = {}

    def frequencies(codes, folder, workers=1, guess_hz=None):
        seen[Path(folder).name] = (list(codes), list(guess_hz))
        return np.array([law.frequency(*code) for code in codes])

    monkeypatch.setattr(dco_runs, "frequencies", frequencies)
    monkeypatch.setattr(bench, "context_frequency", lambda band, folder: law.frequency(band, 32))
    op = bench.find_operating_point(tmp_path)
    codes, guesses = seen["sweep"]
    assert guesses == pytest.approx([law.frequency(*code) for code in codes], rel=1e-9)
    # The slow law puts 3.6 GHz lower in code than the typical one does
    assert op["band"] < min(c for c in range(128)
                            if plant.BandLaw.typical().frequency(c, 32) < 3.6e9)
    assert 8 <= op["fine"] <= 56


def fake_context(monkeypatch, collapses):
    """ngspice replaced by a run that collapses on the decks collapses() picks, and every
    context run read back as a 3.6 GHz ring."""
    from mystic_tick import spice
    decks = []
    period = 1 / 3.6e9

    def run(deck, folder, name):
        decks.append(deck)
        if collapses(deck):
            raise spice.SimulationError(f"{folder}: ngspice failed: ['Timestep too small']")
        return ""

    time_s = np.arange(0, 2.5e-9, period / 100)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read_wrdata",
                        lambda path, columns: (time_s, np.sin(2 * np.pi * time_s / period)[:, None]))
    return decks


def test_context_run_is_repeated_with_breakpoints_after_a_collapse(monkeypatch, tmp_path, capsys):
    bench = loop_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    decks = fake_context(monkeypatch, lambda deck: "vbreak" not in deck)
    assert bench.context_frequency(72, tmp_path) == pytest.approx(3.6e9, rel=1e-3)
    assert len(decks) == 2 and "vbreak" in decks[1] and "chgtol" not in decks[1]
    out = capsys.readouterr().out
    assert "context_run_breakpoints = 1" in out and "context_run_tight = 0" in out


def test_context_run_is_repeated_tight_after_a_second_collapse(monkeypatch, tmp_path, capsys):
    bench = loop_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    decks = fake_context(monkeypatch, lambda deck: ".options chgtol=1e-17" not in deck)
    assert bench.context_frequency(72, tmp_path) == pytest.approx(3.6e9, rel=1e-3)
    assert len(decks) == 3 and ".options chgtol=1e-17" in decks[2] and "vbreak" in decks[2]
    assert "context_run_tight = 1" in capsys.readouterr().out


def test_context_run_that_keeps_collapsing_fails(monkeypatch, tmp_path):
    from mystic_tick import spice
    bench = loop_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    decks = fake_context(monkeypatch, lambda deck: True)
    with pytest.raises(spice.SimulationError, match="too small"):
        bench.context_frequency(72, tmp_path)
    assert len(decks) == 3


def test_context_run_that_passes_runs_once_without_breakpoints(monkeypatch, tmp_path, capsys):
    bench = loop_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    decks = fake_context(monkeypatch, lambda deck: False)
    assert bench.context_frequency(57, tmp_path) == pytest.approx(3.6e9, rel=1e-3)
    assert len(decks) == 1 and "vbreak" not in decks[0] and "chgtol" not in decks[0]
    out = capsys.readouterr().out
    assert "context_run_breakpoints = 0" in out and "context_run_tight = 0" in out


def test_context_run_other_failures_are_not_retried(monkeypatch, tmp_path):
    from mystic_tick import spice
    bench = loop_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")

    def run(deck, folder, name):
        raise spice.SimulationError(f"{folder}: ngspice timed out after 3600 s")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="timed out"):
        bench.context_frequency(72, tmp_path)


def breakpoint_times(text):
    line = next(line for line in text.splitlines() if line.startswith("vbreak "))
    return np.array(line[line.index("pwl(") + 4:line.rindex(")")].split()[0::2], dtype=float)


def test_context_run_has_breakpoints_from_the_ref_edge(monkeypatch):
    bench = loop_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert "vbreak" not in bench.context_deck(72, 2.3e-9)
    deck = bench.context_deck(72, 2.3e-9, breakpoints=True)
    vref = next(line for line in deck.splitlines() if line.startswith("vref "))
    assert float(vref.split()[5]) == pytest.approx(bench.CONTEXT_REF_RISE)
    times = breakpoint_times(deck)
    assert times[1] == pytest.approx(bench.CONTEXT_REF_RISE)
    # The corners end before the measured window opens, so they never cut its steps
    assert times[-1] < bench.CONTEXT_WINDOW[0]
    assert "rbreak breaks 0 1k" in deck
    # The source touches no node of the top
    assert sum(" breaks " in f" {line} " for line in deck.splitlines()) == 2
