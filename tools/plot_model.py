#!/usr/bin/env python3
# ============================================================================
# plot_model.py: the datasheet's model curves from a named run
# ============================================================================
# Usage: plot_model.py SIGNOFF_OUT CORNER RUN_NAME [IMG_DIR]
# SIGNOFF_OUT: a signoff output folder (build/signoff/lumas) holding the
# model bench's run at CORNER (its records and params.txt) and, for the
# histogram, the yield bench's samples. The curves against amplitude and
# frequency run build/model/lumas_model again with that run's params.txt,
# in each mode (NS = 0, the default, DITHER = 1): SNDR against level and
# against frequency, the maximum stable level (benches/model_modes.py), and
# the DC transfer over three LSB with and without dither.
import glob
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import model_modes as modes  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "lumas_model")


def psd_dbfs(codes):
    """Power in each bin, dB below a full-scale sine (rectangular window)."""
    y = np.asarray(codes, float)
    p = np.abs(np.fft.rfft(y - y.mean())) ** 2
    full = (16 * len(y) / 2) ** 2
    return np.arange(len(p)) * model.FS / len(y), 10 * np.log10(p / full + 1e-30)


def sweep(params, work):
    amps = np.arange(-30, 1, 3.0)
    by_amp = [model.sndr_db(model.model_run(MODEL, work, f"amp{a}", params, model.N,
                                            amp=16 * 10 ** (a / 20), cyc=model.BIN_ROW),
                            model.BIN_ROW) for a in amps]
    bins = [model.prime_bin(f) for f in np.linspace(0.5e3, 39e3, 24)]
    amp = 16 * 10 ** (model.AMP_DBFS / 20)
    by_bin = [model.sndr_db(model.model_run(MODEL, work, f"bin{b}", params, model.N,
                                            amp=amp, cyc=b), b) for b in bins]
    return amps, by_amp, np.array(bins) * model.FS / model.N, by_bin


MODES = (("NS = 0 (plain SAR)", {"ns": 0}, "C1"), ("default", {}, "C0"),
         ("DITHER = 1", {"dither": 1}, "C2"))
LEVELS = np.concatenate([np.arange(-40, -6, 2.0), np.arange(-6, 2.01, 0.25)])
DC_SPAN = (14.5, 17.5)              # code units, three LSB about code 16


def mode_sweeps(params, work):
    """Each mode: SNDR at LEVELS (9.995 kHz) and at 24 tones (-3 dBFS)."""
    bins = [model.prime_bin(f) for f in np.linspace(0.5e3, 39e3, 24)]
    amp = 16 * 10 ** (model.AMP_DBFS / 20)
    got = {}
    for name, mode, _ in MODES:
        by_level = [model.sndr_db(model.model_run(MODEL, work, "lev", params, model.N,
                                                  amp=16 * 10 ** (a / 20), cyc=model.BIN_ROW,
                                                  **mode), model.BIN_ROW) for a in LEVELS]
        by_bin = [model.sndr_db(model.model_run(MODEL, work, "bin", params, model.N, amp=amp,
                                                cyc=b, **mode), b) for b in bins]
        got[name] = (np.array(by_level), np.array(by_bin))
    return np.array(bins) * model.FS / model.N, got


def dc_transfer(params, work):
    """Mean code (4032 after 64) against input over DC_SPAN by 0.01 LSB,
    without and with dither."""
    x = np.arange(DC_SPAN[0], DC_SPAN[1] + 1e-9, modes.DC_STEP)
    return x, model.dc_sweep(MODEL, work, "dc0", params, inputs=x), \
        model.dc_sweep(MODEL, work, "dc1", params, inputs=x, dither=1)


def dc_points(out, corner):
    """The dc rows' transistor runs at corner: (code_in, mean code - code_in)
    for 8.3 and 23.7, from each run's post.log ('mean_code = X'); a run or
    a line missing fails."""
    got = []
    for c in model.CODES_IN:
        path = os.path.join(out, "spec", "dc", f"{corner}_code_in_{c}", "post.log")
        if not os.path.exists(path):
            sys.exit(f"plot_model.py: {path} is missing: the dc bench did not run at {corner}")
        m = re.search(r"^mean_code = ([-+0-9.eE]+)\s*$", open(path).read(), re.M)
        if not m:
            sys.exit(f"plot_model.py: {path} gives no mean_code")
        got.append((c, float(m.group(1)) - c))
    return got


