"""Linear half circuit of skbiquad.va, for block drives and checks of the model bench."""

import numpy as np

from measure.conductance import softplus


def conductances(parameters, vtune):
    g1 = softplus(vtune, parameters["g1on"], parameters["v1on"], parameters["s1"], parameters["g1off"])
    g2 = softplus(vtune, parameters["g2on"], parameters["v2on"], parameters["s2"], parameters["g2off"])
    return float(g1), float(g2)


def half_phasors(parameters, vtune, frequency, vd, cload=0.0):
    """Node phasors (A, B, X, CCCS input current) of one half for a differential input vd."""
    p = parameters
    s = 2j * np.pi * frequency
    g1, g2 = conductances(p, vtune)
    y12 = g2 + s * p["cab"]
    source = p["gm"] * vd / (1 + s * p["tau_gm"]) / 2
    impedance = p["rin"] + s * p["lin"]
    mirror = p["kgain"] / (impedance * (1 + s * p["tau_k"]))

    # unknowns A, B, X; each row is a node's currents out
    matrix = np.array([
        [g1 + p["ga"] + s * (p["c3"] + p["c1"] + p["ca"] + cload) + y12, -y12, -s * p["c1"]],
        [-y12, y12 + p["gout"] + p["gb"] + s * (p["cout"] + p["cb"] + p["c2"]), -mirror],
        [-s * p["c1"], 0, s * (p["c1"] + p["cx"]) + 1 / impedance],
    ])
    a, b, x = np.linalg.solve(matrix, np.array([0, 0, source]))
    return a, b, x, x / impedance


def response(parameters, vtune, frequencies, cload=0.0):
    """Differential output over differential input."""
    return np.array([2 * half_phasors(parameters, vtune, f, 1.0, cload)[0] for f in frequencies])
