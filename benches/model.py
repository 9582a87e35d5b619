"""Model bench: block runs at the corner, then the loop model's lock, bandwidth, jitter and spurs."""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mystic_tick import blocks, dco_runs, model, noise, plant, spice, spur, tdc_edges  # noqa: E402

F_REF = 250e6
NR_CASES = (12.8, 14 + 2 / 5, 19.2)
NR_JITTER = 14 + 2 / 5
GRID = (0, 48, 96, 127)  # coarse codes measured across the whole range
SLOPE_SPAN = 4  # fine codes either side of the preset for the local gain
SUPPLY_STEP = 0.035
TEMPERATURES = (-40.0, 125.0)
JITTER_CYCLES = 1 << 17
SETTLE_CYCLES = 4096
# The dco bench's band law of the corner sizes the grid's windows. A guess over 11 % fast
# costs a rerun, not a figure.
GUESS_LAWS = {"tt": plant.BandLaw.typical, "ss": plant.BandLaw.slow, "ff": plant.BandLaw.fast}


def log(message):
    print(f"# {message}", flush=True)


# BAND LAW
def interpolated_law(measured):
    """Every band's f16 and f48, with the period interpolated linearly in coarse code between
    measured bands. The ring period is close to linear in load."""
    codes = sorted(measured)
    bands = {}
    for fine in (0, 1):
        period = np.interp(np.arange(128), codes, [1 / measured[c][fine] for c in codes])
        for code in range(128):
            bands.setdefault(code, [0.0, 0.0])[fine] = 1 / period[code]
    return {code: tuple(pair) for code, pair in bands.items()}


def preset_codes(law, nrs=NR_CASES):
    """For each Nr, the preset band that calibration picks on law, and the codes that give
    its f16, f48 and the local gain at SLOPE_SPAN fine codes either side of the preset."""
    plan = {}
    for nr in nrs:
        coarse, fine, _, _ = noise.lock_preset(law, nr)
        centre = int(round(fine))
        low, high = max(0, centre - SLOPE_SPAN), min(64, centre + SLOPE_SPAN)
        if high - low < SLOPE_SPAN:
            raise ValueError(f"Nr {nr:.4g}: preset fine code {fine:.1f} is off the fine range")
        plan[nr] = dict(coarse=coarse, fine=fine, slope=(low, high),
                        codes=[(coarse, 16), (coarse, 48), (coarse, low), (coarse, high)])
    return plan


def measure_bands(codes, folder, workers, guess_law, **corner):
    """Frequencies at codes, fastest first, in `workers` chains."""
    codes = sorted(set(codes), key=lambda code: -guess_law.frequency(*code))
    guess = [guess_law.frequency(*code) for code in codes]
    found = dco_runs.frequencies(codes, folder, workers=workers, guess_hz=guess, **corner)
    if not np.all(np.isfinite(found)):
        raise spice.SimulationError("dco_runs returned a missing frequency")
    return dict(zip(codes, found))


