* ============================================================================
* converter.inc: the converter as every whole-converter deck sees it
* ============================================================================
* the deck defines VINPS, VINNS, PD and t_rst
* tolerances of the converter runs: at reltol 3e-4 and xtrtol 7 (the block
* benches'), 2 us of the sine deck at ss_cold took 150 CPU-s, at reltol 1e-3
* 111 s; reltol 1e-3 with xtrtol 20 took the sine deck at ss_cold from 1994
* to 1148 CPU-s and the dc deck at 23.7 from 545 to 346 CPU-s, every code the
* same (137 and 36 conversions, schematic core). xtrtol 7, 20 and 50 gave the same iteration
* count (0.8 us at tt, extracted core, 20 December 2026): it is kept at 20
* and saves nothing. About 0.5 mV of numerical scatter at a 1 mV decision:
* fine for codes, not for a balance search (the block benches keep the
* tolerances of signoff/lumas.toml). chgtol stays at its default: 1e-13 and 1e-12 cut the
* dc deck's time by 1.5 and 1.8 times but moved its mean codes by 0.45 to
* 2.0 LSB (notes/failures.md). rshunt: 1 Tohm from every node to ground
* (under 1 nA in all), for the extracted core's source nodes that float while
* the comparator resets: without it the dc deck at 23.7, ss_cold, stopped at
* 3.99 us with 'timestep too small'; with it, the same 36 codes as at reltol
* 3e-4 and xtrtol 7, in 408 s against 544 s.
* The step stays capped at tstep's 1 ns: a 2.5 ns cap gave the same codes
* at tt but stopped the sine deck at ss_cold and ff_hot with 'timestep too
* small' (notes/failures.md). Through each decision the step is held near
* 30 ps (numerics.inc, which holds these options).
.param tck0=12.5n
.include numerics.inc
.include ../cells/lumas_adc.spice
.include ctrl_cosim.inc

* analog supply and the 0.9 V reference from the bench, through 100 ohm (the
* output impedance of the reference buffer that the macro's user provides)
VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 100
* 40 MHz clock, 100 ps edges; s0 of a frame starts on a rising edge
VCLK clk 0 pulse(0 {vddd} 12.5n 100p 100p 12.4n 25n)
* RST_N low from t = 0 (the controller's outputs are defined from the start)
VRST rst_n 0 pwl(0 0 {t_rst} 0 {t_rst + 100p} {vddd})
* inputs through 1 kohm a side
RINP vinps vinp 1k
RINN vinns vinn 1k

XADC vinp vinn vref track topsw share clear clkc en dsh dth
+ dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 outp outn vdda 0 lumas_adc
XCTL clk rst_n pd ns dither outp outn track topsw share clear clkc en dsh dth
+ dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0
+ dout4 dout3 dout2 dout1 dout0 dvalid xseen lumas_ctrl_cosim

* The controller's outputs reach ngspice only after its first event (about
* 0.15 ns), so at the operating point every logic net is 0 and the top plates
* and integrators float. Start them where the power-down state that follows
* at once holds them: at VCM, 13/18 of VREF (lumas_sampler's divider).
.ic v(xadc.topp)={vref*13/18} v(xadc.topn)={vref*13/18} v(xadc.intp)={vref*13/18} v(xadc.intn)={vref*13/18}

* measurement only: the output code as a number (not part of the IP)
BCODE code 0 V = 16*(v(dout4) > {vddd/2}) + 8*(v(dout3) > {vddd/2}) + 4*(v(dout2) > {vddd/2}) + 2*(v(dout1) > {vddd/2}) + (v(dout0) > {vddd/2})
