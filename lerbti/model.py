import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, icarus, netlist, ngspice

ROOT = bench.ROOT
MODEL = ROOT / "rtl" / "lerbti_model.sv"
MODEL_BENCH = ROOT / "benches" / "lerbti_model_tb.sv"
PARAMS = "lerbti_model.params"

TEMPS = (0.0, 27.0, 100.0)
SENSE_SHIFTS_MV = (0.0, 6.0, 12.0, 20.0, 30.0, 40.0, 50.0, 60.0, 66.0)
RING_CURRENTS = tuple(25e-9 * 20 ** (step / 7) for step in range(8))  # 25 to 500 nA
RING_WINDOW = (0.2, 1.4)  # fit range about the current at the target
SUPPLY_STEP = 0.1
COMPARE_SHIFTS_MV = (0.0, 20.0, 66.0)

IDUT_NET = "idut"
VBN_NET = "vbn"
NFET = "sky130_fd_pr__nfet_01v8"


# BLOCK DECKS

def _supplies(corner):
    vdd = corner.vdd
    return [f".include {corner.header}", f".include {corner.netlist}", f".include {bench.stdcells()}", "",
            "* SUPPLIES", f"vcore vdd_core 0 dc {vdd}", f"vstr vstr 0 dc {vdd}", f"vdrv vdd_drv 0 dc {vdd}"]


SENSE_TOP = "xsense vdd_core 0 vstr ibias stress stress_hb vg dut_gate idut_out lerbti_sense"


def chain_circuit(corner):
    """Bias generator, mux and sense into the trim block, whose output sinks into the stopped ring's diode."""
    lines = [f"* lerbti sense and trim blocks at {corner.name}"] + _supplies(corner)
    lines += ["", "* BIAS GENERATOR", f".include {bench.BIAS}", "xbias vdd_drv stress ibias lerbti_bias",
              "", "* CONTROL DRIVERS", "vstress_in stress_in 0 0",
              "xbs stress_in 0 0 vdd_drv vdd_drv stress sky130_fd_sc_hd__buf_2"]
    lines += [f"vtrim{bit} trim{bit}_in 0 dc {level}"
              for bit, level in enumerate(bench.code_levels(bench.TYPICAL_CODE, corner.vdd))]
    lines += [f"xbt{bit} trim{bit}_in 0 0 vdd_drv vdd_drv trim{bit} sky130_fd_sc_hd__buf_2" for bit in range(6)]
    lines += ["", "* BLOCKS",
              "xmux vdd_core 0 vstr stress vg dut_gate stress_h stress_hb lerbti_mux",
              SENSE_TOP,
              "vidut idut_out idut 0",
              "xtrim vdd_core 0 stress idut trim0 trim1 trim2 trim3 trim4 trim5 iring_out lerbti_trim",
              "viring iring_out vbn 0",
              "xring vdd_core 0 0 vbn vring ring_n0 ring_n1 ring_n2 ring_n3 ring_node lerbti_ring"]
    return lines


def ring_circuit(corner):
    """Ring and trigger fed by a bench current into the ring's diode, with the core's estimated wire loads."""
    lines = [f"* lerbti ring and trigger blocks at {corner.name}"] + _supplies(corner)
    lines += ["", "* RING CURRENT", f"iring vdd_core vbn dc {RING_CURRENTS[0]}",
              "", "* CONTROL DRIVERS", f"vring_en_in ring_en_in 0 {bench.ring_start(corner)}",
              "xbe ring_en_in 0 0 vdd_drv vdd_drv ring_en sky130_fd_sc_hd__buf_2",
              "", "* BLOCKS AND THEIR LOADS",
              "xring vdd_core 0 ring_en vbn vring ring_n0 ring_n1 ring_n2 ring_n3 ring_node lerbti_ring",
              "xtrig vdd_core 0 vring vbn ring_en ring_node ring_out lerbti_trigger"]
    loads = bench.wire_loads()
    for net in ("vbn", "vring", "ring_n0", "ring_n1", "ring_n2", "ring_n3", "ring_node"):
        lines.append(f"cw_{net} {net} 0 {loads[net]}")
    lines += ["cwire ring_out 0 20f", "xclk ring_out 0 0 vdd_drv vdd_drv ring_clk sky130_fd_sc_hd__clkbuf_1"]
    return lines + bench.edge_counter(corner, bench.EDGES)


# BLOCK SIMULATIONS

