#!/usr/bin/env python3
# ============================================================================
# model_vs_sine.py: the model against the transistor sine run
# ============================================================================
# Usage: model_vs_sine.py SIGNOFF_OUT CORNER... [--plot RUN_NAME [PNG]]
# At each corner, the sine bench's codes.txt (each code with the input at
# its own sampling instant) and the model bench's noise-free parameters, both
# in SIGNOFF_OUT. The model (build/model/lumas_model) converts the same
# inputs from reset twice:
#   forced  its state follows the transistor codes (+force), so code n is
#           predicted from x[n] and v[n] = f(x, y_tran up to n - 1)
#   free    its state follows its own codes
# and prints the share of codes equal and each miss: index (codes.txt's n),
# input (code units), transistor code, model code, and z, the model's margin
# at the first decision where the two codes part (LSB; z > 0: it chose 1).
# A missing or garbled file, or a model run that fails, exits non-zero.
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "lumas_model")
MIN_CODES = 16


class Garbled(Exception):
    pass


def read_sine(path):
    """codes.txt of benches/codes.py: n, time (ns), code, input (code units);
    n runs 1, 2, ...; codes are 0..31."""
    if not os.path.exists(path):
        raise Garbled(f"{path} is missing: that run did not finish")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise Garbled(f"{path} is garbled ({e})")
    if data.shape[1] != 4 or data.shape[0] < MIN_CODES:
        raise Garbled(f"{path}: {data.shape[0]} rows of {data.shape[1]} values, "
                      f"want at least {MIN_CODES} rows of 4")
    if not np.all(np.isfinite(data)):
        raise Garbled(f"{path} holds a value that is not a finite number")
    n, code, x = data[:, 0], data[:, 2], data[:, 3]
    if np.any(n != np.arange(1, len(n) + 1)):
        raise Garbled(f"{path}: conversions are not numbered 1, 2, ...")
    if np.any(code != np.round(code)) or code.min() < 0 or code.max() > 31:
        raise Garbled(f"{path}: a code that is not an integer 0..31")
    return code.astype(int), x


def check_params(path):
    if not os.path.exists(path):
        raise Garbled(f"{path} is missing: that run did not finish")
    names = set()
    for line in open(path):
        f = line.split()
        if f:
            names.add(f[0])
    need = {"a", "g", "off", "delta", "D", "T"}
    if not need <= names:
        raise Garbled(f"{path} lacks {', '.join(sorted(need - names))}")


def run_model(params, x, force=None, exe=MODEL):
    """The model's codes for inputs x (code units) from reset, and its trace:
    z and trial code c of the five decisions of each frame."""
    if not os.path.exists(exe):
        raise Garbled(f"{exe} is missing (make model)")
    n = len(x)
    with tempfile.TemporaryDirectory() as work:
        xfile, out, trace = (os.path.join(work, f) for f in ("x.txt", "codes.txt", "trace.txt"))
        np.savetxt(xfile, np.asarray(x) - 15.5, fmt="%.6f")
        args = [exe, f"+params={os.path.abspath(params)}", f"+xfile={xfile}", f"+n={n}",
                f"+out={out}", f"+trace={trace}"]
        if force is not None:
            ffile = os.path.join(work, "force.txt")
            np.savetxt(ffile, np.asarray(force, int), fmt="%d")
            args.append(f"+force={ffile}")
        r = subprocess.run(args, cwd=work, capture_output=True, text=True)
        if r.returncode != 0 or not os.path.exists(out) or not os.path.exists(trace):
            raise Garbled(f"the model failed: {r.stdout[-300:]} {r.stderr[-300:]}")
        codes = np.loadtxt(out, ndmin=1).astype(int)
        tr = np.loadtxt(trace, ndmin=2)
    if len(codes) != n:
        raise Garbled(f"the model gave {len(codes)} codes of {n}")
    # the model stops at the last DVALID: every frame up to n has five decisions
    tr = tr[tr[:, 0] <= n]
    if len(tr) != 5 * n or np.any(tr[:, 0] != np.repeat(np.arange(1, n + 1), 5)):
        raise Garbled("the model's trace is not five decisions a frame")
    return codes, tr[:, 1].reshape(n, 5).astype(int), tr[:, 2].reshape(n, 5)


