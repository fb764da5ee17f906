import math
from pathlib import Path

import numpy as np
import pytest

from lerbti import measure

CASES = Path(__file__).parent / "cases"


def sine(frequency_hz, phase, stop=2e-6, step=1e-9):
    t = np.arange(0, stop, step)
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * frequency_hz * t + phase)


def pulses(rise_times, widths, edge=2e-9):
    # Samples sit on the corners, so the 0.5 crossings are exact.
    widths = np.broadcast_to(widths, len(rise_times))
    t, v = [0.0], [0.0]
    for rise, width in zip(rise_times, widths):
        for time, value in ((rise - edge / 2, 0), (rise + edge / 2, 1),
                            (rise + width - edge / 2, 1), (rise + width + edge / 2, 0)):
            t.append(time)
            v.append(value)
    t.append(t[-1] + width)
    v.append(0.0)
    return np.array(t), np.array(v)


# WAVEFORM FILES

def test_read_wrdata_case_file():
    data = measure.read_wrdata(CASES / "ring_wrdata.txt")
    assert list(data) == ["time", "v(in)", "v(clk)"]
    assert len(data["time"]) == 290
    assert data["time"][0] == 0
    assert data["time"][-1] == pytest.approx(350e-9)
    assert measure.frequency(data["time"], data["v(in)"], 0.9, 2) == pytest.approx(10e6, rel=1e-4)
    assert measure.frequency(data["time"], data["v(clk)"], 0.9, 6) == pytest.approx(20e6, rel=1e-4)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(out)\n", "without data"),
    ("time v(out)\n0 1\n1e-9\n", "columns"),
    ("time v(out)\n0 1\n1e-9 1 2\n", "columns"),
    ("time v(out)\n0 1\n1e-9 abc\n", "not a number"),
    ("time v(out)\n0 1\n1e-9 nan\n", "non-finite"),
    ("time v(out)\n0 1\n1e-9 1e999\n", "non-finite"),
    ("time time\n0 1\n", "repeated"),
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(tmp_path / "missing.txt")


# EDGES AND FREQUENCY

def test_crossings_keep_rise_and_fall_apart():
    # A cosine falls through the midpoint first, at a quarter period.
    t, v = sine(10e6, np.pi / 2, stop=1e-6)
    rises = measure.crossings(t, v, 0.9, "rise")
    falls = measure.crossings(t, v, 0.9, "fall")
    assert np.allclose(rises, 75e-9 + 100e-9 * np.arange(10), rtol=0, atol=1e-12)
    assert np.allclose(falls, 25e-9 + 100e-9 * np.arange(10), rtol=0, atol=1e-12)


def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 4.0, 0.0, 2.0])
    assert measure.crossings(t, v, 1.0, "rise") == pytest.approx([0.25, 2.5])
    assert measure.crossings(t, v, 1.0, "fall") == pytest.approx([1.75])


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, float("nan"), 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1, 2], [0, 1, 0], "Rise"),
])
def test_crossings_reject_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge)


def test_frequency_of_sampled_sine():
    t, v = sine(10e6, 0.3)
    assert measure.frequency(t, v, 0.9, 15) == pytest.approx(10e6, rel=1e-3)
    assert measure.frequency(t, v, 0.9, 10, skip=5) == pytest.approx(10e6, rel=1e-3)


def test_frequency_skips_the_first_rises():
    # The wide last pulse moves its fall, so falls would give 8.8 MHz.
    t, v = pulses([100e-9, 300e-9, 400e-9, 500e-9, 600e-9], [30e-9] * 4 + [70e-9])
    assert measure.frequency(t, v, 0.5, 3, skip=1) == pytest.approx(10e6, rel=1e-9)
    assert measure.frequency(t, v, 0.5, 3) == pytest.approx(7.5e6, rel=1e-9)
    assert measure.frequency(t, v, 0.5, 4) == pytest.approx(8e6, rel=1e-9)


def test_frequency_needs_enough_rises():
    t, v = pulses([100e-9, 300e-9, 400e-9, 500e-9, 600e-9], 30e-9)
    with pytest.raises(ValueError, match="5 rising crossings, need 6"):
        measure.frequency(t, v, 0.5, 4, skip=1)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.5, 0)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.5, 2, skip=-1)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.5, 1.5)


