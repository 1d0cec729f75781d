#!/usr/bin/env python3
# ============================================================================
# model.py: block runs, the real-number model and its spectra
# ============================================================================
# command of the model bench, once a corner, in the project's root, run
# folder $SIGNOFF_DIR. Steps:
#   1. block runs (benches/model_blocks.py): the converter at 8.3 and 23.7
#      and the levels of every code; then g and offset, the trip
#      characteristic (benches/model_trip.py), a and delta, noise, the
#      dither plates' step and the comparator at the converter's numerics
#   2. the model, model/lumas_analog.sv with those parameters (build/model,
#      `make model`): the Verilator build for the 2^16-point records, the
#      Icarus build on the first 4096 codes of the row's record and of the
#      dithered one, which must agree code for code
#   3. the analysis: the default mode (agreement, spectra), then the modes
#      (DITHER = 1, NS = 0, the DC sweeps: benches/model_modes.py)
# Spectra: coherent records of 65536 codes after 16, rectangular window, the
# signal in its own bin, DC (bin 0) excluded, band bins 1..524 (40 kHz).
# Any failed run, missing record or figure prints no figure, exits non-zero.
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from codes import conversions  # noqa: E402
from model_blocks import (AGREE, LEVELS, Fail, command, common_modes,  # noqa: E402
                          cm_deck_err_mv, dac_levels, decide_include, decide_sweep,
                          decisions, deck_params, inl_rms, inverted, level_frames,
                          levels_include, printed, read_record, run_all)
import model_modes as modes  # noqa: E402
import model_trip as trip  # noqa: E402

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
DECKS = ("agree.sp", "levels.sp", "mismatch.sp", "share.sp", "noise.sp", "dstep.sp", "decide.sp")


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
    """The model's parameter file (model/lumas_analog.sv); p's "H", where
    given, is the trip characteristic (v, h), which the model takes in place
    of g; "dth" the dither plates' step."""
    with open(path, "w") as f:
        for key in ("a", "g", "off", "delta"):
            f.write(f"{key} {p[key]:.9g}\n")
        f.write(f"sig_ktc {p['sig_ktc'] if noise else 0:.9g}\n")
        f.write(f"sig_cmp {p['sig_cmp'] if noise else 0:.9g}\n")
        f.write(f"seed {p['seed']}\n")
        if "dth" in p:
            f.write(f"dth {p['dth']:.9g}\n")
        for v, h in zip(*p.get("H", ((), ()))):
            f.write(f"H {v:.9g} {h:.9g}\n")
        for k in range(32):
            f.write(f"D {k} {p['D'][k]:.9g}\nT {k} {p['T'][k]:.9g}\n")


def model_run(sim, folder, name, params, n, x0=0.0, amp=0.0, cyc=0.0, skip=SKIP,
              ns=1, dither=0):
    """Codes of the model (Verilator binary or Icarus .vvp) for one input,
    in the mode that ns and dither set."""
    out = os.path.join(folder, f"{name}.txt")
    args = [f"+params={params}", f"+n={n}", f"+skip={skip}", f"+x0={x0:.9g}",
            f"+amp={amp:.9g}", f"+cyc={cyc:.9g}", f"+out={out}", f"+ns={ns}",
            f"+dither={dither}"]
    cmd = ["vvp", "-n", sim] + args if sim.endswith(".vvp") else [sim] + args
    r = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(out):
        raise Fail(f"model run {name} failed: {r.stdout[-300:]} {r.stderr[-300:]}")
    codes = np.loadtxt(out, ndmin=1)
    if len(codes) != n:
        raise Fail(f"model run {name} gave {len(codes)} codes of {n}")
    return codes


def tone_sweep(sim, folder, tag, params, amp, **mode):
    """SNDR at each of TONES: {bin: dB}."""
    return {b: sndr_db(model_run(sim, folder, f"{tag}_bin{b}", params, N, amp=amp, cyc=b,
                                 **mode), b) for b in TONES}


def dc_sweep(sim, folder, tag, params, inputs=None, **mode):
    """Mean code (4032 after 64, from reset) at each input in code units
    (model_modes.dc_inputs() unless given)."""
    means = []
    for c in modes.dc_inputs() if inputs is None else inputs:
        codes = model_run(sim, folder, f"{tag}_dc", params, modes.DC_N, x0=c - 15.5,
                          skip=modes.DC_SKIP, **mode)
        means.append(codes.mean())
    return np.array(means)


