#!/usr/bin/env python3
# ============================================================================
# model_blocks.py: the model bench's block runs
# ============================================================================
# Decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one ngspice thread a
# run, at most three at once; what they print and write, read back.
#   agree.sp    the converter at a DC input: codes, common modes
#   levels.sp   TOPP - TOPN of every code and trial code (forced decisions)
#   decide.sp   the comparator through a fine sweep at the converter decks'
#               numerics
# (mismatch.sp, share.sp, noise.sp and dstep.sp print their figures.)
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from codes import events, read  # noqa: E402

WIDTH = 3                           # block runs at once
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


def prepare(top, name, deck, params=None, extra=""):
    """Writes DIR/name/run.sp (and an extra file: (name, text)); its folder."""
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
    return folder


def launch(folder):
    # run.sp's time is the run's start (tools/ledger.py times a run from it)
    os.utime(os.path.join(folder, "run.sp"))
    log = open(os.path.join(folder, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                            stdout=log, stderr=subprocess.STDOUT)


def start(top, name, deck, params=None, extra=""):
    """Writes DIR/name/run.sp and starts ngspice on it."""
    folder = prepare(top, name, deck, params, extra)
    return name, folder, launch(folder)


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


def run_all(top, jobs, width=WIDTH):
    """jobs: (name, deck, params, extra) each; every deck written first (a
    deck that cannot be written fails before any run), then at most width
    runs at once, in order; finish() on all of them."""
    todo = [(job[0], prepare(top, *job)) for job in jobs]
    runs, live = [], []
    while todo or live:
        while todo and len(live) < width:
            name, folder = todo.pop(0)
            runs.append((name, folder, launch(folder)))
            live.append(runs[-1][2])
        live = [p for p in live if p.poll() is None]
        if live:
            time.sleep(0.2)
    return finish(runs)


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
