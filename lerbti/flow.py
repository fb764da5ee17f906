import json
import math
import os
import re
import subprocess
import sys
import time

from . import bench

FLOW = bench.ROOT / "flow"
DESIGN = "sky130hd/lerbti_ctrl/base"
CORNERS = ("slow", "fast")
TIMING_NAMES = ("setup_slack_ns", "hold_slack_ns", "unrouted_nets")
LIBERTY_LINE = re.compile(r"^read_liberty -corner (\S+) (\S+)\s*$", re.MULTILINE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def fail(message):
    raise SystemExit(f"flow: {message}")


# REPORT PARSING

def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError:
        fail(f"{path} is missing")


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON ({error})")


def metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"metric {key} is missing or not a number: {value!r}")
    return value


def corner_libraries(log_text):
    libraries = {}
    for corner, path in LIBERTY_LINE.findall(log_text):
        libraries.setdefault(corner, []).append(path)
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        fail(f"the flow read no Liberty for corner {', '.join(missing)}")
    return libraries


def timing_figures(text):
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line.strip())
        if not found or found[1] not in TIMING_NAMES:
            continue
        try:
            value = float(found[2])
        except ValueError:
            fail(f"cannot read '{line.strip()}'")
        if not math.isfinite(value):
            fail(f"cannot read '{line.strip()}'")
        figures[found[1]] = value
    missing = [name for name in TIMING_NAMES if name not in figures]
    if missing:
        fail(f"timing gave no {', '.join(missing)}")
    return figures


def figures(route, final, timing):
    missing = [corner for corner in CORNERS if corner not in timing]
    if missing:
        fail(f"no timing at corner {', '.join(missing)}")

    drc = metric(route, "detailedroute__route__drc_errors")
    antennas = metric(route, "detailedroute__antenna__violating__nets")
    unrouted = max(timing[corner]["unrouted_nets"] for corner in CORNERS)

    result = {
        "violations": drc + antennas + unrouted,
        "setup_slack_ns": min(timing[corner]["setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns": min(timing[corner]["hold_slack_ns"] for corner in CORNERS),
        "drc_violations": drc,
        "antenna_violations": antennas,
        "unrouted_nets": unrouted,
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = timing[corner]["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = timing[corner]["hold_slack_ns"]
    result["cell_count"] = metric(final, "finish__design__instance__count__stdcell")
    result["register_count"] = metric(final, "finish__design__instance__count__class:sequential_cell")
    result["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell")
    result["die_area_um2"] = metric(final, "finish__design__die__area")
    return result


# FLOW

def run_flow(work):
    log = work / "flow.log"
    result = subprocess.run(["bash", str(FLOW / "run.sh"), str(work)], cwd=bench.ROOT,
                            stdout=subprocess.DEVNULL)
    if result.returncode != 0:
        if log.exists():
            sys.stderr.write("".join(read_text(log).splitlines(keepends=True)[-30:]))
            fail(f"flow/run.sh failed with exit code {result.returncode}; see {log}")
        fail(f"flow/run.sh failed with exit code {result.returncode}")


def corner_timing(work, libraries):
    environment = os.environ | {"LERBTI_RESULTS": str(work / "results" / DESIGN),
                                "LERBTI_SDC": str(FLOW / "lerbti_ctrl.sdc"),
                                "LERBTI_LIBERTY": " ".join(libraries)}
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(FLOW / "timing.tcl")],
                            cwd=work, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"timing failed:\n{result.stdout}{result.stderr}")
    return timing_figures(result.stdout)


def run(corner):
    work = corner.folder / "flow"
    start = time.monotonic()
    run_flow(work)
    minutes = (time.monotonic() - start) / 60

    logs = work / "logs" / DESIGN
    libraries = corner_libraries(read_text(logs / "6_report.log"))
    timing = {name: corner_timing(work, libraries[name]) for name in CORNERS}
    result = figures(read_metrics(logs / "5_2_route.json"), read_metrics(logs / "6_report.json"), timing)
    bench.print_figures(**result, flow_minutes=minutes)
