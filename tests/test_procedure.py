# Trim procedure: corner headers, table and failed corners

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from nenwakefilter.procedure import (
    CORNERS,
    CornerError,
    Result,
    Trimmed,
    corner_header,
    find_corner,
    find_kit,
    parse_result,
    table,
)
from nenwakefilter import window
from nenwakefilter.spice import SetupError, SimulationError, read_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OSDI_NAMES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def standin_root() -> Path:
    """Copy the stand-in kit and add its empty OSDI files, which are kept out of the repository as build output."""
    root = Path(tempfile.mkdtemp(prefix="standin_kit_"))
    shutil.copytree(CASES / "standin_kit", root, dirs_exist_ok=True)
    osdi = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True, exist_ok=True)
    for name in OSDI_NAMES:
        (osdi / name).touch()
    return root


STANDIN_ROOT = standin_root()
STANDIN_CELLS = ["tests/cases/standin_filter.spice"]
STANDIN_TOP = "tests/cases/standin_two_tone.spice"
EXPECTED_SECTIONS = {
    "tt": ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"],
    "ss": ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"],
    "ff": ["mos_ff", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"],
    "sf": ["mos_sf", "mos_sf", "res_typ", "cap_typ", "hbt_typ", "dio_tt"],
    "fs": ["mos_fs", "mos_fs", "res_typ", "cap_typ", "hbt_typ", "dio_tt"],
}
LIBRARIES = ["cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib"]

# f0 at code 0 in the stand-in simulator, whose f0 falls as 1/(1 + code/16) and whose OUT2 sits at
# half the f0 of OUT at every code
STANDIN_CODE0 = {"tt": 5400.0, "ss": 4100.0, "ff": 6700.0, "sf": 5300.0, "fs": 5500.0}


def standin_choice(name: str, label: str) -> tuple[int, float]:
    """The code of the trim window for the stand-in's f0 at every code, from the committed ratios."""
    values = [STANDIN_CODE0[name] / (1 + code / 16) / (2 if label == "2k" else 1) for code in range(16)]
    choice = window.choose(values, window.ratios_for(name, label), window.BOUNDS[label])
    return choice.code, values[choice.code]


STANDIN_UNTRIMMED = {"tt": 5400.0, "ss": 4100.0, "ff": 6700.0, "sf": 5300.0, "fs": 5500.0}


def header_sections(text: str) -> list[tuple[str, str]]:
    pairs = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".lib":
            pairs.append((Path(words[1]).name, words[2]))
    return pairs


def procedure(tmp_path, *arguments, crash=None, garble=None, pdk_root=STANDIN_ROOT, ngspice=True):
    """Run the procedure on the stand-in kit, with the stand-in ngspice unless told otherwise."""
    binary = tmp_path / "bin"
    binary.mkdir(exist_ok=True)
    if ngspice:
        fake = binary / "ngspice"
        fake.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
        fake.chmod(0o755)
    environ = dict(os.environ, PDK_ROOT=str(pdk_root), PATH=str(binary))
    for name, corner in (("FAKE_NGSPICE_CRASH", crash), ("FAKE_NGSPICE_GARBLE", garble)):
        environ.pop(name, None)
        if corner:
            environ[name] = corner
    command = [
        sys.executable, "-m", "nenwakefilter.procedure",
        "--jobs", "2",
        "--cells", *STANDIN_CELLS,
        "--include", STANDIN_TOP,
        "--folder", str(tmp_path / "trim"),
        *arguments,
    ]
    result = subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True, timeout=300)
    print(result.stderr.strip())
    return result


# Corner header

@pytest.mark.parametrize("name", sorted(EXPECTED_SECTIONS))
def test_header_loads_the_corner_sections(name):
    print(f"header of corner {name} on the stand-in kit")
    kit = find_kit({"PDK_ROOT": str(STANDIN_ROOT)})
    text = corner_header(find_corner(name), kit)
    assert header_sections(text) == list(zip(LIBRARIES, EXPECTED_SECTIONS[name]))
    for line in text.splitlines():
        if line.startswith(".lib"):
            assert Path(line.split()[1]).parent == kit / "libs.tech" / "ngspice" / "models"
    osdi = [line.split()[1] for line in text.splitlines() if line.startswith("pre_osdi")]
    assert [Path(path).name for path in osdi] == ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
    assert "set num_threads=1" in text.splitlines()
    assert ".temp 27" in text.splitlines() and ".param vdd=0.5" in text.splitlines()


