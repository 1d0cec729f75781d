<!-- ==========================================================================
     crossings.md: crossed corners, results
     ========================================================================== -->
# LUMAS crossed corners (schematic)

## 1. Runs

Configuration `signoff/crossings/crossings.toml` (outside CI; `make
crossings`), schematic netlists throughout (no block is drawn yet). Each
block's shortest bench once a corner, on 20 December 2026, before reviews
B2 to B4 (doc/design_review.rst): the comparator bench then measured g by
balance over 0.62 to 0.68 V, break-before-make at track start was timed on
the drivers' enable, and the converter decks' step was not held through the
decisions. Only the frontend bench was run again since, at ff_cold_high and
ff_hot_low (21 December 2026; the datasheet's section 9
gives its figures):

| benches | command | started |
|---|---|---|
| comparator, share | `signoff sim signoff/crossings/crossings.toml comparator share -j 2` | 08:13 UTC |
| frontend | the same configuration with `benches/frontend.sp` as committed at 5bedec4 (the working copy of that day stopped on an `alterparam` of its new input sweep) | 07:59 UTC |
| powerdown | `signoff sim signoff/crossings/crossings.toml powerdown -j 3` | 08:35 UTC |

## 2. Corners

The three locked corners (tt; ss, 1.08 V, -40 C; ff, 1.32 V, 125 C) leave
these parts of the specification's ranges untried:

- sf and fs at 1.08 V, at -40 C and at 125 C
- ss at 1.08 V, 125 C
- ff at 1.08 V, 125 C
- ff at 1.32 V, -40 C: the flow's fast library conditions, where the
  comparator resets fastest (the flow's hold constraint)
- passives against transistors: ss MOS with res/cap bcs at 1.08 V, -40 C; ff
  MOS with res/cap wcs at 1.32 V, 125 C

## 3. Results

Limits are those of the rows in `signoff/lumas.toml`. t_res is the slowest
1 mV decision of either sign over the common modes 0.62 to 0.68 V (limit
4 ns). g is at the converter's common modes (TOP 0.657 V, INT 0.663 V);
g span covers TOP and INT each at 0.62 and 0.68 V. t_rst is the fastest
output reset after CLKC falls. a and the pole come from the share bench
(limits -0.59 to -0.41). bbm: sample / enable / track, at least 0 ps. in
(at most 1 mV), smp (at most 2.8 mV) and plate (at most 2.8 mV) are the input
settling, the sampled-charge error and the plate settling. I_vcm is the
VREF current of the VCM divider in power-down (at most 2 uA). I_pd is the
VDDA current in power-down (at most 1 uA).

| corner | conditions | t_res ns | g | g span | t_rst ns | a | pole | bbm ps | in mV | smp mV | plate mV | I_vcm uA | I_pd uA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `sf_cold` | sf, 1.08 V, -40 C | 0.89 | 1.959 | 1.69 to 2.22 | 0.67 | 0.4982 | -0.495 | 501 / 940 / 440 | 0.030 | 0.84 | 0.0000 | 0.79 | 0.000 |
| `fs_cold` | fs, 1.08 V, -40 C | 0.91 | 1.954 | 1.72 to 2.17 | 0.80 | 0.4979 | -0.494 | 485 / 923 / 419 | 0.036 | 0.74 | 0.0001 | 0.79 | 0.001 |
| `sf_hot` | sf, 1.08 V, 125 C | 0.99 | 1.968 | 1.79 to 2.13 | 0.75 | 0.4980 | -0.494 | 538 / 996 / 457 | 0.011 | 0.71 | 0.0030 | 1.15 | 0.129 |
| `fs_hot` | fs, 1.08 V, 125 C | 1.02 | 1.965 | 1.83 to 2.08 | 0.90 | 0.4977 | -0.493 | 528 / 1004 / 444 | 0.041 | 0.52 | 0.0202 | 1.15 | 0.105 |
| `ss_hot` | ss, 1.08 V, 125 C, R/C wcs | 1.20 | 1.976 | 1.78 to 2.16 | 0.98 | 0.4981 | -0.494 | 715 / 1459 / 629 | 0.034 | 0.29 | 0.0014 | 0.92 | 0.024 |
| `ff_hot_low` | ff, 1.08 V, 125 C, R/C bcs | 0.85 | 1.957 | 1.84 to 2.06 | 0.67 | 0.4974 | -0.492 | 397 / 671 / 321 | 0.031 | 0.99 | 0.0333 | 1.54 | 0.406 |
| `ff_cold_high` | ff, 1.32 V, -40 C, R/C bcs | 0.51 | 1.932 | 1.70 to 2.15 | 0.39 | 0.4970 | -0.491 | 251 / 438 / 205 | 0.014 | 1.09 | 0.0001 | 1.04 | 0.007 |
| `ss_cold_pbcs` | ss, 1.08 V, -40 C, R/C bcs | 1.15 | 1.951 | 1.65 to 2.24 | 0.87 | 0.4978 | -0.494 | 578 / 1092 / 511 | 0.076 | 1.34 | 0.0000 | 1.04 | 0.000 |
| `ff_hot_pwcs` | ff, 1.32 V, 125 C, R/C wcs | 0.67 | 1.968 | 1.81 to 2.11 | 0.47 | 0.4979 | -0.494 | 338 / 634 / 276 | 0.015 | 0.29 | 0.0315 | 0.92 | 0.458 |

Every row holds at every crossing, and no comparator copy decided wrongly.
No block had to be mended.

## 4. Findings

1. The slowest decision is 1.20 ns, at ss with 1.08 V and 125 C. That is
   slower than ss_cold (1.15 ns), and 3.3 times inside the limit.
2. The fastest output reset is 0.39 ns, at ff with 1.32 V and -40 C. This
   is the figure for the flow's OUTP/OUTN hold constraint from CLKC's fall.
3. g at the converter's common modes stays within 1.93 to 1.98 (budget
   2.0 +- 0.1). Over the span, g follows the difference of the two common
   modes and not their level: INT 60 mV above TOP gives up to 2.24, and INT
   60 mV below TOP gives down to 1.65. Equal pairs at 0.62 V and at 0.68 V
   agree within 0.006. The slope is about 5 per volt. The converter keeps
   INT within 6 mV of TOP (shaper bench), which is worth about +-0.03 of g.
4. The shaper's a stays between 0.4970 and 0.4982, and the pole between
   -0.491 and -0.495. The corners move a by 0.001, far inside +-0.03.
5. The power-down current is at most 0.46 uA, at ff with 1.32 V, 125 C and
   res/cap wcs. That matches ff_hot (0.458 uA). Leakage follows the MOS
   corner and temperature, and the passives do not move it.
6. Break-before-make is at least 205 ps, at ff with 1.32 V and -40 C. The
   sampled-charge error is largest, 1.34 mV (limit 2.8 mV), at ss MOS with
   bcs passives, where slow switches meet the smaller capacitors.
