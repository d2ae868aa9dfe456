import pytest

from dublo import drift, production, simulate, trim


def fake_part(monkeypatch, tmp_path, frequencies, temp="27"):
    """A simulated die whose chosen code runs at `frequencies[temp]`, code 13 from the trim."""
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDB", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    result = trim.Result(13, frequencies[27.0], 0.0, 0.0, 13.2, {13: frequencies[27.0]})
    monkeypatch.setattr(production, "trim_part", lambda *args: (result, {13: 27.0}))
    monkeypatch.setattr(simulate, "run", lambda code, folder, header, netlist, temp=None: (None, temp))
    monkeypatch.setattr(simulate, "tank_frequency", lambda tank: frequencies[tank])


def printed(text, name):
    return float(next(line.split("=")[1] for line in text.splitlines() if line.startswith(name + " ")))


def test_known_slope_and_ends(monkeypatch, tmp_path, capsys):
    # -137 ppm/C over 70 C about 2.44 GHz, the drift of the landed core
    base = 2.44e9
    fake_part(monkeypatch, tmp_path, {0.0: base * (1 + 27 * 137e-6), 27.0: base, 70.0: base * (1 - 43 * 137e-6)})
    drift.main()
    out = capsys.readouterr().out
    assert printed(out, "ppm_per_c") == pytest.approx(-137.0, abs=0.2)
    assert printed(out, "error_0c_pct") == pytest.approx(0.370, abs=1e-3)
    assert printed(out, "error_70c_pct") == pytest.approx(-0.589, abs=1e-3)
    assert printed(out, "code") == 13


def test_rising_frequency_gives_a_positive_slope(monkeypatch, tmp_path, capsys):
    base = 2.44e9
    fake_part(monkeypatch, tmp_path, {0.0: base * 0.99, 27.0: base, 70.0: base * 1.02})
    drift.main()
    assert printed(capsys.readouterr().out, "ppm_per_c") == pytest.approx(3e-2 / 70 * 1e6, rel=1e-3)


def test_missing_temperature_fails(monkeypatch, tmp_path):
    fake_part(monkeypatch, tmp_path, {0.0: 1.0, 27.0: 1.0, 70.0: 1.0}, temp="hot")
    with pytest.raises(SystemExit) as stop:
        drift.main()
    assert stop.value.code != 0


def test_a_failed_run_fails(monkeypatch, tmp_path):
    fake_part(monkeypatch, tmp_path, {0.0: 1.0, 27.0: 1.0, 70.0: 1.0})

    def broken(*args, **kwargs):
        raise simulate.SimulationError("ngspice exit 1")

    monkeypatch.setattr(simulate, "run", broken)
    with pytest.raises(SystemExit) as stop:
        drift.main()
    assert "drift run failed" in str(stop.value.code)
