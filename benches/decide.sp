* ============================================================================
* decide.sp: the comparator's decisions at the converter decks' numerics
* ============================================================================
* lumas_core with the shaper idle, CLKC at 40 MHz, TOP and INT behind
* 10 kohm (as benches/mismatch.sp), at the tolerances and step of the
* converter decks (numerics.inc). TOP's differential takes a new value
* vt(k) after each decision (decide_sweep.inc, written by benches/model.py:
* a fine sweep through the offset); INT is at its common mode. Each decision
* must fall on the side of the offset that its vt gives: an inverted one
* means the converter decks' step does not resolve a decision that close.
.include running_cm.inc
.param tck0=1n
.include numerics.inc

XC tp tn ip in vcm 0 0 clkc op on vdda 0 lumas_core
VS vdda 0 {vdd}
VVCM vcm 0 {vref*13/18}
* CLKC: 100 ps edges behind 500 ohm (bridge output) and 15 fF of wiring,
* 0.2 ns after tck0 as in the converter (the controller's 100 ps and the
* bridge's edge)
VCK ckgen 0 pulse(0 {vdd} {tck0 + 0.2n} 100p 100p 12.4n 25n)
RCK ckgen clkc 500
CWCK clkc 0 15f
* TOP: 355 fF a side (array, dither capacitor, sampler, wiring) and the
* arrays' 21 fF from TOPP to TOPN, as benches/mismatch.sp
BTP stp 0 V = {vcm_top} + v(vt)/2
BTN stn 0 V = {vcm_top} - v(vt)/2
RTP stp tp 10k
RTN stn tn 10k
CTP tp 0 355f
CTN tn 0 355f
CTPN tp tn 21f
* INT at its common mode, no differential
VINT vint 0 {vcm_int}
RIP vint ip 10k
RIN vint in 10k
* controller input and 15 fF of wiring
COP op 0 20f
CON on 0 20f

* VVT (vt, stepped 15 ns after each CLKC rise) and the .tran line
.include decide_sweep.inc
.control
set wr_singlescale
set wr_vecnames
run
wrdata decide.dat v(clkc) v(op) v(on) v(vt)
.endc
