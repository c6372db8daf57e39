import math

import pytest

from pickup.sizing import impedance
from pickup.sizing.impedance import Capacitor, ImpedanceError, Switch

C = 1e-12
F = 1e6
R = 1e3


def doubler():
    # A voltage doubler: in one phase the flying capacitor charges to VIN through two switches, in the other
    # it stacks on VIN and delivers its charge to the output through the other two. The output takes the
    # whole charge q of a period in that one transfer, so the capacitor carries q in each phase and each
    # switch carries q while on: every multiplier is 1.
    capacitors = [Capacitor("flying", C, 1.0)]
    names = ("top to input", "bottom to ground", "bottom to input", "top to output")
    switches = [Switch(name, R, 1.0, 0.5) for name in names]
    return capacitors, switches


def test_doubler_against_the_hand_calculation():
    capacitors, switches = doubler()
    # R_SSL = 1^2 / (C f) = 1 MOhm
    assert impedance.slow(capacitors, F) == pytest.approx(1 / (C * F), rel=1e-9)
    # R_FSL = 4 * 1^2 * R / 0.5 = 8 R
    assert impedance.fast(switches) == pytest.approx(8 * R, rel=1e-9)
    total, ssl, fsl = impedance.output(capacitors, switches, F)
    assert (ssl, fsl) == (pytest.approx(1e6, rel=1e-9), pytest.approx(8e3, rel=1e-9))
    assert total == pytest.approx(math.sqrt(1e12 + 64e6), rel=1e-9)


def test_rectifier_of_four_cells():
    flying, bootstrap, stages = 2e-12, 5e-12, 4
    total, ssl, fsl = impedance.rectifier(stages, flying, bootstrap, R, R, F)
    # 2N flying and 2N bootstrap capacitors each carry q/2N: 2N (1/2N)^2 / (C f) = 1 / (2N C f)
    assert ssl == pytest.approx((1 / flying + 1 / bootstrap) / (2 * stages * F), rel=1e-9)
    # 4N switches each carry q/2N for half the period: 4N (1/2N)^2 R / 0.5 = 2R/N
    assert fsl == pytest.approx(2 * R / stages, rel=1e-9)
    assert total == pytest.approx(math.hypot(ssl, fsl), rel=1e-9)
    assert impedance.rectifier(stages, flying, None, R, R, F)[1] == pytest.approx(1 / (2 * stages * flying * F))


def test_division():
    flying, node = 1e-12, 0.2e-12
    ideal = impedance.division(flying, node)
    assert ideal == pytest.approx(flying / (flying + node), rel=1e-12)
    assert impedance.division(flying, node, bootstrap=5e-12, phase=0.05e-12) < ideal


def test_open_circuit():
    assert impedance.open_circuit("vin", 0.5, 0.4, 0.9) == pytest.approx(0.5 + 0.4 * 0.9)
    assert impedance.open_circuit("ground", 0.5, 0.4, 0.9) == pytest.approx(0.4 * 0.9)
    with pytest.raises(ImpedanceError, match="unknown reference 'vdd'"):
        impedance.open_circuit("vdd", 0.5, 0.4, 0.9)


@pytest.mark.parametrize("call, reason", [
    (lambda: impedance.slow([Capacitor("flying", 0.0, 1.0)], F), "flying's capacitance is 0.0"),
    (lambda: impedance.slow([Capacitor("flying", -C, 1.0)], F), "flying's capacitance is -1e-12"),
    (lambda: impedance.slow([Capacitor("flying", C, 1.0)], 0.0), "the frequency is 0.0"),
    (lambda: impedance.slow([], F), "no capacitor"),
    (lambda: impedance.fast([Switch("output", 0.0, 1.0, 0.5)]), "output's on-resistance is 0.0"),
    (lambda: impedance.fast([Switch("output", -R, 1.0, 0.5)]), "output's on-resistance is -1000.0"),
    (lambda: impedance.fast([]), "no switch"),
    (lambda: impedance.fast([Switch("output", R, 1.0, 0.0)]), "output's duty is 0.0"),
    (lambda: impedance.fast([Switch("output", R, 1.0, 1.01)]), "output's duty is 1.01"),
    (lambda: impedance.division(0.0, 0.1e-12), "the flying capacitance is 0.0"),
    (lambda: impedance.division(C, -0.1e-12), "must not be negative"),
    (lambda: impedance.division(C, 0.1e-12, bootstrap=0.0), "the bootstrap capacitance is 0.0"),
    (lambda: impedance.rectifier(0, C, C, R, R, F), "0 stages"),
])
def test_refuses(call, reason):
    with pytest.raises(ImpedanceError, match=reason):
        call()


def test_whole_period_duty_allowed():
    assert impedance.fast([Switch("output", R, 1.0, 1.0)]) == pytest.approx(R)
