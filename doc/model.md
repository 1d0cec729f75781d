<!-- ==========================================================================
     model.md: the real-number model and its benches
     ========================================================================== -->
# The real-number model

## 1. Equations

`model/lumas_analog.sv` models the analog core at the controller's ports,
in input LSB (56.25 mV differential), x = 0 at 0 V differential:

    sample (TOPSW falls):  xs   = x + n_ktc;  us = DTH
    compare (CLKC rises):  OUTN = xs + h(v) + off + n_cmp - dth (DTH - us) > T[c]
    share (SHARE falls):   v    = (1 - a) v + a (xs - D[k] - dth (DTH - us)) + delta
    clear (CLEAR high):    v    = 0

c is the trial code on the P plates at the decision, k the final code. h(v)
is the comparator's trip characteristic: the TOP input, in input LSB, at
which the main pair cancels the residue pairs' weight on the state v (g v
for linear pairs), read from a table (H lines) linearly between its points
and along the outer points' chords beyond them (section 2). dth is the
levels' step for the dither plates' DTH 0 -> 1 (0.5 ideal). The
controller's RTL (rtl/lumas_ctrl.sv) runs the search and the modes (NS = 0:
SHARE low and CLEAR high in every frame; DITHER = 1: DTH from its LFSR), so
the model's codes pass through the same SAR register as the transistors'.
n_ktc and n_cmp are seeded Gaussian draws (xorshift32 with Box-Muller, the
same in Icarus and Verilator). The comparator decides 1 ns after CLKC rises and resets 0.4 ns
after it falls.

## 2. Parameters: block runs at the corner

`benches/model.py` is the model bench, a signoff command with the blocks
lumas_core (extracted), lumas_sampler, lumas_cdac and lumas_refdrv; its
steps read as block runs (benches/model_blocks.py, the characteristic in
benches/model_trip.py), the model, and the analysis (the modes' sweeps in
benches/model_modes.py). At each corner it runs, one ngspice thread each and
at most three at once:

