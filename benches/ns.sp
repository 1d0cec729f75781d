* ============================================================================
* ns.sp: NS = 0, plain SAR codes of a staircase
* ============================================================================
* row ns_differ: twelve conversions with NS = 0 (SHARE low, CLEAR high in
* every frame), each code against the plain SAR code of its own sampled
* input (benches/codes.py ns). The twelve inputs (as code values) sit 0.2
* to 0.25 LSB from a threshold, so that each is judged; with the shaper on,
* the ideal loop (a = 0.5, g = 2) gives 11 of them another code.
.param t_rst=40n
.include converter.inc
* mode pins: plain SAR
VNS ns 0 0
VDITHER dither 0 0
* frames start near 112.5 ns + 200 ns k; frame k's input is set at
* 100 ns + 200 ns k, in the last slot of the frame before (input gates off)
.param q0=9.3 q1=28.3 q2=20.7 q3=7.3 q4=11.75 q5=4.3
.param q6=30.75 q7=24.25 q8=21.75 q9=10.25 q10=25.75 q11=1.25
VINPS vinps 0 pwl(0 {vref/2 + (q0 - 15.5)*vref/32} {300n} {vref/2 + (q0 - 15.5)*vref/32}
+ {310n} {vref/2 + (q1 - 15.5)*vref/32} {500n} {vref/2 + (q1 - 15.5)*vref/32}
+ {510n} {vref/2 + (q2 - 15.5)*vref/32} {700n} {vref/2 + (q2 - 15.5)*vref/32}
+ {710n} {vref/2 + (q3 - 15.5)*vref/32} {900n} {vref/2 + (q3 - 15.5)*vref/32}
+ {910n} {vref/2 + (q4 - 15.5)*vref/32} {1100n} {vref/2 + (q4 - 15.5)*vref/32}
+ {1110n} {vref/2 + (q5 - 15.5)*vref/32} {1300n} {vref/2 + (q5 - 15.5)*vref/32}
+ {1310n} {vref/2 + (q6 - 15.5)*vref/32} {1500n} {vref/2 + (q6 - 15.5)*vref/32}
+ {1510n} {vref/2 + (q7 - 15.5)*vref/32} {1700n} {vref/2 + (q7 - 15.5)*vref/32}
+ {1710n} {vref/2 + (q8 - 15.5)*vref/32} {1900n} {vref/2 + (q8 - 15.5)*vref/32}
+ {1910n} {vref/2 + (q9 - 15.5)*vref/32} {2100n} {vref/2 + (q9 - 15.5)*vref/32}
+ {2110n} {vref/2 + (q10 - 15.5)*vref/32} {2300n} {vref/2 + (q10 - 15.5)*vref/32}
+ {2310n} {vref/2 + (q11 - 15.5)*vref/32})
VINNS vinns 0 pwl(0 {vref/2 - (q0 - 15.5)*vref/32} {300n} {vref/2 - (q0 - 15.5)*vref/32}
+ {310n} {vref/2 - (q1 - 15.5)*vref/32} {500n} {vref/2 - (q1 - 15.5)*vref/32}
+ {510n} {vref/2 - (q2 - 15.5)*vref/32} {700n} {vref/2 - (q2 - 15.5)*vref/32}
+ {710n} {vref/2 - (q3 - 15.5)*vref/32} {900n} {vref/2 - (q3 - 15.5)*vref/32}
+ {910n} {vref/2 - (q4 - 15.5)*vref/32} {1100n} {vref/2 - (q4 - 15.5)*vref/32}
+ {1110n} {vref/2 - (q5 - 15.5)*vref/32} {1300n} {vref/2 - (q5 - 15.5)*vref/32}
+ {1310n} {vref/2 - (q6 - 15.5)*vref/32} {1500n} {vref/2 - (q6 - 15.5)*vref/32}
+ {1510n} {vref/2 - (q7 - 15.5)*vref/32} {1700n} {vref/2 - (q7 - 15.5)*vref/32}
+ {1710n} {vref/2 - (q8 - 15.5)*vref/32} {1900n} {vref/2 - (q8 - 15.5)*vref/32}
+ {1910n} {vref/2 - (q9 - 15.5)*vref/32} {2100n} {vref/2 - (q9 - 15.5)*vref/32}
+ {2110n} {vref/2 - (q10 - 15.5)*vref/32} {2300n} {vref/2 - (q10 - 15.5)*vref/32}
+ {2310n} {vref/2 - (q11 - 15.5)*vref/32})
VPD pd 0 0

* the twelfth DVALID at 2.4875 us
.tran 1n 2.5u
.control
set wr_singlescale
set wr_vecnames
run
wrdata codes.dat v(code) v(dvalid) v(topsw) v(vinp) v(vinn) v(xseen)
.endc
