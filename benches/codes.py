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
#   ns         NS = 0 (benches/ns.sp): ns_differ = codes unequal to the plain
#              SAR code of their own input, of the ns_codes inputs more than
#              0.1 LSB from a threshold
#   dither P   DITHER = 1 (benches/dither.sp): first_code_err after release;
#              the dither plates' differential step at EN and their common
#              mode at EN and s13, each frame less the same input's later
#              frames with d = 0; model_differ, the model (parameters P,
#              noise-free) fed the sampled inputs and the same pins
# A missing or garbled record, a run in which XSEEN rose and a run with too
# few codes print no figure and exit non-zero.
import os
import subprocess
import sys

import numpy as np

LSB_PER_VREF = 16.0  # one LSB = VREF/16 differential (56.25 mV at 0.9 V)
CODES = ["v(code)", "v(dvalid)", "v(topsw)", "v(vinp)", "v(vinn)", "v(xseen)"]
WAKE = CODES + ["v(pd)", "v(xadc.intp)", "v(xadc.intn)"]
# the SHARE switches' gate drive inside the core, and what it must not overlap
OVERRANGE = CODES + ["v(clkc)", "v(clear)", "v(xadc.xcore.xshp_sh)"]
NS_CONVERSIONS = 12  # benches/ns.sp
NS_MARGIN = 0.1      # LSB: inputs nearer a threshold are not judged
DITHER = WAKE + ["v(ns)", "v(dither)", "v(dth)", "v(xadc.topp)", "v(xadc.topn)"]
DITHER_FRAMES = 7    # conversions after release in benches/dither.sp
SLOT = 12.5e-9
MODEL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                     "build", "model", "lumas_model")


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


def plain_code(x):
    """Plain SAR code of inputs given as code values (x = 15.5 at 0 V
    differential): ideal thresholds at 0.5 .. 30.5, clipped to 0..31."""
    return np.clip(np.floor(np.asarray(x) + 0.5), 0, 31)


def threshold_distance(x):
    """Distance of each input (code value) from the nearest threshold."""
    nearest = np.clip(np.floor(np.asarray(x)) + 0.5, 0.5, 30.5)
    return np.abs(np.asarray(x) - nearest)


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


def level(v, vddd, what):
    """A logic level read as 0 or 1; anything between a quarter and three
    quarters of VDDD is garbled."""
    v = np.asarray(v) / vddd
    if np.any((v > 0.25) & (v < 0.75)):
        fail(f"{what} read between the logic levels")
    return (v >= 0.5).astype(int)


def steady(t, v, vddd, name):
    """A logic output that stays between the levels (a quarter to three
    quarters of VDDD) for longer than an edge, 0.2 ns, is garbled."""
    grid = np.arange(t[0], t[-1], 10e-12)
    x = np.interp(grid, t, v) / vddd
    mid = np.concatenate(([0], ((x > 0.25) & (x < 0.75)).astype(int), [0]))
    starts, ends = np.nonzero(np.diff(mid) == 1)[0], np.nonzero(np.diff(mid) == -1)[0]
    longest = (ends - starts).max() * 10e-12 if len(starts) else 0.0
    if longest > 0.2e-9:
        fail(f"{name} stayed {longest * 1e9:.2f} ns between the logic levels")


def pin(t, v, vddd, name):
    """A static pin: one logic level through the whole run."""
    bits = level(v, vddd, name)
    if bits.min() != bits.max():
        fail(f"{name} changed during the run")
    return int(bits[0])


