import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lerbti_ctrl.sv"
BENCH = ROOT / "tests" / "ctrl" / "tb_lerbti_ctrl.sv"
COSIM = ROOT / "benches" / "lerbti_ctrl_cosim.sv"

PASS_LINE = re.compile(r"^(\d+) passed, (\d+) failed$")


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def _run(cmd, cwd, timeout, env=None):
    return subprocess.run(
        cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env
    )


def test_ctrl_bench(tmp_path):
    iverilog = _tool("iverilog")
    vvp = _tool("vvp")
    image = tmp_path / "tb_lerbti_ctrl.vvp"
    build = _run(
        [iverilog, "-g2012", "-Wall", "-s", "tb_lerbti_ctrl", "-o", str(image),
         str(RTL), str(BENCH)],
        cwd=tmp_path, timeout=60,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    sim = _run([vvp, "-n", str(image)], cwd=tmp_path, timeout=120)
    out = sim.stdout
    assert sim.returncode == 0, out + sim.stderr

    failures = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)

    lines = [line.strip() for line in out.splitlines() if line.strip()]
    assert lines, "the bench printed nothing"
    match = PASS_LINE.match(lines[-1])
    assert match, f"no pass line at the end of the output:\n{out}"
    passed, failed = int(match.group(1)), int(match.group(2))
    assert failed == 0, out
    assert passed > 0, out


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
