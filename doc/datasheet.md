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
| NS | in | CMOS, VDDD, static | 1: first-order shaping (the specified mode); 0: plain SAR (SHARE low, CLEAR high in every frame). Read while powered down, held through a burst (section 15) |
| DITHER | in | CMOS, VDDD, static | 0: no dither (the specified mode); 1: high-pass dither in every frame's decisions but the first after wake. Read like NS |
| DOUT[4:0] | out | CMOS, VDDD | code of the last complete frame |
| DVALID | out | CMOS, VDDD | high for slots s14 and s15 of a complete frame (one CLK cycle) |

Inside the macro the controller drives the blocks' own input inverters
(TRACK, TOPSW, SHARE, CLEAR, CLKC, EN, DSH, DTH, DP/DN[5:0]); the comparator
drives the controller's OUTP and OUTN. NS and DITHER must be stable from
two CLK cycles before PD falls until the burst ends; a change while running
takes effect at the next wake.

## 4. Loop and blocks

In input LSB, with x the input and v the integrator's state:
y[n] = Q(x[n] + g v[n]), r[n] = x[n] - y[n], v[n+1] = (1 - a) v[n] + a r[n].
NTF = (1 - (1 - a) z^-1)/(1 - (1 - a(1 + g)) z^-1): with a = 0.5 and g = 2,
(1 - 0.5 z^-1)/(1 + 0.5 z^-1), in-band suppression 1/(1 + g) = -9.5 dB, pole
1 - a(1 + g) = -0.5.

