* ============================================================================
* lumas_cdac.spice: one side of the binary-weighted DAC
* ============================================================================
* 16 + 8 + 4 + 2 + 1 units and a dummy, 32 separate 10 fF cap_cmim (each
* draws its own mismatch), and the 5 fF dither capacitor. PLUS on TOP: the
* lower plate's substrate parasitic stays on the driven bottom plates.
* unit 2.53u square: 1.5 fF/um2 x area + 0.04 fF/um x perimeter = 10.0 fF;
* kT/C of 320 fF: 185 uV rms differential at 125 C, far under the LSB
.subckt lumas_cdac TOP B4 B3 B2 B1 B0 BD DB
* MSB group B4: 16 units
XC4_0  TOP B4 cap_cmim w=2.53u l=2.53u
XC4_1  TOP B4 cap_cmim w=2.53u l=2.53u
XC4_2  TOP B4 cap_cmim w=2.53u l=2.53u
XC4_3  TOP B4 cap_cmim w=2.53u l=2.53u
XC4_4  TOP B4 cap_cmim w=2.53u l=2.53u
XC4_5  TOP B4 cap_cmim w=2.53u l=2.53u
XC4_6  TOP B4 cap_cmim w=2.53u l=2.53u
XC4_7  TOP B4 cap_cmim w=2.53u l=2.53u
XC4_8  TOP B4 cap_cmim w=2.53u l=2.53u
XC4_9  TOP B4 cap_cmim w=2.53u l=2.53u
XC4_10 TOP B4 cap_cmim w=2.53u l=2.53u
XC4_11 TOP B4 cap_cmim w=2.53u l=2.53u
XC4_12 TOP B4 cap_cmim w=2.53u l=2.53u
XC4_13 TOP B4 cap_cmim w=2.53u l=2.53u
XC4_14 TOP B4 cap_cmim w=2.53u l=2.53u
XC4_15 TOP B4 cap_cmim w=2.53u l=2.53u
* group B3: 8 units
XC3_0  TOP B3 cap_cmim w=2.53u l=2.53u
XC3_1  TOP B3 cap_cmim w=2.53u l=2.53u
XC3_2  TOP B3 cap_cmim w=2.53u l=2.53u
XC3_3  TOP B3 cap_cmim w=2.53u l=2.53u
XC3_4  TOP B3 cap_cmim w=2.53u l=2.53u
XC3_5  TOP B3 cap_cmim w=2.53u l=2.53u
XC3_6  TOP B3 cap_cmim w=2.53u l=2.53u
XC3_7  TOP B3 cap_cmim w=2.53u l=2.53u
* group B2: 4 units
XC2_0  TOP B2 cap_cmim w=2.53u l=2.53u
XC2_1  TOP B2 cap_cmim w=2.53u l=2.53u
XC2_2  TOP B2 cap_cmim w=2.53u l=2.53u
XC2_3  TOP B2 cap_cmim w=2.53u l=2.53u
* group B1: 2 units
XC1_0  TOP B1 cap_cmim w=2.53u l=2.53u
XC1_1  TOP B1 cap_cmim w=2.53u l=2.53u
* group B0: 1 unit
XC0_0  TOP B0 cap_cmim w=2.53u l=2.53u
* dummy unit: sits opposite on the two sides during the search and is shorted
* to the other side's dummy (DSH in lumas_refdrv) to centre the residue
XCD    TOP BD cap_cmim w=2.53u l=2.53u
* dither capacitor, half a unit: its plate (DB, lumas_refdrv's dither leg)
* moves by VREF to add the high-pass dither to the decisions, 1/2 LSB a step
* 1.775u square: 1.5 x 3.151 + 0.04 x 7.10 = 4.726 + 0.284 = 5.010 fF, 0.501
* of the unit's 10.006 (no square gives 0.500: the perimeter halves slower);
* C_int grows by the same 5 fF a side (lumas_shaper) to keep a at 0.50
XCDT   TOP DB cap_cmim w=1.775u l=1.775u
.ends lumas_cdac
