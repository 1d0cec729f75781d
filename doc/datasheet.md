<!-- ==========================================================================
     datasheet.md: LUMAS datasheet, preliminary
     ========================================================================== -->
# LUMAS datasheet (preliminary)

5-bit differential SAR ADC with first-order fully passive noise shaping,
IHP SG13G2, sg13_lv devices. Preliminary: every figure below is from
transistor-level simulation of the schematic netlists with estimated wire
loads (no drawn layout yet), or is marked as not measured yet. Each names its
run.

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

## 3. Frame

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

## 4. Power-down and wake

PD high: after the synchroniser the frame in progress is cut (no DVALID), the
comparator's clock stops low, the top plates and integrators are held at VCM
(TOPSW = CLEAR = 1) and every bottom plate is driven to the mid-scale code
(mean level VREF/2 per array), so that nothing has to recharge at wake. VCM
stays up, fed from VREF. After PD falls, the first frame starts at the rising
edge after the synchroniser with the integrator cleared through its track:
the first code is the plain SAR code of the input.

## 5. Performance

From the CI run of commit c157429 (`signoff run signoff/lumas.toml` through
`.ci/run` in a clean clone): transistors, schematic netlists with estimated
wire loads, the controller co-simulated. No figure here comes from the model
or an extracted layout yet.

| parameter | tt (1.2 V, 27 C) | ss_cold (1.08 V, -40 C) | ff_hot (1.32 V, 125 C) | limit |
|---|---|---|---|---|
| DC error at code 8.3 / 23.7 (mean of 32 codes) | 0.0125 / 0.0125 LSB | 0.0125 / 0.0125 LSB | 0.0125 / 0.0125 LSB | 0.25 LSB |
| -3 dBFS sine, rms error of 8-code averages | 0.0524 LSB | 0.0544 LSB | 0.0569 LSB | 0.15 LSB |
| shaper a / pole 1 - 3a | 0.4954 / -0.486 | 0.4939 / -0.482 | 0.4952 / -0.486 | pole -0.59 to -0.41 |
| integrator step at zero residue | 0.0002 LSB | 0.0002 LSB | 0.0007 LSB | budget 0.02 LSB |
| comparator: 1 mV decided in | 0.71 ns | 1.08 ns | 0.63 ns | 4 ns |
| comparator g at the converter's common modes at tt (0.657 V TOP, 0.663 V INT) | 1.961 | 1.966 | 1.961 | budget 2.0 +- 0.1 |
| comparator energy a decision | 238 fJ | 165 fJ | 365 fJ | budget 100 fJ (missed) |
| comparator output reset after CLKC falls | 0.57 ns | 0.83 ns | 0.44 ns | (hold budget for the flow) |
| wake: cycles to the first code (release 0.3 ns after / before an edge) | 9.995 / 9.02 | 9.995 / 9.02 | 9.995 / 9.02 | 16 |
| VDDA current in power-down | 0.0035 uA | 0.0003 uA | 0.458 uA | 1 uA |
| VREF current in power-down (VCM divider) | 0.90 uA | 0.65 uA | 1.56 uA | budget 2 uA |
| power from VDDA + VREF, -3 dBFS, 5 MS/s | 9.83 + 2.67 = 12.5 uW | | | 30 uW (tt) |
| input 1 LSB beyond full scale: codes / recovery | 0 and 31 / 2 conversions | same | same | 2 conversions |
| input settling error at the sampling instant (0.55 / 0.35 V input) | 0.017 mV | 0.125 mV | 0.014 mV | 1 mV |
| sampled-charge error, input-referred (0.2 V differential) | 0.65 mV | 0.34 mV | 0.84 mV | 2.8 mV (0.05 LSB) |
| bottom-plate error 8 ns after enable | 0.0002 mV | < 0.0001 mV | 0.032 mV | 2.8 mV |
| break-before-make: sample / enable / track | 415 / 791 / 353 ps | 669 / 1366 / 601 ps | 295 / 506 / 234 ps | > 0 |

Comparator offset sigma at 1.08 V (30 mismatch samples, tt models):
10.4 mV, against the stretch row's 8 mV (inputs at the converter's common modes at tt).

![codes against input, -3 dBFS sine, tt](img/sine_tt.png)

The plot shows each code against the input at its own sampling instant
(CI run c157429, sine bench, tt, schematic netlists).

## 6. Not measured yet

- SNDR against frequency and amplitude, the worst of eight tones and the
  0.53 kHz figure: they come from the real-number model, a later issue.
- Noise (a .noise estimate of the comparator and kT/C): later issue.
- Extracted layout: the drawn core is a later issue.
