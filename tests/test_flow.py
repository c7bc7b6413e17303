# ------------------------------------------------------------------------
# test_flow.py    slack and violations of the routed controller
# ------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from measure import flow, waves

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def work_folder(folder):
    """A flow folder laid out as flow/run.sh leaves it, from the stored case."""
    logs = folder / "logs" / flow.STAGE
    reports = folder / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name in ("timing_slow.log", "timing_fast.log", "netlist.log"):
        shutil.copy(CASES / name, folder / name)
    shutil.copy(CASES / "5_2_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "6_drc.lyrdb", reports / "6_drc.lyrdb")
    (folder / "lvs").mkdir()
    shutil.copy(CASES / "lvs_report.txt", folder / "lvs" / "lvs_report.txt")
    return folder


def set_figure(path, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def test_known_report(tmp_path):
    figures = flow.measure(work_folder(tmp_path))
    # slow setup, fast hold; 1 slew and 2 fanout misses, 3 left by the router, 2 DRC items
    assert figures["setup_slack_ns"] == pytest.approx(10.1535)
    assert figures["hold_slack_ns"] == pytest.approx(0.1835)
    assert figures["violations"] == 8
    assert figures["netlist_failures"] == 1
    assert figures["lvs_mismatch"] == 0


@pytest.mark.parametrize("slow, fast", [(0.25, 0.5), (0.5, 0.25)])
def test_worst_slack_in_either_order(tmp_path, slow, fast):
    work = work_folder(tmp_path)
    for corner, value in (("slow", slow), ("fast", fast)):
        set_figure(work / f"timing_{corner}.log", "setup_slack_ns", value + 3)
        set_figure(work / f"timing_{corner}.log", "hold_slack_ns", value)
    figures = flow.measure(work)
    assert figures["setup_slack_ns"] == pytest.approx(3.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.25)


def test_negative_slack_keeps_its_sign(tmp_path):
    work = work_folder(tmp_path)
    set_figure(work / "timing_fast.log", "hold_slack_ns", -0.042)
    assert flow.measure(work)["hold_slack_ns"] == pytest.approx(-0.042)


def test_antenna_counted_once(tmp_path):
    work = work_folder(tmp_path)
    for corner in flow.CORNERS:
        set_figure(work / f"timing_{corner}.log", "antenna_violations", 4)
    assert flow.measure(work)["violations"] == 12


def test_route_count_is_the_last(tmp_path):
    assert flow.route_violations(CASES / "5_2_route.log") == 3


@pytest.mark.parametrize("name", ["timing_slow.log", "timing_fast.log", "netlist.log", "lvs/lvs_report.txt"])
def test_missing_report_fails(tmp_path, name):
    work = work_folder(tmp_path)
    (work / name).unlink()
    with pytest.raises(waves.MeasureError):
        flow.measure(work)


def test_missing_drc_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / flow.STAGE / "6_drc.lyrdb").unlink()
    with pytest.raises(waves.MeasureError):
        flow.measure(work)


def test_garbled_slack_fails(tmp_path):
    work = work_folder(tmp_path)
    set_figure(work / "timing_slow.log", "hold_slack_ns", "INF")
    with pytest.raises(waves.MeasureError):
        flow.measure(work)
    set_figure(work / "timing_slow.log", "hold_slack_ns", "0.3.1")
    with pytest.raises(waves.MeasureError):
        flow.measure(work)
    set_figure(work / "timing_slow.log", "hold_slack_ns", "1000000000000000019884624838656.0000")
    with pytest.raises(waves.MeasureError):
        flow.measure(work)


def test_missing_figure_fails(tmp_path):
    work = work_folder(tmp_path)
    path = work / "timing_fast.log"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("hold_slack_ns")))
    with pytest.raises(waves.MeasureError):
        flow.measure(work)


def test_slower_clock_fails(tmp_path):
    work = work_folder(tmp_path)
    set_figure(work / "timing_slow.log", "period_ns", 40.0)
    with pytest.raises(waves.MeasureError):
        flow.measure(work)


def test_swapped_rc_fails(tmp_path):
    work = work_folder(tmp_path)
    set_figure(work / "timing_slow.log", "rc_scale", 0.89)
    set_figure(work / "timing_fast.log", "rc_scale", 1.11)
    with pytest.raises(waves.MeasureError):
        flow.measure(work)


def test_router_log_without_count_fails(tmp_path):
    path = tmp_path / "5_2_route.log"
    path.write_text("[INFO DRT-0195] Start 1st optimization iteration.\n")
    with pytest.raises(waves.MeasureError):
        flow.route_violations(path)


def test_truncated_drc_report_fails(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    text = (CASES / "6_drc.lyrdb").read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(waves.MeasureError):
        flow.drc_violations(path)


def test_drc_report_without_rules_fails(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text('<?xml version="1.0"?>\n<report-database><categories/><items/></report-database>\n')
    with pytest.raises(waves.MeasureError):
        flow.drc_violations(path)


def test_netlist_log_without_count_fails(tmp_path):
    path = tmp_path / "netlist.log"
    path.write_text("checks = 310\n")
    with pytest.raises(waves.MeasureError):
        flow.netlist_failures(path)


def test_lvs_mismatch_counts(tmp_path):
    path = tmp_path / "lvs_report.txt"
    text = (CASES / "lvs_report.txt").read_text()
    path.write_text(text.replace("Final result: Circuits match uniquely.",
                                 "Final result: Netlists do not match."))
    assert flow.lvs_mismatch(path) == 1
    path.write_text(text + "Property errors were found.\n")
    assert flow.lvs_mismatch(path) == 1


def test_lvs_report_without_result_fails(tmp_path):
    path = tmp_path / "lvs_report.txt"
    text = (CASES / "lvs_report.txt").read_text()
    path.write_text(text[: text.index("Final result")])
    with pytest.raises(waves.MeasureError):
        flow.lvs_mismatch(path)
