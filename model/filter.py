"""Third-order loop filter as a state-space system, updated exactly over each segment.

State x = (v_z, v_ctrl, v_tune): the C1 plate behind R1, the pump node on C2,
and the ring's input on C3. With a constant pump current i over a segment of
length t the update is x(t) = e^{At} x(0) + Phi1(t) B i, where
Phi1(t) = int_0^t e^{As} ds. The network is passive, so A has real eigenvalues
(one of them zero: the capacitors keep their total charge), and both terms are
taken in A's eigenbasis: e^{lt}, (e^{lt} - 1) / l, and for the integral of
v_tune over the segment (e^{lt} - 1 - lt) / l^2.
"""

import numpy as np
from numba import njit


def matrices(c1, r1, c2, r3, c3, preset_ohm=None):
    """A and B of the filter; with preset_ohm, v_ctrl also sees vmid through that resistance.

    With the preset gate on, B drives the vmid source instead of the pump:
    the input is then vmid / preset_ohm.
    """
    g1, g3 = 1 / r1, 1 / r3
    a = np.array([
        [-g1 / c1, g1 / c1, 0.0],
        [g1 / c2, -(g1 + g3) / c2, g3 / c2],
        [0.0, g3 / c3, -g3 / c3],
    ])
    if preset_ohm is not None:
        a[1, 1] -= 1 / (preset_ohm * c2)
    b = np.array([0.0, 1 / c2, 0.0])
    return a, b


def modes(a, b):
    """Eigenvalues, eigenvectors, inverse and the input in modal form."""
    values, vectors = np.linalg.eig(a)
    if np.max(np.abs(values.imag)) > 1e-9 * np.max(np.abs(values)):
        raise ValueError("filter matrix has complex eigenvalues: not a passive RC network")
    order = np.argsort(values.real)
    values = values.real[order].copy()
    vectors = vectors.real[:, order].copy()
    inverse = np.linalg.inv(vectors)
    return values, vectors, inverse, inverse @ b


class Filter:
    """Modal data of the normal and the preset filter, packed for the numba loop."""

    def __init__(self, fit):
        c1, r1, c2, r3, c3 = fit.filter
        self.normal = modes(*matrices(c1, r1, c2, r3, c3))
        self.preset = modes(*matrices(c1, r1, c2, r3, c3, preset_ohm=fit.preset_ohm))
        # [mode set][what][...]: lam (3), V (3x3), Vinv (3x3), b (3) as one float array each
        self.lam = np.array([self.normal[0], self.preset[0]])
        self.vec = np.array([self.normal[1], self.preset[1]])
        self.inv = np.array([self.normal[2], self.preset[2]])
        self.b = np.array([self.normal[3], self.preset[3]])

    def step(self, x, seconds, current, preset=False):
        """Python form of one update, for tests."""
        index = 1 if preset else 0
        return propagate(self.lam[index], self.vec[index], self.inv[index], self.b[index],
                         np.asarray(x, dtype=float), seconds, current)


@njit(cache=True)
def phi1(lam, t):
    z = lam * t
    if abs(z) < 1e-8:
        return t * (1.0 + z / 2.0)
    return np.expm1(z) / lam


@njit(cache=True)
def phi2(lam, t):
    z = lam * t
    if abs(z) < 1e-4:
        return t * t / 2.0 * (1.0 + z / 3.0 + z * z / 12.0)
    return (np.expm1(z) - z) / (lam * lam)


@njit(cache=True)
def propagate(lam, vec, inv, b, x, t, current):
    """x after t seconds with a constant input current."""
    out = np.zeros(3)
    for m in range(3):
        z = 0.0
        for j in range(3):
            z += inv[m, j] * x[j]
        z = np.exp(lam[m] * t) * z + phi1(lam[m], t) * b[m] * current
        for i in range(3):
            out[i] += vec[i, m] * z
    return out


@njit(cache=True)
def tune_integral(lam, vec, inv, b, x, t, current):
    """Integral of v_tune over the segment."""
    total = 0.0
    for m in range(3):
        z = 0.0
        for j in range(3):
            z += inv[m, j] * x[j]
        total += vec[2, m] * (phi1(lam[m], t) * z + phi2(lam[m], t) * b[m] * current)
    return total
