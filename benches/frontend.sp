* ============================================================================
* frontend.sp: sampler, reference drivers and both arrays
* ============================================================================
* rows frontend_*: the architecture's block budgets. Power-down operating
* point (static currents, VCM); two frames from track with the controller's
* slot timing, the MSB test code, DSH at s13 (frame 2 counts); then a sweep
* of seven inputs over the full scale for the sampler's transfer.
* Dither plates as the controller moves them with DITHER = 1 (u = 0, 1, 0):
* DTH 0 -> 1 at s3 and back at s13 in frame 1, 1 at s1, 1 -> 0 at s3 and
* back at s13 in frame 2. Frame 1 with DTH held at 0, to its first CLKC
* rise, gives TOP's step that the dither alone makes (a run to s14 for the
* step down too cost 65 CPU-s at tt, a third more; dstep.sp steps both
* ways, and each move takes one plate up and the other down).
* input 0.55 / 0.35 V behind 1 kohm: where the input gates are weakest at
* ss_cold. The power-down point keeps all D = 0 (the static currents hardly
* depend on the code); the converter's own is the powerdown bench's.

.param vinp=0.55 vinn=0.35 pd=0 dthon=1
.param t2=200n slot=12.5n tr=100p
.param s3a={3*slot} s13a={13*slot} s3b={t2+3*slot} s13b={t2+13*slot} s1b={t2+slot}

* ---- supplies and reference ----------------------------------------------------
VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 100

* ---- input: DC per side behind 1 kohm --------------------------------------------
VSP vsp 0 {vinp}
VSN vsn 0 {vinn}
RSP vsp vinp 1k
RSN vsn vinn 1k

* ---- logic stimulus, 100 ps edges at {vdd} levels, 100 ohm source -------------------
VTRACK trk 0 PWL(0 {vdd*(1-pd)} {s3a} {vdd*(1-pd)} {s3a+tr} 0
+ {t2} 0 {t2+tr} {vdd} {s3b} {vdd} {s3b+tr} 0)
VTOPSW tsw 0 PWL(0 {vdd} {s3a} {vdd} {s3a+tr} 0 {t2} 0 {t2+tr} {vdd} {s3b} {vdd} {s3b+tr} 0)
VEN    enx 0 PWL(0 {vdd*pd} {s3a} {vdd*pd} {s3a+tr} {vdd}
+ {t2} {vdd} {t2+tr} 0 {s3b} 0 {s3b+tr} {vdd})
VDSH   dshx 0 PWL(0 0 {s13a} 0 {s13a+tr} {vdd} {t2} {vdd} {t2+tr} 0 {s13b} 0 {s13b+tr} {vdd})
VDTH   dthx 0 PWL(0 0 {s3a} 0 {s3a+tr} {vdd*dthon} {s13a} {vdd*dthon} {s13a+tr} 0
+ {s1b} 0 {s1b+tr} {vdd*dthon} {s3b} {vdd*dthon} {s3b+tr} 0 {s13b} 0 {s13b+tr} {vdd*dthon})
* the MSB test code's ones (DP4, DN3..DN0, DN5): 0 in power-down and track, 1 from s3
VD1    d1x 0 PWL(0 0 {s3a} 0 {s3a+tr} {vdd})
VD0    d0x 0 0
RTRK trk TRACK 100
RTSW tsw TOPSW 100
REN  enx EN 100
RDSH dshx DSH 100
RDTH dthx DTH 100
RDP4 d1x DP4 100
RDN3 d1x DN3 100
RDN2 d1x DN2 100
RDN1 d1x DN1 100
RDN0 d1x DN0 100
RDN5 d1x DN5 100
RDP5 d0x DP5 100
RDP3 d0x DP3 100
RDP2 d0x DP2 100
RDP1 d0x DP1 100
RDP0 d0x DP0 100
RDN4 d0x DN4 100

