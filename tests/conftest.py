import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from gold_tile import cli, kits, spice  # noqa: E402
from gold_tile.blocks.lpf2 import sizing  # noqa: E402


@pytest.fixture(scope="session")
def lpf2_sized(tmp_path_factory):
    """lpf2 sized once for 100 Hz from 5 nA on sky130: the design, the kit, the netlist and a folder.
    The design is shared, so no test may change it."""
    folder = tmp_path_factory.mktemp("lpf2")
    kit = kits.load("sky130")
    design = sizing.size(kit, 100.0, 5e-9, str(folder / "sizing"))
    netlist = folder / "lpf2.spice"
    netlist.write_text(design.netlist())
    return design, kit, netlist, folder


@pytest.fixture(scope="session")
def lpf2_netlist(lpf2_sized):
    return str(lpf2_sized[2])


@pytest.fixture(scope="session")
def lpf2_linear(lpf2_sized):
    """The linear bench's figures at tt and 27 C on the session's netlist."""
    _, kit, netlist, folder = lpf2_sized
    deck = spice.bench_deck("linear", "lpf2", netlist, kit)
    return spice.run(deck, str(folder / "linear"), expect=cli.LINEAR, kit=kit)


@pytest.fixture(scope="session")
def lpf2_cells(lpf2_sized):
    """The sub-cells of the session's netlist, drawn once into a folder of folders."""
    from gold_tile.blocks.lpf2 import layout

    _, _, netlist, folder = lpf2_sized
    out = folder / "cells"
    layout.write(str(netlist), str(out))
    return out
