import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lerbti_ctrl.sv"
COSIM = ROOT / "benches" / "lerbti_ctrl_cosim.sv"


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def _run(cmd, cwd, timeout, env=None):
    return subprocess.run(
        cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env
    )


def test_cosim_wrapper_builds(tmp_path):
    iverilog = _tool("iverilog")
    image = tmp_path / "lerbti_ctrl_cosim.vvp"
    build = _run(
        [iverilog, "-g2012", "-Wall", "-s", "lerbti_ctrl_cosim", "-o", str(image),
         str(COSIM), str(RTL)],
        cwd=tmp_path, timeout=60,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    assert image.is_file()


def test_ctrl_synthesises_without_latches():
    yosys = _tool("yosys")
    env = dict(os.environ, TMPDIR="/tmp")
    script = (
        "read_verilog -sv rtl/lerbti_ctrl.sv; synth -top lerbti_ctrl; check -assert; "
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*"
    )
    result = _run([yosys, "-p", script], cwd=ROOT, timeout=300, env=env)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr
    assert "Found and reported 0 problems" in result.stdout
