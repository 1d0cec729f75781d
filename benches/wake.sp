* ============================================================================
* wake.sp: first valid code after power-down release
* ============================================================================
* row wake_first_code (review R1): two wakes in one run. INT preloaded by an
* input 1 LSB over full scale (the sign that raises a later code by 2); PD
* rises 7.5 ns into a frame (cut: no DVALID); input at 8.3 while powered down;
* release 0.3 ns after, then 0.3 ns before, a rising edge. cycles = first
* code equal to 8 (the plain SAR code), unrounded (benches/codes.py wake)
* Spans: four frames preload INT to 1 - 0.52^4 = 0.93 LSB (it needs 0.6 to
* move the code by 2); 300 ns in power-down, where every plate is driven and
* INT cleared within nanoseconds; the second preload starts once the first
* wake's frame has sampled. 3.0 us in all (6.3 us before: 7 and 9 frames of
* preload, 1 us spans). VCM is still settling from the decks' start at the
* first release (663 mV against 651 mV at the second, tt; notes/failures.md).
.param t_rst=40n
* frames from 112.5 ns + 200 ns k; first wake's frame from 1362.5 ns
.param t_pd1=920n t_rel1=1287.8n t_pre2=1500n t_pd2=2370n t_rel2=2737.2n
.include converter.inc
* mode pins: the specified mode (NS = 1, DITHER = 0)
VNS ns 0 {vddd}
VDITHER dither 0 0
.param code_pre=32.0 code_in=8.3
.param vd_pre={(code_pre - 15.5)*vref/16} vd_in={(code_in - 15.5)*vref/16}
.param vp_pre={vref/2 + vd_pre/2} vp_in={vref/2 + vd_in/2}
.param vn_pre={vref/2 - vd_pre/2} vn_in={vref/2 - vd_in/2}
VINPS vinps 0 pwl(0 {vp_pre} {t_pd1 + 100n} {vp_pre} {t_pd1 + 110n} {vp_in}
+ {t_pre2} {vp_in} {t_pre2 + 10n} {vp_pre} {t_pd2 + 100n} {vp_pre} {t_pd2 + 110n} {vp_in})
VINNS vinns 0 pwl(0 {vn_pre} {t_pd1 + 100n} {vn_pre} {t_pd1 + 110n} {vn_in}
+ {t_pre2} {vn_in} {t_pre2 + 10n} {vn_pre} {t_pd2 + 100n} {vn_pre} {t_pd2 + 110n} {vn_in})
VPD pd 0 pwl(0 0 {t_pd1} 0 {t_pd1 + 100p} {vddd} {t_rel1} {vddd} {t_rel1 + 100p} 0
+ {t_pd2} 0 {t_pd2 + 100p} {vddd} {t_rel2} {vddd} {t_rel2 + 100p} 0)

* the second wake's first DVALID near 2.9625 us
.tran 1n 3.0u
.control
set wr_singlescale
set wr_vecnames
run
wrdata wake.dat v(code) v(dvalid) v(topsw) v(vinp) v(vinn) v(xseen) v(pd) v(xadc.intp) v(xadc.intn)
.endc
