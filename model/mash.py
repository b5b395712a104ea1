"""MASH 1-1-1 modulator, word for word as rtl/mash111.sv, for runs without the logic."""

import numpy as np
from numba import njit

WIDTH = 24
SEED = 0x2B5C3A


@njit(cache=True)
def _words(n_int, fracs, seed):
    mask = (1 << WIDTH) - 1
    acc1 = acc2 = acc3 = 0
    c1 = c2 = c2_d = c3 = c3_d = c3_dd = 0
    lfsr = seed
    out = np.zeros(fracs.size, dtype=np.int64)
    for k in range(fracs.size):
        # rising edge: accumulators and carries
        frac = fracs[k]
        sum1 = acc1 + frac + (lfsr & 1)
        sum2 = acc2 + (sum1 & mask)
        sum3 = acc3 + (sum2 & mask)
        acc1, acc2, acc3 = sum1 & mask, sum2 & mask, sum3 & mask
        c2_d = c2
        c3_dd = c3_d
        c3_d = c3
        c1 = sum1 >> WIDTH
        c2 = sum2 >> WIDTH
        c3 = sum3 >> WIDTH
        lfsr = ((lfsr << 1) & 0x7FFFFF) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)
        # falling edge: the word
        out[k] = n_int + c1 + c2 - c2_d + c3 - 2 * c3_d + c3_dd - 16
    return out


def words(n, cycles, fracs=None, seed=SEED):
    """Divider words p = modulus - 16 launched on the falling edge of cycles 0, 1, ...

    With `fracs` (one 24-bit fraction a cycle) n gives the integer part only.
    """
    n_int = int(np.floor(n))
    if fracs is None:
        fracs = np.full(cycles, int(round((n - n_int) * (1 << WIDTH))), dtype=np.int64)
    fracs = np.asarray(fracs, dtype=np.int64)
    if fracs.size != cycles:
        raise ValueError("one fraction a cycle")
    if not 19 <= n_int <= 27:
        raise ValueError(f"integer part {n_int} outside 19..27")
    return _words(n_int, fracs, seed)


def triangle_fractions(n_top, depth, period_cycles, cycles):
    """Down-spread triangle on N: n_top at the ends of a period, n_top (1 - depth) in its middle, as 24-bit fractions.

    Returns (n_int, fractions) with n_int fixed by the lowest N.
    """
    k = np.arange(cycles)
    phase = (k % period_cycles) / period_cycles
    shape = 1 - 2 * np.abs(phase - 0.5)
    n = n_top * (1 - depth * shape)
    n_int = int(np.floor(n.min()))
    fractions = np.round((n - n_int) * (1 << WIDTH)).astype(np.int64)
    if fractions.max() > 1 << WIDTH:
        raise ValueError("the triangle spans more than one integer")
    # the top of N is one LSB short of the next integer
    fractions = np.minimum(fractions, (1 << WIDTH) - 1)
    return n_int, fractions
