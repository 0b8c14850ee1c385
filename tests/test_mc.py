"""make mc: the summary arithmetic, its bounds, and short real runs on the stand-in."""

import csv
import math
import os

import pytest

from gold_tile.checks import mc

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
STANDIN = ["--kit", "sky130", "--netlist", os.path.join(CASES, "lpf2_standin.spice")]


@pytest.mark.parametrize("values", [[98.0, 101.0, 104.0, 95.0], [95.0, 104.0, 101.0, 98.0]])
def test_summary_in_both_orders(values):
    stats = mc.summary(values)
    assert stats["runs"] == 4
    assert stats["mean"] == pytest.approx(99.5)
    # squares of the distances from the mean: 2.25, 2.25, 20.25, 20.25
    assert stats["sigma"] == pytest.approx(math.sqrt(45 / 3))
    assert stats["least"] == 95.0
    assert stats["greatest"] == 104.0


@pytest.mark.parametrize("values", [[100.0], [], [100.0, math.nan], [math.inf, 99.0]])
def test_summary_refuses_too_few_or_unusable_runs(values):
    with pytest.raises(ValueError):
        mc.summary(values)


@pytest.mark.parametrize("runs", ["1", "0", "1001", "-3", "2.5", "many"])
def test_bad_runs_refused_in_one_line(tmp_path, capsys, runs):
    out = tmp_path / "mc"
    assert mc.main(STANDIN + ["--runs", runs, "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "RUNS" in error and "2 to 1000" in error
    assert not out.exists()


def test_runs_bound_itself_accepted():
    assert mc.parser().parse_args(STANDIN + ["--runs", "1000"]).runs == 1000
    assert mc.parser().parse_args(STANDIN + ["--runs", "2"]).runs == 2


def test_short_runs_on_the_standin_repeat_with_their_seeds(tmp_path, capsys):
    out = tmp_path / "mc"
    assert mc.main(STANDIN + ["--runs", "3", "--bench", os.path.join(CASES, "linear_standin.sp"),
                              "-o", str(out)]) == 0
    assert "mc: 3 of 3 runs" in capsys.readouterr().out
    with open(out / "fc_runs.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["seed"] for row in rows] == ["1001", "1002", "1003"]
    values = [float(row["fc_hz"]) for row in rows]
    # mismatch is on: the three fixed seeds give three different fc near the stand-in's 100 Hz
    assert len(set(values)) == 3 and all(60 < value < 160 for value in values)
    summary = (out / "fc_summary.md").read_text()
    assert f"| mean fc | {sum(values) / 3:.3f} Hz |" in summary
    assert (out / "fc_histogram.png").read_bytes()[:4] == b"\x89PNG"
    assert sorted(os.listdir(out)) == ["fc_histogram.png", "fc_runs.csv", "fc_summary.md", "worker0", "worker1"]

    # the same seeds again, one worker: the same draws
    again = tmp_path / "again"
    assert mc.main(STANDIN + ["--runs", "2", "--workers", "1", "--bench", os.path.join(CASES, "linear_standin.sp"),
                              "-o", str(again)]) == 0
    with open(again / "fc_runs.csv") as handle:
        assert [float(row["fc_hz"]) for row in csv.DictReader(handle)] == values[:2]


@pytest.mark.parametrize("printed", ["echo nothing", "echo fc_hz = garbled"])
def test_missing_or_garbled_run_output_fails(tmp_path, capsys, printed):
    bench = open(os.path.join(CASES, "linear_standin.sp")).read()
    bench = bench.replace("meas ac fc_hz", "meas ac found").replace("print fc_hz", printed)
    path = tmp_path / "linear.sp"
    path.write_text(bench)
    out = tmp_path / "mc"
    assert mc.main(STANDIN + ["--runs", "2", "--workers", "1", "--bench", str(path), "-o", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("mc: run ") and error.count("\n") == 1
    assert not (out / "fc_summary.md").exists()


@pytest.mark.parametrize("kit, accepted", [("nokit", "nokit")])
def test_sizing_call_on_a_kit_without_lpf2_is_refused(tmp_path, capsys, kit, accepted):
    out = tmp_path / "mc"
    assert mc.main(["--kit", kit, "--runs", "2", "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("mc: ") and error.count("\n") == 1 and accepted in error
    assert not out.exists()


@pytest.mark.parametrize("found", [{}, {"fc_hz": -100.0}, {"fc_hz": 0.0}, {"fc_hz": math.nan}])
def test_unusable_fc_fails(found):
    with pytest.raises(mc.spice.SimError):
        mc.fc_of(found, 7)
