#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mystic_tick import duty, mismatch, spice  # noqa: E402

DUTY_GHZ = 4.8
POWER_GHZ = 3.6
SETTLE = 1.5e-9
EN_START = 4.5e-9
EN_PHASES = 16
SEEDS = range(1, 11)
KIT_CELLS = ["INVx1_ASAP7_75t_R"]

# Ring load per stage before cap_scale, first guesses
RING_CAP = {
    ("tt", DUTY_GHZ): 4.33e-15, ("tt", POWER_GHZ): 6.1e-15,
    ("ss", DUTY_GHZ): 2.38e-15, ("ss", POWER_GHZ): 3.46e-15,
    ("ff", DUTY_GHZ): 7.8e-15, ("ff", POWER_GHZ): 10.9e-15,
}

# BENCH PARTS
# The ring stands in for the dco: five lvt inverters with a load per stage, and a
# dummy buffer input on every node so that P0 sees the same as P1..P4. A dummy output
# carries about what the buffer's first stage drives (1 fF). With a wire load alone
# the transient stopped on a too small timestep at ff.
PARTS = """
.subckt ring_stage a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4 {j4}
Np y a vdd vdd pmos_lvt l=20n nfin=4 {j4}
Cload y vss {ring_cap*cap_scale}
.ends
.subckt dummy_input a vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 {j2}
Np y a vdd vdd pmos_lvt l=20n nfin=2 {j2}
Cnext y vss {1f*cap_scale}
.ends
"""


def ring_deck(ring_cap, stop, step, enable_source):
    nodes = ["p0", "p1", "p2", "p3", "p4"]
    parts = PARTS.replace("{j4}", spice.junctions(4)).replace("{j2}", spice.junctions(2))
    lines = [parts, f".param ring_cap={ring_cap:.5g}", "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}"]
    for index, node in enumerate(nodes):
        lines.append(f"xring{index} {node} {nodes[(index + 1) % 5]} vdd 0 ring_stage")
        lines.append(f"cwire_{node} {node} 0 {{cwire*cap_scale}}")
    # P0 also drives the ckv_buffer, so it carries one dummy more than the other nodes
    lines.append("xckv p0 vdd 0 dummy_input")
    for node in nodes[1:]:
        lines.append(f"xdummy_{node} {node} vdd 0 dummy_input")

    lines += [
        f"venable enable_source 0 {enable_source}",
        "renable enable_source enable_in 200",
        "cwire_enable_in enable_in 0 {cwire*cap_scale}",
        "xenable 0 vdd enable_in en INVx1_ASAP7_75t_R",
        "cwire_en en 0 {cwire*cap_scale}",
        "xbuffer vddb 0 p0 en clk_out out_buffer",
        "cwire_clk_out clk_out 0 {cwire*cap_scale}",
        "ctree clk_out 0 {50f*cap_scale}",
        # The ring's operating point does not converge at ff (-40 C), so the transient
        # starts from alternating node voltages instead.
        ".ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd} v(p4)=0",
        ".options method=trap",
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g} uic",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata wave.txt v(p0) v(clk_out) i(vddb) v(en)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cin_deck(period):
    # P0 driven from a pulse source behind 1 kOhm; the resistor current gives the charge
    half = period / 2
    return "\n".join([
        "vdd vdd 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {{vdd}} {half / 2:.6g} 20p 20p {half - 20e-12:.6g} {period:.6g})",
        "rclock clock_source p0 1k",
        "venable enable_source 0 0",
        "renable enable_source enable_in 200",
        "cwire_enable_in enable_in 0 {cwire*cap_scale}",
        "xenable 0 vdd enable_in en INVx1_ASAP7_75t_R",
        "cwire_en en 0 {cwire*cap_scale}",
        "xbuffer vdd 0 p0 en clk_out out_buffer",
        "cwire_clk_out clk_out 0 {cwire*cap_scale}",
        "ctree clk_out 0 {50f*cap_scale}",
        ".options method=trap",
        f".tran 0.5p {4 * period:.6g} 0 0.5p",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata wave.txt v(clock_source) v(p0)",
        ".endc",
        ".end",
    ]) + "\n"


# RUNS

