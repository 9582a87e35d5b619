"""The DCO, counter and TDC per REF cycle around the logic model, and the lock figures."""

import os

import numpy as np

from mystic_tick import logic as logic_model
from mystic_tick import spice
from mystic_tick import tdc_code

F_REF = 250e6
STEPS = tdc_code.STEPS
WRAP = 32


class BandLaw:
    """Frequency of every band as measured at fine codes 16 and 48, linear in fine units."""

    def __init__(self, bands, temp_coeff, supply_coeff, f_ref=F_REF):
        if len(bands) < 2:
            raise ValueError("a band law needs at least two measured bands")
        codes = sorted(int(code) for code in bands)
        if codes != list(range(codes[0], codes[-1] + 1)):
            raise ValueError("measured bands must be consecutive coarse codes")
        for code in codes:
            f16, f48 = bands[code]
            if not f16 > f48 > 0:
                raise ValueError(f"band {code}: a fine code adds load, so f16 > f48 > 0")
        self.temp_coeff = float(temp_coeff)
        self.supply_coeff = float(supply_coeff)
        self.f_ref = float(f_ref)

        # Bands beyond the measured ones keep the outermost measured spacing in period.
        periods = np.array([[1 / bands[code][0], 1 / bands[code][1]] for code in codes])
        first, last = codes[0], codes[-1]
        table = np.empty((128, 2))
        for code in range(128):
            if code < first:
                table[code] = periods[0] - (first - code) * (periods[1] - periods[0])
            elif code > last:
                table[code] = periods[-1] + (code - last) * (periods[-1] - periods[-2])
            else:
                table[code] = periods[code - first]
        if (table <= 0).any():
            raise ValueError("extrapolated bands reach a zero period")
        self.f16 = 1 / table[:, 0]
        self.f48 = 1 / table[:, 1]
        self.measured = (first, last)

    @classmethod
    def read_csv(cls, path, temp_coeff=0.0, supply_coeff=0.0):
        """A band law from rows of coarse, f16_hz, f48_hz."""
        bands = {}
        with open(path) as handle:
            header = handle.readline().strip().split(",")
            if header != ["coarse", "f16_hz", "f48_hz"]:
                raise ValueError(f"{path}: header must be coarse,f16_hz,f48_hz")
            for number, line in enumerate(handle, 2):
                fields = line.strip().split(",")
                try:
                    code, f16, f48 = int(fields[0]), float(fields[1]), float(fields[2])
                    if len(fields) != 3:
                        raise ValueError
                except (ValueError, IndexError) as err:
                    raise ValueError(f"{path}:{number}: cannot read {line.strip()!r}") from err
                bands[code] = (f16, f48)
        return cls(bands, temp_coeff, supply_coeff)

    def frequency(self, coarse, fine_units, d_temp=0.0, d_vdd=0.0):
        f16, f48 = self.f16[coarse], self.f48[coarse]
        f = f16 + (fine_units - 16) / 32 * (f48 - f16)
        return f * (1 + self.temp_coeff * d_temp + self.supply_coeff * d_vdd)

    def ratio(self, coarse, fine_units, d_temp=0.0, d_vdd=0.0):
        """DCO cycles per REF cycle."""
        return self.frequency(coarse, fine_units, d_temp, d_vdd) / self.f_ref

    # LAWS FROM THE DCO BENCH
    # The DCO document gives, for each corner's run of benches/dco.py outside CI, the
    # slowest band at fine code 48, the fastest at fine code 16 and the fine step at 3.6 GHz.
    # The ring period is close to linear in load, so the law is period = t0 + a*coarse +
    # b*fine fitted to those three figures. The temperature coefficients are those measured
    # on the schematic by the model bench's supply and temperature runs at each corner. The
    # supply coefficient is still the plan's figure (0.72 UI per cycle at 3.6 GHz for 35 mV).
    @classmethod
    def from_figures(cls, reach_low_hz, reach_high_hz, fine_step_hz, temp_coeff, supply_coeff):
        fine_period = fine_step_hz / 3.6e9 ** 2
        t_fast = 1 / reach_high_hz - 16 * fine_period
        coarse_period = (1 / reach_low_hz - t_fast - 48 * fine_period) / 127
        bands = {code: (1 / (t_fast + coarse_period * code + 16 * fine_period),
                        1 / (t_fast + coarse_period * code + 48 * fine_period))
                 for code in range(128)}
        return cls(bands, temp_coeff, supply_coeff)

    @classmethod
    def typical(cls):
        return cls.from_figures(2.142e9, 8.074e9, 1.50e6, -1.141e-3, 1.43)

    @classmethod
    def slow(cls):
        return cls.from_figures(1.797e9, 5.834e9, 1.76e6, -1.302e-3, 1.43)

    @classmethod
    def fast(cls):
        return cls.from_figures(2.382e9, 10.906e9, 1.39e6, -9.78e-4, 1.43)


