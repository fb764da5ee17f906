import argparse
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_COEFFICIENTS = Path(__file__).with_name("readout_coefficients.toml")
COEFFICIENT_NAMES = ("ratio_t1", "ratio_t2", "n_t0", "n_t1", "n_t2", "q_t0", "q_t1", "q_t2", "alpha")
COUNT_HEADER = ("time_s", "temp_c", "gate_cycles", "count", "code", "frozen")
RECORD_HEADER = ("code", "cal_count", "temp_c", "gate_cycles")

CLOCK_PERIOD_S = 1e-6
CAL_GATE_CYCLES = 4096
CAL_TEMP_C = 27.0
COUNT_OVERFLOW = 65535  # counter saturates here
BOLTZMANN_MV_PER_K = 8.617333262e-2  # k/e
ZERO_CELSIUS_K = 273.15


class ReadoutError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    path: Path
    code_center: float
    polynomials: dict

    def at(self, code):
        x = code - self.code_center
        return {name: sum(a * x**power for power, a in enumerate(poly))
                for name, poly in self.polynomials.items()}


@dataclass(frozen=True)
class Record:
    code: int
    cal_count: int
    temp_c: float
    gate_cycles: int

    @property
    def frequency_hz(self):
        return self.cal_count / (self.gate_cycles * CLOCK_PERIOD_S)


@dataclass(frozen=True)
class Read:
    path: Path
    line: int
    time_s: float
    temp_c: float
    gate_cycles: int
    count: int
    code: int
    frozen: int

    @property
    def frequency_hz(self):
        return self.count / (self.gate_cycles * CLOCK_PERIOD_S)


@dataclass(frozen=True)
class Shift:
    time_s: float
    temp_c: float
    shift_mv: float


# COEFFICIENT FILE

