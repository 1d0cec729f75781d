<!-- ==========================================================================
     datasheet.md: LUMAS datasheet
     ========================================================================== -->
# LUMAS datasheet

## 1. What it is

LUMAS is a 5-bit differential SAR ADC with first-order, fully passive noise
shaping: a hard macro on IHP SG13G2 (sg13_lv devices, the kit's MIM
capacitors and poly resistors) that digitises a sensed supply rail for a
supply-control loop at 5 MS/s, with 54 dB SNDR in a 40 kHz band. It is
powered down between bursts and wakes to a defined first code, the plain
SAR code of its input. Every figure below names the run that made it and
says where it comes from: "model" (model/lumas_analog.sv with parameters
from transistor runs at the same corner), "extracted" (the drawn core,
comparator and shaper, simulated from its extracted netlist; the sampler,
drivers and arrays are schematics with estimated wire loads in the same
runs), "schematic" (no drawn block in the run), "RTL" or "routed".

## 2. Operating conditions

| parameter | value |
|---|---|
| analog supply VDDA | 1.08 to 1.32 V |
| logic supply VDDD (controller) | equal to VDDA |
| junction temperature | -40 to 125 C |
| reference VREF | 0.9 V from the user's buffer (the benches: 100 ohm source) |
| clock CLK | 40 MHz, 50% duty; 8 cycles a conversion, 5 MS/s |
| input | differential, 1.8 V p-p full scale about VREF/2 = 0.45 V (each side 0 to 0.9 V); the benches drive it through 1 kohm a side |
| LSB | VREF/16 = 56.25 mV differential |
| code | k = 0..31, straight binary; code k is centred on (k - 15.5) LSB |

## 3. Pins and levels

| pin | direction | level | function |
|---|---|---|---|
| VINP, VINN | analog in | 0 to VREF each; common mode VREF/2 | differential input, bottom-plate sampled at TOPSW's fall (slot s3) |
| VREF | analog in | 0.9 V | reference of the DAC; feeds the VCM divider (0.65 to 1.56 uA, also in power-down) |
| VDDA, VSSA | supply | 1.08 to 1.32 V | analog supply and ground |
| VDDD | supply | = VDDA | the controller |
| CLK | in | CMOS, VDDD | 40 MHz |
| RST_N | in | CMOS, VDDD | asynchronous reset, active low; hold low from power-up until VDDA and VDDD are up |
| PD | in | CMOS, VDDD | power-down request, asynchronous (two-flop synchroniser) |
| DOUT[4:0] | out | CMOS, VDDD | code of the last complete frame |
| DVALID | out | CMOS, VDDD | high for slots s14 and s15 of a complete frame (one CLK cycle) |

Inside the macro the controller drives the blocks' own input inverters
(TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DP/DN[5:0]); the comparator
drives the controller's OUTP and OUTN.

## 4. Loop and blocks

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

The circuit has no feedback amplifier and no self-biased block: the
comparator and the shaper are dynamic (clocked, no static bias), the drivers
and switches are logic gates, and VCM is a resistive divider from VREF. So
there is no amplifier whose stability, and no bias whose start-up, could be
shown. The loop's own stability is its pole 1 - a(1 + g), which the shaper
row and the model bench give at every corner; start-up from power-down is
the wake row.

## 5. Frame, power-down and wake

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
comparator's residue pair while CLKC is high) never overlap (shaper bench,
section 7). DOUT changes on the rising edge that starts s14, with DVALID.

