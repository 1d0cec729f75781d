<!-- ==========================================================================
     ledger.md: CPU ledger of the CI run
     ========================================================================== -->
# LUMAS CPU ledger

## 1. The CI run

CI run of commit b9faf45: `.ci/run` in a clean clone with an empty HOME, on
this project's 8-core machine, 20 December 2026: 32.4 minutes in all
(11:00:12 to 11:32:35), about 245 CPU-minutes of simulation. Tables generated
by `python3 tools/ledger.py build/signoff/lumas "CI run b9faf45"` (and
`build/signoff/core`) in that clone: a run's seconds run from its deck's
start to its last file, which with one run a core (signoff runs as many
workers as cores) is its CPU time. Converter runs simulate the drawn core
extracted, the other blocks as schematics.

## 2. signoff/lumas.toml

| bench | runs | simulated (us, a run) | CPU-s, all runs | longest run (s) | run |
|---|---|---|---|---|---|
| comparator | 3 | - | 500 | 173 (ff_hot) | CI run b9faf45 |
| dacratio | 30 | - | 13 | 1 (ss_cold_sample_23) | CI run b9faf45 |
| dc | 6 | 7.3 | 2539 | 449 (tt_code_in_8.3) | CI run b9faf45 |
| frontend | 3 | - | 875 | 295 (tt) | CI run b9faf45 |
| gmatch | 30 | - | 865 | 34 (ss_cold_sample_30) | CI run b9faf45 |
| offset | 30 | - | 565 | 21 (tt_vdd_1.08_sample_7) | CI run b9faf45 |
| overrange | 3 | 3.4 | 652 | 229 (tt) | CI run b9faf45 |
| power | 1 | 3.75 | 257 | 257 (tt) | CI run b9faf45 |
| powerdown | 3 | 2.2 | 136 | 52 (ss_cold) | CI run b9faf45 |
| shaper | 3 | 4.6 | 2070 | 736 (ss_cold) | CI run b9faf45 |
| share | 30 | - | 198 | 8 (ss_cold_sample_16) | CI run b9faf45 |
| sine | 3 | 27.5 | 5126 | 1778 (ss_cold) | CI run b9faf45 |
| wake | 3 | 6.3 | 883 | 300 (ss_cold) | CI run b9faf45 |
| all | 148 | | 14678 | | CI run b9faf45 |

## 3. signoff/core.toml (DRC, LVS, extraction and the fault: 25 s wall)

| bench | runs | simulated (us, a run) | CPU-s, all runs | longest run (s) | run |
|---|---|---|---|---|---|
| core | 3 | - | 32 | 11 (ff_hot) | CI run b9faf45 |
| all | 3 | | 32 | | CI run b9faf45 |

## 4. Limits and the budget that the next issue's runs must fit into

- The longest run, the sine deck at ss_cold (27.5 us of converter), took
  1778 s; its `minutes = 75` is 2.5 times that. Every other run took at most
  736 s against signoff's default 30 minutes (2.4 times or more).
- Converter cost: 60 to 65 CPU-s per simulated us at tt and ss_cold with the
  extracted core and the converter tolerances of benches/converter.inc
  (reltol 1e-3, xtrtol 20, rshunt 1 Tohm; the block benches keep reltol 3e-4,
  xtrtol 7). On the schematic core these tolerances cut the sine deck at
  ss_cold from 1994 to 1148 CPU-s with every code the same.
- Wall time is set by the three sine runs (about 30 minutes); the other runs
  fill the remaining cores within it. The model's block runs and its own
  transistor DC runs (the next issue) add to the 245 CPU-minutes: at 8 cores
  and 30 minutes there are about 240, so they must come with savings or take
  the wall time of the sine runs (two 7.3 us DC runs a corner cost about
  2 x 450 s each).
