# Design failures

Each failure met while designing LUMAS, with its cause and fix. Newest last.

## Whole converter at typical (first cut)

- **Transmission gates near mid-rail at ss_cold.** A 1u + 1u gate at L = 0.13 um
  and 1.08 V, -40 C measured 18.6 kohm at 0.45 V, 184 kohm at 0.55 V and
  27 kohm at 0.65 V (operating point, ss models). Cause: the NMOS and PMOS
  thresholds add up to nearly the supply there. Fix: VCM at 0.65 V, the top
  of the range the plan allowed, where the top-plate, SHARE and CLEAR gates
  conduct; input gates sized per unit (0.6 um + 0.6 um) for the 0.55 V worst
  point.
- **Power-down leakage of the sampler and reference drivers.** 0.54 uA from
  VDDA at ff_hot in the first cut. Cause: logic PMOS at L = 0.13 um leak about
  15 nA/um at 125 C. Fix: logic PMOS at L = 0.2 um (about 4 nA/um) and narrower
  logic; 0.24 uA for the two blocks.
- **Reference drivers enabled too soon after the input gates opened.** 105 ps
  at ff_hot once the sampler's delay chain had grown. Fix: the driver's
  EN-delay loads from 10 fF to 20 fF; 506 ps.
- **Dummy-plate short settled at 0.47 V.** Cause: the 1u + 1u short gate's
  channel charge lands on the two 10 fF dummy plates. Fix: 0.5u + 0.5u, now
  about 0.46 V; the shift is common mode (equal on both sides).
