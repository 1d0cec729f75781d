#!/usr/bin/env python3
# ============================================================================
# demo.py: transistor codes beside the model's, and spectra
# ============================================================================
# Usage: demo.py RUN_FOLDER PARAMS OUT_DIR
# RUN_FOLDER: the demo bench's run (benches/demo.sp: run.sp, codes.dat).
# PARAMS: the model's committed parameters (doc/params_tt.txt), '#' lines
# first. The model converts the run's sampled inputs from reset, noise-free,
# and two 65536-code records, shaper on and off (g = 0), with its noise.
# Writes OUT_DIR/codes.png and OUT_DIR/model_spectrum.png. A missing or
# garbled record or parameter file exits non-zero.
import contextlib
import io
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import codes  # noqa: E402
import model  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "lumas_model")
N_MIN = 16                              # conversions of benches/demo.sp
FIN_KHZ = 312.5                         # its tone
SCALARS = {"a": float, "g": float, "off": float, "delta": float,
           "sig_ktc": float, "sig_cmp": float, "seed": int}


class Fail(Exception):
    pass


def read_params(path):
    """The committed parameter file: '#' lines, then one of each scalar and
    D 0..31, T 0..31, as benches/model.py writes them, with dth and the trip
    characteristic's H lines where it has them. Also the '#' lines' text,
    rules left out."""
    if not os.path.exists(path):
        raise Fail(f"{path} is missing")
    p, D, T, H, notes = {}, {}, {}, [], []
    for n, line in enumerate(open(path), 1):
        words = line.split()
        if words and words[0].startswith("#"):
            text = line.strip().lstrip("#").strip()
            if text.strip("=-"):
                notes.append(text)
            continue
        if not words:
            continue
        key = words[0]
        try:
            if key in SCALARS and len(words) == 2 and key not in p:
                p[key] = SCALARS[key](words[1])
            elif key == "dth" and len(words) == 2 and key not in p:
                p[key] = float(words[1])
            elif key == "H" and len(words) == 3:
                H.append((float(words[1]), float(words[2])))
            elif key in ("D", "T") and len(words) == 3:
                k, val = int(words[1]), float(words[2])
                table = D if key == "D" else T
                if not 0 <= k <= 31 or k in table:
                    raise ValueError
                table[k] = val
            else:
                raise ValueError
        except ValueError:
            raise Fail(f"{path} line {n} is garbled: {line.strip()!r}")
    missing = [k for k in SCALARS if k not in p] + \
              [f"{t} {k}" for t, tab in (("D", D), ("T", T)) for k in range(32) if k not in tab]
    if missing:
        raise Fail(f"{path} lacks {', '.join(missing[:6])}")
    p["D"] = np.array([D[k] for k in range(32)])
    p["T"] = np.array([T[k] for k in range(32)])
    if not all(np.isfinite(p[k]) for k in SCALARS) or not np.all(np.isfinite(p["D"])) \
            or not np.all(np.isfinite(p["T"])):
        raise Fail(f"{path} holds a value that is not a finite number")
    if H:
        hv, hh = np.array(H).T
        if len(H) < 2 or np.any(np.diff(hv) <= 0) or not np.all(np.isfinite(H)):
            raise Fail(f"{path}: its H lines must be two or more, rising in v")
        p["H"] = (hv, hh)
    return p, notes


