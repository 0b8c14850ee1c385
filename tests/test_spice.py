"""The ngspice runner: one thread a run, and the CPU time of the run."""

import math

import pytest

from gold_tile import kits, spice


def test_one_thread_is_set_once(tmp_path):
    spice.one_thread(str(tmp_path))
    spice.one_thread(str(tmp_path))
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


def test_one_thread_keeps_the_kit_file(tmp_path):
    kits.load("sg13g2").sim_files(str(tmp_path))
    kit_text = (tmp_path / ".spiceinit").read_text()
    spice.one_thread(str(tmp_path))
    text = (tmp_path / ".spiceinit").read_text()
    assert text.startswith(kit_text) and text.splitlines()[-1] == "set num_threads=1"


def test_run_is_single_threaded_and_measured(tmp_path):
    # 1 V through 1 kohm into 1 uF, read after ten time constants
    deck = "* rc\nV1 a 0 pwl(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1u\n.control\ntran 1u 10m\n" \
           "let vb = v(b)[length(v(b)) - 1]\nprint vb\n.endc\n.end\n"
    found, _, cpu = spice.run_measured(deck, str(tmp_path), expect=("vb",))
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    assert found["vb"] == pytest.approx(1 - math.exp(-10), rel=1e-3)
    assert 0 < cpu < 30


def test_sky130_header_is_the_section_written_out():
    kit = kits.load("sky130")
    typical, mismatch = kit.sim_header("tt"), kit.sim_header("tt_mm")
    assert ".param MC_MM_SWITCH=0" in typical and ".param MC_MM_SWITCH=1" in mismatch
    assert typical.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") == mismatch
    includes = [line for line in typical.splitlines() if line.startswith(".include ")]
    assert len(includes) == 13 and all(line.split()[1].startswith("/") for line in includes)


def test_sky130_header_of_an_unknown_corner_fails():
    with pytest.raises(kits.UsageError, match="bad corner 'nocorner'"):
        kits.load("sky130").sim_header("nocorner")


def test_sky130_header_with_a_line_it_cannot_read_fails(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(".lib tt\n.param a=1\n.option garbled\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.UsageError, match="cannot read the line '.option garbled'"):
        kits.load("sky130").sim_header("tt")


def test_failed_source_stepping_voids_the_run():
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nv(a) = 0.1\n"
    assert spice.log_errors(log) == ["Warning: source stepping failed"]


def test_failed_gmin_stepping_alone_is_a_warning():
    assert spice.log_errors("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n") == []
    assert spice.log_errors("Error: no such vector v(b)\n") == ["Error: no such vector v(b)"]


def test_sg13g2_mismatch_header_draws_capacitor_mismatch_too():
    kit = kits.load("sg13g2")
    assert "cornerCAP.lib cap_typ_mismatch" in kit.mismatch_header("tt", 1001)
    assert "cornerCAP.lib cap_typ\n" in kit.sim_header("tt") and "noopiter" in kit.sim_header("tt")
