# ------------------------------------------------------------------------
# test_ledger.py    CPU ledger of the sign-off runs
# ------------------------------------------------------------------------

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "runs"))

import ledger


def run_folder(root, parts, start, stop, command="run.log.cmd"):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    for name, when in ((command, start), ("post.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (when, when))
    return folder


def test_runs_add_up_per_bench(tmp_path):
    run_folder(tmp_path, ["cunning_hold", "spec", "sfdr", "tt_027C_1v80"], 1000, 1240)
    run_folder(tmp_path, ["cunning_hold", "spec", "sfdr", "ss_000C_1v71_rlo"], 2000, 2060)
    run_folder(tmp_path, ["cunning_hold", "spec", "gm", "tt_027C_1v80"], 3000, 3006, "command.log.cmd")
    table = ledger.ledger(tmp_path)
    assert table[("cunning_hold", "sfdr")] == [2, pytest.approx(300.0)]
    assert table[("cunning_hold", "gm")] == [1, pytest.approx(6.0)]


def test_fault_runs_kept_apart(tmp_path):
    run_folder(tmp_path, ["cunning_hold", "spec", "startup", "tt_027C_1v80"], 0, 10)
    run_folder(tmp_path, ["cunning_hold", "faults", "startup_release_gate", "run", "spec", "startup",
                          "tt_027C_1v80"], 0, 30)
    table = ledger.ledger(tmp_path)
    assert table[("cunning_hold", "startup")][1] == pytest.approx(10.0)
    assert table[("cunning_hold", "startup (startup_release_gate)")][1] == pytest.approx(30.0)


def test_fault_folder_counted_once(tmp_path):
    run_folder(tmp_path, ["cunning_hold", "faults", "boost_width"], 0, 200)
    run_folder(tmp_path, ["cunning_hold", "faults", "boost_width", "run", "spec", "model", "tt_027C_1v80"],
               50, 170)
    table = ledger.ledger(tmp_path)
    assert table == {("cunning_hold", "model (boost_width)"): [1, pytest.approx(120.0)]}


def test_folder_without_command_line_is_no_run(tmp_path):
    (tmp_path / "cunning_hold" / "spec" / "sfdr" / "tt").mkdir(parents=True)
    (tmp_path / "cunning_hold" / "spec" / "sfdr" / "tt" / "run.log").write_text("x\n")
    assert ledger.ledger(tmp_path) == {}


def test_command_status_is_kept(tmp_path, capsys):
    assert ledger.main(["--runs", str(tmp_path / "none"), "--", sys.executable, "-c", "raise SystemExit(3)"]) == 3
    printed = capsys.readouterr().out
    assert "no run folders" in printed and "CPU time of" in printed


def test_no_command_fails():
    with pytest.raises(SystemExit):
        ledger.main(["--runs", "build"])
