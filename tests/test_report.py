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
