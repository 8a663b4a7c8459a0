"""Table reader tests"""

from pathlib import Path

import numpy as np
import pytest

from tokavel.tables import MeasureError, read_table, write_table

CASES = Path(__file__).parent / "cases"


def test_ngspice_dc_sweep():
    table = read_table(CASES / "wrdata_dc.txt", ["vd", "ivdif"])
    print("test_tables: dc scale column", table.scale_name)
    assert table.scale_name == "v-sweep"
    assert len(table) == 5
    np.testing.assert_allclose(table.scale, [0, 0.25, 0.5, 0.75, 1.0])
    np.testing.assert_allclose(table["vd"], table.scale / 2)
    np.testing.assert_allclose(table["ivdif"], -table.scale / 2000)


def test_ngspice_transient():
    table = read_table(CASES / "wrdata_tran.txt", ["vd", "a16"])
    assert table.scale_name == "time"
    assert np.all(np.diff(table.scale) > 0)
    np.testing.assert_allclose(table["a16"], table["vd"], atol=1e-12)


def test_round_trip(tmp_path):
    path = tmp_path / "round.txt"
    time = np.array([0.0, 1e-12, 3e-12])
    write_table(path, ["time", "vd", "b0"], [time, [0.1, -0.2, 0.3], [0, 1.2, 0]])
    table = read_table(path, ["vd", "b0"])
    np.testing.assert_allclose(table["vd"], [0.1, -0.2, 0.3])
    np.testing.assert_allclose(table.scale, time)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_table(tmp_path / "absent.txt")


def test_missing_column():
    with pytest.raises(MeasureError, match="a17"):
        read_table(CASES / "wrdata_tran.txt", ["vd", "a17"])


def garble(tmp_path, line_number, replace):
    lines = (CASES / "wrdata_dc.txt").read_text().splitlines()
    lines[line_number] = replace(lines[line_number])
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("replace, message", [
    (lambda line: line.rsplit(None, 1)[0], "2 fields"),
    (lambda line: line + " 1.0e-3", "4 fields"),
    (lambda line: line.replace("-2.50000000e-04", "-2.5e-0x"), "column 'ivdif'"),
    (lambda line: line.replace("2.50000000e-01", "nan", 1), "column 'vd'"),
])
def test_garbled_row(tmp_path, replace, message):
    path = garble(tmp_path, 3, replace)
    with pytest.raises(MeasureError, match=message) as error:
        read_table(path)
    assert "garbled.txt:4" in str(error.value)


def test_header_without_names(tmp_path):
    path = garble(tmp_path, 0, lambda line: " 0.0 1.0 2.0")
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read_table(path)


def test_truncated_file(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time vd\n 0.0 0.1\n")
    with pytest.raises(MeasureError, match="fewer than two"):
        read_table(path)
