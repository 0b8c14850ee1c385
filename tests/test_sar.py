"""The behavioural SAR loop of cdac8 and its bench command."""

import os
import stat
import subprocess
import sys

import pytest

from gold_tile.checks import sar

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
MIM_NETLIST = os.path.join(CASES, "cdac8_mim.spice")
RESOLUTION = 1 / sar.POINTS_PER_LSB
# each edge of a code is read to half a ramp step, and an LSB may be a little short of 1/256
WIDTH = 2 * RESOLUTION
IDEAL = [1, 1, 2, 4, 8, 16, 32, 64, 128]

# typical MIM area and perimeter capacitance of sky130 (camimc, cpmimc of the kit's rescap files)
AREA_FF_UM2 = 2.00
PERIMETER_FF_UM = 0.19
UNIT_W = UNIT_L = 10.0

COMBINED = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
            "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
            "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
            "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
            "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
            "rescap/res_typical__cap_typical__lin.spice")


def weights(**error):
    """Ideal unit counts of bd, b0 .. b7 with an error in units on some bits."""
    names = ["bd"] + [f"b{i}" for i in range(8)]
    return [count + error.get(name, 0.0) for name, count in zip(names, IDEAL)]


def sky130_header(folder, seed=None):
    """A header as signoff writes it for sky130 at tt, with mismatch when a seed is given."""
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    lines = ["* tt", f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(kit, name)}" for name in COMBINED]
    lines += [f".option seed={seed or 1}", ".temp 27", ".param vdd=1.2"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def plain_header(folder):
    path = folder / "header.spice"
    path.write_text("* tt\n")
    return path


def bench(folder, netlist, header=None, path=None, seed=None):
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder / "run"),
               SIGNOFF_HEADER=str(header or sky130_header(folder, seed)), SIGNOFF_CORNER="tt",
               SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_SEED=str(seed or ""))
    if path:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, "-m", "gold_tile.checks.sar"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def assert_fails(done):
    assert done.returncode != 0
    assert "dnl_lsb" not in done.stdout and "inl_lsb" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr


# SAR logic

def test_ideal_weights_under_the_ramp_resolution():
    for scale in (1.0, 206.045e-15):
        dnl, inl = sar.linearity([w * scale for w in IDEAL])
        assert sar.worst(dnl) < RESOLUTION
        assert sar.worst(inl) < RESOLUTION


def test_msb_one_unit_short_misses_mid_scale():
    # With b7 = 127 units the DAC levels are k units for k < 128 and k - 1 for k >= 128, so code
    # 127 is never output. The first transition is at 1 unit and the last at 254, so the LSB is
    # 253/254 of a unit, every other code is 254/253 - 1 = +0.004 LSB off, and the endpoint INL at
    # code 128 is (127 - 1) * 254/253 - 127 = -0.502 LSB.
    w = weights(b7=-1)
    codes = {sar.convert(vin, w) for vin in sar.ramp()}
    assert 127 not in codes
    assert codes == set(range(256)) - {127}
    dnl, inl = sar.linearity(w)
    assert dnl[127] == -1.0
    assert sar.worst(dnl) == 1.0
    assert dnl[128] == pytest.approx(254 / 253 - 1, abs=WIDTH)
    assert inl[128] == pytest.approx(126 * 254 / 253 - 127, abs=WIDTH)
    assert sar.worst(inl) == pytest.approx(0.502, abs=WIDTH)


# The transitions run from 1 to 255.8 units, so the LSB is 254.8/254 of a unit.
@pytest.mark.parametrize("b6, b7, code, hand", [
    # code 127 (b7 rises, b6 falls) is 1 + 0.6 - 0.2 units wide, codes 63 and 191 (b6 rises) 1.2
    (0.2, 0.6, 127, 1.4 * 254 / 254.8 - 1),
    # codes 63 and 191 are 1.6 units wide, code 127 is 1 + 0.2 - 0.6 = 0.6 units (-0.402 LSB)
    (0.6, 0.2, 63, 1.6 * 254 / 254.8 - 1),
])
def test_two_bit_errors_give_the_worse(b6, b7, code, hand):
    dnl, _ = sar.linearity(weights(b6=b6, b7=b7))
    assert dnl[code] == pytest.approx(hand, abs=WIDTH)
    assert sar.worst(dnl) == pytest.approx(hand, abs=WIDTH)


@pytest.mark.parametrize("values, expected", [
    ({1: 0.1, 2: -0.3}, 0.3),
    ({1: -0.3, 2: 0.1}, 0.3),
    ({1: 0.3, 2: -0.1}, 0.3),
    ({1: -0.1, 2: 0.3}, 0.3),
])
def test_worst_is_the_greatest_magnitude(values, expected):
    assert sar.worst(values) == expected


def test_bd_never_switches():
    dnl, inl = sar.linearity(weights(bd=0.5))
    assert sar.worst(dnl) < RESOLUTION
    assert sar.worst(inl) < RESOLUTION


# reading ngspice

def test_deck_drives_each_bottom_net_in_turn():
    text = sar.deck("/h.spice", "/n.spice")
    assert text.splitlines()[0].startswith("cdac8")
    assert "xdut top bd b0 b1 b2 b3 b4 b5 b6 b7 vss cdac8" in text
    for net in sar.BOTTOMS:
        assert text.count(f"alter v{net} acmag = 1") == 1
        assert text.count(f"print c_{net}") == 1


