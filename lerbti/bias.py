import dataclasses
import math
import re

import numpy as np

from . import bench, measure, netlist, ngspice

CODE = bench.TYPICAL_CODE
TEMPS_C = (27.0, 0.0, 100.0)
VG_NET = "vg"
BIAS_NET = "bias_n"
IDUT_NET = "idut"
NFET = "sky130_fd_pr__nfet_01v8"


def offset(corner):
    """Zero error that a 27 C calibration leaves at 0 and 100 C, from the mismatch of the bias chain.

    The drift of ln(IRING/IBIAS) from 27 C is taken for the sample and for the same circuit with the kit's
    mismatch switched off. The nominal drift is the model's to follow, so the error is the difference.
    Each matched group's share is the drift of the nominal circuit with that group's delvto set to the
    sample's, less the nominal drift.
    """
    sample = offset_drift(corner, "sample")
    nominal = offset_drift(dataclasses.replace(corner, header=nominal_header(corner)), "nominal", sample.delvto)
    errors = [one - other for one, other in zip(sample.drift, nominal.drift)]
    figures = {"nominal_drift_mv_0c": nominal.drift[0], "nominal_drift_mv_100c": nominal.drift[1],
               "error_mv_0c": errors[0], "error_mv_100c": errors[1]}
    for group, drift in nominal.groups.items():
        shares = [one - other for one, other in zip(drift, nominal.drift)]
        figures |= {f"share_{group}_mv_0c": shares[0], f"share_{group}_mv_100c": shares[1]}
    bench.print_figures(**figures, zero_error_mv=max(abs(error) for error in errors))


def nominal_header(corner):
    """The corner's header with the kit's mismatch switch at 0; a header without mismatch is used as it is."""
    text = corner.header.read_text()
    switched = re.findall(r"(?im)^\.param mc_mm_switch=1\s*$", text)
    if not switched:
        return corner.header
    if len(switched) != 1:
        raise SystemExit(f"offset: {corner.header} sets MC_MM_SWITCH {len(switched)} times")
    path = corner.folder / "nominal_header.spice"
    path.write_text(re.sub(r"(?im)^\.param mc_mm_switch=1\s*$", ".param MC_MM_SWITCH=0", text))
    return path


def matched_groups(core):
    """The devices of each matched pair of the bias chain, by group name.

    Each NMOS mirror is every nfet of its block gated by its input diode, or by the diode stacked on it when the
    mirror is cascoded.
    """
    texts, top = core.texts, core.top
    mirrors = {name: netlist.block_gate_devices(texts, top, cell, netlist.diode_stack(texts, cell, net, NFET), NFET)
               for name, cell, net in (("ibias_mirror", "lerbti_sense", BIAS_NET), ("trim_mirror", "lerbti_trim", IDUT_NET))}
    return {"dut_replica": sorted(core.dut_paths() + netlist.gate_devices(texts, top, VG_NET)), **mirrors}


@dataclasses.dataclass
class Drift:
    drift: list    # mV at 0 and 100 C
    delvto: dict   # device path -> V, as the run found it
    groups: dict = dataclasses.field(default_factory=dict)  # group -> drift with the group's delvto replaced


def offset_drift(corner, name, replace=None):
    """The change of ln(IRING/IBIAS) from 27 C to 0 and 100 C, in mV at each temperature's slope.

    With replace (device path -> delvto), the sweep is repeated for each matched group with its devices
    at those values.
    """
    core = bench.Core.wired(corner)
    paths = core.dut_paths()
    groups = matched_groups(core)
    devices = sorted({path for members in groups.values() for path in members})
    circuit = bench.fixture(corner, core, CODE, "dc 0")
    lines = netlist.delvto_save(paths)
    for index, path in enumerate(devices):
        lines += [f"let dvt = @{path}[delvto]", f'set dvt_own_{index} = "$&dvt"', f"echo delvto_{index} = $&dvt"]
    lines += _sweep(paths, "")

    for group, members in (groups.items() if replace else ()):
        missing = [path for path in members if path not in replace]
        if missing:
            raise SystemExit(f"offset: the sample run gave no delvto of {', '.join(missing)}")
        lines += _set_delvto(paths, {path: f"{replace[path]:.9e}" for path in members})
        lines += _sweep(paths, f"{group}_")
        lines += _set_delvto(paths, {path: f"$dvt_own_{devices.index(path)}" for path in members})
    found = ngspice.values(bench.simulate(corner, f"offset_{name}", circuit, lines))

    delvto = {}
    for index, path in enumerate(devices):
        if f"delvto_{index}" not in found:
            raise SystemExit(f"offset: the {name} run printed no delvto of {path}")
        delvto[path] = found[f"delvto_{index}"]
    result = Drift(_drift(found, ""), delvto)
    for group in (groups if replace else ()):
        result.groups[group] = _drift(found, f"{group}_")
    return result


