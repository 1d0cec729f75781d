.. ============================================================================
.. design_review.rst: review cases, their fixes and the runs covering them
.. ============================================================================

LUMAS design review
===================

One row a case, from four reviews by reading: the plan's review (R1 to R7,
its serious findings), the plan's second review (its cases 1 and 2, here S1
and S2), the plan review, drawn core and model (D1 to D5), and the review of
the benches and of the modes plan (B1 to B4, M1 to M5), and the review of
the repairs (C1 to C5). L1 to L4 were found here while the arrays, the
sampler and the drivers were drawn and put into every run, P1 in a
power-up run. B5 to B9 are measurements of the same kind that
a read of every deck and script for B1's fault found. Severity: R1 to R7 as
graded by their review; the others graded none, so they are graded here:
serious where a row could pass or fail on a wrong figure, moderate where the
check fails loudly.

Latest results: "CI run b19f2af" is ``.ci/run`` in a clean clone at commit
b19f2af (all five configurations SIGNOFF PASS, 45 of 45 items in
signoff/lumas.toml and each drawn block's own row, every planted fault
caught; every analog block drawn and extracted). "CI run e94f736" is ``.ci/run`` in a clean clone at commit
e94f736 (both configurations SIGNOFF PASS, 45 of 45 items, four planted
faults caught; the mode pins, the dither plates and the comparator's
larger tails in place). "CI run d85a80f" is ``.ci/run`` in a clean clone at commit
d85a80f (both configurations SIGNOFF PASS, 35 of 35 rows, four planted
faults caught; the converter decks with the step held through each
decision, review B4). "CI run 54fd3f1" is ``.ci/run`` in a clean clone at commit
54fd3f1 (``signoff run`` on signoff/core.toml and signoff/lumas.toml, both
SIGNOFF PASS: transistors, the drawn core extracted in every converter,
comparator, shaper, mismatch and model bench, the other blocks schematic,
every corner; the model with parameters from those runs). "CI run c157429"
is the first converter's, all schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 23 20 22

   * - case
     - failing case
     - severity
     - fix, or why none
     - covered by
     - latest result
   * - R1
     - wake at ss_cold with VCM discharged: about 17 cycles against 16
     - serious
     - VCM kept up from VREF in power-down; TOP and INT held at VCM
       (TOPSW = CLEAR = 1); first frame right after the synchroniser with
       CLEAR through its track
     - ``wake`` bench, row wake_first_code: INT preloaded through the loop
       (input 1 LSB beyond full scale) before PD entry, release 0.3 ns after
       and before a rising edge, unrounded count, first code equal to 8 (the
       plain SAR code of 8.3); tests/test_post.py (wake figures, worse of
       two wakes)
     - CI run c157429, every corner: preload -50.7 to -52.6 mV on INT (about
       -1 LSB at the top plate, the sign that raises the code by 2), first
       code 8 after both releases, 9.995 and 9.02 cycles; no DVALID from a
       cut frame
   * - R2
     - the half-LSB centring step lifts INT's common mode 13 mV over TOP's:
       g up to 3.2 at ss_cold, pole past -1, the loop oscillates
     - serious
     - common-mode-neutral centring (DSH shorts the two dummy plates,
       lumas_refdrv); g measured at the common modes the converter runs at
     - ``model`` bench at every corner: g by benches/mismatch.sp at the
       common modes of its own converter runs (row comparator_g, 1.9 to
       2.1), pole_loop = 1 - a(1 + g); row running_cm_ss_cold (B2); ``sine``
       at every corner
     - CI run d85a80f, model bench: g at the running common modes 1.996 /
       1.981 / 1.973 (tt / ss_cold / ff_hot; TOP and INT at 0.682 / 0.693,
       0.660 / 0.663 and 0.672 / 0.681 V), loop pole -0.453 / -0.448 /
       -0.439; sine err_rms_lsb 0.0544 / 0.0544 / 0.0524 (limit 0.15). The
       first drawn core read g = 1.70 to 1.79 (residue source node 2.4 times
       the main's capacitance), mended by drawing the residue pair as two
       copies of the main pair (notes/failures.md)
   * - R3
     - one tone hides the loop's tones: 49.4 dB at 0.53 kHz while 9.995 kHz
       gives 58.6 dB (ideal loop)
     - serious
     - row kept at its fixed 9.995 kHz tone; the model bench also prints the
       worst of eight tones from 1 to 38 kHz and the 0.53 kHz figure
     - ``model`` bench at every corner: sndr_worst8_db (prime bins nearest
       1 to 38 kHz) and sndr_0p53k_db (bin 7), no row; the datasheet's
       sweeps against amplitude and frequency (``make plots``)
     - CI run 54fd3f1, model: 9.995 kHz 58.36 / 58.42 / 58.29 dB; worst of
       eight tones 55.22 / 55.02 / 55.02 dB (at 0.992 kHz); 0.534 kHz
       49.67 / 49.51 / 49.63 dB; 24 tones from 0.5 to 39 kHz at tt: 49.7 to
       59.4 dB
   * - R4
     - DC rows depend on unbudgeted terms: -0.15 LSB input error gives
       0.30 LSB at 8.3 (limit 0.25)
     - serious
     - budgets at every corner: systematic input error <= 0.05 LSB,
       integrator step <= 0.02 LSB a frame, comparator offset <= 0.1 LSB
     - ``shaper`` bench prints delta_lsb; ``dc`` rows at every corner; row
       frontend_sampled_error; the input pedestal from the model issue's
       block runs, folded into the DAC levels that the model bench reads
     - CI run b9faf45: delta_lsb = 0.0001 to 0.0008 (budget 0.02, extracted
       core); dc err 0.0125 to 0.0437 LSB at 8.3 and 23.7 (limit 0.25); sampled-charge
       error 0.34 to 0.84 mV at 0.2 V differential, and over the full scale
       0.13 to 0.29 mV after a best-fit gain and offset, gain error 0.13 to
       0.39 % (row frontend_linearity, budget 2.8 mV); the model's levels,
       pedestal and gain in, agree with the transistors' DC codes exactly
   * - R5
     - model 0.30 LSB from the transistors at 8.3 (pedestal, noise, INT start)
     - serious
     - the model carries pedestal, integrator step and g at the operating
       common modes; agreement noise-free from a cleared INT on both sides
     - ``model`` bench, row model_agreement: its own converter runs at 8.3
       and 23.7 (8 conversions from reset), the model noise-free from a
       cleared integrator, means over conversions 3 to 8 (two periods of the
       loop's pattern); the pedestal and gain in the levels read at SHARE,
       the integrator step from the share run, g at the DC runs' common modes
     - CI run 54fd3f1: agree_lsb 0 at every corner; codes equal code for
       code at tt and ss_cold, one conversion out of phase at ff_hot (same
       mean). Fed the transistor sine run's inputs (outside CI, tt): 83.9% of
       codes equal, the rest within one code
   * - R6
     - X from the controller becomes a mid-rail level: crowbar current, and
       a plausible code from an unknown
     - serious
     - RST_N asserted from t = 0 in every bench; power-down window 1 us
       after PD is synchronised; XSEEN voids a run
     - every converter bench; the post scripts void a run above vddd/4, the
       decks above 0.3 V; tests/test_post.py (XSEEN at vddd/2 and at vddd
       void a record, no figure); ``make rtl-test`` fails on any unknown
       output after reset; the logic bench's reset test fails on any X or Z
       on any output once RST_N has been low for a clock
     - CI run 54fd3f1: every converter run gave its figures, so XSEEN stayed
       low in each; ``make rtl-test``: 11869 passed, 0 failed; the reset test
       (tests/reset_tb.sv, row logic_bench): 0 failures over 152 edges in
       four cases, the comparator's outputs unknown before the first CLKC in
       two of them
   * - R7
     - no ping-pong: one C_int a side, no alternation named
     - serious
     - C_int alternates each frame between sharing (s14) and holding for the
       residue pair, through break-before-make switches
     - ``overrange`` bench (row pingpong_overlap): every share's gate drive
       inside the core against TOPSW, CLKC and CLEAR over the run's 16
       frames; tests/test_post.py (overlap and gap on known windows)
     - CI run d85a80f, every corner, extracted core: 16 shares, overlap 0 ns,
       least gap 12.11 / 11.89 / 12.22 ns (tt / ss_cold / ff_hot)
   * - S1
     - code-dependent reference droop bends the DAC (not shaped by the
       loop): a 2.8 mV third harmonic limits SNDR to about 47 dB while a
       model of fixed weights reports 54 dB
     - serious
     - the model's DAC levels come from a lumas_refdrv run with the
       reference's source impedance, the top-plate level at SHARE for every
       code; nonlinearity budget 0.01 LSB rms
     - ``model`` bench: a run of the whole converter (lumas_refdrv behind
       VREF's 100 ohm, both arrays, the sampler) with forced decisions reads
       TOPP - TOPN before SHARE for every code and before each decision for
       every trial code; the model uses those 32 + 31 levels; it prints
       dac_inl_rms_lsb
     - CI run 54fd3f1: 0.0003 / 0.0009 / 0.0006 LSB rms (budget 0.01);
       sndr_model 58.29 dB at the worst corner
   * - S2
     - CLKC falls on the edge that captures OUTP/OUTN: a routed CLKC ahead
       of the clock tree resets the comparator first, a 1 reads as 0; no
       transistor row or unconstrained hold check sees it
     - serious
     - OUTP/OUTN get a minimum input delay from CLKC's fall equal to the
       comparator's fastest reset time (rule in doc/flow.md; its corner
       amended by D4)
     - ``flow`` bench (flow/run.sh, flow/lumas_ctrl.sdc): OUTP/OUTN minimum
       input delay 0.39 ns from a generated clock on CLKC's fall; row
       flow_hold_slack
     - CI run 54fd3f1: hold slack 0.129 ns overall, OUTP/OUTN capture path
       0.776 ns (fast library alone); the extracted core resets in 0.69 ns at
       ff_hot, so 0.39 ns (schematic crossing) is the tighter bound
   * - D1
     - the model's agreement adds two 7.3 us DC runs a corner: about
       14,500 CPU-s against 14,400 in 30 min on 8 cores, before the rest
     - moderate
     - a CPU ledger kept with CI; agreement over a whole number of the
       loop's code pattern; a and delta from a short charge-sharing bench;
       crossing rows on short block benches; the sine rows first in the lock
     - this issue: doc/ledger.md (made by tools/ledger.py from the CI run);
       converter tolerances cut 42% of the sine deck's CPU with every code
       the same; the sine bench's `minutes` from the CI run
     - CI run 54fd3f1, with the model (2475 CPU-s over three corners; its
       DC runs are 8 conversions), the 200-sample yield (2533 CPU-s) and the
       flow: 41.9 minutes on 8 cores, about 319 CPU-minutes of runs, over
       the 30-minute aim (35.5 minutes for the same checks in CI run
       fec57d9, the machine a quarter faster); the mismatch benches on one
       deck of about 10 CPU-s a sample cut gmatch and offset from 1430 to
       about 590 CPU-s; the longest run 30.9 minutes (the sine at ss_cold)
       against its limit of 75
   * - D2
     - 200 yield samples with sigmas pasted from other runs: a resized pair
       would not move the yield
     - serious
     - each yield sample simulates its own mismatch draw (offset, g,
       capacitor ratios) in one short deck of about 10 CPU-s, then runs the
       model
     - ``yield`` bench (benches/yield.py, 200 samples at tt, 1.08 V, row
       model_yield_52db): each sample runs benches/mismatch.sp on its own
       draw (offset, g, both arrays' group weights) and the model with the
       levels from those weights
     - CI run 54fd3f1: 13 CPU-s a sample, 200 of 200 at or above 52 dB
       (53.23 to 59.38 dB); g sigma 0.050, offset sigma 13.8 mV over the 200
   * - D3
     - the balance search for g holds only within 5 mV of offset: at 8 mV it
       reads g = 1.74 and a pole of -0.35, half of 30 samples fail on the
       artefact
     - serious
     - measure the sample's offset first, centre the brackets on it, void a
       search that ends at an edge
     - benches/mismatch.sp (rows gmatch_g, gmatch_g_sigma, 30 samples at
       ss_cold): the offset's search first, g's search centred on it, on a
       running 40 MHz clock; a search ending at its range's edge voids the
       run
     - CI run 54fd3f1, extracted core: g of every sample 1.887 to 2.113
       (1.82 to 2.18), sigma 0.055 (0.06). The old balance started every
       trial from an operating point and read sigma 0.072 (CI run b9faf45;
       notes/failures.md)
   * - D4
     - the fast library is at 1.32 V, -40 C, the reset time was measured at
       ff_hot (125 C), and one session mixes both corners: 0.2 to 0.4 ns of
       optimism against 0.44 ns
     - serious
     - the reset time at ff, 1.32 V, -40 C (a crossing); that path's hold
       judged with the fast library alone (doc/flow.md)
     - the crossing ff, 1.32 V, -40 C (doc/crossings.md); the flow, row
       flow_hold_slack
     - reset 0.39 ns there (schematic, the fastest of every corner and
       crossing); CI run 54fd3f1: hold slack 0.134 ns with the fast library
       alone (0.129 ns in the flow's two-corner session), OUTP/OUTN capture
       path 0.776 ns
   * - D5
     - a 2^14-point yield record is not coherent at 9.995 kHz (32.75
       cycles): 44 to 58 dB by starting sample against 52 dB
     - serious
     - the SNDR row's coherent 2^16 record, with window and excluded bins
       stated
     - ``model`` and ``yield`` benches: 65536 codes after 16, 131 cycles,
       rectangular window, the signal in its own bin, bin 0 excluded, bins 1
       to 524; tests/test_model.py checks the figure on known records
     - CI run 54fd3f1: as in D2 and R3
   * - B1
     - in the comparator bench's loop over its ten copies, a copy that never
       resets or never decides keeps the previous copy's measured times (a
       failed .meas keeps its old value): comparator_1mv_4ns can pass, and
       the reset time that bounds the flow's hold check can be wrong
     - serious
     - every time preset to 1 s and checked; a copy with an output still high
       at 25 ns, the loser up, the winner low at the end or no rise in the
       evaluation reads the whole evaluation (12.5 ns) and counts as a wrong
       decision; no reset figure unless every copy decided and reset
     - ``comparator`` bench, row comparator_1mv_4ns; planted fault
       tests/faults/comparator_copy_never_decides.patch (one copy's clock on
       ground), fails = spec:comparator_1mv_4ns
     - CI run d85a80f: slowest 1 mV decision 1.191 / 1.905 / 0.987 ns (tt /
       ss_cold / ff_hot), no wrong decision, fastest reset 0.930 / 1.418 /
       0.690 ns; with the planted fault 12.50 ns at every corner, caught
   * - B2
     - the g and g-matching benches held TOP and INT at 0.657 / 0.663 V at
       every corner (a tt operating point), while the converter runs at 0.682
       / 0.693 V at tt and 0.660 / 0.663 V at ss_cold: up to 0.1 in g
     - serious
     - row comparator_g takes the model bench's g: benches/mismatch.sp on a
       running clock at the common modes that the same run's converter
       measures, at every corner; the decks that hold TOP and INT from
       sources take ss_cold's (benches/running_cm.inc, where the mismatch
       rows run), and the model bench prints their distance from its own
       (row running_cm_ss_cold, 3 mV); the comparator bench's decision copies
       span 0.62 to 0.71 V and drop their balance search
     - ``model`` bench at every corner: g, pole_loop = 1 - a(1 + g),
       cm_top_v, cm_int_v, cm_deck_err_mv; rows comparator_g,
       running_cm_ss_cold, gmatch_g, gmatch_g_sigma
     - CI run d85a80f: g 1.996 / 1.981 / 1.973, pole 1 - a(1 + g) -0.453 /
       -0.448 / -0.439 (tt / ss_cold / ff_hot); running common modes 0.31 mV
       from running_cm.inc at ss_cold (29.6 mV at tt and 18.3 mV at ff_hot,
       where no row takes them); 30 samples at ss_cold: g 1.879 to 2.105,
       sigma 0.054 (the fixed 0.657 / 0.663 V gave 1.887 to 2.113, 0.055 in
       CI run 54fd3f1)
   * - B3
     - frontend_bbm_track timed the drivers' enable ``ene``, not the driver
       switches' gates: a slow gate could overlap the input gates unseen
     - serious
     - timed on every leg's own gates (gp up, gn down through VDDA/2); so
       timed, the NMOS gates fell after the input TGs' PMOS gates (-18 ps at
       tt, -57 ps at ff_hot): lumas_sampler's pre-driver became NOR(tr2,
       tr2d), so the input gates turn on two loaded stages later at track
       start and keep their timing at the sampling instant
       (notes/failures.md)
     - ``frontend`` bench, rows frontend_bbm_track, frontend_bbm_enable (also
       on the gates), frontend_bbm_sample, frontend_input_settling
     - CI run d85a80f: bbm_track 446 / 804 / 273 ps (tt / ss_cold / ff_hot;
       -18 / +56 / -57 ps before the sampler's fix), bbm_enable 785 / 1384 /
       486 ps, bbm_sample 495 / 777 / 361 ps; input settling at most 0.143 mV
       (1 mV). Crossings ff, 1.32 V, -40 C and ff, 1.08 V, 125 C (signoff sim
       on signoff/crossings/crossings.toml, outside CI): bbm_track 238 and
       372 ps
   * - B4
     - the model, its state forced from each transistor code of the ff_hot
       sine run and fed its sampled inputs, mispredicted 16 of 137 codes (3
       at tt); refits of a, g, offset and three more terms left 8 to 11
     - serious
     - three recorded attempts (notes/failures.md): no droop, settling or
       level shift; no comparator memory; the converter decks' step grew to
       1 ns through the latch's regeneration and inverted decisions within
       about 0.08 LSB of a threshold. The decks hold the step near 30 ps for
       2 ns from every CLK rise (benches/numerics.inc); the model needs no
       new term
     - ``model`` bench's decide run (benches/decide.sp: 60 decisions over
       +-4.5 mV at the converter decks' numerics, decide_inverted printed);
       ``make sine-agreement`` after ``signoff run`` in ``make test``
       (tools/model_vs_sine.py: forced and free, misses listed, every corner)
     - CI run d85a80f: decide_inverted 0 at every corner (7 at ff_hot without
       the step hold, in the search's own runs); the model against the sine
       run, forced / free: 133 / 123 of 137 codes equal at tt, 134 / 128 at
       ss_cold, 137 / 137 at ff_hot (121 / 97 before). Every forced miss lies
       within 0.014 LSB of a threshold, below the g search's 0.008 step times
       the integrator's swing (a guess, not tested); the agreement runs at
       ff_hot now equal the model code for code
   * - B5
     - the drawn core's bench (signoff/core.toml): a copy still high from
       its first evaluation made its .meas fail, so the run was void rather
       than counted as a wrong decision
     - moderate
     - as B1: times preset and checked, such a copy reads the whole
       evaluation and counts as wrong
     - ``core`` bench, row core_1mv_decision
     - CI run d85a80f: 1 mV decision met at every corner, no wrong decision
       (signoff/core.toml, SIGNOFF PASS)
   * - B6
     - the power bench: a converter that stops converting draws less and
       passes power_typical
     - serious
     - the 16th DVALID after 0.5 us must fall inside the averaging window,
       or no figure
     - ``power`` bench, row power_typical
     - CI run d85a80f: 16.99 uW at tt, the 16th conversion inside the
       window
   * - B7
     - post scripts and command benches defaulted their run folder to the
       project's root and the supplies, reference and seed to typical
       values: a record left behind would be read as the run's
     - moderate
     - benches/codes.py, benches/yield.py and benches/model.py require
       SIGNOFF_DIR and the corner's values; a missing one prints no figure
     - tests/test_post.py, tests/test_model.py (the commands without their
       run folder)
     - CI run d85a80f: tests/test_post.py 146 passed, tests/test_model.py 62
       passed, none failed
   * - B8
     - the model bench gave a trial code with no threshold reading half an
       LSB under the lowest level, silently
     - moderate
     - every trial code 1 to 31 must have a reading, or the bench fails (code
       0 is never tried)
     - ``model`` bench (dac_levels), tests/test_model.py
     - CI run d85a80f: every trial code read at every corner (the model bench
       gave its figures)
   * - B9
     - the mismatch deck counts a read with neither output high as OUTN
       without saying so: a slow or stopped comparator biases the searches
       silently until they reach an edge
     - moderate
     - such reads counted and printed (undecided_reads)
     - ``offset``, ``gmatch`` and ``yield`` benches, the model bench's gmatch
       run
     - CI run d85a80f: 0 in every one of the 60 gmatch and offset samples,
       the 200 yield samples and the model bench's three runs
   * - M5
     - CI has no room for new transistor runs: about 11,600 CPU-s on one
       machine and 21,000 on another against 14,400 in 30 minutes on 8
       cores; the locked sine row fixes its 128 conversions
     - serious
     - the shaper bench on the short share deck (a within 0.0002 of the
       20-share converter fit); the ping-pong read in the overrange run; the
       comparator bench without its balance search; the ledger counts CI's
       converter microseconds (tools/ledger.py)
     - doc/ledger.md
     - CI run d85a80f: 197.6 converter microseconds against 211.4; 12,622
       CPU-s of runs, 28.0 minutes on 8 cores (48.4 minutes and 21,963 CPU-s
       in CI run 2969dbc, much of the drop the machine's: doc/ledger.md)

   * - M1
     - dither broke the defined first code after wake: wake at 8.3 with
       DITHER = 1 and a dither of -1/2 LSB in the first frame reads 7.8 and
       gives code 7; an LFSR reset at every wake repeats one sequence a burst
     - serious
     - no dither in the first frame after wake (DTH held at 0 through it,
       in power-down and with DITHER = 0); the 23-bit LFSR reset by RST_N
       only (rtl/lumas_ctrl.sv)
     - ``dither`` bench (benches/dither.sp: DITHER = 1, INT preloaded, PD,
       release, input 7.7 where a dithered first frame gives 7), row
       dither_first_code; logic bench (tests/logic_tb.sv: four dithered
       wakes, 4894 LFSR bits against b[n+23] = b[n+5] xor b[n] across wakes
       and a reset)
     - CI run e94f736: first code after release the plain SAR code (error 0);
       logic bench 0 failures
   * - M2
     - the planned white 4-level dither of +-3/8 LSB misses 54 dB (53.3 dB
       at 9.995 kHz, 52.9 dB at the worst tone, ideal loop) and no row
       judged it
     - serious
     - high-pass dither d[n] = u[n] - u[n-1], u = +-1/4 LSB, one LFSR bit a
       frame; a 5 fF plate a side driven rail to rail
     - ``model`` bench at every corner with DITHER = 1 and the comparator's
       trip characteristic (C5): rows sndr_dither_db, sndr_dither_worst8_db
       (54 dB), dc_dither_err_lsb (0.05 LSB, sweep over one LSB in 0.01-LSB
       steps)
     - CI run e94f736, worst of tt, ss_cold, ff_hot: 56.62 dB at 9.995 kHz,
       56.05 dB at the worst of eight tones, DC error 0.0153 LSB (0.150
       without dither); ideal loop 56.3 dB, 56.0 dB, 0.016 LSB
   * - M3
     - the dither capacitors raise a (7.5 fF more on TOP: a 0.5055, pole
       -0.517), and the plan said they lower it
     - moderate
     - one 5 fF capacitor a side (5.01 fF, half a unit) and C_int grown by
       the same 5 fF in the drawn core (two twins in C_int's middle column,
       P and N mirrored); a and g measured with the plates in place
     - ``shaper`` bench (row shaper_pole) on the drawn core with the
       plates in place (benches/share.sp), every corner; share_pole over 30
       samples
     - CI run e94f736: pole -0.4486 (worst, ff_hot); a 0.4839 / 0.4849 /
       0.4829 at tt / ss_cold / ff_hot (0.4848 / 0.4857 / 0.4839 before:
       the twins' wiring adds about 1.7 fF to C_int)
   * - M4
     - a floating dither plate drifts and the first dithered EN steps TOP's
       common mode by about 10 mV, the mechanism of R2 that moves g
     - serious
     - the dither legs are driven in every state, P and N from one latch
       node one stage each, so they move together
     - logic bench (DTH = 0 in power-down, with DITHER = 0, through the
       first frame); ``dither`` bench, row dither_cm (TOP's common mode
       across EN's and s13's plate moves); ``frontend`` bench, rows
       frontend_dither_delay, frontend_dither_settling, frontend_dither_cm
     - CI run e94f736: TOP's common mode moves 0.196 mV (limit 1; the
       method's floor, the reference frames' own spread); frontend: the
       plates move 1.2 ns or more after the top-plate gates open, settle
       to 0.0015% and step TOP's common mode by under 0.001 mV
   * - C1
     - benches/core.sp (row core_1mv_decision) held TOP and INT at 0.657 /
       0.663 V, a tt operating point, at every corner
     - moderate
     - the deck takes benches/running_cm.inc (ss_cold's running common
       modes), as the other source-held decks
     - ``core`` bench (signoff/core.toml), decision time printed at each
       corner
     - CI run e94f736: 1 mV decision 1.228 / 1.905 / 1.041 ns at tt /
       ss_cold / ff_hot (1.180 / 1.880 / 0.975 with the old common modes
       and the old tails; 1.179 / 1.880 / 0.975 with the running common
       modes and the old tails, signoff sim runs of commit 380d8a1)
   * - C2
     - the crossed corners predated the sampler's break-before-make repair
       (B3) and the converter decks' numerics (B4)
     - moderate
     - ``make crossings`` run again whole, with the drawn core extracted
     - doc/crossings.md
     - ``make crossings`` on the design of commit e94f736, 21 December
       2026 (powerdown again alone: four of its runs, starved beside the
       CI run, passed signoff's 30 minutes): every row at every one of the
       nine crossings, no miss (doc/crossings.md)
   * - C3
     - the offset and yield at tt, 1.08 V ran at ss_cold's common modes;
       none was measured at tt, 1.08 V
     - moderate
     - measured once: TOP 0.6823 V and INT 0.6933 V at tt, 1.08 V (the
       model bench's agreement runs at that supply)
     - datasheet section 10, both offsets named by run
     - offset sigma at those common modes 12.07 mV against 11.62 mV at
       ss_cold's (signoff sim runs of the offset bench, 21 December 2026,
       commit 380d8a1); the rows keep ss_cold's common modes
   * - C4
     - 4 forced codes at tt and 3 at ss_cold still differ from the model,
       within 0.014 LSB of a threshold
     - minor
     - one attempt (notes/failures.md): g searched 100 times finer reads
       1.9917 and leaves the same 4 misses, so the search step is not the
       cause; in the converter INT floats between shares and follows TOP's
       differential at 0.397%, which lowers the effective g at a close
       decision to 1.976 and explains 2 of the 4; not carried in the model
     - ``make sine-agreement`` after ``signoff run`` in ``make test``
     - CI run e94f736: forced / free 133 / 123 of 137 codes equal at tt and
       ss_cold, 135 / 126 at ff_hot; every forced miss within 0.018 LSB of
       a threshold
   * - C5
     - with high-pass dither the filter output |g v + d| reaches 2.2 LSB,
       where the comparator's main pair compresses (chord g 2.362 at 2.6
       LSB, ss_cold): a model with a constant g cannot judge the dithered
       rows
     - serious
     - the comparator's trip characteristic measured at every corner (the
       mismatch deck's searches at INT = +-vi0, out to 2.6 LSB of filter
       output), taken by the model as its H table in place of g; the
       dithered rows judged with it
     - ``model`` bench: g_chord_2p2 and tanh_scale_lsb printed at every
       corner; rows sndr_dither_db, sndr_dither_worst8_db,
       dc_dither_err_lsb with the characteristic
     - CI run e94f736: chord g at 2.2 LSB 2.105 / 2.165 / 2.039, tanh scale
       5.7 / 4.2 / 7.4 input LSB at tt / ss_cold / ff_hot (a fit with the
       residue pairs linear, not the review's convention); the dithered rows met, so the comparator was not
       linearised
   * - L1
     - drawing the arrays: the interleaved columns' five P/N boundaries put
       21 fF between TOPP and TOPN, which the differential share counts
       twice: a rose from 0.484 to 0.511 at tt (share bench)
     - moderate
     - C_int trimmed by two units a side in the core's dummy-row places;
       the share bench holds the drawn sampler in place of its estimate;
       the decks that hold TOP from sources carry the 21 fF
     - ``shaper`` bench (row shaper_pole, every corner), ``share`` (rows
       share_pole, share_a_sigma)
     - CI run b19f2af: a 0.4994 / 0.4983 / 0.5007, pole -0.498 / -0.495 /
       -0.502 at tt / ss_cold / ff_hot
   * - L2
     - the drawn plates carry 1.8 (group 4) to 3.5 (dummy) times their
       units' own capacitance: the dummy plate's input settling at
       ss_cold, 0.55 V input, read 2.7 mV against 1 mV (frontend bench)
     - serious
     - the smaller groups' input gates widened by their plate's ratio to
       group 4's (every group one RC again)
     - ``frontend`` bench (row frontend_input_settling, every corner)
     - CI run b19f2af: 0.120 / 0.472 / 0.125 mV at tt / ss_cold / ff_hot
   * - L3
     - the drawn drivers' enable nets carry about three times the
       estimated wire, and the dummy plate 3.4 units: 8 ns after EN at
       ss_cold the N dummy plate stood 26 mV short of VREF
     - serious
     - the enable drivers enlarged (refdrv helper), the dummy legs
       0.9u/0.45u
     - ``frontend`` bench (row frontend_plate_settling, every corner);
       ``refdrv`` bench of signoff/refdrv.toml (row refdrv_settling)
     - CI run b19f2af: 0.0001 / 0.109 / 0.019 mV at tt / ss_cold / ff_hot;
       signoff/refdrv.toml at most 0.0139 mV
   * - L4
     - frontend.sp's sampled-charge figure took each TOP as 34.5 units to
       ground: with the drawn arrays' 21 fF from TOPP to TOPN it read
       1.56 / 1.84 mV at tt / ff_hot, mostly its own bookkeeping
     - moderate
     - each TOP's capacitance from the extraction (36.74 P, 36.89 N units
       to ground, 2.12 to the other TOP) in the charge sums
     - ``frontend`` bench (rows frontend_sampled_error,
       frontend_linearity)
     - CI run b19f2af: 0.078 / 0.397 / 0.313 mV, non-linearity 0.007 /
       0.019 / 0.049 mV
   * - P1
     - PD released 38 ns after power-up, ss_cold: VCM 83 mV, first code 0
       for 8.3
     - serious
     - PD's first release 5 us after the supplies (datasheet)
     - ``powerup`` deck, by hand
     - ss_cold, 5.01 us: first codes 8 / 24