- **VCM 150 mV high after wake.** With every bottom plate at VSSA in
  power-down (the plan's state), the first track moves each array's plates to
  the input common mode, 0.45 V x 320 fF a side, and that charge flows into
  VCM (1 pF, fed through about 100 kohm): VCM read 0.80, 0.74 and 0.71 V at the
  first three samples at tt. Fix: in power-down the controller holds the
  plates at the mid-scale code (P data 10000, dummy at VSSA; N data 01111,
  dummy at VREF), whose mean level per array is VREF/2; VCM then stays within
  0.3 mV.
- **Operating point failed in every converter bench.** The controller's
  outputs reach ngspice only after its first event, so at the operating point
  every logic net is 0: TOP and INT float (only gates, capacitors and
  junctions) and the operating point ends in NaN. Fix: the bench harness sets
  .ic on TOPP, TOPN, INTP and INTN at VCM, where the power-down state that
  follows within 0.15 ns holds them.
- **Converter runs too slow for CI.** 2.1 us of conversion took 137 s at
  reltol 1e-4 (ngspice also cuts trtol to 1 when XSPICE devices are present).
  Fix: reltol 3e-4 and xtrtol 7 in the sign-off configuration.
- **Bridge and co-simulation delays of 1 ns.** XSPICE's adc_bridge, dac_bridge
  and d_cosim default to 1 ns, which gave 2 ns from a controller input to its
  outputs. Fix: 10 ps input bridges, 100 ps for d_cosim's delay (standing for
  the flops' clock-to-output time) and 100 ps output edges, set in
  benches/ctrl_cosim.inc.
- **Comparator decided on nothing (first cut, a textbook double tail).**
  With fast preamplifier tails (2u/0.13u) FP and FN both reached 0 V within
  0.1 to 0.5 ns, before the latch had regenerated, and the latch decided on
  its own mismatch: -130 mV offset in one mismatch sample, and the offset
  bench's bisection ran to its +-60 mV limits even without mismatch at tt,
  1.08 V. Fix: a weak clocked tail (0.15u/0.5u) slows the integration so that
  the preamplifier builds a gain of 2.2 to 2.6 on TOP before the latch acts.
- **Comparator offset above the 8 mV stretch row while the first cut was
  tuned** (offset bench, 30 samples at tt, 1.08 V): slower tails alone
  19.9 mV; larger pairs and latch devices at L = 0.26 um 11.2 mV; wider latch
  release devices 10.3 mV, at 238 fJ a decision, over the 100 fJ budget.
  A second design (the items below: decision-gated weak tails, a PMOS-input
  latch) reached 7.26 mV at 85 fJ in its own benches, but failed in the
  converter (next item), so the first cut stays, and the stretch row stays
  unmet at 10.3 mV.
- **The second comparator design failed in the converter.** On the whole
  converter (CI run of this issue): dc err_lsb 0.27 (tt) and 0.49 (ff_hot)
  at code 8.3, against 0.0125 with the first cut; the codes at tt stuck at 8
  instead of the 8, 9, 8 pattern that the loop gives for 8.3, at 23.7 they
  cycled 23, 26, 21, 24; the first code after wake was 7 (17.995 cycles).
  Its own bench had measured g = 1.93 by balance at equal common modes, but
  its weak tails make each pair's current follow its own common mode: at
  ss_cold, TOP 0.55 V with INT 0.75 V gave g = 2.85, and the reverse 1.32.
  Cause not isolated yet; its design notes are kept below for the next try.
- **Large input devices kicked FP/FN above VDDA and cost energy.** Their
  channel charge, drawn from FP/FN, lifted them up to 0.3 V above VDDA and
  cost about 31 fJ per um2 of main device. Fix: decision-gated tails (stop
  devices driven by the first output inverters), so FP/FN stop at 0.18 to
  0.28 V once the latch has decided.
- **Clocked latch tail fought the hold-low devices** while FP/FN fell slowly
  (159 fJ). Fix: a PMOS-input latch with no path from VDDA while FP/FN are
  high.
- **Latch reset from CKB fought the still-on PMOS inputs** before FP/FN had
  recharged (crowbar current). Fix: reset from CKD, an inverter after CK.
- **A switch above sourceless input devices** loaded the node between them
  and charge sharing collapsed FP/FN. Dropped.
- **Residue pair drawn as one ng=4 device against an ng=2 main pair**: the
  junction areas do not scale, g = 2.13. Fix: exact copies of the main
  device.
- **Ten-sample offset estimates misled**: seeds 1 to 10 all came out negative
  (mean -14 mV), 30 seeds gave a mean near 0. Offset is judged on 30 samples.

## Found in the review of the first cut

- **XSEEN check in the post script was blind to an unknown XSEEN.** The bridge
  shows an unknown output as vddd/2, and benches/codes.py voided a run only
  above vddd/2, so an XSEEN that was itself unknown would have passed. Fix:
  any rise above vddd/4 voids the run (the decks' own checks use 0.3 V).
- **Block budgets held by no CI row.** The sampler's and drivers' settling,
  sampled-charge error and break-before-make were measured only in a design
  bench outside the project. Fix: that bench is now benches/frontend.sp, with
  rows of the project's own at every corner.

## Corners, mismatch and the drawn core

- **CI ran past signoff's 30-minute limit on a slower machine.** The sine run
  at ss_cold (27.5 us of converter) took 20 minutes where it landed and over
  30 on another machine of the same kind. Fix: every long bench has a
  `minutes` limit at least twice what it took here (doc/ledger.md), and the
  converter's cost was cut without changing a code: reltol 1e-3 with
  xtrtol 20 took the sine deck at ss_cold from 1994 to 1148 CPU-s and the dc
  deck at 23.7 from 545 to 346 CPU-s, with the same 137 and 36 codes (both
  pairs run side by side on a machine loaded by other runs).
- **KLU did not speed up the converter.** The dc deck at tt, 7.3 us: 564 CPU-s
  with the default solver, 553 CPU-s with `klu` (same 34 codes, same load on the
  machine). Not adopted.
- **A second transient in a co-simulated deck hung ngspice.** A `tran` after
  the first one, in a deck with the d_cosim controller, never returned (a
  1 us deck with the controller alone, stopped after 10 minutes). Cause: the
  co-simulation is not restarted for a new analysis. Fix: measurements that
  need the converter's own operating point (g at the running common modes)
  run inside the one transient, on replicas.
- **Replicas read g at kicked-back common modes.** The first replica bench
  sampled TOP and INT while CLKC was high and held the value at its fall:
  0.630 / 0.613 V at tt, against 0.655 / 0.658 V when each decision starts,
  and it read g = 1.875 there. Cause: the comparator's kickback pulls its
  input nodes down through the evaluation, most on INT (twice the gate
  area). Fix: sample in the 2 ns before each CLK rise, while EN is high; g_op
  = 1.966 at tt, as the comparator bench's balance.
- **Loop vectors vanished in the frontend sweep.** Vectors made after a
  `tran` belong to that run's plot, and the next `tran` hides them ("no such
  variable"). Fix: the sweep's vectors live in the const plot.
- **Post scripts accepted garbled records.** Tests on synthetic records
  (tests/test_post.py) found that a `nan` in a record gave figures (the
  shaper's overlap read 30 ns where it was 0), that a short row, text in a
  number or a cut file ended in a traceback, that a record with two vectors
  swapped in its header gave figures, and that the wake mode printed the
  first wake's figures before failing on the second. Fix: every record's
  header, row lengths and values are checked before any figure is printed.
- **Wrong -1 mV decision in the first drawn core.** The extracted core was 2
  to 4 mV offset toward OUTP. Cause: LP/LN ran on full-height spines of
  unequal load (33 and 36 fF) and FP's spine ran beside the residue tail's.
  Fix: a mirrored latch block beside the pairs, P/N tracks of equal length,
  FP/FN spines between two VSSA spines.
- **0.3 to 0.5 mV of offset left in the drawn core.** Cause: INTP had 4.8 fF
  more to VSSA (P columns at both edges of the C_int array), INTN coupled
  0.16 fF to the main tail, and a clock track in one half coupled 0.03 fF more
  to FN than to FP. Fix: a dummy column in the middle of the C_int array, the
  CLEAR short beside inverters whose nets hold still during a decision, and
  Metal2 over every tap rail.
- **The drawn core's INT wiring lowered a to 0.471 at ff_hot** (pole -0.414,
  limit -0.41): 46 fF of wiring a side on INT against 3 fF estimated on TOP.
  Cause: the estimate on TOP left out the array's own plate wiring, which the
  drawn C_int array of the same 32 units shows at 21.6 fF a side. Fix: TOP's
  estimate in cells/lumas_adc.spice is 25 fF until the arrays are drawn
  (21.6 fF of plates, about 30 um of route); C_int is not trimmed, since the
  drawn arrays would then leave a high.
- **A 50 ps trial step biased the mismatch searches.** One sample read
  -18.43 mV of offset against -17.49 mV at 10 ps, and g = 2.052 against
  1.986; 30 samples read sigma_g = 0.069 against 0.055. Fix: offset trials at
  10 ps, g trials at 20 ps.
- **`<` inside a `let` is a redirection** in ngspice's control language: the
  search's edge check wrote a file instead of comparing. Fix: `lt`.
- **The converter's tolerances scattered the g replicas.** At reltol 1e-3 and
  xtrtol 20 the replicas' decisions at ff_hot fell either way over the whole
  +-2 mV ramp (49 flips); a replica alone showed a 15-decision band of
  alternation, gone at reltol 3e-4 and xtrtol 7. Fix: the converter decks take
  the loose tolerances from benches/converter.inc (codes unchanged), the
  shaper deck and the block benches keep the tight ones; the post script
  counts the decisions on each side of the balance, so a few alternations
  near it do not bias g.
- **The comparator bench's window ended before the extracted core reset.**
  The output reset after CLKC's second fall (38.6 ns) took longer than the
  1.4 ns left to the end of the 40 ns run at ss_cold on the extracted core.
  Fix: the run ends at 46 ns.
- **The drawn core lost the residue weight: g = 1.70 to 1.79 extracted**
  against 1.95 to 1.97 on the schematic (comparator bench, three corners),
  loop pole near -0.33. Cause: the residue pair's one shared source node
  carried 15.8 fF of wiring against 6.7 fF on the main pair's (2.4 times, not
  2), with unequal couplings to FP/FN; with weak tails the pairs' early
  current split follows the source nodes' capacitance (a schematic with
  6.7/15.8 fF added read g 0.086 low, with 7.9/15.8 fF unchanged). Fix: the
  residue pair is two copies of the main pair, each with its own tail and
  source node, drawn exactly like the main unit (sm, sra, srb within 0.5%):
  g = 1.978 / 1.991 / 1.966 extracted at tt / ss_cold / ff_hot.
