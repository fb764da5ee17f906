import math
import os
from dataclasses import dataclass
from pathlib import Path

from . import measure, netlist, ngspice

ROOT = Path(__file__).resolve().parents[1]
WIRED = ROOT / "benches" / "lerbti_core_wired.spice"
BIAS = ROOT / "benches" / "lerbti_bias.spice"
COSIM = ROOT / "build" / "lerbti_ctrl_cosim.vvp"
TOP_NODES = "xcore vdd_core 0 vstr ibias stress ring_en trim0 trim1 trim2 trim3 trim4 trim5 ring_out"
DUT_NET = "dut_gate"
RING_DIODE = "@m.xcore.xring.xmnb.msky130_fd_pr__nfet_01v8[id]"

TARGET_HZ = 40000 / 4096e-6  # 40,000 counts in a 4096-cycle gate of 1 MHz
PROBE_CODES = (16, 32, 56)
TYPICAL_CODE = 32  # code at the target at tt and 27 C, on the drawn core
CALIBRATION_TEMP_C = 27.0  # a fielded die keeps the code that its calibration found here
SLOPE_STEP_MV = 6.0
STEP = "0.5n"

# Ring runs stop at a fixed rising edge of RING_OUT: a few to start, then whole periods.
SKIP = 4
CYCLES = 12
EDGES = SKIP + CYCLES + 1
START_US = 0.2
EDGE_STOP = "stop when v(edge_count) > 0.5"

# Trim range under mismatch: ring currents at a few codes, then two short runs about the target.
SHORT_SKIP = 2
SHORT_CYCLES = 6
SHORT_EDGES = SHORT_SKIP + SHORT_CYCLES + 1
CURRENT_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)  # holds TYPICAL_CODE, where the first run goes
BRACKET_MARGIN = 3  # codes beyond the estimate, so that the two runs bracket the target

PARK_BLOCKS = ("lerbti_sense", "lerbti_trim")
PARK_PREFIX = "xpk"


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


@dataclass
class Core:
    """The core that a bench instantiates as xcore, and the files that define it."""
    cell: str
    includes: list
    texts: list

    @classmethod
    def drawn(cls, corner):
        """lerbti_core from $SIGNOFF_NETLIST alone: the extracted layout, or the schematic under --schematic."""
        text = corner.netlist.read_text()
        if "lerbti_core" not in netlist.parse([text]):
            raise SystemExit(f"bench: {corner.netlist} defines no lerbti_core; list lerbti_core in the bench's cell")
        return cls("lerbti_core", [corner.netlist], [text])

    @classmethod
    def wired(cls, corner):
        """The schematic blocks from $SIGNOFF_NETLIST, joined with their estimated wire loads."""
        texts = [corner.netlist.read_text(), WIRED.read_text()]
        if "lerbti_core" in netlist.parse(texts[:1]):
            raise SystemExit(f"bench: {corner.netlist} defines lerbti_core; this bench lists the five blocks")
        return cls("lerbti_core_wired", [corner.netlist, WIRED], texts)

    @property
    def top(self):
        return f"{TOP_NODES} {self.cell}"

    def dut_paths(self):
        return netlist.gate_devices(self.texts, self.top, DUT_NET)

    def node(self, path):
        return "xcore." + netlist.net_path(self.texts, self.cell, path)


def wire_loads():
    """The estimated wire capacitance of each core net, from the wired schematic, by lower-case net name."""
    loads = {}
    for line in netlist.logical_lines(WIRED.read_text()):
        words = line.split()
        if words[0].startswith("cw_"):
            loads[words[1]] = words[3]
    if not loads:
        raise SystemExit(f"bench: {WIRED} holds no wire loads")
    return loads


def stdcells():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SystemExit(f"bench: no standard-cell netlist at {path}")
    return path


def code_levels(code, volts):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} is outside 0..63")
    return [volts * ((code >> bit) & 1) for bit in range(6)]