def plot_modes(params, img, tag, points=()):
    import matplotlib.pyplot as plt
    with tempfile.TemporaryDirectory() as work:
        freqs, got = mode_sweeps(params, work)
        x, m0, m1 = dc_transfer(params, work)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    for name, _, c in MODES:
        by_level, by_bin = got[name]
        msl = modes.max_stable_level(LEVELS, by_level)
        a1.plot(LEVELS, by_level, "-", lw=1, color=c, label=f"{name}: stable to {msl:+.2f} dBFS")
        a1.axvline(msl, color=c, lw=0.5, ls=":")
        a2.plot(freqs / 1e3, by_bin, "o-", ms=2, lw=1, color=c, label=name)
        print(f"{name}: SNDR at -3 dBFS {by_level[LEVELS == -3][0]:.2f} dB, worst of 24 tones "
              f"{by_bin.min():.2f} dB at {freqs[np.argmin(by_bin)] / 1e3:.3f} kHz, "
              f"maximum stable level {msl:+.2f} dBFS")
    for a, where in ((a1, "upper left"), (a2, "lower right")):
        a.axhline(54, color="k", lw=0.6, ls="--")
        a.legend(fontsize=6, loc=where)
    a1.set_ylim(0, 78)                  # room for the legend above the curves
    a1.set_xlabel("input level (dBFS), 9.995 kHz")
    a1.set_ylabel("SNDR in 40 kHz (dB)")
    a2.set_xlabel("input frequency (kHz), -3 dBFS")
    fig.suptitle(f"modes; {tag}", fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(img, "model_modes_sndr.png"))

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    for m, name, c in ((m0, "default (DITHER = 0)", "C0"), (m1, "DITHER = 1", "C2")):
        a1.plot(x, m, lw=1, color=c, label=name)
        a2.plot(x, m - x, lw=1, color=c, label=f"{name}: worst {np.max(np.abs(m - x)):.3f} LSB")
        print(f"DC transfer, {name}: worst |mean code - input| {np.max(np.abs(m - x)):.4f} LSB "
              f"over {DC_SPAN[0]} to {DC_SPAN[1]}")
    # the dc rows' transistor points, shown at the same place in code 16's
    # neighbourhood as in their own LSB (8.3 at 16.3, 23.7 at 15.7)
    for k, (c, err) in enumerate(points):
        shown = c - np.floor(c) + (16 if c - np.floor(c) < 0.5 else 15)
        a2.plot(shown, err, "ks", ms=4, label="transistors (dc rows 8.3, 23.7)" if not k else None)
    a1.plot(x, x, "k:", lw=0.6)
    a1.set_xlabel("input (code units)")
    a1.set_ylabel("mean of 4032 codes")
    a2.axhline(0.05, color="k", lw=0.6, ls="--")
    a2.axhline(-0.05, color="k", lw=0.6, ls="--")
    a2.set_xlabel("input (code units)")
    a2.set_ylabel("mean code - input (LSB)")
    a2.legend(fontsize=6)
    fig.suptitle(f"DC transfer, 0.01-LSB steps; {tag}", fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(img, "model_modes_dc.png"))


def yields(out):
    """SNDR of each yield sample, from its run log."""
    got = []
    for log in sorted(glob.glob(os.path.join(out, "spec", "yield", "*", "command.log"))):
        m = re.search(r"^sndr_db = (\S+)$", open(log).read(), re.M)
        if m:
            got.append(float(m.group(1)))
    return np.array(got)


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: plot_model.py SIGNOFF_OUT CORNER RUN_NAME [IMG_DIR]")
    out, corner, run = sys.argv[1:4]
    img = sys.argv[4] if len(sys.argv) > 4 else os.path.join(ROOT, "doc", "img")
    folder = os.path.abspath(os.path.join(out, "spec", "model", corner))
    for name in ("sine_9995.txt", "sine_plain.txt", "params.txt"):
        if not os.path.exists(os.path.join(folder, name)):
            sys.exit(f"plot_model.py: {folder}/{name} is missing: the model run did not finish")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tag = f"model, block runs of {run} at {corner}"

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, label, c in (("sine_plain.txt", "shaper off (g = 0)", "C1"),
                           ("sine_9995.txt", "shaper on", "C0")):
        codes = np.loadtxt(os.path.join(folder, name))
        f, p = psd_dbfs(codes)
        ax.semilogx(f[1:], p[1:], lw=0.5, color=c,
                    label=f"{label}: {model.sndr_db(codes, model.BIN_ROW):.1f} dB in 40 kHz")
    ax.axvline(model.BAND_HZ, color="k", lw=0.6, ls="--")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS per bin")
    ax.set_ylim(-150, 5)
    ax.legend(loc="lower right", fontsize=7)
    ax.set_title(f"-3 dBFS at 9.995 kHz, 65536 codes, rectangular window; {tag}", fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(img, "model_spectrum.png"))

    with tempfile.TemporaryDirectory() as work:
        amps, by_amp, freqs, by_freq = sweep(os.path.join(folder, "params.txt"), work)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(6, 2.8), dpi=100)
    a1.plot(amps, by_amp, "o-", ms=3)
    a1.axhline(54, color="k", lw=0.6, ls="--")
    a1.set_xlabel("input (dBFS), 9.995 kHz")
    a1.set_ylabel("SNDR in 40 kHz (dB)")
    a2.plot(np.array(freqs) / 1e3, by_freq, "o-", ms=3)
    a2.axhline(54, color="k", lw=0.6, ls="--")
    a2.set_xlabel("input frequency (kHz), -3 dBFS")
    fig.suptitle(tag, fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(img, "model_sndr_sweeps.png"))
    for a, s in zip(amps, by_amp):
        print(f"amp {a:+.0f} dBFS: {s:.2f} dB")
    for f, s in zip(freqs, by_freq):
        print(f"fin {f / 1e3:.3f} kHz: {s:.2f} dB")

    plot_modes(os.path.join(folder, "params.txt"), img, tag, dc_points(out, corner))

    ys = yields(out)
    if len(ys):
        fig, ax = plt.subplots(figsize=(4, 2.8), dpi=100)
        ax.hist(ys, bins=20)
        ax.axvline(52, color="k", lw=0.6, ls="--")
        ax.set_xlabel("SNDR in 40 kHz (dB), -3 dBFS, 9.995 kHz")
        ax.set_ylabel("instances")
        ax.set_title(f"{len(ys)} mismatch instances at 1.08 V, tt; "
                     f"{np.mean(ys >= 52) * 100:.1f}% >= 52 dB; model, {run}", fontsize=6)
        fig.tight_layout()
        fig.savefig(os.path.join(img, "model_yield.png"))
        print(f"yield: {len(ys)} instances, {np.mean(ys >= 52) * 100:.1f}% at or above 52 dB, "
              f"lowest {ys.min():.2f} dB")
    else:
        print("yield: no samples in this run, no histogram")
    print(f"wrote the plots in {img}")


if __name__ == "__main__":
    main()
