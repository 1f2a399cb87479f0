"""Leap-frog target response."""

import numpy as np
from numpy.polynomial import polynomial as poly

# integrator time constants, normalised to 2*pi*fc
TAU = (0.19106, 0.47905, 0.64409, 0.74214, 0.84224, 1.00706, 1.49877)

# output weights of V5 and V7
ALPHA5_SPEC = 0.662536
ALPHA7_SPEC = 0.337464
ALPHA5_UNITS = 2.0 / 3.0
ALPHA7_UNITS = 1.0 / 3.0

FC_NOMINAL = 25e6


def node_polynomials():
    """Return V0..V7 over V7 as ascending polynomials in s."""
    nodes = {8: np.zeros(1), 7: np.ones(1)}

    # walk the ladder from the output back to the input
    for k in range(7, 0, -1):
        previous = poly.polyadd(poly.polymul([0.0, TAU[k - 1]], nodes[k]), nodes[k + 1])
        if k == 1:
            previous = poly.polyadd(previous, nodes[1])
        nodes[k - 1] = previous

    return [nodes[k] for k in range(8)]


def denominator():
    """D(s) = V0/V7, ascending coefficients, D(0) = 1."""
    return node_polynomials()[0]


def numerator(alpha5=ALPHA5_SPEC, alpha7=ALPHA7_SPEC):
    """N(s) = alpha5*(V5 - V7) - (alpha5 + alpha7)*V7 over V7."""
    nodes = node_polynomials()
    return poly.polysub(alpha5 * nodes[5], (2.0 * alpha5 + alpha7) * nodes[7])


def ht(s, alpha5=ALPHA5_SPEC, alpha7=ALPHA7_SPEC):
    """Target response at complex frequency s, DC gain +1."""
    s = np.asarray(s, dtype=complex)

    # the balanced output wiring inverts N(s), so the DC gain is +1
    return -poly.polyval(s, numerator(alpha5, alpha7)) / poly.polyval(s, denominator())


def ht_at(f, fc, alpha5=ALPHA5_SPEC, alpha7=ALPHA7_SPEC):
    """Target response at frequencies f in Hz for a cut-off fc in Hz."""
    return ht(1j * np.asarray(f, dtype=float) / fc, alpha5, alpha7)


def node_gains(s):
    """V1..V7 over the input V0 at complex frequencies s, one row a node."""
    s = np.asarray(s, dtype=complex)
    nodes = node_polynomials()
    return np.array([poly.polyval(s, nodes[k]) / poly.polyval(s, nodes[0]) for k in range(1, 8)])


def node_peaks(low=1e-2, high=1e2, points=4001):
    """Largest |Vk/V0| of each node and of the output over frequency, normalised to fc."""
    s = 1j * np.logspace(np.log10(low), np.log10(high), points)
    return np.max(np.abs(node_gains(s)), axis=1), float(np.max(np.abs(ht(s, ALPHA5_UNITS, ALPHA7_UNITS))))