def test_edge_frequency_over_whole_periods():
    assert measure.edge_frequency([1e-6, 1.1e-6, 1.2e-6, 1.3e-6]) == pytest.approx(10e6, rel=1e-9)
    assert measure.edge_frequency([0.0, 0.25e-6]) == pytest.approx(4e6, rel=1e-9)


@pytest.mark.parametrize("edges", [[], [1e-6], [1e-6, 1e-6], [2e-6, 1e-6], [1e-6, float("nan")]])
def test_edge_frequency_refuses_bad_edges(edges):
    with pytest.raises(ValueError):
        measure.edge_frequency(edges)


def test_count_edges_window():
    t, v = pulses([1e-6, 3e-6, 5e-6, 7e-6, 9e-6], 0.5e-6)
    assert measure.count_edges(t, v, 0.5, 3e-6, 7e-6) == 2
    assert measure.count_edges(t, v, 0.5, 2e-6, 8e-6) == 3
    assert measure.count_edges(t, v, 0.5, 0, 20e-6) == 5
    assert measure.count_edges(t, v, 0.5, 0.5e-6, 1.2e-6) == 1
    assert measure.count_edges(t, v, 0.5, 1.2e-6, 2.9e-6) == 0
    assert measure.count_edges(t, v, 0.5, 9.2e-6, 20e-6) == 0
    with pytest.raises(ValueError):
        measure.count_edges(t, v, 0.5, 7e-6, 3e-6)


# SENSITIVITY

def test_count_slope():
    expected = 100 * math.log(1000 / 990) / 10
    assert measure.count_slope_pct_per_mv(1000, 990, 10) == pytest.approx(expected)
    assert measure.count_slope_pct_per_mv(990, 1000, 10) == pytest.approx(-expected)
    assert measure.count_slope_pct_per_mv(1000, 990, 20) == pytest.approx(expected / 2)


@pytest.mark.parametrize("count0, count1, shift_mv", [
    (0, 990, 10), (1000, 0, 10), (-5, 990, 10), (1000, 990, 0), (1000, 990, -10),
    (1000, float("nan"), 10),
])
def test_count_slope_rejects_bad_input(count0, count1, shift_mv):
    with pytest.raises(ValueError):
        measure.count_slope_pct_per_mv(count0, count1, shift_mv)


def test_local_slopes():
    freqs = [100e6, 100e6 * math.exp(-0.02), 100e6 * math.exp(-0.04)]
    assert measure.local_slopes([0, 10, 30], freqs) == pytest.approx([0.2, 0.1])
    assert measure.local_slopes([0, 20], freqs[::-1][:2]) == pytest.approx([-0.1])


@pytest.mark.parametrize("shifts, freqs", [
    ([0, 10, 10], [3, 2, 1]),
    ([10, 0], [2, 1]),
    ([0], [1]),
    ([0, 10], [1, 0]),
    ([0, 10], [-1, 1]),
    ([0, 10, 20], [3, 2]),
])
def test_local_slopes_reject_bad_input(shifts, freqs):
    with pytest.raises(ValueError):
        measure.local_slopes(shifts, freqs)


def test_equivalent_shift():
    slower = 100e6 * math.exp(-0.01)
    assert measure.equivalent_shift_mv(100e6, slower, 0.2) == pytest.approx(5.0)
    assert measure.equivalent_shift_mv(slower, 100e6, 0.2) == pytest.approx(5.0)
    assert measure.equivalent_shift_mv(100e6, slower, 0.4) == pytest.approx(2.5)
    for args in ((0, slower, 0.2), (100e6, -1, 0.2), (100e6, slower, 0), (100e6, slower, -0.2)):
        with pytest.raises(ValueError):
            measure.equivalent_shift_mv(*args)


# TRIM CODE

def test_code_at_target_between_and_beyond_points():
    # Log-log slope is 1 below code 10 and 2 above it.
    codes = [1, 10, 100]
    freqs = [1e6, 10e6, 1000e6]
    assert measure.code_at_target(codes, freqs, 10 ** 6.5) == pytest.approx(10 ** 0.5)
    assert measure.code_at_target(codes, freqs, 100e6) == pytest.approx(10 ** 1.5)
    assert measure.code_at_target(codes, freqs, 10e6) == pytest.approx(10)
    assert measure.code_at_target(codes, freqs, 0.1e6) == pytest.approx(0.1)
    assert measure.code_at_target(codes, freqs, 1e10) == pytest.approx(10 ** 2.5)


