"""Copy one kit cell from the ASAP7 netlists, devices renamed for OSDI."""

import re
import sys
from pathlib import Path


def extract(netlist, cell):
    """The cell from the extracted .sp netlist, or from the schematic .cdl netlist.

    A .cdl copy keeps the port order of the same cell in the extracted netlist beside it, so
    one symbol serves either copy.
    """
    if Path(netlist).suffix.lower() == ".cdl":
        return schematic(netlist, cell)
    text = Path(netlist).read_text()
    start = text.find(f"* Design:\t{cell}\n")
    if start < 0:
        raise SystemExit(f"{cell} not found in {netlist}")
    end = text.find("* Design:\t", start + 1)
    return devices(text[start:end if end > 0 else None])


def schematic(netlist, cell):
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not found:
        raise SystemExit(f"{cell} not found in {netlist}")
    ports = found.group(1).split()
    extracted = Path(netlist).with_suffix(".sp").read_text()
    header = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", extracted)
    if not header or sorted(header.group(1).split()) != sorted(ports):
        raise SystemExit(f"{cell}: no extracted netlist with the ports {' '.join(ports)} beside {netlist}")
    block = f".subckt {cell} {header.group(1).strip()}\n{found.group(2)}.ends\n"
    return devices(block)


def devices(block):
    # OSDI devices must start with N, and BSIM-CMG takes nfin, not W
    block = re.sub(r"^M(\S+)", r"NM\1", block, flags=re.M)
    block = re.sub(r"(?i) W=\S+", "", block)
    # the junction rule of spice/junctions.spice, as the project's symbols write it
    return re.sub(r"(?m)^(NM\S+ .*?\bnfin=(\d+))", junctions, block) + "\n"


def junctions(match):
    fins = match.group(2)
    return (f"{match.group(1)} asej='junction_area({fins} )' adej='junction_area({fins} )' "
            f"psej='junction_perimeter({fins} )' pdej='junction_perimeter({fins} )'")


if __name__ == "__main__":
    netlist, cell, target = sys.argv[1:4]
    Path(target).write_text(extract(netlist, cell))
