#!/usr/bin/env python3
# ============================================================================
# ledger.py: CPU ledger of a sign-off run, one line a bench
# ============================================================================
# Usage: ledger.py RUN_OUT [RUN NAME]
# RUN_OUT: a signoff output folder (build/signoff/lumas). Each run folder
# spec/BENCH/POINT/ holds run.sp (written at the start) and the files the run
# wrote; a run's seconds = newest file's time - run.sp's time. With one run a
# core (signoff runs as many workers as cores) that wall time is the run's
# CPU time. Simulated time: the deck's .tran stop time, where it has one.
# A command run (command.log.cmd, no run.sp) counts from command.log.cmd to
# its newest file; the ngspice runs it starts in its sub-folders (each with
# its run.sp) may run side by side, so its CPU-s = the sum of those runs +
# the part of its wall time that none of them covers.
import os
import re
import sys

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds_of(value):
    """A SPICE number with an optional scale letter, in seconds."""
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", value.lower())
    if not m:
        raise ValueError(f"not a time: {value}")
    return float(m.group(1)) * UNITS[m.group(2)]


def tran_stop(deck):
    """Stop time of the deck's .tran line in us, or None."""
    for line in open(deck):
        words = line.split()
        if words and words[0].lower() == ".tran":
            if len(words) < 3:
                raise ValueError(f"{deck}: .tran without a stop time")
            return seconds_of(words[2]) * 1e6
    return None


def newest(folder):
    return max(os.path.getmtime(os.path.join(d, f)) for d, _, files in os.walk(folder)
               for f in files if not os.path.islink(os.path.join(d, f)))


def command_seconds(folder):
    start = os.path.getmtime(os.path.join(folder, "command.log.cmd"))
    wall = newest(folder) - start
    spans = []
    for sub in sorted(os.listdir(folder)):
        path = os.path.join(folder, sub)
        if os.path.isdir(path) and os.path.exists(os.path.join(path, "run.sp")):
            t0 = os.path.getmtime(os.path.join(path, "run.sp"))
            spans.append((t0, newest(path)))
    covered, reach = 0.0, start
    for t0, t1 in sorted(spans):
        if t1 > reach:
            covered += t1 - max(t0, reach)
            reach = t1
    return sum(t1 - t0 for t0, t1 in spans) + max(0.0, wall - covered), None


def run_seconds(folder):
    deck = os.path.join(folder, "run.sp")
    if not os.path.exists(deck) and os.path.exists(os.path.join(folder, "command.log.cmd")):
        return command_seconds(folder)
    if not os.path.exists(deck):
        raise ValueError(f"{folder}: no run.sp")
    start = os.path.getmtime(deck)
    end = max(os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder)
              if not os.path.islink(os.path.join(folder, f)))
    return end - start, tran_stop(deck)


def ledger(out):
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise ValueError(f"{spec} is missing")
    rows = []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        runs = [run_seconds(os.path.join(bdir, p)) + (p,) for p in sorted(os.listdir(bdir))
                if os.path.isdir(os.path.join(bdir, p))]
        if not runs:
            raise ValueError(f"{bdir}: no runs")
        total = sum(r[0] for r in runs)
        longest = max(runs, key=lambda r: r[0])
        sim = {r[1] for r in runs}
        rows.append((bench, len(runs), sim, total, longest))
    return rows


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: ledger.py RUN_OUT [RUN NAME]")
    try:
        rows = ledger(sys.argv[1])
    except ValueError as why:
        sys.exit(f"ledger.py: {why}")
    name = sys.argv[2] if len(sys.argv) > 2 else sys.argv[1]
    print(f"| bench | runs | simulated (us, a run) | CPU-s, all runs | longest run (s) | run |")
    print("|---|---|---|---|---|---|")
    grand = 0.0
    for bench, n, sim, total, longest in rows:
        us = ", ".join("-" if s is None else f"{s:g}" for s in sorted(sim, key=lambda s: s or 0))
        print(f"| {bench} | {n} | {us} | {total:.0f} | {longest[0]:.0f} ({longest[2]}) | {name} |")
        grand += total
    print(f"| all | {sum(r[1] for r in rows)} | | {grand:.0f} | | {name} |")


if __name__ == "__main__":
    main()
