import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import measure, netlist, ngspice

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "lerbti_core.spice"
BIAS = ROOT / "benches" / "lerbti_bias.spice"
COSIM = ROOT / "build" / "lerbti_ctrl_cosim.vvp"
TOP = "xcore vdd_core 0 vstr ibias stress ring_en trim0 trim1 trim2 trim3 trim4 trim5 ring_out lerbti_core"
DUT_NET = "dut_gate"
RING_DIODE = "@m.xcore.xring.xmnb.msky130_fd_pr__nfet_01v8[id]"

TARGET_HZ = 40000 / 4096e-6  # 40,000 counts in a 4096-cycle gate of 1 MHz
PROBE_CODES = (16, 28, 44)
SLOPE_STEP_MV = 6.0
STEP = "0.5n"


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vstress: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VSTRESS"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise SystemExit(f"bench: {missing} is not set; run it through signoff") from None


def stdcells():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SystemExit(f"bench: no standard-cell netlist at {path}")
    return path


def dut_paths(corner):
    texts = [corner.netlist.read_text(), CORE.read_text()]
    return netlist.gate_devices(texts, TOP, DUT_NET)


def code_levels(code, volts):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} is outside 0..63")
    return [volts * ((code >> bit) & 1) for bit in range(6)]


# DECK PIECES

def fixture(corner, code, ring_en, stress="0", ripple="", driven=False):
    """Supplies, bias generator, drivers and the core, with RING_OUT loaded as in the macro."""
    vdd = corner.vdd
    lines = [
        f"* lerbti core bench at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {CORE}",
        f".include {stdcells()}",
        "",
        "* SUPPLIES",
        f"vcore vdd_core {'ripple_node' if ripple else '0'} dc {vdd}",
        f"vstr vstr {'ripple_node' if ripple else '0'} dc {vdd}",
        f"vdrv vdd_drv {'ripple_node' if ripple else '0'} dc {vdd}",
    ]
    if ripple:
        lines += [ripple]

    lines += [
        "",
        "* BIAS GENERATOR, CUT BY STRESS",
        f".include {BIAS}",
        "xbias vdd_drv stress bias_sw lerbti_bias",
        "vibias bias_sw ibias dc 0",
        "",
        "* CONTROL DRIVERS",
    ]
    if not driven:
        lines += [f"vstress_in stress_in 0 {stress}", f"vring_en_in ring_en_in 0 {ring_en}"]
        lines += [f"vtrim{bit} trim{bit}_in 0 dc {level}" for bit, level in enumerate(code_levels(code, vdd))]
    lines += [
        "xbs stress_in 0 0 vdd_drv vdd_drv stress sky130_fd_sc_hd__buf_2",
        "xbe ring_en_in 0 0 vdd_drv vdd_drv ring_en sky130_fd_sc_hd__buf_2",
    ]
    lines += [f"xbt{bit} trim{bit}_in 0 0 vdd_drv vdd_drv trim{bit} sky130_fd_sc_hd__buf_2" for bit in range(6)]

    lines += [
        "",
        "* CORE AND ITS LOAD",
        TOP,
        "cwire ring_out 0 20f",
        "xclk ring_out 0 0 vdd_drv vdd_drv ring_clk sky130_fd_sc_hd__clkbuf_1",
    ]
    return lines


def set_code(code, volts):
    return [f"alter vtrim{bit} dc = {level}" for bit, level in enumerate(code_levels(code, volts))]


def set_supply(volts):
    return [f"alter {source} dc = {volts}" for source in ("vcore", "vstr", "vdrv")]


def ring_run(tag, stop_us):
    """One transient with the ring started at 0.2 us, its output written for the frequency."""
    # Steps of 1 ns or more scatter single periods by several percent.
    return [f"tran {STEP} {stop_us}u", f"wrdata {tag}.txt v(ring_out)"]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end"]


def simulate(corner, name, circuit, lines):
    return ngspice.run("\n".join(circuit + control(lines)) + "\n", corner.folder, name)


def ring_frequency(corner, tag, cycles, skip=4):
    data = measure.read_wrdata(corner.folder / f"{tag}.txt")
    time = data[next(iter(data))]
    return measure.frequency(time, data["v(ring_out)"], corner.vdd / 2, cycles, skip)


def run_time_us(frequency_hz, cycles, skip=4, start_us=0.2):
    return start_us + 1.3 * (cycles + skip + 1) / frequency_hz * 1e6


# SHARED STEPS

