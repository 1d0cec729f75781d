#!/usr/bin/env python3
# ============================================================================
# model_vs_sine.py: the model fed a transistor sine run's inputs
# ============================================================================
# Usage: model_vs_sine.py SIGNOFF_OUT CORNER RUN_NAME [PNG]
# The sine bench's codes.txt (each code with the input at its own sampling
# instant) and the model bench's noise-free parameters, both of CORNER in
# SIGNOFF_OUT: the model converts the same inputs from reset; prints the
# share of codes it reproduces exactly and plots both error spectra.
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "lumas_model")


def error_spectrum(codes, x):
    e = np.asarray(codes, float) - np.asarray(x, float)
    w = np.hanning(len(e))
    p = np.abs(np.fft.rfft((e - e.mean()) * w)) ** 2 / np.sum(w ** 2)
    return np.arange(len(p)) * model.FS / len(e), 10 * np.log10(p + 1e-30)


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: model_vs_sine.py SIGNOFF_OUT CORNER RUN_NAME [PNG]")
    out, corner, run = sys.argv[1:4]
    png = sys.argv[4] if len(sys.argv) > 4 else os.path.join(ROOT, "doc", "img", "model_vs_sine.png")
    sine = os.path.abspath(os.path.join(out, "spec", "sine", corner, "codes.txt"))
    params = os.path.abspath(os.path.join(out, "spec", "model", corner, "params_quiet.txt"))
    for path in (sine, params):
        if not os.path.exists(path):
            sys.exit(f"model_vs_sine.py: {path} is missing: that run did not finish")
    _, _, tran, x = np.loadtxt(sine, unpack=True)
    with tempfile.TemporaryDirectory() as work:
        xfile = os.path.join(work, "x.txt")
        np.savetxt(xfile, x - 15.5, fmt="%.6f")
        outf = os.path.join(work, "codes.txt")
        r = subprocess.run([MODEL, f"+params={params}", f"+xfile={xfile}", f"+n={len(x)}",
                            f"+out={outf}"], cwd=work, capture_output=True, text=True)
        if r.returncode != 0:
            sys.exit(f"model_vs_sine.py: the model failed: {r.stdout[-300:]}")
        mod = np.loadtxt(outf)
    equal, one, more = model.same_codes(tran, mod)
    share = 100 * equal / len(x)
    print(f"conversions: {len(x)}")
    print(f"codes reproduced exactly: {equal} of {len(x)} ({share:.1f}%)")
    print(f"differing by 1: {one}, by more: {more}")
    print(f"mean code: transistors {tran.mean():.4f}, model {mod.mean():.4f}")
    print(f"rms error (code - input): transistors {np.std(tran - x):.4f}, model {np.std(mod - x):.4f} LSB")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    for codes, label, c in ((tran, "transistors (sine bench)", "C0"), (mod, "model fed the same inputs", "C1")):
        f, p = error_spectrum(codes, x)
        ax.plot(f[1:] / 1e3, p[1:], lw=0.8, color=c, label=label)
    ax.set_xscale("log")
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("error (code - input), dB LSB^2 a bin")
    ax.legend(fontsize=7)
    ax.set_title(f"{len(x)} conversions, Hann window; {share:.1f}% of codes equal; "
                 f"{run} at {corner}", fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