# DECK PIECES

def fixture(corner, core, code, ring_en, stress="0", ripple="", rippled=("vcore", "vstr", "vdrv"), driven=False, edges=0):
    """Supplies, bias generator, drivers and the core, with RING_OUT loaded as in the macro."""
    vdd = corner.vdd
    lines = [f"* lerbti core bench at {corner.name}", f".include {corner.header}"]
    lines += [f".include {path}" for path in core.includes]
    lines += [f".include {stdcells()}", "", "* SUPPLIES"]
    for source, node in (("vcore", "vdd_core"), ("vstr", "vstr"), ("vdrv", "vdd_drv")):
        lines.append(f"{source} {node} {'ripple_node' if ripple and source in rippled else '0'} dc {vdd}")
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
        core.top,
        "cwire ring_out 0 20f",
        "xclk ring_out 0 0 vdd_drv vdd_drv ring_clk sky130_fd_sc_hd__clkbuf_1",
    ]
    if edges:
        lines += edge_counter(corner, edges)
    return lines


def edge_counter(corner, edges):
    """A divider that watches RING_OUT and rises at the given rising edge, so that a run can stop there."""
    # d_fdiv counts from i_count and is high for counts 1..high_cycles, so it rises div_factor - 1 edges after start.
    return ["", "* EDGE COUNTER, BENCH ONLY",
            f".model edge_in adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2})",
            f".model edge_div d_fdiv(div_factor={edges + 1} high_cycles=1 i_count=2)",
            ".model edge_out dac_bridge(out_low=0 out_high=1)",
            "a_edge_in [ring_out] [edge_digital] edge_in",
            "a_edge_div edge_digital edge_divided edge_div",
            "a_edge_out [edge_divided] [edge_count] edge_out",
            "redge_count edge_count 0 1meg"]


def set_code(code, volts):
    return [f"alter vtrim{bit} dc = {level}" for bit, level in enumerate(code_levels(code, volts))]


def set_supply(volts):
    return [f"alter {source} dc = {volts}" for source in ("vcore", "vstr", "vdrv")]


def ring_run(tag, frequency_hz, edges=EDGES):
    """One transient with the ring started at 0.2 us, ended by the edge counter, its output written for the frequency.

    The stop time is only a bound for a ring that runs at a quarter of the frequency expected, so a stopped ring
    leaves too few edges and fails the measurement.
    """
    # Steps of 1 ns or more scatter single periods by several percent.
    bound = START_US + 4 * edges / frequency_hz * 1e6
    return [f"tran {STEP} {bound:.3f}u", f"wrdata {tag}.txt v(ring_out)"]


def control(lines, edges=False):
    stop = [EDGE_STOP] if edges else []
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *stop, *lines, ".endc", ".end"]


def simulate(corner, name, circuit, lines, edges=False):
    return ngspice.run("\n".join(circuit + control(lines, edges)) + "\n", corner.folder, name)


def ring_frequency(corner, tag, cycles=CYCLES, skip=SKIP):
    data = measure.read_wrdata(corner.folder / f"{tag}.txt")
    time = data[next(iter(data))]
    return measure.frequency(time, data["v(ring_out)"], corner.vdd / 2, cycles, skip)


# SHARED STEPS

def ring_probe(corner, core, codes=PROBE_CODES, currents=False, temp=None):
    """The ring frequency at a few codes, and on the schematic the DC ring current of every code.

    With temp, the probe runs at that temperature in place of the corner's own.
    """
    circuit = ring_circuit(corner, core, TYPICAL_CODE)
    lines = [] if temp is None else [f"option temp = {temp}"]
    if currents:
        for code in range(64):
            lines += set_code(code, corner.vdd) + ["op", f"let iring = {RING_DIODE}", f"echo iring_{code} = $&iring"]
    for code in codes:
        lines += set_code(code, corner.vdd) + ring_run(f"probe{code}", TARGET_HZ * code / TYPICAL_CODE)
    log = simulate(corner, "probe", circuit, lines, edges=True)
    found = ngspice.values(log)
    freqs = [ring_frequency(corner, f"probe{code}") for code in codes]
    return [found[f"iring_{code}"] for code in range(64)] if currents else None, freqs


