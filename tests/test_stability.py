import numpy as np
import pytest

from rasband.measure import MeasureError, rollett_k
from rasband.raw import read_plot

# non-reciprocal two-port with K worked by hand:
# D = 0.5 (-0.3j) - 0.1 * 2 = -0.2 - 0.15j, |D|^2 = 0.0625
# K = (1 - 0.25 - 0.09 + 0.0625) / (2 * 0.2) = 1.80625
S11, S12, S21, S22 = 0.5, 0.1, 2.0, -0.3j
K_HAND = 1.80625


def pi_network_k(frequency, r1, r2, r3, inductance=2e-9, capacitance=1e-12, z0=50.0):
    """K of a pi two-port (shunt r1, through arm r2 L C, shunt r3) from its Y matrix."""
    k = []
    for f in frequency:
        omega = 2 * np.pi * f
        arm = 1 / (r2 + 1j * omega * inductance + 1 / (1j * omega * capacitance))
        y = np.array([[1 / r1 + arm, -arm], [-arm, 1 / r3 + arm]])
        unit = np.eye(2)
        s = (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)
        k.append(rollett_k(s[0, 0], s[0, 1], s[1, 0], s[1, 1]))
    return np.array(k)


def test_hand_value():
    assert rollett_k(S11, S12, S21, S22) == pytest.approx(K_HAND, rel=1e-12)


def test_swapped_ports_give_the_same_k():
    assert rollett_k(S22, S21, S12, S11) == pytest.approx(K_HAND, rel=1e-12)


def test_swapped_ports_on_random_two_ports():
    rng = np.random.default_rng(7)
    s11, s12, s21, s22 = (rng.uniform(0.05, 0.9, 50) * np.exp(2j * np.pi * rng.uniform(size=50))
                          for _ in range(4))

    forward = rollett_k(s11, s12, s21, s22)
    backward = rollett_k(s22, s21, s12, s11)

    assert np.allclose(forward, backward, rtol=1e-12)
    assert not np.allclose(forward, rollett_k(s12, s11, s21, s22))


def test_unilateral_two_port_is_an_error():
    with pytest.raises(MeasureError, match="undefined"):
        rollett_k(0.5, 0.0, 2.0, 0.3)


def test_ngspice_sp_matches_y_matrix(sp_run):
    plot = read_plot(sp_run / "sp_000.raw", "S_1_1", "S_1_2", "S_2_1", "S_2_2")
    frequency = plot.real("frequency")

    k = rollett_k(plot["S_1_1"], plot["S_1_2"], plot["S_2_1"], plot["S_2_2"])

    assert np.allclose(k, pi_network_k(frequency, 150.0, 37.0, 300.0), rtol=1e-6)
