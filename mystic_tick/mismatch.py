"""Fixed-seed threshold mismatch on our own FinFETs, for the benches' seed runs."""

import re

import numpy as np

from mystic_tick.spice import SimulationError

SIGMA_ONE_FIN = 0.020  # delvtrand sigma in V for one fin, divided by sqrt(nfin)
DEVICE = re.compile(r"(?i)^N\S+\s.*\bnfin=(\d+)")


def subckts(netlist):
    return {m.group(1).lower(): m for m in
            re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*", netlist)}


def with_mismatch(netlist, tops, seed, sigma_one_fin=SIGMA_ONE_FIN, keep=()):
    """The netlist with a delvtrand on every FinFET placed under the subckts in tops.

    ngspice gives every instance of one subckt the same parameters, so each instance below
    a top gets its own copy of its subckt. A top keeps its name and is shifted in place, so
    a top must be placed once. Subckts in keep (the kit's cells) are left alone.
    """
    rng = np.random.default_rng(seed)
    blocks = subckts(netlist)
    keep = {name.lower() for name in keep}
    for top in tops:
        if top.lower() not in blocks:
            raise SimulationError(f"netlist has no {top} subckt")
    shifted = 0

    def build(name, new_name, copies):
        nonlocal shifted
        lines = []
        for number, line in enumerate(blocks[name].group(0).splitlines()):
            fields = line.split()
            if number == 0:
                line = re.sub(r"(?i)^\.subckt\s+\S+", f".subckt {new_name}", line)
            elif DEVICE.match(line):
                sigma = sigma_one_fin / np.sqrt(int(DEVICE.match(line).group(1)))
                line += f" delvtrand={rng.normal(0, sigma):.5f}"
                shifted += 1
            elif fields and fields[0][0] in "xX":
                # the subckt is the last field that is not a parameter
                where = max(i for i, field in enumerate(fields) if "=" not in field)
                child = fields[where].lower()
                if child in blocks and child not in keep:
                    copy = f"{new_name}__{fields[0].lower()}"
                    build(child, copy, copies)
                    fields[where] = copy
                    line = " ".join(fields)
            lines.append(line)
        copies.append("\n".join(lines))

    out = netlist
    for top in sorted((t.lower() for t in tops), key=lambda t: -blocks[t].start()):
        copies = []
        build(top, top, copies)
        match = blocks[top]
        out = out[:match.start()] + "\n\n".join(copies) + out[match.end():]
    if not shifted:
        raise SimulationError(f"no FinFET under {', '.join(tops)} to shift")
    return out
