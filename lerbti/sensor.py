import shutil
from dataclasses import dataclass

import numpy as np

from . import bench, measure, netlist

SHIFTS_MV = (0.0, 20.0)
CODE = bench.TYPICAL_CODE
GATE_LOG2 = 4
SETTLE_LOG2 = 8
START_US = 20.2
STOP_US = START_US + 2 ** SETTLE_LOG2 + 2 ** GATE_LOG2 + 12

# d_cosim takes its vectors highest bit first
INPUTS = [f"trim_in{bit}" for bit in range(5, -1, -1)] + ["trim_load", "calibrate"] + \
         [f"settle{bit}" for bit in range(3, -1, -1)] + [f"gate{bit}" for bit in range(3, -1, -1)] + \
         ["start", "stress_en", "ring_clk", "rst_n", "clk"]
OUTPUTS = ["gate", "frozen", "overflow", "done"] + [f"count{bit}" for bit in range(15, -1, -1)] + \
          [f"trim{bit}_in" for bit in range(5, -1, -1)] + ["ring_en_in", "stress_in"]


def controller(corner, settle_log2=SETTLE_LOG2):
    vdd = corner.vdd
    high, low = f"dc {vdd}", "dc 0"
    levels = {"calibrate": low, "stress_en": high,
              "rst_n": f"pwl(0 0 2u 0 2.001u {vdd})",
              "clk": f"pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)",
              "start": f"pwl(0 0 {START_US}u 0 {START_US + 0.001}u {vdd} {START_US + 3}u {vdd} {START_US + 3.001}u 0)",
              "trim_load": f"pwl(0 0 5.2u 0 5.201u {vdd} 7.2u {vdd} 7.201u 0)"}
    levels |= {f"trim_in{bit}": f"dc {vdd * ((CODE >> bit) & 1)}" for bit in range(6)}
    levels |= {f"gate{bit}": f"dc {vdd * ((GATE_LOG2 >> bit) & 1)}" for bit in range(4)}
    levels |= {f"settle{bit}": f"dc {vdd * ((settle_log2 >> bit) & 1)}" for bit in range(4)}

    lines = ["", "* CONTROLLER IN D_COSIM"]
    lines += [f"vc_{name} {name} 0 {level}" for name, level in levels.items()]
    lines += [f".model to_logic adc_bridge(in_low={vdd * 0.5} in_high={vdd * 0.5})",
              f".model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)",
              '.model ctrl d_cosim simulation="ivlng" sim_args=["./lerbti_ctrl_cosim.vvp"]',
              f"a_in [{' '.join(INPUTS)}] [{' '.join('d_' + name for name in INPUTS)}] to_logic",
              f"a_ctrl [{' '.join('d_' + name for name in INPUTS)}] [{' '.join('q_' + name for name in OUTPUTS)}] ctrl",
              f"a_out [{' '.join('q_' + name for name in OUTPUTS)}] [{' '.join(OUTPUTS)}] to_level"]
    return lines


@dataclass
class Read:
    count: int
    edges: int
    early_stress: int
    frequency: float
    iring: float = float("nan")
    vbp: float = float("nan")


def read(corner, core, paths, shift_mv, settle_log2=SETTLE_LOG2, probe_bias=False):
    tag = f"read{int(shift_mv)}mv_settle{settle_log2}"
    stop = STOP_US - 2 ** SETTLE_LOG2 + 2 ** settle_log2
    circuit = bench.fixture(corner, core, CODE, "", driven=True) + controller(corner, settle_log2)
    lines = netlist.delvto_save(paths) + netlist.delvto_lines(paths, shift_mv / 1000)
    lines += [f"save all {bench.RING_DIODE}"] * probe_bias
    lines += [f"tran 1n {stop}u 0 100n",
              f"wrdata {tag}.txt v(ring_out) v(gate) v(done) v(stress) " + " ".join(f"v(count{bit})" for bit in range(16))
              + f" {bench.RING_DIODE} v(xcore.xtrim.vbp)" * probe_bias]
    bench.simulate(corner, tag, circuit, lines)

    data = measure.read_wrdata(corner.folder / f"{tag}.txt")
    time = data[next(iter(data))]
    half = corner.vdd / 2
    if data["v(done)"][-1] < half:
        raise SystemExit(f"sensor: the read at {shift_mv} mV never asserted done")
    count = sum(1 << bit for bit in range(16) if data[f"v(count{bit})"][-1] > half)
    opened = measure.crossings(time, data["v(gate)"], half, "rise")
    closed = measure.crossings(time, data["v(gate)"], half, "fall")
    if len(opened) != 1 or len(closed) != 1:
        raise SystemExit(f"sensor: the read at {shift_mv} mV opened {len(opened)} and closed {len(closed)} gates")
    edges = measure.count_edges(time, data["v(ring_out)"], half, opened[0], closed[0])
    inside = [moment for moment in measure.crossings(time, data["v(ring_out)"], half, "rise") if opened[0] <= moment < closed[0]]
    done_at = measure.crossings(time, data["v(done)"], half, "rise")[0]
    stress_back = measure.crossings(time, data["v(stress)"], half, "rise")
    result = Read(count, edges, int(any(opened[0] < moment < done_at for moment in stress_back)),
                  measure.edge_frequency(inside))
    if probe_bias:
        window = (time >= opened[0]) & (time < closed[0])
        result.iring = np.trapezoid(data[bench.RING_DIODE][window], time[window]) / (closed[0] - opened[0])
        result.vbp = data["v(xcore.xtrim.vbp)"][np.searchsorted(time, opened[0])]
    return result


def copy_controller(corner):
    source = bench.COSIM
    if not source.is_file():
        raise SystemExit(f"sensor: {source} is missing; run make first")
    shutil.copy(source, corner.folder / source.name)


def run(corner):
    copy_controller(corner)
    core = bench.Core.wired(corner)
    paths = core.dut_paths()
    zero, shifted = [read(corner, core, paths, shift) for shift in SHIFTS_MV]
    bench.print_figures(count_0mv=zero.count, edges_0mv=zero.edges, count_20mv=shifted.count, edges_20mv=shifted.edges,
                        stress_before_done=zero.early_stress + shifted.early_stress,
                        count_slope_pct_per_mv=measure.count_slope_pct_per_mv(zero.count, shifted.count, SHIFTS_MV[1]),
                        count_error=max(measure.count_error(zero.count, zero.edges),
                                        measure.count_error(shifted.count, shifted.edges)))


def wake(corner):
    """First read after stress with the default settle against one after a settle of 2048 cycles."""
    copy_controller(corner)
    core = bench.Core.wired(corner)
    paths = core.dut_paths()
    first = read(corner, core, paths, 66.0, probe_bias=True)
    settled = read(corner, core, paths, 66.0, settle_log2=11, probe_bias=True)
    bench.print_figures(count_default_settle=first.count, count_long_settle=settled.count,
                        freq_mhz_default_settle=first.frequency / 1e6, freq_mhz_long_settle=settled.frequency / 1e6,
                        iring_na_default_settle=first.iring * 1e9, iring_na_long_settle=settled.iring * 1e9,
                        iring_error_pct=100 * abs(first.iring / settled.iring - 1),
                        vbp_difference_mv=1000 * (first.vbp - settled.vbp))
