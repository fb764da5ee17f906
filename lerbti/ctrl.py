import re

from . import bench, icarus

BENCH = bench.ROOT / "benches" / "tb_lerbti_ctrl.sv"
SOURCES = [bench.ROOT / "rtl" / "lerbti_ctrl.sv", bench.ROOT / "rtl" / "lerbti_model.sv", BENCH]
PARAMETER_SETS = {"SLOW": "ss_cold", "TYPICAL": "tt", "FAST": "ff_hot"}
PARAMS_FOLDER = bench.ROOT / "tests" / "cases" / "model"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def summary(output):
    """Passes and failures from the testbench's output, which must list one FAIL line for each failure."""
    found = SUMMARY.findall(output)
    if len(found) != 1:
        raise SystemExit(f"ctrl: the testbench printed {len(found)} summary lines, expected 1")
    passed, failed = map(int, found[0])
    listed = sum(line.startswith("FAIL:") for line in output.splitlines())
    if listed != failed or passed == 0:
        raise SystemExit(f"ctrl: {passed} passed and {failed} failed, but {listed} FAIL lines")
    return passed, failed


def run(corner):
    parameters = {}
    for name, corner_name in PARAMETER_SETS.items():
        path = PARAMS_FOLDER / f"{corner_name}.params"
        if not path.is_file():
            raise SystemExit(f"ctrl: {path} is missing; run make model_params")
        parameters[name] = path
    image = icarus.build(corner.folder, "tb_lerbti_ctrl", SOURCES, parameters)
    output = icarus.run(image)
    passed, failed = summary(output)
    for line in output.splitlines():
        if line.startswith("FAIL:") or line.startswith("calibration"):
            print(line)
    bench.print_figures(passed=passed, failures=failed)
