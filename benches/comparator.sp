* ============================================================================
* comparator.sp: 1 mV decision, reset, energy, kickback
* ============================================================================
* lumas_core with the shaper idle (SHARE = CLEAR = 0, VCM at its level), ten
* copies on one clock. Common-mode pairs (TOP, INT), V:
*   k 0,1: 0.62 0.62   k 2,3: 0.62 0.71   k 4,5: 0.71 0.62
*   k 6,7: 0.71 0.71   k 8,9: 0.671 0.678 (centre)
* The converter's own, at the decisions of the model bench's DC runs (CI run
* 54fd3f1, doc/datasheet.md): 0.682/0.693 V at tt, 0.660/0.663 V at ss_cold,
* 0.672/0.681 V at ff_hot; the centre pair sits among them.
* Even k: +1 mV on TOP; odd k: -1 mV; INT at zero differential.
* CLKC rises at 1 ns and 26 ns; the second evaluation is measured (the first
* leaves each copy as a converter does).
* A copy that decides wrong, does not decide before CLKC falls, or still holds
* an output high at 25 ns reads the whole evaluation (about 12.5 ns); one
* that never resets leaves no reset figure (a failed .meas keeps its old
* value, so every time is preset and checked).
* Time steps at most 20 ps: 1 mV decision 0.761 ns against 0.768 ns at 5 ps
* (tt).
.param vcm_top=0.671 vcm_int=0.678 vdiff=1m

