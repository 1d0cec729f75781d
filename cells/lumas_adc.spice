* ============================================================================
* lumas_adc.spice: analog core, five blocks and wire loads
* ============================================================================
* Included by the converter decks; not a listed cell. Bus index 5 is the
* dummy unit, 4..0 the groups of 16, 8, 4, 2 and 1 units. Wire loads are
* estimates of the routes between blocks (about 0.1 fF/um of routed metal
* plus vias): each block's own wiring is in its extracted netlist, and the
* macro's assembly is not drawn.
.subckt lumas_adc VINP VINN VREF TRACK TOPSW SHARE CLEAR CLKC EN DSH DTH
+ DP5 DP4 DP3 DP2 DP1 DP0 DN5 DN4 DN3 DN2 DN1 DN0 OUTP OUTN VDDA VSSA

XSMP VINP VINN BP_P5 BP_P4 BP_P3 BP_P2 BP_P1 BP_P0 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0
+ TOPP TOPN VCM TRACK TOPSW VREF VDDA VSSA lumas_sampler
XDAC TOPP TOPN BP_P5 BP_P4 BP_P3 BP_P2 BP_P1 BP_P0 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0
+ DB_P DB_N VSSA lumas_cdac
XREF BP_P5 BP_P4 BP_P3 BP_P2 BP_P1 BP_P0 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0
+ DB_P DB_N DP5 DP4 DP3 DP2 DP1 DP0 DN5 DN4 DN3 DN2 DN1 DN0 EN DSH DTH
+ VREF VDDA VSSA lumas_refdrv
* comparator and shaper: the drawn core (extracted where signoff has its layout)
XCORE TOPP TOPN INTP INTN VCM SHARE CLEAR CLKC OUTP OUTN VDDA VSSA lumas_core

* ---- estimated wire loads ------------------------------------------------
* top plates: the arrays' and the core's own wiring is drawn and extracted;
* the route between them, about 30 um
CWTP TOPP VSSA 3f
CWTN TOPN VSSA 3f
* bottom plates: driver and sampler to their group, 20 to 60 um
CWBP5 BP_P5 VSSA 2f
CWBP4 BP_P4 VSSA 6f
CWBP3 BP_P3 VSSA 4f
CWBP2 BP_P2 VSSA 3f
CWBP1 BP_P1 VSSA 2f
CWBP0 BP_P0 VSSA 2f
CWBN5 BP_N5 VSSA 2f
CWBN4 BP_N4 VSSA 6f
CWBN3 BP_N3 VSSA 4f
CWBN2 BP_N2 VSSA 3f
CWBN1 BP_N1 VSSA 2f
CWBN0 BP_N0 VSSA 2f
* dither plates: the leg to its half unit, routed as the B0 group's (20 um)
CWDBP DB_P VSSA 2f
CWDBN DB_N VSSA 2f
* VCM: sampler to shaper, about 100 um
CWVCM VCM VSSA 10f
* comparator outputs to the controller's inputs, about 150 um each
CWOP OUTP VSSA 15f
CWON OUTN VSSA 15f
* controller outputs to the blocks' input inverters, about 150 um each
CWTRK TRACK VSSA 15f
CWTSW TOPSW VSSA 15f
CWSHR SHARE VSSA 15f
CWCLR CLEAR VSSA 15f
CWCKC CLKC  VSSA 15f
CWEN  EN    VSSA 15f
CWDSH DSH   VSSA 15f
CWDTH DTH   VSSA 15f
CWDP5 DP5 VSSA 15f
CWDP4 DP4 VSSA 15f
CWDP3 DP3 VSSA 15f
CWDP2 DP2 VSSA 15f
CWDP1 DP1 VSSA 15f
CWDP0 DP0 VSSA 15f
CWDN5 DN5 VSSA 15f
CWDN4 DN4 VSSA 15f
CWDN3 DN3 VSSA 15f
CWDN2 DN2 VSSA 15f
CWDN1 DN1 VSSA 15f
CWDN0 DN0 VSSA 15f
.ends lumas_adc