def probe(corner, codes=PROBE_CODES):
    """DC ring current of every code, and the ring frequency at a few codes."""
    circuit = fixture(corner, 28, f"pwl(0 0 0.2u 0 0.201u {corner.vdd})")
    lines = []
    for code in range(64):
        lines += set_code(code, corner.vdd) + ["op", f"let iring = {RING_DIODE}", f"echo iring_{code} = $&iring"]
    for code in codes:
        lines += set_code(code, corner.vdd) + ring_run(f"probe{code}", 6)
    log = simulate(corner, "probe", circuit, lines)
    found = ngspice.values(log)
    currents = [found[f"iring_{code}"] for code in range(64)]
    freqs = [ring_frequency(corner, f"probe{code}", 12) for code in codes]
    return currents, list(codes), freqs


def nearest_code(codes, freqs):
    return int(round(measure.code_at_target(codes, freqs, TARGET_HZ)))


def print_figures(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# BENCHES

def trim(corner):
    # A mismatch sample serves only the step row, so it skips the ring runs of the range row.
    if os.environ.get("SIGNOFF_SEED"):
        currents, _, _ = probe(corner, codes=())
        print_figures(min_step_lsb=measure.least_step_lsb(currents), msb_step_lsb=measure.step_lsb(currents, 31),
                      iring_code28_na=currents[28] * 1e9)
        return
    currents, codes, freqs = probe(corner)
    code = measure.code_at_target(codes, freqs, TARGET_HZ)
    for probe_code, freq in zip(codes, freqs):
        print_figures(**{f"freq_mhz_code{probe_code}": freq / 1e6})
    print_figures(code_at_target=code, spare_codes=measure.spare_codes(code),
                  min_step_lsb=measure.least_step_lsb(currents), msb_step_lsb=measure.step_lsb(currents, 31),
                  iring_code28_na=currents[28] * 1e9)


def sens(corner):
    paths = dut_paths(corner)
    shifts = [6.0 * step for step in range(12)]
    circuit = fixture(corner, 28, f"pwl(0 0 0.2u 0 0.201u {corner.vdd})")
    lines = netlist.delvto_save(paths)
    lines += ["op", "let vds = v(xcore.xsense.dut_d) - v(vstr)", "echo dut_vds = $&vds"]
    for index, shift in enumerate(shifts):
        stop = run_time_us(0.7 * TARGET_HZ * math.exp(-0.024 * shift), 20)
        lines += netlist.delvto_lines(paths, shift / 1000) + ring_run(f"shift{index}", f"{stop:.2f}")
    log = simulate(corner, "sens", circuit, lines)
    freqs = [ring_frequency(corner, f"shift{index}", 20) for index in range(len(shifts))]
    slopes = measure.local_slopes(shifts, freqs)
    thermal = 8.617333e-5 * (corner.temp + 273.15)
    vds = abs(ngspice.values(log)["dut_vds"])
    print_figures(freq_mhz_0mv=freqs[0] / 1e6, freq_mhz_66mv=freqs[-1] / 1e6,
                  dut_vds_over_ut=vds / thermal, max_pct_per_mv=max(slopes), min_pct_per_mv=min(slopes))


def supply(corner):
    currents, codes, freqs = probe(corner)
    code = nearest_code(codes, freqs)
    paths = dut_paths(corner)
    circuit = fixture(corner, code, f"pwl(0 0 0.2u 0 0.201u {corner.vdd})")
    stop = run_time_us(TARGET_HZ * 0.6, 20)
    lines = netlist.delvto_save(paths)
    runs = {}
    for volts in (1.8, 1.7, 1.9):
        lines += set_supply(volts) + set_code(code, volts) + ring_run(f"supply{volts}", f"{stop:.2f}")
    lines += set_supply(1.8) + set_code(code, 1.8) + netlist.delvto_lines(paths, SLOPE_STEP_MV / 1000)
    lines += ring_run("slope", f"{stop:.2f}")
    simulate(corner, "supply", circuit, lines)
    for volts in (1.8, 1.7, 1.9):
        runs[volts] = ring_frequency(corner, f"supply{volts}", 20)
    slope = measure.local_slopes([0.0, SLOPE_STEP_MV], [runs[1.8], ring_frequency(corner, "slope", 20)])[0]
    errors = [measure.equivalent_shift_mv(runs[1.8], runs[volts], slope) for volts in (1.7, 1.9)]
    print_figures(code=code, slope_pct_per_mv=slope, freq_mhz_1v8=runs[1.8] / 1e6,
                  error_mv_1v7=errors[0], error_mv_1v9=errors[1], error_mv=max(errors))


def ripple(corner):
    currents, codes, freqs = probe(corner)
    code = nearest_code(codes, freqs)
    paths = dut_paths(corner)
    period_us = 1e6 / (TARGET_HZ * 0.6)
    quiet_us = 0.2 + 106 * period_us
    stop = quiet_us + 106 * period_us
    wave = (f"vripple ripple_node ripple_step pulse(0 50m {quiet_us:.3f}u 1n 1n 24n 50n)\n"
            f"vstep ripple_step 0 pwl(0 0 {quiet_us:.3f}u 0 {quiet_us + 0.001:.3f}u -25m)")
    circuit = fixture(corner, code, f"pwl(0 0 0.2u 0 0.201u {corner.vdd})", ripple=wave)
    lines = netlist.delvto_save(paths)
    lines += [f"tran {STEP} {stop:.2f}u", "wrdata ripple.txt v(ring_out)"]
    lines += ["alter @vripple[pulse] = [ 0 0 0 1e-9 1e-9 24e-9 50e-9 ]", "alter @vstep[pwl] = [ 0 0 1 0 ]"]
    lines += netlist.delvto_lines(paths, SLOPE_STEP_MV / 1000) + ring_run("slope", f"{0.2 + 30 * period_us:.2f}")
    simulate(corner, "ripple", circuit, lines)

    data = measure.read_wrdata(corner.folder / "ripple.txt")
    time, out = data[next(iter(data))], data["v(ring_out)"]
    edges = measure.crossings(time, out, corner.vdd / 2, "rise")
    quiet = edges[(edges > 0.2e-6) & (edges < quiet_us * 1e-6)]
    noisy = edges[edges > quiet_us * 1e-6 + 5 * period_us * 1e-6]
    if len(quiet) < 105 or len(noisy) < 101:
        raise SystemExit(f"ripple: too few ring cycles ({len(quiet)} quiet, {len(noisy)} with ripple)")
    f_quiet = measure.edge_frequency(quiet[4:105])
    f_ripple = measure.edge_frequency(noisy[:101])
    slope = measure.local_slopes([0.0, SLOPE_STEP_MV], [f_quiet, ring_frequency(corner, "slope", 20)])[0]
    print_figures(code=code, slope_pct_per_mv=slope, freq_mhz=f_quiet / 1e6,
                  shift_pct=100 * (f_ripple / f_quiet - 1), error_mv=measure.equivalent_shift_mv(f_quiet, f_ripple, slope))


def trigger(corner):
    """Ring cycles against trigger toggles at the least and the most ring current."""
    paths = dut_paths(corner)
    cases = {"least": (16, 66.0), "most": (63, 0.0)}
    circuit = fixture(corner, 16, f"pwl(0 0 0.2u 0 0.201u {corner.vdd})")
    lines = netlist.delvto_save(paths)
    for name, (code, shift) in cases.items():
        lines += set_code(code, corner.vdd) + netlist.delvto_lines(paths, shift / 1000)
        lines += [f"tran {STEP} 12u", f"wrdata {name}.txt v(ring_out) v(xcore.ring_node)"]
    simulate(corner, "trigger", circuit, lines)
    for name in cases:
        data = measure.read_wrdata(corner.folder / f"{name}.txt")
        time = data[next(iter(data))]
        node = data["v(xcore.ring_node)"]
        late = node[time > time[-1] / 3]
        # The ring tap swings from VDD down to about one volt only, so cross it at the middle of its own swing.
        ring = measure.crossings(time, node, (late.max() + late.min()) / 2, "fall")
        toggles = measure.crossings(time, data["v(ring_out)"], corner.vdd / 2, "rise")
        toggles = toggles[toggles > time[-1] / 3]
        if len(toggles) < 3:
            raise SystemExit(f"trigger: {len(toggles)} toggles at the {name} current")
        cycles = sum(toggles[0] <= moment < toggles[-1] for moment in ring)
        edges = len(toggles) - 1
        print_figures(**{f"ring_cycles_{name}": cycles, f"toggles_{name}": edges,
                         f"toggles_per_cycle_{name}": edges / cycles})


BENCHES = {"trim": trim, "sens": sens, "supply": supply, "ripple": ripple, "trigger": trigger}


def main(argv):
    from . import sensor

    benches = BENCHES | {"sensor": sensor.run, "wake": sensor.wake}
    if len(argv) != 2 or argv[1] not in benches:
        raise SystemExit(f"usage: python3 -m lerbti.bench {{{'|'.join(benches)}}}")
    benches[argv[1]](Corner.from_environment())


if __name__ == "__main__":
    main(sys.argv)
