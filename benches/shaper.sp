* ============================================================================
* shaper.sp: sharing factor a, pole, zero-residue step, ping-pong
* ============================================================================
* row shaper_pole (1 - 3a); review R4 (delta_lsb), R7 (SHARE against the hold);
* pole_loop = 1 - a(1 + g_op), g_op from two replicas at the running common modes.
* Whole converter (real neighbours on TOP and INT); at each share the post
* script fits VI' - VI = a (VT - VI) + delta over 20 frames of a slow ramp.
.param t_rst=40n
.include converter.inc
* the block benches' tolerances: the replicas resolve 0.05 mV (at the
* converter's, the replica's decisions scattered over +-2 mV at ff_hot)
.options reltol=3e-4 xtrtol=7
* ramp from code 10.2 to 15.9 over 22 frames
.param v0={(10.2 - 15.5)*vref/16} v1={(15.9 - 15.5)*vref/16}
VINPS vinps 0 pwl(0 {vref/2 + v0/2} 150n {vref/2 + v0/2} 4.55u {vref/2 + v1/2})
VINNS vinns 0 pwl(0 {vref/2 - v0/2} 150n {vref/2 - v0/2} 4.55u {vref/2 - v1/2})
VPD pd 0 0

* ---- g where the converter runs: two replica comparators (measurement) ----
* The converter's TOP and INT common modes, sampled in the 2 ns before each
* CLK rise while EN is high (the state each decision starts from) and
* averaged over about 0.2 us, bias two replicas of lumas_core (shaper idle,
* so the drawn comparator is the one measured), clocked
* by the converter's own CLKC. Replica A: TOP at +10 mV, INT differential
* ramped from -7 to -3.5 mV; replica B: TOP at -10 mV, INT from +7 to
* +3.5 mV. The post script reads the INT differential at which each one's
* decision flips, vi_a = -(10 mV + vos)/g and vi_b = (10 mV - vos)/g, so
* g_op = 20 mV/(vi_b - vi_a), offset cancelled. Samplers, filters, sources
* and the replicas' loads are bench apparatus, not part of the IP.
ETCM tcm_i 0 vol='(v(xadc.topp) + v(xadc.topn))/2'
EICM icm_i 0 vol='(v(xadc.intp) + v(xadc.intn))/2'
VGW gw 0 pulse(0 1 10.3n 100p 100p 1.8n 25n)
STCA tcm_i tcm_m gw 0 swcw
SICA icm_i icm_m gw 0 swcw
STCB tcm_m tcm_s en 0 swce
SICB icm_m icm_s en 0 swce
.model swcw sw vt=0.5 vh=0 ron=1k roff=1e12
.model swce sw vt={vddd/2} vh=0 ron=1k roff=1e12
CTCMM tcm_m 0 10f
CICMM icm_m 0 10f
CTCMS tcm_s 0 100f
CICMS icm_s 0 100f
RTCMF tcm_s tcm 100k
RICMF icm_s icm 100k
CTCMF tcm 0 2p
CICMF icm 0 2p
.ic v(tcm_m)={vref*13/18} v(icm_m)={vref*13/18} v(tcm_s)={vref*13/18} v(icm_s)={vref*13/18}
+ v(tcm)={vref*13/18} v(icm)={vref*13/18}
* INT ramp (differential magnitude) from 1.0 to 4.5 us
VRMP ramp 0 pwl(0 7m 1u 7m 4.5u 3.5m)
BATP atps 0 V = v(tcm) + 5m
BATN atns 0 V = v(tcm) - 5m
BAIP aips 0 V = v(icm) - v(ramp)/2
BAIN ains 0 V = v(icm) + v(ramp)/2
BBTP btps 0 V = v(tcm) - 5m
BBTN btns 0 V = v(tcm) + 5m
BBIP bips 0 V = v(icm) + v(ramp)/2
BBIN bins 0 V = v(icm) - v(ramp)/2
* each input behind 10 kohm; TOP into 340 fF (an array and wiring), INT into
* the replica's own C_int
RATP atps atp 10k
RATN atns atn 10k
RAIP aips aip 10k
RAIN ains ain 10k
RBTP btps btp 10k
RBTN btns btn 10k
RBIP bips bip 10k
RBIN bins bin 10k
CATP atp 0 340f
CATN atn 0 340f
CBTP btp 0 340f
CBTN btn 0 340f
* the converter's CLKC, buffered, behind 500 ohm; own supply
ERCK rckg 0 clkc 0 1
RRCK rckg rck 500
VRVDD rvdd 0 {vdd}
VRVCM rvcm 0 {vref*13/18}
XRA atp atn aip ain rvcm 0 0 rck ropa rona rvdd 0 lumas_core
XRB btp btn bip bin rvcm 0 0 rck ropb ronb rvdd 0 lumas_core
CROPA ropa 0 5f
CRONA rona 0 5f
CROPB ropb 0 5f
CRONB ronb 0 5f

.tran 1n 4.6u
.control
set wr_singlescale
set wr_vecnames
run
wrdata codes.dat v(code) v(dvalid) v(topsw) v(vinp) v(vinn) v(xseen) v(share) v(clkc) v(clear) v(xadc.topp) v(xadc.topn) v(xadc.intp) v(xadc.intn) v(xadc.xcore.xshp_sh) v(rck) v(ropa) v(ropb) v(ramp) v(tcm) v(icm)
.endc
