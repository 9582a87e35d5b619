import re

import numpy as np
import pytest

from mystic_tick import spice

# BSIM-CMG defaults that the kit's cards leave in place
CJS, CJSWS = 5.0e-4, 5.0e-10  # F/m^2, F/m
PBS, MJS, PBSWS, MJSWS = 1.0, 0.5, 1.0, 0.33
DRAIN_VOLTS = 0.7
JUNCTION = re.compile(r"\s(asej|adej|psej|pdej)='[^']*'")


def rule(fins):
    length = 54e-9 - 20e-9
    area = fins * 27e-9 * length
    perimeter = 2 * (fins * 27e-9 + length)
    return (CJS * area / (1 + DRAIN_VOLTS / PBS) ** MJS
            + CJSWS * perimeter / (1 + DRAIN_VOLTS / PBSWS) ** MJSWS)


def first_device(path, model):
    text = (spice.ROOT / "build" / "netlist" / path).read_text()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Nn" and model in fields:
            return line
    raise AssertionError(f"{path}: no {model} device")


def drain_capacitance(line, folder):
    """Drain capacitance at 0.7 V with gate, source and bulk at ground, from a 1 GHz AC run."""
    fields = line.split("$")[0].split(maxsplit=5)
    device = " ".join([fields[0], "d", "0", "0", "0", fields[5]])
    deck = "\n".join([
        "* drain capacitance of one FinFET",
        spice.header_text("tt"),
        f"vd d 0 dc {DRAIN_VOLTS} ac 1",
        device,
        ".control",
        "ac lin 1 1e9 1e9",
        "print imag(-i(vd))/(2*pi*1e9)",
        ".endc",
        ".end",
        "",
    ])
    log = spice.run(deck, folder, "drain")
    match = re.search(r"imag\(-i\(vd\)\)/\(2\*pi\*1e9\)\s*=\s*(\S+)", log)
    assert match, "no capacitance in the log"
    return float(match.group(1))


@pytest.mark.parametrize("path, model", [("dco.spice", "nmos_lvt"),
                                         ("INVx1_ASAP7_75t_R.spice", "nmos_rvt"),
                                         ("INVx4_ASAP7_75t_R.spice", "nmos_rvt")])
def test_a_drain_carries_the_junction_of_the_rule(path, model, tmp_path):
    line = first_device(path, model)
    fins = int(re.search(r"nfin=(\d+)", line).group(1))
    bare = JUNCTION.sub("", line)
    assert bare != line, "the device carries no junction parameters"
    with_rule = drain_capacitance(line, tmp_path / "rule")
    without = drain_capacitance(bare, tmp_path / "bare")
    assert with_rule - without == pytest.approx(rule(fins), rel=0.05)


def test_the_rule_grows_with_the_fins():
    assert rule(12) / rule(4) == pytest.approx((12 * 27 + 34) / (4 * 27 + 34), rel=0.02)
    assert np.isclose(rule(4), 1.206e-16, rtol=0.01)
