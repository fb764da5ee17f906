import dataclasses
import math
import re

import numpy as np

from . import bench, measure, netlist, ngspice

CODE = bench.TYPICAL_CODE
TEMPS_C = (27.0, 0.0, 100.0)


def offset(corner):
    """Zero error that a 27 C calibration leaves at 0 and 100 C, from the mismatch of the bias chain.

    The drift of ln(IRING/IBIAS) from 27 C is taken for the sample and for the same circuit with the kit's
    mismatch switched off. The nominal drift is the model's to follow, so the error is the difference.
    """
    drift = {"sample": offset_drift(corner, "sample")}
    drift["nominal"] = offset_drift(dataclasses.replace(corner, header=nominal_header(corner)), "nominal")
    errors = [sample - nominal for sample, nominal in zip(drift["sample"], drift["nominal"])]
    bench.print_figures(nominal_drift_mv_0c=drift["nominal"][0], nominal_drift_mv_100c=drift["nominal"][1],
                        error_mv_0c=errors[0], error_mv_100c=errors[1],
                        zero_error_mv=max(abs(error) for error in errors))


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


def offset_drift(corner, name):
    """The change of ln(IRING/IBIAS) from 27 C to 0 and 100 C, in mV at each temperature's slope."""
    core = bench.Core.wired(corner)
    paths = core.dut_paths()
    circuit = bench.fixture(corner, core, CODE, "dc 0")
    lines = netlist.delvto_save(paths)
    for index, temp in enumerate(TEMPS_C):
        lines += [f"option temp = {temp}"]
        for shift in (0.0, bench.SLOPE_STEP_MV):
            lines += netlist.delvto_lines(paths, shift / 1000)
            lines += ["op", f"let iring = {bench.RING_DIODE}", "let ibias = i(vibias)",
                      f"echo iring_{index}_{int(shift)} = $&iring", f"echo ibias_{index}_{int(shift)} = $&ibias"]
    found = ngspice.values(bench.simulate(corner, f"offset_{name}", circuit, lines))

    ratios, slopes = [], []
    for index in range(len(TEMPS_C)):
        iring = [found[f"iring_{index}_{int(shift)}"] for shift in (0.0, bench.SLOPE_STEP_MV)]
        ratios.append(math.log(iring[0] / found[f"ibias_{index}_0"]))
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
