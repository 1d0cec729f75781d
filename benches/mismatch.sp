* ============================================================================
* mismatch.sp: one mismatch sample, offset, g and DAC weights
* ============================================================================
* lumas_core first (its devices draw first for a seed), shaper idle, CLKC at
* 40 MHz all through, as the comparator runs in the converter: each trial
* follows a 12.5 ns reset (trials started from an operating point, the
* tails' sources at 0.65 V against 0.51 V, read g up to 0.02 lower and |vos|
* 3.6% higher: notes/failures.md). Each cycle is one trial of a binary search on the TOP
* differential vt (OUTP wins for (vt - vos) + g vi > 0), INT at +-vi0:
*   A, cycles 0-10, INT at +vi0: vta = vos - vi0 g, over -2 vi0 +- 64 mV
*   B, cycles 11-18, INT at -vi0: vtb = vos + vi0 g, over vta + (4.5 +- 2) vi0
* g = (vtb - vta)/(2 vi0), vos = (vta + vtb)/2 (the TOP flip at INT = 0).
* vi0 = 5 mV (rows gmatch_*, the offset, comparator_g): -10 +- 64 mV and
* vta + 12.5..32.5 mV, resolution vos 0.04 mV, g 0.008. Larger |vi0| (the
* model bench's trip characteristic, review C5) scale B's range and step
* with it (g's resolution stays 0.008); a negative vi0 mirrors both
* searches, so A, the finer (0.03 mV), reads the trip at INT = -|vi0|.
* A search at its range's edge, or OUTP and OUTN both high at a read,
* prints "error:" and no figure: the run is void.
* undecided_reads: reads with neither output high (taken as OUTN), printed.
* DAC: both arrays after the searches, charge readout as in dacratio.sp.
* TOP and INT at running_cm.inc's common modes (ss_cold's, where the gmatch
* rows run; the offset and yield at tt, 1.08 V take them too), or at the
* model bench's own.
.include running_cm.inc
.param vi0=5m

XC tp tn ip in vcm 0 0 clk op on vdda 0 lumas_core
VS vdda 0 {vdd}
VVCM vcm 0 {vref*13/18}
* clock: 100 ps edges behind 500 ohm (bridge output) and 15 fF of wiring
VCK ckgen 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
RCK ckgen clk 500
CWCK clk 0 15f
* TOP: behind 10 kohm into 355 fF (array 320 fF, the dither capacitor
* 5 fF, the sampler's open switches 5 fF, the drawn arrays' wiring to ground and to their held plates about 22 fF, the route 3 fF) and the
* arrays' TOPP-TOPN coupling, 21 fF (signoff extract of lumas_cdac)
BTP stp 0 V = {vcm_top} + v(vt)/2
BTN stn 0 V = {vcm_top} - v(vt)/2
RTP stp tp 10k
RTN stn tn 10k
CTP tp 0 355f
CTN tn 0 355f
CTPN tp tn 21f
* INT: C_int and its wiring are inside lumas_core
BIP sip 0 V = {vcm_int} + v(vi)/2
BIN sin 0 V = {vcm_int} - v(vi)/2
RIP sip ip 10k
RIN sin in 10k
* controller input and 15 fF of wiring
COP op 0 20f
CON on 0 20f

* ---- search ----
* cycle index and time since CLKC rose
.func ncyc() {floor((time + 4n)/25n)}
.func tcyc() {time - 1n - 25n*ncyc()}
* decision: -1 when OUTP won (TOP too high), else +1 (undecided counts as OUTN)
.func dec() {1 - 2*u(v(op) - vdd/2)}
* read 2.8 ns after CLKC rises (a 40 uV decision takes 1.8 ns at tt): 100 ps
* window; vt then settles 22 ns, 6.2 tau of 10 kohm x 355 fF
VRD rd 0 pulse(0 1 3.8n 10p 10p 90p 25n)
* search registers: 1 pF each, a read moves one by dec x step (V = TOP
* differential); 1e15 ohm only gives the operating point a DC path
BXA 0 xa I = 1p/100p*v(rd)*dec()*(ncyc() < 11 ? 32m*pwr(2, -ncyc()) : 0)
BXB 0 xb I = 1p/100p*v(rd)*dec()*(ncyc() >= 11 ? {abs(vi0)}*pwr(2, 11 - ncyc()) : 0)
BXX 0 xx I = 1p/100p*v(rd)*u(v(op) - vdd/2)*u(v(on) - vdd/2)
* reads with neither output high (counted as OUTN by dec()): a count, 1 V each
BXU 0 xu I = 1p/100p*v(rd)*u(vdd/2 - v(op))*u(vdd/2 - v(on))
CXA xa 0 1p
CXB xb 0 1p
CXX xx 0 1p
CXU xu 0 1p
RXA xa 0 1e15
RXB xb 0 1e15
RXX xx 0 1e15
RXU xu 0 1e15
* A to B after A's last read (cycle 10), 100 ps ramp
VAB ab 0 pwl(0 0 254n 0 254.1n 1)
BVT vt 0 V = {-2*vi0} + v(xa) + v(ab)*({4.5*vi0} + v(xb))
BVI vi 0 V = {vi0}*(1 - 2*v(ab))
* step control: a 1.5 GHz burst on a dummy 1 pF holds the step near 30 ps
* from CLKC's rise to the decision, tmax 1 ns elsewhere. A sample read
* vos 14.42 mV, g 2.004 so, and 14.18 mV, 2.004 at 10 ps throughout (8x the
* CPU); 0.5 ns throughout with no burst read another 0.4 mV and 0.014 low
.func fenv() {u(tcyc())*u(1.8n - tcyc())*pwr(sin(pi*tcyc()/1.8n), 2)}
BSTEP hs 0 V = fenv()*sin(2*pi*1.5g*time)
CSTEP hs 0 1p

* ---- DAC: both arrays, steps after the searches ----
* Every bottom plate starts at VREF/2 behind its driver's resistance (12 kohm
* a unit); each group steps by VREF/2 in turn every 2 ns (16 tau),
* alternately down and up: group 4 at 455 ns, 3, 2, 1, 0, dummy at 465 ns.
.param h={vref/2}
V4 s4 0 pwl(0 {h} 455n {h} 455.1n 0)
V3 s3 0 pwl(0 {h} 457n {h} 457.1n {2*h})
V2 s2 0 pwl(0 {h} 459n {h} 459.1n 0)
V1 s1 0 pwl(0 {h} 461n {h} 461.1n {2*h})
V0 s0 0 pwl(0 {h} 463n {h} 463.1n 0)
VD sd 0 pwl(0 {h} 465n {h} 465.1n {2*h})
RP4 s4 bp4 750
RP3 s3 bp3 1.5k
RP2 s2 bp2 3k
RP1 s1 bp1 6k
RP0 s0 bp0 12k
RPD sd bpd 12k
RN4 s4 bn4 750
RN3 s3 bn3 1.5k
RN2 s2 bn2 3k
RN1 s1 bn1 6k
RN0 s0 bn0 12k
RND sd bnd 12k
* tops: 10 Gohm to VCM, tau 3 ms
RDP vcm dp 10G
RDN vcm dn 10G
XDAC dp dn bpd bp4 bp3 bp2 bp1 bp0 bnd bn4 bn3 bn2 bn1 bn0 0 0 0 lumas_cdac

