#!/usr/bin/env python3
# ============================================================================
# model_trip.py: the comparator's trip characteristic
# ============================================================================
# benches/mismatch.sp's search A, INT held at vi0, finds the TOP differential
# vt at which the comparator trips (OUTP wins above it). The model decides
#   OUTN  for  xs + h(v) + off > T[c],   TOP = s_in (T[c] - xs),  INT = -s_in v
# (the share puts TOP's s_in (D[k] - x) on INT, so INT holds -s_in v), hence
#   v = -vi0 / s_in,   h(v) = (vt - vos) / s_in
# in input LSB at TOP, vos the trip at INT = 0 (the 5 mV run's). For an odd
# characteristic this equals h = -(vt - vos)/s_in at v = +vi0/s_in.
import numpy as np

from model_blocks import Fail

# filter outputs g v (g = 2) at which INT is set, input LSB; both signs. The
# dithered loop reaches 2.2 (architecture, "Modes beyond the specification")
H_AIMS = (0.7, 1.3, 1.8, 2.2, 2.6)
LEVEL = 2.2                         # where the chord g is read


def int_levels(s_in):
    """INT differentials (V) for the characteristic: each aim at g = 2,
    both signs, to 0.1 mV."""
    if not 0.01 < s_in < 0.1:
        raise Fail(f"top-plate LSB of {s_in * 1e3:.2f} mV is not plausible")
    mags = [round(a * s_in / 2, 4) for a in H_AIMS]
    return [s * m for m in mags for s in (1, -1)]


def table(s_in, vos, small, trips):
    """The H table: (v, h) rising in v, (0, 0) included. small: (vi0, vta,
    vtb) of the 5 mV run, whose two searches give INT = +-vi0; trips:
    (vi0, vta) of each further run (search A, INT at vi0). Volts."""
    vi0, vta, vtb = small
    pts = [(vi0, vta), (-vi0, vtb)] + list(trips)
    vi = np.array([p[0] for p in pts], float)
    vt = np.array([p[1] for p in pts], float)
    if not (np.all(np.isfinite(vi)) and np.all(np.isfinite(vt))) or np.any(vi == 0):
        raise Fail("a trip point is missing or taken at INT = 0")
    v = np.append(-vi / s_in, 0.0)
    h = np.append((vt - vos) / s_in, 0.0)
    order = np.argsort(v)
    v, h = v[order], h[order]
    if np.any(np.diff(v) <= 0):
        raise Fail("two trip points at one INT differential")
    if np.any(np.diff(h) <= 0):
        raise Fail("the trip characteristic does not rise with INT (a fold or a sign)")
    if len(v) > 16:
        raise Fail(f"{len(v)} trip points; the model takes 16")
    return v, h


def chord(v, h, level=LEVEL):
    """Chord g = level / v where h(v) = +level and -level, the table read
    linearly as the model reads it: (g at +level, g at -level)."""
    v, h = np.asarray(v, float), np.asarray(h, float)
    if len(v) < 3 or np.any(np.diff(h) <= 0) or np.any(np.diff(v) <= 0):
        raise Fail("the characteristic must rise in v and h")
    if not (h[0] <= -level and h[-1] >= level):
        raise Fail(f"the characteristic does not reach +-{level} LSB")
    return level / np.interp(level, h, v), -level / np.interp(-level, h, v)


def tanh_fit(v, h):
    """The main pair as a tanh of scale S, the residue pairs linear:
        g0 v = S tanh(h / S)
    (at a trip the main pair's output S tanh(h/S) cancels the residue pairs'
    g0 v). Least squares in v over the table's points but (0, 0), with
    k = 1/S >= 0 on a grid of 0.001 and refined by golden section, g0 in
    closed form for each k. Returns (S, g0), S in input LSB at TOP. A fit
    whose best k is 0 (a linear or expanding pair) fails: no scale."""
    v, h = np.asarray(v, float), np.asarray(h, float)
    keep = h != 0
    v, h = v[keep], h[keep]
    if len(v) < 4 or not (np.all(np.isfinite(v)) and np.all(np.isfinite(h))):
        raise Fail("the tanh fit needs four finite trip points or more")
    if np.any(v * h <= 0):
        raise Fail("a trip point with v and h of opposite signs")

    def cost(k):
        t = np.tanh(k * h) / k if k > 0 else h
        c = np.dot(v, t) / np.dot(t, t)
        return np.sum((v - c * t) ** 2), c

    ks = np.arange(0, 3.0005, 0.001)
    j = int(np.argmin([cost(k)[0] for k in ks]))
    if j == 0:
        raise Fail("the characteristic does not compress: no tanh scale")
    lo, hi = ks[max(j - 1, 0)], ks[min(j + 1, len(ks) - 1)]
    r = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = hi - r * (hi - lo), lo + r * (hi - lo)
        if cost(a)[0] < cost(b)[0]:
            hi = b
        else:
            lo = a
    k = (lo + hi) / 2
    return 1 / k, 1 / cost(k)[1]
