<!-- ==========================================================================
     datasheet.md: LUMAS datasheet
     ========================================================================== -->
# LUMAS datasheet

## 1. What it is

LUMAS is a 5-bit differential SAR ADC with first-order, fully passive noise
shaping: a hard macro on IHP SG13G2 (sg13_lv devices, the kit's MIM
capacitors and poly resistors) that digitises a sensed supply rail for a
supply-control loop at 5 MS/s, with 54 dB SNDR in a 40 kHz band for a
-3 dBFS tone at 9.995 kHz; without dither some other in-band tones give
less (section 8). It is powered down between bursts and wakes to a
defined first code, the plain SAR code of its input. Two static mode pins
go beyond the specification:
NS = 0 runs it as a plain SAR, DITHER = 1 adds a high-pass dither that
removes the loop's DC dead bands and keeps 54 dB at every tone (section
15). Every figure below names the run that made it and
says where it comes from: "model" (model/lumas_analog.sv with parameters
from transistor runs at the same corner), "extracted" (every analog block in
the run simulated from its drawn layout's extracted netlist, with estimated
routes between the blocks; since the drawn arrays, sampler and drivers,
section 11), "schematic" (a block's schematic in the run, as in the runs
before them), "RTL" or "routed".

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
| PD | in | CMOS, VDDD | power-down request, asynchronous (two-flop synchroniser); after power-up hold high until 5 us after VREF, VDDA and VDDD are up: an earlier first release can give a wrong first code (section 5) |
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

First wake after power-up: PD may first fall 5 us after VREF, VDDA and
VDDD are up; an earlier release can give a wrong first code. VCM charges
from VREF through its divider into its MIM, the top plates and the
integrators, with a time constant of about 0.83 us at ss_cold (the runs
below, VCM at 3 and 4 us), where the divider is slowest (its power-down current 0.63 uA
against 0.91 and 1.53 uA at tt and ff_hot, section 7). The wake row's
runs start with VCM at or above its level (section 16), so they do not
meet this.

Power-up runs at ss_cold (benches/powerup.sp, no row; `signoff sim
signoff/lumas.toml powerup --corner ss_cold`, and with `--at
code_in=23.7`, `--at t_wait=30n`, 22 December 2026): every analog block
extracted, the controller co-simulated; VDDA and VREF from zero over 50
ns, the controller's outputs at VDDD from the start, RST_N released 10 ns
after; VREF through 100 ohm, the input at DC through 1 kohm a side; PD
released 0.3 ns after a rising edge.

| PD released after the supplies are up | VCM then (its level 650 mV) | first code, input 8.3 / 23.7 (plain SAR code 8 / 24) | cycles to it |
|---|---|---|---|
| 5.01 us | 648.6 mV | 8 / 24 | 10.0 |
| 38 ns | 83 / 86 mV | 0 / 15 | 10.0 |

VCM came within 10 mV of its level (13/18 of VREF) 3.37 to 3.38 us after
the supplies.

## 6. Specification table

Every row of the specification and the project's own rows, their limits,
the value at the worst corner, where it comes from and the run: CI run
b19f2af, `.ci/run` in a clean clone of commit b19f2af (`signoff run` on
signoff/lumas.toml: SIGNOFF PASS). "configured" in signoff's column means a
run with every block as signoff/lumas.toml configures it: every analog
block drawn and extracted. Generated by `python3 tools/results_table.py
build/signoff/lumas "CI run b19f2af"`.