def band_law(folder, workers):
    """The band law of the corner, its sensitivities, and the gains around each preset.

    Coarse codes on GRID and the preset bands are measured, every other band is interpolated
    in period. The supply and temperature runs share the batch of the preset codes.
    """
    guess_law = GUESS_LAWS.get(spice.corner_name(), plant.BandLaw.typical)()
    grid = measure_bands([(c, f) for c in GRID for f in (16, 48)], folder / "grid", workers, guess_law)
    measured = {c: (grid[(c, 16)], grid[(c, 48)]) for c in GRID}
    rough = plant.BandLaw(interpolated_law(measured), 0.0, 0.0)

    # Preset codes from the grid law, with the supply and temperature runs beside them
    plan = preset_codes(rough)
    coarse = plan[NR_JITTER]["coarse"]
    vdd = spice.vdd()
    cases = [("vdd", vdd - SUPPLY_STEP), ("vdd", vdd + SUPPLY_STEP),
             ("temp", TEMPERATURES[0]), ("temp", TEMPERATURES[1])]
    table_codes = sorted({code for row in plan.values() for code in row["codes"]})
    chains = [table_codes[n::2 * workers] for n in range(2 * workers) if table_codes[n::2 * workers]]
    jobs = [(f"table{n}", codes, {}) for n, codes in enumerate(chains)]
    jobs += [(f"{name}_{value:g}", [(coarse, 32)], {name: value}) for name, value in cases]

    def run(job):
        name, codes, corner = job
        return measure_bands(codes, folder / name, 1, rough, **corner)

    with ThreadPoolExecutor(max(1, workers)) as pool:
        results = list(pool.map(run, jobs))
    found = {}
    for result in results[:len(chains)]:
        found.update(result)
    low_v, high_v, cold, hot = (results[len(chains) + n][(coarse, 32)] for n in range(4))
    count = len(grid) + len(found) + len(cases)

    # The slope codes stay where the grid law put them, which is within a few fine codes of
    # the preset. A preset band that moves once its own band is measured is measured in turn.
    for _ in range(3):
        for band in {code[0] for code in found}:
            if (band, 16) in found and (band, 48) in found:
                measured[band] = (found[(band, 16)], found[(band, 48)])
        law = plant.BandLaw(interpolated_law(measured), 0.0, 0.0)
        final = preset_codes(law)
        for nr, row in final.items():
            if row["coarse"] == plan[nr]["coarse"]:
                row.update(slope=plan[nr]["slope"], codes=plan[nr]["codes"])
        plan = final
        missing = sorted({code for row in final.values() for code in row["codes"]} - set(found))
        if not missing:
            break
        found.update(measure_bands(missing, folder / f"extra{count}", workers, law))
        count += len(missing)
    else:
        raise spice.SimulationError("the preset bands did not settle on measured bands")

    f0 = law.frequency(coarse, 32)
    supply_coeff = (high_v - low_v) / (2 * SUPPLY_STEP * f0)
    temp_coeff = (hot - cold) / ((TEMPERATURES[1] - TEMPERATURES[0]) * f0)
    law = plant.BandLaw(interpolated_law(measured), temp_coeff, supply_coeff)

    gains = {}
    for nr, row in final.items():
        band = row["coarse"]
        low, high = row["slope"]
        k_real = (found[(band, high)] - found[(band, low)]) / (high - low) / F_REF
        k_hat = (law.f48[band] - law.f16[band]) / 32 / F_REF
        gains[nr] = dict(coarse=band, fine=row["fine"], k_real=k_real, k_hat=k_hat)
    return dict(law=law, measured=sorted(measured), gains=gains, f0=f0, sensitivity_band=coarse,
                supply_coeff=supply_coeff, temp_coeff=temp_coeff, codes=count)


# RING
def ring_figures(law, folder, workers):
    """ISF, device noise, control-line noise and pulling pulses of the loaded ring at the
    3.6 GHz preset, and the dco's supply power there."""
    coarse, fine, _, _ = noise.lock_preset(law, NR_JITTER)
    fine_count = int(round(fine))
    runs = blocks.ring_runs(coarse, fine_count, law.frequency(coarse, fine_count), folder / "ring",
                            workers=workers)
    level = spice.vdd() / 2
    reference = runs["waves"]["reference"]
    phases, gamma, period = noise.kick_response(reference, runs["waves"]["kicked"],
                                                runs["kick_times"], runs["kick_charge"], level)
    coefficients = noise.fourier_fit(phases, gamma)

    # Every device on P_0, frozen at points of the cycle
    bias_phases, volts = blocks.bias_points(*reference, level)
    device = blocks.noise_run(coarse, fine_count, bias_phases, volts, folder / "noise")
    low = device["freq"] <= noise.WHITE_FIT_STOP
    flicker, white = noise.split_noise(device["freq"][low], device["spectra"][:, low])
    weighed = noise.harmonic_white(device["freq"], device["spectra"], flicker, white,
                                   coefficients, 1 / period)

    # Control lines: gains from the tuned run, driver noise with each line's load
    groups = runs["groups"]
    start = runs["tune_steps"][0][1]
    gains, _ = noise.line_gains(reference, runs["waves"]["tuned"], runs["tune_windows"],
                                [blocks.rail_step(group) for group in groups], start, level)
    line_names = [driver["line"] for group in groups for driver in group["drivers"]]
    line_noise = blocks.line_noise_run(coarse, fine_count, volts, line_names, folder / "lines")
    for group, gain in zip(groups, gains):
        # Lines of one group need not tune the ring alike, so the group's gain counts as one
        # line at the group's worst density: a bound, exact for a group of one line
        group.update(gain=gain, density=np.max([line_noise["spectra"][driver["line"]]
                                                for driver in group["drivers"]], axis=0))
    shifts = line_shifts(runs, groups)

    supply_time, current = runs["supply"]
    power = noise.supply_power(supply_time, current, spice.vdd(), runs["kick_times"][0], period)

    times, lead = noise.phase_lead(reference, runs["waves"]["pulled"], level, period)
    rise, fall = runs["edge_times"]
    rising = spur.pulse_from_lead(times, lead, rise, fall)
    falling = spur.pulse_from_lead(times, lead, fall, runs["pull_end"])
    return dict(coarse=coarse, fine=fine_count, period=period, isf=coefficients,
                retried=(device["retried"], line_noise["retried"]),
                kick_phases=phases, kick_gamma=gamma, bias_phases=bias_phases,
                flicker=flicker, white=white, weighed=weighed, groups=groups,
                line_freq=line_noise["freq"], line_shifts=shifts, power=power,
                driver_cells=sorted({driver["cell"] for group in groups for driver in group["drivers"]}),
                rising=rising, falling=falling, breakpoints=runs["breakpoints"], tight=runs["tight"])


