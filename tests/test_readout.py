import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from lerbti import readout

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "readout"
FAULTS = Path(__file__).parent / "faults"
COEFFICIENTS = CASES / "coefficients.toml"
RECORD = CASES / "record.csv"

CODE = 35
CAL_COUNT = 39874
COUNT_HEADER = "time_s,temp_c,gate_cycles,count,code,frozen"
RECORD_HEADER = "code,cal_count,temp_c,gate_cycles"
TEMPERATURES = (0.0, 27.0, 100.0)
SHIFTS = (0.0, 7.5, 20.0, 66.0)


def synthetic_count(shift_mv, temp_c, gate_cycles=4096):
    # Forward model kept apart from the product, so a shared slip cannot cancel.
    with COEFFICIENTS.open("rb") as file:
        data = tomllib.load(file)
    x = CODE - data["code_center"]
    c = {name: sum(a * x**power for power, a in enumerate(poly))
         for name, poly in data["coefficients"].items()}

    dt = temp_c - 27
    ut = 8.617333262e-2 * (temp_c + 273.15)
    n = c["n_t0"] + c["n_t1"] * dt + c["n_t2"] * dt**2
    q = c["q_t0"] + c["q_t1"] * dt + c["q_t2"] * dt**2
    fall = shift_mv / (n * ut) + q * shift_mv**2

    f_cal = CAL_COUNT / 4096e-6
    f = f_cal * math.exp(c["ratio_t1"] * dt + c["ratio_t2"] * dt**2 - c["alpha"] * fall)
    return round(f * gate_cycles * 1e-6)


def refused(path, line, field):
    return pytest.raises(readout.ReadoutError, match=re.escape(f"{path}:{line}: {field}:"))


def write(path, text):
    path.write_text(text)
    return path


# SHIFT RECOVERY

@pytest.mark.parametrize("shift", SHIFTS)
@pytest.mark.parametrize("temp_c", TEMPERATURES)
def test_known_shift_is_recovered(tmp_path, temp_c, shift):
    count = synthetic_count(shift, temp_c)
    assert 5000 < count < 60000
    counts = write(tmp_path / "counts.csv", f"{COUNT_HEADER}\n3600,{temp_c},4096,{count},{CODE},1\n")

    (result,) = readout.read_shifts(counts, RECORD, COEFFICIENTS)
    assert result.temp_c == temp_c
    assert result.shift_mv == pytest.approx(shift, abs=0.2)


def test_case_counts_follow_the_forward_model():
    rows = (CASES / "counts.csv").read_text().splitlines()[1:]
    expected = [synthetic_count(shift, temp_c) for temp_c in TEMPERATURES for shift in SHIFTS]
    assert [int(row.split(",")[3]) for row in rows] == expected


def test_record_is_read():
    record = readout.read_record(RECORD)
    assert (record.code, record.cal_count, record.gate_cycles) == (CODE, CAL_COUNT, 4096)
    assert record.frequency_hz == pytest.approx(CAL_COUNT / 4096e-6)


def test_coefficients_are_taken_at_the_code():
    values = readout.load_coefficients(COEFFICIENTS).at(CODE)
    assert values["ratio_t1"] == pytest.approx(2.4e-3 + 1.5e-5 * 3 - 2.0e-7 * 9)
    assert values["alpha"] == pytest.approx(0.93 + 1.5e-3 * 3 - 2.0e-5 * 9)
    assert values["q_t1"] == pytest.approx(-6.0e-8)


# WORST READING

@pytest.mark.parametrize("readings, expected", [
    ([(0.0, 0.05), (27.0, 0.01), (100.0, 0.12)], (100.0, 0.12)),
    ([(100.0, 0.12), (27.0, 0.01), (0.0, 0.05)], (100.0, 0.12)),
    ([(0.0, -0.15), (27.0, 0.02), (100.0, 0.11)], (0.0, -0.15)),
    ([(100.0, 0.11), (27.0, 0.02), (0.0, -0.15)], (0.0, -0.15)),
])
def test_worst_takes_the_largest_magnitude(readings, expected):
    assert readout.worst(readings) == expected


def test_worst_refuses_no_readings():
    with pytest.raises(ValueError):
        readout.worst([])


# COUNT FILE REFUSALS

def test_truncated_count_file_names_line_and_field():
    path = CASES / "truncated.csv"
    assert not path.read_text().endswith("\n")
    with refused(path, 4, "code"):
        readout.read_shifts(path, RECORD, COEFFICIENTS)


@pytest.mark.parametrize("row, field", [
    ("3600,27.0,4096,40000,35", "frozen"),
    ("3600,27.0,,40000,35,1", "gate_cycles"),
    ("", "time_s"),
    ("3600,warm,4096,40000,35,1", "temp_c"),
    ("3600,nan,4096,40000,35,1", "temp_c"),
    ("3600,27.0,4096,40000.5,35,1", "count"),
    ("3600,27.0,4096,0,35,1", "count"),
    ("3600,27.0,4096,65535,35,1", "count"),
    ("3600,27.0,8,40000,35,1", "gate_cycles"),
    ("3600,27.0,8192,40000,35,1", "gate_cycles"),
    ("3600,27.0,1000,40000,35,1", "gate_cycles"),
    ("3600,-40.5,4096,40000,35,1", "temp_c"),
    ("3600,150.5,4096,40000,35,1", "temp_c"),
    ("3600,27.0,4096,40000,35,0", "frozen"),
    ("3600,27.0,4096,40000,34,1", "code"),
    ("3600,27.0,4096,40000,35,1,7", "row"),
    ("3600,27.0,16,10000,35,1", "count"),  # no real root of the shift
], ids=["short row", "empty field", "blank line", "non-number", "nan", "fraction", "count 0",
        "overflow", "gate 8", "gate 8192", "gate 1000", "cold", "hot", "not frozen", "other code",
        "extra field", "no root"])