@pytest.mark.parametrize("codes, freqs, target", [
    ([1, 10, 100], [1, 20, 10], 5),
    ([1, 10, 100], [3, 2, 1], 2),
    ([1, 10, 10], [1, 2, 3], 2),
    ([10, 1], [2, 1], 1.5),
    ([0, 10], [1, 2], 1.5),
    ([1.5, 10], [1, 2], 1.5),
    ([1, 10], [0, 2], 1.5),
    ([1, 10], [1, 2], 0),
    ([1], [1], 1),
    ([1, 10, 100], [1, 2], 1.5),
])
def test_code_at_target_rejects_bad_input(codes, freqs, target):
    with pytest.raises(ValueError):
        measure.code_at_target(codes, freqs, target)


@pytest.mark.parametrize("order", [1, -1])
def test_current_at_target_on_the_log_log_line_in_either_order(order):
    # f = K I^2, so the current at 2 MHz is sqrt(2) times that at 1 MHz.
    currents, freqs = [1e-7, 2e-7][::order], [1e6, 4e6][::order]
    assert measure.current_at_target(currents, freqs, 2e6) == pytest.approx(1e-7 * math.sqrt(2))
    assert measure.current_at_target(currents, freqs, 1e6) == pytest.approx(1e-7)
    assert measure.current_at_target([1e-7, 3e-7], [5e6, 15e6], 7.5e6) == pytest.approx(1.5e-7)


def test_current_at_target_extrapolates_only_within_reach():
    currents, freqs = [1e-7, 2e-7], [1e6, 4e6]
    assert measure.current_at_target(currents, freqs, 4.5e6) == pytest.approx(1e-7 * math.sqrt(4.5))
    assert measure.current_at_target(currents, freqs, 0.8e6) == pytest.approx(1e-7 * math.sqrt(0.8))
    with pytest.raises(ValueError, match="outside the runs"):
        measure.current_at_target(currents, freqs, 20e6)
    with pytest.raises(ValueError, match="outside the runs"):
        measure.current_at_target(currents, freqs, 0.2e6)
    with pytest.raises(ValueError, match="outside the runs"):
        measure.current_at_target(currents, freqs, 4.5e6, reach=0)


@pytest.mark.parametrize("currents, freqs, target", [
    ([1e-7], [1e6], 1e6),
    ([1e-7, 2e-7, 3e-7], [1e6, 2e6, 3e6], 2e6),
    ([1e-7, 2e-7], [4e6, 1e6], 2e6),
    ([1e-7, 1e-7], [1e6, 4e6], 2e6),
    ([1e-7, 2e-7], [1e6, 1e6], 1e6),
    ([0, 2e-7], [1e6, 4e6], 2e6),
    ([1e-7, 2e-7], [-1e6, 4e6], 2e6),
    ([1e-7, float("nan")], [1e6, 4e6], 2e6),
    ([1e-7, 2e-7], [1e6, 4e6], 0),
])
def test_current_at_target_rejects_bad_input(currents, freqs, target):
    with pytest.raises(ValueError):
        measure.current_at_target(currents, freqs, target)


def test_code_at_current_between_codes():
    codes = [0, 8, 16, 32]
    currents = [0.0, 80e-9, 160e-9, 320e-9]
    assert measure.code_at_current(codes, currents, 100e-9) == pytest.approx(10)
    assert measure.code_at_current(codes, currents, 240e-9) == pytest.approx(24)
    assert measure.code_at_current(codes, currents, 0.0) == pytest.approx(0)
    assert measure.code_at_current(codes, currents, 320e-9) == pytest.approx(32)


@pytest.mark.parametrize("codes, currents, current", [
    ([0, 8, 16], [0.0, 80e-9, 160e-9], 170e-9),
    ([8, 16], [80e-9, 160e-9], 40e-9),
    ([0, 8, 16], [0.0, 90e-9, 80e-9], 50e-9),
    ([0, 16, 8], [0.0, 80e-9, 160e-9], 50e-9),
    ([0, 8.5], [0.0, 80e-9], 50e-9),
    ([-8, 8], [0.0, 80e-9], 50e-9),
    ([8], [80e-9], 80e-9),
    ([0, 8, 16], [0.0, 80e-9], 50e-9),
    ([0, 8], [0.0, float("nan")], 50e-9),
])
def test_code_at_current_rejects_bad_input(codes, currents, current):
    with pytest.raises(ValueError):
        measure.code_at_current(codes, currents, current)


