* ============================================================================
* dither.sp: DITHER = 1, wake and the dither plates' step
* ============================================================================
* rows first_code_err, dstep_err_pct, dither_cm_mv (benches/codes.py dither):
* DITHER = 1 from the start. Four frames preload INT from an input 1 LSB over
* full scale (as benches/wake.sp); PD rises 7.5 ns into the fifth, which is
* sampled and cut; the input moves to 7.7 while powered down, where a dither
* of DTH 0 -> 1 in the first frame would read 7.2 and give code 7, and the
* preload code 10. Release 0.3 ns after a rising edge, seven conversions.
* The LFSR from its seed (rtl/lumas_ctrl.sv) steps in frames 1 to 4 and from
* the second frame after wake: d = DTH(s3) - DTH(track) is 0, +1, -1, 0, 0,
* 0, +1 in the seven, so the frames with d = 0 give the undithered step at
* EN for the same input. RST_N is released at 40 ns, as in the model's tb.
* VCM still settles from the decks' start through these frames (666 to 652
* mV at tt, notes/failures.md): the first frame after release is no
* reference for the step and the common mode (benches/codes.py dither).
.param t_rst=40n
* frames from 112.5 ns + 200 ns k; the first after wake from 1162.5 ns
.param t_pd=920n t_rel=1087.8n
.include converter.inc
* mode pins: first-order shaping with dither
VNS ns 0 {vddd}
VDITHER dither 0 {vddd}
.param code_pre=32.0 code_in=7.7
.param vd_pre={(code_pre - 15.5)*vref/16} vd_in={(code_in - 15.5)*vref/16}
VINPS vinps 0 pwl(0 {vref/2 + vd_pre/2} {t_pd + 100n} {vref/2 + vd_pre/2}
+ {t_pd + 110n} {vref/2 + vd_in/2})
VINNS vinns 0 pwl(0 {vref/2 - vd_pre/2} {t_pd + 100n} {vref/2 - vd_pre/2}
+ {t_pd + 110n} {vref/2 - vd_in/2})
VPD pd 0 pwl(0 0 {t_pd} 0 {t_pd + 100p} {vddd} {t_rel} {vddd} {t_rel + 100p} 0)

* the seventh DVALID after wake at 2.5375 us
.tran 1n 2.55u
.control
set wr_singlescale
set wr_vecnames
run
wrdata dither.dat v(code) v(dvalid) v(topsw) v(vinp) v(vinn) v(xseen) v(pd) v(xadc.intp) v(xadc.intn) v(ns) v(dither) v(dth) v(xadc.topp) v(xadc.topn)
.endc
