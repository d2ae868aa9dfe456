import pytest

from dublo import records
from dublo.fit import FitError

NETLIST = """* dublo, extracted by Magic
.subckt dublo TP TN VSS
X0 TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3
Cw0 TP VSS 3e-15
Cw1 TN VSS 2.5e-15
Cw2 TN TP 1e-15
.ends dublo
"""


def test_each_capacitor_counts_on_both_nets(tmp_path):
    path = tmp_path / "dublo.spice"
    path.write_text(NETLIST)
    totals = records.wiring(path)
    assert totals["tp"] == pytest.approx(4e-15)
    assert totals["tn"] == pytest.approx(3.5e-15)
    assert totals["vss"] == pytest.approx(5.5e-15)


def test_a_route_is_the_macro_less_its_blocks(tmp_path, monkeypatch):
    (tmp_path / "dublo.spice").write_text("Cw0 tp VSS 9e-15\nCw1 TN vss 5e-15\n")
    (tmp_path / "dublo_core.spice").write_text("Cw0 TP VSS 4e-15\nCw1 TN VSS 2e-15\n")
    (tmp_path / "dublo_buffer.spice").write_text("Cw0 IN VSS 1e-15\n")
    routes = [route for route in records.ROUTES if route[0] in ("TP", "TN")]
    monkeypatch.setattr(records, "ROUTES", routes)
    rows = {row[0]: row for row in records.route_capacitance(tmp_path)}
    assert rows["TP"][3] == pytest.approx(4.0)
    assert rows["TN"][3] == pytest.approx(2.0)


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(FitError):
        records.wiring(tmp_path / "dublo.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("Cw0 TP VSS\n")
    with pytest.raises(FitError):
        records.wiring(garbled)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing extracted\n")
    with pytest.raises(FitError):
        records.wiring(empty)
