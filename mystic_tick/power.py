"""Supply charge of the analog blocks and the logic's power from OpenROAD's report."""

import re

from mystic_tick.spice import SimulationError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ANALOG TOP
def split_supplies(top):
    """The analog top's body with each block instance on a supply net of its own.

    Returns the text and {instance: cell}. The first node of every instance is its VDD.
    """
    lines = top.splitlines()
    blocks = {}
    for number, line in enumerate(lines):
        match = re.match(r"^(x\w+)\s+VDD\s", line, re.I)
        if not match:
            continue
        instance = match.group(1).lower()
        last = number
        while last + 1 < len(lines) and lines[last + 1].startswith("+"):
            last += 1
        blocks[instance] = lines[last].split()[-1]
        lines[number] = f"{match.group(1)} VDD_{instance} " + line[match.end():]
    if not blocks:
        raise SimulationError("analog top: no block instance on VDD")
    left = [line for line in lines if not line.startswith("*")
            and re.search(r"(?<![\w.])VDD(?![\w\[])", line)]
    if left:
        raise SimulationError(f"analog top: VDD left on {left[0]!r}")
    return "\n".join(lines), blocks


def charge_lines(instances, windows):
    """Control-section meas lines of the charge each supply delivers in each (start, stop)
    window. A .meas card in the deck would make ngspice run the transient twice."""
    return [f"meas tran q_{instance}_{k} integ i(v{instance}) from={start:.6e} to={stop:.6e}"
            for instance in instances for k, (start, stop) in enumerate(windows)]


def read_charges(log, instances, windows):
    """{instance: [charge delivered in each window, C]} from the .meas lines of the log.

    ngspice counts a source's current from its positive node through the source, so a supply
    that delivers charge reads negative.
    """
    charges = {}
    for instance in instances:
        values = []
        for k in range(windows):
            found = re.findall(rf"^\s*q_{instance}_{k}\s*=\s*({NUMBER})\b", log, re.M | re.I)
            if len(found) != 1:
                raise SimulationError(f"charge of {instance} in window {k}: "
                                      f"{len(found)} readings in the log")
            values.append(-float(found[0]))
        charges[instance] = values
    return charges


def block_powers(charges, blocks, vdd, window_s):
    """{cell: mW} averaged over every window."""
    powers = {}
    for instance, values in charges.items():
        cell = blocks[instance]
        average = sum(values) / len(values)
        powers[cell] = powers.get(cell, 0.0) + average * vdd / window_s * 1e3
    return powers


def window_spread(charges):
    """Largest relative difference of the summed charge between windows."""
    totals = [sum(values) for values in zip(*charges.values())]
    if not totals or min(totals) <= 0:
        raise SimulationError(f"supply charge not positive in every window: {totals}")
    return (max(totals) - min(totals)) / min(totals)


# LOGIC
def read_report_power(text):
    """Total power in mW from OpenROAD's report_power, with its switching and leakage parts.

    The report gives watts in the columns Internal, Switching, Leakage and Total.
    """
    match = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100",
                      text, re.M)
    if not match:
        raise SimulationError("report_power: no Total line")
    internal, switching, leakage, total = (float(value) * 1e3 for value in match.groups())
    if abs(internal + switching + leakage - total) > 0.02 * max(total, 1e-9) + 1e-9:
        raise SimulationError("report_power: the parts do not add up to the total")
    return dict(internal=internal, switching=switching, leakage=leakage, total=total)


def read_annotation(text):
    """(pins annotated from the VCD, pins left unannotated) from report_activity_annotation."""
    annotated = re.findall(r"^vcd\s+(\d+)\s*$", text, re.M)
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(annotated) != 1 or len(missing) != 1:
        raise SimulationError("report_activity_annotation: no single count of VCD and "
                              "unannotated pins")
    return int(annotated[0]), int(missing[0])