@dataclass
class Blocks:
    """What the block simulations gave, by temperature index."""
    temps: tuple
    idut: list = field(default_factory=list)     # [temp][shift], A
    gain: list = field(default_factory=list)     # [temp][code], IRING / IDUT
    ring_hz: list = field(default_factory=list)  # [temp][current], Hz
    supply_hz: dict = field(default_factory=dict)  # volts -> Hz at the middle current, corner temperature


def simulate_chain(corner, temps=TEMPS):
    texts = [corner.netlist.read_text()]
    paths = netlist.gate_devices(texts, SENSE_TOP, bench.DUT_NET)
    lines = netlist.delvto_save(paths)
    for index, temp in enumerate(temps):
        lines.append(f"option temp = {temp}")
        for step, shift in enumerate(SENSE_SHIFTS_MV):
            lines += netlist.delvto_lines(paths, shift / 1000)
            lines += ["op", "let current = i(vidut)", f"echo idut_{index}_{step} = $&current"]
        lines += netlist.delvto_lines(paths, 0.0)
        for code in range(64):
            lines += bench.set_code(code, corner.vdd)
            lines += ["op", "let current = i(viring) / i(vidut)", f"echo gain_{index}_{code} = $&current"]
    log = bench.simulate(corner, "chain", chain_circuit(corner), lines)
    found = ngspice.values(log)
    idut = [[_value(found, f"idut_{index}_{step}") for step in range(len(SENSE_SHIFTS_MV))]
            for index in range(len(temps))]
    gain = [[_value(found, f"gain_{index}_{code}") for code in range(64)] for index in range(len(temps))]
    return idut, gain