* ---- the blocks and the arrays -------------------------------------------------------
XS vinp vinn bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ topp topn vcm TRACK TOPSW vref vdda 0 lumas_sampler
XRD bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ db_p db_n DP5 DP4 DP3 DP2 DP1 DP0 DN5 DN4 DN3 DN2 DN1 DN0 EN DSH DTH
+ vref vdda 0 lumas_refdrv
XDAC topp topn bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ db_p db_n 0 lumas_cdac
* estimated loads as cells/lumas_adc.spice: on each top plate the
* comparator's input (20 fF) and the route to the core (3 fF); the bottom
* and dither plates' routes between the blocks (the arrays' own wiring and
* lower-plate parasitic are in their extracted netlist)
CLTP topp 0 23f
CLTN topn 0 23f
CLP4 bp_p4 0 6f
CLP3 bp_p3 0 4f
CLP2 bp_p2 0 3f
CLP1 bp_p1 0 2f
CLP0 bp_p0 0 2f
CLP5 bp_p5 0 2f
CLN4 bp_n4 0 6f
CLN3 bp_n3 0 4f
CLN2 bp_n2 0 3f
CLN1 bp_n1 0 2f
CLN0 bp_n0 0 2f
CLN5 bp_n5 0 2f
CLDP db_p 0 2f
CLDN db_n 0 2f

.control
* ---- power-down operating point: logic static ----
alterparam pd=1
reset
op
let iref_pd_ua = -i(VREFS)*1e6
let ivdda_pd_ua = -i(VDDA)*1e6
let vcm_pd_v = v(vcm)
echo "iref_pd_ua = $&iref_pd_ua"
echo "ivdda_pd_ua = $&ivdda_pd_ua"
echo "vcm_pd_v = $&vcm_pd_v"
* ---- frame 1 with DTH held at 0: TOP at the first CLKC rise (s4, its port
* crossing), kept as shell variables ----
alterparam pd=0
alterparam dthon=0
reset
tran 20p 51n
meas tran a_tp1 find v(topp) at=50.05n
meas tran a_tn1 find v(topn) at=50.05n
set a_tp1 = "$&a_tp1"
set a_tn1 = "$&a_tn1"
* ---- two frames from track ----
alterparam dthon=1
reset
tran 20p 380n
let vh = v(vdda)[0]/2
let vinp_v = v(vsp)[0]
let vinn_v = v(vsn)[0]
meas tran idd_hold find i(VDDA) at=125n
let ivdda_hold_ua = -idd_hold*1e6
* --- frame 2 sampling edge: TOPSW's port crossing (s3 + 50 ps) ---
let tse = 237.55n
meas tran vp5 find v(bp_p5) at=$&tse
meas tran vp4 find v(bp_p4) at=$&tse
meas tran vp3 find v(bp_p3) at=$&tse
meas tran vp2 find v(bp_p2) at=$&tse
meas tran vp1 find v(bp_p1) at=$&tse
meas tran vp0 find v(bp_p0) at=$&tse
meas tran vn5 find v(bp_n5) at=$&tse
meas tran vn4 find v(bp_n4) at=$&tse
meas tran vn3 find v(bp_n3) at=$&tse
meas tran vn2 find v(bp_n2) at=$&tse
meas tran vn1 find v(bp_n1) at=$&tse
meas tran vn0 find v(bp_n0) at=$&tse
meas tran vtp find v(topp) at=$&tse
meas tran vtn find v(topn) at=$&tse
meas tran vcms find v(vcm) at=$&tse
meas tran vcms1 find v(vcm) at=37.55n
let ep = vector(6)
let ep[0] = vp5 - vinp_v
let ep[1] = vp4 - vinp_v
let ep[2] = vp3 - vinp_v
let ep[3] = vp2 - vinp_v
let ep[4] = vp1 - vinp_v
let ep[5] = vp0 - vinp_v
let en = vector(6)
let en[0] = vn5 - vinn_v
let en[1] = vn4 - vinn_v
let en[2] = vn3 - vinn_v
let en[3] = vn2 - vinn_v
let en[4] = vn1 - vinn_v
let en[5] = vn0 - vinn_v
let err_in_p_mv = 1000*vecmax(abs(ep))
let err_in_n_mv = 1000*vecmax(abs(en))
let err_in_mv = err_in_p_mv
if err_in_n_mv > err_in_mv
  let err_in_mv = err_in_n_mv
