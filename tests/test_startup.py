"""Power-up of lpf2 from 0 V, with node 1's CMFB planted so that it can only halve its sinks."""

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import jinja2
import pytest

from gold_tile import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULT = os.path.join(ROOT, "tests", "faults", "cmfb_half_sinks.patch")
LIMIT_MV = 20


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, lpf2_sized):
    """The sized netlist, and the same sizes rendered from a patched copy of the templates. The clean
    netlist's own power-up is the startup row of lpf2-sky130, run by signoff at all 21 points."""
    folder = tmp_path_factory.mktemp("startup")
    design, kit, clean, _ = lpf2_sized

    # The sizing probes its own netlist, so the patched copy is rendered from the clean sizes.
    copy = folder / "copy"
    shutil.copytree(os.path.join(ROOT, "gold_tile", "templates"), copy / "gold_tile" / "templates")
    with open(FAULT) as handle:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=handle, check=True)
    templates = jinja2.Environment(loader=jinja2.FileSystemLoader(str(copy / "gold_tile" / "templates")),
                                   undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    patched = folder / "lpf2_half_sinks.spice"
    patched.write_text(templates.get_template("lpf2.spice.j2").render(**design.context()))
    assert patched.read_text() != clean.read_text()
    return kit, clean, patched, folder


@pytest.fixture(scope="module")
def startup(netlists):
    """startup_cm_error_mv of the patched netlist at 0, 27 and 70 C, side by side."""
    kit, _, patched, folder = netlists
    cases = {("half_sinks", temp): patched for temp in (0, 27, 70)}

    def one(case):
        name, temp = case
        deck = spice.bench_deck("thd", "lpf2", cases[case], kit, temp=temp)
        # A lone power-up takes seconds, but in CI on two cores it shares them with the signoff runs,
        # so it gets the half hour that signoff gives one of its own runs.
        found = spice.run(deck, str(folder / f"{name}_{temp}"), expect=("startup_cm_error_mv",), kit=kit,
                          timeout=1800)
        return found["startup_cm_error_mv"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(cases, pool.map(one, cases)))


def test_half_sinks_stay_latched_at_0c(startup):
    assert startup[("half_sinks", 0)] > LIMIT_MV


def test_half_sinks_stay_latched_at_27c(startup):
    assert startup[("half_sinks", 27)] > LIMIT_MV


# A listed miss. At 70 C the planted filter leaves the latch on its own (2.04 mV at the end of the
# settling period with the present and the reference thd deck), so the startup row cannot see the
# defect at that temperature.
@pytest.mark.xfail(strict=True, reason="the planted half-sink CMFB escapes the latch at 70 C")
def test_half_sinks_stay_latched_at_70c(startup):
    assert startup[("half_sinks", 70)] > LIMIT_MV
