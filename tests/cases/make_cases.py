#!/usr/bin/env python3
# ============================================================================
# make_cases.py: synthetic records for tests/test_post.py
# ============================================================================
# Writes, beside itself, one folder a record in the decks' wrdata format
# (header of names, then time and the vectors) and cases.json: each case's
# script, mode, environment and the figures that the construction gives.
# Every signal is piecewise linear, with 0.1 ns edges centred on the instant
# named; the scripts interpolate, so sparse points give exact answers.
#   python3 tests/cases/make_cases.py
import csv
import json
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDDD, VREF = 1.2, 0.9
LSB = VREF / 16            # differential volts per LSB
FRAME, T0 = 200e-9, 100e-9  # frame period, first frame's s0
EDGE = 0.1e-9
CODES = ["v(code)", "v(dvalid)", "v(topsw)", "v(vinp)", "v(vinn)", "v(xseen)"]
WAKE = CODES + ["v(pd)", "v(xadc.intp)", "v(xadc.intn)"]
OVERRANGE = CODES + ["v(clkc)", "v(clear)", "v(xadc.xcore.xshp_sh)"]


class Signal:
    """Piecewise-constant level with 0.1 ns ramps centred on each change."""

    def __init__(self, level):
        self.first, self.changes = level, []

    def at(self, when, level):
        self.changes.append((when, level))
        return self

    def pulse(self, start, end, high=VDDD, low=0.0):
        return self.at(start, high).at(end, low)

    def points(self):
        ts, vs, level = [0.0], [self.first], self.first
        for when, new in sorted(self.changes, key=lambda c: c[0]):
            ts += [when - EDGE / 2, when + EDGE / 2]
            vs += [level, new]
            level = new
        return np.array(ts), np.array(vs)


def write(folder, name, names, signals, t_end):
    """The record: time on the union of every signal's breakpoints."""
    grid = {0.0, t_end}
    for s in signals:
        grid.update(s.points()[0])
    t = np.array(sorted(g for g in grid if g <= t_end))
    cols = [t] + [np.interp(t, *s.points()) for s in signals]
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    with open(os.path.join(HERE, folder, name), "w") as f:
        f.write(" ".join(["time"] + names) + "\n")
        for row in zip(*cols):
            f.write(" ".join(f"{v:.10g}" for v in row) + "\n")


def decoy_code(c):
    return (c + 13) % 32  # on the code bus outside DVALID: never the code


def converter(frames, t_end):
    """code, dvalid, topsw, vinp, vinn, xseen for frames (s0, code, input)."""
    code, dvalid, topsw = Signal(decoy_code(0)), Signal(0.0), Signal(0.0)
    vin, xseen = Signal(0.0), Signal(0.0)
    for s0, c, x in frames:
        topsw.pulse(s0, s0 + 37.5e-9)            # s0..s2: track, falls at the sampling instant
        dvalid.pulse(s0 + 175e-9, s0 + 200e-9)   # s14, s15
        code.at(s0 + 175e-9, c).at(s0 + 200e-9, decoy_code(c))
        vin.at(s0, (x - 15.5) * LSB)             # the input to be sampled
        vin.at(s0 + 175e-9, (15.5 - x) * LSB)    # mirrored once sampled (a decoy at DVALID)
    vinp, vinn = Signal(VREF / 2), Signal(VREF / 2)
    for when, vd in vin.changes:
        vinp.at(when, VREF / 2 + vd / 2)
        vinn.at(when, VREF / 2 - vd / 2)
    return [code, dvalid, topsw, vinp, vinn, xseen]


def plain(frames_codes, inputs=None):
    xs = inputs if inputs is not None else [c + 0.25 for c in frames_codes]
    return [(T0 + k * FRAME, c, x) for k, (c, x) in enumerate(zip(frames_codes, xs))]