def read_codes(folder, n_min=N_MIN):
    """Codes of the demo run and the input at each one's sampling instant,
    as benches/codes.py pairs them, from its codes.dat; VDDD and VREF from
    the .param lines that signoff writes into its run.sp."""
    deck = os.path.join(folder, "run.sp")
    if not os.path.exists(deck):
        raise Fail(f"{deck} is missing: the run did not start")
    levels = {}
    for line in open(deck):
        m = re.match(r"^\.param\s+(vddd|vref)\s*=\s*(\S+)\s*$", line, re.I)
        if m:
            try:
                levels[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise Fail(f"{deck}: {line.strip()!r} is not a number")
    if sorted(levels) != ["vddd", "vref"]:
        raise Fail(f"{deck} sets no vddd or vref")
    said = io.StringIO()
    try:
        with contextlib.redirect_stdout(said):
            code, x, _, _ = codes.conversions(codes.read(folder, "codes.dat", codes.CODES),
                                              levels["vddd"], levels["vref"])
    except SystemExit:
        raise Fail(said.getvalue().strip().split(": ", 1)[-1].removesuffix("; no figure"))
    if len(code) < n_min:
        raise Fail(f"only {len(code)} conversions of {n_min}")
    if code.min() < 0 or code.max() > 31:
        raise Fail("a code outside 0..31")
    return code.astype(int), x


def side_by_side(tran, mod, x):
    """Lines of the table, and the count of equal codes (records of one length)."""
    equal, one, more = model.same_codes(tran, mod)
    lines = ["conversion  input_as_code  transistors  model"]
    for k, (xi, t, m) in enumerate(zip(x, tran, mod), 1):
        lines.append(f"{k:10d}  {xi:13.3f}  {int(t):11d}  {int(m):5d}" + ("" if t == m else "  *"))
    return lines, equal, one, more


def model_on_inputs(params, x, work):
    """The model's codes for inputs x (as code values), one a frame, from reset."""
    xfile, out = os.path.join(work, "inputs.txt"), os.path.join(work, "model_codes.txt")
    np.savetxt(xfile, np.asarray(x) - 15.5, fmt="%.6f")
    r = subprocess.run([MODEL, f"+params={params}", f"+xfile={xfile}", f"+n={len(x)}",
                        f"+out={out}"], cwd=work, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(out):
        raise Fail(f"the model failed: {r.stdout[-300:]} {r.stderr[-300:]}")
    codes = np.loadtxt(out, ndmin=1)
    if len(codes) != len(x):
        raise Fail(f"the model gave {len(codes)} codes of {len(x)}")
    return codes.astype(int)


def main():
    if len(sys.argv) != 4:
        raise Fail("usage: demo.py RUN_FOLDER PARAMS OUT_DIR")
    folder, params_path, out = sys.argv[1:4]
    if not os.path.exists(MODEL):
        raise Fail(f"{MODEL} is missing (make model)")
    p, notes = read_params(params_path)
    tran, x = read_codes(folder)
    os.makedirs(out, exist_ok=True)
    work = os.path.abspath(out)
    quiet, noisy, plain = (os.path.join(work, f) for f in
                           ("params_quiet.txt", "params.txt", "params_plain.txt"))
    model.write_params(quiet, p, noise=False)
    model.write_params(noisy, p)
    # shaper off: g = 0 and no trip characteristic
    model.write_params(plain, {k: v for k, v in p.items() if k != "H"} | {"g": 0.0})
    print(f"The model's parameters come from the committed file {params_path},")
    print("not from this run:")
    print("\n".join("    " + t for t in notes))
    print()

    mod = model_on_inputs(quiet, x, work)
    lines, equal, one, more = side_by_side(tran, mod, x)
    print("\n".join(lines))
    print(f"codes equal: {equal} of {len(x)}; one apart: {one}; further apart: {more}")
    print("(transistors: this run at tt, controller co-simulated, every analog block")
    print(" extracted; model: the same sampled inputs, from reset, noise-free)")

    amp = 16 * 10 ** (model.AMP_DBFS / 20)
    on = model.model_run(MODEL, work, "model_shaper_on", noisy, model.N, amp=amp, cyc=model.BIN_ROW)
    off = model.model_run(MODEL, work, "model_shaper_off", plain, model.N, amp=amp, cyc=model.BIN_ROW)
    db_on, db_off = model.sndr_db(on, model.BIN_ROW), model.sndr_db(off, model.BIN_ROW)
    print()
    print(f"model ({params_path}), -3 dBFS at 9.995 kHz, 65536 codes, SNDR in 40 kHz:")
    print(f"shaper on {db_on:.2f} dB, shaper off (g = 0) {db_off:.2f} dB")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from plot_model import psd_dbfs
    run = os.path.relpath(folder)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    k = np.arange(1, len(x) + 1)
    ax.plot(k, x, "k--", lw=0.8, label="input at its sampling instant (as a code)")
    ax.plot(k, tran, "o", color="C0", ms=7, label="transistors (tt; every analog block extracted)")
    ax.plot(k, mod, "o", color="C1", ms=11, mfc="none", label="model fed the same inputs")
    ax.set_xlabel("conversion")
    ax.set_ylabel("code")
    ax.set_ylim(-1, 32)
    ax.legend(loc="lower left", fontsize=7)
    ax.set_title(f"-3 dBFS sine at {FIN_KHZ} kHz; {equal} of {len(x)} codes equal; "
                 f"transistors {run}; model {params_path}", fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "codes.png"))

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for rec, label, c in ((off, f"shaper off (g = 0): {db_off:.1f} dB in 40 kHz", "C1"),
                          (on, f"shaper on: {db_on:.1f} dB in 40 kHz", "C0")):
        f, pw = psd_dbfs(rec)
        ax.semilogx(f[1:], pw[1:], lw=0.5, color=c, label=label)
    ax.axvline(model.BAND_HZ, color="k", lw=0.6, ls="--")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS per bin")
    ax.set_ylim(-150, 5)
    ax.legend(loc="lower right", fontsize=7)
    ax.set_title(f"-3 dBFS at 9.995 kHz, 65536 codes, rectangular window; model, "
                 f"parameters {params_path}", fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "model_spectrum.png"))
    print(f"wrote {os.path.join(out, 'codes.png')} and {os.path.join(out, 'model_spectrum.png')}")


if __name__ == "__main__":
    try:
        main()
    except (Fail, model.Fail, OSError) as e:
        print(f"demo.py: {e}")
        sys.exit(1)
