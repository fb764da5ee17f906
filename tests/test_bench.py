import pytest

from lerbti import bench, sensor


def test_code_levels_put_bit_zero_first():
    assert bench.code_levels(28, 1.8) == [0, 0, 1.8, 1.8, 1.8, 0]
    assert bench.code_levels(1, 1.7) == [1.7, 0, 0, 0, 0, 0]
    assert bench.code_levels(32, 1.9) == [0, 0, 0, 0, 0, 1.9]


@pytest.mark.parametrize("code", [-1, 64])
def test_code_levels_refuse_codes_outside_six_bits(code):
    with pytest.raises(ValueError):
        bench.code_levels(code, 1.8)


def test_cosim_vectors_list_the_highest_bit_first():
    assert len(sensor.INPUTS) == 21 and len(sensor.OUTPUTS) == 28
    assert sensor.INPUTS[-1] == "clk" and sensor.INPUTS[0] == "trim_in5"
    assert sensor.OUTPUTS[-1] == "stress_in" and sensor.OUTPUTS[0] == "gate"
    counts = [name for name in sensor.OUTPUTS if name.startswith("count")]
    assert counts == [f"count{bit}" for bit in range(15, -1, -1)]
    assert sensor.OUTPUTS.index("count0") == 27 - 8


def test_run_time_covers_the_cycles_asked_for():
    assert bench.run_time_us(10e6, 20, skip=4, start_us=0.2) > 0.2 + 25 * 0.1
