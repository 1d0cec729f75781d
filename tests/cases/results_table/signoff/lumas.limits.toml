# written by tests/cases/make_cases.py
[[spec]]
name = "upper"
figure = "b.x"
max = 0.25
unit = "LSB"

[[spec]]
name = "lower"
figure = "b.y"
min = 54
unit = "dB"

[[spec]]
name = "band"
figure = "b.p"
min = -0.59
max = -0.41

[[spec]]
name = "spread"
figure = "b.v"
samples = 8
statistic = "sigma"
max = 8
unit = "mV"
stretch = true

[[spec]]
name = "spread_signoff"
figure = "b.w"
samples = 30
statistic = "sigma"
max = 8
unit = "mV"

[[spec]]
name = "centre"
figure = "b.m"
samples = 4
statistic = "mean"
min = 0.95

[[spec]]
name = "every"
figure = "b.e"
samples = 4
min = 1.82
max = 2.18

[[spec]]
name = "later"
figure = "m.s"
min = 54
unit = "dB"

[[spec]]
name = "weight"
figure = "model.g"
min = 1.9
max = 2.1

[[spec]]
name = "modelled"
figure = "model.sndr_db"
min = 54
unit = "dB"

[[spec]]
name = "unrun"
figure = "m.t"
max = 1
