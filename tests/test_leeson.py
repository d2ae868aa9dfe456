import pytest

from dublo.leeson import NoiseError, noise_shares, pair_devices, phase_noise, read_figures, read_raw

RAW = """\
Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt\tvoltage-density
\t2\tonoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt.id\tvoltage-density
\t3\tonoise_r.xcoil.r1\tvoltage-density
\t4\tonoise_r.xcoil.r1_thermal\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t2.44e9
\t{pair}
\t{pair}
\t{coil}
\t{coil}
\t{total}
"""


SCHEMATIC_PAIR = {"onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt"}

# The extracted macro, flat: two pair fingers with drain and source in either order, a buffer's
# input nfet of the same model and a switch
FLAT = """\
.subckt dublo TP TN CT VDDB VSS
X6 VSS TN TP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3
X10 TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3
X11 xbufp_mid xbufp_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
X12 xcore_a4 g4 xcore_b4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends dublo
"""


def write(tmp_path, pair, coil, total):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.format(pair=pair, coil=coil, total=total))
    return path


# KNOWN ANSWERS
def test_shares_add_devices_once(tmp_path):
    pair, coil, every = noise_shares(read_raw(write(tmp_path, 1e-9, 2e-9, 3e-9)), SCHEMATIC_PAIR)
    assert (pair, coil, every) == pytest.approx((1e-18, 4e-18, 9e-18))


def test_the_flat_macro_gives_the_pair_by_its_gates(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT)
    assert pair_devices(path) == {"onoise.m.xdut.x6.msky130_fd_pr__nfet_01v8_lvt",
                                  "onoise.m.xdut.x10.msky130_fd_pr__nfet_01v8_lvt"}


def test_the_schematic_gives_the_pair_in_the_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt dublo_core TP TN VSS\nXM1 TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=190 l=0.3\n.ends\n")
    assert pair_devices(path) == SCHEMATIC_PAIR


def test_a_pair_device_missing_from_the_record_fails(tmp_path):
    path = write(tmp_path, 1e-9, 2e-9, 3e-9)
    path.write_text(path.read_text().replace("xm1.msky130_fd_pr__nfet_01v8_lvt", "x8.msky130_fd_pr__nfet_01v8"))
    with pytest.raises(NoiseError):
        noise_shares(read_raw(path), SCHEMATIC_PAIR)


def test_a_netlist_without_the_pair_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT.replace(" TN TP VSS sky130", " xbufp_gate TP VSS sky130").replace(" TP TN VSS VSS sky130", " TP g0 VSS VSS sky130"))
    with pytest.raises(NoiseError):
        pair_devices(path)
    with pytest.raises(NoiseError):
        pair_devices(tmp_path / "none.spice")


def test_coil_alone_and_a_noise_factor_of_two():
    # Q = 9.998, Rp = 1379.6 ohm, P = 0.3624 mW, F = 2 at 27 C: -121.67 dBc/Hz worked by hand.
    estimate, factor, quality = phase_noise(2.44e9, 1.0, pair=1.0, coil=1.0, every=2.0, temp_c=27)
    assert factor == pytest.approx(2.0)
    assert quality == pytest.approx(9.998, rel=1e-3)
    assert estimate == pytest.approx(-121.67, abs=0.02)


def test_half_the_loss_in_the_coil_halves_q():
    # Q = 4.999, Rp = 689.8 ohm, P = 0.7249 mW, F = 2: -118.66 dBc/Hz worked by hand.
    estimate, factor, quality = phase_noise(2.44e9, 1.0, pair=2.0, coil=1.0, every=4.0, temp_c=27)
    assert quality == pytest.approx(4.999, rel=1e-3)
    assert estimate == pytest.approx(-118.66, abs=0.02)


def test_larger_swing_lowers_the_noise():
    low = phase_noise(2.44e9, 0.5, 1.0, 1.0, 2.0, 27)[0]
    high = phase_noise(2.44e9, 1.0, 1.0, 1.0, 2.0, 27)[0]
    assert high == pytest.approx(low - 6.02, abs=0.01)


# MISSING AND GARBLED
def test_missing_record_fails(tmp_path):
    with pytest.raises(NoiseError):
        read_raw(tmp_path / "noise.raw")


def test_cut_record_fails(tmp_path):
    path = write(tmp_path, 1e-9, 2e-9, 3e-9)
    path.write_text("\n".join(path.read_text().splitlines()[:-2]))
    with pytest.raises(NoiseError):
        read_raw(path)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "1e-9x", 2e-9, 3e-9)
    with pytest.raises(NoiseError):
        read_raw(path)


def test_record_without_the_pair_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise_shares(read_raw(write(tmp_path, 0.0, 2e-9, 3e-9)), SCHEMATIC_PAIR)


def test_no_oscillation_fails():
    with pytest.raises(NoiseError):
        phase_noise(2.44e9, 0.0, 1.0, 1.0, 2.0, 27)


def test_log_without_a_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("freq_hz = 2.44e9\namp_v = failed\n")
    with pytest.raises(NoiseError):
        read_figures(tmp_path / "run.log", ["freq_hz", "amp_v"])