Power-down: PD high is synchronised in two CLK cycles; the frame in
progress is cut (no DVALID), the comparator's clock stops low, TOPSW =
CLEAR = 1 hold the top plates and integrators at VCM, every bottom plate is
driven to the mid-scale code (each array's mean level VREF/2), and VCM
stays up from VREF. The clock may keep running. Wake: after PD falls, the
first frame starts at the rising edge after the synchroniser, with the
integrator cleared through its track; the first DVALID comes within 10
cycles of the release and carries the plain SAR code of the input (wake
row: at most 16).

## 6. Specification table

Every row of the specification and the project's own rows, their limits,
the value at the worst corner, where it comes from and the run: CI run
54fd3f1, `.ci/run` in a clean clone of commit 54fd3f1 (`signoff run` on
signoff/lumas.toml: SIGNOFF PASS). "schematic" in signoff's column means a
run that holds a schematic block (the sampler, drivers or arrays) beside the
extracted core; "configured", a run on the drawn core alone. Generated by
`python3 tools/results_table.py build/signoff/lumas "CI run 54fd3f1"`.

| row | limit | value (worst) | at | from | run |
|---|---|---|---|---|---|
| convert_corners | at most 0.15 LSB | 0.0553 LSB | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| convert_typical | at most 0.15 LSB | 0.0528 LSB | tt (worst of tt) | schematic | CI run 54fd3f1 |
| sndr_model | at least 54 dB | 58.29 dB | ff_hot (worst of ff_hot, ss_cold, tt) | model (block runs: core extracted, rest schematic) | CI run 54fd3f1 |
| model_agreement | at most 0.1 LSB | 0 LSB | tt (worst of ff_hot, ss_cold, tt) | model (block runs: core extracted, rest schematic) | CI run 54fd3f1 |
| wake_first_code | at most 16 cycles | 9.995 cycles | tt (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| dc_code_8p3 | at most 0.25 LSB | 0.0437 LSB | ff_hot code_in=8.3 (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| dc_code_23p7 | at most 0.25 LSB | 0.0437 LSB | ff_hot code_in=23.7 (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| shaper_pole | at least -0.59, at most -0.41  | -0.4514  | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| comparator_1mv_4ns | at most 4 ns | 1.895 ns | ss_cold (worst of ff_hot, ss_cold, tt) | configured | CI run 54fd3f1 |
| powerdown_current | at most 1 uA | 0.458 uA | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| power_typical | at most 30 uW | 16.73 uW | tt (worst of tt) | schematic | CI run 54fd3f1 |
| flow_setup_slack | at least 0 ns | 0.6909 ns | tt (worst of tt) | routed netlist (OpenROAD) | CI run 54fd3f1 |
| flow_hold_slack | at least 0 ns | 0.1294 ns | tt (worst of tt) | routed netlist (OpenROAD) | CI run 54fd3f1 |
| flow_route_violations | at most 0  | 0  | tt (worst of tt) | routed netlist (OpenROAD) | CI run 54fd3f1 |
| logic_bench | at most 0  | 0  | tt (worst of tt) | RTL (Icarus) | CI run 54fd3f1 |
| model_yield_52db (stretch) | at least 0.95  | 1  | tt vdd=1.08, mean of 200 samples | model (mismatch runs: core extracted, arrays schematic) | CI run 54fd3f1 |
| comparator_offset_sigma (stretch) | at most 8 mV | 12.03 mV | tt vdd=1.08, sigma of 30 samples | schematic | CI run 54fd3f1 |
| overrange_low_code | at most 0  | 0  | tt (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| overrange_high_code | at least 31  | 31  | tt (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| overrange_recovery | at most 2 conversions | 2 conversions | tt (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| frontend_input_settling | at most 1 mV | 0.1248 mV | ss_cold (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| frontend_sampled_error | at most 2.8 mV | 0.8385 mV | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| frontend_plate_settling | at most 2.8 mV | 0.0316 mV | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| frontend_linearity | at most 2.8 mV | 0.2899 mV | tt (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| frontend_bbm_sample | at least 0 ps | 295.1 ps | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| frontend_bbm_enable | at least 0 ps | 506.1 ps | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| frontend_bbm_track | at least 0 ps | 234.1 ps | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| frontend_vcm_current | at most 2 uA | 1.531 uA | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run 54fd3f1 |
| comparator_g | at least 1.9, at most 2.1  | 1.964  | ff_hot (worst of ff_hot, ss_cold, tt) | configured | CI run 54fd3f1 |
| gmatch_g | at least 1.82, at most 2.18  | 2.113  | worst of 30 samples (ss_cold sample 27) | schematic | CI run 54fd3f1 |
| gmatch_g_sigma | at most 0.06  | 0.05469  | ss_cold, sigma of 30 samples | schematic | CI run 54fd3f1 |
| share_pole | at least -0.59, at most -0.41  | -0.4559  | worst of 30 samples (ss_cold sample 20) | schematic | CI run 54fd3f1 |
| share_a_sigma | at most 0.01  | 0.0001589  | ss_cold, sigma of 30 samples | schematic | CI run 54fd3f1 |
| dacratio_err_sigma | at most 0.0167 LSB | 0.006288 LSB | ss_cold, sigma of 30 samples | schematic | CI run 54fd3f1 |
| dacratio_err | at most 0.05 LSB | 0.02937 LSB | worst of 30 samples (ss_cold sample 24) | schematic | CI run 54fd3f1 |

## 7. Performance at the three corners

CI run 54fd3f1; transistors with the controller co-simulated; "extracted":
the drawn core from its extracted netlist, with the sampler, drivers and
arrays as schematics; "schematic": no drawn block in the run.

| parameter | tt (1.2 V, 27 C) | ss_cold (1.08 V, -40 C) | ff_hot (1.32 V, 125 C) | limit | from |
|---|---|---|---|---|---|
| DC error at code 8.3 / 23.7 (mean of 32 codes) | 0.0125 / 0.0125 LSB | 0.0125 / 0.0125 LSB | 0.0437 / 0.0437 LSB | 0.25 LSB | extracted |
| -3 dBFS sine, rms error of 8-code averages | 0.0528 LSB | 0.0544 LSB | 0.0553 LSB | 0.15 LSB | extracted |
| shaper a / pole 1 - 3a (row shaper_pole; 20 shares of the converter) | 0.4848 / -0.454 | 0.4859 / -0.458 | 0.4838 / -0.451 | pole -0.59 to -0.41 | extracted |
| g at the running common modes (shaper bench's replicas) / loop pole 1 - a(1 + g) | 1.983 / -0.446 | 1.980 / -0.448 | 1.954 / -0.429 | g 2.0 +- 0.1 | extracted |
| integrator step at zero residue | 0.0001 LSB | 0.0005 LSB | 0.0003 LSB | budget 0.02 LSB | extracted |
| ping-pong: share window against TOPSW, CLKC, CLEAR | 0 ns overlap, 12.13 ns gap | 0 / 11.90 ns | 0 / 12.24 ns | no overlap | extracted |
| comparator: slowest 1 mV decision (TOP and INT at 0.62 to 0.68 V) | 1.19 ns | 1.90 ns | 0.99 ns | 4 ns | extracted |
| comparator g by balance at 0.657 / 0.663 V; over 0.62 to 0.68 V | 1.975; 1.76 to 2.17 | 1.988; 1.71 to 2.26 | 1.964; 1.81 to 2.10 | 1.9 to 2.1 (row comparator_g) | extracted |
| comparator energy a decision | 409 fJ | 304 fJ | 576 fJ | budget 100 fJ (missed) | extracted |
| comparator output reset after CLKC falls | 0.93 ns | 1.42 ns | 0.69 ns | the flow's hold bound is 0.39 ns (section 12) | extracted |
| wake: cycles to the first code (release 0.3 ns after / before an edge) | 9.995 / 9.02 | 9.995 / 9.02 | 9.995 / 9.02 | 16 | extracted |
| VDDA current in power-down | 0.0038 uA | 0.0006 uA | 0.458 uA | 1 uA | extracted |
| VREF current in power-down (VCM divider) | 0.91 uA | 0.63 uA | 1.53 uA | budget 2 uA | schematic |
| power from VDDA + VREF, -3 dBFS, 5 MS/s | 14.06 + 2.67 = 16.7 uW | | | 30 uW (tt) | extracted |
| input 1 LSB beyond full scale: codes / recovery | 0 and 31 / 2 conversions | same | same | 2 conversions | extracted |
| input settling at the sampling instant (0.55 / 0.35 V input) | 0.017 mV | 0.125 mV | 0.014 mV | 1 mV | schematic |
| sampled-charge error, input-referred (0.2 V differential) | 0.65 mV | 0.34 mV | 0.84 mV | 2.8 mV (0.05 LSB) | schematic |
| sampler over the full scale: error after best-fit gain and offset / gain error | 0.29 mV / 0.275% | 0.13 mV / 0.134% | 0.24 mV / 0.387% | 2.8 mV | schematic |
| bottom-plate error 8 ns after enable | 0.0002 mV | < 0.0001 mV | 0.032 mV | 2.8 mV | schematic |
| break-before-make: sample / enable / track | 415 / 791 / 353 ps | 669 / 1366 / 601 ps | 295 / 506 / 234 ps | > 0 | schematic |

The DC transfer on transistors has two points at every corner (the dc
rows at 8.3 and 23.7) and the sine run's codes against the input at their
own sampling instants below; no DC sweep over the codes was run on
transistors (a 7.3 us run a point).

![codes against input, -3 dBFS sine, tt](img/sine_tt.png)

(CI run 54fd3f1, sine bench, tt; extracted core, the other blocks schematic;
tools/plot_codes.py.)

## 8. The model

model/lumas_analog.sv around the controller's RTL, with its parameters from
transistor runs that its bench makes at the same corner (doc/model.md): a
and the zero-residue step from a charge-sharing run, g and the offset from
the mismatch deck at the common modes of the converter's own DC runs, the
32 levels at SHARE and 31 trial thresholds from a run of the whole
converter behind the reference's 100 ohm, and kT/C and comparator noise as
.noise estimates (ngspice has no periodic noise analysis; the model draws
them as seeded Gaussians). CI run 54fd3f1, model:

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| SNDR, -3 dBFS, 9.995 kHz, 40 kHz band | 58.36 dB | 58.42 dB | 58.29 dB | sndr_model, 54 dB |
| mean code against the transistors' at 8.3 / 23.7 | 0 / 0 LSB | 0 / 0 LSB | 0 / 0 LSB | model_agreement, 0.1 LSB |
| worst of eight tones, 1 to 38 kHz (at 0.992 kHz) | 55.22 dB | 55.02 dB | 55.02 dB | (R3) |
| 0.534 kHz tone | 49.67 dB | 49.51 dB | 49.63 dB | (R3) |
| shaper off (g = 0: a plain SAR, same parameters) | 46.68 dB | 46.60 dB | 46.81 dB | |
| a / g / loop pole 1 - a(1 + g) | 0.4848 / 1.996 / -0.453 | 0.4857 / 1.981 / -0.448 | 0.4839 / 1.973 / -0.439 | |
| TOP / INT common mode at the decisions (DC runs) | 0.682 / 0.693 V | 0.660 / 0.663 V | 0.672 / 0.681 V | |
| DAC levels at SHARE: rms from a straight line | 0.0003 LSB | 0.0009 LSB | 0.0006 LSB | budget 0.01 LSB |
| offset / zero-residue step | 0.003 / -0.0007 LSB | 0.004 / -0.0006 LSB | 0.002 / -0.0004 LSB | |
| kT/C / comparator noise (.noise estimates) | 0.0072 / 0.0101 LSB rms | 0.0064 / 0.0088 | 0.0081 / 0.0131 | comparator budget 1 mV |

Records: 65536 codes after 16 settling conversions, coherent (131 cycles),
rectangular window, the signal in its own bin, DC (bin 0) excluded, bins 1
to 524 counted (40 kHz). The agreement runs both sides noise-free from a
cleared integrator over conversions 3 to 8 (two periods of the loop's
three-code pattern). The model's codes equal the transistors' code for code
at tt and ss_cold; at ff_hot the transistors' pattern runs one conversion
behind the model's (8 8 9 ... against 8 9 8 ...), with the same mean. Fed
the inputs of the transistor sine run at tt (`make model-vs-sine`, outside
CI), the model reproduces 115 of its 137 codes exactly (83.9%); the other
22 differ by one code, with the same mean code (15.6715) and rms errors of
0.41 (model) and 0.44 LSB (transistors): a finding, not a pass, that the
model does not follow the transistor loop code by code through a sine.

![model spectrum with the shaper on and off](img/model_spectrum.png)

![SNDR against amplitude and frequency](img/model_sndr_sweeps.png)

![model fed the transistor sine run's inputs](img/model_vs_sine.png)

(`make plots RUN="CI run 54fd3f1"` and `make model-vs-sine`, from that
run's model parameters at tt; model.) SNDR against amplitude and frequency
moves by several dB from tone to tone: the undithered loop's tones (review
R3). Meeting 54 dB at every in-band tone needs the dither path or the
second-order shaper, beyond this specification.

## 9. Crossed corners

Each block's shortest bench at nine crossings of the specification's ranges
(sf and fs at 1.08 V, -40 and 125 C; ss at 1.08 V, 125 C; ff at 1.08 V,
125 C; ff at 1.32 V, -40 C; passives against transistors), schematic
netlists, outside CI (`make crossings`): doc/crossings.md. Every row held at
every crossing; no block was mended. Extremes: slowest 1 mV decision 1.20 ns
(ss, 1.08 V, 125 C); fastest output reset 0.39 ns (ff, 1.32 V, -40 C, the
flow's fast library); a 0.4970 to 0.4982; break-before-make at least 205 ps;
sampled-charge error at most 1.34 mV; power-down current at most 0.458 uA.

## 10. Mismatch and yield

Fixed-seed samples, CI run 54fd3f1, drawn core extracted, arrays schematic.
Offset and g come from benches/mismatch.sp, two binary searches on a
running 40 MHz clock (each trial after a 12.5 ns reset, as in the
converter).

| figure | where | result | limit |
|---|---|---|---|
| comparator offset sigma (stretch row), 30 samples | tt, 1.08 V | 12.0 mV | 8 mV (missed) |
| g of each of 30 samples / sigma | ss_cold | 1.887 to 2.113 / 0.055 | 1.82 to 2.18 / 0.06 |
| shaper pole 1 - 3a of each of 30 samples / sigma of a | ss_cold | -0.4578 to -0.4559 / 0.00016 | -0.59 to -0.41 / 0.01 |
| worst DAC group error of each of 30 samples / sigma | ss_cold | at most 0.029 LSB / 0.0063 LSB | 0.05 / 0.0167 LSB |
| yield: instances at or above 52 dB (model), 200 samples | tt, 1.08 V | 200 of 200; SNDR 53.23 to 59.38 dB, mean 56.19 | 95% (stretch) |

Each yield instance simulates its own draw in benches/mismatch.sp (offset,
g, both arrays' group weights; 13 CPU-s a sample in that run) and runs the model on the
row's coherent record. Over the 200: g 1.879 to 2.106 (sigma 0.050), offset
sigma 13.8 mV, the levels from the weights 0.005 LSB rms from a straight
line (at most 0.013). a is held at its design value 0.5 and the noise is
left out (neither is a mismatch figure of that deck), and the offset is
scaled to LSB by the bare arrays' top-plate step, about 15% under the
converter's (it moves only DC, which the SNDR excludes).

![yield histogram](img/model_yield.png)

## 11. Drawn core

lumas_core: the comparator with the shaper's switches and C_int in one cell,
layout/lumas_core.py (KLayout's Python with the kit's PCells). C_int P and N
are 2 x 32 units in columns P P N N | dummy | N N P P inside a ring of dummy
units, both centroids on the middle column; the main pair and the residue
pair's two copies are three identical mirrored units, each with its own tail,
so TOP and INT see equal wiring on both sides and the source nodes' parasitics
scale by two. Zero DRC errors and an LVS match (signoff/core.toml, SIGNOFF
PASS in CI run 54fd3f1, with its own row: the extracted core decides 1 mV
within 4 ns at every corner). 84.8 x 66.8 um, 5666 um2; 296 fF of extracted
wiring; INTP / INTN 51.8 / 51.6 fF, TOPP / TOPN 15.8 / 15.8 fF.

| figure | schematic | extracted |
|---|---|---|
| a at tt / pole 1 - 3a (shaper bench) | 0.4976 / -0.493 | 0.4848 / -0.454 |
| g by balance at tt | 1.959 (TOP load 330 fF) | 1.975 (350 fF) |
| 1 mV decision at ss_cold | 1.15 ns | 1.90 ns |
| energy a decision at tt | 262 fJ | 409 fJ |

Schematic figures: runs of 20 December 2026 on the schematic core (shaper
and comparator benches); extracted: CI run 54fd3f1. TOP carries 25 fF of
estimated wiring outside the core: the arrays' own plate wiring, taken from
the drawn C_int array of the same 32 units (21.6 fF), plus the route.

![lumas_core layout](img/lumas_core_layout.png)

(layout/plot_core.py from the GDS that layout/lumas_core.py writes.)

## 12. Controller: logic bench and flow

CI run 54fd3f1 (commands `bash tests/logic.sh` and `bash flow/run.sh` as
signoff benches); RTL in Icarus, and the routed netlist.

- Logic bench (tests/logic_tb.sv, Icarus, RTL): the controller around the
  model checks every frame's code against the loop's expected code (DC at
  five codes, a full-scale ramp, a sine: 2570 frames), power-down entry in
  each of the 16 slots (no DVALID from a cut frame), wake to the plain SAR
  code from a preloaded integrator at two release phases (first code within
  9.88 cycles), and over-range. The reset test (tests/reset_tb.sv) fails on
  any unknown output after reset, with the comparator's outputs unknown
  before the first CLKC. Row logic_bench: 0 failures.
- Flow (flow/run.sh, doc/flow.md): the stock OpenROAD-flow-scripts for
  ihp-sg13g2 at 25 ns, CORNERS slow fast, 5% derate; OUTP and OUTN get a
  minimum input delay of 0.39 ns from CLKC's fall (the comparator's fastest
  reset, ff, 1.32 V, -40 C; second review, case 2), and hold is judged again
  with the fast library alone (review D4). Setup slack 0.69 ns, hold slack
  0.13 ns (the OUTP/OUTN capture path 0.78 ns with the fast library alone),
  no route violation, the seven two-edge outputs single XOR cells; 226 cells,
  3571 um2 of cells.

## 13. Power and area

| item | value | from |
|---|---|---|
| VDDA, -3 dBFS at 5 MS/s, tt | 14.06 uW | extracted (power bench) |
| VREF, same | 2.67 uW | extracted |
| total of the specification's row (VDDA + VREF) | 16.7 uW (limit 30) | extracted |
| VDDA in power-down, ff_hot | 0.458 uA (limit 1) | extracted |
| VREF in power-down (VCM divider) | 0.63 to 1.53 uA | schematic |
| controller on VDDD | not simulated (RTL co-simulation) | |
| drawn core | 5666 um2 | layout |
| controller, routed | 3571 um2 of cells, 16702 um2 die | routed |
| arrays, sampler, drivers | not drawn | |

## 14. Cost of the checks

doc/ledger.md: each bench's runs, simulated time and CPU-seconds in the CI
run. CI run 54fd3f1 took 41.9 minutes on 8 cores (about 319 CPU-minutes of
runs, then 2.9 minutes of planted faults), over the aim of 30; the same
checks took 35.5 minutes in an earlier run (fec57d9) when the machine ran
about a quarter faster.

## 15. Not measured, and limits

- The arrays, sampler and drivers are not drawn; their wire loads are
  estimates, and a will move when the arrays are drawn.
- Noise is a .noise estimate (section 8); no transient noise.
- The controller's own power on VDDD and the routed controller's delays in
  the converter runs (they co-simulate the RTL with 100 ps output delays).
- The crossings ran on the schematic core, not the extracted one.
- The comparator's offset sigma (12.0 mV) and its energy (409 fJ) miss the
  stretch row and the architecture's budget (signoff/pending).
