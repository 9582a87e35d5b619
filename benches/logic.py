#!/usr/bin/env python3
"""Logic bench: the RTL's loop closed around the model's DCO, compared with the logic model."""

import argparse
import ctypes
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from mystic_tick import logic as model  # noqa: E402
from mystic_tick import model as first_loop  # noqa: E402
from mystic_tick import plant  # noqa: E402

LIBRARY = ROOT / "build" / "logic" / "liblogic_harness.so"
CASES = ROOT / "tests" / "cases"
MISSES = CASES / "logic_misses.txt"
FAIL_TABLE = CASES / "logic_band_table_short.csv"
RESET_TB = ROOT / "benches" / "logic" / "reset_tb.sv"
SEED = 20261

INPUTS = ["rst_n", "preset", "nr", "gain", "offset", "coarse", "fine", "tdc", "cr", "cn",
          "addr", "wdata", "we"]
OUTPUTS = ["rdata", "coarse", "fine", "thermometer", "en", "lock", "cal_fail", "state",
           "count", "integ_lo", "integ_hi", "phi_r", "phi_e", "sd", "otw", "gain", "nr",
           "nr_shadow", "lol", "aid_blocked", "learn", "centre", "sar", "block_sum",
           "difference", "preset_lo", "preset_hi", "spacing_hash", "freq_hash", "nr_fed",
           "mean", "job"]


class BuildError(RuntimeError):
    pass


def build():
    for tool in ("verilator", "make"):
        if shutil.which(tool) is None:
            raise BuildError(f"{tool} is not installed")
    result = subprocess.run(["make", "-C", str(ROOT), "logic"], capture_output=True, text=True)
    if result.returncode != 0 or not LIBRARY.exists():
        raise BuildError("make logic failed:\n" + result.stdout[-3000:] + result.stderr[-3000:])


# RTL THROUGH CTYPES
class Rtl:
    def __init__(self, library=LIBRARY):
        self.lib = ctypes.CDLL(str(library))
        self.lib.logic_new.restype = ctypes.c_void_p
        self.lib.logic_delete.argtypes = [ctypes.c_void_p]
        for name in ("logic_reset", "logic_cycle"):
            getattr(self.lib, name).argtypes = [ctypes.c_void_p, ctypes.POINTER(ctypes.c_uint32),
                                                ctypes.POINTER(ctypes.c_uint32)]
        if (self.lib.logic_sizes(0), self.lib.logic_sizes(1)) != (len(INPUTS), len(OUTPUTS)):
            raise BuildError("harness library and bench disagree on the port lists")
        self.handle = self.lib.logic_new()
        self.inputs = (ctypes.c_uint32 * len(INPUTS))()
        self.outputs = (ctypes.c_uint32 * len(OUTPUTS))()

    def close(self):
        if self.handle:
            self.lib.logic_delete(self.handle)
            self.handle = None

    def reset(self, preset=None):
        values = self.inputs
        for i in range(len(INPUTS)):
            values[i] = 0
        values[0] = 1
        if preset is not None:
            coarse, fine, gain, nr, offset = preset
            values[1:7] = [1, nr, gain, offset, coarse, fine]
        self.lib.logic_reset(self.handle, values, self.outputs)
        return dict(zip(OUTPUTS, self.outputs))

    def cycle(self, word, count_ref, count_neg, write=None, read=0):
        values = self.inputs
        values[7], values[8], values[9] = word, count_ref, count_neg
        if write is None:
            values[10], values[11], values[12] = read, 0, 0
        else:
            values[10], values[11], values[12] = write[0], write[1], 1
        self.lib.logic_cycle(self.handle, values, self.outputs)
        return dict(zip(OUTPUTS, self.outputs))


def model_state(logic):
    """The model's state in the harness's port formats."""
    integ = logic.integral & ((1 << 41) - 1)
    preset = logic.integral_preset & ((1 << 52) - 1)
    return dict(
        coarse=logic.outputs()[0], fine=logic.outputs()[1], thermometer=1, en=logic.en,
        lock=logic.lock, cal_fail=logic.cal_fail, state=logic.state, count=logic.count,
        integ_lo=integ & 0xFFFFFFFF, integ_hi=integ >> 32,
        phi_r=logic.phi_r, phi_e=logic.phi_e & ((1 << 21) - 1), sd=logic.sigma, otw=logic.otw,
        gain=logic.gain, nr=logic.nr, nr_shadow=logic.nr_shadow, lol=logic.lol_count,
        aid_blocked=logic.aid_blocked, learn=logic.learn, centre=logic.centre, sar=logic.sar,
        block_sum=logic.block_sum, difference=logic.difference & ((1 << 28) - 1),
        preset_lo=preset & 0xFFFFFFFF, preset_hi=preset >> 32,
        spacing_hash=sum(s * (j + 1) for j, s in enumerate(logic.spacings)) & 0xFFFFFFFF,
        freq_hash=sum(f * (j + 1) for j, f in enumerate(logic.frequencies)) & 0xFFFFFFFF,
        nr_fed=logic.nr_fed, mean=logic.mean, job=logic.job)