def _number(value, path, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReadoutError(f"{path}: {key}: not a finite number ({value!r})")
    return float(value)


def load_coefficients(path=DEFAULT_COEFFICIENTS):
    path = Path(path)
    try:
        with path.open("rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise ReadoutError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ReadoutError(f"{path}: not TOML ({error})") from None

    if "code_center" not in data:
        raise ReadoutError(f"{path}: code_center: missing")
    code_center = _number(data["code_center"], path, "code_center")
    table = data.get("coefficients")
    if not isinstance(table, dict):
        raise ReadoutError(f"{path}: coefficients: missing table")

    polynomials = {}
    for name in COEFFICIENT_NAMES:
        key = f"coefficients.{name}"
        if name not in table:
            raise ReadoutError(f"{path}: {key}: missing")
        poly = table[name]
        if not isinstance(poly, list) or not poly:
            raise ReadoutError(f"{path}: {key}: not a list of numbers ({poly!r})")
        polynomials[name] = [_number(a, path, key) for a in poly]
    return Coefficients(path, code_center, polynomials)


# CSV FILES

def _rows(path, header):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReadoutError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ReadoutError(f"{path}:1: header: not text") from None
    if not lines:
        raise ReadoutError(f"{path}:1: header: empty file")

    names = tuple(field.strip() for field in lines[0].split(","))
    if names != header:
        wrong = 0
        while wrong < min(len(names), len(header)) and names[wrong] == header[wrong]:
            wrong += 1
        name = header[wrong] if wrong < len(header) else names[wrong]
        raise ReadoutError(f"{path}:1: {name}: header must be {','.join(header)}")
    if len(lines) < 2:
        raise ReadoutError(f"{path}:2: {header[0]}: no rows after the header")

    # A cut last line leaves fewer fields, so the first missing one is named.
    rows = []
    for line, text in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in text.split(",")]
        if len(fields) > len(header):
            raise ReadoutError(f"{path}:{line}: row: {len(fields)} fields, the header has {len(header)}")
        for position, name in enumerate(header):
            if position >= len(fields) or not fields[position]:
                raise ReadoutError(f"{path}:{line}: {name}: missing (row cut short or field empty)")
        rows.append((line, dict(zip(header, fields))))
    return path, rows


def _float(path, line, name, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReadoutError(f"{path}:{line}: {name}: not a finite number ({text!r})")
    return value


def _int(path, line, name, text):
    try:
        return int(text)
    except ValueError:
        raise ReadoutError(f"{path}:{line}: {name}: not an integer ({text!r})") from None


def _refuse_unless(condition, path, line, name, reason):
    if not condition:
        raise ReadoutError(f"{path}:{line}: {name}: {reason}")


def read_record(path):
    path, rows = _rows(path, RECORD_HEADER)
    if len(rows) > 1:
        raise ReadoutError(f"{path}:{rows[1][0]}: row: extra row, the record holds exactly one")
    line, fields = rows[0]

    code = _int(path, line, "code", fields["code"])
    cal_count = _int(path, line, "cal_count", fields["cal_count"])
    temp_c = _float(path, line, "temp_c", fields["temp_c"])
    gate_cycles = _int(path, line, "gate_cycles", fields["gate_cycles"])
    _refuse_unless(0 <= code <= 63, path, line, "code", f"{code} outside 0..63")
    _refuse_unless(0 < cal_count < COUNT_OVERFLOW, path, line, "cal_count",
                   f"{cal_count} is zero, negative or at overflow")
    _refuse_unless(gate_cycles == CAL_GATE_CYCLES, path, line, "gate_cycles",
                   f"{gate_cycles}, calibration gates {CAL_GATE_CYCLES} cycles")
    return Record(code, cal_count, temp_c, gate_cycles)


def read_counts(path, record):
    path, rows = _rows(path, COUNT_HEADER)
    reads = []
    for line, fields in rows:
        time_s = _float(path, line, "time_s", fields["time_s"])
        temp_c = _float(path, line, "temp_c", fields["temp_c"])
        gate_cycles = _int(path, line, "gate_cycles", fields["gate_cycles"])
        count = _int(path, line, "count", fields["count"])
        code = _int(path, line, "code", fields["code"])
        frozen = _int(path, line, "frozen", fields["frozen"])

        _refuse_unless(-40 <= temp_c <= 150, path, line, "temp_c", f"{temp_c} outside -40..150 C")
        _refuse_unless(16 <= gate_cycles <= 4096 and gate_cycles & (gate_cycles - 1) == 0,
                       path, line, "gate_cycles", f"{gate_cycles} is not a power of two in 16..4096")
        _refuse_unless(count > 0, path, line, "count", f"{count}, the ring did not run")
        _refuse_unless(count < COUNT_OVERFLOW, path, line, "count", f"{count}, the counter overflowed")
        _refuse_unless(code == record.code, path, line, "code", f"{code}, the record froze {record.code}")
        _refuse_unless(frozen == 1, path, line, "frozen", f"{frozen}, a read needs the frozen code (1)")
        reads.append(Read(path, line, time_s, temp_c, gate_cycles, count, code, frozen))
    return reads


# CONVERSION

def thermal_voltage_mv(temp_c):
    return BOLTZMANN_MV_PER_K * (temp_c + ZERO_CELSIUS_K)


def shift_mv(frequency_hz, temp_c, record, coefficients):
    c = coefficients.at(record.code)
    dt = temp_c - CAL_TEMP_C
    f_ref = record.frequency_hz * math.exp(c["ratio_t1"] * dt + c["ratio_t2"] * dt**2)
    y = math.log(f_ref / frequency_hz) / c["alpha"]

    n = c["n_t0"] + c["n_t1"] * dt + c["n_t2"] * dt**2
    q = c["q_t0"] + c["q_t1"] * dt + c["q_t2"] * dt**2
    b = 1 / (n * thermal_voltage_mv(temp_c))

    # Rationalised root of y = b d + q d^2, which holds at q = 0 and for small negative y.
    discriminant = b * b + 4 * q * y
    if discriminant < 0:
        raise ReadoutError(f"frequency {frequency_hz:.6g} Hz at {temp_c} C has no real shift")
    return 2 * y / (b + math.sqrt(discriminant))


def convert(reads, record, coefficients):
    shifts = []
    for read in reads:
        try:
            shift = shift_mv(read.frequency_hz, read.temp_c, record, coefficients)
        except ReadoutError as error:
            raise ReadoutError(f"{read.path}:{read.line}: count: {error}") from None
        shifts.append(Shift(read.time_s, read.temp_c, shift))
    return shifts


def read_shifts(counts_path, record_path, coefficients_path=DEFAULT_COEFFICIENTS):
    coefficients = load_coefficients(coefficients_path)
    record = read_record(record_path)
    return convert(read_counts(counts_path, record), record, coefficients)


def worst(readings):
    """Return the (temp_c, shift_mv) reading of largest |shift_mv|, the first on a tie."""
    readings = list(readings)
    if not readings:
        raise ValueError("no readings")
    return max(readings, key=lambda reading: abs(reading[1]))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerbti.readout",
                                     description="Convert sensor counts to threshold shifts in mV.")
    parser.add_argument("counts", type=Path)
    parser.add_argument("record", type=Path)
    parser.add_argument("--coefficients", type=Path, default=DEFAULT_COEFFICIENTS)
    args = parser.parse_args(argv)

    try:
        shifts = read_shifts(args.counts, args.record, args.coefficients)
    except ReadoutError as error:
        raise SystemExit(f"readout: {error}") from None
    print("time_s,temp_c,shift_mv")
    for shift in shifts:
        print(f"{shift.time_s:.10g},{shift.temp_c:.10g},{shift.shift_mv:.3f}")


if __name__ == "__main__":
    main()
