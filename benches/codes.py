#!/usr/bin/env python3
# ============================================================================
# codes.py: figures of the whole-converter runs
# ============================================================================
# post = "python3 benches/codes.py MODE", in the project's root, run folder in
# $SIGNOFF_DIR. Each code is paired with the input at its own sampling
# instant: the last falling edge of TOPSW before the DVALID that delivers it.
#   dc         err_lsb = |mean of codes 3..34 - code_in|
#   sine       err_rms_lsb = rms of (8-code moving average - 8-sample average
#              of the input), over 128 conversions after 8
#   wake       cycles from each PD release to the first code 8 (the worse of
#              two wakes), see benches/wake.sp
#   overrange  codes while saturated, recover_conv (benches/overrange.sp);
#              the ping-pong (review R7): every SHARE window (the switches'
#              gate drive inside the core) against TOPSW, CLKC and CLEAR
# A missing or garbled record, a run in which XSEEN rose and a run with too
# few codes print no figure and exit non-zero.
import os
import sys

import numpy as np

LSB_PER_VREF = 16.0  # one LSB = VREF/16 differential (56.25 mV at 0.9 V)
CODES = ["v(code)", "v(dvalid)", "v(topsw)", "v(vinp)", "v(vinn)", "v(xseen)"]
WAKE = CODES + ["v(pd)", "v(xadc.intp)", "v(xadc.intn)"]
# the SHARE switches' gate drive inside the core, and what it must not overlap
OVERRANGE = CODES + ["v(clkc)", "v(clear)", "v(xadc.xcore.xshp_sh)"]


def fail(why):
    print(f"{os.path.basename(sys.argv[0])}: {why}; no figure")
    sys.exit(1)


def env(name, default=None):
    text = os.environ.get(name, default)
    if text is None:
        fail(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        fail(f"{name} is not a number ({text!r})")


def read(folder, name, names):
    """wrdata record (wr_singlescale, wr_vecnames): header, then time and names.

    The deck may write more vectors after names; every row must hold one
    value for each name in the header."""
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        fail(f"{path} is missing (the simulation did not finish)")
    with open(path) as f:
        header = f.readline().split()
        if header[:len(names) + 1] != ["time"] + names:
            fail(f"{path}: header {header} does not start with {['time'] + names}")
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            fail(f"{path} is garbled ({e})")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        fail(f"{path} has {data.shape[0]} rows of {data.shape[1]} values, for {len(header)} names")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) < 0):
        fail(f"{path}: time runs backwards")
    return data.T  # t, then the vectors in the order of names