# CLOSED LOOP, RTL AND MODEL SIDE BY SIDE
def signed21(value):
    return value - (1 << 21) if value >> 20 else value


def closed_loop(rtl, law, nr, cycles, events=(), d_temp=0.0, preset=None, registers=(),
                snapshot=None, writer=None):
    """The RTL drives the model's DCO, and its state is compared with the model every cycle.

    The register read address walks through every register, so each read-back is compared
    too. Returns the model's record with the RTL's outputs and the mismatches added.
    """
    names = ("coarse", "fine", "lock", "en", "cal_fail", "lol", "state", "aid_blocked")
    seen = {name: np.zeros(cycles, dtype=int) for name in names}
    seen["phi_e"] = np.full(cycles, np.nan)
    seen["integ"] = np.zeros(cycles)
    mismatches = []
    tables = {}

    def drive(n, word, count_ref, count_neg, write, logic):
        if n == snapshot:
            tables["spacings"] = list(logic.spacings)
        if n < 0:
            out = rtl.reset(logic.preset)
        else:
            address = n % model.REGISTERS
            out = rtl.cycle(word, count_ref, count_neg, write, address)
            expected = model_state(logic)
            expected["rdata"] = logic.read(address) if write is None else out["rdata"]
            wrong = [key for key, value in expected.items() if out[key] != value]
            if not out["thermometer"]:
                wrong.append("FF thermometer")
            if wrong:
                mismatches.append((n, {key: (out.get(key), expected.get(key)) for key in wrong}))
            for name in names:
                seen[name][n] = out[name]
            if out["state"] == model.TRACK or logic.lol_event:
                seen["phi_e"][n] = signed21(out["phi_e"]) / 65536
            integ = out["integ_hi"] << 32 | out["integ_lo"]
            seen["integ"][n] = (integ - (integ >> 40 << 41)) / 2**33
        return out["coarse"], out["fine"]

    record = plant.simulate(law, nr, cycles, events, preset=preset, d_temp=d_temp,
                            registers=registers, drive=drive, writer=writer)
    record["rtl"] = seen
    record["mismatches"] = mismatches
    record["spacings_at_snapshot"] = tables.get("spacings")
    return record


def means16(phi_e):
    error = np.abs(np.nan_to_num(phi_e, nan=np.inf))
    return np.convolve(error, np.ones(16) / 16, mode="valid")


def preset_code(record):
    """Fine code that calibration loaded into the integral path."""
    return record["logic"].integral_preset / 2**33


# CHECKS
class Checks:
    def __init__(self, misses):
        self.misses = misses
        self.failures = []
        self.listed = []
        self.count = 0
        self.cases = 0

    def case(self, name, record, items):
        """items: (check name, passed, detail). The RTL must equal the model throughout."""
        self.cases += 1
        mismatch = record["mismatches"]
        first = "" if not mismatch else f"first at cycle {mismatch[0][0]}: {mismatch[0][1]}"
        items = [("RTL equals model every cycle", not mismatch,
                  f"{len(mismatch)} cycles differ {first}")] + list(items)
        failed = [(check, detail) for check, passed, detail in items if not passed]
        self.count += len(items)
        status = "pass" if not failed else "FAIL"
        if failed and name in self.misses:
            status = "listed miss"
            self.listed.append(name)
        elif failed:
            self.failures += [(name, check, detail) for check, detail in failed]
        print(f"case {name}: {status}, {len(items) - len(failed)} of {len(items)} checks")
        for check, detail in failed:
            print(f"  failed: {check} ({detail})")


