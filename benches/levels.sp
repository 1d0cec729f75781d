* ============================================================================
* levels.sp: top-plate levels of every code, for the model
* ============================================================================
* The converter of converter.inc, but the controller reads forced decisions
* (levels_bits.inc, written by benches/model.py) in place of the
* comparator's, so that each frame ends on a chosen code. The comparator
* stays in reset (CLKC low at the core; the controller's CLKC drives only
* its wire load): a run with it clocking read the same levels within
* 0.0005 LSB at tt (20 December 2026) and took 1.46 times as long. Frame j from t0 + j 200 ns
* (t0 = 112.5 ns after RST_N at 40 ns): input, then its code. TOPP - TOPN is
* read before each CLKC rise (the trial code's threshold) and before SHARE
* rises (the final code's level after DSH), behind the reference's 100 ohm.
.param t_rst=40n
.options reltol=1e-3 xtrtol=20 rshunt=1e12
.include ../cells/lumas_adc.spice
.include ctrl_cosim.inc

VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 100
VCLK clk 0 pulse(0 {vddd} 12.5n 100p 100p 12.4n 25n)
VRST rst_n 0 pwl(0 0 {t_rst} 0 {t_rst + 100p} {vddd})
VPD pd 0 0
* mode pins: the specified mode (NS = 1, DITHER = 0)
VNS ns 0 {vddd}
VDITHER dither 0 0
RINP vinps vinp 1k
RINN vinns vinn 1k

XADC vinp vinn vref track topsw share clear 0 en dsh dth
+ dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 coutp coutn vdda 0 lumas_adc
CWCKC clkc 0 15f
* the controller's decisions come from VOUTP / VOUTN (levels_bits.inc)
XCTL clk rst_n pd ns dither outp outn track topsw share clear clkc en dsh dth
+ dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0
+ dout4 dout3 dout2 dout1 dout0 dvalid xseen lumas_ctrl_cosim

.ic v(xadc.topp)={vref*13/18} v(xadc.topn)={vref*13/18} v(xadc.intp)={vref*13/18} v(xadc.intn)={vref*13/18}

* VINPS, VINNS, VOUTP, VOUTN and the .tran line
.include levels_bits.inc
.control
set wr_singlescale
set wr_vecnames
run
wrdata levels.dat v(topsw) v(clkc) v(share) v(xseen) v(xadc.topp) v(xadc.topn)
.endc
