# ------------------------------------------------------------------------
# test_ledger_links.py    linked files in the ledger's run folders
# ------------------------------------------------------------------------

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "runs"))

import ledger


def test_linked_image_does_not_stretch_a_run(tmp_path):
    image = tmp_path / "th_ctrl.vvp"
    image.write_text("x\n")
    os.utime(image, (100, 100))

    folder = tmp_path / "cunning_hold" / "spec" / "testmode" / "tt_027C_1v80_mode_2_update_clk_0"
    folder.mkdir(parents=True)
    for name, when in (("run.log.cmd", 5000), ("post.log", 5090)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (when, when))
    (folder / "cosim2456").symlink_to(image)

    table = ledger.ledger(tmp_path)
    assert table[("cunning_hold", "testmode")] == [1, pytest.approx(90.0)]
