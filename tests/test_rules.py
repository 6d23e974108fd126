import json
import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases").glob("rules_*.json"))


def python():
    executable = os.environ.get("PYTHON_EXE")
    assert executable, "PYTHON_EXE, the Python with the klayout module, is not set"
    return executable


def write_gds(path, shapes):
    cell = gdstk.Cell("case")
    for shape in shapes:
        x0, y0, x1, y1 = shape["box"]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=shape["layer"][0], datatype=shape["layer"][1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)


def measure(path):
    result = subprocess.run([python(), str(ROOT / "layout" / "rules.py"), str(path)],
                            capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, figures, result.stderr


def test_cases_are_there():
    names = {case.stem for case in CASES}
    assert {"rules_tie_distance", "rules_metal1_wide", "rules_metal2_wide", "rules_clean"} <= names


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case(case, tmp_path):
    data = json.loads(case.read_text())
    gds = tmp_path / f"{case.stem}.gds"
    write_gds(gds, data["shapes"])
    code, figures, errors = measure(gds)
    if data["expect"] == "failure":
        assert code != 0 and not figures
        return
    assert code == 0, errors
    assert float(figures["lu_b_farthest_um"]) == pytest.approx(data["expect"]["lu_b_farthest_um"], abs=0.01)
    assert int(figures["wide_metal_violations"]) == data["expect"]["wide_metal_violations"]


def test_missing_gds_fails(tmp_path):
    code, figures, errors = measure(tmp_path / "absent.gds")
    assert code != 0 and not figures and "no such file" in errors


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    code, figures, _ = measure(gds)
    assert code != 0 and not figures


def test_gds_without_a_cell_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    gdstk.Library().write_gds(gds)
    code, figures, errors = measure(gds)
    assert code != 0 and not figures and "top cells" in errors
