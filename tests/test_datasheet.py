import math
import re
from pathlib import Path

import pytest

from dublo.datasheet import (PINS, DatasheetError, netlist_words, outline, pin_edges, power_up, read_lef, read_table,
                             read_values, status_word, summarize)

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "datasheet_values.csv"
LEF = CASES / "datasheet_dublo.lef"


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


# THE MACRO'S LEF
def test_the_lef_gives_the_size_and_each_pin_on_its_edge():
    macro = read_lef(LEF)
    assert (macro.name, macro.width, macro.height) == ("dublo", 116.79, 270.17)
    assert pin_edges(macro, "TP") == [("top", "met5", pytest.approx(31.685))]
    assert pin_edges(macro, "CLKN") == [("bottom", "met3", pytest.approx(111.815))]
    assert pin_edges(macro, "TRIM0") == [("left", "met2", pytest.approx(157.96))]
    assert pin_edges(macro, "F8") == [("right", "met3", pytest.approx(20.185))]
    assert pin_edges(macro, "VDDB") == [("bottom", "met5", pytest.approx(8.555))]
    assert pin_edges(macro, "VDDC") == [("left", "met4", pytest.approx(156.36)),
                                        ("right", "met4", pytest.approx(156.36))]


def test_the_outline_section_lists_every_pin_in_order():
    lines = outline(LEF)
    assert "116.790 um wide and 270.170 um high, 0.031553 mm2" in lines[2]
    rows = [line for line in lines if line.startswith("| ")][1:]
    assert [row.split()[1] for row in rows] == PINS
    assert "| F8 | right | met3 | 20.185 |" in rows
    assert "| VSS | bottom and left | met5 | 1.500 on the bottom, 0.920 on the left |" in rows


def test_a_pin_missing_from_the_lef_fails(tmp_path):
    path = tmp_path / "dublo.lef"
    path.write_text(re.sub(r"  PIN F8\n.*?  END F8\n", "", LEF.read_text(), flags=re.S))
    with pytest.raises(DatasheetError, match="no PIN F8"):
        outline(path)


@pytest.mark.parametrize("old, new, message", [
    ("RECT 29.685 265.870 33.685 270.170 ;", "RECT 29.685 265.870 33.685 ;", "cannot read"),
    ("RECT 29.685 265.870 33.685 270.170 ;", "RECT 29.685 265.870 33.685 270.17O ;", "cannot read"),
    ("SIZE 116.790 BY 270.170 ;", "", "no SIZE"),
    ("RECT 29.685 265.870 33.685 270.170 ;", "RECT 29.685 200.000 33.685 210.000 ;", "PIN TP touches no edge"),
])
def test_a_garbled_lef_fails(tmp_path, old, new, message):
    path = tmp_path / "dublo.lef"
    path.write_text(LEF.read_text().replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        outline(path)


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no file"):
        read_lef(tmp_path / "dublo.lef")


def test_netlist_words_name_the_block_of_a_block_bench():
    assert netlist_words("dublo", "buffer", "configured") == "extracted dublo_buffer alone"
    assert netlist_words("dublo", "typ", "configured") == "the extracted macro"
    assert netlist_words("trim", "carry", "layout") == "extracted dublo_trim, other blocks schematic"


# POWER-UP SECTION
def test_the_power_up_section_gives_the_hold_supply_of_each_corner(tmp_path):
    (tmp_path / "hold_summary.csv").write_text("# generated\ncorner,lowest_hold_v\ntt,0.480\nss_cold,0.520\nff_hot,0.440\n")
    text = "\n".join(power_up(tmp_path))
    assert "0.48 V at tt, 0.52 V at ss_cold, 0.44 V at ff_hot" in text


def test_a_hold_record_without_a_corner_fails(tmp_path):
    (tmp_path / "hold_summary.csv").write_text("corner,lowest_hold_v\ntt,0.480\nss_cold,0.520\n")
    with pytest.raises(DatasheetError, match="corners"):
        power_up(tmp_path)