def lock_checks(record, limit_cycles=750):
    rtl = record["rtl"]
    locked = np.nonzero(rtl["lock"])[0]
    lock_cycle = int(locked[0]) if locked.size else None
    early_en = int(np.sum(rtl["en"] & ~rtl["lock"].astype(bool)))
    means = means16(rtl["phi_e"])
    return [
        ("no cal_fail", not rtl["cal_fail"].any(), "cal_fail raised"),
        ("lock within 3 us", lock_cycle is not None and lock_cycle < limit_cycles,
         f"lock at cycle {lock_cycle}"),
        ("EN only in lock", early_en == 0, f"{early_en} cycles of EN without lock"),
        ("EN high at the end", bool(rtl["en"][-1]), "EN low"),
        ("16-cycle mean below 0.05 UI at the end", means[-1] < 0.05, f"{means[-1]:.4f} UI"),
    ], lock_cycle


def hold_checks(record, start, peak_limit=4.0):
    rtl = record["rtl"]
    peak = float(np.nanmax(np.abs(rtl["phi_e"][start:])))
    means = means16(rtl["phi_e"])
    return [
        ("no loss of lock", rtl["lol"][-1] == 0, f"{rtl['lol'][-1]} events"),
        (f"peak abs(phi_e) below {peak_limit} UI", peak < peak_limit, f"{peak:.3f} UI"),
        ("EN held", bool(rtl["en"][start:].all()), "EN dropped"),
        ("settled at the end", means[-1] < 0.05, f"{means[-1]:.4f} UI"),
    ], peak


def aid_checks(record, start, expect_fire, window=32):
    """The aid fires on frequency steps only, and never the other way soon after it fired."""
    estimates = record["aid_ui"][start:]
    fired = np.nonzero(estimates)[0]
    reversed_ = [(int(a), int(b)) for a, b in zip(fired[:-1], fired[1:])
                 if b - a <= window and np.sign(estimates[a]) != np.sign(estimates[b])]
    items = [("aid never fires back", not reversed_, f"reversals at cycles {reversed_}")]
    if expect_fire:
        items.append(("aid fires", fired.size > 0, "aid never fired"))
    else:
        items.append(("aid does not fire", fired.size == 0, f"fired {fired.size} times"))
    return items


# CASES
HOLD_NR = plant.HOLD_NR
NR_ENDS = plant.NR_ENDS
SETTLE = 1000


def nr_label(nr):
    return "14+2/5" if abs(nr - 14.4) < 1e-6 else f"{nr:.4f}".rstrip("0").rstrip(".")


