#!/usr/bin/env python3
# ============================================================================
# test_post.py: post scripts and results table on known records
# ============================================================================
# Runs each script as signoff does (a subprocess in the project's root, the
# run folder a temporary copy of a case in tests/cases/), against the figures
# that tests/cases/make_cases.py built into the records, then on broken
# copies of every record, which must print no figure and exit non-zero.
# Last line: 'N passed, M failed'; exit status non-zero on any failure.
#   python3 tests/test_post.py
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2",
       "SIGNOFF_VREF": "0.9", "SIGNOFF_CODE_IN": "8.3"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RECORD = {"codes.py": "codes.dat"}
MODE_RECORD = {"wake": "wake.dat", "dither": "dither.dat"}
results = []


def check(name, ok, why=""):
    results.append(ok)
    print(f"{'ok  ' if ok else 'FAIL'} {name}{'' if ok else ': ' + why}")


def figures(text):
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def run(case, mutate=None, env=None):
    """The case's script on a temporary copy of its folder; (rc, out, err, dir)."""
    work = tempfile.mkdtemp(prefix="lumas_post_")
    run_dir = os.path.join(work, "run")
    shutil.copytree(os.path.join(CASES, case["folder"]), run_dir)
    if mutate:
        mutate(run_dir)
    full = dict(os.environ)
    full.update(ENV)
    full.update(case.get("env", {}))
    full.update(env or {})
    full["SIGNOFF_DIR"] = run_dir
    p = subprocess.run(["python3", os.path.join("benches", case["script"])] + case["args"],
                       cwd=ROOT, env=full, capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout, p.stderr, work


def expect_figures(case, mutate=None, label=""):
    rc, out, err, work = run(case, mutate)
    got = figures(out)
    name = case["name"] + label
    check(f"{name}: exit 0", rc == 0, f"exit {rc}: {out.strip()} {err.strip()[-300:]}")
    for fig, (value, tol) in case["figures"].items():
        if fig not in got:
            check(f"{name}: {fig}", False, "not printed")
        else:
            check(f"{name}: {fig} = {value:g}", abs(got[fig] - value) <= tol * 1.0001,
                  f"printed {got[fig]:g}, expected {value:g} +- {tol:g}")
    extra = sorted(set(got) - set(case["figures"]))
    check(f"{name}: no figure without a test", not extra, f"untested figures {extra}")
    if "codes_txt" in case:
        path = os.path.join(work, "run", "codes.txt")
        rows = [line.split() for line in open(path)] if os.path.exists(path) else []
        want = case["codes_txt"]
        same = len(rows) == len(want) and all(
            int(r[0]) == w[0] and abs(float(r[1]) - w[1]) <= 1e-3 and int(r[2]) == w[2]
            and abs(float(r[3]) - w[3]) <= 1e-4 for r, w in zip(rows, want))
        check(f"{name}: codes.txt (conversion, DVALID ns, code, input)", same,
              f"{len(rows)} rows, first {rows[:2]}, expected {want[:2]}")
    if "model_codes" in case:
        # the model's codes against the ideal loop written another way
        path = os.path.join(work, "run", "model_codes.txt")
        got = [int(float(v)) for v in open(path).read().split()] if os.path.exists(path) else []
        check(f"{name}: the model's codes equal the ideal loop's", got == case["model_codes"],
              f"model {got}, ideal loop {case['model_codes']}")
    shutil.rmtree(work)


def expect_failure(case, what, mutate=None, env=None):
    rc, out, err, work = run(case, mutate, env)
    shutil.rmtree(work)
    got = figures(out)
    name = f"{case['name']}: {what}"
    if rc == 0:
        check(name, False, f"exit 0, printed {out.strip()!r}")
    elif got:
        check(name, False, f"exit {rc} but printed figures {sorted(got)}")
    elif "Traceback" in err:
        check(name, False, f"crashed instead of failing: {err.strip().splitlines()[-1]}")
    else:
        check(name, True)


# ---- broken copies of a record -------------------------------------------------
def edit(name, how):
    def mutate(run_dir):
        path = os.path.join(run_dir, name)
        lines = open(path).read().splitlines(keepends=True)
        open(path, "w").write("".join(how(lines)))
    return mutate


def missing(name):
    return lambda run_dir: os.remove(os.path.join(run_dir, name))


def set_value(lines, column, value, row=None):
    row = len(lines) // 2 if row is None else row
    cells = lines[row].split()
    cells[column] = value
    return lines[:row] + [" ".join(cells) + "\n"] + lines[row + 1:]


def broken(case):
    rec = MODE_RECORD.get(case["args"][0], RECORD[case["script"]])
    xseen = 6  # column of v(xseen): time is column 0
    yield "record missing", missing(rec)
    yield "header only", edit(rec, lambda ls: ls[:1])
    yield "one column fewer", edit(rec, lambda ls: [" ".join(s.split()[:-1]) + "\n" for s in ls])
    yield "one row short of a value", edit(rec, lambda ls: ls[:len(ls) // 2] + [
        " ".join(ls[len(ls) // 2].split()[:-1]) + "\n"] + ls[len(ls) // 2 + 1:])
    yield "one row with a value more", edit(rec, lambda ls: ls[:len(ls) // 2] + [
        ls[len(ls) // 2].rstrip("\n") + " 0.5\n"] + ls[len(ls) // 2 + 1:])
    yield "text in a number", edit(rec, lambda ls: set_value(ls, 2, "1.2x"))
    yield "nan in a number", edit(rec, lambda ls: set_value(ls, 3, "nan"))
    yield "columns renamed (vinp and vinn swapped)", edit(rec, lambda ls: [
        ls[0].replace("v(vinp)", "v(tmp)").replace("v(vinn)", "v(vinp)").replace("v(tmp)", "v(vinn)")] + ls[1:])
    yield "truncated inside a line", lambda d: _truncate_bytes(os.path.join(d, rec))
    yield "truncated at a line (half the run)", edit(rec, lambda ls: ls[:len(ls) // 2])
    yield "XSEEN unknown (vddd/2) at one point", edit(rec, lambda ls: set_value(ls, xseen, "0.6"))
    yield "XSEEN high (vddd) at one point", edit(rec, lambda ls: set_value(ls, xseen, "1.2", len(ls) // 3))
    if case["args"][0] == "dither":
        dth, vinp = 12, 4
        yield "DTH between the logic levels", edit(rec, lambda ls: set_value(ls, dth, "0.6"))
        yield "TOPP and TOPN swapped", edit(rec, lambda ls: [
            ls[0].replace("v(xadc.topp)", "v(tmp)").replace("v(xadc.topn)", "v(xadc.topp)")
            .replace("v(tmp)", "v(xadc.topn)")] + ls[1:])
        yield "the input moved after release", edit(rec, lambda ls: ls[:len(ls) * 3 // 4] + [
            " ".join(c if i != vinp else f"{float(c) + 0.01:.10g}" for i, c in enumerate(r.split())) + "\n"
            for r in ls[len(ls) * 3 // 4:]])
        yield "DITHER pin low at one point", edit(rec, lambda ls: set_value(ls, 11, "0"))
    if case["args"] == ["overrange"]:
        yield "CLKC and the SHARE gate swapped", edit(rec, lambda ls: [
            ls[0].replace("v(clkc)", "v(tmp)").replace("v(xadc.xcore.xshp_sh)", "v(clkc)")
            .replace("v(tmp)", "v(xadc.xcore.xshp_sh)")] + ls[1:])


def _truncate_bytes(path):
    text = open(path).read()
    cut = int(len(text) * 0.6)
    while text[cut] in " \n" or text[cut - 1] in " \n":
        cut += 1  # inside a number, as a killed writer leaves it
    open(path, "w").write(text[:cut])


# ---- the decks write what the scripts read -------------------------------------
def decks_match_scripts():
    sys.dont_write_bytecode = True
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import codes
    for deck, record, names in (("dc", "codes.dat", codes.CODES), ("sine", "codes.dat", codes.CODES),
                                ("overrange", "codes.dat", codes.OVERRANGE), ("wake", "wake.dat", codes.WAKE),
                                ("ns", "codes.dat", codes.CODES), ("dither", "dither.dat", codes.DITHER)):
        lines = [s.split() for s in open(os.path.join(ROOT, "benches", deck + ".sp"))
                 if s.split()[:1] == ["wrdata"]]
        ok = len(lines) == 1 and lines[0][1] == record and lines[0][2:2 + len(names)] == names
        check(f"benches/{deck}.sp writes {record} with the vectors its script reads", ok,
              f"wrdata lines {[' '.join(s) for s in lines]}, script reads {names}")


# ---- the results table ----------------------------------------------------------
def results_table(case):
    work = tempfile.mkdtemp(prefix="lumas_table_")
    shutil.copytree(os.path.join(CASES, case["folder"]), work, dirs_exist_ok=True)
    p = subprocess.run(["python3", os.path.join(ROOT, "tools", "results_table.py"), "run", case["run"]],
                       cwd=work, capture_output=True, text=True, timeout=60)
    shutil.rmtree(work)
    check(f"{case['name']}: exit 0", p.returncode == 0, p.stderr.strip()[-300:])
    lines = p.stdout.splitlines()
    check(f"{case['name']}: header and {len(case['rows'])} rows", len(lines) == 2 + len(case["rows"]),
          f"{len(lines)} lines")
    table = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        table[cells[0]] = cells
    for row, want in case["rows"].items():
        got = table.get(row)
        check(f"{case['name']}: {row}", got == want, f"got {got}, expected {want}")


def main():
    spec = json.load(open(os.path.join(CASES, "cases.json")))
    seen = set()
    for case in spec["cases"]:
        if case["script"] == "results_table.py":
            results_table(case)
            continue
        if "fails" in case:
            expect_failure(case, case["fails"])
            continue
        expect_figures(case)
        key = (case["folder"], case["script"])
        if key in seen:
            continue
        seen.add(key)
        for what, mutate in broken(case):
            expect_failure(case, what, mutate)
    decks_match_scripts()
    dc = next(c for c in spec["cases"] if c["args"] == ["dc"])
    expect_failure(dc, "SIGNOFF_CODE_IN garbled", env={"SIGNOFF_CODE_IN": "8.3V"})
    passed = sum(results)
    print(f"{passed} passed, {len(results) - passed} failed")
    sys.exit(0 if passed == len(results) else 1)


if __name__ == "__main__":
    main()
