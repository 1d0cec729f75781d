#!/usr/bin/env python3
# ============================================================================
# test_vs_sine.py: tools/model_vs_sine.py on records with known answers
# ============================================================================
# Needs the model's Verilator build (make model). Last line: 'N passed, M
# failed'; exit status non-zero on any failure.
#   python3 tests/test_vs_sine.py
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import model_vs_sine as mvs  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import check, finish  # noqa: E402
import checks  # noqa: E402


def fails(name, fn):
    checks.fails(name, fn, mvs.Garbled)


def params(path, **kw):
    p = {"a": 0.5, "g": 2.0, "off": 0.0, "delta": 0.0, "sig_ktc": 0.0, "sig_cmp": 0.0,
         "seed": 1, "D": np.arange(32) - 15.5, "T": np.arange(32) - 16.0}
    p.update(kw)
    model.write_params(path, p)
    return path


def sine_file(path, codes, x):
    with open(path, "w") as f:
        for n, (c, xi) in enumerate(zip(codes, x), 1):
            f.write(f"{n} {200.0 * n:.3f} {int(c)} {xi:.4f}\n")
    return path


N = 40
tmp = tempfile.mkdtemp()

# ---- parting decision -----------------------------------------------------
check("parting: 16 and 15 part at the MSB (decision 0)", mvs.parting(16, 15) == 0)
check("parting: 16 and 17 part at the LSB (decision 4)", mvs.parting(16, 17) == 4)
check("parting: 16 and 20 part at decision 2", mvs.parting(16, 20) == 2)

# ---- g = 0: the state does not reach the codes ----------------------------
# code = round(x) for x in code units; x = 16.3 is 0.8 LSB above the MSB's
# threshold (15.5), 0.2 below code 17's (16.5) and 3.2 below code 20's
plain = params(os.path.join(tmp, "plain.txt"), g=0.0)
x = 16.3 + 0.0 * np.arange(N)
x[::2] = 9.2                                   # every other frame far away
tran = np.round(x).astype(int)
tran[9], tran[19], tran[29] = 15, 17, 20       # x = 16.3 at all three
path = sine_file(os.path.join(tmp, "plain_codes.txt"), tran, x)
tr, xr, got = mvs.compare(path, plain)
for mode in ("forced", "free"):
    codes, miss = got[mode]
    check(f"g = 0, {mode}: the model's codes are round(x)",
          np.array_equal(codes, np.round(x)), codes[:12])
    check(f"g = 0, {mode}: misses at n = 10, 20, 30",
          [m[0] for m in miss] == [10, 20, 30], miss)
    check(f"g = 0, {mode}: transistor and model codes of the misses",
          [(m[2], m[3]) for m in miss] == [(15, 16), (17, 16), (20, 16)], miss)
    zs = [m[4] for m in miss]
    check(f"g = 0, {mode}: z at the parting decisions +0.8, -0.2, -3.2",
          np.allclose(zs, [0.8, -0.2, -3.2], atol=1e-4), zs)
    check(f"g = 0, {mode}: inputs of the misses", np.allclose([m[1] for m in miss], 16.3))
lines = mvs.report("tt", tr, got)
check("report: 37 of 40 codes equal (92.5%), forced and free",
      lines[0] == "tt forced: 37 of 40 codes equal (92.5%), 3 missed"
      and "tt free: 37 of 40 codes equal (92.5%), 3 missed" in lines, lines[:2])

