"""Copy one kit cell from the ASAP7 extracted .sp netlist, devices renamed for OSDI."""

import re
import sys
from pathlib import Path


def extract(netlist, cell):
    text = Path(netlist).read_text()
    start = text.find(f"* Design:\t{cell}\n")
    if start < 0:
        raise SystemExit(f"{cell} not found in {netlist}")
    end = text.find("* Design:\t", start + 1)
    block = text[start:end if end > 0 else None]
    # OSDI devices must start with N, and BSIM-CMG takes nfin, not W
    block = re.sub(r"^M(\S+)", r"NM\1", block, flags=re.M)
    block = re.sub(r" W=\S+", "", block)
    # the junction rule of spice/junctions.spice, as the project's symbols write it
    return re.sub(r"(?m)^(NM\S+ .*?\bnfin=(\d+))", junctions, block) + "\n"


def junctions(match):
    fins = match.group(2)
    return (f"{match.group(1)} asej='junction_area({fins} )' adej='junction_area({fins} )' "
            f"psej='junction_perimeter({fins} )' pdej='junction_perimeter({fins} )'")


if __name__ == "__main__":
    netlist, cell, target = sys.argv[1:4]
    Path(target).write_text(extract(netlist, cell))