- **The tails' clock spine decided +1 mV wrongly.** Joined to the N side's
  outer CK track, which ran 10 um beside TOPN and INTN, CK coupled 1.17 fF to
  INTN against 0.15 fF to INTP. Fix: the spine joins the latch's two mirrored
  clock tracks.
- **Four INT gate channels 0.44 um apart** put 16.8 fF between INTP and INTN
  and lowered the core's a to 0.4729. Fix: INT gate tracks 1.0 um apart.
- **'Timestep too small' on the extracted core at ss_cold.** The first CI run
  with the drawn core lost two converter runs at ss_cold (dc at 23.7 stopped
  at 3.99 us, the sine at 23.86 us), both 1.08 ns after a CLKC rise, in a
  decision near its threshold; reltol 1e-3 failed there with xtrtol 7 as with
  20, reltol 3e-4 passed. Cause: the comparator's source nodes float while
  it resets (only off devices reach them), and the extracted core has three
  of them. Fix: rshunt = 1 Tohm in the converter decks (under 1 nA in all):
  the same 36 codes as at reltol 3e-4, 25% faster than that.

## The model, the logic bench and the flow

- **Icarus and Verilator drew different noise from the same seed.** The
  model's first noise used $random(seed), whose sequence differs between the
  two simulators, so the Icarus cross-check of the row's record failed on
  every code with noise on (equal without it). Fix: the model draws from its
  own xorshift32 with Box-Muller, the same in both: 4096 codes equal.
- **Icarus stopped on the parameter reader.** A case statement on a string
  gave 'Net arg not a signal' in vvp. Fix: an if/else chain of string
  compares.
- **Verilator took the comparator's delays as zero.** #(t_dec) and #(t_rst)
  on variables warned ZERODLY ('assuming it can be #0'): the reset could then
  race the capture edge. Fix: fixed delays, #1.0 and #0.4.
- **The model's integrator kept a state written in power-down.** It cleared
  v on CLEAR's rising edge only, so a state written while CLEAR was already
  high survived the first frame (the logic bench's helper found it: 22
  failures with a preload in power-down). Fix: v is cleared again at the
  sampling instant while CLEAR is high.
- **The noise deck's operating point failed.** With CLEAR = 0 the integrator
  nodes had no DC path ('timestep too small' in the op). Fix: CLEAR = 1, as
  in track, and rshunt as in the converter decks.
- **The comparator noise read 35 mV rms.** The drain current was sensed
  across a 1 ohm resistor, whose own noise, referred to the gate, swamped the
  device's. Fix: a 0 V source and a current-controlled source (noiseless):
  0.48 mV rms at tt.