def test_every_corner_has_a_header():
    assert sorted(corner.name for corner in CORNERS) == sorted(EXPECTED_SECTIONS)


def test_header_against_the_installed_kit():
    print("headers of the five corners on the kit under PDK_ROOT")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the PDK"
    kit = find_kit()
    for corner in CORNERS:
        assert header_sections(corner_header(corner, kit)) == list(zip(LIBRARIES, EXPECTED_SECTIONS[corner.name]))


def test_wrong_corner_is_refused():
    with pytest.raises(SetupError, match="no corner 'typical'"):
        find_corner("typical")


def test_missing_kit_is_refused(tmp_path):
    with pytest.raises(SetupError, match=f"no ihp-sg13g2 kit under {tmp_path / 'nokit'}"):
        find_kit({"PDK_ROOT": str(tmp_path / "nokit")})


def test_missing_section_is_refused(tmp_path):
    print("a kit whose cornerRES.lib lacks res_wcs")
    kit = tmp_path / "ihp-sg13g2"
    source = STANDIN_ROOT / "ihp-sg13g2"
    for path in source.rglob("*"):
        if path.is_file():
            target = kit / path.relative_to(source)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(path.read_text().replace(".lib res_wcs", ".lib res_other"))
    with pytest.raises(SetupError, match="has no section res_wcs"):
        corner_header(find_corner("ss"), find_kit({"PDK_ROOT": str(tmp_path)}))
    assert header_sections(corner_header(find_corner("ff"), find_kit({"PDK_ROOT": str(tmp_path)})))


# Figures and table

def test_figures_are_read_back():
    figures = read_figures("f0_hz = 4091.06\ncode = 5\ngain_db = -0.0398741\n")
    assert figures == {"f0_hz": 4091.06, "code": 5.0, "gain_db": -0.0398741}
    for text in ("f0_hz = 4091.06\nSegmentation fault\n", "f0_hz = nan\n", "f0_hz = 4e3\nf0_hz = 4e3\n", "", "q = two\n"):
        with pytest.raises(SimulationError):
            read_figures(text)


TWO_CHANNELS = (
    "f0_hz = 1952.4\ngain_db = -0.09\nq = 1.93\nreject_db = 17\ncode = 6\nf0_untrimmed_hz = 2683.9\n"
    "f0_code15_hz = 1386.5\nf0_4k_hz = 3904.8\ngain_4k_db = -0.02\nq_4k = 1.942\nreject_4k_db = 17.1\n"
    "code_4k = 5\nf0_untrimmed_4k_hz = 5366.5\nf0_code15_4k_hz = 2772\natten_4k_in_2k_db = 10\natten_2k_in_4k_db = 9.5\n"
)


def test_result_reads_both_channels():
    print("figures of the two-tone trim command, 4 kHz code 5 and 2 kHz code 6")
    result = parse_result(find_corner("tt"), TWO_CHANNELS)
    four, two = result.channels
    assert (four.channel, four.code, four.f0_hz, four.f0_untrimmed_hz, four.q) == ("4 kHz", 5, 3904.8, 5366.5, 1.942)
    assert (two.channel, two.code, two.f0_hz, two.f0_untrimmed_hz, two.q) == ("2 kHz", 6, 1952.4, 2683.9, 1.93)
    assert (four.gain_db, two.gain_db) == (-0.02, -0.09)


def test_result_needs_every_figure():
    corner = find_corner("tt")
    for text, message in (
        (TWO_CHANNELS.replace("q_4k = 1.942\n", ""), "no q_4k"),
        (TWO_CHANNELS.replace("gain_db = -0.09\n", ""), "no gain_db"),
        (TWO_CHANNELS.replace("code = 6", "code = 5.5"), "code = 5.5, which is not a trim code"),
        (TWO_CHANNELS.replace("code_4k = 5", "code_4k = 16"), "code_4k = 16, which is not a trim code"),
        (TWO_CHANNELS.replace("f0_hz = 1952.4", "f0_hz = -1952.4"), "f0_hz"),
        (TWO_CHANNELS + "ngspice 10002 -> quit\n", "unreadable"),
    ):
        with pytest.raises(CornerError, match=message):
            parse_result(corner, text)