| row | limit | value (worst) | at | from | run |
|---|---|---|---|---|---|
| convert_corners | at most 0.15 LSB | 0.0571 LSB | ff_hot (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| convert_typical | at most 0.15 LSB | 0.055 LSB | tt (worst of tt) | configured | CI run b19f2af |
| sndr_model | at least 54 dB | 58.97 dB | ff_hot (worst of ff_hot, ss_cold, tt) | model (block runs, every block extracted) | CI run b19f2af |
| model_agreement | at most 0.1 LSB | 0 LSB | tt (worst of ff_hot, ss_cold, tt) | model (block runs, every block extracted) | CI run b19f2af |
| wake_first_code | at most 16 cycles | 9.995 cycles | tt (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| dc_code_8p3 | at most 0.25 LSB | 0.0125 LSB | tt code_in=8.3 (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| dc_code_23p7 | at most 0.25 LSB | 0.0125 LSB | tt code_in=23.7 (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| shaper_pole | at least -0.59, at most -0.41  | -0.4949  | ss_cold (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| comparator_1mv_4ns | at most 4 ns | 1.93 ns | ss_cold (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| powerdown_current | at most 1 uA | 0.5563 uA | ff_hot (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| power_typical | at most 30 uW | 24.15 uW | tt (worst of tt) | configured | CI run b19f2af |
| flow_setup_slack | at least 0 ns | 0.5993 ns | tt (worst of tt) | routed netlist (OpenROAD) | CI run b19f2af |
| flow_hold_slack | at least 0 ns | 0.111 ns | tt (worst of tt) | routed netlist (OpenROAD) | CI run b19f2af |
| flow_route_violations | at most 0  | 0  | tt (worst of tt) | routed netlist (OpenROAD) | CI run b19f2af |
| logic_bench | at most 0  | 0  | tt (worst of tt) | RTL (Icarus) | CI run b19f2af |
| model_yield_52db (stretch) | at least 0.95  | 1  | tt vdd=1.08, mean of 200 samples | model (mismatch runs, core and arrays extracted) | CI run b19f2af |
| comparator_offset_sigma (stretch) | at most 8 mV | 11.29 mV | tt vdd=1.08, sigma of 30 samples | configured | CI run b19f2af |
| overrange_low_code | at most 0  | 0  | tt (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| overrange_high_code | at least 31  | 31  | tt (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| overrange_recovery | at most 2 conversions | 2 conversions | tt (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| pingpong_overlap | at most 0 ns | 0 ns | tt (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| frontend_input_settling | at most 1 mV | 0.472 mV | ss_cold (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| frontend_sampled_error | at most 2.8 mV | 0.3966 mV | ss_cold (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| frontend_plate_settling | at most 2.8 mV | 0.1089 mV | ss_cold (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| frontend_linearity | at most 2.8 mV | 0.04948 mV | ff_hot (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| frontend_bbm_sample | at least 0 ps | 467.5 ps | ff_hot (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| frontend_bbm_enable | at least 0 ps | 977.7 ps | ff_hot (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| frontend_bbm_track | at least 0 ps | 570.2 ps | ff_hot (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| frontend_vcm_current | at most 2 uA | 1.533 uA | ff_hot (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| frontend_dither_delay | at least 0 ps | 2207 ps | ff_hot (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| frontend_dither_settling | at most 1 % | 0.001489 % | ff_hot (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| frontend_dither_cm | at most 1 mV | 0.0224 mV | ff_hot (worst of ff_hot, ss_cold, tt) | configured | CI run b19f2af |
| comparator_g | at least 1.9, at most 2.1  | 1.98  | ff_hot (worst of ff_hot, ss_cold, tt) | block run in the model bench (core extracted) | CI run b19f2af |
| running_cm_ss_cold | at most 3 mV | 0.37 mV | ss_cold (worst of ss_cold) | converter runs in the model bench (every block extracted) | CI run b19f2af |
| sndr_dither_db | at least 54 dB | 56.42 dB | ff_hot (worst of ff_hot, ss_cold, tt) | model (block runs, every block extracted) | CI run b19f2af |
| sndr_dither_worst8_db | at least 54 dB | 56.07 dB | ff_hot (worst of ff_hot, ss_cold, tt) | model (block runs, every block extracted) | CI run b19f2af |
| dc_dither_err_lsb | at most 0.05 LSB | 0.0127 LSB | ff_hot (worst of ff_hot, ss_cold, tt) | model (block runs, every block extracted) | CI run b19f2af |
| gmatch_g | at least 1.82, at most 2.18  | 2.066  | worst of 30 samples (ss_cold sample 1) | configured | CI run b19f2af |
| gmatch_g_sigma | at most 0.06  | 0.02555  | ss_cold, sigma of 30 samples | configured | CI run b19f2af |
| share_pole | at least -0.59, at most -0.41  | -0.4941  | worst of 30 samples (ss_cold sample 20) | configured | CI run b19f2af |
| share_a_sigma | at most 0.01  | 0.0001199  | ss_cold, sigma of 30 samples | configured | CI run b19f2af |
| dacratio_err_sigma | at most 0.0167 LSB | 0.004361 LSB | ss_cold, sigma of 30 samples | configured | CI run b19f2af |
| dacratio_err | at most 0.05 LSB | 0.03139 LSB | worst of 30 samples (ss_cold sample 9) | configured | CI run b19f2af |
| ns_differ | at most 0 codes | 0 codes | tt (worst of tt) | configured | CI run b19f2af |
| dither_first_code | at most 0 codes | 0 codes | tt (worst of tt) | configured | CI run b19f2af |
| dither_step | at most 10 % | 3.25 % | tt (worst of tt) | configured | CI run b19f2af |
| dither_cm | at most 1 mV | 0.205 mV | tt (worst of tt) | configured | CI run b19f2af |

## 7. Performance at the three corners

CI run bfa6c82; transistors with the controller co-simulated, the specified
mode (NS = 1, DITHER = 0); "extracted": every analog block from its drawn
layout's extracted netlist (section 11), the routes between them
estimated.

| parameter | tt (1.2 V, 27 C) | ss_cold (1.08 V, -40 C) | ff_hot (1.32 V, 125 C) | limit | from |
|---|---|---|---|---|---|
| DC error at code 8.3 / 23.7 (mean of 32 codes) | 0.0125 / 0.0125 LSB | 0.0125 / 0.0125 LSB | 0.0125 / 0.0125 LSB | 0.25 LSB | extracted |
| -3 dBFS sine, rms error of 8-code averages | 0.0550 LSB | 0.0559 LSB | 0.0571 LSB | 0.15 LSB | extracted |
| shaper a / pole 1 - 3a (row shaper_pole; two shares, both arrays with their dither plates, the sampler, share bench) | 0.4994 / -0.498 | 0.4983 / -0.495 | 0.5007 / -0.502 | pole -0.59 to -0.41 | extracted |
| g at the running common modes (model bench) / loop pole 1 - a(1 + g) | 2.012 / -0.504 | 2.004 / -0.497 | 1.981 / -0.493 | g 2.0 +- 0.1 (row comparator_g) | extracted |
| TOP / INT common mode at the decisions (model bench's DC runs) | 0.682 / 0.693 V | 0.667 / 0.671 V | 0.671 / 0.681 V | ss_cold's within 3 mV of the decks' (row running_cm_ss_cold: 0.37 mV) | extracted |
| integrator step at zero residue | 0.0008 LSB | 0.0006 LSB | 0.0008 LSB | budget 0.02 LSB | extracted |
| ping-pong: share window against TOPSW, CLKC, CLEAR (16 shares) | 0 ns overlap, 12.11 ns gap | 0 / 11.89 ns | 0 / 12.22 ns | no overlap (row pingpong_overlap) | extracted |
| comparator: slowest 1 mV decision (TOP and INT at 0.62 to 0.71 V) | 1.24 ns | 1.93 ns | 1.05 ns | 4 ns | extracted |
| comparator energy a decision | 462 fJ | 338 fJ | 656 fJ | budget 100 fJ (missed) | extracted |
| comparator output reset after CLKC falls | 1.04 ns | 1.56 ns | 0.79 ns | the flow's hold bound is 0.39 ns (section 12) | extracted |
| wake: cycles to the first code (release 0.3 ns after / before an edge) | 9.995 / 9.019 | 9.995 / 9.019 | 9.995 / 9.019 | 16 | extracted |
| VDDA current in power-down | 0.0046 uA | 0.0010 uA | 0.556 uA | 1 uA | extracted |
| VREF current in power-down (VCM divider) | 0.91 uA | 0.63 uA | 1.53 uA | budget 2 uA | extracted |
| power from VDDA + VREF, -3 dBFS, 5 MS/s | 19.44 + 4.71 = 24.1 uW | | | 30 uW (tt) | extracted |
| input 1 LSB beyond full scale for four conversions: codes / recovery (conversions after the input returns in range before the code stays within 1 LSB of it) | 0 and 31 / 2 conversions | same | same | 2 conversions (row overrange_recovery) | extracted |
| input settling at the sampling instant (0.55 / 0.35 V input) | 0.120 mV | 0.472 mV | 0.125 mV | 1 mV | extracted |
| sampled-charge error, input-referred (0.2 V differential) | 0.078 mV | 0.397 mV | 0.313 mV | 2.8 mV (0.05 LSB) | extracted |
| sampler over the full scale: error after best-fit gain and offset / gain error | 0.007 mV / -0.002% | 0.019 mV / -0.059% | 0.049 mV / 0.090% | 2.8 mV | extracted |
| bottom-plate error 8 ns after enable | 0.0001 mV | 0.109 mV | 0.019 mV | 2.8 mV | extracted |
| break-before-make on the switches' own gates: sample / enable / track | 634 / 1441 / 834 ps | 994 / 2411 / 1387 ps | 468 / 978 / 570 ps | > 0 | extracted |

Over-range (benches/overrange.sp): the input stands 1 LSB below code 0
for four conversions, the first from a cleared integrator, then at 23.7,
then 1 LSB above code 31 for four conversions, then at 8.3; recovery is
counted after each return. The row's 2 conversions are for that
overload. A longer overload leaves more of the residue in the integrator
(v tends to the residue, 1.5 LSB, so g v to 3 LSB: section 4), and
recovery takes more than 2 conversions. The model (doc/params_tt.txt, noise off,
four conversions at mid-scale first; run by hand, 22 December 2026) gives
2 after four or six conversions beyond full scale and 3 or 4 after ten or
twenty, above or below and back to either 8.3 or 23.7.

With every block drawn the power rose from 18.4 to 24.1 uW (VDDA 15.74 to
19.44, VREF 2.70 to 4.71 uW): the drawn bottom plates carry 1.8 to 3.5
times their units' capacitance (section 11), which VREF charges, and the
drivers' enable and the sampler's gate drive grew with their wiring. The
sampled-charge figures take each TOP's drawn capacitance (36.74 P and
36.89 N units to ground, 2.12 from TOPP to TOPN, benches/frontend.sp);
with the old sums (34.5 units, no coupling) they read 1.56 and 1.84 mV at
tt and ff_hot, mostly the sums' own error.

Before the dither plates the share bench's a equalled the a that the
converter's own 20 shares gave in CI run 54fd3f1 (0.4848 / 0.4859 /
0.4838) within 0.0002; with the plates and C_int's 5 fF twins it reads
0.0009 to 0.0010 lower (the twins' wiring adds about 1.7 fF to C_int;
without the twins a would have risen by 0.0035: review M3). It moves by
0.00016 over 60 mV of TOP's common mode (`signoff sim` of the shaper bench at
tt, 0.63 to 0.69 V, 21 December 2026; core extracted, arrays schematic). The comparator bench holds its ten copies at fixed common modes from
0.62 to 0.71 V, the centre pair at 0.671 / 0.678 V; g is no longer
measured there (review B2). Break-before-make at track start is timed on
the drivers' switch gates since review B3; timed so, the first sampler
failed it by 18 and 57 ps at tt and ff_hot, and its input gates now turn
on two loaded stages later at track start (notes/failures.md). The
comparator's tails grew from 0.5u/0.5u to 1u/1u for g matching (section
10): the 1 mV decision at ss_cold moved from 1.90 to 1.93 ns and the
energy a decision at tt from 410 to 462 fJ; the dither legs and the tails
raised power_typical from 17.0 to 18.4 uW and the power-down current at
ff_hot from 0.462 to 0.521 uA (the new leg's leakage about 26 nA).

The DC transfer on transistors has two points at every corner (the dc
rows at 8.3 and 23.7) and the sine run's codes against the input at their
own sampling instants below; no DC sweep over the codes was run on
transistors (a 7.3 us run a point).

![codes against input, -3 dBFS sine, tt](img/sine_tt.png)

(CI run b19f2af, sine bench, tt; every analog block extracted;
tools/plot_codes.py.)

## 8. The model

model/lumas_analog.sv around the controller's RTL, with its parameters from
transistor runs that its bench makes at the same corner (doc/model.md): a
and the zero-residue step from a charge-sharing run, g and the offset from
the mismatch deck at the common modes of the converter's own DC runs, the
comparator's trip characteristic (13 points, the residue pair's weight out
to 2.6 LSB of filter output, review C5) in place of a constant g, the
dither plates' step from a block run (benches/dstep.sp), the 32 levels at
SHARE and 31 trial thresholds from a run of the whole converter behind the
reference's 100 ohm, and kT/C and comparator noise as .noise estimates
(ngspice has no periodic noise analysis; the model draws them as seeded
Gaussians). CI run bfa6c82, model, the specified mode (the modes: section
15); the block runs on every analog block extracted:

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| SNDR, -3 dBFS, 9.995 kHz, 40 kHz band | 59.08 dB | 59.18 dB | 58.97 dB | sndr_model, 54 dB |
| mean code against the transistors' at 8.3 / 23.7 | 0 / 0 LSB | 0 / 0 LSB | 0 / 0 LSB | model_agreement, 0.1 LSB |
| worst of eight tones, the prime bins nearest 1.0, 6.3, 11.6, 16.9, 22.1, 27.4, 32.7 and 38.0 kHz (at 0.992 kHz); other tones give less | 55.08 dB | 55.22 dB | 55.01 dB | (R3) |
| 0.534 kHz tone | 49.72 dB | 49.65 dB | 49.66 dB | (R3) |
| NS = 0 (a plain SAR, same parameters) | 46.55 dB | 46.51 dB | 46.56 dB | |
| a / g / loop pole 1 - a(1 + g) | 0.4995 / 2.012 / -0.504 | 0.4983 / 2.004 / -0.497 | 0.5007 / 1.981 / -0.493 | comparator_g (g), 1.9 to 2.1 |
| chord g at 2.2 LSB of filter output / main pair's tanh scale | 2.093 / 6.2 LSB | 2.155 / 4.5 LSB | 2.032 / 8.2 LSB | (C5) |
| TOP / INT common mode at the decisions (DC runs) | 0.682 / 0.693 V | 0.667 / 0.671 V | 0.671 / 0.681 V | running_cm_ss_cold |
| one LSB on TOP (the arrays' step, differential) | 42.75 mV | 43.56 mV | 41.77 mV | |
| DAC levels at SHARE: rms from a straight line | 0.0013 LSB | 0.0016 LSB | 0.0012 LSB | budget 0.01 LSB |
| offset / zero-residue step | -0.0009 / -0.0009 LSB | 0.0011 / -0.0006 LSB | -0.0016 / -0.0009 LSB | |
| kT/C / comparator noise (.noise estimates) | 0.0050 / 0.0107 LSB rms | 0.0045 / 0.0090 | 0.0056 / 0.0143 | comparator budget 1 mV |
| decisions inverted at the converter decks' numerics (decide run, 60 over +-4.5 mV) | 0 | 0 | 0 | (B4) |
| codes equal to the sine run's, state forced / free (`make sine-agreement`) | 136 / 128 of 137 | 131 / 119 | 137 / 137 | (B4, C4) |

One LSB on TOP fell from 46.6 mV (CI run e94f736) to 42.8 mV at tt: the
drawn arrays' 21 fF from TOPP to TOPN loads the differential step. The
noise estimates' .noise deck (benches/noise.sp) holds the drawn blocks too.

Records: 65536 codes after 16 settling conversions, coherent (131 cycles),
rectangular window, the signal in its own bin, DC (bin 0) excluded, bins 1
to 524 counted (40 kHz). The agreement runs both sides noise-free from a
cleared integrator over conversions 3 to 8 (two periods of the loop's
three-code pattern); the model's codes equal the transistors' code for code
at every corner (8 9 8 8 9 8 8 9 at 8.3, 24 23 24 24 23 24 24 23 at 23.7).

The eight tones are a sample, not the band. Every odd bin from 7 to 523
(0.53 to 39.9 kHz, 259 tones), the default mode, -3 dBFS, the same
records (model with doc/params_tt.txt, run by hand through
benches/model.py's model_run and sndr_db, 22 December 2026): 12 tones fall
under 54 dB, at 0.53 to 0.84 kHz (49.72 dB at 0.534 kHz), 12.9 to 13.2 kHz
(53.29 dB at 13.199 kHz) and 34.7 to 36.7 kHz (52.00 dB at 36.240 kHz);
the row's tone gives 59.08 dB and 0.992 kHz 55.08 dB, as in the table.
These are the undithered loop's tones (review R3). With DITHER = 1 the
same 259 tones give at least 56.03 dB (at 7.248 kHz).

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
0.018 LSB of a threshold (CI run e94f736: 4 at tt, 4 at ss_cold, 2 at
ff_hot; CI run d85a80f: 4, 3 and none), and with every block drawn within
0.035 LSB (CI run bfa6c82: 1 at tt, 6 at ss_cold, none at ff_hot); free, a forced miss starts a short
run of codes one apart that rejoins within eight conversions. Review C4's
attempt (notes/failures.md): a g searched 100 times finer leaves the same
misses; INT, floating between shares, follows TOP's differential at 0.4%
in the converter, which explains two of the four at tt and is not yet
carried in the model.

![model spectrum with the shaper on and off](img/model_spectrum.png)

![SNDR against amplitude and frequency](img/model_sndr_sweeps.png)

![model fed the transistor sine run's inputs](img/model_vs_sine.png)

(`python3 tools/plot_model.py` and `python3 tools/model_vs_sine.py ... tt
--plot`, the commands behind `make plots` and `make model-vs-sine`, on CI run
e94f736's output; model, with that run's parameters at tt, before the
arrays, sampler and drivers were drawn: not made again from CI run bfa6c82.) SNDR against
amplitude and frequency moves by several dB from tone to tone: the
undithered loop's tones (review R3). The dither mode (section 15) keeps
54 dB at every in-band tone.

## 9. Crossed corners

Each block's shortest bench at nine crossings of the specification's ranges
(sf and fs at 1.08 V, -40 and 125 C; ss at 1.08 V, 125 C; ff at 1.08 V,
125 C; ff at 1.32 V, -40 C; passives against transistors), the drawn core
extracted, outside CI (`make crossings`): doc/crossings.md, run again whole
on the design of commit e94f736 (review C2), 21 December 2026, before the
arrays, sampler and drivers were drawn, and not run since (the
configuration now holds them drawn). Every row
held at every crossing; no block was mended. Extremes: slowest 1 mV
decision 2.01 ns (ss, 1.08 V, 125 C); fastest output reset 0.67 ns (ff,
1.32 V, -40 C, the flow's fast library; the flow assumes 0.39); a 0.4826 to
0.4854; break-before-make at least 228 ps; sampled-charge error at most
1.20 mV; power-down current at most 0.522 uA; the dither plates move at
least 1.06 ns after the top-plate gates open.

## 10. Mismatch and yield

Fixed-seed samples, CI run b19f2af, every block in the decks drawn and
extracted (the arrays with their dither plates). Offset and g come from
benches/mismatch.sp, two binary searches on a running 40 MHz clock (each
trial after a 12.5 ns reset, as in the converter), with TOP and INT at
ss_cold's running common modes (benches/running_cm.inc, 0.667 / 0.671 V;
review B2).

| figure | where | result | limit |
|---|---|---|---|
| comparator offset sigma (stretch row), 30 samples | tt, 1.08 V | 11.3 mV | 8 mV (missed) |
| g of each of 30 samples / sigma | ss_cold | 1.949 to 2.066 / 0.026 | 1.82 to 2.18 / 0.06 |
| shaper pole 1 - 3a of each of 30 samples / sigma of a | ss_cold | -0.4956 to -0.4941 / 0.00012 | -0.59 to -0.41 / 0.01 |
| worst DAC group error of each of 30 samples, each side read alone / sigma | ss_cold | at most 0.031 LSB / 0.0044 LSB | 0.05 / 0.0167 LSB |
| yield: instances at or above 52 dB (model), 200 samples | tt, 1.08 V | 200 of 200; SNDR 53.27 to 59.64 dB, mean 56.17 | 95% (stretch) |

g matching. The CI run of 2a98f0e read a sigma of g of 0.0645 over these
30 samples (row gmatch_g_sigma failed; 0.0535 in CI run d85a80f on other
draws, before C_int's twins moved the random stream): each pair copy's
clocked tail, 0.5u/0.5u, set its copy's weight. The tails are now 1u/1u
(four times the area, the same W/L and current): 0.026 on the same draws,
0.030 on the schematic core with the tails at 1u/1u or 2u/2u (the rest is
the input pairs'); cost: about 35 fF more on the comparator's clock, 52 fJ
a decision at tt (notes/failures.md).

Each yield instance simulates its own draw in benches/mismatch.sp (offset,
g, both arrays' group weights; about 10 CPU-s a sample in that run) and runs
the model on the row's coherent record, with the constant g of its draw
(the trip characteristic is a nominal block run of the model bench, not
drawn per sample). Over the 200: g 1.926 to 2.090 (sigma 0.030), offset
sigma 13.1 mV. a is held at its design value 0.5 and the noise is left out
(neither is a mismatch figure of that deck), and the offset is scaled to
LSB by the bare arrays' top-plate step, about 15% under the converter's (it
moves only DC, which the SNDR excludes). The offset and the yield run at
tt, 1.08 V, with ss_cold's common modes (review C3): the running common
modes at tt, 1.08 V, measured once, are TOP 0.6823 V and INT 0.6933 V, and
the offset sigma with them reads 12.07 mV against 11.62 mV with ss_cold's
on the same draws (signoff sim runs of the offset bench, 21 December 2026,
commit 380d8a1, before the tails grew); the rows keep ss_cold's.

![yield histogram](img/model_yield.png)

## 11. Drawn blocks

Every analog block is drawn by a short script of its own (layout/, with
layout/draw.py's layers and primitives: KLayout's Python and the kit's
PCells), has zero DRC errors and an LVS match in its own configuration of
kind analog with one row on the block alone, and is simulated from its
extracted netlist in every bench of signoff/lumas.toml. Only the controller
stays logic. Each block's configuration was run whole with `signoff run`
(SIGNOFF PASS) in CI run b19f2af, and before it at commit 7b6b4cc; the
figures below come from those runs unless a row names another.

| block | script | size | own row (configuration) | tt / ss_cold / ff_hot |
|---|---|---|---|---|
| lumas_core: comparator, shaper, C_int | layout/lumas_core.py | 85.3 x 66.8 um, 5699 um2 | core_1mv_decision (signoff/core.toml) | see below |
| lumas_cdac: both arrays | layout/lumas_cdac.py | 55.2 x 55.0 um, 3036 um2 | cdac_inl_rms, at most 0.01 LSB (signoff/cdac.toml) | 0.00090 / 0.00099 / 0.00086 LSB |
| lumas_sampler | layout/lumas_sampler.py | 62.8 x 39.7 um, 2495 um2 | sampler_settling, at most 1 mV (signoff/sampler.toml) | 0.176 to 0.286 mV, worst at ss_cold |
| lumas_refdrv | layout/lumas_refdrv.py | 94.4 x 48.4 um, 4571 um2 | refdrv_settling, at most 2.8 mV (signoff/refdrv.toml) | at most 0.0139 mV, at ss_cold |

The blocks' areas add to 15,801 um2; the macro's assembly (the routes
between the blocks, which cells/lumas_adc.spice still estimates) is not
drawn.

### 11.1 Arrays (lumas_cdac)

P and N in one common-centroid placement: 8 x 8 active units of 10 fF
cap_cmim (2.53 um square) inside a ring of dummy units whose plates both
sit on VSSA. Rules, as the script states them:

- Units: each its own 3.73 um Metal5 lower plate (the bottom plate) and
  TopMetal1 upper plate (TOP), on a 4.45 um pitch with a 0.22 um VSSA
  Metal5 strip between every two plates: each plate's rim is shielded from
  its neighbours' TOP.
- Columns P N N P N P P N: each side's centroid on the array's centre in x,
  and the mirror x -> -x turns every P column into an N column, so a
  linear x gradient cancels in every differential group weight.
- Groups 4, 3 and 2 have 4, 2 and 1 units in every P column, centred; the
  units beside the ring (one TOP neighbour less) are shared as the weights
  go; groups 1, 0 and the dummy unit sit where their neighbours give the
  array's mean coupling (their centroids are off centre in y; an x
  gradient still cancels).
- The 5 fF dither capacitors in the ring's two south corners, mirrored.
- TOP: one TopVia2 a unit up to a TopMetal2 bus over its column, to
  collectors north of the ring (TOPN on TopMetal1, TOPP on TopMetal2).
  Bottom plates: Metal4 tracks under each row's plates (shielded from TOP
  by the Metal5 plates and the mesh), a group's P and N tracks one mirrored
  pair, down to Metal3 channels and out to the south edge, the array edge.

![arrays' placement](img/lumas_cdac_placement.png)

(layout/plot_arrays.py, from the script's placement tables.)

| figure | schematic | extracted |
|---|---|---|
| DAC INL rms, differential, 32 codes, nominal (cdac_inl_rms) | 4.2e-6 LSB at tt (the numerical floor) | 0.00090 / 0.00099 / 0.00086 LSB |
| worst group error, each side alone, nominal | 1.2e-5 LSB at tt | 0.00109 / 0.00102 / 0.00131 LSB |
| worst group error, 30 mismatch samples at ss_cold (dacratio_err) | 0.0294 LSB (CI run e94f736, one side) | 0.0314 LSB, sigma 0.0044 (`signoff sim ... dacratio --corner ss_cold`, commit 7b6b4cc) |
| TOPP to TOPN | 0 | 21.2 fF |
| TOP to VSSA and substrate | (25 fF estimated, the route included) | 12.1 (P) / 13.6 (N) fF |
| bottom plates' own wiring, group 4 / dummy | - | 118 / 13.8 fF (P side) |

The planted layout fault of signoff/cdac.toml (group 1's P bottom-plate
wire taken on along the north edge under TOPN's collector; LVS still
matches) raises the INL to 0.027 to 0.033 LSB and fails the row at every
corner; the circuit fault of signoff/lumas.toml (one unit of group 3 on
group 2's plate) patches the schematic and this script alike.

The interleaved columns' five P/N boundaries put 21 fF between TOPP and
TOPN, which the differential share counts twice: the drawn arrays took a
from 0.484 to 0.511 at tt. C_int is trimmed by two units a side in the
core's dummy-row places (P over P columns on the top row, N under N columns
on the bottom row), and the share bench now holds the drawn sampler in
place of its 5 fF estimate:

| shaper bench (benches/share.sp), tt / ss_cold / ff_hot | a | pole 1 - 3a |
|---|---|---|
| schematic arrays, 25 fF of estimated TOP wiring, no trim (commit 5850446) | 0.4839 / 0.4848 / 0.4829 | -0.452 / -0.454 / -0.449 |
| drawn arrays, no trim (commit f0f08ee's core; share bench as commit f25927e) | 0.5108 / 0.5097 / 0.5119 | -0.532 / -0.529 / -0.536 |
| drawn arrays and sampler, C_int trimmed (CI run b19f2af, with ss_cold's new running common modes) | 0.4994 / 0.4983 / 0.5007 | -0.498 / -0.495 / -0.502 |

### 11.2 Sampler (lumas_sampler)

The input transmission gates in two columns at the array edge (NMOS, then
PMOS in an n-well), fingers along y, one slot a group from the axis out:
the top-plate gates, groups 4, 3, 2, 1, 0 and the dummy; each group's
bottom-plate strips leave on Metal2 to its port at the edge, beside its
gate; P above the axis and N below, mirrored (every BP, TOP and VIN pair
within 0.01 fF extracted). The logic rows across the axis, the delay loads
below them; the VCM divider's 18 rhigh segments in one row with a dummy at
each end under the 1 pF VCM MIM; VCM on Metal5 away from the gate feeds.

The drawn plates carry 1.8 to 3.5 times their units' own capacitance (the
arrays' mesh and tracks, the pairs' coupling, the drivers' and the
sampler's wiring; signoff extract). The smaller groups' input gates are
widened by their plate's ratio to group 4's, so every group keeps one RC:
3 and 2 and 1 and 0 and the dummy 5.4, 2.8, 1.6, 0.9 and 1.1 um (were 4.8,
2.4, 1.2, 0.6 and 0.6). Before that the dummy plate's time constant at
ss_cold was about 10 ns, and the frontend row's input settling read
2.7 mV there (limit 1 mV); after it, 0.47 mV.

| figure (sampler bench, full-scale step from 1 kohm) | schematic | extracted |
|---|---|---|
| bottom plate minus input at TOPSW's edge, worst group, tt / ss_cold / ff_hot | 0.014 / 0.039 / 0.049 mV (`signoff sim ... --schematic`, commit 8966a54, before the widening) | 0.176 to 0.286 mV, worst at ss_cold (CI run b19f2af) |
| TOP's wiring, P / N | - | 2.54 / 2.54 fF (2.08 of it to VCM) |

### 11.3 Reference drivers (lumas_refdrv)

Slots at the array edge from the axis out: the dummy leg, the dither leg,
groups 4, 3, 2, 1, 0, each 6.2 um wide, its switches (PMOS in one n-well
on VREF, NMOS below) under its own port; behind them each leg's buffer,
NAND and NOR, then the enable delay, the dither latch and the DSH logic; N
the mirror image of P. VREF runs on a 3 um TopMetal1 bus over the switch
row, stacked down in every slot; the 2 pF VREF MIM lies over the legs'
logic 2 um behind the switches, joined to the bus by a 6 um TopMetal1 strap
8 um long (about 0.03 ohm).

The drawn enable nets carry about three times the estimated wire (ene
48 fF, eneb 51 fF, ene5 23 fF, eneb5 18 fF): their drivers are enlarged
(cells/lumas_refdrv.spice gives each size's reason). The dummy plate
carries 3.4 units with its wiring and its enable comes 1.3 ns after the
data legs' at ss_cold: its legs went from 0.3u/0.15u to 0.9u/0.45u, which
took the frontend row's plate error 8 ns after EN at ss_cold from 26.4 mV
to 0.11 mV (limit 2.8 mV).

| figure (refdrv bench: group loads of kit units, VREF through 100 ohm) | schematic | extracted |
|---|---|---|
| worst plate error 8 ns after enable or a D flip | 0.0001 / 0.0001 / 0.0318 mV (`signoff sim ... --schematic`, commit 50698c6, before the dummy legs grew) | at most 0.0139 mV (ss_cold; CI run b19f2af) |
| VREF's dip after EN, tt / ss_cold / ff_hot | - | 42.9 / 33.1 / 52.6 mV, under 0.056 mV 8 ns later (`signoff run signoff/refdrv.toml`, commit 50698c6, before the dummy legs grew) |

### 11.4 The core (lumas_core)

The comparator with the shaper's switches and C_int in one cell. C_int P and
N are 2 x 34 units in columns P P N N | dummy | N N P P inside a ring of
dummy units, both centroids on the middle column: 32 a side in the columns
and the two trim units a side in dummy-row places; the dither capacitor's
5 fF twins take the middle column's two dummy-row places under their own
buses. The main pair and the residue pair's two copies are three identical
mirrored units, each with its own 1u/1u tail (a dummy clock pad mirrors the
main tail's over the axis), so TOP and INT see equal wiring on both sides.
Its own row: the extracted core decides 1 mV within 4 ns at every corner
(signoff/core.toml, with the benches' TOP loads from the drawn arrays:
30 fF a side and 21 fF from TOPP to TOPN).

| figure | schematic | extracted |
|---|---|---|
| g at tt, the running common modes | 1.959 by balance (TOP load 330 fF, 20 December 2026) | see section 7 |
| 1 mV decision at ss_cold | 1.15 ns (20 December 2026) | 1.93 ns (comparator bench, `signoff sim`, commit 7b6b4cc) |
| energy a decision at tt | 262 fJ (20 December 2026) | 462 fJ (CI run e94f736) |

![lumas_core layout](img/lumas_core_layout.png)
![lumas_cdac layout](img/lumas_cdac_layout.png)
![lumas_sampler layout](img/lumas_sampler_layout.png)
![lumas_refdrv layout](img/lumas_refdrv_layout.png)

(layout/plot_layout.py from the GDS that each block's script writes.)

## 12. Controller: logic bench and flow

CI run e94f736 (commands `bash tests/logic.sh` and `bash flow/run.sh` as
signoff benches); RTL in Icarus, and the routed netlist.

- Logic bench (tests/logic_tb.sv, Icarus, RTL): the controller around the
  model checks every frame's code against the loop's expected code (DC at
  five codes, a full-scale ramp, a sine), power-down entry in each of the
  16 slots (no DVALID from a cut frame), wake to the plain SAR code from a
  preloaded integrator at two release phases, and over-range; for the
  modes, NS = 0 frames (SHARE never high, CLEAR high through every frame,
  the plain SAR codes), DTH's edges at s1, s3 and s13 and its u[n-1], u[n],
  u[n-1] states, DTH = 0 in power-down, with DITHER = 0 and through the
  first frame after wake (four dithered wakes to the plain SAR code), the
  LFSR's bits (4894) against the recurrence b[n+23] = b[n+5] xor b[n]
  across wakes, a DITHER = 0 burst and a reset, and mode pins changed
  while running taking effect only at the next wake; 8127 frames. The
  reset test (tests/reset_tb.sv) fails on any unknown output after reset,
  each case in another mode. Row logic_bench: 0 failures. tests/ctrl_tb.sv
  (`make rtl-test`) checks SHARE, CLEAR and DTH slot by slot in each mode:
  27,287 checks.
- Flow (flow/run.sh, doc/flow.md): the stock OpenROAD-flow-scripts for
  ihp-sg13g2 at 25 ns, CORNERS slow fast, 5% derate; OUTP and OUTN get a
  minimum input delay of 0.39 ns from CLKC's fall (the comparator's fastest
  reset, ff, 1.32 V, -40 C; second review, case 2), NS and DITHER are
  static inputs (a cycle's bound, no hold check), DTH is constrained as
  DP/DN, and hold is judged again with the fast library alone (review D4).
  Setup slack 0.60 ns, hold slack 0.11 ns, no route violation; 367 cells
  (65 flops; the modes added 28 flops and 141 cells), 5879 um2 of cells.

## 13. Power and area

| item | value | from |
|---|---|---|
| VDDA, -3 dBFS at 5 MS/s, tt | 19.44 uW | extracted (power bench, CI run bfa6c82) |
| VREF, same | 4.71 uW | extracted |
| total of the specification's row (VDDA + VREF) | 24.1 uW (limit 30; 18.4 in CI run e94f736 with the arrays, sampler and drivers as schematics, 17.0 in CI run d85a80f before the dither legs and the larger comparator tails) | extracted |
| VDDA in power-down, ff_hot | 0.556 uA (limit 1; 0.521 in CI run e94f736) | extracted |
| VREF in power-down (VCM divider) | 0.63 to 1.53 uA | extracted |
| controller on VDDD | not simulated (RTL co-simulation) | |
| drawn blocks: core / arrays / sampler / drivers | 5699 / 3036 / 2495 / 4571 um2, 15,801 in all (section 11) | layout |
| controller, routed | 5879 um2 of cells, 24455 um2 die (doc/flow.md) | routed |
| the macro, assembled | not drawn (signoff/pending, macro_assembly) | |

Power is judged in the specified mode (DITHER = 0: the dither plates do not
move). With DITHER = 1 each plate moves at most three times a frame: about
0.1 uW for both (5 fF x 0.81 V^2 x 3 x 5 MHz a plate; an estimate, not
simulated).

## 14. Cost of the checks

doc/ledger.md: each bench's runs, simulated time, converter microseconds
and CPU-seconds in the CI run. CI run b19f2af took 67 minutes on 8 cores
(28,946 CPU-s of runs) and 191.1 microseconds of whole-converter
simulation, as many as CI run e94f736 (41.1 minutes, 18,445 CPU-s) with
the core alone drawn. Side by side on one machine, the drawn arrays cost
nothing (the sine deck at tt, 0.96 times the schematic arrays' CPU), the
drivers' extraction about 10% and the sampler's about 5% (benches/demo.sp
at tt); the rest of the rise is not yet explained (doc/ledger.md, section
4). The sine deck's limit is 130 minutes. A 2-core machine would not
finish this run within CI's 120 minutes (signoff/pending,
ci_time_two_cores).

## 15. Modes: plain SAR and high-pass dither

Two static pins, read while powered down and held through a burst; the
specification's rows are all judged in the default mode (NS = 1, DITHER =
0).

| NS | DITHER | mode | what changes |
|---|---|---|---|
| 1 | 0 | first-order shaping, as specified (the default) | nothing |
| 0 | 0 | plain SAR | SHARE stays low and CLEAR high in every frame: v = 0, y = Q(x) |
| 1 | 1 | first-order shaping with high-pass dither | d[n] = u[n] - u[n-1] enters every decision of frame n, not its residue |
| 0 | 1 | plain SAR with the same dither | not judged (no row) |

Dither. y = Q(x + g v + d), r = x - y: the dither leaves through the NTF
with the quantisation error. u = +-1/4 LSB from one bit a frame of a 23-bit
maximal-length LFSR (x^23 + x^18 + 1), reset to a fixed seed by RST_N only,
so bursts do not repeat one sequence; d is -1/2, 0 or +1/2 LSB with a
spectrum that vanishes at DC. A 5 fF cap_cmim on each TOP (lumas_cdac, port
DB) is driven rail to rail by a leg of lumas_refdrv, P and N complementary
(P at VREF when DTH = 1). The plates hold u[n-1] through track and
sampling, move to u[n] with the drivers after the top-plate gates have
opened at s3, and return to u[n-1] at s13, so TOP holds x - y when SHARE
opens. In power-down, with DITHER = 0 and through the first frame after
wake DTH = 0: the legs are driven in every state and the first code after
wake is the plain SAR code (review M1, M4). C_int carries a 5 fF twin a
side, so a stays where it was (review M3).

The comparator's large-signal range (review C5). With dither the filter
output |g v + d| reaches 2.2 LSB, where the main pair compresses; the model
takes the comparator's trip characteristic (13 points out to 2.6 LSB of
filter output, the mismatch deck's searches at the corner's running common
modes) in place of a constant g.

Model, CI run bfa6c82 (same records, window and bins as sndr_model; DC sweep
across code 16's LSB, 15.5 to 16.5 in 0.01-LSB steps, mean of 4032 codes
after 64):

| figure (model) | tt | ss_cold | ff_hot | limit (own row) |
|---|---|---|---|---|
| default: SNDR at 9.995 kHz / worst of the eight tones (other tones fall under 54 dB: section 8) | 59.08 / 55.08 dB | 59.18 / 55.22 dB | 58.97 / 55.01 dB | sndr_model 54 dB (9.995 kHz) |
| NS = 0 (plain SAR): SNDR at 9.995 kHz | 46.55 dB | 46.51 dB | 46.56 dB | printed |
| DITHER = 1: SNDR at 9.995 kHz | 56.54 dB | 56.51 dB | 56.42 dB | sndr_dither_db, 54 dB |
| DITHER = 1: worst of eight tones (at) | 56.08 dB (32.9 kHz) | 56.11 dB (32.9 kHz) | 56.07 dB (0.99 kHz) | sndr_dither_worst8_db, 54 dB |
| DITHER = 1: worst DC mean error over the sweep | 0.0118 LSB | 0.0114 LSB | 0.0127 LSB | dc_dither_err_lsb, 0.05 LSB |
| DITHER = 0: worst DC mean error over the sweep | 0.1500 LSB | 0.1500 LSB | 0.1495 LSB | printed |
| dither step dth (benches/dstep.sp, ideal 0.5) | 0.5156 LSB | 0.5134 LSB | 0.5180 LSB | |
| g at 5 mV on INT / chord g at 2.2 LSB of filter output | 2.012 / 2.093 | 2.004 / 2.155 | 1.981 / 2.032 | comparator_g 1.9 to 2.1 (5 mV) |
| main pair's fitted tanh scale | 6.20 LSB | 4.54 LSB | 8.17 LSB | |

The ideal loop (a = 0.5, g = 2, constant) gives 56.3 dB, 56.0 dB and
0.016 LSB with dither and 0.16 LSB without. The trip characteristic raises
g at large filter outputs (chord 2.16 at 2.2 LSB at ss_cold); the rows are
judged by the model with the measured characteristic itself, and they hold
at every corner, so the comparator was not linearised. The tanh scale is a
summary: it fits the main pair as a tanh with the residue pairs linear
(benches/model_trip.py), so it reads 4.5 LSB at ss_cold where the review's
estimate, from three chords, was about 3; it is not compared with the
review's 2.4 LSB collapse point, which assumed another convention.

![SNDR against level and frequency, each mode](img/model_modes_sndr.png)

![DC transfer with and without dither](img/model_modes_dc.png)

(`python3 tools/plot_model.py` on CI run e94f736's output at tt, the command
behind `make plots`, before the arrays, sampler and drivers were drawn, not
made again; model, with that run's parameters, and on the DC
plot the dc rows' two transistor points from the same run, each shown at
its own place within an LSB: 8.3 at 16.3, 23.7 at 15.7.) Without dither the
mean code stays flat over a third of every LSB (0.15 LSB error, a dead band
of about 19 mV differential); with it the error stays under 0.016 LSB. The
maximum stable input level is -0.25 dBFS in every mode: the codes clip at
full scale and the loop does not run away (the level sweep's SNDR falls
only by clipping).

Short transistor runs at tt (CI run bfa6c82; every analog block extracted,
the controller co-simulated):

| figure | value | limit (own row) |
|---|---|---|
| NS = 0: codes unequal to the plain SAR code of their own sampled input, of the 12 judged (benches/ns.sp, 2.5 us) | 0 of 12 | ns_differ, 0 |
| DITHER = 1 from power-down, INT preloaded, input 7.7: first code after release against the plain SAR code (benches/dither.sp, 2.55 us) | 0 (code 7 if dithered) | dither_first_code, 0 |
| dither's differential step of TOP at EN against half the array's LSB step at TOP (42.74 mV), worst of the dithered frames | 3.25% (0.14% in CI run e94f736, the arrays as schematics) | dither_step, 10% |
| TOP's common-mode move across EN's and s13's plate moves | 0.205 mV | dither_cm, 1 mV |
| codes unequal to the model's (doc/params_tt.txt, fed the run's sampled inputs and pin history) | 0 of 11 | printed |

Circuit figures of the dither plates (CI run bfa6c82; frontend bench, the
sampler, drivers and both arrays extracted):

| figure | tt | ss_cold | ff_hot | limit (own row) |
|---|---|---|---|---|
| plates move after the top-plate gates open at s3 | 3156 ps | 5141 ps | 2207 ps | frontend_dither_delay, > 0 |
| plate's distance from its rail at the first CLKC rise (and at SHARE after s13) | 1e-5 % | 7e-5 % | 0.0015 % | frontend_dither_settling, 1 % |
| TOP's common-mode step from the plates' move | 0.021 mV | 0.020 mV | 0.022 mV | frontend_dither_cm, 1 mV |
| TOP's differential step (half the array's LSB step) | 22.63 mV | 22.95 mV | 22.26 mV | |
| dth: the plates' step against the B0 group's (benches/dstep.sp, model bench) | 0.5156 | 0.5134 | 0.5180 | ideal 0.5 |

CI run bfa6c82; the differential step is the frontend bench's, whose
arrays carry no comparator or shaper on TOP. With the drawn arrays the
dither plate weighs 0.513 to 0.518 of the B0 group (0.500 to 0.502 as
schematics): the dither capacitor's own wiring and its corner place in
the ring add about 3% to its coupling to TOP; the model takes the
measured dth.

The dither plates' move at s1 reaches the input 25 ns before sampling:
the input settling error at ss_cold reads 0.248 mV against 0.143 mV without
it (row frontend_input_settling, limit 1 mV), about 0.0015 LSB of sampled
error, with the sign of u[n-1] - u[n-2].

## 16. Not measured, and limits

- The macro is not assembled: the four drawn blocks and the routed
  controller are not placed and wired together, and the routes between
  them are estimates (cells/lumas_adc.spice). The crossed corners (section
  9) were not run again with the arrays, sampler and drivers drawn.
- The drawn blocks' own rows are nominal at three corners; mismatch on the
  drawn arrays is judged by the dacratio rows (30 samples at ss_cold), and
  the sampler's and drivers' mismatch not at all. Antenna and density
  rules were not run. The refdrv block bench loads each plate with its
  units alone; the drawn plates' wiring is in the frontend bench.
- Noise is a .noise estimate (section 8); no transient noise.
- The controller's own power on VDDD and the routed controller's delays in
  the converter runs (they co-simulate the RTL with 100 ps output delays).
- The modes are judged on the model at every corner and on transistors
  only by the two short runs at tt (section 15); NS = 0 with DITHER = 1 has
  no row. Power with DITHER = 1 is an estimate.
- The model's yield draws a constant g a sample, not the trip
  characteristic; the model does not carry INT's 0.4% coupling from TOP
  between shares (review C4).
- The converter decks start with VCM about 110 mV high: at the operating
  point the bottom plates are undriven, and VCM settles through its divider
  over about 0.3 us (651 mV at 2.5 us at tt; notes/failures.md). The first
  frames of every deck see it; the dc and sine rows discard their first
  conversions, and the wake and dither runs' first releases meet it with
  the first code still the plain one.
- The first wake after power-up (section 5) was run at ss_cold alone,
  for two inputs and two waits.
- The sine deck at ff_hot stopped once with 'timestep too small' at an LSB
  decision (CI run of 2a98f0e), deterministic for that netlist, not seen
  since the comparator's tails changed (notes/failures.md).
- The comparator's offset sigma (11.2 mV) and its energy (462 fJ at tt)
  miss the stretch row and the architecture's budget; CI's CPU time would
  not fit a 2-core machine (signoff/pending).
