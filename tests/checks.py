#!/usr/bin/env python3
# ============================================================================
# checks.py: the tally of the tests' checks
# ============================================================================
# check(), fails() and finish() for tests/test_model.py, test_demo.py and
# test_vs_sine.py; finish() prints 'N passed, M failed' as the last line and
# exits non-zero on any failure or on no check at all.
import sys

results = []


def check(name, ok, why=""):
    results.append(bool(ok))
    print(f"{'ok  ' if ok else 'FAIL'} {name}{'' if ok else ': ' + str(why)}")


def fails(name, fn, errors):
    """fn must raise one of errors; anything else, or nothing, is a failure."""
    try:
        fn()
    except errors:
        check(name, True)
        return
    except Exception as e:  # a crash is not a clean failure
        check(name, False, f"{type(e).__name__}: {e}")
        return
    check(name, False, "no failure raised")


def finish():
    passed = sum(results)
    print(f"{passed} passed, {len(results) - passed} failed")
    sys.exit(0 if results and passed == len(results) else 1)