def line_shifts(runs, groups):
    """Each group's mean line voltage in its own window against the other windows, as a
    fraction of its rail step: a check that the rail moved the lines and nothing else."""
    time_s, lines = runs["lines"]
    windows = runs["tune_windows"]
    shifts = {}
    for n, group in enumerate(groups):
        volts = np.mean([lines[driver["line"]] for driver in group["drivers"]], axis=0)
        means = [volts[(time_s >= begin) & (time_s <= end)].mean() for begin, end in windows]
        others = np.delete(means, n).mean() if len(means) > 1 else np.nan
        shifts[group["name"]] = (means[n] - others) / blocks.rail_step(group)
    return shifts


def dco_noise(offsets, ring):
    """L(f) of the free-running dco at offsets: the ring nodes' device noise through the ISF,
    the control lines' noise through the banks' tuning gain, and their sum, in dBc/Hz."""
    nodes = noise.phase_noise(offsets, ring["isf"], ring["bias_phases"], ring["flicker"],
                              ring["weighed"])
    lines, s_f = noise.line_phase_noise(
        offsets, [(group["gain"], ring["line_freq"], group["density"]) for group in ring["groups"]])
    return dict(nodes=nodes, lines=lines, s_f=s_f, total=noise.power_sum_db(nodes["total"], lines))


# MODEL
def bandwidth_figures(gains, law, edges):
    """Bandwidth and peaking at each calibration and after each walk across Nr, whose G the
    logic rescales on every write, against K of the band law where the walk ends."""
    rows = {}
    for nr, gain in gains.items():
        bandwidth, peaking = model.bandwidth(gain["k_real"], 1 / abs(gain["k_hat"]))
        rows[nr] = (bandwidth / 1e6, peaking)
    for start, stop in (plant.NR_ENDS, plant.NR_ENDS[::-1]):
        k, g = plant.walk_gain(law, start, stop, edges)
        bandwidth, peaking = model.bandwidth(k, g)
        rows[f"walk_{start:.4g}_to_{stop:.4g}"] = (bandwidth / 1e6, peaking)
    # The worst bandwidth is the one nearest either end of 2 to 5 MHz
    worst_bw = min((row[0] for row in rows.values()), key=lambda bw: min(bw - 2, 5 - bw))
    return rows, worst_bw, max(row[1] for row in rows.values())


