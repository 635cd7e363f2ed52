# Layout rule check on drawn cases

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
GENERATOR = ROOT / "tests" / "cases" / "rule_cases.py"

# rule, space limit (um)
SPACING = [
    ("M1.e", 0.22),
    ("M1.f", 0.60),
    ("M2.e", 0.24),
    ("M2.f", 0.60),
    ("M3.e", 0.24),
    ("M3.f", 0.60),
    ("M4.e", 0.24),
    ("M4.f", 0.60),
    ("M5.e", 0.24),
    ("M5.f", 0.60),
    ("TM2.bR", 5.0),
]
ALL_RULES = ["LU.b"] + [rule for rule, _ in SPACING]
REQUIRED = ["Activ", "pSD", "NWell", "Metal1"]
ROW = re.compile(r"^(\S+)\s+(clean|violated|absent)\s+(\d+)\s", re.MULTILINE)


def python_exe() -> str:
    path = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    assert Path(path).is_file(), f"{path} is missing, the layout rule check needs a Python with klayout (PYTHON_EXE)"
    return path


def file_name(rule: str) -> str:
    return rule.lower().replace(".", "_")


@pytest.fixture(scope="module")
def cases(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("rule_cases")
    print(f"drawing the rule cases into {folder}")
    result = subprocess.run(
        [python_exe(), str(GENERATOR), str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=300
    )
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    return folder


def check(path: Path, *cell: str):
    print(f"checking {path.name} {' '.join(cell)}")
    result = subprocess.run(
        [python_exe(), str(RULES), str(path), *cell], cwd=ROOT, capture_output=True, text=True, timeout=300
    )
    print(result.stdout.strip())
    print(result.stderr.strip())
    return result.returncode, result.stdout


def summary(output: str) -> dict:
    rows = {rule: (status, int(count)) for rule, status, count in ROW.findall(output)}
    assert sorted(rows) == sorted(ALL_RULES), "the summary does not list every rule"
    return rows


def assert_only(rows: dict, rule: str, count: int):
    assert rows[rule] == ("violated", count)
    for other, (status, _) in rows.items():
        if other != rule:
            assert status != "violated", f"{other} is violated as well"


def test_clean_case_passes(cases):
    code, output = check(cases / "clean.gds")
    assert code == 0
    rows = summary(output)
    assert all(status == "clean" for status, _ in rows.values()), "every rule must be measured on the clean case"
    assert output.rstrip().endswith("PASS, no violation")


def test_lu_b_far_end_fails(cases):
    code, output = check(cases / "lu_b.gds")
    assert code == 1
    assert_only(summary(output), "LU.b", 1)
    assert "LU.b: N+ beyond 20 um of a tie, (21.000, 0.500) to (21.010, 1.500)" in output
    assert "farthest N+ point 20.010 um" in output


def test_lu_b_ring_centre_fails(cases):
    code, output = check(cases / "lu_b_ring.gds")
    assert code == 1
    assert_only(summary(output), "LU.b", 1)
    assert "farthest N+ point 29.000 um" in output


def test_lu_b_at_limit_passes(cases):
    code, output = check(cases / "lu_b_edge.gds")
    assert code == 0
    assert summary(output)["LU.b"] == ("clean", 0)
    assert "farthest N+ point 20.000 um" in output


@pytest.mark.parametrize("rule, space", SPACING)
def test_spacing_violation_fails(cases, rule, space):
    code, output = check(cases / f"{file_name(rule)}.gds")
    assert code == 1
    assert_only(summary(output), rule, 1)
    lines = [line for line in output.splitlines() if line.startswith(f"{rule}: ")]
    assert len(lines) == 1
    assert f"space {space - 0.01:.3f} um" in lines[0]


@pytest.mark.parametrize("rule, space", SPACING)
def test_spacing_near_miss_passes(cases, rule, space):
    code, output = check(cases / f"{file_name(rule)}_edge.gds")
    assert code == 0
    assert summary(output)[rule] == ("clean", 0)


def test_two_wide_lines_fail(cases):
    code, output = check(cases / "m2_e_pair.gds")
    assert code == 1
    assert_only(summary(output), "M2.e", 1)
    assert "M2.e: space 0.220 um over a run of 5.000 um" in output


@pytest.mark.parametrize("layer", REQUIRED)
def test_missing_layer_fails(cases, layer):
    code, output = check(cases / f"missing_{layer.lower()}.gds")
    assert code == 2
    assert f"required layer {layer} " in output
    assert "FAIL" in output
    assert not ROW.findall(output)


@pytest.mark.parametrize("name", ["unreadable.gds", "truncated.gds", "absent.gds"])
def test_unreadable_gds_fails(cases, name):
    code, output = check(cases / name)
    assert code == 2
    assert "cannot read" in output
    assert not ROW.findall(output)


def test_cell_choice(cases):
    path = cases / "two_tops.gds"
    code, output = check(path)
    assert code == 2
    assert "2 top cells" in output

    code, output = check(path, "channel")
    assert code == 0

    code, output = check(path, "spare")
    assert code == 1
    assert_only(summary(output), "M2.e", 1)

    code, output = check(path, "nocell")
    assert code == 2
    assert "no cell nocell" in output
