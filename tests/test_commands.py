# Command benches on stand-in channels

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nenwakefilter import window

ROOT = Path(__file__).resolve().parents[1]
STANDIN = "tests/cases/standin_filter.spice"
BROKEN = "tests/cases/broken_filter.spice"
OSDI = ("psp103.osdi", "r3_cmc.osdi", "psp103_nqs.osdi", "mosvar.osdi")
BASE_CAPACITANCE = 105.6
LSB_CAPACITANCE = 2.455
TRIM_FIGURES = ["f0_hz", "gain_db", "q", "reject_db", "code", "f0_untrimmed_hz", "f0_code15_hz"]


def kit() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    assert root, "PDK_ROOT must point at the PDK"
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert path.is_dir(), f"{path} is missing"
    return path


def environment(folder: Path, vdd=0.5, temp=27, seed=None, mismatch=False, extra=None) -> dict:
    """SIGNOFF_* variables, a header from the PDK and an init file that loads its OSDI models."""
    models = kit() / "models"
    init = folder / "init"
    init.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit() / 'osdi' / name}" for name in OSDI]
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")

    suffix = "_mismatch" if mismatch else ""
    header = [
        f".lib {models / 'cornerMOSlv.lib'} mos_tt{suffix}",
        f".lib {models / 'cornerRES.lib'} res_typ{suffix}",
        f".lib {models / 'cornerCAP.lib'} cap_typ{suffix}",
        f".option seed={seed}" if seed is not None else "* no seed",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".param corner_tag=1",
    ]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "netlist.spice").write_text("* leaf cells are not used by the stand-in\n")
    environ = dict(
        os.environ,
        SIGNOFF_HEADER=str(folder / "header.spice"),
        SIGNOFF_NETLIST=str(folder / "netlist.spice"),
        SIGNOFF_DIR=str(folder / "run"),
        SIGNOFF_CORNER="tt",
        SIGNOFF_PROCESS="tt",
        SIGNOFF_VDD=str(vdd),
        SIGNOFF_TEMP=str(temp),
        SIGNOFF_SEED="" if seed is None else str(seed),
        SPICE_USERINIT_DIR=str(init),
        OMP_NUM_THREADS="1",
        OPENBLAS_NUM_THREADS="1",
    )
    environ.update(extra or {})
    return environ


def command(name, environ, include=STANDIN):
    result = subprocess.run(
        [sys.executable, "-m", f"nenwakefilter.{name}", "--include", include],
        cwd=ROOT,
        env=environ,
        capture_output=True,
        text=True,
        timeout=300,
    )
    print(result.stderr.strip())
    figures = []
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures.append((key, float(value)))
    return result.returncode, figures, result.stderr


def expected_code(f0_untrimmed: float, label: str = "4k") -> int:
    """Code of the trim window at tt when only the trim capacitance scales f0, as in the stand-in."""
    values = [f0_untrimmed * BASE_CAPACITANCE / (BASE_CAPACITANCE + code * LSB_CAPACITANCE) for code in range(16)]
    return window.choose(values, window.ratios_for("tt", label), window.BOUNDS[label]).code