def case_dc():
    # codes 3..34: 22 eights and 10 nines, mean 8.3125; conversions 1, 2, 35
    # and 36 are 31, 0, 31, 31 so that a wrong window moves the mean
    body = [9 if k % 16 in (1, 4, 7, 10, 13) else 8 for k in range(32)]
    codes = [31, 0] + body + [31, 31]
    frames = plain(codes)
    write("dc", "codes.dat", CODES, converter(frames, T0 + 36 * FRAME), T0 + 36 * FRAME)
    mean = sum(body) / 32
    return [
        {"name": "dc_below", "folder": "dc", "script": "codes.py", "args": ["dc"],
         "env": {"SIGNOFF_CODE_IN": "8.3"},
         "figures": {"mean_code": [mean, 1e-4], "err_lsb": [abs(mean - 8.3), 1e-4]}},
        {"name": "dc_above", "folder": "dc", "script": "codes.py", "args": ["dc"],
         "env": {"SIGNOFF_CODE_IN": "8.5"},
         "figures": {"mean_code": [mean, 1e-4], "err_lsb": [abs(mean - 8.5), 1e-4]}},
    ]


def case_sine():
    # codes of one sine period over conversions 9..136; each input is its code
    # - 0.2 + 0.5 (-1)^k, so every 8-sample average differs by exactly 0.2.
    # Conversions 1..8 and 137..138 are 0 / 31, outside the window.
    n = np.arange(138)
    codes = np.floor(15.5 + 13.7 * np.sin(2 * np.pi * (n - 8) / 128) + 0.5).astype(int)
    codes[:8] = [0, 31] * 4
    codes[136:] = [0, 31]
    inputs = codes - 0.2 + 0.5 * (-1.0) ** n
    frames = plain(list(codes), list(inputs))
    write("sine", "codes.dat", CODES, converter(frames, T0 + 138 * FRAME), T0 + 138 * FRAME)
    window = codes[8:136]
    table = [[int(k) + 1, (T0 + k * FRAME + 175e-9) * 1e9, int(codes[k]), float(inputs[k])] for k in n]
    return [{"name": "sine", "folder": "sine", "script": "codes.py", "args": ["sine"],
             "figures": {"err_rms_lsb": [0.2, 1e-4], "code_min": [int(window.min()), 0],
                         "code_max": [int(window.max()), 0]},
             "codes_txt": table}]


def pingpong(n_frames, overlap):
    """clkc, clear and the SHARE gate drive of n_frames frames: five CLKC
    pulses (s4..s12), the gate high from s14 + 1 ns to + 11 ns, CLEAR through
    the first frame's track. With overlap: frame 14's gate rises 0.5 ns
    before its last CLKC falls, and a CLEAR pulse starts 0.8 ns before frame
    15's gate falls (1.3 ns of overlap, least gap 0.5 ns); else the least
    gap is 13.5 ns (the last CLKC's fall to the gate's rise)."""
    clkc, clear, sh = Signal(0.0), Signal(0.0), Signal(0.0)
    for k in range(n_frames):
        s0 = T0 + k * FRAME
        for j in range(5):
            clkc.pulse(s0 + (50 + 25 * j) * 1e-9, s0 + (62.5 + 25 * j) * 1e-9)
        on = s0 + (162e-9 if overlap and k == 14 else 176e-9)
        sh.pulse(on, s0 + 186e-9)
    clear.pulse(T0, T0 + 37.5e-9)
    if overlap:
        clear.pulse(T0 + 15 * FRAME + 185.2e-9, T0 + 15 * FRAME + 195e-9)
    return [clkc, clear, sh]


