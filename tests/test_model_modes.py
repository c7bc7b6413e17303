# ------------------------------------------------------------------------
# test_model_modes.py    the model's mode register in Icarus
# ------------------------------------------------------------------------

import pathlib
import re
import subprocess

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_modes_follow_the_clock_domain(tmp_path):
    image = tmp_path / "modes.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "cunning_hold_model.sv"),
                    str(CASES / "model_modes_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={CASES / 'model_params_linear.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    counts = re.findall(r"^errors = (\d+)$", result.stdout, re.MULTILINE)
    assert counts == ["0"], result.stdout