def lone_resistor_ratio(folder: Path, environ) -> float:
    """R(27 C) over R(70 C) of a lone rhigh, with the temperature changed in the control script."""
    deck = folder / "resistor.sp"
    deck.write_text(
        "\n".join(
            [
                "* lone rhigh over temperature",
                f".lib {kit() / 'models' / 'cornerRES.lib'} res_typ",
                "V1 a 0 dc 0.5",
                "XR1 a 0 0 rhigh w=0.5u l=100u",
                ".control",
                "option temp=27",
                "op",
                "print -i(v1)",
                "option temp=70",
                "op",
                "print -i(v1)",
                ".endc",
                ".end",
            ]
        )
        + "\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environ, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    assert temps == [27.0, 70.0]
    currents = [float(value) for value in re.findall(r"-i\(v1\) = (\S+)", log)]
    assert len(currents) == 2
    return currents[1] / currents[0]


def test_trim_picks_code_and_repeats_with_seed(tmp_path):
    print("trim on the stand-in with mismatch, seed 11 twice and seed 12 once")
    runs = []
    for index, seed in enumerate((11, 11, 12)):
        environ = environment(tmp_path / f"seed{index}", seed=seed, mismatch=True)
        code, figures, _ = command("trim", environ)
        assert code == 0
        assert [name for name, _ in figures] == TRIM_FIGURES
        runs.append(dict(figures))
    for figures in runs:
        print(f"code {figures['code']:.0f}, f0 {figures['f0_hz']:.1f} Hz, q {figures['q']:.4f}")
        assert figures["code"] == expected_code(figures["f0_untrimmed_hz"])
        assert abs(figures["f0_hz"] - 4000) < 50
        ratio = BASE_CAPACITANCE / (BASE_CAPACITANCE + 15 * LSB_CAPACITANCE)
        assert figures["f0_code15_hz"] == pytest.approx(figures["f0_untrimmed_hz"] * ratio, rel=1e-3)
        assert figures["q"] == pytest.approx(2.0, abs=0.1)
        assert figures["gain_db"] == pytest.approx(0.0, abs=0.3)
    assert runs[0]["q"] == runs[1]["q"]
    assert runs[0]["f0_hz"] == runs[1]["f0_hz"]
    assert runs[2]["q"] != runs[0]["q"]


def test_trim_typical_values(tmp_path):
    print("trim on the stand-in at the typical corner")
    code, figures, _ = command("trim", environment(tmp_path))
    assert code == 0
    figures = dict(figures)
    assert figures["code"] == 7 == expected_code(figures["f0_untrimmed_hz"])
    assert figures["f0_hz"] == pytest.approx(3999.0, rel=2e-3)
    assert figures["q"] == pytest.approx(2.0, rel=1e-2)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["reject_db"] == pytest.approx(10 * math.log10(1 + 4 * (0.25 - 4) ** 2), abs=0.3)

    # Align IN once with three operating points, then sweep the 16 codes
    log = (tmp_path / "run" / "trim.log").read_text()
    assert log.count("Doing analysis at TEMP") == 3 + 16
    assert (tmp_path / "run" / "search_dc.dat").is_file()


def test_trim_measures_at_the_condition_temperature(tmp_path):
    print("trim at 70 C against a lone rhigh resistor")
    typical = dict(command("trim", environment(tmp_path / "typical"))[1])
    environ = environment(tmp_path / "hot", temp=70)
    ratio = lone_resistor_ratio(tmp_path, environ)
    tc = (1 / ratio - 1) / 43
    print(f"rhigh changes by {tc * 1e6:.0f} ppm/K from 27 to 70 C")
    assert -2600e-6 < tc < -2000e-6
    code, figures, _ = command("trim", environ)
    assert code == 0
    hot = dict(figures)
    assert hot["code"] == typical["code"] == 7
    assert hot["f0_untrimmed_hz"] == typical["f0_untrimmed_hz"]
    assert hot["f0_hz"] / typical["f0_hz"] == pytest.approx(ratio, rel=2e-3)
    log = (tmp_path / "hot" / "run" / "trim.log").read_text()
    assert "Doing analysis at TEMP = 70.000000" in log


def test_trim_prints_its_window(tmp_path):
    code, figures, errors = command("trim", environment(tmp_path))
    assert code == 0
    assert re.search(r"picked code 7, window \d+\.\d to \d+\.\d Hz at 27 C and 0.5 V, margin \+", errors)


@pytest.mark.parametrize("process, message", [("", "SIGNOFF_PROCESS is not set"), ("xx", "no process corner 'xx'")])
def test_trim_without_its_ratios_fails(tmp_path, process, message):
    print(f"trim with SIGNOFF_PROCESS={process!r}")
    code, figures, errors = command("trim", environment(tmp_path, extra={"SIGNOFF_PROCESS": process}))
    assert code != 0 and figures == []
    assert message in errors


def test_trim_low_supply_keeps_code(tmp_path):
    print("trim at 0.45 V holds the code from 0.5 V")
    code, figures, _ = command("trim", environment(tmp_path, vdd=0.45))
    assert code == 0
    assert dict(figures)["code"] == 7


def test_tone_on_standin(tmp_path):
    print("tone on the stand-in at the typical corner")
    environ = environment(tmp_path, extra={"SIGNOFF_CLOAD": "1e-12"})
    code, figures, _ = command("tone", environ)
    assert code == 0
    assert [name for name, _ in figures] == [
        "passband_db",
        "passband_db",
        "passband_low_db",
        "passband_high_db",
        "vcm_ripple_uv",
    ]
    values = dict(figures[2:])
    assert values["passband_low_db"] == pytest.approx(0.0, abs=0.05)
    assert values["passband_high_db"] == pytest.approx(0.0, abs=0.05)
    assert 0 <= values["vcm_ripple_uv"] < 1

    # Check the input DC of both runs and the load
    run = tmp_path / "run"
    for name, offset in (("low", -0.025), ("high", 0.025)):
        rows = (run / f"tone_{name}_dc.dat").read_text().splitlines()
        check_in, check_vcm = (float(value) for value in rows[1].split()[1:])
        assert check_in - check_vcm == pytest.approx(offset, abs=1e-3)
    assert "CLOAD out 0 1e-12" in (run / "tone.sp").read_text()


def test_ngspice_error_fails(tmp_path):
    print("trim on a stand-in that refers to a missing cell")
    code, figures, stderr = command("trim", environment(tmp_path), include=BROKEN)
    assert code != 0
    assert figures == []
    assert "ngspice reported" in stderr


def test_missing_include_fails(tmp_path):
    code, figures, stderr = command("trim", environment(tmp_path), include="tests/cases/absent.spice")
    assert code != 0 and figures == []
    assert "missing" in stderr


FAKE = '''#!{python}
# Fake ngspice answering in pipe mode
import sys
mode = {mode!r}
temp = 27.0
if mode == "crash":
    sys.exit(1)
print("Circuit: fake", flush=True)
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "option" and words[1].startswith("temp="):
        temp = float(words[1][5:])
    elif words[0] in ("op", "ac", "tran"):
        shown = temp + 5 if mode == "wrongtemp" else temp
        print(f"Doing analysis at TEMP = {{shown:f}} and TNOM = 27.000000", flush=True)
    elif words[0] == "wrdata" and mode != "absent":
        names = " ".join(["scale"] + words[2:])
        rows = [" ".join(["1.0e+00"] * (len(words) - 1))] * 3
        if mode == "truncated":
            rows[-1] = "1.0e+00"
        elif mode == "text":
            rows[1] = rows[1].replace("1.0e+00", "oops", 1)
        open(words[1], "w").write(names + "\\n" + "\\n".join(rows) + "\\n")
    elif words[0] == "quit":
        break
'''


@pytest.mark.parametrize(
    "mode, message",
    [
        ("absent", "missing"),
        ("truncated", "truncated"),
        ("text", "text where a number belongs"),
        ("crash", "stopped before finishing"),
        ("wrongtemp", "ran at 32 C instead of 27 C"),
    ],
)
def test_bad_ngspice_output_fails(tmp_path, mode, message):
    print(f"trim against a fake ngspice: {mode}")
    binary = tmp_path / "bin"
    binary.mkdir()
    fake = binary / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable, mode=mode))
    fake.chmod(0o755)
    environ = environment(tmp_path, temp=70, extra={"PATH": f"{binary}{os.pathsep}{os.environ['PATH']}"})
    assert shutil.which("ngspice", path=environ["PATH"]) == str(fake)
    code, figures, stderr = command("trim", environ)
    assert code != 0
    assert figures == []
    assert message in stderr