- **The mismatch benches started every trial from an operating point.**
  gmatch.sp and offset.sp ran each trial as a new transient from the
  operating point, where the comparator tails' source nodes sit at 0.65 V;
  in the running converter a decision follows a 12.5 ns reset, after which
  they sit at about 0.51 V. The yield deck's helper found it: the same
  balance with one clock cycle before each trial read g up to 0.02 higher
  on single samples (sigma of g over 10 samples at ss_cold 0.041 against
  0.059) and |vos| 3.6% lower. Fix: one deck, benches/mismatch.sp, with
  CLKC running at 40 MHz and a binary search held in the deck (one trial a
  cycle), serves the gmatch and offset benches and the yield; about 7 CPU-s
  a sample against 26 and 13. Its TOP load is now the converter's 350 fF
  (the old benches had 330 fF, without the arrays' 25 fF of plate wiring).

## CI time

- **A looser charge tolerance moved the codes.** To cut the converter runs,
  chgtol was raised from its default 1e-14 to 1e-13 and 1e-12 in
  benches/converter.inc: the dc deck at tt ran 1.5 and 1.8 times faster, and
  its mean codes moved from 8.3125 and 23.688 to 7.78 and 23.25 (1e-13) and
  to 6.69 and 21.66 (1e-12), far outside the 0.25 LSB rows. Cause not
  isolated; the top plates and integrators hold their charge across a frame,
  and the charge floor sets the truncation tolerance of every capacitor's
  charge. Fix: chgtol stays at its default. CI stays over its 30-minute aim
  (doc/ledger.md).
- **A longer step cap stopped the sine deck.** The code decks' step between
  edges was capped at 2.5 ns instead of tstep's 1 ns (9% fewer iterations
  over 0.8 us of the overrange deck): at tt the sine and dc decks gave the
  same codes in 5.5% and 8% less time, and the dc, wake, overrange and
  agreement runs passed at every corner, but in the CI run of 415f8dc the
  sine deck stopped with 'timestep too small' at ff_hot (9.06 us) and ss_cold
  (21.66 us), both about 1 ns after a CLK rise, while the comparator
  regenerates: row convert_corners had no value. Cause not isolated; a
  guess, not tested: the step entering a decision is then longer. Fix: the cap is back at 1 ns in
  every deck.

## Review repairs: benches

- **A stale time could pass the comparator row (review B1).** The
  comparator deck measured each of its ten copies with the same .meas
  names; a failed .meas keeps its old value, so a copy that never reset
  took the previous copy's reset time, and one still high from its first
  evaluation the previous copy's decision time. Fix: each time preset to
  1 s and checked; a copy with an output high at 25 ns, a wrong or no
  decision before CLKC falls reads the whole evaluation (12.5 ns); a copy
  that never resets leaves no reset figure. Planted fault
  tests/faults/comparator_copy_never_decides.patch (one copy's clock on
  ground): 12.5 ns at tt, no reset figure; 1.19 ns without it.
- **The track-start break-before-make timed the enable, not the
  switches (review B3).** frontend_bbm_track read ene's fall against the
  input TGs' PMOS gates (trb): 353 ps at tt, 234 ps at ff_hot. Timed on
  the driver switches' own gates (PMOS gate gp up, NMOS gate gn down
  through VDDA/2, every leg that was on), the NMOS gates fall last, 18 ps
  after trb at tt and 57 ps at ff_hot (ss_cold +56 ps): the row fails.
  Cause: gn = NOR(eneb, dd) is one inverter (eneb) behind ene; at ff_hot
  ene falls 0.27 ns after EN, eneb rises 0.18 ns later and the group-4 gn
  falls 0.11 ns after that, while gp rises with eneb. A NOR pull-down four
  times wider (0.6u) gained only 1 and 11 ps (-17.3, -45.7 ps). Fix: in
  lumas_sampler the pre-driver tr3 is NOR(tr2, tr2d), tr2d being tr2
  behind two more 10 fF-loaded inverters: the input gates' turn-on at
  track start waits two loaded stages, their turn-off at the sampling
  instant keeps its timing. Frontend bench (signoff sim, one run a corner):
  bbm_track 446 / 804 / 273 ps at tt / ss_cold / ff_hot; bbm_sample 495 /
  777 / 361 ps and bbm_enon 785 / 1384 / 486 ps (the NOR's drain load slows
  the sampling edge a little); input settling 0.143 mV at ss_cold (0.125
  before; limit 1 mV).

## The model against the extracted converter (review B4)

