import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit_cells"
spec = importlib.util.spec_from_file_location("kit_cell", ROOT / "scripts" / "kit_cell.py")
kit_cell = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_cell)


def test_a_schematic_copy_keeps_the_extracted_port_order():
    text = kit_cell.extract(CASES / "lib.cdl", "BUFx2_TEST")
    assert text.splitlines()[0] == ".subckt BUFx2_TEST VSS VDD A Y"
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert [line.split()[0] for line in devices] == ["NMM0", "NMM1", "NMM2", "NMM3"]
    assert [int(re.search(r"nfin=(\d+)", line).group(1)) for line in devices] == [3, 3, 6, 6]
    assert all("w=" not in line.lower() for line in devices)
    assert all("junction_area(6 )" in line for line in devices[2:])
    assert text.rstrip().endswith(".ends")


def test_a_missing_cell_or_other_ports_fail():
    with pytest.raises(SystemExit, match="NOCELL"):
        kit_cell.extract(CASES / "lib.cdl", "NOCELL")
    with pytest.raises(SystemExit, match="ports"):
        kit_cell.extract(CASES / "lib.cdl", "ODD_TEST")