# ---- a = 1, g = 1: forcing ------------------------------------------------
# v[n+1] = x[n] - D[y[n]]: a transistor code one high at frame j moves the
# forced state at j + 1 by -1, the comparator by -1 LSB, and no further; the
# free model does not see it (g = 1 keeps the loop's pole, 1 - a(1 + g), at
# -1: bounded over 40 frames)
shaped = params(os.path.join(tmp, "shaped.txt"), a=1.0, g=1.0)
k = np.arange(N)
x = 15.5 + 6 * np.sin(2 * np.pi * k / N) + 0.137
own, _, _ = mvs.run_model(shaped, x)
j = 14
tran = own.copy()
tran[j] += 1
path = sine_file(os.path.join(tmp, "shaped_codes.txt"), tran, x)
tr, xr, got = mvs.compare(path, shaped)
forced, fmiss = got["forced"]
free, emiss = got["free"]
check("a = 1, g = 1, free: the model's own codes", np.array_equal(free, own))
check("a = 1, g = 1, free: one miss, at n = j + 1", [m[0] for m in emiss] == [j + 1], emiss)
check("a = 1, g = 1, forced: misses at n = j + 1 and j + 2", [m[0] for m in fmiss] == [j + 1, j + 2],
      fmiss)
check("a = 1, g = 1, forced: the code after the forced one is 1 lower",
      forced[j + 1] == own[j + 1] - 1 and np.array_equal(np.delete(forced, j + 1),
                                                         np.delete(own, j + 1)),
      (forced[j - 1:j + 3], own[j - 1:j + 3]))
check("a = 1, g = 1: the model's own codes forced back give every code",
      np.array_equal(mvs.run_model(shaped, x, own)[0], own))

# ---- garbled and missing files ---------------------------------------------
good = open(path).read().splitlines()


def variant(name, lines):
    p = os.path.join(tmp, name)
    open(p, "w").write("\n".join(lines) + "\n")
    return p


fails("read_sine: a missing file fails", lambda: mvs.read_sine(os.path.join(tmp, "none.txt")))
fails("read_sine: a word in place of a number fails",
      lambda: mvs.read_sine(variant("w.txt", good[:5] + ["6 1200.000 x 9.0"] + good[6:])))
fails("read_sine: a row of three values fails",
      lambda: mvs.read_sine(variant("s.txt", good[:5] + [" ".join(good[5].split()[:3])] + good[6:])))
fails("read_sine: a conversion left out fails",
      lambda: mvs.read_sine(variant("g.txt", good[:5] + good[6:])))
fails("read_sine: a code of 32 fails",
      lambda: mvs.read_sine(variant("c.txt", good[:5] + ["6 1200.000 32 9.0"] + good[6:])))
fails("read_sine: a nan fails",
      lambda: mvs.read_sine(variant("n.txt", good[:5] + ["6 1200.000 9 nan"] + good[6:])))
fails("read_sine: a record cut to 10 codes fails",
      lambda: mvs.read_sine(variant("t.txt", good[:10])))
fails("params: a file without g fails", lambda: mvs.check_params(
    variant("p.txt", [ln for ln in open(shaped).read().splitlines() if not ln.startswith("g ")])))
fails("run_model: a force file too short fails", lambda: mvs.run_model(shaped, x, own[:10]))

# ---- the command: one corner whole, one missing ------------------------------
out = os.path.join(tmp, "out")
for corner in ("tt", "ff_hot"):
    os.makedirs(os.path.join(out, "spec", "sine", corner))
    os.makedirs(os.path.join(out, "spec", "model", corner))
sine_file(os.path.join(out, "spec", "sine", "tt", "codes.txt"), tran, x)
params(os.path.join(out, "spec", "model", "tt", "params_quiet.txt"), a=1.0, g=1.0)
sine_file(os.path.join(out, "spec", "sine", "ff_hot", "codes.txt"), tran, x)
r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_vs_sine.py"), out,
                    "tt", "ff_hot"], capture_output=True, text=True)
check("command: a corner without parameters exits non-zero and names it",
      r.returncode != 0 and "ff_hot" in r.stdout and "params_quiet.txt is missing" in r.stdout,
      r.stdout + r.stderr)
check("command: the whole corner is still printed",
      f"tt forced: {N - 2} of {N} codes equal" in r.stdout, r.stdout)
r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_vs_sine.py"), out, "tt"],
                   capture_output=True, text=True)
check("command: a whole corner exits 0", r.returncode == 0, r.stdout + r.stderr)

finish()
