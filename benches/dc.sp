* ============================================================================
* dc.sp: DC input at code_in, 34 conversions
* ============================================================================
* row dc_code_8p3 / dc_code_23p7: err_lsb = |mean of codes 3..34 - code_in|
* (benches/codes.py dc)
.param code_in=8.3
.param t_rst=40n
.include converter.inc
* mode pins: the specified mode (NS = 1, DITHER = 0)
VNS ns 0 {vddd}
VDITHER dither 0 0

* input at code c: (c - 15.5) LSB differential about VREF/2, LSB = VREF/16
VINPS vinps 0 {vref/2 + (code_in - 15.5)*vref/32}
VINNS vinns 0 {vref/2 - (code_in - 15.5)*vref/32}
VPD pd 0 0

* first frame about 4 cycles after RST_N; 34 frames of 200 ns
.tran 1n 7.3u
.control
set wr_singlescale
set wr_vecnames
run
wrdata codes.dat v(code) v(dvalid) v(topsw) v(vinp) v(vinn) v(xseen)
.endc