| block | cell | what |
|---|---|---|
| sampler | lumas_sampler | input TGs per group (0.6u + 0.6u a unit), top-plate TGs to VCM, VCM = 13/18 VREF from an rhigh divider |
| DAC | lumas_cdac (x2) | 16 8 4 2 1 + dummy units of 10 fF cap_cmim a side, and a 5 fF dither capacitor (DB) |
| drivers | lumas_refdrv | a leg per group per side, high-Z while EN = 0, DSH short of the dummy plates; the dither legs, driven in every state, P and N complementary, latched from EN's rise until the drivers' delayed enable |
| shaper | lumas_shaper, in lumas_core | C_int = 32 x 10 fF + 5 fF a side (the 5 fF matches the dither capacitor on TOP), SHARE and CLEAR gates |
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
DTH      p  q  q |  r |.......|.......|.......|.........|.. r   q |   q   q
SHARE                                                                   1   0
DVALID                                                                  1   1
```

DTH (the dither plates' state, DITHER = 1; p = u[n-2], q = u[n-1], r = u[n],
u being one LFSR bit a frame) moves at the starts of s1, s3 and s13; with
DITHER = 0, in power-down and through the first frame after wake it stays 0
(section 15).

SHARE (C_int sharing with the array) and the hold (C_int read by the
comparator's residue pair while CLKC is high) never overlap (overrange
bench, row pingpong_overlap, section 7). DOUT changes on the rising edge
that starts s14, with DVALID.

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
d85a80f, `.ci/run` in a clean clone of commit d85a80f (`signoff run` on
signoff/lumas.toml: SIGNOFF PASS). "schematic" in signoff's column means a
run that holds a schematic block (the sampler, drivers or arrays) beside the
extracted core; "configured", a run on the drawn core alone. Generated by
`python3 tools/results_table.py build/signoff/lumas "CI run d85a80f"`.

| row | limit | value (worst) | at | from | run |
|---|---|---|---|---|---|
| convert_corners | at most 0.15 LSB | 0.0544 LSB | tt (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| convert_typical | at most 0.15 LSB | 0.0544 LSB | tt (worst of tt) | schematic | CI run d85a80f |
| sndr_model | at least 54 dB | 58.29 dB | ff_hot (worst of ff_hot, ss_cold, tt) | model (block runs: core extracted, rest schematic) | CI run d85a80f |
| model_agreement | at most 0.1 LSB | 0 LSB | tt (worst of ff_hot, ss_cold, tt) | model (block runs: core extracted, rest schematic) | CI run d85a80f |
| wake_first_code | at most 16 cycles | 9.995 cycles | tt (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| dc_code_8p3 | at most 0.25 LSB | 0.0125 LSB | tt code_in=8.3 (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| dc_code_23p7 | at most 0.25 LSB | 0.0125 LSB | tt code_in=23.7 (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| shaper_pole | at least -0.59, at most -0.41  | -0.4517  | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| comparator_1mv_4ns | at most 4 ns | 1.905 ns | ss_cold (worst of ff_hot, ss_cold, tt) | configured | CI run d85a80f |
| powerdown_current | at most 1 uA | 0.4619 uA | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| power_typical | at most 30 uW | 16.99 uW | tt (worst of tt) | schematic | CI run d85a80f |
| flow_setup_slack | at least 0 ns | 0.6909 ns | tt (worst of tt) | routed netlist (OpenROAD) | CI run d85a80f |
| flow_hold_slack | at least 0 ns | 0.1294 ns | tt (worst of tt) | routed netlist (OpenROAD) | CI run d85a80f |
| flow_route_violations | at most 0  | 0  | tt (worst of tt) | routed netlist (OpenROAD) | CI run d85a80f |
| logic_bench | at most 0  | 0  | tt (worst of tt) | RTL (Icarus) | CI run d85a80f |
| model_yield_52db (stretch) | at least 0.95  | 1  | tt vdd=1.08, mean of 200 samples | model (mismatch runs: core extracted, arrays schematic) | CI run d85a80f |
| comparator_offset_sigma (stretch) | at most 8 mV | 12.01 mV | tt vdd=1.08, sigma of 30 samples | schematic | CI run d85a80f |
| overrange_low_code | at most 0  | 0  | tt (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| overrange_high_code | at least 31  | 31  | tt (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| overrange_recovery | at most 2 conversions | 2 conversions | tt (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| pingpong_overlap | at most 0 ns | 0 ns | tt (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| frontend_input_settling | at most 1 mV | 0.1432 mV | ss_cold (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| frontend_sampled_error | at most 2.8 mV | 0.831 mV | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| frontend_plate_settling | at most 2.8 mV | 0.0316 mV | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| frontend_linearity | at most 2.8 mV | 0.2893 mV | tt (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| frontend_bbm_sample | at least 0 ps | 360.7 ps | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| frontend_bbm_enable | at least 0 ps | 486.1 ps | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| frontend_bbm_track | at least 0 ps | 272.8 ps | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| frontend_vcm_current | at most 2 uA | 1.531 uA | ff_hot (worst of ff_hot, ss_cold, tt) | schematic | CI run d85a80f |
| comparator_g | at least 1.9, at most 2.1  | 1.973  | ff_hot (worst of ff_hot, ss_cold, tt) | block run in the model bench (core extracted) | CI run d85a80f |
| running_cm_ss_cold | at most 3 mV | 0.31 mV | ss_cold (worst of ss_cold) | converter runs in the model bench (core extracted, rest schematic) | CI run d85a80f |
| gmatch_g | at least 1.82, at most 2.18  | 1.879  | worst of 30 samples (ss_cold sample 14) | schematic | CI run d85a80f |
| gmatch_g_sigma | at most 0.06  | 0.05353  | ss_cold, sigma of 30 samples | schematic | CI run d85a80f |
| share_pole | at least -0.59, at most -0.41  | -0.4561  | worst of 30 samples (ss_cold sample 6) | schematic | CI run d85a80f |
| share_a_sigma | at most 0.01  | 0.0001534  | ss_cold, sigma of 30 samples | schematic | CI run d85a80f |
| dacratio_err_sigma | at most 0.0167 LSB | 0.006288 LSB | ss_cold, sigma of 30 samples | schematic | CI run d85a80f |
| dacratio_err | at most 0.05 LSB | 0.02937 LSB | worst of 30 samples (ss_cold sample 24) | schematic | CI run d85a80f |

## 7. Performance at the three corners

CI run d85a80f; transistors with the controller co-simulated; "extracted":
the drawn core from its extracted netlist, with the sampler, drivers and
arrays as schematics; "schematic": no drawn block in the run.

| parameter | tt (1.2 V, 27 C) | ss_cold (1.08 V, -40 C) | ff_hot (1.32 V, 125 C) | limit | from |
|---|---|---|---|---|---|
| DC error at code 8.3 / 23.7 (mean of 32 codes) | 0.0125 / 0.0125 LSB | 0.0125 / 0.0125 LSB | 0.0125 / 0.0125 LSB | 0.25 LSB | extracted |
| -3 dBFS sine, rms error of 8-code averages | 0.0544 LSB | 0.0544 LSB | 0.0524 LSB | 0.15 LSB | extracted |
| shaper a / pole 1 - 3a (row shaper_pole; two shares, both arrays, share bench) | 0.4848 / -0.454 | 0.4857 / -0.457 | 0.4839 / -0.452 | pole -0.59 to -0.41 | extracted |
| g at the running common modes (model bench) / loop pole 1 - a(1 + g) | 1.996 / -0.453 | 1.981 / -0.448 | 1.973 / -0.439 | g 2.0 +- 0.1 (row comparator_g) | extracted |
| TOP / INT common mode at the decisions (model bench's DC runs) | 0.682 / 0.693 V | 0.660 / 0.663 V | 0.672 / 0.681 V | ss_cold's within 3 mV of the decks' (row running_cm_ss_cold: 0.31 mV) | extracted |
| integrator step at zero residue | 0.0006 LSB | 0.0006 LSB | 0.0004 LSB | budget 0.02 LSB | extracted |
| ping-pong: share window against TOPSW, CLKC, CLEAR (16 shares) | 0 ns overlap, 12.11 ns gap | 0 / 11.89 ns | 0 / 12.22 ns | no overlap (row pingpong_overlap) | extracted |
| comparator: slowest 1 mV decision (TOP and INT at 0.62 to 0.71 V) | 1.19 ns | 1.90 ns | 0.99 ns | 4 ns | extracted |
| comparator energy a decision | 410 fJ | 305 fJ | 578 fJ | budget 100 fJ (missed) | extracted |
| comparator output reset after CLKC falls | 0.93 ns | 1.42 ns | 0.69 ns | the flow's hold bound is 0.39 ns (section 12) | extracted |
| wake: cycles to the first code (release 0.3 ns after / before an edge) | 9.995 / 9.02 | 9.995 / 9.02 | 9.995 / 9.02 | 16 | extracted |
| VDDA current in power-down | 0.0038 uA | 0.0007 uA | 0.462 uA | 1 uA | extracted |
| VREF current in power-down (VCM divider) | 0.91 uA | 0.63 uA | 1.53 uA | budget 2 uA | schematic |
| power from VDDA + VREF, -3 dBFS, 5 MS/s | 14.31 + 2.68 = 17.0 uW | | | 30 uW (tt) | extracted |
| input 1 LSB beyond full scale: codes / recovery | 0 and 31 / 2 conversions | same | same | 2 conversions | extracted |
| input settling at the sampling instant (0.55 / 0.35 V input) | 0.017 mV | 0.143 mV | 0.014 mV | 1 mV | schematic |
| sampled-charge error, input-referred (0.2 V differential) | 0.65 mV | 0.34 mV | 0.83 mV | 2.8 mV (0.05 LSB) | schematic |
| sampler over the full scale: error after best-fit gain and offset / gain error | 0.29 mV / 0.273% | 0.13 mV / 0.134% | 0.23 mV / 0.385% | 2.8 mV | schematic |
| bottom-plate error 8 ns after enable | 0.0001 mV | < 0.0001 mV | 0.032 mV | 2.8 mV | schematic |
| break-before-make on the switches' own gates: sample / enable / track | 495 / 785 / 446 ps | 777 / 1384 / 804 ps | 361 / 486 / 273 ps | > 0 | schematic |

The share bench's a equals the a that the converter's own 20 shares gave
in CI run 54fd3f1 (0.4848 / 0.4859 / 0.4838) within 0.0002; it moves by
0.00016 over 60 mV of TOP's common mode (`signoff sim` of the shaper bench at
tt, 0.63 to 0.69 V, 21 December 2026; core extracted, arrays schematic). The comparator bench holds its ten copies at fixed common modes from
0.62 to 0.71 V, the centre pair at 0.671 / 0.678 V; g is no longer
measured there (review B2). Break-before-make at track start is timed on
the drivers' switch gates since review B3; timed so, the first sampler
failed it by 18 and 57 ps at tt and ff_hot, and its input gates now turn
on two loaded stages later at track start (notes/failures.md).

The DC transfer on transistors has two points at every corner (the dc
rows at 8.3 and 23.7) and the sine run's codes against the input at their
own sampling instants below; no DC sweep over the codes was run on
transistors (a 7.3 us run a point).

![codes against input, -3 dBFS sine, tt](img/sine_tt.png)

(CI run d85a80f, sine bench, tt; extracted core, the other blocks schematic;
tools/plot_codes.py.)

## 8. The model

model/lumas_analog.sv around the controller's RTL, with its parameters from
transistor runs that its bench makes at the same corner (doc/model.md): a
and the zero-residue step from a charge-sharing run, g and the offset from
the mismatch deck at the common modes of the converter's own DC runs, the
32 levels at SHARE and 31 trial thresholds from a run of the whole
converter behind the reference's 100 ohm, and kT/C and comparator noise as
.noise estimates (ngspice has no periodic noise analysis; the model draws
them as seeded Gaussians). CI run d85a80f, model:

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| SNDR, -3 dBFS, 9.995 kHz, 40 kHz band | 58.36 dB | 58.42 dB | 58.29 dB | sndr_model, 54 dB |
| mean code against the transistors' at 8.3 / 23.7 | 0 / 0 LSB | 0 / 0 LSB | 0 / 0 LSB | model_agreement, 0.1 LSB |
| worst of eight tones, 1 to 38 kHz (at 0.992 kHz) | 55.22 dB | 55.02 dB | 55.02 dB | (R3) |
| 0.534 kHz tone | 49.67 dB | 49.51 dB | 49.63 dB | (R3) |
| shaper off (g = 0: a plain SAR, same parameters) | 46.68 dB | 46.60 dB | 46.81 dB | |
| a / g / loop pole 1 - a(1 + g) | 0.4848 / 1.996 / -0.453 | 0.4857 / 1.981 / -0.448 | 0.4839 / 1.973 / -0.439 | comparator_g (g), 1.9 to 2.1 |
| TOP / INT common mode at the decisions (DC runs) | 0.682 / 0.693 V | 0.660 / 0.663 V | 0.672 / 0.681 V | running_cm_ss_cold |
| DAC levels at SHARE: rms from a straight line | 0.0003 LSB | 0.0009 LSB | 0.0006 LSB | budget 0.01 LSB |
| offset / zero-residue step | 0.003 / -0.0007 LSB | 0.004 / -0.0006 LSB | 0.002 / -0.0004 LSB | |
| kT/C / comparator noise (.noise estimates) | 0.0072 / 0.0101 LSB rms | 0.0064 / 0.0088 | 0.0081 / 0.0131 | comparator budget 1 mV |
| decisions inverted at the converter decks' numerics (decide run, 60 over +-4.5 mV) | 0 | 0 | 0 | (B4) |
| codes equal to the sine run's, state forced / free (`make sine-agreement`) | 133 / 123 of 137 | 134 / 128 | 137 / 137 | (B4) |

Records: 65536 codes after 16 settling conversions, coherent (131 cycles),
rectangular window, the signal in its own bin, DC (bin 0) excluded, bins 1
to 524 counted (40 kHz). The agreement runs both sides noise-free from a
cleared integrator over conversions 3 to 8 (two periods of the loop's
three-code pattern); the model's codes equal the transistors' code for code
at every corner (8 9 8 8 9 8 8 9 at 8.3, 24 23 24 24 23 24 24 23 at 23.7).

The model against the transistor sine run (review B4; tools/model_vs_sine.py,
run by `make test` after `signoff run`): the model is fed the sampled input
of each of the sine bench's 137 conversions, its state either forced from
the transistor's own codes (each prediction from the transistor's history)
or free (its own codes feed its state). Before the converter decks held
their step through each decision, the ff_hot run parted from the model on
16 of 137 forced codes (97 free): ngspice's step grew to 1 ns through the
latch's regeneration and inverted decisions within about 0.08 LSB of a
threshold (three attempts in notes/failures.md). With the step held near
30 ps for 2 ns from every CLK rise, every forced miss left lies within
0.014 LSB of a threshold (4 at tt, 3 at ss_cold, none at ff_hot); free, a
forced miss starts a short run of codes one apart that rejoins within eight
conversions. The model's SNDR did not move (58.29 dB at ff_hot before and
after).

![model spectrum with the shaper on and off](img/model_spectrum.png)

![SNDR against amplitude and frequency](img/model_sndr_sweeps.png)

![model fed the transistor sine run's inputs](img/model_vs_sine.png)

(`python3 tools/plot_model.py` and `python3 tools/model_vs_sine.py ... tt
--plot`, the commands behind `make plots` and `make model-vs-sine`, on CI run
d85a80f's output; model, with that run's parameters at tt.) SNDR against
amplitude and frequency moves by several dB from tone to tone: the
undithered loop's tones (review R3). Meeting 54 dB at every in-band tone
needs the dither path or the second-order shaper, beyond this
specification.

## 9. Crossed corners

Each block's shortest bench at nine crossings of the specification's ranges
(sf and fs at 1.08 V, -40 and 125 C; ss at 1.08 V, 125 C; ff at 1.08 V,
125 C; ff at 1.32 V, -40 C; passives against transistors), schematic
netlists, outside CI (`make crossings`): doc/crossings.md. Every row held at
every crossing; no block was mended. Extremes: slowest 1 mV decision 1.20 ns
(ss, 1.08 V, 125 C); fastest output reset 0.39 ns (ff, 1.32 V, -40 C, the
flow's fast library); a 0.4970 to 0.4982; break-before-make at least 205 ps;
sampled-charge error at most 1.34 mV; power-down current at most 0.458 uA.
Those runs predate reviews B3 (break-before-make then timed on the drivers'
enable) and B4 (the converter decks' step), and the comparator bench's
wider common modes; of them only the frontend bench was run again since, at
ff, 1.32 V, -40 C and ff, 1.08 V, 125 C (`signoff sim` on
signoff/crossings/crossings.toml, 21 December 2026, schematic): break-before-make
on the gates, sample / enable / track, 305 / 428 / 238 ps and 483 / 654 / 372
ps; sampled-charge error 1.08 and 0.97 mV. The other crossings were not run
again.

## 10. Mismatch and yield

Fixed-seed samples, CI run d85a80f, drawn core extracted, arrays schematic.
Offset and g come from benches/mismatch.sp, two binary searches on a
running 40 MHz clock (each trial after a 12.5 ns reset, as in the
converter), with TOP and INT at ss_cold's running common modes
(benches/running_cm.inc, 0.660 / 0.663 V; review B2); no read found both
outputs low in any sample (undecided_reads 0).

| figure | where | result | limit |
|---|---|---|---|
| comparator offset sigma (stretch row), 30 samples | tt, 1.08 V | 12.0 mV | 8 mV (missed) |
| g of each of 30 samples / sigma | ss_cold | 1.879 to 2.105 / 0.054 | 1.82 to 2.18 / 0.06 |
| shaper pole 1 - 3a of each of 30 samples / sigma of a | ss_cold | -0.4579 to -0.4561 / 0.00015 | -0.59 to -0.41 / 0.01 |
| worst DAC group error of each of 30 samples / sigma | ss_cold | at most 0.029 LSB / 0.0063 LSB | 0.05 / 0.0167 LSB |
| yield: instances at or above 52 dB (model), 200 samples | tt, 1.08 V | 200 of 200; SNDR 53.20 to 59.38 dB, mean 56.17 | 95% (stretch) |

Each yield instance simulates its own draw in benches/mismatch.sp (offset,
g, both arrays' group weights; 8.5 CPU-s a sample in that run) and runs the model on the
row's coherent record. Over the 200: g 1.863 to 2.106 (sigma 0.050), offset
sigma 13.8 mV, the levels from the weights 0.005 LSB rms from a straight
line (at most 0.013). a is held at its design value 0.5 and the noise is
left out (neither is a mismatch figure of that deck), and the offset is
scaled to LSB by the bare arrays' top-plate step, about 15% under the
converter's (it moves only DC, which the SNDR excludes). The offset and the
yield run at tt, 1.08 V, with ss_cold's common modes: none was measured at
tt, 1.08 V.

![yield histogram](img/model_yield.png)

## 11. Drawn core

lumas_core: the comparator with the shaper's switches and C_int in one cell,
layout/lumas_core.py (KLayout's Python with the kit's PCells). C_int P and N
are 2 x 32 units in columns P P N N | dummy | N N P P inside a ring of dummy
units, both centroids on the middle column; the main pair and the residue
pair's two copies are three identical mirrored units, each with its own tail,
so TOP and INT see equal wiring on both sides and the source nodes' parasitics
scale by two. Zero DRC errors and an LVS match (signoff/core.toml, SIGNOFF
PASS in CI runs 54fd3f1 and d85a80f, with its own row: the extracted core
decides 1 mV within 4 ns at every corner). 84.8 x 66.8 um, 5666 um2; 296 fF of extracted
wiring; INTP / INTN 51.8 / 51.6 fF, TOPP / TOPN 15.8 / 15.8 fF.

| figure | schematic | extracted |
|---|---|---|
| a at tt / pole 1 - 3a (the shaper bench's converter fit then) | 0.4976 / -0.493 | 0.4848 / -0.454 |
| g by balance at tt, TOP 0.657 / INT 0.663 V (the comparator bench then) | 1.959 (TOP load 330 fF) | 1.975 (350 fF) |
| 1 mV decision at ss_cold | 1.15 ns | 1.90 ns |
| energy a decision at tt | 262 fJ | 409 fJ |

Schematic figures: runs of 20 December 2026 on the schematic core (shaper
and comparator benches); extracted: CI run 54fd3f1. TOP carries 25 fF of
estimated wiring outside the core: the arrays' own plate wiring, taken from
the drawn C_int array of the same 32 units (21.6 fF), plus the route.

![lumas_core layout](img/lumas_core_layout.png)

(layout/plot_core.py from the GDS that layout/lumas_core.py writes.)

## 12. Controller: logic bench and flow

CI run d85a80f, the same figures as CI run 54fd3f1 (commands `bash
tests/logic.sh` and `bash flow/run.sh` as signoff benches); RTL in Icarus,
and the routed netlist.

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
| VDDA, -3 dBFS at 5 MS/s, tt | 14.31 uW | extracted (power bench, CI run d85a80f) |
| VREF, same | 2.68 uW | extracted |
| total of the specification's row (VDDA + VREF) | 17.0 uW (limit 30) | extracted |
| VDDA in power-down, ff_hot | 0.462 uA (limit 1) | extracted |
| VREF in power-down (VCM divider) | 0.63 to 1.53 uA | schematic |
| controller on VDDD | not simulated (RTL co-simulation) | |
| drawn core | 5666 um2 | layout |
| controller, routed | 3571 um2 of cells, 16702 um2 die | routed |
| arrays, sampler, drivers | not drawn | |

## 14. Cost of the checks

doc/ledger.md: each bench's runs, simulated time, converter microseconds
and CPU-seconds in the CI run. CI run d85a80f took 28.0 minutes on 8 cores
(12,622 CPU-s of runs, 135 s of them the four planted faults) and 197.6
microseconds of whole-converter simulation, against 211.4 before the review
repairs (the shaper bench's converter run replaced by the two-share run);
CI run 2969dbc took 48.4 minutes and 21,963 CPU-s, much of the difference
the machine's speed on the day.

## 15. Not measured, and limits

- The arrays, sampler and drivers are not drawn; their wire loads are
  estimates, and a will move when the arrays are drawn.
- Noise is a .noise estimate (section 8); no transient noise.
- The controller's own power on VDDD and the routed controller's delays in
  the converter runs (they co-simulate the RTL with 100 ps output delays).
- The crossings ran on the schematic core, not the extracted one, and
  before reviews B3 and B4; only the frontend bench was run again at two
  of them (section 9).
- The comparator's offset sigma (12.0 mV) and its energy (410 fJ) miss the
  stretch row and the architecture's budget (signoff/pending).