# SAMPLERS
def sampler(phase, edges=None):
    """TDC word, CR and CN at a DCO phase in UI counted from a P0 rising edge.

    edges gives the 20 measured TDC edge phases (UI from P0's rising edge), or None for
    the ideal k/20 edges.
    """
    if edges is None:
        cycles = int(np.floor(phase))
        theta = phase - cycles
        k = min(int(theta * STEPS), STEPS - 1)
    else:
        shifted = phase - edges[0]
        cycles = int(np.floor(shifted))
        theta = shifted - cycles
        k = int(np.searchsorted(edges - edges[0], theta, side="right")) - 1
        theta += edges[0]
    count = cycles % WRAP
    count_neg = (count - 1) % WRAP if theta < 0.5 else count
    return tdc_code.TABLE[k], count, count_neg


def nr_code(nr):
    return int(np.floor(nr * 65536))


# CLOSED LOOP
def simulate(law, nr, cycles, events=(), tdc_edges_ui=None, preset=None, start_phase=0.3,
             d_temp=0.0, registers=(), drive=None, writer=None):
    """Close the loop around the logic model for a number of REF cycles.

    events is a list of dicts: {"kind": "ramp", "start", "cycles", "kelvin"} (temperature),
    {"kind": "supply", "cycle", "volts"}, {"kind": "supply_ramp", "start", "cycles", "volts"},
    {"kind": "nr", "cycle", "nr"} (a register write) and {"kind": "phase", "cycle", "ui"}
    (phi_e steps by ui). preset is (coarse, fine code,
    G, phase offset UI) to start in track, or None to start from reset. d_temp is the
    starting temperature offset in K. registers lists (cycle, address, data) bus writes.
    drive(n, word, count_ref, count_neg, write, logic), when given, is called after the
    model's cycle and returns the (coarse, fine) that drive the DCO, for example from the RTL.
    writer(n, logic), when given, returns the bus write of cycle n (address, data) or None, in
    place of the scheduled writes of that cycle.
    """
    edges = None if tdc_edges_ui is None else np.asarray(tdc_edges_ui, dtype=float)
    if edges is not None and (edges.shape != (STEPS,) or np.any(np.diff(edges) <= 0)):
        raise ValueError("tdc_edges_ui must be 20 rising phases")
    code = nr_code(nr)
    if preset is None:
        logic = logic_model.Logic()
        writes = {0: (logic_model.REG_NR, code)}
    else:
        coarse, fine, gain, offset = preset
        logic = logic_model.Logic(preset=(coarse, logic_model.to_fixed(fine, 8),
                                          logic_model.to_fixed(gain, 7), code,
                                          logic_model.to_fixed(offset, 16) % (1 << 21)))
        writes = {}

    temperature = np.full(cycles, float(d_temp))
    supply = np.zeros(cycles)
    kicks = np.zeros(cycles)
    for event in events:
        kind = event["kind"]
        if kind == "ramp":
            start, length = event["start"], event["cycles"]
            ramp = np.clip((np.arange(cycles) - start) / length, 0, 1) * event["kelvin"]
            temperature += ramp
        elif kind == "supply":
            supply[event["cycle"]:] += event["volts"]
        elif kind == "supply_ramp":
            start, length = event["start"], event["cycles"]
            supply += np.clip((np.arange(cycles) - start) / length, 0, 1) * event["volts"]
        elif kind == "nr":
            writes[event["cycle"]] = (logic_model.REG_NR, nr_code(event["nr"]))
        elif kind == "phase":
            kicks[event["cycle"]] += event["ui"]
        else:
            raise ValueError(f"unknown event kind {kind!r}")
    for cycle, address, data in registers:
        writes[cycle] = (address, data)

    record = {name: np.zeros(cycles, dtype=int) for name in
              ("band", "fine", "lock", "en", "cal_fail", "lol", "aid", "state", "steps")}
    phi_e = np.full(cycles, np.nan)
    aid_ui = np.zeros(cycles)
    phase = start_phase
    coarse, fine = logic.outputs()
    if drive is not None:
        coarse, fine = drive(-1, None, None, None, None, logic)
    f16, f48 = law.f16, law.f48
    scale = 1 / law.f_ref
    for n in range(cycles):
        phase -= kicks[n]
        word, count, count_neg = sampler(phase, edges)
        write = writes.get(n) if writer is None else writer(n, logic)
        logic.cycle(word, count, count_neg, write)
        if logic.state == logic_model.TRACK or logic.lol_event:
            phi_e[n] = logic.phi_e / 65536
        record["band"][n] = logic.coarse
        record["fine"][n] = logic.fine
        record["lock"][n] = logic.lock
        record["en"][n] = logic.en
        record["cal_fail"][n] = logic.cal_fail
        record["lol"][n] = logic.lol_count
        record["aid"][n] = logic.aid_fired
        record["state"][n] = logic.state
        record["steps"][n] = logic.steps
        aid_ui[n] = logic.aid_estimate / 65536

        # The code from sample n drives the DCO from REF edge n+1 on.
        f = f16[coarse] + (fine - 16) / 32 * (f48[coarse] - f16[coarse])
        phase += f * (1 + law.temp_coeff * temperature[n] + law.supply_coeff * supply[n]) * scale
        if drive is None:
            coarse, fine = logic.outputs()
        else:
            coarse, fine = drive(n, word, count, count_neg, write, logic)
    record["phi_e"] = phi_e
    record["aid_ui"] = aid_ui
    record["logic"] = logic
    return record