def simulate_ring(corner, temps=TEMPS):
    lines = []
    for index, temp in enumerate(temps):
        lines.append(f"option temp = {temp}")
        for step, current in enumerate(RING_CURRENTS):
            lines += [f"alter iring dc = {current:.4e}"]
            lines += bench.ring_run(f"ring_{index}_{step}", _rough_hz(current))
    middle = RING_CURRENTS[len(RING_CURRENTS) // 2]
    lines += [f"option temp = {corner.temp}", f"alter iring dc = {middle:.4e}"]
    for volts in (corner.vdd - SUPPLY_STEP, corner.vdd + SUPPLY_STEP):
        lines += bench.set_supply(volts) + bench.ring_run(f"supply_{volts:.2f}", _rough_hz(middle))
    bench.simulate(corner, "ring", ring_circuit(corner), lines, edges=True)
    ring_hz = [[bench.ring_frequency(corner, f"ring_{index}_{step}") for step in range(len(RING_CURRENTS))]
               for index in range(len(temps))]
    supply_hz = {volts: bench.ring_frequency(corner, f"supply_{volts:.2f}")
                 for volts in (corner.vdd - SUPPLY_STEP, corner.vdd + SUPPLY_STEP)}
    return ring_hz, supply_hz


def _rough_hz(current):
    # The ring runs near 10 MHz at 200 nA. ring_run allows a quarter of this.
    return 10e6 * current / 200e-9


def _value(found, name):
    if name not in found:
        raise SystemExit(f"model: the block simulation printed no {name}")
    return found[name]


def characterise(corner):
    blocks = Blocks(TEMPS)
    blocks.idut, blocks.gain = simulate_chain(corner)
    blocks.ring_hz, blocks.supply_hz = simulate_ring(corner)
    return blocks


# FIT

@dataclass
class Params:
    temps: tuple
    idut0: list
    slope: list   # 1/mV
    curve: list   # 1/mV^2
    gain: list    # [temp][code]
    ln_k: list
    alpha: list
    supply: float  # 1/V
    vdd_ref: float
    residual_pct: dict = field(default_factory=dict)

    def at_temp(self, values, temp):
        t0, t1, t2 = self.temps
        weights = ((temp - t1) * (temp - t2) / ((t0 - t1) * (t0 - t2)),
                   (temp - t0) * (temp - t2) / ((t1 - t0) * (t1 - t2)),
                   (temp - t0) * (temp - t1) / ((t2 - t0) * (t2 - t1)))
        return sum(weight * value for weight, value in zip(weights, values))

    def idut(self, shift_mv, temp):
        fall = self.at_temp(self.slope, temp) * shift_mv + self.at_temp(self.curve, temp) * shift_mv ** 2
        return self.at_temp(self.idut0, temp) * math.exp(-fall)

    def gain_at(self, code, temp):
        return self.at_temp([row[code] for row in self.gain], temp)

    def ring_hz(self, iring, temp, vdd):
        ln_k = self.at_temp(self.ln_k, temp) + self.supply * (vdd - self.vdd_ref)
        return math.exp(ln_k + self.at_temp(self.alpha, temp) * math.log(iring))

    def frequency(self, code, shift_mv, temp, vdd):
        current = self.gain_at(code, temp) * self.idut(shift_mv, temp)
        return self.ring_hz(current, temp, vdd) if current > 0 else 0.0

    def code_at_target(self, temp, vdd):
        """The code whose 4096-cycle count is nearest 40,000 at zero shift."""
        return min(range(64), key=lambda code: abs(self.frequency(code, 0.0, temp, vdd) - bench.TARGET_HZ))

    @classmethod
    def read(cls, path):
        """Parameters back from a file that write made."""
        values, gain = {}, [[0.0] * 64 for _ in range(3)]
        for line in Path(path).read_text().splitlines():
            if not line.strip() or line.startswith("#"):
                continue
            name, index, code, value = line.split()
            if name == "gain":
                gain[int(index)][int(code)] = float(value)
            else:
                values.setdefault(name, [0.0, 0.0, 0.0])[int(index)] = float(value)
        return cls(tuple(values["temp"]), values["idut0"], values["slope"], values["curve"], gain,
                   values["ln_k"], values["alpha"], values["supply"][0], values["vdd_ref"][0])

    def write(self, path, title):
        lines = [f"# {title}", "# name temperature_index code_index value"]
        for index, temp in enumerate(self.temps):
            for name, value in (("temp", temp), ("idut0", self.idut0[index]), ("slope", self.slope[index]),
                                ("curve", self.curve[index]), ("ln_k", self.ln_k[index]), ("alpha", self.alpha[index])):
                lines.append(f"{name} {index} 0 {value:.9e}")
            lines += [f"gain {index} {code} {value:.9e}" for code, value in enumerate(self.gain[index])]
        lines += [f"supply 0 0 {self.supply:.9e}", f"vdd_ref 0 0 {self.vdd_ref:.9e}"]
        Path(path).write_text("\n".join(lines) + "\n")


def fit_sense(shifts_mv, currents):
    """ln IDUT = ln I0 - slope x shift - curve x shift^2, and the worst residual in percent."""
    shifts = np.asarray(shifts_mv, dtype=float)
    logs = np.log(np.asarray(currents, dtype=float))
    curve, slope, ln_i0 = np.polyfit(shifts, logs, 2)
    residual = logs - np.polyval([curve, slope, ln_i0], shifts)
    return math.exp(ln_i0), -slope, -curve, 100 * float(np.max(np.abs(residual)))


def fit_ring(currents, freqs, target_hz=bench.TARGET_HZ, window=RING_WINDOW):
    """ln f = ln K + alpha ln IRING over the window about the current at the target, and the worst residual."""
    log_i = np.log(np.asarray(currents, dtype=float))
    log_f = np.log(np.asarray(freqs, dtype=float))
    if not np.all(np.diff(log_f) > 0):
        raise ValueError("ring frequency does not rise with current")
    at_target = float(np.interp(math.log(target_hz), log_f, log_i))
    inside = (log_i >= at_target + math.log(window[0])) & (log_i <= at_target + math.log(window[1]))
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"only {np.count_nonzero(inside)} ring currents inside the fit window")
    alpha, ln_k = np.polyfit(log_i[inside], log_f[inside], 1)
    residual = log_f[inside] - (ln_k + alpha * log_i[inside])
    return ln_k, alpha, 100 * float(np.max(np.abs(residual)))


def fit(blocks, corner):
    idut0, slope, curve, ln_k, alpha = [], [], [], [], []
    worst_sense = worst_ring = 0.0
    for index in range(len(blocks.temps)):
        i0, s1, s2, residual = fit_sense(SENSE_SHIFTS_MV, blocks.idut[index])
        idut0.append(i0)
        slope.append(s1)
        curve.append(s2)
        worst_sense = max(worst_sense, residual)
        k, a, residual = fit_ring(RING_CURRENTS, blocks.ring_hz[index])
        ln_k.append(k)
        alpha.append(a)
        worst_ring = max(worst_ring, residual)
    low, high = corner.vdd - SUPPLY_STEP, corner.vdd + SUPPLY_STEP
    supply = math.log(blocks.supply_hz[high] / blocks.supply_hz[low]) / (high - low)
    params = Params(blocks.temps, idut0, slope, curve, blocks.gain, ln_k, alpha, supply, corner.vdd)
    params.residual_pct = {"sense": worst_sense, "ring": worst_ring}
    return params