def nearest_code(codes, freqs):
    return int(round(measure.code_at_target(codes, freqs, TARGET_HZ)))


def fielded_code(corner, core):
    """The code nearest the target at 27 C with the corner's process and supply, which a fielded die keeps."""
    _, freqs = ring_probe(corner, core, temp=CALIBRATION_TEMP_C)
    return nearest_code(PROBE_CODES, freqs)


def fielded_figures(code):
    return {"code": code, "fielded_code": code, "fielded_code_temp_c": CALIBRATION_TEMP_C}


def print_figures(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def ring_start(corner):
    """RING_EN rising at START_US."""
    return f"pwl(0 0 {START_US}u 0 {START_US + 0.001}u {corner.vdd})"


def ring_circuit(corner, core, code):
    return fixture(corner, core, code, ring_start(corner), edges=EDGES)


def shift_runs(paths, shifts_mv, frequency_hz):
    """Ring runs at each shift, each bounded for a slope of up to 3 %/mV from the zero-shift frequency."""
    lines = []
    for index, shift in enumerate(shifts_mv):
        lines += netlist.delvto_lines(paths, shift / 1000)
        lines += ring_run(f"shift{index}", frequency_hz * math.exp(-0.03 * shift))
    return lines


# BENCHES

def trim(corner):
    core = Core.wired(corner)
    # A mismatch sample serves only the step row, so it skips the ring runs of the range row.
    if os.environ.get("SIGNOFF_SEED"):
        currents, _ = ring_probe(corner, core, codes=(), currents=True)
        print_figures(min_step_lsb=measure.least_step_lsb(currents), msb_step_lsb=measure.step_lsb(currents, 31),
                      iring_code28_na=currents[28] * 1e9)
        return
    currents, freqs = ring_probe(corner, core, currents=True)
    code = measure.code_at_target(PROBE_CODES, freqs, TARGET_HZ)
    for probe_code, freq in zip(PROBE_CODES, freqs):
        print_figures(**{f"freq_mhz_code{probe_code}": freq / 1e6})
    print_figures(code_at_target=code, spare_codes=measure.spare_codes(code),
                  min_step_lsb=measure.least_step_lsb(currents), msb_step_lsb=measure.step_lsb(currents, 31),
                  iring_code28_na=currents[28] * 1e9)


def sens(corner):
    core = Core.drawn(corner)
    code = fielded_code(corner, core)
    paths = core.dut_paths()
    shifts = [SLOPE_STEP_MV * step for step in range(12)]
    lines = netlist.delvto_save(paths)
    lines += ["op", f"let vds = v({core.node('xsense.dut_d')}) - v(vstr)", "echo dut_vds = $&vds"]
    for index, path in enumerate(paths):
        lines += [f"let dut_gm_{index} = @{path}[gm]", f"echo dut_gm_{index} = $&dut_gm_{index}",
                  f"let dut_id_{index} = @{path}[id]", f"echo dut_id_{index} = $&dut_id_{index}"]
    lines += shift_runs(paths, shifts, TARGET_HZ)
    log = simulate(corner, "sens", ring_circuit(corner, core, code), lines, edges=True)
    freqs = [ring_frequency(corner, f"shift{index}") for index in range(len(shifts))]
    slopes = measure.local_slopes(shifts, freqs)
    found = ngspice.values(log)
    operating = {name: [found[f"dut_{name}_{index}"] for index in range(len(paths))] for name in ("gm", "id")}
    thermal = 8.617333e-5 * (corner.temp + 273.15)
    print_figures(**fielded_figures(code), freq_mhz_0mv=freqs[0] / 1e6, freq_mhz_66mv=freqs[-1] / 1e6,
                  dut_vds_over_ut=abs(found["dut_vds"]) / thermal,
                  dut_gm_over_id_ut=measure.gm_over_id_ut(operating["gm"], operating["id"], corner.temp),
                  max_pct_per_mv=max(slopes), min_pct_per_mv=min(slopes))


def core_slope(corner):
    """The drawn core alone: frequency drop from 0 to 20 mV at the fielded code."""
    core = Core.drawn(corner)
    code = fielded_code(corner, core)
    paths = core.dut_paths()
    lines = netlist.delvto_save(paths) + shift_runs(paths, [0.0, 20.0], TARGET_HZ)
    simulate(corner, "core", ring_circuit(corner, core, code), lines, edges=True)
    freqs = [ring_frequency(corner, f"shift{index}") for index in range(2)]
    print_figures(**fielded_figures(code), freq_mhz_0mv=freqs[0] / 1e6, freq_mhz_20mv=freqs[1] / 1e6,
                  slope_pct_per_mv=measure.local_slopes([0.0, 20.0], freqs)[0])


def supply(corner):
    core = Core.drawn(corner)
    code = fielded_code(corner, core)
    paths = core.dut_paths()
    lines = netlist.delvto_save(paths)
    for volts in (1.8, 1.7, 1.9):
        lines += set_supply(volts) + set_code(code, volts) + ring_run(f"supply{volts}", TARGET_HZ)
    lines += set_supply(1.8) + set_code(code, 1.8) + netlist.delvto_lines(paths, SLOPE_STEP_MV / 1000)
    lines += ring_run("slope", TARGET_HZ)
    simulate(corner, "supply", ring_circuit(corner, core, code), lines, edges=True)
    runs = {volts: ring_frequency(corner, f"supply{volts}") for volts in (1.8, 1.7, 1.9)}
    slope = measure.local_slopes([0.0, SLOPE_STEP_MV], [runs[1.8], ring_frequency(corner, "slope")])[0]
    errors = [measure.equivalent_shift_mv(runs[1.8], runs[volts], slope) for volts in (1.7, 1.9)]
    print_figures(**fielded_figures(code), slope_pct_per_mv=slope, freq_mhz_1v8=runs[1.8] / 1e6,
                  error_mv_1v7=errors[0], error_mv_1v9=errors[1], error_mv=max(errors))


RIPPLED = {"both": ("vcore", "vstr", "vdrv"), "vdd": ("vcore", "vdrv"), "vstr": ("vstr",)}


def ripple(corner, rails="both"):
    core = Core.wired(corner)
    code = fielded_code(corner, core)
    paths = core.dut_paths()
    period_us = 1e6 / (TARGET_HZ * 0.6)
    quiet_us = START_US + 106 * period_us
    stop = quiet_us + 106 * period_us
    wave = (f"vripple ripple_node ripple_step pulse(0 50m {quiet_us:.3f}u 1n 1n 24n 50n)\n"
            f"vstep ripple_step 0 pwl(0 0 {quiet_us:.3f}u 0 {quiet_us + 0.001:.3f}u -25m)")
    circuit = fixture(corner, core, code, ring_start(corner), ripple=wave, rippled=RIPPLED[rails], edges=EDGES)
    # The ripple run is long and counted by its own edges, so the edge stop is set only for the slope run after it.
    lines = netlist.delvto_save(paths)
    lines += [f"tran {STEP} {stop:.2f}u", "wrdata ripple.txt v(ring_out)"]
    lines += ["alter @vripple[pulse] = [ 0 0 0 1e-9 1e-9 24e-9 50e-9 ]", "alter @vstep[pwl] = [ 0 0 1 0 ]"]
    lines += [EDGE_STOP]
    lines += netlist.delvto_lines(paths, SLOPE_STEP_MV / 1000) + ring_run("slope", TARGET_HZ)
    simulate(corner, f"ripple_{rails}", circuit, lines)

    data = measure.read_wrdata(corner.folder / "ripple.txt")
    time, out = data[next(iter(data))], data["v(ring_out)"]
    edges = measure.crossings(time, out, corner.vdd / 2, "rise")
    quiet = edges[(edges > START_US * 1e-6) & (edges < quiet_us * 1e-6)]
    noisy = edges[edges > quiet_us * 1e-6 + 5 * period_us * 1e-6]
    if len(quiet) < 105 or len(noisy) < 101:
        raise SystemExit(f"ripple: too few ring cycles ({len(quiet)} quiet, {len(noisy)} with ripple)")
    f_quiet = measure.edge_frequency(quiet[4:105])
    f_ripple = measure.edge_frequency(noisy[:101])
    slope = measure.local_slopes([0.0, SLOPE_STEP_MV], [f_quiet, ring_frequency(corner, "slope")])[0]
    print_figures(**fielded_figures(code), slope_pct_per_mv=slope, freq_mhz=f_quiet / 1e6,
                  shift_pct=100 * (f_ripple / f_quiet - 1), error_mv=measure.equivalent_shift_mv(f_quiet, f_ripple, slope))


def trigger(corner):
    """Ring cycles against trigger toggles at the least and the most ring current."""
    core = Core.wired(corner)
    paths = core.dut_paths()
    tap = core.node("ring_node")
    cases = {"least": (16, 66.0), "most": (63, 0.0)}
    circuit = fixture(corner, core, 16, ring_start(corner), edges=3 * EDGES)
    lines = netlist.delvto_save(paths)
    for name, (code, shift) in cases.items():
        lines += set_code(code, corner.vdd) + netlist.delvto_lines(paths, shift / 1000)
        lines += [f"tran {STEP} 40u", f"wrdata {name}.txt v(ring_out) v({tap})"]
    simulate(corner, "trigger", circuit, lines, edges=True)
    for name in cases:
        data = measure.read_wrdata(corner.folder / f"{name}.txt")
        time = data[next(iter(data))]
        node = data[f"v({tap})"]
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


def mismatch(corner):
    """Ring frequency at code 28 and at the typical code, and the code at the target, for one mismatch sample."""
    core = Core.wired(corner)
    codes = (28, TYPICAL_CODE)
    _, freqs = ring_probe(corner, core, codes=codes)
    print_figures(freq_mhz_code28=freqs[0] / 1e6, freq_mhz_typical_code=freqs[1] / 1e6,
                  code_at_target=measure.code_at_target(codes, freqs, TARGET_HZ))


def bracket_lines(vdd):
    """Control lines that set the trim to the code of the second run and leave it in the variable second.

    The code lies BRACKET_MARGIN codes beyond the one whose ring current is the vector goal, on the side away
    from the typical code. The ring currents of CURRENT_CODES are read from the variables iring_<code>.
    """
    lines = [f"let estimate = {CURRENT_CODES[-1]}", f"if goal lt $iring_{CURRENT_CODES[0]}",
             f"let estimate = {CURRENT_CODES[0]}", "end"]
    for low, high in zip(CURRENT_CODES, CURRENT_CODES[1:]):
        lines += [f"if (goal ge $iring_{low}) and (goal lt $iring_{high})",
                  f"let estimate = {low} + {high - low} * (goal - $iring_{low}) / ($iring_{high} - $iring_{low})",
                  "end"]
    lines += [f"let second = floor(estimate + {BRACKET_MARGIN} + 0.5)", f"if estimate lt {TYPICAL_CODE}",
              f"let second = floor(estimate - {BRACKET_MARGIN} + 0.5)", "end",
              "if second gt 63", "let second = 63", "end", "if second lt 1", "let second = 1", "end",
              'set second = "$&second"']
    for bit in range(6):
        lines += [f"let level = {vdd} * (floor($second / {2 ** bit}) - 2 * floor($second / {2 ** (bit + 1)}))",
                  f"alter vtrim{bit} dc = $&level"]
    return lines


def trim_mismatch(corner):
    """Code at the target and spare codes of one mismatch sample, from ring currents and two short runs.

    The first run is at the typical code. Its frequency, taken as proportional to the ring current, gives the
    current at the target, and the ring currents give the code there. The second run lies BRACKET_MARGIN codes
    beyond that code, so the two runs bracket the target. ngspice chooses that code itself to keep one process.
    """
    core = Core.wired(corner)
    vdd = corner.vdd
    circuit = fixture(corner, core, TYPICAL_CODE, ring_start(corner), edges=SHORT_EDGES)
    lines = []
    for code in CURRENT_CODES:
        lines += set_code(code, vdd) + ["op", f"let iring = {RING_DIODE}", f'set iring_{code} = "$&iring"',
                                        f"echo iring_{code} = $&iring"]

    # FIRST RUN
    lines += set_code(TYPICAL_CODE, vdd)
    lines += ring_run("first", TARGET_HZ, SHORT_EDGES)
    lines += [f"meas tran edge_start when v(ring_out)={vdd / 2} rise={SHORT_SKIP + 1}",
              f"meas tran edge_end when v(ring_out)={vdd / 2} rise={SHORT_EDGES}",
              f"let goal = $iring_{TYPICAL_CODE} * {TARGET_HZ:.6e} * (edge_end - edge_start) / {SHORT_CYCLES}"]

    # SECOND RUN
    lines += bracket_lines(vdd)
    lines += ["op", f"let iring = {RING_DIODE}", "echo iring_second = $&iring", "echo second_code = $second"]
    lines += ring_run("second", TARGET_HZ, SHORT_EDGES)
    log = simulate(corner, "trim_mismatch", circuit, lines, edges=True)

    found = ngspice.values(log)
    second = int(found["second_code"])
    table = {code: found[f"iring_{code}"] for code in CURRENT_CODES}
    table[second] = found["iring_second"]
    freqs = [ring_frequency(corner, tag, SHORT_CYCLES, SHORT_SKIP) for tag in ("first", "second")]
    current = measure.current_at_target([table[TYPICAL_CODE], table[second]], freqs, TARGET_HZ)
    codes = sorted(table)
    code = measure.code_at_current(codes, [table[one] for one in codes], current)
    print_figures(first_code=TYPICAL_CODE, second_code=second, freq_mhz_first=freqs[0] / 1e6,
                  freq_mhz_second=freqs[1] / 1e6, iring_target_na=current * 1e9,
                  code_at_target=code, spare_codes=measure.spare_codes(code))


def park_switches(core):
    """The park switches of the sense and trim blocks, by the figure that each prints."""
    switches = {}
    for block in PARK_BLOCKS:
        for path in netlist.named_devices(core.texts, core.top, block, PARK_PREFIX):
            name = f"park_{block.removeprefix('lerbti_')}_{path.split('.')[-2]}_na"
            if name in switches:
                raise SystemExit(f"parks: two switches would print {name}")
            switches[name] = path
    if not switches:
        raise SystemExit(f"parks: no {PARK_PREFIX.upper()} device in {', '.join(PARK_BLOCKS)}")
    return switches


def parks(corner):
    """Drain current of every park switch, off in measure mode, at the typical code with the ring stopped."""
    core = Core.wired(corner)
    switches = park_switches(core)
    lines = ["op"]
    for index, path in enumerate(switches.values()):
        lines += [f"let drain = @{path}[id]", f"echo drain_{index} = $&drain"]
    found = ngspice.values(simulate(corner, "parks", fixture(corner, core, TYPICAL_CODE, "dc 0"), lines))
    print_figures(**{name: abs(found[f"drain_{index}"]) * 1e9 for index, name in enumerate(switches)})