def settled_cycle(phi_e, threshold=0.05, window=16):
    """First cycle from which every 16-cycle mean of abs(phi_e) stays below threshold."""
    error = np.abs(np.asarray(phi_e, dtype=float))
    error = np.where(np.isnan(error), np.inf, error)
    if error.size < window:
        return None
    means = np.convolve(error, np.ones(window) / window, mode="valid")
    bad = np.nonzero(~(means < threshold))[0]
    if bad.size == 0:
        return window - 1
    if bad[-1] == means.size - 1:
        return None
    return int(bad[-1] + 1 + window - 1)


def lock_time_us(law, nr, tdc_edges_ui=None, cycles=1500):
    """Time from reset until the 16-cycle mean of abs(phi_e) stays below 0.05 UI."""
    record = simulate(law, nr, cycles, tdc_edges_ui=tdc_edges_ui)
    if record["cal_fail"][-1]:
        return None
    cycle = settled_cycle(record["phi_e"])
    return None if cycle is None else (cycle + 1) / law.f_ref * 1e6


HOLD_NR = (12.8, 14 + 2 / 5, 19.2)
NR_ENDS = (12.8, 19.2)
RAMP_CYCLES = 50_000  # 200 us
# 35 mV supply ramps of 100 ns, 200 to 500 ns in 20 ns steps and 1 us, in REF cycles
SUPPLY_RAMP_CYCLES = (25, *range(50, 126, 5), 250)
WALK_STEP = 0.5
WALK_DWELL = 400  # REF cycles between the writes of a walk
SETTLE_CYCLES = 1000
AFTER_CYCLES = 2000
TEMP_RANGE_C = (-40.0, 125.0)
RAMP_KELVIN = 60.0


def corner_temp_c():
    """The run's temperature, as signoff sets it or as the corner has it."""
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    return float(spice.CORNERS[spice.corner_name()]["temp"])


