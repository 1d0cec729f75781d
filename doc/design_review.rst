.. ============================================================================
.. design_review.rst: review cases, their fixes and the runs covering them
.. ============================================================================

LUMAS design review
===================

One row a case, from three reviews by reading: the plan's review (R1 to R7,
its serious findings), the plan's second review (its cases 1 and 2, here S1
and S2) and the plan review, drawn core and model (D1 to D5). Severity: R1 to
R7 as graded by their review; the other two graded none, so they are graded
here: serious where a row could pass or fail on a wrong figure, moderate where
the check fails loudly.

Latest results: "CI run 54fd3f1" is ``.ci/run`` in a clean clone at commit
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
     - ``comparator`` bench prints g at those common modes (no row); ``shaper``
       bench prints g_op and pole_loop = 1 - a (1 + g_op) (no row); the
       ``model`` bench takes g from the mismatch deck at the common modes of
       its own DC runs and prints the pole; ``sine`` at every corner
     - CI run 54fd3f1, extracted core: g by balance 1.975 / 1.988 / 1.964
       (tt / ss_cold / ff_hot) at 0.657 / 0.663 V, row comparator_g (1.9 to
       2.1); g_op from the shaper bench's replicas 1.983 / 1.980 / 1.954, loop
       pole -0.446 / -0.448 / -0.429; the model bench's g at its DC runs'
       common modes 1.996 / 1.981 / 1.973, pole -0.453 / -0.448 / -0.439;
       sine err_rms_lsb 0.0528 / 0.0544 / 0.0553 (limit 0.15). The first drawn core read g = 1.70 to 1.79 (residue
       source node 2.4 times the main's capacitance), mended by drawing the
       residue pair as two copies of the main pair (notes/failures.md)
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
     - ``shaper`` bench: the share window (the shaper's own gate drive) against
       TOPSW, CLKC and CLEAR over the last two frames; tests/test_post.py
       (overlap and gap on known windows)
     - CI run b9faf45, every corner, extracted core: overlap 0 ns, smallest
       gap 11.90 to 12.24 ns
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
