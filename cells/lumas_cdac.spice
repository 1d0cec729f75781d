* ============================================================================
* lumas_cdac.spice: the P and N binary-weighted arrays
* ============================================================================
* Each side: 16 + 8 + 4 + 2 + 1 units and a dummy, separate 10 fF cap_cmim
* (each draws its own mismatch), and the 5 fF dither capacitor. PLUS on TOP:
* the lower plate's substrate parasitic stays on the driven bottom plates.
* P and N in one common-centroid placement (layout/lumas_cdac.py) inside a
* ring of dummy units with both plates on VSSA (dropped by LVS as shorted).
* unit 2.53u square: 1.5 fF/um2 x area + 0.04 fF/um x perimeter = 10.0 fF;
* kT/C of 320 fF: 185 uV rms differential at 125 C, far under the LSB
.subckt lumas_cdac TOPP TOPN BP_P5 BP_P4 BP_P3 BP_P2 BP_P1 BP_P0
+ BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0 DB_P DB_N VSSA
* ==== P side: TOPP ====
* group 4: MSB group, 16 units
XCP4_0    TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_1    TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_2    TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_3    TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_4    TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_5    TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_6    TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_7    TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_8    TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_9    TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_10   TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_11   TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_12   TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_13   TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_14   TOPP BP_P4 cap_cmim w=2.53u l=2.53u
XCP4_15   TOPP BP_P4 cap_cmim w=2.53u l=2.53u
* group 3: 8 units
XCP3_0    TOPP BP_P3 cap_cmim w=2.53u l=2.53u
XCP3_1    TOPP BP_P3 cap_cmim w=2.53u l=2.53u
XCP3_2    TOPP BP_P3 cap_cmim w=2.53u l=2.53u
XCP3_3    TOPP BP_P3 cap_cmim w=2.53u l=2.53u
XCP3_4    TOPP BP_P3 cap_cmim w=2.53u l=2.53u
XCP3_5    TOPP BP_P3 cap_cmim w=2.53u l=2.53u
XCP3_6    TOPP BP_P3 cap_cmim w=2.53u l=2.53u
XCP3_7    TOPP BP_P3 cap_cmim w=2.53u l=2.53u
* group 2: 4 units
XCP2_0    TOPP BP_P2 cap_cmim w=2.53u l=2.53u
XCP2_1    TOPP BP_P2 cap_cmim w=2.53u l=2.53u
XCP2_2    TOPP BP_P2 cap_cmim w=2.53u l=2.53u
XCP2_3    TOPP BP_P2 cap_cmim w=2.53u l=2.53u
* group 1: 2 units
XCP1_0    TOPP BP_P1 cap_cmim w=2.53u l=2.53u
XCP1_1    TOPP BP_P1 cap_cmim w=2.53u l=2.53u
* group 0: 1 unit
XCP0_0    TOPP BP_P0 cap_cmim w=2.53u l=2.53u
* dummy unit: sits opposite on the two sides during the search and is shorted
* to the other side's dummy (DSH in lumas_refdrv) to centre the residue
XCPD      TOPP BP_P5 cap_cmim w=2.53u l=2.53u
* dither capacitor, half a unit: its plate (DB, lumas_refdrv's dither leg)
* moves by VREF to add the high-pass dither to the decisions, 1/2 LSB a step
* 1.775u square: 1.5 x 3.151 + 0.04 x 7.10 = 4.726 + 0.284 = 5.010 fF, 0.501
* of the unit's 10.006 (no square gives 0.500: the perimeter halves slower);
* C_int grows by the same 5 fF a side (lumas_shaper) to keep a at 0.50
XCPDT     TOPP DB_P cap_cmim w=1.775u l=1.775u
* ==== N side: TOPN ====
* group 4: MSB group, 16 units
XCN4_0    TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_1    TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_2    TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_3    TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_4    TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_5    TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_6    TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_7    TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_8    TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_9    TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_10   TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_11   TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_12   TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_13   TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_14   TOPN BP_N4 cap_cmim w=2.53u l=2.53u
XCN4_15   TOPN BP_N4 cap_cmim w=2.53u l=2.53u
* group 3: 8 units
XCN3_0    TOPN BP_N3 cap_cmim w=2.53u l=2.53u
XCN3_1    TOPN BP_N3 cap_cmim w=2.53u l=2.53u
XCN3_2    TOPN BP_N3 cap_cmim w=2.53u l=2.53u
XCN3_3    TOPN BP_N3 cap_cmim w=2.53u l=2.53u
XCN3_4    TOPN BP_N3 cap_cmim w=2.53u l=2.53u
XCN3_5    TOPN BP_N3 cap_cmim w=2.53u l=2.53u
XCN3_6    TOPN BP_N3 cap_cmim w=2.53u l=2.53u
XCN3_7    TOPN BP_N3 cap_cmim w=2.53u l=2.53u
* group 2: 4 units
XCN2_0    TOPN BP_N2 cap_cmim w=2.53u l=2.53u
XCN2_1    TOPN BP_N2 cap_cmim w=2.53u l=2.53u
XCN2_2    TOPN BP_N2 cap_cmim w=2.53u l=2.53u
XCN2_3    TOPN BP_N2 cap_cmim w=2.53u l=2.53u
* group 1: 2 units
XCN1_0    TOPN BP_N1 cap_cmim w=2.53u l=2.53u
XCN1_1    TOPN BP_N1 cap_cmim w=2.53u l=2.53u
* group 0: 1 unit
XCN0_0    TOPN BP_N0 cap_cmim w=2.53u l=2.53u
* dummy unit
XCND      TOPN BP_N5 cap_cmim w=2.53u l=2.53u
* dither capacitor, half a unit
XCNDT     TOPN DB_N cap_cmim w=1.775u l=1.775u
.ends lumas_cdac
