from pathlib import Path

import pytest

from lerbti import bench, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FLAT = (CASES / "extracted_core.spice").read_text()
SCHEMATIC = [(ROOT / "spice" / f"lerbti_{block}.spice").read_text()
             for block in ("core", "mux", "sense", "trim", "ring", "trigger")]
WIRED = (ROOT / "benches" / "lerbti_core_wired.spice").read_text()
TOP = f"{bench.TOP_NODES} lerbti_core"


# DUT FINDER ON THE EXTRACTED FORM

def test_dut_fingers_found_by_gate_net_in_a_flat_core():
    assert netlist.gate_devices([FLAT], TOP, "dut_gate") == [
        "m.xcore.x0.msky130_fd_pr__pfet_01v8",
        "m.xcore.x3.msky130_fd_pr__pfet_01v8",
    ]


def test_dut_found_in_the_schematic_core_and_in_the_wired_wrapper():
    assert netlist.gate_devices(SCHEMATIC, TOP, "dut_gate") == ["m.xcore.xsense.xdut.msky130_fd_pr__pfet_01v8"]
    wired_top = f"{bench.TOP_NODES} lerbti_core_wired"
    assert netlist.gate_devices(SCHEMATIC[1:] + [WIRED], wired_top, "dut_gate") == \
        ["m.xcore.xsense.xdut.msky130_fd_pr__pfet_01v8"]


# PROBE NAMES

@pytest.mark.parametrize("path, flat, hierarchical", [
    ("xsense.dut_d", "xsense_dut_d", "xsense.dut_d"),
    ("vbn", "vbn", "vbn"),
    ("ring_node", "ring_node", "ring_node"),
    ("xring.n3", "xring_n3", "xring.n3"),
])
def test_net_path_follows_the_netlist_form(path, flat, hierarchical):
    assert netlist.net_path([FLAT], "lerbti_core", path) == flat
    assert netlist.net_path(SCHEMATIC, "lerbti_core", path) == hierarchical


@pytest.mark.parametrize("path", ["xsense.no_such_net", "xtrim.vbp", "missing"])
def test_net_path_refuses_a_net_that_is_not_there(path):
    with pytest.raises(ValueError, match="does not exist"):
        netlist.net_path([FLAT], "lerbti_core", path)


def test_net_path_refuses_a_wrong_net_below_a_real_instance():
    with pytest.raises(ValueError):
        netlist.net_path(SCHEMATIC, "lerbti_core", "xsense.n3")


def test_net_path_refuses_an_undefined_cell():
    with pytest.raises(ValueError, match="not defined"):
        netlist.net_path([FLAT], "lerbti_core_wired", "vbn")


# CORE SELECTION

def corner_with(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return bench.Corner("tt", 1.8, 27.0, 1.8, tmp_path / "header.spice", path, tmp_path)


def test_drawn_core_takes_lerbti_core_from_the_netlist_alone(tmp_path):
    core = bench.Core.drawn(corner_with(tmp_path, FLAT))
    assert core.cell == "lerbti_core" and core.includes == [tmp_path / "cells.spice"]
    assert core.node("xsense.dut_d") == "xcore.xsense_dut_d"
    assert core.top.endswith(" lerbti_core")


def test_drawn_core_refuses_a_netlist_of_blocks(tmp_path):
    with pytest.raises(SystemExit, match="no lerbti_core"):
        bench.Core.drawn(corner_with(tmp_path, "\n".join(SCHEMATIC[1:])))


def test_wired_core_refuses_a_netlist_with_lerbti_core(tmp_path):
    with pytest.raises(SystemExit, match="defines lerbti_core"):
        bench.Core.wired(corner_with(tmp_path, FLAT))


def test_wired_core_probes_by_hierarchical_names(tmp_path):
    core = bench.Core.wired(corner_with(tmp_path, "\n".join(SCHEMATIC[1:])))
    assert core.node("xtrim.vbp") == "xcore.xtrim.vbp"
    assert core.dut_paths() == ["m.xcore.xsense.xdut.msky130_fd_pr__pfet_01v8"]


# EDGE COUNTER

def test_edge_counter_rises_at_the_asked_edge():
    corner = bench.Corner("tt", 1.8, 27.0, 1.8, Path("h"), Path("n"), Path("."))
    lines = bench.edge_counter(corner, 17)
    assert ".model edge_div d_fdiv(div_factor=18 high_cycles=1 i_count=2)" in lines
    assert any(line.startswith("a_edge_in [ring_out]") for line in lines)


@pytest.mark.parametrize("edges, period_ns", [(17, 100), (5, 250)])
def test_edge_counter_stops_a_run_at_that_edge(tmp_path, edges, period_ns):
    from lerbti import ngspice

    corner = bench.Corner("tt", 1.8, 27.0, 1.8, Path("h"), Path("n"), tmp_path)
    circuit = ["* edge counter on a known clock",
               f"vring ring_out 0 pulse(0 1.8 0.2u 1n 1n {period_ns / 2 - 1}n {period_ns}n)",
               *bench.edge_counter(corner, edges)]
    lines = ["tran 0.5n 20u", "let stopped = time[length(time) - 1]", "echo stopped = $&stopped"]
    log = ngspice.run("\n".join(circuit + bench.control(lines, edges=True)) + "\n", tmp_path, "edges")
    last_edge = 0.2e-6 + (edges - 1) * period_ns * 1e-9
    assert ngspice.values(log)["stopped"] == pytest.approx(last_edge, abs=5e-9)
