<!-- ==========================================================================
     crossings.md: crossed corners, results
     ========================================================================== -->
# LUMAS crossed corners

## 1. Runs

Configuration `signoff/crossings/crossings.toml` (outside CI; `make
crossings`), the drawn core (comparator and shaper) extracted as in
signoff/lumas.toml, the sampler, drivers and arrays as schematics. Each
block's shortest bench once a corner, run again whole for review C2 on the
design of commit e94f736 (the mode pins, the dither plates, C_int's twins
and the comparator's 1u/1u tails; the sampler's break-before-make repair
and the converter decks' numerics of reviews B3 and B4), 21 December 2026:

| benches | command | result |
|---|---|---|
| comparator, share, frontend, powerdown | `make crossings` (signoff run, commit e94f736's tree with this page's configuration), 09:33 UTC, beside CI run e94f736 at nice 19 | 12 of 13 rows at all nine crossings; powerdown_current had no value at four crossings: their runs, starved by CI's eight workers, passed signoff's 30 minutes |
| powerdown | `signoff sim signoff/crossings/crossings.toml powerdown` on the same tree, alone, 10:21 UTC | met at all nine crossings |

Not run again since the arrays, the sampler and the drivers were drawn
(issue 14): signoff/crossings/crossings.toml now holds them drawn, and the
tables below are those of the design of commit e94f736.

The earlier tables (20 December 2026, schematic core, before reviews B3 and
B4) are replaced by these; the comparator bench no longer measures g
(review B2: g comes from the model bench at the running common modes).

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
1 mV decision of either sign over the common modes 0.62 to 0.71 V (limit
4 ns); t_rst the slowest output reset after CLKC falls and E the energy a
decision (comparator bench). a and the pole come from the share bench
(limits -0.59 to -0.41). bbm: sample / enable / track, at least 0 ps. in
(at most 1 mV), smp (at most 2.8 mV) and plate (at most 2.8 mV) are the
input settling, the sampled-charge error and the plate settling. dth: the
dither plates' move after the top-plate gates open (at least 0 ps), their
settling (at most 1%) and TOP's common-mode step (at most 1 mV). I_vcm is
the VREF current of the VCM divider in power-down (at most 2 uA), from the
frontend bench. I_pd is the VDDA current in power-down (at most 1 uA).

| corner | conditions | t_res ns | t_rst ns | E fJ | a | pole | bbm ps | in mV | smp mV | plate mV | dth ps / % / mV | I_vcm uA | I_pd uA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `sf_cold` | sf, 1.08 V, -40 C | 1.47 | 1.20 | 355 | 0.4841 | -0.452 | 592 / 969 / 523 | 0.029 | 0.75 | 0.0000 | 2143 / 1e-7 / 0.0001 | 0.79 | 0.001 |
| `fs_cold` | fs, 1.08 V, -40 C | 1.48 | 1.36 | 356 | 0.4839 | -0.452 | 578 / 931 / 514 | 0.035 | 0.67 | 0.0001 | 2061 / 1e-7 / 0.0006 | 0.79 | 0.002 |
| `sf_hot` | sf, 1.08 V, 125 C | 1.62 | 1.29 | 400 | 0.4840 | -0.452 | 639 / 1016 / 552 | 0.010 | 0.66 | 0.0030 | 2267 / 8e-5 / 0.0002 | 1.15 | 0.147 |
| `fs_hot` | fs, 1.08 V, 125 C | 1.66 | 1.47 | 401 | 0.4839 | -0.452 | 632 / 993 / 550 | 0.040 | 0.49 | 0.0203 | 2211 / 8e-4 / 0.0002 | 1.15 | 0.135 |
| `ss_hot` | ss, 1.08 V, 125 C, R/C wcs | 2.01 | 1.69 | 377 | 0.4851 | -0.455 | 835 / 1480 / 827 | 0.033 | 0.25 | 0.0014 | 3053 / 2e-5 / 0.0001 | 0.92 | 0.030 |
| `ff_hot_low` | ff, 1.08 V, 125 C, R/C bcs | 1.35 | 1.11 | 430 | 0.4826 | -0.448 | 483 / 666 / 358 | 0.031 | 0.93 | 0.0333 | 1635 / 0.0015 / 0.0007 | 1.54 | 0.466 |
| `ff_cold_high` | ff, 1.32 V, -40 C, R/C bcs | 0.81 | 0.67 | 576 | 0.4828 | -0.448 | 305 / 436 / 228 | 0.014 | 1.02 | 0.0001 | 1055 / 1e-5 / 0.0000 | 1.04 | 0.007 |
| `ss_cold_pbcs` | ss, 1.08 V, -40 C, R/C bcs | 1.93 | 1.56 | 338 | 0.4826 | -0.448 | 688 / 1122 / 600 | 0.131 | 1.20 | 0.0000 | 2498 / 3e-8 / 0.0005 | 1.04 | 0.001 |
| `ff_hot_pwcs` | ff, 1.32 V, 125 C, R/C wcs | 1.05 | 0.79 | 656 | 0.4854 | -0.456 | 404 / 624 / 347 | 0.014 | 0.27 | 0.0316 | 1391 / 0.0015 / 0.0002 | 0.92 | 0.522 |

Every row holds at every crossing, and no comparator copy decided wrongly.
No block had to be mended.

## 4. Findings

1. The slowest decision is 2.01 ns, at ss with 1.08 V and 125 C, slower
   than ss_cold (1.93 ns) and twice inside the limit. The extracted core
   is slower than the schematic one that the first crossings ran (1.20 ns
   there).
2. The fastest output reset is 0.67 ns, at ff with 1.32 V and -40 C (0.39
   ns on the schematic core with the old tails). The flow's OUTP/OUTN hold
   constraint still assumes 0.39 ns from CLKC's fall: it holds with more
   margin than it claims.
3. The shaper's a stays between 0.4826 and 0.4854, the pole between -0.448
   and -0.456: the corners move a by 0.003, far inside +-0.03. The
   schematic core reads a of about 0.514 (pole about -0.54; a run of this
   configuration without the core's layout, commit 7448465, the same day)
   because C_int's wiring is only in the extraction; the first crossings
   read 0.498 on the schematic core with the share deck of that time.
4. The power-down current is at most 0.522 uA, at ff with 1.32 V, 125 C and
   res/cap wcs, as at ff_hot (0.521 uA, CI run e94f736). Leakage follows
   the MOS corner and temperature; the passives do not move it.
5. Break-before-make is at least 228 ps, at ff with 1.32 V and -40 C. The
   sampled-charge error is largest, 1.20 mV (limit 2.8 mV), at ss MOS with
   bcs passives, where slow switches meet the smaller capacitors; there the
   input settling is also largest, 0.131 mV (limit 1 mV).
6. The dither plates move at least 1055 ps after the top-plate gates open
   (ff, 1.32 V, -40 C), settle to 0.0015% at worst and step TOP's common
   mode by under 0.001 mV at every crossing.
