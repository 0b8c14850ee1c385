"""Wall and CPU records of the steps of make test, and their total against the budget."""

import sys

import pytest

from gold_tile import cost

BURN = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end:\n    pass\n"


def write(folder, step, line):
    (folder / f"{step}.tsv").write_text(line)


def test_cpu_of_a_grandchild_is_counted(tmp_path):
    status = cost.run("burn", ["sh", "-c", f"{sys.executable} -c '{BURN}'"], str(tmp_path))
    wall, cpu, recorded = cost.read(str(tmp_path), "burn")
    assert status == recorded == 0
    # the burn counts 0.4 s of its own CPU time, so a factor of 2 either way fails
    assert 0.35 < cpu < 0.8 and wall >= 0.35


def test_failing_step_keeps_its_status(tmp_path):
    assert cost.run("bad", ["sh", "-c", "exit 3"], str(tmp_path)) == 3
    assert cost.read(str(tmp_path), "bad")[2] == 3


def test_log_is_printed_after_the_step(tmp_path, capsys):
    log = tmp_path / "step.txt"
    cost.run("quiet", ["sh", "-c", "echo from the step"], str(tmp_path), log=str(log))
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "from the step" and printed[1].startswith("step quiet:")
    assert log.read_text() == "from the step\n"


def test_total_just_within_and_just_over_the_budget(tmp_path):
    write(tmp_path, "a", "a\t10\t3600.0\t0\n")
    write(tmp_path, "b", "b\t10\t3594.0\t0\n")
    line = cost.total(["a", "b"], str(tmp_path))
    assert "119.9 core-minutes" in line and "within" in line
    write(tmp_path, "b", "b\t10\t3606.0\t0\n")
    assert "OVER" in cost.total(["b", "a"], str(tmp_path))


def test_missing_record_fails(tmp_path):
    write(tmp_path, "a", "a\t10\t60\t0\n")
    with pytest.raises(cost.CostError, match="no record of step b"):
        cost.total(["a", "b"], str(tmp_path))


@pytest.mark.parametrize("line", ["a\t10\tfast\t0\n", "a\t10\t60\n", "b\t10\t60\t0\n", "a\t10\t-1\t0\n",
                                  "a\t10\t60\t0\na\t10\t60\t0\n", ""])
def test_garbled_record_fails(tmp_path, line):
    write(tmp_path, "a", line)
    with pytest.raises(cost.CostError, match="garbled"):
        cost.total(["a"], str(tmp_path))


def test_command_missing_is_refused(capsys):
    assert cost.main(["run", "x", "--"]) == 2
    assert "no command given" in capsys.readouterr().err


def test_command_line_with_a_log_and_options_after_the_separator(tmp_path, capsys):
    log = tmp_path / "out.txt"
    status = cost.main(["run", "opts", "--log", str(log), "--folder", str(tmp_path), "--",
                        "sh", "-c", "echo $0 --log", "x"])
    assert status == 0
    assert log.read_text() == "x --log\n"
    assert cost.read(str(tmp_path), "opts")[2] == 0
