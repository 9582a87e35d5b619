import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mystic_tick import logic
from mystic_tick.spice import CORNERS, ROOT, SimulationError, header_text, read_wrdata, run
from mystic_tick.trace import TraceError, read_trace

LIBRARY = ROOT / "build" / "cosim" / "adpll_cosim.so"
CASES = Path(__file__).parent / "cases"

PERIOD = 4e-9
FIRST_EDGE = 1e-9
RESET_EDGES = 2
SYNC_EDGES = 2
HOLD_DELAY = 50e-12

TDC_BITS = [f"T{i}" for i in range(9, -1, -1)]
CR_BITS = [f"CR{i}" for i in range(4, -1, -1)]
CN_BITS = [f"CN{i}" for i in range(4, -1, -1)]
FC_BITS = [f"FC{i}" for i in range(6, -1, -1)]
FF_BITS = [f"FF{i}" for i in range(63, -1, -1)]
OUTPUTS = ["EN"] + FC_BITS + FF_BITS


# REFERENCE MODEL
def tdc_pattern(code):
    bits = 0
    for i in range(10):
        edge = (12 * i) % 20 if i < 5 else (12 * (i - 5) + 1) % 20
        if (code - edge) % 20 < 10:
            bits |= 1 << i
    return bits


PATTERNS = [tdc_pattern(code) for code in range(20)]


def tdc_decode(sample):
    distances = [bin(sample ^ pattern).count("1") for pattern in PATTERNS]
    return distances.index(min(distances))


def select_count(code, count_ref, count_neg):
    if code < 9:
        return (count_neg + 1) % 32
    if code < 19:
        return count_ref
    return count_neg


def reference(settings, samples):
    """Trace rows of the logic model in preset mode; samples[j] is (T, CR, CN) at cycle j.

    phi_e and otw are only compared in track, where the model holds them.
    """
    core = logic.Logic(preset=(settings["preset_coarse"], settings["preset_fine"],
                               settings["gain"], settings["nr"], settings["phase_offset"]))
    rows, tracked = [], []
    for cycle, (tdc, count_ref, count_neg) in enumerate(samples):
        code = tdc_decode(tdc)
        coarse = core.outputs()[0]
        core.cycle(tdc, count_ref, count_neg)
        in_track = core.state == logic.TRACK or core.lol_event
        rows.append((cycle, core.phi_e, code, select_count(code, count_ref, count_neg), coarse,
                     core.fine, core.otw))
        tracked.append(in_track)
    return np.array(rows, dtype=np.int64), np.array(tracked)


def after_coarse(settings, samples):
    """FC shown after each cycle's edge, from the logic model."""
    core = logic.Logic(preset=(settings["preset_coarse"], settings["preset_fine"],
                               settings["gain"], settings["nr"], settings["phase_offset"]))
    coarse = []
    for tdc, count_ref, count_neg in samples:
        core.cycle(tdc, count_ref, count_neg)
        coarse.append(core.outputs()[0])
    return np.array(coarse)


# DECK
def edge(index):
    return FIRST_EDGE + index * PERIOD