def case_overrange():
    # conversion 1 and 9 are decoys for a wrong window; recoveries: a = (2, 1),
    # b = (1, 3), b's second leaving the band again at its third conversion;
    # b's SHARE overlaps CLKC and CLEAR
    a = [15, 0, 1, 0, 0, 21, 24, 23, 20, 31, 29, 31, 31, 8, 8, 8, 8]
    b = [15, 0, 0, 0, 0, 23, 24, 24, 20, 31, 31, 31, 31, 8, 6, 8, 8]
    out = []
    for name, codes, below, above, rec, lap in (("overrange_a", a, 1, 29, 2, False),
                                                ("overrange_b", b, 0, 31, 3, True)):
        frames = plain(codes)
        t_end = T0 + 17 * FRAME
        write(name, "codes.dat", OVERRANGE, converter(frames, t_end) + pingpong(17, lap), t_end)
        out.append({"name": name, "folder": name, "script": "codes.py", "args": ["overrange"],
                    "figures": {"code_below_range": [below, 0], "code_above_range": [above, 0],
                                "recover_conv": [rec, 0], "share_windows": [17, 0],
                                "share_overlap_ns": [1.3 if lap else 0.0, 1e-4],
                                "share_gap_ns": [0.5 if lap else 13.5, 1e-3]}})
    return out


def case_ns():
    # 14 conversions of benches/ns.sp's kind: inputs as code values. Three sit
    # within 0.1 LSB of a threshold (0.05, 0.08, 0.09 away), two of them with
    # the other code: not judged. Of the 11 judged, two codes differ from the
    # plain SAR code: 20.7 read 20 (the code below) and 0.3 read 1 (above).
    # 31.8 and -0.4 lie beyond full scale: their plain codes are 31 and 0.
    x = [9.3, 28.3, 20.7, 7.55, 11.75, 4.42, 30.75, 24.25, 0.3, 10.59, 25.75, 1.25, 31.8, -0.4]
    c = [9, 28, 20, 7, 12, 5, 31, 24, 1, 11, 26, 1, 31, 0]
    frames = plain(c, x)
    t_end = T0 + len(c) * FRAME
    write("ns", "codes.dat", CODES, converter(frames, t_end), t_end)
    out = [{"name": "ns", "folder": "ns", "script": "codes.py", "args": ["ns"],
            "figures": {"ns_differ": [2, 0], "ns_codes": [11, 0]}}]
    # too few conversions, and too few inputs far from a threshold: no figure
    write("ns_short", "codes.dat", CODES, converter(frames[:11], T0 + 11 * FRAME), T0 + 11 * FRAME)
    out.append({"name": "ns_short", "folder": "ns_short", "script": "codes.py", "args": ["ns"],
                "fails": "11 conversions of 12: no figure"})
    near = plain([9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20],
                 [9.45, 9.55, 11.45, 11.55, 12.52, 14.48, 15.3, 15.7, 16.62, 17.7, 19.45, 19.7])
    write("ns_near", "codes.dat", CODES, converter(near, T0 + 12 * FRAME), T0 + 12 * FRAME)
    out.append({"name": "ns_near", "folder": "ns_near", "script": "codes.py", "args": ["ns"],
                "fails": "5 of 12 inputs judged, under half: no figure"})
    return out


DITHER = WAKE + ["v(ns)", "v(dither)", "v(dth)", "v(xadc.topp)", "v(xadc.topn)"]


def lfsr_bits(n):
    """Output bits of x^23 + x^18 + 1 from the controller's seed, by the
    recurrence b[k+23] = b[k+5] ^ b[k]."""
    b = [(0x4C3A95 >> (22 - i)) & 1 for i in range(23)]
    while len(b) < n:
        b.append(b[len(b) - 23 + 5] ^ b[len(b) - 23])
    return b[:n]


def ideal_codes(xs, us, first, shares):
    """Codes of the ideal loop (a 0.5, g 2, dither step 0.5 LSB a plate
    state) for inputs xs (LSB), plate states u[n], first frames (v cleared)
    and frames that share (not cut)."""
    out, v, u_prev = [], 0.0, 0
    for x, u, f, sh in zip(xs, us, first, shares):
        if f:
            v, u_prev = 0.0, 0
        w = x + 2.0 * v - 0.5 * (u - u_prev)
        k = sum(1 for c in range(1, 32) if w > c - 16.0)
        if sh:
            out.append(k)
            v = 0.5 * v + 0.5 * (x - (k - 15.5))
        u_prev = u
    return out


