from pathlib import Path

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


def test_ring_run_bound_allows_a_ring_at_a_quarter_of_its_frequency():
    tran, write = bench.ring_run("probe28", 10e6)
    stop_us = float(tran.split()[2].rstrip("u"))
    assert stop_us == pytest.approx(bench.START_US + 4 * bench.EDGES * 0.1, rel=1e-3)
    assert write == "wrdata probe28.txt v(ring_out)"


def test_dispatch_lists_every_bench_of_the_configuration():
    import tomllib
    from lerbti.__main__ import BENCHES

    root = Path(__file__).resolve().parents[1]
    config = tomllib.loads((root / "signoff" / "lerbti.toml").read_text())
    commands = [entry["command"].split()[-1] for entry in config["bench"] if "command" in entry]
    assert commands and all(name in BENCHES for name in commands)
