* ============================================================================
* agree.sp: DC input at code_in, 8 conversions, for the model
* ============================================================================
* Run by benches/model.py at 8.3 and 23.7, both at once: two settling
* conversions and two periods of the loop's three-code pattern. From reset,
* so the first frame has INT cleared; transient, so noise-free.
.param code_in=8.3
.param t_rst=40n
.include converter.inc
* mode pins: the specified mode (NS = 1, DITHER = 0)
VNS ns 0 {vddd}
VDITHER dither 0 0

VINPS vinps 0 {vref/2 + (code_in - 15.5)*vref/32}
VINNS vinns 0 {vref/2 - (code_in - 15.5)*vref/32}
VPD pd 0 0

* last DVALID at 1.7125 us
.tran 1n 1.75u
.control
set wr_singlescale
set wr_vecnames
run
wrdata codes.dat v(code) v(dvalid) v(topsw) v(vinp) v(vinn) v(xseen)
+ v(clk) v(en) v(xadc.topp) v(xadc.topn) v(xadc.intp) v(xadc.intn)
.endc