def _set_delvto(dut_paths, values):
    """Lines that give each device its delvto value; a DUT takes it as the base that its shifts start from."""
    lines = []
    for path, value in values.items():
        if path in dut_paths:
            lines.append(f'set dvt_base_{dut_paths.index(path)} = "{value}"')
        else:
            lines.append(f"alter @{path}[delvto] = {value}")
    return lines


def _sweep(paths, tag):
    lines = []
    for index, temp in enumerate(TEMPS_C):
        lines += [f"option temp = {temp}"]
        for shift in (0.0, bench.SLOPE_STEP_MV):
            lines += netlist.delvto_lines(paths, shift / 1000)
            lines += ["op", f"let iring = {bench.RING_DIODE}", "let ibias = i(vibias)",
                      f"echo {tag}iring_{index}_{int(shift)} = $&iring", f"echo {tag}ibias_{index}_{int(shift)} = $&ibias"]
    return lines


def _drift(found, tag):
    ratios, slopes = [], []
    for index in range(len(TEMPS_C)):
        names = [f"{tag}iring_{index}_{int(shift)}" for shift in (0.0, bench.SLOPE_STEP_MV)]
        names.append(f"{tag}ibias_{index}_0")
        missing = [name for name in names if name not in found]
        if missing:
            raise SystemExit(f"offset: the run printed no {', '.join(missing)}")
        iring = [found[name] for name in names[:2]]
        ratios.append(math.log(iring[0] / found[names[2]]))
        slopes.append(measure.local_slopes([0.0, bench.SLOPE_STEP_MV], iring)[0])
    return [zero_error_mv(ratios[0], ratio, slope) for ratio, slope in zip(ratios[1:], slopes[1:])]


def zero_error_mv(ratio_ref, ratio, slope_pct_per_mv):
    """The change of ln(IRING/IBIAS) from its calibration value, in mV at the local slope."""
    if not (math.isfinite(ratio_ref) and math.isfinite(ratio)):
        raise ValueError("ratios must be finite")
    if not slope_pct_per_mv > 0:
        raise ValueError(f"slope must be positive, got {slope_pct_per_mv}")
    return -100 * (ratio - ratio_ref) / slope_pct_per_mv


def ibias_step(corner):
    """A 10 % step of IBIAS with the ring off: VG settles through the replica's loop and its cascode."""
    core = bench.Core.wired(corner)
    vg = core.node("vg")
    circuit = bench.fixture(corner, core, CODE, "dc 0")
    circuit += ["", "* IBIAS STEP, BENCH ONLY", "istep 0 ibias pwl(0 0 20u 0 20.01u 10n)"]
    lines = ["tran 10n 60u 0 10n", f"wrdata step.txt v({vg})"]
    bench.simulate(corner, "ibias_step", circuit, lines)
    data = measure.read_wrdata(corner.folder / "step.txt")
    time = data[next(iter(data))]
    figures = step_response(time, data[f"v({vg})"], 20e-6)
    bench.print_figures(**figures)


def step_response(time, value, step_at):
    """Overshoot, ringing and 2 % settling of a step that starts at step_at and has settled by the end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = value[time < step_at]
    after = time >= step_at
    if len(before) < 2 or np.count_nonzero(after) < 10:
        raise ValueError("the run must hold samples before and after the step")
    start = before[-1]
    tail = value[time >= time[-1] - 0.1 * (time[-1] - step_at)]
    final = tail.mean()
    size = final - start
    if abs(size) < 1e-6:
        raise ValueError("the output did not move")

    error = (value[after] - final) / size
    # The error runs from -1 at the step towards 0; a positive error is overshoot.
    overshoot = max(0.0, float(np.max(error)))
    outside = np.nonzero(np.abs(error) > 0.02)[0]
    settle = time[after][outside[-1]] - step_at if len(outside) else 0.0
    signs = np.sign(error[np.abs(error) > 0.02])
    return {"step_mv": 1000 * size, "overshoot_pct": 100 * overshoot, "settle_us": settle * 1e6,
            "sign_changes": int(np.count_nonzero(np.diff(signs)))}