def run_cases(rtl, checks):
    law = plant.BandLaw.typical()

    # lock from reset
    rng = np.random.default_rng(SEED)
    for nr in list(HOLD_NR) + list(np.round(rng.uniform(12.8, 19.2, 10), 4)):
        record = closed_loop(rtl, law, nr, 900)
        items, _ = lock_checks(record)
        preset = preset_code(record)
        items.append(("preset inside fine codes 16 to 48", 16 <= preset <= 48, f"{preset:.2f}"))
        checks.case(f"lock_nr_{nr_label(nr)}", record, items)

    # Nr across two band intervals in 0.5 MHz steps (R3-6)
    band = int(np.argmin(np.abs((law.f16 + law.f48) / 2 - 3.6e9)))
    low = (law.f16[band + 1] + law.f48[band + 1]) / 2
    high = (law.f16[band - 1] + law.f48[band - 1]) / 2
    items, mismatched = [], []
    for frequency in np.arange(low, high, 0.5e6):
        nr = frequency / law.f_ref
        record = closed_loop(rtl, law, nr, 300)
        preset = preset_code(record)
        good = not record["rtl"]["cal_fail"].any() and 16 <= preset <= 48
        items.append((f"preset at {frequency / 1e6:.1f} MHz inside 16 to 48", good,
                      f"{preset:.2f}"))
        mismatched += record["mismatches"]
    checks.case(f"nr_sweep_{len(items)}_points", dict(mismatches=mismatched), items)

    # calibration that cannot succeed
    for name in ("slow", "flat"):
        failing = plant.BandLaw.read_csv(CASES / f"logic_band_table_{name}.csv")
        record = closed_loop(rtl, failing, 14.4, 600)
        rtl_seen = record["rtl"]
        checks.case(f"cal_fail_{name}_table", record, [
            ("cal_fail raised", bool(rtl_seen["cal_fail"][-1]), "no cal_fail"),
            ("never locks", not rtl_seen["lock"].any(), "lock raised"),
            ("EN low", not rtl_seen["en"].any(), "EN raised"),
        ])

    # phase steps never fire the aid (R3-7)
    for step in (0.5, 1.0):
        events = [dict(kind="phase", cycle=SETTLE, ui=step),
                  dict(kind="phase", cycle=SETTLE + 400, ui=-step)]
        record = closed_loop(rtl, law, 14.4, SETTLE + 800, events)
        items, _ = hold_checks(record, SETTLE, peak_limit=step + 0.1)
        checks.case(f"phase_step_{step}_ui", record, items + aid_checks(record, SETTLE, False))

    # preset start with a 0.5 UI step, against the arithmetic of the first loop
    checks.case("preset_step_0.5_ui", *preset_step(rtl, law))

    # supply steps (R3-8), both ways at each end of Nr
    for nr in HOLD_NR:
        events = [dict(kind="supply", cycle=SETTLE, volts=0.035),
                  dict(kind="supply", cycle=SETTLE + 2000, volts=-0.035)]
        record = closed_loop(rtl, law, nr, SETTLE + 4000, events)
        items, _ = hold_checks(record, SETTLE)
        checks.case(f"supply_35mv_nr_{nr_label(nr)}", record,
                    items + aid_checks(record, SETTLE, True))

    # the whole temperature range from either end, then a supply step the same way (R3-9)
    for nr in HOLD_NR:
        for name, d_temp, kelvin, volts in (("warm", -82.5, 165.0, -0.035),
                                            ("cool", 82.5, -165.0, 0.035)):
            stop = SETTLE + plant.RAMP_CYCLES
            events = [dict(kind="ramp", start=SETTLE, cycles=plant.RAMP_CYCLES, kelvin=kelvin),
                      dict(kind="supply", cycle=stop + 2000, volts=volts)]
            record = closed_loop(rtl, law, nr, stop + 4000, events, d_temp=d_temp,
                                 snapshot=SETTLE)
            items, _ = hold_checks(record, SETTLE)
            bands = record["rtl"]["coarse"][SETTLE:]
            moved = int(bands.max() - bands.min())
            learned = sum(a != b for a, b in zip(record["spacings_at_snapshot"],
                                                 record["logic"].spacings))
            items.append(("band steps across the drift", moved >= 5, f"{moved} bands"))
            items.append(("settled spacings written to the table", learned >= 3,
                          f"{learned} entries"))
            items += learned_table_checks(record, law)
            checks.case(f"drift_165k_{name}_nr_{nr_label(nr)}", record, items)

    # A faster cooling ramp on the slow law keeps phi_e above the lock threshold, so a learn
    # left open at the end of the ramp would settle only after the integral had drifted and
    # shrink the last table entry. The supply step then needs more bands than the table gives.
    slow = plant.BandLaw.slow()
    ramp = 30_000
    stop = SETTLE + ramp
    events = [dict(kind="ramp", start=SETTLE, cycles=ramp, kelvin=-165.0),
              dict(kind="supply", cycle=stop + 2000, volts=0.035)]
    record = closed_loop(rtl, slow, 14.4, stop + 4000, events, d_temp=82.5, snapshot=SETTLE)
    items, _ = hold_checks(record, SETTLE)
    learned = sum(a != b for a, b in zip(record["spacings_at_snapshot"],
                                         record["logic"].spacings))
    items.append(("settled spacings written to the table", learned >= 3, f"{learned} entries"))
    checks.case("drift_165k_fast_cool_slow_law_nr_14+2/5", record, items)

    # Nr writes through the shadow register
    for nr in HOLD_NR:
        events = [dict(kind="nr", cycle=SETTLE, nr=nr + 0.05),
                  dict(kind="nr", cycle=SETTLE + 1000, nr=nr)]
        record = closed_loop(rtl, law, nr, SETTLE + 2000, events)
        items, _ = hold_checks(record, SETTLE, peak_limit=0.1)
        checks.case(f"nr_write_nr_{nr_label(nr)}", record, items)

    # cycle slip with and without restart
    for restart in (1, 0):
        events = [dict(kind="phase", cycle=SETTLE, ui=10.0)]
        registers = [] if restart else [(5, model.REG_CTRL, 0)]
        record = closed_loop(rtl, law, 14.4, SETTLE + 1200, events, registers=registers)
        rtl_seen = record["rtl"]
        after = rtl_seen["lock"][SETTLE:]
        relock = np.nonzero(after)[0]
        relock_cycle = int(relock[0]) if relock.size else None
        searched = bool((rtl_seen["state"][SETTLE:] == model.SEARCH).any())
        checks.case(f"slip_{'restart' if restart else 'no_restart'}", record, [
            ("one loss of lock", rtl_seen["lol"][-1] == 1, f"{rtl_seen['lol'][-1]} events"),
            ("lock dropped on the slip", not after[0], "lock held"),
            ("EN low until lock returns",
             relock_cycle is not None and not rtl_seen["en"][SETTLE:SETTLE + relock_cycle].any(),
             "EN high without lock"),
            ("relock within 3 us", relock_cycle is not None and relock_cycle < 750,
             f"relock after {relock_cycle} cycles"),
            ("sequence restarted only when allowed", searched == bool(restart),
             f"band search seen: {searched}"),
        ])

    # total code running off either end of the coarse range from a preset start
    for name, band, kelvin, end in (("top", 124, -165.0, 127), ("bottom", 3, 165.0, 0)):
        ratios = np.array([law.ratio(band, fine) for fine in range(65)])
        slope = (ratios[48] - ratios[16]) / 32
        events = [dict(kind="ramp", start=500, cycles=7000, kelvin=kelvin)]
        record = closed_loop(rtl, law, ratios[32], 8000, events,
                             preset=(band, 32, -1 / slope, 0.0))
        rtl_seen = record["rtl"]
        lost = np.nonzero(rtl_seen["lol"])[0]
        loss = int(lost[0]) if lost.size else None
        checks.case(f"run_off_{name}", record, [
            ("one loss of lock", rtl_seen["lol"][-1] == 1, f"{rtl_seen['lol'][-1]} events"),
            (f"band {end} reached before the loss",
             loss is not None and rtl_seen["coarse"][loss - 1] == end,
             f"band {None if loss is None else rtl_seen['coarse'][loss - 1]}"),
            ("sequence restarted", loss is not None and rtl_seen["state"][loss] == model.RESET,
             "no restart"),
            ("EN low after the loss", loss is not None and not rtl_seen["en"][loss:].any(),
             "EN high"),
        ])

    # registers: band-table reach, thresholds, restart command
    registers = [(2, model.REG_REACH, 5), (3, model.REG_LOCK, 2000), (4, model.REG_AID, 12000),
                 (5, model.REG_SLIP, 6 << 16), (6, model.REG_LOOP, 4 | 10 << 4),
                 (900, model.REG_CTRL, 3)]
    record = closed_loop(rtl, law, 16.0, 1900, registers=registers)
    rtl_seen = record["rtl"]
    items, _ = lock_checks(record)
    restarted = bool((rtl_seen["state"][900:] == model.SEARCH).any())
    items += [("table of 11 bands measured", record["logic"].reach_used == 5, "reach not 5"),
              ("restart command runs the sequence again", restarted, "no restart"),
              ("no loss of lock counted", rtl_seen["lol"][-1] == 0, f"{rtl_seen['lol'][-1]}")]
    checks.case("registers_reach5_restart", record, items)

    carry_cases(rtl, checks)
    nr_state_cases(rtl, checks, law)
    nr_write_cases(rtl, checks, law)
    walk_cases(rtl, checks, law)
    seeded_write_cases(rtl, checks, law)


