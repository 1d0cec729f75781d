* ============================================================================
* running_cm.inc: TOP and INT common modes at ss_cold
* ============================================================================
* The converter's running common modes at ss_cold (1.08 V, -40 C): TOP and
* INT 2 ns before each decision with the clock running, mean of the model
* bench's agreement runs at 8.3 and 23.7 (the CI run of commit 7b6b4cc, every
* analog block drawn and extracted: 0.6671 / 0.6714 V, where CI run 54fd3f1
* had read 0.660 / 0.663 V; tt 0.682 / 0.693 V, ff_hot 0.671 / 0.681 V). Decks that hold TOP and INT from sources
* (mismatch.sp, share.sp, noise.sp, decide.sp) take these where no run of
* their own gives them: the mismatch rows run at ss_cold. The model bench
* measures the common modes at every corner, passes its own to its block
* runs, and prints cm_deck_err_mv, their distance from these; row
* running_cm_ss_cold holds it within 3 mV at ss_cold (g moves by about
* 0.0045 a mV).
.param vcm_top=0.667 vcm_int=0.671
