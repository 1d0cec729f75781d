#!/usr/bin/env python3
# ============================================================================
# model.py: block runs, the real-number model and its spectra
# ============================================================================
# command of the model bench, once a corner, in the project's root, run
# folder $SIGNOFF_DIR. Block runs (through $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST, one ngspice thread each):
#   agree_8p3, agree_23p7  the converter at 8.3 and 23.7 (benches/agree.sp);
#                          also the common modes at the decisions
#   levels                 TOPP - TOPN of every code and trial code
#   gmatch, share          g and offset (benches/mismatch.sp), a and delta
#                          (benches/share.sp), at those common modes
#   noise                  kT/C and comparator noise (.noise estimates)
#   decide                 the comparator through a fine sweep at the
#                          converter decks' numerics (benches/decide.sp)
# then model/lumas_analog.sv with those parameters (build/model, `make
# model`): the Verilator build for the 2^16-point records, the Icarus build
# on the first 4096 codes of the row's record, which must agree code for code.
# Spectra: coherent records of 65536 codes after 16, rectangular window, the
# signal in its own bin, DC (bin 0) excluded, band bins 1..524 (40 kHz).
# Any failed run, missing record or figure prints no figure, exits non-zero.
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from codes import conversions, events, read  # noqa: E402

FS = 5e6
N = 65536
SKIP = 16
BAND_HZ = 40e3
AMP_DBFS = -3.0
BIN_ROW = 131                       # 9.995 kHz, the row's tone
BIN_LOW = 7                         # 0.534 kHz (review R3)
CODES_IN = (8.3, 23.7)
N_AGREE = 8                         # conversions of the agreement runs
PERIOD = 3                          # the loop's code pattern at 8.3 and 23.7
N_CHECK = 4096                      # codes compared between the two simulators
T0 = 112.5e-9                       # levels.sp: first frame's s0
FRAME = 200e-9
SLOT = 12.5e-9
T_READ = 0.5e-9                     # levels read this long before the edge
AGREE = ["v(code)", "v(dvalid)", "v(topsw)", "v(vinp)", "v(vinn)", "v(xseen)",
         "v(clk)", "v(en)", "v(xadc.topp)", "v(xadc.topn)", "v(xadc.intp)", "v(xadc.intn)"]
