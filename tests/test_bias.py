import math
from pathlib import Path

import numpy as np
import pytest

from lerbti import bench, bias

ROOT = Path(__file__).resolve().parents[1]


# ZERO ERROR

def test_zero_error_known_answer_and_sign():
    # 1.84 % more current at 1.84 %/mV reads as 1 mV less shift.
    assert bias.zero_error_mv(0.0, 0.0184, 1.84) == pytest.approx(-1.0)
    assert bias.zero_error_mv(0.5, 0.5 - 0.0368, 1.84) == pytest.approx(2.0)


@pytest.mark.parametrize("ratio_ref, ratio, slope", [(0.0, 0.01, 0.0), (0.0, 0.01, -1.8), (math.nan, 0.0, 1.8), (0.0, math.inf, 1.8)])
def test_zero_error_refuses_bad_input(ratio_ref, ratio, slope):
    with pytest.raises(ValueError):
        bias.zero_error_mv(ratio_ref, ratio, slope)


# STEP RESPONSE

def first_order(tau, step=-5e-3, at=20e-6, stop=60e-6):
    time = np.linspace(0, stop, 60001)
    value = 1.2 + step * (1 - np.exp(-np.clip(time - at, 0, None) / tau))
    return time, value


def test_first_order_step_settles_without_overshoot():
    time, value = first_order(0.2e-6)
    found = bias.step_response(time, value, 20e-6)
    assert found["step_mv"] == pytest.approx(-5.0, rel=1e-3)
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["settle_us"] == pytest.approx(0.2 * math.log(50), rel=0.02)
    assert found["sign_changes"] == 0


@pytest.mark.parametrize("step", [-5e-3, 5e-3])
def test_ringing_step_shows_overshoot_in_either_direction(step):
    time = np.linspace(0, 60e-6, 60001)
    late = np.clip(time - 20e-6, 0, None)
    zeta, omega = 0.45, 2 * math.pi * 1e6
    damped = omega * math.sqrt(1 - zeta ** 2) * late
    shape = 1 - np.exp(-zeta * omega * late) * (np.cos(damped) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped))
    found = bias.step_response(time, 1.0 + step * shape, 20e-6)
    expected = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
    assert found["overshoot_pct"] == pytest.approx(expected, rel=0.05)
    assert found["sign_changes"] >= 2


def test_step_response_refuses_a_flat_or_short_record():
    time, value = first_order(0.2e-6, step=0.0)
    with pytest.raises(ValueError, match="did not move"):
        bias.step_response(time, value, 20e-6)
    with pytest.raises(ValueError, match="before and after"):
        bias.step_response(time[:10], value[:10], 20e-6)


# MATCHED GROUPS

def test_matched_groups_of_the_schematic():
    texts = [(ROOT / "spice" / f"lerbti_{block}.spice").read_text() for block in ("mux", "sense", "trim", "ring", "trigger")]
    groups = bias.matched_groups(bench.Core("lerbti_core_wired", [], texts + [bench.WIRED.read_text()]))
    assert groups["dut_replica"] == ["m.xcore.xsense.xdut.msky130_fd_pr__pfet_01v8",
                                     "m.xcore.xsense.xrep.msky130_fd_pr__pfet_01v8"]
    assert "m.xcore.xsense.xmnb.msky130_fd_pr__nfet_01v8" in groups["ibias_mirror"]
    assert "m.xcore.xtrim.xmnd.msky130_fd_pr__nfet_01v8" in groups["trim_mirror"]
    assert all(".xsense." in path and "nfet" in path for path in groups["ibias_mirror"])
    assert all(".xtrim." in path and "nfet" in path for path in groups["trim_mirror"])


def test_a_replaced_dut_takes_the_value_as_its_shift_base():
    duts = ["m.xcore.xsense.xdut.msky130_fd_pr__pfet_01v8"]
    lines = bias._set_delvto(duts, {duts[0]: "-1.5e-03", "m.xcore.xsense.xrep.msky130_fd_pr__pfet_01v8": "2e-04"})
    assert lines == ['set dvt_base_0 = "-1.5e-03"',
                     "alter @m.xcore.xsense.xrep.msky130_fd_pr__pfet_01v8[delvto] = 2e-04"]