def case_dither():
    """benches/dither.sp's timing: frames from 112.5 ns + 200 ns k, PD from
    920 ns (frame 4 sampled, then cut) to 1087.8 ns, seven frames after
    release from 1162.5 ns. Input 1 LSB over full scale, then 7.7. After
    release d = 0, +1, -1, 0, 0, 0, +1 (the seed's bits). TOP: VCM in track;
    after EN the array's gain 0.85 on the input, the dither 7% high in the
    first dithered frame and 4% low in the second; common mode +3 mV at EN
    and -1.2 mV at s13, off by 0.35, -0.5, 0.2 mV at EN and -0.6, 0.3, 0.1 mV
    at s13 in the three dithered frames. The first frame after release, no
    reference, steps 1 mV more and its common mode 0.8 mV more. The first code after release is 10
    (the plain code 8: first_code_err 2); frame 2's code is one off the
    model's: model_differ 2."""
    t0, pre, t_on, t_off, t_a0 = 112.5e-9, 5, 920e-9, 1087.8e-9, 1162.5e-9
    s0 = [t0 + k * FRAME for k in range(pre)] + [t_a0 + k * FRAME for k in range(7)]
    x = [16.5] * pre + [7.7 - 15.5] * 7                 # LSB
    b = lfsr_bits(16)
    u = [0, b[0], b[1], b[2], b[3]] + [0] + b[4:10]     # frame 4 (cut) drew b[3]
    first = [True] + [False] * 4 + [True] + [False] * 6
    shares = [True] * 4 + [False] + [True] * 7
    model = ideal_codes(x, u, first, shares)
    codes = list(model)
    codes[4] = 10                                       # A0: the preload's code
    codes[2] = model[2] - 1
    gain, half = 0.85, 0.85 * LSB / 2
    code, dvalid, topsw, vin = Signal(decoy_code(0)), Signal(0.0), Signal(0.0), Signal(0.0)
    dth, topp, topn = Signal(0.0), Signal(0.65), Signal(0.65)
    err = {6: 0.07, 7: -0.04}                           # frames A1, A2
    c0 = {5: 1.0e-3}                                    # A0 (no reference): its own step
    cm_en = {5: 0.8e-3, 6: 0.35e-3, 7: -0.5e-3, 11: 0.2e-3}
    cm_13 = {6: -0.6e-3, 7: 0.3e-3, 11: 0.1e-3}
    j = 0
    for k, start in enumerate(s0):
        topsw.pulse(987.5e-9 if k == pre else start, start + 37.5e-9)
        vin.at(start, x[k] * LSB).at(start + 175e-9, -x[k] * LSB)
        if shares[k]:
            dvalid.pulse(start + 175e-9, start + 200e-9)
            code.at(start + 175e-9, codes[j]).at(start + 200e-9, decoy_code(codes[j]))
            j += 1
        up = 0 if first[k] else u[k - 1]
        d = u[k] - up
        dth.at(start + 12.5e-9, up).at(start + 37.5e-9, u[k])
        if shares[k]:
            dth.at(start + 162.5e-9, up)
        step = -gain * x[k] * LSB + d * half * (1 + err.get(k, 0.0)) + c0.get(k, 0.0)
        cm1 = 3e-3 + cm_en.get(k, 0.0)
        cm2 = cm1 - 1.2e-3 + cm_13.get(k, 0.0)
        resid = step / 7                                # any level after s13
        # back at VCM as TOPSW next rises (power-down's at 987.5 ns)
        back = 987.5e-9 if k + 1 == pre else start + 200e-9
        for sig, sgn in ((topp, 1), (topn, -1)):
            sig.at(start + 37.5e-9 + 0.5e-9, 0.65 + cm1 + sgn * step / 2)
            if shares[k]:
                sig.at(start + 162.5e-9 + 0.5e-9, 0.65 + cm2 + sgn * resid / 2)
            sig.at(back, 0.65)
    dth.at(1000e-9, 0)                                  # power-down's first falling edge
    vinp, vinn = Signal(VREF / 2), Signal(VREF / 2)
    for when, vd in vin.changes:
        vinp.at(when, VREF / 2 + vd / 2)
        vinn.at(when, VREF / 2 - vd / 2)
    dth.changes = [(w, VDDD * lv) for w, lv in dth.changes]
    pd = Signal(0.0).pulse(t_on, t_off)
    intp, intn = Signal(0.65), Signal(0.65)
    intp.at(300e-9, 0.65 - 21.8e-3).at(t_on + 62.5e-9, 0.65)
    intn.at(300e-9, 0.65 + 21.8e-3).at(t_on + 62.5e-9, 0.65)
    sig = [code, dvalid, topsw, vinp, vinn, Signal(0.0), pd, intp, intn,
           Signal(VDDD), Signal(VDDD), dth, topp, topn]
    t_end = 2550e-9
    write("dither", "dither.dat", DITHER, sig, t_end)
    os.makedirs(os.path.join(HERE, "dither_params"), exist_ok=True)
    with open(os.path.join(HERE, "dither_params", "ideal.txt"), "w") as f:
        # the model's defaults, with noise that the script must turn off
        f.write("# written by tests/cases/make_cases.py\na 0.5\ng 2\ndth 0.5\nsig_ktc 0.3\nsig_cmp 0.3\nseed 7\n")
    params = "tests/cases/dither_params/ideal.txt"
    figures = {"int_preload_mv": [-43.6, 0.01], "first_code_err": [2, 0], "dither_frames": [3, 0],
               "top_lsb_mv": [2 * half * 1e3, 1e-3], "dstep_err_pct": [7.0, 0.01],
               "dither_cm_mv": [0.6, 1e-3], "model_differ": [2, 0]}
    return [{"name": "dither", "folder": "dither", "script": "codes.py", "args": ["dither", params],
             "figures": figures, "model_codes": model},
            {"name": "dither_no_params", "folder": "dither", "script": "codes.py",
             "args": ["dither", "tests/cases/dither_params/missing.txt"],
             "fails": "the model's parameter file missing: no figure"}]


