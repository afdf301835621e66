"""The cosim wrapper's window trace (rtl/cal_ctrl_cosim.sv) against a replay, in Icarus
(tests/rtl/cal_ctrl_cosim_tb.sv: four windows, down, down, up and a saturated COARSE sum)."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_trace_matches_replay(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus Verilog (iverilog, vvp) is not installed: the trace cannot be checked")
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "tests/rtl/cal_ctrl_cosim_tb.sv", "rtl/cal_ctrl_cosim.sv",
                    "rtl/cal_ctrl.sv"], cwd=ROOT, check=True, capture_output=True, text=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:]
    assert "windows = 4\n" in run.stdout and "failures = 0\n" in run.stdout
    assert "window 3 ends on edge 226: sum 56, code 47 -> 55" in run.stdout
