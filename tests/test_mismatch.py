import re

import numpy as np
import pytest

from mystic_tick import mismatch
from mystic_tick.spice import ROOT, SimulationError

NETLIST = (ROOT / "tests" / "cases" / "mismatch_netlist.spice").read_text()


def shifts(text):
    return [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]


def test_every_instance_gets_its_own_copy():
    text = mismatch.with_mismatch(NETLIST, ["block"], 3, keep=["kitinv"])
    assert "x1 VDD VSS IN MID block__x1" in text
    assert "x2 VDD VSS MID OUT block__x2" in text
    assert ".subckt block__x1 " in text and ".subckt block__x2 " in text
    assert "xk MID LOAD VDD VSS kitinv" in text
    values = shifts(text)
    assert len(values) == 2 + 2 + 1
    assert len(set(values)) == len(values)


def test_kit_cells_and_other_subckts_are_left_alone():
    text = mismatch.with_mismatch(NETLIST, ["block"], 3, keep=["kitinv"])
    assert "MM0 Y A VDD VDD pmos_lvt l=20n nfin=1\n" in text
    assert ".subckt leaf VDD VSS A Y\nNP Y A VDD VDD pmos_lvt l=20n nfin=4\n" in text


def test_seeds_are_fixed_and_differ():
    assert mismatch.with_mismatch(NETLIST, ["block"], 3) == mismatch.with_mismatch(NETLIST, ["block"], 3)
    assert mismatch.with_mismatch(NETLIST, ["block"], 3) != mismatch.with_mismatch(NETLIST, ["block"], 4)


def test_sigma_follows_the_fins():
    many = NETLIST.replace("x2 VDD VSS MID OUT leaf", "\n".join(
        f"x{i} VDD VSS MID OUT{i} leaf" for i in range(2, 802)))
    text = mismatch.with_mismatch(many, ["block"], 1, sigma_one_fin=1.0)
    rows = re.findall(r"nfin=(\d+) delvtrand=(\S+)", text)
    by_fins = {fins: np.std([float(v) for f, v in rows if f == fins]) for fins in ("1", "4")}
    assert by_fins["1"] == pytest.approx(1.0, rel=0.1)
    assert by_fins["4"] == pytest.approx(0.5, rel=0.1)


def test_a_missing_top_or_one_without_finfets_fails():
    with pytest.raises(SimulationError):
        mismatch.with_mismatch(NETLIST, ["nokit"], 1)
    with pytest.raises(SimulationError):
        mismatch.with_mismatch(".subckt empty A\nR1 A 0 1k\n.ends\n", ["empty"], 1)