def test_table_formatting():
    print("table of two corners against tests/cases/trim_table.md")
    results = [
        Result(
            find_corner("tt"),
            [Trimmed("4 kHz", 5366.51, 5, 4091.06, 1.93796, -0.0398741), Trimmed("2 kHz", 2683.93, 6, 1952.44, 1.9301, -0.0912)],
        ),
        Result(
            find_corner("ss"),
            [Trimmed("4 kHz", 3914.2, 0, 3914.2, 2.1234, 0.294), Trimmed("2 kHz", 1953.8, 0, 1953.8, 1.849, -0.4417)],
        ),
    ]
    assert table(results) == (CASES / "trim_table.md").read_text()


# Whole command on the stand-in simulator

def test_procedure_prints_every_corner(tmp_path):
    print("five corners of the two-tone top through the stand-in ngspice")
    result = procedure(tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == 2 + 2 * len(CORNERS)
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    assert [row[0] for row in rows] == ["tt", "tt", "ss", "ss", "ff", "ff", "sf", "sf", "fs", "fs"]
    assert [row[3] for row in rows] == ["4 kHz", "2 kHz"] * len(CORNERS)
    for row in rows:
        name, channel = row[0], row[3]
        untrimmed, code, trimmed, q, gain = float(row[4]), int(row[5]), float(row[6]), float(row[7]), float(row[8])
        scale = 1 if channel == "4 kHz" else 0.5
        print(f"{name}, {channel}: code {code}, f0 {trimmed} Hz")
        expected_code, expected_f0 = standin_choice(name, "4k" if channel == "4 kHz" else "2k")
        assert code == expected_code
        assert untrimmed == pytest.approx(STANDIN_UNTRIMMED[name] * scale, abs=0.5)
        assert trimmed == pytest.approx(expected_f0, abs=0.5)
        assert q == pytest.approx(2.0, abs=0.01)
        assert gain == pytest.approx(0.0, abs=0.01)
    assert "ss: picked code 0" in result.stderr
    assert "searching 16 trim codes of the 2k channel" in result.stderr
    assert ".lib" in (tmp_path / "trim" / "ff" / "header.spice").read_text()
    assert (tmp_path / "trim" / "ff" / "trim_2k.sp").is_file()


def test_procedure_runs_one_corner(tmp_path):
    result = procedure(tmp_path, "--corner", "ff")
    assert result.returncode == 0
    assert len(result.stdout.splitlines()) == 4 and "| ff " in result.stdout


@pytest.mark.parametrize("mode", ["crash", "garble"])
def test_failed_corner_fails_the_procedure(tmp_path, mode):
    print(f"the stand-in ngspice fails at ss ({mode})")
    result = procedure(tmp_path, **{mode: "ss"})
    assert result.returncode != 0
    assert result.stdout == ""
    last = result.stderr.strip().splitlines()[-1]
    assert last.startswith("trim failed at corner ss: ")
    assert ("stopped before finishing" if mode == "crash" else "NaN") in last
    assert "tt: done" in result.stderr


def test_wrong_corner_fails_the_procedure(tmp_path):
    result = procedure(tmp_path, "--corner", "typical")
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.strip() == "trim failed: no corner 'typical' (the corners are tt, ss, ff, sf, fs)"


def test_missing_kit_fails_the_procedure(tmp_path):
    result = procedure(tmp_path, pdk_root=tmp_path / "nokit")
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.strip().startswith(f"trim failed: no ihp-sg13g2 kit under {tmp_path / 'nokit'}")


def test_missing_ngspice_fails_the_procedure(tmp_path):
    result = procedure(tmp_path, ngspice=False)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.strip() == "trim failed: ngspice is not on PATH"


def test_missing_netlist_fails_the_procedure(tmp_path):
    result = procedure(tmp_path, "--cells", "tests/cases/absent.spice")
    assert result.returncode != 0 and result.stdout == ""
    assert "absent.spice is missing" in result.stderr
