* ============================================================================
* noise.sp: .noise estimates of kT/C and comparator noise, for the model
* ============================================================================
* ngspice has no periodic noise analysis and its devices are silent in
* transient: both figures are estimates from small-signal .noise, applied by
* the model as seeded Gaussian draws.
* 1. kT/C: track (TRACK = TOPSW = 1), input behind 1 kohm a side, the drivers
*    off, the dither legs driven (DTH = 0), the core idle (CLKC = SHARE = 0, CLEAR = 1 as in track); the noise of TOPP - TOPN
*    over 1 kHz to 1 THz is what opening the switches freezes.
* 2. Comparator: the main pair's device (as in lumas_comparator) at the start
*    of integration (drain at VDDA, gate at vcm_top, its source at the level
*    that a clocked tail of 1u/1u sets for two devices); input-referred
*    over 1 kHz to 500 MHz, the noise bandwidth of a 1 ns integration. Main
*    pair (2 devices) and residue pair (4, each of the same gm) referred to
*    TOP: sqrt(6) times one device.
.include running_cm.inc
.options rshunt=1e12

VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 100
VINPS vinps 0 dc {vref/2} ac 1
VINNS vinns 0 {vref/2}
RINP vinps vinp 1k
RINN vinns vinn 1k
VON on 0 {vdd}
VOFF off 0 0
XS vinp vinn bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ topp topn vcm on on vref vdda 0 lumas_sampler
XRD bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ db_p db_n off off off off off off off off off off off off off off off
+ vref vdda 0 lumas_refdrv
XDAC topp topn bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ db_p db_n 0 lumas_cdac
XC topp topn intp intn vcm off on off outp outn vdda 0 lumas_core
* the route from the arrays to the core (cells/lumas_adc.spice)
CWTP topp 0 3f
CWTN topn 0 3f

* comparator: one main-pair device and the tail of its pair
VG g1 0 dc {vcm_top} ac 1
XM1 d1 g1 sm 0 sg13_lv_nmos w=4u l=0.5u ng=4
XM2 vdda g2 sm 0 sg13_lv_nmos w=4u l=0.5u ng=4
VG2 g2 0 {vcm_top}
XMT sm vdda 0 0 sg13_lv_nmos w=1u l=1u ng=1
* drain current read by a 0 V source (a noiseless sense)
VSNS vdda d1 0
HSNS isns 0 VSNS 1

.control
noise v(topp,topn) vinps dec 20 1k 1T
setplot noise2
let ktc_uv = 1e6*onoise_total
print ktc_uv
noise v(isns) vg dec 20 1k 500meg
setplot noise4
let cmp_uv = 1e6*sqrt(6)*inoise_total
print cmp_uv
.endc
.end