| run | deck | gives |
|---|---|---|
| agree_8p3, agree_23p7 (side by side) | benches/agree.sp | the transistor codes at 8.3 and 23.7 (8 conversions from reset: 2 settling, then two periods of the loop's three-code pattern), and TOP's and INT's common modes 2 ns before each decision |
| levels (beside them) | benches/levels.sp | the whole converter with the controller reading forced decisions and the comparator in reset, 35 frames: TOPP - TOPN before SHARE for every final code k at its own centre (D[k]), before each CLKC rise for every trial code c (T[c]), and code 16 at -1 and +2 LSB (top-plate volts per input LSB) |
| gmatch | benches/mismatch.sp | g and the offset, from binary searches on a running 40 MHz clock with INT at +-5 mV, at the common modes of the agreement runs (its DAC readout is not used here) |
| trip_0 .. trip_9 | benches/mismatch.sp | the trip characteristic: search A's TOP trip with INT at +-vi0 for five vi0, set from the top-plate LSB so that g v = 0.7, 1.3, 1.8, 2.2 and 2.6 LSB at g = 2 (review C5) |
| dstep | benches/dstep.sp | dth, the levels' step for DTH 0 -> 1 (dth_lsb) |
| share | benches/share.sp | a and the zero-residue step delta, at those common modes |
| noise | benches/noise.sp | .noise estimates of kT/C and of the comparator |
| decide | benches/decide.sp | the comparator (TOP behind 10 kohm, 40 MHz) through 60 decisions from -4.5 to +4.5 mV at the converter decks' tolerances and step (benches/numerics.inc): the decisions on the wrong side of the threshold, and the farthest of them (decide_inverted, decide_band_lsb), 10 to 14 CPU-s |

The levels run reads the DAC behind the reference's 100 ohm source, with
the sampler's gain and pedestal, so code-dependent reference droop and the
input path's nonlinearity at each code's centre are in D[k] and T[k]
(second review, case 1); the bench prints their rms deviation from a straight
line, dac_inl_rms_lsb, against the 0.01 LSB budget. The input pedestal and
gain are folded into the levels as well (review R5): D[k] is the input at
which code k's residue is zero.

The trip characteristic. Search A of benches/mismatch.sp finds, with INT
held at vi0, the TOP differential vt above which OUTP wins (0.03 mV steps;
a negative vi0 mirrors both searches). The share leaves -s_in v on INT (it
puts TOP's s_in (D[k] - x) there), and the model decides OUTN for
xs + h(v) + off > T[c] with TOP at s_in (T[c] - xs), so each run gives the
point

    v = -vi0 / s_in,    h = (vt - vos) / s_in

with vos the gmatch run's offset (its trip at INT = 0) and s_in the top-plate
volts per input LSB from the levels run. The gmatch run's two searches give
the points at INT = +-5 mV; with (0, 0) the table holds 13 points (the model
takes 16). The bench prints the points, the chord g = 2.2 / v at
h = +-2.2 LSB (g_chord_2p2_pos, _neg, and the larger as g_chord_2p2), and
the fitted tanh scale of the main pair (tanh_scale_lsb, with tanh_g0): the
least-squares fit in v of

    g0 v = S tanh(h / S)

over the table (the main pair's output S tanh(h/S) against linear residue
pairs), S in input LSB. The model takes the table in place of g; g (the
5 mV chord, row comparator_g) stays in the file for the pole's figure.

Noise: ngspice has no periodic noise analysis and its devices are silent in
transient. kT/C is the integrated noise of TOPP - TOPN in track (1 kHz to
1 THz); the comparator's is the input-referred noise of one main-pair device
at the start of integration over a 1 ns integration's noise bandwidth
(500 MHz), times sqrt(6) for the six devices of both pairs. Both are
estimates and the bench says so; the model applies them as draws.

## 3. Figures

The bench prints, at every corner:

- sndr_db (row sndr_model): -3 dBFS (16 x 10^(-3/20) LSB) at bin 131 of a
  65536-point record, 9.995 kHz, after 16 settling conversions; rectangular
  window (the record is coherent), the signal in its own bin, DC (bin 0)
  excluded, bins 1 to 524 (40 kHz) counted.
- agree_lsb (row model_agreement): the larger of |model mean - transistor
  mean| over conversions 3 to 8 at 8.3 and 23.7, both from reset (a cleared
  integrator) and noise-free; the codes of both are printed.
- decide_inverted, decide_threshold_lsb, decide_band_lsb (no row): the
  decide run's decisions against its threshold. Without the step held
  through each decision the converter decks inverted decisions within
  0.09 LSB of a threshold, and the sine deck's codes at ff_hot with them
  (review B4, notes/failures.md); the model is checked against transistor
  codes only as far as this figure is 0.
- g (row comparator_g, 1.9 to 2.1): the gmatch run's g at the common modes
  that the agreement runs measured at this corner (review B2).
- cm_top_v, cm_int_v and cm_deck_err_mv (row running_cm_ss_cold, 3 mV, at
  ss_cold): the running common modes, and the larger distance of them from
  benches/running_cm.inc, which the decks that hold TOP and INT from
  sources take where no run of their own gives them (review B2).
- With no row (review R3, R2): sndr_worst8_db, the worst of eight tones at
  the prime bins nearest 1 to 38 kHz; sndr_0p53k_db at bin 7 (0.534 kHz);
  sndr_plain_db, the shaper off (g = 0, a plain SAR, same parameters); a,
  the loop pole 1 - a(1 + g), offset, delta, the noise figures in LSB.
- The modes, same parameters, records, window and bins (the project's own
  rows sndr_dither_db, sndr_dither_worst8_db, dc_dither_err_lsb):
  sndr_dither_db and sndr_dither_worst8_db with DITHER = 1 (at least 54 dB);
  sndr_ns0_db with NS = 0 (the controller's plain SAR; beside
  sndr_plain_db); dc_dither_err_lsb (at most 0.05 LSB) and
  dc_plain_err_lsb, the worst |mean code - input| over code 16's LSB,
  inputs 15.5 to 16.5 in code units (x = 0 to 1 LSB, 0 to 56.25 mV
  differential) in 0.01-LSB steps, each the mean of 4032 codes after 64
  from reset (benches/model_modes.py), and the inputs where they fall
  (dc_dither_worst_code, dc_plain_worst_code). The Icarus build checks the
  first 4096 codes of the dithered record as well as the row's.
- g_chord_2p2, tanh_scale_lsb and the trip points (section 2), dth_lsb.

The 65536-point records run on the Verilator build of the model (`make
model`, build/model/lumas_model); the Icarus build converts the first 4096
codes of the row's record in every run, and the bench fails unless both
agree code for code (1.5 s against 21 s for a record).

## 4. Yield

`benches/yield.py`, 200 samples at tt and 1.08 V (row model_yield_52db,
stretch): each sample simulates its own mismatch draw in one short deck
(benches/mismatch.sp: offset and g from two binary searches on a running clock, the DAC's capacitor
ratios from a charge readout), builds the levels from those ratios, and runs
the model on the row's coherent 65536-point record (review D2, D5).

## 5. Outside CI

- `make plots RUN="CI run ..."`: the model spectrum with the shaper on and
  off, SNDR against amplitude and frequency, and the yield histogram, from
  the run in build/signoff/lumas (doc/img/model_*.png); for each mode
  (NS = 0, the default, DITHER = 1) SNDR against level (-40 to +2 dBFS)
  and frequency (24 tones at -3 dBFS) and the maximum stable level
  (model_modes_sndr.png), and the DC transfer from 14.5 to 17.5 in code
  units with and without dither (model_modes_dc.png). The maximum stable
  level is the highest level up to which the SNDR has stayed within 6 dB of
  the sweep's best at every level from the best one up.
- `make demo`: the model with the committed parameters doc/params_tt.txt
  (the model bench's params.txt at tt; its first lines name the run) fed
  the sampled inputs of a 16-conversion transistor run, from reset and
  noise-free, its codes printed beside the transistors'; then its spectrum
  with the shaper on and off (tools/demo.py, build/demo/).
- `make model-vs-sine RUN="..."`: the model fed the inputs of the transistor
  sine run at CORNER, from reset and noise-free; the share of codes it
  reproduces exactly, and both error spectra (doc/img/model_vs_sine.png).

## 6. Code for code against the sine run

`make test` ends with `make sine-agreement` (tools/model_vs_sine.py): at tt,
ss_cold and ff_hot, the model with the model bench's noise-free parameters
converts the 137 sampled inputs of the sine bench (codes.txt) twice, from
reset:

- forced: `+force=FILE` gives the model the transistor code of each frame,
  which its share uses for k, so v[n+1] = (1 - a) v[n] + a (x[n] - D[y[n]]) +
  delta with y the transistor codes; code n is then the model's own search
  on x[n] and that state;
- free: the model's own codes feed its state.

It prints the share of codes equal in each, and each miss: the index (codes.txt's
n), the input, both codes, and z, the model's margin (xs + h(v) + off - T[c])
at the first decision where the two codes part, from the model's trace
(`+trace=FILE`, a line a decision). A missing or garbled record at any corner
fails; tests/test_vs_sine.py checks each figure on records with known answers.

Not in the model (review C4, notes/failures.md): in the converter INT
floats between shares and follows TOP's differential at about 0.4% (tt,
the agreement runs), so a close decision weighs the state by g/(1 + 0.004 g)
rather than g; at tt that accounts for two of the four forced misses.
