import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mystic_tick.spice import ROOT, SimulationError

CASES = Path(__file__).parent / "cases"


def bench():
    spec = importlib.util.spec_from_file_location("power_bench", ROOT / "benches" / "power.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


power_bench = bench()


# STIMULUS ROWS THROUGH THE GATE BENCH
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_every_input_field_reaches_its_port(tmp_path):
    rng = np.random.default_rng(7)
    widths = dict(rst_n=1, preset=1, nr=21, gain=16, offset=21, coarse=7, fine=14, tdc=10,
                  cr=5, cn=5, addr=4, wdata=32, we=1)
    vectors = [{name: int(rng.integers(0, 1 << width)) for name, width in widths.items()}
               for _ in range(6)]
    rows = [power_bench.pack([v[name] for name in power_bench.logic_bench.INPUTS])
            for v in vectors]
    (tmp_path / "stimulus.hex").write_text("".join(f"{row:040x}\n" for row in rows))
    subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp",
                    str(ROOT / "benches" / "power" / "gate_tb.sv"), str(CASES / "echo_core.sv")],
                   cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "tb.vvp", "+cycles=5", "+dump_from=4"], cwd=tmp_path,
                   check=True, capture_output=True)
    lines = (tmp_path / "outputs.txt").read_text().split("\n")[:5]
    for n, line in enumerate(lines, start=1):
        v = vectors[n]
        cycle, rdata, coarse, fine, en, lock, cal_fail = line.split()
        assert int(cycle) == n
        assert int(rdata, 16) == v["wdata"] ^ v["nr"]
        assert int(coarse, 16) == v["coarse"] ^ v["cr"]
        assert int(fine, 16) == (v["gain"] << 48 | v["offset"] << 27 | (v["fine"] & 0x1fff) << 14
                                 | v["tdc"] << 4 | (v["cn"] & 0xf))
        assert int(en) == v["we"]
        assert int(lock) == v["preset"] ^ (v["addr"] & 1)
        parity = bin((v["addr"] >> 1) | (v["cn"] >> 4) << 3 | (v["fine"] >> 13) << 4
                     | v["rst_n"] << 5).count("1") % 2
        assert int(cal_fail) == parity


# OUTPUT LINES
def test_output_lines_read_back():
    text = "1 0000002a 38 000000000000ffff 1 1 0\n2 00000000 40 0000000000000005 0 0 1\n"
    outputs = power_bench.gate_outputs(text)
    assert outputs[1] == (42, 0x38, 16, 1, 1, 1, 0)
    assert outputs[2] == (0, 0x40, 2, 0, 0, 0, 1)  # 0b101 is no thermometer


@pytest.mark.parametrize("text", [
    "1 0000002a 38 000000000000ffff 1 1\n",
    "1 0000002a 38 000000000000ffff 1 x 0\n",
    "1 0000002a 38 00000000000fff 1 1 0\n",
    "one 0000002a 38 000000000000ffff 1 1 0\n",
])
def test_garbled_output_lines_fail(text):
    with pytest.raises(SimulationError):
        power_bench.gate_outputs(text)


def test_cell_flavour_of_a_netlist():
    assert power_bench.flow_vt("NAND2x1_ASAP7_75t_SL _1_ (.A(a));\nINVx1_ASAP7_75t_SL _2_ ();") == "SL"
    assert power_bench.flow_vt("INVx1_ASAP7_75t_R _2_ ();") == "R"
    for netlist in ("", "INVx1_ASAP7_75t_R a ();\nINVx1_ASAP7_75t_L b ();"):
        with pytest.raises(SimulationError):
            power_bench.flow_vt(netlist)