def case_wake(name, first, second, no8=False):
    """Two PD windows; each wake's codes after release given as (delay, code)."""
    t_on = [T0 + 6 * FRAME + 7.5e-9, 0.0]
    t_off = [t_on[0] + 1000e-9 + 5.3e-9, 0.0]
    frames = [(T0 + k * FRAME, 31, 32.0) for k in range(6)]
    # a DVALID 30 ns after entry (before the synchroniser acts): not counted
    frames.append((t_on[0] + 30e-9 - 175e-9, 31, 32.0))
    for delay, c in first:
        frames.append((t_off[0] + delay - 175e-9, c, 8.3))
    s0 = frames[-1][0] + FRAME
    frames += [(s0 + k * FRAME, 31, 32.0) for k in range(3)]
    t_on[1] = s0 + 3 * FRAME + 7.5e-9
    t_off[1] = t_on[1] + 1000e-9 - 5.5e-9
    # a DVALID 300 ns into the second power-down (a cut frame that was not)
    frames.append((t_on[1] + 300e-9 - 175e-9, 12, 8.3))
    for delay, c in second:
        frames.append((t_off[1] + delay - 175e-9, 9 if (no8 and c == 8) else c, 8.3))
    t_end = frames[-1][0] + FRAME
    sig = converter(frames, t_end)
    pd = Signal(0.0).pulse(t_on[0], t_off[0]).pulse(t_on[1], t_off[1])
    # INT before each entry: -51.3 mV, then +23.4 mV; cleared to 0 at entry
    v_int = Signal(0.0).at(T0 + 200e-9, -51.3e-3).at(t_on[0], 0.0)
    v_int.at(s0, 23.4e-3).at(t_on[1], 0.0)
    intp, intn = Signal(0.65), Signal(0.65)
    for when, v in v_int.changes:
        intp.at(when, 0.65 + v / 2)
        intn.at(when, 0.65 - v / 2)
    write(name, "wake.dat", WAKE, sig + [pd, intp, intn], t_end)
    case = {"name": name, "folder": name, "script": "codes.py", "args": ["wake"]}
    if no8:
        case["fails"] = "no code 8 after the second release: no figure, not even the first wake's"
        return case
    cyc = []
    for wake in (first, second):
        delay = [d for d, c in wake if c == 8][0]
        cyc.append(delay / 25e-9)
    case["figures"] = {
        "wake1_int_preload_mv": [-51.3, 0.01], "wake1_dvalid_in_pd": [0, 0],
        "wake1_first_code": [first[0][1], 0], "wake1_cycles": [cyc[0], 0.001],
        "wake2_int_preload_mv": [23.4, 0.01], "wake2_dvalid_in_pd": [1, 0],
        "wake2_first_code": [second[0][1], 0], "wake2_cycles": [cyc[1], 0.001],
        "first_code_cycles": [max(cyc), 0.001]}
    return case


