<!-- ==========================================================================
     datasheet.md: LUMAS datasheet, preliminary
     ========================================================================== -->
# LUMAS datasheet (preliminary)

5-bit differential SAR ADC with first-order fully passive noise shaping,
IHP SG13G2, sg13_lv devices. Preliminary: every figure below comes from
transistor-level simulation and names its run; "extracted" means the drawn
core (comparator and shaper, lumas_core) is simulated from its extracted
netlist, "schematic" that the blocks in question are the hand-written
netlists with estimated wire loads. No figure comes from a model yet.

## 1. Operating conditions

| parameter | value |
|---|---|
| analog supply VDDA | 1.08 to 1.32 V |
| logic supply VDDD (controller) | equal to VDDA |
| junction temperature | -40 to 125 C |
| reference VREF | 0.9 V, from the user's buffer (benches: 100 ohm source) |
| clock CLK | 40 MHz, 50% duty; 8 cycles a conversion, 5 MS/s |
| input | differential, 1.8 V p-p full scale about VREF/2 = 0.45 V (each side 0 to 0.9 V); benches drive it through 1 kohm a side |
| LSB | VREF/16 = 56.25 mV differential |
| code | k = 0..31; code k is centred on (k - 15.5) LSB |

## 2. Pins

| pin | direction | function |
|---|---|---|
| VINP, VINN | analog in | differential input (bottom-plate sampling) |
| VREF | analog in | 0.9 V reference; also feeds the internal VCM divider (up to 2 uA, also in power-down) |
| VDDA, VSSA | supply | analog supply and ground |
| CLK | in | 40 MHz |
| RST_N | in | asynchronous reset, active low; assert from power-up |
| PD | in | power-down request, asynchronous (two-flop synchroniser) |
| DOUT[4:0], DVALID | out | code and its strobe, one CLK cycle high per conversion |

## 3. Loop and blocks

In input LSB, with x the input and v the integrator's state:
y[n] = Q(x[n] + g v[n]), r[n] = x[n] - y[n], v[n+1] = (1 - a) v[n] + a r[n].
NTF = (1 - (1 - a) z^-1)/(1 - (1 - a(1 + g)) z^-1): with a = 0.5 and g = 2,
(1 - 0.5 z^-1)/(1 + 0.5 z^-1), in-band suppression 1/(1 + g) = -9.5 dB, pole
1 - a(1 + g) = -0.5.

| block | cell | what |
|---|---|---|
| sampler | lumas_sampler | input TGs per group (0.6u + 0.6u a unit), top-plate TGs to VCM, VCM = 13/18 VREF from an rhigh divider |
| DAC | lumas_cdac (x2) | 16 8 4 2 1 + dummy units of 10 fF cap_cmim a side |
| drivers | lumas_refdrv | a leg per group per side, high-Z while EN = 0, DSH short of the dummy plates |
| shaper | lumas_shaper, in lumas_core | C_int = 32 x 10 fF a side, SHARE and CLEAR gates |
| comparator | lumas_comparator, in lumas_core | double tail; main pair and a residue pair of two copies of it (g = 2), each with its own tail |
| controller | rtl/lumas_ctrl.sv | frame, SAR register, power-down, wake |

## 4. Frame

Sixteen half-cycles of 12.5 ns; s0 starts on a rising CLK edge.

```
slot    s0 s1 s2 | s3 | s4 s5 | s6 s7 | s8 s9 | s10 s11 | s12 s13 | s14 s15
TRACK    1  1  1 |  0
TOPSW    1  1  1 |  0                                 (sampling instant: TOPSW falls)
EN       0  0  0 |  1  ...............................................  1   1
CLKC             |    |  1  0 |  1  0 |  1  0 |  1   0  |  1   0  |
bit              |    | b4    | b3    | b2    | b1      | b0  DSH |  DSH DSH
SHARE                                                                   1   0
DVALID                                                                  1   1
```

