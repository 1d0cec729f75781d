#!/usr/bin/env python3
# ============================================================================
# test_model.py: the model bench's analysis on known records
# ============================================================================
# Each figure of benches/model.py and benches/yield.py from a synthetic
# record with a known answer, then garbled and wrong records, which must fail.
# Last line: 'N passed, M failed'; exit status non-zero on any failure.
#   python3 tests/test_model.py
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import model_blocks as blocks  # noqa: E402
import model_modes as modes  # noqa: E402
import model_trip as trip  # noqa: E402
import importlib  # noqa: E402
yld = importlib.import_module("yield")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import check, finish  # noqa: E402
import checks  # noqa: E402


def fails(name, fn):
    checks.fails(name, fn, model.Fail)


def tone(k, amp, n=model.N, phase=0.3):
    return amp * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


# ---- sndr_db ----------------------------------------------------------------
# signal 10 at bin 131, an in-band spur 0.01 at bin 300: 60 dB exactly; a
# spur out of band (bin 3000) and a DC offset do not count
rec = 15.5 + tone(131, 10) + tone(300, 0.01, phase=1.1) + tone(3000, 3)
v = model.sndr_db(rec, 131)
check("sndr_db: 60 dB for a 1000:1 in-band spur", abs(v - 60) < 0.01, f"{v:.4f}")
v = model.sndr_db(15.5 + tone(131, 10) + tone(300, 0.02), 131)
check("sndr_db: a spur twice as large reads 6 dB less", abs(v - 53.98) < 0.01, f"{v:.4f}")
v = model.sndr_db(tone(131, 10) + tone(524, 0.01), 131)
check("sndr_db: the band's last bin (524) counts", abs(v - 60) < 0.01, f"{v:.4f}")
v = model.sndr_db(tone(131, 10) + tone(525, 0.01) + tone(7, 0.001), 131)
check("sndr_db: bin 525 is out of band", abs(v - 80) < 0.01, f"{v:.4f}")
fails("sndr_db: a record of the wrong length fails", lambda: model.sndr_db(rec[:4096], 131))
fails("sndr_db: a signal bin out of band fails", lambda: model.sndr_db(rec, 600))
fails("sndr_db: a pure tone (no noise) fails", lambda: model.sndr_db(tone(131, 10), 131))
check("tones: the row's bin is 131 (9.995 kHz)", model.prime_bin(9.995e3) == 131)
check("tones: 0.53 kHz is bin 7", model.prime_bin(0.53e3) == model.BIN_LOW == 7)
check("tones: eight prime bins from 1 to 38 kHz",
      len(model.TONES) == 8 and all(model.isprime(b) for b in model.TONES)
      and model.TONES[0] == 13 and model.TONES[-1] == 499, str(model.TONES))

# ---- the levels run -----------------------------------------------------------
frames = blocks.level_frames()
S_IN = 0.045
rng = np.random.default_rng(5)
D_TRUE = np.arange(32) - 15.5 + rng.normal(0, 0.05, 32)
T_TRUE = np.arange(32) - 16.0 + rng.normal(0, 0.05, 32)


def levels_record(s_in=S_IN, shift=0.0, swap=False):
    """TOPSW and TOPP/TOPN as levels.sp would write them for D_TRUE/T_TRUE."""
    t = np.arange(0, blocks.T0 + len(frames) * blocks.FRAME, 0.25e-9)
    vdd = 1.2
    topsw = np.zeros_like(t)
    vd = np.zeros_like(t)
    for j, (x, code) in enumerate(frames):
        t_s0 = blocks.T0 + j * blocks.FRAME + shift
        topsw[(t >= t_s0) & (t < t_s0 + 3 * blocks.SLOT)] = vdd
        trial = 0
        for m, b in enumerate(blocks.bits(code)):
            c = trial | (1 << (4 - m))
            t_a = t_s0 + (3 + 2 * m) * blocks.SLOT
            sel = (t >= t_a) & (t < t_a + 2 * blocks.SLOT)
            vd[sel] = s_in * (T_TRUE[c] - x)
            trial |= b << (4 - m)
        sel = (t >= t_s0 + 13 * blocks.SLOT) & (t < t_s0 + 15 * blocks.SLOT)
        vd[sel] = s_in * (D_TRUE[code] - x)
    cm = 0.65
    topp, topn = cm + vd / 2, cm - vd / 2
    if swap:
        topp, topn = topn, topp
    return t, topsw, topp, topn, vdd