- **The model missed 16 of 137 codes of the ff_hot sine run.** Its state
  forced from the transistor codes (`make sine-agreement`), the model with
  its own parameters predicted 121 of 137 codes at ff_hot and 134 at tt;
  free-running, 97 and 115. Every miss lay within 0.07 LSB of a threshold
  (the model's margin z at the decision where the codes part).
- **Attempt 1: droop, DAC settling, or the levels differ with the comparator
  running.** Run: the sine deck at ff_hot again with TOP, INT and the
  comparator's preamplifier nodes saved (the same 137 codes). TOP before
  each decision lay within 0.008 LSB of T[c] - x from the levels run (no
  droop, settling or level shift); INT followed the forced state within
  0.031 LSB rms, moving by 0.0045 LSB per LSB of TOP step (the extracted
  1.9 fF between TOP and INT; a 1% gain on the comparator's main input,
  too small). Yet the decisions against the measured TOP and INT, with the
  block runs' g and offset, missed 17 of 685 (16 at the LSB decision), and
  no refit of the input's gain, g and offset left fewer than 12. Not it:
  the comparator decided against its inputs.
- **Attempt 2: comparator memory (hysteresis).** Run: the first 35 frames
  again with the latch, its tail, the residue pairs' sources and the output
  buffers saved. Before every decision each of those nodes was the same
  within 0.01 mV, so the comparator carries nothing from one decision to the
  next; the previous decision as a bias left 10 of 17. But against the
  preamplifier's differential 0.5 ns into the decision the outcome was
  inverted in a band: 15 of 15 decisions between 1.5 and 2.7 mV (0.03 to
  0.08 LSB) wrong, none below 1.35 or above 3.6 mV. A comparator that
  decides against its preamplifier in a band is not plausible: suspect the
  simulation.
- **Attempt 3: the converter decks' numerics.** Run: the comparator alone
  (lumas_core, TOP behind 10 kohm, 40 MHz) at ff_hot through 90 decisions
  from -4.5 to +4.5 mV. At the converter decks' tolerances (reltol 1e-3,
  xtrtol 20, step up to 1 ns) 11 decisions within 2.1 mV (0.045 LSB) of the
  offset came out inverted; at the block tolerances (reltol 3e-4, xtrtol 7),
  or at the converter's with the step held near 30 ps through each decision
  (benches/mismatch.sp's 1.5 GHz burst), none, threshold at 0.1 mV (the
  block runs' offset, 0.08 mV). The first 35 frames of the ff_hot sine deck
  with that burst: 14 codes changed, and the model (forced and free) then
  equals every one of the 35. Cause:
  ngspice's step grew through the latch's regeneration and resolved close
  decisions the wrong way. Fix: benches/numerics.inc holds the converter
  decks' tolerances and the burst, 2 ns from every CLK rise. With a 3 ns
  burst the whole sine deck gave the model's codes, forced and free, at
  ff_hot (137 of 137; 133 and 123 at tt, the misses within 0.014 LSB), but
  took 56% longer than none over 7.1 us; gated by CLKC, 2 ns took 8%
  longer but stopped the decide run at ff_hot with 'timestep too small' at a
  CLKC edge; 2 ns in every cycle is kept: the sine deck's first 7.1 us at
  ff_hot 15% longer (293 against 255 CPU-s), its first 35 codes the same
  as with 3 ns; the agreement deck at 8.3, ff_hot, 67 against 73 CPU-s,
  and its codes the model's (8 9 8 8 9 8 8 9, not 8 8 9 ...). The whole
  sine deck at ff_hot with 2 ns: the same 137 codes as with 3 ns, the model
  equal to all of them forced and free, 1296 s against 1076 s without the
  burst (that run on a busier machine).
  The model bench's decide run (benches/decide.sp, 60 decisions over
  +-4.5 mV, 10 to 14 CPU-s a corner) prints the inverted decisions at those
  numerics: 0 at tt, ss_cold and ff_hot; without the burst, 7 at ff_hot, up
  to 0.089 LSB from the threshold.
- **The model bench stopped in CI run b337764.** Made to require every
  corner value it reads, benches/model.py also required SIGNOFF_SEED, which
  signoff sets only for a mismatch sample: at the three nominal corners the
  bench printed no figure and rows sndr_model, model_agreement,
  comparator_g and running_cm_ss_cold had none (the other 31 rows and the
  four faults passed). Fix: the model's noise seed is the run's mismatch
  seed where there is one, else the fixed seed 1, as before; CI run
  d85a80f passed.

## Dither plates and C_int's twins

- **The twins in the middle of C_int unbalanced it by 2.3 fF.** First
  placement: the two 5 fF twins in the middle dummy column, P at y = +2 um
  and N at -2 um, four dummies removed (TopMetal1 to another net needs
  1.64 um), each twin's TopMetal2 strip over the column to its bus.
  Extracted (shaper bench, tt): INTP to VSSA 35.69 fF, INTN to VSSA
  33.36 fF (34.22 and 34.05 before), INTP to INTN 12.69 fF (11.81). Cause:
  the middle column's neighbours are both N columns; the P twin replaced
  their VSSA neighbour with INTP and the N twin with INTN itself, so N lost
  2.2 fF to VSSA that P kept. Fix: the twins take the middle column's two
  dummy-row places under their own buses (P top, N bottom): every active
  unit keeps its neighbours and each twin sees what the other sees; the
  column's dummies are tied by a TopMetal2 strap at y = 0 over four P and
  four N columns alike. Extracted: 35.99 and 35.77 fF to VSSA (a P/N
  difference of 0.22 fF, 0.17 before the twins), 11.81 fF between them,
  unchanged. The centroids part by
  0.23 um in y (0.03 in the first placement), worth 5e-5 of C_int under a
  1%/100 um gradient, under the twins' own random mismatch.
- **The first twins were off the 5 nm grid and their strips too close.**
  A 1.775 um MIM centred on a unit's centre put its corners on 2.5 nm, and
  the two TopMetal2 strips 1.8 um apart (TM2.b, 2.0): KLayout flagged 8
  MIM and 8 Vmim shapes and one TopMetal2 space. Fix: each twin's corner on
  the grid, 2.5 nm off centre, P and N mirrored (and the later placement
  has no strips).
- **The dither latch's clock slowed the drivers' turn-off.** Its first
  clock, a NOR on the drivers' own enb and ene, loaded both: the frontend's
  track-start break-before-make (drivers off before the input gates close)
  fell from 272.8 ps (CI run d85a80f) to 239.1 ps at ff_hot, and from 446
  to 403 ps at tt. Fix: EN through the latch's own two inverters and ene
  through one minimum inverter into a NAND: 261.9 ps at ff_hot, 432 ps at
  tt, 782 ps at ss_cold.

