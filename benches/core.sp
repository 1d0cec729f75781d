* ============================================================================
* core.sp: the drawn core alone, 1 mV decision and sharing factor
* ============================================================================
* Three copies of lumas_core (the extracted cell in signoff/core.toml) on one
* clock, each fed as the converter feeds it:
*   XA: +1 mV on TOP, INT at zero differential, shaper idle
*   XB: -1 mV on TOP, INT at zero differential, shaper idle
*   XS: no clock; TOP preloaded 100 mV differential on the array's load,
*       INT preloaded at zero, one SHARE pulse: a = dVI / (VT - VI)
* TOP: the array's 32 cap_cmim units (one instance, m = 32: no mismatch
* here), its 5 fF dither capacitor and 30 fF (the sampler's top-plate
* switches 5 fF, the drawn arrays' wiring to ground and to their held plates
* about 22 fF, the route 3 fF) with the arrays' 21 fF from TOPP to TOPN;
* fed from the bench's source through 10 kohm (XA, XB) or preloaded (XS).
* INT: C_int is inside the core; the source reaches it through 10 kohm
* (XA, XB) or not at all (XS). CLKC (XA, XB) and SHARE (XS):
* 100 ps edges behind 500 ohm (bridge output) and 15 fF of wiring; the idle
* SHARE and CLEAR inputs at 0 V. Outputs: 20 fF (controller input and wiring).
* Common modes: the converter's running ones, TOP and INT 2 ns before each
* decision (benches/running_cm.inc, as the other decks that hold TOP and INT
* from sources; review C1).
.include running_cm.inc
.param vdiff=1m vshare=100m

VS vdda 0 {vdd}
VVCM vcm 0 {vref*13/18}
VLO lo 0 0

* clock of XA and XB: evaluations from 1 ns and 26 ns; the second is measured
VCK ckgen 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
RCKA ckgen clka 500
RCKB ckgen clkb 500
CCKA clka 0 15f
CCKB clkb 0 15f

* ---- XA: +1 mV on TOP ----------------------------------------------------------
VTPA stpa 0 {vcm_top + vdiff/2}
VTNA stna 0 {vcm_top - vdiff/2}
VIA sia 0 {vcm_int}
RTPA stpa tpa 10k
RTNA stna tna 10k
XCTPA tpa 0 cap_cmim w=2.53u l=2.53u m=32
XCDPA tpa 0 cap_cmim w=1.775u l=1.775u
CWTPA tpa 0 30f
XCTNA tna 0 cap_cmim w=2.53u l=2.53u m=32
XCDNA tna 0 cap_cmim w=1.775u l=1.775u
CWTNA tna 0 30f
CTPNA tpa tna 21f
RIPA sia ipa 10k
RINA sia ina 10k
XA tpa tna ipa ina vcm lo lo clka opa ona vdda 0 lumas_core
COPA opa 0 20f
CONA ona 0 20f

* ---- XB: -1 mV on TOP ----------------------------------------------------------
VTPB stpb 0 {vcm_top - vdiff/2}
VTNB stnb 0 {vcm_top + vdiff/2}
VIB sib 0 {vcm_int}
RTPB stpb tpb 10k
RTNB stnb tnb 10k
XCTPB tpb 0 cap_cmim w=2.53u l=2.53u m=32
XCDPB tpb 0 cap_cmim w=1.775u l=1.775u
CWTPB tpb 0 30f
XCTNB tnb 0 cap_cmim w=2.53u l=2.53u m=32
XCDNB tnb 0 cap_cmim w=1.775u l=1.775u
CWTNB tnb 0 30f
CTPNB tpb tnb 21f
RIPB sib ipb 10k
RINB sib inb 10k
XB tpb tnb ipb inb vcm lo lo clkb opb onb vdda 0 lumas_core
COPB opb 0 20f
CONB onb 0 20f

* ---- XS: one share, comparator in reset ------------------------------------------
VSH shgen 0 pulse(0 {vdd} 5n 100p 100p 10n 100n)
RSH shgen shs 500
CSH shs 0 15f
XCTPS tps 0 cap_cmim w=2.53u l=2.53u m=32
XCDPS tps 0 cap_cmim w=1.775u l=1.775u
CWTPS tps 0 30f
XCTNS tns 0 cap_cmim w=2.53u l=2.53u m=32
XCDNS tns 0 cap_cmim w=1.775u l=1.775u
CWTNS tns 0 30f
CTPNS tps tns 21f
XS tps tns ips ins vcm shs lo lo ops ons vdda 0 lumas_core
COPS ops 0 20f
CONS ons 0 20f
.ic v(tps)={vcm_top + vshare/2} v(tns)={vcm_top - vshare/2} v(ips)={vcm_int} v(ins)={vcm_int}

.control
tran 5p 40n 0 20p
let vh = v(vdda)[0]/2
* times preset to 1 s, which no event of the run gives (a failed .meas keeps
* its old value), and checked
let tclk = 1
let tclkf = 1
meas tran tclk when v(clka)=$&vh rise=2
meas tran tclkf when v(clka)=$&vh fall=2
if (tclk + tclkf) > 1e-3
  echo "error: CLKC edges not found; no figure"
end
let t_eval_ns = (tclkf - tclk)*1e9
let twa = 1
let twb = 1
meas tran twa when v(opa)=$&vh rise=1 td=25n
meas tran twb when v(onb)=$&vh rise=1 td=25n
* the right output wins and the other stays low over the evaluation, and
* neither is still high from the first evaluation at 25 ns
meas tran opa_25 find v(opa) at=25n
meas tran ona_25 find v(ona) at=25n
meas tran opb_25 find v(opb) at=25n
meas tran onb_25 find v(onb) at=25n
meas tran opa_end find v(opa) at=38.3n
meas tran ona_max max v(ona) from=25n to=38.3n
meas tran onb_end find v(onb) at=38.3n
meas tran opb_max max v(opb) from=25n to=38.3n
let bad_a = (opa_25 gt vh) + (ona_25 gt vh) + (opa_end lt vh) + (ona_max gt vh) + (twa gt tclkf)
let bad_b = (onb_25 gt vh) + (opb_25 gt vh) + (onb_end lt vh) + (opb_max gt vh) + (twb gt tclkf)
let wrong_decisions = (bad_a gt 0) + (bad_b gt 0)
* a copy with no decision of its own reads the whole evaluation
let t_a_ns = (twa - tclk)*1e9
if bad_a > 0
  let t_a_ns = t_eval_ns
end
let t_b_ns = (twb - tclk)*1e9
if bad_b > 0
  let t_b_ns = t_eval_ns
end
let t_resolve_ns = t_a_ns
if t_b_ns > t_a_ns
  let t_resolve_ns = t_b_ns
end
print t_a_ns t_b_ns
print t_resolve_ns
print wrong_decisions
* sharing factor of the core on the array's top plate: before SHARE (4.5 ns)
* and 15 ns after it closes (31 ns)
let vts = v(tps) - v(tns)
let vis = v(ips) - v(ins)
meas tran vt0 find vts at=4.5n
meas tran vi0 find vis at=4.5n
meas tran vi1 find vis at=31n
let a_core = (vi1 - vi0)/(vt0 - vi0)
print a_core
.endc
.end
