import pytest

from lerbti import netlist, ngspice

DIVIDER = """\
* resistor divider
v1 in 0 1.2
r1 in out 1k
r2 out 0 3k
.control
set num_threads=1
op
print v(out)
.endc
.end
"""


# BATCH RUNS

def test_divider_gives_known_voltage(tmp_path):
    log = ngspice.run(DIVIDER, tmp_path, "divider")
    assert ngspice.values(log)["v(out)"] == pytest.approx(0.9, rel=1e-6)
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert (tmp_path / "divider.log").read_text() in log


def test_missing_model_raises(tmp_path):
    deck = DIVIDER.replace("r2 out 0 3k", "m1 out in 0 0 no_such_model w=1u l=1u")
    with pytest.raises(RuntimeError, match="exit code"):
        ngspice.run(deck, tmp_path, "broken")


def test_error_in_log_raises_despite_clean_exit(tmp_path):
    deck = DIVIDER.replace("print v(out)", "let gain = v(nothere) / v(in)")
    with pytest.raises(RuntimeError, match="Error"):
        ngspice.run(deck, tmp_path, "bad_vector")


def test_time_limit_raises(tmp_path):
    deck = DIVIDER.replace("op\nprint v(out)", "tran 1n 10m")
    with pytest.raises(RuntimeError, match="longer than 0.5 s"):
        ngspice.run(deck, tmp_path, "slow", timeout_s=0.5)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="not on PATH"):
        ngspice.run(DIVIDER, tmp_path, "divider")


def test_delvto_shift_on_a_kit_style_device(tmp_path):
    # A BSIM4 card wrapped like the kit pfet stands in for the PDK.
    cell = """\
.subckt cell vdd g out
xdut1 out g vdd vdd sky130_fd_pr__pfet_01v8
.ends
"""
    top = "xtop vdd g out cell"
    paths = netlist.gate_devices([cell], top, "g")
    assert paths == ["m.xtop.xdut1.msky130_fd_pr__pfet_01v8"]

    # The alter is given twice to show that the shift does not stack
    control = netlist.delvto_save(paths) + 2 * netlist.delvto_lines(paths, 0.02)
    deck = "\n".join([
        "* delvto shift",
        ".model pmodel pmos level=54 version=4.5",
        ".subckt sky130_fd_pr__pfet_01v8 d g s b",
        "msky130_fd_pr__pfet_01v8 d g s b pmodel l=0.15u w=1u delvto=-0.0123",
        ".ends",
        cell,
        "v1 vdd 0 1.8",
        "v2 g 0 0",
        "r1 out 0 10k",
        top,
        ".control",
        "set num_threads=1",
        *control,
        "op",
        f"let shifted = @{paths[0]}[delvto]",
        "print shifted",
        ".endc",
        ".end",
    ])
    log = ngspice.run(deck, tmp_path, "delvto")
    assert ngspice.values(log)["shifted"] == pytest.approx(-0.0323, abs=1e-9)


# LOG PARSING

def test_error_lines_are_found():
    assert ngspice.error_line("ok\nNo. of Data Rows : 1\n") is None
    assert ngspice.error_line("a\nError: no such vector v(x)\n") == "Error: no such vector v(x)"
    assert ngspice.error_line("   ERROR: bad\n") == "ERROR: bad"
    assert ngspice.error_line("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert ngspice.error_line(" .meas tran tx when v(out)=5 failed!\n")
    assert ngspice.error_line("Undefined parameter [wmax]\n")


def test_values_reads_name_number_lines():
    log = """\
Circuit: test
No. of Data Rows : 1
v(out) = 9.000000e-01
tr                  =   2.23543e-09
tper = 1.0e-07 targ= 1.2e-07 trig= 2.0e-08
x =
v(out) = -1.5
Total analysis time (seconds) = 0.0008
"""
    assert ngspice.values(log) == {"v(out)": -1.5, "tr": 2.23543e-09, "tper": 1.0e-07}