## Mode pins: logic bench, flow and short runs

- **The model failed to start in Icarus once it read H lines.** vvp
  stopped at elaboration ("$fscanf argument 3 is not assignable"), so the
  logic bench and the model's .vvp could not run at all; Verilator built
  it. Cause: model/lumas_analog.sv read the H line's two values straight
  into Hv[nh % 16] and Hh[nh % 16], array words with an expression index,
  which Icarus' $fscanf cannot write. Fix: read into two reals, then store;
  the model's codes are the same in both simulators (ideal and with H
  lines).
- **The converter decks start with VCM 110 mV high.** At the operating
  point every controller output is 0, so EN = 0 leaves the bottom plates
  where the solver puts them; the power-down state 0.15 ns later drives
  them to the mid-scale code, the step couples through both arrays into TOP
  and INT, held at VCM by TOPSW and CLEAR, and VCM reads 760 mV at 5 ns and
  settles through the divider with about 0.27 us (733 mV at 0.1 us, 663 mV
  at 1.3 us, 651 mV at 2.5 us, tt). The shortened wake deck's first release
  (1.29 us) and the dither deck's (1.09 us) meet it: the first code was
  still the plain one at tt and ss_cold, and the dither deck takes no
  reference from its first frame after release. Not mended here (every
  row's deck includes benches/converter.inc): .ic on the bottom plates at
  the mid-scale code's levels would start VCM where it settles.
- **A dither run without the dither plates reads 100%.** benches/dither.sp
  run at tt on the blocks of this branch (DTH drives only its wire load):
  the first code after release the plain one, dstep_err_pct
  100.0, the common-mode figure 0.19 mV (the method's floor: the reference
  frames' own spread) and 4 of 11 codes unequal to the model's, which
  dithers. Fix: the dither plates (branch h-circuits, merged): at tt the
  first code the plain one, the dither's step 0.14% from half the array's
  LSB step at TOP (23.40 against 23.37 mV, both signs), its common mode
  within 0.19 mV, and 11 of 11 codes equal to the model's.

## The model bench: the trip characteristic and the modes

- **The model's Icarus build stopped on the trip characteristic's reader.**
  With H lines in the model (commit a19c3a5), every Icarus run of
  build/model/lumas_model.vvp stopped before its first frame ("$fscanf
  argument 3 (a vpiConstant) is not assignable"), with or without H lines,
  and tests/test_model.py failed. Cause: Icarus takes no array word as a
  $fscanf target. Fix: the pair is read into two plain reals and stored
  (the same hunk as the logic branch's); the tests now run both builds on
  a dithered record with a compressing table and require equal codes.
- **Queued block runs read as CPU time.** The model bench first wrote
  every block run's deck, then ran them three at a time; tools/ledger.py
  times a run from its run.sp, so the last of the ten trip runs read 47 s
  against 8 s of its own and the bench 1070 CPU-s at tt. Fix: run.sp's
  time is set as its run starts; 641 CPU-s at ss_cold.
- **Review C4, one attempt: 4 of 137 forced codes at tt.** Records: the
  sine bench at tt (this branch, signoff sim, 1 thread) and the model
  bench's noise-free parameters at tt. The four misses come in mirror
  pairs about mid-scale (n 44 and 108, inputs 15.5 +- 9.48, parting at the
  fifth decision, trial codes 25 and 7; n 56 and 120, 15.5 +- 4.46, third
  decision, trial codes 20 and 12), with margins of opposite sign
  (-0.0042, +0.0051; -0.0136, +0.0144 LSB) and the state at v = -0.24 or
  +0.24 LSB: each needs a smaller weight on the state, 0.017, 0.021, 0.057
  and 0.061 below g, not an offset (even) or an input gain (the two pairs
  need 0.00045 and 0.003). Finer g: two 16-trial A searches (0.001 mV) at
  INT = +-5 mV and tt's running common modes read g = 1.9917 against the
  bench's 1.9961 (its 0.008 step); the model with it still misses the same
  4 (margins -0.0018, -0.0113, +0.0030, +0.0124). So the search step is
  not the cause. INT in the converter: in the model bench's two agreement
  runs INT does not hold through a frame as the model's v does; it follows
  TOP's differential at 0.397% (70 decisions, 0.088 mV rms left), about
  1.3 fF from TOP to INT across C_int's 330 fF (the SHARE gates' off
  capacitance and wiring, a guess). The gmatch run holds INT from a source
  through 10 kohm, so that kick has gone before each read; in the
  converter INT floats and the comparator sees INT - 0.00397 TOP, a weight
  g/(1 + 0.00397 g) = 1.976 at a close decision. With it, 135 of 137:
  n 44 and 108 agree, n 56 and 120 still need 0.032 and 0.037 less. A
  constant g from 1.876 to 1.936 reproduces all 137, which no run
  supports. Outcome: half explained (the coupling); not carried in the
  model yet. Next: the coupling measured at every corner from the
  agreement runs and carried in the model (INT = -s_in v + k TOP at each
  decision), and the third-decision pair looked at on its own.
- **Sigma of g over the row's 30 mismatch samples: 0.0645 at ss_cold,
  against at most 0.06** (CI run of 2a98f0e; 0.0535 in d85a80f before C_int's
  two 5 fF capacitors moved the draws; g 1.902 to 2.137). Cause: each pair
  copy's clocked tail (XMT1, XMT2A, XMT2B) was 0.5u/0.5u, 0.25 um2, 7.8 mV
  of Vt sigma (3.9 mV um); its current sets its copy's weight, and g =
  (A + B)/main carries about 1.2 times one tail's current sigma. Schematic
  core, the same 30 draws at ss_cold: sigma(g) 0.042 with those tails, 0.030
  with 1u/1u and 0.030 with 2u/2u (the rest is the pairs'), mean g 1.956,
  1.961, 1.968. Fix: 1u/1u tails (1 um2, W/L kept for the same current),
  drawn alike in the three units (layout/lumas_core.py, TAIL_W and TAIL_L;
  the pair block 0.5 um further right). Extracted, ss_cold: sigma(g)
  0.0258, g 1.949 to 2.059, mean 2.005. Cost: CK carries about 35 fF more
  gate, +52 fJ a decision at tt (410 to 462), ss_cold 305 to 338, ff_hot
  578 (datasheet) to 656; 1 mV decision at ss_cold 1.904 to 1.930 ns.
- **The larger main tail unbalanced ck on fp and fn.** Its gate head and
  ck pad, on the P side of the axis (the main tail is the one unit not
  mirrored), reached 0.25 um further up, over the P side's fp track: ck to
  fp 0.018 fF above ck to fn (0.010 before), and the core's +1 mV and
  -1 mV decisions parted by 37, 94, 24 ps (tt, ss_cold, ff_hot) against
  16, 50, 7 ps. Fix: a dummy ck pad (Metal1, Metal2, vias to the ck_T
  spine) mirrored below the axis: 0.003 fF, 7, 6, 12 ps.
- **The sine deck at ff_hot stopped at 16.46 us in the CI run of
  2a98f0e** ('Timestep too small', step 1.25e-21, cause unrecorded; row
  convert_corners without a value at ff_hot). The instant is about 0.6 ns
  after CLKC's rise in s12, the LSB decision, where the latch regenerates
  and the comparator's outputs cross the controller's input bridges. The
  deck rerun alone from that run's netlist (16.6 us) stopped at the same
  instant: deterministic. With itl4 = 40 (Newton iterations before a step
  is cut; default 10) it stopped at the same instant, so it is not a
  convergence limit; with reltol 8e-4 (1e-3 in benches/numerics.inc) it
  ran through. Not mended in the decks: the comparator's tails changed
  since (1u/1u, above), which moves every trajectory, and a tighter
  reltol costs every converter deck time. CI run e94f736 (the tails at 1u/1u) ran the deck through at every corner (ff_hot 0.0534 LSB).

## The drawn arrays, sampler and drivers

- **Arrays' first cut: INL 0.0059 LSB rms at tt** (group 4 at -0.0087 LSB;
  0.3 um plate gaps, a 4.2 um pitch, groups placed by centroid only). Cause:
  a unit's TOP coupling follows its four neighbours' TopMetal1: +0.037 fF a
  same-side neighbour, -0.036 an other-side one, 0 for the ring (signoff
  extract of a copy with one net a plate, not kept); 8 of group 4's 16 units
  sat beside the ring and group 0 between two N columns. Fix: a 0.22 um VSSA
  Metal5 strip between every two plates (the neighbour effect fell to
  0.026 fF) and the groups placed so that the units beside the ring are
  shared as the weights go: 0.0009 LSB rms.
- **Arrays: the dither MIMs off the 5 nm grid** (mim_drw_Offgrid,
  vmim_drw_Offgrid) at the 4.45 um pitch. Fix: corners snapped to the grid,
  P and N mirrored.
- **Arrays: TopMetal1 necks along the columns** in place of the TopMetal2
  buses took TOPP-TOPN from 21.2 to 16.8 fF, but the INL rose to 0.0015 LSB
  and P's and N's errors parted; dropped.
- **The drawn arrays moved a from 0.484 to 0.511** (share bench at tt). Cause:
  the interleaved columns' five P/N boundaries give 21 fF from TOPP to TOPN,
  which the differential share counts twice, where the 25 fF estimate had
  been to ground. Fix: C_int trimmed by two units a side in the core's
  dummy-row places; with the drawn sampler in the share bench a is 0.4994,
  0.4980 and 0.5007 at tt, ss_cold and ff_hot.
- **Sampler, first DRC.** The rhigh row at 1 um pitch left the PCells' pSD,
  nSD, EXTBlock and SalBlock shapes 0.1 um apart (pSD.b, EXTB.b, EXTB.c,
  Sal.b): one region of each over the whole row. The logic's NWell stopped
  short of its VDDA tap rail (NW.d, NW.e): extended over the rail. The
  0.15 um NMOS's dogbone put its gate 5 nm off the PMOS's, and two vias
  merged (V1.a, Metal2 off-grid): the PMOS lined up, one via a pin pair.
- **Sampler: the VCM MIM over the divider** came 0.6 um short of a wide
  plate (M5.f) and 1.1 um from a delay load's TopMetal1 (TM1.b): both moved.
- **Sampler: VCM on Metal4 beside the gate feeds** took 3.3 fF from trb, about
  4 mV on VCM at each track edge, recovering over the divider's 200 ns. Fix:
  VCM on Metal5 below the logic, 0.31 fF.
- **Sampler: TOPSW brought out 2 um from VINP** coupled 0.29 fF and failed the
  block's settling row at every corner (1.22 to 1.36 mV). Fix: a Metal3
  VSSA shield beside the VIN and VCM spines, TRACK off tsb's spine; a longer
  TOPSW track along the gate channel then put 0.2 fF on ts (0.36 mV on both
  sides): short tracks, 0.24 mV.
- **Drivers' first drawn cut: the dummy plates still moving 8 ns after EN at
  ss_cold** (964.6 mV in the block's own bench). Cause: the enable nets'
  drawn wire was about three times the estimate (ene 48 fF, eneb 51 fF,
  ene5 23 fF, eneb5 18 fF); the drivers' turn-off at ff_hot also slowed
  from 666 to 1884 ps, which would have eaten the 262 ps break-before-make
  at track start. Fix: the layout reordered (the DSH and dither outputs at
  the axis, ene and eneb a track apart) and the enable drivers enlarged
  (XME0, the ene NOR's pull-downs, XMEB, the ene5 NOR, XM5B); turn-off
  719 ps at ff_hot extracted.
- **Drivers' bench read no figure at ss_cold.** The plates floated from the
  operating point, so BP_P4 started at 0.75 V and never crossed VREF/2.
  Fix: every plate driven with the opposite code from the start. A
  measure named `dth` had also replaced the node `dth` in later reads:
  the measures now have names no node uses.
- **Drivers' DRC.** A narrow PMOS's pSD reaches 0.3 um past its active: one
  pSD over each PMOS row. An N and a P gate of one net 10 to 175 nm apart
  made merged Via1s (V1.a) and notches: one via a pair, the overlap filled.
- **The drawn plates doubled the input gates' load.** With every block
  drawn, the bottom plates carry 1.8 (group 4) to 3.5 (dummy) times their
  units' capacitance (the arrays' mesh and tracks, the P/N pairs'
  coupling, the drivers' and sampler's wiring); the dummy plate's time
  constant at ss_cold, 0.55 V input, was about 10 ns and the frontend
  row's input settling read 2.7 mV (limit 1 mV; 0.25 mV with the blocks as
  schematics). Fix: the smaller groups' input gates widened by their
  plate's ratio to group 4's (5.4, 2.8, 1.6, 0.9 and 1.1 um for groups 3,
  2, 1, 0 and the dummy): 0.47 mV. The sampler's slots grew and its VSSA
  straps moved out 1.6 um (a first build put BP_P5 too close to them).
- **The dummy plate 26 mV short 8 ns after EN at ss_cold** (frontend row
  frontend_plate_settling, limit 2.8 mV) once the drawn drivers and arrays
  met: its enable ene5 comes 1.3 ns after ene, and its 0.3u/0.15u leg
  drove 3.4 units. Fix: the dummy legs 0.9u/0.45u: 0.11 mV.
- **frontend.sp's sampled charge read 1.56 / 1.84 mV at tt / ff_hot** with
  the drawn arrays (0.61 / 0.80 before). Cause: the bench's charge sums
  took each TOP as 34.5 units to ground and had no term for the arrays'
  21 fF from TOPP to TOPN. Fix: the extracted capacitances in the sums
  (36.74 P, 36.89 N units to ground, 2.12 between): 0.078 / 0.31 mV.
- **Row running_cm_ss_cold failed in the CI run of commit 7b6b4cc**: 8.37
  mV against 3. The converter's running common modes at ss_cold moved with
  the drawn blocks from 0.660 / 0.663 V to 0.667 / 0.671 V (tt and ff_hot
  did not move); benches/running_cm.inc takes the new ones.
- **The sine deck took 64.0 minutes at ss_cold** in that CI run against its
  75-minute limit (34.7 in CI run e94f736): the limit is 130 minutes, and
  CI's cost stands in signoff/pending (ci_time_two_cores).

## The first wake after power-up

- **A release 38 ns after power-up gave a wrong first code** (benches/
  powerup.sp at ss_cold, every block extracted): 0 for 8.3 and 15 for
  23.7, with VCM at 83 mV; every first code still came within 10 cycles,
  and the wake row's runs, which start with VCM at or above its level,
  could not see it.
  Cause: VCM charges from VREF through its divider into its MIM, the top
  plates and the integrators, with about 0.83 us at ss_cold. Fix: the
  datasheet's wait, PD first released 5 us after VREF and the supplies
  are up (at 5.01 us VCM 1.4 mV short, first codes 8 and 24).

## Layout builds side by side

- **The fault circuit_dac_unit_on_wrong_group failed to build in the
  project's CI run of commit ca40cfb** (FileNotFoundError on
  /tmp/via_stack_code_pre.py); two clean-clone CI runs here passed.
  Cause: the kit's PCell library writes each preprocessed module to one
  fixed name in the temporary folder, loads it and deletes it, so a
  layout script running beside another can lose its file. Fix:
  layout/draw.py gives the kit's import a temporary folder of its own;
  tests/test_layout.py blocks the shared name and imports draw.py.
