import math
import subprocess

import numpy as np
import pytest

from lerbti import bench, coefficients, icarus, model, netlist, readout

TEMPS = (0.0, 27.0, 100.0)


def typical_params(code_scale=1.0):
    """A model with round numbers near the typical die, gain exactly code / 16 x 4 / 2."""
    gain = [[code_scale * code / 8 for code in range(64)] for _ in TEMPS]
    return model.Params(TEMPS, idut0=[100e-9, 104e-9, 110e-9], slope=[0.0195, 0.0189, 0.0180],
                        curve=[2.2e-5, 2.4e-5, 1.8e-5], gain=gain, ln_k=[29.8, 29.6, 29.1],
                        alpha=[0.90, 0.88, 0.84], supply=-0.05, vdd_ref=1.8)


# FITS

def test_fit_sense_recovers_curvature():
    shifts = np.array(model.SENSE_SHIFTS_MV)
    currents = 104e-9 * np.exp(-0.0189 * shifts - 2.4e-5 * shifts ** 2)
    i0, slope, curve, residual = model.fit_sense(shifts, currents)
    assert i0 == pytest.approx(104e-9, rel=1e-9)
    assert slope == pytest.approx(0.0189, rel=1e-6)
    assert curve == pytest.approx(2.4e-5, rel=1e-6)
    assert residual < 1e-6


def test_fit_ring_uses_the_window_about_the_target():
    currents = np.array(model.RING_CURRENTS)
    # A power law inside the window and a bend far below it, which the fit must leave out.
    freqs = math.exp(29.6) * currents ** 0.88
    freqs[0] *= 0.7
    ln_k, alpha, residual = model.fit_ring(currents, freqs)
    assert alpha == pytest.approx(0.88, rel=1e-9)
    assert ln_k == pytest.approx(29.6, rel=1e-9)
    assert residual < 1e-6


def test_fit_ring_refuses_a_falling_ring():
    currents = np.array(model.RING_CURRENTS)
    with pytest.raises(ValueError, match="does not rise"):
        model.fit_ring(currents, 1e7 * currents[::-1] / currents[0])


def test_params_interpolate_through_the_three_temperatures():
    params = typical_params()
    for index, temp in enumerate(TEMPS):
        assert params.at_temp(params.alpha, temp) == pytest.approx(params.alpha[index])
    middle = params.at_temp([1.0, 2.0, 3.0], 50.0)
    assert 2.0 < middle < 3.0


def test_code_at_target_is_nearest_in_frequency():
    params = typical_params()
    code = params.code_at_target(27.0, 1.8)
    error = abs(params.frequency(code, 0.0, 27.0, 1.8) - bench.TARGET_HZ)
    for other in (code - 1, code + 1):
        assert abs(params.frequency(other, 0.0, 27.0, 1.8) - bench.TARGET_HZ) > error


def test_shares_add_up_to_the_error():
    params = typical_params()
    core = model.CoreRuns(code=32, freqs=[9.5e6], idut=[101e-9], iring=[400e-9])
    shares = model.shares_pct(params, core, 0.0, 0, 27.0, 1.8)
    total = 100 * math.log(params.frequency(32, 0.0, 27.0, 1.8) / core.freqs[0])
    assert sum(shares.values()) == pytest.approx(total, rel=1e-9)
    assert shares["sense"] > 0 and shares["trim"] > 0


# MODEL AND CONVERSION TOGETHER

@pytest.mark.parametrize("temp", [0.0, 27.0, 100.0])
@pytest.mark.parametrize("shift", [0.0, 10.0, 40.0, 66.0])
def test_conversion_inverts_the_model(tmp_path, temp, shift):
    params = typical_params()
    code, terms = coefficients.conversion_terms(params, 1.8)
    path = tmp_path / "coefficients.toml"
    runs = {"one": {"code": code, **terms}, "two": {"code": code + 1, **terms}}
    coefficients.write(path, runs, *coefficients.fit_terms(runs))
    loaded = readout.load_coefficients(path)
    cal_count = params.frequency(code, 0.0, 27.0, 1.8) * 4096e-6
    record = readout.Record(code, cal_count, 27.0, 4096)
    found = readout.shift_mv(params.frequency(code, shift, temp, 1.8), temp, record, loaded)
    assert found == pytest.approx(shift, abs=0.01)


def test_collect_fails_on_a_missing_term(tmp_path):
    folder = tmp_path / "spec" / "character" / "tt_1v8"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("code = 32\nratio_t1 = 0.0024\n")
    with pytest.raises(SystemExit, match="printed no ratio_t2"):
        coefficients.collect(tmp_path)


def write_run(folder, code):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"code = {code}\n" + "".join(f"{name} = 1.5\n" for name in coefficients.NAMES))


def test_collect_reads_one_folder_per_corner(tmp_path):
    for corner, code in (("tt_1v7", 31), ("sf_1v9", 42)):
        write_run(tmp_path / corner / "spec" / "character" / corner, code)
    runs = coefficients.collect(tmp_path)
    assert sorted(runs) == ["sf_1v9", "tt_1v7"]
    assert runs["sf_1v9"]["code"] == 42 and runs["tt_1v7"]["ratio_t1"] == 1.5