def test_bad_count_row_is_refused(tmp_path, row, field):
    path = write(tmp_path / "counts.csv", f"{COUNT_HEADER}\n0,27.0,4096,{CAL_COUNT},{CODE},1\n{row}\n")
    with refused(path, 3, field):
        readout.read_shifts(path, RECORD, COEFFICIENTS)


@pytest.mark.parametrize("text, line, field", [
    ("", 1, "header"),
    ("time_s,temp_c,gate,count,code,frozen\n0,27.0,4096,40000,35,1\n", 1, "gate_cycles"),
    ("time_s,temp_c,gate_cycles,count,code\n0,27.0,4096,40000,35\n", 1, "frozen"),
    (f"{COUNT_HEADER}\n", 2, "time_s"),
], ids=["empty", "wrong name", "short header", "no rows"])
def test_bad_count_file_is_refused(tmp_path, text, line, field):
    path = write(tmp_path / "counts.csv", text)
    with refused(path, line, field):
        readout.read_counts(path, readout.read_record(RECORD))


# RECORD REFUSALS

@pytest.mark.parametrize("text, line, field", [
    ("35,0,27.0,4096\n", 2, "cal_count"),
    ("35,39874,27.0,2048\n", 2, "gate_cycles"),
    ("64,39874,27.0,4096\n", 2, "code"),
    ("-1,39874,27.0,4096\n", 2, "code"),
    ("35.0,39874,27.0,4096\n", 2, "code"),
    ("35,39874,27.0,4096\n35,39874,27.0,4096\n", 3, "row"),
    ("", 2, "code"),
], ids=["cal_count 0", "gate 2048", "code 64", "code -1", "fraction", "extra row", "no row"])
def test_bad_record_is_refused(tmp_path, text, line, field):
    path = write(tmp_path / "record.csv", f"{RECORD_HEADER}\n{text}")
    with refused(path, line, field):
        readout.read_record(path)


@pytest.mark.parametrize("text, field", [
    ("", "header"),
    ("code,count,temp_c,gate_cycles\n35,39874,27.0,4096\n", "cal_count"),
], ids=["empty", "wrong name"])
def test_bad_record_header_is_refused(tmp_path, text, field):
    path = write(tmp_path / "record.csv", text)
    with refused(path, 1, field):
        readout.read_record(path)


# COEFFICIENT FILE REFUSALS

@pytest.mark.parametrize("old, new, key", [
    ("alpha = [0.93, 1.5e-3, -2.0e-5]\n", "", "coefficients.alpha"),
    ("code_center = 32\n", "", "code_center"),
    ("n_t1 = [-1.0e-3, 5.0e-6]", 'n_t1 = [-1.0e-3, "5e-6"]', "coefficients.n_t1"),
    ("q_t2 = [0.0]", "q_t2 = 0.0", "coefficients.q_t2"),
    ("q_t0 = [3.0e-5, 2.0e-7]", "q_t0 = [nan]", "coefficients.q_t0"),
], ids=["missing key", "missing center", "string", "bare number", "nan"])
def test_bad_coefficient_file_is_refused(tmp_path, old, new, key):
    text = COEFFICIENTS.read_text()
    assert old in text
    path = write(tmp_path / "coefficients.toml", text.replace(old, new))
    with pytest.raises(readout.ReadoutError, match=re.escape(f"{path}: {key}:")):
        readout.load_coefficients(path)


# COMMAND LINE

def test_command_prints_one_line_per_row():
    counts = CASES / "counts.csv"
    run = subprocess.run(
        [sys.executable, "-m", "lerbti.readout", str(counts), str(RECORD), "--coefficients", str(COEFFICIENTS)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0] == "time_s,temp_c,shift_mv"
    assert len(lines) == len(counts.read_text().splitlines())

    printed = [tuple(float(field) for field in line.split(",")) for line in lines[1:]]
    expected = [(temp_c, shift) for temp_c in TEMPERATURES for shift in SHIFTS]
    for (_, temp_c, shift), (want_temp, want_shift) in zip(printed, expected):
        assert temp_c == want_temp
        assert shift == pytest.approx(want_shift, abs=0.2)


def test_command_reports_a_refused_file():
    path = CASES / "truncated.csv"
    run = subprocess.run(
        [sys.executable, "-m", "lerbti.readout", str(path), str(RECORD), "--coefficients", str(COEFFICIENTS)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 1
    assert f"{path}:4: code:" in run.stderr


# PLANTED FAULTS

@pytest.mark.parametrize("fault", ["readout_swapped_sign", "readout_factor_two"])
def test_planted_fault_fails_shift_recovery(tmp_path, fault):
    product = (ROOT / "lerbti" / "readout.py").read_text()
    for folder in ("lerbti", "tests"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))

    patched = subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{fault}.patch")],
                             cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    run = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_readout.py", "-k", "known_shift"],
        cwd=tmp_path, capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 1, run.stdout + run.stderr
    assert " failed" in run.stdout
    assert (ROOT / "lerbti" / "readout.py").read_text() == product