class Bench:
    def __init__(self, corner, folder, workers):
        self.corner = corner
        self.folder = Path(folder)
        self.workers = workers
        self.signoff = "SIGNOFF_HEADER" in os.environ
        if self.signoff:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.vdd = spice.CORNERS[corner]["vdd"]
        self.header = spice.header_text(None if self.signoff else corner)
        self.netlist = spice.expand(spice.netlist_text(["out_buffer"] if self.signoff
                                                       else ["out_buffer"] + KIT_CELLS))
        self.ring_cap = {}

    def simulate(self, body, name, columns, netlist=None):
        deck = self.header + (netlist or self.netlist) + body
        spice.run(deck, self.folder / name, name)
        return spice.read_wrdata(self.folder / name / "wave.txt", columns)

    def ring_period(self, ring_cap, frequency, name):
        period = 1 / (frequency * 1e9)
        time, columns = self.simulate(ring_deck(ring_cap, SETTLE + 8 * period, period / 50, "0"), name, 4)
        return duty.period(time, columns[:, 0], self.vdd / 2, start=SETTLE)

    def tune_ring(self, frequency):
        """Secant search on the ring load, bounded to six runs."""
        target = 1 / (frequency * 1e9)
        guess = RING_CAP.get((self.corner, frequency), RING_CAP[("tt", frequency)])
        points = []
        for attempt in range(6):
            if len(points) < 2:
                ring_cap = guess * (1 + 0.1 * len(points))
            else:
                (c0, t0), (c1, t1) = points[-2:]
                ring_cap = c1 + (target - t1) * (c1 - c0) / (t1 - t0)
            period = self.ring_period(ring_cap, frequency, f"ring_{frequency:g}ghz_{attempt}")
            if abs(period / target - 1) < 0.005:
                self.ring_cap[frequency] = ring_cap, period
                return ring_cap, period
            points.append((ring_cap, period))
        raise spice.SimulationError(f"ring did not reach {frequency} GHz: {points}")

    def duty_and_enable(self):
        ring_cap, period = self.tune_ring(DUTY_GHZ)
        # EN toggles every (6 + 1/32) periods, so its rising and its falling edges
        # each step through 16 phases of the clock, 1/16 UI apart.
        interval = (6 + 1 / (2 * EN_PHASES)) * period
        source = (f"pulse(0 {{vdd}} {EN_START:.5g} 20p 20p {interval - 20e-12:.5g} "
                  f"{2 * interval:.5g})")
        stop = EN_START + (2 * EN_PHASES - 0.5) * interval
        time, columns = self.simulate(ring_deck(ring_cap, stop, period / 50, source), "ring_duty", 4)
        p0, clk_out = columns[:, 0], columns[:, 1]

        figures = {
            "freq_ghz": 1e-9 / duty.period(time, p0, self.vdd / 2, start=SETTLE, stop=EN_START),
            "p0_duty_pct": duty.duty_pct(time, p0, self.vdd / 2, start=SETTLE, stop=EN_START),
            "duty_pct": duty.duty_pct(time, clk_out, self.vdd / 2, start=SETTLE, stop=EN_START),
        }

        toggling = time >= EN_START - period
        stops = duty.gaps(time[toggling], clk_out[toggling], self.vdd, period)
        figures["en_stops"] = stops
        # a window of EN low that the clock did not follow is a gating failure too
        figures["en_glitches"] = (duty.glitches(time[toggling], clk_out[toggling], self.vdd)
                                  + abs(stops - EN_PHASES))
        return figures

    def seed_duty(self, seed):
        """CLK_OUT duty with out_buffer's FinFETs shifted by one seed, EN held high."""
        ring_cap, period = self.ring_cap[DUTY_GHZ]
        netlist = mismatch.with_mismatch(self.netlist, ["out_buffer"], seed, keep=KIT_CELLS)
        deck = ring_deck(ring_cap, EN_START, period / 50, "0")
        time, columns = self.simulate(deck, f"seed_{seed}", 4, netlist)
        return duty.duty_pct(time, columns[:, 1], self.vdd / 2, start=SETTLE)

    def seeds(self):
        with ThreadPoolExecutor(self.workers) as pool:
            values = list(pool.map(self.seed_duty, SEEDS))
        low, high = duty.extremes(values, len(SEEDS))
        return {"seeds": len(values), "duty_pct_seeds_min": low, "duty_pct_seeds_max": high}

    def power(self):
        ring_cap, period = self.tune_ring(POWER_GHZ)
        stop = SETTLE + 12 * period
        time, columns = self.simulate(ring_deck(ring_cap, stop, period / 50, "0"), "ring_power", 4)
        rising, _ = duty.crossings(time, columns[:, 1], self.vdd / 2)
        rising = rising[rising > SETTLE]
        if len(rising) < 8:
            raise duty.MeasurementError(f"{len(rising)} CLK_OUT cycles in the power run")
        charge = -duty.integral(time, columns[:, 2], rising[0], rising[-1])
        return {"power_uw": 1e6 * self.vdd * charge / (rising[-1] - rising[0])}

    def input_capacitance(self):
        period = 1 / (POWER_GHZ * 1e9)
        time, columns = self.simulate(cin_deck(period), "cin", 2)
        current = (columns[:, 0] - columns[:, 1]) / 1e3
        rising, falling = duty.crossings(time, columns[:, 0], self.vdd / 2)
        if len(rising) < 3 or len(falling) < 3:
            raise duty.MeasurementError("too few P0 edges in the input capacitance run")
        # charge of one rising edge, taken from mid-low to mid-high of the second cycle
        quarter = period / 4
        charge = duty.integral(time, current, rising[1] - quarter, rising[1] + quarter)
        return {"cin_p0_ff": 1e15 * charge / self.vdd}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", default=None)
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or f"build/buffer_{args.corner}"

    cpu = os.times()
    bench = Bench(args.corner, folder, args.workers)
    figures = bench.duty_and_enable()
    figures.update(bench.seeds())
    figures.update(bench.power())
    figures.update(bench.input_capacitance())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    end = os.times()
    print(f"cpu_minutes = {(end.children_user - cpu.children_user + end.user - cpu.user) / 60:.2f}")


if __name__ == "__main__":
    main()
