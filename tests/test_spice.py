# Header rewrite and condition parsing

import pytest

from nenwakefilter.spice import Condition, SetupError, Script, bit_levels, rewrite_header


def test_rewrite_keeps_other_lines_in_order():
    print("rewriting a header for the search")
    header = "\n".join(
        [
            ".lib /kit/cornerMOSlv.lib mos_ss_mismatch",
            ".option seed=12 reltol=1e-3",
            ".TEMP 70",
            ".param vdd=0.45",
            ".param rcorner=1 vdd = {0.9/2} vddx=3",
            "+ extra=2",
            ".param vddnom=0.5",
            ".lib /kit/cornerRES.lib res_wcs_mismatch",
        ]
    )
    lines = rewrite_header(header).splitlines()
    assert lines[0] == ".lib /kit/cornerMOSlv.lib mos_ss_mismatch"
    assert lines[1] == ".option seed=12 reltol=1e-3"
    assert lines[2].split() == [".param", "rcorner=1", "vddx=3", "extra=2"]
    assert lines[3] == ".param vddnom=0.5"
    assert lines[4] == ".lib /kit/cornerRES.lib res_wcs_mismatch"
    assert len(lines) == 5


def test_condition_from_environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* cells\n")
    environ = {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_VDD": "0.45",
        "SIGNOFF_TEMP": "0",
        "SIGNOFF_SEED": "",
    }
    condition = Condition.from_environment(environ)
    assert condition.vdd == 0.45 and condition.temp == 0.0
    assert condition.seed is None
    assert condition.cload == 0.5e-12
    assert not condition.is_search_point

    environ["SIGNOFF_CLOAD"] = "1e-12"
    environ["SIGNOFF_SEED"] = "4"
    condition = Condition.from_environment(environ)
    assert condition.cload == 1e-12 and condition.seed == 4

    environ["SIGNOFF_CLOAD"] = "0"
    assert Condition.from_environment(environ).cload == 0.0
    environ["SIGNOFF_CLOAD"] = "-1e-12"
    with pytest.raises(SetupError, match="negative"):
        Condition.from_environment(environ)
    environ["SIGNOFF_CLOAD"] = "1e-12"

    for name, value in (("SIGNOFF_VDD", "half"), ("SIGNOFF_HEADER", str(tmp_path / "absent"))):
        broken = dict(environ, **{name: value})
        with pytest.raises(SetupError):
            Condition.from_environment(broken)
    del environ["SIGNOFF_TEMP"]
    with pytest.raises(SetupError, match="SIGNOFF_TEMP"):
        Condition.from_environment(environ)


def test_trim_bits_put_msb_on_t3():
    assert bit_levels(8, 0.5) == [0.0, 0.0, 0.0, 0.5]
    assert bit_levels(5, 0.45) == [0.45, 0.0, 0.45, 0.0]
    with pytest.raises(SetupError):
        bit_levels(16, 0.5)


def test_script_tracks_analysis_temperatures():
    script = Script()
    script.set_temperature(70)
    script.align_input(-0.025, "check.dat", sine=True)
    script.analysis("tran 1e-06 0.003 0 1e-06")
    assert script.temperatures == [70, 70, 70, 70]
    assert "option temp=70.0" in script.commands
    assert script.outputs == ["check.dat"]