# Two-tone top

TWO_TONE_STANDIN = "tests/cases/standin_two_tone.spice"
TWO_TONE_BROKEN = "tests/cases/broken_two_tone.spice"
TRIM_2K_FIGURES = [
    "f0_hz",
    "gain_db",
    "q",
    "reject_db",
    "code",
    "f0_untrimmed_hz",
    "f0_code15_hz",
    "f0_4k_hz",
    "gain_4k_db",
    "q_4k",
    "reject_4k_db",
    "code_4k",
    "f0_untrimmed_4k_hz",
    "f0_code15_4k_hz",
    "atten_4k_in_2k_db",
    "atten_2k_in_4k_db",
]


def octave_loss(ratio: float, q: float = 2.0) -> float:
    return 10 * math.log10(1 + q ** 2 * (ratio - 1 / ratio) ** 2)


def test_trim_2k_picks_both_codes(tmp_path):
    print("trim_2k on the two-tone stand-in, 1 pF on OUT2")
    environ = environment(tmp_path, extra={"SIGNOFF_CLOAD": "1e-12"})
    code, figures, _ = command("trim_2k", environ, include=TWO_TONE_STANDIN)
    assert code == 0
    assert [name for name, _ in figures] == TRIM_2K_FIGURES
    values = dict(figures)
    print(f"codes {values['code_4k']:.0f} and {values['code']:.0f}, f0 {values['f0_4k_hz']:.1f} and {values['f0_hz']:.1f} Hz")

    # The doubled capacitors halve f0 at every code, so both searches land on code 7
    assert values["code_4k"] == 7 == expected_code(values["f0_untrimmed_4k_hz"])
    assert values["code"] == 7 == expected_code(values["f0_untrimmed_hz"], "2k")
    assert values["f0_4k_hz"] == pytest.approx(3999.0, rel=2e-3)
    assert values["f0_hz"] == pytest.approx(values["f0_4k_hz"] / 2, rel=2e-3)
    assert values["f0_untrimmed_hz"] == pytest.approx(values["f0_untrimmed_4k_hz"] / 2, rel=2e-3)
    assert values["f0_code15_hz"] == pytest.approx(values["f0_code15_4k_hz"] / 2, rel=2e-3)
    for name in ("q", "q_4k"):
        assert values[name] == pytest.approx(2.0, rel=1e-2)
    for name in ("gain_db", "gain_4k_db"):
        assert values[name] == pytest.approx(0.0, abs=0.05)
    assert values["reject_db"] == pytest.approx(octave_loss(0.25), abs=0.3)
    assert values["reject_4k_db"] == pytest.approx(octave_loss(0.25), abs=0.3)
    assert values["atten_4k_in_2k_db"] == pytest.approx(octave_loss(4000 / values["f0_hz"]), abs=0.1)
    assert values["atten_2k_in_4k_db"] == pytest.approx(octave_loss(values["f0_4k_hz"] / 2000), abs=0.1)

    # Only OUT2 takes the condition's load
    deck = (tmp_path / "run" / "trim_2k.sp").read_text().splitlines()
    assert "CLOAD out 0 5e-13" in deck
    assert "CLOAD2 out2 0 1e-12" in deck
    assert (tmp_path / "run" / "search_2k_ac_15.dat").is_file()

    # One alignment for both searches, and only the 4 kHz channel swept again at the search point
    log = (tmp_path / "run" / "trim_2k.log").read_text()
    assert log.count("Doing analysis at TEMP") == 3 + 16 + 16 + 1