.control
save v(op) v(on) v(xa) v(xb) v(xx) v(xu) v(dp) v(dn) v(vi)
tran 1n 467n 0 1n
set void = 0
let n = length(time) - 1
* ---- searches ----
* vi0 as the deck holds it: INT's differential before A to B
let vi0 = v(vi)[0]
let ea = abs(v(xa)[n])
let eb = abs(v(xb)[n])
if ea gt 63.9m
  echo "error: offset search (A) ended at its edge"
  set void = 1
end
if eb gt 1.98*abs(vi0)
  echo "error: weight search (B) ended at its edge"
  set void = 1
end
if v(xx)[n] gt 0.5
  echo "error: OUTP and OUTN both high at a read"
  set void = 1
end
let vta = -2*vi0 + v(xa)[n]
let vtb = vta + 4.5*vi0 + v(xb)[n]
let vos_mv = 1e3*(vta + vtb)/2
let g = (vtb - vta)/(2*vi0)
let vi0_mv = 1e3*vi0
let vta_mv = 1e3*vta
let vtb_mv = 1e3*vtb
let undecided_reads = floor(v(xu)[n] + 0.5)
* ---- DAC: top read at each step's start (a breakpoint) and at the end ----
let rp = vector(7)
let rn = vector(7)
let j = 0
foreach tr 455n 457n 459n 461n 463n 465n 467n
  let k = floor(mean(time lt $tr - 0.1p)*length(time) + 0.5)
  if abs(time[k] - $tr) gt 0.1p
    echo "error: no time point at the DAC read at $tr"
    set void = 1
  end
  let rp[j] = v(dp)[k]
  let rn[j] = v(dn)[k]
  let j = j + 1
end
* steps of groups 4 3 2 1 0 dummy, in units: the six sum to 32; dac_step: the
* six steps' sum on the bare array's top, mV (the whole array by VREF/2)
let sp = abs(rp[6] - rp[5]) + abs(rp[5] - rp[4]) + abs(rp[4] - rp[3])
let sp = sp + abs(rp[3] - rp[2]) + abs(rp[2] - rp[1]) + abs(rp[1] - rp[0])
let dacp_w4 = 32*abs(rp[1] - rp[0])/sp
let dacp_w3 = 32*abs(rp[2] - rp[1])/sp
let dacp_w2 = 32*abs(rp[3] - rp[2])/sp
let dacp_w1 = 32*abs(rp[4] - rp[3])/sp
let dacp_w0 = 32*abs(rp[5] - rp[4])/sp
let dacp_wd = 32*abs(rp[6] - rp[5])/sp
let sn = abs(rn[6] - rn[5]) + abs(rn[5] - rn[4]) + abs(rn[4] - rn[3])
let sn = sn + abs(rn[3] - rn[2]) + abs(rn[2] - rn[1]) + abs(rn[1] - rn[0])
let dacn_w4 = 32*abs(rn[1] - rn[0])/sn
let dacn_w3 = 32*abs(rn[2] - rn[1])/sn
let dacn_w2 = 32*abs(rn[3] - rn[2])/sn
let dacn_w1 = 32*abs(rn[4] - rn[3])/sn
let dacn_w0 = 32*abs(rn[5] - rn[4])/sn
let dacn_wd = 32*abs(rn[6] - rn[5])/sn
let dac_step_p_mv = 1e3*sp
let dac_step_n_mv = 1e3*sn
if $void = 0
  print vos_mv g undecided_reads
  print vi0_mv vta_mv vtb_mv
  print dacp_w4 dacp_w3 dacp_w2 dacp_w1 dacp_w0 dacp_wd
  print dacn_w4 dacn_w3 dacn_w2 dacn_w1 dacn_w0 dacn_wd
  print dac_step_p_mv dac_step_n_mv
end
.endc
.end
