from pathlib import Path

import pytest

from lerbti import netlist

CASES = Path(__file__).parent / "cases"
LEAF = (CASES / "leaf_blocks.spice").read_text()
CORE = (CASES / "mini_core.spice").read_text()
TOP = "xcore vdd vss stress ring_out mini_core"


# PARSER

def test_parse_reads_ports_continuations_and_comments():
    sense = netlist.parse([LEAF])["sense_cell"]
    assert sense.ports == ["vdd", "gate_in", "out"]
    assert [instance.name for instance in sense.instances] == ["xm1", "xm2", "xm3", "xpair"]
    assert sense.instances[0].nodes == ["out", "gate_in", "vdd", "vdd"]
    assert sense.instances[0].cell == "sky130_fd_pr__pfet_01v8"
    assert sense.instances[1].nodes == ["out", "dut_gate", "vdd", "vdd"]
    assert sense.elements == ["r1 dut_gate 0 10k"]


def test_instance_nodes_stop_at_first_parameter():
    instance = netlist.parse_instance("Xa n1 N2 Cell_A w = 2 l=1")
    assert instance.name == "xa"
    assert instance.nodes == ["n1", "n2"]
    assert instance.cell == "cell_a"


def test_parse_rejects_broken_structure():
    with pytest.raises(ValueError, match="no .ends"):
        netlist.parse([".subckt a x\nr1 x 0 1k\n"])
    with pytest.raises(ValueError, match="nested"):
        netlist.parse([".subckt a x\n.subckt b y\n.ends\n.ends\n"])
    with pytest.raises(ValueError, match="without .subckt"):
        netlist.parse([".ends\n"])
    with pytest.raises(ValueError, match="defined twice"):
        netlist.parse([".subckt a x\n.ends\n", ".subckt a x y\n.ends\n"])
    with pytest.raises(ValueError, match="list"):
        netlist.parse(LEAF)


# GATE NET FINDER

def test_gate_devices_follow_ports_and_skip_local_nets():
    paths = netlist.gate_devices([LEAF, CORE], TOP, "dut_gate")
    assert paths == [
        "m.xcore.xdut0.msky130_fd_pr__pfet_01v8",
        "m.xcore.xsense1.xm1.msky130_fd_pr__pfet_01v8",
        "m.xcore.xsense1.xpair.xa.msky130_fd_pr__pfet_01v8",
    ]


def test_gate_devices_on_a_top_port_net():
    top = "XCORE VDD VSS STR RO mini_core $ deck names differ"
    paths = netlist.gate_devices([CORE, LEAF], top, "STRESS")
    assert paths == [
        "m.xcore.xsense2.xm1.msky130_fd_pr__pfet_01v8",
        "m.xcore.xsense2.xpair.xa.msky130_fd_pr__pfet_01v8",
    ]


def test_gate_devices_other_model():
    paths = netlist.gate_devices([LEAF], "xs a b c sense_cell", "dut_gate",
                                 model="sky130_fd_pr__nfet_01v8")
    assert paths == ["m.xs.xm3.msky130_fd_pr__nfet_01v8"]


def test_gate_devices_missing_subckt():
    with pytest.raises(ValueError, match="sense_cell"):
        netlist.gate_devices([CORE], TOP, "dut_gate")


def test_gate_devices_undefined_top():
    with pytest.raises(ValueError, match="not defined"):
        netlist.gate_devices([LEAF, CORE], "xcore vdd vss stress ring_out other_core", "dut_gate")


def test_gate_devices_wrong_node_count():
    with pytest.raises(ValueError, match="3 nodes"):
        netlist.gate_devices([LEAF, CORE], "xcore vdd vss stress mini_core", "dut_gate")


def test_gate_devices_unknown_net():
    with pytest.raises(ValueError, match="does not exist"):
        netlist.gate_devices([LEAF, CORE], TOP, "gate_in")


def test_gate_devices_recursive_subckt():
    text = ".subckt loop a\nxself a loop\n.ends\n"
    with pytest.raises(ValueError, match="instantiates itself"):
        netlist.gate_devices([text], "xl n loop", "a")


def test_gate_devices_none_found():
    with pytest.raises(ValueError, match="no sky130_fd_pr__pfet_01v8"):
        netlist.gate_devices([LEAF, CORE], TOP, "n1")


# DELVTO LINES

PATHS = ["m.xcore.xdut0.msky130_fd_pr__pfet_01v8",
         "m.xcore.xsense1.xm1.msky130_fd_pr__pfet_01v8"]


def test_delvto_save_lines():
    assert netlist.delvto_save(PATHS) == [
        "let dvt_base_0 = @m.xcore.xdut0.msky130_fd_pr__pfet_01v8[delvto]",
        'set dvt_base_0 = "$&dvt_base_0"',
        "let dvt_base_1 = @m.xcore.xsense1.xm1.msky130_fd_pr__pfet_01v8[delvto]",
        'set dvt_base_1 = "$&dvt_base_1"',
    ]


