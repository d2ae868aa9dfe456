import pytest

from dublo import boost
from dublo.waveform import MeasurementError, read_wrdata_vectors


def run_folder(root, name, vdd, log):
    """A run folder as signoff writes it: run.sp with the row's parameters, run.log with the deck's prints."""
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at ss, {vdd} V, 0 C, res high, cap high\n.include x.spice\n.param vdd={vdd}\n"
                                   f".param vddb=1.62\n.include cells.spice\n")
    (folder / "run.log").write_text(log)
    return folder


# LOWEST SUPPLY
def test_lowest_supply_is_the_bottom_of_the_run_that_meets():
    points = [(0.44, None), (0.46, 80.0), (0.48, 40.0), (0.5, 30.0), (0.55, 20.0)]
    assert boost.lowest_supply(points, lambda t90: t90 is not None and t90 <= 50) == 0.48


def test_a_miss_above_a_met_supply_ends_the_run():
    points = [(0.44, 40.0), (0.46, 60.0), (0.5, 30.0)]
    assert boost.lowest_supply(points, lambda t90: t90 is not None and t90 <= 50) == 0.5


def test_no_supply_meets():
    assert boost.lowest_supply([(0.5, None), (0.55, 51.0)], lambda t90: t90 is not None and t90 <= 50) is None


# RUN FOLDERS
def test_start_margin_reads_each_corner_and_skips_the_slow_rail(tmp_path):
    run_folder(tmp_path, "ss_cold_from_op_0_vdd_0.5", 0.5, "amp_v = 0.9\nt90_ns = 3.000000e+01\n")
    run_folder(tmp_path, "ss_cold_from_op_0_vdd_0.46", 0.46, "amp_v = 1.3e-02\n")
    slow = run_folder(tmp_path, "ss_cold_from_op_1_vdd_0.55", 0.55, "amp_v = 0.9\nt90_ns = 7.0\n")
    (slow / "run.sp").write_text((slow / "run.sp").read_text() + ".param from_op=1\n")
    run_folder(tmp_path, "tt_from_op_0_vdd_0.46", 0.46, "amp_v = 0.9\nt90_ns = 2.0e+01\n")
    result = boost.start_margin(tmp_path)
    assert result["ss_cold"] == ([(0.46, None), (0.5, 30.0)], 0.5)
    assert result["tt"] == ([(0.46, 20.0)], 0.46)


def test_a_folder_of_another_corner_is_refused(tmp_path):
    run_folder(tmp_path, "nokit_vdd_0.5", 0.5, "t90_ns = 30\n")
    with pytest.raises(boost.RecordError):
        boost.start_margin(tmp_path)


def test_a_run_without_its_log_is_refused(tmp_path):
    folder = run_folder(tmp_path, "tt_vdd_0.5", 0.5, "")
    (folder / "run.log").unlink()
    with pytest.raises(boost.RecordError):
        boost.hold_margin(tmp_path)


def test_a_figure_printed_twice_is_refused(tmp_path):
    run_folder(tmp_path, "tt_vdd_0.5", 0.5, "last_edge_ns = 104\namp_min_v = 0.5\namp_min_v = 0.6\n")
    with pytest.raises(boost.RecordError):
        boost.hold_margin(tmp_path)


def test_a_stopped_core_holds_nothing_and_a_crash_is_refused(tmp_path):
    run_folder(tmp_path, "tt_vdd_0.5", 0.5, "last_edge_ns = 62\n")
    run_folder(tmp_path, "tt_vdd_0.6", 0.6, "last_edge_ns = 104\namp_min_v = 0.8\n")
    assert boost.hold_margin(tmp_path)["tt"] == ([(0.5, None), (0.6, 0.8)], 0.6)
    run_folder(tmp_path, "tt_vdd_0.45", 0.45, "last_edge_ns = 104\namp_min_v = 1e-08\nError: measure  f8_start  when(WHEN) : out of interval\n")
    assert boost.hold_margin(tmp_path)["tt"][1] == 0.6
    run_folder(tmp_path, "tt_vdd_0.7", 0.7, "Error: no such vector\n")
    with pytest.raises(boost.RecordError):
        boost.hold_margin(tmp_path)


def test_the_header_stops_before_the_parameters(tmp_path):
    folder = run_folder(tmp_path, "tt_vdd_0.7", 0.7, "")
    assert boost.header(folder / "run.sp") == ["* run at ss, 0.7 V, 0 C, res high, cap high", ".include x.spice"]


# CELL
def test_the_network_and_the_emitter_come_from_the_cell(tmp_path):
    cell = tmp_path / "core.spice"
    cell.write_text("XM1 TP TN VSS BODY sky130_fd_pr__nfet_01v8_lvt w=190 l=0.3 as=29.0 ; pair\n"
                    "XM2 TN TP VSS BODY sky130_fd_pr__nfet_01v8_lvt w=190 l=0.3 as=29.0\n"
                    + "".join(f"{name} A B C D ; device\n" for name in boost.NETWORK))
    assert boost.emitter_area(cell) == pytest.approx(58.0)
    assert boost.network_lines(cell)["XOFF"] == ["XOFF", "A", "B", "C", "D"]


def test_a_network_device_missing_from_the_cell_is_refused(tmp_path):
    cell = tmp_path / "core.spice"
    cell.write_text("XRT VDDC BODY VSS r\n")
    with pytest.raises(boost.RecordError):
        boost.network_lines(cell)


def test_the_booking_deck_biases_each_device_alone():
    devices = {name: [name, "VDDC", "BODY", "VSS", "VDDB"] for name in boost.NETWORK}
    deck = boost.booking_deck(["* kit"], devices, 0.55, 0.3)
    assert "XRT c0 b0 0 0" in deck and "XOFF c4 b4 0 0" in deck
    assert f"Xq cq bq 0 0 {boost.NPN}" in deck
    assert deck.count("print -i(") == 2 * len(boost.NETWORK) + 2


# WAVEFORM
def test_vectors_of_one_wrdata_file(tmp_path):
    path = tmp_path / "wave"
    path.write_text("".join(f"{t} {t * 2} {t} {t * 3}\n" for t in (0.0, 1.0, 2.0)))
    time, first, second = read_wrdata_vectors(path, 2)
    assert list(second) == [0.0, 3.0, 6.0]


def test_vectors_with_differing_time_columns_are_refused(tmp_path):
    path = tmp_path / "wave"
    path.write_text("0 1 0 1\n1 1 1.5 1\n2 1 2 1\n")
    with pytest.raises(MeasurementError):
        read_wrdata_vectors(path, 2)
