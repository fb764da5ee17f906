import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import bench, measure, model, ngspice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
VDD = {"tt": 1.8, "ss_cold": 1.7, "ff_hot": 1.9}
TEMP = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 100.0}
SENS_SHIFTS_MV = [bench.SLOPE_STEP_MV * step for step in range(12)]
PARAMS_FOLDER = bench.ROOT / "tests" / "cases" / "model"


def ring_frequencies(folder, names, vdd):
    freqs = []
    for name in names:
        data = measure.read_wrdata(folder / f"{name}.txt")
        time = data[next(iter(data))]
        freqs.append(measure.frequency(time, data["v(ring_out)"], vdd / 2, bench.CYCLES, bench.SKIP))
    return np.array(freqs)


def run_folder(runs, bench_name, name):
    """One run's folder, as a single signoff sim leaves it or under the corner's own folder of make curves."""
    found = [path for path in [runs / "spec" / bench_name / name, *runs.glob(f"*/spec/{bench_name}/{name}")]
             if path.is_dir()]
    if len(found) != 1:
        raise SystemExit(f"curves: {len(found)} runs of {bench_name} {name} under {runs}, need one")
    return found[0]


def figure(caption):
    fig, axes = plt.subplots(figsize=(4.6, 3.3), dpi=110)
    fig.subplots_adjust(left=0.17, right=0.97, top=0.95, bottom=0.27)
    fig.text(0.02, 0.02, caption, fontsize=6.5, va="bottom", wrap=True)
    return fig, axes


def save(fig, axes, path):
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7)
    fig.savefig(path)
    plt.close(fig)
    print(f"curves: wrote {path}")


# CURVES

def shift_curves(runs, out):
    caption = (f"Extracted core at the fielded code (nearest the target at 27 C), each corner's temperature. "
               f"Run: make curves, signoff sim signoff/lerbti.toml sens for {', '.join(CORNERS)} into {runs}/CORNER")
    fig_f, axes_f = figure(caption)
    fig_s, axes_s = figure(caption)
    for corner in CORNERS:
        folder = run_folder(runs, "sens", corner)
        freqs = ring_frequencies(folder, [f"shift{index}" for index in range(len(SENS_SHIFTS_MV))], VDD[corner])
        code = int(ngspice.values((folder / "command.log").read_text())["code"])
        axes_f.plot(SENS_SHIFTS_MV, freqs / 1e6, "o-", markersize=3, label=f"{corner}, code {code}")
        middles = (np.array(SENS_SHIFTS_MV[1:]) + SENS_SHIFTS_MV[:-1]) / 2
        axes_s.plot(middles, measure.local_slopes(SENS_SHIFTS_MV, freqs), "o-", markersize=3, label=corner)
    axes_f.set(xlabel="threshold shift (mV)", ylabel="ring frequency (MHz)")
    axes_s.axhline(1.2, color="black", linewidth=0.8, linestyle="--", label="row minimum")
    axes_s.set(xlabel="threshold shift (mV)", ylabel="-d ln f / dVth (%/mV)", ylim=(0, None))
    save(fig_f, axes_f, out / "curve_frequency_shift.png")
    save(fig_s, axes_s, out / "curve_slope_shift.png")


def trim_curve(runs, out):
    caption = (f"Lines: model, tests/cases/model/*.params (make model_params), at each corner's temperature. Points: schematic, "
               f"make curves, signoff sim signoff/lerbti.toml trim for {', '.join(CORNERS)} into {runs}/CORNER")
    fig, axes = figure(caption)
    codes = np.arange(1, 64)
    for corner in CORNERS:
        params = model.Params.read(PARAMS_FOLDER / f"{corner}.params")
        temp = TEMP[corner]
        line, = axes.semilogy(codes, [params.frequency(code, 0.0, temp, VDD[corner]) / 1e6 for code in codes],
                              label=f"{corner} model")
        found = ngspice.values((run_folder(runs, "trim", f"{corner}_temp_{int(temp)}") / "command.log").read_text())
        axes.semilogy(bench.PROBE_CODES, [found[f"freq_mhz_code{code}"] for code in bench.PROBE_CODES], "o",
                      color=line.get_color(), markersize=4)
    axes.axhline(bench.TARGET_HZ / 1e6, color="black", linewidth=0.8, linestyle="--", label="target")
    axes.set(xlabel="trim code", ylabel="ring frequency (MHz)")
    save(fig, axes, out / "curve_frequency_code.png")


def temperature_curve(out):
    caption = ("Model at the code that the 27 C calibration finds, zero shift. "
               "Parameters: tests/cases/model/*.params (make model_params), points at the characterised temperatures.")
    fig, axes = figure(caption)
    temps = np.linspace(0, 100, 51)
    for corner in CORNERS:
        params = model.Params.read(PARAMS_FOLDER / f"{corner}.params")
        code = params.code_at_target(27.0, VDD[corner])
        line, = axes.plot(temps, [params.frequency(code, 0.0, temp, VDD[corner]) / 1e6 for temp in temps],
                          label=f"{corner}, code {code}")
        axes.plot(params.temps, [params.frequency(code, 0.0, temp, VDD[corner]) / 1e6 for temp in params.temps], "o",
                  color=line.get_color(), markersize=4)
    axes.set(xlabel="temperature (C)", ylabel="ring frequency (MHz)")
    save(fig, axes, out / "curve_frequency_temperature.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerbti.curves")
    parser.add_argument("runs", type=Path, help="output folder of signoff sim ... sens trim")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    shift_curves(args.runs, args.out)
    trim_curve(args.runs, args.out)
    temperature_curve(args.out)


if __name__ == "__main__":
    main(sys.argv[1:])
