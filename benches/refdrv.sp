* ============================================================================
* refdrv.sp: reference drivers alone, plate settling
* ============================================================================
* bp_err_mv: worst |plate - its level| over the 14 plates, 8 ns after EN's
* edge and after each group's flip; a plate's level is VREF's node for D = 1
* (DTH = 1 for DB_P, 0 for DB_N), else 0 V

.param slot=12.5n tr=100p
.param ten1={slot} ten={3*slot}
.param tf4={4*slot} tf3={5*slot} tf2={6*slot} tf1={7*slot} tf0={8*slot}
.param tf5={9*slot} tfd={10*slot} tdsh={13*slot}

* ---- supplies: VREF through 100 ohm as benches/converter.inc feeds it ----
VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 100
* TOP held at VCM (13/18 of VREF, lumas_sampler's divider)
VTP topp 0 {vref*13/18}
VTN topn 0 {vref*13/18}

* ---- controller's edges: 100 ps at {vdd}, 100 ohm source; one group's flip a
* slot from s4 (P and N D swap: 4, 3, 2, 1, 0, dummy), DTH back at s10, DSH at s13 ----
* EN high from the start with the complement of the test code, so that every
* plate starts driven and crosses VREF/2 at EN's rise; EN low from s1 to s3
VEN  enx  0 PWL(0 {vdd} {ten1} {vdd} {ten1+tr} 0 {ten} 0 {ten+tr} {vdd})
VDSH dshx 0 PWL(0 0 {tdsh} 0 {tdsh+tr} {vdd})
VDTH dthx 0 PWL(0 0 {ten} 0 {ten+tr} {vdd} {tfd} {vdd} {tfd+tr} 0)
* the MSB test code from EN's rise: DP4, DN3..DN0, DN5 at 1
VDP4 dp4x 0 PWL(0 0 {ten} 0 {ten+tr} {vdd} {tf4} {vdd} {tf4+tr} 0)
VDN4 dn4x 0 PWL(0 {vdd} {ten} {vdd} {ten+tr} 0 {tf4} 0 {tf4+tr} {vdd})
VDP3 dp3x 0 PWL(0 {vdd} {ten} {vdd} {ten+tr} 0 {tf3} 0 {tf3+tr} {vdd})
VDN3 dn3x 0 PWL(0 0 {ten} 0 {ten+tr} {vdd} {tf3} {vdd} {tf3+tr} 0)
VDP2 dp2x 0 PWL(0 {vdd} {ten} {vdd} {ten+tr} 0 {tf2} 0 {tf2+tr} {vdd})
VDN2 dn2x 0 PWL(0 0 {ten} 0 {ten+tr} {vdd} {tf2} {vdd} {tf2+tr} 0)
VDP1 dp1x 0 PWL(0 {vdd} {ten} {vdd} {ten+tr} 0 {tf1} 0 {tf1+tr} {vdd})
VDN1 dn1x 0 PWL(0 0 {ten} 0 {ten+tr} {vdd} {tf1} {vdd} {tf1+tr} 0)
VDP0 dp0x 0 PWL(0 {vdd} {ten} {vdd} {ten+tr} 0 {tf0} 0 {tf0+tr} {vdd})
VDN0 dn0x 0 PWL(0 0 {ten} 0 {ten+tr} {vdd} {tf0} {vdd} {tf0+tr} 0)
VDP5 dp5x 0 PWL(0 {vdd} {ten} {vdd} {ten+tr} 0 {tf5} 0 {tf5+tr} {vdd})
VDN5 dn5x 0 PWL(0 0 {ten} 0 {ten+tr} {vdd} {tf5} {vdd} {tf5+tr} 0)
REN  enx  EN  100
RDSH dshx DSH 100
RDTH dthx DTH 100
RDP4 dp4x DP4 100
RDN4 dn4x DN4 100
RDP3 dp3x DP3 100
RDN3 dn3x DN3 100
RDP2 dp2x DP2 100
RDN2 dn2x DN2 100
RDP1 dp1x DP1 100
RDN1 dn1x DN1 100
RDP0 dp0x DP0 100
RDN0 dn0x DN0 100
RDP5 dp5x DP5 100
RDN5 dn5x DN5 100

* ---- the drivers ----
XRD bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ db_p db_n DP5 DP4 DP3 DP2 DP1 DP0 DN5 DN4 DN3 DN2 DN1 DN0 EN DSH DTH
+ vref vdda 0 lumas_refdrv

* ---- loads: each group's units, upper plate on its side's TOP ----
XCP4 topp bp_p4 cap_cmim w=2.53u l=2.53u m=16
XCP3 topp bp_p3 cap_cmim w=2.53u l=2.53u m=8
XCP2 topp bp_p2 cap_cmim w=2.53u l=2.53u m=4
XCP1 topp bp_p1 cap_cmim w=2.53u l=2.53u m=2
XCP0 topp bp_p0 cap_cmim w=2.53u l=2.53u m=1
XCP5 topp bp_p5 cap_cmim w=2.53u l=2.53u m=1
XCPD topp db_p  cap_cmim w=1.775u l=1.775u m=1
XCN4 topn bp_n4 cap_cmim w=2.53u l=2.53u m=16
XCN3 topn bp_n3 cap_cmim w=2.53u l=2.53u m=8
XCN2 topn bp_n2 cap_cmim w=2.53u l=2.53u m=4
XCN1 topn bp_n1 cap_cmim w=2.53u l=2.53u m=2
XCN0 topn bp_n0 cap_cmim w=2.53u l=2.53u m=1
XCN5 topn bp_n5 cap_cmim w=2.53u l=2.53u m=1
XCND topn db_n  cap_cmim w=1.775u l=1.775u m=1

.control
* port edges (the .params above): EN 37.5n, flips of groups 4, 3, 2, 1, 0,
* dummy at 50n to 112.5n, DTH 125n, DSH 162.5n
tran 10p 173n
let vh = v(vdda)[0]/2
let vrh = v(vrefs)[0]/2
* ---- a plate of each event through VREF/2 after its port edge; preset to
* 1 s, which no event of the run gives (a failed meas keeps the old value) ----
let t0 = 1
let t1 = 1
let t2 = 1
let t3 = 1
let t4 = 1
let t5 = 1
let t6 = 1
let t7 = 1
let t8 = 1
meas tran t0 when v(bp_p4)=$&vrh rise=1 td=37.5n
meas tran t1 when v(bp_n4)=$&vrh rise=1 td=50n
meas tran t2 when v(bp_p3)=$&vrh rise=1 td=62.5n
meas tran t3 when v(bp_p2)=$&vrh rise=1 td=75n
meas tran t4 when v(bp_p1)=$&vrh rise=1 td=87.5n
meas tran t5 when v(bp_p0)=$&vrh rise=1 td=100n
meas tran t6 when v(bp_n5)=$&vrh fall=1 td=112.5n
meas tran t7 when v(db_p)=$&vrh rise=1 td=37.5n
meas tran t8 when v(db_n)=$&vrh rise=1 td=125n
let tx = vector(9)
let tx[0] = t0
let tx[1] = t1
let tx[2] = t2
let tx[3] = t3
let tx[4] = t4
let tx[5] = t5
let tx[6] = t6
let tx[7] = t7
let tx[8] = t8
let edges_ok = vecmax(tx) lt 1e-3
* ---- plate errors 8 ns after each port edge (its crossing, 50 ps in) ----
let tm = vector(8)
let tm[0] = 37.5n
let tm[1] = 50n
let tm[2] = 62.5n
let tm[3] = 75n
let tm[4] = 87.5n
let tm[5] = 100n
let tm[6] = 112.5n
let tm[7] = 125n
let tm = tm + 50p + 8n
let worst = 0
let wt = 0
let j = 0
repeat 8
  let tj = tm[j]
  meas tran qr find v(vref) at=$&tj
  meas tran qdth find v(DTH) at=$&tj
  * dither plates: DB_P at VREF for DTH = 1, DB_N opposite
  meas tran qv find v(db_p) at=$&tj
  let e = abs(qv - qr*(qdth gt vh))
  if e > worst
    let worst = e
    let wt = tj
  end
  meas tran qv find v(db_n) at=$&tj
  let e = abs(qv - qr*(qdth lt vh))
  if e > worst
    let worst = e
    let wt = tj
  end
  foreach g p4 p3 p2 p1 p0 p5 n4 n3 n2 n1 n0 n5
    meas tran qd find v(D$g) at=$&tj
    meas tran qv find v(bp_$g) at=$&tj
    let e = abs(qv - qr*(qd gt vh))
    if e > worst
      let worst = e
      let wt = tj
    end
  end
  let j = j + 1
end
let bp_err_mv = 1000*worst
let bp_err_at_ns = wt*1e9
* ---- VREF: dip after EN, droop left 8 ns on ----
meas tran vref0 find v(vref) at=37.5n
meas tran vrefmin min v(vref) from=37.5n to=50n
meas tran vref8 find v(vref) at=45.55n
let vref_dip_mv = 1000*(vref0-vrefmin)
let vref_droop_mv = 1000*(vref0-vref8)
* ---- dummy short: 8 ns after DSH's port edge, the dummy plates apart ----
meas tran dp5 find v(bp_p5) at=170.55n
meas tran dn5 find v(bp_n5) at=170.55n
let dsh_diff_mv = 1000*abs(dp5-dn5)
* ---- print ----
if edges_ok > 0
  echo "bp_err_mv = $&bp_err_mv"
  echo "bp_err_at_ns = $&bp_err_at_ns"
else
  echo "bp_err: a moving plate never crossed VREF/2; no figure"
  print tx
end
echo "vref_dip_mv = $&vref_dip_mv"
echo "vref_droop_mv = $&vref_droop_mv"
echo "dsh_diff_mv = $&dsh_diff_mv"
.endc
.end
