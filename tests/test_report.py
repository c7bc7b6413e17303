# ------------------------------------------------------------------------
# test_report.py    crossing and mismatch report
# ------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "runs"))

import report


def sample_logs(folder, bench, texts):
    for index, text in enumerate(texts, start=1):
        run = folder / "spec" / bench / f"tt_027C_1v80_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)


def test_offset_statistics(tmp_path):
    sample_logs(tmp_path, "offset", ["offset_mv = 1\n", "offset_mv = 3\n", "offset_mv = 2\n"])
    count, mean, sigma = report.mismatch_offset(tmp_path)
    assert (count, mean, sigma) == (3, pytest.approx(2.0), pytest.approx(1.0))


@pytest.mark.parametrize("order", [[61.5, 58.25], [58.25, 61.5]])
def test_lowest_sfdr_in_either_order(tmp_path, order):
    bins = {61.5: 55, 58.25: 3}
    sample_logs(tmp_path, "sfdr", [f"sfdr_db = {value}\nspur_bin = {bins[value]}\n" for value in order])
    count, lowest, spur_bin, _ = report.mismatch_sfdr(tmp_path)
    assert (count, lowest, spur_bin) == (2, 58.25, 3)


def test_sample_without_its_figure_fails(tmp_path):
    sample_logs(tmp_path, "offset", ["offset_mv = 1\n", "error: no clock edge\n"])
    with pytest.raises(report.ReportError):
        report.mismatch_offset(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.mismatch_sfdr(tmp_path)
    with pytest.raises(report.ReportError):
        report.values(tmp_path)


def write_run(folder, lines, table):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                   "|---|---|---|---|---|---|---|---|\n" + "".join(table))


def test_points_at_a_corner_give_its_worst(tmp_path):
    config = tmp_path / "cases.toml"
    config.write_text('[[spec]]\nname = "stress_boost"\nabout = "boost"\n'
                      '[[spec]]\nname = "offset"\nabout = "offset"\n')
    write_run(tmp_path / "run", [
        "stress_boost,ss_000C_1v71_rhi temp=0 vdd=1.89,1.93,V,schematic",
        "stress_boost,ss_000C_1v71_rhi temp=100 vdd=1.89,1.91,V,schematic",
        "offset,\"ss_000C_1v71_rhi, 3sigma of 30 samples\",-3.0,mV,schematic",
        "offset,\"ss_000C_1v71_rhi, 3sigma of 30 samples\",3.4,mV,schematic",
    ], ["| boost | at most 1.95 | 1.93 | V | x | 1.91 | 1.93 | met |\n",
        "| offset | at least -8, at most 8 | 3.4 | mV | x | -3 | 3.4 | met |\n"])
    rows, _ = report.crossing_table([tmp_path / "run"], ["ss_000C_1v71_rhi", "tt_027C_1v80"], config)
    assert rows[0][3:] == ["1.93", "not run", "met"]
    assert rows[1][3:] == ["3.4", "not run", "met"]


def test_limit_without_bound_fails():
    with pytest.raises(report.ReportError):
        report.margin(1.0, "-")


def test_run_without_its_revision_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.revision(tmp_path / "crossings")
    (tmp_path / "crossings.revision").write_text("abc1234\n")
    assert report.revision(tmp_path / "crossings") == "abc1234"
