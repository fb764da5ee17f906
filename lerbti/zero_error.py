import math

from . import bench, icarus, model, ngspice, readout

BENCH = bench.ROOT / "benches" / "lerbti_readout_tb.sv"
SOURCES = [bench.ROOT / "rtl" / "lerbti_ctrl.sv", model.MODEL, BENCH]
READS = 3
GATE_CYCLES = 4096


def _figure(found, name):
    if name not in found:
        raise SystemExit(f"readout: the testbench printed no {name}")
    return found[name]


def write_files(folder, found):
    """The calibration record and the count file of the reads, in the conversion's formats."""
    record = folder / "calibration.csv"
    record.write_text(f"{','.join(readout.RECORD_HEADER)}\n"
                      f"{int(_figure(found, 'cal_code'))},{int(_figure(found, 'cal_count'))},27.0,{GATE_CYCLES}\n")
    rows = [",".join(readout.COUNT_HEADER)]
    for index in range(READS):
        if _figure(found, f"read_{index}_overflow") != 0:
            raise SystemExit(f"readout: read {index} overflowed")
        rows.append(",".join([f"{_figure(found, f'read_{index}_time_s'):.6e}", f"{_figure(found, f'read_{index}_temp_c'):.3f}",
                              str(GATE_CYCLES)] + [str(int(_figure(found, f"read_{index}_{name}")))
                                                   for name in ("count", "code", "frozen")]))
    counts = folder / "counts.csv"
    counts.write_text("\n".join(rows) + "\n")
    return counts, record


def run(corner):
    params = model.fit(model.characterise(corner), corner)
    params_path = model.write_params(corner, params)
    image = icarus.build(corner.folder, "lerbti_readout_tb", SOURCES)
    found = ngspice.values(icarus.run(image, [f"+lerbti_params={params_path}", f"+vdd={corner.vdd}"]))
    counts, record = write_files(corner.folder, found)

    shifts = readout.read_shifts(counts, record)
    temp, error = readout.worst([(shift.temp_c, shift.shift_mv) for shift in shifts])
    code = int(_figure(found, "cal_code"))
    terms = readout.load_coefficients().at(code)
    offset = temp - readout.CAL_TEMP_C
    figures = {"code": code, "model_code": params.code_at_target(readout.CAL_TEMP_C, corner.vdd),
               "cal_count": _figure(found, "cal_count")}
    figures |= {f"shift_mv_{int(shift.temp_c)}c": shift.shift_mv for shift in shifts}
    figures |= {"worst_temp_c": temp, "ratio_used": math.exp(terms["ratio_t1"] * offset + terms["ratio_t2"] * offset ** 2),
                "ratio_model": params.frequency(code, 0.0, temp, corner.vdd) / params.frequency(code, 0.0, 27.0, corner.vdd),
                "zero_error_mv": abs(error)}
    bench.print_figures(**figures)