* fixture: TOP from its source behind 10 kohm into 355 fF (array 320 fF, the
* dither capacitor 5 fF, the sampler's open switches 5 fF, the drawn arrays' wiring to ground and to their held plates about 22 fF, the route 3 fF)
* and the arrays' TOPP-TOPN coupling, 21 fF; INT behind
* 10 kohm (C_int and INT's wiring are inside lumas_core); outputs 20 fF
* (controller input and 15 fF of wiring)
.subckt cmpfix stp stn sip sin clk op on vdda vcm
RTP stp tp 10k
RTN stn tn 10k
CTP tp 0 355f
CTN tn 0 355f
CTPN tp tn 21f
RIP sip ip 10k
RIN sin in 10k
XC tp tn ip in vcm 0 0 clk op on vdda 0 lumas_core
COP op 0 20f
CON on 0 20f
.ends cmpfix

* supplies: copy 8 (centre, +1 mV) alone on VS8, for its energy
VS vdda 0 {vdd}
VS8 vdda8 0 {vdd}
VVCM vcm 0 {vref*13/18}
* clock: 100 ps edges, 500 ohm bridge output and 15 fF of wiring a copy
VCK ckgen 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
RCK0 ckgen clk0 500
RCK1 ckgen clk1 500
RCK2 ckgen clk2 500
RCK3 ckgen clk3 500
RCK4 ckgen clk4 500
RCK5 ckgen clk5 500
RCK6 ckgen clk6 500
RCK7 ckgen clk7 500
RCK8 ckgen clk8 500
RCK9 ckgen clk9 500
CCK0 clk0 0 15f
CCK1 clk1 0 15f
CCK2 clk2 0 15f
CCK3 clk3 0 15f
CCK4 clk4 0 15f
CCK5 clk5 0 15f
CCK6 clk6 0 15f
CCK7 clk7 0 15f
CCK8 clk8 0 15f
CCK9 clk9 0 15f

* input sources
VTP0 stp0 0 {0.62 + vdiff/2}
VTN0 stn0 0 {0.62 - vdiff/2}
VIP0 sip0 0 0.62
VIN0 sin0 0 0.62
VTP1 stp1 0 {0.62 - vdiff/2}
VTN1 stn1 0 {0.62 + vdiff/2}
VIP1 sip1 0 0.62
VIN1 sin1 0 0.62
VTP2 stp2 0 {0.62 + vdiff/2}
VTN2 stn2 0 {0.62 - vdiff/2}
VIP2 sip2 0 0.71
VIN2 sin2 0 0.71
VTP3 stp3 0 {0.62 - vdiff/2}
VTN3 stn3 0 {0.62 + vdiff/2}
VIP3 sip3 0 0.71
VIN3 sin3 0 0.71
VTP4 stp4 0 {0.71 + vdiff/2}
VTN4 stn4 0 {0.71 - vdiff/2}
VIP4 sip4 0 0.62
VIN4 sin4 0 0.62
VTP5 stp5 0 {0.71 - vdiff/2}
VTN5 stn5 0 {0.71 + vdiff/2}
VIP5 sip5 0 0.62
VIN5 sin5 0 0.62
VTP6 stp6 0 {0.71 + vdiff/2}
VTN6 stn6 0 {0.71 - vdiff/2}
VIP6 sip6 0 0.71
VIN6 sin6 0 0.71
VTP7 stp7 0 {0.71 - vdiff/2}
VTN7 stn7 0 {0.71 + vdiff/2}
VIP7 sip7 0 0.71
VIN7 sin7 0 0.71
VTP8 stp8 0 {vcm_top + vdiff/2}
VTN8 stn8 0 {vcm_top - vdiff/2}
VIP8 sip8 0 {vcm_int}
VIN8 sin8 0 {vcm_int}
VTP9 stp9 0 {vcm_top - vdiff/2}
VTN9 stn9 0 {vcm_top + vdiff/2}
VIP9 sip9 0 {vcm_int}
VIN9 sin9 0 {vcm_int}

X0 stp0 stn0 sip0 sin0 clk0 op0 on0 vdda vcm cmpfix
X1 stp1 stn1 sip1 sin1 clk1 op1 on1 vdda vcm cmpfix
X2 stp2 stn2 sip2 sin2 clk2 op2 on2 vdda vcm cmpfix
X3 stp3 stn3 sip3 sin3 clk3 op3 on3 vdda vcm cmpfix
X4 stp4 stn4 sip4 sin4 clk4 op4 on4 vdda vcm cmpfix
X5 stp5 stn5 sip5 sin5 clk5 op5 on5 vdda vcm cmpfix
X6 stp6 stn6 sip6 sin6 clk6 op6 on6 vdda vcm cmpfix
X7 stp7 stn7 sip7 sin7 clk7 op7 on7 vdda vcm cmpfix
X8 stp8 stn8 sip8 sin8 clk8 op8 on8 vdda8 vcm cmpfix
X9 stp9 stn9 sip9 sin9 clk9 op9 on9 vdda vcm cmpfix

.control
tran 20p 46n
let vh = v(vdda)[0]/2
* CLKC of copy 8 (every copy's clock alike): the measured evaluation's edges;
* each time is preset to 1 s, which no event in the run can give
let tclk = 1
let tclkf = 1
let tclk1 = 1
meas tran tclk when v(clk8)=$&vh rise=2
meas tran tclkf when v(clk8)=$&vh fall=2
meas tran tclk1 when v(clk8)=$&vh rise=1
if (tclk + tclkf + tclk1) > 1e-3
  echo "error: CLKC edges not found; no figure"
end
let t_eval_ns = (tclkf - tclk)*1e9
* decision time, right winner, reset time, copy by copy
let td = 0*vector(10)
let tr = 0*vector(10)
let wrong_decisions = 0
let resets_missing = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  set win = "op$k"
  set lose = "on$k"
  let odd = $k - 2*floor($k/2)
  if odd > 0
    set win = "on$k"
    set lose = "op$k"
  end
  let tw = 1
  meas tran tw when v($win)=$&vh rise=1 td=25n
  meas tran w25 find v($win) at=25n
  meas tran l25 find v($lose) at=25n
  meas tran wend find v($win) at=38.3n
  meas tran lmax max v($lose) from=25n to=38.3n
  * wrong: an output still high from the first evaluation, the loser up, the
  * winner low at the end, or no rise of the winner within the evaluation
  let bad = (w25 gt vh) + (l25 gt vh) + (wend lt vh) + (lmax gt vh) + (tw gt tclkf)
  if bad > 0
    let wrong_decisions = wrong_decisions + 1
    let td[$k] = t_eval_ns
    echo "copy $k: no decision of its own in the evaluation"
  else
    let td[$k] = (tw - tclk)*1e9
  end
  let tf = 1
  meas tran tf when v($win)=$&vh fall=1 td=38n
  if (bad + (tf gt 1e-3)) > 0
    let resets_missing = resets_missing + 1
    echo "copy $k: no reset of a decision"
  else
    let tr[$k] = (tf - tclkf)*1e9
  end
end
let t_resolve_ns = vecmax(td)
print t_resolve_ns
print wrong_decisions
* t_reset_ns, the fastest output reset after CLKC falls, is the flow's hold
* budget for OUTP/OUTN captured on that falling edge (doc/flow.md); printed
* only when every copy decided and reset
if resets_missing > 0
  echo "t_reset: a copy decided or reset nothing; no reset figure"
else
  let t_reset_ns = vecmin(tr)
  let t_reset_max_ns = vecmax(tr)
  print t_reset_ns t_reset_max_ns
end
* energy a decision from VDDA over the first clock period (evaluation and
* reset from the settled state), copy 8 (centre, +1 mV); its kickback: the
* largest excursion of TOPP over the second period from its value before it
let t2 = tclk1 + 25n
meas tran q8 integ i(vs8) from=$&tclk1 to=$&t2
let e_decision_fj = -q8*v(vdda8)[0]*1e15
print e_decision_fj
meas tran tp0 find v(x8.tp) at=25n
meas tran tpmin min v(x8.tp) from=25n to=40n
meas tran tpmax max v(x8.tp) from=25n to=40n
let kick_top_mv = 1e3*(tpmax - tp0)
if (tp0 - tpmin) > (tpmax - tp0)
  let kick_top_mv = -1e3*(tp0 - tpmin)
end
print kick_top_mv
.endc
.end
