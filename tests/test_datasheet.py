from pathlib import Path

import pytest

from dublo.datasheet import DatasheetError, read_values, summarize, table_line

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "datasheet_values.csv"


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no file"):
        read_values(tmp_path / "values.csv")


def test_a_missing_row_fails():
    rows = read_values(GOOD)
    with pytest.raises(DatasheetError, match="no row pushing"):
        summarize(rows, "pushing")


def test_an_unread_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(GOOD.read_text() + "amplitude,tt vdd=0.6,about one,V,layout\n")
    with pytest.raises(DatasheetError, match="not a number"):
        read_values(path)


def test_the_first_comment_line_is_skipped_and_a_row_gives_min_typ_max():
    rows = read_values(GOOD)
    assert sorted(rows) == ["amplitude", "startup", "typical"]
    startup = summarize(rows, "startup")
    assert (startup.least, startup.typical, startup.greatest) == (13.5, 16, 24.5)  # typ: mean of the tt samples
    assert startup.measured_at == "3 corners, 2 samples each, VDDC 0.6 V"
    line = table_line("Start-up t90", "startup", startup, "at most 50", "extracted core", "met")
    assert line == ("| Start-up t90 (`startup`) | 13.5 | 16 | 24.5 | ns | at most 50 "
                    "| 3 corners, 2 samples each, VDDC 0.6 V | extracted core | met |")


def test_a_row_measured_only_away_from_tt_has_no_typical(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstart_margin,ss_cold vdd=0.57,67.186,ns,schematic\n")
    margin = summarize(read_values(path), "start_margin")
    line = table_line("Start margin", "start_margin", margin, "at most 50", "extracted core", "unmet")
    assert "| 67.186 | — | 67.186 |" in line
