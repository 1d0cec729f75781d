# written by tests/cases/make_cases.py
include = "signoff/lumas.limits.toml"

[[spec]]
name = "own"
figure = "o.c"
max = 2
unit = "conversions"
