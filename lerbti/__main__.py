import sys

from . import bench, bias, coefficients, ctrl, flow, model, sensor, zero_error

BENCHES = {
    "sensor": sensor.run,
    "wake": sensor.wake,
    "sens": bench.sens,
    "core": bench.core_slope,
    "supply": bench.supply,
    "ripple": bench.ripple,
    "ripple_vdd": lambda corner: bench.ripple(corner, "vdd"),
    "ripple_vstr": lambda corner: bench.ripple(corner, "vstr"),
    "trim": bench.trim,
    "trigger": bench.trigger,
    "mismatch": bench.mismatch,
    "trim_mismatch": bench.trim_mismatch,
    "parks": bench.parks,
    "offset": bias.offset,
    "ibias_step": bias.ibias_step,
    "flow": flow.run,
    "model": model.run,
    "character": coefficients.run,
    "ctrl": ctrl.run,
    "readout": zero_error.run,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m lerbti {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[1]](bench.Corner.from_environment())


if __name__ == "__main__":
    main(sys.argv)
