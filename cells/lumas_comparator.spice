* ============================================================================
* lumas_comparator.spice: double-tail comparator, main and residue pairs
* ============================================================================
* Decision: OUTP high when (TOPP - TOPN) + 2 (INTP - INTN) > 0; both low in
* reset (CLKC = 0). No static bias.
.subckt lumas_comparator TOPP TOPN INTP INTN CLKC OUTP OUTN VDDA VSSA
* ---- clock phases: CKB opens the latch tail before CK starts the preamp ----
* input inverter: one small gate on the bridge
XMC1N ckb CLKC VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC1P ckb CLKC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
* drives CK (tails and precharge gates, ~50 fF since the 1 um2 tails: +52 fJ
* a decision at tt); its PMOS sets CK's rise
XMC2N ck ckb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
XMC2P ck ckb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=2
* ---- stage 1: integrating preamplifier ----
* precharge: recharges ~10 fF in 12.5 ns, little load on FP/FN
XMPP fp ck VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPN fn ck VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
* main pair x1: 2 um2 a device, 2.8 mV Vt sigma; L = 0.5u for matching
XM1P fp TOPP sm VSSA sg13_lv_nmos w=4u l=0.5u ng=4
XM1N fn TOPN sm VSSA sg13_lv_nmos w=4u l=0.5u ng=4
* main tail: weak, FP/FN fall over ~1 ns so the latch sees preamp gain;
* 1 um2 for current matching (each tail's current sets its pair's weight in
* g; 0.25 um2 gave sigma(g) 0.0645 extracted), W/L = 1 kept for the same current
XMT1 sm ck VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1
* residue pair x2: two copies of the main pair, each with its own tail (as
* XMT1) and source node, so every parasitic scales by two: g = 2 (one shared
* source node carried 2.4x the main's capacitance when drawn: g = 1.76
* extracted)
XM2PA fp INTP sra VSSA sg13_lv_nmos w=4u l=0.5u ng=4
XM2NA fn INTN sra VSSA sg13_lv_nmos w=4u l=0.5u ng=4
XMT2A sra ck VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1
XM2PB fp INTP srb VSSA sg13_lv_nmos w=4u l=0.5u ng=4
XM2NB fn INTN srb VSSA sg13_lv_nmos w=4u l=0.5u ng=4
XMT2B srb ck VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1
* ---- stage 2: latch ----
* latch tail: as wide as the latch PMOS that carries the current once tipped
XMTL sl ckb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=2
* cross-coupled PMOS: L = 0.26u halves the L-mismatch share; 2u for speed
XML1 lp ln sl VDDA sg13_lv_pmos w=2u l=0.26u ng=1
XML2 ln lp sl VDDA sg13_lv_pmos w=2u l=0.26u ng=1
* cross-coupled NMOS: L = 0.26u for matching
XML3 lp ln VSSA VSSA sg13_lv_nmos w=1u l=0.26u ng=1
XML4 ln lp VSSA VSSA sg13_lv_nmos w=1u l=0.26u ng=1
* hold LP/LN low while FP/FN are high; 2u/0.26u release late in FP/FN's fall
XMRP lp fp VSSA VSSA sg13_lv_nmos w=2u l=0.26u ng=2
XMRN ln fn VSSA VSSA sg13_lv_nmos w=2u l=0.26u ng=2
* ---- output buffers ----
* first inverter: small, little load on the latch node
XMB1PN bp lp VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB1PP bp lp VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMB1NN bn ln VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB1NP bn ln VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
* second inverter: the controller's input (~5 fF) and wiring
XMB2PN OUTP bp VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB2PP OUTP bp VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMB2NN OUTN bn VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB2NP OUTN bn VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
.ends lumas_comparator