def good_log():
    return "".join(f"c_{net} = {2.06e-13 * count:.12e}\n" for net, count in zip(sar.BOTTOMS, IDEAL))


def test_log_gives_weights_in_order():
    found = sar.read_weights("Circuit: cdac8\n" + good_log())
    assert [c * 1e15 for c in found] == pytest.approx([206 * c for c in IDEAL], rel=1e-9)


@pytest.mark.parametrize("log", [
    good_log().replace("c_b3 = 1.648", "c_b3 = 1.6x48"),
    good_log().replace("c_b5", "c_b9"),
    good_log().replace("c_b7 = ", "c_b7 = -"),
    good_log().replace("c_b0 = 2.06", "c_b0 = nan"),
    good_log() + "c_b2 = 8.24e-13\n",
    "".join(line + "\n" for line in good_log().splitlines() if not line.startswith("c_b4")),
    good_log() + "Error: no such device or model name vb4\n",
    good_log() + "Warning from checkvalid: vector c_b4 is not available or has zero length.\n",
    "",
])
def test_garbled_log_fails(log):
    with pytest.raises(sar.Failed):
        sar.read_weights(log)


# the bench command

def fake_ngspice(folder, output, status=0):
    """An ngspice on PATH that prints output and exits with status."""
    path = folder / "bin"
    path.mkdir()
    script = path / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}END\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return path


def test_missing_netlist_fails(tmp_path):
    assert_fails(bench(tmp_path, tmp_path / "none.spice", header=plain_header(tmp_path)))


@pytest.mark.parametrize("port_line", [
    ".subckt cdac8 top bd b0 b1 b2 b3 b4 b5 b6 vss",
    ".subckt cdac8 top b0 b1 b2 b3 b4 b5 b6 b7 vss",
    ".subckt cdac8 bd b0 b1 b2 b3 b4 b5 b6 b7 vss",
    ".subckt cdac8 top bd b0 b1 b2 b3 b4 b5 b6 b7",
    ".subckt cdac8 top bd b1 b0 b2 b3 b4 b5 b6 b7 vss",
    ".subckt cdac9 top bd b0 b1 b2 b3 b4 b5 b6 b7 vss",
])
def test_netlist_without_the_ports_fails(tmp_path, port_line):
    text = open(MIM_NETLIST).read().replace(".subckt cdac8 top bd b0 b1 b2 b3 b4 b5 b6 b7 vss", port_line)
    netlist = tmp_path / "cdac8.spice"
    netlist.write_text(text)
    done = bench(tmp_path, netlist, header=plain_header(tmp_path))
    assert_fails(done)
    assert not (tmp_path / "run" / "sar.sp").exists()


@pytest.mark.parametrize("output, status", [
    (good_log().replace("c_b6 = 1.3", "c_b6 = 1,3"), 0),
    ("Circuit: cdac8 bit weights to top by AC runs\n", 0),
    (good_log() + "Error: RHS \"imag(i(vtop))\" invalid\n", 0),
    (good_log(), 1),
])
def test_garbled_ngspice_output_fails(tmp_path, output, status):
    path = fake_ngspice(tmp_path, output, status)
    done = bench(tmp_path, MIM_NETLIST, header=plain_header(tmp_path), path=path)
    assert_fails(done)


def test_good_fake_output_passes(tmp_path):
    done = bench(tmp_path, MIM_NETLIST, header=plain_header(tmp_path), path=fake_ngspice(tmp_path, good_log()))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["dnl_lsb"] < RESOLUTION


def test_kit_mim_unit_against_area_and_perimeter(tmp_path):
    done = bench(tmp_path, MIM_NETLIST)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert set(printed) == {"dnl_lsb", "inl_lsb"}
    assert printed["dnl_lsb"] < RESOLUTION and printed["inl_lsb"] < RESOLUTION

    measured = [c * 1e15 for c in sar.read_weights((tmp_path / "run" / "sar.log").read_text())]
    hand = AREA_FF_UM2 * UNIT_W * UNIT_L + PERIMETER_FF_UM * 2 * (UNIT_W + UNIT_L)
    assert hand == pytest.approx(207.6)
    assert measured[0] == pytest.approx(hand, rel=0.10)
    assert measured[-1] == pytest.approx(128 * measured[0], rel=1e-9)


def test_kit_mim_mismatch_moves_the_weights(tmp_path):
    found = []
    for seed in (1, 2):
        folder = tmp_path / str(seed)
        folder.mkdir()
        done = bench(folder, MIM_NETLIST, seed=seed)
        assert done.returncode == 0, done.stderr
        found.append([c * 1e15 for c in sar.read_weights((folder / "run" / "sar.log").read_text())])
    # the kit's model grows each side by dw = 0.15 um and has no separate edge term
    nominal = AREA_FF_UM2 * (UNIT_W + 0.15) * (UNIT_L + 0.15)
    for measured in found:
        assert measured[0] != pytest.approx(nominal, rel=1e-6)
        assert measured[0] == pytest.approx(nominal, rel=0.01)
        assert measured[-1] / measured[0] != pytest.approx(128, rel=1e-6)
    assert found[0] != pytest.approx(found[1], rel=1e-6)
