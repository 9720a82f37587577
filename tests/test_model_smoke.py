import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_model_testbench_passes(tmp_path):
    binary = tmp_path / "smoke"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "tumbler_quad_model.sv"),
                    str(ROOT / "rtl" / "tumbler_quad_model_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "PASS" in run.stdout
    assert "FAIL" not in run.stdout