end
let top_diff_mv = 1000*(vtp-vtn)
let top_cm_mv = 1000*((vtp+vtn)/2-vcms)
let vcm_v = vcms
let vcm_frame_mv = 1000*(vcms-vcms1)
* --- break before make at the sampling edge (gate drives at VDDA/2) ---
* each edge time preset to 1 s, which no event of the run gives (a failed
* .meas keeps its old value); a figure whose edge is missing is not printed
let ts = 1
let tin = 1
let tinn = 1
let tenon = 1
meas tran ts when v(xs.tsb)=$&vh rise=1 td=237n
meas tran tin when v(xs.trb)=$&vh rise=1 td=237n
meas tran tinn when v(xs.tr)=$&vh fall=1 td=237n
meas tran tenon when v(xrd.ene)=$&vh rise=1 td=237n
let bbm_sample_ps = (tin-ts)*1e12
* drivers closing: the earliest switch gate of the legs on 7.5 ns after EN's
* edge (PMOS gate gp falling, NMOS gate gn rising through VDDA/2)
let tdon = 1
let n_on = 0
let n_lost = 0
foreach g xrd.xlp4.gp xrd.xlp3.gp xrd.xlp2.gp xrd.xlp1.gp xrd.xlp0.gp xrd.xlp5.gp xrd.xln4.gp xrd.xln3.gp xrd.xln2.gp xrd.xln1.gp xrd.xln0.gp xrd.xln5.gp
  meas tran gon find v($g) at=245n
  if gon < vh
    let n_on = n_on + 1
    let tg = 1
    meas tran tg when v($g)=$&vh fall=1 td=237n
    let n_lost = n_lost + (tg gt 1e-3)
    if tg < tdon
      let tdon = tg
    end
  end
end
foreach g xrd.xlp4.gn xrd.xlp3.gn xrd.xlp2.gn xrd.xlp1.gn xrd.xlp0.gn xrd.xlp5.gn xrd.xln4.gn xrd.xln3.gn xrd.xln2.gn xrd.xln1.gn xrd.xln0.gn xrd.xln5.gn
  meas tran gon find v($g) at=245n
  if gon > vh
    let n_on = n_on + 1
    let tg = 1
    meas tran tg when v($g)=$&vh rise=1 td=237n
    let n_lost = n_lost + (tg gt 1e-3)
    if tg < tdon
      let tdon = tg
    end
  end
