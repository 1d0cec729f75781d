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
# Converter microseconds: the .tran stop time of every run (a deck's, or one
# that a command starts) whose deck instantiates the controller's
# co-simulation, lumas_ctrl_cosim: the whole converter, clock running.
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
    """Stop time of the deck's .tran line in us, or None; a file that the
    deck includes from its own folder is read too (the model bench writes
    the levels run's .tran into one)."""
    for line in open(deck):
        words = line.split()
        if words and words[0].lower() == ".tran":
            if len(words) < 3:
                raise ValueError(f"{deck}: .tran without a stop time")
            return seconds_of(words[2]) * 1e6
        if len(words) == 2 and words[0].lower() == ".include" and "/" not in words[1]:
            inc = os.path.join(os.path.dirname(deck), words[1])
            stop = tran_stop(inc) if os.path.exists(inc) else None
            if stop is not None:
                return stop
    return None


def converter_us(deck):
    """Simulated us of a whole-converter deck (an X line ending in
    lumas_ctrl_cosim, continuation lines joined), else 0."""
    text = re.sub(r"\n\+", " ", open(deck).read())
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "lumas_ctrl_cosim":
            stop = tran_stop(deck)
            if stop is None:
                raise ValueError(f"{deck}: a converter run with no .tran line")
            return stop
    return 0.0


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
    conv = sum(converter_us(os.path.join(folder, sub, "run.sp")) for sub in sorted(os.listdir(folder))
               if os.path.exists(os.path.join(folder, sub, "run.sp")))
    return sum(t1 - t0 for t0, t1 in spans) + max(0.0, wall - covered), None, conv


def run_seconds(folder):
    deck = os.path.join(folder, "run.sp")
    if not os.path.exists(deck) and os.path.exists(os.path.join(folder, "command.log.cmd")):
        return command_seconds(folder)
    if not os.path.exists(deck):
        raise ValueError(f"{folder}: no run.sp")
    start = os.path.getmtime(deck)
    end = max(os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder)
              if not os.path.islink(os.path.join(folder, f)))
    return end - start, tran_stop(deck), converter_us(deck)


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
        rows.append((bench, len(runs), sim, total, longest, sum(r[2] for r in runs)))
    return rows


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: ledger.py RUN_OUT [RUN NAME]")
    try:
        rows = ledger(sys.argv[1])
    except ValueError as why:
        sys.exit(f"ledger.py: {why}")
    name = sys.argv[2] if len(sys.argv) > 2 else sys.argv[1]
    print("| bench | runs | simulated (us, a run) | converter (us, all runs) | CPU-s, all runs | longest run (s) | run |")
    print("|---|---|---|---|---|---|---|")
    grand = conv = 0.0
    for bench, n, sim, total, longest, us_conv in rows:
        us = ", ".join("-" if s is None else f"{s:g}" for s in sorted(sim, key=lambda s: s or 0))
        print(f"| {bench} | {n} | {us} | {us_conv:g} | {total:.0f} | {longest[0]:.0f} ({longest[3]}) | {name} |")
        grand += total
        conv += us_conv
    print(f"| all | {sum(r[1] for r in rows)} | | {conv:g} | {grand:.0f} | | {name} |")

if __name__ == "__main__":
    main()
