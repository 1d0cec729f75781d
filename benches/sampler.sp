* ============================================================================
* sampler.sp: the sampler's settling of a full-scale step
* ============================================================================
* row sampler_settling. The sampler alone, each bottom plate loaded by its
* group's units to its side's TOP. Frame 1 tracks the input at one end of
* the range and samples it (s3); the plates then float through the hold.
* Frame 2: the input steps to the other end as TRACK and TOPSW rise (t2),
* and is sampled at s3 of frame 2. P steps up, N down: both directions.
*   err_in_mv = worst group's |bottom plate - source| at the sampling
*               instant, TOPSW falling through VDDA/2 at the port (as
*               frontend.sp's err_in_mv), both sides
*               (50 ps before it group 4 is within 15 uV of the source;
*               extracted, the figure is TOPSW's own edge through ts0 and ts
*               onto both top plates, P and N alike)
*   kick_open_mv = the same when the input gates open (tr through VDDA/2):
*               the top plates float from ts on, so this reads the switches'
*               own charge injection (trb's edge), not settling; shown only

.param vlo=0 vhi=0.9
.param t2=200n slot=12.5n tr=100p
.param s3a={3*slot} s3b={t2+3*slot}

VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 100

* ---- input: the step at track start, 1 kohm a side ----
VSP vsp 0 PWL(0 {vlo} {t2} {vlo} {t2+tr} {vhi})
VSN vsn 0 PWL(0 {vhi} {t2} {vhi} {t2+tr} {vlo})
RSP vsp vinp 1k
RSN vsn vinn 1k

* ---- TRACK and TOPSW as the controller drives them: s0 to s3, 100 ps edges ----
VTRACK trk 0 PWL(0 {vdd} {s3a} {vdd} {s3a+tr} 0 {t2} 0 {t2+tr} {vdd} {s3b} {vdd} {s3b+tr} 0)
VTOPSW tsw 0 PWL(0 {vdd} {s3a} {vdd} {s3a+tr} 0 {t2} 0 {t2+tr} {vdd} {s3b} {vdd} {s3b+tr} 0)
RTRK trk TRACK 100
RTSW tsw TOPSW 100

XS vinp vinn bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ topp topn vcm TRACK TOPSW vref vdda 0 lumas_sampler

* ---- the arrays' load: each group's units to its side's TOP ----
XCP4 topp bp_p4 cap_cmim w=2.53u l=2.53u m=16
XCP3 topp bp_p3 cap_cmim w=2.53u l=2.53u m=8
XCP2 topp bp_p2 cap_cmim w=2.53u l=2.53u m=4
XCP1 topp bp_p1 cap_cmim w=2.53u l=2.53u m=2
XCP0 topp bp_p0 cap_cmim w=2.53u l=2.53u
XCP5 topp bp_p5 cap_cmim w=2.53u l=2.53u
XCN4 topn bp_n4 cap_cmim w=2.53u l=2.53u m=16
XCN3 topn bp_n3 cap_cmim w=2.53u l=2.53u m=8
XCN2 topn bp_n2 cap_cmim w=2.53u l=2.53u m=4
XCN1 topn bp_n1 cap_cmim w=2.53u l=2.53u m=2
XCN0 topn bp_n0 cap_cmim w=2.53u l=2.53u
XCN5 topn bp_n5 cap_cmim w=2.53u l=2.53u
* dither capacitor, its plate held by the reference driver
XCDP topp 0 cap_cmim w=1.775u l=1.775u
XCDN topn 0 cap_cmim w=1.775u l=1.775u
* comparator input and wiring on each top plate (frontend.sp's 20 fF)
CLTP topp 0 20f
CLTN topn 0 20f
* lower-plate parasitic of the units, 5% of each group (frontend.sp's)
CLP4 bp_p4 0 8f
CLP3 bp_p3 0 4f
CLP2 bp_p2 0 2f
CLP1 bp_p1 0 1f
CLP0 bp_p0 0 0.5f
CLP5 bp_p5 0 0.5f
CLN4 bp_n4 0 8f
CLN3 bp_n3 0 4f
CLN2 bp_n2 0 2f
CLN1 bp_n1 0 1f
CLN0 bp_n0 0 0.5f
CLN5 bp_n5 0 0.5f

.control
tran 20p 240n
let vh = v(vdda)[0]/2
* edges preset to 1 s, which no event of the run gives: a missing edge
* leaves no figure
let tsw = 1
let tin = 1
meas tran tsw when v(TOPSW)=$&vh fall=1 td=237n
meas tran tin when v(xs.tr)=$&vh fall=1 td=237n
let ok = (tsw lt 1e-3)*(tin lt 1e-3)
if ok > 0
  * each group's |bottom plate - source| at the two instants
  let ea = vector(12)
  let eb = vector(12)
  let k = 0
  foreach n bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
    if k < 6
      let src = v(vsp)
    else
      let src = v(vsn)
    end
    let dn = v($n) - src
    meas tran qa find dn at=$&tsw
    meas tran qb find dn at=$&tin
    let ea[k] = abs(qa)
    let eb[k] = abs(qb)
    let k = k + 1
  end
  let err_in_mv = 1000*vecmax(ea)
  let err_in_p_mv = 1000*vecmax(ea[0,5])
  let err_in_n_mv = 1000*vecmax(ea[6,11])
  let kick_open_mv = 1000*vecmax(eb)
  let t_open_ps = (tin - tsw)*1e12
  echo "err_in_mv = $&err_in_mv"
  echo "err_in_p_mv = $&err_in_p_mv"
  echo "err_in_n_mv = $&err_in_n_mv"
  echo "kick_open_mv = $&kick_open_mv"
  echo "t_open_ps = $&t_open_ps"
else
  echo "sampling edge: TOPSW or tr never fell through VDDA/2 in frame 2; no figure"
end
.endc
.end
