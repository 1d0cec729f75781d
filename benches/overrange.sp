* ============================================================================
* overrange.sp: inputs beyond full scale and recovery
* ============================================================================
* input 1 LSB below code 0, then code 23.7, 1 LSB above code 31, then 8.3,
* four conversions each (benches/codes.py overrange); also the SHARE
* switches' gate drive against TOPSW, CLKC and CLEAR in every frame (R7)
.param t_rst=40n over=1
.include converter.inc
* mode pins: the specified mode (NS = 1, DITHER = 0)
VNS ns 0 {vddd}
VDITHER dither 0 0
* frames start near 112.5 ns + 200 ns k; the input changes 50 ns before a
* frame's sampling instant
.param tlo={112.5n + 4*200n - 50n} tmid={112.5n + 8*200n - 50n} thi={112.5n + 12*200n - 50n}
.param xlo={(-0.5 - over - 15.5)*vref/16} x1={(23.7 - 15.5)*vref/16}
.param xhi={(31.5 + over - 15.5)*vref/16} x2={(8.3 - 15.5)*vref/16}
VINPS vinps 0 pwl(0 {vref/2 + xlo/2} {tlo} {vref/2 + xlo/2} {tlo + 10n} {vref/2 + x1/2}
+ {tmid} {vref/2 + x1/2} {tmid + 10n} {vref/2 + xhi/2} {thi} {vref/2 + xhi/2} {thi + 10n} {vref/2 + x2/2})
VINNS vinns 0 pwl(0 {vref/2 - xlo/2} {tlo} {vref/2 - xlo/2} {tlo + 10n} {vref/2 - x1/2}
+ {tmid} {vref/2 - x1/2} {tmid + 10n} {vref/2 - xhi/2} {thi} {vref/2 - xhi/2} {thi + 10n} {vref/2 - x2/2})
VPD pd 0 0

.tran 1n 3.4u
.control
set wr_singlescale
set wr_vecnames
run
wrdata codes.dat v(code) v(dvalid) v(topsw) v(vinp) v(vinn) v(xseen) v(clkc) v(clear) v(xadc.xcore.xshp_sh)
.endc