def test_trim_2k_holds_the_codes_at_the_condition(tmp_path):
    print("trim_2k on the two-tone stand-in at 70 C and 0.45 V")
    environ = environment(tmp_path, vdd=0.45, temp=70)
    code, figures, _ = command("trim_2k", environ, include=TWO_TONE_STANDIN)
    assert code == 0
    values = dict(figures)
    assert values["code_4k"] == values["code"] == 7
    log = (tmp_path / "run" / "trim_2k.log").read_text()
    assert "Doing analysis at TEMP = 70.000000" in log
    assert "alter vt7 dc = 0.0" in log and "alter vt6 dc = 0.45" in log
    assert log.count("Doing analysis at TEMP") == 3 + 16 + 16 + 3 + 2


def test_tone_2k_on_standin(tmp_path):
    print("tone_2k on the two-tone stand-in at the typical corner")
    code, figures, _ = command("tone_2k", environment(tmp_path), include=TWO_TONE_STANDIN)
    assert code == 0
    assert [name for name, _ in figures] == [
        "passband_db",
        "passband_db",
        "passband_low_db",
        "passband_high_db",
        "passband_4k_low_db",
        "passband_4k_high_db",
        "vcm_ripple_uv",
    ]
    values = dict(figures[2:])

    # The trimmed channels sit at 1999.5 and 3999 Hz, a hair from their tones
    for name in ("passband_low_db", "passband_high_db", "passband_4k_low_db", "passband_4k_high_db"):
        assert values[name] == pytest.approx(0.0, abs=0.05)
    assert 0 <= values["vcm_ripple_uv"] < 1

    run = tmp_path / "run"
    for name, offset in (("low", -0.025), ("high", 0.025)):
        rows = (run / f"tone_{name}_dc.dat").read_text().splitlines()
        check_in, check_vcm = (float(value) for value in rows[1].split()[1:])
        assert check_in - check_vcm == pytest.approx(offset, abs=1e-3)
    deck = (run / "tone_2k.sp").read_text()
    assert "sin(0.25 0.05 2000)" in deck and "VTONE1 src1 0 dc 0 sin(0 0.05 4000)" in deck


@pytest.mark.parametrize("name", ["trim_2k", "tone_2k"])
def test_two_tone_commands_fail_on_a_broken_top(tmp_path, name):
    print(f"{name} on a stand-in that refers to a missing cell, then on a missing file")
    code, figures, stderr = command(name, environment(tmp_path / "broken"), include=TWO_TONE_BROKEN)
    assert code != 0 and figures == []
    assert "ngspice reported" in stderr
    code, figures, stderr = command(name, environment(tmp_path / "absent"), include="tests/cases/absent.spice")
    assert code != 0 and figures == []
    assert "missing" in stderr


def test_trim_2k_fails_on_the_one_channel_top(tmp_path):
    print("trim_2k against the one-channel stand-in, which has no OUT2")
    code, figures, stderr = command("trim_2k", environment(tmp_path), include=STANDIN)
    assert code != 0 and figures == []