def levels_of(rec):
    t, topsw, topp, topn, vdd = rec
    return blocks.dac_levels(t, topsw, topp, topn, frames, vdd)


t, topsw, topp, topn, vdd = levels_record()
s_in, D, T = levels_of((t, topsw, topp, topn, vdd))
check("levels: top-plate LSB", abs(s_in - S_IN) < 1e-6, f"{s_in}")
check("levels: the 32 code levels", np.max(np.abs(D - D_TRUE)) < 1e-6,
      f"{np.max(np.abs(D - D_TRUE))}")
check("levels: the 31 trial thresholds", np.max(np.abs(T[1:] - T_TRUE[1:])) < 1e-6,
      f"{np.max(np.abs(T[1:] - T_TRUE[1:]))}")
s2, D2, _ = levels_of(levels_record(s_in=2 * S_IN))
check("levels: a top plate twice as sensitive reads twice the LSB, the same levels",
      abs(s2 - 2 * S_IN) < 1e-6 and np.max(np.abs(D2 - D_TRUE)) < 1e-6)
fails("levels: TOPP and TOPN swapped fail", lambda: levels_of(levels_record(swap=True)))
fails("levels: frames 2 ns late fail", lambda: levels_of(levels_record(shift=2e-9)))
fails("levels: a short record fails",
      lambda: blocks.dac_levels(t[:len(t) // 2], topsw[:len(t) // 2], topp[:len(t) // 2],
                               topn[:len(t) // 2], frames, vdd))
bow = np.arange(32) - 15.5 + 0.1 * np.cos(np.pi * np.arange(32) / 31 * 2)
k = np.arange(32)
fit = bow - np.polyval(np.polyfit(k, bow, 1), k)
check("inl_rms: a known bow", abs(blocks.inl_rms(bow) - np.sqrt(np.mean(fit ** 2))) < 1e-12
      and 0.05 < blocks.inl_rms(bow) < 0.08, f"{blocks.inl_rms(bow)}")
check("inl_rms: a straight line of any gain and offset is 0",
      blocks.inl_rms(1.03 * (k - 15.5) + 0.2) < 1e-9)

# ---- the forced decisions -----------------------------------------------------
inc = blocks.levels_include(frames, 1.2, 0.9)
lines = {ln.split()[0]: ln for ln in inc.splitlines() if ln.startswith("V")}


def pwl_at(line, when):
    vals = line[line.index("(") + 1:line.rindex(")")].split()
    tt = np.array([float(a.rstrip("n")) * 1e-9 for a in vals[::2]])
    vv = np.array([float(a) for a in vals[1::2]])
    return np.interp(when, tt, vv)


ok = True
for j, (x, code) in enumerate(frames):
    got = 0
    for m in range(5):
        t_cap = blocks.T0 + j * blocks.FRAME + (5 + 2 * m) * blocks.SLOT   # the capturing fall
        b = pwl_at(lines["VOUTN"], t_cap) > 0.6 and pwl_at(lines["VOUTP"], t_cap) < 0.6
        got |= int(b) << (4 - m)
    vin = pwl_at(lines["VINPS"], blocks.T0 + j * blocks.FRAME + 3 * blocks.SLOT) - \
        pwl_at(lines["VINNS"], blocks.T0 + j * blocks.FRAME + 3 * blocks.SLOT)
    ok &= got == code and abs(vin / (0.9 / 16) - x) < 1e-5
check("levels_include: each frame's decisions spell its code, its input is x", ok)

# ---- common modes -------------------------------------------------------------
tt = np.arange(0, 2e-6, 0.1e-9)
clk = np.where((tt % 25e-9) >= 12.5e-9, 0.0, 1.2)
en = np.where((tt % 200e-9) > 40e-9, 1.2, 0.0)
ramp = 0.6 + 0.01 * (tt % 200e-9 > 40e-9)
ct, ci = blocks.common_modes(tt, clk, en, ramp + 0.005, ramp - 0.005, ramp + 0.02, ramp + 0.01, 1.2)
check("common_modes: read while EN is high", abs(ct - 0.61) < 1e-9 and abs(ci - 0.625) < 1e-9,
      f"{ct} {ci}")
fails("common_modes: no decision with EN high fails",
      lambda: blocks.common_modes(tt, clk, 0 * en, ramp, ramp, ramp, ramp, 1.2))

# ---- agreement and code-by-code comparison ---------------------------------------
# means over conversions 3..8: 8 9 8 8 9 8 -> 8.3333; 8 8 8 8 8 8 -> 8.0
v = model.agreement([9, 9, 8, 9, 8, 8, 9, 8], [0, 0, 8, 8, 8, 8, 8, 8])
check("agreement: settling conversions excluded, |8.3333 - 8| = 0.3333",
      abs(v - 1 / 3) < 1e-12, f"{v}")
v = model.agreement([0, 0, 8, 8, 8, 8, 8, 8], [9, 9, 8, 9, 8, 8, 9, 8])
check("agreement: a magnitude in either order", abs(v - 1 / 3) < 1e-12, f"{v}")
fails("agreement: records of unequal length fail", lambda: model.agreement([8] * 8, [8] * 7))
fails("agreement: a record with only settling codes fails", lambda: model.agreement([8, 8], [8, 8]))
check("same_codes: equal, one apart, further apart",
      model.same_codes([1, 2, 3, 4, 5], [1, 3, 3, 2, 5]) == (3, 1, 1))
fails("same_codes: records of unequal length fail", lambda: model.same_codes([1, 2], [1]))

# ---- deck parameters: the block runs' common modes ---------------------------
import tempfile  # noqa: E402
with tempfile.TemporaryDirectory() as tmp:
    open(os.path.join(tmp, "cm.inc"), "w").write("* cm\n.param vcm_top=0.61 vcm_int={vref*0.7}\n")
    open(os.path.join(tmp, "deck.sp"), "w").write(
        "* deck\n.include cm.inc\n.param vi0=5m h={vref/2}\nV1 a 0 {vcm_top}\n")
    deck = os.path.join(tmp, "deck.sp")
    text = blocks.inline(deck, {"vcm_top": "0.7", "vi0": "-3m"})
    params = [ln for ln in text.splitlines() if ln.startswith(".param")]
    check("inline: named values replaced, the others kept, in the include too",
          params == [".param vcm_top=0.7 vcm_int={vref*0.7}", ".param vi0=-3m h={vref/2}"], f"{params}")
    check("inline: no params, the deck as written",
          [ln for ln in blocks.inline(deck).splitlines() if ln.startswith(".param")]
          == [".param vcm_top=0.61 vcm_int={vref*0.7}", ".param vi0=5m h={vref/2}"])
    fails("inline: a value for a name the deck does not assign fails",
          lambda: blocks.inline(deck, {"vcm_top": "0.7", "vcm_tp": "0.7"}))
    check("deck_params: a plain number read", blocks.deck_params(deck, ("vcm_top",)) == {"vcm_top": 0.61})
    fails("deck_params: an expression is not a plain number",
          lambda: blocks.deck_params(deck, ("vcm_top", "vcm_int")))
    fails("deck_params: a name the deck lacks fails", lambda: blocks.deck_params(deck, ("vcm",)))
v = blocks.cm_deck_err_mv(0.664, 0.6565, {"vcm_top": 0.660, "vcm_int": 0.663})
check("cm_deck_err_mv: the larger distance, either sign", abs(v - 6.5) < 1e-9, f"{v}")
v = blocks.cm_deck_err_mv(0.652, 0.665, {"vcm_top": 0.660, "vcm_int": 0.663})
check("cm_deck_err_mv: TOP's distance when it is the larger", abs(v - 8.0) < 1e-9, f"{v}")
fixed = blocks.deck_params(os.path.join(ROOT, "benches", "running_cm.inc"), ("vcm_top", "vcm_int"))
check("running_cm.inc: both common modes between 0.55 and 0.75 V",
      all(0.55 < v < 0.75 for v in fixed.values()), f"{fixed}")
# ---- the comparator at the converter decks' numerics (decide.sp) ---------------
vts = blocks.decide_sweep()
check("decide_sweep: 60 values, 0.15 mV apart, symmetric, 0 left out",
      len(vts) == 60 and np.allclose(np.diff(vts), 0.15e-3) and np.allclose(vts, -vts[::-1])
      and abs(vts[30] - 0.075e-3) < 1e-12, f"{len(vts)} {vts[:2]}")
inc = blocks.decide_include(vts)
line = [ln for ln in inc.splitlines() if ln.startswith("VVT")][0]
reads = [blocks.DECIDE_T0 + k * 25e-9 + dt for k in range(len(vts)) for dt in (0.0, 2e-9, 12e-9)]
pv = line[line.index("(") + 1:line.rindex(")")].split()
pt = np.array([float(a.rstrip("n")) * 1e-9 for a in pv[::2]])
pm = np.array([float(a.rstrip("m")) * 1e-3 for a in pv[1::2]])
got = np.interp(reads, pt, pm)
check("decide_include: vt(k) holds from before decision k to after its read",
      np.allclose(got, np.repeat(vts, 3), atol=1e-9), got[:6])
# decisions: OUTN high in cycles where vt < 0.2 mV, OUTP high elsewhere, both
# from 1 ns after each CLKC rise to its fall
tt_ = np.arange(0, blocks.DECIDE_T0 + len(vts) * 25e-9, 0.1e-9)
k_ = np.floor((tt_ - blocks.DECIDE_T0) / 25e-9).astype(int).clip(0, len(vts) - 1)
phase = tt_ - blocks.DECIDE_T0 - 25e-9 * k_
on_ = (phase > 1e-9) & (phase < 12.5e-9) & (vts[k_] < 0.2e-3)
op_ = (phase > 1e-9) & (phase < 12.5e-9) & (vts[k_] >= 0.2e-3)
bits_ = blocks.decisions(tt_, 1.2 * op_, 1.2 * on_, len(vts), 1.2)
check("decisions: one bit a cycle, 1 where OUTN is high", np.array_equal(bits_, (vts < 0.2e-3) * 1))
n_, thr_, far_ = blocks.inverted(vts, bits_)
check("inverted: a monotonic sweep, none; threshold between 0.075 and 0.225 mV",
      n_ == 0 and abs(thr_ - 0.15e-3) < 1e-12 and far_ == 0, f"{n_} {thr_} {far_}")
bad_ = bits_.copy()
bad_[33] = 1                                          # vt = +0.525 mV reads 1
n_, thr_, far_ = blocks.inverted(vts, bad_)
check("inverted: one decision 0.375 mV above the threshold, inverted",
      n_ == 1 and abs(thr_ - 0.15e-3) < 1e-12 and abs(far_ - 0.375e-3) < 1e-12,
      f"{n_} {thr_} {far_}")
bad_[27] = 0                                          # -0.375 mV reads 0
n_, thr_, far_ = blocks.inverted(vts, bad_)
check("inverted: two decisions against the threshold, the farther 0.525 mV from it",
      n_ == 2 and abs(thr_ - 0.15e-3) < 1e-12 and abs(far_ - 0.525e-3) < 1e-12,
      f"{n_} {thr_} {far_}")
both_ = (phase > 1e-9) & (phase < 12.5e-9)
fails("decisions: OUTP and OUTN both high fails",
      lambda: blocks.decisions(tt_, 1.2 * both_, 1.2 * both_, len(vts), 1.2))
check("decisions: neither high reads 0, as the controller",
      not blocks.decisions(tt_, 0 * tt_, 0 * tt_, len(vts), 1.2).any())
fails("decisions: a record that ends early fails",
      lambda: blocks.decisions(tt_[:len(tt_) // 2], op_[:len(tt_) // 2], on_[:len(tt_) // 2],
                              len(vts), 1.2))
fails("inverted: a sweep that never crosses fails", lambda: blocks.inverted(vts, np.ones(60, int)))
fails("inverted: a sweep out of order fails", lambda: blocks.inverted(vts[::-1], bits_))

# ---- yield: levels from the capacitor weights ----------------------------------
IDEAL = [16, 8, 4, 2, 1, 1]
D, T = yld.levels(IDEAL, IDEAL)
check("yield levels: ideal weights give code centres and thresholds",
      np.allclose(D, np.arange(32) - 15.5) and np.allclose(T, np.arange(32) - 16))
D, T = yld.levels([16.32, 8, 4, 2, 1, 1], IDEAL)
# P's MSB 16.32 units of 32.32: the mid-scale step is 16 x 1.32/32.32 from P
# and 16 x 1/32 from N, where the ideal is 0.5 + 0.5
step = D[16] - D[15]
check("yield levels: a heavy MSB widens the mid-scale step",
      abs(step - (16 * 1.32 / 32.32 + 0.5)) < 1e-9, f"{step}")
D, T = yld.levels(IDEAL, [16, 8, 4, 2, 1, 2])
# D - T: half of P's dummy on P, half of N's dummy taken off N
check("yield levels: the dummies set the share level above the trial's",
      np.allclose(D - T, 16 * (0.5 * 1 / 32 + 0.5 * 2 / 33), atol=1e-12), f"{(D - T)[:3]}")
D2, T2 = yld.levels([2 * w for w in IDEAL], [2 * w for w in IDEAL])
check("yield levels: weights in any unit give the same levels",
      np.allclose(D2, np.arange(32) - 15.5) and np.allclose(T2, np.arange(32) - 16))

# ---- the trip characteristic (model_trip.py) -------------------------------------
# a comparator whose main pair is S tanh(vt/S) against linear residue pairs
# g0 v: at a trip, g0 v = S tanh(h/S); vt = vos + s_in h at INT = -s_in v
S_TRUE, G0_TRUE, VOS, SIN = 3.0, 2.0, 0.4e-3, 0.05


def trip_vt(vi, scale=S_TRUE, g0=G0_TRUE):
    v = -vi / SIN
    return VOS + SIN * scale * np.arctanh(g0 * v / scale)


lv = trip.int_levels(SIN)
check("int_levels: aims 0.7 .. 2.6 LSB at g = 2, both signs, 0.1 mV",
      np.allclose(lv, [17.5e-3, -17.5e-3, 32.5e-3, -32.5e-3, 45e-3, -45e-3,
                       55e-3, -55e-3, 65e-3, -65e-3]), lv)
fails("int_levels: an implausible top-plate LSB fails", lambda: trip.int_levels(0.5))
small = (5e-3, trip_vt(5e-3), trip_vt(-5e-3))
trips = [(vi, trip_vt(vi)) for vi in lv]
Hv, Hh = trip.table(SIN, VOS, small, trips)
want_v = np.sort(np.append(-np.array([5e-3, -5e-3] + lv) / SIN, 0.0))
check("table: 13 points rising in v, (0, 0) among them",
      len(Hv) == 13 and np.allclose(Hv, want_v) and Hh[6] == 0 and Hv[6] == 0, Hv)
check("table: h = S artanh(g0 v / S) at each point",
      np.allclose(Hh, S_TRUE * np.arctanh(G0_TRUE * Hv / S_TRUE), atol=1e-9))
lin = trip.table(SIN, VOS, (5e-3, VOS - 2 * 5e-3, VOS + 2 * 5e-3), [])
check("table: INT at +5 mV with g = 2 is v = -0.1, h = -0.2 (INT holds -s_in v)",
      np.allclose(lin[0], [-0.1, 0, 0.1]) and np.allclose(lin[1], [-0.2, 0, 0.2]), lin)
fails("table: the two searches' trips swapped (h falls with v) fail",
      lambda: trip.table(SIN, VOS, (small[0], small[2], small[1]), trips))
fails("table: two points at one INT differential fail",
      lambda: trip.table(SIN, VOS, small, trips + [trips[0]]))
fails("table: a missing trip (nan) fails",
      lambda: trip.table(SIN, VOS, small, trips[:-1] + [(lv[-1], float("nan"))]))
v22 = S_TRUE * np.tanh(2.2 / S_TRUE) / G0_TRUE
pts_v = np.array([-2 * v22, -v22, -0.1, 0, 0.1, v22, 2 * v22])
pts_h = np.array([-4.0, -2.2, -0.19, 0.0, 0.19, 2.2, 4.0])
gp, gn = trip.chord(pts_v, pts_h)
check("chord: 2.2 / v where h = +-2.2", abs(gp - 2.2 / v22) < 1e-9 and abs(gn - 2.2 / v22) < 1e-9,
      f"{gp} {gn}")
gp, gn = trip.chord([-1.0, -0.5, 0, 1.0, 1.5], [-2.5, -1.25, 0, 2.0, 3.0])
check("chord: each sign its own (2.0 above, 2.5 below)", abs(gp - 2.0) < 1e-12 and
      abs(gn - 2.5) < 1e-12, f"{gp} {gn}")
fails("chord: a table short of 2.2 LSB fails", lambda: trip.chord([-1, 0, 1], [-2, 0, 2]))
sc, g0 = trip.tanh_fit(Hv, Hh)
check("tanh_fit: scale 3 LSB and g0 2 from their own characteristic",
      abs(sc - 3.0) < 2e-3 and abs(g0 - 2.0) < 1e-3, f"{sc} {g0}")
Hh6 = 6.0 * np.arctanh(G0_TRUE * Hv / 6.0)
sc6, _ = trip.tanh_fit(Hv, Hh6)
check("tanh_fit: a scale twice as large reads 6", abs(sc6 - 6.0) < 1e-2, f"{sc6}")
fails("tanh_fit: a linear pair has no scale", lambda: trip.tanh_fit(Hv, 2 * Hv))
fails("tanh_fit: v and h of opposite signs fail", lambda: trip.tanh_fit(Hv, -Hh))
fails("tanh_fit: three points fail", lambda: trip.tanh_fit(Hv[5:8], Hh[5:8]))
fails("tanh_fit: a nan fails", lambda: trip.tanh_fit(np.append(Hv, 9.0), np.append(Hh, np.nan)))

# ---- the modes' DC sweep and level sweep (model_modes.py) --------------------------
xs = modes.dc_inputs()
check("dc_inputs: code 16's LSB, 15.5 to 16.5 by 0.01 (101 inputs)",
      len(xs) == 101 and abs(xs[0] - 15.5) < 1e-12 and abs(xs[-1] - 16.5) < 1e-12
      and np.allclose(np.diff(xs), 0.01), f"{len(xs)} {xs[:2]}")
means = xs + 0.02 * np.sin(2 * np.pi * (xs - 15.5))
means[30] = xs[30] - 0.07
e, at = modes.dc_error(xs, means)
check("dc_error: the worst |mean - input| and its input (0.07 at 15.8)",
      abs(e - 0.07) < 1e-12 and abs(at - 15.8) < 1e-12, f"{e} {at}")
fails("dc_error: means and inputs of different lengths fail",
      lambda: modes.dc_error(xs, means[:-1]))
fails("dc_error: a nan mean fails", lambda: modes.dc_error(xs, np.append(means[:-1], np.nan)))
fails("dc_error: a mean off the code range fails",
      lambda: modes.dc_error(xs, np.append(means[:-1], 40.0)))
lev = np.arange(-12, 3.1, 0.5)
snd = np.where(lev <= -2, 60 + lev, 58 - 20 * (lev + 2))
# best 58 dB at -2 dBFS; 52 dB or more up to -1.7: the 0.5-dB grid's -2.0
check("max_stable_level: the last level within 6 dB of the best",
      modes.max_stable_level(lev, snd) == -2.0, modes.max_stable_level(lev, snd))
snd2 = np.where(lev <= -2, 60 + lev, 58 - 4 * (lev + 2))
check("max_stable_level: a gentler fall reaches -0.5 dBFS (52 dB)",
      modes.max_stable_level(lev, snd2) == -0.5, modes.max_stable_level(lev, snd2))
fails("max_stable_level: a sweep out of order fails",
      lambda: modes.max_stable_level(lev[::-1], snd[::-1]))

# ---- the model's parameter file (make model builds both simulators) ---------
# ideal levels, no noise: a DC input of 8.3 reads a mean code of 8.3 within
# the loop's pattern; a line cut short, a code out of range and an unknown
# name must stop the model
import tempfile  # noqa: E402
IDEAL_PARAMS = {"a": 0.5, "g": 2.0, "off": 0.0, "delta": 0.0, "sig_ktc": 0.0, "sig_cmp": 0.0,
         "seed": 1, "D": np.arange(32) - 15.5, "T": np.arange(32) - 16.0}
with tempfile.TemporaryDirectory() as tmp:
    good = os.path.join(tmp, "good.txt")
    model.write_params(good, IDEAL_PARAMS)
    text = open(good).read()
    for sim in ("lumas_model", "lumas_model.vvp"):
        exe = os.path.join(ROOT, "build", "model", sim)
        if not os.path.exists(exe):
            check(f"model params ({sim}): the simulator is built", False, f"{exe} missing (make model)")
            continue
        codes = model.model_run(exe, tmp, "dc", good, 60, x0=8.3 - 15.5, skip=0)
        m = np.mean(codes[6:])
        check(f"model params ({sim}): DC 8.3 reads a mean code of 8.3", abs(m - 8.3) < 0.05,
              f"{m:.4f}")
        for why, bad in (("a D line cut short", text.replace("D 31 15.5\n", "D 31\n")),
                         ("a code out of range", text.replace("T 31 15", "T 32 15")),
                         ("an unknown name", text + "gain 1\n")):
            path = os.path.join(tmp, "bad.txt")
            open(path, "w").write(bad)
            if bad == text:
                check(f"model params ({sim}): {why} fails", False, "the garbling did not apply")
                continue
            fails(f"model params ({sim}): {why} fails",
                  lambda: model.model_run(exe, tmp, "bad", path, 60, skip=0))

# ---- the characteristic, the dither and the modes in the model ----------------
# an H table on the line 2v gives g = 2's codes, one of slope 1 does not (the
# table replaces g); DITHER = 1 with dth 0 gives DITHER = 0's codes, with dth
# 0.5 not; NS = 0 gives the plain SAR's (g = 0); both simulators agree on a
# dithered record with a compressing table; garbled H lines stop the model
with tempfile.TemporaryDirectory() as tmp:
    def params(name, **kw):
        path = os.path.join(tmp, name)
        model.write_params(path, dict(IDEAL_PARAMS, **kw))
        return path

    hv = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    line2 = params("line2.txt", g=1.0, H=(hv, 2 * hv))
    text = open(line2).read()
    check("write_params: five H lines, v rising, and a dth line",
          text.count("\nH ") == 5 and "H -2 -4\n" in text and "dth" not in text, text[:200])
    check("write_params: dth written where given",
          "dth 0.37\n" in open(params("d.txt", dth=0.37)).read())
    exe = os.path.join(ROOT, "build", "model", "lumas_model")
    vvp = exe + ".vvp"
    amp = 16 * 10 ** (model.AMP_DBFS / 20)

    def codes(path, sim=exe, n=4096, **kw):
        return model.model_run(sim, tmp, "m", path, n, amp=amp, cyc=model.BIN_ROW, **kw)

    g2 = codes(params("g2.txt"))
    check("model: an H table on 2v gives g = 2's codes (g itself 1, unused)",
          np.array_equal(codes(line2), g2))
    check("model: an H table on 1v does not",
          not np.array_equal(codes(params("line1.txt", H=(hv, hv))), g2))
    check("model: DITHER = 1 with dth 0 gives DITHER = 0's codes",
          np.array_equal(codes(params("d0.txt", dth=0.0), dither=1), g2))
    d5 = codes(params("d5.txt", dth=0.5), dither=1)
    check("model: DITHER = 1 with dth 0.5 moves codes", not np.array_equal(d5, g2))
    check("model: NS = 0 gives the plain SAR's codes (g = 0)",
          np.array_equal(codes(params("g2b.txt"), ns=0), codes(params("g0.txt", g=0.0))))
    tanh = params("tanh.txt", dth=0.5, H=(hv, 3 * np.arctanh(2 * hv / 4.5) * 1.5))
    check("model: Icarus and Verilator agree with dither and a compressing table",
          np.array_equal(codes(tanh, vvp, n=1024, dither=1), codes(tanh, n=1024, dither=1)))
    for why, bad in (("one H line", "H 1 2\n"),
                     ("H lines that fall in v", "H 1 2\nH -1 -2\n"),
                     ("H points on one side of 0", "H 1 2\nH 2 4\n"),
                     ("H nonzero at v = 0", "H -1 -2\nH 0 0.1\nH 1 2\n")):
        path = os.path.join(tmp, "bad.txt")
        open(path, "w").write(open(params("base.txt")).read() + bad)
        fails(f"model: {why} stops it", lambda: codes(path, n=16))
    # the ideal loop's DC sweeps over code 16's LSB by 0.05: dead band without
    # dither, its edge 1/(2(1 + g)) = 0.167 from the centre; dithered, under 0.05
    xs5 = modes.dc_inputs(step=0.05)
    e0, at0 = modes.dc_error(xs5, model.dc_sweep(exe, tmp, "p", params("p.txt"),
                                               inputs=xs5))
    e1, _ = modes.dc_error(xs5, model.dc_sweep(exe, tmp, "d", params("dd.txt", dth=0.5),
                                               inputs=xs5, dither=1))
    check("dc sweep: the plain loop's dead band, 0.15 LSB at 0.15 from the centre",
          abs(e0 - 0.15) < 0.01 and abs(abs(at0 - 16) - 0.15) < 1e-9, f"{e0} {at0}")
    check("dc sweep: dithered, under 0.05 LSB", e1 < 0.05, f"{e1}")

# the model bench's decks are there before its first run: benches/dstep.sp
# (dth_lsb) has no default, so a tree without it fails at once
with tempfile.TemporaryDirectory() as tmp:
    os.makedirs(os.path.join(tmp, "build", "model"))
    os.makedirs(os.path.join(tmp, "benches"))
    for f in ("lumas_model", "lumas_model.vvp"):
        open(os.path.join(tmp, "build", "model", f), "w").close()
    for deck in model.DECKS:
        open(os.path.join(tmp, "benches", deck), "w").close()
    keep = dict(os.environ), os.getcwd()
    os.environ.update({k: "1" for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                        "PDK_ROOT", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_VREF")})
    os.chdir(tmp)
    try:
        check("env: every deck and build there, the run's settings read", model.env()[1] == 1.0)
        os.remove(os.path.join(tmp, "benches", "dstep.sp"))
        fails("env: no benches/dstep.sp (no dth_lsb) fails before any run", model.env)
    finally:
        os.chdir(keep[1])
        os.environ.clear()
        os.environ.update(keep[0])

# ---- the command with what it needs missing ---------------------------------
env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
r = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=env,
                   capture_output=True, text=True)
check("model.py without its run folder exits non-zero with no figure",
      r.returncode != 0 and " = " not in r.stdout, r.stdout)
r = subprocess.run([sys.executable, "benches/yield.py"], cwd=ROOT, env=env,
                   capture_output=True, text=True)
check("yield.py without its run folder exits non-zero with no figure",
      r.returncode != 0 and " = " not in r.stdout, r.stdout)

finish()