def bit_source(net, levels):
    """PWL source behind 1 kOhm; levels[j] is held from just after edge j + RESET_EDGES - 1."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = edge(cycle + RESET_EDGES - 1) + HOLD_DELAY
            points += [(start, levels[cycle - 1]), (start + 20e-12, levels[cycle])]
    pwl = " ".join(f"{time:.4e} {{{level}*vdd}}" for time, level in points)
    name = net.lower()
    return [f"v_{name} src_{name} 0 pwl({pwl})", f"r_{name} src_{name} {net} 1k"]


def write_deck(settings, samples, corner, library):
    cycles = len(samples)
    stop = edge(cycles - 1 + RESET_EDGES) + 0.75 * PERIOD
    logic = (ROOT / "spice" / "logic_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    lines = ["* loop logic known-answer test", header_text(corner), logic]
    if library != LIBRARY:
        lines[-1] = logic.replace(str(LIBRARY), str(library))

    lines += ["vsupply VDD 0 {vdd}", "vground VSS 0 0"]
    lines.append(f"vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE - 10e-12:.4e} 20p 20p "
                 f"{PERIOD / 2 - 20e-12:.4e} {PERIOD:.4e})")
    lines.append("rref ref_src REF_B 200")
    # RST_N rises half a nanosecond before the edge that the reset synchroniser needs
    release = edge(RESET_EDGES - SYNC_EDGES) - 0.5e-9
    lines.append(f"vrst rst_src 0 pwl(0 0 {release:.4e} 0 {release + 20e-12:.4e} {{vdd}})")
    lines.append("rrst rst_src RST_N 1k")

    buses = [(TDC_BITS, 0), (CR_BITS, 1), (CN_BITS, 2)]
    for bits, field in buses:
        for net in bits:
            position = int(net.lstrip("TCRN"))
            lines += bit_source(net, [(sample[field] >> position) & 1 for sample in samples])

    # Outputs drive kit inverter inputs in the dco (0.62 fF measured at tt).
    for net in OUTPUTS:
        lines.append(f"cload_{net.lower()} {net} VSS {{0.6f*cap_scale}}")
    for net in ["REF_B", "RST_N"] + TDC_BITS + CR_BITS + CN_BITS + OUTPUTS:
        lines.append(f"cwire_{net.lower()} {net} VSS {{cwire*cap_scale}}")

    ports = ["VDD", "VSS", "REF_B"] + TDC_BITS + CR_BITS + CN_BITS + FC_BITS + FF_BITS
    ports += ["EN", "RST_N"]
    values = " ".join(f"{name}={value}" for name, value in settings.items())
    lines.append("xlogic " + " ".join(ports) + f" adpll_logic {values}")

    lines += [
        ".options method=trap",
        f".tran 0.5n {stop:.4e} 0 100p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames=false",
        "run",
        "linearize",
        "wrdata outputs.txt " + " ".join(f"v({net})" for net in OUTPUTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, settings, samples, corner="tt", library=LIBRARY):
    """Run one case and return (trace rows, per-cycle output bits read from the waveforms)."""
    log = run(write_deck(settings, samples, corner, library), folder, "logic")
    if "Cannot open" in log or "failed to load" in log:
        raise SimulationError(f"{folder}: d_cosim did not load {library}")
    if "WARNING" in log:
        raise SimulationError(f"{folder}: d_cosim warning in the log")
    trace = read_trace(Path(folder) / "logic_trace.txt")[1]

    time, volts = read_wrdata(Path(folder) / "outputs.txt", len(OUTPUTS))
    middles = edge(np.arange(len(samples)) + RESET_EDGES) + PERIOD / 2
    rows = np.searchsorted(time, middles - 1e-12)
    if rows[-1] >= len(time):
        raise SimulationError(f"{folder}: waveform ends before the last cycle")
    return trace, volts[rows] > CORNERS[corner]["vdd"] / 2


def fine_code(bits):
    """Ones count of FF, checked to be a thermometer from FF0."""
    ff = bits[:, 8:][:, ::-1]
    count = ff.sum(axis=1)
    expected = np.arange(64)[None, :] < count[:, None]
    assert (ff == expected).all(), "FF is not a thermometer code from FF0"
    return count


def coarse_code(bits):
    return (bits[:, 1:8] * (1 << np.arange(6, -1, -1))).sum(axis=1)


# CASES
STEP_SETTINGS = dict(nr=0, gain=128 << 7, preset_coarse=0b1011001, preset_fine=20 << 8,
                     phase_offset=1 << 14)


def step_samples(cycles=24, switch=11):
    """k = 3 (C = CN + 1 = 6), then k = 12 (C = CR = 7) from cycle switch on."""
    return [(PATTERNS[3] if cycle < switch else PATTERNS[12], 7, 5) for cycle in range(cycles)]


@pytest.fixture(scope="module")
def library():
    for tool in ("ngspice", "verilator"):
        assert shutil.which(tool), f"{tool} is not installed"
    build = subprocess.run(["make", "-C", str(ROOT), "cosim"], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert LIBRARY.exists()
    return LIBRARY


def test_reference_patterns():
    assert len(set(PATTERNS)) == 20
    for code in range(20):
        theta = (code + 0.5) / 20
        phases = [(0.6 * i) % 1 for i in range(5)] + [(0.6 * i + 0.05) % 1 for i in range(5)]
        ideal = sum(1 << i for i, phase in enumerate(phases) if (theta - phase) % 1 < 0.5)
        assert PATTERNS[code] == ideal
    assert tdc_decode(PATTERNS[5] ^ (1 << 9)) == 5
    assert tdc_decode(0) == 3 and tdc_decode(0b1111111111) == 1
    assert select_count(8, 3, 31) == 0 and select_count(9, 3, 31) == 3
    assert select_count(19, 3, 31) == 31 and select_count(18, 3, 31) == 3


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_phase_step(library, tmp_path, corner):
    samples = step_samples()
    trace, bits = simulate(tmp_path, STEP_SETTINGS, samples, corner)
    expected, tracked = reference(STEP_SETTINGS, samples)
    assert tracked.all()
    assert trace.shape == expected.shape
    assert (trace == expected).all()

    # Trace against hand values: +0.25 UI, then 0.25 + 6.175 - 7.625 = -1.2 UI.
    assert (trace[:11, 1] == 1 << 14).all()
    assert (trace[11:, 1] == round(-1.2 * 65536)).all()
    assert (trace[:11, 2] == 3).all() and (trace[11:, 2] == 12).all()
    assert (trace[:11, 3] == 6).all() and (trace[11:, 3] == 7).all()

    # Mean fine code against the PI response, sigma-delta error under one code
    ones = fine_code(bits)
    assert (ones == trace[:, 5]).all()
    cycle = np.arange(len(samples))
    before = 20 - 128 * 0.25 / 16 - 128 * 0.25 / 1024 * (cycle + 1)
    after = (20 - 128 * 0.25 / 1024 * 11 + 128 * 1.2 / 16 + 128 * 1.2 / 1024 * (cycle - 10))
    ideal = np.where(cycle < 11, before, after)
    assert np.all(np.abs(ones - ideal) < 1)
    assert abs(np.cumsum(ones - ideal)[-1]) < 1
    assert (coarse_code(bits) == 0b1011001).all()
    assert not bits[:, 0].any()


def test_scan(library, tmp_path):
    """Every T pattern once with counts that slip the loop, so the sequencer restarts."""
    settings = dict(nr=943718, gain=400 << 7, preset_coarse=3, preset_fine=(60 << 8) + 128,
                    phase_offset=2**21 - (1 << 15))
    samples = [(cycle % 1024, (cycle * 7) % 32, (cycle * 13 + 5) % 32) for cycle in range(1100)]
    trace, bits = simulate(tmp_path, settings, samples)
    expected, tracked = reference(settings, samples)
    assert trace.shape == expected.shape
    assert (trace[:, [0, 2, 3, 4, 5]] == expected[:, [0, 2, 3, 4, 5]]).all()
    assert (trace[tracked] == expected[tracked]).all()
    assert tracked[:2].all() and not tracked.all()
    assert trace[0, 1] == -(1 << 15)
    assert set(trace[:, 2]) == set(range(20))
    ones = fine_code(bits)
    assert (ones == trace[:, 5]).all()
    assert (coarse_code(bits) == after_coarse(settings, samples)).all()


def test_rails(library, tmp_path):
    """A held phase error of -1 UI drives FF to 64, then +1 UI drives it to 0."""
    settings = dict(nr=0, gain=400 << 7, preset_coarse=70, preset_fine=40 << 8,
                    phase_offset=2**21 - (1 << 16))
    samples = [(PATTERNS[12], 7 if cycle < 20 else 5, 5) for cycle in range(90)]
    trace, bits = simulate(tmp_path, settings, samples)
    expected, tracked = reference(settings, samples)
    assert tracked.all()
    assert (trace == expected).all()
    ones = fine_code(bits)
    assert (ones == trace[:, 5]).all()
    assert ones[:20].max() == 64 and ones.min() == 0
    assert (coarse_code(bits) == after_coarse(settings, samples)).all()


def test_missing_library_fails(library, tmp_path):
    with pytest.raises(SimulationError):
        simulate(tmp_path, STEP_SETTINGS, step_samples(4), library=tmp_path / "none.so")


def test_garbled_trace_fails():
    with pytest.raises(TraceError):
        read_trace(CASES / "logic_trace_garbled.txt")
    with pytest.raises(TraceError):
        read_trace(CASES / "logic_trace_missing.txt")