end
let bbm_enon_ps = (tdon-tinn)*1e12
let enon_ok = (n_on gt 0)*(n_lost eq 0)*(tinn lt 1e-3)
let sample_ok = (ts lt 1e-3)*(tin lt 1e-3)
* --- sampled error: top plates and bottom plates all floating, between the
* input TGs' opening and the drivers' closing; the charge on each top net
* against the ideal, referred to the input, differential ---
* Each TOP's capacitance in 10 fF units (nominal): 16, 8, 4, 2, 1, 1 to the
* groups' plates, 0.5 to the dither plate; to ground 32 + 0.5 (the units'
* and the dither capacitor's own, to their plates at sampling) + 2.3 (CLTP)
* + 1.21 P / 1.36 N (the drawn arrays' wiring to VSSA and substrate) + 0.73
* (the sampler's open top-plate gates and wiring): 36.74 P, 36.89 N; and
* 2.12 from TOPP to TOPN (the arrays' interleaved columns), which counts
* once the tops part (signoff extract of lumas_cdac and lumas_sampler).
* (ene's rise, ahead of the switch gates, bounds the floating window)
let thold = (tinn+tenon)/2
let hold_ok = (tinn lt 1e-3)*(tenon lt 1e-3)
meas tran hp5 find v(bp_p5) at=$&thold
meas tran hp4 find v(bp_p4) at=$&thold
meas tran hp3 find v(bp_p3) at=$&thold
meas tran hp2 find v(bp_p2) at=$&thold
meas tran hp1 find v(bp_p1) at=$&thold
meas tran hp0 find v(bp_p0) at=$&thold
meas tran hn5 find v(bp_n5) at=$&thold
meas tran hn4 find v(bp_n4) at=$&thold
meas tran hn3 find v(bp_n3) at=$&thold
meas tran hn2 find v(bp_n2) at=$&thold
meas tran hn1 find v(bp_n1) at=$&thold
meas tran hn0 find v(bp_n0) at=$&thold
meas tran htp find v(topp) at=$&thold
meas tran htn find v(topn) at=$&thold
* the dither capacitors (half a unit) with their plates at the sampling edge
meas tran hdp find v(db_p) at=$&thold
meas tran hdn find v(db_n) at=$&thold
meas tran sdp find v(db_p) at=$&tse
meas tran sdn find v(db_n) at=$&tse
let qp = 36.74*htp + 2.12*(htp - htn) - hp5 - 16*hp4 - 8*hp3 - 4*hp2 - 2*hp1 - hp0 - 0.5*hdp
let qn = 36.89*htn + 2.12*(htn - htp) - hn5 - 16*hn4 - 8*hn3 - 4*hn2 - 2*hn1 - hn0 - 0.5*hdn
let qpi = 36.74*vcms - 32*vinp_v - 0.5*sdp
let qni = 36.89*vcms - 32*vinn_v - 0.5*sdn
let sampled_err_mv = -1000*((qp-qpi)-(qn-qni))/32
let sampled_cm_mv = -1000*((qp-qpi)+(qn-qni))/64
* --- track start of frame 2: drivers off before the input TGs conduct ---
* the latest switch gate of the legs on 0.1 ns before EN falls (PMOS gate gp
* rising, NMOS gate gn falling through VDDA/2) against the input TGs' PMOS
* gates (trb) falling through VDDA/2
let ttron = 1
meas tran ttron when v(xs.trb)=$&vh fall=1 td=199n
let tdoff = 0
let n_off = 0
let n_stuck = 0
foreach g xrd.xlp4.gp xrd.xlp3.gp xrd.xlp2.gp xrd.xlp1.gp xrd.xlp0.gp xrd.xlp5.gp xrd.xln4.gp xrd.xln3.gp xrd.xln2.gp xrd.xln1.gp xrd.xln0.gp xrd.xln5.gp
  meas tran goff find v($g) at=199.9n
  if goff < vh
    let n_off = n_off + 1
    let tg = 1
    meas tran tg when v($g)=$&vh rise=1 td=199.9n
    let n_stuck = n_stuck + (tg gt 1e-3)
    if tg > tdoff
      let tdoff = tg
    end
  end
end
foreach g xrd.xlp4.gn xrd.xlp3.gn xrd.xlp2.gn xrd.xlp1.gn xrd.xlp0.gn xrd.xlp5.gn xrd.xln4.gn xrd.xln3.gn xrd.xln2.gn xrd.xln1.gn xrd.xln0.gn xrd.xln5.gn
  meas tran goff find v($g) at=199.9n
  if goff > vh
    let n_off = n_off + 1
    let tg = 1
    meas tran tg when v($g)=$&vh fall=1 td=199.9n
    let n_stuck = n_stuck + (tg gt 1e-3)
    if tg > tdoff
      let tdoff = tg
    end
  end
end
let bbm_track_ps = (ttron-tdoff)*1e12
let track_ok = (n_off gt 0)*(n_stuck eq 0)*(ttron lt 1e-3)
* --- reference drivers: levels 8 ns after EN's port edge (frame 2) ---
let t8 = 237.55n + 8n
meas tran vref0 find v(vref) at=237.4n
meas tran vref8 find v(vref) at=$&t8
meas tran vrefmin min v(vref) from=237.5n to=$&t8
meas tran sp5 find v(bp_p5) at=$&t8
meas tran sp4 find v(bp_p4) at=$&t8
meas tran sp3 find v(bp_p3) at=$&t8
meas tran sp2 find v(bp_p2) at=$&t8
meas tran sp1 find v(bp_p1) at=$&t8
meas tran sp0 find v(bp_p0) at=$&t8
meas tran sn5 find v(bp_n5) at=$&t8
meas tran sn4 find v(bp_n4) at=$&t8
meas tran sn3 find v(bp_n3) at=$&t8
meas tran sn2 find v(bp_n2) at=$&t8
meas tran sn1 find v(bp_n1) at=$&t8
meas tran sn0 find v(bp_n0) at=$&t8
let sv = vector(12)
let sv[0] = sp4 - vref8
let sv[1] = sn3 - vref8
let sv[2] = sn2 - vref8
let sv[3] = sn1 - vref8
let sv[4] = sn0 - vref8
let sv[5] = sn5 - vref8
let sv[6] = sp5
let sv[7] = sp3
let sv[8] = sp2
let sv[9] = sp1
let sv[10] = sp0
let sv[11] = sn4
let bp_err_mv = 1000*vecmax(abs(sv))
let vref_droop_mv = 1000*(vref0-vref8)
let vref_dip_mv = 1000*(vref0-vrefmin)
* --- dummy short, 2 ns and 10 ns after DSH's port edge (frame 1) ---
meas tran dp5a find v(bp_p5) at=164.55n
meas tran dn5a find v(bp_n5) at=164.55n
meas tran dp5 find v(bp_p5) at=172.55n
meas tran dn5 find v(bp_n5) at=172.55n
let dsh_diff2_mv = 1000*(dp5a-dn5a)
let dshd = v(bp_p5)-v(bp_n5)
let tdsh = 1
meas tran tdsh when dshd=-0.5m rise=1 td=162.5n
let dsh_settle_ns = (tdsh-162.55n)*1e9
let dsh_diff_mv = 1000*(dp5-dn5)
let dsh_mid_v = (dp5+dn5)/2
* --- dither plates at s3: frame 1 DTH 0 -> 1, frame 2 1 -> 0 ---
* the move: each plate through VREF/2, against the top-plate gates' opening
* (tsb through VDDA/2, as bbm_sample); edge times preset to 1 s
let vdh = v(vrefs)[0]/2
let ts1 = 1
let tdp1 = 1
let tdn1 = 1
let tdp2 = 1
let tdn2 = 1
let ttl1 = 1
let ttl2 = 1
let tt31 = 1
let tt32 = 1
meas tran ts1 when v(xs.tsb)=$&vh rise=1 td=37n
meas tran tdp1 when v(db_p)=$&vdh rise=1 td=37n
meas tran tdn1 when v(db_n)=$&vdh fall=1 td=37n
meas tran tdp2 when v(db_p)=$&vdh fall=1 td=237n
meas tran tdn2 when v(db_n)=$&vdh rise=1 td=237n
* the latch's margin: its clock closed (tl up) before the new state (t3) comes
meas tran ttl1 when v(xrd.tl)=$&vh rise=1 td=37n
meas tran tt31 when v(xrd.t3)=$&vh rise=1 td=37n
meas tran ttl2 when v(xrd.tl)=$&vh rise=1 td=237n
meas tran tt32 when v(xrd.t3)=$&vh fall=1 td=237n
let dth_ok = (ts1 lt 1e-3)*(ts lt 1e-3)*(tdp1 lt 1e-3)*(tdn1 lt 1e-3)*(tdp2 lt 1e-3)*(tdn2 lt 1e-3)
let race_ok = (ttl1 lt 1e-3)*(tt31 lt 1e-3)*(ttl2 lt 1e-3)*(tt32 lt 1e-3)
let dd = vector(4)
let dd[0] = tdp1 - ts1
let dd[1] = tdn1 - ts1
let dd[2] = tdp2 - ts
let dd[3] = tdn2 - ts
let dth_delay_ps = 1e12*vecmin(dd)
let dth_delay_max_ps = 1e12*vecmax(dd)
let dk = vector(2)
let dk[0] = tdp1 - tdn1
let dk[1] = tdp2 - tdn2
let dth_skew_ps = 1e12*vecmax(abs(dk))
let dm = vector(2)
let dm[0] = tt31 - ttl1
let dm[1] = tt32 - ttl2
let dth_latch_margin_ps = 1e12*vecmin(dm)
* settling: each plate against its rail at the first CLKC rise (s4, port
* crossing) after the s3 move, and at s14 (SHARE) after the s13 move
meas tran e1p find v(db_p) at=50.05n
meas tran e1n find v(db_n) at=50.05n
meas tran e1r find v(vref) at=50.05n
meas tran e2p find v(db_p) at=250.05n
meas tran e2n find v(db_n) at=250.05n
meas tran e2r find v(vref) at=250.05n
meas tran f1p find v(db_p) at=175.05n
meas tran f1n find v(db_n) at=175.05n
meas tran f1r find v(vref) at=175.05n
meas tran f2p find v(db_p) at=375.05n
meas tran f2n find v(db_n) at=375.05n
meas tran f2r find v(vref) at=375.05n
let de = vector(8)
let de[0] = e1r - e1p
let de[1] = e1n
let de[2] = e2p
let de[3] = e2r - e2n
let de[4] = f1p
let de[5] = f1r - f1n
let de[6] = f2r - f2p
let de[7] = f2n
let dth_settle_pct = 100*vecmax(abs(de))/v(vrefs)[0]
* TOP at s4 of frame 1 against the run with DTH held at 0: the dither's step
meas tran b_tp1 find v(topp) at=50.05n
meas tran b_tn1 find v(topn) at=50.05n
let dth_top_mv = 1000*((b_tp1 - b_tn1) - ($a_tp1 - $a_tn1))
let dth_cm_mv = abs(1000*((b_tp1 + b_tn1) - ($a_tp1 + $a_tn1))/2)
* --- print ---
echo "err_in_mv = $&err_in_mv"
echo "err_in_p_mv = $&err_in_p_mv"
echo "err_in_n_mv = $&err_in_n_mv"
echo "top_diff_mv = $&top_diff_mv"
echo "top_cm_mv = $&top_cm_mv"
if hold_ok > 0
  echo "sampled_err_mv = $&sampled_err_mv"
  let sampled_err_abs_mv = abs(sampled_err_mv)
  echo "sampled_err_abs_mv = $&sampled_err_abs_mv"
  echo "sampled_cm_mv = $&sampled_cm_mv"
else
  echo "sampled error: an edge of the hold window not found; no figure"
end
echo "bp_err_mv = $&bp_err_mv"
echo "bp_p4_v = $&sp4"
echo "bp_p3_v = $&sp3"
echo "bp_p2_v = $&sp2"
echo "bp_p1_v = $&sp1"
echo "bp_p0_v = $&sp0"
echo "bp_p5_v = $&sp5"
echo "bp_n4_v = $&sn4"
echo "bp_n3_v = $&sn3"
echo "bp_n2_v = $&sn2"
echo "bp_n1_v = $&sn1"
echo "bp_n0_v = $&sn0"
echo "bp_n5_v = $&sn5"
echo "vcm_v = $&vcm_v"
echo "vcm_frame_mv = $&vcm_frame_mv"
echo "ivdda_hold_ua = $&ivdda_hold_ua"
echo "vref_droop_mv = $&vref_droop_mv"
echo "vref_dip_mv = $&vref_dip_mv"
echo "dsh_diff2_mv = $&dsh_diff2_mv"
if tdsh < 1e-3
  echo "dsh_settle_ns = $&dsh_settle_ns"
else
  echo "dsh_settle: the dummy plates never came within 0.5 mV; no figure"
end
echo "dsh_diff_mv = $&dsh_diff_mv"
echo "dsh_mid_v = $&dsh_mid_v"
if dth_ok > 0
  echo "dth_delay_ps = $&dth_delay_ps"
  echo "dth_delay_max_ps = $&dth_delay_max_ps"
  echo "dth_skew_ps = $&dth_skew_ps"
else
  echo "dither move: an edge of a plate or of the top-plate gates not found; no figure"
end
if race_ok > 0
  echo "dth_latch_margin_ps = $&dth_latch_margin_ps"
else
  echo "dither latch: an edge of its clock or data not found; no figure"
end
echo "dth_settle_pct = $&dth_settle_pct"
echo "dth_top_mv = $&dth_top_mv"
echo "dth_cm_mv = $&dth_cm_mv"
if sample_ok > 0
  echo "bbm_sample_ps = $&bbm_sample_ps"
else
  echo "bbm_sample: a gate edge not found; no figure"
end
if enon_ok > 0
  echo "bbm_enon_ps = $&bbm_enon_ps"
else
  echo "bbm_enon: no driver closed, or an edge not found; no figure"
end
if track_ok > 0
  echo "bbm_track_ps = $&bbm_track_ps"
else
  echo "bbm_track: a driver stayed on, none was on, or an edge not found; no figure"
end
* ---- input sweep over the full scale: the sampler's transfer ----
* Seven differential inputs from -0.9 V to +0.9 V (each side 0 to 0.9 V),
* each from an operating point in track, sampled once (frame 1); the
* sampled-charge error as above, then a best-fit line over the seven:
* lin_err_mv is the largest error left after the fitted gain and offset
* (the model's input transfer takes gain_err_pct and the offset).
* the loop's vectors live in the const plot, which every tran plot sees
setplot const
let sw_vd = vector(7)
let sw_err = vector(7)
let sw_lost = 0*vector(7)
let k = 0
repeat 7
  setplot const
  let vdk = -0.9 + 0.3*k
  let vpk = 0.45 + vdk/2
  let vnk = 0.45 - vdk/2
  alterparam vinp = $&vpk
  alterparam vinn = $&vnk
  reset
  tran 20p 48n
  let vh = v(vdda)[0]/2
  let w_tinn = 1
  let w_tenon = 1
  let w_ts = 1
  meas tran w_tinn when v(xs.tr)=$&vh fall=1 td=37n
  meas tran w_tenon when v(xrd.ene)=$&vh rise=1 td=37n
  meas tran w_ts when v(xs.tsb)=$&vh rise=1 td=37n
  let sw_lost[k] = (w_tinn gt 1e-3) + (w_tenon gt 1e-3) + (w_ts gt 1e-3)
  let w_th = (w_tinn + w_tenon)/2
  meas tran w_vcm find v(vcm) at=$&w_ts
  meas tran w_p5 find v(bp_p5) at=$&w_th
  meas tran w_p4 find v(bp_p4) at=$&w_th
  meas tran w_p3 find v(bp_p3) at=$&w_th
  meas tran w_p2 find v(bp_p2) at=$&w_th
  meas tran w_p1 find v(bp_p1) at=$&w_th
  meas tran w_p0 find v(bp_p0) at=$&w_th
  meas tran w_n5 find v(bp_n5) at=$&w_th
  meas tran w_n4 find v(bp_n4) at=$&w_th
  meas tran w_n3 find v(bp_n3) at=$&w_th
  meas tran w_n2 find v(bp_n2) at=$&w_th
  meas tran w_n1 find v(bp_n1) at=$&w_th
  meas tran w_n0 find v(bp_n0) at=$&w_th
  meas tran w_tp find v(topp) at=$&w_th
  meas tran w_tn find v(topn) at=$&w_th
  meas tran w_dp find v(db_p) at=$&w_th
  meas tran w_dn find v(db_n) at=$&w_th
  meas tran w_sdp find v(db_p) at=$&w_ts
  meas tran w_sdn find v(db_n) at=$&w_ts
  let w_qp = 36.74*w_tp + 2.12*(w_tp - w_tn) - w_p5 - 16*w_p4 - 8*w_p3 - 4*w_p2 - 2*w_p1 - w_p0 - 0.5*w_dp
  let w_qn = 36.89*w_tn + 2.12*(w_tn - w_tp) - w_n5 - 16*w_n4 - 8*w_n3 - 4*w_n2 - 2*w_n1 - w_n0 - 0.5*w_dn
  let w_qpi = 36.74*w_vcm - 32*vpk - 0.5*w_sdp
  let w_qni = 36.89*w_vcm - 32*vnk - 0.5*w_sdn
  let sw_vd[k] = vdk
  let sw_err[k] = -1000*((w_qp - w_qpi) - (w_qn - w_qni))/32
  let ek = sw_err[k]
  let lk = sw_lost[k]
  if lk < 0.5
    echo "sweep_vd_$&k = $&vdk"
    echo "sweep_err_mv_$&k = $&ek"
  end
  setplot const
  let k = k + 1
end
* least-squares line err = g_e vd + o_e (mV against V)
let sx = 7*mean(sw_vd)
let sy = 7*mean(sw_err)
let sxx = 7*mean(sw_vd*sw_vd)
let sxy = 7*mean(sw_vd*sw_err)
let g_e = (7*sxy - sx*sy)/(7*sxx - sx*sx)
let o_e = (sy - g_e*sx)/7
let lin_err_mv = vecmax(abs(sw_err - g_e*sw_vd - o_e))
let gain_err_pct = g_e/10
let offset_mv = o_e
let sw_nlost = vecmax(sw_lost)
if sw_nlost < 0.5
  echo "lin_err_mv = $&lin_err_mv"
  echo "gain_err_pct = $&gain_err_pct"
  echo "offset_mv = $&offset_mv"
else
  echo "sweep: a gate edge of an input not found; no linearity figure"
end
.endc
.end
