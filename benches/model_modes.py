#!/usr/bin/env python3
# ============================================================================
# model_modes.py: the modes' DC and level sweeps
# ============================================================================
# DC: code 16's LSB, inputs 15.5 to 16.5 in code units (x = 0 to 1 LSB, 0 to
# 56.25 mV differential) in 0.01-LSB steps, 101 inputs, each the mean of
# 4032 codes after 64 from reset; error |mean code - input| (an ideal
# converter's mean code equals its input in code units).
# Level: SNDR against input level; the maximum stable level (below).
import numpy as np

from model_blocks import Fail

DC_CENTRE = 16                      # the code whose LSB is swept
DC_STEP = 0.01
DC_SKIP = 64
DC_N = 4032
MSL_DROP = 6.0                      # dB under the sweep's best SNDR


def dc_inputs(centre=DC_CENTRE, step=DC_STEP):
    """Inputs in code units, centre - 0.5 to centre + 0.5 by step."""
    n = int(round(0.5 / step))
    return centre + step * np.arange(-n, n + 1)


def dc_error(inputs, means):
    """(worst |mean - input|, the input where it is) over a DC sweep."""
    x, m = np.asarray(inputs, float), np.asarray(means, float)
    if len(x) != len(m) or len(x) < 2 or not np.all(np.isfinite(m)):
        raise Fail(f"a DC sweep of {len(x)} inputs and {len(m)} means")
    if np.any(np.diff(x) <= 0) or np.any((m < 0) | (m > 31)):
        raise Fail("a DC sweep's inputs must rise and its means lie in 0..31")
    e = np.abs(m - x)
    j = int(np.argmax(e))
    return float(e[j]), float(x[j])


def max_stable_level(levels, sndr, drop=MSL_DROP):
    """The highest input level (dBFS) of a rising sweep up to which the SNDR
    has stayed within drop dB of the sweep's best at every level from the
    best one upwards: where the loop stops converting the tone (codes pinned
    at 0 and 31, the integrator carried past full scale)."""
    a, s = np.asarray(levels, float), np.asarray(sndr, float)
    if len(a) != len(s) or len(a) < 3 or np.any(np.diff(a) <= 0) or not np.all(np.isfinite(s)):
        raise Fail("a level sweep must rise, one finite SNDR a level")
    j = int(np.argmax(s))
    k = j
    while k + 1 < len(a) and s[k + 1] >= s[j] - drop:
        k += 1
    return float(a[k])
