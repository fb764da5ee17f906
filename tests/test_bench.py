from pathlib import Path

import pytest

from lerbti import bench, sensor

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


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


def test_dispatch_lists_every_bench_of_the_configurations():
    import tomllib
    from lerbti.__main__ import BENCHES

    configs = [ROOT / "signoff" / "lerbti.toml", ROOT / "signoff" / "lerbti_core.toml",
               ROOT / "characterisation" / "lerbti.toml", ROOT / "crossings" / "lerbti.toml"]
    commands = set()
    for path in configs:
        config = tomllib.loads(path.read_text())
        commands |= {entry["command"].split()[-1] for entry in config.get("bench", []) if "command" in entry}
    assert {"trim_mismatch", "parks"} <= commands
    assert commands == set(BENCHES)


# FIELDED CODE

def wired_core():
    texts = [(ROOT / "spice" / f"lerbti_{block}.spice").read_text() for block in ("mux", "sense", "trim", "ring", "trigger")]
    return bench.Core("lerbti_core_wired", [], texts + [bench.WIRED.read_text()])


def probe_decks(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(bench, "simulate", lambda corner, name, circuit, lines, edges=False: decks.append(lines) or "")
    # The ring runs at the target at code 28, in proportion to the code.
    monkeypatch.setattr(bench, "ring_frequency", lambda corner, tag, *rest: bench.TARGET_HZ * int(tag[5:]) / 28)
    return bench.Corner("ff_hot", 1.9, 100.0, 1.9, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path), decks


def test_fielded_code_is_probed_at_27_c_at_a_hot_corner(monkeypatch, tmp_path):
    corner, decks = probe_decks(monkeypatch, tmp_path)
    assert bench.fielded_code(corner, wired_core()) == 28
    lines = decks[0]
    assert lines[0] == "option temp = 27.0"
    assert [line for line in lines if "temp" in line] == ["option temp = 27.0"]
    assert bench.fielded_figures(28) == {"code": 28, "fielded_code": 28, "fielded_code_temp_c": 27.0}


def test_trim_probe_stays_at_the_corner_temperature(monkeypatch, tmp_path):
    corner, decks = probe_decks(monkeypatch, tmp_path)
    bench.ring_probe(corner, wired_core())
    assert decks and not any("temp" in line for line in decks[0])


# TRIM UNDER MISMATCH

@pytest.mark.parametrize("goal_code, second", [(45.7, 49), (32.0, 35), (20.2, 17), (30.9, 28), (70.0, 63), (-1.0, 1)])
def test_second_run_code_lies_beyond_the_estimate(tmp_path, goal_code, second):
    from lerbti import ngspice

    # Ring currents of 6.25 nA a code, as the ring's own table at CURRENT_CODES
    circuit = ["* second run code of the trim mismatch bench"]
    circuit += [line for bit in range(6) for line in (f"vtrim{bit} trim{bit} 0 dc 0", f"rtrim{bit} trim{bit} 0 1k")]
    lines = [f'set iring_{code} = "{max(code * 6.25e-9, 1e-11):.6e}"' for code in bench.CURRENT_CODES]
    lines += [f"let goal = {goal_code * 6.25e-9:.6e}"] + bench.bracket_lines(1.8) + ["op", "echo second_code = $second"]
    lines += [line for bit in range(6) for line in (f"let level = v(trim{bit})", f"echo level_{bit} = $&level")]
    log = ngspice.run("\n".join(circuit + bench.control(lines)) + "\n", tmp_path, "bracket")
    found = ngspice.values(log)
    assert found["second_code"] == second
    assert [found[f"level_{bit}"] for bit in range(6)] == pytest.approx(bench.code_levels(second, 1.8), abs=1e-9)


# PARK SWITCHES

def test_park_switches_found_by_name_in_the_sense_and_trim_blocks():
    core = bench.Core("park_core", [], [(CASES / "park_core.spice").read_text()])
    assert bench.park_switches(core) == {
        "park_sense_xpkn_na": "m.xcore.xsense.xpkn.msky130_fd_pr__nfet_01v8",
        "park_sense_xpkgate_na": "m.xcore.xsense.xpkgate.msky130_fd_pr__pfet_01v8",
        "park_trim_xpkp_na": "m.xcore.xtrim.xpkp.msky130_fd_pr__pfet_01v8",
    }


def test_park_switches_of_the_schematic():
    names = bench.park_switches(wired_core())
    assert any(name.startswith("park_sense_") for name in names)
    assert any(name.startswith("park_trim_") for name in names)


def test_park_finder_fails_without_a_park():
    text = (CASES / "park_core.spice").read_text().replace("XPK", "XQK")
    with pytest.raises(SystemExit, match="no XPK device"):
        bench.park_switches(bench.Core("park_core", [], [text]))


def test_park_finder_refuses_two_switches_with_one_name():
    text = (CASES / "park_core.spice").read_text().replace(
        "XRING VDD VSS RING_EN RING_OUT lerbti_ring", "XSENSE2 VDD VSS VSTR IBIAS STRESS lerbti_sense")
    with pytest.raises(SystemExit, match="two switches"):
        bench.park_switches(bench.Core("park_core", [], [text]))
