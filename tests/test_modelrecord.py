# Model record tables

import csv

import pytest

from nenwakefilter.modelrecord import COLUMNS, TEMPERATURES, RecordError, read_rows, report


def full_rows():
    return [(temp, code, 5400.0 / (1 + 0.046 * code) * (1 + 0.0025 * (temp - 27)), 2.0 + 0.001 * code, 0.01 * code)
            for temp in TEMPERATURES for code in range(16)]


def write_rows(path, rows, columns=COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    return path


def test_rows_read_back_and_report(tmp_path):
    print("48 rows read back, code 5 at 27 C in the report")
    rows = read_rows(write_rows(tmp_path / "table.csv", full_rows()))
    assert len(rows) == 48
    text = report({"tt": rows}, "abc1234", "2026-12-25")
    line = next(line for line in text.splitlines() if line.startswith("| 5 |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    f0_27 = 5400.0 / (1 + 0.046 * 5)
    assert float(cells[2]) == pytest.approx(f0_27, abs=0.1)
    assert float(cells[1]) < float(cells[2]) < float(cells[3])
    assert float(cells[4]) == pytest.approx(2.005, abs=1e-3)
    assert float(cells[5]) == pytest.approx(0.05, abs=0.01)
    assert "from the Verilog-A model, not from the transistors" in text


@pytest.mark.parametrize("case", ["missing row", "repeated row", "garbled value", "negative f0", "wrong columns", "no file"])
def test_rows_rejected(tmp_path, case):
    rows = full_rows()
    columns = COLUMNS
    if case == "missing row":
        rows = rows[:-1]
    elif case == "repeated row":
        rows = rows + rows[:1]
    elif case == "garbled value":
        rows[3] = (rows[3][0], rows[3][1], "4k", rows[3][3], rows[3][4])
    elif case == "negative f0":
        rows[7] = (rows[7][0], rows[7][1], -1.0, rows[7][3], rows[7][4])
    elif case == "wrong columns":
        columns = ("temp_c", "code", "gain_db", "q", "f0_hz")
    path = tmp_path / "table.csv"
    if case != "no file":
        write_rows(path, rows, columns)
    with pytest.raises(RecordError):
        read_rows(path)
