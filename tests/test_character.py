import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "characterisation" / "lerbti.toml"


def corners(path):
    """Every corner of a configuration, with those of the files it includes."""
    config = tomllib.loads(path.read_text())
    found = {corner["name"]: corner for corner in config.get("corner", [])}
    for include in [config["include"]] if "include" in config else []:
        found |= corners(ROOT / include)
    return found


def character_list():
    match = re.search(r"^CHARACTER\s*:=\s*(\S+)\s*$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert match, "the Makefile sets no CHARACTER list"
    return match.group(1).split(",")


def is_judged_corner(corner):
    # Row readout_zero is judged at tt and 1.8 V, so the coefficients must not be fitted there.
    return corner["process"] == "tt" and abs(corner["vdd"] - 1.8) < 1e-9


def test_characterisation_corners_leave_out_tt_at_1v8():
    own = tomllib.loads(CONFIG.read_text())["corner"]
    assert own and not [corner["name"] for corner in own if is_judged_corner(corner)]


def test_make_coefficients_runs_no_corner_at_tt_and_1v8():
    known = corners(CONFIG)
    names = character_list()
    assert [name for name in names if name not in known] == []
    assert [name for name in names if is_judged_corner(known[name])] == []
    assert {known[name]["process"] for name in names} == {"tt", "sf", "fs"}


def test_the_judged_corner_is_recognised():
    assert is_judged_corner(corners(CONFIG)["tt"])
    assert not is_judged_corner(corners(CONFIG)["tt_1v7"])