# CARRY STEPS IN THE COARSE BANK
def carry_law(bit, short=1.1):
    """The typical law with every code that has `bit` set faster by `short` band steps, so the
    pair across the carry measures 1 - short steps (R4-1's bank for short = 1.1)."""
    law = plant.BandLaw.typical()
    step = 1 / law.f48[64] - 1 / law.f48[63]
    bands = {}
    for code in range(128):
        shift = short * step if code >> bit & 1 else 0.0
        bands[code] = (1 / (1 / law.f16[code] - shift), 1 / (1 / law.f48[code] - shift))
    return plant.BandLaw(bands, law.temp_coeff, law.supply_coeff)


def band_nr(law, band):
    return round(law.frequency(band, 32) / law.f_ref, 4)


# Calibrated bands that put the carry pair inside the table, at its outermost pair and just
# beyond it. Bit 5's carry sits near 4.8 GHz, so its table cannot reach past it upwards.
CARRY_CENTRES = {5: (31, 34, 35), 6: (61, 64, 66)}


def carry_cases(rtl, checks):
    """Lock from reset and every hold case with a carry step in and next to the table."""
    for bit, centres in CARRY_CENTRES.items():
        law = carry_law(bit)
        for centre in centres:
            nr = band_nr(law, centre)
            record = closed_loop(rtl, law, nr, 900)
            items, _ = lock_checks(record)
            checks.case(f"carry_bit{bit}_lock_nr_{nr_label(nr)}", record, items)
            for name, start, d_temp, events, cycles in plant.hold_cases(25.0, (nr,), walks=False):
                record = closed_loop(rtl, law, start, cycles, events, d_temp=d_temp)
                items, _ = hold_checks(record, plant.SETTLE_CYCLES)
                label = name.split(": ", 1)[1].replace(" ", "_")
                checks.case(f"carry_bit{bit}_nr_{nr_label(nr)}_{label}", record, items)


