* ============================================================================
* lumas_core.spice: drawn core, comparator with the shaper
* ============================================================================
.subckt lumas_core TOPP TOPN INTP INTN VCM SHARE CLEAR CLKC OUTP OUTN VDDA VSSA
XSHP TOPP TOPN INTP INTN VCM SHARE CLEAR VDDA VSSA lumas_shaper
XCMP TOPP TOPN INTP INTN CLKC OUTP OUTN VDDA VSSA lumas_comparator
.ends lumas_core