def test_spare_codes():
    assert measure.spare_codes(10) == 10
    assert measure.spare_codes(50) == 13
    assert measure.spare_codes(31.5) == 31.5
    assert measure.spare_codes(-3.2) == pytest.approx(-3.2)
    assert measure.spare_codes(70) == -7
    assert measure.spare_codes(20, top=31) == 11
    with pytest.raises(ValueError):
        measure.spare_codes(float("nan"))


# OPERATING POINT

def test_gm_over_id_in_weak_inversion_is_one_over_n():
    # gm = Id / (n UT) at a slope factor of 1.4, for two fingers of a pfet (negative drain current).
    thermal = 8.617333e-5 * 300.15
    drains = [-40e-9, -60e-9]
    gms = [40e-9 / (1.4 * thermal), 60e-9 / (1.4 * thermal)]
    assert measure.gm_over_id_ut(gms, drains, 27.0) == pytest.approx(1 / 1.4)
    assert measure.gm_over_id_ut(gms, [40e-9, 60e-9], 27.0) == pytest.approx(1 / 1.4)
    assert measure.gm_over_id_ut(gms[:1], drains[:1], 100.0) == pytest.approx(373.15 / 300.15 / 1.4)


@pytest.mark.parametrize("gms, drains, temp", [
    ([1e-6, 1e-6], [1e-8], 27.0),
    ([], [], 27.0),
    ([1e-6], [0.0], 27.0),
    ([-1e-6], [1e-8], 27.0),
    ([float("nan")], [1e-8], 27.0),
    ([1e-6], [1e-8], -300.0),
    ([1e-6], [1e-8], float("inf")),
])
def test_gm_over_id_rejects_bad_input(gms, drains, temp):
    with pytest.raises(ValueError):
        measure.gm_over_id_ut(gms, drains, temp)


# DAC STEPS

def currents_with_steps(steps):
    sizes = np.ones(63)
    for code, size in steps.items():
        sizes[code] = size
    return 1e-6 + 1e-8 * np.concatenate(([0.0], np.cumsum(sizes)))


@pytest.mark.parametrize("steps", [{10: 0.4, 40: 0.7}, {10: 0.7, 40: 0.4}])
def test_least_step_in_both_orders(steps):
    lsb = (63 - 0.6 - 0.3) / 63
    currents = currents_with_steps(steps)
    assert measure.least_step_lsb(currents) == pytest.approx(0.4 / lsb)
    assert measure.step_lsb(currents, 10) == pytest.approx(steps[10] / lsb)
    assert measure.step_lsb(currents, 40) == pytest.approx(steps[40] / lsb)
    assert measure.step_lsb(currents, 0) == pytest.approx(1 / lsb)


def test_least_step_reports_a_falling_step():
    currents = currents_with_steps({5: -0.2, 60: 0.5})
    lsb = (63 - 1.2 - 0.5) / 63
    assert measure.least_step_lsb(currents) == pytest.approx(-0.2 / lsb)


@pytest.mark.parametrize("currents", [
    np.linspace(0, 1, 63),
    np.linspace(0, 1, 65),
    np.linspace(1, 0, 64),
    np.full(64, 1e-6),
    np.where(np.arange(64) == 7, np.nan, np.linspace(0, 1, 64)),
])
def test_least_step_rejects_bad_currents(currents):
    with pytest.raises(ValueError):
        measure.least_step_lsb(currents)
    with pytest.raises(ValueError):
        measure.step_lsb(currents, 3)


@pytest.mark.parametrize("code", [-1, 63, 2.5])
def test_step_lsb_rejects_bad_code(code):
    with pytest.raises(ValueError):
        measure.step_lsb(np.linspace(0, 1, 64), code)


# COUNTER CHECK

def test_count_error():
    assert measure.count_error(1000, 997) == 3
    assert measure.count_error(997, 1000) == 3
    assert isinstance(measure.count_error(997.0, 1000), int)
    for args in ((-1, 5), (5, -1), (2.5, 3)):
        with pytest.raises(ValueError):
            measure.count_error(*args)
