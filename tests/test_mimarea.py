# MIM area count

import pytest

from nenwakefilter import mimarea
from nenwakefilter.mimarea import AreaError, count, read_cells, total

from test_datasheet import CASES

CASE = CASES / "mim_cases.spice"


def write(folder, text: str):
    path = folder / "case.spice"
    path.write_text(text)
    return path


def test_count_known_case():
    print("two leaves of 100 and 20 um2 under a top with a 200 um2 device")
    groups = count(read_cells([CASE]), "pair_top")
    assert total(groups) == pytest.approx(2 * (100 + 20) + 200)
    sizes = {(group.cell, group.width_um, group.length_um): group.count for group in groups}
    assert sizes == {("leaf", 5.0, 4.0): 2, ("leaf", 10.0, 10.0): 2, ("pair_top", 10.0, 20.0): 1}


def test_count_project_tops():
    print("both tops of the project, against the slice and the VCM decoupling typed in")
    cells = read_cells(mimarea.NETLISTS)
    slice_um2 = 31.07 ** 2 + 15 * 7.85 ** 2
    decoupling_um2 = 2 * 57.7 ** 2
    slices = sum(1 for _, model, _ in cells["channel"] if model == "capbank")
    assert slices == sum(1 for _, model, _ in cells["channel2k"] if model == "capbank")
    one = total(count(cells, "nenwakefilter"))
    two = total(count(cells, "nenwakefilter2"))
    assert one == pytest.approx(slices * slice_um2 + decoupling_um2, rel=1e-9)
    assert two == pytest.approx(2 * slices * slice_um2 + decoupling_um2, rel=1e-9)
    assert two - one == pytest.approx(total(count(cells, "channel2k")), rel=1e-9)


def test_order_of_files_does_not_matter(tmp_path):
    print("the leaf in one file and the top in another, read in both orders")
    text = CASE.read_text()
    top, leaf = text.split(".subckt leaf")
    first = tmp_path / "top.spice"
    second = tmp_path / "leaf.spice"
    first.write_text(top)
    second.write_text(".subckt leaf" + leaf)
    forward = total(count(read_cells([first, second]), "pair_top"))
    backward = total(count(read_cells([second, first]), "pair_top"))
    assert forward == backward == pytest.approx(440)


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt top A\nXC A 0 cap_cmim w=10u\n.ends top\n", "without w and l"),
        (".subckt top A\nXC A 0 cap_cmim w=ten l=10u\n.ends top\n", "not a number"),
        (".subckt top A\nXC A 0 cap_cmim w=10u l=10u\n", "no .ends"),
        (".subckt top A\nXU A missing_cell\n.ends top\n", "neither a subcircuit"),
        (".subckt top A\nXU A top\n.ends top\n", "contains itself"),
        (".subckt top A\n.ends top\n.subckt top A\n.ends top\n", "defined twice"),
        ("XC A 0 cap_cmim w=10u l=10u\n", "outside a subcircuit"),
        (".subckt top A\nXC A 0 cap_cmim w=0 l=10u\n.ends top\n", "0 by 10 um"),
    ],
)
def test_garbled_netlists_fail(tmp_path, text, message):
    with pytest.raises(AreaError, match=message):
        count(read_cells([write(tmp_path, text)]), "top")


def test_missing_file_and_top_fail(tmp_path):
    with pytest.raises(AreaError, match="missing"):
        read_cells([tmp_path / "absent.spice"])
    with pytest.raises(AreaError, match="no subcircuit"):
        count(read_cells([CASE]), "absent_top")


def test_command_prints_totals(capsys):
    assert mimarea.main(["pair_top", "--netlist", str(CASE)]) == 0
    assert "| pair_top | total | | 5 | 440 |" in capsys.readouterr().out
    assert mimarea.main(["absent_top", "--netlist", str(CASE)]) == 1
