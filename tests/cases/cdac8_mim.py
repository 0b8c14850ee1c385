"""Writes cdac8_mim.spice: cdac8 as 256 sky130 MIM units, one instance a unit."""

import os

UNIT = "sky130_fd_pr__cap_mim_m3_1 W=10 L=10"
COUNTS = [("bd", 1)] + [(f"b{i}", 1 << i) for i in range(8)]


def netlist():
    lines = ["* cdac8 of sky130 MIM units, written by tests/cases/cdac8_mim.py",
             ".subckt cdac8 top bd b0 b1 b2 b3 b4 b5 b6 b7 vss"]
    for net, count in COUNTS:
        lines += [f"XC{net}_{i} top {net} {UNIT}" for i in range(count)]
    lines.append(".ends cdac8")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cdac8_mim.spice")
    with open(path, "w") as handle:
        handle.write(netlist())