def model_codes(folder, params, x, n, t_on, t_off, ns, dith):
    """The model's n codes (build/model/lumas_model), noise-free: inputs x in
    LSB one a sampling instant, PD from t_on to t_off (s), the mode pins."""
    if not os.path.exists(MODEL):
        fail(f"{MODEL} is missing (make model)")
    if not os.path.exists(params):
        fail(f"{params} is missing")
    quiet = os.path.join(folder, "params_quiet.txt")
    with open(params) as src, open(quiet, "w") as dst:
        for line in src:                # '#' lines are the file's notes
            words = line.split()
            if words and not words[0].startswith("#"):
                dst.write(f"{words[0]} 0\n" if words[0] in ("sig_ktc", "sig_cmp") else line)
    xfile, out = os.path.join(folder, "model_inputs.txt"), os.path.join(folder, "model_codes.txt")
    np.savetxt(xfile, x, fmt="%.6f")
    r = subprocess.run([MODEL, f"+params={quiet}", f"+xfile={xfile}", f"+n={n}", f"+out={out}",
                        f"+ns={ns}", f"+dither={dith}", f"+pd_on={t_on * 1e9:.4f}",
                        f"+pd_off={t_off * 1e9:.4f}"], cwd=folder, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(out):
        fail(f"the model failed: {(r.stdout + r.stderr).strip()[-300:]}")
    got = np.loadtxt(out, ndmin=1)
    if len(got) != n:
        fail(f"the model gave {len(got)} codes of {n}")
    return got


def dither(folder, vddd, vref, params):
    """benches/dither.sp: the first code after release, the dither plates'
    step and common mode at EN (s3) and s13, and the codes against the model."""
    data = read(folder, "dither.dat", DITHER)
    t, pd, intp, intn = data[0], data[7], data[8], data[9]
    ns, dith = pin(t, data[10], vddd, "NS"), pin(t, data[11], vddd, "DITHER")
    dth, topp, topn = data[12], data[13], data[14]
    steady(t, dth, vddd, "DTH")
    codes, x_codes, t_dv, t_s = conversions(data, vddd, vref)
    t_on = events(t, pd, vddd / 2, True)
    t_off = events(t, pd, vddd / 2, False)
    if len(t_on) != 1 or len(t_off) != 1 or not t_on[0] < t_off[0]:
        fail(f"expected one power-down window, found {len(t_on)} entries and {len(t_off)} releases")
    lsb = vref / LSB_PER_VREF

    def at(v, when):
        return np.interp(when, t, v)

    # frames after release: a sampling instant and the DVALID that follows it
    frames = []
    for k, ts in enumerate(t_s):
        if ts < t_off[0]:
            continue
        end = t_s[k + 1] if k + 1 < len(t_s) else t[-1]
        dv = [j for j, when in enumerate(t_dv) if ts < when < end]
        if len(dv) != 1:
            break                       # the run ends in this frame
        frames.append((ts, dv[0]))
    if len(frames) < DITHER_FRAMES:
        fail(f"only {len(frames)} complete frames after release of {DITHER_FRAMES}")
    ts = np.array([f[0] for f in frames])
    first = frames[0][1]
    first_err = abs(codes[first] - plain_code(x_codes[first]))
    # d = DTH in s3 less DTH in track (mid-slot), in plate states
    d = level(at(dth, ts + SLOT / 2), vddd, "DTH") - level(at(dth, ts - SLOT / 2), vddd, "DTH")
    d13 = level(at(dth, ts + 10.5 * SLOT), vddd, "DTH") - level(at(dth, ts + 9.5 * SLOT), vddd, "DTH")
    if np.any(d13 != -d):
        fail(f"DTH's move at s13 does not undo s3's (d {list(d)}, at s13 {list(d13)})")
    # TOP before EN's plate move (TOPSW still high) and settled before CLKC's
    # rise at s4; before s13 and settled before SHARE at s14
    diff, cm = topp - topn, (topp + topn) / 2
    b3, a3 = ts - 0.5e-9, ts + SLOT - 0.6e-9
    b13, a13 = ts + 10 * SLOT - 0.5e-9, ts + 11 * SLOT - 0.6e-9
    step = at(diff, a3) - at(diff, b3)
    cm_en = at(cm, a3) - at(cm, b3)
    cm_13 = at(cm, a13) - at(cm, b13)
    x = at(data[4] - data[5], ts)       # sampled differential input, V
    if np.ptp(x) > 0.01 * lsb:
        fail(f"the input moved by {np.ptp(x) / lsb:.3f} LSB over the frames after release: "
             "the undithered step is that of one input")
    # references: the later frames with d = 0 (the first after release holds
    # CLEAR through its track and starts from power-down's VCM)
    later = np.arange(len(d)) > 0
    ref, dthr = (d == 0) & later, d != 0
    if ref.sum() < 2 or dthr.sum() < 2:
        fail(f"{ref.sum()} later frames with d = 0 and {dthr.sum()} with d != 0 after release: too few")
    if abs(x.mean()) < 2 * lsb:
        fail("the input is within 2 LSB of mid-scale: the array's gain is not measured")
    # undithered step at EN: -G x (the MSB test code is mid-scale); half the
    # array's LSB step at TOP: G VREF/32
    step0 = step[ref].mean()
    gain = -step0 / x.mean()
    half = gain * lsb / 2
    if not 0.5 < gain < 1.0:
        fail(f"the array's gain at TOP reads {gain:.3f}, outside 0.5..1")
    err_pct = np.abs(step[dthr] - step0 - d[dthr] * half) / half * 100
    cm_err = np.maximum(np.abs(cm_en[dthr] - cm_en[ref].mean()), np.abs(cm_13[dthr] - cm_13[ref].mean()))
    # the model on every sampled input, the same power-down window and pins
    x_all = np.interp(t_s, t, data[4] - data[5]) / lsb
    mod = model_codes(folder, params, x_all, len(codes), t_on[0], t_off[0], ns, dith)
    with open(os.path.join(folder, "dither.txt"), "w") as out:
        out.write("conversion dvalid_ns code model input_as_code\n")
        for n, (c, m, xc, when) in enumerate(zip(codes, mod, x_codes, t_dv), 1):
            out.write(f"{n} {when * 1e9:.3f} {int(c)} {int(m)} {xc:.4f}\n")
    print(f"int_preload_mv = {at(intp - intn, t_on[0] - 1e-9) * 1e3:.2f}")
    print(f"first_code_err = {first_err:.0f}")
    print(f"dither_frames = {int(dthr.sum())}")
    print(f"top_lsb_mv = {2 * half * 1e3:.3f}")
    print(f"dstep_err_pct = {err_pct.max():.2f}")
    print(f"dither_cm_mv = {cm_err.max() * 1e3:.3f}")
    print(f"model_differ = {int(np.sum(codes != mod))}")


def main():
    modes = ("dc", "sine", "wake", "overrange", "ns", "dither")
    args = 3 if sys.argv[1:2] == ["dither"] else 2
    if len(sys.argv) != args or sys.argv[1] not in modes:
        fail(f"usage: codes.py {'|'.join(m for m in modes if m != 'dither')}|dither PARAMS")
    mode = sys.argv[1]
    # no defaults: a record left in the project's root would be read as this
    # run's, and a missing level would misplace every threshold and input
    folder = os.environ.get("SIGNOFF_DIR") or fail("SIGNOFF_DIR is not set")
    vddd = env("SIGNOFF_VDDD")
    vref = env("SIGNOFF_VREF")
    if mode == "wake":
        wake(folder, vddd, vref)
        return
    if mode == "dither":
        dither(folder, vddd, vref, sys.argv[2])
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
    elif mode == "ns":
        if len(codes) < NS_CONVERSIONS:
            fail(f"only {len(codes)} conversions of {NS_CONVERSIONS}")
        judged = threshold_distance(x_in) > NS_MARGIN
        if judged.sum() < NS_CONVERSIONS // 2:
            fail(f"only {judged.sum()} of {len(codes)} inputs more than {NS_MARGIN} LSB from a threshold")
        differ = int(np.sum(codes[judged] != plain_code(x_in[judged])))
        print(f"ns_differ = {differ}")
        print(f"ns_codes = {int(judged.sum())}")


if __name__ == "__main__":
    main()
