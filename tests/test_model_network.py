import numpy as np
import pytest

from measure.response import pole_pair
from model import network

# an ideal CCCS and a network of the plan's ratios: rho = 0.5, r = 3, C3 = C1, K = 3.5
IDEAL = dict(gm=265e-6, tau_gm=0.0, kgain=3.5, tau_k=0.0, rin=1e-3, lin=0.0, gout=0.0, cout=0.0, ga=0.0, ca=0.0,
             gb=0.0, cb=0.0, cab=0.0, cx=0.0, c1=24e-12, c3=24e-12, c2=16e-12,
             g1on=5.4e-3, v1on=1.0, s1=0.05, g1off=0.0, g2on=2.7e-3, v2on=1.0, s2=0.05, g2off=0.0)


def plan(parameters, vtune):
    g1, g2 = network.conductances(parameters, vtune)
    r1, r2 = 1 / g1, 1 / g2
    c1, c2, c3, k = parameters["c1"], parameters["c2"], parameters["c3"], parameters["kgain"]
    w0 = 1 / np.sqrt(r1 * r2 * c2 * (c1 + c3))
    damping = c2 * (r1 + r2) + r1 * (c1 + c3 - k * c1)
    return w0 / (2 * np.pi), 1 / (w0 * damping)


@pytest.mark.parametrize("vtune", [0.3, 0.5])
def test_ideal_network_has_the_plans_pole_pair(vtune):
    f = np.logspace(5, 9, 400)
    f0, q = plan(IDEAL, vtune)
    found = pole_pair(f, network.response(IDEAL, vtune, f))
    assert found[0] == pytest.approx(f0, rel=0.002)
    assert found[1] == pytest.approx(q, rel=0.002)


def test_dc_gain_is_k_r1_gm():
    g1, _ = network.conductances(IDEAL, 0.4)
    h = network.response(IDEAL, 0.4, [1.0])[0]
    assert h.real == pytest.approx(IDEAL["kgain"] * IDEAL["gm"] / g1, rel=1e-4)


def test_lag_and_load_lower_f0():
    f = np.logspace(5, 9, 400)
    lagged = dict(IDEAL, tau_k=2e-9, cb=1e-12)
    assert pole_pair(f, network.response(lagged, 0.4, f))[0] < pole_pair(f, network.response(IDEAL, 0.4, f))[0]
