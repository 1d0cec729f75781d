#!/usr/bin/env python3
# ============================================================================
# plot_codes.py: codes of a sine run against the input
# ============================================================================
# Usage: plot_codes.py RUN_FOLDER PNG [RUN_NAME]
# RUN_FOLDER: a sine run's folder (codes.txt from benches/codes.py). The PNG
# names the run, which says which netlists it simulated.
import os
import sys

import numpy as np


def main():
    folder, png = sys.argv[1], sys.argv[2]
    run = sys.argv[3] if len(sys.argv) > 3 else os.path.relpath(folder)
    path = os.path.join(folder, "codes.txt")
    if not os.path.exists(path):
        sys.exit(f"plot_codes.py: {path} is missing: the run did not finish")
    n, t_ns, code, x = np.loadtxt(path, unpack=True)
    print("conversion  t_DVALID_ns  code  input_as_code")
    for row in zip(n, t_ns, code, x):
        print(f"{int(row[0]):10d}  {row[1]:11.1f}  {int(row[2]):4d}  {row[3]:13.3f}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.step(t_ns / 1e3, code, where="post", color="C0", lw=1, label="code")
    ax.plot(t_ns / 1e3, x, "k--", lw=0.8, label="input at its sampling instant (as a code)")
    ax.set_xlabel("time of DVALID (us)")
    ax.set_ylabel("code")
    ax.set_ylim(-1, 32)
    ax.legend(loc="upper right", fontsize=7)
    ax.set_title(f"LUMAS, -3 dBFS sine at 39 kHz, transistors, {run}", fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