def parting(tran, mod):
    """Decision (0 = MSB) at which two different codes part."""
    return 5 - (int(tran) ^ int(mod)).bit_length()


def misses(x, tran, mod, trial, z):
    """(index from 1, input, transistor code, model code, z) of each code
    that differs; z at the decision where the codes part."""
    out = []
    for i in np.nonzero(np.asarray(tran) != np.asarray(mod))[0]:
        m = parting(tran[i], mod[i])
        want = (int(mod[i]) >> (5 - m) << (5 - m)) | (1 << (4 - m))
        if trial[i, m] != want:
            raise Garbled(f"frame {i + 1}: trial code {trial[i, m]} at decision {m}, not {want}")
        out.append((i + 1, float(x[i]), int(tran[i]), int(mod[i]), float(z[i, m])))
    return out


def compare(sine, params, exe=MODEL):
    """Forced and free: (codes, misses) of each, and the transistor codes."""
    tran, x = read_sine(sine)
    check_params(params)
    got = {}
    for mode, force in (("forced", tran), ("free", None)):
        codes, trial, z = run_model(params, x, force, exe)
        got[mode] = (codes, misses(x, tran, codes, trial, z))
    return tran, x, got


def report(corner, tran, got):
    n = len(tran)
    lines = []
    for mode in ("forced", "free"):
        codes, miss = got[mode]
        equal = n - len(miss)
        lines.append(f"{corner} {mode}: {equal} of {n} codes equal ({100 * equal / n:.1f}%), "
                     f"{len(miss)} missed")
        for i, xi, t, m, zi in miss:
            lines.append(f"  n {i:4d}  input {xi:8.4f}  transistors {t:2d}  model {m:2d}  z {zi:+.4f}")
    return lines


def plot(png, run, corner, tran, x, mod):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def spectrum(codes):
        e = np.asarray(codes, float) - x
        w = np.hanning(len(e))
        p = np.abs(np.fft.rfft((e - e.mean()) * w)) ** 2 / np.sum(w ** 2)
        return np.arange(len(p)) * model.FS / len(e), 10 * np.log10(p + 1e-30)

    share = 100 * np.mean(np.asarray(tran) == np.asarray(mod))
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    for codes, label, c in ((tran, "transistors (sine bench)", "C0"),
                            (mod, "model fed the same inputs", "C1")):
        f, p = spectrum(codes)
        ax.plot(f[1:] / 1e3, p[1:], lw=0.8, color=c, label=label)
    ax.set_xscale("log")
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("error (code - input), dB LSB^2 a bin")
    ax.legend(fontsize=7)
    ax.set_title(f"{len(x)} conversions, Hann window; {share:.1f}% of codes equal (free); "
                 f"{run} at {corner}", fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


def main(argv):
    args, run, png = list(argv), None, None
    if "--plot" in args:
        k = args.index("--plot")
        rest = args[k + 1:]
        if not rest:
            sys.exit("model_vs_sine.py: --plot needs a run name")
        run = rest[0]
        png = rest[1] if len(rest) > 1 else os.path.join(ROOT, "doc", "img", "model_vs_sine.png")
        args = args[:k]
    if len(args) < 2:
        sys.exit("usage: model_vs_sine.py SIGNOFF_OUT CORNER... [--plot RUN_NAME [PNG]]")
    out, corners = args[0], args[1:]
    bad = []
    for corner in corners:
        sine = os.path.join(out, "spec", "sine", corner, "codes.txt")
        params = os.path.join(out, "spec", "model", corner, "params_quiet.txt")
        try:
            tran, x, got = compare(sine, params)
        except Garbled as e:
            print(f"{corner}: {e}")
            bad.append(corner)
            continue
        print("\n".join(report(corner, tran, got)))
        if png and corner == corners[0]:
            plot(png, run, corner, tran, x, got["free"][0])
    if bad:
        print(f"model_vs_sine.py: no agreement at {', '.join(bad)}")
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