def hold_cases(temp_c, nrs=HOLD_NR, walks=True):
    """The lock_hold cases as (name, starting temperature offset, events, cycles).

    The law is measured at temp_c with a temperature chord across the whole range, so every
    case stays inside -40 to 125 C. The 60 K ramp runs towards the farther end.
    """
    cold, hot = (limit - temp_c for limit in TEMP_RANGE_C)
    if cold > 0 or hot < 0:
        raise ValueError(f"{temp_c} C is outside {TEMP_RANGE_C[0]:g} to {TEMP_RANGE_C[1]:g} C")
    ramp = RAMP_KELVIN if hot >= -cold else -RAMP_KELVIN
    begin = SETTLE_CYCLES
    cases = []
    for nr in nrs:
        label = f"Nr {nr:.4g}"
        end = begin + AFTER_CYCLES
        cases.append((f"{label}: {ramp:+.0f} K ramp over 200 us", nr, 0.0,
                      [dict(kind="ramp", start=begin, cycles=RAMP_CYCLES, kelvin=ramp)],
                      begin + RAMP_CYCLES + AFTER_CYCLES))
        for volts in (0.035, -0.035):
            cases.append((f"{label}: {volts * 1e3:+.0f} mV supply step", nr, 0.0,
                          [dict(kind="supply", cycle=begin, volts=volts)], end))
        for change in (0.05, -0.05):
            cases.append((f"{label}: Nr write {change:+.2f}", nr, 0.0,
                          [dict(kind="nr", cycle=begin, nr=nr + change)], end))
        for length in SUPPLY_RAMP_CYCLES:
            for volts in (0.035, -0.035):
                cases.append((f"{label}: {volts * 1e3:+.0f} mV ramp over {length * 4} ns", nr, 0.0,
                              [dict(kind="supply_ramp", start=begin, cycles=length, volts=volts)],
                              begin + length + AFTER_CYCLES))
        # Warming slows the ring, and so does a supply drop.
        stop = begin + RAMP_CYCLES
        cases.append((f"{label}: -40 to 125 C, then -35 mV", nr, cold,
                      [dict(kind="ramp", start=begin, cycles=RAMP_CYCLES, kelvin=hot - cold),
                       dict(kind="supply", cycle=stop + AFTER_CYCLES, volts=-0.035)],
                      stop + 2 * AFTER_CYCLES))
        cases.append((f"{label}: 125 to -40 C, then +35 mV", nr, hot,
                      [dict(kind="ramp", start=begin, cycles=RAMP_CYCLES, kelvin=cold - hot),
                       dict(kind="supply", cycle=stop + AFTER_CYCLES, volts=0.035)],
                      stop + 2 * AFTER_CYCLES))
    for start, stop in (NR_ENDS, NR_ENDS[::-1]) if walks else ():
        events = walk_events(start, stop, begin)
        cases.append((f"Nr walk {start:.4g} to {stop:.4g} in writes of {WALK_STEP}", start, 0.0,
                      events, events[-1]["cycle"] + AFTER_CYCLES))
    return cases


def walk_events(start, stop, begin=SETTLE_CYCLES):
    """Nr writes of WALK_STEP from start to stop, the last one shorter, WALK_DWELL apart."""
    count = int(np.ceil(abs(stop - start) / WALK_STEP - 1e-9))
    step = np.sign(stop - start) * WALK_STEP
    values = [start + step * (n + 1) for n in range(count - 1)] + [stop]
    return [dict(kind="nr", cycle=begin + n * WALK_DWELL, nr=value) for n, value in enumerate(values)]


def walk_gain(law, start, stop, tdc_edges_ui=None):
    """K of the band law where a walk ends and the logic's G then, as (K, G) per UI."""
    events = walk_events(start, stop)
    record = simulate(law, start, events[-1]["cycle"] + AFTER_CYCLES, events,
                      tdc_edges_ui=tdc_edges_ui)
    logic = record["logic"]
    if logic.state != logic_model.TRACK or not logic.lock or record["lol"][-1]:
        raise ValueError(f"the walk from Nr {start:g} to {stop:g} did not end in lock")
    band = logic.coarse
    k = (law.f48[band] - law.f16[band]) / 32 / law.f_ref
    return k, logic.gain / 128


def unlock_events(law, tdc_edges_ui=None, temp_c=None):
    """Events that drop EN over the lock_hold cases, a line for each case, and the largest
    abs(phi_e) with its case.

    A loss of lock and a recalibration after an Nr write both take EN down, so both count.
    """
    total = 0
    lines = []
    peak, peak_case = 0.0, None
    for name, nr, d_temp, events, cycles in hold_cases(corner_temp_c() if temp_c is None else temp_c):
        record = simulate(law, nr, cycles, events, tdc_edges_ui=tdc_edges_ui, d_temp=d_temp)
        locked = np.nonzero(record["lock"])[0]
        bands = record["band"][SETTLE_CYCLES:]
        if locked.size == 0 or locked[0] >= SETTLE_CYCLES:
            count = 1
            detail = "no lock before the events"
        elif record["cal_fail"][-1]:
            count = 1
            detail = f"calibration failed during the events, bands {bands.min()} to {bands.max()}"
        else:
            en = record["en"][SETTLE_CYCLES - 1:]
            count = int(np.sum((en[:-1] == 1) & (en[1:] == 0)))
            error = float(np.nanmax(np.abs(record["phi_e"][SETTLE_CYCLES:])))
            if error > peak:
                peak, peak_case = error, name
            detail = (f"{count} EN drops, {int(record['lol'][-1])} loss-of-lock events, "
                      f"peak abs(phi_e) {error:.3f} UI, bands {bands.min()} to {bands.max()}, "
                      f"aid fired {int(record['aid'].sum())} times")
        total += count
        lines.append(f"{name}: {detail}")
    return total, lines, (peak, peak_case)