# MODEL IN ICARUS

def model_frequencies(folder, params_path, cases):
    """Run lerbti_model in Icarus for each (code, shift_mv, temp_c, vdd) and return its ring_clk frequency."""
    case_file = Path(folder) / "model_cases.txt"
    case_file.write_text("".join(f"{code} {shift:.6f} {temp:.6f} {vdd:.6f}\n" for code, shift, temp, vdd in cases))
    image = icarus.build(folder, "lerbti_model_tb", [MODEL_BENCH, MODEL])
    found = ngspice.values(icarus.run(image, [f"+lerbti_params={params_path}", f"+cases={case_file}"]))
    freqs = []
    for index in range(len(cases)):
        name = f"model_hz_{index}"
        if name not in found:
            raise SystemExit(f"model: the Icarus run printed no {name}")
        freqs.append(found[name])
    return freqs


# WHOLE CORE

@dataclass
class CoreRuns:
    code: int
    freqs: list
    idut: list
    iring: list


def whole_core(corner, shifts_mv=COMPARE_SHIFTS_MV):
    """The drawn core at its fielded code: frequency at each shift, with IDUT and IRING before the ring starts."""
    core = bench.Core.drawn(corner)
    code = bench.fielded_code(corner, core)
    paths = core.dut_paths()
    probes = {name: netlist.gate_devices(core.texts, core.top, net, NFET, diode=True)
              for name, net in (("idut", IDUT_NET), ("iring", VBN_NET))}
    lines = netlist.delvto_save(paths)
    for index, shift in enumerate(shifts_mv):
        lines += netlist.delvto_lines(paths, shift / 1000) + ["op"]
        for name, devices in probes.items():
            lines += [f"let {name} = " + " + ".join(f"@{path}[id]" for path in devices),
                      f"echo {name}_{index} = $&{name}"]
        lines += bench.ring_run(f"shift{index}", bench.TARGET_HZ * math.exp(-0.03 * shift))
    log = bench.simulate(corner, "core", bench.ring_circuit(corner, core, code), lines, edges=True)
    found = ngspice.values(log)
    return CoreRuns(code, [bench.ring_frequency(corner, f"shift{index}") for index in range(len(shifts_mv))],
                    [_value(found, f"idut_{index}") for index in range(len(shifts_mv))],
                    [_value(found, f"iring_{index}") for index in range(len(shifts_mv))])


def shares_pct(params, core, shift_mv, index, temp, vdd):
    """Each block's part of ln(f_model / f_core), in percent, from the core's own IDUT and IRING."""
    alpha = params.at_temp(params.alpha, temp)
    idut, iring, freq = core.idut[index], core.iring[index], core.freqs[index]
    return {"sense": 100 * alpha * math.log(params.idut(shift_mv, temp) / idut),
            "trim": 100 * alpha * math.log(params.gain_at(core.code, temp) * idut / iring),
            "ring": 100 * math.log(params.ring_hz(iring, temp, vdd) / freq)}


def write_params(corner, params):
    path = corner.folder / PARAMS
    params.write(path, f"lerbti_model parameters at {corner.name}, fitted from block simulations by python3 -m lerbti model")
    return path


# BENCH

def run(corner):
    params = fit(characterise(corner), corner)
    params_path = write_params(corner, params)
    core = whole_core(corner)
    cases = [(core.code, shift, corner.temp, corner.vdd) for shift in COMPARE_SHIFTS_MV]
    model_hz = model_frequencies(corner.folder, params_path, cases)

    figures = {**bench.fielded_figures(core.code), "sense_fit_residual_pct": params.residual_pct["sense"],
               "ring_fit_residual_pct": params.residual_pct["ring"]}
    errors = []
    for index, shift in enumerate(COMPARE_SHIFTS_MV):
        tag = f"{int(shift)}mv"
        error = 100 * (model_hz[index] / core.freqs[index] - 1)
        errors.append(abs(error))
        figures |= {f"freq_mhz_core_{tag}": core.freqs[index] / 1e6, f"freq_mhz_model_{tag}": model_hz[index] / 1e6,
                    f"error_pct_{tag}": error}
        figures |= {f"share_{block}_pct_{tag}": share
                    for block, share in shares_pct(params, core, shift, index, corner.temp, corner.vdd).items()}
    bench.print_figures(**figures, freq_error_pct=max(errors))