def jitter_figures(law, ring, edges, gains):
    y = noise.quantised_frequency(law, NR_JITTER, edges, JITTER_CYCLES, SETTLE_CYCLES)
    freq, s_tdc = noise.loop_phase_spectrum(y)
    dco = dco_noise(freq, ring)
    gain = gains[NR_JITTER]
    h = model.closed_loop(freq, gain["k_real"], 1 / abs(gain["k_hat"]))
    shaping = np.abs(1 - h) ** 2
    s_nodes = noise.l_to_s_phi(dco["nodes"]["total"]) * shaping
    s_lines = noise.l_to_s_phi(dco["lines"]) * shaping
    carrier = NR_JITTER * F_REF
    parts = dict(tdc=s_tdc, dco=s_nodes + s_lines, dco_nodes=s_nodes, dco_lines=s_lines,
                 total=s_tdc + s_nodes + s_lines)
    jitter = {name: noise.jitter_seconds(freq, s, carrier) * 1e12 for name, s in parts.items()}
    return freq, parts, dco, y, jitter


def lock_figures(law, edges):
    times = {}
    for nr in NR_CASES:
        value = plant.lock_time_us(law, nr, edges)
        times[nr] = np.inf if value is None else value
    return times


# PLOTS
def phase_noise_plot(path, freq, parts, dco, corner, band, fine):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 4.5))
    to_l = lambda s: 10 * np.log10(s / 2)
    ax.semilogx(freq, dco["total"], ":", color="0.5", label="DCO alone (free-running)")
    ax.semilogx(freq, dco["lines"], "--", color="0.5", label="control lines alone (free-running)")
    ax.semilogx(freq, to_l(parts["dco"]), label="DCO through 1 - H")
    ax.semilogx(freq, to_l(parts["tdc"]), label="quantised loop (TDC, sigma-delta)")
    ax.semilogx(freq, to_l(parts["total"]), "k", label="total")
    ax.set_xlim(1e4, 1.25e8)
    ax.set_ylim(-160, -60)
    ax.set_xlabel("offset from 3.6 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Phase noise by source, model estimate, {corner}, band {band} fine {fine}\n"
                 "(run: benches/model.py, parameters from schematic block runs)", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def lock_plot(path, law, edges, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = plant.simulate(law, NR_JITTER, 900, tdc_edges_ui=edges)
    cycles = np.arange(len(record["phi_e"]))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(cycles / F_REF * 1e6, record["phi_e"], lw=0.8)
    top.set_ylabel("phi_e (UI)")
    top.set_ylim(-2, 2)
    bottom.plot(cycles / F_REF * 1e6, record["band"], label="coarse band")
    bottom.plot(cycles / F_REF * 1e6, record["fine"], label="fine code")
    bottom.plot(cycles / F_REF * 1e6, 10 * record["lock"], label="lock x 10")
    bottom.set_xlabel("time from reset (us)")
    bottom.legend(fontsize=8)
    top.set_title(f"Lock from reset at Nr = 14 + 2/5, {corner}, model with the band law and "
                  "TDC edges\nfrom schematic block runs (run: benches/model.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


# MAIN
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--plot", action="store_true", help="write doc/img/phase_noise_tt.png")
    parser.add_argument("--lock-plot", metavar="PATH")
    args = parser.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cost = spice.Parts()
    cost.add("band law", folder / "bands")
    cost.add("TDC edges", folder / "tdc")
    ring_folder = folder / "ring"
    cost.add("ring", *(ring_folder / name for name in ("reference", "kicked", "pulled")))
    cost.add("node noise", folder / "noise")
    cost.add("lines", ring_folder / "tuned", folder / "lines")

    # The edge search takes its band from the corner and not from the band law, so it runs
    # beside the band law and the ring runs. A failure of either part waits for the other.
    log(f"corner {corner}")
    with ThreadPoolExecutor(1) as side:
        log("TDC edges")
        search = side.submit(tdc_edges.measure_edges, folder / "tdc", workers=args.workers)
        log("band law")
        bands = band_law(folder / "bands", args.workers)
        law = bands["law"]
        log("ring")
        ring = ring_figures(law, folder, args.workers)
        tdc = search.result()
    edges = np.asarray(tdc["edges_ui"], dtype=float)

    log("model")
    lock = lock_figures(law, edges)
    rows, bandwidth_mhz, peaking_db = bandwidth_figures(bands["gains"], law, edges)
    freq, parts, dco, y, jitter = jitter_figures(law, ring, edges, bands["gains"])
    pull_freq, pull_dbc = spur.pulling_tones(ring["rising"], ring["falling"])
    loop_freq, loop_dbc = spur.loop_tones(y)
    spur_dbc, spur_at = spur.worst(np.concatenate([pull_freq, loop_freq]),
                                   np.concatenate([pull_dbc, loop_dbc]))
    unlock_count, unlock_lines, (hold_peak, hold_case) = plant.unlock_events(law, edges)

    # MEASURED PARAMETERS
    gamma_dc, gamma_rms = noise.isf_summary(ring["isf"])
    offsets = np.array([1e4, 1e5, 1e6, 1e7])
    l_dco = dco_noise(offsets, ring)
    period = ring["period"]
    f0 = 1 / period
    temp_c = spice.temperature()
    print(f"band_law_measured_bands = {len(bands['measured'])}")
    print(f"band_law_codes = {bands['codes']}")
    for nr, gain in bands["gains"].items():
        print(f"band_nr{nr:.4g} = {gain['coarse']}")
        print(f"fine_preset_nr{nr:.4g} = {gain['fine']:.2f}")
        print(f"k_real_mhz_nr{nr:.4g} = {gain['k_real'] * F_REF / 1e6:.4f}")
        print(f"k_hat_mhz_nr{nr:.4g} = {gain['k_hat'] * F_REF / 1e6:.4f}")
        print(f"bandwidth_mhz_nr{nr:.4g} = {rows[nr][0]:.3f}")
        print(f"peaking_db_nr{nr:.4g} = {rows[nr][1]:.3f}")
        print(f"lock_time_us_nr{nr:.4g} = {lock[nr]:.3f}")
    for name, (bandwidth, peaking) in rows.items():
        if isinstance(name, str):
            print(f"bandwidth_mhz_{name} = {bandwidth:.3f}")
            print(f"peaking_db_{name} = {peaking:.3f}")
    print(f"supply_ppm_per_mv = {bands['supply_coeff'] * 1e3:.1f}")
    print(f"temp_ppm_per_k = {bands['temp_coeff'] * 1e6:.1f}")
    print(f"tdc_spacing_error_ps = {tdc['spacing_error_ps']:.3f}")
    print(f"tdc_spacing_error_all_ps = {tdc['spacing_error_all_ps']:.3f}")
    print(f"tdc_aperture_ui = {tdc['aperture_ui']:.4f}")
    print("tdc_edges_ui = " + " ".join(f"{e:.4f}" for e in edges))
    print(f"ring_band = {ring['coarse']}")
    print(f"ring_fine = {ring['fine']}")
    print(f"ring_ghz = {f0 / 1e9:.4f}")
    print(f"isf_gamma_dc_rad_per_fc = {gamma_dc * 1e-15:.5f}")
    print(f"isf_gamma_rms_rad_per_fc = {gamma_rms * 1e-15:.5f}")
    print(f"noise_points_retried = {ring['retried'][0]}")
    print(f"line_points_retried = {ring['retried'][1]}")
    print(f"node_white_weighed_pct = {100 * (np.mean(ring['weighed']) / np.mean(ring['white']) - 1):.2f}")
    for f, value, nodes, lines in zip(offsets, l_dco["total"], l_dco["nodes"]["total"], l_dco["lines"]):
        print(f"dco_l_{f / 1e6:g}mhz_dbc = {value:.1f}")
        print(f"dco_l_{f / 1e6:g}mhz_isf_dbc = {nodes:.1f}")
        print(f"dco_l_{f / 1e6:g}mhz_lines_dbc = {lines:.1f}")
    print(f"dco_flicker_corner_khz = {noise.corner_offset(l_dco['nodes']) / 1e3:.1f}")
    log("control-line drivers: " + ", ".join(ring["driver_cells"]))
    for group in ring["groups"]:
        name = group["name"]
        print(f"line_gain_mhz_per_v_{name} = {group['gain'] / 1e6:.2f}")
        print(f"line_noise_nv_{name} = {np.sqrt(group['density'][0]) * 1e9:.3f}")
        log(f"{name}: {len(group['drivers'])} lines {'low' if group['on'] else 'high'}, mean line "
            f"shift {ring['line_shifts'][name]:.3f} of the rail step")
    at_1mhz = list(offsets).index(1e6)
    _, s_fine = noise.line_phase_noise([1e6], [(group["gain"], ring["line_freq"], group["density"])
                                               for group in ring["groups"] if group["name"].startswith("ff")])
    print(f"lines_fine_share_pct = {100 * s_fine[0] / l_dco['s_f'][at_1mhz]:.3f}")
    l_1mhz = l_dco["total"][at_1mhz]
    print(f"dco_power_mw = {ring['power'] * 1e3:.4f}")
    print(f"dco_fom_db = {noise.fom_db(l_1mhz, f0, ring['power'], 1e6):.1f}")
    print(f"dco_fom_isf_db = {noise.fom_db(l_dco['nodes']['total'][at_1mhz], f0, ring['power'], 1e6):.1f}")
    print(f"dco_fom_line_db = {noise.ring_limit_fom_db(temp_c):.1f}")
    print(f"dco_fom_kt_multiple = {noise.kt_multiple(l_1mhz, f0, ring['power'], 1e6, temp_c):.2f}")
    print(f"ring_runs_breakpoints = {int(ring['breakpoints'])}")
    print(f"ring_runs_tight = {int(ring['tight'])}")
    print(f"pull_rising_ps = {ring['rising'][:, 2].sum() * period * 1e12:.3f}")
    print(f"pull_falling_ps = {ring['falling'][:, 2].sum() * period * 1e12:.3f}")
    for f, level in zip(pull_freq, pull_dbc):
        print(f"pull_spur_{f / 1e6:.0f}mhz_dbc = {level:.1f}")
    print(f"loop_spur_dbc = {spur.worst(loop_freq, loop_dbc)[0]:.1f}")
    print(f"spur_at_mhz = {spur_at / 1e6:.2f}")
    print(f"jitter_tdc_ps = {jitter['tdc']:.3f}")
    print(f"jitter_dco_ps = {jitter['dco']:.3f}")
    print(f"jitter_dco_isf_ps = {jitter['dco_nodes']:.3f}")
    print(f"jitter_dco_lines_ps = {jitter['dco_lines']:.3f}")
    for line in unlock_lines:
        log(line)
    print(f"unlock_cases = {len(unlock_lines)}")
    print(f"hold_peak_ui = {hold_peak:.3f}")
    log(f"largest abs(phi_e) of the hold cases: {hold_case}")

    # FIGURES
    log("jitter_ps is a model estimate from simulated sensitivities and device noise, "
        "not a measured random jitter. The reference buffer and sampler noise is not in it.")
    print(f"lock_time_us = {max(lock.values()):.3f}")
    print(f"bandwidth_mhz = {bandwidth_mhz:.3f}")
    print(f"peaking_db = {peaking_db:.3f}")
    print(f"jitter_ps = {jitter['total']:.3f}")
    print(f"spur_dbc = {spur_dbc:.1f}")
    print(f"unlock_events = {unlock_count}")

    if args.plot:
        phase_noise_plot(ROOT / "doc" / "img" / f"phase_noise_{corner}.png", freq, parts, dco,
                         corner, ring["coarse"], ring["fine"])
    if args.lock_plot:
        lock_plot(args.lock_plot, law, edges, corner)

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    mine = resource.getrusage(resource.RUSAGE_SELF)
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"model_cpu_minutes = {(mine.ru_utime - own.ru_utime) / 60:.2f}")
    for name in ("band law", "TDC edges", "ring", "node noise", "lines"):
        print(f"cpu_minutes_{name.lower().replace(' ', '_')} = {cost.minutes(name):.2f}")
    print(f"cpu_minutes = {(end.ru_utime - cpu.ru_utime) / 60:.2f}")


if __name__ == "__main__":
    try:
        with spice.whole_lines():
            main()
    except (spice.SimulationError, ValueError) as err:
        sys.exit(f"model bench failed: {err}")