def case_results_table():
    """tools/results_table.py: worst by each row's own bound, sample statistics."""
    d = os.path.join(HERE, "results_table")
    os.makedirs(os.path.join(d, "signoff"), exist_ok=True)
    os.makedirs(os.path.join(d, "run", "spec"), exist_ok=True)
    open(os.path.join(d, "signoff", "lumas.limits.toml"), "w").write(
        "# written by tests/cases/make_cases.py\n"
        '[[spec]]\nname = "upper"\nfigure = "b.x"\nmax = 0.25\nunit = "LSB"\n\n'
        '[[spec]]\nname = "lower"\nfigure = "b.y"\nmin = 54\nunit = "dB"\n\n'
        '[[spec]]\nname = "band"\nfigure = "b.p"\nmin = -0.59\nmax = -0.41\n\n'
        '[[spec]]\nname = "spread"\nfigure = "b.v"\nsamples = 8\nstatistic = "sigma"\nmax = 8\nunit = "mV"\nstretch = true\n\n'
        '[[spec]]\nname = "spread_signoff"\nfigure = "b.w"\nsamples = 30\nstatistic = "sigma"\nmax = 8\nunit = "mV"\n\n'
        '[[spec]]\nname = "centre"\nfigure = "b.m"\nsamples = 4\nstatistic = "mean"\nmin = 0.95\n\n'
        '[[spec]]\nname = "every"\nfigure = "b.e"\nsamples = 4\nmin = 1.82\nmax = 2.18\n\n'
        '[[spec]]\nname = "later"\nfigure = "m.s"\nmin = 54\nunit = "dB"\n\n'
        '[[spec]]\nname = "weight"\nfigure = "model.g"\nmin = 1.9\nmax = 2.1\n\n'
        '[[spec]]\nname = "modelled"\nfigure = "model.sndr_db"\nmin = 54\nunit = "dB"\n\n'
        '[[spec]]\nname = "unrun"\nfigure = "m.t"\nmax = 1\n')
    open(os.path.join(d, "signoff", "lumas.toml"), "w").write(
        "# written by tests/cases/make_cases.py\n"
        'include = "signoff/lumas.limits.toml"\n\n[[spec]]\nname = "own"\nfigure = "o.c"\nmax = 2\nunit = "conversions"\n')
    open(os.path.join(d, "signoff", "pending"), "w").write(
        "# written by tests/cases/make_cases.py\nlumas:spec:later     the model is not built yet\n")
    rows = [("upper", "tt", "0.0125"), ("upper", "ss_cold", "0.2"), ("upper", "ff_hot", "nan"),
            ("lower", "tt", "58.1"), ("lower", "ss_cold", "55.3"), ("lower", "ff_hot", "60"),
            ("band", "tt", "-0.48"), ("band", "ss_cold", "-0.575"), ("band", "ff_hot", "-0.43"),
            ("spread_signoff", "tt vdd=1.08, sigma of 30 samples", "10.39"),
            ("centre", "tt sample 1", "0.9"), ("centre", "tt sample 2", "1.0"),
            ("centre", "tt sample 3", "1.1"), ("centre", "tt sample 4", "1.2"),
            ("later", "tt", ""), ("own", "tt", "1"), ("own", "ff_hot", "2"),
            ("weight", "tt", "1.98"), ("weight", "ss_cold", "2.05"),
            ("modelled", "tt", "58.3"),
            ("every", "ss_cold sample 1", "2.1"), ("every", "ss_cold sample 2", "1.85"),
            ("every", "ss_cold sample 3", "2.0"), ("every", "ss_cold sample 4", "2.16")]
    rows += [("spread", f"tt vdd=1.08 sample {k + 1}", v) for k, v in enumerate("24445579")]
    with open(os.path.join(d, "run", "spec", "values.csv"), "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["row", "where", "value", "unit", "netlist"])
        out.writerows([row, where, value, "", "schematic"] for row, where, value in rows)
    # sigma of 2 4 4 4 5 5 7 9 about their mean 5, over n - 1: sqrt(32 / 7)
    run = "test run"
    return [{"name": "results_table", "folder": "results_table", "script": "results_table.py", "run": run,
             "rows": {
                 "upper": ["upper", "at most 0.25 LSB", "0.2 LSB", "ss_cold (worst of ss_cold, tt)", "schematic", run],
                 "lower": ["lower", "at least 54 dB", "55.3 dB", "ss_cold (worst of ff_hot, ss_cold, tt)",
                           "schematic", run],
                 "band": ["band", "at least -0.59, at most -0.41", "-0.575", "ss_cold (worst of ff_hot, ss_cold, tt)",
                          "schematic", run],
                 "spread (stretch)": ["spread (stretch)", "at most 8 mV", f"{(32 / 7) ** 0.5:.4g} mV",
                                      "sigma of 8 samples, tt vdd=1.08", "schematic", run],
                 "spread_signoff": ["spread_signoff", "at most 8 mV", "10.39 mV",
                                    "tt vdd=1.08, sigma of 30 samples", "schematic", run],
                 "centre": ["centre", "at least 0.95", "1.05", "mean of 4 samples, tt", "schematic", run],
                 "every": ["every", "at least 1.82, at most 2.18", "2.16",
                           "worst of 4 samples (ss_cold sample 4)", "schematic", run],
                 "later": ["later", "at least 54 dB", "no figure", "", "", "the model is not built yet"],
                 "weight": ["weight", "at least 1.9, at most 2.1", "2.05", "ss_cold (worst of ss_cold, tt)",
                            "block run in the model bench (core extracted)", run],
                 "modelled": ["modelled", "at least 54 dB", "58.3 dB", "tt (worst of tt)",
                              "model (block runs, every block extracted)", run],
                 "unrun": ["unrun", "at most 1", "no figure", "", "",
                           "not measured in this run (see signoff/pending)"],
                 "own": ["own", "at most 2 conversions", "2 conversions", "ff_hot (worst of ff_hot, tt)",
                         "schematic", run]}}]


def main():
    cases = case_dc() + case_sine() + case_overrange() + case_ns() + case_dither()
    # wake_a: the first wake is the worse (code 10, then 8 at 450 ns: 18
    # cycles; then 8 at 237.5 ns: 9.5); wake_b the other way round
    cases.append(case_wake("wake_a", [(250e-9, 10), (450e-9, 8)], [(237.5e-9, 8)]))
    cases.append(case_wake("wake_b", [(237.5e-9, 8)], [(250e-9, 9), (450e-9, 8)]))
    cases.append(case_wake("wake_no8", [(237.5e-9, 8)], [(250e-9, 9), (450e-9, 8)], no8=True))
    cases += case_results_table()
    with open(os.path.join(HERE, "cases.json"), "w") as f:
        json.dump({"generated_by": "tests/cases/make_cases.py", "cases": cases}, f, indent=1)
        f.write("\n")


if __name__ == "__main__":
    main()
