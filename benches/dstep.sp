* ============================================================================
* dstep.sp: the dither plates' step on TOP against one LSB
* ============================================================================
* Sampler, reference drivers with the dither legs and both arrays, no
* controller. Input 0.45 V a side behind 1 kohm, sampled at s3 (37.5 ns)
* with the top plates at VCM; the MSB test code from s3. Then, top plates
* floating: DTH 0 -> 1 at 45 ns, the B0 group (one unit a side,
* complementary: P to VREF, N to VSSA, one code up) at 55 ns, DTH 1 -> 0 at
* 65 ns. Each step: TOP 50 ps before its port edge against 6 ns after.
*   dth_lsb = TOP's differential step for DTH 0 -> 1 / the B0 step
*             (0.5 ideal: a code step is one LSB)
*   dth_cm_mv = TOP's common-mode step, the larger of the two DTH moves
* The model bench runs this deck at each corner for the model's dth.

.param slot=12.5n tr=100p
.param s3={3*slot} td1=45n tb0=55n td2=65n

VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 100
VSP vsp 0 {vref/2}
VSN vsn 0 {vref/2}
RSP vsp vinp 1k
RSN vsn vinn 1k

* ---- logic stimulus, 100 ps edges at {vdd} levels, 100 ohm source ----
VTRACK trk 0 PWL(0 {vdd} {s3} {vdd} {s3+tr} 0)
VEN    enx 0 PWL(0 0 {s3} 0 {s3+tr} {vdd})
VDTH   dthx 0 PWL(0 0 {td1} 0 {td1+tr} {vdd} {td2} {vdd} {td2+tr} 0)
* the MSB test code (DP4, DN3..DN0, DN5 at 1), then B0 one code up
VB0P   b0p 0 PWL(0 0 {tb0} 0 {tb0+tr} {vdd})
VB0N   b0n 0 PWL(0 {vdd} {tb0} {vdd} {tb0+tr} 0)
VD1    d1x 0 {vdd}
VD0    d0x 0 0
RTRK trk TRACK 100
RTSW trk TOPSW 100
REN  enx EN 100
RDTH dthx DTH 100
RDP0 b0p DP0 100
RDN0 b0n DN0 100
RDP4 d1x DP4 100
RDN3 d1x DN3 100
RDN2 d1x DN2 100
RDN1 d1x DN1 100
RDN5 d1x DN5 100
RDP5 d0x DP5 100
RDP3 d0x DP3 100
RDP2 d0x DP2 100
RDP1 d0x DP1 100
RDN4 d0x DN4 100
RDSH d0x DSH 100

* ---- the blocks and the arrays ----
XS vinp vinn bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ topp topn vcm TRACK TOPSW vref vdda 0 lumas_sampler
XRD bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ db_p db_n DP5 DP4 DP3 DP2 DP1 DP0 DN5 DN4 DN3 DN2 DN1 DN0 EN DSH DTH
+ vref vdda 0 lumas_refdrv
XDAC topp topn bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ db_p db_n 0 lumas_cdac
* estimated loads as cells/lumas_adc.spice: the route to the core (3 fF)
* and the comparator's input (20 fF); bottom plates' routes
CLTP topp 0 23f
CLTN topn 0 23f
CLP0 bp_p0 0 2f
CLN0 bp_n0 0 2f
CLDP db_p 0 2f
CLDN db_n 0 2f

.control
tran 20p 72n
let vdh = v(vrefs)[0]/2
* ---- TOP before and after each step ----
meas tran p1a find v(topp) at=44.95n
meas tran n1a find v(topn) at=44.95n
meas tran p1b find v(topp) at=51n
meas tran n1b find v(topn) at=51n
meas tran p0a find v(topp) at=54.95n
meas tran n0a find v(topn) at=54.95n
meas tran p0b find v(topp) at=61n
meas tran n0b find v(topn) at=61n
meas tran p2a find v(topp) at=64.95n
meas tran n2a find v(topn) at=64.95n
meas tran p2b find v(topp) at=71n
meas tran n2b find v(topn) at=71n
* ---- the plates did move: dither legs and B0 across VREF/2 ----
meas tran dpa find v(db_p) at=44.95n
meas tran dpb find v(db_p) at=51n
meas tran dpc find v(db_p) at=71n
meas tran dna find v(db_n) at=44.95n
meas tran dnb find v(db_n) at=51n
meas tran dnc find v(db_n) at=71n
meas tran bpa find v(bp_p0) at=54.95n
meas tran bpb find v(bp_p0) at=61n
meas tran bna find v(bp_n0) at=54.95n
meas tran bnb find v(bp_n0) at=61n
let moved = (dpa lt vdh)*(dpb gt vdh)*(dpc lt vdh)*(dna gt vdh)*(dnb lt vdh)*(dnc gt vdh)
let moved = moved*(bpa lt vdh)*(bpb gt vdh)*(bna gt vdh)*(bnb lt vdh)
let dth_up_mv = 1000*((p1b - n1b) - (p1a - n1a))
let b0_mv = 1000*((p0b - n0b) - (p0a - n0a))
let dth_down_mv = 1000*((p2b - n2b) - (p2a - n2a))
let dth_cm_up_mv = 1000*((p1b + n1b) - (p1a + n1a))/2
let dth_cm_down_mv = 1000*((p2b + n2b) - (p2a + n2a))/2
let cmv = vector(2)
let cmv[0] = dth_cm_up_mv
let cmv[1] = dth_cm_down_mv
let dth_cm_mv = vecmax(abs(cmv))
if moved > 0.5
  let dth_lsb = dth_up_mv/b0_mv
  let dth_lsb_down = -dth_down_mv/b0_mv
  echo "b0_mv = $&b0_mv"
  echo "dth_up_mv = $&dth_up_mv"
  echo "dth_down_mv = $&dth_down_mv"
  echo "dth_lsb = $&dth_lsb"
  echo "dth_lsb_down = $&dth_lsb_down"
  echo "dth_cm_up_mv = $&dth_cm_up_mv"
  echo "dth_cm_down_mv = $&dth_cm_down_mv"
  echo "dth_cm_mv = $&dth_cm_mv"
else
  echo "a dither plate or the B0 plates did not cross VREF/2: no figure"
end
.endc
.end
