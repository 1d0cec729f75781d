#!/usr/bin/env python3
# ============================================================================
# yield.py: one mismatch instance of the model
# ============================================================================
# command of the yield bench, once a sample, in the project's root, run
# folder $SIGNOFF_DIR. The sample's own draw (signoff's seed) in one short
# deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, benches/mismatch.sp:
# offset and g of the drawn core, each group's weight of both arrays. Then
# model/lumas_analog.sv with those: the levels from the weights; the offset
# in LSB by the bare arrays' top-plate step (no core or wiring on their tops:
# about 15% under the converter's, and an offset moves only DC, which the
# SNDR excludes); a at its design value 0.5 and no noise (neither is a
# mismatch figure of this deck). SNDR as the model
# bench's row: 65536 codes, -3 dBFS at 9.995 kHz, rectangular window, DC
# excluded, bins 1..524. pass = 1 at 52 dB or more.
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import model_blocks as blocks  # noqa: E402
from model_blocks import Fail  # noqa: E402

GROUPS = ["w4", "w3", "w2", "w1", "w0", "wd"]
A_DESIGN = 0.5
SNDR_MIN = 52.0


def levels(wp, wn):
    """D[k] and T[c] in LSB from the weights (16 8 4 2 1 and dummy, each
    array's six summing to its total). Trial: the dummy P at VSSA, N at
    VREF; share: both dummies at VREF/2 (DSH)."""
    wp, wn = np.asarray(wp, float), np.asarray(wn, float)
    sp, sn = wp.sum(), wn.sum()
    D, T = np.zeros(32), np.zeros(32)
    for k in range(32):
        b = np.array([(k >> (4 - i)) & 1 for i in range(5)])
        p = np.dot(b, wp[:5])
        n = np.dot(1 - b, wn[:5])
        D[k] = 16 * ((p + 0.5 * wp[5]) / sp - (n + 0.5 * wn[5]) / sn)
        T[k] = 16 * (p / sp - (n + wn[5]) / sn)
    return D, T


def main():
    top = os.environ.get("SIGNOFF_DIR")
    for var in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT", "SIGNOFF_VREF"):
        if not os.environ.get(var):
            raise Fail(f"{var} is not set")
    root = os.getcwd()
    vref = float(os.environ["SIGNOFF_VREF"])
    verilated = os.path.join(root, "build", "model", "lumas_model")
    if not os.path.exists(verilated):
        raise Fail(f"{verilated} is missing (make model)")
    run = blocks.start(top, "mismatch", os.path.join(root, "benches", "mismatch.sp"))
    folder = blocks.finish([run])["mismatch"]
    names = ["vos_mv", "g", "dac_step_p_mv", "dac_step_n_mv"] + \
        [f"dac{s}_{w}" for s in "pn" for w in GROUPS]
    got = blocks.printed(folder, names)
    wp = [got[f"dacp_{w}"] for w in GROUPS]
    wn = [got[f"dacn_{w}"] for w in GROUPS]
    if min(wp + wn) <= 0:
        raise Fail("a group weight is not positive")
    D, T = levels(wp, wn)
    # one input LSB on the arrays' tops: VREF/16 differential scaled by the
    # attenuation that the deck's steps of VREF/2 show (sum of the groups)
    step = (got["dac_step_p_mv"] + got["dac_step_n_mv"]) / 2 * 1e-3
    lsb_top = vref / 16 * step / (vref / 2)
    p = {"a": A_DESIGN, "g": got["g"], "off": got["vos_mv"] * 1e-3 / lsb_top, "delta": 0.0,
         "sig_ktc": 0.0, "sig_cmp": 0.0, "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
         "D": D, "T": T}
    params = os.path.join(top, "params.txt")
    model.write_params(params, p)
    codes = model.model_run(verilated, top, "sine_9995", params, model.N,
                            amp=16 * 10 ** (model.AMP_DBFS / 20), cyc=model.BIN_ROW)
    sndr = model.sndr_db(codes, model.BIN_ROW)
    print(f"vos_mv = {got['vos_mv']:.3f}")
    print(f"offset_lsb = {p['off']:.4f}")
    print(f"g = {p['g']:.4f}")
    print(f"pole_loop = {1 - A_DESIGN * (1 + p['g']):.4f}")
    print(f"dac_inl_rms_lsb = {blocks.inl_rms(D):.4f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"pass = {int(sndr >= SNDR_MIN)}")


if __name__ == "__main__":
    blocks.command(main, "yield.py")
