# Header rewrite and condition parsing

import pytest

from nenwakefilter.spice import (
    ONE_CHANNEL,
    TWO_TONE,
    Condition,
    SetupError,
    Script,
    analyses,
    bit_levels,
    operating_point_recovery,
    rewrite_header,
    source_lines,
    write_deck,
)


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


def deck_lines(tmp_path, top, cload, tones=(4000.0,)):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n")
    netlist.write_text("* cells\n")
    condition = Condition(header, netlist, tmp_path, "tt", "tt", 0.5, 27.0, None, cload)
    return write_deck(condition, [netlist], "deck.sp", "title", top=top, tones=tones).read_text().splitlines()


def test_one_channel_deck_keeps_its_lines(tmp_path):
    print("one-channel deck, 0.9 pF on OUT")
    lines = deck_lines(tmp_path, ONE_CHANNEL, 9e-13)
    assert "CLOAD out 0 9e-13" in lines
    assert "VSRC src 0 dc 0.25 ac 1 sin(0.25 0.05 4000)" in lines
    assert "XDUT vdd 0 ibias in out vcm t0 t1 t2 t3 nenwakefilter" in lines
    assert not any(line.startswith(("CLOAD2", "VT4", "VTONE", ".option")) for line in lines)
    assert "* OUT unloaded" in deck_lines(tmp_path, ONE_CHANNEL, 0.0)


def test_two_tone_deck_loads_out2_with_the_condition(tmp_path):
    print("two-tone deck, 0.1 pF on OUT2 and tones at 2 and 4 kHz")
    lines = deck_lines(tmp_path, TWO_TONE, 1e-13, tones=(2000.0, 4000.0))
    assert "CLOAD out 0 5e-13" in lines
    assert "CLOAD2 out2 0 1e-13" in lines
    assert ".option noopiter" in lines
    assert "VSRC src src1 dc 0.25 ac 1 sin(0.25 0.05 2000)" in lines
    assert "VTONE1 src1 0 dc 0 sin(0 0.05 4000)" in lines
    assert "XDUT vdd 0 ibias in out out2 vcm t0 t1 t2 t3 t4 t5 t6 t7 nenwakefilter2" in lines
    assert sum(line.startswith("VT") and not line.startswith("VTONE") for line in lines) == 8
    assert "* OUT2 unloaded" in deck_lines(tmp_path, TWO_TONE, 0.0)
    assert "CLOAD out 0 5e-13" in deck_lines(tmp_path, TWO_TONE, 0.0)


def test_source_needs_a_tone():
    assert source_lines((4000.0,)) == ["VSRC src 0 dc 0.25 ac 1 sin(0.25 0.05 4000)"]
    with pytest.raises(SetupError):
        source_lines(())


def test_supply_sets_every_channel_code():
    print("codes 6 on T0 to T3 and 9 on T4 to T7 at 0.45 V")
    script = Script()
    script.set_supply(0.45, 6, 9)
    levels = [command.split()[-1] for command in script.commands if command.startswith("alter vt")]
    bits = [command.split()[1] for command in script.commands if command.startswith("alter vt")]
    assert script.commands[0] == "alter vvdd dc = 0.45"
    assert bits == [f"vt{bit}" for bit in range(8)]
    assert levels == ["0.0", "0.45", "0.45", "0.0", "0.45", "0.0", "0.0", "0.45"]

    script = Script()
    script.set_code(9, 0.5, first_bit=4)
    assert script.commands == ["alter vt4 dc = 0.5", "alter vt5 dc = 0.0", "alter vt6 dc = 0.0", "alter vt7 dc = 0.5"]
    with pytest.raises(SetupError):
        script.set_supply(0.5, 6, 16)


DOING = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
DYNAMIC_FAILED = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed"]
TRUE_DONE = ["Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
TRUE_FAILED = ["Note: Starting true gmin stepping", "Warning: True gmin stepping failed"]
SOURCE_FAILED = ["Note: Starting source stepping", "Warning: source stepping failed"]
TRANSIENT_DONE = ["Note: Transient op started", "Note: Transient op finished successfully"]


@pytest.mark.parametrize(
    "case, lines, expected",
    [
        ("plain", [DOING, "No. of Data Rows : 1"], "direct"),
        ("dynamic gmin", [DOING, "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"], "direct"),
        ("true gmin after dynamic", [DOING, *DYNAMIC_FAILED, *TRUE_DONE], "stepping"),
        ("transient after every stepping", [DOING, *DYNAMIC_FAILED, *TRUE_FAILED, *SOURCE_FAILED, *TRANSIENT_DONE], "transient"),
        ("every stepping failed", [DOING, *DYNAMIC_FAILED, *TRUE_FAILED, *SOURCE_FAILED], None),
        ("success before the last failure", [DOING, *TRUE_DONE, *DYNAMIC_FAILED], None),
    ],
)
def test_operating_point_recovery(case, lines, expected):
    print(f"operating point log: {case}")
    assert operating_point_recovery(lines) == expected


def test_recovery_is_judged_per_analysis():
    print("a failure in one analysis and a completed stepping in the next")
    lines = ["ngspice 1 -> op", DOING, *DYNAMIC_FAILED, *TRUE_FAILED, "ngspice 2 -> op", DOING, *DYNAMIC_FAILED, *TRUE_DONE]
    pieces = analyses(lines)
    assert [piece[0] for piece in pieces[1:]] == [DOING, DOING]
    assert pieces[0] == ["ngspice 1 -> op"]
    assert [operating_point_recovery(piece) for piece in pieces] == ["direct", None, "stepping"]