def env():
    """The run folder and the corner's supplies; the model's two builds."""
    top = os.environ.get("SIGNOFF_DIR")
    if not top:
        raise Fail("SIGNOFF_DIR is not set")
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT", "SIGNOFF_VDD", "SIGNOFF_VDDD",
                "SIGNOFF_VREF"):
        if not os.environ.get(var):
            raise Fail(f"{var} is not set")
    sims = [os.path.join(os.getcwd(), "build", "model", f)
            for f in ("lumas_model", "lumas_model.vvp")]
    for path in sims:
        if not os.path.exists(path):
            raise Fail(f"{path} is missing (make model)")
    # every deck, before the first run: dstep.sp's dth_lsb has no default
    for deck in DECKS:
        if not os.path.exists(os.path.join("benches", deck)):
            raise Fail(f"benches/{deck} is missing")
    return top, float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_VREF"]), sims


def mv(volts):
    return f"{volts * 1e3:.4f}m"


def main():
    top, vddd, vref, (verilated, icarus) = env()
    bench = os.path.join(os.getcwd(), "benches")

    # ---- 1a. block runs: the converter at 8.3 and 23.7, the levels ----------
    frames = level_frames()
    tag = {c: str(c).replace(".", "p") for c in CODES_IN}
    folders = run_all(top, [(f"agree_{tag[c]}", os.path.join(bench, "agree.sp"),
                             {"code_in": c}, "") for c in CODES_IN] +
                      [("levels", os.path.join(bench, "levels.sp"), None,
                        ("levels_bits.inc", levels_include(frames, vddd, vref)))])
    tran_codes, cms = {}, []
    for c in CODES_IN:
        data = read_record(folders[f"agree_{tag[c]}"], "codes.dat", AGREE)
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

    # ---- 1b. block runs at the running common modes -------------------------
    # g and offset (INT at +-5 mV), the trip characteristic (INT at each of
    # trip.int_levels), a and delta, noise, the dither plates' step, decide
    cm = {"vcm_top": f"{cm_top:.4f}", "vcm_int": f"{cm_int:.4f}"}
    mismatch = os.path.join(bench, "mismatch.sp")
    levels_int = trip.int_levels(s_in)
    jobs = [("gmatch", mismatch, dict(cm, vi0="5m"), "")]
    jobs += [(f"trip_{j}", mismatch, dict(cm, vi0=mv(vi)), "") for j, vi in enumerate(levels_int)]
    jobs += [("share", os.path.join(bench, "share.sp"), dict(cm, vt0="40m", vi0="-20m", db="64m"),
              ""),
             ("noise", os.path.join(bench, "noise.sp"), {"vcm_top": cm["vcm_top"]}, ""),
             ("dstep", os.path.join(bench, "dstep.sp"), None, ""),
             ("decide", os.path.join(bench, "decide.sp"), cm,
              ("decide_sweep.inc", decide_include(decide_sweep())))]
    folders.update(run_all(top, jobs))
    gm = printed(folders["gmatch"], ["g", "vos_mv", "vi0_mv", "vta_mv", "vtb_mv"])
    trips = []
    for j, vi in enumerate(levels_int):
        r = printed(folders[f"trip_{j}"], ["vi0_mv", "vta_mv"])
        if abs(r["vi0_mv"] * 1e-3 - vi) > 1e-7:
            raise Fail(f"trip_{j} held INT at {r['vi0_mv']} mV, not {vi * 1e3:.4f}")
        trips.append((vi, r["vta_mv"] * 1e-3))
    vos = gm["vos_mv"] * 1e-3
    Hv, Hh = trip.table(s_in, vos, (gm["vi0_mv"] * 1e-3, gm["vta_mv"] * 1e-3,
                                    gm["vtb_mv"] * 1e-3), trips)
    sh = printed(folders["share"], ["a", "delta_mv"])
    nz = printed(folders["noise"], ["ktc_uv", "cmp_uv"])
    dth = printed(folders["dstep"], ["dth_lsb"])["dth_lsb"]
    p = {"a": sh["a"], "g": gm["g"], "off": vos / s_in, "delta": -sh["delta_mv"] * 1e-3 / s_in,
         "sig_ktc": nz["ktc_uv"] * 1e-6 / s_in, "sig_cmp": nz["cmp_uv"] * 1e-6 / s_in,
         # the noise draws' seed: the run's mismatch seed where it has one
         # (signoff sets none at a nominal corner), else the fixed seed 1
         "seed": int(os.environ.get("SIGNOFF_SEED") or 1), "D": D, "T": T,
         "H": (Hv, Hh), "dth": dth}

    # ---- 2. the model: noise-free for the agreement, with noise elsewhere ---
    quiet, noisy = os.path.join(top, "params_quiet.txt"), os.path.join(top, "params.txt")
    plain = os.path.join(top, "params_plain.txt")
    write_params(quiet, p, noise=False)
    write_params(noisy, p, noise=True)
    write_params(plain, {k: v for k, v in p.items() if k != "H"} | {"g": 0.0})
    amp = 16 * 10 ** (AMP_DBFS / 20)

    def run(name, params, n=N, **kw):
        return model_run(verilated, top, name, params, n, **kw)

    agree = []
    for c in CODES_IN:
        m = run(f"agree_model_{c}", quiet, N_AGREE, x0=c - 15.5, skip=0)
        t = tran_codes[c]
        agree.append(agreement(m, t))
        print(f"codes at {c}: transistors {' '.join(str(int(v)) for v in t)}; "
              f"model {' '.join(str(int(v)) for v in m)}")
        print(f"mean_tran_{tag[c]} = {t[2:].mean():.4f}")
        print(f"mean_model_{tag[c]} = {m[2:].mean():.4f}")
    row = run("sine_9995", noisy, amp=amp, cyc=BIN_ROW)
    dith = run("sine_9995_dither", noisy, amp=amp, cyc=BIN_ROW, dither=1)
    for name, rec, mode in (("sine_9995", row, {}), ("sine_9995_dither", dith, {"dither": 1})):
        check = model_run(icarus, top, f"{name}_icarus", noisy, N_CHECK, amp=amp, cyc=BIN_ROW,
                          **mode)
        differ = int(np.count_nonzero(check != rec[:N_CHECK]))
        if differ:
            raise Fail(f"Icarus and Verilator differ on {differ} of {N_CHECK} codes ({name})")

    # ---- 3a. the default mode -------------------------------------------------
    tones = tone_sweep(verilated, top, "sine", noisy, amp)
    low = sndr_db(run(f"sine_bin{BIN_LOW}", noisy, amp=amp, cyc=BIN_LOW), BIN_LOW)
    off_db = sndr_db(run("sine_plain", plain, amp=amp, cyc=BIN_ROW), BIN_ROW)
    worst = min(tones, key=tones.get)

    # ---- 3b. the modes: DITHER = 1, NS = 0, DC sweeps ---------------------------
    tones_d = tone_sweep(verilated, top, "dither", noisy, amp, dither=1)
    worst_d = min(tones_d, key=tones_d.get)
    ns0_db = sndr_db(run("sine_ns0", noisy, amp=amp, cyc=BIN_ROW, ns=0), BIN_ROW)
    xs = modes.dc_inputs()
    dc_d, at_d = modes.dc_error(xs, dc_sweep(verilated, top, "dither", noisy, dither=1))
    dc_p, at_p = modes.dc_error(xs, dc_sweep(verilated, top, "plain", noisy))
    g_pos, g_neg = trip.chord(Hv, Hh)
    scale, g0 = trip.tanh_fit(Hv, Hh)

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
    print(f"dth_lsb = {dth:.4f}")
    for v, h in zip(Hv, Hh):
        print(f"trip point: v {v:+.4f} LSB (INT {-v * s_in * 1e3:+.2f} mV), h {h:+.4f} LSB, "
              f"chord {h / v if v else float('nan'):.4f}")
    print(f"g_chord_2p2_pos = {g_pos:.4f}")
    print(f"g_chord_2p2_neg = {g_neg:.4f}")
    print(f"g_chord_2p2 = {max(g_pos, g_neg):.4f}")
    print(f"tanh_scale_lsb = {scale:.3f}")
    print(f"tanh_g0 = {g0:.4f}")
    print(f"dac_inl_rms_lsb = {inl_rms(D):.4f}")
    print(f"dac_span_lsb = {D[31] - D[0]:.4f}")
    print(f"icarus_codes_checked = {N_CHECK}")
    print(f"sndr_worst8_db = {tones[worst]:.2f}")
    print(f"sndr_worst8_khz = {worst * FS / N / 1e3:.3f}")
    print(f"sndr_0p53k_db = {low:.2f}")
    print(f"sndr_plain_db = {off_db:.2f}")
    print(f"sndr_ns0_db = {ns0_db:.2f}")
    print(f"sndr_dither_db = {sndr_db(dith, BIN_ROW):.2f}")
    print(f"sndr_dither_worst8_db = {tones_d[worst_d]:.2f}")
    print(f"sndr_dither_worst8_khz = {worst_d * FS / N / 1e3:.3f}")
    print(f"dc_dither_err_lsb = {dc_d:.4f}")
    print(f"dc_dither_worst_code = {at_d:.2f}")
    print(f"dc_plain_err_lsb = {dc_p:.4f}")
    print(f"dc_plain_worst_code = {at_p:.2f}")
    dec = read_record(folders["decide"], "decide.dat", ["v(clkc)", "v(op)", "v(on)", "v(vt)"])
    n_inv, thr, far = inverted(decide_sweep(), decisions(dec[0], dec[2], dec[3],
                                                         len(decide_sweep()), vddd))
    print(f"decide_inverted = {n_inv}")
    print(f"decide_threshold_lsb = {thr / s_in:.4f}")
    print(f"decide_band_lsb = {far / s_in:.4f}")
    print(f"agree_lsb = {max(agree):.4f}")
    print(f"sndr_db = {sndr_db(row, BIN_ROW):.2f}")


if __name__ == "__main__":
    command(main, "model.py")