def test_collect_refuses_a_corner_run_twice(tmp_path):
    write_run(tmp_path / "spec" / "character" / "tt_1v7", 31)
    write_run(tmp_path / "tt_1v7" / "spec" / "character" / "tt_1v7", 32)
    with pytest.raises(SystemExit, match="two runs of tt_1v7"):
        coefficients.collect(tmp_path)


def test_collect_fails_without_runs(tmp_path):
    with pytest.raises(SystemExit, match="no character runs"):
        coefficients.collect(tmp_path)


def test_generated_file_lists_its_runs(tmp_path):
    runs = {"tt_1v7": {"code": 31}, "fs_1v8": {"code": 24}}
    fits = {name: [1.0, 0.5] for name in coefficients.NAMES}
    worst = {name: 0.0 for name in coefficients.NAMES}
    coefficients.write(tmp_path / "coefficients.toml", runs, fits, worst)
    assert "# Runs: tt_1v7 code 31, fs_1v8 code 24\n" in (tmp_path / "coefficients.toml").read_text()


def test_fit_terms_needs_two_codes():
    terms = {name: 1.0 for name in coefficients.NAMES}
    with pytest.raises(SystemExit, match="distinct codes"):
        coefficients.fit_terms({"a": {"code": 32, **terms}, "b": {"code": 32, **terms}})


# MODEL IN ICARUS

def test_icarus_model_matches_the_python_equation(tmp_path):
    params = typical_params()
    path = tmp_path / "typical.params"
    params.write(path, "test parameters")
    cases = [(32, 0.0, 27.0, 1.8), (20, 30.0, 100.0, 1.9), (45, 66.0, 0.0, 1.7)]
    found = model.model_frequencies(tmp_path, path, cases)
    for case, freq in zip(cases, found):
        assert freq == pytest.approx(params.frequency(*case), rel=2e-4)


def test_icarus_model_refuses_a_short_parameter_file(tmp_path):
    path = tmp_path / "short.params"
    path.write_text("temp 0 0 0.0\n")
    with pytest.raises(SystemExit, match="holds 1 parameters"):
        model.model_frequencies(tmp_path, path, [(32, 0.0, 27.0, 1.8)])


# PROBES

def test_diode_devices_in_the_extracted_style_core():
    text = (bench.ROOT / "tests" / "cases" / "extracted_core.spice").read_text()
    top = "xcore vdd 0 vstr ibias stress ring_en t0 t1 t2 t3 t4 t5 ring_out lerbti_core"
    paths = netlist.gate_devices([text], top, "vbn", model.NFET, diode=True)
    assert paths == ["m.xcore.x6.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(ValueError, match="no sky130_fd_pr__nfet_01v8 diode on dut_gate"):
        netlist.gate_devices([text], top, "dut_gate", model.NFET, diode=True)


def test_params_read_back_what_they_wrote(tmp_path):
    params = typical_params()
    path = tmp_path / "round.params"
    params.write(path, "round trip")
    again = model.Params.read(path)
    assert again.frequency(40, 12.0, 60.0, 1.75) == pytest.approx(params.frequency(40, 12.0, 60.0, 1.75), rel=1e-8)


# READOUT BENCH FILES

def read_figures(overflow=0):
    found = {"cal_code": 33, "cal_count": 40012}
    for index, temp in enumerate((0.0, 27.0, 100.0)):
        found |= {f"read_{index}_temp_c": temp, f"read_{index}_time_s": 0.03 + index * 0.005,
                  f"read_{index}_count": 37000 + 4000 * index, f"read_{index}_code": 33,
                  f"read_{index}_frozen": 1, f"read_{index}_overflow": overflow if index == 2 else 0}
    return found


def test_readout_bench_files_are_what_the_conversion_reads(tmp_path):
    from lerbti import zero_error
    counts, record = zero_error.write_files(tmp_path, read_figures())
    calibration = readout.read_record(record)
    reads = readout.read_counts(counts, calibration)
    assert (calibration.code, calibration.cal_count) == (33, 40012)
    assert [read.count for read in reads] == [37000, 41000, 45000]
    assert [read.temp_c for read in reads] == [0.0, 27.0, 100.0]


def test_readout_bench_refuses_an_overflowed_read(tmp_path):
    from lerbti import zero_error
    with pytest.raises(SystemExit, match="read 2 overflowed"):
        zero_error.write_files(tmp_path, read_figures(overflow=1))
    with pytest.raises(SystemExit, match="printed no cal_count"):
        zero_error.write_files(tmp_path, {"cal_code": 33})


# CONTROLLER BENCH SUMMARY

def test_ctrl_summary_counts_failures():
    from lerbti import ctrl
    assert ctrl.summary("FAIL: case a\nFAIL: case b\n10 passed, 2 failed\n") == (10, 2)
    assert ctrl.summary("12 passed, 0 failed\n") == (12, 0)


@pytest.mark.parametrize("output", ["", "FAIL: a\n10 passed, 0 failed\n", "0 passed, 0 failed\n",
                                    "3 passed, 0 failed\n3 passed, 0 failed\n"])
def test_ctrl_summary_refuses_a_broken_output(output):
    from lerbti import ctrl
    with pytest.raises(SystemExit):
        ctrl.summary(output)
