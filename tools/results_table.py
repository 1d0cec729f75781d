#!/usr/bin/env python3
# ============================================================================
# results_table.py: the README's table of results from a sign-off run
# ============================================================================
# Usage: results_table.py RUN_OUT "RUN NAME" > table.md
# RUN_OUT: a `signoff run` output folder (spec/values.csv). Worst value of each
# row by its own bound, where, from what netlist; rows with no value say why
# (signoff/pending).
import csv
import os
import sys
import tomllib


# what a figure comes from, where signoff's netlist label does not say it:
# the model's rows are the model's, with parameters from transistor runs
SOURCE = {"model": "model (block runs, every block extracted)",
          "yield": "model (mismatch runs, core and arrays extracted)",
          "logic": "RTL (Icarus)", "flow": "routed netlist (OpenROAD)"}


# figures of the model bench that are transistor runs' own, not the model's
FIGURE_SOURCE = {"model.g": "block run in the model bench (core extracted)",
                 "model.cm_deck_err_mv": "converter runs in the model bench (every block extracted)"}


def source(row, rec):
    if row["figure"] in FIGURE_SOURCE:
        return FIGURE_SOURCE[row["figure"]]
    return SOURCE.get(row["figure"].split(".")[0], rec["netlist"])


def main():
    out, run = sys.argv[1], sys.argv[2]
    limits = tomllib.load(open("signoff/lumas.limits.toml", "rb"))
    own = tomllib.load(open("signoff/lumas.toml", "rb"))
    limits["spec"] += own.get("spec", [])  # the project's own rows
    pending = {}
    for line in open("signoff/pending"):
        if line.strip() and not line.startswith("#"):
            key, _, why = line.strip().partition(" ")
            pending[key] = why.strip()
    values = {}
    path = os.path.join(out, "spec", "values.csv")
    for rec in csv.DictReader(open(path)):
        values.setdefault(rec["row"], []).append(rec)
    print(f"| row | limit | value (worst) | at | from | run |")
    print("|---|---|---|---|---|---|")
    for row in limits["spec"]:
        name = row["name"]
        bound = ", ".join(f"{'at least' if k == 'min' else 'at most'} {row[k]}" for k in ("min", "max") if k in row)
        unit = row.get("unit", "")
        stretch = " (stretch)" if row.get("stretch") else ""
        recs = [r for r in values.get(name, []) if r["value"] not in ("", "nan")]
        if not recs:
            why = pending.get(f"lumas:spec:{name}", "not measured in this run (see signoff/pending)")
            print(f"| {name}{stretch} | {bound} {unit} | no figure | | | {why} |")
            continue
        nums = [float(r["value"]) for r in recs]
        if "samples" in row and len(nums) == 1:
            value = nums[0]  # signoff wrote the statistic itself
            print(f"| {name}{stretch} | {bound} {unit} | {value:.4g} {unit} | {recs[0]['where']} "
                  f"| {source(row, recs[0])} | {run} |")
            continue
        if "samples" in row and "statistic" not in row:
            # every sample must hold: the worst sample by the row's own bound
            def margin_s(x):
                return min([x - row[k] if k == "min" else row[k] - x for k in ("min", "max") if k in row])
            worst = min(recs, key=lambda r: margin_s(float(r["value"])))
            print(f"| {name}{stretch} | {bound} {unit} | {float(worst['value']):.4g} {unit} | worst of "
                  f"{len(nums)} samples ({worst['where']}) | {source(row, worst)} | {run} |")
            continue
        if "samples" in row:
            mean = sum(nums) / len(nums)
            if row.get("statistic") == "sigma":
                value = (sum((x - mean) ** 2 for x in nums) / (len(nums) - 1)) ** 0.5
            else:
                value = mean
            print(f"| {name}{stretch} | {bound} {unit} | {value:.4g} {unit} | {row.get('statistic', 'each')} of "
                  f"{len(nums)} samples, {recs[0]['where'].split(' sample')[0]} | {source(row, recs[0])} | {run} |")
            continue

        def margin(x):
            return min([x - row[k] if k == "min" else row[k] - x for k in ("min", "max") if k in row])
        worst = min(recs, key=lambda r: margin(float(r["value"])))
        corners = sorted({r["where"].split()[0] for r in recs})
        print(f"| {name}{stretch} | {bound} {unit} | {float(worst['value']):.4g} {unit} | {worst['where']} "
              f"(worst of {', '.join(corners)}) | {source(row, worst)} | {run} |")


if __name__ == "__main__":
    main()