# NR WRITES
STATE_WRITES = [model.RESET, model.SEARCH, model.TABLE, model.CHOOSE, model.NORM16,
                model.NORM48, model.DIVIDE, model.PRESET, model.FILL, model.TRACK]


def relock_checks(record, write, new_nr):
    """After a write: no loss of lock counted, EN only with lock, lock again within 3 us."""
    rtl = record["rtl"]
    after = rtl["lock"][write + 1:]
    relock = np.nonzero(after)[0]
    relock_cycle = int(relock[0]) if relock.size else None
    early_en = int(np.sum(rtl["en"] & ~rtl["lock"].astype(bool)))
    means = means16(rtl["phi_e"])
    return [
        ("Nr register holds the write", record["logic"].nr == plant.nr_code(new_nr),
         f"Nr {record['logic'].nr / 65536:.4f}"),
        ("no cal_fail at the end", not rtl["cal_fail"][-1], "cal_fail raised"),
        ("no loss of lock counted", rtl["lol"][-1] == 0, f"{rtl['lol'][-1]} events"),
        ("EN only in lock", early_en == 0, f"{early_en} cycles"),
        ("lock within 3 us of the write", relock_cycle is not None and relock_cycle < 750,
         f"lock {relock_cycle} cycles after"),
        ("EN high at the end", bool(rtl["en"][-1]), "EN low"),
        ("settled at the end", means[-1] < 0.05, f"{means[-1]:.4f} UI"),
    ]


