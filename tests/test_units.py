"""The unit table: equal to the kit's generator where it gives a unit, silent where it cannot, and one
Magic run for each primitive call."""

import shlex

import pytest

from gold_tile import cli, kits
from gold_tile.cells import caparray, rows, units
from gold_tile.draw import magic

# one device of each kit at a probed size and at a size between probed ones
TRANSISTORS = [("sky130", "nfet_01v8_lvt", 2.0, 4.0), ("sky130", "nfet_01v8_lvt", 2.5, 3.0),
               ("sg13g2", "sg13_hv_nmos", 2.0, 10.0), ("sg13g2", "sg13_hv_nmos", 4.0, 6.53)]
# a capacitor side on the grid and two between its probed sides
CAPACITORS = [("sky130", "cap_mim_m3_1", 2.0), ("sky130", "cap_mim_m3_2", 13.52), ("sg13g2", "cap_cmim", 21.1)]

CALLS = [
    "gold-tile mirror --kit sky130 --dev nfet_01v8_lvt --ratio 1:4 --L 4 --dummies 1 -o {out}",
    "gold-tile pair --kit sky130 --dev pfet_01v8_lvt --fingers 4 --pattern ABBA --ring ntap -o {out}",
    "gold-tile mirror --kit sg13g2 --dev sg13_lv_nmos --ratio 1:4 --L 4 --dummies 1 -o {out}",
    "gold-tile pair --kit sg13g2 --dev sg13_lv_pmos --fingers 4 --pattern ABBA --ring ntap -o {out}",
    "gold-tile caparray --kit sky130 --dev cap_mim_m3_2 --units 4,4 --pattern centroid --W 13.52 --L 13.52 -o {out}",
    "gold-tile caparray --kit sg13g2 --dev cap_cmim --units 4,4 --pattern centroid --W 21.1 --L 21.1 -o {out}",
]


@pytest.mark.parametrize("kit_name, name, width, length", TRANSISTORS)
def test_table_equals_the_generator(tmp_path, kit_name, name, width, length):
    kit = kits.load(kit_name)
    device = kits.device(kit, name)
    assert units.transistor(kit, device, width, length) == rows.probe(kit, device, width, length, str(tmp_path))


@pytest.mark.parametrize("kit_name, name, side", CAPACITORS)
def test_capacitor_table_equals_the_generator(tmp_path, kit_name, name, side):
    kit = kits.load(kit_name)
    device = kits.capacitor(kit, name)
    assert units.capacitor(kit, device, side, side) == caparray.probe(kit, device, side, side, str(tmp_path))


@pytest.mark.parametrize("call", CALLS)
def test_primitive_call_runs_magic_once(tmp_path, monkeypatch, call):
    runs = []
    real = magic.run

    def counted(*args, **kwargs):
        runs.append(args[1])
        return real(*args, **kwargs)

    monkeypatch.setattr(magic, "run", counted)
    assert cli.main(shlex.split(call.format(out=tmp_path / "cell"))[1:]) == 0
    assert len(runs) == 1, runs


ENTRY = {"w": [1.0, 2.0, 4.0], "l": [0.5, 1.0, 2.0],
         "terms": ["a", "b"], "grid": [[0, 0, 1], [0, 0, 1], [1, 1, None]]}


@pytest.mark.parametrize("width, length, found", [
    (1.0, 0.5, "a"),      # a probed size
    (1.5, 0.75, "a"),     # between four probed sizes that agree
    (1.0, 2.0, "b"),      # a probed size of the other terms
    (4.0, 0.75, "b"),     # on the largest W, between two probed L that agree
    (1.5, 1.5, None),     # between probed sizes that disagree along L
    (3.0, 0.75, None),    # and along W
    (3.0, 1.5, None),     # beside a size that the generator refused
    (4.01, 0.5, None),    # just past the largest W
    (0.99, 0.5, None),    # just under the least W
    (1.0, 2.01, None),    # just past the largest L
    (1.005, 0.5, None),   # off the 10 nm grid
])
def test_lookup(width, length, found):
    assert units.lookup(ENTRY, width, length) == found


def test_lookup_without_an_entry_gives_nothing():
    assert units.lookup(None, 1.0, 1.0) is None


def test_lookup_of_a_garbled_entry_fails():
    with pytest.raises(IndexError):
        units.lookup(dict(ENTRY, terms=[]), 1.0, 0.5)
    with pytest.raises(KeyError):
        units.lookup({"w": [1.0], "l": [1.0]}, 1.0, 1.0)


def test_size_off_the_table_is_probed(tmp_path):
    kit = kits.load("sky130")
    device = kits.device(kit, "nfet_01v8_lvt")
    assert units.transistor(kit, device, 2.005, 4.0) is None
    probes = rows.Probes(kit, device, str(tmp_path))
    assert probes(2.005, 4.0) == rows.probe(kit, device, 2.005, 4.0, str(tmp_path))


def test_every_device_of_both_kits_is_in_the_table():
    table = units.load_table()
    for kit_name in kits.KITS:
        kit = kits.load(kit_name)
        assert set(table[kit_name]) == set(kit.DEVICES) | set(kit.CAPACITORS)
