import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
CORE = ROOT / "build" / "gds" / "lavco_core.gds"

METAL5 = {"layer": 67, "datatype": 0}
ACTIV = {"layer": 1, "datatype": 0}
PSD = {"layer": 14, "datatype": 0}
NWELL = {"layer": 31, "datatype": 0}


def run_rules(path):
    done = subprocess.run(["klayout", "-zz", "-r", str(RULES), "-rd", f"gds={path}"],
                          capture_output=True, text=True)
    return done.returncode, done.stdout.splitlines()


def write(tmp_path, shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    for (x1, y1, x2, y2), layer in shapes:
        cell.add(gdstk.rectangle((x1, y1), (x2, y2), **layer))
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [((x1, y1, x2, y2), ACTIV), ((x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2), PSD)]


# the drawn core, from make gds; a missing GDS fails here rather than passing
def test_core_keeps_both_rules():
    assert CORE.exists(), f"{CORE} is missing: make gds draws it"
    status, lines = run_rules(CORE)
    assert lines[-1:] == ["rules: 0 markers"], "\n".join(lines)
    assert status == 0


@pytest.mark.parametrize("gap, markers", [(0.4, 1), (0.59, 1), (0.6, 0)])
def test_wide_plates_need_0_6_um(tmp_path, gap, markers):
    path = write(tmp_path, [((0, 0, 11.36, 12.7), METAL5), ((11.36 + gap, 0, 22.72 + gap, 22.0), METAL5)])
    status, lines = run_rules(path)
    assert lines[-1] == f"rules: {markers} markers"
    assert sum(line.startswith("M5.f") for line in lines) == markers
    assert status == (1 if markers else 0)


@pytest.mark.parametrize("shapes", [
    # narrow lines, one long run
    [((0, 0, 2, 20), METAL5), ((2.4, 0, 4.4, 20), METAL5)],
    # wide lines, a run of 8 um
    [((0, 0, 11, 8), METAL5), ((11.4, 0, 22.4, 8), METAL5)],
])
def test_wide_space_only_where_the_rule_applies(tmp_path, shapes):
    status, lines = run_rules(write(tmp_path, shapes))
    assert lines == ["rules: 0 markers"] and status == 0


@pytest.mark.parametrize("height, markers", [(45.0, 1), (36.0, 0)])
def test_n_active_within_20_um_of_a_tie(tmp_path, height, markers):
    # an N+ active area between two tie strips 1 um beyond its ends
    shapes = [((0, 0, 40, height), ACTIV)] + tie(0, -2, 40, -1) + tie(0, height + 1, 40, height + 2)
    status, lines = run_rules(write(tmp_path, shapes))
    assert lines[-1] == f"rules: {markers} markers"
    assert sum(line.startswith("LU.b") for line in lines) == markers
    assert status == (1 if markers else 0)


def test_active_in_an_n_well_is_not_n_plus_outside_it(tmp_path):
    shapes = [((0, 0, 40, 60), ACTIV), ((-1, -1, 41, 61), NWELL)] + tie(0, -4, 40, -3)
    status, lines = run_rules(write(tmp_path, shapes))
    assert lines == ["rules: 0 markers"] and status == 0


def test_unreadable_gds_fails(tmp_path):
    status, lines = run_rules(tmp_path / "absent.gds")
    assert status == 2 and lines[-1].startswith("rules: can't read")