def nr_state_cases(rtl, checks, law):
    """A write of either end of Nr in every state of the sequence, and in the failed state."""
    reference = closed_loop(rtl, law, 14.4, 400)
    states = reference["rtl"]["state"]
    for state in STATE_WRITES:
        cycles = np.nonzero(states == state)[0]
        if state == model.TRACK:
            cycles = cycles[1:]
        write = int(cycles[len(cycles) // 2])
        for new_nr in NR_ENDS:
            events = [dict(kind="nr", cycle=write, nr=new_nr)]
            record = closed_loop(rtl, law, 14.4, write + 1200, events)
            name = model.STATE_NAMES[state]
            checks.case(f"nr_write_in_{name}_to_{nr_label(new_nr)}", record,
                        relock_checks(record, write, new_nr))
    # Nr 8 is below every band, so calibration fails and waits for a write.
    for new_nr in NR_ENDS:
        events = [dict(kind="nr", cycle=600, nr=new_nr)]
        record = closed_loop(rtl, law, 8.0, 1800, events)
        failed = bool(record["rtl"]["cal_fail"][599])
        items = [("failed before the write", failed, "no cal_fail at the write")]
        checks.case(f"nr_write_in_fail_to_{nr_label(new_nr)}", record,
                    items + relock_checks(record, 600, new_nr))


def nr_write_cases(rtl, checks, law):
    """Writes on consecutive edges, a ramp of one write a cycle, and hops across Nr."""
    for nr in HOLD_NR:
        events = [dict(kind="nr", cycle=SETTLE, nr=nr + 0.05),
                  dict(kind="nr", cycle=SETTLE + 1, nr=nr + 0.10)]
        record = closed_loop(rtl, law, nr, SETTLE + 1000, events)
        items, _ = hold_checks(record, SETTLE, peak_limit=0.1)
        checks.case(f"nr_writes_consecutive_nr_{nr_label(nr)}", record,
                    items + aid_checks(record, SETTLE, False))
        events = [dict(kind="nr", cycle=SETTLE + n, nr=nr + 0.005 * (n + 1)) for n in range(20)]
        record = closed_loop(rtl, law, nr, SETTLE + 1000, events)
        items, _ = hold_checks(record, SETTLE, peak_limit=0.25)
        checks.case(f"nr_write_ramp_nr_{nr_label(nr)}", record,
                    items + aid_checks(record, SETTLE, False))
    for start, stop in ((12.8, 19.2), (19.2, 12.8), (14.4, 12.8), (14.4, 19.2)):
        events = [dict(kind="nr", cycle=SETTLE, nr=stop)]
        record = closed_loop(rtl, law, start, SETTLE + 1200, events)
        rtl_seen = record["rtl"]
        en_high = rtl_seen["en"][SETTLE:].astype(bool)
        excursion = float(np.nanmax(np.abs(rtl_seen["phi_e"][SETTLE:][en_high]), initial=0.0))
        items = relock_checks(record, SETTLE, stop)
        items.append(("abs(phi_e) below 1 UI while EN is high", excursion < 1.0,
                      f"{excursion:.3f} UI"))
        checks.case(f"nr_hop_{nr_label(start)}_to_{nr_label(stop)}", record, items)


def walk_cases(rtl, checks, law):
    """Walks across Nr in writes of 0.5, then the loop's bandwidth and peaking from its G."""
    for start, stop in (NR_ENDS, NR_ENDS[::-1]):
        events = plant.walk_events(start, stop)
        cycles = events[-1]["cycle"] + plant.AFTER_CYCLES
        record = closed_loop(rtl, law, start, cycles, events)
        items, _ = hold_checks(record, plant.SETTLE_CYCLES, peak_limit=1.0)
        logic = record["logic"]
        band = logic.coarse
        k = (law.f48[band] - law.f16[band]) / 32 / law.f_ref
        bandwidth, peaking = first_loop.bandwidth(k, logic.gain / 128)
        items += [("bandwidth 2 to 5 MHz after the walk", 2e6 <= bandwidth <= 5e6,
                   f"{bandwidth / 1e6:.3f} MHz"),
                  ("peaking at most 2 dB after the walk", peaking <= 2.0, f"{peaking:.3f} dB")]
        print(f"walk {start:g} to {stop:g}: K*G {k * logic.gain / 128:.4f}, "
              f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB")
        checks.case(f"nr_walk_{nr_label(start)}_to_{nr_label(stop)}", record, items)


# SEEDED REGISTER WRITES
WRITE_SEEDS = range(1, 11)
SEED_CYCLES = 6000


def seeded_writer(rng, covered):
    """Writes that reach every register in every state: an uncovered pair is written at once
    with probability 0.3, any register now and then. Half the data are near the reset values."""
    reset_values = {model.REG_NR: model.NR_RESET, model.REG_LOOP: 4 | 10 << 4,
                    model.REG_REACH: model.REACH_RESET, model.REG_LOCK: model.LOCK_RESET,
                    model.REG_SLIP: model.SLIP_RESET, model.REG_AID: model.AID_RESET,
                    model.REG_CTRL: 1, model.REG_KNOM: model.KNOM_RESET,
                    model.REG_BOOST: model.BOOST_RESET}

    def writer(n, logic):
        if n == 0:
            return (model.REG_NR, plant.nr_code(14.4))
        open_ = [a for a in range(model.REGISTERS) if (a, logic.state) not in covered]
        if open_ and rng.random() < 0.6:
            address = int(rng.choice(open_))
        elif rng.random() < 0.01:
            address = int(rng.integers(model.REGISTERS))
        else:
            return None
        covered.add((address, logic.state))
        if address == model.REG_NR:
            data = plant.nr_code(rng.uniform(12.8, 19.2)) if rng.random() < 0.8 else rng.integers(1 << 32)
        elif address in reset_values and rng.random() < 0.5:
            base = reset_values[address]
            data = max(0, base + int(rng.integers(-base // 4 - 1, base // 4 + 2)))
        else:
            data = int(rng.integers(1 << 32))
        return (address, int(data))

    return writer


def seeded_write_cases(rtl, checks, law):
    covered = set()
    for seed in WRITE_SEEDS:
        rng = np.random.default_rng(SEED + seed)
        try:
            record = closed_loop(rtl, law, 14.4, SEED_CYCLES, writer=seeded_writer(rng, covered))
            error = None
        except Exception as err:  # noqa: BLE001 - any exception of the model is a failure here
            record, error = dict(mismatches=[]), f"{type(err).__name__}: {err}"
        checks.case(f"seeded_writes_{seed}", record,
                    [("model raises no exception", error is None, str(error))])
    pairs = model.REGISTERS * len(model.STATE_NAMES)
    missing = sorted(set((a, s) for a in range(model.REGISTERS)
                         for s in range(len(model.STATE_NAMES))) - covered)
    if missing:
        print("register and state pairs not written: "
              + ", ".join(f"{a} in {model.STATE_NAMES[s]}" for a, s in missing))
    checks.case("seeded_writes_coverage", dict(mismatches=[]), [
        ("every register written in every state", len(covered) == pairs,
         f"{len(covered)} of {pairs} register and state pairs")])


def learned_table_checks(record, law, tolerance=0.2):
    """Every learned entry within 20 % of the law's spacing, none below half the mean."""
    logic = record["logic"]
    before = record["spacings_at_snapshot"]
    worst, worst_band = 0.0, None
    for index, (old, new) in enumerate(zip(before, logic.spacings)):
        band = logic.centre - model.TABLE_HALF + index
        if old == new or not 0 <= band < 127:
            continue
        per_code = (law.f16[band] - law.f48[band]) / 32
        true = (law.frequency(band, 32) - law.frequency(band + 1, 32)) / per_code
        error = abs(new / 256 / true - 1)
        if error > worst:
            worst, worst_band = error, band
    low = min(logic.spacings)
    return [("learned spacings within 20 % of the band law", worst <= tolerance,
             f"{worst * 100:.1f} % at band {worst_band}"),
            ("no spacing below half the start-up mean", low >= logic.mean >> 1,
             f"{low / 256:.2f} codes against {logic.mean / 512:.2f}")]


def preset_step(rtl, law):
    """Preset start at 14 + 2/5 with a 0.5 UI offset, compared with the first loop's arithmetic."""
    nr = 14.4
    band = int(np.argmin(np.abs((law.f16 + law.f48) / 2 - nr * law.f_ref)))
    ratios = np.array([law.ratio(band, fine) for fine in range(65)])
    slope = (ratios[48] - ratios[16]) / 32
    fine = 16 + (nr - ratios[16]) / slope
    gain = -1 / slope
    record = closed_loop(rtl, law, nr, 180, preset=(band, fine, gain, 0.5))
    expected = first_loop.step_response(slope, gain, round(fine * 256) / 256, nr, step_ui=0.5,
                                        cycles=180, ratios=ratios)
    seen = record["rtl"]["phi_e"]
    return record, [
        ("phi_e equals the first loop's Logic", np.array_equal(seen, expected),
         f"largest difference {np.nanmax(np.abs(seen - expected)):.5f} UI"),
        ("aid does not fire", not record["aid"].any(), "aid fired"),
        ("coarse code held", (record["rtl"]["coarse"] == band).all(), "band stepped"),
    ]


# RESET TEST
def reset_test(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BuildError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    sources = [str(ROOT / name) for name in (ROOT / "rtl" / "adpll.f").read_text().split()]
    build_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RESET_TB), *sources],
                               capture_output=True, text=True)
    if build_run.returncode != 0 or not image.exists():
        raise BuildError("iverilog failed:\n" + build_run.stderr[-3000:])
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    unknown = None
    for line in result.stdout.splitlines():
        if line.startswith("unknown_outputs = "):
            unknown = int(line.split("=")[1])
        elif line.startswith("unknown bits"):
            print(line)
    if result.returncode != 0 or unknown is None:
        raise BuildError("reset test did not finish:\n" + result.stdout[-2000:])
    return unknown


def read_misses():
    if not MISSES.exists():
        raise FileNotFoundError(f"{MISSES} is missing")
    names = []
    for line in MISSES.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            names.append(line)
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--corner", help="accepted and ignored, no corner bears on the RTL")
    args = parser.parse_args()
    if args.folder is None:
        args.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "logic"))

    build()
    checks = Checks(read_misses())
    rtl = Rtl()
    try:
        run_cases(rtl, checks)
    finally:
        rtl.close()
    unknown = reset_test(args.folder)

    for name in checks.listed:
        print(f"listed miss: {name}")
    for name, check, detail in checks.failures:
        print(f"failure: {name}: {check} ({detail})")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (usage.ru_utime + children.ru_utime) / 60
    print(f"cases = {checks.cases}")
    print(f"checks = {checks.count}")
    print(f"listed_misses = {len(checks.listed)}")
    print(f"failures = {len(checks.failures)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_minutes = {minutes:.2f}")


if __name__ == "__main__":
    main()
