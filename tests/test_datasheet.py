import math
from pathlib import Path

import pytest

from dublo.datasheet import DatasheetError, read_table, read_values, status_word, summarize

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "datasheet_values.csv"


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no file"):
        read_values(tmp_path / "values.csv")


def test_a_missing_row_fails():
    with pytest.raises(DatasheetError, match="no row pushing"):
        summarize(read_values(GOOD), "pushing")


def test_an_unread_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(GOOD.read_text() + "amplitude,tt vdd=0.6,about one,V,layout\n")
    with pytest.raises(DatasheetError, match="not a number"):
        read_values(path)


def test_the_comment_line_is_skipped_and_typ_is_the_mean_of_the_tt_samples():
    rows = read_values(GOOD)
    assert sorted(rows) == ["amplitude", "startup", "typical"]
    startup = summarize(rows, "startup")
    assert startup.typical == 16
    assert startup.measured_at == "3 corners, 2 samples each, VDDC 0.6 V"
    assert startup.netlist == "schematic"


def test_a_row_measured_only_away_from_tt_has_no_typical(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstart_margin,ss_cold vdd=0.57,67.186,ns,layout\n")
    margin = summarize(read_values(path), "start_margin")
    assert math.isnan(margin.typical)
    assert margin.measured_at == "ss_cold, VDDC 0.57 V"


def test_a_row_on_two_netlists_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntypical,tt,2.41,GHz,layout\ntypical,ss_cold,2.40,GHz,schematic\n")
    with pytest.raises(DatasheetError, match="simulated on"):
        summarize(read_values(path), "typical")


def test_status_words_in_both_directions():
    assert status_word("missed on the schematic", "step") == "unmet"
    assert status_word("met (stretch)", "phase_noise") == "met (stretch)"
    with pytest.raises(DatasheetError, match="cannot read the status"):
        status_word("passed", "step")


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst |\n|---|---|---|\n")
    with pytest.raises(DatasheetError, match="header"):
        read_table(path)
