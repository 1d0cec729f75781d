* ============================================================================
* dacratio.sp: DAC group weights, both arrays
* ============================================================================
* lumas_cdac (P and N); each TOP floats (10 Gohm to VCM, tau 3 ms: a charge
* readout). Every bottom plate starts at VREF/2 behind its driver's
* resistance (12 kohm a unit); the dither plates stay where the converter
* holds them with DTH = 0 (P at VSSA, N at VREF) behind their legs' 12 kohm.
* Each group steps by VREF/2 in turn, every 2 ns (16 tau), alternately down
* and up so that TOP stays within 0.25 V of VCM: the P groups 4, 3, 2, 1, 0
* and the dummy at 1, 3, 5, 7, 9 and 11 ns, then the N groups at 13 to 23 ns.
* Step of group k on its own TOP: dV_k = (VREF/2) C_k / C_top. One LSB is a
* 32nd of the array (sum of the side's six steps / 32), the converter's own
* LSB, so that err_k = 32 dV_k / sum(dV) - n_k is group k's error in LSB
* (n = 16 8 4 2 1, dummy 1).
* err_max_lsb: the worst of the ten data groups, each side read alone.
* The converter moves P's and N's group k the opposite ways: each group's
* differential weight, from both TOPs' steps under both sides' steps
* (superposition, so the layout's P-to-N couplings count), gives the
* differential errors e_k and inl_rms_lsb, the rms over the 32 codes of
* sum(b_k e_k).
.param h={vref/2}

VVCM vcm 0 {vref*13/18}
RTP vcm topp 10G
RTN vcm topn 10G
VP4 p4 0 pwl(0 {h} 1n {h} 1.1n 0)
VP3 p3 0 pwl(0 {h} 3n {h} 3.1n {2*h})
VP2 p2 0 pwl(0 {h} 5n {h} 5.1n 0)
VP1 p1 0 pwl(0 {h} 7n {h} 7.1n {2*h})
VP0 p0 0 pwl(0 {h} 9n {h} 9.1n 0)
VPD pd 0 pwl(0 {h} 11n {h} 11.1n {2*h})
VN4 n4 0 pwl(0 {h} 13n {h} 13.1n 0)
VN3 n3 0 pwl(0 {h} 15n {h} 15.1n {2*h})
VN2 n2 0 pwl(0 {h} 17n {h} 17.1n 0)
VN1 n1 0 pwl(0 {h} 19n {h} 19.1n {2*h})
VN0 n0 0 pwl(0 {h} 21n {h} 21.1n 0)
VND nd 0 pwl(0 {h} 23n {h} 23.1n {2*h})
* drivers: 12 kohm a unit
RP4 p4 bp_p4 750
RP3 p3 bp_p3 1.5k
RP2 p2 bp_p2 3k
RP1 p1 bp_p1 6k
RP0 p0 bp_p0 12k
RPD pd bp_p5 12k
RN4 n4 bp_n4 750
RN3 n3 bp_n3 1.5k
RN2 n2 bp_n2 3k
RN1 n1 bp_n1 6k
RN0 n0 bp_n0 12k
RND nd bp_n5 12k
* dither plates
VDR dr 0 {vref}
RDTP 0 db_p 12k
RDTN dr db_n 12k
XDAC topp topn bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ db_p db_n 0 lumas_cdac

.control
tran 10p 25n
* both TOPs before and after each step: t[i] at 0.9 + 2i ns, i = 0..12
let tp = vector(13)
let tn = vector(13)
let i = 0
while i < 13
  let at = 0.9e-9 + 2e-9*i
  meas tran ap find v(topp) at=$&at
  meas tran an find v(topn) at=$&at
  let tp[i] = ap
  let tn[i] = an
  let i = i + 1
end
* steps: s = +1 for a step down (the even places), -1 for up; dPP[k] is
* TOPP's move under P's group k stepping up, dNP[k] TOPN's, and so on
let n = vector(6)
let n[0] = 16
let n[1] = 8
let n[2] = 4
let n[3] = 2
let n[4] = 1
let n[5] = 1
let dpp = vector(6)
let dnp = vector(6)
let dpn = vector(6)
let dnn = vector(6)
let k = 0
while k < 6
  let s = 1 - 2*(k % 2)
  let dpp[k] = -s*(tp[k+1] - tp[k])
  let dnp[k] = -s*(tn[k+1] - tn[k])
  let dpn[k] = -s*(tp[k+7] - tp[k+6])
  let dnn[k] = -s*(tn[k+7] - tn[k+6])
  let k = k + 1
end
* each side alone
let lsbp = 6*mean(dpp)/32
let lsbn = 6*mean(dnn)/32
let errp = dpp/lsbp - n
let errn = dnn/lsbn - n
print errp errn
* differential: P's group up and N's down
let dd = (dpp - dnp) - (dpn - dnn)
let lsbd = 6*mean(dd)/32
let ed = dd/lsbd - n
print ed
let e = vector(10)
let k = 0
while k < 5
  let e[k] = abs(errp[k])
  let e[k+5] = abs(errn[k])
  let k = k + 1
end
let err_max_lsb = vecmax(e)
print err_max_lsb
* INL of the differential DAC over the 32 codes (bit 4 is group 4)
let acc = 0
let c = 0
while c < 32
  let inl = 0
  let k = 0
  while k < 5
    let bit = floor(c/(2^(4-k))) % 2
    let inl = inl + bit*ed[k]
    let k = k + 1
  end
  let acc = acc + inl^2
  let c = c + 1
end
let inl_rms_lsb = sqrt(acc/32)
print inl_rms_lsb
.endc
.end
