* ============================================================================
* dacratio.sp: DAC group weights of one mismatch sample
* ============================================================================
* One lumas_cdac; TOP floats (10 Gohm to VCM, tau 3 ms: a charge readout).
* Every bottom plate starts at VREF/2 behind its driver's resistance
* (12 kohm a unit); the dither plate stays at VSSA behind its leg's 12 kohm
* (a P array with DTH = 0). Each group then steps by VREF/2 in turn, every 2 ns
* (16 tau), alternately down and up so that TOP stays within 0.25 V of VCM:
* group 4 at 1 ns, 3 at 3 ns, 2 at 5 ns, 1 at 7 ns, 0 at 9 ns, dummy at 11 ns.
* Step of group k on TOP: dV_k = (VREF/2) C_k / C_top. One LSB is a 32nd of
* the array (sum of the six steps / 32), the converter's own LSB, so that
* err_k = 32 dV_k / sum(dV) - n_k is group k's error in LSB (n = 16 8 4 2 1,
* dummy 1). err_max_lsb: the worst of the five data groups.
.param h={vref/2}

VVCM vcm 0 {vref*13/18}
RTOP vcm top 10G
V4 s4 0 pwl(0 {h} 1n {h} 1.1n 0)
V3 s3 0 pwl(0 {h} 3n {h} 3.1n {2*h})
V2 s2 0 pwl(0 {h} 5n {h} 5.1n 0)
V1 s1 0 pwl(0 {h} 7n {h} 7.1n {2*h})
V0 s0 0 pwl(0 {h} 9n {h} 9.1n 0)
VD sd 0 pwl(0 {h} 11n {h} 11.1n {2*h})
R4 s4 b4 750
R3 s3 b3 1.5k
R2 s2 b2 3k
R1 s1 b1 6k
R0 s0 b0 12k
RD sd bd 12k
RDT 0 dt 12k
XD top b4 b3 b2 b1 b0 bd dt lumas_cdac

.control
tran 10p 13n
meas tran t0 find v(top) at=0.9n
meas tran t4 find v(top) at=2.9n
meas tran t3 find v(top) at=4.9n
meas tran t2 find v(top) at=6.9n
meas tran t1 find v(top) at=8.9n
meas tran tz find v(top) at=10.9n
meas tran td find v(top) at=12.9n
let d4 = abs(t4 - t0)
let d3 = abs(t3 - t4)
let d2 = abs(t2 - t3)
let d1 = abs(t1 - t2)
let d0 = abs(tz - t1)
let dd = abs(td - tz)
let lsb = (d4 + d3 + d2 + d1 + d0 + dd)/32
let err4_lsb = d4/lsb - 16
let err3_lsb = d3/lsb - 8
let err2_lsb = d2/lsb - 4
let err1_lsb = d1/lsb - 2
let err0_lsb = d0/lsb - 1
let errd_lsb = dd/lsb - 1
print err4_lsb err3_lsb err2_lsb err1_lsb err0_lsb errd_lsb
let e = vector(5)
let e[0] = abs(err4_lsb)
let e[1] = abs(err3_lsb)
let e[2] = abs(err2_lsb)
let e[3] = abs(err1_lsb)
let e[4] = abs(err0_lsb)
let err_max_lsb = vecmax(e)
print err_max_lsb
.endc
.end