SHARE (C_int sharing with the array) and the hold (C_int read by the
comparator's residue pair while CLKC is high) never overlap: the shaper bench
measures the share window against TOPSW, CLKC and CLEAR over the last two
frames of its run (R7).

## 5. Power-down and wake

PD high: after the synchroniser the frame in progress is cut (no DVALID), the
comparator's clock stops low, the top plates and integrators are held at VCM
(TOPSW = CLEAR = 1) and every bottom plate is driven to the mid-scale code
(mean level VREF/2 per array), so that nothing has to recharge at wake. VCM
stays up, fed from VREF. After PD falls, the first frame starts at the rising
edge after the synchroniser with the integrator cleared through its track:
the first code is the plain SAR code of the input.

## 6. Performance at the three corners

From the CI run named of commit b9faf45 (`signoff run signoff/lumas.toml` through
`.ci/run` in a clean clone): transistors, the controller co-simulated;
"extracted" rows simulate the drawn core (comparator and shaper) from its
extracted netlist, with the sampler, drivers and arrays as schematics with
estimated wire loads; "schematic" rows touch no drawn block.

| parameter | tt (1.2 V, 27 C) | ss_cold (1.08 V, -40 C) | ff_hot (1.32 V, 125 C) | limit | from |
|---|---|---|---|---|---|
| DC error at code 8.3 / 23.7 (mean of 32 codes) | 0.0125 / 0.0125 LSB | 0.0125 / 0.0125 LSB | 0.0437 / 0.0437 LSB | 0.25 LSB | extracted |
| -3 dBFS sine, rms error of 8-code averages | 0.0528 LSB | 0.0544 LSB | 0.0553 LSB | 0.15 LSB | extracted |
| shaper a / pole 1 - 3a (row shaper_pole) | 0.4848 / -0.454 | 0.4817 / -0.445 | 0.4838 / -0.451 | pole -0.59 to -0.41 | extracted |
| g at the running common modes (replicas) / loop pole 1 - a(1 + g) | 1.983 / -0.446 | 1.961 / -0.426 | 1.954 / -0.429 | g 2.0 +- 0.1 | extracted |
| integrator step at zero residue | 0.0001 LSB | 0.0008 LSB | 0.0003 LSB | budget 0.02 LSB | extracted |
| ping-pong: share window against TOPSW, CLKC, CLEAR | 0 ns overlap, 12.13 ns gap | 0 / 11.90 ns | 0 / 12.24 ns | no overlap | extracted |
| comparator: slowest 1 mV decision (TOP and INT at 0.62 to 0.68 V) | 1.19 ns | 1.90 ns | 0.99 ns | 4 ns | extracted |
| comparator g by balance at 0.657 / 0.663 V; over 0.62 to 0.68 V | 1.978; 1.76 to 2.18 | 1.991; 1.71 to 2.26 | 1.966; 1.82 to 2.10 | 1.9 to 2.1 (row comparator_g) | extracted |
| comparator energy a decision | 409 fJ | 304 fJ | 576 fJ | budget 100 fJ (missed) | extracted |
| comparator output reset after CLKC falls | 0.93 ns | 1.42 ns | 0.69 ns | (the flow's hold budget) | extracted |
| wake: cycles to the first code (release 0.3 ns after / before an edge) | 9.995 / 9.02 | 9.995 / 9.02 | 9.995 / 9.02 | 16 | extracted |
| VDDA current in power-down | 0.0035 uA | 0.0003 uA | 0.458 uA | 1 uA | extracted |
| VREF current in power-down (VCM divider) | 0.90 uA | 0.65 uA | 1.56 uA | budget 2 uA | extracted |
| power from VDDA + VREF, -3 dBFS, 5 MS/s | 14.06 + 2.67 = 16.7 uW | | | 30 uW (tt) | extracted |
| input 1 LSB beyond full scale: codes / recovery | 0 and 31 / 2 conversions | same | same | 2 conversions | extracted |
| input settling at the sampling instant (0.55 / 0.35 V input) | 0.017 mV | 0.125 mV | 0.014 mV | 1 mV | schematic |
| sampled-charge error, input-referred (0.2 V differential) | 0.65 mV | 0.34 mV | 0.84 mV | 2.8 mV (0.05 LSB) | schematic |
| sampler over the full scale: error after best-fit gain and offset / gain error | 0.29 mV / 0.275% | 0.13 mV / 0.134% | 0.24 mV / 0.387% | 2.8 mV (row frontend_linearity) | schematic |
| bottom-plate error 8 ns after enable | 0.0002 mV | < 0.0001 mV | 0.032 mV | 2.8 mV | schematic |
| break-before-make: sample / enable / track | 415 / 791 / 353 ps | 669 / 1366 / 601 ps | 295 / 506 / 234 ps | > 0 | schematic |

The loop pole 1 - a(1 + g) uses g measured by two replicas of the drawn core
inside the shaper run, biased at the common modes that TOP and INT hold in
the 2 ns before each decision (TOP / INT 0.654 / 0.657 V at tt, 0.643 /
0.640 V at ss_cold, 0.653 / 0.656 V at ff_hot).

![codes against input, -3 dBFS sine, tt](img/sine_tt.png)

The plot shows each code against the input at its own sampling instant
(CI run of commit b9faf45, sine bench, tt; drawn core extracted, the other blocks schematic; tools/plot_codes.py).

## 7. Crossed corners

Each block's shortest bench at nine crossings of the specification's ranges
(sf and fs at 1.08 V, -40 and 125 C; ss at 1.08 V, 125 C; ff at 1.08 V,
125 C; ff at 1.32 V, -40 C; passives against transistors), schematic
netlists, outside CI (`make crossings`): doc/crossings.md. Every row held at
every crossing; no block was mended. Extremes: slowest 1 mV decision 1.20 ns
(ss, 1.08 V, 125 C); fastest output reset 0.39 ns (ff, 1.32 V, -40 C, the
flow's fast library); a 0.4970 to 0.4982; break-before-make at least 205 ps;
sampled-charge error at most 1.34 mV; power-down current at most 0.458 uA.

## 8. Mismatch

Thirty fixed-seed samples, CI run of commit b9faf45, drawn core extracted:

| figure | where | result | limit |
|---|---|---|---|
| comparator offset sigma (stretch row) | tt, 1.08 V | 12.3 mV (8.60 mV on the schematic core) | 8 mV (missed) |
| g of each sample (balance about its own offset) | ss_cold | 1.833 to 2.156 | 1.82 to 2.18 |
| sigma of g | ss_cold | 0.072 (0.055 on the schematic core) | 0.06 (missed, signoff/pending) |
| shaper pole 1 - 3a of each sample / sigma of a | ss_cold | -0.4578 to -0.4559 / 0.00016 | -0.59 to -0.41 / 0.01 |
| worst DAC group error, sigma | ss_cold | 0.0063 LSB | 0.0167 LSB |

The per-group DAC errors (sigma, LSB = 1/32 of the array) on the schematic
arrays: 0.0129 (16 units), 0.0108 (8), 0.0079 (4), 0.0045 (2), 0.0039 (1),
0.0040 (dummy). The model's 200-instance yield (next issue) takes these
sigmas from its own per-sample runs.

## 9. Drawn core

lumas_core: the comparator with the shaper's switches and C_int in one cell,
layout/lumas_core.py (KLayout's Python with the kit's PCells). C_int P and N
are 2 x 32 units in columns P P N N | dummy | N N P P inside a ring of dummy
units, both centroids on the middle column; the main pair and the residue
pair's two copies are three identical mirrored units, each with its own tail,
so TOP and INT see equal wiring on both sides and the source nodes' parasitics
scale by two. Zero DRC errors and an LVS match in CI (signoff/core.toml, with
its own row: the extracted core decides 1 mV within 1.18, 1.88 and 0.98 ns at
tt, ss_cold and ff_hot; limit 4 ns). 84.8 x 66.8 um, 5666 um2; 296 fF of
extracted wiring; INTP / INTN 51.8 / 51.6 fF, TOPP / TOPN 15.8 / 15.8 fF.

| figure | schematic | extracted |
|---|---|---|
| a at tt / pole 1 - 3a (shaper bench) | 0.4976 / -0.493 | 0.4848 / -0.454 |
| g by balance at tt | 1.959 | 1.978 |
| 1 mV decision at ss_cold | 1.15 ns | 1.90 ns |
| energy a decision at tt | 262 fJ | 409 fJ |
| offset sigma at 1.08 V | 8.60 mV | 12.3 mV |

Schematic figures: the shaper bench at tt on the schematic core with 3 fF of
TOP wiring (run of 20 December, 07:40), the comparator bench on the schematic
core (runs of the same day); extracted: CI run of commit b9faf45. TOP carries 25 fF of
estimated wiring outside the core: the arrays' own plate wiring, taken from
the drawn C_int array of the same 32 units (21.6 fF), plus the route.

![lumas_core layout](img/lumas_core_layout.png)

(layout/plot_core.py from the GDS that layout/lumas_core.py writes.)

## 10. Cost of the checks

doc/ledger.md: each bench's runs, simulated time and CPU-seconds in the CI
run, the budget that the model's runs must fit into.

## 11. Not measured yet

- SNDR against frequency and amplitude, the worst of eight tones and the
  0.53 kHz figure: the real-number model, next issue.
- Noise (a .noise estimate of the comparator and kT/C): next issue.
- The arrays, sampler and drivers are not drawn; their wire loads are
  estimates.
