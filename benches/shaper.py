#!/usr/bin/env python3
# ============================================================================
# shaper.py: a, the poles, delta and the ping-pong timing
# ============================================================================
# post of benches/shaper.sp (see the deck for the method); record in
# $SIGNOFF_DIR: codes.dat (wrdata, one time column), with the two g
# replicas' clock, outputs, INT ramp and sampled common modes.
# A missing or garbled record, a run in which XSEEN rose and a run with too
# few shares print no figure and exit non-zero.
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from codes import CODES, conversions, env, events, fail, read  # noqa: E402

SHAPER = CODES + ["v(share)", "v(clkc)", "v(clear)", "v(xadc.topp)", "v(xadc.topn)",
                  "v(xadc.intp)", "v(xadc.intn)", "v(xadc.xcore.xshp_sh)",
                  "v(rck)", "v(ropa)", "v(ropb)", "v(ramp)", "v(tcm)", "v(icm)"]
VT_REPLICA = 10e-3   # replica A's TOP differential; B's is -10 mV
T_RAMP = 1.05e-6     # the INT ramp and the sampled common modes have settled
T_READ = 10e-9       # a decision is read this long after the replica clock rises


def flip(r, d, rising):
    """INT differential at a replica's balance: decisions d go 0 -> 1 over
    the ramp r (1 -> 0 where not rising). The balance index is the count of
    decisions before it, which a few alternating decisions near the balance
    (numerical scatter) do not bias; both ends of the ramp must be clean."""
    d = d.astype(int) if rising else 1 - d.astype(int)
    end = max(2, len(d) // 5)
    if d[:end].any() or not d[-end:].all():
        fail("a g replica's decisions are not settled at both ends of its ramp")
    k = len(d) - int(d.sum())                # decisions before the balance
    flips = int(np.count_nonzero(np.diff(d)))
    return (r[k - 1] + r[k]) / 2, k - 1, flips


def g_replicas(t, rck, ropa, ropb, ramp, tcm, icm, vdd):
    """g at the running common modes: vi_a = -(vt + vos)/g, vi_b = (vt - vos)/g."""
    t_k = events(t, rck, vdd / 2, True)
    t_k = t_k[(t_k > T_RAMP) & (t_k + T_READ < t[-1])]
    if len(t_k) < 20:
        fail(f"only {len(t_k)} replica decisions on the ramp")
    r = np.interp(t_k, t, ramp)
    da = np.interp(t_k + T_READ, t, ropa) > vdd / 2
    db = np.interp(t_k + T_READ, t, ropb) > vdd / 2
    vi_a, ka, fa = flip(-r, da, True)    # A: INT at -ramp, OUTP once vt + g vi + vos > 0
    vi_b, _, fb = flip(r, db, False)     # B: INT at +ramp, OUTN once -vt + g vi + vos < 0
    if vi_b <= vi_a:
        fail("the replicas' flips are in the wrong order")
    g = 2 * VT_REPLICA / (vi_b - vi_a)
    vos = -g * (vi_a + vi_b) / 2
    return g, vos, np.interp(t_k[ka], t, tcm), np.interp(t_k[ka], t, icm), max(fa, fb)


def windows(t, v, level):
    """(start, end) of the intervals in which v is above level."""
    rises, falls = events(t, v, level, True), events(t, v, level, False)
    if v[0] > level:
        rises = np.concatenate(([t[0]], rises))
    out = []
    for r in rises:
        later = falls[falls > r]
        out.append((r, later[0] if len(later) else t[-1]))
    return out


def overlap(a, b):
    return sum(max(0.0, min(a1, b1) - max(a0, b0)) for a0, a1 in a for b0, b1 in b)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vddd = env("SIGNOFF_VDDD", "1.2")
    vdd = env("SIGNOFF_VDD", "1.2")
    vref = env("SIGNOFF_VREF", "0.9")
    data = read(folder, "codes.dat", SHAPER)
    t = data[0]
    share, clkc, clear, topsw = data[7], data[8], data[9], data[3]
    topp, topn, intp, intn, sh = data[10], data[11], data[12], data[13], data[14]
    g_op, vos_rep, cm_top_op, cm_int_op, flips = g_replicas(t, *data[15:21], vdd)
    codes, x_in, t_dv, _ = conversions(data, vddd, vref)
    t_sh_fall = events(t, share, vddd / 2, False)
    vt, vi, vi2, res, cm_top, cm_int = [], [], [], [], [], []
    for n, when in enumerate(t_dv):
        if n < 2:
            continue  # the first frame converts from a cleared integrator
        after = t_sh_fall[t_sh_fall > when]
        if len(after) == 0:
            continue
        tb, ta = when - 0.3e-9, after[0] + 2e-9
        vt.append(np.interp(tb, t, topp - topn))
        vi.append(np.interp(tb, t, intp - intn))
        vi2.append(np.interp(ta, t, intp - intn))
        res.append(x_in[n] - codes[n])  # residue x - y in LSB (code values)
        cm_top.append(np.interp(tb, t, (topp + topn) / 2))
        cm_int.append(np.interp(tb, t, (intp + intn) / 2))
    vt, vi, vi2, res = map(np.array, (vt, vi, vi2, res))
    if len(vt) < 12:
        fail(f"only {len(vt)} shares to fit")
    if np.ptp(vt - vi) < 0.02:
        fail("the residues span too little to fit a")
    a, delta = np.polyfit(vt - vi, vi2 - vi, 1)
    fit = a * (vt - vi) + delta
    lsb_top = -np.polyfit(res, vt, 1)[0]  # volts on TOP per input LSB
    # R7: the share window (internal gate drive) overlaps neither the top
    # plates' reset (TOPSW), nor a comparison (CLKC), nor CLEAR
    on_share = windows(t, sh, vdd / 2)
    busy = windows(t, topsw, vddd / 2) + windows(t, clkc, vddd / 2) + windows(t, clear, vddd / 2)
    last = on_share[-3:]  # the last two frames' shares and the one before
    gaps = [min(abs(s0 - b1), abs(b0 - s1)) for s0, s1 in last for b0, b1 in busy]
    if not gaps:
        fail(f"{len(on_share)} share windows and {len(busy)} busy windows: no gap to measure")
    print(f"shares_fitted = {len(vt)}")
    print(f"a = {a:.4f}")
    print(f"pole = {1 - 3 * a:.4f}")
    print(f"g_op = {g_op:.4f}")
    print(f"pole_loop = {1 - a * (1 + g_op):.4f}")  # 1 - a (1 + g) with g at the operating common modes
    print(f"g_op_cm_top_v = {cm_top_op:.4f}")
    print(f"g_op_cm_int_v = {cm_int_op:.4f}")
    print(f"g_replica_vos_mv = {vos_rep * 1e3:.3f}")
    print(f"g_replica_flips = {flips}")
    print(f"fit_rms_mv = {np.sqrt(np.mean((vi2 - vi - fit) ** 2)) * 1e3:.4f}")
    print(f"lsb_top_mv = {lsb_top * 1e3:.3f}")
    print(f"delta_mv = {delta * 1e3:.4f}")
    print(f"delta_lsb = {abs(delta / lsb_top):.4f}")
    # the common modes that TOP and INT run at (for g in the comparator bench)
    print(f"cm_top_v = {np.mean(cm_top):.4f}")
    print(f"cm_int_v = {np.mean(cm_int):.4f}")
    print(f"share_windows = {len(on_share)}")
    print(f"share_overlap_ns = {overlap(last, busy) * 1e9:.4f}")
    print(f"share_gap_ns = {min(gaps) * 1e9:.3f}")


if __name__ == "__main__":
    main()