def test_delvto_lines_sign_and_format():
    assert netlist.delvto_lines(PATHS, 0.02) == [
        "alter @m.xcore.xdut0.msky130_fd_pr__pfet_01v8[delvto] = $dvt_base_0 - 0.020000",
        "alter @m.xcore.xsense1.xm1.msky130_fd_pr__pfet_01v8[delvto] = $dvt_base_1 - 0.020000",
    ]
    assert netlist.delvto_lines(PATHS[:1], -0.0015) == [
        "alter @m.xcore.xdut0.msky130_fd_pr__pfet_01v8[delvto] = $dvt_base_0 + 0.001500",
    ]


def test_delvto_rejects_bad_input():
    with pytest.raises(ValueError):
        netlist.delvto_save([])
    with pytest.raises(ValueError):
        netlist.delvto_lines([], 0.01)
    with pytest.raises(ValueError):
        netlist.delvto_lines(PATHS, float("nan"))


# BLOCK FINDERS

MIRRORS = (CASES / "mirror_blocks.spice").read_text()
MIRROR_TOP = "xtop vdd vss in1 in2 out1 out2 en mirror_top"
NFET = "sky130_fd_pr__nfet_01v8"


def test_block_instances_finds_every_instance_in_order():
    found = netlist.block_instances([MIRRORS], MIRROR_TOP, "cascode_mirror")
    assert [where for where, _ in found] == [["xtop", "xleft"], ["xtop", "xright"]]
    assert found[0][1].name == "cascode_mirror"


def test_block_instances_refuse_a_missing_block():
    with pytest.raises(ValueError, match="not defined"):
        netlist.block_instances([MIRRORS], MIRROR_TOP, "no_such_block")
    with pytest.raises(ValueError, match="no instance of pair"):
        netlist.block_instances([MIRRORS], "xp vdd vss in out en plain_mirror", "pair")


def test_diode_stack_joins_a_cascode_diode_to_the_mirror_diode():
    assert netlist.diode_stack([MIRRORS], "cascode_mirror", "in") == ["gate", "in"]
    assert netlist.diode_stack([MIRRORS], "cascode_mirror", "gate") == ["gate", "in"]
    assert netlist.diode_stack([MIRRORS], "cascode_mirror", "out") == ["out"]
    assert netlist.diode_stack([MIRRORS], "plain_mirror", "in") == ["in"]


def test_diode_stack_refuses_an_unknown_net_or_cell():
    with pytest.raises(ValueError, match="does not exist"):
        netlist.diode_stack([MIRRORS], "cascode_mirror", "bias_n")
    with pytest.raises(ValueError, match="not defined"):
        netlist.diode_stack([MIRRORS], "no_such_block", "in")


def test_block_gate_devices_of_a_stack_in_each_instance_and_its_children():
    paths = netlist.block_gate_devices([MIRRORS], MIRROR_TOP, "cascode_mirror", ["in", "gate"], NFET)
    expected = [f"m.xtop.{side}.{name}.m{NFET}" for side in ("xleft", "xright")
                for name in ("xcasd", "xd", "xm", "xmc", "xsub.xa")]
    assert paths == sorted(expected)
    assert netlist.block_gate_devices([MIRRORS], MIRROR_TOP, "plain_mirror", "in", NFET) == [
        f"m.xtop.xplain.xcopy.m{NFET}", f"m.xtop.xplain.xdiode.m{NFET}"]


def test_block_gate_devices_refuse_an_unknown_or_ungated_net():
    with pytest.raises(ValueError, match="does not exist"):
        netlist.block_gate_devices([MIRRORS], MIRROR_TOP, "plain_mirror", ["in", "gate"], NFET)
    with pytest.raises(ValueError, match="no sky130_fd_pr__nfet_01v8 gated by out"):
        netlist.block_gate_devices([MIRRORS], MIRROR_TOP, "plain_mirror", "out", NFET)


def test_named_devices_keep_transistors_placed_in_the_block():
    assert netlist.named_devices([MIRRORS], MIRROR_TOP, "plain_mirror", "XPK") == [
        f"m.xtop.xplain.xpkn.m{NFET}", "m.xtop.xplain.xpkp.msky130_fd_pr__pfet_01v8"]
    assert netlist.named_devices([MIRRORS], MIRROR_TOP, "cascode_mirror", "xpk") == [
        f"m.xtop.xleft.xpkn.m{NFET}", f"m.xtop.xright.xpkn.m{NFET}"]
    assert netlist.named_devices([MIRRORS], MIRROR_TOP, "pair", "xpk") == []