def events(t, v, level, rising):
    """Times at which v crosses level (linear interpolation)."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def conversions(data, vddd, vref):
    t, code, dvalid, topsw, vinp, vinn, xseen = data[:7]
    # XSEEN is 0 when every controller output is known; the bridge shows
    # XSEEN = 1 as vddd and an unknown XSEEN as vddd/2, so any rise above a
    # quarter of vddd voids the run
    if xseen.max() > vddd / 4:
        fail("XSEEN rose (a controller output was unknown): the run is void")
    half = vddd / 2
    t_dv = events(t, dvalid, half, True)
    t_s = events(t, topsw, half, False)
    codes, x_in = [], []
    for when in t_dv:
        # the code is stable while DVALID is high: read it 1 ns after the edge
        codes.append(np.interp(when + 1e-9, t, code))
        earlier = t_s[t_s < when]
        if len(earlier) == 0:
            fail("a DVALID came before any sampling instant")
        vd = np.interp(earlier[-1], t, vinp - vinn)
        x_in.append(vd / (vref / LSB_PER_VREF) + 15.5)  # input as a code value
    return np.round(np.array(codes)), np.array(x_in), t_dv, t_s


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


def pingpong(t, sh, topsw, clkc, clear, vdd, vddd):
    """SHARE windows (gate drive at VDDA/2) against the busy windows of
    TOPSW, CLKC and CLEAR (at VDDD/2): count, total overlap and least gap, s."""
    on = windows(t, sh, vdd / 2)
    busy = windows(t, topsw, vddd / 2) + windows(t, clkc, vddd / 2) + windows(t, clear, vddd / 2)
    if len(on) < 4 or not busy:
        fail(f"{len(on)} share windows and {len(busy)} busy windows: too few to judge")
    gaps = [min(abs(s0 - b1), abs(b0 - s1)) for s0, s1 in on for b0, b1 in busy]
    return len(on), overlap(on, busy), min(gaps)


def wake(folder, vddd, vref):
    """Both wakes of benches/wake.sp: cycles to the first code equal to 8."""
    data = read(folder, "wake.dat", WAKE)
    t, pd, intp, intn = data[0], data[7], data[8], data[9]
    codes, _, t_dv, _ = conversions(data, vddd, vref)
    t_entry = events(t, pd, vddd / 2, True)
    t_release = events(t, pd, vddd / 2, False)
    if len(t_entry) != 2 or len(t_release) != 2:
        fail(f"expected two power-down windows, found {len(t_entry)} entries and {len(t_release)} releases")
    figures, worst = [], 0.0
    for n, (t_on, t_off) in enumerate(zip(t_entry, t_release), 1):
        preload = np.interp(t_on - 1e-9, t, intp - intn)
        # a frame cut by PD entry gives no DVALID: none from 2 cycles after
        # entry (the synchroniser) to the release
        cut = int(np.sum((t_dv > t_on + 50e-9) & (t_dv < t_off)))
        after = [(when, c) for when, c in zip(t_dv, codes) if when > t_off]
        if not after:
            fail(f"no DVALID after release {n}")
        hit = [when for when, c in after if c == 8]
        if not hit:
            fail(f"no code 8 after release {n} (codes {[int(c) for _, c in after[:6]]})")
        cycles = (hit[0] - t_off) / 25e-9
        worst = max(worst, cycles)
        figures += [f"wake{n}_int_preload_mv = {preload * 1e3:.2f}",
                    f"wake{n}_dvalid_in_pd = {cut}",
                    f"wake{n}_first_code = {after[0][1]:.0f}",
                    f"wake{n}_cycles = {cycles:.3f}"]
    # printed only once both wakes gave their figures
    print("\n".join(figures))
    print(f"first_code_cycles = {worst:.3f}")


def main():
    modes = ("dc", "sine", "wake", "overrange")
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        fail(f"usage: codes.py {'|'.join(modes)}")
    mode = sys.argv[1]
    # no defaults: a record left in the project's root would be read as this
    # run's, and a missing level would misplace every threshold and input
    folder = os.environ.get("SIGNOFF_DIR") or fail("SIGNOFF_DIR is not set")
    vddd = env("SIGNOFF_VDDD")
    vref = env("SIGNOFF_VREF")
    if mode == "wake":
        wake(folder, vddd, vref)
        return
    data = read(folder, "codes.dat", OVERRANGE if mode == "overrange" else CODES)
    codes, x_in, t_dv, _ = conversions(data, vddd, vref)
    with open(os.path.join(folder, "codes.txt"), "w") as out:
        for n, (c, x, when) in enumerate(zip(codes, x_in, t_dv), 1):
            out.write(f"{n} {when * 1e9:.3f} {int(c)} {x:.4f}\n")
    if mode == "dc":
        code_in = env("SIGNOFF_CODE_IN")
        if len(codes) < 34:
            fail(f"only {len(codes)} conversions of 34")
        mean = codes[2:34].mean()
        print(f"mean_code = {mean:.4f}")
        print(f"err_lsb = {abs(mean - code_in):.4f}")
    elif mode == "sine":
        if len(codes) < 136:
            fail(f"only {len(codes)} conversions of 136")
        c = codes[8:136]
        x = x_in[8:136]
        k = np.ones(8) / 8
        err = np.convolve(c, k, "valid") - np.convolve(x, k, "valid")
        print(f"err_rms_lsb = {np.sqrt(np.mean(err ** 2)):.4f}")
        print(f"code_min = {c.min():.0f}")
        print(f"code_max = {c.max():.0f}")
    elif mode == "overrange":
        if len(codes) < 16:
            fail(f"only {len(codes)} conversions of 16")
        n, lap, gap = pingpong(data[0], data[9], data[3], data[7], data[8], env("SIGNOFF_VDD"), vddd)
        print(f"code_below_range = {codes[1:4].max():.0f}")
        print(f"code_above_range = {codes[9:12].min():.0f}")
        worst = 0
        for start, target in ((4, 23.7), (12, 8.3)):
            far = [n for n in range(4) if abs(codes[start + n] - target) > 1]
            worst = max(worst, far[-1] + 1 if far else 0)
        print(f"recover_conv = {worst}")
        print(f"share_windows = {n}")
        print(f"share_overlap_ns = {lap * 1e9:.4f}")
        print(f"share_gap_ns = {gap * 1e9:.3f}")


if __name__ == "__main__":
    main()