LEVELS = ["v(topsw)", "v(clkc)", "v(share)", "v(xseen)", "v(xadc.topp)", "v(xadc.topn)"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class Fail(Exception):
    pass


# ---- spectra ------------------------------------------------------------------
def sndr_db(codes, sig_bin, n=N, fs=FS, band=BAND_HZ):
    """SNDR in the band of a coherent record: rectangular window, the signal
    in bin sig_bin alone, bin 0 excluded, bins 1..band*n/fs counted."""
    y = np.asarray(codes, float)
    if len(y) != n:
        raise Fail(f"record of {len(y)} codes, not {n}")
    top = int(band * n / fs)
    if not 0 < sig_bin <= top:
        raise Fail(f"signal bin {sig_bin} outside the band 1..{top}")
    p = np.abs(np.fft.rfft(y - y.mean())) ** 2
    nd = p[1:top + 1].sum() - p[sig_bin]
    if nd <= 0:
        raise Fail("no noise in the band (a record of a pure tone?)")
    return 10 * np.log10(p[sig_bin] / nd)


def isprime(k):
    return k > 1 and all(k % d for d in range(2, int(k ** 0.5) + 1))


def prime_bin(f, n=N, fs=FS):
    """The prime bin nearest f (the lower one on a tie)."""
    k0 = int(round(f * n / fs))
    for d in range(k0):
        for k in (k0 - d, k0 + d):
            if isprime(k):
                return k
    raise Fail(f"no prime bin near {f} Hz")


TONES = [prime_bin(f) for f in np.linspace(1e3, 38e3, 8)]


# ---- block runs -----------------------------------------------------------
def inline(path, params=None, seen=(), used=None):
    """A deck's text, its relative .include files pasted in, $ROOT set, and
    the .param assignments named in params given their values; a name in
    params that no .param line assigns fails."""
    out = []
    top = used is None
    used = set() if top else used
    base = os.path.dirname(path)
    for line in open(path).read().splitlines():
        m = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if m and not m.group(1).startswith("/") and os.path.exists(os.path.join(base, m.group(1))):
            inc = os.path.normpath(os.path.join(base, m.group(1)))
            if inc in seen:
                raise Fail(f"{inc} includes itself")
            out.append(f"* ---- {os.path.relpath(inc)}")
            out.extend(inline(inc, params, seen + (inc,), used).splitlines())
            continue
        m = re.match(r"^\.param\s+(.*)$", line, re.I)
        if m and params:
            pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", m.group(1))
            if any(k in params for k, _ in pairs):
                used.update(k for k, _ in pairs if k in params)
                line = ".param " + " ".join(f"{k}={params.get(k, v)}" for k, v in pairs)
        out.append(line.replace("$ROOT", os.getcwd()))
    if top and params and set(params) - used:
        raise Fail(f"{os.path.relpath(path)} assigns no {', '.join(sorted(set(params) - used))}")
    return "\n".join(out)


def cm_deck_err_mv(cm_top, cm_int, fixed):
    """The larger distance, mV, of the running common modes from a deck's."""
    return 1e3 * max(abs(cm_top - fixed["vcm_top"]), abs(cm_int - fixed["vcm_int"]))


def deck_params(path, names):
    """Values that path (with its includes) gives the .param names, as numbers."""
    got = {}
    for line in inline(path).splitlines():
        m = re.match(r"^\.param\s+(.*)$", line, re.I)
        if m:
            got.update(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", m.group(1)))
    try:
        return {n: float(got[n]) for n in names}
    except (KeyError, ValueError):
        raise Fail(f"{os.path.relpath(path)} gives no plain number for each of {', '.join(names)}")


def spiceinit(folder):
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write(f"osdi {os.path.join(pdk, name)}\n")


def start(top, name, deck, params=None, extra=""):
    """Writes DIR/name/run.sp and starts ngspice on it."""
    folder = os.path.join(top, name)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    body = inline(deck, params).splitlines()[1:]     # the deck's title dropped
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(f"* model block run {name}\n")
        f.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        f.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        f.write("\n".join(body) + "\n")
    if extra:
        with open(os.path.join(folder, extra[0]), "w") as f:
            f.write(extra[1])
    log = open(os.path.join(folder, "run.log"), "w")
    return name, folder, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                          stdout=log, stderr=subprocess.STDOUT)


def finish(runs):
    """Waits for every run; a run that fails or logs an error fails all."""
    bad = []
    for name, folder, proc in runs:
        rc = proc.wait()
        text = open(os.path.join(folder, "run.log")).read()
        if rc != 0 or re.search(r"^\s*error", text, re.I | re.M):
            bad.append(name)
    if bad:
        raise Fail(f"block runs failed: {', '.join(bad)} (see their run.log)")
    return {name: folder for name, folder, _ in runs}


def printed(folder, names):
    """Figures that a run printed as 'name = value'; all of names must be there."""
    got = {}
    for line in open(os.path.join(folder, "run.log")):
        m = FIGURE.match(line)
        if m:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    missing = [n for n in names if n not in got or not np.isfinite(got[n])]
    if missing:
        raise Fail(f"{os.path.basename(folder)} printed no {', '.join(missing)}")
    return got


def common_modes(t, clk, en, topp, topn, intp, intn, vdd):
    """TOP and INT common modes 2 ns before each CLK rise while EN is high."""
    t_k = events(t, clk, vdd / 2, True) - 2e-9
    t_k = t_k[(t_k > 0) & (np.interp(t_k, t, en) > vdd / 2)]
    if len(t_k) < 5:
        raise Fail(f"only {len(t_k)} decisions with EN high")
    return (float(np.mean(np.interp(t_k, t, (topp + topn) / 2))),
            float(np.mean(np.interp(t_k, t, (intp + intn) / 2))))


def bits(code):
    """The five decisions (MSB first) that end a search on code."""
    return [(code >> (4 - m)) & 1 for m in range(5)]


def level_frames():
    """(input in LSB, final code) of each frame of levels.sp: a first frame
    that is not read, every code at its centre, then code 16 at inputs
    -1 and +2 LSB (the top-plate volts of one input LSB)."""
    return [(0.5, 16)] + [(k - 15.5, k) for k in range(32)] + [(-1.0, 16), (2.0, 16)]


def levels_include(frames, vdd, vref):
    """VINPS/VINNS and the forced decisions VOUTP/VOUTN as PWL, and .tran."""
    tr = 100e-12
    lsb = vref / 16
    vin, outn = [(0.0, frames[0][0])], [(0.0, 0)]
    for j, (x, code) in enumerate(frames):
        t_s0 = T0 + j * FRAME
        if j:
            vin += [(t_s0, frames[j - 1][0]), (t_s0 + tr, x)]
        for m, b in enumerate(bits(code)):
            t_c = t_s0 + (4 + 2 * m) * SLOT + 0.5e-9      # after CLKC rises
            outn += [(t_c, outn[-1][1]), (t_c + tr, b)]

    def pwl(points, fn):
        return " ".join(f"{t * 1e9:.4f}n {fn(v):.8f}" for t, v in points)

    t_end = T0 + len(frames) * FRAME
    return "\n".join([
        f"VINPS vinps 0 pwl({pwl(vin, lambda x: vref / 2 + x * lsb / 2)})",
        f"VINNS vinns 0 pwl({pwl(vin, lambda x: vref / 2 - x * lsb / 2)})",
        f"VOUTN outn 0 pwl({pwl(outn, lambda b: vdd * b)})",
        f"VOUTP outp 0 pwl({pwl(outn, lambda b: vdd * (1 - b))})",
        f".tran 1n {t_end * 1e9:.1f}n", ""])


def dac_levels(t, topsw, topp, topn, frames, vdd):
    """s_in (top-plate V per input LSB), D[k] and T[c] in input LSB.
    TOPP - TOPN = s_in (level - x): read before SHARE (final code k, after
    DSH) and before each CLKC rise (trial code c)."""
    t_s = events(t, topsw, vdd / 2, False)
    want = T0 + np.arange(len(frames)) * FRAME + 3 * SLOT
    if len(t_s) < len(frames) or np.max(np.abs(t_s[:len(frames)] - want)) > 1e-9:
        raise Fail("the frames of the levels run are not where levels.sp puts them")
    vd = topp - topn

    def at(time):
        return float(np.interp(time - T_READ, t, vd))

    share = [at(T0 + j * FRAME + 14 * SLOT) for j in range(len(frames))]
    x_a, k_a = frames[-2]
    x_b, k_b = frames[-1]
    if k_a != k_b:
        raise Fail("the gain frames must end on one code")
    s_in = (share[-2] - share[-1]) / (x_b - x_a)
    if not 0.01 < s_in < 0.1:
        raise Fail(f"top-plate LSB of {s_in * 1e3:.2f} mV is not plausible")
    D = np.full(32, np.nan)
    thr = [[] for _ in range(32)]
    for j, (x, code) in enumerate(frames):
        if j == 0:
            continue
        if j <= 32:
            D[code] = x + share[j] / s_in
        trial = 0
        for m, b in enumerate(bits(code)):
            c = trial | (1 << (4 - m))
            thr[c].append(x + at(T0 + j * FRAME + (4 + 2 * m) * SLOT) / s_in)
            trial |= b << (4 - m)
    if np.isnan(D).any():
        raise Fail("a code's level was not read")
    if any(not thr[c] for c in range(1, 32)):
        raise Fail("a trial code's threshold was not read")
    # no search tries code 0: T[0] only fills the table, half an LSB under D[0]
    T = np.array([D[0] - 0.5] + [np.mean(thr[c]) for c in range(1, 32)])
    return s_in, D, T


def inl_rms(D):
    """rms of D[k] about its best straight line, in LSB."""
    k = np.arange(len(D))
    fit = np.polyval(np.polyfit(k, D, 1), k)
    return float(np.sqrt(np.mean((D - fit) ** 2)))


# ---- the comparator at the converter decks' numerics --------------------------
DECIDE_STEP = 0.15e-3               # V of TOP differential between decisions
DECIDE_SPAN = 4.5e-3                # swept from -SPAN to +SPAN
DECIDE_T0 = 1e-9                    # decide.sp: first CLK rise (tck0)
DECIDE_READ = 10e-9                 # decisions read this long after each


def decide_sweep():
    """vt of each decision: -SPAN to +SPAN by STEP, 0 left out (half a step
    either side of it)."""
    half = np.arange(DECIDE_STEP / 2, DECIDE_SPAN + 1e-9, DECIDE_STEP)
    return np.concatenate([-half[::-1], half])


def decide_include(vts):
    """VVT: vt(k) from 15 ns after the k-th CLK rise (100 ps ramps), and .tran."""
    pts = [(0.0, vts[0])]
    for k in range(1, len(vts)):
        t = DECIDE_T0 + (k - 1) * 25e-9 + 15e-9
        pts += [(t, vts[k - 1]), (t + 100e-12, vts[k])]
    t_end = DECIDE_T0 + len(vts) * 25e-9
    pwl = " ".join(f"{t * 1e9:.4f}n {v * 1e3:.5f}m" for t, v in pts)
    return f"VVT vt 0 pwl({pwl})\n.tran 1n {t_end * 1e9:.1f}n\n"


def decisions(t, op, on, n, vdd):
    """Bit of each of n decisions (1: OUTN, TOP low), read DECIDE_READ after
    each CLK rise; neither output high reads 0, as the controller reads it;
    both high fails."""
    bits = []
    for k in range(n):
        when = DECIDE_T0 + k * 25e-9 + DECIDE_READ
        if when > t[-1]:
            raise Fail(f"the decide run ends before decision {k + 1}")
        p, q = np.interp(when, t, op) > vdd / 2, np.interp(when, t, on) > vdd / 2
        if p and q:
            raise Fail(f"decision {k + 1} of the decide run has OUTP and OUTN high")
        bits.append(int(q))
    return np.array(bits)


def inverted(vts, bits):
    """The threshold that the fewest decisions contradict (1 below it, 0
    above): (decisions against it, threshold, the farthest of them from it)."""
    vts, bits = np.asarray(vts, float), np.asarray(bits, int)
    if len(vts) != len(bits) or len(vts) < 4 or np.any(np.diff(vts) <= 0):
        raise Fail("the decide sweep must rise, one decision a value")
    if bits[0] != 1 or bits[-1] != 0:
        raise Fail("the decide sweep's ends do not bracket the comparator's threshold")
    best = None
    for j in range(1, len(vts)):                      # threshold between j-1 and j
        wrong = np.concatenate([bits[:j] != 1, bits[j:] != 0])
        if best is None or wrong.sum() < best[0]:
            thr = (vts[j - 1] + vts[j]) / 2
            far = float(np.max(np.abs(vts[wrong] - thr))) if wrong.any() else 0.0
            best = (int(wrong.sum()), thr, far)
    return best


# ---- the model ----------------------------------------------------------------
def agreement(model_codes, tran_codes, settle=2):
    """|mean of the model's codes - mean of the transistors'| after the
    settling conversions; both records must be as long."""
    m, t = np.asarray(model_codes, float), np.asarray(tran_codes, float)
    if len(m) != len(t) or len(m) <= settle:
        raise Fail(f"records of {len(m)} and {len(t)} codes to compare")
    return abs(m[settle:].mean() - t[settle:].mean())


def same_codes(a, b):
    """Codes equal, one apart, further apart (two records of one length)."""
    a, b = np.asarray(a, float), np.asarray(b, float)
    if len(a) != len(b) or not len(a):
        raise Fail(f"records of {len(a)} and {len(b)} codes to compare")
    d = np.abs(a - b)
    return int(np.sum(d == 0)), int(np.sum(d == 1)), int(np.sum(d > 1))


def write_params(path, p, noise=True):
    with open(path, "w") as f:
        for key in ("a", "g", "off", "delta"):
            f.write(f"{key} {p[key]:.9g}\n")
        f.write(f"sig_ktc {p['sig_ktc'] if noise else 0:.9g}\n")
        f.write(f"sig_cmp {p['sig_cmp'] if noise else 0:.9g}\n")
        f.write(f"seed {p['seed']}\n")
        for k in range(32):
            f.write(f"D {k} {p['D'][k]:.9g}\nT {k} {p['T'][k]:.9g}\n")


def model_run(sim, folder, name, params, n, x0=0.0, amp=0.0, cyc=0.0, skip=SKIP):
    """Codes of the model (Verilator binary or Icarus .vvp) for one input."""
    out = os.path.join(folder, f"{name}.txt")
    args = [f"+params={params}", f"+n={n}", f"+skip={skip}", f"+x0={x0:.9g}",
            f"+amp={amp:.9g}", f"+cyc={cyc:.9g}", f"+out={out}"]
    cmd = ["vvp", "-n", sim] + args if sim.endswith(".vvp") else [sim] + args
    r = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(out):
        raise Fail(f"model run {name} failed: {r.stdout[-300:]} {r.stderr[-300:]}")
    codes = np.loadtxt(out, ndmin=1)
    if len(codes) != n:
        raise Fail(f"model run {name} gave {len(codes)} codes of {n}")
    return codes


def main():
    root = os.getcwd()
    top = os.environ.get("SIGNOFF_DIR")
    if not top:
        raise Fail("SIGNOFF_DIR is not set")
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT", "SIGNOFF_VDD", "SIGNOFF_VDDD",
                "SIGNOFF_VREF"):
        if not os.environ.get(var):
            raise Fail(f"{var} is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    verilated = os.path.join(root, "build", "model", "lumas_model")
    icarus = os.path.join(root, "build", "model", "lumas_model.vvp")
    for path in (verilated, icarus):
        if not os.path.exists(path):
            raise Fail(f"{path} is missing (make model)")
    bench = os.path.join(root, "benches")

    # 1. the converter at 8.3 and 23.7, and the levels of every code
    frames = level_frames()
    runs = [start(top, f"agree_{str(c).replace('.', 'p')}", os.path.join(bench, "agree.sp"),
                  {"code_in": c}) for c in CODES_IN]
    runs.append(start(top, "levels", os.path.join(bench, "levels.sp"),
                      extra=("levels_bits.inc", levels_include(frames, vddd, vref))))
    folders = finish(runs)
    tran_codes, cms = {}, []
    for c in CODES_IN:
        data = read_record(folders[f"agree_{str(c).replace('.', 'p')}"], "codes.dat", AGREE)
        try:
            codes, _, _, _ = conversions(data[:7], vddd, vref)
        except SystemExit:
            raise Fail(f"the converter run at {c} is void (see above)")
        if len(codes) < N_AGREE:
            raise Fail(f"the converter at {c} gave {len(codes)} codes of {N_AGREE}")
        tran_codes[c] = codes[:N_AGREE]
        cms.append(common_modes(data[0], data[7], data[8], *data[9:13], vddd))
    cm_top = float(np.mean([m[0] for m in cms]))
    cm_int = float(np.mean([m[1] for m in cms]))
    lv = read_record(folders["levels"], "levels.dat", LEVELS)
    if lv[4].max() > vddd / 4:
        raise Fail("XSEEN rose in the levels run")
    s_in, D, T = dac_levels(lv[0], lv[1], lv[5], lv[6], frames, vddd)

    # 2. g, offset, a, delta at the running common modes; noise
    cm = {"vcm_top": f"{cm_top:.4f}", "vcm_int": f"{cm_int:.4f}"}
    runs = [start(top, "gmatch", os.path.join(bench, "mismatch.sp"), dict(cm, vi0="5m")),
            start(top, "share", os.path.join(bench, "share.sp"),
                  dict(cm, vt0="40m", vi0="-20m", db="64m")),
            start(top, "noise", os.path.join(bench, "noise.sp"), {"vcm_top": cm["vcm_top"]})]
    folders.update(finish(runs))
    folders.update(finish([start(top, "decide", os.path.join(bench, "decide.sp"), cm,
                                 extra=("decide_sweep.inc", decide_include(decide_sweep())))]))
    gm = printed(folders["gmatch"], ["g", "vos_mv"])
    sh = printed(folders["share"], ["a", "delta_mv"])
    nz = printed(folders["noise"], ["ktc_uv", "cmp_uv"])
    p = {"a": sh["a"], "g": gm["g"], "off": gm["vos_mv"] * 1e-3 / s_in,
         "delta": -sh["delta_mv"] * 1e-3 / s_in,
         "sig_ktc": nz["ktc_uv"] * 1e-6 / s_in, "sig_cmp": nz["cmp_uv"] * 1e-6 / s_in,
         # the noise draws' seed: the run's mismatch seed where it has one
         # (signoff sets none at a nominal corner), else the fixed seed 1
         "seed": int(os.environ.get("SIGNOFF_SEED") or 1), "D": D, "T": T}

    # 3. the model: agreement (noise-free, cleared), spectra (with noise)
    quiet, noisy = os.path.join(top, "params_quiet.txt"), os.path.join(top, "params.txt")
    write_params(quiet, p, noise=False)
    write_params(noisy, p, noise=True)
    agree = []
    for c in CODES_IN:
        m = model_run(verilated, top, f"agree_model_{c}", quiet, N_AGREE, x0=c - 15.5, skip=0)
        t = tran_codes[c]
        agree.append(agreement(m, t))
        tag = str(c).replace(".", "p")
        print(f"codes at {c}: transistors {' '.join(str(int(v)) for v in t)}; "
              f"model {' '.join(str(int(v)) for v in m)}")
        print(f"mean_tran_{tag} = {t[2:].mean():.4f}")
        print(f"mean_model_{tag} = {m[2:].mean():.4f}")
    amp = 16 * 10 ** (AMP_DBFS / 20)
    row = model_run(verilated, top, "sine_9995", noisy, N, amp=amp, cyc=BIN_ROW)
    check = model_run(icarus, top, "sine_9995_icarus", noisy, N_CHECK, amp=amp, cyc=BIN_ROW)
    differ = int(np.count_nonzero(check != row[:N_CHECK]))
    if differ:
        raise Fail(f"Icarus and Verilator differ on {differ} of {N_CHECK} codes")
    tones = {b: sndr_db(model_run(verilated, top, f"sine_bin{b}", noisy, N, amp=amp, cyc=b), b)
             for b in TONES}
    low = sndr_db(model_run(verilated, top, f"sine_bin{BIN_LOW}", noisy, N, amp=amp,
                            cyc=BIN_LOW), BIN_LOW)
    plain = dict(p, g=0.0)
    plain_file = os.path.join(top, "params_plain.txt")
    write_params(plain_file, plain)
    off_db = sndr_db(model_run(verilated, top, "sine_plain", plain_file, N, amp=amp,
                               cyc=BIN_ROW), BIN_ROW)
    worst = min(tones, key=tones.get)

    print(f"cm_top_v = {cm_top:.4f}")
    print(f"cm_int_v = {cm_int:.4f}")
    # the common modes that decks without a converter run of their own take
    # (benches/running_cm.inc, ss_cold's; row running_cm_ss_cold)
    fixed = deck_params(os.path.join(bench, "running_cm.inc"), ("vcm_top", "vcm_int"))
    print(f"cm_deck_err_mv = {cm_deck_err_mv(cm_top, cm_int, fixed):.2f}")
    print(f"lsb_top_mv = {s_in * 1e3:.3f}")
    print(f"a = {p['a']:.4f}")
    print(f"g = {p['g']:.4f}")
    print(f"pole_loop = {1 - p['a'] * (1 + p['g']):.4f}")
    print(f"offset_lsb = {p['off']:.4f}")
    print(f"delta_lsb = {p['delta']:.5f}")
    print(f"ktc_lsb = {p['sig_ktc']:.5f}")
    print(f"cmp_noise_lsb = {p['sig_cmp']:.5f}")
    print(f"dac_inl_rms_lsb = {inl_rms(D):.4f}")
    print(f"dac_span_lsb = {D[31] - D[0]:.4f}")
    print(f"icarus_codes_checked = {N_CHECK}")
    print(f"sndr_worst8_db = {tones[worst]:.2f}")
    print(f"sndr_worst8_khz = {worst * FS / N / 1e3:.3f}")
    print(f"sndr_0p53k_db = {low:.2f}")
    print(f"sndr_plain_db = {off_db:.2f}")
    dec = read_record(folders["decide"], "decide.dat", ["v(clkc)", "v(op)", "v(on)", "v(vt)"])
    n_inv, thr, far = inverted(decide_sweep(), decisions(dec[0], dec[2], dec[3],
                                                         len(decide_sweep()), vddd))
    print(f"decide_inverted = {n_inv}")
    print(f"decide_threshold_lsb = {thr / s_in:.4f}")
    print(f"decide_band_lsb = {far / s_in:.4f}")
    print(f"agree_lsb = {max(agree):.4f}")
    print(f"sndr_db = {sndr_db(row, BIN_ROW):.2f}")


def read_record(folder, name, names):
    """codes.read, with its failure raised here."""
    try:
        return read(folder, name, names)
    except SystemExit:
        raise Fail(f"{os.path.join(folder, name)} is missing or garbled")


def command(entry, name):
    """Runs a command bench's main: any failure prints no figure, exits 1."""
    try:
        entry()
    except (Fail, OSError, ValueError, KeyError) as e:
        print(f"{name}: {e}; no figure")
        sys.exit(1)


if __name__ == "__main__":
    command(main, "model.py")
